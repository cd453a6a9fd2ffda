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


def search_log(up_values, down_values):
    lines = [f"search up {m:.6g} {v:.6g}" for m, v in up_values]
    lines += [f"search down {m:.6g} {v:.6E}" for m, v in down_values]
    return "\n".join(lines)


def bisect(threshold, after_high):
    lo, hi, rows = -delay.WINDOW, delay.WINDOW, []
    for _ in range(delay.STEPS):
        mid = 0.5 * (lo + hi)
        verdict = 0.3 if (mid > threshold) == after_high else -0.3
        rows.append((mid, verdict))
        if verdict > 0:
            hi = mid
        else:
            lo = mid
    return rows


def test_thresholds_of_both_directions():
    thresholds = delay.read_thresholds(search_log(bisect(1.3e-3, True), bisect(-0.7e-3, True)))
    assert thresholds["up"] == pytest.approx(1.3e-3, abs=1e-5)
    assert thresholds["down"] == pytest.approx(-0.7e-3, abs=1e-5)


def test_a_search_that_never_crossed_fails():
    rows = [(0.001 * k, -0.3) for k in range(delay.STEPS)]
    with pytest.raises(delay.BenchError, match="never changed"):
        delay.read_thresholds(search_log(rows, bisect(0.0, True)))


def test_a_short_search_fails():
    with pytest.raises(delay.BenchError, match="steps in the log"):
        delay.read_thresholds(search_log(bisect(0.0, True)[:-2], bisect(0.0, True)))


def test_missing_log_lines_fail():
    with pytest.raises(delay.BenchError):
        delay.read_thresholds("ngspice stopped early\n")


def write_edges(folder, delays):
    for overdrive in delay.OVERDRIVES:
        for direction in ("up", "down"):
            time, columns = waveforms(delays, direction)
            table = np.column_stack([time] + [columns[c] for c in delay.COLUMNS])
            np.savetxt(folder / f"edge_{direction}_{overdrive:g}.txt", table, header="time " + " ".join(delay.COLUMNS), comments="")


def test_figures_from_a_whole_run(tmp_path):
    write_edges(tmp_path, {"dac1": 200e-12, "dac2": 330e-12})
    probes = [spice.Probe("xdut.xq1", "a", "b")]
    log = search_log(bisect(1e-3, True), bisect(-1e-3, True)) + "\nvce_xdut_xq1 = 1.234e+00 at= 1e-9\n"
    results, where, hottest = delay.figures(tmp_path, log, probes)
    assert results["loop_delay_pct"] == pytest.approx(100 * 330e-12 / PERIOD, abs=0.05)
    assert where[1] == "dac2"
    assert results["vce_max_v"] == pytest.approx(1.234)
    assert results["ivcc_ma"] == pytest.approx(4.0)
    assert hottest == "xdut.xq1"


def test_missing_edge_file_fails(tmp_path):
    write_edges(tmp_path, {"dac1": 200e-12, "dac2": 200e-12})
    (tmp_path / "edge_down_0.01.txt").unlink()
    log = search_log(bisect(0.0, True), bisect(0.0, True)) + "\nvce_xdut_xq1 = 1.0\n"
    with pytest.raises(delay.BenchError, match="was not written"):
        delay.figures(tmp_path, log, [spice.Probe("xdut.xq1", "a", "b")])


def test_garbled_edge_file_fails(tmp_path):
    write_edges(tmp_path, {"dac1": 200e-12, "dac2": 200e-12})
    (tmp_path / "edge_up_0.001.txt").write_text("time clk\n1e-9 oops\n")
    log = search_log(bisect(0.0, True), bisect(0.0, True)) + "\nvce_xdut_xq1 = 1.0\n"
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
