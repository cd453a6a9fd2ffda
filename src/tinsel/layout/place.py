import math
from dataclasses import dataclass, field

from .devices import LayoutError, snap

UNIT_GAP = 1.0       # between units in the row
PAIR_GAP = 0.0       # between the two transistors of a pair, pSD edges abut
RING_CLEARANCE = 0.4  # member box to the ring's Activ, keeps the pSD gap over 0.31
RING_WIDTH = 0.78    # Activ width of the ptap ring
RING_MARGIN = 0.03   # pSD of the ptap ring beyond its Activ
ROW_ASPECT = 1.0     # aimed width over height of a folded cell
CHANNEL_ALLOWANCE = 6.0  # estimated channel height per row, for folding only


@dataclass
class Pin:
    net: str
    x: float
    y: float
    side: str            # up or down, the channel the stub goes to
    layer: str = "M1"    # M1 gets a Via1 pad, M2 starts on metal already, M4 is a cell's port

    def moved(self, dx, dy):
        return Pin(self.net, snap(self.x + dx), snap(self.y + dy), self.side, self.layer)


@dataclass
class Footprint:
    box: tuple
    pins: list = field(default_factory=list)

    def moved(self, dx, dy):
        x0, y0, x1, y1 = self.box
        return Footprint((snap(x0 + dx), snap(y0 + dy), snap(x1 + dx), snap(y1 + dy)),
                         [pin.moved(dx, dy) for pin in self.pins])

    @property
    def width(self):
        return self.box[2] - self.box[0]


@dataclass
class Unit:
    name: str
    kind: str                 # device, pair, tie or cell
    members: list             # (name, dx, dy) of the parts, relative to the unit origin
    footprint: Footprint
    ring: tuple = None        # outer Activ box of the guard ring
    x: float = 0.0
    y: float = 0.0
    row: int = 0

    def placed(self):
        return self.footprint.moved(self.x, self.y)


def matched_groups(devices):
    by_emitter = {}
    for device in devices:
        if device.kind == "npn":
            by_emitter.setdefault(device.nets["e"], []).append(device.name)
    return [names for names in by_emitter.values() if len(names) >= 2]


def ring_unit(name, parts, footprints, tie_net):
    members = []
    pins = []
    x = 0.0
    top = max(footprints[part].box[3] - footprints[part].box[1] for part in parts)
    for part in parts:
        x0, y0, x1, y1 = footprints[part].box
        dx, dy = snap(x - x0), snap(-y0 + (top - (y1 - y0)) / 2)
        members.append((part, dx, dy))
        pins += footprints[part].moved(dx, dy).pins
        x = snap(x + (x1 - x0) + PAIR_GAP)
    width = x - PAIR_GAP
    inset = RING_CLEARANCE + RING_WIDTH
    ring = (snap(-inset), snap(-inset), snap(width + inset), snap(top + inset))
    column = snap(ring[0] + RING_WIDTH / 2)
    pins.append(Pin(tie_net, column, snap(ring[3] - RING_WIDTH / 2), "up"))
    pins.append(Pin(tie_net, column, snap(ring[1] + RING_WIDTH / 2), "down"))
    box = (snap(ring[0] - RING_MARGIN), snap(ring[1] - RING_MARGIN),
           snap(ring[2] + RING_MARGIN), snap(ring[3] + RING_MARGIN))
    return Unit(name, "pair", members, Footprint(box, pins), ring)


def build_units(circuit, devices, footprints, tie, tie_net="vss"):
    """Units in netlist order; a matched group sits where its first transistor stands."""
    grouped = {}
    for names in matched_groups(devices):
        for name in names:
            grouped[name] = names

    units = []
    done = set()
    for device in devices:
        if device.name in done:
            continue
        if device.name in grouped:
            names = grouped[device.name]
            units.append(ring_unit("ring_" + "_".join(names), names, footprints, tie_net))
            done.update(names)
            continue
        if device.kind in ("nmos",):
            units.append(Unit("tie_" + device.name, "tie", [("tie_" + device.name, 0.0, 0.0)], tie(tie_net)))
        units.append(Unit(device.name, "device", [(device.name, 0.0, 0.0)], footprints[device.name]))
        done.add(device.name)

    for instance in circuit.calls:
        units.append(Unit(instance.name, "cell", [(instance.name, 0.0, 0.0)], footprints[instance.name]))

    if not any(unit.kind in ("tie", "pair") for unit in units) and any(
            unit.kind != "cell" for unit in units):
        units.insert(0, Unit("tie_cell", "tie", [("tie_cell", 0.0, 0.0)], tie(tie_net)))
    return units


def row_width(units, aspect=ROW_ASPECT, gap=UNIT_GAP):
    """Width that makes the folded cell about aspect times as wide as it is high."""
    widest = max(unit.footprint.width for unit in units)
    area = 0.0
    for unit in units:
        x0, y0, x1, y1 = unit.footprint.box
        area += (x1 - x0 + gap) * (y1 - y0 + CHANNEL_ALLOWANCE)
    return snap(max(widest, math.sqrt(area * aspect)))


def place_rows(units, width=None, gap=UNIT_GAP):
    """Fills rows from the left in the given order; positions are relative to each row's origin."""
    if not units:
        raise LayoutError("nothing to place")
    width = math.inf if width is None else width
    rows = [[]]
    x = 0.0
    for unit in units:
        x0, y0, x1, y1 = unit.footprint.box
        if rows[-1] and x + (x1 - x0) > width + 1e-9:
            rows.append([])
            x = 0.0
        unit.x = snap(x - x0)
        unit.y = snap(-y0)
        unit.row = len(rows) - 1
        rows[-1].append(unit)
        x = snap(x + (x1 - x0) + gap)
    return rows


def row_box(units):
    boxes = [unit.placed().box for unit in units]
    if not boxes:
        raise LayoutError("nothing to place")
    return (min(b[0] for b in boxes), min(b[1] for b in boxes),
            max(b[2] for b in boxes), max(b[3] for b in boxes))
