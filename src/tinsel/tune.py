import argparse
import math
import sys
from dataclasses import dataclass, replace

import numpy as np

from tinsel import dtsim, transforms as loop

FLOOR = -1000.0  # figure given to a loop that is unstable at once, so the descent can still compare it
HALVINGS = 4  # line-search trials per iteration
SCALE_FLOOR = 0.5  # least step scale of a value, so a gain that starts at zero can still move


class TuneError(ValueError):
    pass


@dataclass(frozen=True)
class Step:
    values: tuple
    figure: float


@dataclass(frozen=True)
class Tuned:
    values: tuple
    figure: float
    steps: tuple  # the start and every accepted step, with its figure
    evaluations: int


# STEEPEST DESCENT

def descend(score, start, step=0.05, iterations=20, smallest=1e-3, scale=None):
    """Steepest ascent of score(values) from start, as in Section VII-B of the ELD paper.

    The gradient comes from central differences of step times each value's scale, and the move along it
    is halved until the figure improves. A step that finds no improvement halves the step size, and the
    descent ends below `smallest` or after `iterations` steps. The same inputs give the same path.
    """
    start = np.asarray(start, dtype=float)
    if start.ndim != 1 or start.size == 0 or not np.all(np.isfinite(start)):
        raise TuneError("the start must be a row of finite values")
    if iterations < 0 or step <= 0:
        raise TuneError("the descent needs iterations >= 0 and a step > 0")
    scale = np.maximum(np.abs(start), SCALE_FLOOR) if scale is None else np.asarray(scale, dtype=float)
    evaluations = 0

    def figure(values):
        nonlocal evaluations
        evaluations += 1
        value = float(score(values))
        return value if math.isfinite(value) else FLOOR

    values, best = start.copy(), figure(start)
    steps = [Step(tuple(values), best)]
    size = step
    for _ in range(iterations):
        if size < smallest:
            break
        gradient = np.zeros(values.size)
        for index in range(values.size):
            offset = np.zeros(values.size)
            offset[index] = size * scale[index]
            gradient[index] = (figure(values + offset) - figure(values - offset)) / 2
        norm = np.linalg.norm(gradient)
        if norm == 0:
            size /= 2
            continue
        move = gradient / norm * scale
        for trial in range(HALVINGS):
            candidate = values + 2 * size * 0.5 ** trial * move
            value = figure(candidate)
            if value > best:
                values, best = candidate, value
                steps.append(Step(tuple(values), best))
                break
        else:
            size /= 2
    return Tuned(tuple(values), best, tuple(steps), evaluations)


# PAPER LOOPS

def chain_paths(filter_z, shape="nrz"):
    """The feedback paths of a chain of integrators (poles at z = 1) or of resonators (a pole pair on the unit
    circle), innermost first: 1/s, 1/s**2 ... or (w s / (s**2 + w**2))**k."""
    poles = [(pole, multiplicity) for pole, multiplicity in filter_z.poles]
    if all(abs(pole - 1) < 1e-9 for pole, _ in poles):
        order = sum(multiplicity for _, multiplicity in poles)
        return [loop.Rational([1.0], ((0j, k),), "s") for k in range(1, order + 1)]
    upper = [(pole, multiplicity) for pole, multiplicity in poles if pole.imag > 1e-12]
    if len(upper) != 1 or abs(abs(upper[0][0]) - 1) > 1e-9:
        raise TuneError("tune covers integrator chains and single-frequency resonator chains")
    omega = abs(np.angle(upper[0][0]))
    paths = []
    for k in range(1, upper[0][1] + 1):
        numerator = np.zeros(k + 1)
        numerator[0] = omega ** k
        paths.append(loop.Rational(numerator, ((1j * omega, k), (-1j * omega, k)), "s"))
    return paths


def centre_of(filter_z):
    return max(abs(np.angle(pole)) for pole, _ in filter_z.poles) / (2 * math.pi)


def paper_branches(filter_z, pulses, delay, direct=False):
    branches = []
    for shape in pulses:
        for index, path in enumerate(chain_paths(filter_z)):
            branches.append(loop.Branch(path, loop.pulse(shape), delay, f"k{index + 1} {shape}"))
    if direct:
        branches.append(loop.Branch(loop.Rational([1.0], (), "s"), loop.pulse(pulses[0]), delay, f"k0 {pulses[0]}"))
    return branches


def loop_figure(filter_z, branches, values, osr, ibn_runs, msa_runs, points, steps, centre, seed=1):
    """DR of the loop with these branch gains, its input entering as in the DT prototype (G = -H)."""
    total = loop.Rational(np.zeros(1), (), "z")
    for value, branch in zip(values, branches):
        total = total + float(value) * branch.z()
    try:
        modulator = dtsim.Modulator.from_filters(total, -1.0 * filter_z)
    except (dtsim.SimulationError, loop.LoopError):
        return -math.inf
    return dtsim.figures(modulator, osr, ibn_runs, msa_runs, points, steps, centre, seed).dr_db


def tune(filter_z, pulses=("nrz",), delay=0.0, start=None, direct=False, osr=64, iterations=20, step=0.05,
         ibn_runs=64, msa_runs=64, points=dtsim.IBN_POINTS, steps=dtsim.MSA_STEPS, seed=1):
    """Branch gains that maximise DR for DAC pulses delayed by `delay`, by steepest descent.

    Each pulse feeds every path of the chain (integrators or resonators), and `direct` adds a direct path to
    the quantizer on the first pulse. The start defaults to the exact gains at zero delay. The DR of each step
    is in the result's steps, which repeat for the same seed because every DR draws its initial states from it."""
    pulses = (pulses,) if isinstance(pulses, str) else tuple(pulses)
    if not pulses:
        raise TuneError("tune needs at least one pulse")
    branches = paper_branches(filter_z, pulses, delay, direct)
    if start is None:
        start = loop.solve(filter_z, [replace(branch, delay=0.0) for branch in branches])
    start = np.asarray(start, dtype=float)
    if start.shape != (len(branches),):
        raise TuneError(f"the start has {start.size} values for {len(branches)} branches")
    centre = centre_of(filter_z)

    def score(values):
        return loop_figure(filter_z, branches, values, osr, ibn_runs, msa_runs, points, steps, centre, seed)

    return descend(score, start, step, iterations)


# THE CIRCUIT OVER CORNERS

FREE = ("dac2", "tz")
# DAC1 tail noise in band (293 kHz to 6.25 MHz) at 0 dBFS = I_FS**2 / 2 for nrz, benches/dac_tail_noise.sp at the
# slow corner (the largest): two slices of own noise and the shared reference.
NRZ_TAIL_NOISE_DBFS = -73.6


def noise_per_period(dbfs, osr=32):
    """rms white input noise of one period with the same in-band power."""
    return math.sqrt(10 ** (dbfs / 10) * 0.5 * osr)


def corners_from(pulses, kappa_factors, skews=None):
    """dtsim.Corner of each measured corner: its DAC1 and DAC2 pulses, its rppd and cap_cmim factors and the
    up minus down skew of DAC1, whose error dominates in band (one value, or one for each run length)."""
    corners = []
    for name, branches in pulses.items():
        resistance, capacitance = kappa_factors[name]
        shapes = [loop.Piecewise(tuple(times), tuple(values)) for times, values in (branches["dac1"], branches["dac2"])]
        if skews and name not in skews:
            raise ValueError(f"the skews hold no corner {name}, which the pulses hold")
        skew = skews[name]["dac1"] if skews else 0.0
        skew = tuple(float(value) for value in skew) if np.ndim(skew) else skew
        corners.append(dtsim.Corner(name, shapes[0], shapes[1], 0.0, 0.0, resistance, capacitance, skew))
    return corners


def exact_circuit(noise_transfer, corner):
    """The circuit with Rz that is exact at one corner's pulses."""
    (shape1, delay1), (shape2, delay2) = corner.pulses
    return loop.solve_circuit(noise_transfer, (shape1, delay1), (shape2, delay2)).circuit


def corner_figure(circuit, corners, seeds=40, level_dbfs=-4.0, jitter=dtsim.JITTER, noise=0.0, osr=32):
    """The least mean SNDR over the corners, with unstable runs counted as 0 dB, and each corner's runs."""
    runs = {}
    for corner in corners:
        result = dtsim.circuit_runs(circuit, corner, level_dbfs, seeds, jitter, noise, osr=osr, peaks=False)
        runs[corner.name] = result
    means = [float(np.mean(np.nan_to_num(result.sndr_db, nan=0.0))) for result in runs.values()]
    return min(means), runs


def worst_corner(names, figures):
    """The corner with the least figure; the first of equal ones."""
    if not names or len(names) != len(figures):
        raise TuneError("a worst corner needs one figure for each corner")
    index = min(range(len(names)), key=lambda position: (figures[position], position))
    return names[index]


def tune_circuit(start, corners, free=FREE, seeds=40, level_dbfs=-4.0, jitter=dtsim.JITTER, noise=0.0,
                 iterations=20, step=0.05, osr=32):
    """Circuit values that maximise the least mean SNDR over the corners, each with its own pulses and its
    own rppd and cap_cmim scale. Only the values named in `free` move."""
    unknown = [name for name in free if not hasattr(start, name)]
    if unknown or not free:
        raise TuneError(f"free values must be circuit fields, not {', '.join(unknown) or 'none'}")
    if not corners:
        raise TuneError("tune_circuit needs at least one corner")

    def build(values):
        return replace(start, **{name: float(value) for name, value in zip(free, values)})

    def score(values):
        circuit = build(values)
        if circuit.tz < 0 or circuit.dac2 <= 0:
            return -math.inf
        return corner_figure(circuit, corners, seeds, level_dbfs, jitter, noise, osr)[0]

    tuned = descend(score, [getattr(start, name) for name in free], step, iterations)
    return build(tuned.values), tuned


# COMMAND

def parser():
    command = argparse.ArgumentParser(
        prog="tinsel tune",
        description="Feedback gains for delayed DAC pulses by steepest descent on DR (Section VII-B of the ELD "
                    "paper), or the circuit values over the corners of measured pulses.")
    command.add_argument("--order", type=int, default=2, help="loop order of a lowpass loop (default 2)")
    command.add_argument("--ntf", default="double-integration",
                         choices=("double-integration", "spread", "bandpass"),
                         help="the target: a lowpass NTF, or the fs/4 bandpass loop of eq. (25)")
    command.add_argument("--dac", nargs="+", default=["nrz"], metavar="PULSE", help="one or more of nrz, rz, hrz")
    command.add_argument("--delay", type=float, default=0.0, help="excess loop delay in periods (default 0)")
    command.add_argument("--direct", action="store_true", help="add a direct path to the quantizer (k0)")
    command.add_argument("--osr", type=int, default=64, help="oversampling ratio (default 64)")
    command.add_argument("--iterations", type=int, default=20, help="iteration limit (default 20)")
    command.add_argument("--ibn-runs", type=int, default=64, help="periodograms per DR (default 64)")
    command.add_argument("--msa-runs", type=int, default=64, help="ramps per DR (default 64)")
    command.add_argument("--seed", type=int, default=1, help="seed of the initial states of every DR (default 1)")
    return command


def target(kind, order, osr):
    if kind == "bandpass":
        return loop.Rational.from_polynomials([2.0, 0.0, 1.0], [1.0, 0.0, 2.0, 0.0, 1.0], "z")
    return loop.loop_filter(loop.prototype(order, kind, osr))


def main(argv=None):
    options = parser().parse_args(argv)
    try:
        if options.iterations < 0 or options.ibn_runs < 1 or options.msa_runs < 1:
            raise TuneError("--iterations takes 0 or more, --ibn-runs and --msa-runs at least 1")
        filter_z = target(options.ntf, options.order, options.osr)
        tuned = tune(filter_z, tuple(options.dac), options.delay, direct=options.direct, osr=options.osr,
                     iterations=options.iterations, ibn_runs=options.ibn_runs, msa_runs=options.msa_runs,
                     seed=options.seed)
        names = [branch.name for branch in paper_branches(filter_z, options.dac, options.delay, options.direct)]
    except (loop.LoopError, TuneError, dtsim.SimulationError) as error:
        print(f"tinsel tune: {error}", file=sys.stderr)
        return 2
    print(f"tune: {options.ntf} target, DAC {' '.join(options.dac)}, delay {options.delay:g} Ts, OSR {options.osr}, "
          f"DR from {options.ibn_runs} periodograms and {options.msa_runs} ramps")
    print("step  " + "  ".join(f"{name:>10}" for name in names) + "     DR dB  DR bits")
    for index, item in enumerate(tuned.steps):
        print(f"{index:>4}  " + "  ".join(f"{value:>10.5f}" for value in item.values)
              + f"  {item.figure:8.2f}  {(item.figure - 1.76) / 6.02:7.2f}")
    print(f"{tuned.evaluations} DR evaluations")
    return 0


if __name__ == "__main__":
    sys.exit(main())
