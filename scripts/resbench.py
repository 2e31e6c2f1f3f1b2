"""Shared pieces of the resonator benches: run folders, fixtures and ngspice runs."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CENTRE_HZ = 6e6
TRIM_BITS = 9
Q_BITS = 4
SEARCH_VDD = 1.2

OPTIONS = ".option reltol=1e-4 method=gear itl1=400 gminsteps=20"


class SimulationError(RuntimeError):
    pass


def log(message):
    sys.stderr.write(message + "\n")


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"


def write_spiceinit(folder):
    """ngspice reads .spiceinit from the run folder; only the OSDI lines are needed."""
    lines = (pdk_root() / "libs.tech/ngspice/.spiceinit").read_text().splitlines()
    osdi = [line.replace("$PDK_ROOT/$PDK", str(pdk_root())) for line in lines if line.startswith("osdi")]
    (Path(folder) / ".spiceinit").write_text("\n".join(osdi) + "\n")


def environment():
    """Corner files from signoff, or the typical corner for a hand run."""
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/res"))
    folder.mkdir(parents=True, exist_ok=True)
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header:
        header = folder / "header.spice"
        models = pdk_root() / "libs.tech/ngspice/models"
        header.write_text(f"* tt\n.lib {models}/cornerMOSlv.lib mos_tt\n"
                          f".lib {models}/cornerRES.lib res_typ\n.lib {models}/cornerCAP.lib cap_typ\n"
                          ".temp 27\n.param vdd=1.2\n")
    if not netlist:
        netlist = folder / "cells.spice"
        netlist.write_text((ROOT / "design/res1.spice").read_text() + "\n" +
                           (ROOT / "design/res2.spice").read_text())
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    return Path(header), Path(netlist), folder, vdd


def bit_sources(prefix, pins, value, supply):
    lines = []
    for bit, pin in enumerate(pins):
        level = supply if (value >> bit) & 1 else 0.0
        lines.append(f"V{prefix}{bit} {pin} 0 {level}")
    return lines


def rppd(name, a, b, ohms, width_um=0.5):
    """Bench resistor in four rppd segments; length from the kit's sheet and head resistance."""
    per_um = 256.9 * 1.006 / (width_um + 0.006)
    heads = 70.0 / width_um
    length = max((ohms / 4 - heads) / per_um, 0.5)
    nodes = [a, f"{name}_1", f"{name}_2", f"{name}_3", b]
    return [f"X{name}{k} {nodes[k]} {nodes[k + 1]} 0 rppd w={width_um}u l={length:.3f}u b=0" for k in range(4)]


def fixture(cell, code, qcode, supply, drive=True):
    """Supplies, bias, neighbours and trim codes for one resonator, instance XDUT.

    The AC drive enters through the cell's own input resistor, so the response from
    INP/INN to the outputs has a constant numerator near the resonance.
    """
    ac = "ac 0.5" if drive else ""
    acn = "ac -0.5" if drive else ""
    lines = [
        f"VDD VDD 0 {supply}",
        "VREF vref 0 0.3",
        "RVCM vref VCM 1k",
        "CVCM VCM 0 20p",
        "IB IB 0 10u",
        f"VPD PD_N 0 {supply}",
        f"VRST RST_N 0 {supply}",
        f"VIP INP VCM dc 0 {ac}",
        f"VIN INN VCM dc 0 {acn}",
        # start the operating point where reset leaves the cell, near VCM
        ".nodeset v(OUTP)=0.3 v(OUTN)=0.3 v(XP)=0.3 v(XN)=0.3 v(MP)=0.3 v(MN)=0.3",
        ".nodeset v(xdut.xota.an)=0.4 v(xdut.xota.ap)=0.4 v(xdut.xota.cs)=0.7 v(xdut.xota.ct)=0.7",
        ".nodeset v(xdut.xota.ds)=0.42 v(xdut.xota.dr)=0.42 v(xdut.xota.cms)=0.3",
    ]
    if cell == "res1":
        lines += rppd("DACP", "MP", "VCM", 112e3) + rppd("DACN", "MN", "VCM", 112e3)
        lines += rppd("NEXTP", "OUTP", "VCM", 40e3) + rppd("NEXTN", "OUTN", "VCM", 40e3)
    else:
        lines += rppd("DACP", "MP", "VCM", 92.7e3) + rppd("DACN", "MN", "VCM", 92.7e3)
        lines += rppd("DAXP", "XP", "VCM", 185.6e3) + rppd("DAXN", "XN", "VCM", 185.6e3)
        lines += rppd("SUMP", "OUTP", "VCM", 10e3, 1.0) + rppd("SUMN", "OUTN", "VCM", 10e3, 1.0)
        lines += ["CCMPP OUTP 0 20f", "CCMPN OUTN 0 20f"]
    lines += bit_sources("T", [f"T{k}" for k in range(TRIM_BITS)], code, supply)
    lines += bit_sources("Q", [f"Q{k}" for k in range(Q_BITS)], qcode, supply)
    pins = " ".join([f"T{k}" for k in range(TRIM_BITS)] + [f"Q{k}" for k in range(Q_BITS)])
    lines.append(f"XDUT VDD 0 INP INN XP XN MP MN OUTP OUTN VCM IB PD_N RST_N {pins} {cell}")
    return lines


def run(folder, name, text):
    """Runs one deck in batch mode; returns the log, raises on an ngspice failure."""
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    if result.returncode != 0 or re.search(r"^Error|simulation\(s\) aborted|doAnalyses", output, re.M):
        raise SimulationError(f"ngspice failed on {folder / name}.sp")
    return output


def cpu_seconds(output):
    """Total CPU time that ngspice reports for its analyses (rusage lines)."""
    match = re.findall(r"^Total elapsed time \(seconds\) = ([0-9.eE+-]+)", output, re.M)
    return float(match[-1]) if match else float("nan")


def read_values(output, names):
    values = {}
    for name in names:
        match = re.findall(rf"^{name}\s*=\s*([-+0-9.eE]+)", output, re.M)
        if not match:
            raise SimulationError(f"measure {name} missing")
        values[name] = float(match[-1])
    return values


def fit_resonance(frequency, response):
    """Fits 1/H as a quadratic in s; returns centre in Hz and signed Q.

    The pole of the fitted quadratic near +j wc gives wc = |p| and Q = -wc / (2 Re p),
    so a pole in the right half plane reads as a negative Q.
    """
    s = 2j * np.pi * np.asarray(frequency)
    matrix = np.stack([s ** 2, s, np.ones_like(s)], axis=1)
    coefficients, *_ = np.linalg.lstsq(matrix, 1 / np.asarray(response), rcond=None)
    roots = np.roots(coefficients)
    pole = roots[np.argmax(roots.imag)]
    wc = abs(pole)
    return wc / (2 * np.pi), -wc / (2 * pole.real)
