"""Shared pieces of the resonator benches: run folders, fixtures and the loop's loads."""

import os
import re
import sys
from pathlib import Path

import numpy as np

from cell_netlist import (MOS_MODELS, CellNetlist, element_nodes, merge_parallel_units,  # noqa: F401
                          parse_subckts, read_subckts)
from ngspice_run import SimulationError  # noqa: F401, the benches catch it as rb.SimulationError

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "design"
CENTRE_HZ = 6e6
TRIM_BITS = 9
Q_BITS = 4
SEARCH_VDD = 1.2

OPTIONS = ".option reltol=1e-4 method=gear itl1=400 gminsteps=20"
# KLU factors a drawn cell's matrix, whose wiring capacitors fill in under the default solver,
# about 30 times faster in a transient. Its AC analysis stops with "out of memory" here and it
# breaks .noise, so only transient decks take it, and the loop deck keeps the default (design
# failures).
KLU = ".option klu"


def log(message):
    sys.stderr.write(message + "\n")


def print_figures(figures, form):
    for name, value in figures.items():
        print(f"{name} = {value:{form}}")


def run_bench(main):
    """A failed simulation ends the bench with status 1 and its message on stderr."""
    try:
        main()
    except SimulationError as error:
        log(str(error))
        sys.exit(1)


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"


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


def reference(cell):
    """The cell's own schematic, read flat, whose device paths name what a bench looks for."""
    return CellNetlist.read(DESIGN / f"{cell}.spice", cell)


def parts_of(cells, device):
    """The devices of a simulated cell that stand for one device of its schematic: itself, or
    every finger of it in an extraction."""
    parts = cells.counterparts(device)
    if not parts:
        raise SimulationError(f"{cells.cell}: {device.path} has no counterpart in the netlist")
    return parts


def folded(netlist, folder):
    """A copy of the netlist with equal parallel instances folded, for runs without mismatch."""
    text, before, after = merge_parallel_units(Path(netlist).read_text())
    if after == before:
        return Path(netlist)
    log(f"{netlist}: {before} elements, {after} after folding parallel instances")
    copy = Path(folder).resolve() / "cells_folded.spice"
    copy.write_text(text)
    return copy


def bit_sources(prefix, pins, value, supply):
    lines = []
    for bit, pin in enumerate(pins):
        level = supply if (value >> bit) & 1 else 0.0
        lines.append(f"V{prefix}{bit} {pin} 0 {level}")
    return lines


PASSIVE_MODELS = ("rppd", "cap_cmim")
RESONATORS = ("res1", "res2")
LOAD_PORTS = ("XP", "XN", "MP", "MN", "OUTP", "OUTN")
# the quads and the direct path held in one state: DP high, DN low
STATIC_NETS = {"vdd": "VDD", "vss": "0", "dp": "VDD", "dn": "0", "vcm": "VCM", "refp": "REFP", "refn": "REFN"}


def is_passive(model, subckts, seen=()):
    if model in PASSIVE_MODELS or model in ("C", "R"):
        return True
    if model not in subckts or model in seen:
        return False
    return all(is_passive(element_nodes(tokens)[1], subckts, seen + (model,))
               for tokens in subckts[model].elements)


def flood(subckt, entries, subckts):
    """Elements of a neighbour that carry signal from its entry ports: passive parts, and
    MOS switches whose gate is a statically driven port. The flood stops at every port."""
    ports = set(subckt.ports)
    open_nodes = set(entries)
    taken = []
    grown = True
    while grown:
        grown = False
        for index, tokens in enumerate(subckt.elements):
            if index in taken:
                continue
            nodes, model = element_nodes(tokens)
            if model in MOS_MODELS:
                drain, gate, source = nodes[0], nodes[1], nodes[2]
                if gate not in ports or not ({drain, source} & open_nodes):
                    continue
                carriers = [drain, source]
            elif is_passive(model, subckts):
                carriers = nodes
            else:
                continue
            if not set(carriers) & open_nodes:
                continue
            taken.append(index)
            grown = True
            open_nodes |= {node for node in carriers if node not in ports}
    return [subckt.elements[index] for index in sorted(taken)]


def renamed(tokens, nodes, mapping, models):
    """The element line with its nodes mapped; a copied subcircuit gets its load_ name."""
    out = [tokens[0]]
    remaining = list(nodes)
    for token in tokens[1:]:
        if "=" not in token and remaining and token.lower() == remaining[0]:
            out.append(mapping(remaining.pop(0)))
        elif "=" not in token and token.lower() in models:
            out.append(models[token.lower()])
        else:
            out.append(token)
    return " ".join(out)


def loop_loads(cell):
    """The loads that the loop puts on one resonator, read from the design netlists.

    Core-level capacitors on its X, M and output nets are copied, and each neighbour on
    those nets is flooded from the shared ports: the quads up to REFP and REFN, the direct
    path's summing resistors, the next resonator's input resistor. A port reached that
    another resonator drives is held at VCM, because its amplifier holds it there. The
    comparator's input gates behind the summing resistors are left out.
    """
    core = read_subckts(DESIGN / "globand.spice")["globand_core"]
    instances = [tokens for tokens in core.elements if tokens[0][0].upper() == "X"]
    dut = next(tokens for tokens in instances if element_nodes(tokens)[1] == cell)
    dut_ports = read_subckts(DESIGN / f"{cell}.spice")[cell].ports
    net_to_port = {net: port.upper() for net, port in zip(element_nodes(dut)[0], dut_ports)
                   if port.upper() in LOAD_PORTS}
    held = {net for tokens in instances if tokens is not dut and element_nodes(tokens)[1] in RESONATORS
            for net in element_nodes(tokens)[0]}

    floating = set()

    def core_net(net):
        if net in net_to_port:
            return net_to_port[net]
        if net in STATIC_NETS:
            return STATIC_NETS[net]
        if net in held:
            return "VCM"
        floating.add(net)
        return f"load_{net}"

    lines, definitions = [], {}
    for tokens in instances:
        if tokens is dut:
            continue
        nets, model = element_nodes(tokens)
        library = read_subckts(DESIGN / f"{model}.spice")
        ports = library[model].ports
        outer = dict(zip(ports, nets))
        entries = [port for port, net in outer.items() if net in net_to_port]
        if not entries:
            continue
        prefix = tokens[0].lower()
        for element in flood(library[model], entries, library):
            nodes, kind = element_nodes(element)
            models = {}
            if kind in library:
                models[kind] = f"load_{kind}"
                definitions[kind] = library[kind].text
            lines.append(renamed([f"{element[0]}_{prefix}"] + element[1:], nodes,
                                 lambda node: core_net(outer[node]) if node in outer else f"{prefix}_{node}",
                                 models))
    capacitors = [tokens for tokens in core.elements if tokens[0][0].upper() == "C"]
    for tokens in capacitors:
        nets, _ = element_nodes(tokens)
        if set(nets) & set(net_to_port):
            lines.append(renamed(tokens, nets, core_net, {}))
    for tokens in capacitors:
        nets, _ = element_nodes(tokens)
        if set(nets) & floating and not set(nets) & set(net_to_port):
            lines.append(renamed(tokens, nets, core_net, {}))
    copied = []
    for name, text in definitions.items():
        copied += [text[0].replace(text[0].split()[1], f"load_{name}", 1), *text[1:-1], f".ends load_{name}"]
    if any(" REFP" in line or " REFN" in line for line in lines):
        lines += ["VREFP REFP VCM 0", "VREFN REFN VCM 0"]
    return copied + lines


def fixture(cell, code, qcode, supply, drive=True, cells=None, nodesets=None):
    """Supplies, bias, the loop's own loads and trim codes for one resonator, instance XDUT.

    The AC drive enters through the cell's own input resistor, so the response from
    INP/INN to the outputs has a constant numerator near the resonance. The OTA's nodes are
    named through cells (a CellNetlist) when it is given, so that an extraction gets them
    too; nodesets, when given, replace the starting values.
    """
    def ota(node):
        return f"xdut.xota.{node}" if cells is None else cells.node(f"xota_{node}", "xdut.")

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
    ]
    if nodesets is None:
        # start the operating point where reset leaves the cell, near VCM
        lines += [
            ".nodeset v(OUTP)=0.3 v(OUTN)=0.3 v(XP)=0.3 v(XN)=0.3 v(MP)=0.3 v(MN)=0.3",
            f".nodeset v({ota('an')})=0.4 v({ota('ap')})=0.4 v({ota('cs')})=0.7 v({ota('cts')})=0.7",
            f".nodeset v({ota('ctr')})=0.7",
            f".nodeset v({ota('ds')})=0.42 v({ota('dr')})=0.42 v({ota('cms')})=0.3",
        ]
    else:
        lines += [f".nodeset v({node})={value:.7g}" for node, value in nodesets.items()]
    lines += loop_loads(cell)
    lines += bit_sources("T", [f"T{k}" for k in range(TRIM_BITS)], code, supply)
    lines += bit_sources("Q", [f"Q{k}" for k in range(Q_BITS)], qcode, supply)
    pins = " ".join([f"T{k}" for k in range(TRIM_BITS)] + [f"Q{k}" for k in range(Q_BITS)])
    lines.append(f"XDUT VDD 0 INP INN XP XN MP MN OUTP OUTN VCM IB PD_N RST_N {pins} {cell}")
    return lines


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
