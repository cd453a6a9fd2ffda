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
