from dataclasses import dataclass

import numpy as np
import scipy.signal

SIGNAL_BINS = 2  # either side of the input bin
DC_BINS = 3  # bins 0 to 2
WINDOW_GAIN = 0.375  # mean square of the Hann window (4.26 dB)


class SpectrumError(ValueError):
    pass


@dataclass(frozen=True)
class Sndr:
    sndr_db: float
    signal: float  # power in the signal bins
    noise: float  # noise and distortion in band, harmonics included
    hd3_dbc: float
    hd2_dbc: float = float("nan")


def check_record(record, points=None):
    record = np.asarray(record, dtype=float)
    if record.ndim != 1 or record.size < 16:
        raise SpectrumError(f"a record must be one row of at least 16 samples, not shape {record.shape}")
    if points is not None and record.size != points:
        raise SpectrumError(f"record has {record.size} samples, not {points}")
    if not np.all(np.isfinite(record)):
        raise SpectrumError("record has a sample that is not finite")
    if not np.any(record):
        raise SpectrumError("record has zero power")
    return record


def power_spectrum(record, points=None):
    """One-sided power per bin of a Hann-windowed record, scaled so that the bins sum to the mean power."""
    record = check_record(record, points)
    window = scipy.signal.windows.hann(record.size, sym=False)
    spectrum = np.abs(np.fft.rfft(window * record)) ** 2 / (record.size * np.sum(window ** 2))
    spectrum[1:(record.size + 1) // 2] *= 2
    return spectrum


def averaged_periodogram(records, points=None):
    """Mean of the power spectra of equal records."""
    records = list(records)
    if not records:
        raise SpectrumError("no records to average")
    return np.mean([power_spectrum(record, points) for record in records], axis=0)


def band_edge(points, osr):
    if osr < 1 or points % (2 * osr):
        raise SpectrumError(f"{points} points do not divide into a band of fs / (2 x {osr})")
    return points // (2 * osr)


def _bins(centre, points):
    """Bins within SIGNAL_BINS of centre, folded into 0 .. points/2."""
    folded = set()
    for offset in range(-SIGNAL_BINS, SIGNAL_BINS + 1):
        index = (centre + offset) % points
        folded.add(min(index, points - index))
    return sorted(folded)


def sndr(record, signal_bin, osr, points=None):
    """Coherent SNDR in the band up to fs / (2 osr): Hann, signal bins +-2, DC bins 0 to 2 left out,
    harmonics counted as distortion."""
    spectrum = power_spectrum(record, points)
    size = len(record)
    edge = band_edge(size, osr)
    if not DC_BINS + SIGNAL_BINS <= signal_bin <= edge - SIGNAL_BINS:
        raise SpectrumError(f"signal bin {signal_bin} is not inside the band of bins {DC_BINS} to {edge}")
    signal_bins = _bins(signal_bin, size)
    band = [index for index in range(DC_BINS, edge + 1) if index not in signal_bins]
    signal = float(np.sum(spectrum[signal_bins]))
    noise = float(np.sum(spectrum[band]))
    if signal <= 0 or noise <= 0:
        raise SpectrumError("the signal bins or the rest of the band hold no power")
    third = float(np.sum(spectrum[_bins(3 * signal_bin, size)]))
    second = float(np.sum(spectrum[_bins(2 * signal_bin, size)]))
    return Sndr(10 * np.log10(signal / noise), signal, noise, 10 * np.log10(max(third, 1e-300) / signal),
                10 * np.log10(max(second, 1e-300) / signal))


def in_band_power(spectrum, osr, centre=0.0):
    """Power in the band of width fs / (2 osr) at dc, DC bins 0 to 2 left out, or centred on `centre`
    (in units of fs)."""
    spectrum = np.asarray(spectrum, dtype=float)
    points = 2 * (len(spectrum) - 1)
    edge = band_edge(points, osr)
    if not centre:
        return float(np.sum(spectrum[DC_BINS:edge + 1]))
    middle = int(round(centre * points))
    return float(np.sum(spectrum[max(middle - edge // 2, 0):middle + edge // 2 + 1]))


def summary(values):
    """Mean, standard deviation and the least value of a set of runs."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise SpectrumError("summary needs finite values")
    return float(np.mean(values)), float(np.std(values, ddof=1)) if values.size > 1 else 0.0, float(np.min(values))
