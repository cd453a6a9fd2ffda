import math

import numpy as np
import pytest

from tinsel import dtsim, loop, paper, spectrum


def double_integration(delay=0.0, levels=2):
    return dtsim.from_loop(loop.z_to_s(paper.double_integration(), "nrz"), loop.pulse("nrz"), delay, levels)


def gain_only(gain):
    """x[n] = gain u[n - 1], with a loop filter that is zero."""
    return dtsim.Modulator.from_filters(loop.Rational([0.0], ((0.5, 1),), "z"), loop.Rational([gain], ((0j, 1),), "z"))


# KERNELS

@pytest.mark.parametrize("build, frequency", [
    (lambda: double_integration(0.35), 0.01),
    (lambda: double_integration(0.0, 17), 0.003),
    (lambda: dtsim.bandpass(0.2), 0.25),
])
def test_compiled_and_numpy_loops_give_the_same_bitstream(build, frequency):
    modulator = build()
    drive = 0.5 * np.sin(2 * np.pi * frequency * np.arange(4000))
    state = modulator.random_state(np.random.default_rng(11))
    compiled = modulator.run(drive, state)
    plain = modulator.run(drive, state, compiled=False)
    assert np.array_equal(compiled[0], plain[0]) and compiled[1] == plain[1]
    assert len(set(compiled[0])) > 1


def test_ideal_loop_realises_its_filters():
    modulator = double_integration()
    drive = np.zeros(50)
    drive[0] = 1.0
    state = np.zeros(modulator.order)
    x_from_input = [modulator.c @ state]
    for sample in drive[:-1]:
        state = modulator.a @ state + modulator.b_input * sample
        x_from_input.append(modulator.c @ state)
    expected = loop.s_to_z(loop.Rational([1.0], ((0j, 2),), "s"), "nrz").impulse(50)
    assert np.allclose(x_from_input, expected)


# INSTABILITY

@pytest.mark.parametrize("gain, first", [(10.001, 1), (9.999, -1)])
def test_instability_starts_just_past_ten(gain, first):
    assert gain_only(gain).run(np.ones(20))[1] == first


def test_msa_agrees_with_long_sines_either_side():
    modulator = double_integration()
    ramp = dtsim.msa(modulator, runs=20)
    generator = np.random.default_rng(5)
    drive = np.sin(2 * np.pi * np.arange(100_000) / 997)
    below = [modulator.run((ramp - 0.05) * drive, modulator.random_state(generator), stop=True)[1] for _ in range(5)]
    above = [modulator.run((ramp + 0.05) * drive, modulator.random_state(generator), stop=True)[1] for _ in range(5)]
    assert all(first < 0 for first in below) and all(first >= 0 for first in above)
    assert 0.85 < ramp < 0.97


def test_sndr_runs_mark_unstable_seeds():
    values = dtsim.sndr_runs(double_integration(), level_dbfs=3.0, seeds=3)
    assert np.all(np.isnan(values))


# FIGURES AGAINST HAND CALCULATIONS

def test_seventeen_level_ibn_follows_the_linear_model():
    points, osr = 16384, 32
    index = np.arange(points)
    drive = 0.3141 + 0.3 * np.sin(2 * np.pi * 6063 * index / points)  # keeps the quantizer busy out of band
    ibn_db, unstable = dtsim.ibn(double_integration(levels=17), osr, runs=8, points=points, drive=drive)
    linear = (0.125 ** 2 / 12) * math.pi ** 4 / (5 * osr ** 5)
    assert unstable == 0
    assert abs(ibn_db - 10 * math.log10(spectrum.WINDOW_GAIN) - 10 * math.log10(linear)) < 1.0


def test_dynamic_range_follows_eq_23():
    figures = dtsim.Figures(ibn_db=-85.06, msa=0.92, unstable_runs=0, runs=256)
    assert math.isclose(figures.dr_db, 77.07, abs_tol=0.01)
    assert math.isclose(figures.dr_bits, (77.07 - 1.76) / 6.02, abs_tol=0.01)


# PICKS FROM A SWEEP

@pytest.mark.parametrize("delays, flags", [([0.2, 0.5, 0.7], [False, True, True]), ([0.7, 0.5, 0.2], [True, True, False])])
def test_first_delay_takes_the_least_flagged_delay(delays, flags):
    assert dtsim.first_delay(delays, flags) == 0.5


def test_first_delay_without_a_flag_is_none():
    assert dtsim.first_delay([0.1, 0.2], [False, False]) is None


@pytest.mark.parametrize("delays, values", [([0.1, 0.2, 0.3, 0.4], [12.6, 12.1, 11.5, 12.2]),
                                            ([0.4, 0.3, 0.2, 0.1], [12.2, 11.5, 12.1, 12.6])])
def test_last_delay_above_stops_at_the_first_miss(delays, values):
    assert dtsim.last_delay_above(delays, values, 12.0) == 0.2


def test_last_delay_above_is_none_when_the_first_misses():
    assert dtsim.last_delay_above([0.0, 0.1], [11.0, 12.5], 12.0) is None


# BAD INPUT

def test_filter_without_poles_fails():
    with pytest.raises(dtsim.SimulationError, match="with poles"):
        dtsim.Modulator.from_filters(loop.Rational([1.0], (), "z"), paper.double_integration())


def test_filter_with_a_direct_path_fails():
    with pytest.raises(dtsim.SimulationError, match="strictly proper"):
        dtsim.Modulator.from_filters(loop.Rational([1.0, 0.0], ((1.0, 1),), "z"), paper.double_integration())


def test_nan_filter_fails():
    with pytest.raises(loop.LoopError, match="not finite"):
        loop.Rational.from_polynomials([math.nan, 1.0], [1.0, -2.0, 1.0], "z")


@pytest.mark.parametrize("drive, state, message", [
    (np.array([0.0, math.nan]), None, "finite"),
    (np.array([]), None, "non-empty"),
    (np.zeros(10), np.zeros(5), "initial state"),
])
def test_bad_run_input_fails(drive, state, message):
    with pytest.raises(dtsim.SimulationError, match=message):
        double_integration().run(drive, state)


def test_one_level_quantizer_fails():
    with pytest.raises(dtsim.SimulationError, match="at least 2 levels"):
        dtsim.Modulator.from_filters(paper.double_integration(), -1.0 * paper.double_integration(), levels=1)


# THE CIRCUIT AT A CORNER

def compensated(delay=0.1, spread=False):
    ntf = loop.prototype(2, "spread" if spread else "double-integration", 32)
    circuit = loop.solve_circuit(ntf, ("nrz", delay), ("nrz", delay)).circuit
    return circuit, dtsim.Corner("tt", "nrz", "nrz", delay, delay)


def test_compiled_and_numpy_loops_agree_with_edge_jitter():
    modulator = dtsim.circuit_modulator(*compensated())
    drive = dtsim.sine(-4.0, 11, 2000, 0)
    jitter = 0.01 * np.random.default_rng(5).standard_normal(drive.size)
    compiled = modulator.run(drive, jitter=jitter)
    plain = modulator.run(drive, jitter=jitter, compiled=False)
    assert np.array_equal(compiled[0], plain[0])
    assert not np.array_equal(compiled[0], modulator.run(drive)[0])


def test_jitter_noise_matches_the_hand_calculation():
    # nrz edges step by y - y_prev = 0 or +-2, so the error of one period is white with power 4 p sigma**2,
    # where p is the share of periods whose data change. The STF is 1 in band, and spectrum.sndr counts
    # bins 3 to 64 without the five signal bins: 57 of the 2048 bins of a 4096-point record.
    sigma, level, points = 0.02, -4.0, 4096
    modulator = dtsim.circuit_modulator(*compensated())
    drive = dtsim.sine(level, 11, points, 128)
    measured, expected = [], []
    for seed in range(40):
        generator = np.random.default_rng(seed)
        state = modulator.random_state(generator)
        jitter = sigma * generator.standard_normal(drive.size)
        late, _ = modulator.run(drive, state, jitter=jitter)
        clean, _ = modulator.run(drive, state)
        with_jitter = spectrum.sndr(late[128:], 11, 32, points)
        without = spectrum.sndr(clean[128:], 11, 32, points)
        measured.append(with_jitter.noise / with_jitter.signal - without.noise / without.signal)
        changes = np.mean(late[129:] != late[128:-1])
        expected.append(4 * changes * sigma ** 2 * 57 / (points / 2) / (10 ** (level / 10) / 2))
    assert 10 * np.log10(np.mean(measured)) == pytest.approx(10 * np.log10(np.mean(expected)), abs=1.0)


@pytest.mark.parametrize("spread", [False, True])
def test_states_rebuilt_from_the_bitstream_give_the_quantizer_input(spread):
    circuit, corner = compensated(0.1, spread)
    modulator = dtsim.circuit_modulator(circuit, corner)
    generator = np.random.default_rng(2)
    drive = np.concatenate((generator.uniform(-0.5, 0.5, dtsim.WARM_UP), dtsim.sine(-4.0, 11, 1000, 0)))
    jitter = 0.001 * generator.standard_normal(drive.size)
    output, first = modulator.run(drive, jitter=jitter)
    assert first < 0
    error = (output - np.concatenate(([0.0], output[:-1]))) * jitter
    rebuilt = dtsim.states(dtsim.state_paths(circuit, corner), output, drive, error)
    x = rebuilt["x", 0.0]
    assert np.array_equal(np.where(x[1:] >= 0, 1.0, -1.0), output[1:])


def test_first_state_moves_one_unit_per_period_of_dac1():
    circuit, corner = compensated(0.0)
    paths = dtsim.state_paths(circuit, corner)
    bits = np.ones(6)
    rebuilt = dtsim.states(paths, bits, np.zeros(6))
    assert np.allclose(np.diff(rebuilt["x1", 0.0][1:]), -1.0)


def test_circuit_runs_report_the_peaks_and_sndr_of_the_ideal_loop():
    circuit, corner = compensated(0.1)
    runs = dtsim.circuit_runs(circuit, corner, seeds=12, jitter=0.0)
    ideal = dtsim.sndr_runs(double_integration(), seeds=12)
    assert abs(np.mean(runs.sndr_db) - np.mean(ideal)) < 1.5
    assert 2.0 < np.max(runs.peaks["x1"]) < 3.5
    assert 3.5 < np.max(runs.peaks["x"]) < 6.5


@pytest.mark.parametrize("seeds, jitter, noise", [(0, 0.0, 0.0), (4, -1e-4, 0.0), (4, 0.0, -1e-4)])
def test_bad_circuit_run_settings_fail(seeds, jitter, noise):
    with pytest.raises(dtsim.SimulationError):
        dtsim.circuit_runs(*compensated(), seeds=seeds, jitter=jitter, noise=noise)


def test_jitter_of_the_wrong_length_fails():
    modulator = dtsim.circuit_modulator(*compensated())
    with pytest.raises(dtsim.SimulationError, match="jitter"):
        modulator.run(np.zeros(10), jitter=np.zeros(9))


def test_rz_corner_moves_both_edges_every_period():
    ntf = loop.prototype(2, "double-integration")
    branches = [loop.Branch(loop.Rational([1.0], ((0j, 2),), "s"), loop.pulse("rz"), 0.1),
                loop.Branch(loop.Rational([1.0], ((0j, 1),), "s"), loop.pulse("rz"), 0.1)]
    k2, k1 = loop.solve(loop.loop_filter(ntf), branches)
    circuit = loop.Circuit(-k2, -k1, 0.0)
    modulator = dtsim.circuit_modulator(circuit, dtsim.Corner("tt", "rz", "rz", 0.1, 0.1))
    assert modulator.memory == 0.0
    assert circuit.gm == pytest.approx(2.0)


def test_compiled_and_numpy_loops_agree_with_edge_skew():
    circuit, corner = compensated()
    modulator = dtsim.circuit_modulator(circuit, dtsim.Corner("tt", "nrz", "nrz", 0.1, 0.1, skew=-0.01))
    drive = dtsim.sine(-4.0, 11, 2000, 0)
    assert np.array_equal(modulator.run(drive)[0], modulator.run(drive, compiled=False)[0])


@pytest.mark.parametrize("skew", [-0.02, 0.02])
def test_edge_skew_shifts_the_mean_output_by_skew_times_the_share_of_changes(skew):
    # Rising edges late by skew / 2 and falling edges early by as much leave each change of the data
    # with an extra -skew |y - y_prev| / 2 of feedback charge, so the loop moves the mean of y by skew p.
    circuit, _ = compensated()
    drive = dtsim.sine(-20.0, 11, 8192, 0)
    plain = dtsim.circuit_modulator(circuit, dtsim.Corner("tt", "nrz", "nrz", 0.1, 0.1))
    skewed = dtsim.circuit_modulator(circuit, dtsim.Corner("tt", "nrz", "nrz", 0.1, 0.1, skew=skew))
    output, _ = skewed.run(drive)
    reference, _ = plain.run(drive)
    changes = np.mean(output[1:] != output[:-1])
    assert np.mean(output) - np.mean(reference) == pytest.approx(skew * changes, rel=0.15)


def test_edge_skew_of_an_rz_dac_is_an_offset_without_second_harmonic():
    ntf = loop.prototype(2, "double-integration")
    branches = [loop.Branch(loop.Rational([1.0], ((0j, 2),), "s"), loop.pulse("rz"), 0.1),
                loop.Branch(loop.Rational([1.0], ((0j, 1),), "s"), loop.pulse("rz"), 0.1)]
    k2, k1 = loop.solve(loop.loop_filter(ntf), branches)
    circuit = loop.Circuit(-k2, -k1, 0.0)
    drive = dtsim.sine(-4.0, 11, 4096, 128)

    def second(skew, pulse):
        modulator = dtsim.circuit_modulator(circuit if pulse == "rz" else compensated()[0],
                                            dtsim.Corner("tt", pulse, pulse, 0.1, 0.1, skew=skew))
        ratios = []
        for seed in range(8):
            output, _ = modulator.run(drive, modulator.random_state(np.random.default_rng(seed)))
            power = spectrum.power_spectrum(output[128:])
            ratios.append(np.sum(power[20:25]) / np.sum(power[9:14]))
        return 10 * np.log10(np.mean(ratios))

    assert second(-0.01, "nrz") > second(0.0, "nrz") + 10.0
    assert abs(second(-0.01, "rz") - second(0.0, "rz")) < 3.0


# SKEW BY RUN LENGTH

def test_edge_error_takes_the_skew_of_the_run_before_each_change():
    output = np.array([1.0, 1.0, -1.0, 1.0, 1.0, 1.0, -1.0, -1.0, 1.0])
    error = dtsim.edge_error(output, 1.0, np.zeros(output.size), (-0.01, -0.02, -0.03))
    # The first decision steps by 1 from a DAC taken as held for long, so it takes the last entry.
    assert error == pytest.approx([0.015, 0.0, 0.02, 0.01, 0.0, 0.0, 0.03, 0.0, 0.02])


def test_edge_error_of_an_rz_dac_takes_the_first_entry():
    output = np.array([1.0, 1.0, -1.0, -1.0])
    error = dtsim.edge_error(output, 0.0, np.zeros(4), (-0.01, -0.03))
    assert error == pytest.approx([0.005] * 4)


@pytest.mark.parametrize("skew", [(), (0.01, math.nan), ((0.01, 0.02),)])
def test_a_garbled_skew_table_fails(skew):
    with pytest.raises(dtsim.SimulationError, match="edge skew"):
        dtsim.skew_table(skew)


def test_compiled_and_numpy_loops_agree_with_skew_by_run_length():
    circuit, _ = compensated()
    modulator = dtsim.circuit_modulator(circuit, dtsim.Corner("tt", "nrz", "nrz", 0.1, 0.1,
                                                              skew=(-0.002, -0.006, -0.01)))
    drive = dtsim.sine(-4.0, 11, 2000, 0)
    assert np.array_equal(modulator.run(drive)[0], modulator.run(drive, compiled=False)[0])


def test_a_table_of_equal_skews_is_the_single_skew():
    circuit, _ = compensated()
    drive = dtsim.sine(-4.0, 11, 2000, 0)
    single = dtsim.circuit_modulator(circuit, dtsim.Corner("tt", "nrz", "nrz", 0.1, 0.1, skew=-0.004))
    table = dtsim.circuit_modulator(circuit, dtsim.Corner("tt", "nrz", "nrz", 0.1, 0.1, skew=(-0.004,) * 4))
    assert np.array_equal(single.run(drive)[0], table.run(drive)[0])


@pytest.mark.parametrize("table", [(-0.04, -0.002), (-0.002, -0.04)])
def test_skew_by_run_length_shifts_the_mean_output_by_its_mean_charge(table):
    # The loop cancels the mean of the edge error, so the mean of y moves by minus that mean. The share of
    # changes after a single decision differs from the share after longer runs, so a table read the wrong
    # way round gives another shift.
    circuit, _ = compensated()
    drive = dtsim.sine(-12.0, 11, 8192, 0)
    plain = dtsim.circuit_modulator(circuit, dtsim.Corner("tt", "nrz", "nrz", 0.1, 0.1))
    skewed = dtsim.circuit_modulator(circuit, dtsim.Corner("tt", "nrz", "nrz", 0.1, 0.1, skew=table))
    output, _ = skewed.run(drive)
    reference, _ = plain.run(drive)
    expected = -np.mean(dtsim.edge_error(output, 1.0, np.zeros(output.size), table))
    reversed_table = -np.mean(dtsim.edge_error(output, 1.0, np.zeros(output.size), table[::-1]))
    assert abs(expected - reversed_table) > 0.2 * abs(expected)
    assert np.mean(output) - np.mean(reference) == pytest.approx(expected, rel=0.05)


def test_circuit_runs_keep_the_harmonics_of_each_seed():
    circuit, _ = compensated(0.1)
    corner = dtsim.Corner("tt", "nrz", "nrz", 0.1, 0.1, skew=0.004)
    runs = dtsim.circuit_runs(circuit, corner, seeds=3, jitter=0.0, peaks=False)
    seed = 2
    generator = np.random.default_rng(seed)
    drive = np.concatenate((generator.uniform(-0.5, 0.5, dtsim.WARM_UP), dtsim.sine(-4.0, 11, 4096, 128)))
    output, first = dtsim.circuit_modulator(circuit, corner).run(drive)
    assert first < 0
    expected = spectrum.sndr(output[dtsim.WARM_UP + 128:], 11, 32, 4096)
    assert runs.sndr_db[seed] == pytest.approx(expected.sndr_db, rel=1e-12)
    assert runs.hd2_dbc[seed] == pytest.approx(expected.hd2_dbc, rel=1e-12)
    assert runs.hd3_dbc[seed] == pytest.approx(expected.hd3_dbc, rel=1e-12)
    assert np.all(np.isfinite(runs.hd2_dbc)) and len(set(runs.hd2_dbc)) == 3


def test_an_unstable_seed_has_no_sndr_and_no_harmonics():
    # At -1 dBFS some seeds of this loop stay stable and some do not.
    runs = dtsim.circuit_runs(*compensated(), level_dbfs=-1.0, seeds=4, jitter=0.0)
    unstable = np.isnan(runs.sndr_db)
    assert 0 < np.sum(unstable) < 4
    assert np.array_equal(np.isnan(runs.hd2_dbc), unstable) and np.array_equal(np.isnan(runs.hd3_dbc), unstable)
    assert np.array_equal(np.isnan(runs.peaks["x"]), unstable)
