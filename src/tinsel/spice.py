from dataclasses import dataclass, field
import re

HBT_MODELS = ("npn13g2",)
TWO_NODE = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "d": 2}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class NetlistError(ValueError):
    pass


@dataclass
class Instance:
    name: str
    nodes: list
    model: str
    line: int


@dataclass
class Subcircuit:
    name: str
    ports: list
    instances: list = field(default_factory=list)


@dataclass
class Probe:
    path: str
    collector: str
    emitter: str

    @property
    def meas_name(self):
        return "vce_" + re.sub(r"[^a-z0-9]", "_", self.path)


def logical_lines(text):
    """Join continuation lines and drop comments, keeping the first line number."""
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.split("$")[0].split(";")[0].rstrip() if not raw.lstrip().startswith("*") else ""
        if not line.strip():
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line.lstrip()[1:])
            continue
        lines.append((number, line.strip()))
    return lines


def read_netlist(text):
    """Subcircuits of a netlist by lower-case name, with the top-level lines under ''."""
    subcircuits = {"": Subcircuit("", [])}
    current = subcircuits[""]
    for number, line in logical_lines(text):
        tokens = line.lower().split()
        head = tokens[0]
        if head == ".subckt":
            if len(tokens) < 2:
                raise NetlistError(f"line {number}: .subckt without a name")
            ports = [t for t in tokens[2:] if "=" not in t and t != "params:"]
            current = Subcircuit(tokens[1], ports)
            subcircuits[current.name] = current
        elif head == ".ends":
            current = subcircuits[""]
        elif head.startswith("."):
            continue
        else:
            current.instances.append(parse_instance(number, tokens))
    return subcircuits


def parse_instance(number, tokens):
    name = tokens[0]
    kind = name[0]
    positional = [t for t in tokens[1:] if "=" not in t]
    if kind == "x":
        if len(positional) < 2:
            raise NetlistError(f"line {number}: subcircuit call {name} needs nodes and a model")
        return Instance(name, positional[:-1], positional[-1], number)
    if kind in TWO_NODE:
        if len(positional) < 2:
            raise NetlistError(f"line {number}: {name} needs two nodes")
        return Instance(name, positional[:2], positional[2] if len(positional) > 2 else "", number)
    if kind == "m":
        if len(positional) < 5:
            raise NetlistError(f"line {number}: {name} needs four nodes and a model")
        return Instance(name, positional[:4], positional[4], number)
    if kind == "q":
        if len(positional) < 4:
            raise NetlistError(f"line {number}: {name} needs nodes and a model")
        return Instance(name, positional[:-1], positional[-1], number)
    raise NetlistError(f"line {number}: element {name} is not a kind this reader knows")


def hbt_probes(subcircuits, top, instance="xdut", nets=None):
    """Every npn13G2 under one instance of top, with ngspice's names for its collector and emitter."""
    if top not in subcircuits:
        raise NetlistError(f"subcircuit {top} is not in the netlist")
    cell = subcircuits[top]
    if nets is None:
        nets = {port: port for port in cell.ports}  # the deck calls the cell with its own port names
    probes = []

    def node(name):
        if name in ("0", "gnd"):
            return "0"
        return nets.get(name, f"{instance}.{name}")

    for item in cell.instances:
        if item.name[0] == "x" and item.model in HBT_MODELS:
            if len(item.nodes) < 3:
                raise NetlistError(f"line {item.line}: {item.name} has fewer than three nodes")
            probes.append(Probe(f"{instance}.{item.name}", node(item.nodes[0]), node(item.nodes[2])))
        elif item.name[0] == "x" and item.model in subcircuits:
            child = subcircuits[item.model]
            if len(child.ports) != len(item.nodes):
                raise NetlistError(f"line {item.line}: {item.name} has {len(item.nodes)} nodes for {len(child.ports)} ports of {child.name}")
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


def read_vce(log_text, probes):
    """Largest VCE over every analysis in a log; each probe must have been measured at least once."""
    values = {}
    pattern = re.compile(rf"^\s*(vce_\S+)\s*=\s*({NUMBER})", re.MULTILINE)
    for name, value in pattern.findall(log_text):
        values.setdefault(name.lower(), []).append(float(value))
    missing = [p.meas_name for p in probes if p.meas_name not in values]
    if missing:
        raise NetlistError(f"no VCE measured for {', '.join(missing[:5])}" + (" and more" if len(missing) > 5 else ""))
    failed = re.findall(r"^.*\b(vce_\S+)\b.*\bfailed", log_text, re.MULTILINE | re.IGNORECASE)
    if failed:
        raise NetlistError(f"VCE measure failed for {failed[0]}")
    worst = max(((max(values[p.meas_name]), p.path) for p in probes))
    return worst
