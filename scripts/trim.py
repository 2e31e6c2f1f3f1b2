#!/usr/bin/env python3
"""Centre and Q trim of both resonators: code search at 1.2 V, then figures at the corner's supply.

search(header, netlist, folder) returns the codes; the whole-circuit benches call it per corner.
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import resbench as rb  # noqa: E402

CELLS = ("res1", "res2")
MSB_PIN = "T8"


def ac_deck(header, netlist, cell, code, qcode, supply):
    lines = [f"{cell} centre and Q, code {code}, Q code {qcode}",
             f".include {header}", f".include {netlist}"]
    lines += rb.fixture(cell, code, qcode, supply)
    lines += [
        rb.OPTIONS,
        ".control",
        "set num_threads=1",
        "ac lin 1301 3.5e6 10e6",
        "let h = v(outp, outn)",
        "wrdata sweep.txt real(h) imag(h)",
        "rusage all",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


class Resonator:
    """One cell at one supply; caches every (code, Q code) it has simulated."""

    def __init__(self, header, netlist, folder, cell, supply):
        self.header, self.netlist, self.cell, self.supply = header, netlist, cell, supply
        self.folder = Path(folder) / f"{cell}_{supply:g}"
        self.folder.mkdir(parents=True, exist_ok=True)
        rb.write_spiceinit(self.folder)
        self.cache = {}
        self.runs = 0
        self.cpu = 0.0

    def measure(self, code, qcode):
        key = (code, qcode)
        if key not in self.cache:
            output = rb.run(self.folder, "ac", ac_deck(self.header, self.netlist, self.cell, code, qcode,
                                                        self.supply))
            self.cpu += rb.cpu_seconds(output)
            data = np.loadtxt(self.folder / "sweep.txt")
            if data.ndim != 2 or len(data) < 100:
                raise rb.SimulationError(f"{self.cell}: no AC data at code {code}")
            frequency, response = data[:, 0], data[:, 1] + 1j * data[:, 3]
            magnitude = np.abs(response)
            if magnitude.max() < 5 * np.median(magnitude):
                raise rb.SimulationError(f"{self.cell}: no resonance at code {code}, Q code {qcode}")
            peak = frequency[np.argmax(np.abs(response))]
            window = np.abs(frequency / peak - 1) <= 0.015
            self.cache[key] = rb.fit_resonance(frequency[window], response[window])
            self.runs += 1
            rb.log(f"{self.cell} {self.supply:g} V code {code} q {qcode}: "
                   f"{self.cache[key][0] / 1e6:.5f} MHz Q {self.cache[key][1]:.1f}")
        return self.cache[key]

    def error(self, code, qcode):
        return abs(self.measure(code, qcode)[0] - rb.CENTRE_HZ)


def search_centre(resonator, qcode, start=None):
    """Binary search for the last code at or above 6 MHz (centre falls with code), then neighbours."""
    top = 2 ** rb.TRIM_BITS - 1
    if start is None:
        low, high = 0, top
        while high - low > 1:
            middle = (low + high) // 2
            if resonator.measure(middle, qcode)[0] >= rb.CENTRE_HZ:
                low = middle
            else:
                high = middle
        candidates = {low, high}
    else:
        candidates = {start}
    best = min(candidates, key=lambda code: resonator.error(code, qcode))
    while True:
        around = [code for code in (best - 1, best + 1) if 0 <= code <= top]
        better = min(around + [best], key=lambda code: resonator.error(code, qcode))
        if better == best:
            return best
        best = better


def search_q(resonator, code):
    """1/Q is close to linear in the Q code: two points, then the neighbours of the zero."""
    top = 2 ** rb.Q_BITS - 1
    inverse = {q: 1 / resonator.measure(code, q)[1] for q in (4, 12)}
    slope = (inverse[12] - inverse[4]) / 8
    guess = 8 if slope == 0 else int(round(4 - inverse[4] / slope))
    best = min(max(guess, 0), top)
    while True:
        around = [q for q in (best - 1, best + 1) if 0 <= q <= top]
        better = min(around + [best], key=lambda q: abs(1 / resonator.measure(code, q)[1]))
        if better == best:
            return best
        best = better


def search_cell(header, netlist, folder, cell):
    resonator = Resonator(header, netlist, folder, cell, rb.SEARCH_VDD)
    code = search_centre(resonator, 8)
    qcode = search_q(resonator, code)
    code = search_centre(resonator, qcode, start=code)
    return code, qcode, resonator


def search(header, netlist, folder):
    """Centre and Q codes of both resonators at 1.2 V, for the corner that the header sets."""
    codes = {}
    for cell in CELLS:
        code, qcode, _ = search_cell(header, netlist, folder, cell)
        codes[f"{cell}_code"], codes[f"{cell}_qcode"] = code, qcode
    return codes


def msb_switch_ohm(header, netlist, folder, cell, supply):
    """On-resistance of the widest switch on the MSB trim line, alone, from a DC operating point."""
    text = Path(netlist).read_text()
    widths = set()
    for line in text.splitlines():
        fields = line.split()
        if len(fields) > 4 and fields[0].upper().startswith("X") and fields[3] == MSB_PIN \
                and any(field == f"{cell}_tbit" for field in fields):
            for field in fields:
                if field.startswith("wsw="):
                    widths.add(field[4:])
    if not widths:
        raise rb.SimulationError(f"{cell}: no MSB trim unit found")
    worst = 0.0
    for index, width in enumerate(sorted(widths)):
        deck = "\n".join([
            f"{cell} MSB switch {width}", f".include {header}",
            f"XS a g 0 0 sg13_lv_nmos w={width} l=0.13u",
            f"VG g 0 {supply}", "VA a 0 1m",
            ".control", "set num_threads=1", "op",
            "let ron = 1m / abs(i(va))", "print ron", ".endc", ".end"]) + "\n"
        output = rb.run(folder, f"{cell}_msb{index}", deck)
        worst = max(worst, rb.read_values(output, ["ron"])["ron"])
    return worst


def main():
    header, netlist, folder, vdd = rb.environment()
    figures = {}
    codes = {}
    for cell in CELLS:
        code, qcode, searched = search_cell(header, netlist, folder, cell)
        codes[f"{cell}_code"], codes[f"{cell}_qcode"] = code, qcode
        corner = searched if abs(vdd - rb.SEARCH_VDD) < 1e-9 else Resonator(header, netlist, folder, cell, vdd)
        centre, q = corner.measure(code, qcode)
        figures[f"{cell}_error_pct"] = abs(centre - rb.CENTRE_HZ) / rb.CENTRE_HZ * 100
        figures[f"{cell}_q"] = q
        figures[f"{cell}_code"] = code
        figures[f"{cell}_qcode"] = qcode
        neighbour = code + 1 if code < 2 ** rb.TRIM_BITS - 1 else code - 1
        step = searched.measure(neighbour, qcode)[0] - searched.measure(code, qcode)[0]
        figures[f"{cell}_step_pct"] = abs(step) / rb.CENTRE_HZ * 100
        figures[f"{cell}_range_low_pct"] = (searched.measure(0, qcode)[0] / rb.CENTRE_HZ - 1) * 100
        figures[f"{cell}_range_high_pct"] = (searched.measure(2 ** rb.TRIM_BITS - 1, qcode)[0] / rb.CENTRE_HZ - 1) * 100
        ohms = msb_switch_ohm(header, netlist, folder, cell, vdd)
        figures["msb_switch_ohm" if cell == "res1" else f"{cell}_msb_switch_ohm"] = ohms
        rb.log(f"{cell}: {searched.runs} runs at 1.2 V, ngspice time {searched.cpu + (corner.cpu if corner is not searched else 0):.1f} s")
    with open(folder / "trim_codes.txt", "w") as handle:
        for name, value in codes.items():
            handle.write(f"{name} = {value}\n")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except rb.SimulationError as error:
        rb.log(str(error))
        sys.exit(1)
