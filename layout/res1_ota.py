"""res1's OTA, a cell of its own with its own Metal2 channel, linked to res1's channel."""
import gdstk

from res1 import Channel, Placed, column, finger_array, place_free, resistor_array, snap, um

# matched pairs, interdigitated; the output devices are drawn apart, since interdigitated they coupled OUTP to OUTN
PAIRS = {"XM1": "XM2", "XMLF1": "XMLF2", "XMLC1": "XMLC2", "XMAL1": "XMAL2", "XMPL1": "XMPL2", "XMCT": "XMCT2",
         "XMDS": "XMDR", "XMSN": "XMSP", "XRBN": "XRBP", "XRS1": "XRS2", "XRC1": "XRC2"}
WIDE = ("VDD", "VSS", "XP", "XN", "OUTP", "OUTN")


def blocks(kit, netlist, rename):
    """Transistor arrays, resistor arrays and the plates (side, top net, bottom net) of res1_ota."""
    ota, transistors, resistors, plates = netlist["res1_ota"]["devices"], [], [], []

    def net(node):
        return rename.get(node, "o_" + node)
    for key, (nodes, model, params) in ((key, device.values()) for key, device in ota.items() if key not in PAIRS.values()):
        keys = [key, PAIRS[key]] if key in PAIRS else [key]
        if model.startswith("sg13_lv_"):
            w, l, fingers = um(params["w"]), um(params["l"]), int(params.get("ng", 1)) * int(params.get("m", 1))
            assert all(ota[k]["params"] == params and ota[k]["nodes"][2:] == nodes[2:] for k in keys), f"{key}: pair differs"
            # a pair's fingers interdigitated, drains shared by pairs: A BB AA BB ... and the last, common centroid if even
            pattern = ["A"] + [letter for index in range(fingers - 1) for letter in ("BB" if index % 2 == 0 else "AA")] if len(keys) > 1 else []
            pattern = ["A"] * fingers if len(keys) == 1 else pattern + ["A" if pattern.count("A") < fingers else "B"]
            transistors.append(finger_array(kit, f"res1_ota_{key.lower()}", model[-4:], snap(w / int(params.get("ng", 1))), l, pattern,
                                            {letter: (net(ota[k]["nodes"][1]), net(ota[k]["nodes"][0])) for letter, k in zip("AB", keys)},
                                            net(nodes[2]), net(nodes[3])))
        elif model == "cap_cmim":
            plates.append((um(params["w"]), net(nodes[0]), net(nodes[1])))
            kit.get("cmim", w=plates[-1][0], l=plates[-1][0])
        elif model == "res1_r4":
            resistors.append(resistor_array(kit, f"res1_ota_{key.lower()}", um(params["w"]), um(params["l"] / 4),
                                            {k: tuple(map(net, ota[k]["nodes"][:2])) for k in keys}, turned=params["l"] / 4 > 10e-6))
    return transistors, resistors, plates


def draw(kit, parts, rename, top, channel, row_top, width):
    """The OTA's cell, placed in top below row_top; returns its left and bottom edges."""
    (transistors, resistors, plates), cell = parts, kit.library.new_cell("res1_ota")
    upper, lower = list(resistors), []
    x = sum(side + 2.7 for side, _, _ in plates) + sum(block.width() + 1.5 for block in resistors)
    for block in reversed(transistors):  # plates, resistors and the first transistors above the channel
        fits = x + block.width() + 1.5 < width
        upper, lower, x = (upper + [block], lower, x + block.width() + 1.5) if fits else (upper, [block] + lower, x)
    # links in an order that keeps the inputs and outputs off each other's tracks
    nets = {net for block in upper + lower for net, _, _, _ in block.stacks} | {n for _, a, b in plates for n in (a, b)}
    links = [net for net in ("XP", "VDD", "XN", "VCM", "OUTP", "VSS", "OUTN") if net in nets]
    links += [net for net in rename.values() if net in nets and net not in links + ["IB"]]
    tracks = [(net, 1.0 if net in WIDE else 0.3) for net in links + ["IB"] + sorted(nets - set(links) - {"IB"})]
    # plates, upper row and channel
    x, placed, drops = 0.0, [], []
    for side, top_net, bottom_net in plates:
        drops += zip(column(cell, kit, x + 0.6, row_top - 0.6 - side, side, 1, -1), (top_net, bottom_net))
        x += side + 2.7
    for block in upper:
        placed.append(Placed(cell, block, x, row_top))
        x = placed[-1].box[2] + 1.5
    base = min([row_top - 3.02 - side for side, _, _ in plates] + [block.box[1] for block in placed]) - 1.5
    depth = Channel(cell, tracks, 0.0).height
    ota_channel = Channel(cell, tracks, base - depth)
    for stack in (stack for block in placed for stack in block.stacks):
        ota_channel.riser(*stack)
    for point, net in drops:
        ota_channel.drop(net, *point)
    # the rest below, widest first
    x = 0.0
    for block in sorted(lower, key=lambda block: -block.width()):
        x = place_free(cell, block, ota_channel, x, base - depth - 1.5, step=0.1).box[2] + 1.5
    # links up to res1's channel, right of the upper row, each where it meets no riser of either channel
    x = width - 1.3
    for net in links:
        size, (track, track_width) = 2 if net in WIDE else 1, ota_channel.y[net]
        x = next(at for at in (snap(x + 1.3 + 0.2 * step) for step in range(5000)) if channel.clear([(net, at, track - track_width / 2, size)])
                 and ota_channel.clear([(net, at, row_top, size)]))
        ota_channel.tap(net, x, channel.riser(net, x, track - track_width / 2, size))
    ota_channel.draw(["IB"], -6.0, top)
    top.add(gdstk.Reference(cell))
    return -6.0, cell.bounding_box()[0][1]
