#!/usr/bin/env python3
"""Loop gains of each resonator's OTA in place at its trimmed codes: differential and CMFB loops, Vds margins.

Both loops are broken with Middlebrook's double injection, so the loading on either side of
the break stays as in the circuit. The differential loop is broken at the OTA's input gates,
the common-mode loop between the CMFB sense node and its input gate. The bench works on a
flat copy of each cell, schematic or extraction, with the break nodes brought out as ports.
"""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import ngspice_run  # noqa: E402
import resbench as rb  # noqa: E402
import trim_search  # noqa: E402

CELLS = ("res1", "res2")
KIT_CELLS = rb.pdk_root() / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
VCM_LOADS_F = (0.0, 2e-12, 5e-12, 20e-12)
VCM_LOAD_A = 2e-6
# the OTA's power-down and reset inputs, as nets of the cell
CONTROL_NETS = ("pd", "pd_n", "rst")
SENSE_NET = "xota_cms"


def reference_devices(cell):
    """The OTA's amplifying devices in the cell's own schematic. Power-down and reset switches
    are driven from control nets and are not in saturation."""
    return [device for device in rb.reference(cell).devices if device.path.startswith("xota.")
            and device.model in rb.MOS_MODELS and device.nodes[1] not in CONTROL_NETS]


def broken_cells(text, cell):
    """Flat copies of the cell, from its schematic or its extraction alike: {cell}_dm with the
    OTA's input gates moved off XP and XN onto ports GP and GN, and {cell}_cm with the CMFB
    sense gate moved off the sense node onto port CMG and the sense node brought out as CMS."""
    cells = rb.CellNetlist(text, cell)
    out = []
    for kind, gates, ports in (("dm", {"xp": "gp", "xn": "gn"}, ["gp", "gn"]),
                               ("cm", {SENSE_NET: "cmg"}, [SENSE_NET, "cmg"])):
        for net in gates:
            if not cells.find(gate=net):
                raise rb.SimulationError(f"{cell}: no device with its gate on {net}")
        out.append(cells.flat_subckt(f"{cell}_{kind}", gates=gates, ports=ports))
    return "".join(out)


def loop_deck(header, netlist, extra, cell, kind, code, qcode, supply):
    lines = [f"{cell} {kind} loop gain", f".include {header}", f".include {netlist}", f".include {extra}"]
    lines += trim_fixture(cell, code, qcode, supply, kind, rb.CellNetlist.read(extra, f"{cell}_{kind}"))
    if kind == "dm":
        # the N-side sources are turned round, so both sides inject in antiphase with acmag=1
        lines += ["VLP GP XP dc 0 ac 1", "VLN XN GN dc 0 ac 1",
                  "ILP 0 GP dc 0 ac 0", "ILN GN 0 dc 0 ac 0"]
        forward, back = "v(gp)-v(gn)", "v(xp)-v(xn)"
        current = "-i(vlp)-i(vln)"
        switch = ["alter @vlp[acmag]=0", "alter @vln[acmag]=0", "alter @ilp[acmag]=1", "alter @iln[acmag]=1"]
        injected = 2
    else:
        lines += ["VCI CMG CMS dc 0 ac 1", "ICI 0 CMG dc 0 ac 0"]
        forward, back = "v(cmg)", "v(cms)"
        current = "-i(vci)"
        switch = ["alter @vci[acmag]=0", "alter @ici[acmag]=1"]
        injected = 1
    lines += [rb.OPTIONS, ".control", "set num_threads=1",
              "ac dec 40 1e5 2e10", f"let tv = -({back})/({forward})", "wrdata tv.txt tv"]
    lines += switch
    lines += ["ac dec 40 1e5 2e10", f"let ia = {current}", f"let ti = -ia/(ia + {injected})",
              "wrdata ti.txt ti", "rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def trim_fixture(cell, code, qcode, supply, kind, cells):
    lines = rb.fixture(cell, code, qcode, supply, drive=False, cells=cells)
    dut = lines[-1].split()
    extra = ["GP", "GN"] if kind == "dm" else ["CMS", "CMG"]
    lines[-1] = " ".join(dut[:-1] + extra + [f"{cell}_{kind}"])
    return lines


def phase_margin(folder):
    tv = np.loadtxt(folder / "tv.txt")
    ti = np.loadtxt(folder / "ti.txt")
    frequency = tv[:, 0]
    gain_v = tv[:, 1] + 1j * tv[:, 2]
    gain_i = ti[:, 1] + 1j * ti[:, 2]
    loop = (gain_v * gain_i - 1) / (gain_v + gain_i + 2)
    magnitude = np.abs(loop)
    crossings = np.where((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if len(crossings) == 0:
        raise rb.SimulationError(f"no unity-gain crossing in {folder}")
    k = crossings[-1]
    share = np.log(magnitude[k]) / (np.log(magnitude[k]) - np.log(magnitude[k + 1]))
    angle = np.angle(loop[k]) + share * np.angle(loop[k + 1] / loop[k])
    crossing_hz = frequency[k] * (frequency[k + 1] / frequency[k]) ** share
    return 180 - abs(np.degrees(angle)), crossing_hz, magnitude[0]


def vcm_buffer_cell(text):
    """Copy of the bias block, bias_vcm, with the VCM buffer's feedback gate on port FB."""
    bias = rb.parse_subckts(text)["bias"]
    header, body = bias.text[0], bias.text[1:-1]
    wired = []
    for line in body:
        code = line.split(";")[0].split()
        if code and code[0].upper().startswith("XM") and len(code) > 3 and code[1] == code[2] == "VCM":
            code[2] = "FB"
            line = " ".join(code)
            wired.append(line)
        elif line.strip():
            wired.append(line)
    if not any(" FB " in f" {line} " for line in wired):
        raise rb.SimulationError("bias: no device with gate and drain on VCM")
    return "\n".join([f"{header.replace('bias', 'bias_vcm', 1)} FB"] + wired + [".ends"]) + "\n"


def vcm_deck(header, extra, load_f, supply):
    lines = [f"VCM buffer loop gain, {load_f * 1e12:g} pF", f".include {header}", f".include {KIT_CELLS}",
             f".include {extra}",
             f"VDD VDD 0 {supply}", f"VPD PD_N 0 {supply}", "IB 0 IBIAS 10u",
             # each mirror output into the PMOS diode of its block, about 0.5 V below VDD
             f"VB1 ib1 0 {supply - 0.5}", f"VB2 ib2 0 {supply - 0.5}", f"VB3 ib3 0 {supply - 0.5}",
             f"IL VCM 0 {VCM_LOAD_A}",
             "XBIAS VDD 0 IBIAS PD_N VCM ib1 ib2 ib3 FB bias_vcm",
             "VCI FB VCM dc 0 ac 1", "ICI 0 FB dc 0 ac 0"]
    if load_f > 0:
        lines.append(f"CL VCM 0 {load_f}")
    lines += [rb.OPTIONS, ".control", "set num_threads=1",
              "ac dec 40 1e3 1e10", "let tv = -v(vcm)/v(fb)", "wrdata tv.txt tv",
              "alter @vci[acmag]=0", "alter @ici[acmag]=1",
              "ac dec 40 1e3 1e10", "let ia = -i(vci)", "let ti = -ia/(ia + 1)",
              "wrdata ti.txt ti", "rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def vcm_buffer_margin(header, netlist, folder, supply):
    """Worst phase margin of the VCM buffer over its load, from none to the port table's 20 pF."""
    extra = folder / "bias_vcm.spice"
    extra.write_text(vcm_buffer_cell(Path(netlist).read_text()))
    worst, cpu = np.inf, 0.0
    for load in VCM_LOADS_F:
        run_folder = folder / f"vcm_{load * 1e12:g}p"
        run_folder.mkdir(exist_ok=True)
        output = ngspice_run.run(vcm_deck(header, extra, load, supply), run_folder, "loop").log
        cpu += rb.cpu_seconds(output)
        margin, crossing, low = phase_margin(run_folder)
        rb.log(f"VCM buffer at {load * 1e12:g} pF: {margin:.1f} deg at {crossing / 1e6:.1f} MHz, "
               f"low-frequency gain {low:.1f}")
        worst = min(worst, margin)
    return worst, cpu


def vds_margin(header, netlist, folder, cell, code, qcode, supply):
    """Smallest Vds - Vdsat over the OTA's amplifying devices, each found in the simulated
    netlist by its terminals, every finger of a drawn device included."""
    cells = rb.CellNetlist.read(netlist, cell)
    lines = [f"{cell} operating point", f".include {header}", f".include {netlist}"]
    lines += rb.fixture(cell, code, qcode, supply, drive=False, cells=cells)
    lines += [rb.OPTIONS, ".control", "set num_threads=1", "op"]
    parts = {device.path: rb.parts_of(cells, device) for device in reference_devices(cell)}
    for found in parts.values():
        lines += [f"print {part.probe('xdut.', 'vds')} {part.probe('xdut.', 'vdss')}" for part in found]
    lines += ["rusage all", ".endc", ".end"]
    output = ngspice_run.run("\n".join(lines) + "\n", folder, f"{cell}_op").log
    worst = (np.inf, "")
    for path, found in parts.items():
        for part in found:
            vds, vdss = (re.findall(rf"^{re.escape(part.probe('xdut.', quantity))}\s*=\s*([-+0-9.eE]+)",
                                    output, re.M | re.I) for quantity in ("vds", "vdss"))
            if not vds or not vdss:
                raise rb.SimulationError(f"{cell}: no operating point for {path} ({part.name})")
            worst = min(worst, (abs(float(vds[-1])) - abs(float(vdss[-1])), path))
    rb.log(f"{cell}: smallest Vds - Vdsat {worst[0]:.3f} V at {worst[1]}")
    return worst[0], rb.cpu_seconds(output)


def main():
    header, netlist, folder, vdd = rb.environment()
    netlist = rb.folded(netlist, folder)
    figures = {}
    cpu = 0.0
    for cell in CELLS:
        code, qcode, searched = trim_search.search_cell(header, netlist, folder / "trim", cell)
        cpu += searched.cpu
        figures[f"{cell}_code"], figures[f"{cell}_qcode"] = code, qcode
        extra = folder / f"{cell}_broken.spice"
        extra.write_text(broken_cells(Path(netlist).read_text(), cell))
        for kind in ("dm", "cm"):
            run_folder = folder / f"{cell}_{kind}"
            run_folder.mkdir(exist_ok=True)
            output = ngspice_run.run(loop_deck(header, netlist, extra, cell, kind, code, qcode, vdd), run_folder, "loop").log
            cpu += rb.cpu_seconds(output)
            margin, crossing, low = phase_margin(run_folder)
            rb.log(f"{cell} {kind}: unity gain at {crossing / 1e6:.1f} MHz, low-frequency gain {low:.1f}")
            figures[f"{cell}_{kind}_pm_deg"] = margin
        margin, seconds = vds_margin(header, netlist, folder, cell, code, qcode, vdd)
        cpu += seconds
        figures[f"{cell}_min_vds_margin_v"] = margin
    figures["vcm_pm_deg"], seconds = vcm_buffer_margin(header, netlist, folder, vdd)
    cpu += seconds
    rb.log(f"ngspice time {cpu:.1f} s")
    rb.print_figures(figures, ".4g")


if __name__ == "__main__":
    rb.run_bench(main)
