from pathlib import Path

import numpy as np
import pytest

from tinsel import delay, spice

EDGE = delay.Timing().edge
PERIOD = delay.PERIOD


def waveforms(step_delays, direction="up", full_scale=100e-6, lag=0.0):
    """Synthetic bench columns; the n output of each branch steps lag seconds after the p output."""
    time = np.linspace(EDGE - PERIOD, EDGE + PERIOD, 4001)
    clock = 0.3 * np.tanh((time - EDGE) / 10e-12)
    sign = 1 if direction == "up" else -1
    columns = {"clk": clock, "out": sign * 0.3 * np.tanh((time - EDGE - 100e-12) / 20e-12), "ivcc": -4e-3 * np.ones_like(time)}
    for (p, n), key in zip((("i1p", "i1n"), ("i2p", "i2n")), ("dac1", "dac2")):
        columns[p] = sign * 0.5 * full_scale * np.tanh((time - EDGE - step_delays[key]) / 15e-12)
        columns[n] = -sign * 0.5 * full_scale * np.tanh((time - EDGE - step_delays[key] - lag) / 15e-12)
    return time, columns


def test_edge_delays_recover_known_steps():
    time, columns = waveforms({"dac1": 180e-12, "dac2": 240e-12})
    delays = delay.edge_delays(time, columns, full_scale=100e-6)
    assert delays["dac1"] == pytest.approx(180e-12, abs=1e-12)
    assert delays["dac2"] == pytest.approx(240e-12, abs=1e-12)


def test_falling_direction_gives_the_same_delay():
    time, columns = waveforms({"dac1": 300e-12, "dac2": 200e-12}, direction="down")
    delays = delay.edge_delays(time, columns)
    assert delays["dac1"] == pytest.approx(300e-12, abs=1e-12)


@pytest.mark.parametrize("step, over", [(626e-12, True), (624e-12, False)])
def test_just_past_a_quarter_period(step, over):
    time, columns = waveforms({"dac1": step, "dac2": 100e-12})
    worst, _ = delay.loop_delay({("x", b, "up"): v for b, v in delay.edge_delays(time, columns).items()})
    assert bool(100 * worst / PERIOD > 25) is over


@pytest.mark.parametrize("order", [1, -1])
def test_loop_delay_picks_the_later_direction_in_either_order(order):
    items = [(("1m", "dac1", "up"), 210e-12), (("1m", "dac1", "down"), 260e-12)][::order]
    assert delay.loop_delay(dict(items)) == (260e-12, ("1m", "dac1", "down"))


def test_a_branch_that_does_not_switch_fails():
    time, columns = waveforms({"dac1": 200e-12, "dac2": 200e-12}, full_scale=10e-6)
    with pytest.raises(delay.BenchError, match="less than half"):
        delay.edge_delays(time, columns, full_scale=100e-6)


def test_no_step_fails():
    time, columns = waveforms({"dac1": 200e-12, "dac2": 200e-12})
    columns["i1p"] = columns["i1n"] = np.zeros_like(time)
    with pytest.raises(delay.BenchError, match="no crossing"):
        delay.edge_delays(time, columns)


def search_log(up_rows, down_rows, thresholds=None):
    """Search and threshold lines as the deck prints them; the thresholds default to the rows' own."""
    lines = [f"search up {m:.6g} {v:.6g} {s:.6g}" for m, v, s in up_rows]
    lines += [f"search down {m:.6g} {v:.6E} {s:.6g}" for m, v, s in down_rows]
    for direction, rows in (("up", up_rows), ("down", down_rows)):
        try:
            value = delay.interpolated_threshold(rows) if thresholds is None else thresholds[direction]
        except delay.BenchError:
            value = 0.0
        lines.append(f"threshold {direction} {value:.6g}")
    return "\n".join(lines)


def speed_of(level, threshold, width=0.5e-3):
    """Signed regeneration speed of a latch whose decision flips at threshold."""
    return float(np.clip((level - threshold) / width, -1, 1)) or -1e-6


def search(threshold, window=delay.WINDOW):
    """The deck's search: bisection, then regula falsi (Illinois) on the speed, kept inside the bracket."""
    lo, hi, slo, shi, moved, rows = -window, window, -1.0, 1.0, 0, []
    flo, fhi = slo, shi
    for step in range(delay.STEPS):
        width = hi - lo
        mid = 0.5 * (lo + hi) if step < delay.HALVINGS else lo - flo * width / (fhi - flo)
        mid = min(max(mid, lo + width / 16), hi - width / 16)
        speed = speed_of(mid, threshold)
        rows.append((mid, 0.3 if speed > 0 else -0.3, speed))
        if speed > 0:
            hi, shi, fhi = mid, speed, speed
            flo = 0.5 * flo if moved > 0 else flo
            moved = 1
        else:
            lo, slo, flo = mid, speed, speed
            fhi = 0.5 * fhi if moved < 0 else fhi
            moved = -1
        moved = 0 if step < delay.HALVINGS else moved
    return rows


def test_thresholds_of_both_directions():
    thresholds = delay.read_thresholds(search_log(search(1.3e-3), search(-0.7e-3)))
    assert thresholds["up"] == pytest.approx(1.3e-3, abs=1e-5)
    assert thresholds["down"] == pytest.approx(-0.7e-3, abs=1e-5)


def test_a_search_that_never_crossed_fails():
    rows = [(0.001 * k, -0.3, -0.5) for k in range(delay.STEPS)]
    with pytest.raises(delay.BenchError, match="never changed"):
        delay.read_thresholds(search_log(rows, search(0.0)))


def test_a_short_search_fails():
    with pytest.raises(delay.BenchError, match="steps in the log"):
        delay.read_thresholds(search_log(search(0.0)[:-2], search(0.0)))


def test_missing_log_lines_fail():
    with pytest.raises(delay.BenchError):
        delay.read_thresholds("ngspice stopped early\n")


def test_the_threshold_is_the_zero_of_the_speed_between_the_last_low_and_high():
    rows = [(0.0, -0.3, -1.0), (2e-3, 0.3, 0.8), (1e-3, -0.3, -0.2), (1.5e-3, 0.3, 0.3)]
    assert delay.interpolated_threshold(rows) == pytest.approx(1e-3 + 0.5e-3 * 0.2 / 0.5)


@pytest.mark.parametrize("order", [1, -1])
def test_the_nearest_low_and_high_are_taken_in_either_order(order):
    rows = [(-4e-3, -0.3, -1.0), (-1e-3, -0.3, -0.4), (3e-3, 0.3, 1.0), (1e-3, 0.3, 0.6)][::order]
    assert delay.interpolated_threshold(rows) == pytest.approx(-1e-3 + 2e-3 * 0.4 / 1.0)


@pytest.mark.parametrize("speed, refused", [(1.0, False), (1.0001, True), (1e-9, False), (0.0, True)])
def test_a_speed_just_past_its_range_fails(speed, refused):
    rows = [(0.0, -0.3, -0.5), (1e-3, 0.3, speed)]
    if refused:
        with pytest.raises(delay.BenchError, match="garbled"):
            delay.interpolated_threshold(rows)
    else:
        assert 0.0 <= delay.interpolated_threshold(rows) <= 1e-3


@pytest.mark.parametrize("row", [(1e-3, 0.3, -0.5), (1e-3, -0.3, 0.5), (np.nan, 0.3, 0.5), (1e-3, np.inf, 0.5)])
def test_a_garbled_search_step_fails(row):
    with pytest.raises(delay.BenchError):
        delay.interpolated_threshold([(0.0, -0.3, -0.5), row])


def test_a_low_decision_above_a_high_one_fails():
    with pytest.raises(delay.BenchError, match="lies above"):
        delay.interpolated_threshold([(0.0, 0.3, 0.5), (1e-3, -0.3, -0.5)])


@pytest.mark.parametrize("shift, refused", [(0.9, False), (1.1, True), (-1.1, True)])
def test_the_deck_threshold_must_agree_with_the_search_lines(shift, refused):
    up, down = search(1.3e-3), search(-0.7e-3)
    down_threshold = delay.interpolated_threshold(down) + shift * delay.THRESHOLD_AGREEMENT
    log = search_log(up, down, {"up": delay.interpolated_threshold(up), "down": down_threshold})
    if refused:
        with pytest.raises(delay.BenchError, match="placed its edges"):
            delay.read_thresholds(log)
    else:
        assert delay.read_thresholds(log)["down"] == pytest.approx(delay.interpolated_threshold(down), abs=1e-12)


@pytest.mark.parametrize("name", delay.SEARCH_MEASURES)
def test_a_failed_search_measure_fails(name):
    log = search_log(search(1.3e-3), search(-0.7e-3)) + f"\n meas tran {name} when aq=0.1 rise=last failed!\n"
    with pytest.raises(delay.BenchError, match=f"measure {name} failed"):
        delay.read_thresholds(log)


def test_a_failed_vce_measure_is_not_a_search_failure():
    log = search_log(search(1.3e-3), search(-0.7e-3)) + "\n meas tran vce_xdut_xq1 max par('v(a)-v(b)') failed!\n"
    assert delay.read_thresholds(log)["up"] == pytest.approx(1.3e-3, abs=1e-5)


@pytest.mark.parametrize("lines", [0, 2])
def test_a_missing_or_repeated_threshold_line_fails(lines):
    log = search_log(search(1.3e-3), search(-0.7e-3)).splitlines()
    threshold = [line for line in log if line.startswith("threshold up")][0]
    log = [line for line in log if not line.startswith("threshold up")] + [threshold] * lines
    with pytest.raises(delay.BenchError, match="threshold lines"):
        delay.read_thresholds("\n".join(log))


def write_edges(folder, delays):
    for overdrive in delay.OVERDRIVES:
        for direction in ("up", "down"):
            time, columns = waveforms(delays, direction)
            table = np.column_stack([time] + [columns[c] for c in delay.COLUMNS])
            np.savetxt(folder / f"edge_{direction}_{overdrive:g}.txt", table, header="time " + " ".join(delay.COLUMNS), comments="")


def test_figures_from_a_whole_run(tmp_path):
    write_edges(tmp_path, {"dac1": 200e-12, "dac2": 330e-12})
    probes = [spice.Probe("xdut.xq1", "a", "b")]
    log = search_log(search(1e-3), search(-1e-3)) + "\nvce_xdut_xq1 = 1.234e+00 at= 1e-9\n"
    results, where, hottest = delay.figures(tmp_path, log, probes)
    assert results["loop_delay_pct"] == pytest.approx(100 * 330e-12 / PERIOD, abs=0.05)
    assert where[1] == "dac2"
    assert results["vce_max_v"] == pytest.approx(1.234)
    assert results["ivcc_ma"] == pytest.approx(4.0)
    assert hottest == "xdut.xq1"


def test_missing_edge_file_fails(tmp_path):
    write_edges(tmp_path, {"dac1": 200e-12, "dac2": 200e-12})
    (tmp_path / "edge_down_0.01.txt").unlink()
    log = search_log(search(0.0), search(0.0)) + "\nvce_xdut_xq1 = 1.0\n"
    with pytest.raises(delay.BenchError, match="was not written"):
        delay.figures(tmp_path, log, [spice.Probe("xdut.xq1", "a", "b")])


def test_garbled_edge_file_fails(tmp_path):
    write_edges(tmp_path, {"dac1": 200e-12, "dac2": 200e-12})
    (tmp_path / "edge_up_0.001.txt").write_text("time clk\n1e-9 oops\n")
    log = search_log(search(0.0), search(0.0)) + "\nvce_xdut_xq1 = 1.0\n"
    with pytest.raises(delay.BenchError, match="garbled"):
        delay.figures(tmp_path, log, [spice.Probe("xdut.xq1", "a", "b")])


@pytest.mark.parametrize("lag", [30e-12, -30e-12])
def test_the_later_output_of_a_branch_counts_in_either_order(lag):
    time, columns = waveforms({"dac1": 200e-12, "dac2": 200e-12}, lag=lag)
    assert delay.edge_delays(time, columns)["dac1"] == pytest.approx(200e-12 + max(lag, 0.0), abs=1e-12)


# MASTER LATCH NODES

HIERARCHICAL = """\
.subckt tinsel_cmp vcc vss map man
XQ1 man map e vss npn13G2 Nx=1
.ends
.subckt tinsel_qdac vcc vss
XCMP vcc vss a b tinsel_cmp
.ends
"""


def test_master_nodes_in_a_schematic():
    subcircuits = spice.read_netlist(HIERARCHICAL)
    assert delay.master_nodes(subcircuits, "tinsel_qdac") == ("xdut.xcmp.map", "xdut.xcmp.man")


def test_master_nodes_in_a_flat_extraction():
    text = ".subckt tinsel_qdac vcc vss\nX0 xcmp_man xcmp_map e vss npn13G2\nC1 xcmp_map 0 1f\n.ends\n"
    assert delay.master_nodes(spice.read_netlist(text), "tinsel_qdac") == ("xdut.xcmp_map", "xdut.xcmp_man")


@pytest.mark.parametrize("text", [
    ".subckt tinsel_qdac vcc vss\nX0 xcmp_map b e vss npn13G2\n.ends\n",
    HIERARCHICAL.replace("map", "mbp"),
    ".subckt other vcc vss\n.ends\n",
])
def test_missing_master_nodes_fail(text):
    with pytest.raises(spice.NetlistError):
        delay.master_nodes(spice.read_netlist(text), "tinsel_qdac")


def test_deck_sets_the_master_from_the_previous_decision(tmp_path):
    template = (Path(__file__).resolve().parents[1] / "benches" / "delay.sp").read_text()
    probes = [spice.Probe("xdut.xq1", "a", "b")]
    deck = delay.write_deck(template, tmp_path, "h.spice", "n.spice", 3.3, 2.7, 2.7, probes,
                            ("xdut.xcmp.map", "xdut.xcmp.man")).read_text()
    assert ".ic v(xdut.xcmp.map)={vdd-0.15+3*vpre} v(xdut.xcmp.man)={vdd-0.15-3*vpre}" in deck
    assert deck.splitlines()[0].startswith("* tinsel delay testbench")



def write_pass(folder, **passes):
    template = (Path(__file__).resolve().parents[1] / "benches" / "delay.sp").read_text()
    return delay.write_deck(template, folder, "h.spice", "n.spice", 3.3, 2.7, 2.7, [spice.Probe("xdut.xq1", "a", "b")],
                            ("xdut.xcmp.map", "xdut.xcmp.man"), **passes)


def test_the_first_pass_solves_the_operating_points_only(tmp_path):
    deck = write_pass(tmp_path, first_pass=True)
    assert deck.name == "delay_op.sp"
    assert "if 1\n" in deck.read_text()
    assert not [line for line in (tmp_path / "nodeset.inc").read_text().splitlines() if line.startswith(".nodeset")]


def test_the_second_pass_starts_from_the_nodesets(tmp_path):
    deck = write_pass(tmp_path, nodesets=[".nodeset v(xdut.a)={1.2+0.3*downward}"]).read_text()
    assert "if 0\n" in deck
    assert f'.include "{(tmp_path / "nodeset.inc").resolve()}"' in deck
    assert ".nodeset v(xdut.a)={1.2+0.3*downward}" in (tmp_path / "nodeset.inc").read_text()


def operating_point_log(tables, marks=("0", "1")):
    """A first-pass log with one initial transient solution per table ({node: text of its voltage})."""
    text = ""
    for table, mark in zip(tables, list(marks) + [None] * len(tables)):
        rows = "\n".join(f"{name:30}{value:>20}" for name, value in table.items())
        text += "\nInitial Transient Solution\n--------------------------\n\n"
        text += f"Node{'Voltage':>36}\n----{'-------':>36}\n{rows}\n\n"
        text += f" Reference value :  0.00000e+00\n" + (f"operating point {mark}\n" if mark else "")
    return text


UP = {"vcc": "3.3", "xdut.xcmp_slp": "3.0063", "xdut.x0.dt": "0", "vvcc#branch": "-0.00434381"}
DOWN = {"vcc": "3.3", "xdut.xcmp_slp": "3.29939", "xdut.x0.dt": "0", "vvcc#branch": "-0.00434381"}


def test_operating_points_of_both_directions():
    up, down = delay.read_operating_points(operating_point_log([UP, DOWN]))
    assert up == {"vcc": 3.3, "xdut.xcmp_slp": 3.0063, "xdut.x0.dt": 0.0}
    assert down["xdut.xcmp_slp"] == pytest.approx(3.29939)


@pytest.mark.parametrize("tables, marks", [([UP], ("0",)), ([UP, DOWN, UP], ("0", "1", "0")), ([UP, DOWN], ("0",)),
                                           ([UP, DOWN], ("1", "0")), ([{}, DOWN], ("0", "1"))])
def test_a_missing_or_extra_operating_point_fails(tables, marks):
    with pytest.raises(delay.BenchError, match="operating points"):
        delay.read_operating_points(operating_point_log(tables, marks))


@pytest.mark.parametrize("value", ["-nan", "oops", "3.3 V"])
def test_a_garbled_operating_point_fails(value):
    with pytest.raises(delay.BenchError, match="garbled"):
        delay.read_operating_points(operating_point_log([{**UP, "xdut.xcmp_sln": value}, DOWN]))


def test_an_operating_point_without_its_table_fails():
    with pytest.raises(delay.BenchError, match="node table"):
        delay.read_operating_points("Initial Transient Solution\nERROR: fatal error in ngspice\n")


@pytest.mark.parametrize("downward, expected", [(0, 3.0063), (1, 3.29939)])
def test_nodesets_give_each_direction_its_own_voltage(downward, expected):
    up, down = delay.read_operating_points(operating_point_log([UP, DOWN]))
    lines = delay.nodeset_lines(up, down, skip=("XDUT.X0.DT",))
    assert len(lines) == 2 and not any("x0.dt" in line for line in lines)
    line = [line for line in lines if "xcmp_slp" in line][0]
    assert line.startswith(".nodeset v(xdut.xcmp_slp)={")
    assert eval(line.split("={")[1].rstrip("}").replace("downward", str(downward))) == pytest.approx(expected)


def test_nodesets_of_unequal_node_lists_fail():
    with pytest.raises(delay.BenchError, match="different nodes"):
        delay.nodeset_lines({"a": 1.0, "b": 2.0}, {"a": 1.0})


def signoff_environment(tmp_path, monkeypatch):
    """The variables that signoff sets for a command bench, with a kit that holds only its .spiceinit."""
    kit = tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech" / "ngspice"
    kit.mkdir(parents=True)
    (kit / ".spiceinit").write_text("* kit\n")
    folder = tmp_path / "run"
    folder.mkdir()
    (tmp_path / "n.spice").write_text(HIERARCHICAL)
    variables = {"SIGNOFF_DIR": folder, "SIGNOFF_HEADER": tmp_path / "h.spice", "SIGNOFF_NETLIST": tmp_path / "n.spice",
                 "SIGNOFF_VDD": "3.3", "PDK_ROOT": tmp_path / "pdk"}
    for key, value in variables.items():
        monkeypatch.setenv(key, str(value))
    return folder


def test_main_runs_the_first_pass_then_the_search_and_edges(tmp_path, monkeypatch, capsys):
    folder = signoff_environment(tmp_path, monkeypatch)
    probes = spice.hbt_probes(spice.read_netlist(HIERARCHICAL), "tinsel_qdac")
    decks = []

    def run_deck(deck):
        decks.append(deck.name)
        if deck.name == "delay_op.sp":
            return operating_point_log([UP, DOWN])
        write_edges(folder, {"dac1": 200e-12, "dac2": 230e-12})
        return search_log(search(1e-3), search(-1e-3)) + "".join(f"\n{p.meas_name} = 1.1" for p in probes) + "\n"

    monkeypatch.setattr(delay, "run_deck", run_deck)
    assert delay.main() == 0
    assert decks == ["delay_op.sp", "delay_run.sp"]
    assert ".nodeset v(xdut.xcmp_slp)=" in (folder / "nodeset.inc").read_text()
    assert "loop_delay_pct = 9.2" in capsys.readouterr().out


@pytest.mark.parametrize("log, message", [
    ("Error: The operating point could not be simulated successfully.\n", "no operating point"),
    ("ngspice stopped\n", "operating points"),
])
def test_main_fails_without_the_first_pass(tmp_path, monkeypatch, capsys, log, message):
    signoff_environment(tmp_path, monkeypatch)
    monkeypatch.setattr(delay, "run_deck", lambda deck: log)
    assert delay.main() == 1
    assert message in capsys.readouterr().err


# OPTION SETS

def test_a_stopped_run_is_repeated_with_the_next_option_set(tmp_path, monkeypatch):
    logs = iter(["Timestep too small\n", "done\n"])
    monkeypatch.setattr(delay, "run_deck", lambda deck: next(logs))
    written = []
    attempt, log = delay.run_attempts(lambda attempt: written.append(attempt) or tmp_path / "deck.sp")
    assert attempt == delay.ATTEMPTS[1] and log == "done\n"
    assert written == list(delay.ATTEMPTS[:2])


def test_every_option_set_stopping_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(delay, "run_deck", lambda deck: "simulation(s) aborted\n")
    with pytest.raises(delay.BenchError, match="every run stopped early"):
        delay.run_attempts(lambda attempt: tmp_path / "deck.sp")


# MEASURED PULSES

def write_corner(folder, up=200e-12, down=200e-12, full_scale=100e-6):
    """Edge files of one corner whose branches step up and down after the given delays."""
    folder.mkdir(parents=True, exist_ok=True)
    for overdrive in delay.OVERDRIVES:
        for direction, step in (("up", up), ("down", down)):
            time, columns = waveforms({"dac1": step, "dac2": step}, direction, full_scale)
            save_edge(folder / f"edge_{direction}_{overdrive:g}.txt", time, columns)
    return folder


def save_edge(path, time, columns):
    table = np.column_stack([time] + [columns[c] for c in delay.COLUMNS])
    np.savetxt(path, table, header="time " + " ".join(delay.COLUMNS), comments="")


def write_ideal_corner(folder, jump):
    """Edge files whose branch currents switch instantly, jump seconds after the sampling edge."""
    folder.mkdir(parents=True, exist_ok=True)
    base = np.linspace(EDGE - PERIOD, EDGE + PERIOD, 4001)
    instant = EDGE + jump
    time = np.concatenate((base[base < instant], [instant, instant], base[base > instant]))
    switched = np.concatenate((np.zeros(np.sum(base < instant) + 1), np.ones(np.sum(base > instant) + 1)))
    for direction, sign in (("up", 1), ("down", -1)):
        columns = {"clk": 0.3 * np.tanh((time - EDGE) / 10e-12), "out": sign * 0.3 * np.tanh((time - EDGE) / 20e-12),
                   "ivcc": -4e-3 * np.ones_like(time)}
        for p, n in (("i1p", "i1n"), ("i2p", "i2n")):
            columns[p] = sign * 100e-6 * (switched - 0.5)
            columns[n] = -columns[p]
        save_edge(folder / f"edge_{direction}_{delay.OVERDRIVES[0]:g}.txt", time, columns)
    return folder


def test_normalised_step_runs_from_0_to_1_in_periods():
    time, columns = waveforms({"dac1": 250e-12, "dac2": 250e-12}, "down")
    signal = columns["i1p"] - columns["i1n"]
    times, values = delay.normalised_step(time, signal, EDGE)
    assert times[np.argmin(abs(time - EDGE - 0.1 * PERIOD))] == pytest.approx(0.1)
    assert values[times < -0.1] == pytest.approx(0.0, abs=1e-9)
    assert values[times > 0.5] == pytest.approx(1.0, abs=1e-9)
    half = delay.crossing(times, values, 0.5, 0.0) * PERIOD + EDGE
    assert half == pytest.approx(delay.step_time(time, signal, EDGE)[0], abs=1e-15)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("size, refused", [(0.49, True), (0.51, False)])
def test_a_step_below_half_the_full_scale_is_refused(sign, size, refused):
    time = np.linspace(EDGE - PERIOD, EDGE + PERIOD, 2001)
    signal = sign * size * delay.SMALLEST_STEP * (time > EDGE + 200e-12)
    if refused:
        with pytest.raises(delay.BenchError, match="less than half"):
            delay.normalised_step(time, signal, EDGE)
    else:
        assert delay.normalised_step(time, signal, EDGE)[1][-1] == pytest.approx(1.0)


def test_centroid_by_hand():
    assert delay.centroid([0.0, 0.1, 0.3, 0.95], [0, 0, 1, 1]) == pytest.approx(0.1 + 0.5 * 0.2)
    assert delay.centroid([0.2, 0.2, 0.95], [0, 1, 1]) == pytest.approx(0.2)
    assert delay.centroid([0.0, 0.1, 0.2, 0.3, 0.95], [0, 0, 1.2, 1, 1]) == pytest.approx(0.1 + 0.04 - 0.01)


@pytest.mark.parametrize("times, values, message", [
    ([0.0, 0.2, 0.5], [0, 1, 0.9], "end settled"),
    ([-0.01, 0.2, 0.95], [0, 1, 1], "clock edge"),
    ([0.0, 0.3, 0.2, 0.95], [0, 1, 1, 1], "clock edge"),
])
def test_centroid_of_a_bad_step_fails(times, values, message):
    with pytest.raises(delay.BenchError, match=message):
        delay.centroid(times, values)


def test_pulse_of_an_ideal_step_is_a_rectangle(tmp_path):
    folder = write_ideal_corner(tmp_path / "tt", 0.1 * PERIOD)
    for branch in delay.BRANCHES:
        times, values, difference = delay.measured_pulse(folder, branch)
        assert times == pytest.approx([0.1, 0.1, 1.1, 1.1], abs=1e-9)
        assert list(values) == [0.0, 1.0, 1.0, 0.0]
        assert difference == pytest.approx(0.0, abs=1e-9)


def test_pulse_of_a_smooth_step(tmp_path):
    times, values, _ = delay.measured_pulse(write_corner(tmp_path / "tt", 200e-12, 200e-12), "dac2")
    step_times, step_values, _ = delay.measured_step(tmp_path / "tt", "dac2")
    assert values[0] == values[-1] == 0.0
    assert times[0] >= 0.0 and times[-1] <= 1 + delay.SETTLED
    assert values.max() == pytest.approx(1.0, abs=1e-9)
    assert np.trapezoid(values, times) == pytest.approx(1.0, abs=1e-9)
    assert np.trapezoid(values * times, times) - 0.5 == pytest.approx(delay.centroid(step_times, step_values), abs=1e-9)
    assert delay.centroid(step_times, step_values) == pytest.approx(200e-12 / PERIOD, abs=1e-4)


@pytest.mark.parametrize("up, down", [(180e-12, 240e-12), (240e-12, 180e-12)])
def test_up_down_difference_in_either_order(tmp_path, up, down):
    times, values, difference = delay.measured_pulse(write_corner(tmp_path / "tt", up, down), "dac1")
    assert difference == pytest.approx((up - down) / PERIOD, abs=1e-4)
    step_times, step_values, _ = delay.measured_step(tmp_path / "tt", "dac1")
    assert delay.centroid(step_times, step_values) == pytest.approx(0.5 * (up + down) / PERIOD, abs=1e-4)


def test_the_grid_spacing_barely_moves_the_centroid(tmp_path):
    folder = write_corner(tmp_path / "tt", 210e-12, 230e-12)
    fine, coarse = (delay.centroid(*delay.measured_step(folder, "dac1", spacing=spacing)[:2]) for spacing in (1e-12, 2e-12))
    assert abs(fine - coarse) * PERIOD < 1e-15


@pytest.mark.parametrize("spacing", [0.0, -2e-12, delay.SETTLED * PERIOD])
def test_a_grid_outside_the_settled_window_fails(tmp_path, spacing):
    with pytest.raises(delay.BenchError, match="grid spacing"):
        delay.measured_pulse(write_corner(tmp_path / "tt"), "dac1", spacing=spacing)


def test_an_unknown_branch_fails(tmp_path):
    with pytest.raises(delay.BenchError, match="unknown branch"):
        delay.measured_pulse(write_corner(tmp_path / "tt"), "dac3")


def test_a_missing_direction_fails(tmp_path):
    folder = write_corner(tmp_path / "tt")
    (folder / "edge_down_0.001.txt").unlink()
    with pytest.raises(delay.BenchError, match="was not written"):
        delay.measured_pulse(folder, "dac1")


def test_compact_keeps_corners_and_drops_points_on_a_line():
    times, values = delay.compact([0, 0.1, 0.1, 0.1, 0.5, 0.9, 1.0, 1.0, 1.2], [0, 0, 0.5, 1, 1, 1, 1, 0, 0])
    assert list(times) == [0.1, 0.1, 1.0, 1.0] and list(values) == [0, 1, 1, 0]
    times, values = delay.compact([0.2, 0.2, 0.2, 0.3, 0.4], [0, 1, 0.5, 0.5, 0])
    assert list(values) == [0, 1, 0.5, 0.5, 0]


# PULSE FILE

def test_pulse_file_round_trip(tmp_path):
    corners = {"tt": write_corner(tmp_path / "tt", 200e-12, 220e-12),
               "slow": write_corner(tmp_path / "slow", 260e-12, 250e-12)}
    path = tmp_path / "pulses.txt"
    written = delay.write_pulses(path, corners)
    lines = path.read_text().splitlines()
    assert lines[0].startswith(f"# generated by tinsel delay from {tmp_path / 'tt'} {tmp_path / 'slow'}, ")
    keys = [line.split()[:2] for line in lines if not line.startswith("#")]
    assert keys == sorted(keys) and keys[0] == ["slow", "dac1"] and keys[-1] == ["tt", "dac2"]
    skews = delay.read_skews(path)
    assert skews["tt"]["dac1"] == pytest.approx(delay.measured_pulse(corners["tt"], "dac1")[2], abs=1e-9)
    read = delay.read_pulses(path)
    assert list(read) == ["slow", "tt"]
    for corner in corners:
        for branch in delay.BRANCHES:
            times, values = read[corner][branch]
            assert times == pytest.approx(written[corner][branch][0], rel=1e-8, abs=1e-12)
            assert values == pytest.approx(written[corner][branch][1], rel=1e-8, abs=1e-12)
    later = read["slow"]["dac1"]
    assert np.trapezoid(later[1] * later[0], later[0]) - 0.5 == pytest.approx(255e-12 / PERIOD, abs=1e-4)


def pulse_lines(corner="tt", times=(0.1, 0.1, 1.1, 1.1), values=(0, 1, 1, 0)):
    return [f"{corner} {branch} {t:g} {v:g}" for branch in delay.BRANCHES for t, v in zip(times, values)]


def write_lines(tmp_path, lines):
    path = tmp_path / "pulses.txt"
    path.write_text("# generated by tinsel delay from tt, 2026-01-01\n" + "\n".join(lines) + "\n")
    return path


def test_a_written_rectangle_reads_back(tmp_path):
    pulses = delay.read_pulses(write_lines(tmp_path, pulse_lines() + pulse_lines("slow", (0.2, 0.2, 1.2, 1.2))))
    assert list(pulses["slow"]["dac2"][0]) == [0.2, 0.2, 1.2, 1.2]
    assert list(pulses["tt"]["dac1"][1]) == [0, 1, 1, 0]


def test_a_missing_pulse_file_fails(tmp_path):
    with pytest.raises(delay.BenchError, match="was not found"):
        delay.read_pulses(tmp_path / "pulses.txt")


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[:1] + ["tt dac1 0.1"] + lines[1:], "garbled"),
    (lambda lines: lines[:1] + ["tt dac1 0.1 1 7"] + lines[1:], "garbled"),
    (lambda lines: [lines[0].replace("0.1 0", "0.1 zero")] + lines[1:], "not a pair of numbers"),
    (lambda lines: [lines[0].replace("0.1 0", "nan 0")] + lines[1:], "finite"),
    (lambda lines: lines[:4], "tt dac2: no points"),
    (lambda lines: [line.replace("dac2", "dac3") for line in lines], "unknown branch"),
    (lambda lines: lines[:2] + lines[4:] + lines[2:4], "split"),
    (lambda lines: [], "no pulses"),
])
def test_a_garbled_pulse_file_fails(tmp_path, change, message):
    with pytest.raises(delay.BenchError, match=message):
        delay.read_pulses(write_lines(tmp_path, change(pulse_lines())))


@pytest.mark.parametrize("times, values, message", [
    ((0.1, 0.1, 1.1, 1.0), (0, 1, 1, 0), "backwards"),
    ((0.1, 0.1, 1.1, 1.1), (0.001, 1, 1, 0), "start and end at 0"),
    ((0.1, 0.1, 1.1, 1.1), (0, 1, 1, 0.001), "start and end at 0"),
    ((0.1, 1.1), (0, 0), "0 everywhere"),
    ((-0.001, 0.1, 1.1, 1.1), (0, 1, 1, 0), "before the sampling edge"),
    ((1.0, 1.0, 2.0, 2.0), (0, 1, 1, 0), "past one period"),
    ((0.5, 1.0, 1.1, 2.0), (0, 0, 1, 0), "past one period"),
])
def test_a_pulse_that_is_not_one_fails(tmp_path, times, values, message):
    with pytest.raises(delay.BenchError, match=message):
        delay.read_pulses(write_lines(tmp_path, pulse_lines(times=times, values=values)))


@pytest.mark.parametrize("times, values", [
    ((0.0, 0.0, 1.0, 1.0), (0, 1, 1, 0)),
    ((0.999, 0.999, 1.999, 1.999), (0, 1, 1, 0)),
    ((0.5, 0.999, 1.1, 2.0), (0, 0, 1, 0)),
])
def test_a_pulse_just_inside_the_limits_reads(tmp_path, times, values):
    times_read, values_read = delay.read_pulses(write_lines(tmp_path, pulse_lines(times=times, values=values)))["tt"]["dac1"]
    assert list(times_read) == list(times) and list(values_read) == list(values)


# PULSE COMMAND

def test_pulse_command_prints_and_writes(tmp_path, capsys):
    write_corner(tmp_path / "tt", 200e-12, 220e-12)
    write_corner(tmp_path / "fast", 150e-12, 150e-12)
    out = tmp_path / "pulses.txt"
    assert delay.main_pulses(["--from", str(tmp_path / "tt"), str(tmp_path / "fast"), "--out", str(out)]) == 0
    rows = {tuple(line.split()[:2]): line.split()[2:] for line in capsys.readouterr().out.splitlines()}
    assert rows[("tt", "dac1")][:4] == ["210.0", "ps", "8.40", "%"]
    assert rows[("tt", "dac1")][4:8] == ["210.0", "ps", "8.40", "%"]
    assert rows[("tt", "dac2")][8:] == ["-20.0", "ps", "-0.80", "%"]
    assert rows[("fast", "dac2")][8:10] == ["0.0", "ps"]
    assert set(delay.read_pulses(out)) == {"tt", "fast"}


@pytest.mark.parametrize("arguments, message", [
    ([], "required"),
    (["--from", "{tmp}/tt"], "--out"),
    (["--from", "{tmp}/nothing", "--out", "{tmp}/p.txt"], "is not a run folder"),
    (["--from", "{tmp}/tt", "{tmp}/tt/", "--out", "{tmp}/p.txt"], "two run folders"),
    (["--from", "{tmp}/small", "--out", "{tmp}/p.txt"], "less than half"),
    (["--from", "{tmp}/tt", "--out", "{tmp}/nothing/p.txt"], "No such file"),
])
def test_pulse_command_refuses_bad_input(tmp_path, capsys, arguments, message):
    write_corner(tmp_path / "tt")
    write_corner(tmp_path / "small", full_scale=10e-6)
    assert delay.main_pulses([a.format(tmp=tmp_path) for a in arguments]) == 2
    error = capsys.readouterr().err
    assert message in error and len(error.strip().splitlines()) == 1


def test_pulse_file_with_two_skews_for_a_branch_fails(tmp_path):
    path = tmp_path / "pulses.txt"
    delay.write_pulses(path, {"tt": write_corner(tmp_path / "tt", 200e-12, 220e-12)})
    lines = path.read_text().splitlines()
    skew = next(line for line in lines if line.split()[2:3] == ["skew"])
    path.write_text("\n".join(lines + [skew]) + "\n")
    with pytest.raises(delay.BenchError, match="second skew"):
        delay.read_skews(path)


@pytest.mark.parametrize("value, message", [("fast", "not a number"), ("0.97", "part of a period"), ("nan", "part of a period")])
def test_garbled_skew_fails(tmp_path, value, message):
    path = tmp_path / "pulses.txt"
    delay.write_pulses(path, {"tt": write_corner(tmp_path / "tt", 200e-12, 220e-12)})
    lines = [f"tt dac1 skew {value}" if line.startswith("tt dac1 skew") else line
             for line in path.read_text().splitlines()]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(delay.BenchError, match=message):
        delay.read_skews(path)


def test_pulse_file_without_a_skew_fails(tmp_path):
    path = tmp_path / "pulses.txt"
    delay.write_pulses(path, {"tt": write_corner(tmp_path / "tt", 200e-12, 220e-12)})
    lines = [line for line in path.read_text().splitlines() if "dac2 skew" not in line]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(delay.BenchError, match="no skew for tt dac2"):
        delay.read_skews(path)
