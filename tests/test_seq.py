"""Icarus runs of the sequencer's self-checking testbench, on the RTL and on the gate netlist."""

import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "rtl" / "seq_tb.sv"
PORTS = "CLK EN PD_N RST_N READY CKEN VDD VSS"


def cell_models():
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "PDK_ROOT is not set, so the kit's cell models can't be found"
    folder = Path(pdk) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    models = [folder / "sg13g2_udp.v", folder / "sg13g2_stdcell.v"]
    for model in models:
        assert model.is_file(), f"missing kit model {model}"
    return models


def need(*tools):
    for tool in tools:
        assert shutil.which(tool), f"{tool} is not installed, so the check can't run"


def compile_verilog(top, sources, image):
    need("iverilog")
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-s", top, "-o", str(image), *map(str, sources), *map(str, cell_models())],
        capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr


def run_bench(design, folder):
    image = folder / "seq_tb.vvp"
    compile_verilog("seq_tb", [BENCH, design], image)

    # The bench ends with $finish whatever it found, so the verdict is read from its log.
    need("vvp")
    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder, timeout=300)
    log = ran.stdout + ran.stderr
    assert ran.returncode == 0, log

    summary = re.search(r"^(\d+) passed, (\d+) failed$", log, re.M)
    assert summary, "the bench printed no summary:\n" + log
    assert int(summary[1]) > 0, log
    assert int(summary[2]) == 0, "\n".join(line for line in log.splitlines() if line.startswith("FAIL"))
    assert re.search(r"^unknown_outputs = 0$", log, re.M), log
    assert "SEQ_TB PASS" in log and "FAIL" not in log, log


def test_rtl(tmp_path):
    run_bench(ROOT / "rtl" / "seq.sv", tmp_path)


def test_gates(tmp_path):
    need("yosys", "python3")
    built = subprocess.run([str(ROOT / "scripts" / "synth_seq.sh"), str(tmp_path)], capture_output=True, text=True)
    assert built.returncode == 0, built.stdout + built.stderr
    run_bench(tmp_path / "seq_cells.v", tmp_path)

    # Each output must leave through a kit buffer
    spice = (tmp_path / "seq_cells.spice").read_text()
    assert f".subckt seq_cells {PORTS}\n" in spice
    for port in PORTS.split()[2:6]:
        drivers = re.findall(rf"(?m)^x\d+ {port} .* (\S+)$", spice)
        assert drivers == ["sg13g2_buf_2"], f"{port} is driven by {drivers}"


def test_cosim_model_compiles(tmp_path):
    compile_verilog("seq_cosim", [ROOT / "bench" / "seq_cosim.sv", ROOT / "rtl" / "seq.sv"], tmp_path / "seq_cosim.vvp")
