import math

import numpy as np
import pytest

from tinsel import spectrum

POINTS = 4096


def sine(amplitude, signal_bin, points=POINTS, harmonic=0.0):
    index = np.arange(points)
    return (amplitude * np.sin(2 * np.pi * signal_bin * index / points)
            + harmonic * np.sin(2 * np.pi * 3 * signal_bin * index / points))


# AGAINST HAND CALCULATIONS

def test_sine_in_white_noise_gives_the_analytic_sndr():
    points, osr, signal_bin, amplitude, sigma = 16384, 2, 1001, 0.5, 0.01
    record = sine(amplitude, signal_bin, points) + np.random.default_rng(7).normal(0.0, sigma, points)
    counted = (points // (2 * osr) + 1) - spectrum.DC_BINS - (2 * spectrum.SIGNAL_BINS + 1)
    analytic = 10 * math.log10((amplitude ** 2 / 2) / (sigma ** 2 * 2 * counted / points))
    assert abs(spectrum.sndr(record, signal_bin, osr, points).sndr_db - analytic) < 0.2


@pytest.mark.parametrize("second, third", [(0.005, 0.0005), (0.0005, 0.005)])
def test_second_and_third_harmonics_read_their_own_amplitude_ratios(second, third):
    index = np.arange(POINTS)
    record = (0.5 * np.sin(2 * np.pi * 11 * index / POINTS) + second * np.sin(2 * np.pi * 22 * index / POINTS)
              + third * np.sin(2 * np.pi * 33 * index / POINTS))
    result = spectrum.sndr(record, 11, 32, POINTS)
    assert math.isclose(result.hd2_dbc, 20 * math.log10(second / 0.5), abs_tol=0.01)
    assert math.isclose(result.hd3_dbc, 20 * math.log10(third / 0.5), abs_tol=0.01)


def test_third_harmonic_reads_its_amplitude_ratio():
    result = spectrum.sndr(sine(0.5, 11, harmonic=0.005), 11, 32, POINTS)
    assert math.isclose(result.hd3_dbc, -40.0, abs_tol=0.01)
    assert math.isclose(result.sndr_db, 40.0, abs_tol=0.01)


def test_coherent_sine_power_is_half_its_square_amplitude():
    assert math.isclose(np.sum(spectrum.power_spectrum(sine(0.7, 100))), 0.245, rel_tol=1e-9)


def test_white_noise_in_band_is_its_share_of_the_power():
    records = [np.random.default_rng(seed).normal(0.0, 1.0, POINTS) for seed in range(64)]
    power = spectrum.in_band_power(spectrum.averaged_periodogram(records), 8)
    share = (POINTS // 16 + 1 - spectrum.DC_BINS) * 2 / POINTS
    assert math.isclose(power, share, rel_tol=0.05)


def test_bandpass_band_is_centred():
    flat = np.ones(POINTS // 2 + 1)
    assert spectrum.in_band_power(flat, 32, centre=0.25) == 2 * (POINTS // 128) + 1


# PICKS

@pytest.mark.parametrize("values", [[55.0, 52.0, 54.0], [52.0, 55.0, 54.0], [54.0, 55.0, 52.0]])
def test_summary_takes_the_least_run_in_any_order(values):
    mean, spread, worst = spectrum.summary(values)
    assert worst == 52.0 and math.isclose(mean, 161 / 3) and spread > 0


# BAD RECORDS

@pytest.mark.parametrize("record, points, message", [
    (sine(0.5, 11)[:4095], POINTS, "4095 samples, not 4096"),
    (np.zeros(POINTS), POINTS, "zero power"),
    (np.full(POINTS, np.nan), POINTS, "not finite"),
    (np.array([]), None, "at least 16"),
    (np.ones((2, POINTS)), None, "one row"),
])
def test_bad_records_fail(record, points, message):
    with pytest.raises(spectrum.SpectrumError, match=message):
        spectrum.sndr(record, 11, 32, points)


@pytest.mark.parametrize("signal_bin", [1, 63, 200])
def test_signal_outside_the_band_fails(signal_bin):
    with pytest.raises(spectrum.SpectrumError, match="not inside the band"):
        spectrum.sndr(sine(0.5, 11), signal_bin, 32, POINTS)


def test_band_must_divide_the_record():
    with pytest.raises(spectrum.SpectrumError, match="do not divide"):
        spectrum.sndr(sine(0.5, 11, 4000), 11, 32)


def test_empty_or_garbled_summaries_fail():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.summary([])
    with pytest.raises(spectrum.SpectrumError):
        spectrum.summary([52.0, math.nan])
    with pytest.raises(spectrum.SpectrumError):
        spectrum.averaged_periodogram([])
