"""Cell netlists, schematic or flat extraction, read into flat names for the benches."""

import re
from dataclasses import dataclass, field
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
PRIMITIVES = MOS_MODELS + ("rppd", "cap_cmim")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"(?<![\w.])(\d+\.?\d*(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", re.I)


class Subckt:
    def __init__(self, name, ports):
        self.name, self.ports = name, ports
        self.elements = []
        self.text = []
        self.defaults = {}


def read_subckts(path):
    return parse_subckts(Path(path).read_text())


def parse_subckts(text):
    """Subcircuits of a netlist by lowercase name, with their elements as token lists."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    subckts, current = {}, None
    for line in lines:
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            ports = [token.lower() for token in tokens[2:] if "=" not in token]
            current = subckts[tokens[1].lower()] = Subckt(tokens[1].lower(), ports)
            current.defaults = dict(token.lower().split("=", 1) for token in tokens[2:] if "=" in token)
            current.text.append(line)
        elif keyword == ".ends":
            if current is not None:
                current.text.append(line)
            current = None
        elif current is not None:
            current.text.append(line)
            if not keyword.startswith("."):
                current.elements.append(tokens)
    return subckts


def element_nodes(tokens):
    """Nodes and model of one element line; params and values are dropped."""
    kind = tokens[0][0].upper()
    if kind in "CR":
        return [node.lower() for node in tokens[1:3]], kind
    if kind == "X":
        positional = [token for token in tokens[1:] if "=" not in token]
        return [node.lower() for node in positional[:-1]], positional[-1].lower()
    return [], None


def number(text):
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def evaluate(text, scope):
    """A parameter value: a number with a SPICE suffix, or {an expression} of the scope's names."""
    text = text.strip()
    if not text.startswith("{"):
        return number(text)
    expression = NUMBER.sub(lambda match: repr(number(match.group(0))), text[1:-1])
    return float(eval(expression, {"__builtins__": {}}, dict(scope)))


@dataclass
class Device:
    name: str                 # flat name, as the extraction would give it (lowercase)
    path: str                 # the instance's path below the cell, for the simulator
    model: str
    nodes: list
    params: dict = field(default_factory=dict)

    @property
    def multiplier(self):
        return self.params.get("m", 1.0)

    @property
    def width(self):
        """Total channel width over fingers and copies."""
        return self.params.get("w", 0.0) * self.multiplier

    def probe(self, prefix, quantity):
        """The simulator's vector for a quantity of the kit's MOS inside this instance."""
        return f"@n.{prefix}{self.path}.n{self.model}[{quantity}]"


@dataclass
class TrimUnit:
    instance: str             # flat prefix of its midpoints, for example xb8p
    bit: int
    nets: tuple               # the two cell nets it joins, in the order of its capacitors
    a: str
    b: str
    switches: list
    plates: int               # cmim plates on each side
    side: float               # their side, or 0 where sizes differ
    switch_width: float


class CellNetlist:
    """One cell of a netlist, flattened to the kit's devices.

    Every net and device gets the flat name that `signoff extract` gives it (x1/n becomes
    x1_n), so a bench finds them the same way in a schematic and in an extraction, and then
    asks for the simulator's name, which differs (xdut.x1.n against xdut.x1_n).
    """

    def __init__(self, text, cell):
        self.subckts = parse_subckts(text)
        if cell not in self.subckts:
            raise ValueError(f"no subcircuit {cell}")
        self.cell = cell
        top = self.subckts[cell]
        self.ports = list(top.ports)
        self.devices = []
        self.passives = []
        self.paths = {port: port for port in self.ports}
        self.hierarchical = False
        self._expand(top, {port: port for port in self.ports}, "", "", {})

    @classmethod
    def read(cls, path, cell):
        return cls(Path(path).read_text(), cell)

    def _expand(self, subckt, outer, flat_prefix, path_prefix, scope):
        def net(node):
            if node in outer:
                return outer[node]
            if node in ("0", "gnd"):
                return "0"
            flat = flat_prefix + node
            self.paths.setdefault(flat, path_prefix + node)
            return flat

        for tokens in subckt.elements:
            nodes, model = element_nodes(tokens)
            name = tokens[0].lower()
            params = {}
            for token in tokens[1:]:
                if "=" in token:
                    key, value = token.split("=", 1)
                    try:
                        params[key.lower()] = evaluate(value, scope)
                    except (ValueError, NameError, SyntaxError, TypeError):
                        params[key.lower()] = value
            if model in self.subckts and model not in PRIMITIVES:
                self.hierarchical = True
                child = self.subckts[model]
                inner = {port: net(node) for port, node in zip(child.ports, nodes)}
                child_scope = {key: evaluate(value, scope) for key, value in child.defaults.items()}
                child_scope.update({key: value for key, value in params.items() if isinstance(value, float)})
                self._expand(child, inner, f"{flat_prefix}{name}_", f"{path_prefix}{name}.", child_scope)
            elif model in ("C", "R"):
                self.passives.append((flat_prefix + name, [net(node) for node in nodes], evaluate(tokens[3], scope)))
            elif model is not None:
                self.devices.append(Device(flat_prefix + name, path_prefix + name, model,
                                           [net(node) for node in nodes], params))

    def flat_subckt(self, name, gates=None, ports=()):
        """The cell as one flat subcircuit, every element under its flat name.

        gates moves the gates of MOS devices from one flat net to another, which breaks a loop
        at a device's terminal; ports are flat nets appended to the cell's own ports."""
        gates = {old.lower(): new.lower() for old, new in (gates or {}).items()}
        lines = [f".subckt {name} {' '.join(self.ports + [port.lower() for port in ports])}"]
        for device in self.devices:
            nodes = list(device.nodes)
            if device.model in MOS_MODELS and nodes[1] in gates:
                nodes[1] = gates[nodes[1]]
            params = " ".join(f"{key}={value:.12g}" if isinstance(value, float) else f"{key}={value}"
                              for key, value in device.params.items())
            lines.append(f"{device.name} {' '.join(nodes)} {device.model} {params}".rstrip())
        lines += [f"{element} {' '.join(nodes)} {value:.12g}" for element, nodes, value in self.passives]
        return "\n".join(lines + [f".ends {name}"]) + "\n"

    def node(self, net, prefix=""):
        """The simulator's name of a flat net under the instance prefix (xdut.). A port keeps
        its own name, as the benches wire each port to the net of that name."""
        net = net.lower()
        if net not in self.paths:
            raise KeyError(f"{self.cell} has no net {net}")
        return net if net in self.ports else prefix + self.paths[net]

    def has_net(self, net):
        return net.lower() in self.paths

    def find(self, model=None, drain=None, gate=None, source=None, nodes=None):
        """Devices by model and connections; a MOS's drain and source may be exchanged."""
        found = []
        for device in self.devices:
            if model and device.model != model:
                continue
            if nodes is not None and device.nodes[:len(nodes)] != [node.lower() for node in nodes]:
                continue
            if device.model in MOS_MODELS:
                d, g, s = device.nodes[:3]
                if gate and g != gate.lower():
                    continue
                wanted = [terminal.lower() for terminal in (drain, source) if terminal]
                if wanted and not all(terminal in (d, s) for terminal in wanted):
                    continue
                if drain and source and {d, s} != {drain.lower(), source.lower()}:
                    continue
            elif drain or gate or source:
                continue
            found.append(device)
        return found

    def counterparts(self, device):
        """Devices of this netlist with the same model and nets as a device of another one."""
        if device.model in MOS_MODELS:
            d, g, s = device.nodes[:3]
            return self.find(device.model, drain=d, gate=g, source=s)
        return self.find(device.model, nodes=device.nodes)

    def trim_units(self, bits=9, control="t"):
        """Centre-trim units in netlist order, found by their connections: an NMOS whose gate is
        a trim pin and whose drain and source are the midpoints x_a and x_b, between capacitors
        to two cell nets. An instance of a *_tbit subcircuit that the text does not define is
        taken as a unit whole, with its trim pin at its third port."""
        pins = {f"{control}{bit}": bit for bit in range(bits)}
        units, groups = [], {}
        for device in self.devices:
            if device.model.endswith("_tbit") and len(device.nodes) > 2 and device.nodes[2] in pins:
                a, b = device.name + "_a", device.name + "_b"
                self.paths.setdefault(a, device.path + ".a")
                self.paths.setdefault(b, device.path + ".b")
                units.append(TrimUnit(device.name, pins[device.nodes[2]], tuple(device.nodes[:2]), a, b, [],
                                      int(device.params.get("plates", 1)), device.params.get("side", 0.0),
                                      device.params.get("wsw", 0.0)))
                continue
            if device.model != "sg13_lv_nmos" or device.nodes[1] not in pins:
                continue
            pair = tuple(sorted(device.nodes[0:3:2]))
            prefix = pair[0][:-2]
            if not (pair[0].endswith("_a") and pair[1] == prefix + "_b"):
                continue
            if pair not in groups:
                groups[pair] = []
                units.append(pair)
            groups[pair].append(device)
        found = []
        for unit in units:
            if isinstance(unit, TrimUnit):
                found.append(unit)
                continue
            a, b = unit
            switches = groups[unit]
            nets, count, side = [], 0, 0.0
            for midpoint in (a, b):
                caps = [device for device in self.devices if device.model == "cap_cmim"
                        and midpoint in device.nodes[:2] and set(device.nodes[:2]) != {a, b}]
                outer = {node for device in caps for node in device.nodes[:2]} - {midpoint}
                if len(outer) != 1:
                    raise ValueError(f"{self.cell}: trim midpoint {midpoint} has capacitors to {sorted(outer)}")
                nets.append(outer.pop())
                if midpoint == a:
                    count = int(round(sum(device.multiplier for device in caps)))
                    sides = {round(device.params.get("w", 0.0), 12) for device in caps}
                    side = sides.pop() if len(sides) == 1 else 0.0
            found.append(TrimUnit(a[:-2], pins[switches[0].nodes[1]], tuple(nets), a, b, switches, count, side,
                                  sum(device.width for device in switches)))
        if not found:
            raise ValueError(f"no trim units found in {self.cell}")
        return found

    def midpoint_deck(self, vdd, bits=9):
        """Element lines that hold a copy of every unit's own MOS at each state, and the node
        names of its midpoints in the copy, by (midpoint, state).

        At DC a midpoint sees only its switch and its two pseudo-resistors, so each copy has
        its gates and rails tied and is solved alone."""
        lines, names = [f"vhigh high 0 {vdd}"], {}
        for unit in self.trim_units(bits):
            devices = [device for device in self.devices
                       if device.model in MOS_MODELS and {unit.a, unit.b} & set(device.nodes)]
            if not devices:
                raise ValueError(f"{self.cell}: trim unit {unit.instance} has no devices on its midpoints")
            for state in (0, 1):
                rails = {f"t{unit.bit}": "high" if state else "0", f"t{unit.bit}b": "0" if state else "high",
                         "vss": "0", "vdd": "high"}
                copy = {unit.a: f"{unit.a}_{state}", unit.b: f"{unit.b}_{state}"}
                for node in (unit.a, unit.b):
                    names[(node, state)] = copy[node]
                for device in devices:
                    unknown = set(device.nodes) - set(rails) - set(copy)
                    if unknown:
                        raise ValueError(f"{self.cell}: {device.name} joins a trim midpoint to {sorted(unknown)}")
                    nodes = " ".join(copy.get(node) or rails[node] for node in device.nodes)
                    params = " ".join(f"{key}={value:.6g}" for key, value in device.params.items())
                    lines.append(f"x{device.name}_{state} {nodes} {device.model} {params}")
        return lines, names

    def midpoint_conditions(self, code, levels, prefix, bits=9):
        """.ic lines for the trim midpoints at their DC levels, by (midpoint, state)."""
        lines = []
        for unit in self.trim_units(bits):
            state = (code >> unit.bit) & 1
            lines += [f".ic v({self.node(node, prefix)})={levels[(node, state)]:.4f}" for node in (unit.a, unit.b)]
        return lines


def symmetric(tokens):
    params = dict(token.lower().split("=", 1) for token in tokens if "=" in token)
    return params.get("as") == params.get("ad") and params.get("ps") == params.get("pd")


def merge_parallel_units(text):
    """Folds a flat cell's parallel cmim units and MOS devices into one instance with m, and
    drops shorted cmim units.

    Only devices with the same nets in the same order and the same size are folded, so the
    result is exact without mismatch. A MOS whose drain and source have equal areas and
    perimeters is symmetric, so its drain and source are put in name order first. A group
    keeps its first device's name and is written at the end of its subcircuit. Returns the
    text and the count of elements before and after; a netlist with nothing to fold comes back
    unchanged.
    """
    out, groups, order = [], {}, []
    before = after = 0
    folded = False
    inside = None
    lines = text.splitlines()
    for index, line in enumerate(lines):
        tokens = line.split()
        keyword = tokens[0].lower() if tokens else ""
        continued = index + 1 < len(lines) and lines[index + 1].startswith("+")
        if keyword == ".subckt":
            inside, groups, order = [], {}, []
        elif keyword == ".ends" and inside is not None:
            for key in order:
                name, count = groups[key]
                out.append(f"{name} {' '.join(key)}" + (f" m={count}" if count > 1 else ""))
                after += 1
                folded |= count > 1
            inside = None
        elif inside is not None and keyword[:1] in ("x", "c", "r", "v", "i", "b", "e", "g"):
            before += 1
            positional = [token for token in tokens[1:] if "=" not in token]
            model = positional[-1].lower()
            if (keyword.startswith("x") and model in ("cap_cmim",) + MOS_MODELS and "m=" not in line.lower()
                    and not continued):
                if model == "cap_cmim" and positional[0].lower() == positional[1].lower():
                    folded = True
                    continue
                key = tuple(tokens[1:])
                if model in MOS_MODELS and symmetric(tokens):
                    drain, source = sorted((key[0], key[2]))
                    key = (drain, key[1], source) + key[3:]
                if key not in groups:
                    groups[key] = [tokens[0], 0]
                    order.append(key)
                groups[key][1] += 1
                continue
            after += 1
        out.append(line)
    if not folded:
        return text, before, before
    return "\n".join(out) + "\n", before, after
