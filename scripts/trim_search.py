"""In-place centre and Q trim search of both resonators at 1.2 V, and the fixture at the chosen codes."""

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import resbench as rb  # noqa: E402
import cell_netlist as cn  # noqa: E402
import ngspice_run  # noqa: E402
import whole_circuit as wc  # noqa: E402

CELLS = ("res1", "res2")
# 10 ns of transient from the nodesets instead of Newton
SETTLED_OPTRAN = "optran 1 0 0 1n 10n 0"
_starts = {}


def ac_deck(header, netlist, cell, code, qcode, supply, cells=None, nodesets=None):
    lines = [f"{cell} centre and Q, code {code}, Q code {qcode}",
             f".include {header}", f".include {netlist}"]
    lines += rb.fixture(cell, code, qcode, supply, cells=cells, nodesets=nodesets)
    lines += [
        rb.OPTIONS,
        ".control",
        "set num_threads=1",
        *([SETTLED_OPTRAN] if nodesets else []),
        "ac lin 1301 3.5e6 10e6",
        "let h = v(outp, outn)",
        "wrdata sweep.txt real(h) imag(h)",
        "rusage all",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def dc_deck(header, netlist, cell, code, qcode, supply, cells):
    lines = [f"{cell} operating point without wiring, code {code}, Q code {qcode}",
             f".include {header}", f".include {netlist}"]
    lines += rb.fixture(cell, code, qcode, supply, drive=False, cells=cells)
    lines += [rb.OPTIONS, ".control", "set num_threads=1", "op", "print all", "rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def node_voltages(output):
    """Every node voltage that 'print all' lists after an op, by the simulator's name."""
    values = {}
    for name, value in re.findall(r"^([a-z0-9_.]+) = ([-+0-9.eE]+)$", output, re.M):
        values[name] = float(value)
    if not values:
        raise rb.SimulationError("no node voltages in the operating point")
    return values


class SettledStart:
    """A flat extracted cell made ready for AC runs from its DC operating point.

    Its parallel cmim units are folded into one instance each. Newton does not converge with
    the kit's cmim in the circuit (55 mOhm in series with each), so ngspice falls back on a
    10 us transient, and on the extraction that transient does not settle because the wiring
    makes the resonator unstable at some codes. We solve a copy without any capacitor, which
    has the same DC solution, and start the AC run from that solution with nodesets on every
    node and a transient too short for the resonator to move.

    The schematic still takes ngspice's own fallback, which leaves the trim units' midpoints
    short of DC and reads res1 about 0.09% low at tt. This start moves it there, but it failed
    at ss_cold, and with Newton tried first it gave wrong points at ss_hot.
    """

    def __init__(self, netlist, folder, cell, fold=True):
        text = Path(netlist).read_text()
        self.before = self.after = None
        if fold:
            text, self.before, self.after = cn.merge_parallel_units(text)
        self.netlist = Path(folder).resolve() / "cells_merged.spice"
        self.netlist.write_text(text)
        self.dc_netlist = Path(folder).resolve() / "cells_dc.spice"
        self.dc_netlist.write_text("\n".join(line for line in text.splitlines() if not is_capacitor(line)) + "\n")
        # each cmim's inner node follows its top plate
        self.inner = {device.path + ".1": device.nodes[0]
                      for device in cn.CellNetlist(text, cell).devices if device.model == "cap_cmim"}
        if fold:
            rb.log(f"extracted netlist: {self.before} elements, {self.after} after folding parallel cmim units")


def is_capacitor(line):
    tokens = line.split()
    return bool(tokens) and cn.element_nodes(tokens)[1] in ("C", "cap_cmim")


class Resonator:
    """One cell at one supply; caches every (code, Q code) it has simulated."""

    def __init__(self, header, netlist, folder, cell, supply):
        self.header, self.netlist, self.cell, self.supply = header, netlist, cell, supply
        self.folder = Path(folder) / f"{cell}_{supply:g}"
        self.folder.mkdir(parents=True, exist_ok=True)
        self.cache = {}
        self.runs = 0
        self.cpu = 0.0
        self.cells = cn.CellNetlist.read(netlist, cell)
        # The schematic keeps ngspice's own operating point (see SettledStart)
        self.start = None
        if not self.cells.hierarchical:
            key = (str(netlist), str(folder), cell)
            if key not in _starts:
                # folded units would share one mismatch draw
                fold = "mismatch" not in Path(header).read_text()
                _starts[key] = SettledStart(netlist, folder, cell, fold)
            self.start = _starts[key]

    def deck(self, code, qcode):
        if self.start is None:
            return ac_deck(self.header, self.netlist, self.cell, code, qcode, self.supply)
        dc = ngspice_run.run(dc_deck(self.header, self.start.dc_netlist, self.cell, code, qcode,
                                     self.supply, self.cells), self.folder, "dc")
        self.cpu += dc.cpu_s
        nodesets = {name: value for name, value in node_voltages(dc.log).items()
                    if "#" not in name and not name.startswith(("n.", "v(", "i("))}
        for inner, plate in self.start.inner.items():
            nodesets[f"xdut.{inner}"] = nodesets.get(self.cells.node(plate, "xdut."), 0.0)
        return ac_deck(self.header, self.start.netlist, self.cell, code, qcode, self.supply,
                       cells=self.cells, nodesets=nodesets)

    def measure(self, code, qcode):
        key = (code, qcode)
        if key not in self.cache:
            run = ngspice_run.run(self.deck(code, qcode), self.folder, "ac")
            self.cpu += run.cpu_s
            data = np.loadtxt(self.folder / "sweep.txt")
            if data.ndim != 2 or len(data) < 100:
                raise rb.SimulationError(f"{self.cell}: no AC data at code {code}")
            frequency, response = data[:, 0], data[:, 1] + 1j * data[:, 3]
            peak = frequency[np.argmax(np.abs(response))]
            window = np.abs(frequency / peak - 1) <= 0.015
            centre, q = rb.fit_resonance(frequency[window], response[window])
            # A broad peak still gives its centre and signed Q; the extraction's is as low as 4.
            if not frequency[0] < centre < frequency[-1] or not abs(q) >= 1:
                raise rb.SimulationError(f"{self.cell}: no resonance at code {code}, Q code {qcode}")
            self.cache[key] = centre, q
            self.runs += 1
            rb.log(f"{self.cell} {self.supply:g} V code {code} q {qcode}: "
                   f"{self.cache[key][0] / 1e6:.5f} MHz Q {self.cache[key][1]:.1f}")
        return self.cache[key]

    def error(self, code, qcode):
        return abs(self.measure(code, qcode)[0] - rb.CENTRE_HZ)


def predict_code(resonator, qcode):
    """1/f is within a fraction of a step of linear in the code, so two codes predict it."""
    top = 2 ** rb.TRIM_BITS - 1
    probes = (top // 4 + 1, 3 * (top // 4) + 1)
    inverse = [1 / resonator.measure(code, qcode)[0] for code in probes]
    slope = (inverse[1] - inverse[0]) / (probes[1] - probes[0])
    return min(max(int(round(probes[0] + (1 / rb.CENTRE_HZ - inverse[0]) / slope)), 0), top)


def search_centre(resonator, qcode, start):
    """Steps from start towards 6 MHz (the centre falls as the code rises) while the error shrinks."""
    top = 2 ** rb.TRIM_BITS - 1
    best = start
    while True:
        step = best + 1 if resonator.measure(best, qcode)[0] > rb.CENTRE_HZ else best - 1
        if not 0 <= step <= top or resonator.error(step, qcode) >= resonator.error(best, qcode):
            return best
        best = step


def search_q(resonator, code):
    """1/Q rises close to linearly with the Q code: two points, then steps towards zero damping."""
    top = 2 ** rb.Q_BITS - 1
    inverse = {q: 1 / resonator.measure(code, q)[1] for q in (4, 12)}
    slope = (inverse[12] - inverse[4]) / 8
    guess = 8 if slope == 0 else int(round(4 - inverse[4] / slope))
    best = min(max(guess, 0), top)
    while True:
        damping = 1 / resonator.measure(code, best)[1]
        step = best - 1 if damping * slope > 0 else best + 1
        if not 0 <= step <= top or abs(1 / resonator.measure(code, step)[1]) >= abs(damping):
            return best
        best = step


def search_cell(header, netlist, folder, cell):
    """Codes for one resonator, searched at 1.2 V with the loads it has in the loop."""
    resonator = Resonator(header, netlist, folder, cell, rb.SEARCH_VDD)
    code = search_centre(resonator, 8, predict_code(resonator, 8))
    qcode = search_q(resonator, code)
    code = search_centre(resonator, qcode, code)
    return code, qcode, resonator


def search(header, netlist, folder):
    """Centre and Q codes of both resonators at 1.2 V, for the corner that the header sets."""
    codes = {}
    for cell in CELLS:
        code, qcode, resonator = search_cell(header, netlist, folder, cell)
        codes[f"{cell}_code"], codes[f"{cell}_qcode"] = code, qcode
        codes[f"{cell}_search_cpu_s"] = resonator.cpu
        codes[f"{cell}_search_runs"] = resonator.runs
    return codes


def searched_codes(folder):
    """The search at the corner that signoff sets, as whole-circuit codes, and its figures."""
    found = search(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], folder)
    return wc.Codes(found["res1_code"], found["res2_code"], found["res1_qcode"], found["res2_qcode"]), found


def predict(header, netlist, folder, codes, supply):
    """Centre error in % and Q of each resonator in the fixture at the given codes and supply."""
    figures = {}
    for cell in CELLS:
        resonator = Resonator(header, netlist, folder, cell, supply)
        centre, q = resonator.measure(codes[f"{cell}_code"], codes[f"{cell}_qcode"])
        figures[f"{cell}_error_pct"] = (centre / rb.CENTRE_HZ - 1) * 100
        figures[f"{cell}_q"] = q
    return figures
