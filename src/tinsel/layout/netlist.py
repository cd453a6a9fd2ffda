import re
from dataclasses import dataclass, field
from pathlib import Path

KINDS = {
    "npn13g2": "npn",
    "sg13_hv_nmos": "nmos",
    "sg13_hv_pmos": "pmos",
    "rppd": "rppd",
}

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

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}

NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[fpnumkg])?$", re.IGNORECASE)


class NetlistError(ValueError):
    pass


@dataclass
class Device:
    name: str
    kind: str
    model: str
    nets: dict
    params: dict
    line: int = 0


@dataclass
class Instance:
    name: str
    cell: str
    nets: list
    line: int = 0


@dataclass
class Circuit:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    instances: list = field(default_factory=list)
    path: str = ""


def parse_number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    value = float(match.group(1))
    suffix = (match.group(2) or "").lower()
    return value * SUFFIXES.get(suffix, 1.0)


def _device(words, where, line):
    name = words[0]
    split = next((index for index, word in enumerate(words) if "=" in word), len(words))
    if split < 3:
        raise NetlistError(f"{where}: garbled line {' '.join(words)!r}")
    model = words[split - 1]
    nodes = words[1:split - 1]
    assignments = words[split:]
    kind = KINDS.get(model.lower())
    if kind is None:
        raise NetlistError(f"{where}: unknown device model {model!r} in {name}")
    terminals = TERMINALS[kind]
    if len(nodes) != len(terminals):
        raise NetlistError(f"{where}: {name} ({model}) has {len(nodes)} nodes, expected {len(terminals)}")
    params = {}
    for assignment in assignments:
        key, _, value = assignment.partition("=")
        if not key or not value:
            raise NetlistError(f"{where}: garbled parameter {assignment!r} in {name}")
        if key not in PARAMETERS[kind]:
            raise NetlistError(f"{where}: unexpected parameter {key!r} for {model} in {name}")
        try:
            params[key] = parse_number(value)
        except NetlistError as error:
            raise NetlistError(f"{where}: {error} in {name}") from None
    missing = PARAMETERS[kind] - set(params) - set(DEFAULTS)
    if missing:
        raise NetlistError(f"{where}: {name} lacks {', '.join(sorted(missing))}")
    for key, value in DEFAULTS.items():
        if key in PARAMETERS[kind]:
            params.setdefault(key, value)
    return Device(name, kind, model, dict(zip(terminals, nodes)), params, line)


def parse_text(text, where="netlist", cells=()):
    circuits = {}
    current = None
    for number, raw in enumerate(text.splitlines(), start=1):
        place = f"{where}:{number}"
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            raise NetlistError(f"{place}: continuation lines are not supported")
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if current is not None:
                raise NetlistError(f"{place}: nested .subckt")
            if len(words) < 2:
                raise NetlistError(f"{place}: .subckt without a name")
            if any("=" in word for word in words[2:]):
                raise NetlistError(f"{place}: subcircuit parameters are not supported")
            current = Circuit(words[1], words[2:], path=where)
            continue
        if head == ".ends":
            if current is None:
                raise NetlistError(f"{place}: .ends without .subckt")
            circuits[current.name] = current
            current = None
            continue
        if head.startswith("."):
            if head in (".end", ".global"):
                continue
            raise NetlistError(f"{place}: unsupported control line {words[0]}")
        if current is None:
            raise NetlistError(f"{place}: element outside a .subckt")
        if not head.startswith("x"):
            raise NetlistError(f"{place}: unsupported element {words[0]} (only X lines)")
        if len(words) < 3:
            raise NetlistError(f"{place}: garbled line {line!r}")
        if any("=" in word for word in words[1:]):
            current.devices.append(_device(words, place, number))
            continue
        model = words[-1]
        if model.lower() in KINDS:
            current.devices.append(_device(words, place, number))
        elif model in cells or model in circuits:
            current.instances.append(Instance(words[0], model, words[1:-1], number))
        else:
            raise NetlistError(f"{place}: unknown device or cell {model!r} in {words[0]}")
    if current is not None:
        raise NetlistError(f"{where}: .subckt {current.name} has no .ends")
    return circuits


def parse_file(path, cells=()):
    path = Path(path)
    return parse_text(path.read_text(), str(path), cells)


def load(cell, folder, cells):
    path = Path(folder) / f"{cell}.spice"
    circuits = parse_file(path, cells)
    if cell not in circuits:
        raise NetlistError(f"{path}: no .subckt {cell}")
    circuit = circuits[cell]
    for instance in circuit.instances:
        if instance.cell not in cells:
            raise NetlistError(f"{path}:{instance.line}: {instance.cell} is not a cell of the library")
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
            params = dict(device.params, m=1)
            expanded.append(Device(f"{device.name}_{index}", device.kind, device.model,
                                   dict(device.nets), params, device.line))
    return expanded
