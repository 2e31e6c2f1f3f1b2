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
# A failed Newton falls back on a 1 ns transient, which the log check then rejects.
SHORT_FALLBACK = "optran 1 1 1 1n 1n 0"
HOLD_HENRY = 1e6
HOLD_ERROR_V = 1e-3
CMIM_SERIES_OHM = 55e-3
WIDE_SWEEP = (3.5e6, 10e6, 1301)
COARSE_SWEEP = (3.5e6, 10e6, 66)
# An AC point of the extraction costs about 50 ms, so it sweeps 3% either side of a predicted centre.
NARROW_SPAN = 0.03
NARROW_POINTS = 41
FIT_SPAN = 0.015
NEAR_CODES = 4
_starts = {}


class NoResonance(rb.SimulationError):
    """The AC run converged but shows no resonance to fit."""


def ac_deck(header, netlist, cell, code, qcode, supply, cells=None, nodesets=None, holders=(), sweep=WIDE_SWEEP):
    lines = [f"{cell} centre and Q, code {code}, Q code {qcode}",
             f".include {header}", f".include {netlist}"]
    lines += rb.fixture(cell, code, qcode, supply, cells=cells, nodesets=nodesets)
    lines += holder_lines(holders)
    start, stop, points = sweep
    control = [f"ac lin {points} {start:.7g} {stop:.7g}", "let h = v(outp, outn)", "wrdata sweep.txt real(h) imag(h)"]
    if holders:
        currents = " ".join(f"i(vhold{index})" for index in range(len(holders)))
        control = [SHORT_FALLBACK, "op", f"print {currents}"] + control
    lines += [rb.OPTIONS, ".control", "set num_threads=1", *control, "rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def dc_deck(header, netlist, cell, code, qcode, supply, cells):
    lines = [f"{cell} operating point without capacitors or trim midpoints, code {code}, Q code {qcode}",
             f".include {header}", f".include {netlist}"]
    lines += rb.fixture(cell, code, qcode, supply, drive=False, cells=cells)
    lines += [rb.OPTIONS, ".control", "set num_threads=1", SHORT_FALLBACK, "op", "print all", "rusage all",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def holder_lines(holders):
    """Each midpoint held at its own DC level through an inductor, which carries nothing at the
    operating point and is an open circuit at 6 MHz."""
    lines = []
    for index, (node, level) in enumerate(holders):
        lines += [f"Lhold{index} {node} hold{index} {HOLD_HENRY:g}", f"Vhold{index} hold{index} 0 {level:.9g}"]
    return lines


def direct_operating_point(log, deck):
    """A converged DC solution, by Newton or gmin or source stepping; the transient fallback is no DC
    solution and fails the run."""
    if "Transient op started" in log:
        raise rb.SimulationError(f"{deck}: no DC operating point (Newton, gmin and source stepping failed)")


def zero_crossing(voltage, current):
    """The one voltage where a swept current changes sign, and the slope there."""
    signs = np.sign(current)
    changes = np.nonzero(signs[:-1] * signs[1:] < 0)[0]
    exact = np.nonzero(signs == 0)[0]
    if len(changes) + len(exact) != 1:
        raise rb.SimulationError(f"{len(changes) + len(exact)} balance points in the midpoint sweep")
    if len(exact):
        index = min(exact[0], len(voltage) - 2)
        return voltage[exact[0]], (current[index + 1] - current[index]) / (voltage[index + 1] - voltage[index])
    index = changes[0]
    slope = (current[index + 1] - current[index]) / (voltage[index + 1] - voltage[index])
    return voltage[index] - current[index] / slope, slope


class SettledStart:
    """A flat extracted cell made ready for AC runs from its true DC operating point.

    Its parallel cmim units are folded into one instance each. At DC a trim midpoint sees only
    its switch and the two pseudo-resistors, whose currents fall to tens of fA at ss_cold, while
    the cmim beside it puts 55 mOhm over the plate count in series. The midpoint's conductance
    is then lost in rounding, so Newton cannot settle it, and the transient fallback starts from
    zero and is no DC solution. We split the DC problem where the capacitors open it:

    - the rest of the cell, without capacitors and without the midpoints' devices, by Newton or
      gmin stepping, once for every corner and supply;
    - each midpoint's level, where the currents of its own devices balance, from a DC sweep;
    - the AC run, with nodesets on every node and each midpoint held at its level through an
      inductor, where Newton converges in a few iterations.

    Note that in the kit's model the switch's gate leakage lifts an on unit's midpoints well
    above VSS (about 0.8 V for the Cg MSB at ss_cold), and the start keeps that level.
    """

    def __init__(self, header, netlist, folder, cell, supply, fold=True):
        self.cell, self.supply = cell, supply
        self.folder = Path(folder) / f"{cell}_{supply:g}"
        self.folder.mkdir(parents=True, exist_ok=True)
        text = Path(netlist).read_text()
        self.before = self.after = None
        if fold:
            text, self.before, self.after = cn.merge_parallel_units(text)
            rb.log(f"extracted netlist: {self.before} elements, {self.after} after folding parallel cmim units")
        self.netlist = Path(folder).resolve() / "cells_merged.spice"
        self.netlist.write_text(text)
        self.cells = cn.CellNetlist(text, cell)
        self.units = self.cells.trim_units(rb.TRIM_BITS)
        self.midpoints = {node for unit in self.units for node in (unit.a, unit.b)}
        # the sweeps below must see every DC path of a midpoint
        for line in text.splitlines():
            tokens = line.split()
            if not tokens or tokens[0][0] in "*.+":
                continue
            nodes, model = cn.element_nodes(tokens)
            if set(nodes) & self.midpoints and model not in ("C", "cap_cmim") + cn.MOS_MODELS:
                raise rb.SimulationError(f"{cell}: {tokens[0]} on a trim midpoint is neither a capacitor nor a MOS")
        self.inverted = self.inverted_controls()
        self.cpu = 0.0

        # DC copy without capacitors or midpoint devices
        self.dc_netlist = Path(folder).resolve() / "cells_dc.spice"
        self.dc_netlist.write_text("\n".join(line for line in text.splitlines()
                                             if not is_capacitor(line) and not self.on_midpoint(line)) + "\n")
        dc = ngspice_run.run(dc_deck(header, self.dc_netlist, cell, 0, 8, supply, self.cells), self.folder, "dc")
        direct_operating_point(dc.log, self.folder / "dc.sp")
        self.cpu += dc.cpu_s
        self.core = {name: value for name, value in ngspice_run.node_voltages(dc.log).items()
                     if "#" not in name and not name.startswith(("n.", "v(", "i("))}

        self.levels, self.slopes = self.balance(header)

        # each cmim's inner node follows its top plate
        self.inner = {f"xdut.{device.path}.1": device.nodes[0]
                      for device in self.cells.devices if device.model == "cap_cmim"}
        self.series_siemens = {}
        for device in self.cells.devices:
            if device.model == "cap_cmim":
                self.series_siemens[device.nodes[0]] = (self.series_siemens.get(device.nodes[0], 0.0)
                                                        + device.multiplier / CMIM_SERIES_OHM)

    def on_midpoint(self, line):
        tokens = line.split()
        return bool(tokens) and tokens[0][0] in "Xx" and bool(set(cn.element_nodes(tokens)[0]) & self.midpoints)

    def inverted_controls(self):
        """The inverter output of every trim bit, found as the drain of a device gated by the bit's pin."""
        inverted = {}
        for bit in range(rb.TRIM_BITS):
            for device in self.cells.find(gate=f"t{bit}"):
                if device.model in cn.MOS_MODELS and not set(device.nodes[:3]) & self.midpoints:
                    for node in (device.nodes[0], device.nodes[2]):
                        if node not in ("vdd", "vss"):
                            inverted.setdefault(bit, set()).add(node)
        return inverted

    def unit_devices(self, unit):
        return [device for device in self.cells.devices
                if device.model in cn.MOS_MODELS and {unit.a, unit.b} & set(device.nodes)]

    def unit_copies(self):
        """Every unit's midpoint devices at each state, with rails for their other nets, as a
        signature shared by units that are drawn alike."""
        supply = self.supply
        signatures, copies = {}, []
        for unit in self.units:
            for state in (0, 1):
                levels = {f"t{unit.bit}": supply * state, "vss": 0.0, "vdd": supply}
                levels.update({node: supply * (1 - state) for node in self.inverted.get(unit.bit, ())})
                lines = []
                for device in self.unit_devices(unit):
                    nodes = []
                    for node in device.nodes:
                        if node == unit.a:
                            nodes.append("a")
                        elif node == unit.b:
                            nodes.append("b")
                        elif node in levels:
                            nodes.append(f"{levels[node]:.6g}")
                        else:
                            raise rb.SimulationError(f"{self.cell}: {device.name} joins midpoint {unit.a} to {node}")
                    params = " ".join(f"{key}={value:.6g}" if isinstance(value, float) else f"{key}={value}"
                                      for key, value in device.params.items())
                    lines.append((tuple(nodes), device.model, params))
                key = tuple(sorted(lines))
                if key not in signatures:
                    signatures[key] = len(copies)
                    copies.append(key)
                signatures[(unit.instance, state)] = signatures[key]
        return signatures, copies

    def sweep(self, header, name, copies, sides, start, stop, step):
        """One DC sweep of a shared source; each side's node sits at the sweep plus its offset, the
        other at its fixed level. Returns each side's balance level and slope."""
        rails = sorted({node for copy in copies for line in copy for node in line[0] if node not in "ab"},
                       key=float)
        deck = [f"{self.cell} trim midpoint current balance", f".include {header}"]
        deck += [f"VR{index} r{index} 0 {level}" for index, level in enumerate(rails)]
        deck.append("VSWEEP s 0 0")
        for index, (copy, swept, offset, fixed) in enumerate(sides):
            deck += [f"VL{index} l{index} s {offset:.9g}", f"VM{index} l{index} m{index} 0",
                     f"VF{index} f{index} 0 {fixed:.9g}"]
            for number, (nodes, model, params) in enumerate(copies[copy]):
                named = [f"m{index}" if node in swept else f"f{index}" if node in "ab"
                         else f"r{rails.index(node)}" for node in nodes]
                deck.append(f"XB{index}_{number} {' '.join(named)} {model} {params}")
        deck += [rb.OPTIONS, ".control", "set num_threads=1", f"dc VSWEEP {start:.6g} {stop:.6g} {step:.6g}",
                 f"wrdata {name}.txt " + " ".join(f"i(vm{index})" for index in range(len(sides))),
                 "rusage all", ".endc", ".end"]
        run = ngspice_run.run("\n".join(deck) + "\n", self.folder, name)
        self.cpu += run.cpu_s
        data = np.loadtxt(self.folder / f"{name}.txt", ndmin=2)
        if data.shape[1] != 2 * len(sides) or len(data) < 50:
            raise rb.SimulationError(f"{self.cell}: no midpoint sweep data in {name}")
        return [zero_crossing(data[:, 0] + side[2], data[:, 2 * index + 1]) for index, side in enumerate(sides)]

    def balance(self, header):
        """Midpoint levels of every unit, on and off, where the currents of its own devices cancel:
        both sides together first, then each side with the other at that level."""
        signatures, copies = self.unit_copies()
        pair = self.sweep(header, "balance_pair", copies, [(index, "ab", 0.0, 0.0) for index in range(len(copies))],
                          -0.05, self.supply + 0.05, 1e-2)
        sides = [(index, side, pair[index][0], pair[index][0]) for index in range(len(copies)) for side in "ab"]
        solved = self.sweep(header, "balance_sides", copies, sides, -0.02, 0.02, 5e-4)
        levels, slopes = {}, {}
        for unit in self.units:
            for state in (0, 1):
                index = signatures[(unit.instance, state)]
                for number, node in enumerate((unit.a, unit.b)):
                    levels[(node, state)], slopes[(node, state)] = solved[2 * index + number]
        on = [levels[(node, 1)] for node in self.midpoints]
        off = [levels[(node, 0)] for node in self.midpoints]
        rb.log(f"{self.cell} {self.supply:g} V midpoints: on {min(on):.3f} to {max(on):.3f} V, "
               f"off {min(off):.3f} to {max(off):.3f} V")
        return levels, slopes

    def start(self, code):
        """Nodesets for every node at a code, and the midpoints' holders with their levels."""
        nodesets = dict(self.core)
        for bit, nets in self.inverted.items():
            for net in nets:
                nodesets[self.cells.node(net, "xdut.")] = 0.0 if (code >> bit) & 1 else self.supply
        holders = []
        for unit in self.units:
            for node in (unit.a, unit.b):
                name = self.cells.node(node, "xdut.")
                nodesets[name] = self.levels[(node, (code >> unit.bit) & 1)]
                holders.append((name, nodesets[name]))
        for inner, plate in self.inner.items():
            name = plate if plate in self.cells.ports else self.cells.node(plate, "xdut.")
            nodesets[inner] = nodesets.get(name, 0.0)
        return nodesets, holders

    def check_holders(self, log, code):
        """Every holder may carry what 1 mV off its side's balance gives, plus the rounding of the
        current in the cmim series resistors on its node (55 mOhm over their count), which has no
        DC current of its own. Returns the largest share of that bound taken."""
        worst = 0.0
        index = 0
        for unit in self.units:
            for node in (unit.a, unit.b):
                match = re.search(rf"^i\(vhold{index}\) = ([-+0-9.eE]+)", log, re.M)
                if not match:
                    raise rb.SimulationError(f"{self.cell}: no holder current for {node}")
                state = (code >> unit.bit) & 1
                rounding = 16 * np.finfo(float).eps * self.supply * self.series_siemens.get(node, 0.0)
                bound = HOLD_ERROR_V * abs(self.slopes[(node, state)]) + rounding
                share = abs(float(match.group(1))) / bound
                if not share <= 1:
                    raise rb.SimulationError(f"{self.cell}: midpoint {node} held away from its balance at code "
                                             f"{code} ({float(match.group(1)):.3g} A)")
                worst = max(worst, share)
                index += 1
        return worst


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
        self.peaks = {}
        self.runs = 0
        self.cpu = 0.0
        self.cells = cn.CellNetlist.read(netlist, cell)
        # The schematic keeps ngspice's own operating point (see SettledStart)
        self.start = None
        if not self.cells.hierarchical:
            key = (str(header), str(netlist), str(folder), cell, supply)
            if key not in _starts:
                # folded units would share one mismatch draw
                fold = "mismatch" not in Path(header).read_text()
                _starts[key] = SettledStart(header, netlist, folder, cell, supply, fold)
                self.cpu += _starts[key].cpu
            self.start = _starts[key]

    def deck(self, code, qcode, sweep=WIDE_SWEEP):
        if self.start is None:
            return ac_deck(self.header, self.netlist, self.cell, code, qcode, self.supply, sweep=sweep)
        nodesets, holders = self.start.start(code)
        return ac_deck(self.header, self.start.netlist, self.cell, code, qcode, self.supply,
                       cells=self.cells, nodesets=nodesets, holders=holders, sweep=sweep)

    def sweep(self, code, qcode, sweep):
        run = ngspice_run.run(self.deck(code, qcode, sweep), self.folder, "ac")
        self.cpu += run.cpu_s
        if self.start is not None:
            direct_operating_point(run.log, self.folder / "ac.sp")
            self.start.check_holders(run.log, code)
        data = np.loadtxt(self.folder / "sweep.txt", ndmin=2)
        if data.shape[1] < 4 or len(data) != sweep[2]:
            raise rb.SimulationError(f"{self.cell}: no AC data at code {code}")
        return data[:, 0], data[:, 1] + 1j * data[:, 3]

    def guess(self, code):
        """Peak of |H| at a code from the nearest codes measured, 1/f being close to linear in the code.
        At a Q near 5 the peak sits a few % from the fitted centre, so peaks are kept apart."""
        nearest = sorted(self.peaks, key=lambda known: abs(known - code))
        if nearest and abs(nearest[0] - code) <= NEAR_CODES:
            return self.peaks[nearest[0]]
        if len(nearest) < 2:
            return None
        low, high = nearest[:2]
        inverse = 1 / self.peaks[low] + (code - low) * (1 / self.peaks[high] - 1 / self.peaks[low]) / (high - low)
        return 1 / inverse if inverse > 0 else None

    def narrow(self, code, qcode, centre):
        frequency, response = self.sweep(code, qcode, (centre * (1 - NARROW_SPAN), centre * (1 + NARROW_SPAN),
                                                       NARROW_POINTS))
        peak = frequency[np.argmax(np.abs(response))]
        inside = frequency[0] <= peak * (1 - FIT_SPAN) and peak * (1 + FIT_SPAN) <= frequency[-1]
        return frequency, response, inside

    def response(self, code, qcode):
        """AC response around the peak: the whole band on the schematic, a narrow band on the
        extraction, placed from the codes measured or from a coarse sweep."""
        if self.start is None:
            return self.sweep(code, qcode, WIDE_SWEEP)
        centre = self.guess(code)
        if centre is not None:
            frequency, response, inside = self.narrow(code, qcode, centre)
            if inside:
                return frequency, response
        frequency, response = self.sweep(code, qcode, COARSE_SWEEP)
        frequency, response, inside = self.narrow(code, qcode, frequency[np.argmax(np.abs(response))])
        if not inside:
            raise NoResonance(f"{self.cell}: peak not held inside the sweep at code {code}")
        return frequency, response

    def measure(self, code, qcode):
        key = (code, qcode)
        if key not in self.cache:
            frequency, response = self.response(code, qcode)
            peak = frequency[np.argmax(np.abs(response))]
            self.peaks.setdefault(code, peak)
            window = np.abs(frequency / peak - 1) <= FIT_SPAN
            centre, q = rb.fit_resonance(frequency[window], response[window])
            # A broad peak still gives its centre and signed Q; the extraction's is as low as 4.
            if not frequency[0] < centre < frequency[-1] or not abs(q) >= 1:
                raise NoResonance(f"{self.cell}: no resonance at code {code}, Q code {qcode}")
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
    """Brackets 6 MHz from start with doubling steps (the centre falls as the code rises), narrows
    the bracket where 1/f crosses 1/6 MHz between its ends, then steps on while the error shrinks."""
    top = 2 ** rb.TRIM_BITS - 1

    def above(code):
        return resonator.measure(code, qcode)[0] > rb.CENTRE_HZ

    direction = 1 if above(start) else -1
    low, reach = start, 1
    # a code already measured beyond 6 MHz closes the bracket at once
    beyond = [code for code, known in resonator.cache if known == qcode and (code - start) * direction > 0
              and above(code) != above(start)]
    if beyond:
        high = min(beyond, key=lambda code: abs(code - start))
    while not beyond:
        high = min(max(start + direction * reach, 0), top)
        if high == low or above(high) != above(start):
            break
        low, reach = high, reach * 2
    while abs(high - low) > 1:
        ends = [1 / resonator.measure(code, qcode)[0] for code in (low, high)]
        middle = (low + high) // 2
        if ends[0] != ends[1]:
            crossing = low + (1 / rb.CENTRE_HZ - ends[0]) * (high - low) / (ends[1] - ends[0])
            middle = min(max(int(round(crossing)), min(low, high) + 1), max(low, high) - 1)
        if above(middle) == above(low):
            low = middle
        else:
            high = middle
    best = min((low, high), key=lambda code: resonator.error(code, qcode))
    while True:
        step = best + 1 if above(best) else best - 1
        if not 0 <= step <= top or resonator.error(step, qcode) >= resonator.error(best, qcode):
            return best
        best = step


def search_q(resonator, code):
    """1/Q rises close to linearly with the Q code: two points, then steps towards zero damping.

    Both first points sit at the damped end. On the schematic the fixture's operating point comes
    from ngspice's transient fallback, and a resonator undamped to a Q of about -25 or less
    oscillates there and is linearised at its clipped peak. The AC run then shows a flat response
    with a Q near +1.5 (second resonator at Q code 4, ff with bcs passives at -40 C).
    """
    top = 2 ** rb.Q_BITS - 1
    probes = (top - 4, top)
    inverse = {q: 1 / resonator.measure(code, q)[1] for q in probes}
    slope = (inverse[probes[1]] - inverse[probes[0]]) / (probes[1] - probes[0])
    if not slope > 0:
        raise rb.SimulationError(f"{resonator.cell}: 1/Q does not rise from Q code {probes[0]} to {probes[1]} "
                                 f"({inverse[probes[0]]:.4f} to {inverse[probes[1]]:.4f}) at code {code}")
    best = min(max(int(round(probes[1] - inverse[probes[1]] / slope)), 0), top)
    while True:
        damping = 1 / resonator.measure(code, best)[1]
        step = best - 1 if damping > 0 else best + 1
        if not 0 <= step <= top or abs(1 / resonator.measure(code, step)[1]) >= abs(damping):
            return best
        best = step


def carry_codes(bits=rb.TRIM_BITS):
    """Codes either side of every carry from bit 1 up, and both ends of the range."""
    codes = {0, 2 ** bits - 1}
    for bit in range(1, bits):
        codes |= {2 ** bit - 1, 2 ** bit}
    return sorted(codes)


def carry_steps(centres, bits=rb.TRIM_BITS):
    """Signed centre step at each carry in % of 6 MHz, and the largest step back in % and in mean
    steps per code. The centre falls as the code rises, so a step back is positive. A code given
    as None leaves out its carry, the largest step back if a carry is missing, and its size in
    mean steps if an end of the range is missing."""
    top = 2 ** bits - 1
    steps = {bit: (centres[2 ** bit] - centres[2 ** bit - 1]) / rb.CENTRE_HZ * 100 for bit in range(1, bits)
             if centres[2 ** bit] is not None and centres[2 ** bit - 1] is not None}
    if len(steps) < bits - 1:
        return steps, None, None
    back = max([0.0] + [step for step in steps.values() if step > 0])
    if centres[0] is None or centres[top] is None:
        return steps, back, None
    mean = (centres[top] - centres[0]) / top / rb.CENTRE_HZ * 100
    if not mean < 0:
        raise rb.SimulationError(f"centre does not fall over the trim range (mean step {mean:.3g}%)")
    return steps, back, back / -mean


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
