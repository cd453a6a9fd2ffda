from pathlib import Path

import pytest

from tinsel import spice

CASES = Path(__file__).parent / "cases"


def probes_of(name):
    return spice.hbt_probes(spice.read_netlist((CASES / name).read_text()), "tinsel_qdac")


def test_schematic_probes_follow_the_hierarchy():
    probes = {p.path: p for p in probes_of("qdac_schematic.spice")}
    assert sorted(probes) == ["xdut.xout.xq1", "xdut.xout.xq2", "xdut.xpre.xq1", "xdut.xpre.xq2", "xdut.xq9"]
    assert (probes["xdut.xpre.xq1"].collector, probes["xdut.xpre.xq1"].emitter) == ("xdut.mid_p", "xdut.tail_pre")
    assert (probes["xdut.xout.xq2"].collector, probes["xdut.xout.xq2"].emitter) == ("outn", "xdut.tail_out")
    assert (probes["xdut.xq9"].collector, probes["xdut.xq9"].emitter) == ("vcc", "xdut.emitter")


def test_meas_lines_name_every_hbt_once():
    lines = spice.vce_measures(probes_of("qdac_schematic.spice"))
    assert len(lines) == 5
    assert ".meas tran vce_xdut_xpre_xq1 max par('v(xdut.mid_p)-v(xdut.tail_pre)')" in lines
    assert len({line.split()[2] for line in lines}) == 5


def test_netlist_without_hbt_fails():
    with pytest.raises(spice.NetlistError, match="no npn13G2"):
        spice.vce_measures(probes_of("no_hbt.spice"))


def test_garbled_line_fails():
    with pytest.raises(spice.NetlistError, match="line 2"):
        probes_of("garbled.spice")


def test_unknown_element_fails():
    with pytest.raises(spice.NetlistError, match="not a kind"):
        spice.read_netlist(".subckt a x y\nZ1 x y foo\n.ends\n")


def test_port_count_mismatch_fails():
    text = ".subckt inner a b\nXQ1 a b b vss npn13G2\n.ends\n.subckt tinsel_qdac x\nX1 x inner\n.ends\n"
    with pytest.raises(spice.NetlistError, match="1 nodes for 2 ports"):
        spice.hbt_probes(spice.read_netlist(text), "tinsel_qdac")


def make_log(values):
    return "\n".join(f"{name}            =  {value:.6e} at=  1.0e-09" for name, value in values)


@pytest.mark.parametrize("order", [1, -1])
def test_read_vce_picks_the_largest_in_either_order(order):
    probes = [spice.Probe("xdut.xq1", "a", "b"), spice.Probe("xdut.xq2", "c", "d")]
    values = [("vce_xdut_xq1", 1.21), ("vce_xdut_xq2", 1.37)][::order]
    assert spice.read_vce(make_log(values), probes) == (1.37, "xdut.xq2")


def test_read_vce_takes_the_largest_over_analyses():
    probes = [spice.Probe("xdut.xq1", "a", "b")]
    log = make_log([("vce_xdut_xq1", 1.1), ("vce_xdut_xq1", 1.51), ("vce_xdut_xq1", 0.9)])
    assert spice.read_vce(log, probes)[0] == pytest.approx(1.51)


def test_read_vce_missing_probe_fails():
    probes = [spice.Probe("xdut.xq1", "a", "b"), spice.Probe("xdut.xq2", "c", "d")]
    with pytest.raises(spice.NetlistError, match="vce_xdut_xq2"):
        spice.read_vce(make_log([("vce_xdut_xq1", 1.0)]), probes)


def test_read_vce_failed_measure_fails():
    probes = [spice.Probe("xdut.xq1", "a", "b")]
    log = make_log([("vce_xdut_xq1", 1.0)]) + "\n .meas tran vce_xdut_xq1 max v(pa_00) failed!\n"
    with pytest.raises(spice.NetlistError, match="failed"):
        spice.read_vce(log, probes)


def test_read_vce_empty_log_fails():
    with pytest.raises(spice.NetlistError):
        spice.read_vce("", [spice.Probe("xdut.xq1", "a", "b")])


def test_extracted_netlist_probes():
    subcircuits = spice.read_netlist((CASES / "dac_extracted.spice").read_text())
    probes = {p.path: p for p in spice.hbt_probes(subcircuits, "tinsel_dac")}
    assert sorted(probes) == ["xdut.xqa", "xdut.xqb"]
    assert (probes["xdut.xqa"].collector, probes["xdut.xqa"].emitter) == ("xdut.colp", "xdut.tail")
    assert len(subcircuits["tinsel_dac"].instances) == 40


# STRICT READING

CELL = """\
.subckt cell a b vss
XQ1 a b e vss npn13G2 Nx=1
XR1 a e vss rppd w=0.5u l=1u b=0 m=1
.ends cell
"""


def strict(text, where="cell.spice", cells=()):
    return spice.read_netlist(text, where, strict=True, cells=cells)


def test_strict_keeps_case_and_checks_parameters():
    cell = strict(CELL)["cell"]
    assert [device.name for device in cell.devices] == ["XQ1", "XR1"]
    assert cell.devices[0].nets == {"c": "a", "b": "b", "e": "e", "bn": "vss"}
    assert cell.devices[0].params == {"m": 1, "Nx": 1.0}
    assert cell.devices[1].params["l"] == pytest.approx(1e-6)


def test_lenient_keeps_parameters_as_text():
    item = spice.read_netlist(CELL)["cell"].instances[1]
    assert (item.name, item.model, item.kind) == ("xr1", "rppd", "rppd")
    assert item.params == {"w": "0.5u", "l": "1u", "b": "0", "m": "1"}


def test_strict_takes_continuation_and_inline_comments():
    split = CELL.replace("XQ1 a b e vss npn13G2 Nx=1", "XQ1 a b $ base\n* comment\n+ e vss npn13G2 ; kit HBT\n+ Nx=1")
    joined = strict(split)["cell"].instances
    assert [(item.name, item.nodes, item.model, item.params) for item in joined] == \
           [(item.name, item.nodes, item.model, item.params) for item in strict(CELL)["cell"].instances]
    assert [item.line for item in joined] == [2, 6]


def test_strict_and_lenient_read_the_cells_alike():
    folder = Path(__file__).resolve().parents[1] / "cells"
    names = ("tinsel_cmp", "tinsel_dac", "tinsel_qdac")
    for name in names:
        cell = spice.read_cell(name, folder, names)
        lenient = spice.read_netlist((folder / f"{name}.spice").read_text())[name]
        assert [(item.name.lower(), item.nodes, item.model.lower()) for item in cell.instances] == \
               [(item.name, item.nodes, item.model) for item in lenient.instances]
        assert cell.ports == lenient.ports


@pytest.mark.parametrize("text, message", [
    (".subckt bad a b\nR1 a b 1k\n.ends\n", "cell.spice:2: unsupported element R1"),
    (".subckt bad a b\nXQ1 a b e vss x npn13G2 Nx=1\n.ends\n", "cell.spice:2: .* has 5 nodes, expected 4"),
    (".subckt bad a b\nXQ1 a b e vss npn13G2 Nx=1 m\n.ends\n", "cell.spice:2: garbled parameter 'm'"),
    (".subckt bad a b\nX1 a b other\n.ends\n", "cell.spice:2: unknown device or cell 'other'"),
    ("XQ1 a b e vss npn13G2 Nx=1\n", "cell.spice:1: element outside a .subckt"),
    (".subckt bad a b w=1u\n.ends\n", "cell.spice:1: subcircuit parameters"),
    (".subckt bad a b params:\n.ends\n", "cell.spice:1: subcircuit parameters"),
    (".subckt bad a b\n.subckt inner a\n.ends\n.ends\n", "cell.spice:2: nested .subckt"),
    (".subckt bad a b\n.param w=1u\n.ends\n", "cell.spice:2: unsupported control line .param"),
    (".ends\n", "cell.spice:1: .ends without .subckt"),
    (".subckt bad a b\nXR1 a b vss rppd w=1u l=1u\n", "cell.spice: .subckt bad has no .ends"),
    ("+ a b\n", "cell.spice:1: continuation with nothing before it"),
])
def test_strict_refuses_with_file_and_line(text, message):
    with pytest.raises(spice.NetlistError, match=message):
        strict(text)


def test_read_cell_refuses_calls_of_other_cells(tmp_path):
    (tmp_path / "top.spice").write_text(CELL + ".subckt top a b vss\nX1 a b vss cell\n.ends\n")
    assert spice.read_cell("top", tmp_path, ("top", "cell")).calls[0].model == "cell"
    with pytest.raises(spice.NetlistError, match="top.spice:6: cell is not a cell of the library"):
        spice.read_cell("top", tmp_path, ("top",))


def test_read_cell_missing_file_or_subcircuit_fails(tmp_path):
    with pytest.raises(spice.NetlistError, match="nothere.spice"):
        spice.read_cell("nothere", tmp_path, ("nothere",))
    (tmp_path / "empty.spice").write_text(CELL)
    with pytest.raises(spice.NetlistError, match="no .subckt empty"):
        spice.read_cell("empty", tmp_path, ("empty",))


@pytest.mark.parametrize("text, value", [("4u", 4e-6), ("1MEG", 1e6), ("-2.5e-3", -2.5e-3), (".5p", 0.5e-12), ("3", 3.0)])
def test_parse_number(text, value):
    assert spice.parse_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "2q", "u", "4um", "1e"])
def test_parse_number_refuses_garbled(text):
    with pytest.raises(spice.NetlistError, match="not a number"):
        spice.parse_number(text)
