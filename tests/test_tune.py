import math

import numpy as np
import pytest

from tinsel import dtsim, loop, tune


def double_integration():
    return loop.loop_filter(loop.prototype(2, "double-integration"))


# STEEPEST DESCENT

def test_descent_climbs_a_smooth_hill_within_its_iteration_limit():
    def hill(values):
        return -np.sum((values - np.array([1.2, -0.7])) ** 2)

    result = tune.descend(hill, [0.0, 0.0], step=0.05, iterations=60)
    assert np.allclose(result.values, [1.2, -0.7], atol=0.02)
    assert len(result.steps) <= 61
    assert [step.figure for step in result.steps] == sorted(step.figure for step in result.steps)


def test_descent_stops_at_its_iteration_limit():
    calls = []

    def slope(values):
        calls.append(1)
        return float(values[0])

    result = tune.descend(slope, [0.0], iterations=3)
    assert len(result.steps) == 4
    assert result.evaluations == len(calls)


def test_descent_repeats_for_the_same_inputs():
    def rough(values):
        return -abs(values[0] - 0.3) + 0.01 * math.sin(40 * values[0])

    first = tune.descend(rough, [0.0], iterations=10)
    second = tune.descend(rough, [0.0], iterations=10)
    assert first == second


def test_an_unstable_figure_counts_as_the_floor():
    def cliff(values):
        return -math.inf if values[0] > 0.5 else float(values[0])

    result = tune.descend(cliff, [0.0], iterations=30)
    assert 0.3 < result.values[0] <= 0.5


@pytest.mark.parametrize("start", [[], [math.nan], [[1.0, 2.0]]])
def test_bad_start_fails(start):
    with pytest.raises(tune.TuneError):
        tune.descend(lambda values: 0.0, start)


@pytest.mark.parametrize("step, iterations", [(0.0, 5), (0.05, -1)])
def test_bad_descent_settings_fail(step, iterations):
    with pytest.raises(tune.TuneError):
        tune.descend(lambda values: 0.0, [1.0], step, iterations)


# WORST CORNER

@pytest.mark.parametrize("names, figures, worst", [
    (["tt", "slow", "fast"], [55.0, 53.1, 54.0], "slow"),
    (["fast", "slow", "tt"], [54.0, 53.1, 55.0], "slow"),
    (["tt", "fast"], [52.0, 52.5], "tt"),
    (["fast", "tt"], [52.5, 52.0], "tt"),
    (["tt", "slow"], [53.0, 53.0], "tt"),
])
def test_worst_corner_is_the_least_in_either_order(names, figures, worst):
    assert tune.worst_corner(names, figures) == worst


def test_worst_corner_needs_a_figure_per_corner():
    with pytest.raises(tune.TuneError):
        tune.worst_corner(["tt", "slow"], [53.0])


# PAPER LOOPS

def test_chain_paths_of_integrators_and_resonators():
    integrators = tune.chain_paths(double_integration())
    assert [path.order() for path in integrators] == [1, 2]
    bandpass = loop.Rational.from_polynomials([2.0, 0.0, 1.0], [1.0, 0.0, 2.0, 0.0, 1.0], "z")
    resonators = tune.chain_paths(bandpass)
    assert [path.order() for path in resonators] == [2, 4]
    assert tune.centre_of(bandpass) == pytest.approx(0.25)


def test_tune_from_the_uncompensated_gains_reaches_the_exact_solutions_dr():
    # The start is the zero-delay solution (k0 = 0) at 25 % delay. Every figure uses the same seeds, and the
    # tuned and exact gains are judged again with 256 periodograms and 200 ramps, which the descent never saw.
    filter_z = double_integration()
    settings = dict(osr=64, ibn_runs=32, msa_runs=32, points=16384, steps=50_000)
    result = loop.tune(filter_z, ("nrz",), 0.25, direct=True, iterations=25, step=0.1, **settings)
    branches = tune.paper_branches(filter_z, ("nrz",), 0.25, direct=True)
    exact = loop.solve(filter_z, branches)
    assert np.allclose(result.steps[0].values, [-1.5, -1.0, 0.0], atol=1e-9)

    def judged(values):
        return tune.loop_figure(filter_z, branches, values, 64, 256, 200, 16384, 100_000, 0.0)

    assert judged(result.values) >= judged(exact) - 1.0
    assert judged(result.values) > judged(result.steps[0].values) + 3.0


def test_tune_repeats_for_a_seed_and_moves_with_another():
    settings = dict(iterations=2, ibn_runs=4, msa_runs=4, points=2048, steps=5000)
    first = tune.tune(double_integration(), ("nrz",), 0.25, seed=3, **settings)
    again = tune.tune(double_integration(), ("nrz",), 0.25, seed=3, **settings)
    other = tune.tune(double_integration(), ("nrz",), 0.25, seed=4, **settings)
    assert first == again
    assert first.steps[0].figure != other.steps[0].figure


def test_tune_start_of_the_wrong_length_fails():
    with pytest.raises(tune.TuneError, match="start"):
        tune.tune(double_integration(), ("nrz",), 0.1, start=[1.0])


@pytest.mark.parametrize("pulses, delay, error", [
    (("trz",), 0.1, "unknown pulse"),
    (((0.5, 1.2),), 0.1, "past one period"),
    (("nrz",), -0.1, "delay"),
    ((), 0.1, "at least one pulse"),
])
def test_tune_refuses_bad_pulses_and_delays(pulses, delay, error):
    with pytest.raises((loop.LoopError, tune.TuneError), match=error):
        tune.tune(double_integration(), pulses, delay, iterations=0, ibn_runs=1, msa_runs=1, points=512, steps=100)


# THE CIRCUIT OVER CORNERS

def test_tune_circuit_refuses_unknown_values_and_no_corners():
    circuit = loop.Circuit(1.0, 1.5, 0.1)
    corner = dtsim.Corner("tt", "nrz", "nrz", 0.1, 0.1)
    with pytest.raises(tune.TuneError, match="free values"):
        tune.tune_circuit(circuit, [corner], free=("rz",))
    with pytest.raises(tune.TuneError, match="corner"):
        tune.tune_circuit(circuit, [])


def test_corner_figure_is_the_least_mean_over_corners():
    circuit = loop.solve_circuit(loop.prototype(2, "double-integration"), ("nrz", 0.1), ("nrz", 0.1)).circuit
    exact = dtsim.Corner("exact", "nrz", "nrz", 0.1, 0.1)
    fast = dtsim.Corner("fast", "nrz", "nrz", 0.1, 0.1, 0.85, 0.85)
    least, runs = tune.corner_figure(circuit, [exact, fast], seeds=8)
    means = {name: float(np.mean(np.nan_to_num(item.sndr_db))) for name, item in runs.items()}
    assert least == pytest.approx(min(means.values()))
    assert set(means) == {"exact", "fast"}


# COMMAND

def test_tune_command_prints_each_step(capsys):
    assert tune.main(["--delay", "0.2", "--iterations", "1", "--ibn-runs", "2", "--msa-runs", "2"]) == 0
    text = capsys.readouterr().out
    assert "step" in text and "DR dB" in text and "k1 nrz" in text


@pytest.mark.parametrize("arguments", [["--iterations", "-1"], ["--dac", "trz"], ["--delay", "-0.5"]])
def test_tune_command_fails_on_bad_input(arguments, capsys):
    assert tune.main(arguments + ["--ibn-runs", "2", "--msa-runs", "2"]) == 2
    assert "tinsel tune:" in capsys.readouterr().err
