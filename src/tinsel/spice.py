from dataclasses import dataclass, field, replace
from pathlib import Path
import re

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SCALED = re.compile(rf"^({NUMBER})(meg|[fpnumkg])?$", re.IGNORECASE)
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}

# KIT DEVICES
KINDS = {"npn13g2": "npn", "sg13_hv_nmos": "nmos", "sg13_hv_pmos": "pmos", "rppd": "rppd"}
TERMINALS = {
    "npn": ("c", "b", "e", "bn"),
    "nmos": ("d", "g", "s", "b"),
    "pmos": ("d", "g", "s", "b"),
    "rppd": ("a", "b", "bn"),
}
PARAMETERS = {
    "npn": {"Nx", "m"},
    "nmos": {"w", "l", "ng", "m"},
    "pmos": {"w", "l", "ng", "m"},
    "rppd": {"w", "l", "b", "m"},
}
DEFAULTS = {"m": 1, "b": 0, "ng": 1, "Nx": 1}

TWO_NODE = "rclvid"  # element letters with two nodes and an optional value


class NetlistError(ValueError):
    pass


@dataclass
class Instance:
    name: str
    nodes: list
    model: str
    line: int = 0
    params: dict = field(default_factory=dict)  # numbers once checked against a kit model, text otherwise

    @property
    def kind(self):
        return KINDS.get(self.model.lower()) if self.name[:1].lower() == "x" else None

    @property
    def nets(self):
        return dict(zip(TERMINALS[self.kind], self.nodes))


@dataclass
class Subcircuit:
    name: str
    ports: list
    instances: list = field(default_factory=list)
    line: int = 0
    where: str = ""  # the file it was read from

    @property
    def devices(self):
        return [item for item in self.instances if item.kind]

    @property
    def calls(self):
        return [item for item in self.instances if item.name[:1].lower() == "x" and not item.kind]


@dataclass
class Probe:
    path: str
    collector: str
    emitter: str

    @property
    def meas_name(self):
        return "vce_" + re.sub(r"[^a-z0-9]", "_", self.path)


# TOKENS

def location(where, number):
    return f"{where}:{number}" if where else f"line {number}"


def logical_lines(text, where=""):
    """Join continuation lines and drop comments, keeping the first line number."""
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = "" if raw.lstrip().startswith("*") else re.split(r"[$;]", raw)[0].strip()
        if not line:
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{location(where, number)}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].lstrip())
            continue
        lines.append((number, line))
    return lines


def parse_number(text):
    match = SCALED.match(text.strip())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)


# READER

def read_netlist(text, where="", strict=False, cells=()):
    """Subcircuits by name, lower-cased with the top-level lines under ''.

    A name defined twice and a .ends that is missing or names another subcircuit are errors. ngspice
    keeps the first of two definitions and ignores the name on .ends, which would hide such a mistake.
    The lenient reading also takes nested definitions.

    The strict reading is for the layout cells. It keeps the case and takes only X lines, either kit
    devices with checked parameters or calls of the given cells and of subcircuits defined above.
    """
    subcircuits = {} if strict else {"": Subcircuit("", [], where=where)}
    opened = []
    defined = {}
    for number, line in logical_lines(text, where):
        at = location(where, number)
        words = line.split() if strict else line.lower().split()
        head = words[0].lower()
        if head == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"{at}: .subckt without a name")
            if strict and opened:
                raise NetlistError(f"{at}: nested .subckt")
            if strict and any("=" in word or word.lower() == "params:" for word in words[2:]):
                raise NetlistError(f"{at}: subcircuit parameters are not supported")
            if words[1].lower() in defined:
                raise NetlistError(f"{at}: .subckt {words[1]} is defined again (first on line {defined[words[1].lower()]})")
            defined[words[1].lower()] = number
            ports, _ = split_fields(words[2:], at, words[1])
            opened.append(Subcircuit(words[1], ports, line=number, where=where))
        elif head == ".ends":
            if not opened:
                raise NetlistError(f"{at}: .ends without .subckt")
            if len(words) > 1 and words[1].lower() != opened[-1].name.lower():
                raise NetlistError(f"{at}: .ends {words[1]} closes .subckt {opened[-1].name} of line {opened[-1].line}")
            closed = opened.pop()
            subcircuits[closed.name] = closed
        elif head.startswith("."):
            if strict and head not in (".end", ".global"):
                raise NetlistError(f"{at}: unsupported control line {words[0]}")
        elif strict and not opened:
            raise NetlistError(f"{at}: element outside a .subckt")
        elif strict:
            opened[-1].instances.append(strict_instance(words, at, number, set(cells) | set(subcircuits)))
        else:
            (opened[-1] if opened else subcircuits[""]).instances.append(parse_instance(words, at, number))
    if opened:
        raise NetlistError(f"{location(where, opened[-1].line)}: .subckt {opened[-1].name} has no .ends")
    return subcircuits


def split_fields(words, at, name):
    """Nodes and name=value parameters. A params: keyword is dropped wherever it stands, as ngspice does."""
    words = [word for word in words if word.lower() != "params:"]
    first = next((index for index, word in enumerate(words) if "=" in word), len(words))
    params = {}
    for word in words[first:]:
        key, _, value = word.partition("=")
        if not key or not value:
            raise NetlistError(f"{at}: garbled parameter {word!r} in {name}")
        if key.lower() in (other.lower() for other in params):
            raise NetlistError(f"{at}: parameter {key!r} given twice in {name}")
        params[key] = value
    return words[:first], params


def parse_instance(words, at, number):
    name = words[0]
    kind = name[0].lower()
    positional, params = split_fields(words[1:], at, name)
    if kind == "x":
        if len(positional) < 2:
            raise NetlistError(f"{at}: subcircuit call {name} needs nodes and a model")
        return Instance(name, positional[:-1], positional[-1], number, params)
    if kind in TWO_NODE:
        if len(positional) < 2:
            raise NetlistError(f"{at}: {name} needs two nodes")
        return Instance(name, positional[:2], positional[2] if len(positional) > 2 else "", number, params)
    if kind == "m":
        if len(positional) < 5:
            raise NetlistError(f"{at}: {name} needs four nodes and a model")
        return Instance(name, positional[:4], positional[4], number, params)
    if kind == "q":
        if len(positional) < 4:
            raise NetlistError(f"{at}: {name} needs nodes and a model")
        return Instance(name, positional[:-1], positional[-1], number, params)
    raise NetlistError(f"{at}: element {name} is not a kind this reader knows")


def strict_instance(words, at, number, known):
    name = words[0]
    if not name.lower().startswith("x"):
        raise NetlistError(f"{at}: unsupported element {name} (only X lines)")
    positional, params = split_fields(words[1:], at, name)
    if len(positional) < 2:
        raise NetlistError(f"{at}: garbled line {' '.join(words)!r}")
    item = Instance(name, positional[:-1], positional[-1], number, params)
    if item.kind:
        return check_device(item, at)
    if params:
        raise NetlistError(f"{at}: unknown device model {item.model!r} in {name}")
    if item.model not in known:
        raise NetlistError(f"{at}: unknown device or cell {item.model!r} in {name}")
    return item


def check_device(item, at):
    terminals = TERMINALS[item.kind]
    if len(item.nodes) != len(terminals):
        raise NetlistError(f"{at}: {item.name} ({item.model}) has {len(item.nodes)} nodes, expected {len(terminals)}")
    allowed = PARAMETERS[item.kind]
    spelled = {key.lower(): key for key in allowed}  # SPICE parameter names are case-insensitive
    values = {}
    for key, text in item.params.items():
        if key.lower() not in spelled:
            raise NetlistError(f"{at}: unexpected parameter {key!r} for {item.model} in {item.name}")
        try:
            values[spelled[key.lower()]] = parse_number(text)
        except NetlistError as error:
            raise NetlistError(f"{at}: {error} in {item.name}") from None
    missing = allowed - set(values) - set(DEFAULTS)
    if missing:
        raise NetlistError(f"{at}: {item.name} lacks {', '.join(sorted(missing))}")
    item.params = {**{key: value for key, value in DEFAULTS.items() if key in allowed}, **values}
    return item


# LAYOUT CELLS

def read_cell(cell, folder, cells):
    """One library cell from folder/cell.spice, read strictly; it may call only cells of the library."""
    path = Path(folder) / f"{cell}.spice"
    try:
        text = path.read_text()
    except OSError as error:
        raise NetlistError(f"{path}: {error.strerror or error}") from None
    subcircuits = read_netlist(text, str(path), strict=True, cells=cells)
    if cell not in subcircuits:
        raise NetlistError(f"{path}: no .subckt {cell}")
    circuit = subcircuits[cell]
    for call in circuit.calls:
        if call.model not in cells:
            raise NetlistError(f"{path}:{call.line}: {call.model} is not a cell of the library")
    return circuit


def expand_multipliers(devices):
    expanded = []
    for device in devices:
        count = device.params.get("m", 1)
        if count != int(count) or count < 1:
            raise NetlistError(f"{device.name}: m={count} must be a positive integer")
        if count == 1:
            expanded.append(device)
            continue
        for index in range(int(count)):
            expanded.append(replace(device, name=f"{device.name}_{index}", nodes=list(device.nodes),
                                    params=dict(device.params, m=1)))
    return expanded


# HBT PROBES

def inner_net(subcircuits, top, path, instance="xdut"):
    """ngspice name of a net inside top, in a hierarchical schematic (xcmp.map), a flat extraction (xcmp_map) or
    a schematic holding a flat extraction (xqdac.xcmp_map): the calls are followed while they lead to a
    subcircuit, and the rest of the path is a net of the last one, its dots made underscores."""
    if top not in subcircuits:
        raise NetlistError(f"subcircuit {top} is not in the netlist")
    parts = path.lower().split(".")
    cell, depth = subcircuits[top], 0
    while depth < len(parts) - 1:
        found = {item.name.lower(): item.model.lower() for item in cell.calls}.get(parts[depth])
        if found is None or found not in subcircuits:
            break
        cell, depth = subcircuits[found], depth + 1
    net = "_".join(parts[depth:])
    if net in {node.lower() for item in cell.instances for node in item.nodes}:
        return ".".join([instance, *parts[:depth], net])
    raise NetlistError(f"net {path} is not in {top}")


def hbt_probes(subcircuits, top, instance="xdut", nets=None):
    """Every npn13G2 under one instance of top, with ngspice's names for its collector and emitter."""
    if top not in subcircuits:
        where = next((item.where for item in subcircuits.values() if item.where), "the netlist")
        raise NetlistError(f"subcircuit {top} is not in {where}")
    cell = subcircuits[top]
    if nets is None:
        nets = {port: port for port in cell.ports}  # the deck calls the cell with its own port names
    probes = []

    def node(name):
        if name in ("0", "gnd"):
            return "0"
        return nets.get(name, f"{instance}.{name}")

    for item in cell.instances:
        if item.kind == "npn":
            if len(item.nodes) < 3:
                raise NetlistError(f"{location(cell.where, item.line)}: {item.name} has fewer than three nodes")
            probes.append(Probe(f"{instance}.{item.name}", node(item.nodes[0]), node(item.nodes[2])))
        elif item.name[0] == "x" and item.model in subcircuits:
            child = subcircuits[item.model]
            if len(child.ports) != len(item.nodes):
                raise NetlistError(f"{location(cell.where, item.line)}: {item.name} has {len(item.nodes)} nodes "
                                   f"for {len(child.ports)} ports of {child.name}")
            inner = dict(zip(child.ports, (node(n) for n in item.nodes)))
            probes += hbt_probes(subcircuits, item.model, f"{instance}.{item.name}", inner)
    return probes


def vce_measures(probes, analysis="tran"):
    """One .meas line per HBT: the largest collector-emitter voltage of the run."""
    if not probes:
        raise NetlistError("the netlist has no npn13G2, so there is no VCE to measure")

    def v(node):
        return "0" if node == "0" else f"v({node})"

    return [f".meas {analysis} {p.meas_name} max par('{v(p.collector)}-{v(p.emitter)}')" for p in probes]


def read_vce(log_text, probes, suffix=""):
    """Largest VCE over every analysis in a log, of the measures named vce_PATH followed by suffix; each probe
    must have been measured at least once."""
    values = {}
    pattern = re.compile(rf"^\s*(vce_\S+)\s*=\s*({NUMBER})", re.MULTILINE)
    for name, value in pattern.findall(log_text):
        values.setdefault(name.lower(), []).append(float(value))
    names = {p.path: p.meas_name + suffix for p in probes}
    missing = [names[p.path] for p in probes if names[p.path] not in values]
    if missing:
        raise NetlistError(f"no VCE measured for {', '.join(missing[:5])}" + (" and more" if len(missing) > 5 else ""))
    failed = re.findall(r"^.*\b(vce_\S+)\b.*\bfailed", log_text, re.MULTILINE | re.IGNORECASE)
    if failed:
        raise NetlistError(f"VCE measure failed for {failed[0]}")
    worst = max(((max(values[names[p.path]]), p.path) for p in probes))
    return worst
