"""First resonator (res1) from the kit's PCells, every size read from its netlist."""
import argparse

import gdstk

ACTIV, POLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METAL1, VIA1, METAL2, VIA2 = (8, 0), (19, 0), (10, 0), (29, 0)
METAL3, VIA3, METAL4, VIA4, METAL5 = (30, 0), (49, 0), (50, 0), (66, 0), (67, 0)
TOPVIA1, TOPMETAL1, PIN, TEXT, BOUNDARY = (125, 0), (126, 0), 2, 25, (189, 0)
# plates: slot gap (holds a TopMetal1 shield), gap in a column, dummy width, switch gap, and the run-on of a trim column's
# bottom plate, so its end plates' edges reach bottom plate like the inner ones (Cb bit 8 at 1.75 um 1.8 LSB heavy, at 8 um 0.5 light)
GAP, GAP_V, DUMMY, GAP_SW, RUN_ON = 3.8, 1.75, 4.0, 4.2, 6.0
TRACK_SPACE, VIA, VIA_PITCH, VIA_ARRAY_PITCH, GRID = 0.5, 0.19, 0.45, 0.5, 0.005
RESISTOR_GAP, BITS, OTA_WIDTH, QUARTER = 1.0, 9, 320.0, 1.5707963267948966
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def um(value):
    return snap(value * 1e6)


def rect(cell, x0, y0, x1, y1, layer):
    corners = (snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1)))
    cell.add(gdstk.rectangle(*corners, layer=layer[0], datatype=layer[1]))


def rects(cell, x, y, table, sign=1):
    # (layer, x0, y0, x1, y1) from the point (x, y), x mirrored for a sign of -1, or (layer, half) for a square on it
    for layer, *box in table:
        x0, y0, x1, y1 = box if len(box) == 4 else (-box[0], -box[0], box[0], box[0])
        rect(cell, x + sign * x0, y + y0, x + sign * x1, y + y1, layer)


def vias(cell, x, y, nx, ny, pitch, *layers):
    # via array centred on (x, y)
    for i in range(nx * ny):
        rects(cell, x + (i // ny - (nx - 1) / 2) * pitch, y + (i % ny - (ny - 1) / 2) * pitch, [(layer, VIA / 2) for layer in layers])


def si(text):
    text = text.strip("{}")
    return float(text[:-1]) * SCALE[text[-1]] if text[-1] in SCALE else float(text)


def read_netlist(path):
    """{subcircuit: {"ports": [...], "devices": {name: {"nodes": [...], "model": ..., "params": {...}}}, "params": {...}}}"""
    subckts, current = {}, None
    for words in filter(None, (line.split(";")[0].split() for line in open(path))):
        if words[0].lower() == ".subckt":
            current = subckts.setdefault(words[1], {"ports": [w for w in words[2:] if "=" not in w], "devices": {},  # and defaults
                                                    "params": {k: si(v) for k, v in (w.split("=", 1) for w in words[2:] if "=" in w)}})
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None and words[0][0] in "XxCc":
            nodes, params = [w for w in words[1:] if "=" not in w], (w.split("=", 1) for w in words[1:] if "=" in w)
            current["devices"][words[0]] = {"nodes": nodes[:-1], "model": nodes[-1], "params": {
                **subckts.get(nodes[-1], {}).get("params", {}), **{k: si(v) for k, v in params if not v.startswith("{")}}}
    return subckts


class Kit:
    """The kit's PCells, each read from the GDS that pcell.py wrote for it (or only listed), in one library."""

    def __init__(self, library, folder):
        self.library, self.folder, self.cells = library, folder, {}

    def get(self, kind, **params):
        name = kind + "".join(f"_{key}{value:g}" for key, value in params.items())
        if name not in self.cells:
            cell = gdstk.read_gds(f"{self.folder}/{name}.gds").top_level()[0] if self.folder else gdstk.Cell(name)
            cell.name = name
            cell.remove(*cell.labels)  # PCell texts would name nets in the extraction
            self.library.add(cell)
            self.cells[name] = (cell, kind, ",".join(f"{key}={value:g}" + ("u" if key in ("w", "l") else "") for key, value in params.items()))
        return self.cells[name][0]


class Block:
    """A cell of its own, with the via stacks where its risers start; a turned one is placed a quarter left."""

    def __init__(self, kit, name, turned=False):
        self.cell, self.stacks, self.turned = kit.library.new_cell(name), [], turned

    def rect(self, x0, y0, x1, y1, layer):
        rect(self.cell, x0, y0, x1, y1, layer)

    def place(self, cell, x, y, rotation=0.0):
        self.cell.add(gdstk.Reference(cell, (x, y), rotation=rotation))

    def stack(self, net, x, y, size=1):
        # Via1 and Via2 on one spot, a Metal1 pad under Metal2 and Metal3 pads
        half = (size - 1) * VIA_PITCH / 2 + VIA / 2
        rects(self.cell, x, y, [(METAL1, half + 0.06)] +
              [(layer, -half - 0.06, -half - 0.16, half + 0.06, half + 0.16) for layer in (METAL2, METAL3)])
        vias(self.cell, x, y, size, size, VIA_PITCH, VIA1, VIA2)
        self.stacks.append((net, x, y, size))

    def box(self):
        (x0, y0), (x1, y1) = self.cell.bounding_box()
        return (-y1, x0, -y0, x1) if self.turned else (x0, y0, x1, y1)

    def width(self):
        return self.box()[2] - self.box()[0]

    def moved(self, left, top_y):
        # offset and stacks with the top left corner at (left, top_y)
        x0, _, _, y1 = self.box()
        dx, dy = snap(left - x0), snap(top_y - y1)
        return dx, dy, [(net, (-y if self.turned else x) + dx, (x if self.turned else y) + dy, size) for net, x, y, size in self.stacks]


class Placed:
    """A block placed in a cell, with its stacks where they land."""

    def __init__(self, top, block, left, top_y):
        dx, dy, stacks = block.moved(left, top_y)
        top.add(gdstk.Reference(block.cell, (dx, dy), rotation=QUARTER if block.turned else 0))
        x0, y0, x1, y1 = block.box()
        self.box = (x0 + dx, y0 + dy, x1 + dx, y1 + dy)
        self.stacks = [(net, snap(x), snap(y), size) for net, x, y, size in stacks]


def resistor_array(kit, name, w, segment, nets, stagger=0.9, stack_size=1, gap=RESISTOR_GAP, turned=False):
    """Four bars for each resistor in nets, both ends at the top; neighbouring bars join in Metal1, distant ones in Metal2."""
    block, pitch, terminals = Block(kit, name, turned), w + gap, []
    heads = (-0.43, -0.13), (segment + 0.13, segment + 0.43)

    def join(a, b, y0, y1, layer=METAL1):
        block.rect(min(a, b) * pitch + 0.02, y0, max(a, b) * pitch + w - 0.02, y1, layer)
    # common centroid, dummies at the ends
    keys = list(nets)
    order = keys * 4 if len(keys) == 1 else [key for a, b in zip(keys[::2], keys[1::2]) for key in (a, a, b, b, b, b, a, a)]
    order = [None] + order + [None]
    for position in range(len(order)):
        block.place(kit.get("rppd", w=w, l=segment, b=0), position * pitch, 0)
    # segments in series
    for resistor, (first, last) in nets.items():
        places = [position for position, key in enumerate(order) if key == resistor]
        for index in range(3):
            (a, b), (y0, y1) = sorted(places[index:index + 2]), heads[index % 2]
            if b - a > 1:  # a Metal2 jumper
                count, y = max(1, int((w - 0.3) / VIA_PITCH) + 1), (y0 + y1) / 2
                for p in (a, b):
                    vias(block.cell, p * pitch + w / 2, y, count, 1, VIA_PITCH, VIA1)
                y0, y1 = y - 0.15, y + 0.15
            join(a, b, y0, y1, METAL1 if b - a == 1 else METAL2)
        terminals += [(places[0], first), (places[3], last)]
    # end stubs, longer to the left so that the risers of a turned array do not meet
    for rank, (position, net) in enumerate(sorted(terminals)):
        stub, half = 1.0 + stagger * (len(terminals) - 1 - rank), min(w - 0.04, 0.6 + 0.45 * (stack_size - 1)) / 2
        x = position * pitch + w / 2
        block.rect(x - half, segment + 0.13, x + half, segment + 0.43 + stub, METAL1)
        block.stack(net, x, segment + 0.43 + stub - 0.25 - 0.225 * (stack_size - 1), stack_size)
    # Dummies are shorted on their outer side, so that LVS drops them, and joined to the end of
    # their neighbour, since a floating dummy left the extracted netlist with a singular operating point.
    for position, outer, neighbour in ((0, -0.8, 1), (len(order) - 1, (len(order) - 1) * pitch + w + 0.5, len(order) - 2)):
        block.rect(outer, -0.43, outer + 0.3, segment + 0.43, METAL1)
        for y0, y1 in heads:
            block.rect(min(outer, position * pitch + 0.02), y0, max(outer + 0.3, position * pitch + w - 0.02), y1, METAL1)
        join(position, neighbour, *heads[1])
    return block


def finger_array(kit, name, kind, wf, l, pattern, devices, source, body=None):
    """One multi-finger PCell, devices {letter: (gate, drain)} meeting at sources; gates joined in Metal1 below
    (first gate net) and above (second), sources in Metal1 above or on a Metal2 bar, a stack on each drain."""
    block, count, pitch = Block(kit, name), len(pattern), snap(l + 0.38)
    block.place(kit.get(kind, w=snap(wf * count), l=l, ng=count), 0, 0)
    strip, end = [snap(0.15 + j * pitch) for j in range(count + 1)], snap(0.3 + count * pitch)
    gates = list(dict.fromkeys(devices[letter][0] for letter in pattern))
    assert len(gates) <= 2, f"{name}: more than two gate nets"
    single, bar = len(gates) == 1, wf * 0.3
    # gate contacts below the channel, turned over above it for the second gate net
    for i, letter in enumerate(pattern):
        x0, half = snap(0.34 + i * pitch), max(l, 0.3) / 2
        flip = (lambda y: y) if devices[letter][0] == gates[0] else (lambda y: wf - y)
        rects(block.cell, x0, 0, [(layer, u0, flip(v0), u1, flip(v1)) for layer, u0, v0, u1, v1 in (
            (POLY, 0, -0.57, l, 0), (POLY, l / 2 - half, -0.57, l / 2 + half, -0.27), (CONT, l / 2 - 0.08, -0.5, l / 2 + 0.08, -0.34))])
    rects(block.cell, 0, 0, [(METAL1, -2.2, -0.56, end, -0.28)] + [(METAL1, -3.0, wf + 0.28, end, wf + 0.56)] * (len(gates) - 1))
    for net, x, y in zip(gates, (-1.8, -2.6), (-0.42, wf + 0.42)):
        block.stack(net, x, y)
    # sources onto a Metal1 rail or Metal2 bar
    for j in range(1, count + 1, 2):
        rects(block.cell, strip[j], 0 if single else bar,
              [(METAL1, -0.08, wf, 0.08, wf + 0.6)] if single else [(METAL1, 0.155), (VIA1, 0.095)])
    if single:
        block.rect(0, wf + 0.3, end + 1.0, wf + 0.6, METAL1)
    else:
        block.rect(strip[1] - 0.155, bar - 0.155, end + 1.0, bar + 0.155, METAL2)
    block.stack(source, end + 0.6, wf + 0.45 if single else bar)
    # drains, each strip bordered by one device only
    for j in range(0, count + 1, 2):
        sides = {pattern[i] for i in (j - 1, j) if 0 <= i < count}
        assert len(sides) == 1, f"{name}: drain strip {j} between two devices"
        block.stack(devices[sides.pop()][1], strip[j], wf / 2 if single else wf * 0.75)
    # body tie below, or a well tap above for PMOS
    nmos, length = kind == "nmos", snap(round(end + 2.5, 1))
    y = -1.5 if nmos else wf + (1.2 if single else 1.0)
    block.place(kit.get("ptap1", w=length, l=0.5) if nmos else kit.get("ntap1", w=length, l=1), -0.5, y)
    rects(block.cell, -0.5, y, [(METAL1, 0.21, 0.12, length - 0.21, 0.38)] if nmos else
          [(METAL1, 0.21, 0.03, length - 0.21, 0.97), (NWELL, -0.31, -y - 0.31, length + 0.31, 1.24)])
    block.stack(body or ("VSS" if nmos else "VDD"), end + 1.4, y + (0.25 if nmos else 0.5))
    return block


def via_stack(cell, x, y, start=0, stop=10):
    # TopVia1 from TopMetal1 down to a Metal1 pad, every via on one spot, or the layers from start to stop
    rects(cell, x, y, [(TOPVIA1, 0.21), (METAL5, 0.31), (VIA4, 0.095), (METAL4, 0.25), (VIA3, 0.095), (METAL3, 0.2),
                       (VIA2, 0.095), (METAL2, 0.2), (VIA1, 0.095), (METAL1, 0.155)][start:stop])
    return x, y


def column(cell, kit, x, y, side, count, outward, width=None, landing=True):
    """count plates up from (x, y), the lowest MIM's corner, bottom plates merged, top plates on one TopMetal1 strap down to a
    landing 1.6 um under them, or else (so every plate has the same strap and edges) to a stub over bottom plate run on at both
    ends. Returns the landing and the bottom plate's drop outward."""
    pitch, width, run = side + GAP_V, width or side, 0.0 if landing else RUN_ON
    for index in range(count):
        cell.add(gdstk.Reference(kit.get("cmim", w=width, l=side), (x, y + index * pitch)))
    rect(cell, x - 0.6, y - 0.6 - run, x + width + 0.6, y + count * pitch - GAP_V + 0.6 + run, METAL5)
    middle = snap(x + width / 2)
    top = y + (count - 1) * pitch + max(side - 0.1, side / 2 + 0.82)  # over a switch's tab on a unit plate
    rect(cell, middle - 0.82, y - (2.42 if landing else GAP_V + 0.13), middle + 0.82, top, TOPMETAL1)
    return (via_stack(cell, middle, y - 1.6, 0, 4) if landing else None,
            via_stack(cell, snap(middle + outward * (width / 2 + 0.29)), y + 0.5, 1, 4))


def gap_switches(kit, name, side, count, w, on, off, pmos_w, pmos_l):
    """A trim bit's switches in the gap between its columns, one for each plate pair (so that each plate has the same
    wiring) or one for a unit bit; gates onto the on line (Metal2 at 0), ties onto VSS (at 0.75)."""
    block, pitch, half = Block(kit, name), side + GAP_V, snap(side / 2)
    for y in (index * pitch + half for index in range(count)):
        for sign in (-1, 1):  # tabs down a stack to Metal1
            rects(block.cell, 0, y, [(TOPMETAL1, 0.85, -0.82, GAP_SW / 2 + 1.1, 0.82), (METAL1, 1.635, -0.15, 0.175, 0.15)], sign)
            via_stack(block.cell, sign * 1.48, y)
        block.place(kit.get("nmos", w=w, l=0.13, ng=1), -0.405, y - w / 2)
        block.place(kit.get("ptap1", w=1.0, l=0.5), 0.25, y + w / 2 + 0.8)
        # gate contact under the channel, onto the on line
        rects(block.cell, 0, y - w / 2, [(POLY, -0.065, -0.57, 0.065, 0), (POLY, -0.15, -0.57, 0.15, -0.27), (CONT, -0.08, -0.5, 0.08, -0.34),
                                         (METAL1, -0.155, -0.6, 0.155, -0.24), (VIA1, -0.095, -0.515, 0.095, -0.325)])
        rects(block.cell, 0, y + w / 2, [(METAL1, 0.46, 0.92, 1.04, 1.18), (VIA1, 0.655, 0.955, 0.845, 1.145)])  # the tie onto VSS
    # PMOS pseudo-resistors upright under each stack, source at the top, gate and drain at the foot onto an off line (Metal2).
    # Every second one stands 0.8 um out where pairs are shorter than a device. One n-well a side, tapped at every pair for LU.a.
    columns, line = [2.0 + 0.8 * (index % 2 if pitch < pmos_l + 2 else 0) for index in range(count)], 3.23
    y, low, top = half - pmos_l - 0.945, half - pmos_l - 2.545, (count - 1) * pitch + half
    for sign in (-1, 1):
        for index, x in enumerate(columns):
            foot, tab = index * pitch + half - pmos_l - 0.59, -0.43 if x == columns[0] else 0.43
            block.place(kit.get("pmos", w=pmos_w, l=pmos_l, ng=1), sign * x + 0.15, foot, rotation=QUARTER)
            rects(block.cell, 0, foot, [
                (POLY, x + tab * 1.35, 0.37, x + tab * 0.5, 0.67), (CONT, x + tab - 0.08, 0.44, x + tab + 0.08, 0.6),
                (METAL1, min(x + tab - 0.155, x - 0.13), 0.02, line + 0.155, 0.675), (VIA1, line - 0.095, 0.075, line + 0.095, 0.265),
                (METAL1, 1.48, pmos_l + 0.44, x + 0.13, pmos_l + 0.74), (ACTIV, 3.55, 5.24, 3.85, 5.94), (CONT, 3.62, 5.51, 3.78, 5.67),
                (METAL1, line - 0.15, 5.435, 3.85, 5.745), (VIA1, line - 0.095, 5.495, line + 0.095, 5.685)], sign)
        rects(block.cell, 0, y, [(METAL2, line - 0.15, -0.7, line + 0.15, top - 4.85 - y), (METAL2, columns[0] - 0.155, -0.7, line + 0.15, -0.4),
                                 (PSD, 1.625, 0.175, max(columns) + 0.375, top + 0.33 - y), (NWELL, 1.54, 0.045, 4.09, top + 0.46 - y)], sign)
        block.stack(off, sign * columns[0], y - 0.55)
    # on and VSS lines; a stack of size 0 has its Via3 drawn here
    rects(block.cell, 0, low, [(METAL2, -0.15, -0.2, 0.15, top - w / 2 - 0.3 - low), (METAL2, 0.6, -0.2, 0.9, top + w / 2 + 1.2 - low)])
    for x, net in ((0, on), (0.75, "VSS")):
        rects(block.cell, x, low, [(VIA2, 0.095), (METAL3, 0.2), (VIA3, 0.095), (METAL4, -0.15, -0.25, 0.15, 0.25)])
        block.stacks.append((net, x, low, 0))
    return block


class Channel:
    """Metal2 tracks, (net, width) from the top down, reached by Metal3 risers from below and Metal4 drops from above;
    wide tracks, which carry the signal nets, keep three times the space from their neighbours."""

    def __init__(self, top, tracks, base):
        self.top, self.y, self.extent, self.metal3 = top, {}, {}, []
        y, last = base, 0.0
        for net, width in reversed(tracks):
            y += TRACK_SPACE * (3 if max(width, last) >= 1 else 1) + width / 2
            self.y[net] = (snap(y), width)
            y, last = y + width / 2, width
        self.height = y + TRACK_SPACE - base

    def tap(self, net, x, half, via2=True):
        # Via2 onto the net's track from x - half to x + half, arrays past three by three at the wider space of V2.b1
        track, width = self.y[net]
        x0, x1, y0, y1 = x - half, x + half, track - width / 2, track + width / 2
        nx, ny = (max(1, int((b - a - 0.12 - VIA) / VIA_ARRAY_PITCH + 1e-6) + 1) for a, b in ((x0, x1), (y0, y1)))
        vias(self.top, (x0 + x1) / 2, (y0 + y1) / 2, nx, ny * via2, VIA_ARRAY_PITCH, VIA2)
        low, high = self.extent.get(net, (x0 - 0.1, x1 + 0.1))
        self.extent[net] = (min(low, x0 - 0.1), max(high, x1 + 0.1))

    def span(self, net, x, y, size):
        track, width = self.y[net]
        half = (size - 1) * VIA_PITCH / 2 + VIA / 2 + 0.06
        return track, width, half, *((y, track + width / 2) if track > y else (track - width / 2, y))

    def riser(self, net, x, y, size=1):
        """Metal3 from a stack at (x, y) to the net's track, with vias onto the track; returns its half width."""
        track, width, half, low, high = self.span(net, x, y, size)
        rect(self.top, x - half, low, x + half, high, METAL3)
        vias = True
        for other, u0, u1, v0, v1 in self.metal3:
            if other != net or u0 > x + half + 0.6 or x - half > u1 + 0.6:
                continue
            # Risers of one net closer than the Metal3 space are bridged where they run side by side.
            bottom, top = max(low, v0 + 0.3), min(high, v1 - 0.3)
            if top > bottom:  # over the pads at the ends too
                rect(self.top, min(u0, x - half), bottom - 0.3, max(u1, x + half), top + 0.3, METAL3)
            vias = vias and not (u0 < x + half + 0.45 and x - half < u1 + 0.45 and v0 - 0.3 <= track <= v1 + 0.3)
        self.tap(net, x, half, vias)
        self.metal3.append((net, x - half, x + half, low - 0.3, high + 0.3))
        return half

    def drop(self, net, x, y, via3=False):
        """Metal4 from a pad at (x, y) above the channel down to the net's track, Via3 and Via2 onto it."""
        track, width = self.y[net]
        half = max(width / 2, 0.25)
        rects(self.top, x, 0, [(VIA3, -0.095, y - 0.095, 0.095, y + 0.095), (METAL4, -0.25, y - 0.25, 0.25, y + 0.25)] * via3 +
              [(METAL4, -0.15, track - half, 0.15, y), (METAL3, -0.25, track - half, 0.25, track + half),
               (VIA3, -0.095, track - 0.095, 0.095, track + 0.095)])
        self.tap(net, x, 0.25)
        self.metal3.append((net, x - 0.25, x + 0.25, track - half - 0.3, track + half + 0.3))

    def draw(self, ports, left, pins=None):
        # each track from its first riser to its last, with a pin at left in the cell pins for a port
        for net, (y, width) in ((net, self.y[net]) for net in self.extent):
            x0, x1 = self.extent[net]
            if net in ports:
                x0, x1 = min(x0, left), max(x1, left + 0.5)
                rect(pins or self.top, left, y - width / 2, left + 0.5, y + width / 2, (METAL2[0], PIN))
                (pins or self.top).add(gdstk.Label(net, (left + 0.25, y), layer=METAL2[0], texttype=TEXT))
            rect(self.top, x0, y - width / 2, x1, y + width / 2, METAL2)

    def clear(self, risers):
        # risers: (net, x, y, size); true when none would meet Metal3 of another net
        return not any(other != net and u0 < x + half + 0.3 and x - half < u1 + 0.3 and v0 < high + 0.3 and low - 0.3 < v1
                       for net, x, y, size in risers for _, _, half, low, high in [self.span(net, x, y, size)]
                       for other, u0, u1, v0, v1 in self.metal3)


def place_free(top, block, channel, left, top_y, step=0.2):
    """The block at the first place from left where no riser of its own meets Metal3 of another net."""
    for at in (left + index * step for index in range(5000)):
        if channel.clear(block.moved(at, top_y)[2]):
            placed = Placed(top, block, at, top_y)
            for stack in placed.stacks:
                channel.riser(*stack)
            return placed
    raise AssertionError(f"no room for {block.cell.name}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--netlist", default="../design/res1.spice")
    parser.add_argument("--pcells", help="folder of the kit's PCell GDS files")
    parser.add_argument("--list", action="store_true", help="print the PCells needed and stop")
    parser.add_argument("--out")
    args = parser.parse_args()
    import res1_ota
    netlist = read_netlist(args.netlist)
    res1, tbit = netlist["res1"]["devices"], netlist["res1_tbit"]["devices"]
    kit = Kit(gdstk.Library("res1", unit=1e-6, precision=1e-9), None if args.list else args.pcells)
    top = kit.library.new_cell("res1")

    def nodes(key):
        return res1[key]["nodes"]

    def size(key, name="w"):
        return um(res1[key]["params"][name] / (4 if name == "l" else 1))

    # resistor arrays, Rt's two pairs in one row; Q trim: each bit's two branches in one array, the switches across their far ends
    blocks = {}
    for key, keys in {"rin": ("XRINP", "XRINN"), "rx": ("XRXAP", "XRXAN"), "rxb": ("XRXBP", "XRXBN"), "rz": ("XRZP", "XRZN"),
                      "rt": ("XRT1P", "XRT1N", "XRT2N", "XRT2P")}.items():
        wide = size(keys[0]) >= 4
        blocks[key] = resistor_array(kit, f"res1_{key}", size(keys[0]), size(keys[0], "l"), {k: nodes(k)[:2] for k in keys},
                                     0.0 if key == "rt" else 0.9, 2 if wide else 1, 2.0 if wide else RESISTOR_GAP, key == "rin")
    assert netlist["res1_qbit"]["ports"][:3] == ["tapp", "tapn", "on"], "res1_qbit is drawn differential only"
    for bit, key in enumerate(f"XQ{bit}" for bit in range(4)):
        blocks[f"q{bit}"] = resistor_array(kit, f"res1_q{bit}", 0.5, size(key, "l"), {
            key + "P": (nodes(key)[0], f"qs{bit}p"), key + "N": (nodes(key)[1], f"qs{bit}n")}, turned=True)

    # switches and control inverters, one finger_array for each device: (drain, gate, source, w, l, kind)
    qs, inv = netlist["res1_qbit"]["devices"]["XS"]["params"], netlist["res1_inv"]["devices"]
    devices = {f"qs{bit}": (f"qs{bit}p", nodes(f"XQ{bit}")[2], f"qs{bit}n", size(f"XQ{bit}", "wsw"), um(qs["l"]), "nmos") for bit in range(4)}
    devices.update({key: (*nodes(key)[:3], size(key), um(res1[key]["params"]["l"]), "nmos") for key in ("XMRP", "XMRN", "XMRG")})
    devices.update({key + kind: (nodes(key)[1], nodes(key)[0], rail, um(inv[device]["params"]["w"]), um(inv[device]["params"]["l"]), kind)
                    for key in sorted(res1) if res1[key]["model"] == "res1_inv"
                    for device, kind, rail in (("XMN", "nmos", "VSS"), ("XMP", "pmos", "VDD"))})
    for key, (drain, gate, source, w, l, kind) in devices.items():
        blocks[key] = finger_array(kit, f"res1_{key.lower()}", kind, w, l, ["A"], {"A": (gate, drain)}, source)

    # The plate row from the left: Cb's P trims MSB first, Cb's fixed plates P N N P between two
    # dummies, Cb's N trims LSB first, Cg's trims, Cg's fixed plates in both orientations.
    row = [f"XB{bit}P" for bit in reversed(range(BITS))] + ["VSS", "XCBP", "XCBN", "XCBN", "XCBP", "VSS"]
    row += [f"XB{bit}N" for bit in range(BITS)] + [f"XG{bit}" for bit in range(BITS)] + ["VSS", "XCGP", "XCGN", "XCGN", "XCGP", "VSS"]
    switches, sides, height = {}, [], 0.0
    for index, key in enumerate(row):
        if res1.get(key, {}).get("model") == "res1_tbit":
            side, plates = size(key, "side"), int(res1[key]["params"]["plates"])
            count, height = plates if side > 2 else 1, max(height, plates * (side + GAP_V))
            switches[key] = gap_switches(kit, f"res1_{key.lower()}", side, count, snap(size(key, "wsw") / count),
                                         nodes(key)[2], nodes(key)[3], snap(size(key, "wpd") / count), um(tbit["XPA"]["params"]["l"]))
        # a dummy takes the size of the fixed plate beside it
        sides.append(side if key in switches else size(next(other for other in (key, row[(index + 1) % len(row)], row[index - 1])
                                                            if res1.get(other, {}).get("model") == "cap_cmim"), "w"))
        kit.get("cmim", w=DUMMY if key == "VSS" else sides[index], l=sides[index])
    rename = dict(zip(netlist["res1_ota"]["ports"], nodes("XOTA")))
    ota_parts = res1_ota.blocks(kit, netlist, rename)
    if args.list:
        print("\n".join(f"{name} {kind} {values}" for name, (cell, kind, values) in sorted(kit.cells.items())))
        return

    # Channel tracks from the top down; the plate nets' tracks are kept apart by control tracks.
    nets = ["OUTP", "T0", "T1", "ZP", "T2", "T3", "MP", "T4", "T5", "T6", "T7", "T8", "VSS"] + [f"t{bit}b" for bit in range(BITS)]
    nets += ["MN", "VDD", "ZN", "PD_N", "OUTN", "XP", "TP", "INP", "INN", "VCM", "pd", "RST_N", "rst", "Q0", "Q1", "Q2", "Q3", "TN", "XN"]
    nets += [f"qs{bit}{side}" for bit in range(4) for side in "pn"]
    wide = {"OUTP", "OUTN", "ZP", "ZN", "MP", "MN", "XP", "XN", "TP", "TN", "VSS"}
    channel = Channel(top, [(net, 1.0 if net in wide else 0.3) for net in nets], 0.0)

    # Plates above the channel, every net dropped to its track. The trim bits' columns have a VSS
    # shield of TopMetal1 on either side, as tall as the tallest, so that every column sees the same.
    land = channel.height + 3.0 + max(-block.box()[1] for block in switches.values())
    x, plate_top, starts = 0.0, 0.0, {}
    for key, side in zip(row, sides):
        starts[key] = x
        if key in switches:
            count, reach = int(res1[key]["params"]["plates"]), side / 2 + 0.6 + GAP_SW / 2
            middle = x + reach + side / 2 + 0.6
            top.add(gdstk.Reference(switches[key].cell, (middle, land + 1.6)))
            for net, sx, sy, stack in switches[key].stacks:
                channel.drop(net, middle + sx, land + 1.6 + sy, via3=stack > 0)
            for outward, net in zip((-1, 1), nodes(key)):
                channel.drop(net, *column(top, kit, middle + outward * reach - side / 2, land + 1.6, side, count, outward, landing=False)[1])
            for shield in (x - GAP / 2, x + 2 * (reach + side / 2 + 0.6) + GAP / 2):
                rect(top, shield - 0.82, land - 0.82, shield + 0.82, land + 1.6 + height, TOPMETAL1)
                channel.drop("VSS", *via_stack(top, shield, land, 0, 4))
            x = middle + reach + side / 2 + 0.6 + GAP
        else:
            count, width = 1, DUMMY if key == "VSS" else side
            landing, bottom = column(top, kit, x + 0.6, land + 1.6, side, 1, -1, width)
            if key == "VSS":  # a dummy, its top plate shorted to its bottom plate, both on VSS
                rect(top, landing[0] - 0.31, landing[1], landing[0] + 0.31, land + 1.0, METAL5)
            for net, point in zip(["VSS"] if key == "VSS" else nodes(key), (landing, bottom)):
                channel.drop(net, *point)
            x += width + 1.2 + GAP
        plate_top = max(plate_top, land + 1.6 + count * (side + GAP_V))

    # devices below the channel in rows, each where its risers pass the plates' drops: Rx and the
    # Q trim under Cb's P side, Rt, the reset switches and Rin under Cg, Rz under Cb's middle
    placed, row_top, right = {}, -1.5, x
    for keys, x in ((("rx", "q0", "q1", "q2", "q3", "qs0", "qs1", "qs2", "qs3"), 0.0),
                    (["rt", "XMRP", "XMRN", "XMRG"] + [key for key in blocks if key.startswith("XI")], starts["XG0"] - 20.0),
                    (("rxb",), 0.0), (("rin",), starts["XG0"]), (("rz",), starts["XCBP"])):
        if keys[0] in ("rxb", "rz"):
            row_top = min(block.box[1] for block in placed.values()) - 2.0
        for key in keys:
            placed[key] = place_free(top, blocks[key], channel, x, row_top)
            x = placed[key].box[2] + 1.5

    # OTA, tracks and boundary
    row_top = min(block.box[1] for block in placed.values()) - 3.0
    left, bottom = res1_ota.draw(kit, ota_parts, rename, top, channel, row_top, OTA_WIDTH)
    channel.draw(netlist["res1"]["ports"], -4.0)
    right = max(right, top.bounding_box()[1][0]) + 2.0
    rect(top, left - 1.0, bottom - 2.0, right, plate_top + 2.0, BOUNDARY)
    kit.library.write_gds(args.out)
    print(f"{args.out}: {right - left + 1.0:.1f} x {plate_top - bottom + 4.0:.1f} um, channel {channel.height:.1f} um")


if __name__ == "__main__":
    main()
