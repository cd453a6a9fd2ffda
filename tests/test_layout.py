import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "src"))

from tinsel.layout.devices import LayoutError, pcell_parameters  # noqa: E402
from tinsel.layout.place import Footprint, Pin, build_units, matched_groups, place_rows, row_width  # noqa: E402
from tinsel.layout.route import COLUMN_PITCH, Trunk, assign_tracks, route  # noqa: E402
from tinsel.spice import NetlistError, expand_multipliers, read_netlist  # noqa: E402

LATCH = """\
* latch
.subckt latch inp inn outp outn vbias vcc vss
XRL1 vcc outn vss rppd w=0.5u l=4u b=0 m=1
XRL2 vcc outp vss rppd w=0.5u l=4u b=0 m=1
XQ1 outn inp tail vss npn13G2 Nx=1
XQ2 outp inn tail vss npn13G2 Nx=2
XMT tail vbias vss vss sg13_hv_nmos w=4u l=1u ng=2 m=1
.ends
"""


def latch():
    return read_netlist(LATCH, "latch.spice", strict=True)["latch"]


def footprint(device):
    pins = [Pin(net, 0.5 + index, 1.0, "up" if index % 2 else "down")
            for index, net in enumerate(device.nets.values()) if net != "vss" or device.kind == "nmos"]
    return Footprint((0.0, 0.0, 4.0, 3.0), pins)


def tie(net):
    return Footprint((0.0, 0.0, 0.8, 0.8), [Pin(net, 0.4, 0.4, "up")])


# NETLIST

def test_parse_latch():
    circuit = latch()
    assert circuit.ports == ["inp", "inn", "outp", "outn", "vbias", "vcc", "vss"]
    kinds = [device.kind for device in circuit.devices]
    assert kinds == ["rppd", "rppd", "npn", "npn", "nmos"]
    tail = circuit.devices[-1]
    assert tail.nets == {"d": "tail", "g": "vbias", "s": "vss", "b": "vss"}
    assert tail.params["w"] == pytest.approx(4e-6)
    assert tail.params["ng"] == 2
    assert circuit.devices[3].params["Nx"] == 2


def test_instances_of_cells():
    text = LATCH + ".subckt top a b c d e vcc vss\nX1 a b c d e vcc vss latch\n.ends\n"
    circuits = read_netlist(text, "top.spice", strict=True)
    assert circuits["top"].calls[0].model == "latch"


@pytest.mark.parametrize("line", [
    "XQ1 c b npn13G2 Nx=1",
    "XM1 d g s vss sg13_hv_nmos w=2u l",
    "XM1 d g s vss sg13_hv_nmos w=2q l=1u",
    "XR1 a b vss rppd w=1u l=2u q=3",
    "R1 a b 1k",
    "XM1 d g s vss sg13_hv_nmos w=2u",
])
def test_garbled_line(line):
    with pytest.raises(NetlistError):
        read_netlist(f".subckt bad a b\n{line}\n.ends\n", "bad.spice", strict=True)


def test_unknown_device():
    with pytest.raises(NetlistError, match="unknown"):
        read_netlist(".subckt bad a b\nXD1 a b diodevdd_2kv\n.ends\n", "bad.spice", strict=True)
    with pytest.raises(NetlistError, match="unknown"):
        read_netlist(".subckt bad a b\nXM1 a b a b sg13_lv_nmos w=1u l=0.13u\n.ends\n", "bad.spice", strict=True)


def test_multiplier_expands():
    circuit = read_netlist(".subckt x a vss\nXM1 a a vss vss sg13_hv_nmos w=1u l=1u ng=1 m=3\n.ends\n", strict=True)["x"]
    assert [device.name for device in expand_multipliers(circuit.devices)] == ["XM1_0", "XM1_1", "XM1_2"]


# PCELL FAULTS

def test_finger_fault_refused():
    circuit = read_netlist(".subckt x a vss\nXM1 a a vss vss sg13_hv_nmos w=0.51u l=1u ng=2\n.ends\n", strict=True)["x"]
    with pytest.raises(LayoutError, match="10 nm"):
        pcell_parameters(circuit.devices[0])


def test_parameters_as_strings():
    circuit = latch()
    assert pcell_parameters(circuit.devices[-1]) == {"w": "4u", "l": "1u", "ng": "2", "m": "1"}
    assert pcell_parameters(circuit.devices[0]) == {"w": "0.5u", "l": "4u", "b": "0", "m": "1"}
    assert pcell_parameters(circuit.devices[3]) == {"Nx": 2}


# PLACEMENT

def test_pair_in_ring():
    circuit = latch()
    assert matched_groups(circuit.devices) == [["XQ1", "XQ2"]]
    footprints = {device.name: footprint(device) for device in circuit.devices}
    units = build_units(circuit, circuit.devices, footprints, tie)
    assert len(place_rows(units)) == 1
    assert [unit.kind for unit in units] == ["device", "device", "pair", "tie", "device"]
    boxes = [unit.placed().box for unit in units]
    for left, right in zip(boxes, boxes[1:]):
        assert left[2] < right[0]
    pair = units[2]
    ring = pair.ring
    for name, dx, dy in pair.members:
        x0, y0, x1, y1 = footprints[name].moved(dx, dy).box
        assert ring[0] < x0 and x1 < ring[2] and ring[1] < y0 and y1 < ring[3]
    assert sum(pin.net == "vss" for pin in pair.footprint.pins) == 2


# TRACKS

def test_left_edge_tracks():
    trunks = [Trunk("a", "up", 0, 5, 0.3), Trunk("b", "up", 2, 8, 0.3), Trunk("c", "up", 6, 9, 0.3),
              Trunk("vss", "up", 0, 9, 1.0)]
    assert assign_tracks(trunks) == 3
    tracks = {trunk.net: trunk.track for trunk in trunks}
    assert tracks["a"] == tracks["c"] == 0
    assert tracks["b"] == 1
    assert tracks["vss"] == 2


def test_route_connects_every_pin():
    pins = [Pin("n1", 1.0, 1.0, "up"), Pin("n1", 5.0, 1.0, "down"), Pin("n2", 3.0, 2.0, "up"),
            Pin("n2", 7.0, 2.0, "up"), Pin("vss", 9.0, 0.5, "up", "M2")]
    result = route([(pins, (0.0, 0.0, 10.0, 3.0))], ports=["n2", "vss"])
    assert sum(layer == "V2" for layer, _, _ in result.vias) == len(pins)
    assert {net for net, _, _ in result.labels} == {"n2", "vss"}
    xs = sorted(x for _, x, _, _ in result.columns)
    assert all(b - a >= COLUMN_PITCH - 1e-9 for a, b in zip(xs, xs[1:]))
    spine = [column for column in result.columns if column[0] == "n1"]
    assert len(spine) == 1
    row = result.offsets[0]
    top = max(t.y for t in result.trunks if t.channel == 1)
    assert all(t.y > row + 3.0 for t in result.trunks if t.channel == 1) and top < result.box[3]
    assert all(t.y < row for t in result.trunks if t.channel == 0)


def test_same_input_same_routing():
    pins = [Pin("a", 1.0, 1.0, "up"), Pin("a", 4.0, 1.0, "up"), Pin("b", 2.0, 1.0, "down"),
            Pin("b", 6.0, 1.0, "up")]
    first = route([(pins, (0.0, 0.0, 8.0, 2.0))], ports=["a", "b"])
    second = route([(list(pins), (0.0, 0.0, 8.0, 2.0))], ports=["a", "b"])
    assert first.shapes == second.shapes and first.vias == second.vias


def test_rows_fold_and_stack():
    circuit = latch()
    footprints = {device.name: footprint(device) for device in circuit.devices}
    units = build_units(circuit, circuit.devices, footprints, tie)
    width = row_width(units, aspect=0.5)
    rows = place_rows(units, width)
    assert len(rows) > 1
    assert [unit.name for row in rows for unit in row] == [unit.name for unit in units]
    for row in rows:
        assert len(row) == 1 or max(unit.placed().box[2] for unit in row) <= width + 1e-9

    pins = [[Pin("a", 1.0, 1.0, "up"), Pin("b", 3.0, 1.0, "up")],
            [Pin("a", 2.0, 0.5, "down"), Pin("b", 6.0, 1.5, "up")]]
    result = route([(pins[0], (0.0, 0.0, 8.0, 2.0)), (pins[1], (0.0, 0.0, 8.0, 2.0))],
                   ports=["b"], blocked=[[], [(4.0, 8.0)]])
    assert result.offsets[1] > result.offsets[0] + 2.0
    assert {(t.net, t.channel) for t in result.trunks} == {("a", 1), ("a", 2), ("b", 1), ("b", 3)}
    spine = [x for net, x, _, _ in result.columns if net == "b"]
    assert len(spine) == 1 and not 4.0 - COLUMN_PITCH < spine[0] < 8.0 + COLUMN_PITCH


# BIAS NETS

def tracks_of(trunks):
    return {trunk.net: trunk.track for trunk in trunks}


def test_bias_trunk_runs_between_the_supplies():
    trunks = [Trunk("a", 1, 0, 5, 0.3), Trunk("bias", 1, 0, 9, 0.3), Trunk("vss", 1, 0, 9, 1.0),
              Trunk("vcc", 1, 0, 9, 1.0)]
    assert assign_tracks(trunks, quiet={"bias"}) == 4
    assert tracks_of(trunks) == {"a": 0, "vcc": 1, "bias": 2, "vss": 3}


@pytest.mark.parametrize("supply, expected", [("vss", {"bias": 2, "vss": 3}), ("vcc", {"vcc": 1, "bias": 2})])
def test_bias_trunk_keeps_an_empty_track_where_a_supply_is_missing(supply, expected):
    trunks = [Trunk("a", 1, 0, 5, 0.3), Trunk("bias", 1, 0, 9, 0.3), Trunk(supply, 1, 0, 9, 1.0)]
    assert assign_tracks(trunks, quiet={"bias"}) == 4
    assert {net: track for net, track in tracks_of(trunks).items() if net != "a"} == expected


def test_bias_column_stands_between_the_supply_columns():
    pins = [Pin("bias", 2.0, 1.0, "up"), Pin("bias", 3.0, 1.0, "down"), Pin("sig", 2.4, 1.0, "up"),
            Pin("sig", 2.6, 1.0, "down"), Pin("vcc", 6.0, 1.0, "up"), Pin("vcc", 7.0, 1.0, "down"),
            Pin("vss", 8.0, 1.0, "up"), Pin("vss", 9.0, 1.0, "down")]
    result = route([(pins, (0.0, 0.0, 10.0, 2.0))], ports=["bias", "sig", "vcc", "vss"], quiet={"bias"})
    columns = {net: x for net, x, _, _ in result.columns}
    assert columns["vcc"] == pytest.approx(columns["bias"] - COLUMN_PITCH)
    assert columns["vss"] == pytest.approx(columns["bias"] + COLUMN_PITCH)
    assert abs(columns["sig"] - columns["bias"]) >= 2 * COLUMN_PITCH - 1e-9


def test_without_bias_nets_the_supplies_find_their_own_columns():
    pins = [Pin("bias", 2.0, 1.0, "up"), Pin("bias", 3.0, 1.0, "down"), Pin("vcc", 6.0, 1.0, "up"),
            Pin("vcc", 7.0, 1.0, "down"), Pin("vss", 8.0, 1.0, "up"), Pin("vss", 9.0, 1.0, "down")]
    result = route([(pins, (0.0, 0.0, 10.0, 2.0))], ports=["bias", "vcc", "vss"])
    columns = {net: x for net, x, _, _ in result.columns}
    assert abs(columns["vcc"] - columns["bias"]) > COLUMN_PITCH + 1e-9


def test_bias_nets_are_gates_diode_drains_and_bias_ports():
    from tinsel.layout.draw import bias_nets

    text = LATCH + """.subckt top in1 in2 o1 o2 ref vcc vss
XMR ref ref vss vss sg13_hv_nmos w=4u l=1u ng=1 m=1
X1 in1 in2 o1 o2 ref vcc vss latch
.ends
"""
    circuits = read_netlist(text, "top.spice", strict=True)
    inner = bias_nets(circuits["latch"], circuits["latch"].devices, {})
    assert inner == {"vbias"}
    generated = {"latch": (None, None, None, circuits["latch"].ports, inner)}
    assert bias_nets(circuits["top"], circuits["top"].devices, generated) == {"ref"}
    generated = {"latch": (None, None, None, circuits["latch"].ports, set())}
    assert bias_nets(circuits["top"], circuits["top"].devices, generated) == set()
