"""First resonator (res1) drawn from the kit's PCells, with its sizes read from its netlist."""
import argparse

import gdstk

POLY, CONT, NWELL = (5, 0), (6, 0), (31, 0)
METAL1, VIA1, METAL2, VIA2 = (8, 0), (19, 0), (10, 0), (29, 0)
METAL3, VIA3, METAL4, VIA4, METAL5 = (30, 0), (49, 0), (50, 0), (66, 0), (67, 0)
TOPVIA1, TOPMETAL1 = (125, 0), (126, 0)
PIN, TEXT = 2, 25
BOUNDARY = (189, 0)

# Unit pitch. Across the row it is set by the top-plate strap and the TopMetal1 space (1.64 um).
# The rows of plates are 2.2 um apart for the tracks that two rows share. At a pitch of 4.28 um
# the trim pairs' wiring was 20% higher.
PITCH_X, PITCH_Y = 5.16, 5.0
COLUMNS = 59
BITS = 9

# Metal3 tracks of each row, one for each net that the row uses
WIRE = 0.2
BUS_SPACE, BUS_PER_UNIT, BUS_MAX = 0.6, 0.011, 10.0
UNITS = {}

# Metal2 channel tracks and Metal3 risers between the devices and the channel
TRACK_SPACE = 0.5
VIA, VIA_PITCH, VIA_ARRAY_PITCH = 0.19, 0.45, 0.5
GRID = 0.005

RESISTOR_GAP = 1.0
TBIT_PITCH = 7.05


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def rect(cell, x0, y0, x1, y1, layer):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer[0], datatype=layer[1]))


def track_y(track, count):
    # The end tracks lie in the middle of the gap between two rows of plates, where the facing
    # tracks of both rows carry one net and coincide. The others run under the plates.
    gap = PITCH_Y - 2.8
    if count < 2:
        return 0.6
    if track == 0:
        return snap(-0.6 - gap / 2 - WIRE / 2)
    if track == count - 1:
        return snap(2.2 + gap / 2 - WIRE / 2)
    if count == 3:
        return snap(0.7 - WIRE / 2)
    low, high = -0.35, 1.95 - WIRE
    return snap(low + (track - 1) * (high - low) / (count - 3))


# netlist

def si(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    text = text.strip("{}")
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text)


def read_netlist(path):
    subckts, current = {}, None
    for line in open(path):
        line = line.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".subckt":
            current = subckts.setdefault(words[1], {"ports": [w for w in words[2:] if "=" not in w], "devices": {}})
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None and words[0][0] in "XxCc":
            params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
            nodes = [w for w in words[1:] if "=" not in w]
            current["devices"][words[0]] = {"nodes": nodes[:-1], "model": nodes[-1],
                                            "params": {k: si(v) for k, v in params.items() if not v.startswith("{")}}
    return subckts


def um(value):
    return snap(value * 1e6)


# kit cells, one GDS for each PCell variant

def pcell_name(kind, **params):
    return kind + "".join(f"_{key}{value:g}" for key, value in params.items())


class Kit:
    def __init__(self, library, folder):
        self.library, self.folder, self.cells, self.wanted = library, folder, {}, {}

    def get(self, kind, **params):
        name = pcell_name(kind, **params)
        if name not in self.cells:
            values = ",".join(f"{key}={value:g}u" if key in ("w", "l") else f"{key}={value:g}" for key, value in params.items())
            self.wanted[name] = (kind, values)
            if self.folder is None:
                self.cells[name] = gdstk.Cell(name)
            else:
                kit = gdstk.read_gds(f"{self.folder}/{name}.gds")
                cell = kit.top_level()[0]
                cell.name = name
                # PCell texts would name nets in the extraction
                cell.remove(*cell.labels)
                self.library.add(cell)
                self.cells[name] = cell
        return self.cells[name]

    def rppd(self, w, l):
        return self.get("rppd", w=w, l=l, b=0)

    def nmos(self, w, l):
        return self.get("nmos", w=w, l=l, ng=1)

    def pmos(self, w, l):
        return self.get("pmos", w=w, l=l, ng=1)


# blocks: a cell of their own and the via stacks where risers start

class Block:
    def __init__(self, library, name):
        self.cell = library.new_cell(name)
        self.stacks = []
        self.turned = False

    def rect(self, x0, y0, x1, y1, layer):
        rect(self.cell, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1), layer)

    def place(self, cell, x, y, rotation=0.0, mirror=False):
        self.cell.add(gdstk.Reference(cell, (x, y), rotation=rotation, x_reflection=mirror))

    def stack(self, net, x, y, size=1):
        # Via1 and Via2 on one spot, Metal2 pad between, Metal3 pad for the riser
        half = (size - 1) * VIA_PITCH / 2 + VIA / 2
        self.rect(x - half - 0.06, y - half - 0.06, x + half + 0.06, y + half + 0.06, METAL1)
        self.rect(x - half - 0.06, y - half - 0.16, x + half + 0.06, y + half + 0.16, METAL2)
        self.rect(x - half - 0.06, y - half - 0.16, x + half + 0.06, y + half + 0.16, METAL3)
        for i in range(size):
            for j in range(size):
                cx = x - (size - 1) * VIA_PITCH / 2 + i * VIA_PITCH
                cy = y - (size - 1) * VIA_PITCH / 2 + j * VIA_PITCH
                self.rect(cx - VIA / 2, cy - VIA / 2, cx + VIA / 2, cy + VIA / 2, VIA1)
                self.rect(cx - VIA / 2, cy - VIA / 2, cx + VIA / 2, cy + VIA / 2, VIA2)
        self.stacks.append((net, x, y, size))

    def box(self):
        (x0, y0), (x1, y1) = self.cell.bounding_box()
        return x0, y0, x1, y1

    def width(self):
        x0, y0, x1, y1 = self.box()
        return y1 - y0 if self.turned else x1 - x0


class Placed:
    """A block placed in the top cell, upright or turned a quarter left."""

    def __init__(self, top, block, left, top_y, turned=False):
        x0, y0, x1, y1 = block.box()
        if turned:
            x0, y0, x1, y1 = -y1, x0, -y0, x1
        self.dx, self.dy = snap(left - x0), snap(top_y - y1)
        self.turned = turned
        top.add(gdstk.Reference(block.cell, (self.dx, self.dy), rotation=1.5707963267948966 if turned else 0))
        self.box = (x0 + self.dx, y0 + self.dy, x1 + self.dx, y1 + self.dy)
        self.stacks = [(net, *self.point(x, y), size) for net, x, y, size in block.stacks]

    def point(self, x, y):
        if self.turned:
            x, y = -y, x
        return snap(x + self.dx), snap(y + self.dy)


# resistor arrays

def resistor_array(library, kit, name, w, segment, order, nets, stagger=0.0, stack_size=1, gap=RESISTOR_GAP):
    """Bars side by side, each segment of a resistor one bar, in the order given (None for a dummy).

    The four segments of a resistor run top to bottom and back, so both of its ends come out at the
    top. Neighbouring segments join in Metal1 and distant ones in Metal2 across the heads."""
    block = Block(library, name)
    bar = kit.rppd(w, segment)
    pitch = w + gap
    heads = {"bottom": (-0.43, -0.13), "top": (segment + 0.13, segment + 0.43)}

    def head(position, end, layer=METAL1):
        y0, y1 = heads[end]
        block.rect(position * pitch + 0.02, y0, position * pitch + w - 0.02, y1, layer)

    def vias(position, end):
        y = sum(heads[end]) / 2
        count = max(1, int((w - 0.3) / VIA_PITCH) + 1)
        for index in range(count):
            x = position * pitch + w / 2 + (index - (count - 1) / 2) * VIA_PITCH
            block.rect(x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2, VIA1)

    for position in range(len(order)):
        block.place(bar, position * pitch, 0)

    jumpers = {"top": [], "bottom": []}
    terminals = []
    for resistor, (first, last) in nets.items():
        places = [position for position, key in enumerate(order) if key == resistor]
        assert len(places) == 4, f"{resistor} needs four bars"
        for index in range(3):
            end = "bottom" if index % 2 == 0 else "top"
            a, b = sorted(places[index:index + 2])
            if b - a == 1:
                y0, y1 = heads[end]
                block.rect(a * pitch + 0.02, y0, b * pitch + w - 0.02, y1, METAL1)
            else:
                for span in jumpers[end]:
                    assert b < span[0] or a > span[1], f"{name}: Metal2 jumpers cross"
                jumpers[end].append((a, b))
                vias(a, end)
                vias(b, end)
                y = sum(heads[end]) / 2
                block.rect(a * pitch + 0.02, y - 0.15, b * pitch + w - 0.02, y + 0.15, METAL2)
        terminals += [(places[0], first), (places[3], last)]

    # end stubs, longer to the left so that risers of a turned array do not meet
    for rank, (position, net) in enumerate(sorted(terminals)):
        stub = 1.0 + stagger * (len(terminals) - 1 - rank)
        half = min(w - 0.04, 0.6 + 0.45 * (stack_size - 1)) / 2
        x = position * pitch + w / 2
        block.rect(x - half, segment + 0.13, x + half, segment + 0.43 + stub, METAL1)
        block.stack(net, x, segment + 0.43 + stub - 0.25 - 0.225 * (stack_size - 1), stack_size)

    # Dummies are shorted on their outer side, so that LVS drops them, and joined to the end of
    # their neighbour, since a floating dummy left the extracted netlist with a singular operating point.
    for position, key in enumerate(order):
        if key is not None:
            continue
        outer = position * pitch - 0.8 if position == 0 else position * pitch + w + 0.5
        block.rect(outer, -0.43, outer + 0.3, segment + 0.43, METAL1)
        for end in heads:
            y0, y1 = heads[end]
            block.rect(min(outer, position * pitch + 0.02), y0, max(outer + 0.3, position * pitch + w - 0.02), y1, METAL1)
        neighbour = 1 if position == 0 else position - 1
        assert any(place == neighbour for place, _ in terminals), f"{name}: dummy beside no terminal"
        y0, y1 = heads["top"]
        block.rect(min(position, neighbour) * pitch + 0.02, y0, max(position, neighbour) * pitch + w - 0.02, y1, METAL1)
    return block


def pair_order(first, second):
    # common centroid for two four-segment resistors, with a dummy at each end
    return [None, first, first, second, second, second, second, first, first, None]


# transistors

def gate_below(block, x, w):
    # gate contact under the channel of an upright PCell transistor at x
    block.rect(x + 0.34, -0.57, x + 0.47, 0, POLY)
    block.rect(x + 0.255, -0.57, x + 0.555, -0.27, POLY)
    block.rect(x + 0.325, -0.5, x + 0.485, -0.34, CONT)
    block.rect(x + 0.25, -0.6, x + 0.56, -0.24, METAL1)
    return x + 0.405, -0.42


def pseudo_resistor(block, kit, x, y, w, l, drain_top, mirrored):
    """Off NMOS turned upright, gate tied to source at its foot; returns the foot's stack point."""
    sign = -1 if mirrored else 1
    block.place(kit.nmos(w, l), x, y, rotation=1.5707963267948966, mirror=mirrored)
    length = l + 0.74
    # turned: active from x - 0.3 to x (mirrored: x to x + 0.3), source at the foot, drain at the head
    mid = y + length / 2
    block.rect(x + sign * 0.0, mid - 0.15, x + sign * 0.43, mid + 0.15, POLY)
    block.rect(x + sign * 0.2, mid - 0.08, x + sign * 0.36, mid + 0.08, CONT)
    block.rect(x + sign * 0.125, mid - 0.155, x + sign * 0.435, mid + 0.155, METAL1)
    block.rect(x + sign * 0.2, y - 0.8, x + sign * 0.4, mid + 0.155, METAL1)
    block.rect(x - sign * 0.28, y + 0.07, x - sign * 0.02, y - 0.3, METAL1)
    block.rect(x - sign * 0.28, y - 0.8, x + sign * 0.4, y - 0.3, METAL1)
    block.rect(x - sign * 0.28, y + length - 0.23, x - sign * 0.02, drain_top, METAL1)
    return x + sign * 0.06, y - 0.55


def tap_row(block, kit, x0, x1, y):
    # substrate tie along a row of NMOS, one kit PCell with its Metal1 strap
    length = snap(round(x1 - x0, 1))
    block.place(kit.get("ptap1", w=length, l=0.5), x0, y)
    block.rect(x0 + 0.21, y + 0.12, x0 + length - 0.21, y + 0.38, METAL1)
    return x0 + length


def tbit_row(library, kit, units, pseudo_w, pseudo_l):
    """Centre trim units: switch between the midpoints, an off pseudo-resistor from each midpoint."""
    block = Block(library, "res1_tbits")
    x, lowest, highest = 0.0, 0.0, 0.0
    for a, b, on, off, wsw, stack_size in units:
        block.place(kit.nmos(wsw, 0.13), x, 0)
        gx, gy = gate_below(block, x, wsw)
        block.stack(on, gx, gy)
        pad_top = wsw + 0.7 + 0.45 * (stack_size - 1)
        block.rect(x + 0.07, wsw, x + 0.23, wsw + 0.3, METAL1)
        block.rect(x - 1.88, wsw + 0.3, x + 0.23, pad_top, METAL1)
        block.rect(x + 0.58, wsw, x + 0.74, wsw + 0.3, METAL1)
        block.rect(x + 0.58, wsw + 0.3, x + 2.98, pad_top, METAL1)
        y = wsw + 0.5 + 0.225 * (stack_size - 1)
        block.stack(a, x - 0.45 - 0.225 * (stack_size - 1), y, stack_size)
        block.stack(b, x + 1.26 + 0.225 * (stack_size - 1), y, stack_size)
        foot = wsw + 0.3 - (pseudo_l + 0.74) - 0.5
        block.stack(off, *pseudo_resistor(block, kit, x - 1.6, foot, pseudo_w, pseudo_l, wsw + 0.5, False))
        block.stack(off, *pseudo_resistor(block, kit, x + 2.7, foot, pseudo_w, pseudo_l, wsw + 0.5, True))
        lowest = min(lowest, foot - 0.8)
        highest = max(highest, pad_top)
        x += TBIT_PITCH
    right = tap_row(block, kit, -2.5, x - 1.5, lowest - 1.4)
    tap_row(block, kit, -2.5, x - 1.5, highest + 0.6)
    block.rect(right - 0.8, lowest - 1.4 + 0.12, right - 0.21, highest + 0.6 + 0.38, METAL1)
    block.stack("VSS", right - 0.5, lowest - 0.6)
    return block


def switch_row(library, kit, name, switches):
    """Plain NMOS switches side by side: (source, gate, drain, w)."""
    block = Block(library, name)
    x = 0.0
    for source, gate, drain, w in switches:
        block.place(kit.nmos(w, 0.13), x, 0)
        gx, gy = gate_below(block, x, w)
        block.stack(gate, gx, gy)
        block.rect(x + 0.07, w, x + 0.23, w + 0.3, METAL1)
        block.rect(x - 0.7, w + 0.3, x + 0.23, w + 0.7, METAL1)
        block.rect(x + 0.58, w, x + 0.74, w + 0.3, METAL1)
        block.rect(x + 0.58, w + 0.3, x + 1.51, w + 0.7, METAL1)
        block.stack(source, x - 0.45, w + 0.5)
        block.stack(drain, x + 1.26, w + 0.5)
        x += 3.0
    right = tap_row(block, kit, -1.0, x + 0.5, -1.6)
    block.rect(right - 0.8, -1.6 + 0.12, right - 0.21, -0.4, METAL1)
    block.stack("VSS", right - 0.5, -0.6)
    return block


def inverter_row(library, kit, name, inverters, wn, wp, length):
    """Static inverters side by side, NMOS below and PMOS above a shared gate."""
    block = Block(library, name)
    pitch, lift = 2.6, 1.9
    x = 0.0
    for source, sink in inverters:
        block.place(kit.nmos(wn, length), x, 0)
        block.place(kit.pmos(wp, length), x, lift)
        block.rect(x + 0.34, wn, x + 0.47, lift, POLY)
        block.rect(x + 0.005, 0.95, x + 0.47, 1.25, POLY)
        block.rect(x + 0.075, 1.02, x + 0.235, 1.18, CONT)
        block.rect(x - 0.7, 0.945, x + 0.31, 1.255, METAL1)
        block.stack(source, x - 0.45, 1.1)
        block.rect(x + 0.58, 0, x + 0.74, lift + wp, METAL1)
        block.rect(x + 0.58, 0.945, x + 1.45, 1.255, METAL1)
        block.stack(sink, x + 1.2, 1.1)
        block.rect(x + 0.07, -1.0, x + 0.23, wn, METAL1)
        block.rect(x + 0.07, lift + wp, x + 0.23, 3.6, METAL1)
        x += pitch
    right = tap_row(block, kit, -1.0, x + 0.6, -1.3)
    block.rect(right - 0.8, -1.18, right - 0.21, -0.5, METAL1)
    block.stack("VSS", right - 0.5, -0.7)

    # The kit's ntap1 carries nBuLay, so the row gets one long tap rather than several.
    length = snap(round(x + 2.6, 1))
    block.place(kit.get("ntap1", w=length, l=1), -1.0, 3.5)
    block.rect(-0.79, 3.53, -1.0 + length - 0.21, 4.47, METAL1)
    block.rect(-1.31, lift - 0.31, -1.0 + length + 0.31, 4.74, NWELL)
    block.stack("VDD", -1.0 + length - 0.5, 4.0)
    return block


# OTA transistors: one multi-finger PCell, gates joined in Metal1 below (first gate) and above
# (second gate), sources in Metal1 above or a Metal2 bar, each drain finger with its own stack

def interdigitated(count):
    # two devices of count fingers each, drains shared by pairs, common centroid when count is even
    pattern = ["A"]
    while len(pattern) < 2 * count - 1:
        letter = "B" if len(pattern) % 4 == 1 else "A"
        pattern += [letter, letter]
    pattern.append("A" if pattern.count("A") < count else "B")
    assert pattern.count("A") == count and pattern.count("B") == count
    return pattern


def finger_array(library, kit, name, kind, wf, l, pattern, devices, source, body):
    """devices: {letter: (gate, drain)}. Neighbouring fingers of two devices must meet at a source."""
    block = Block(library, name)
    count = len(pattern)
    pitch = snap(l + 0.38)
    block.place(kit.get(kind, w=snap(wf * count), l=l, ng=count), 0, 0)
    strip = [snap(0.15 + j * pitch) for j in range(count + 1)]
    end = snap(0.3 + count * pitch)
    gates = list(dict.fromkeys(devices[letter][0] for letter in pattern))
    assert len(gates) <= 2, f"{name}: more than two gate nets"

    # drains on even strips, each bordered by one device only
    drains = {}
    for j in range(0, count + 1, 2):
        sides = {pattern[i] for i in (j - 1, j) if 0 <= i < count}
        assert len(sides) == 1, f"{name}: drain strip {j} between two devices"
        drains[j] = devices[sides.pop()][1]

    # gate contacts
    for i, letter in enumerate(pattern):
        x0 = snap(0.34 + i * pitch)
        middle = x0 + l / 2
        half = max(l, 0.3) / 2
        if devices[letter][0] == gates[0]:
            block.rect(x0, -0.57, x0 + l, 0, POLY)
            block.rect(middle - half, -0.57, middle + half, -0.27, POLY)
            block.rect(middle - 0.08, -0.5, middle + 0.08, -0.34, CONT)
        else:
            block.rect(x0, wf, x0 + l, wf + 0.57, POLY)
            block.rect(middle - half, wf + 0.27, middle + half, wf + 0.57, POLY)
            block.rect(middle - 0.08, wf + 0.34, middle + 0.08, wf + 0.5, CONT)
    block.rect(-2.2, -0.56, end, -0.28, METAL1)
    block.stack(gates[0], -1.8, -0.42)
    if len(gates) == 2:
        block.rect(-3.0, wf + 0.28, end, wf + 0.56, METAL1)
        block.stack(gates[1], -2.6, wf + 0.42)

    # sources
    sources = [j for j in range(1, count + 1, 2)]
    if len(gates) == 1:
        for j in sources:
            block.rect(strip[j] - 0.08, wf, strip[j] + 0.08, wf + 0.6, METAL1)
        block.rect(0, wf + 0.3, end + 1.0, wf + 0.6, METAL1)
        block.stack(source, end + 0.6, wf + 0.45)
        drain_y = wf / 2
    else:
        bar = wf * 0.3
        for j in sources:
            block.rect(strip[j] - 0.155, bar - 0.155, strip[j] + 0.155, bar + 0.155, METAL1)
            block.rect(strip[j] - 0.095, bar - 0.095, strip[j] + 0.095, bar + 0.095, VIA1)
        block.rect(strip[1] - 0.155, bar - 0.155, end + 1.0, bar + 0.155, METAL2)
        block.stack(source, end + 0.6, bar)
        drain_y = wf * 0.75
    for j, net in drains.items():
        block.stack(net, strip[j], drain_y)

    # body tie below, or a well tap above for PMOS
    if kind == "nmos":
        tap_row(block, kit, -0.5, end + 2.0, -1.5)
        block.stack(body, end + 1.4, -1.25)
    else:
        top = wf + (1.2 if len(gates) == 1 else 1.0)
        length = snap(round(end + 2.5, 1))
        block.place(kit.get("ntap1", w=length, l=1), -0.5, top)
        block.rect(-0.29, top + 0.03, -0.5 + length - 0.21, top + 0.97, METAL1)
        block.rect(-0.81, -0.31, -0.5 + length + 0.31, top + 1.24, NWELL)
        block.stack(body, end + 1.4, top + 0.5)
    return block


def mirrored_pair(library, name, left, right, gap=1.5):
    """Two single devices side by side, the right one mirrored, for a pair that shares no source."""
    block = Block(library, name)
    x0, _, x1, _ = left.box()
    u0, _, u1, _ = right.box()
    block.place(left.cell, -x1 - gap / 2, 0)
    block.cell.add(gdstk.Reference(right.cell, (u1 + gap / 2, 0), rotation=3.141592653589793, x_reflection=True))
    block.stacks = [(net, snap(x - x1 - gap / 2), y, size) for net, x, y, size in left.stacks]
    block.stacks += [(net, snap(u1 + gap / 2 - x), y, size) for net, x, y, size in right.stacks]
    return block


def cap_block(library, kit, name, w, top_net, bottom_net):
    """Kit cmim with its bottom plate out on a Metal5 tab and its top plate on a TopMetal1 strap."""
    block = Block(library, name)
    block.place(kit.get("cmim", w=w, l=w), 0, 0)
    middle = w / 2
    # bottom plate tab to the left
    block.rect(-2.4, middle - 0.6, -0.6, middle + 0.6, METAL5)
    metal_stack(block, bottom_net, -1.6, middle)
    # top plate strap to a Metal5 landing on the right
    block.rect(w - 1.0, middle - 0.82, w + 3.2, middle + 0.82, TOPMETAL1)
    block.rect(w + 1.6, middle - 0.82, w + 3.2, middle + 0.82, METAL5)
    block.rect(w + 2.19, middle - 0.21, w + 2.61, middle + 0.21, TOPVIA1)
    metal_stack(block, top_net, w + 2.4, middle + 0.0, metal5=False)
    return block


def metal_stack(block, net, x, y, metal5=True):
    # Via4 and Via3 down to a Metal3 pad that a riser starts from
    if metal5:
        block.rect(x - 0.25, y - 0.25, x + 0.25, y + 0.25, METAL5)
    block.rect(x - 0.095, y - 0.095 - 0.4, x + 0.095, y + 0.095 - 0.4, VIA4)
    block.rect(x - 0.25, y - 0.65, x + 0.25, y + 0.25, METAL4)
    block.rect(x - 0.095, y - 0.095, x + 0.095, y + 0.095, VIA3)
    block.rect(x - 0.155, y - 0.255, x + 0.155, y + 0.255, METAL3)
    block.stacks.append((net, x, y, 1))


def ota_blocks(library, kit, netlist, rename):
    """Every device of res1_ota as a block: matched pairs interdigitated, the rest one array each."""
    ota = netlist["res1_ota"]["devices"]
    blocks, done = [], set()

    def net(node):
        return rename.get(node, "o_" + node)

    def size(key):
        params = ota[key]["params"]
        return um(params["w"]), um(params["l"]), int(params.get("ng", 1)), int(params.get("m", 1))

    def kind(key):
        return "nmos" if ota[key]["model"].endswith("nmos") else "pmos"

    pairs = [("XM1", "XM2"), ("XM5", "XM6"), ("XM7", "XM8"), ("XMLF1", "XMLF2"), ("XMLC1", "XMLC2"),
             ("XMAL1", "XMAL2"), ("XMPL1", "XMPL2"), ("XMCT", "XMCT2"), ("XMDS", "XMDR"), ("XMSN", "XMSP")]
    for first, second in pairs:
        w, l, ng, m = size(first)
        assert size(second) == (w, l, ng, m) and kind(first) == kind(second)
        d1, g1, s1, b1 = ota[first]["nodes"]
        d2, g2, s2, b2 = ota[second]["nodes"]
        assert s1 == s2 and b1 == b2, f"{first} and {second} share no source"
        fingers = ng * m
        blocks.append(finger_array(library, kit, f"res1_ota_{first.lower()}", kind(first), snap(w / ng), l,
                                   interdigitated(fingers) if fingers > 1 else ["A", "B"],
                                   {"A": (net(g1), net(d1)), "B": (net(g2), net(d2))}, net(s1), net(b1)))
        done |= {first, second}
    singles = {}
    for key, device in ota.items():
        if key in done or device["model"] not in ("sg13_lv_nmos", "sg13_lv_pmos"):
            continue
        w, l, ng, m = size(key)
        d, g, s, b = device["nodes"]
        singles[key] = finger_array(library, kit, f"res1_ota_{key.lower()}", kind(key), snap(w / ng), l,
                                    ["A"] * (ng * m), {"A": (net(g), net(d))}, net(s), net(b))

    # the fold cascodes have their own sources, so they are mirrored rather than interdigitated
    assert size("XMC1") == size("XMC2")
    blocks.append(mirrored_pair(library, "res1_ota_xmc", singles.pop("XMC1"), singles.pop("XMC2")))
    blocks += list(singles.values())

    # capacitors and resistors
    passives = []
    for key, device in ota.items():
        if device["model"] == "cap_cmim":
            top_net, bottom_net = device["nodes"][:2]
            passives.append(cap_block(library, kit, f"res1_ota_{key.lower()}", um(device["params"]["w"]),
                                      net(top_net), net(bottom_net)))
    resistors = [key for key, device in ota.items() if device["model"] == "res1_r4"]
    paired = [("XRBN", "XRBP"), ("XRS1", "XRS2"), ("XRC1", "XRC2")]
    for first, second in paired:
        w, segment = um(ota[first]["params"]["w"]), um(ota[first]["params"]["l"] / 4)
        nets = {key: tuple(net(node) for node in ota[key]["nodes"][:2]) for key in (first, second)}
        block = resistor_array(library, kit, f"res1_ota_{first.lower()}", w, segment,
                               pair_order(first, second), nets, stagger=0.9)
        block.turned = segment > 10
        passives.append(block)
    for key in resistors:
        if any(key in pair for pair in paired):
            continue
        w, segment = um(ota[key]["params"]["w"]), um(ota[key]["params"]["l"] / 4)
        block = resistor_array(library, kit, f"res1_ota_{key.lower()}", w, segment, [None, key, key, key, key, None],
                               {key: tuple(net(node) for node in ota[key]["nodes"][:2])}, stagger=0.9)
        block.turned = segment > 10
        passives.append(block)
    return blocks, passives


# capacitor arrays

def unit_cell(library, cmim, top_track, bottom_track, count):
    # The top plate comes out through a TopMetal1 strap and a Metal5 landing beside the
    # bottom plate, so both plates reach any track of the row and every unit is the same.
    cell = library.new_cell(f"res1_unit_t{top_track}_b{bottom_track}_of{count}")
    cell.add(gdstk.Reference(cmim))
    # The landing is only as large as its TopVia1 needs and keeps 0.54 um from the bottom plate.
    # A landing as tall as the plate added 0.2 fF between the plates of every unit.
    rect(cell, 0.17, -0.02, 3.68, 1.62, TOPMETAL1)
    rect(cell, 2.74, 0.49, 3.36, 1.11, METAL5)
    rect(cell, 2.84, 0.59, 3.26, 1.01, TOPVIA1)
    y = track_y(top_track, count)
    via_down(cell, 2.955, y)
    rect(cell, 2.905, min(y - 0.045, 0.49), 3.195, max(y + 0.245, 1.11), METAL5)

    # bottom plate down to its track, or out to one in the gap between rows
    y = track_y(bottom_track, count)
    via_down(cell, -0.5, y)
    if y + 0.245 > 2.2:
        rect(cell, -0.6, 2.2, -0.2, y + 0.245, METAL5)
    if y - 0.045 < -0.6:
        rect(cell, -0.6, y - 0.045, -0.2, -0.6, METAL5)
    return cell


def via_down(cell, x, y):
    # Via4 and Via3 on one spot, from a plate's Metal5 to its Metal3 track
    rect(cell, x, y + 0.005, x + 0.19, y + 0.195, VIA4)
    rect(cell, x - 0.05, y - 0.15, x + 0.24, y + 0.35, METAL4)
    rect(cell, x, y + 0.005, x + 0.19, y + 0.195, VIA3)


def spread(counts, length):
    # even spread of each kind along a row, by the midpoints of its share
    slots = []
    for kind, count in counts.items():
        slots += [((index + 0.5) * length / count, kind) for index in range(count)]
    slots.sort(key=lambda slot: slot[0])
    assert len(slots) == length
    return [kind for _, kind in slots]


def fill_half(rows, bit_units, fixed_units):
    # Bits go in from the MSB, at most two to a row (seven tracks), fixed units fill the rest.
    pending = [[bit, units] for bit, units in sorted(bit_units.items(), reverse=True)]
    fixed_left = fixed_units
    plan = []
    for _ in range(rows):
        counts, room = {}, COLUMNS
        while pending and room and len(counts) < 2:
            bit, units = pending[0]
            take = min(units, room)
            counts[bit] = take
            room -= take
            pending[0][1] -= take
            if pending[0][1] == 0:
                pending.pop(0)
        take = min(room, fixed_left)
        fixed_left -= take
        room -= take
        if take:
            counts["fixed"] = take
        assert room == 0, "row not full"
        plan.append(counts)
    assert not pending and fixed_left == 0
    return plan


def place_array(rows, sides, bit_units, fixed_units):
    # Every unit has a partner at the point mirror through the array's centre, with the same
    # side and bit and the other capacitor of the trim pair, so each bit's centroid is exact.
    grid = {}
    for side in sides:
        top_rows = [row for row in range(rows // 2) if sides[side](row)]
        plan = fill_half(len(top_rows), bit_units, fixed_units)
        for row, counts in zip(top_rows, plan):
            flip = {}
            for column, kind in enumerate(spread(counts, COLUMNS)):
                if kind == "fixed":
                    near = far = (side, "fixed", None)
                else:
                    first = flip.get(kind, 0)
                    flip[kind] = 1 - first
                    near = (side, "p" if first == 0 else "n", kind)
                    far = (side, "n" if first == 0 else "p", kind)
                grid[row, column] = near
                grid[rows - 1 - row, COLUMNS - 1 - column] = far
    assert len(grid) == rows * COLUMNS
    return grid


def net_names(side, kind, bit, top, bottom):
    if kind == "fixed":
        return top, bottom
    if kind == "p":
        return top, f"{side}a{bit}"
    return f"{side}b{bit}", bottom


def plan_rows(grid, rows, nets, load):
    # one ring of dummy units with both plates on VSS, shorted so that LVS drops them
    plan = []
    for row in range(-1, rows + 1):
        order = ["VSS"]
        plates = {}
        for column in range(-1, COLUMNS + 1):
            if (row, column) in grid:
                side, kind, bit = grid[row, column]
                top_net, bottom_net = net_names(side, kind, bit, *nets[side])
            else:
                top_net = bottom_net = "VSS"
            for net in (top_net, bottom_net):
                if net not in order:
                    order.append(net)
                load[net] = load.get(net, 0) + 1
            plates[column] = (top_net, bottom_net)
        # Every other row takes its tracks in reverse order, so the end track that two rows share
        # carries one net, or VSS where a row of one side meets a row of the other.
        ranked = sorted(order, key=lambda net: track_rank(net, nets), reverse=row % 2 == 0)
        tracks = {net: track for track, net in enumerate(ranked)}
        assert len(tracks) <= 7, f"row {row} needs {len(tracks)} tracks"
        kinds = {column: (tracks[top_net], tracks[bottom_net], len(tracks)) for column, (top_net, bottom_net) in plates.items()}
        plan.append((tracks, kinds))
    return plan


def track_rank(net, nets):
    # VSS parts the top plates from the bottom plates, or lies at the edge in an array of both sides
    tops = {top for top, _ in nets.values()}
    bottoms = {bottom for _, bottom in nets.values()}
    if net == "VSS":
        return 2 if len(nets) == 1 else -1
    if net in tops:
        return 0
    if net in bottoms:
        return 4
    return 1 if net[1] == "a" else 3


def draw_array(library, top, cmim, name, origin_y, plan, buses):
    def unit(key):
        if key not in UNITS:
            UNITS[key] = unit_cell(library, cmim, *key)
        return UNITS[key]

    array = library.new_cell(name)
    ends = {}
    for index, (tracks, kinds) in enumerate(plan):
        y = origin_y + index * PITCH_Y
        for column, key in kinds.items():
            array.add(gdstk.Reference(unit(key), ((column + 1) * PITCH_X, y)))

        # Tracks run in Metal3, because in Metal4, one via below the plates, they coupled to them
        # far more. They change to Metal4 past the last column to cross the buses.
        edge = (COLUMNS + 1) * PITCH_X + 3.66
        for net, track in tracks.items():
            x, _ = buses[net]
            y0 = y + track_y(track, len(tracks))
            first = min(column for column, pair in kinds.items() if track in pair[:2])
            rect(top, (first + 1) * PITCH_X - 0.6, y0, edge + 0.24, y0 + WIRE, METAL3)
            rect(top, edge, y0 + 0.005, edge + 0.19, y0 + 0.195, VIA3)
            rect(top, edge - 0.05, y0, x + WIRE + 0.05, y0 + WIRE, METAL4)
            rect(top, x + 0.005, y0 + 0.005, x + 0.195, y0 + 0.195, VIA3)
            ends[net] = max(ends.get(net, 0), y0 + WIRE + 0.05)
    top.add(gdstk.Reference(array))
    return ends


def capacitor_plan():
    # Cb of both sides in one array, rows P N N P so each side's rows share one centroid
    cb_units = {bit: 2 ** bit for bit in range(BITS)}
    cb_sides = {"P": lambda row: row % 4 in (0, 3), "N": lambda row: row % 4 in (1, 2)}
    cb_grid = place_array(48, cb_sides, cb_units, 394 // 2)

    # Cg alone, four times the Cb bank and fixed part
    cg_units = {bit: 4 * 2 ** bit for bit in range(BITS)}
    cg_grid = place_array(96, {"G": lambda row: True}, cg_units, 1576 // 2)

    load = {}
    cg_plan = plan_rows(cg_grid, 96, {"G": ("MP", "MN")}, load)
    cb_plan = plan_rows(cb_grid, 48, {"P": ("OUTP", "ZP"), "N": ("OUTN", "ZN")}, load)

    # Each bus is widened with its net's unit count, because its resistance adds to Rz in
    # series with Cb and the C-only extraction will not show it. P and N buses alternate so
    # both sides see the same track length.
    order = ["VSS", "OUTP", "OUTN", "ZP", "ZN"]
    order += [f"{side}{plate}{bit}" for bit in reversed(range(BITS)) for plate in "ab" for side in "PN"]
    order += ["MP", "MN"] + [f"G{plate}{bit}" for bit in reversed(range(BITS)) for plate in "ab"]
    buses = {}
    x = (COLUMNS + 1) * PITCH_X + 3.36 + 1.0
    for net in order:
        width = min(BUS_MAX, max(WIRE, round(load[net] * BUS_PER_UNIT, 2)))
        buses[net] = (x, width)
        x += width + BUS_SPACE
    return cb_grid, cg_grid, cb_plan, cg_plan, buses, load, x


# channel of Metal2 tracks with Metal3 risers

class Channel:
    def __init__(self, top, tracks, base):
        # tracks from the top down: (net, width)
        self.top, self.y = top, {}
        y = base
        for net, width in reversed(tracks):
            y += TRACK_SPACE + width / 2
            self.y[net] = (snap(y), width)
            y += width / 2
        self.height = y + TRACK_SPACE - base
        self.extent = {}
        self.metal3 = []

    def via_array(self, x0, x1, y0, y1):
        # arrays past three by three need the wider space of V2.b1
        pitch = VIA_ARRAY_PITCH
        nx = max(1, int((x1 - x0 - 0.12 - VIA) / pitch + 1e-6) + 1)
        ny = max(1, int((y1 - y0 - 0.12 - VIA) / pitch + 1e-6) + 1)
        cx, cy = (x0 + x1) / 2, (y0 + y1) / 2
        for i in range(nx):
            for j in range(ny):
                x = cx + (i - (nx - 1) / 2) * pitch
                y = cy + (j - (ny - 1) / 2) * pitch
                rect(self.top, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2, VIA2)

    def reach(self, net, x0, x1):
        low, high = self.extent.get(net, (x0, x1))
        self.extent[net] = (min(low, x0), max(high, x1))

    def riser(self, net, x, y, size=1):
        """Metal3 from a stack at (x, y) to the net's track, with vias onto the track."""
        track, width = self.y[net]
        half = (size - 1) * VIA_PITCH / 2 + VIA / 2 + 0.06
        low, high = (y, track + width / 2) if track > y else (track - width / 2, y)
        rect(self.top, x - half, low, x + half, high, METAL3)
        vias = True
        for other, u0, u1, v0, v1 in self.metal3:
            if other != net or u0 > x + half + 0.6 or x - half > u1 + 0.6:
                continue
            # Risers of one net closer than the Metal3 space are bridged where they run side by side.
            bottom, top = max(low, v0 + 0.3), min(high, v1 - 0.3)
            if top > bottom:
                rect(self.top, min(u0, x - half), bottom, max(u1, x + half), top, METAL3)
            if u0 < x + half + 0.45 and x - half < u1 + 0.45 and v0 - 0.3 <= track <= v1 + 0.3:
                vias = False
        if vias:
            self.via_array(x - half, x + half, track - width / 2, track + width / 2)
        self.reach(net, x - half - 0.1, x + half + 0.1)
        self.metal3.append((net, x - half, x + half, low - 0.3, high + 0.3))

    def bus(self, net, x, width, top_y):
        track, track_width = self.y[net]
        rect(self.top, x, track - track_width / 2, x + width, top_y, METAL3)
        self.via_array(x, x + width, track - track_width / 2, track + track_width / 2)
        self.reach(net, x - 0.1, x + width + 0.1)
        self.metal3.append((net, x, x + width, track - track_width / 2, top_y))

    def draw(self, ports, left):
        for net, (y, width) in self.y.items():
            if net not in self.extent:
                continue
            x0, x1 = self.extent[net]
            if net in ports:
                x0, x1 = min(x0, left), max(x1, left + 0.5)
                rect(self.top, left, y - width / 2, left + 0.5, y + width / 2, (METAL2[0], PIN))
                self.top.add(gdstk.Label(net, (left + 0.25, y), layer=METAL2[0], texttype=TEXT))
            rect(self.top, x0, y - width / 2, x1, y + width / 2, METAL2)

    def clear(self, risers):
        # risers: (net, x, y, size); true when none would meet Metal3 of another net
        for net, x, y, size in risers:
            track, width = self.y[net]
            half = (size - 1) * VIA_PITCH / 2 + VIA / 2 + 0.06
            low, high = (y, track + width / 2) if track > y else (track - width / 2, y)
            for other, u0, u1, v0, v1 in self.metal3:
                if other != net and u0 < x + half + 0.3 and x - half < u1 + 0.3 and v0 < high + 0.3 and low - 0.3 < v1:
                    return False
        return True

    def check(self):
        # Metal3 of different nets must keep apart, since every riser crosses the tracks above its own
        shapes = sorted(self.metal3, key=lambda shape: shape[1])
        for index, (net, x0, x1, y0, y1) in enumerate(shapes):
            for other, u0, u1, v0, v1 in shapes[index + 1:]:
                if u0 > x1 + 0.7:
                    break
                if other == net:
                    continue
                space = 0.6 if max(x1 - x0, u1 - u0) >= 10 else 0.3
                if u0 < x1 + space and x0 < u1 + space and v0 < y1 + space and y0 < v1 + space:
                    raise AssertionError(f"Metal3 of {net} at x {x0:.2f} meets {other} at x {u0:.2f}")


def place_clear(top, block, channel_shapes, left, top_y, turned, right, bus_nets, bus_left, step=0.2):
    # first position from left on whose stacks no riser of another net lands
    taken = [(net, x0, x1) for net, x0, x1, _, _ in channel_shapes]
    for index in range(int((right - left) / step)):
        x = left + index * step
        x0, y0, x1, y1 = block.box()
        if turned:
            x0, y0, x1, y1 = -y1, x0, -y0, x1
        dx = snap(x - x0)
        stacks = [(-y if turned else xx) + dx for _, xx, y, _ in block.stacks]
        nets = [net for net, _, _, _ in block.stacks]
        if x1 + dx > right or any(net in bus_nets and sx > bus_left - 1.0 for sx, net in zip(stacks, nets)):
            continue
        if all(not (other != net and u0 - 0.8 < sx < u1 + 0.8) for sx, net in zip(stacks, nets) for other, u0, u1 in taken):
            return Placed(top, block, x, top_y, turned)
    raise AssertionError(f"no room for {block.cell.name}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--cmim", help="GDS of the kit's cmim unit")
    parser.add_argument("--netlist", default="../design/res1.spice")
    parser.add_argument("--pcells", help="folder of the kit's PCell GDS files")
    parser.add_argument("--list", action="store_true", help="print the PCells needed and stop")
    parser.add_argument("--without-ota", action="store_true", help="leave the OTA out and bring its nets to pins")
    parser.add_argument("--out")
    args = parser.parse_args()

    netlist = read_netlist(args.netlist)
    res1 = netlist["res1"]["devices"]
    library = gdstk.Library("res1", unit=1e-6, precision=1e-9)
    kit = Kit(library, None if args.list else args.pcells)
    name = "res1_passive" if args.without_ota else "res1"
    top = library.new_cell(name)

    # sizes from the netlist
    def resistor(device):
        params = res1[device]["params"]
        return um(params["w"]), um(params["l"] / 4)

    def nodes(device):
        return res1[device]["nodes"]

    # resistor arrays, each pair common-centroid in one row of bars
    blocks = {}
    for key, (p, n) in {"rin": ("XRINP", "XRINN"), "rx": ("XRXAP", "XRXAN"), "rxb": ("XRXBP", "XRXBN"),
                        "rz": ("XRZP", "XRZN")}.items():
        w, segment = resistor(p)
        size = 2 if w >= 4 else 1
        # Wide bars sit on a multiple of the trim-unit pitch, so their risers pass between the units.
        gap = TBIT_PITCH * (int((w + RESISTOR_GAP) / TBIT_PITCH) + 1) - w if w >= 4 else RESISTOR_GAP
        blocks[key] = resistor_array(library, kit, f"res1_{key}", w, segment, pair_order(p, n),
                                     {p: nodes(p)[:2], n: nodes(n)[:2]}, stagger=0.9, stack_size=size, gap=gap)
    w, segment = resistor("XRT1P")
    order = [None, "XRT1P", "XRT1P", "XRT1N", "XRT1N", "XRT1N", "XRT1N", "XRT1P", "XRT1P",
             "XRT2N", "XRT2N", "XRT2P", "XRT2P", "XRT2P", "XRT2P", "XRT2N", "XRT2N", None]
    blocks["rt"] = resistor_array(library, kit, "res1_rt", w, segment, order,
                                  {key: nodes(key)[:2] for key in ("XRT1P", "XRT1N", "XRT2P", "XRT2N")})

    # Q trim: each bit's two branches in one array, the switch across their far ends
    assert netlist["res1_qbit"]["ports"][:3] == ["tapp", "tapn", "on"], "res1_qbit is drawn differential only"
    qbits = sorted(key for key in res1 if res1[key]["model"] == "res1_qbit")
    assert qbits == [f"XQ{bit}" for bit in range(4)], qbits
    qswitches = []
    for bit, key in enumerate(qbits):
        tap_p, tap_n, on = nodes(key)[:3]
        p, n = f"{key}P", f"{key}N"
        segment = um(res1[key]["params"]["l"] / 4)
        blocks[f"q{bit}"] = resistor_array(library, kit, f"res1_q{bit}", 0.5, segment, pair_order(p, n),
                                           {p: (tap_p, f"qs{bit}p"), n: (tap_n, f"qs{bit}n")}, stagger=0.9)
        qswitches.append((f"qs{bit}p", on, f"qs{bit}n", um(res1[key]["params"]["wsw"])))
    blocks["qsw"] = switch_row(library, kit, "res1_qswitches", qswitches)

    # reset switches
    resets = [(nodes(key)[0], nodes(key)[1], nodes(key)[2], um(res1[key]["params"]["w"])) for key in ("XMRP", "XMRN", "XMRG")]
    blocks["reset"] = switch_row(library, kit, "res1_reset", resets)

    # control inverters
    inverter = netlist["res1_inv"]["devices"]
    inverters = [tuple(nodes(key)[:2]) for key in sorted(res1) if res1[key]["model"] == "res1_inv"]
    blocks["inv"] = inverter_row(library, kit, "res1_inverters", inverters, um(inverter["XMN"]["params"]["w"]),
                                 um(inverter["XMP"]["params"]["w"]), um(inverter["XMN"]["params"]["l"]))

    # centre trim units, Cb of both sides and Cg, MSB nearest the buses
    units = []
    for bank, prefix in (("XB", "P"), ("XB", "N"), ("XG", "")):
        for bit in range(BITS):
            key = f"{bank}{bit}{prefix}"
            side = prefix or "G"
            size = 2 if res1[key]["params"]["units"] >= 128 else 1
            units.append((f"{side}a{bit}", f"{side}b{bit}", nodes(key)[2], nodes(key)[3],
                          um(res1[key]["params"]["wsw"]), size))
    pseudo = netlist["res1_tbit"]["devices"]["XBA"]["params"]
    blocks["tbit"] = tbit_row(library, kit, units, um(pseudo["w"]), um(pseudo["l"]))

    ota_ports = netlist["res1_ota"]["ports"]
    rename = dict(zip(ota_ports, res1["XOTA"]["nodes"]))
    if args.list or not args.without_ota:
        transistors, passives = ota_blocks(library, kit, netlist, rename)

    if args.list:
        for cell, (kind, values) in sorted(kit.wanted.items()):
            print(cell, kind, values)
        return

    kit_cmim = gdstk.read_gds(args.cmim)
    cmim = kit_cmim.top_level()[0]
    cmim.remove(*cmim.labels)
    library.add(cmim)
    cb_grid, cg_grid, cb_plan, cg_plan, buses, load, bus_right = capacitor_plan()

    # Channel tracks from the top down. Bus nets come first and VSS last among them, so a riser
    # under the buses reaches any track below VSS without meeting a bus.
    wide = {"OUTP", "OUTN", "ZP", "ZN", "MP", "MN", "XP", "XN", "TP", "TN"}
    bus_nets = [net for net in buses if net != "VSS"]
    others = ["XP", "XN", "TP", "TN", "INP", "INN", "VCM", "VDD", "PD_N", "pd", "RST_N", "rst"]
    others += [f"T{bit}" for bit in range(BITS)] + [f"t{bit}b" for bit in range(BITS)] + ["Q0", "Q1", "Q2", "Q3"]
    others += [f"qs{bit}{side}" for bit in range(4) for side in "pn"]
    tracks = []
    for net in bus_nets + ["VSS"] + others:
        width = 1.0 if net in wide else 0.3
        if net in buses and net[0] in "PNG" and net[1] in "ab":
            width = max(0.3, min(2.0, round(buses[net][1] / 2, 2)))
        tracks.append((net, width))
    channel = Channel(top, tracks, 0.0)

    # devices below the channel, left of the buses for every block that uses a bus net
    row_top = -1.5
    placed = {}
    placed["tbit"] = Placed(top, blocks["tbit"], 0.0, row_top)
    x = placed["tbit"].box[2] + 1.5
    for key in ("rt", "reset"):
        placed[key] = Placed(top, blocks[key], x, row_top)
        x = placed[key].box[2] + 1.5
    placed["rx"] = Placed(top, blocks["rx"], x, row_top)

    # Q trim and inverters under the buses, where only tracks below VSS are reached
    x = buses["VSS"][0] + buses["VSS"][1] + 1.0
    for key in ("q0", "q1", "q2", "q3"):
        placed[key] = Placed(top, blocks[key], x, row_top, turned=True)
        x = placed[key].box[2] + 1.5
    for key in ("qsw", "inv"):
        placed[key] = Placed(top, blocks[key], x, row_top)
        x = placed[key].box[2] + 1.5
    assert x < bus_right, f"devices under the buses reach {x:.1f}, buses end at {bus_right:.1f}"

    first_row = [placed[key] for key in placed]
    for block in first_row:
        for net, sx, sy, size in block.stacks:
            channel.riser(net, sx, sy, size)

    # lower rows: arrays whose few stacks fit between the risers above them
    row_top = min(block.box[1] for block in first_row) - 2.0
    for row in ((("rxb", False), ("rin", True)), (("rz", False),)):
        x = 0.0
        for key, turned in row:
            placed[key] = place_clear(top, blocks[key], channel.metal3, x, row_top, turned, bus_right,
                                      buses, buses["VSS"][0])
            for net, sx, sy, size in placed[key].stacks:
                channel.riser(net, sx, sy, size)
            x = placed[key].box[2] + 1.5
        row_top = min(placed[key].box[1] for key, _ in row) - 2.0

    # OTA: a row above its own channel and a row below, risers toward the channel
    left = -5.0
    if not args.without_ota:
        upper, lower, x = list(passives), [], sum(block.width() + 1.5 for block in passives)
        for block in reversed(transistors):
            width = block.width() + 1.5
            if x + width < bus_right - 2.0:
                upper.append(block)
                x += width
            else:
                lower.insert(0, block)
        nets = list(dict.fromkeys(net for block in upper + lower for net, _, _, _ in block.stacks))
        links = [net for net in res1["XOTA"]["nodes"] if net in nets and net != "IB"]
        ota_tracks = [(net, 1.0 if net in ("VDD", "VSS", "XP", "XN", "OUTP", "OUTN") else 0.3)
                      for net in links + ["IB"] + sorted(set(nets) - set(links) - {"IB"})]

        row_top -= 1.0
        upper_placed, x = [], 0.0
        for block in upper:
            upper_placed.append(Placed(top, block, x, row_top, block.turned))
            x = upper_placed[-1].box[2] + 1.5
        assert x < bus_right, f"OTA passives reach {x:.1f}"
        height = Channel(top, ota_tracks, 0.0).height
        base = min(block.box[1] for block in upper_placed) - 1.5 - height
        ota_channel = Channel(top, ota_tracks, base)
        for block in upper_placed:
            for net, sx, sy, size in block.stacks:
                ota_channel.riser(net, sx, sy, size)

        # transistors below, widest first, each at the first place left free where its risers
        # pass those from above, so the narrow ones fill the gaps that the risers leave
        lower_placed, spans = [], []
        for block in sorted(lower, key=lambda block: -block.width()):
            x0, y0, x1, y1 = block.box()
            x = 0.0
            while True:
                assert x < bus_right, f"no room for {block.cell.name}"
                dx, dy = snap(x - x0), snap(base - 1.5 - y1)
                overlap = [end for start, end in spans if start < x + x1 - x0 + 1.0 and x < end + 1.0]
                if overlap:
                    x = snap(max(overlap) + 1.0 + GRID)
                    continue
                risers = [(net, snap(sx + dx), snap(sy + dy), size) for net, sx, sy, size in block.stacks]
                if ota_channel.clear(risers):
                    break
                x = snap(x + 0.1)
            lower_placed.append(Placed(top, block, x, base - 1.5))
            for net, sx, sy, size in lower_placed[-1].stacks:
                ota_channel.riser(net, sx, sy, size)
            spans.append((x, lower_placed[-1].box[2]))
        x = max(end for _, end in spans)
        assert x < bus_right + 4.0, f"OTA transistors reach {x:.1f}"
        placed.update({f"ota{index}": block for index, block in enumerate(upper_placed + lower_placed)})

        # links up to the main channel, on the left of every row
        for index, net in enumerate(links):
            size = 2 if net in ("VDD", "VSS", "XP", "XN", "OUTP", "OUTN") else 1
            x = -6.0 - 1.3 * index
            track, width = ota_channel.y[net]
            channel.riser(net, x, track - width / 2, size)
            half = (size - 1) * VIA_PITCH / 2 + VIA / 2 + 0.06
            ota_channel.via_array(x - half, x + half, track - width / 2, track + width / 2)
            ota_channel.reach(net, x - half - 0.1, x + half + 0.1)
        left = -6.0 - 1.3 * len(links)
        ota_channel.draw(["IB"], left)
        ota_channel.check()

    bottom = min(block.box[1] for block in placed.values())
    cb_y = channel.height + 10.0
    cg_y = cb_y + len(cb_plan) * PITCH_Y
    ends = draw_array(library, top, cmim, "res1_cb", cb_y, cb_plan, buses)
    for net, end in draw_array(library, top, cmim, "res1_cg", cg_y, cg_plan, buses).items():
        ends[net] = max(ends.get(net, 0), end)

    # Metal3 buses down to their tracks
    for net, (x, width) in buses.items():
        channel.bus(net, x, width, ends[net])

    ports = netlist["res1"]["ports"]
    if args.without_ota:
        ports = ports + [node for node in res1["XOTA"]["nodes"] if node not in ports]
    channel.draw(ports, -4.0)
    channel.check()

    right = bus_right + 5.0
    height = cg_y + len(cg_plan) * PITCH_Y + 2.0
    rect(top, left - 1.0, bottom - 2.0, right, height, BOUNDARY)

    library.write_gds(args.out)
    real = len(cb_grid) + len(cg_grid)
    print(f"{args.out}: {real} cap_cmim units, {load['VSS'] // 2} dummies, {len(buses)} buses, "
          f"{right - left + 1.0:.1f} x {height - bottom + 2.0:.1f} um, channel {channel.height:.1f} um")


if __name__ == "__main__":
    main()
