import re
from dataclasses import replace
from pathlib import Path

import pytest

from tinsel import size, solution, spec
from tinsel.transforms import Circuit

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "specs" / "photodiode_400m.toml"
SECOND = ROOT / "tests" / "cases" / "photodiode_200m.toml"
RECORD = ROOT / "tests" / "cases" / "vce_record.txt"
CELL_RECORD = ROOT / "tests" / "cases" / "cells_record.txt"
LOOP = ROOT / "runs" / "loop_photodiode_400m.toml"
CORNERS = ["tt", "slow", "fast"]
CHOSEN = Circuit(0.99706, 0.99706 * 1.70634, 0.12444, 0.0032223)
FIGURES = {name: {"kappa": 1.0, "mean_db": 57.0, "sigma_db": 1.0, "worst_db": 55.0, "mean_minus_3_sigma_db": 54.0,
                  "unstable": 0} for name in CORNERS}


def loop_file(tmp_path, circuit=CHOSEN, dac1=2, dac2=3, name="loop.toml"):
    path = tmp_path / name
    solution.write(path, solution.Solution("specs/photodiode_400m.toml", "runs/delay_pulses.txt", circuit, dac1, dac2,
                                           FIGURES))
    return path


def body(text):
    first, rest = text.split("\n", 1)
    assert first.startswith("* written by tinsel size from ")
    return rest


# NETLISTS

def test_photodiode_400m_gives_the_committed_netlists():
    sizing = size.size(spec.read(SPEC), solution.read(LOOP))
    texts = size.netlist_texts(sizing)
    assert list(texts) == [*size.CELLS, "tinsel_pd400"]
    for name, text in texts.items():
        assert text == (ROOT / "cells" / f"{name}.spice").read_text()
        assert text.startswith("* written by tinsel size from specs/photodiode_400m.toml\n")


def test_the_block_wires_the_loop_of_the_plan():
    text = size.netlist_texts(size.size(spec.read(SPEC), solution.read(LOOP)))["tinsel_pd400"]
    assert ".subckt tinsel_pd400 vcc vss ibias iinp iinn clkp clkn outp outn\n" in text
    calls = {line.split()[0]: line.split()[1:] for line in text.splitlines() if line.startswith("X")}
    assert calls["XQDAC"] == ["vcc", "vss", "ibias", "x2p", "x2n", "clkp", "clkn", "outp", "outn",
                              "iinp", "iinn", "x2p", "x2n", "tinsel_qdac"]
    assert calls["XINT1"][-3:] == ["iinp", "iinn", "tinsel_int1"]
    assert calls["XGM2"][-6:] == ["vcas2", "iinp", "iinn", "x2p", "x2n", "tinsel_gm2"]
    assert calls["XBIAS"] == ["vcc", "vss", "ibias", "vbp1", "vbp2", "vcm1", "vcm2", "vcas2", "tinsel_bias"]
    for name in ("XINT1", "XGM2"):
        assert calls[name][:3] == ["vcc", "vss", "ibias"]  # vbn is the gate line of the ibias diode


def resistors(text):
    """{name: (plus, minus, length in um)} of the rppd in a cell's text."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words[:1] and words[0].startswith("XR") and words[4] == "rppd":
            length = float(re.search(r" l=([0-9.]+)u", line)[1])
            found[words[0]] = (words[1], words[2], length)
    return found


def rppd_ohm(length, width, sheet):
    """By hand: sheet squares over the width with its 0.006 um offset, and 35 ohm um at each end."""
    return sheet * length / (width + 0.006) + 2 * 35e-6 / (width * 1e-6)


@pytest.mark.parametrize("cell, pair, current, drop", [("tinsel_gm2", ("XRFS", "XRFT"), 40e-6, 0.56),
                                                       ("tinsel_gm2", ("XRFC", "XRFD"), 60e-6, 0.68),
                                                       ("tinsel_int1", ("XRFC", "XRFD"), 60e-6, 0.68)])
def test_a_divided_collector_line_holds_its_drop_with_and_without_current(cell, pair, current, drop):
    """By hand, from the written lengths: the divider's open-circuit level is 0.4 V below vcc, and its
    Thevenin resistance adds the drop of the nominal tail current."""
    sizing = size.size(spec.read(SPEC), solution.read(LOOP))
    text = size.netlist_texts(sizing)[cell]
    found = resistors(text)
    (plus, middle, top), (middle_again, minus, bottom) = found[pair[0]], found[pair[1]]
    assert (plus, middle, minus) == ("vcc", middle_again, "vss")
    sheet, vcc = sizing.loop_filter.sheet, 3.3
    upper = rppd_ohm(top, 1.0, sheet)
    lower = rppd_ohm(bottom, 1.0, sheet)
    assert vcc * upper / (upper + lower) == pytest.approx(0.4, abs=2e-3)
    assert vcc * upper / (upper + lower) + current * upper * lower / (upper + lower) == pytest.approx(drop, abs=2e-3)


def test_the_first_integrator_s_cmfb_diodes_each_have_a_floor_to_vss():
    """A long nmos with its gate on vcc from each diode of the pair to vss in the first integrator, none in Gm2."""
    texts = size.netlist_texts(size.size(spec.read(SPEC), solution.read(LOOP)))
    for name, diode in (("XMFX", "cx"), ("XMFY", "cy")):
        assert f"\n{name} {diode} vcc vss vss sg13_hv_nmos w=0.5u l=40u ng=1 m=1\n" in texts["tinsel_int1"]
        assert f"\n{name} " not in texts["tinsel_gm2"]


def test_the_load_diodes_are_precharged_only_while_ibias_is_absent():
    """The idle line: a long pmos from vcc with its gate on vss, and a copy of ibias to vss; the line drives
    the gates of the nmos that draw from vbp1 (0.5/5 um) and vbp2 (0.5/20 um)."""
    text = size.netlist_texts(size.size(spec.read(SPEC), solution.read(LOOP)))["tinsel_bias"]
    devices = {line.split()[0]: line.split()[1:] for line in text.splitlines() if line.startswith("XM")}
    assert devices["XMIU"][:7] == ["idle", "vss", "vcc", "vcc", "sg13_hv_pmos", "w=0.5u", "l=20u"]
    assert devices["XMID"][:5] == ["idle", "vbn", "vss", "vss", "sg13_hv_nmos"]
    assert devices["XMID"][5:7] == devices["XMB1"][5:7]  # a copy of ibias on a device equal to the diode
    assert devices["XMPD"][:7] == ["vbp1", "idle", "vss", "vss", "sg13_hv_nmos", "w=0.5u", "l=5u"]
    assert devices["XMPC"][:7] == ["vbp2", "idle", "vss", "vss", "sg13_hv_nmos", "w=0.5u", "l=20u"]


def test_an_unbiased_drop_at_or_past_the_biased_drop_fails():
    sizing = size.size(spec.read(SPEC), solution.read(LOOP))
    choices = replace(size.integrators.INTEGRATOR_CHOICES, unbiased_drop=0.56)
    with pytest.raises(size.SizeError, match="is not between 0 and the biased drop"):
        size.collector_line(("XRA", "XRB"), "fs", 0.56, 40e-6, sizing.loop_filter, choices)
    with pytest.raises(size.SizeError, match="is not between 0 and the biased drop"):
        size.collector_line(("XRA", "XRB"), "fs", 0.56, 40e-6, sizing.loop_filter, replace(choices, unbiased_drop=0))
    choices = replace(choices, unbiased_drop=0.5)
    assert len(size.collector_line(("XRA", "XRB"), "fs", 0.56, 40e-6, sizing.loop_filter, choices)) == 2


def test_the_top_cell_takes_the_specification_s_name(tmp_path):
    second = size.size(spec.read(SECOND), solution.read(loop_file(tmp_path, dac1=3, dac2=5, name="second.toml")))
    texts = size.netlist_texts(second)
    assert list(texts)[-1] == "tinsel_pd200"
    assert ".subckt tinsel_pd200 vcc vss ibias" in texts["tinsel_pd200"]


def test_the_second_specification_differs_only_in_the_slice_counts(tmp_path):
    first = size.netlist_texts(size.size(spec.read(SPEC), solution.read(loop_file(tmp_path))))
    second_spec = spec.read(SECOND)
    second = size.size(second_spec, solution.read(loop_file(tmp_path, dac1=3, dac2=5, name="second.toml")))
    texts = size.netlist_texts(second)
    assert texts["tinsel_cmp"].startswith("* written by tinsel size from tests/cases/photodiode_200m.toml\n")
    for name in ("tinsel_cmp", "tinsel_dac"):
        assert body(texts[name]) == body(first[name])
    slices = re.findall(r"^XDAC(\d)\w+ .* tinsel_dac$", texts["tinsel_qdac"], re.MULTILINE)
    assert slices.count("1") == 3 and slices.count("2") == 5
    assert body(texts["tinsel_qdac"]).replace("XDAC1C vcc vss ibias drvp drvn i1p i1n tinsel_dac\n", "") \
        .replace("XDAC2D vcc vss ibias drvp drvn i2p i2n tinsel_dac\nXDAC2E vcc vss ibias drvp drvn i2p i2n "
                 "tinsel_dac\n", "") == body(first["tinsel_qdac"])


def test_the_rounded_ratio_is_solved_again_for_gm2():
    second = solution.Solution("tests/cases/photodiode_200m.toml", "pulses", CHOSEN, 3, 5, FIGURES)
    assert second.ratio == pytest.approx(5 / 3)
    assert second.gm2_ts_over_c1 == pytest.approx(5 / 3 / 1.70634, rel=1e-9)
    # the loop is unchanged: c from the drawn ratio and Gm2 Ts / C1
    assert second.ratio / second.gm2_ts_over_c1 == pytest.approx(CHOSEN.ratio, rel=1e-12)
    sizing = size.size(spec.read(SECOND), second)
    rows = {row[0]: row for row in sizing.computed}
    assert rows["DAC2 slices"][3] == "5" and rows["Gm2 Ts / C1"][3] == f"{5 / 3 / 1.70634:.4f}"
    assert rows["Ts"][3] == "5 ns" and rows["Rz C2"][3] == f"{0.12444 * 5000:.1f} ps"


def test_a_loop_file_of_another_full_scale_fails(tmp_path):
    with pytest.raises(size.SizeError, match="tuned for 2 DAC1 slices.*gives 3"):
        size.size(spec.read(SECOND), solution.read(loop_file(tmp_path)))


def test_a_dac2_count_that_is_not_the_rounded_ratio_fails(tmp_path):
    with pytest.raises(size.SizeError, match="holds 4 DAC2 slices.*rounds to 3"):
        size.size(spec.read(SPEC), solution.read(loop_file(tmp_path, dac2=4)))


def test_an_rz_specification_is_refused(tmp_path):
    rz = replace(spec.read(SPEC), loop=replace(spec.read(SPEC).loop, pulse="rz"))
    with pytest.raises(size.SizeError, match="only the nrz DAC slice"):
        size.size(rz, solution.read(loop_file(tmp_path, dac1=4, dac2=7)))


@pytest.mark.parametrize("width, fingers", [(4, 1), (16, 1), (16.01, 2), (24, 2), (32, 2), (40, 4), (64, 4),
                                            (64.5, 8)])
def test_tail_fingers_are_the_least_power_of_two_within_the_finger_width(width, fingers):
    assert size.tail_fingers(width) == fingers


def test_a_width_off_the_grid_fails():
    assert size.microns(0.45) == "0.45u" and size.microns(32.0) == "32u"
    with pytest.raises(size.SizeError, match="grid"):
        size.microns(0.4505)


def test_every_choice_has_a_unit_and_a_reason():
    for item in size.fields(size.CHOICES):
        assert item.metadata["unit"] in ("uA", "um") and len(item.metadata["reason"]) > 5


# VCE RECORD

def record(tmp_path, change=None, text=None):
    text = RECORD.read_text() if text is None else text
    if change:
        text = change(text)
    path = tmp_path / "vce.txt"
    path.write_text(text)
    return path


def set_value(device, corner, decision, value):
    def change(text):
        pattern = rf"^{re.escape(device)} {corner} \{decision} \S+$"
        assert re.search(pattern, text, re.MULTILINE)
        return re.sub(pattern, f"{device} {corner} {decision} {value}", text, flags=re.MULTILINE)
    return change


def test_the_recorded_table_is_read_whole():
    vce = size.read_vce(RECORD, CORNERS)
    assert len(vce.table) == 30 and vce.made.startswith("from specs/photodiode_400m.toml, commit ")
    assert size.worst_vce(vce.table)[:2] == (pytest.approx(1.2037, abs=1e-4), "xdut.xcmp.xqpa")


@pytest.mark.parametrize("value, over", [(1.41, True), (1.39, False)])
def test_a_vce_just_past_the_bar_fails_and_just_below_passes(tmp_path, value, over):
    path = record(tmp_path, set_value("xdut.xdac2c.xqb", "slow", "-", value))
    worst = size.worst_vce(size.read_vce(path, CORNERS).table)
    assert worst == (value, "xdut.xdac2c.xqb", "slow", "-")
    assert (worst[0] > size.VCE_LIMIT) is over


def test_the_worst_device_is_found_in_either_order(tmp_path):
    text = set_value("xdut.xcmp.xqcp", "tt", "+", 1.30)(set_value("xdut.xdac1a.xqa", "fast", "-", 1.35)(
        RECORD.read_text()))
    head, data = text.split("\n", 3)[:3], text.split("\n", 3)[3]
    for lines in (data.splitlines(), data.splitlines()[::-1]):
        path = record(tmp_path, text="\n".join(head + lines) + "\n")
        assert size.worst_vce(size.read_vce(path, CORNERS).table)[:2] == (1.35, "xdut.xdac1a.xqa")
    assert size.worst_vce({"a": {("tt", "+"): 1.0}, "b": {("tt", "+"): 1.1}})[1] == "b"
    assert size.worst_vce({"b": {("tt", "+"): 1.1}, "a": {("tt", "+"): 1.0}})[1] == "b"


@pytest.mark.parametrize("change, message", [
    (lambda text: re.sub(r"^xdut\.xcmp\.xqmt fast - .*\n", "", text, flags=re.MULTILINE), "xqmt at fast -"),
    (lambda text: re.sub(r"^.* fast .*\n", "", text, flags=re.MULTILINE), "at fast"),
    (lambda text: text + "xdut.xcmp.xqmt fast - 0.9 V\n", "line 187"),
    (lambda text: text + "xdut.xcmp.xqmt fast 0.9\n", "line 187"),
    (lambda text: text + "xdut.xcmp.xqmt ff - 0.9\n", "line 187"),
    (lambda text: text + "xdut.xcmp.xqmt fast - nan\n", "line 187"),
    (lambda text: text + "xdut.xcmp.xqmt fast - 0.9\n", "a second value"),
    (lambda text: text.replace("netlists ", "netlist "), "line 3"),
    (lambda text: re.sub(r"^netlists .*\n", "", text, flags=re.MULTILINE), "netlists line"),
    (lambda text: text.split("\n", 1)[1], "first line"),
    (lambda text: "\n".join(text.splitlines()[:3]) + "\n", "no VCE"),
])
def test_a_garbled_or_incomplete_record_fails(tmp_path, change, message):
    with pytest.raises(size.SizeError, match=message):
        size.read_vce(record(tmp_path, change), CORNERS)


def test_a_missing_record_fails(tmp_path):
    with pytest.raises(size.SizeError, match="no VCE record"):
        size.read_vce(tmp_path / "absent.txt", CORNERS)


# COMMAND

def run(tmp_path, vce_change=None, spec_path=SPEC, loop=None, netlists=None, cells_change=None,
        cells_netlists=None):
    loop = loop or LOOP
    texts = size.netlist_texts(size.size(spec.read(spec_path), solution.read(loop)))
    digest = netlists or size.digest(texts)
    path = record(tmp_path, lambda text: re.sub(r"^netlists .*$", f"netlists {digest}",
                                                 vce_change(text) if vce_change else text, flags=re.MULTILINE))
    cells = tmp_path / "cells.txt"
    text = re.sub(r"^netlists .*$", f"netlists {cells_netlists or digest}", CELL_RECORD.read_text(),
                  flags=re.MULTILINE)
    cells.write_text(cells_change(text) if cells_change else text)
    arguments = [str(spec_path), "--loop", str(loop), "--out", str(tmp_path / "cells"), "--table",
                 str(tmp_path / "table.md"), "--vce", str(path), "--cells-record", str(cells)]
    return size.main(arguments), (tmp_path / "table.md").read_text() if (tmp_path / "table.md").exists() else ""


def test_size_writes_the_netlists_and_the_table(tmp_path, capsys):
    code, table = run(tmp_path)
    assert code == 0
    for name in size.CELLS:
        assert (tmp_path / "cells" / f"{name}.spice").read_text() == (ROOT / "cells" / f"{name}.spice").read_text()
    assert table.startswith("<!-- generated by tinsel size from specs/photodiode_400m.toml")
    assert "| DAC2 slices | round(c x DAC1 slices) | c = 1.69787, 2 | 3 |" in table
    assert "| XQA, every slice |" in table and "The largest VCE is 1.20 V (XQPA, fast -)" in table
    assert "largest VCE 1.20 V" in capsys.readouterr().out


def test_size_exits_non_zero_past_the_vce_bar(tmp_path, capsys):
    code, table = run(tmp_path, set_value("xdut.xcmp.xqst", "fast", "+", 1.41))
    assert code == 1 and "1.41 V (XQST, fast +) against 1.4 V: exceeded" in table
    assert "VCE above 1.4 V" in capsys.readouterr().err


def test_size_passes_just_below_the_vce_bar(tmp_path):
    code, table = run(tmp_path, set_value("xdut.xcmp.xqst", "fast", "+", 1.39))
    assert code == 0 and "1.39 V (XQST, fast +) against 1.4 V: met" in table


def test_a_record_of_other_netlists_is_not_a_pass(tmp_path, capsys):
    code, table = run(tmp_path, netlists="0123456789abcdef")
    assert code == 1 and "Not checked: " in table and "0123456789abcdef" in capsys.readouterr().err
    assert (tmp_path / "cells" / "tinsel_qdac.spice").is_file()


def test_the_second_specification_writes_its_netlist_but_has_no_vce_run(tmp_path, capsys):
    loop = loop_file(tmp_path, dac1=3, dac2=5, name="second.toml")
    code, table = run(tmp_path, spec_path=SECOND, loop=loop, netlists="0123456789abcdef")
    assert code == 1 and "XDAC2E" in (tmp_path / "cells" / "tinsel_qdac.spice").read_text()
    assert "| DAC1 slices | DAC1 tail / slice | 150 uA, 50 uA | 3 |" in table


@pytest.mark.parametrize("problem", ["spec", "loop"])
def test_a_bad_specification_or_loop_file_writes_nothing(tmp_path, problem, capsys):
    bad = tmp_path / "bad.toml"
    bad.write_text("kit = 1\n")
    arguments = [str(bad if problem == "spec" else SPEC), "--loop", str(bad if problem == "loop" else
                                                                       loop_file(tmp_path)),
                 "--out", str(tmp_path / "cells"), "--table", str(tmp_path / "table.md")]
    assert size.main(arguments) == 2
    assert not (tmp_path / "cells").exists() and not (tmp_path / "table.md").exists()
    assert str(bad) in capsys.readouterr().err


def test_the_record_keeps_the_larger_vce_of_the_phases_and_levels_in_either_order(tmp_path):
    points = [{"corner": "tt", "decision": 1, "vce": {"q1": 0.8, "q2": 1.1}},
              {"corner": "tt", "decision": 1, "vce": {"q1": 0.9, "q2": 1.0}},
              {"corner": "tt", "decision": -1, "vce": {"q1": 1.2, "q2": 0.7}}]
    for order in (points, points[::-1]):
        assert size.vce_from_results(order) == {"q1": {("tt", "+"): 0.9, ("tt", "-"): 1.2},
                                                "q2": {("tt", "+"): 1.1, ("tt", "-"): 0.7}}
    path = tmp_path / "vce.txt"
    path.write_text(size.vce_text(size.vce_from_results(points), "0123", "from a test", {"tt": 4.3}))
    vce = size.read_vce(path, ["tt"])
    assert vce.netlists == "0123" and vce.made == "from a test" and vce.table["q1"][("tt", "-")] == 1.2
    assert vce.supplies == {"tt": 4.3}


def test_the_supply_current_is_the_largest_of_the_operating_points_in_either_order():
    points = [{"corner": "tt", "ivcc_ma": 4.2}, {"corner": "tt", "ivcc_ma": 4.4}, {"corner": "fast", "ivcc_ma": 4.1}]
    for order in (points, points[::-1]):
        assert size.supplies_from_results(order) == {"tt": 4.4, "fast": 4.1}


@pytest.mark.parametrize("change, message", [
    (lambda text: re.sub(r"^supply slow .*\n", "", text, flags=re.MULTILINE), "no supply current at slow"),
    (lambda text: text.replace("supply slow 4.3469", "supply slow many"), "line 5"),
    (lambda text: text.replace("supply slow 4.3469", "supply ff 4.3469"), "line 5"),
    (lambda text: text.replace("supply slow 4.3469", "supply tt 4.3469"), "line 5"),
])
def test_a_missing_or_garbled_supply_line_fails(tmp_path, change, message):
    with pytest.raises(size.SizeError, match=message):
        size.read_vce(record(tmp_path, change), CORNERS)


def test_the_loop_filter_rows_are_written(tmp_path, capsys):
    code, table = run(tmp_path)
    assert code == 0 and "## Loop filter on the schematic" in table
    assert "| V1, target 60 mV | 59.89 mV (-0.18 %)" in table
    assert "| tinsel_gm2 CM current step, settled to 5 % | 1.60 ns | 1.69 ns | 2.11 ns | <= 2.5 ns | met |" in table
    assert "28 of 28 rows met or reported\n" in capsys.readouterr().out


def test_a_miss_of_the_loop_filter_is_printed_and_tabled(tmp_path, capsys):
    code, table = run(tmp_path, cells_change=lambda text: text.replace("slow cmfb2_settle_s 1.68898e-09", "slow cmfb2_settle_s 2.6e-09"))
    assert code == 0 and "| 1.60 ns | 2.60 ns | 2.11 ns | <= 2.5 ns | not met |" in table
    captured = capsys.readouterr()
    assert "not met: tinsel_gm2 CM current step, settled to 5 %: tt 1.60 ns, slow 2.60 ns" in captured.err
    assert "1 not met, which signoff/pending must list" in captured.out


def test_a_cell_record_of_other_netlists_is_not_a_pass(tmp_path, capsys):
    code, table = run(tmp_path, cells_netlists="0123456789abcdef")
    assert code == 1 and "Not measured: " in table and "run tinsel size with --cell-benches" in table
    assert "loop filter not checked" in capsys.readouterr().err


def test_a_cell_record_without_a_figure_is_not_a_pass(tmp_path, capsys):
    code, table = run(tmp_path, cells_change=lambda text: re.sub(r"^fast noise_dbfs .*\n", "", text,
                                                                  flags=re.MULTILINE))
    assert code == 1 and "no noise_dbfs at fast" in table
