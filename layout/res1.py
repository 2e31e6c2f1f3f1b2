"""Capacitor arrays of res1 (fixed Cb, Cg and their trim banks) around a keep-out for the OTA."""
import argparse

import gdstk

METAL3, VIA3, METAL4, VIA4, METAL5 = (30, 0), (49, 0), (50, 0), (66, 0), (67, 0)
TOPVIA1, TOPMETAL1 = (125, 0), (126, 0)
PIN, TEXT = 2, 25
BOUNDARY, KEEPOUT = (189, 0), (189, 4)

# unit pitch, set by TopMetal1 width and space (1.64 um) around each top-plate strap
PITCH_X, PITCH_Y = 4.86, 3.28
COLUMNS = 59
BITS = 9

# Metal4 tracks under each row, one for each net that the row uses
TRACK_Y0, TRACK_PITCH, WIRE = -0.55, 0.41, 0.2
VSS_TRACK = 0
BUS_SPACE, BUS_PER_UNIT, BUS_MAX = 0.6, 0.011, 10.0
UNITS = {}


def rect(cell, x0, y0, x1, y1, layer):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def track_y(track):
    return TRACK_Y0 + track * TRACK_PITCH


def unit_cell(library, cmim, top_track, bottom_track):
    # The top plate comes out through a TopMetal1 strap and a Metal5 landing beside the
    # bottom plate, so both plates reach any Metal4 track of the row and every unit is the same.
    cell = library.new_cell(f"res1_unit_t{top_track}_b{bottom_track}")
    cell.add(gdstk.Reference(cmim))
    rect(cell, 0.17, -0.02, 3.38, 1.62, TOPMETAL1)
    rect(cell, 2.44, -0.6, 3.06, 2.2, METAL5)
    rect(cell, 2.54, 0.59, 2.96, 1.01, TOPVIA1)
    y = track_y(top_track)
    rect(cell, 2.655, y + 0.005, 2.845, y + 0.195, VIA4)
    y = track_y(bottom_track)
    rect(cell, 1.9, y + 0.005, 2.09, y + 0.195, VIA4)
    return cell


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
        tracks = {"VSS": VSS_TRACK}
        kinds = {}
        for column in range(-1, COLUMNS + 1):
            if (row, column) in grid:
                side, kind, bit = grid[row, column]
                top_net, bottom_net = net_names(side, kind, bit, *nets[side])
            else:
                top_net = bottom_net = "VSS"
            for net in (top_net, bottom_net):
                tracks.setdefault(net, len(tracks))
                load[net] = load.get(net, 0) + 1
            kinds[column] = (tracks[top_net], tracks[bottom_net])
        assert len(tracks) <= 7, f"row {row} needs {len(tracks)} tracks"
        plan.append((tracks, kinds))
    return plan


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

        # Metal4 tracks out to their Metal3 buses
        for net, track in tracks.items():
            x, _ = buses[net]
            y0 = y + track_y(track)
            rect(top, -0.6, y0, x + WIRE + 0.05, y0 + WIRE, METAL4)
            rect(top, x + 0.005, y0 + 0.005, x + 0.195, y0 + 0.195, VIA3)
            ends[net] = max(ends.get(net, 0), y0 + WIRE + 0.05)
    top.add(gdstk.Reference(array))
    return ends


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--cmim", required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args()

    kit = gdstk.read_gds(args.cmim)
    cmim = kit.top_level()[0]
    library = gdstk.Library("res1", unit=1e-6, precision=1e-9)
    library.add(cmim)
    top = library.new_cell("res1_arrays")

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
    x = (COLUMNS + 1) * PITCH_X + 3.06 + 1.0
    for net in order:
        width = min(BUS_MAX, max(WIRE, round(load[net] * BUS_PER_UNIT, 2)))
        buses[net] = (x, width)
        x += width + BUS_SPACE

    # Cb next to the keep-out and its buses nearest the array, since Cg is the less sensitive
    keepout_height = 120.0
    cb_y = keepout_height + 10.0
    cg_y = cb_y + len(cb_plan) * PITCH_Y
    ends = draw_array(library, top, cmim, "res1_cb", cb_y, cb_plan, buses)
    for net, end in draw_array(library, top, cmim, "res1_cg", cg_y, cg_plan, buses).items():
        ends[net] = max(ends.get(net, 0), end)

    # Metal3 buses down to the keep-out edge, labelled there
    for net, (x, width) in buses.items():
        rect(top, x, keepout_height, x + width, ends[net], METAL3)
        rect(top, x, keepout_height, x + width, keepout_height + 0.5, (METAL3[0], PIN))
        top.add(gdstk.Label(net, (x + width / 2, keepout_height + 0.25), layer=METAL3[0], texttype=TEXT))

    # keep-out for the OTA, resistors, switches and control inverters
    right = x + 5.0
    height = cg_y + len(cg_plan) * PITCH_Y + 2.0
    rect(top, -5.0, 0.0, right, keepout_height, KEEPOUT)
    rect(top, -5.0, 0.0, right, height, BOUNDARY)

    library.write_gds(args.out)
    real = len(cb_grid) + len(cg_grid)
    print(f"{args.out}: {real} cap_cmim units, {load['VSS'] // 2} dummies, {len(buses)} buses, "
          f"{right + 5.0:.1f} x {height:.1f} um")


if __name__ == "__main__":
    main()
