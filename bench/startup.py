#!/usr/bin/env python3
"""Recovery of each resonator's OTA from its second state, both outputs held at VDD."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import ngspice_run  # noqa: E402
import resbench as rb  # noqa: E402

CELLS = ("res1", "res2")
RELEASE_S = 2e-6
STOP_S = 12e-6
SETTLED_V = 0.01
MAX_CM_OFFSET_V = 0.15
Q_CODE = 15


def deck(header, netlist, cell, supply):
    lines = [f"{cell} start-up from both outputs at VDD", f".include {header}", f".include {netlist}"]
    # The Q code sits at the damped end, so that the resonator's own ringing, undamped at some
    # corners between codes, is not read as a slow start.
    lines += rb.fixture(cell, 256, Q_CODE, supply, drive=False, cells=rb.CellNetlist.read(netlist, cell))

    # bench switches tie both outputs to VDD, then let go
    hold = f"pwl(0 0 0.2u 0 0.21u 1 {RELEASE_S - 10e-9} 1 {RELEASE_S} 0)"
    lines += [f"VHOLD hold 0 {hold}", ".model force sw vt=0.5 vh=0 ron=10 roff=1e12",
              "SFP OUTP VDD hold 0 force", "SFN OUTN VDD hold 0 force"]
    lines += [rb.OPTIONS, rb.KLU, ".control", "set num_threads=1",
              "save v(outp) v(outn) v(vcm)",
              f"tran 2n {STOP_S} 0 2n",
              "linearize v(outp) v(outn) v(vcm)",
              "let cm = (v(outp) + v(outn)) / 2",
              "let dm = v(outp) - v(outn)",
              "wrdata startup.txt cm dm v(vcm)",
              "rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def recovery_us(data):
    time, cm, dm, vcm = data[:, 0], data[:, 1], data[:, 3], data[:, 5]
    if cm[np.argmin(np.abs(time - (RELEASE_S - 50e-9)))] < 0.8 * cm.max():
        raise rb.SimulationError("outputs were not held near VDD before release")
    # the operating point before the outputs are forced, which must sit near VCM
    before = cm[np.argmin(np.abs(time - 0.15e-6))]
    final = np.mean(cm[time >= STOP_S - 1e-6])
    if abs(before - vcm[0]) > MAX_CM_OFFSET_V:
        raise rb.SimulationError(f"output common mode {before:.3f} V before forcing, far from VCM")
    if abs(final - before) > SETTLED_V:
        raise rb.SimulationError(f"output common mode {final:.3f} V after release, {before:.3f} V before")
    off = (np.abs(cm - final) > SETTLED_V) | (np.abs(dm) > SETTLED_V)
    late = np.where(off & (time >= RELEASE_S))[0]
    if len(late) and time[late[-1]] >= STOP_S - 1.5e-6:
        raise rb.SimulationError(f"not recovered {STOP_S * 1e6:g} us after release")
    settled = time[late[-1]] if len(late) else RELEASE_S
    return (settled - RELEASE_S) * 1e6, final


def main():
    header, netlist, folder, vdd = rb.environment()
    netlist = rb.folded(netlist, folder)
    figures = {}
    for cell in CELLS:
        run_folder = folder / cell
        run_folder.mkdir(exist_ok=True)
        ngspice_run.run(deck(header, netlist, cell, vdd), run_folder, "startup")
        recovered, final = recovery_us(np.loadtxt(run_folder / "startup.txt"))
        rb.log(f"{cell}: output common mode {final:.3f} V after release")
        figures[f"{cell}_recovered_us"] = recovered
    rb.print_figures(figures, ".3f")


if __name__ == "__main__":
    rb.run_bench(main)
