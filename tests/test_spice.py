from pathlib import Path
import re

import pytest

from tinsel import spice

CASES = Path(__file__).parent / "cases"


def probes_of(name):
    path = CASES / name
    return spice.hbt_probes(spice.read_netlist(path.read_text(), str(path)), "tinsel_qdac")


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
    with pytest.raises(spice.NetlistError, match="garbled.spice:2: "):
        probes_of("garbled.spice")


def test_unknown_element_fails():
    with pytest.raises(spice.NetlistError, match="not a kind"):
        spice.read_netlist(".subckt a x y\nZ1 x y foo\n.ends\n")


def test_port_count_mismatch_fails_with_file_and_line():
    with pytest.raises(spice.NetlistError, match="hbt_port_count.spice:5: x1 has 1 nodes for 2 ports"):
        probes_of("hbt_port_count.spice")


def test_hbt_with_two_nodes_fails_with_file_and_line():
    with pytest.raises(spice.NetlistError, match="hbt_two_nodes.spice:2: xq1 has fewer than three nodes"):
        probes_of("hbt_two_nodes.spice")


def test_missing_top_names_the_file():
    with pytest.raises(spice.NetlistError, match="tinsel_qdac is not in .*dac_extracted.spice"):
        probes_of("dac_extracted.spice")


def test_probes_without_a_file_name_the_line():
    text = (CASES / "hbt_two_nodes.spice").read_text()
    with pytest.raises(spice.NetlistError, match="^line 2: xq1"):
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
    (".subckt bad a b\nXR1 a b vss rppd w=1u l=1u\n", "cell.spice:1: .subckt bad has no .ends"),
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


# FLAWED NETLISTS

def read_case(name, strict):
    path = CASES / name
    return spice.read_netlist(path.read_text(), str(path), strict=strict)


@pytest.mark.parametrize("strict", [False, True])
@pytest.mark.parametrize("name, message", [
    ("repeated_subckt.spice", "repeated_subckt.spice:4: .subckt inner is defined again \\(first on line 1\\)"),
    ("mismatched_ends.spice", "mismatched_ends.spice:3: .ends second closes .subckt first of line 1"),
    ("word_after_params.spice", "word_after_params.spice:2: garbled parameter 'l'"),
])
def test_flawed_netlist_fails_with_file_and_line(name, message, strict):
    with pytest.raises(spice.NetlistError, match=message):
        read_case(name, strict)


@pytest.mark.parametrize("strict, message", [
    (False, "missing_ends.spice:1: .subckt first has no .ends"),
    (True, "missing_ends.spice:3: nested .subckt"),
])
def test_missing_ends_fails_with_file_and_line(strict, message):
    with pytest.raises(spice.NetlistError, match=message):
        read_case("missing_ends.spice", strict)


def test_lenient_reads_nested_subcircuits():
    text = ".subckt outer a vss\n.subckt inner b vss\nXQ1 b b e vss npn13G2\n.ends inner\nX1 a vss inner\n.ends outer\n"
    subcircuits = spice.read_netlist(text)
    assert [item.name for item in subcircuits["inner"].instances] == ["xq1"]
    assert [item.name for item in subcircuits["outer"].instances] == ["x1"]
    assert subcircuits[""].instances == []


def test_ends_name_is_case_insensitive():
    assert "Cell" in strict(".subckt Cell a\nXQ1 a a a a npn13G2\n.ends cell\n")


@pytest.mark.parametrize("strict", [False, True])
def test_params_keyword_on_an_instance_line_is_dropped(strict):
    subcircuits = read_case("params_on_instance.spice", strict)
    plain = spice.read_netlist((CASES / "params_on_instance.spice").read_text().replace(" params:", ""), strict=strict)
    assert [(item.nodes, item.model, item.params) for name in ("inner", "tinsel_qdac") for item in subcircuits[name].instances] == \
           [(item.nodes, item.model, item.params) for name in ("inner", "tinsel_qdac") for item in plain[name].instances]
    assert subcircuits["tinsel_qdac"].instances[0].nodes == ["x", "y", "vss"]


def test_params_keyword_leaves_the_hbt_probed():
    assert [probe.path for probe in probes_of("params_on_instance.spice")] == ["xdut.x1.xq1"]


def lower_case_parameters(text):
    return re.sub(r"(\w+)=", lambda match: match.group(1).lower() + "=", text)


@pytest.mark.parametrize("strict", [False, True])
def test_parameter_names_read_in_any_case(strict):
    text = (CASES / "case_parameters.spice").read_text()
    upper = spice.read_netlist(text, strict=strict)["cell"].instances
    lower = spice.read_netlist(lower_case_parameters(text), strict=strict)["cell"].instances
    assert lower_case_parameters(text) != text
    assert [item.params for item in upper] == [item.params for item in lower]


def test_strict_parameters_in_upper_case_have_their_values():
    xq1, xm1, xr1 = read_case("case_parameters.spice", True)["cell"].devices
    assert xq1.params == {"m": 1, "Nx": 2.0}
    assert xm1.params == pytest.approx({"w": 4e-6, "l": 0.45e-6, "ng": 2.0, "m": 2.0})
    assert xr1.params == pytest.approx({"w": 0.5e-6, "l": 1e-6, "b": 1.0, "m": 1})


@pytest.mark.parametrize("strict", [False, True])
def test_parameter_given_twice_in_two_cases_fails(strict):
    with pytest.raises(spice.NetlistError, match="twice.spice:2: parameter 'w' given twice"):
        spice.read_netlist(".subckt bad a b vss\nXR1 a b vss rppd W=1u w=2u l=1u\n.ends\n", "twice.spice", strict=strict)


@pytest.mark.parametrize("text, value", [("4u", 4e-6), ("1MEG", 1e6), ("-2.5e-3", -2.5e-3), (".5p", 0.5e-12), ("3", 3.0)])
def test_parse_number(text, value):
    assert spice.parse_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "2q", "u", "4um", "1e"])
def test_parse_number_refuses_garbled(text):
    with pytest.raises(spice.NetlistError, match="not a number"):
        spice.parse_number(text)


def test_read_vce_reads_the_measures_of_one_suffix_in_either_order():
    probes = [spice.Probe("xdut.xq1", "a", "b"), spice.Probe("xdut.xq2", "c", "d")]
    for values in ([1.2, 1.6], [1.6, 1.2]):
        log = make_log([("vce_xdut_xq1", 1.9), ("vce_xdut_xq2", 1.0),
                        ("vce_xdut_xq1_bias_zero", values[0]), ("vce_xdut_xq2_bias_zero", values[1])])
        worst = spice.read_vce(log, probes, "_bias_zero")
        assert worst == (1.6, "xdut.xq2" if values[1] > values[0] else "xdut.xq1")
        assert spice.read_vce(log, probes) == (1.9, "xdut.xq1")


def test_read_vce_of_a_suffix_that_was_not_measured_fails():
    probes = [spice.Probe("xdut.xq1", "a", "b")]
    with pytest.raises(spice.NetlistError, match="vce_xdut_xq1_bias_rising"):
        spice.read_vce(make_log([("vce_xdut_xq1", 1.0), ("vce_xdut_xq1_bias_zero", 1.1)]), probes, "_bias_rising")


MIXED = """.subckt tinsel_qdac vcc vss inp
XQ1 xcmp_map inp xcmp_tail vss npn13G2
.ends tinsel_qdac
.subckt tinsel_pd400 vcc vss inp
XQDAC vcc vss inp tinsel_qdac
.ends tinsel_pd400
"""


def test_inner_net_reaches_a_flat_extraction_inside_a_schematic():
    subcircuits = spice.read_netlist(MIXED)
    assert spice.inner_net(subcircuits, "tinsel_pd400", "xqdac.xcmp.map") == "xdut.xqdac.xcmp_map"
    assert spice.inner_net(subcircuits, "tinsel_qdac", "xcmp.map") == "xdut.xcmp_map"
    with pytest.raises(spice.NetlistError, match="net xqdac.xcmp.man is not in tinsel_pd400"):
        spice.inner_net(subcircuits, "tinsel_pd400", "xqdac.xcmp.man")
