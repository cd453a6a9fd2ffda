import argparse
import math
import os
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from tinsel import delay, dtsim, kit, solution, spec, spectrum, transforms as loop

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
    argv = sys.argv[1:] if argv is None else list(argv)
    if argv and argv[0].endswith(".toml"):
        return main_spec(argv)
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


# THE LOOP OF A SPECIFICATION

TYPICAL = "tt"
LEVEL_DBFS = -4.0  # the level of the SNDR row
LOOP_PULSE, LOOP_COMPENSATION = "nrz", "k0 through Rz"  # the only set whose cells exist


def spec_parser():
    command = argparse.ArgumentParser(
        prog="tinsel tune SPEC",
        description="The loop of a specification, tuned over the corners of its limits file on the measured pulses.")
    command.add_argument("specification", metavar="SPEC", help="specification file (specs/NAME.toml)")
    command.add_argument("--pulses", default=str(spec.ROOT / "runs" / "delay_pulses.txt"), metavar="FILE",
                         help="pulse file of tinsel delay (default runs/delay_pulses.txt)")
    command.add_argument("--out", metavar="FILE", help="loop file to write (default runs/loop_NAME.toml)")
    command.add_argument("--tune-seeds", type=int, default=40, metavar="N", help="seeds per corner in the descent")
    command.add_argument("--seeds", type=int, default=100, metavar="N", help="seeds per corner in the evaluation")
    command.add_argument("--iterations", type=int, default=15, metavar="N", help="iteration limit of the descent")
    return command


def check_loop(specification):
    found = (specification.loop.pulse, specification.loop.compensation)
    if found != (LOOP_PULSE, LOOP_COMPENSATION):
        raise spec.SpecError(f"{specification.path} [loop]: pulse {found[0]} with compensation '{found[1]}'; only "
                             f"{LOOP_PULSE} with '{LOOP_COMPENSATION}' has cells")


def measured_corners(pulse_path, limits_path, source=None):
    """dtsim.Corner of every corner of the limits file, in its order, from the pulses and long-hold skews of
    the pulse file, which must hold exactly those corners."""
    pulses, skews = delay.read_pulses(pulse_path), delay.read_skews(pulse_path)
    factors = kit.corner_factors(limits_path, source)
    missing = [name for name in factors if name not in pulses]
    if missing:
        raise TuneError(f"{pulse_path}: no pulses for corner {missing[0]} of {limits_path}")
    extra = [name for name in pulses if name not in factors]
    if extra:
        raise TuneError(f"{pulse_path}: corner {extra[0]} is not a corner of {limits_path}")
    return corners_from({name: pulses[name] for name in factors}, factors, skews)


def evaluate(circuit, corners, seeds, noise, level_dbfs=LEVEL_DBFS, osr=32):
    """{corner: figures} of solution.FIGURE_KEYS over seeds, unstable runs counted apart."""
    figures = {}
    for corner in corners:
        runs = dtsim.circuit_runs(circuit, corner, level_dbfs, seeds, dtsim.JITTER, noise, osr=osr, peaks=False)
        stable = runs.sndr_db[np.isfinite(runs.sndr_db)]
        if stable.size == 0:
            raise TuneError(f"every one of {seeds} runs at {corner.name} is unstable")
        mean, spread, worst = spectrum.summary(stable)
        figures[corner.name] = {"kappa": corner.kappa, "mean_db": mean, "sigma_db": spread, "worst_db": worst,
                                "mean_minus_3_sigma_db": mean - 3 * spread, "unstable": int(runs.sndr_db.size - stable.size)}
    return figures


def write_solution(path, result, made_from):
    """Writes through a neighbouring file that must read back, so a failed run leaves no partial loop file."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    part = path.with_name(path.name + ".part")
    try:
        solution.write(part, result, made_from)
        solution.read(part)
        os.replace(part, path)
    finally:
        part.unlink(missing_ok=True)


def spec_lines(result, start, path, seeds, level_dbfs=LEVEL_DBFS):
    lines = [f"descent from {path.steps[0].figure:.2f} dB to {path.figure:.2f} dB (least mean over the corners, "
             f"{len(path.steps) - 1} steps, {path.evaluations} evaluations)", "",
             f"{'circuit':14}" + "".join(f"{name:>11}" for name in ("k2", "k1", "k0", "c", "tz", "resonator"))]
    for label, circuit in (("exact at tt", start), ("tuned", result.circuit)):
        values = (*circuit.coefficients(), circuit.ratio, circuit.tz, circuit.resonator)
        lines.append(f"{label:14}" + "".join(f"{value:11.5f}" for value in values[:-1]) + f"{values[-1]:11.4e}")
    lines += ["", f"DAC slices: {result.dac1_slices} DAC1, {result.dac2_slices} DAC2 (ratio {result.ratio:.4g}), "
                  f"Gm2 Ts / C1 = {result.gm2_ts_over_c1:.5f}", "",
              f"{'corner':8}{'kappa':>7}{'mean':>9}{'sigma':>8}{'worst':>9}{'mean - 3 sigma':>16}{'unstable':>10}"
              f"   ({seeds} seeds at {level_dbfs:g} dBFS, dB)"]
    for name, figures in result.corners.items():
        lines.append(f"{name:8}{figures['kappa']:7.3f}{figures['mean_db']:9.2f}{figures['sigma_db']:8.2f}"
                     f"{figures['worst_db']:9.2f}{figures['mean_minus_3_sigma_db']:16.2f}{figures['unstable']:10d}")
    return lines


def main_spec(argv):
    options = spec_parser().parse_args(argv)
    try:
        if options.tune_seeds < 1 or options.seeds < 2 or options.iterations < 0:
            raise TuneError("--tune-seeds takes 1 or more, --seeds 2 or more and --iterations 0 or more")
        specification = spec.read(options.specification)
        delay.check_clock(specification)
        check_loop(specification)
        out = Path(options.out) if options.out else specification.solution_path
        corners = measured_corners(options.pulses, specification.limits)
        osr = specification.loop.osr
        noise_transfer = loop.prototype(specification.loop.order, specification.loop.ntf, osr)
        noise = noise_per_period(NRZ_TAIL_NOISE_DBFS, osr)
        try:
            start = exact_circuit(noise_transfer, {corner.name: corner for corner in corners}[TYPICAL])
            tuned, path = tune_circuit(start, corners, FREE, options.tune_seeds, LEVEL_DBFS, dtsim.JITTER, noise,
                                       options.iterations, osr=osr)
            figures = evaluate(tuned, corners, options.seeds, noise, osr=osr)
        except (loop.LoopError, TuneError, dtsim.SimulationError, spectrum.SpectrumError) as error:
            raise TuneError(f"{specification.path} on {options.pulses}: {error}") from error
        names = delay.project_path(specification.path), delay.project_path(options.pulses)
        result = solution.Solution(*names, tuned, specification.dac1_slices,
                                   spec.dac2_slices(specification.dac1_slices, tuned.ratio), figures)
        write_solution(out, result, f" from {names[0]} and {names[1]}")
    except (spec.SpecError, delay.BenchError, kit.KitError, solution.SolutionError, loop.LoopError, TuneError,
            OSError) as error:
        print(f"tinsel tune: {error}", file=sys.stderr)
        return 2
    print(f"tune: {names[0]} on {names[1]}, {len(corners)} corners, {options.tune_seeds} seeds per corner in the "
          f"descent, at most {options.iterations} iterations")
    print("\n".join(spec_lines(result, start, path, options.seeds)))
    print(f"loop written to {delay.project_path(out)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
