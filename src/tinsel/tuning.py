import argparse
import os
import sys
from pathlib import Path

import numpy as np

from tinsel import delay, dtsim, kit, solution, spec, spectrum
from tinsel import transforms as loop
from tinsel.tune import FREE, NRZ_TAIL_NOISE_DBFS, TuneError, corners_from, exact_circuit, noise_per_period, \
    tune_circuit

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


def main(argv=None):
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
        names = spec.project_path(specification.path), spec.project_path(options.pulses)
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
    print(f"loop written to {spec.project_path(out)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
