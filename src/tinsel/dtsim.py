import math
from dataclasses import dataclass

import numba
import numpy as np
import scipy.signal

from tinsel import spectrum, transforms as loop

LIMIT = 10.0  # quantizer input magnitude that counts as unstable
IBN_RUNS, IBN_POINTS = 256, 16384
MSA_RUNS, MSA_STEPS = 200, 100_000
WARM_UP = 32  # samples of random input that set a random initial state
WINDOW_DB = 10 * math.log10(1 / spectrum.WINDOW_GAIN)  # 4.26 dB
RMS_DB = 10 * math.log10(2.0)  # 3.01 dB


class SimulationError(ValueError):
    pass


# SAMPLE LOOP

@numba.njit(cache=True)
def _run_compiled(a, b_input, b_output, c, drive, state, levels, limit, stop, b_edge, jitter, memory, skew):
    order = state.shape[0]
    count = drive.shape[0]
    output = np.zeros(count)
    step = 2.0 / (levels - 1)
    first = -1
    next_state = np.empty(order)
    previous = 0.0
    longest = skew.shape[0]
    run = longest
    for index in range(count):
        x = 0.0
        for row in range(order):
            x += c[row] * state[row]
        level = math.floor(x / step + levels / 2.0)
        level = min(max(level, 0.0), levels - 1.0)
        y = (level - (levels - 1) / 2.0) * step
        output[index] = y
        if first < 0 and abs(x) > limit:
            first = index
            if stop:
                break
        change = y - memory * previous
        length = run if memory else 1
        error = change * jitter[index] - 0.5 * skew[length - 1] * abs(change)
        run = min(run + 1, longest) if y == previous else 1
        previous = y
        for row in range(order):
            total = b_input[row] * drive[index] + b_output[row] * y + b_edge[row] * error
            for column in range(order):
                total += a[row, column] * state[column]
            next_state[row] = total
        for row in range(order):
            state[row] = next_state[row]
    return output, first


def _run_numpy(a, b_input, b_output, c, drive, state, levels, limit, stop, b_edge, jitter, memory, skew):
    order = state.shape[0]
    output = np.zeros(drive.shape[0])
    step = 2.0 / (levels - 1)
    first = -1
    previous = 0.0
    run = len(skew)
    for index in range(drive.shape[0]):
        x = 0.0
        for row in range(order):
            x += c[row] * state[row]
        level = min(max(math.floor(x / step + levels / 2.0), 0.0), levels - 1.0)
        y = (level - (levels - 1) / 2.0) * step
        output[index] = y
        if first < 0 and abs(x) > limit:
            first = index
            if stop:
                break
        change = y - memory * previous
        length = run if memory else 1
        error = change * jitter[index] - 0.5 * skew[length - 1] * abs(change)
        run = min(run + 1, len(skew)) if y == previous else 1
        previous = y
        next_state = np.empty(order)
        for row in range(order):
            total = b_input[row] * drive[index] + b_output[row] * y + b_edge[row] * error
            for column in range(order):
                total += a[row, column] * state[column]
            next_state[row] = total
        state[:] = next_state
    return output, first


# EDGE ERRORS

def skew_table(skew):
    """The rising minus falling edge time in periods as a row: one value for every change of the data, or one
    for each length of the run of equal decisions before the change (1, 2, ...), the last also for longer runs."""
    table = np.array(np.atleast_1d(skew), dtype=float)
    if table.ndim != 1 or table.size == 0 or not np.all(np.isfinite(table)):
        raise SimulationError("the edge skew must be a finite value or a row of them by run length")
    return table


def edge_error(output, memory, jitter, skew):
    """The charge error at the DAC edges of each period, as the kernels add it: the change of the data times
    the jitter, less half the skew of the run before the change times the size of the change."""
    output = np.asarray(output, dtype=float)
    table = skew_table(skew)
    previous = np.concatenate(([0.0], output[:-1]))
    change = output - memory * previous
    index = np.arange(output.size)
    starts = np.maximum.accumulate(np.where(np.concatenate(([True], output[1:] != output[:-1])), index, 0))
    run = np.full(output.size, table.size)
    run[1:] = np.minimum(index[1:] - starts[:-1], table.size)
    if not memory:
        run[:] = 1
    return change * np.asarray(jitter, dtype=float) - 0.5 * table[run - 1] * np.abs(change)


# MODULATOR

@dataclass(frozen=True, eq=False)
class Modulator:
    """x = c s, y = Q(x), s' = a s + b_input u + b_output y: the loop X = G U + H Y in state-space form."""

    a: np.ndarray
    b_input: np.ndarray
    b_output: np.ndarray
    c: np.ndarray
    levels: int = 2
    b_edge: np.ndarray = None  # path of the charge error of a late DAC edge
    memory: float = 1.0  # 1 for nrz, whose edges step by y - y_prev; 0 for rz, which steps by y each period
    skew: np.ndarray = None  # rising minus falling edge time in periods, by run length (see edge_error)

    @classmethod
    def from_filters(cls, loop_filter, input_filter, levels=2, edge_filter=None, memory=1.0, skew=0.0):
        """One realisation of [G(z) H(z)] over their common denominator, so the integrators are shared.

        edge_filter is the path of a unit charge at the DAC edges, driven by (y - memory y_prev) times the
        edge's timing error in periods."""
        if levels < 2 or int(levels) != levels:
            raise SimulationError(f"a quantizer has at least 2 levels, not {levels}")
        filters = [("G(z)", input_filter), ("H(z)", loop_filter)]
        if edge_filter is not None:
            filters.append(("E(z)", edge_filter))
        for name, item in filters:
            if item.variable != "z" or not item.poles:
                raise SimulationError(f"{name} must be a z-domain filter with poles")
            if len(item.numerator) - 1 >= item.order():
                raise SimulationError(f"{name} must be strictly proper, so x does not depend on y at once")
        common = loop_filter + input_filter
        if edge_filter is not None:
            common = common + edge_filter
        denominator = common.denominator().real
        numerators = [np.real(item.numerator_over(common.poles)) for _, item in filters]
        numerators = np.array([np.pad(row, (len(denominator) - len(row), 0)) for row in numerators])
        numerators[np.abs(numerators) < 1e-14 * np.max(np.abs(numerators))] = 0.0
        while numerators.shape[1] > 1 and not np.any(numerators[:, 0]):
            numerators = numerators[:, 1:]
        if not (np.all(np.isfinite(numerators)) and np.all(np.isfinite(denominator))):
            raise SimulationError("a filter coefficient is not finite")
        a, b, c, d = scipy.signal.tf2ss(numerators, denominator)
        if np.any(np.abs(d) > 1e-12):
            raise SimulationError("the loop has a direct path from its input or output to x")
        edge = np.ascontiguousarray(c[2]) if edge_filter is not None else np.zeros(len(denominator) - 1)
        return cls(np.ascontiguousarray(a.T), np.ascontiguousarray(c[0]), np.ascontiguousarray(c[1]),
                   np.ascontiguousarray(b[:, 0]), int(levels), edge, float(memory), skew)

    def __post_init__(self):
        if self.b_edge is None:
            object.__setattr__(self, "b_edge", np.zeros(len(self.c)))
        object.__setattr__(self, "skew", skew_table(0.0 if self.skew is None else self.skew))

    @property
    def order(self):
        return len(self.c)

    def run(self, drive, state=None, limit=LIMIT, stop=False, compiled=True, jitter=None):
        """Bitstream for the input sequence, and the index where |x| first exceeded `limit` (-1 if never).

        jitter holds each period's DAC edge error in periods (none by default)."""
        drive = np.ascontiguousarray(drive, dtype=float)
        if drive.ndim != 1 or drive.size == 0 or not np.all(np.isfinite(drive)):
            raise SimulationError("the input must be a non-empty row of finite samples")
        jitter = np.zeros(drive.size) if jitter is None else np.ascontiguousarray(jitter, dtype=float)
        if jitter.shape != drive.shape or not np.all(np.isfinite(jitter)):
            raise SimulationError("the edge jitter must be a row of finite samples as long as the input")
        state = np.zeros(self.order) if state is None else np.array(state, dtype=float)
        if state.shape != (self.order,):
            raise SimulationError(f"the initial state must have {self.order} values")
        kernel = _run_compiled if compiled else _run_numpy
        output, first = kernel(self.a, self.b_input, self.b_output, self.c, drive, state, self.levels,
                               float(limit), bool(stop), self.b_edge, jitter, self.memory, self.skew)
        return output, int(first)

    def random_state(self, generator):
        """The state after WARM_UP samples of input drawn uniformly from -0.5 to 0.5, from rest.

        States drawn directly would have no common scale, because the realisation is a companion form.
        """
        state = np.zeros(self.order)
        drive = generator.uniform(-0.5, 0.5, WARM_UP)
        _run_compiled(self.a, self.b_input, self.b_output, self.c, drive, state, self.levels, LIMIT, False,
                      self.b_edge, np.zeros(WARM_UP), self.memory, self.skew)
        return state


def input_filter(filter_s, shape):
    """G(z) of an input held over each period into the first integrator, at the DAC's mean gain."""
    numerator, _ = filter_s.coefficients()
    gain = -numerator[-1] * shape.area
    return loop.s_to_z(loop.Rational([gain], filter_s.poles, "s"), "nrz", 0.0)


def from_loop(filter_s, shape, delay, levels=2):
    """The modulator of an s-domain loop filter whose DAC pulse is delayed by `delay` periods."""
    return Modulator.from_filters(loop.s_to_z(filter_s, shape, delay), input_filter(filter_s, shape), levels)


def bandpass(delay, levels=2):
    """The fs/4 multi-feedback loop of Fig. 10 of the ELD paper: rz and hrz branches solved for eq. (25)
    at zero delay, then delayed. The input is fed as in the DT prototype, G = -H_BP(z), so the STF is 1 at
    fs/4 with no phase shift at zero delay."""
    omega = math.pi / 2
    second = loop.Rational([omega, 0.0], ((1j * omega, 1), (-1j * omega, 1)), "s")
    fourth = loop.Rational([omega ** 2, 0.0, 0.0], ((1j * omega, 2), (-1j * omega, 2)), "s")
    target = loop.Rational.from_polynomials([2.0, 0.0, 1.0], [1.0, 0.0, 2.0, 0.0, 1.0], "z")
    paths = [(fourth, "rz"), (second, "rz"), (fourth, "hrz"), (second, "hrz")]
    gains = loop.solve(target, [loop.Branch(path, loop.pulse(name)) for path, name in paths])
    filter_z = loop.Rational(np.zeros(1), (), "z")
    for gain, (path, name) in zip(gains, paths):
        filter_z = filter_z + gain * loop.s_to_z(path, name, delay)
    drive = -1.0 * target
    return Modulator.from_filters(filter_z, drive, levels)


# IBN, MSA AND DR

@dataclass(frozen=True)
class Figures:
    ibn_db: float
    msa: float
    unstable_runs: int
    runs: int

    @property
    def msa_db(self):
        return 20 * math.log10(self.msa) if self.msa > 0 else -math.inf

    @property
    def dr_db(self):
        """Eqs. (21) to (23) of the ELD paper."""
        return self.msa_db - (self.ibn_db + WINDOW_DB + RMS_DB)

    @property
    def dr_bits(self):
        return (self.dr_db - 1.76) / 6.02


def ibn(modulator, osr, runs=IBN_RUNS, points=IBN_POINTS, seed=1, centre=0.0, drive=None):
    """In-band noise of averaged Hann periodograms with random initial states, scaled by the window's mean
    square as in Section III-A of the ELD paper. Returns (ibn_db, unstable_runs)."""
    generator = np.random.default_rng(seed)
    drive = np.zeros(points) if drive is None else np.asarray(drive, dtype=float)
    total = np.zeros(points // 2 + 1)
    unstable = 0
    for _ in range(runs):
        output, first = modulator.run(drive, modulator.random_state(generator))
        unstable += first >= 0
        total += spectrum.power_spectrum(output, points)
    power = spectrum.in_band_power(total / runs, osr, centre)
    return 10 * math.log10(power * spectrum.WINDOW_GAIN), unstable


def msa(modulator, runs=MSA_RUNS, steps=MSA_STEPS, seed=2, frequency=0.0):
    """Mean input level at which |x| first exceeds LIMIT on a ramp from 0 to 1 over `steps` samples
    (Section III-B); a run that stays stable counts as 1. A nonzero frequency ramps a sine instead."""
    generator = np.random.default_rng(seed)
    ramp = np.arange(steps) / steps
    drive = ramp if frequency == 0 else ramp * np.cos(2 * np.pi * frequency * np.arange(steps))
    levels = []
    for _ in range(runs):
        _, first = modulator.run(drive, modulator.random_state(generator), stop=True)
        levels.append(ramp[first] if first >= 0 else 1.0)
    return float(np.mean(levels))


def figures(modulator, osr, ibn_runs=IBN_RUNS, msa_runs=MSA_RUNS, points=IBN_POINTS, steps=MSA_STEPS,
            centre=0.0, seed=1):
    """IBN with initial states from `seed` and MSA from `seed` + 1."""
    noise, unstable = ibn(modulator, osr, ibn_runs, points, seed=seed, centre=centre)
    return Figures(noise, msa(modulator, msa_runs, steps, seed=seed + 1, frequency=centre), unstable, ibn_runs)


# SNDR STATISTICS

def sine(level_dbfs, signal_bin, points, settle):
    amplitude = 10 ** (level_dbfs / 20)
    index = np.arange(settle + points)
    return amplitude * np.sin(2 * np.pi * signal_bin * index / points)


def sndr_runs(modulator, level_dbfs=-4.0, seeds=100, points=4096, signal_bin=11, settle=128, osr=32):
    """SNDR of one coherent FFT per seed, each run from its own random initial state; NaN where the
    run went unstable."""
    drive = sine(level_dbfs, signal_bin, points, settle)
    values = np.full(seeds, np.nan)
    for seed in range(seeds):
        output, first = modulator.run(drive, modulator.random_state(np.random.default_rng(seed)))
        if first < 0:
            values[seed] = spectrum.sndr(output[settle:], signal_bin, osr, points).sndr_db
    return values


# PICKS FROM A SWEEP

def first_delay(delays, flags):
    """The least delay whose flag is set, or None."""
    flagged = [delay for delay, flag in zip(delays, flags) if flag]
    return min(flagged) if flagged else None


def last_delay_above(delays, values, threshold):
    """The greatest delay below which every value reaches `threshold`, or None if the least delay misses it."""
    ordered = sorted(zip(delays, values))
    reached = None
    for delay, value in ordered:
        if not value >= threshold:
            break
        reached = delay
    return reached


def sweep(build, delays, osr, ibn_runs=IBN_RUNS, msa_runs=MSA_RUNS, centre=0.0):
    """Figures at each delay for a modulator builder build(delay)."""
    return [(delay, figures(build(delay), osr, ibn_runs, msa_runs, centre=centre)) for delay in delays]


# THE CIRCUIT AT A CORNER

PERIOD = 2.5e-9
JITTER = 1e-12 / PERIOD  # rms clock jitter of every DAC edge, in periods
PHASES = (0.0, 0.25, 0.5, 0.75)  # where the states are read within each period
IMPULSE_WIDTH = 1e-6  # of the narrow pulse that stands for a charge at a DAC edge


@dataclass(frozen=True)
class Corner:
    """A corner of the circuit: each DAC's pulse and delay, and the scale of rppd and cap_cmim."""

    name: str
    dac1: object
    dac2: object
    delay1: float = 0.0
    delay2: float = 0.0
    resistance: float = 1.0
    capacitance: float = 1.0
    skew: object = 0.0  # rising minus falling DAC edge in periods: one value, or one for each run length

    @property
    def kappa(self):
        return self.resistance * self.capacitance

    @property
    def pulses(self):
        return (loop.pulse(self.dac1), self.delay1), (loop.pulse(self.dac2), self.delay2)


def _edge_path(branches):
    """Path of a unit charge at each DAC's edge, through that DAC's branches."""
    total = loop.Rational(np.zeros(1), (), "z")
    narrow = loop.Pulse(0.0, IMPULSE_WIDTH)
    for paths, (shape, delay) in branches:
        for path, value in paths:
            total = total + value / IMPULSE_WIDTH * loop.s_to_z(path, narrow, delay + shape.edge)
    return total


def circuit_modulator(circuit, corner, levels=2):
    """The modulator of a Circuit at a corner, with the DAC edge error path for jitter."""
    scaled = circuit.scaled(corner.resistance, corner.capacitance)
    dac1, dac2 = corner.pulses
    first, second = scaled.paths()
    filter_z = scaled.filter_z(dac1, dac2)
    drive = dac1[0].area * loop.s_to_z(scaled.input_path(), "nrz", 0.0)
    edge = _edge_path([(first, dac1), (second, dac2)])
    # An nrz DAC moves only when the data change; an rz DAC returns to zero, so both its edges move every period.
    memory = 1.0 if dac1[0].area > 0.75 else 0.0
    return Modulator.from_filters(filter_z, drive, levels, edge, memory, corner.skew)


def _filtered(filter_z, sequence):
    numerator, denominator = filter_z.coefficients()
    numerator = np.pad(numerator, (len(denominator) - len(numerator), 0))
    return scipy.signal.lfilter(numerator, denominator, sequence)


def state_paths(circuit, corner):
    """z-domain paths from (DAC1 data, DAC2 data, input) to x1, xc and x, at each phase of PHASES.

    A state read at n + phase is the state at n + 1 of the pulse delayed by a further 1 - phase."""
    scaled = circuit.scaled(corner.resistance, corner.capacitance)
    poles = scaled.denominator()
    (shape1, delay1), (shape2, delay2) = corner.pulses

    def path(*coefficients):
        return loop.Rational(coefficients, poles, "s")

    gm, dac1, dac2, resonator, tz = scaled.gm, scaled.dac1, scaled.dac2, scaled.resonator, scaled.tz
    sources = {  # (DAC1 path, DAC2 path, input path), input scaled to the DAC1 pulse's area
        "x1": (path(-dac1, 0.0), path(resonator * dac2), path(dac1, 0.0)),
        "xc": (path(-gm * dac1), path(-dac2, 0.0), path(gm * dac1)),
        "x": (path(-gm * dac1 * tz, -gm * dac1), path(-dac2 * tz, -dac2, 0.0), path(gm * dac1 * tz, gm * dac1)),
    }
    narrow = loop.Pulse(0.0, IMPULSE_WIDTH)
    paths = {}
    for name, (from_dac1, from_dac2, from_input) in sources.items():
        for phase in PHASES:
            shift = 0.0 if phase == 0 else 1.0 - phase
            edge = (loop.s_to_z(from_dac1, narrow, delay1 + shape1.edge + shift)
                    + loop.s_to_z(from_dac2, narrow, delay2 + shape2.edge + shift)) * (1 / IMPULSE_WIDTH)
            paths[name, phase] = (loop.s_to_z(from_dac1, shape1, delay1 + shift),
                                  loop.s_to_z(from_dac2, shape2, delay2 + shift),
                                  shape1.area * loop.s_to_z(from_input, "nrz", shift), edge)
    return paths


def states(paths, bits, drive, error=None):
    """Each state at every phase: {(name, phase): samples}, from rest. error is the edge error sequence."""
    result = {}
    for (name, phase), (from_dac1, from_dac2, from_input, from_edge) in paths.items():
        total = _filtered(from_dac1, bits) + _filtered(from_dac2, bits) + _filtered(from_input, drive)
        if error is not None:
            total = total + _filtered(from_edge, error)
        result[name, phase] = total if phase == 0 else total[1:]
    return result


@dataclass(frozen=True)
class CircuitRuns:
    sndr_db: np.ndarray  # NaN where a run went unstable
    peaks: dict  # state name: largest magnitude of each run after settling
    hd2_dbc: np.ndarray  # as sndr_db
    hd3_dbc: np.ndarray


def circuit_runs(circuit, corner, level_dbfs=-4.0, seeds=100, jitter=JITTER, noise=0.0, points=4096,
                 signal_bin=11, settle=128, osr=32, levels=2, peaks=True):
    """SNDR, HD2, HD3 and peak states over seeds, each run from rest through WARM_UP samples of random input.

    jitter is the rms error of every DAC edge in periods, noise the rms input-referred DAC1 tail noise of
    one period in full-scale units."""
    if seeds < 1 or jitter < 0 or noise < 0:
        raise SimulationError("circuit runs need one seed or more and jitter and noise of zero or more")
    modulator = circuit_modulator(circuit, corner, levels)
    paths = state_paths(circuit, corner) if peaks else {}
    sine_drive = sine(level_dbfs, signal_bin, points, settle)
    total = WARM_UP + sine_drive.size
    edge_spread = jitter * (1.0 if modulator.memory else math.sqrt(2.0))
    values, second, third = (np.full(seeds, np.nan) for _ in range(3))
    largest = {name: np.full(seeds, np.nan) for name in ("x1", "xc", "x")}
    for seed in range(seeds):
        generator = np.random.default_rng(seed)
        drive = np.concatenate((generator.uniform(-0.5, 0.5, WARM_UP), sine_drive))
        drive = drive + noise * generator.standard_normal(total)
        edges = edge_spread * generator.standard_normal(total)
        output, first = modulator.run(drive, jitter=edges)
        if first >= 0:
            continue
        result = spectrum.sndr(output[WARM_UP + settle:], signal_bin, osr, points)
        values[seed], second[seed], third[seed] = result.sndr_db, result.hd2_dbc, result.hd3_dbc
        error = edge_error(output, modulator.memory, edges, modulator.skew)
        for (name, _), samples in states(paths, output, drive, error).items():
            peak = np.max(np.abs(samples[WARM_UP + settle:]))
            largest[name][seed] = np.fmax(largest[name][seed], peak)
    return CircuitRuns(values, largest, second, third)
