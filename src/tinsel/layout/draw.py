from pathlib import Path

from ..spice import expand_multipliers, read_cell
from .devices import LayoutError, PCELLS, pcell_parameters, snap
from .place import RING_WIDTH, ROW_ASPECT, Footprint, Pin, build_units, place_rows, row_box, row_width
from .route import SUPPLIES, route

LIBRARY = "SG13_dev"
SUBSTRATE = "vss"

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "M1": (8, 0), "V1": (19, 0), "M2": (10, 0), "V2": (29, 0), "M3": (30, 0),
    "V3": (49, 0), "M4": (50, 0), "ThickGateOx": (44, 0),
    "M1.pin": (8, 2), "M2.pin": (10, 2), "M3.pin": (30, 2), "M4.pin": (50, 2),
    "M1.text": (8, 25), "M2.text": (10, 25), "M3.text": (30, 25), "M4.text": (50, 25),
}
CUT = 0.19

GATE_BAR = 0.42        # poly strip under the fingers, holding one contact per finger
GATE_BAR_OVERLAP = 0.02
GATE_METAL = 0.29
GATE_METAL_MIN = 0.4   # keeps Metal1 over the area limit with one finger
NTAP = 1.0             # ntap1 side, 1 um for nBuLay width
NTAP_GAP = 0.8         # pmos Activ to ntap1 Activ, clears nBuLay from the P+ diffusion
NTAP_WELL = 1.3        # NWell beyond the ntap1 Activ
RING_METAL_INSET = 0.14
RING_METAL = 0.5


class Drawing:
    def __init__(self, pya):
        self.pya = pya
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.layers = {}
        self.pcells = {}
        if pya.Library.library_by_name(LIBRARY) is None:
            raise LayoutError(f"library {LIBRARY} is not loaded (is KLAYOUT_PATH set to the kit's klayout folder?)")

    def layer(self, name):
        if name not in self.layers:
            self.layers[name] = self.layout.layer(*LAYERS[name])
        return self.layers[name]

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            cell = self.layout.create_cell(name, LIBRARY, params)
            if cell is None:
                raise LayoutError(f"PCell {name} is missing from {LIBRARY}")
            self.pcells[key] = cell
        return self.pcells[key]

    def boxes(self, cell, name):
        found = []
        index = self.layout.find_layer(*LAYERS[name])
        if index is None:
            return found
        iterator = cell.begin_shapes_rec(index)
        while not iterator.at_end():
            shape = iterator.shape()
            if not shape.is_text():
                b = shape.dbbox().transformed(iterator.dtrans())
                found.append((snap(b.left), snap(b.bottom), snap(b.right), snap(b.top)))
            iterator.next()
        return sorted(found)

    def bbox(self, cell):
        b = cell.dbbox()
        return (snap(b.left), snap(b.bottom), snap(b.right), snap(b.top))

    def rect(self, cell, name, b):
        dbu = self.layout.dbu
        cell.shapes(self.layer(name)).insert(self.pya.Box(
            round(b[0] / dbu), round(b[1] / dbu), round(b[2] / dbu), round(b[3] / dbu)))

    def via(self, cell, name, x, y):
        half = CUT / 2
        self.rect(cell, name, (snap(x - half), snap(y - half), snap(x + half), snap(y + half)))

    def label(self, cell, net, metal, b):
        dbu = self.layout.dbu
        self.rect(cell, f"{metal}.pin", b)
        x = round((b[0] + b[2]) / 2 / dbu)
        y = round((b[1] + b[3]) / 2 / dbu)
        for name in (f"{metal}.text", f"{metal}.pin"):
            cell.shapes(self.layer(name)).insert(self.pya.Text(net, self.pya.Trans(x, y)))

    def place(self, parent, child, x, y):
        dbu = self.layout.dbu
        parent.insert(self.pya.CellInstArray(child.cell_index(),
                                             self.pya.Trans(round(x / dbu), round(y / dbu))))


def union(*boxes):
    return (min(b[0] for b in boxes), min(b[1] for b in boxes),
            max(b[2] for b in boxes), max(b[3] for b in boxes))


# DEVICE FOOTPRINTS

def npn_footprint(drawing, cell, device):
    metal1 = drawing.boxes(cell, "M1.pin")
    metal2 = drawing.boxes(cell, "M2.pin")
    if len(metal1) != 2 or len(metal2) != 1:
        raise LayoutError(f"{device.name}: unexpected npn13G2 pins")
    base, collector = sorted(metal1, key=lambda b: b[1])
    emitter = metal2[0]
    pins = [
        Pin(device.nets["c"], snap((collector[0] + collector[2]) / 2), snap((collector[1] + collector[3]) / 2), "up"),
        Pin(device.nets["b"], snap(base[2] - 0.375), snap((base[1] + base[3]) / 2), "down"),
        Pin(device.nets["e"], snap(emitter[0] + 0.195), snap((emitter[1] + emitter[3]) / 2), "down", "M2"),
    ]
    return Footprint(drawing.bbox(cell), pins), []


def mos_footprint(drawing, cell, device):
    strips = sorted(drawing.boxes(cell, "M1"))
    fingers = sorted(b for b in drawing.boxes(cell, "GatPoly"))
    if len(strips) < 2 or not fingers:
        raise LayoutError(f"{device.name}: unexpected {device.model} geometry")
    pins = []
    for index, strip in enumerate(strips):
        net = device.nets["s"] if index % 2 == 0 else device.nets["d"]
        pins.append(Pin(net, snap((strip[0] + strip[2]) / 2), snap(strip[3] - 0.105), "up"))

    extras = []
    bottom = min(b[1] for b in fingers)
    bar = (fingers[0][0], snap(bottom - GATE_BAR + GATE_BAR_OVERLAP), fingers[-1][2], snap(bottom + GATE_BAR_OVERLAP))
    extras.append(("GatPoly", bar))
    middle = snap((bar[1] + bar[3]) / 2)
    cuts = []
    for finger in fingers:
        x = snap((finger[0] + finger[2]) / 2)
        cuts.append((snap(x - 0.08), snap(middle - 0.08), snap(x + 0.08), snap(middle + 0.08)))
    extras += [("Cont", cut) for cut in cuts]
    left = min(cuts[0][0] - 0.05, (cuts[0][0] + cuts[-1][2]) / 2 - GATE_METAL_MIN / 2)
    right = max(cuts[-1][2] + 0.05, (cuts[0][0] + cuts[-1][2]) / 2 + GATE_METAL_MIN / 2)
    metal = (snap(left), snap(middle - GATE_METAL / 2), snap(right), snap(middle + GATE_METAL / 2))
    extras.append(("M1", metal))
    gate = fingers[len(fingers) // 2]
    pins.append(Pin(device.nets["g"], snap((gate[0] + gate[2]) / 2), middle, "down"))

    box = union(drawing.bbox(cell), bar, metal)
    if device.kind == "pmos":
        activ = union(*drawing.boxes(cell, "Activ"))
        tap = drawing.pcell("ntap1", {"w": "1u", "l": "1u"})
        tx, ty = snap(activ[2] + NTAP_GAP), activ[1]
        extras.append(("cell", (tap, tx, ty)))
        tap_activ = (tx, ty, snap(tx + NTAP), snap(ty + NTAP))
        # The deck grows its own buried layer 1 um inside a wide NWell (nBuLayGen) and merges it with the
        # ntap1's nBuLay; the ntap1 therefore sits NTAP_WELL deep, so that its nBuLay lies inside (NBL.a).
        well = union(*drawing.boxes(cell, "NWell"), (snap(tx - NTAP_WELL), snap(ty - NTAP_WELL),
                                                    snap(tap_activ[2] + NTAP_WELL), snap(tap_activ[3] + NTAP_WELL)))
        extras.append(("NWell", well))
        # The ntap1 would sit within 0.27 um of the transistor's ThickGateOx edge (TGO.b), so the oxide covers it.
        oxide = drawing.boxes(cell, "ThickGateOx")
        extras.append(("ThickGateOx", union(*oxide, (snap(tap_activ[0] - 0.3), snap(tap_activ[1] - 0.3),
                                                     snap(tap_activ[2] + 0.3), snap(tap_activ[3] + 0.3)))))
        tb = drawing.bbox(tap)
        box = union(box, well, (snap(tb[0] + tx), snap(tb[1] + ty), snap(tb[2] + tx), snap(tb[3] + ty)))
        pins.append(Pin(device.nets["b"], snap(tx + NTAP / 2), snap(ty + NTAP / 2), "up"))
    return Footprint(box, pins), extras


def rppd_footprint(drawing, cell, device):
    heads = sorted(drawing.boxes(cell, "M1.pin"), key=lambda b: (b[1], b[0]))
    if len(heads) != 2:
        raise LayoutError(f"{device.name}: unexpected rppd geometry")
    box = drawing.bbox(cell)
    centre = (box[1] + box[3]) / 2
    pins = []
    for net, head in zip((device.nets["a"], device.nets["b"]), heads):
        y = snap((head[1] + head[3]) / 2)
        pins.append(Pin(net, snap((head[0] + head[2]) / 2), y, "up" if y > centre else "down"))
    return Footprint(box, pins), []


FOOTPRINTS = {"npn": npn_footprint, "nmos": mos_footprint, "pmos": mos_footprint, "rppd": rppd_footprint}


# CELLS

def check_circuit(circuit, devices):
    for device in devices:
        substrate = {"npn": "bn", "nmos": "b", "rppd": "bn"}.get(device.kind)
        if substrate and device.nets[substrate] != SUBSTRATE:
            raise LayoutError(f"{circuit.name}: {device.name} has its substrate on {device.nets[substrate]}, "
                              f"not {SUBSTRATE}")
        try:
            pcell_parameters(device)
        except LayoutError as error:
            raise LayoutError(f"{circuit.name}: {error}") from None
    if SUBSTRATE not in circuit.ports:
        raise LayoutError(f"{circuit.name}: no {SUBSTRATE} port")


def tie_footprint(drawing):
    cell = drawing.pcell("ptap1", {"w": "0.78u", "l": "0.78u"})
    metal = drawing.boxes(cell, "M1.pin")[0]

    def make(net):
        return Footprint(drawing.bbox(cell), [Pin(net, snap((metal[0] + metal[2]) / 2),
                                                  snap((metal[1] + metal[3]) / 2), "up")])
    return cell, make


def draw_ring(drawing, top, ring, x, y):
    x0, y0, x1, y1 = (snap(ring[0] + x), snap(ring[1] + y), snap(ring[2] + x), snap(ring[3] + y))
    width = RING_WIDTH
    side = f"{width:g}u"
    horizontal = drawing.pcell("ptap1", {"w": f"{x1 - x0:.3f}u", "l": side})
    vertical = drawing.pcell("ptap1", {"w": side, "l": f"{y1 - y0 - 2 * width:.3f}u"})
    drawing.place(top, horizontal, x0, y0)
    drawing.place(top, horizontal, x0, snap(y1 - width))
    drawing.place(top, vertical, x0, snap(y0 + width))
    drawing.place(top, vertical, snap(x1 - width), snap(y0 + width))
    inner = RING_METAL_INSET
    outer = (snap(x0 + inner), snap(y0 + inner), snap(x1 - inner), snap(y1 - inner))
    metal = RING_METAL
    for b in ((outer[0], outer[1], outer[2], outer[1] + metal), (outer[0], outer[3] - metal, outer[2], outer[3]),
              (outer[0], outer[1], outer[0] + metal, outer[3]), (outer[2] - metal, outer[1], outer[2], outer[3])):
        drawing.rect(top, "M1", tuple(snap(v) for v in b))


def bias_nets(circuit, devices, generated):
    """Nets that only set a bias: MOS gates, the drain of a diode-connected MOS and the bias ports of cells."""
    roles = {}
    for device in devices:
        for terminal, net in device.nets.items():
            gate = device.kind in ("nmos", "pmos") and (terminal == "g" or device.nets["g"] == device.nets["d"] == net)
            roles.setdefault(net, []).append(gate)
    for instance in circuit.calls:
        _, _, _, names, quiet = generated[instance.model]
        for port, net in zip(names, instance.nodes):
            roles.setdefault(net, []).append(port in quiet)
    return {net for net, gates in roles.items() if net not in SUPPLIES and all(gates)}


def make_cell(drawing, circuit, generated, aspect=ROW_ASPECT):
    layout = drawing.layout
    top = layout.create_cell(circuit.name)
    devices = expand_multipliers(circuit.devices)

    footprints, extras, pcells = {}, {}, {}
    for device in devices:
        cell = drawing.pcell(PCELLS[device.kind], pcell_parameters(device))
        footprints[device.name], extras[device.name] = FOOTPRINTS[device.kind](drawing, cell, device)
        pcells[device.name] = cell
    children = {}
    for instance in circuit.calls:
        child, box, ports, names, _ = generated[instance.model]
        mapping = dict(zip(names, instance.nodes))
        pins = [Pin(mapping[net], x, y, "up", "M4") for net, x, y in ports]
        footprints[instance.name] = Footprint(box, pins)
        children[instance.name] = child
    tie_cell, tie = tie_footprint(drawing)

    units = build_units(circuit, devices, footprints, tie, SUBSTRATE)
    rows = place_rows(units, row_width(units, aspect))
    quiet = bias_nets(circuit, devices, generated)
    routing = route([([pin for unit in row for pin in unit.placed().pins], row_box(row)) for row in rows],
                    ports=circuit.ports,
                    blocked=[[(unit.placed().box[0], unit.placed().box[2]) for unit in row if unit.kind == "cell"]
                             for row in rows],
                    quiet=quiet)
    for unit in units:
        unit.y = snap(unit.y + routing.offsets[unit.row])

    for unit in units:
        if unit.kind == "tie":
            drawing.place(top, tie_cell, unit.x, unit.y)
            continue
        if unit.kind == "pair":
            draw_ring(drawing, top, unit.ring, unit.x, unit.y)
        for name, dx, dy in unit.members:
            x, y = snap(unit.x + dx), snap(unit.y + dy)
            if unit.kind == "cell":
                drawing.place(top, children[name], x, y)
                continue
            drawing.place(top, pcells[name], x, y)
            for layer, item in extras[name]:
                if layer == "cell":
                    child, cx, cy = item
                    drawing.place(top, child, snap(x + cx), snap(y + cy))
                else:
                    drawing.rect(top, layer, (snap(item[0] + x), snap(item[1] + y),
                                              snap(item[2] + x), snap(item[3] + y)))

    for layer, b in routing.shapes:
        drawing.rect(top, layer, b)
    for layer, x, y in routing.vias:
        drawing.via(top, layer, x, y)
    for net, metal, b in routing.labels:
        drawing.label(top, net, metal, b)

    return top, drawing.bbox(top), routing.ports, quiet


def dependency_order(circuits):
    order = []

    def visit(name, path):
        if name in order:
            return
        if name in path:
            raise LayoutError(f"cell {name} instantiates itself")
        for instance in circuits[name].calls:
            visit(instance.model, path + (name,))
        order.append(name)

    for name in circuits:
        visit(name, ())
    return order


def build(names, cells_folder, out_folder, aspect=ROW_ASPECT):
    import pya

    circuits = {name: read_cell(name, cells_folder, names) for name in names}
    for circuit in circuits.values():
        check_circuit(circuit, expand_multipliers(circuit.devices))
        for instance in circuit.calls:
            ports = circuits[instance.model].ports
            if len(instance.nodes) != len(ports):
                raise LayoutError(f"{circuit.name}: {instance.name} has {len(instance.nodes)} nets, "
                                  f"{instance.model} has {len(ports)} ports")

    drawing = Drawing(pya)
    generated = {}
    for name in dependency_order(circuits):
        top, box, ports, quiet = make_cell(drawing, circuits[name], generated, aspect)
        generated[name] = (top, box, ports, circuits[name].ports, quiet & set(circuits[name].ports))

    out = Path(out_folder)
    out.mkdir(parents=True, exist_ok=True)
    sizes = {}
    for name in names:
        top, box, _, _, _ = generated[name]
        options = pya.SaveLayoutOptions()
        options.format = "GDS2"
        options.gds2_write_timestamps = False
        options.write_context_info = False
        options.select_cell(top.cell_index())
        drawing.layout.write(str(out / f"{name}.gds"), options)
        sizes[name] = (round(box[2] - box[0], 3), round(box[3] - box[1], 3))
    return sizes
