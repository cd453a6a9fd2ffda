import math
from pathlib import Path

import numpy as np
import pytest

from tinsel import cellbench, size, solution, spec

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "specs" / "photodiode_400m.toml"
LOOP = ROOT / "runs" / "loop_photodiode_400m.toml"
CORNERS = ["tt", "slow", "fast"]
FACTORS = {"tt": (1.0, 1.0), "slow": (1.1, 1.1), "fast": (0.9, 0.9)}


@pytest.fixture(scope="module")
def sized():
    chosen = solution.read(LOOP)
    sizing = size.size(spec.read(SPEC), chosen)
    return sizing, size.netlist_texts(sizing), chosen


# DECKS

def test_the_open_loop_breaks_both_cmfb_loops(sized):
    _, texts, _ = sized
    text = "\n".join(texts[name] for name in cellbench.BENCH_CELLS)
    opened = cellbench.open_loop(text)
    assert opened.count("XRSY cy qyb ") == 2 and opened.count("Vbrk qy qyb 0") == 2
    assert "Iinj 0 qyb dc 0 ac {inj1}\n.ends tinsel_int1" in opened
    assert "Iinj 0 qyb dc 0 ac {inj2}\n.ends tinsel_gm2" in opened


def test_cells_without_the_cmfb_resistor_cannot_be_opened(sized):
    _, texts, _ = sized
    text = texts["tinsel_int1"] + texts["tinsel_gm2"].replace("XRSY cy qy ", "XRSY cy qz ")
    with pytest.raises(cellbench.CellBenchError, match="tinsel_gm2"):
        cellbench.open_loop(text)


def test_the_headroom_probes_cover_every_hbt_and_current_source(sized):
    _, texts, _ = sized
    lines = cellbench.headroom_probes("\n".join(texts[name] for name in cellbench.BENCH_CELLS))
    for path in ("xg2.xqga", "xi1.xqfp", "xdac2c.xqb"):
        assert f"echo figure vce:{path} $&vce" in lines
    assert "echo figure margin:xg2.xmga $&margin" in lines  # Gm2 cascode
    assert "echo figure margin:xdac1a.xmcp $&margin" in lines  # DAC cascode
    assert "echo figure clamp:xi1.xmkp $&clamp" in lines and "margin:xi1.xmkp" not in lines
    assert "margin:xi1.xmdy" not in lines  # a diode
    for switch in ("xb.xmiu", "xb.xmid", "xb.xmpc", "xb.xmpd"):  # the idle line's, off or at a rail at work
        assert f"margin:{switch}" not in lines
    assert "margin:xi1.xmfx" not in lines and "margin:xi1.xmfy" not in lines  # floors, gate on vcc, in triode
    assert "echo figure margin:xb.xmb1 $&margin" in lines
    assert "echo figure supply:tinsel_gm2 $&supply" in lines


def test_a_bench_without_one_of_its_cells_fails(sized):
    _, texts, _ = sized
    with pytest.raises(cellbench.CellBenchError, match="tinsel_bias"):
        cellbench.headroom_probes(texts["tinsel_int1"] + texts["tinsel_gm2"] + texts["tinsel_dac"])


def test_the_headroom_cases_hold_every_window_corner_in_both_decisions(sized):
    sizing, _, _ = sized
    cases = cellbench.headroom_cases(sizing.loop_filter)
    window1, window2 = cellbench.windows(sizing.loop_filter)
    assert window1 == pytest.approx(1.5 * 2.90 * 0.06) and window2 == pytest.approx(1.5 * 7.39 * 0.04)
    corners = {(case.x1, case.x2, case.decision) for case in cases if case.servo and case.tag != "rest"}
    assert len(corners) == 8 and (window1, -window2, -1) in corners
    assert [case.tag for case in cases if not case.servo] == ["overload+", "overload-"]


def test_figures_are_read_and_a_blank_or_repeated_one_fails():
    assert cellbench.figures_of("figure a 1.5\nfigure b -2e-3\nnoise\n", "x") == {"a": 1.5, "b": -2e-3}
    with pytest.raises(cellbench.CellBenchError, match="no value for figure b"):
        cellbench.figures_of("figure a 1\nfigure b\n", "x")
    with pytest.raises(cellbench.CellBenchError, match="printed twice"):
        cellbench.figures_of("figure a 1\nfigure a 2\n", "x")
    with pytest.raises(cellbench.CellBenchError, match="no figure c"):
        cellbench.need({"a": 1.0}, ["a", "c"], "x")


# MEASUREMENTS

def write_wave(path, time, signal):
    np.savetxt(path, np.column_stack([time, signal]))
    return path


def test_a_step_gives_v1_tz_and_dac2(tmp_path, sized):
    sizing, _, _ = sized
    values = sizing.loop_filter
    time = np.arange(0, 4.5e-9, 5e-12)
    after = np.clip(time - cellbench.START, 0, None)
    # 60 mV per DAC1 step: the 10 uA differential step moves 6 mV per period
    write_wave(tmp_path / "step1.txt", time, 1e-3 + 6e-3 * after / values.ts)
    # a jump of tz times the ramp per period
    ramp, tz = 8e-3, 0.125
    write_wave(tmp_path / "step2.txt", time, np.where(time < cellbench.START, 0.0, tz * ramp + ramp * after / values.ts))
    figures = cellbench.step_figures(tmp_path, values)
    assert figures["v1_v"] == pytest.approx(0.06, rel=1e-9)
    assert figures["tz"] == pytest.approx(tz, rel=1e-9)
    assert figures["dac2"] == pytest.approx(150e-6 * ramp / (2 * 10e-6 * values.v_unit), rel=1e-9)


@pytest.mark.parametrize("text, message", [("", "not a waveform"), ("1 2\n3 x\n", "garbled"),
                                           ("1e-9 1\n2e-9 2\n3e-9 3\n", "fewer than three")])
def test_a_short_or_garbled_waveform_fails(tmp_path, sized, text, message):
    (tmp_path / "step1.txt").write_text(text)
    with pytest.raises(cellbench.CellBenchError, match=message):
        cellbench.step_figures(tmp_path, sized[0].loop_filter)


def test_a_missing_waveform_fails(tmp_path, sized):
    with pytest.raises(cellbench.CellBenchError, match="was not written"):
        cellbench.step_figures(tmp_path, sized[0].loop_filter)


def test_slope_and_linearity_of_a_tanh_against_its_series(tmp_path):
    swept = np.linspace(-0.3, 0.3, 121)
    path = write_wave(tmp_path / "gm2.txt", swept, 1e-3 * 0.5 * np.tanh(swept / 0.5))
    slope, departure = cellbench.slope_and_linearity(path, 0.25)
    assert slope == pytest.approx(0.5e-3 / 0.5, rel=1e-3)
    # x - tanh(x) at x = 0.5 is 0.0379 of 0.5
    assert departure == pytest.approx((0.5 - math.tanh(0.5)) / 0.5, rel=0.02)


@pytest.mark.parametrize("swept, message", [(np.linspace(-0.2, 0.2, 81), "does not cover"),
                                            (np.linspace(0.0, 0.3, 61), "through zero"),
                                            (np.linspace(-0.3, 0.31, 61) + 0.001, "through zero")])
def test_a_sweep_short_of_its_window_fails(tmp_path, swept, message):
    path = write_wave(tmp_path / "gm2.txt", swept, swept)
    with pytest.raises(cellbench.CellBenchError, match=message):
        cellbench.slope_and_linearity(path, 0.25)


def test_the_leak_pole_is_the_conductance_over_the_capacitance():
    found = {"leak1_conductance": 2e-6, "leak1_susceptance": 2 * math.pi * 10e6 * 2e-12}
    assert cellbench.leak_pole(found, 1, 2.5e-9) == pytest.approx(2.5e-9 * 2e-6 / 2e-12)
    with pytest.raises(cellbench.CellBenchError, match="no capacitance"):
        cellbench.leak_pole({**found, "leak1_susceptance": 0.0}, 1, 2.5e-9)
    with pytest.raises(cellbench.CellBenchError, match="no figure leak2"):
        cellbench.leak_pole(found, 2, 2.5e-9)


def headroom(values):
    cases = {"rest": {"vce:a": 0.9, "margin:m": 0.2, "clamp:k": 1e-9, "supply:tinsel_int1": 2e-4,
                      "supply:tinsel_gm2": 8e-4, "supply:tinsel_bias": 1.5e-4, "supply:tinsel_dac": 0.0,
                      "below_vcc:x1p": 0.6}}
    for tag, (vce, margin) in values.items():
        cases[tag] = {"vce:a": vce, "vce:b": 0.5, "margin:m": margin, "margin:n": 0.3, "clamp:k": 1e-9,
                      "below_vcc:x1p": 0.7}
    cases["overload+"] = {"vce:a": 1.3, "clamp:k": 3e-4, "below_vcc:x2p": 1.2}
    cases["overload-"] = {"vce:b": 1.2, "clamp:k": 2e-4, "below_vcc:x2n": 1.1}
    return cases


@pytest.mark.parametrize("order", [1, -1])
def test_the_headroom_worst_is_found_in_either_order(order):
    values = dict(list({"x1+": (1.1, 0.05), "x1-": (1.2, -0.01)}.items())[::order])
    reduced = cellbench.reduce_headroom(headroom(values))
    assert reduced["vce_max"] == (1.2, "a", "x1-") and reduced["margin_min"] == (-0.01, "m", "x1-")
    assert reduced["overload_vce_max"] == (1.3, "a", "overload+")
    assert reduced["overload_low"] == (1.2, "x2p", "overload+")
    assert reduced["supply:tinsel_gm2"][0] == 8e-4


def test_headroom_without_its_overload_cases_fails():
    cases = headroom({"x1+": (1.1, 0.05)})
    del cases["overload-"]
    with pytest.raises(cellbench.CellBenchError, match="overload"):
        cellbench.reduce_headroom(cases)


# RECORD AND ASSESSMENT

def results(changes=None):
    values = {"vce_max": 1.0, "margin_min": 0.05, "clamp_leak": 1e-8, "overload_vce_max": 1.3,
              "overload_clamp": 3e-4, "overload_low": 1.2, "supply:tinsel_int1": 2.7e-4, "supply:tinsel_gm2": 8.9e-4,
              "supply:tinsel_bias": 1.6e-4, "supply:tinsel_dac": 0.0, "v1_v": 0.06, "tz": 0.12530, "dac2": 1.69287,
              "leak1_ts": 0.003, "leak2_ts": 0.015, "gm2_s": 1.4724e-3, "gm2_linearity": 0.03,
              "resonator_s": 8.0556e-6, "resonator_linearity": 0.0002, "cmfb1_gain_db": 40.0, "cmfb1_unity_hz": 1e8,
              "cmfb1_phase_margin_deg": 70.0, "cmfb1_settle_s": 1.5e-9, "cmfb1_step_v": 0.01,
              "cmfb2_gain_db": 40.0, "cmfb2_unity_hz": 1e8, "cmfb2_phase_margin_deg": 60.0, "cmfb2_settle_s": 1e-9,
              "cmfb2_step_v": 0.01, "noise_plus_a2": 1e-16, "noise_minus_a2": 1e-16, "noise_dbfs": -77.0,
              "noise_density_5mhz": 4e-12, "noise_hand_density": 4e-12, "noise_hand_ratio": 1.0}
    assert set(values) == set(cellbench.FIGURES)
    record = {corner: {name: (value, "", "") for name, value in values.items()} for corner in CORNERS}
    for (corner, name), value in (changes or {}).items():
        record[corner][name] = (value, "dev", "case")
    return cellbench.CellRecord("from a test", "0123", record)


def verdicts(sized, changes=None, supplies=None):
    sizing, _, chosen = sized
    rows = cellbench.assessment(results(changes), CORNERS, sizing.loop_filter, chosen.circuit, FACTORS,
                                supplies or {corner: 4.3 for corner in CORNERS}, 8.0)
    return {row.label.split(",")[0]: row for row in rows}


def test_a_design_inside_every_bar_meets_every_row(sized):
    rows = verdicts(sized)
    assert all(row.met is not False for row in rows.values())
    assert rows["block vcc current (DAC tails and photocurrent through the loads)"].values["tt"] == "5.62 mA"


@pytest.mark.parametrize("name, value, row, met", [
    ("vce_max", 1.41, "largest VCE", False), ("vce_max", 1.39, "largest VCE", True),
    ("margin_min", -0.001, "smallest Vds - Vdsat of a load or current source", False),
    ("clamp_leak", 1.01e-6, "largest clamp current inside the windows", False),
    ("clamp_leak", 0.99e-6, "largest clamp current inside the windows", True),
    ("overload_vce_max", 1.41, "largest VCE in overload", False),
    ("cmfb2_phase_margin_deg", 44.9, "tinsel_gm2 CMFB phase margin", False),
    ("cmfb1_settle_s", 2.51e-9, "tinsel_int1 CM current step", False),
    ("cmfb1_settle_s", 2.49e-9, "tinsel_int1 CM current step", True),
    ("noise_dbfs", -69.9, "input-referred noise of tinsel_int1 with DAC1 in 6.25 MHz", False),
    ("leak1_ts", 0.012, "first integrator's leak pole", False),
])
def test_a_figure_just_past_its_bar_is_not_met(sized, name, value, row, met):
    assert verdicts(sized, {("slow", name): value})[row].met is met


@pytest.mark.parametrize("error, met", [(0.021, False), (0.019, True), (-0.021, False)])
def test_a_coefficient_is_held_to_two_percent_at_tt(sized, error, met):
    rows = verdicts(sized, {("tt", "gm2_s"): 1.47243e-3 * (1 + error)})
    assert rows["Gm2"].met is met
    # slow and fast are reported beside the kit's factors, not held
    assert verdicts(sized, {("slow", "gm2_s"): 1.0e-3})["Gm2"].met is True


@pytest.mark.parametrize("ratio, met", [(1.42, False), (1.40, True), (0.70, False), (0.72, True), (2.44, False),
                                        (0.61, False)])
def test_the_noise_hand_check_catches_a_factor_of_two(sized, ratio, met):
    assert verdicts(sized, {("tt", "noise_hand_ratio"): ratio})["noise power at 5 MHz over the hand calculation"] \
        .met is met


def test_the_block_current_just_past_the_limit_is_not_met(sized):
    label = "block vcc current (DAC tails and photocurrent through the loads)"
    assert verdicts(sized, supplies={"tt": 6.69, "slow": 4.3, "fast": 4.3})[label].met is False
    assert verdicts(sized, supplies={"tt": 6.67, "slow": 4.3, "fast": 4.3})[label].met is True
    with pytest.raises(cellbench.CellBenchError, match="tinsel_qdac at fast"):
        verdicts(sized, supplies={"tt": 4.3, "slow": 4.3})


def test_the_measured_loop_of_the_targets_is_the_loop_file(sized):
    sizing, _, chosen = sized
    figures = results().results["tt"]
    figures = {**figures, "dac2": (chosen.circuit.dac2, "", ""), "tz": (chosen.circuit.tz, "", ""),
               "gm2_s": (sizing.loop_filter.gm2, "", "")}
    assert cellbench.measured_loop(figures, sizing.loop_filter) == pytest.approx(chosen.circuit.coefficients(),
                                                                                 rel=1e-9)


def test_the_record_is_read_back_whole(tmp_path):
    record = results({("fast", "vce_max"): 1.2})
    path = tmp_path / "cells.txt"
    path.write_text(cellbench.record_text(record.results, "0123", "from a test"))
    back = cellbench.read_record(path, CORNERS, cellbench.FIGURES)
    assert back.made == "from a test" and back.netlists == "0123"
    assert back.results["fast"]["vce_max"] == (1.2, "dev", "case")
    assert back.results["tt"]["noise_dbfs"] == (-77.0, "", "")


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("fast vce_max 1.2", "fast vce_max x"), "not 'corner figure value"),
    (lambda text: text.replace("fast vce_max 1.2", "ff vce_max 1.2"), "not 'corner figure value"),
    (lambda text: text.replace("fast vce_max 1.2", "fast vce_max nan"), "not 'corner figure value"),
    (lambda text: text + "tt tz 0.1\n", "a second value"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("slow noise_dbfs")),
     "no noise_dbfs at slow"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("slow ")), "at slow"),
    (lambda text: text.split("\n", 1)[1], "first line"),
    (lambda text: text.replace("netlists 0123\n", ""), "netlists line"),
])
def test_a_garbled_or_short_record_fails(tmp_path, change, message):
    path = tmp_path / "cells.txt"
    path.write_text(change(cellbench.record_text(results({("fast", "vce_max"): 1.2}).results, "0123", "from a test")))
    with pytest.raises(cellbench.CellBenchError, match=message):
        cellbench.read_record(path, CORNERS, cellbench.FIGURES)


def test_a_missing_record_fails(tmp_path):
    with pytest.raises(cellbench.CellBenchError, match="no record"):
        cellbench.read_record(tmp_path / "absent.txt", CORNERS)


# THE COMMITTED RECORD

def committed_rows(sized):
    from tinsel import kit

    sizing, _, chosen = sized
    record = cellbench.read_record(ROOT / "runs" / "cells_photodiode_400m.txt", CORNERS, cellbench.FIGURES)
    supplies = size.read_vce(ROOT / "runs" / "vce_photodiode_400m.txt", CORNERS).supplies
    rows = cellbench.assessment(record, CORNERS, sizing.loop_filter, chosen.circuit,
                                kit.corner_factors(ROOT / "signoff" / "photodiode_400m.limits.toml"), supplies, 8.0)
    return {row.label: row for row in rows}


def test_the_committed_record_meets_every_row(sized):
    rows = committed_rows(sized)
    assert [label for label, row in rows.items() if row.met is False] == []
    assert sum(row.met is True for row in rows.values()) == 17
