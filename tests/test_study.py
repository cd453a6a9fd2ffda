import argparse
import math
from pathlib import Path

import numpy as np
import pytest

from tinsel import closedloop, delay, dtsim, kit, loop, solution, spectrum, study

ROOT = Path(__file__).resolve().parents[1]
RUNS = ROOT / "tests" / "cases" / "closed_loop_runs"


def ideal_corner(delay=0.1, name="tt", resistance=1.0, capacitance=1.0):
    shape = loop.Piecewise((delay, delay, 1 + delay, 1 + delay), (0.0, 1.0, 1.0, 0.0))
    return dtsim.Corner(name, shape, shape, 0.0, 0.0, resistance, capacitance)


def test_rz_corner_of_an_ideal_step_is_the_rz_rectangle():
    corner = study.rz_corner(ideal_corner(0.1))
    filter_s = loop.Rational([1.0], ((0j, 2),), "s")
    expected = loop.s_to_z(filter_s, "rz", 0.1).impulse(12)
    assert np.allclose(loop.s_to_z(filter_s, corner.dac1).impulse(12), expected, atol=1e-9)
    assert corner.dac1.area == pytest.approx(0.5)


def test_corners_from_measured_pulses_keep_each_corners_scale():
    times, values = (0.0, 0.1, 1.0, 1.1), (0.0, 1.0, 1.0, 0.0)
    pulses = {"tt": {"dac1": (times, values), "dac2": (times, values)},
              "fast": {"dac1": (times, values), "dac2": (times, values)}}
    corners = study.corners_from(pulses, {"tt": (1.0, 1.0), "fast": (0.9, 0.89)})
    assert [corner.name for corner in corners] == ["tt", "fast"]
    assert corners[1].kappa == pytest.approx(0.801)


def test_corners_from_needs_the_factors_of_every_corner():
    times, values = (0.0, 0.1, 1.0, 1.1), (0.0, 1.0, 1.0, 0.0)
    with pytest.raises(KeyError):
        study.corners_from({"slow": {"dac1": (times, values), "dac2": (times, values)}}, {"tt": (1.0, 1.0)})


def test_noise_per_period_gives_the_in_band_power_asked_for():
    # White noise of variance sigma**2 per period puts sigma**2 / OSR in band; 0 dBFS is a power of 1/2.
    sigma = study.noise_per_period(-70.0, osr=32)
    assert 10 * math.log10(sigma ** 2 / 32 / 0.5) == pytest.approx(-70.0)
    generator = np.random.default_rng(4)
    record = sigma * generator.standard_normal(4096)
    power = spectrum.in_band_power(spectrum.power_spectrum(record), 32)  # bins 3 to 64 of 2048
    assert 10 * math.log10(power / 0.5) == pytest.approx(-70.0 + 10 * math.log10(62 / 64), abs=1.0)


def test_exact_circuit_without_rz_for_rz_pulses_follows_eq_32():
    corner = dtsim.Corner("tt", "rz", "rz", 0.1, 0.1)
    circuit = study.exact_circuit(loop.prototype(2, "double-integration"), corner, direct=False)
    assert circuit.coefficients()[:2] == pytest.approx((-2.0, -(2.5 + 2 * 0.1)))
    assert circuit.tz == 0.0


def test_transistor_lines_give_a_row_per_run_with_and_without_skew():
    times, values = (0.0, 0.0789, 0.0789, 1.0789, 1.0789), (0.0, 0.0, 1.0, 1.0, 0.0)
    pulses = {"tt": {"dac1": (times, values), "dac2": (times, values)}}
    skews = {"tt": {"dac1": -0.004, "dac2": -0.004}}
    lines = study.transistor_lines(pulses, {"tt": (1.0, 1.0)}, skews, seeds=4)
    assert len(lines) == 2 + 2 * len(study.TRANSISTOR_RUNS)
    assert all(line.count("|") == 11 for line in lines[2:])
    assert "| -10.0 ps |" in lines[3] and "| 0.0 ps |" in lines[2]


def test_transistor_lines_at_another_corner_add_the_skew_by_run_length():
    times, values = (0.0, 0.09, 0.09, 1.09, 1.09), (0.0, 0.0, 1.0, 1.0, 0.0)
    pulses = {"tt": {"dac1": (times, values), "dac2": (times, values)},
              "slow": {"dac1": (times, values), "dac2": (times, values)}}
    factors = {"tt": (1.0, 1.0), "slow": (1.11, 1.10)}
    skews = {name: {"dac1": -0.004, "dac2": -0.004} for name in pulses}
    loop_skews = {name: {"dac1": np.array([-0.002, -0.004]), "dac2": np.array([-0.002, -0.004])} for name in pulses}
    lines = study.transistor_lines(pulses, factors, skews, seeds=4, corner="slow", loop_skews=loop_skews)
    assert len(lines) == 2 + 3 * len(study.TRANSISTOR_RUNS)
    assert "| -5.0 / -10.0 ps |" in lines[4]


def test_corners_take_the_skew_of_dac1():
    times, values = (0.0, 0.1, 1.0, 1.1), (0.0, 1.0, 1.0, 0.0)
    pulses = {"tt": {"dac1": (times, values), "dac2": (times, values)}}
    corners = study.corners_from(pulses, {"tt": (1.0, 1.0)}, {"tt": {"dac1": -0.003, "dac2": -0.002}})
    assert corners[0].skew == -0.003
    table = {"tt": {"dac1": np.array([-0.001, -0.003]), "dac2": np.array([-0.001, -0.002])}}
    assert study.corners_from(pulses, {"tt": (1.0, 1.0)}, table)[0].skew == (-0.001, -0.003)


@pytest.mark.parametrize("offset", [-0.05, 0.05])
def test_shifted_corner_moves_the_edge_both_ways(offset):
    corner = ideal_corner(0.1)
    moved = study.shifted(corner, offset)
    (shape, delay), _ = moved.pulses
    assert shape.edge + delay == pytest.approx(0.1 + offset)
    assert shape.area == pytest.approx(1.0)


def test_skew_lines_cover_every_skew_and_corner(monkeypatch):
    monkeypatch.setattr(study, "SKEWS_PS", (0.0, 8.8))
    times, values = (0.0, 0.08, 0.08, 1.08, 1.08), (0.0, 0.0, 1.0, 1.0, 0.0)
    pulses = {"tt": {"dac1": (times, values), "dac2": (times, values)}}
    lines = study.skew_lines(pulses, {"tt": (1.0, 1.0)}, {"tt": {"dac1": -0.0035, "dac2": -0.0035}}, seeds=4,
                             loop_skews={"tt": {"dac1": np.array([-0.002, -0.004]), "dac2": np.array([-0.002, -0.004])}})
    assert len(lines) == 6 and lines[4].startswith("| long hold | tt |") and lines[5].startswith("| in the loop | tt |")
    assert float(lines[3].split("|")[6]) > float(lines[2].split("|")[6]) + 10.0  # HD2 grows with the skew


def test_trim_lines_give_each_corner_both_trim_errors():
    times, values = (0.0, 0.08, 0.08, 1.08, 1.08), (0.0, 0.0, 1.0, 1.0, 0.0)
    pulses = {"tt": {"dac1": (times, values), "dac2": (times, values)}}
    lines = study.trim_lines(pulses, {"tt": (1.0, 1.0)}, {"tt": {"dac1": 0.0, "dac2": 0.0}}, seeds=4)
    assert [line.split("|")[2].strip() for line in lines[2:]] == ["0.975", "1.025"]


def test_bitstream_lines_read_a_recorded_bitstream(tmp_path):
    bits = np.sign(np.sin(2 * np.pi * 11 * np.arange(4224) / 4096) + 0.3 * np.sin(0.9 * np.arange(4224)))
    path = tmp_path / "bits.txt"
    np.savetxt(path, bits, fmt="%d")
    lines = study.bitstream_lines([path])
    assert len(lines) == 3 and str(path) in lines[2]


@pytest.mark.parametrize("content", ["1\n-1\n1\n", "1\nx\n"])
def test_short_or_garbled_bitstream_fails(tmp_path, content):
    path = tmp_path / "bits.txt"
    path.write_text(content)
    with pytest.raises(ValueError):
        study.bitstream_lines([path])


# DT MODEL OF THE BLOCK

def rectangles(*names):
    times, values = (0.0, 0.0789, 0.0789, 1.0789, 1.0789), (0.0, 0.0, 1.0, 1.0, 0.0)
    return {name: {"dac1": (times, values), "dac2": (times, values)} for name in names}


def fake_runs(sndr, hd2, hd3, peak):
    return dtsim.CircuitRuns(np.array(sndr), {name: np.array(peak) for name in study.STATES}, np.array(hd2),
                             np.array(hd3))


def test_block_lines_give_a_row_per_corner_and_case():
    factors = {"tt": (1.0, 1.0), "slow": (1.11, 1.10)}
    skews = {name: {"dac1": 0.0024, "dac2": 0.0024} for name in factors}
    lines = study.block_lines(study.CHOSEN, rectangles("slow", "tt"), factors, skews, seeds=2, earlier_ps=50.0)
    assert len(lines) == 2 + 4 * len(factors)
    assert all(line.count("|") == 12 for line in lines)
    cells = [[cell.strip() for cell in line.split("|")[1:5]] for line in lines[2:]]
    assert cells[:4] == [["tt", "1.000", "measured", "0.0 ps"], ["tt", "1.000", "measured", "6.0 ps"],
                         ["tt", "1.000", "50 ps earlier", "0.0 ps"], ["tt", "1.000", "50 ps earlier", "6.0 ps"]]
    assert [row[0] for row in cells[4:]] == ["slow"] * 4


def test_block_cases_move_every_edge_earlier():
    skews = {"tt": {"dac1": 0.0024, "dac2": 0.0024}}
    cases = study.block_cases(rectangles("tt"), {"tt": (1.0, 1.0)}, skews, earlier_ps=50.0)
    assert [edges for edges, _ in cases] == ["measured", "measured", "50 ps earlier", "50 ps earlier"]
    measured, earlier = cases[1][1], cases[3][1]
    for branch in ("dac1", "dac2"):
        assert getattr(measured, branch).edge - getattr(earlier, branch).edge == pytest.approx(50e-12 / dtsim.PERIOD)
    assert cases[3][1].skew == cases[1][1].skew == 0.0024
    assert cases[2][1].skew == cases[0][1].skew == 0.0


@pytest.mark.parametrize("earlier", [-10.0, float("nan")])
def test_block_cases_refuse_a_later_or_garbled_offset(earlier):
    with pytest.raises(ValueError, match="earlier"):
        study.block_cases(rectangles("tt"), {"tt": (1.0, 1.0)}, {"tt": {"dac1": 0.0, "dac2": 0.0}}, earlier)


def test_block_cases_need_the_pulses_of_every_corner_of_the_limits():
    with pytest.raises(KeyError):
        study.block_cases(rectangles("tt", "fast"), {"tt": (1.0, 1.0)}, None)
    factors = {"tt": (1.0, 1.0), "fast": (0.9, 0.9)}
    with pytest.raises(ValueError, match="no corner fast"):
        study.block_cases(rectangles("tt"), factors, {"tt": {"dac1": 0.0, "dac2": 0.0}})


@pytest.mark.parametrize("order", [1, -1])
def test_run_figures_of_a_known_set(order):
    runs = fake_runs([50.0, 53.0, np.nan, 51.0][::order], [-70.0, -80.0, np.nan, -75.0][::order],
                     [-60.0, -64.0, np.nan, -62.0][::order], [3.5, 2.0, np.nan, 2.5][::order])
    figures = study.run_figures(runs)
    assert figures["sndr"] == pytest.approx((51.0 + 1 / 3, math.sqrt(7 / 3), 50.0))
    assert figures["hd2"] == pytest.approx((-75.0, -80.0, -70.0))
    assert figures["hd3"] == pytest.approx((-62.0, -64.0, -60.0))
    assert figures["x1"] == figures["x"] == pytest.approx((8 / 3, 2.0, 3.5))
    assert figures["unstable"] == 1


def test_run_figures_without_a_stable_seed_count_only_the_unstable():
    runs = fake_runs([np.nan, np.nan], [np.nan, np.nan], [np.nan, np.nan], [np.nan, np.nan])
    assert study.run_figures(runs) == {"unstable": 2}


def test_block_takes_the_loop_file_and_the_offset(monkeypatch, capsys):
    taken = {}
    monkeypatch.setattr(study, "block_lines", lambda circuit, pulses, factors, skews, seeds, earlier_ps: taken.update(
        circuit=circuit, seeds=seeds, earlier=earlier_ps) or ["done"])
    monkeypatch.setattr(kit, "corner_factors", lambda path: {"tt": (1.0, 1.0), "slow": (1.1, 1.1),
                                                             "fast": (0.9, 0.9)})
    loop_file = ROOT / "runs" / "loop_photodiode_400m.toml"
    assert study.main(["block", "--pulses", str(RUNS / "delay_pulses.txt"), "--loop", str(loop_file),
                       "--earlier", "110", "--seeds", "7"]) == 0
    assert taken["circuit"] == solution.read(loop_file).circuit != study.CHOSEN
    assert (taken["seeds"], taken["earlier"]) == (7, 110.0)
    assert capsys.readouterr().out.startswith("done\n")


def test_block_without_its_loop_file_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(kit, "corner_factors", lambda path: {"tt": (1.0, 1.0)})
    with pytest.raises(solution.SolutionError, match="no loop file"):
        study.main(["block", "--pulses", str(RUNS / "delay_pulses.txt"), "--loop", str(tmp_path / "none.toml")])


def test_block_with_a_garbled_offset_fails():
    with pytest.raises(SystemExit):
        study.main(["block", "--earlier", "soon"])


# THE DT MODEL AGAINST THE CLOSED-LOOP TRANSISTOR RUNS

def model_at(corner, skews):
    """Mean and standard deviation of the chosen loop's DT SNDR at a corner, as the transistor runs have it."""
    pulses = delay.read_pulses(RUNS / "delay_pulses.txt")
    factors = kit.corner_factors(ROOT / "signoff" / "photodiode_400m.limits.toml",
                                 kit.KitFiles.flat(ROOT / "tests" / "fixtures" / "kit"))
    case = {item.name: item for item in study.corners_from(pulses, factors, skews)}[corner]
    runs = dtsim.circuit_runs(study.CHOSEN, case, -4.0, 100, jitter=0.0, noise=0.0, peaks=False)
    return spectrum.summary(runs.sndr_db[np.isfinite(runs.sndr_db)])[:2]


def transistor_sndr(corner):
    bits = np.loadtxt(RUNS / f"{corner}.txt", ndmin=1)
    return spectrum.sndr(bits[128:128 + 4096], 11, 32, 4096).sndr_db


@pytest.mark.parametrize("corner", ["tt", "slow", "fast"])
def test_the_dt_model_with_the_skew_of_the_loop_holds_each_transistor_run(corner):
    mean, spread = model_at(corner, closedloop.read_skews(RUNS / "loop_skews.txt"))
    assert abs(transistor_sndr(corner) - mean) < 3 * spread


def test_the_long_hold_skew_puts_the_slow_transistor_run_outside_the_model():
    # The pulse file's skew is that of a change after a long hold. Taken for every change it put the
    # slow run 5.7 standard deviations above the model, which is how the skew by run length was found.
    mean, spread = model_at("slow", delay.read_skews(RUNS / "delay_pulses.txt"))
    assert transistor_sndr("slow") - mean > 3 * spread


def test_the_skew_parts_need_the_skew_of_the_loop(tmp_path):
    with pytest.raises(closedloop.BenchError, match="was not found"):
        study.main(["skew", "--pulses", str(RUNS / "delay_pulses.txt"), "--loop-skews", str(tmp_path / "none.txt")])


def test_a_corner_without_a_skew_fails():
    pulses = delay.read_pulses(RUNS / "delay_pulses.txt")
    factors = {name: (1.0, 1.0) for name in pulses}
    skews = {"tt": {"dac1": 0.002, "dac2": 0.002}}
    with pytest.raises(ValueError, match="no corner (fast|slow)"):
        study.corners_from(pulses, factors, skews)


def test_none_takes_the_long_hold_skew_of_the_pulse_file(monkeypatch, capsys):
    taken = {}
    monkeypatch.setattr(study, "skew_lines", lambda pulses, factors, skews, seeds, loop_skews: taken.update(
        long=skews, loop=loop_skews) or ["done"])
    assert study.main(["skew", "--pulses", str(RUNS / "delay_pulses.txt"), "--loop-skews", "none"]) == 0
    assert taken["loop"] is taken["long"] and sorted(taken["long"]) == ["fast", "slow", "tt"]


# LISTED MISSES

@pytest.mark.xfail(strict=True, reason="listed miss: the closed-loop run of the extraction with the cascode "
                   "bleeds stops early at slow under every option set tried, so runs/loop_skews.txt holds tt and "
                   "fast only")
def test_the_skew_of_the_loop_covers_every_corner_of_the_pulse_file():
    pulses = delay.read_pulses(ROOT / "runs" / "delay_pulses.txt")
    skews = closedloop.read_skews(ROOT / "runs" / "loop_skews.txt")
    assert sorted(skews) == sorted(pulses)


def test_the_offsets_may_differ_by_corner():
    assert study.earlier_offsets("110") == 110.0
    assert study.earlier_offsets("tt=111.7, slow=127.8,fast=95") == {"tt": 111.7, "slow": 127.8, "fast": 95.0}
    for garbled in ("tt=1,tt=2", "tt=", "=5", "fast", "tt:5"):
        with pytest.raises(argparse.ArgumentTypeError):
            study.earlier_offsets(garbled)
    skews = {name: {"dac1": 0.0024, "dac2": 0.0024} for name in ("tt", "slow")}
    cases = study.block_cases(rectangles("tt", "slow"), {"tt": (1.0, 1.0), "slow": (1.1, 1.1)}, skews,
                              earlier_ps={"tt": 50.0, "slow": 20.0})
    assert [edges for edges, _ in cases] == ["measured"] * 2 + ["50 ps earlier"] * 2 + ["measured"] * 2 + \
        ["20 ps earlier"] * 2
    with pytest.raises(ValueError, match="zero or more"):
        study.block_cases(rectangles("tt"), {"tt": (1.0, 1.0)}, {"tt": skews["tt"]}, earlier_ps={"tt": -1.0})
