from dataclasses import dataclass, field

from .devices import LayoutError, snap

WIRE = 0.3          # Metal2 stubs, Metal3 trunks and Metal4 columns
SPACE = 0.3
SUPPLY_WIRE = 1.0   # vcc and vss trunks
COLUMN_PITCH = 0.6
CHANNEL_CLEARANCE = 0.6
TRUNK_OVERHANG = 0.2
TRUNK_MIN = 1.0
EDGE_MARGIN = 0.6
CUT = 0.19          # Via1, Via2 and Via3
PAD_LONG = 0.29     # Metal1 pad under a Via1, endcaps across the stub
PAD_SHORT = 0.21
SUPPLIES = ("vcc", "vss")


@dataclass
class Trunk:
    net: str
    channel: int
    x0: float
    x1: float
    width: float
    track: int = -1
    y: float = 0.0


@dataclass
class Routing:
    shapes: list = field(default_factory=list)   # (layer, box)
    vias: list = field(default_factory=list)     # (layer, x, y)
    labels: list = field(default_factory=list)   # (net, layer, box)
    trunks: list = field(default_factory=list)
    columns: list = field(default_factory=list)  # (net, x, y0, y1)
    ports: list = field(default_factory=list)    # (net, x, y) on Metal4 at the top edge
    offsets: list = field(default_factory=list)  # y of each row's origin
    box: tuple = None


def box(x0, y0, x1, y1):
    return (snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))


def assign_tracks(trunks, quiet=()):
    """Left-edge channel assignment; supply trunks get the outermost tracks of their own.

    A quiet trunk (a bias net) gets a track of its own between the vcc and vss trunks. Where the
    channel lacks a supply, an empty track takes its place, so no signal trunk runs beside it.
    """
    tracks = []
    ordinary = sorted((t for t in trunks if t.net not in SUPPLIES and t.net not in quiet),
                      key=lambda t: (t.x0, t.x1, t.net))
    for trunk in ordinary:
        for index, ends in enumerate(tracks):
            if ends is not None and trunk.x0 - ends >= SPACE + 1e-9:
                trunk.track = index
                tracks[index] = trunk.x1
                break
        else:
            trunk.track = len(tracks)
            tracks.append(trunk.x1)
    supplies = {t.net: t for t in trunks if t.net in SUPPLIES}
    biases = sorted((t for t in trunks if t.net in quiet), key=lambda t: t.net)
    order = [supplies.get(net) for net in SUPPLIES]
    if biases:
        order = order[:1] + biases + order[1:]
    else:
        order = [trunk for trunk in order if trunk is not None]
    for trunk in order:
        if trunk is not None:
            trunk.track = len(tracks)
        tracks.append(None)
    return len(tracks)


def track_widths(trunks, count):
    widths = [WIRE] * count
    for trunk in trunks:
        widths[trunk.track] = max(widths[trunk.track], trunk.width)
    return widths


def channel_height(trunks, count):
    return snap(sum(track_widths(trunks, count)) + SPACE * (count - 1)) if count else 0.0


def track_positions(trunks, count, start, direction):
    widths = track_widths(trunks, count)
    centres = []
    edge = start
    for width in widths:
        centres.append(snap(edge + direction * width / 2))
        edge = snap(edge + direction * (width + SPACE))
    for trunk in trunks:
        trunk.y = centres[trunk.track]
    return snap(edge - direction * SPACE) if count else start


class Columns:
    """Metal4 columns, one net each; two columns that share a level stay COLUMN_PITCH apart.

    Levels count from the bottom: the channel under row r is 3r, row r is 3r + 1,
    the channel over row r is 3r + 2 and the top edge is 3R.
    """

    def __init__(self, blocked):
        self.used = []          # (x, low level, high level, net)
        self.blocked = blocked  # per row, x ranges no column may cross

    def take(self, net, x, low, high):
        self.used.append((snap(x), low, high, net))

    def free(self, x, low, high):
        for other, a, b, _ in self.used:
            if abs(x - other) < COLUMN_PITCH - 1e-9 and a <= high and low <= b:
                return False
        for row, ranges in enumerate(self.blocked):
            if low <= 3 * row + 1 <= high:
                if any(a - COLUMN_PITCH < x < b + COLUMN_PITCH for a, b in ranges):
                    return False
        return True

    def shielded(self, net, near, span, sides):
        """A column for a bias net over span with a supply column or a kept-free place on each side.

        sides: (supply, its span or None) for the left and the right neighbour.
        """
        base = snap(round(near / COLUMN_PITCH) * COLUMN_PITCH)
        for step in range(0, 100000):
            for sign in ((0,) if step == 0 else (-1, 1)):
                x = snap(base + sign * step * COLUMN_PITCH)
                places = [(x, span)]
                for (_, side_span), offset in zip(sides, (-COLUMN_PITCH, COLUMN_PITCH)):
                    places.append((snap(x + offset), span))
                    if side_span is not None:
                        places.append((snap(x + offset), side_span))
                if all(self.free(place, *levels) for place, levels in places):
                    self.take(net, x, *span)
                    for (supply, side_span), offset in zip(sides, (-COLUMN_PITCH, COLUMN_PITCH)):
                        self.take(supply if side_span is not None else "kept free", snap(x + offset), *span)
                        if side_span is not None:
                            self.take(supply, snap(x + offset), *side_span)
                    return x
        raise LayoutError(f"no Metal4 column left for {net} between the supplies")

    def find(self, net, near, low, high):
        base = snap(round(near / COLUMN_PITCH) * COLUMN_PITCH)
        for step in range(0, 100000):
            for sign in ((0,) if step == 0 else (-1, 1)):
                x = snap(base + sign * step * COLUMN_PITCH)
                if self.free(x, low, high):
                    self.take(net, x, low, high)
                    return x
        raise LayoutError(f"no Metal4 column left for {net}")


def channel_of(row, side):
    return 2 * row + (1 if side == "up" else 0)


def level_of(channel):
    return 3 * (channel // 2) + (2 if channel % 2 else 0)


def route(rows, ports=(), blocked=None, quiet=()):
    """Channel routing of the pins of stacked rows, each row with a channel below and above.

    rows: (pins, box) per row, both relative to the row's own origin; ports: the
    nets brought to the top edge on Metal4; blocked: per row, x ranges that a
    column crossing the row must avoid (cell instances); quiet: bias nets, whose
    columns and trunks are placed between the supplies'. Rows are stacked from the
    bottom and their offsets returned in Routing.offsets.
    """
    result = Routing()
    count = len(rows)
    if not count:
        raise LayoutError("nothing to route")
    blocked = blocked or [[] for _ in rows]
    top_channel = channel_of(count - 1, "up")
    top_level = 3 * count

    by_net = {}
    for row, (pins, _) in enumerate(rows):
        for pin in pins:
            by_net.setdefault(pin.net, []).append((row, pin))
    nets = list(by_net)
    for net in ports:
        if net not in by_net:
            by_net[net] = []
            nets.append(net)

    columns = Columns(blocked)
    for row, pins_box in enumerate(rows):
        for pin in pins_box[0]:
            if pin.layer == "M4":
                columns.take(pin.net, pin.x, 3 * row + 1, 3 * row + 2)

    needs = {}
    for net in nets:
        placed = by_net[net]
        if len(placed) < 2 and net not in ports:
            continue
        channels = {channel_of(row, pin.side) for row, pin in placed}
        if net in ports:
            channels.add(top_channel)
        centre = (sum(pin.x for _, pin in placed) / len(placed) if placed
                  else sum(b[0] + b[2] for _, b in rows) / (2 * count))
        low, high = level_of(min(channels)), level_of(max(channels))
        span = None
        if len(channels) > 1:
            span = (low, top_level if net in ports else high)
        elif net in ports:
            span = (level_of(top_channel), top_level)
        needs[net] = (sorted(channels), centre, span)

    # A switching net beside a bias column kicks the bias of every mirror on it, so each bias column
    # is placed between the vcc and vss columns, or beside a kept-free place where a supply has none.
    reserved = {}
    for net in sorted(net for net in needs if net in quiet and needs[net][2] is not None):
        _, centre, span = needs[net]
        sides = [(supply, needs[supply][2] if supply in needs and supply not in reserved else None)
                 for supply in SUPPLIES]
        x = columns.shielded(net, centre, span, sides)
        reserved[net] = x
        for (supply, supply_span), offset in zip(sides, (-COLUMN_PITCH, COLUMN_PITCH)):
            if supply_span is not None:
                reserved[supply] = snap(x + offset)

    plan = {}
    for net, (channels, centre, span) in needs.items():
        spine = port = column = None
        if net in reserved:
            column = reserved[net]
        elif span is not None:
            column = columns.find(net, centre, *span)
        if len(channels) > 1:
            spine = column
        if net in ports:
            port = column
        plan[net] = (channels, spine, port)

    trunks = []
    for net, (channels, spine, port) in plan.items():
        width = SUPPLY_WIRE if net in SUPPLIES else WIRE
        for channel in channels:
            xs = [pin.x for row, pin in by_net[net] if channel_of(row, pin.side) == channel]
            xs += [x for x in (spine, port if channel == top_channel else None) if x is not None]
            x0, x1 = min(xs) - TRUNK_OVERHANG, max(xs) + TRUNK_OVERHANG
            if x1 - x0 < TRUNK_MIN:
                middle = (x0 + x1) / 2
                x0, x1 = middle - TRUNK_MIN / 2, middle + TRUNK_MIN / 2
            trunks.append(Trunk(net, channel, snap(x0), snap(x1), width))

    offsets = []
    y = 0.0
    for row, (_, row_box) in enumerate(rows):
        below = [t for t in trunks if t.channel == channel_of(row, "down")]
        above = [t for t in trunks if t.channel == channel_of(row, "up")]
        tracks = assign_tracks(below, quiet)
        height = channel_height(below, tracks)
        track_positions(below, tracks, snap(y + height), -1)
        bottom = snap(y + height + CHANNEL_CLEARANCE)
        offsets.append(snap(bottom - row_box[1]))
        start = snap(bottom + row_box[3] - row_box[1] + CHANNEL_CLEARANCE)
        y = track_positions(above, assign_tracks(above, quiet), start, 1)
        if row < count - 1:
            y = snap(y + CHANNEL_CLEARANCE)
    cell_top = snap(y + EDGE_MARGIN)
    cell_bottom = -EDGE_MARGIN
    result.trunks = trunks
    result.offsets = offsets

    where = {(t.net, t.channel): t for t in trunks}
    half = WIRE / 2
    for trunk in trunks:
        result.shapes.append(("M3", box(trunk.x0, trunk.y - trunk.width / 2, trunk.x1, trunk.y + trunk.width / 2)))

    for row, (pins, _) in enumerate(rows):
        for pin in pins:
            if pin.net not in plan:
                continue
            trunk = where[(pin.net, channel_of(row, pin.side))]
            direction = 1 if pin.side == "up" else -1
            end = trunk.y + direction * half
            y = snap(pin.y + offsets[row])
            if pin.layer == "M4":
                result.shapes.append(("M4", box(pin.x - half, y - direction * half, pin.x + half, end)))
                result.vias.append(("V3", pin.x, trunk.y))
                result.columns.append((pin.net, pin.x, min(y, end), max(y, end)))
                continue
            if pin.layer == "M1":
                result.shapes.append(("M1", box(pin.x - PAD_LONG / 2, y - PAD_SHORT / 2,
                                                pin.x + PAD_LONG / 2, y + PAD_SHORT / 2)))
                result.vias.append(("V1", pin.x, y))
                start = y - direction * (CUT / 2 + 0.01)
            else:
                start = y
            result.shapes.append(("M2", box(pin.x - half, start, pin.x + half, end)))
            result.vias.append(("V2", pin.x, trunk.y))

    for net, (channels, spine, port) in plan.items():
        if spine is not None:
            ys = [where[(net, channel)].y for channel in channels]
            y1 = cell_top if port is not None else max(ys) + half
            result.shapes.append(("M4", box(spine - half, min(ys) - half, spine + half, y1)))
            result.vias += [("V3", spine, y) for y in ys]
            result.columns.append((net, spine, min(ys) - half, y1))
        elif port is not None:
            upper = where[(net, top_channel)].y
            result.shapes.append(("M4", box(port - half, upper - half, port + half, cell_top)))
            result.vias.append(("V3", port, upper))
            result.columns.append((net, port, upper - half, cell_top))
        if port is not None:
            pin_box = box(port - half, cell_top - WIRE, port + half, cell_top)
            result.labels.append((net, "M4", pin_box))
            result.ports.append((net, port, cell_top))

    xs = [b[0] for _, b in rows] + [b[2] for _, b in rows] + [t.x0 for t in trunks] + [t.x1 for t in trunks]
    xs += [x for _, x, _, _ in result.columns]
    result.box = box(min(xs) - half, cell_bottom, max(xs) + half, cell_top)
    return result
