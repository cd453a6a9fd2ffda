import argparse
import math
import sys
from dataclasses import replace

import numpy as np

from tinsel import dtsim, loop, paper, spectrum, tune
from tinsel.tune import corners_from, noise_per_period

DELAYS = (0.0, 0.1, 0.2, 0.3, 0.35, 0.4, 0.5)


# EQ. (38) OF THE ELD PAPER RECOMPUTED

def integrators():
    return loop.Rational([1.0], ((0j, 2),), "s"), loop.Rational([1.0], ((0j, 1),), "s")


def eq38_branches(delay):
    second, first = integrators()
    return [loop.Branch(second, loop.PULSES["nrz"], delay, "k_n2"),
            loop.Branch(first, loop.PULSES["nrz"], delay, "k_n1"),
            loop.Branch(first, loop.PULSES["hrz"], delay, "k_h1")]


def eq38_rows(delays=(0.1, 0.25, 0.35)):
    """Printed and recomputed coefficients, and the numerator over z (z - 1)**2 that the printed ones give."""
    rows = []
    for delay in delays:
        branches = eq38_branches(delay)
        recomputed = loop.solve(paper.double_integration(), branches)
        printed = paper.eq38(delay)
        total = loop.Rational(np.zeros(1), (), "z")
        for value, branch in zip(printed, branches):
            total = total + value * branch.z()
        numerator, _ = total.coefficients()
        rows.append((delay, printed, tuple(recomputed), numerator))
    return rows


def eq38_lines():
    lines = ["| delay | printed k_n2, k_n1, k_h1 | recomputed k_n2, k_n1, k_h1 | numerator from the printed values |",
             "|---|---|---|---|"]
    for delay, printed, recomputed, numerator in eq38_rows():
        lines.append(f"| {delay:g} | {', '.join(f'{value:.5f}' for value in printed)} "
                     f"| {', '.join(f'{value:.5f}' for value in recomputed)} "
                     f"| {loop.format_polynomial(numerator, 'z')} |")
    lines.append("eq. (7) over z (z - 1)^2 has the numerator -2 z^2 + z")
    return lines


# BANDPASS LOOPS OF THE MULTI-FEEDBACK PAPER

def bandpass_targets():
    """H(z) of the second-order (NTF 1 + z**-2) and fourth-order (eq. 25) fs/4 loops."""
    second = loop.Rational.from_polynomials([1.0], [1.0, 0.0, 1.0], "z")
    fourth = loop.Rational.from_polynomials([2.0, 0.0, 1.0], [1.0, 0.0, 2.0, 0.0, 1.0], "z")
    return {2: second, 4: fourth}


def bits(figure):
    return (figure - 1.76) / 6.02


def bandpass_lines(order, delays=DELAYS, iterations=20, ibn_runs=64, msa_runs=64):
    filter_z = bandpass_targets()[order]
    pulses = ("rz", "hrz")
    names = [branch.name for branch in tune.paper_branches(filter_z, pulses, 0.0)]
    lines = [f"fs/4 bandpass loop of order {order}, rz and hrz, OSR 64, DR from {ibn_runs} periodograms and "
             f"{msa_runs} ramps, at most {iterations} steps",
             "| delay | " + " | ".join(names) + " | DR untuned | DR tuned | steps |",
             "|---" * (len(names) + 4) + "|"]
    for delay in delays:
        result = tune.tune(filter_z, pulses, delay, osr=64, iterations=iterations, ibn_runs=ibn_runs,
                           msa_runs=msa_runs)
        lines.append(f"| {delay:g} | " + " | ".join(f"{value:.4f}" for value in result.values)
                     + f" | {bits(result.steps[0].figure):.2f} bits | {bits(result.figure):.2f} bits "
                     f"| {len(result.steps) - 1} |")
        print(lines[-1], flush=True)
    if order == 4:
        lines.append("printed: eq. (27), zero digital delay, kr2 kr4 kh2 kh4 = "
                     f"{paper.EQ27['kr2']}, {paper.EQ27['kr4']}, {paper.EQ27['kh2']}, {paper.EQ27['kh4']}; "
                     "Table 2, one digital delay, = "
                     f"{paper.TABLE2[('rz', 'hrz')][1][0]}, {paper.TABLE2[('rz', 'hrz')][0][0]}, "
                     f"{paper.TABLE2[('rz', 'hrz')][1][1]}, {paper.TABLE2[('rz', 'hrz')][0][1]}; "
                     "eq. (33), tuned at 0.35 with 11.3 bits, = -1.83, -0.87, 1.89, 0.48")
    else:
        zero, one = paper.TABLE1[("zero", ("rz", "hrz"))], paper.TABLE1[("one", ("rz", "hrz"))]
        lines.append(f"printed: Table 1, zero delay, k rz k hrz = {zero[0]:.5f}, {zero[1]:.5f}; "
                     f"one delay = {one[0]:.5f}, {one[1]:.5f}")
    return lines


# PULSE SETS OF THE PHOTODIODE LOOP

def rz_corner(corner):
    """The same corner with rz DACs: each measured turn-on step s(t), and s(t - 0.5) off, because we assume that
    the return to zero is switched through the same path as the data."""
    from tinsel.delay import value_after, value_before

    shapes = []
    for shape in (corner.dac1, corner.dac2):
        times, values = np.asarray(shape.times), np.asarray(shape.values)
        step_times = np.concatenate(([0.0], times[times < 1.0], [1.0]))
        step_values = np.concatenate(([0.0], values[times < 1.0], [1.0]))
        grid = np.unique(np.round(np.concatenate((step_times, step_times + 0.5)), 12))
        late = np.round(grid - 0.5, 12)  # so that an edge at t and its copy at t + 0.5 meet exactly
        points, levels = [], []
        for side in (value_before, value_after):
            level = side(step_times, step_values, grid) - side(step_times, step_values, late) * (late >= 0)
            levels.append(level)
        for time, before, after in zip(grid, *levels):
            points += [(time, before)] if abs(after - before) < 1e-12 else [(time, before), (time, after)]
        points[0], points[-1] = (points[0][0], 0.0), (points[-1][0], 0.0)
        shapes.append(loop.Piecewise(*zip(*points)))
    return replace(corner, dac1=shapes[0], dac2=shapes[1])


def exact_circuit(noise_transfer, corner, direct=True):
    """The circuit exact at one corner's pulses: with Rz (direct) or without it (rz pulses)."""
    if direct:
        return tune.exact_circuit(noise_transfer, corner)
    (shape1, delay1), (shape2, delay2) = corner.pulses
    square = loop.resonance(loop.loop_filter(noise_transfer))
    trial = loop.Circuit(1.0, 0.0, 0.0, square)
    first, second = trial.paths()
    branches = [loop.Branch(first[0][0], shape1, delay1), loop.Branch(second[0][0], shape2, delay2)]
    # The measured rz pulse still settles past t = 1, so the fit leaves a residual near 1e-5.
    gm, dac2 = -loop.solve(loop.loop_filter(noise_transfer), branches, limit=1e-3)
    return loop.Circuit(gm, dac2, 0.0, square / gm)


def summary_line(name, corner, runs, msa, second):
    stable = runs.sndr_db[np.isfinite(runs.sndr_db)]
    mean, spread, worst = spectrum.summary(stable)
    unstable = runs.sndr_db.size - stable.size
    return (f"| {name} | {corner.name} | {corner.kappa:.3f} | {mean:.2f} | {spread:.2f} | {worst:.2f} "
            f"| {mean - 3 * spread:.2f} | {unstable} | {20 * math.log10(msa):.2f} | {second:.1f} "
            f"| {np.nanmax(runs.peaks['x1']):.2f} "
            f"| {np.nanmax(runs.peaks['xc']):.2f} | {np.nanmax(runs.peaks['x']):.2f} |")


# DAC1 tail noise in band for rz with a 2 I_FS tail, as tune.NRZ_TAIL_NOISE_DBFS for nrz: four slices gated half
# the time.
TAIL_NOISE_DBFS = {"nrz": tune.NRZ_TAIL_NOISE_DBFS, "rz": -71.4}
SETS = ("nrz with Rz", "rz", "nrz without Rz")
MSA_RUNS = 50


def pulse_sets(pulses, factors, skews=None, seeds=100, tune_seeds=40, iterations=15, level_dbfs=-4.0):
    """The three pulse sets over the corners: (name, corners, start, tuned circuit, evaluated runs)."""
    noise_transfer = loop.prototype(2, "spread", 32)
    corners = corners_from(pulses, factors, skews)
    rz = [rz_corner(corner) for corner in corners]
    typical = {corner.name: corner for corner in corners}["tt"]
    typical_rz = {corner.name: corner for corner in rz}["tt"]
    plans = [
        (SETS[0], corners, exact_circuit(noise_transfer, typical), ("dac2", "tz"), "nrz"),
        (SETS[1], rz, exact_circuit(noise_transfer, typical_rz, direct=False), ("dac2",), "rz"),
        (SETS[2], corners, exact_circuit(noise_transfer, dtsim.Corner("ideal", "nrz", "nrz"), direct=False),
         ("dac2",), "nrz"),
    ]
    results = []
    for name, where, start, free, kind in plans:
        noise = noise_per_period(TAIL_NOISE_DBFS[kind])
        tuned, path = tune.tune_circuit(start, where, free, tune_seeds, level_dbfs, dtsim.JITTER, noise,
                                        iterations)
        runs = {}
        for circuit, label in ((start, "exact at tt"), (tuned, "tuned"), (None, "exact at its corner")):
            if circuit is None and name != SETS[0]:
                continue
            for corner in where:
                own = circuit or exact_circuit(noise_transfer, corner).scaled(1 / corner.resistance,
                                                                              1 / corner.capacitance)
                runs[label, corner.name] = dtsim.circuit_runs(own, corner, level_dbfs, seeds, dtsim.JITTER, noise)
                runs[label, corner.name, "msa"] = dtsim.msa(dtsim.circuit_modulator(own, corner), MSA_RUNS)
                runs[label, corner.name, "hd2"] = second_harmonic(own, corner, level_dbfs)
        results.append((name, where, start, tuned, path, runs, noise))
    return results


def pulse_lines(results):
    lines = ["| set | coefficients | corner | kappa | mean dB | sigma dB | worst dB | mean - 3 sigma | unstable "
             "| MSA dBFS | HD2 dBc | peak x1 | peak xc | peak x |", "|---" * 14 + "|"]
    for name, where, start, tuned, path, runs, _ in results:
        for label in ("exact at its corner", "exact at tt", "tuned"):
            for corner in where:
                if (label, corner.name) in runs:
                    lines.append(summary_line(f"{name} | {label}", corner, runs[label, corner.name],
                                              runs[label, corner.name, "msa"], runs[label, corner.name, "hd2"]))
    lines.append("")
    for name, where, start, tuned, path, runs, _ in results:
        for circuit, label in ((start, "exact at tt"), (tuned, "tuned")):
            k2, k1, k0 = circuit.coefficients()
            lines.append(f"{name}, {label}: gm {circuit.gm:.5f}, dac2 {circuit.dac2:.5f}, tz {circuit.tz:.5f}, "
                         f"resonator {circuit.resonator:.5g}, c {circuit.ratio:.5f}; k2 {k2:.5f}, k1 {k1:.5f}, "
                         f"k0 {k0:.5f}")
        lines.append(f"{name}: descent from {path.steps[0].figure:.2f} dB to {path.figure:.2f} dB (least mean over "
                     f"the corners, {len(path.steps) - 1} steps, {path.evaluations} evaluations)")
    return lines


def shifted(corner, offset):
    """The corner with every DAC edge moved by offset periods. An earlier pulse loses the part that would
    fall before the sampling edge, which for the measured steps is their first few picoseconds."""
    if offset >= 0:
        return replace(corner, delay1=corner.delay1 + offset, delay2=corner.delay2 + offset)
    shapes = []
    for shape in (corner.dac1, corner.dac2):
        times = np.maximum(np.asarray(shape.times) + offset, 0.0)
        values = np.asarray(shape.values, dtype=float).copy()
        values[0] = 0.0
        shapes.append(loop.Piecewise(tuple(times), tuple(values)))
    return replace(corner, dac1=shapes[0], dac2=shapes[1])


def margin_lines(results, offsets=(-0.008, 0.02, 0.04), seeds=40, level_dbfs=-4.0):
    """The tuned sets with every DAC edge moved by each offset: least mean SNDR and MSA over the corners."""
    lines = ["| set | extra delay | least mean SNDR | at | least MSA dBFS |", "|---" * 5 + "|"]
    for name, where, _, tuned, _, _, noise in results:
        for offset in (0.0,) + tuple(offsets):
            shifted_corners = [shifted(corner, offset) for corner in where]
            least, runs = tune.corner_figure(tuned, shifted_corners, seeds, level_dbfs, dtsim.JITTER, noise)
            names = list(runs)
            worst = tune.worst_corner(names, [float(np.mean(np.nan_to_num(runs[item].sndr_db))) for item in names])
            msa = min(dtsim.msa(dtsim.circuit_modulator(tuned, corner), MSA_RUNS) for corner in shifted_corners)
            lines.append(f"| {name} | {offset:g} Ts | {least:.2f} dB | {worst} | {20 * math.log10(msa):.2f} |")
    return lines


# Circuits of the two closed-loop transistor runs (benches/closed_loop.sp): the chosen set, and a
# double-integration loop exact for a rectangle delayed by 0.073 Ts.
CHOSEN = loop.Circuit(0.99706, 0.99706 * 1.70634, 0.12444, 0.0032223)
TRANSISTOR_RUNS = {
    "chosen, nrz with Rz, tuned": CHOSEN,
    "double integration, exact at 0.073": loop.Circuit(1.0, 1.4981303464580469, 0.07486965354195296, 0.0),
}


def skew_label(skew):
    return " / ".join(f"{value * dtsim.PERIOD * 1e12:.1f}" for value in np.atleast_1d(skew)) + " ps"


def transistor_lines(pulses, factors, skews=None, seeds=100, level_dbfs=-4.0, corner="tt", loop_skews=None):
    """The DT model of the closed-loop transistor runs at a corner: their measured pulses, no noise and no
    jitter, because the transient has neither, without skew, with the long-hold skew of the pulse file and with
    the skew by run length that the closed-loop runs show."""
    cases = [replace({item.name: item for item in corners_from(pulses, factors)}[corner], skew=0.0)]
    for measured in (skews, loop_skews):
        if measured:
            cases.append({item.name: item for item in corners_from(pulses, factors, measured)}[corner])
    lines = ["| circuit | skew | mean dB | sigma dB | least dB | greatest dB | mean HD2 dBc | peak x1 | peak xc "
             "| peak x |", "|---" * 10 + "|"]
    for name, circuit in TRANSISTOR_RUNS.items():
        for corner in cases:
            runs = dtsim.circuit_runs(circuit, corner, level_dbfs, seeds, jitter=0.0, noise=0.0)
            stable = runs.sndr_db[np.isfinite(runs.sndr_db)]
            mean, spread, least = spectrum.summary(stable)
            second = second_harmonic(circuit, corner, level_dbfs, min(seeds, 20))
            lines.append(f"| {name} | {skew_label(corner.skew)} | {mean:.2f} | {spread:.2f} | {least:.2f} "
                         f"| {np.max(stable):.2f} | {second:.1f} | {np.nanmax(runs.peaks['x1']):.2f} "
                         f"| {np.nanmax(runs.peaks['xc']):.2f} | {np.nanmax(runs.peaks['x']):.2f} |")
    return lines


def second_harmonic(circuit, corner, level_dbfs=-4.0, seeds=20, signal_bin=11, points=4096, settle=128):
    """Power in the bins of the second harmonic against the signal, averaged over seeds, in dBc."""
    modulator = dtsim.circuit_modulator(circuit, corner)
    drive = dtsim.sine(level_dbfs, signal_bin, points, settle)
    ratios = []
    for seed in range(seeds):
        output, first = modulator.run(drive, modulator.random_state(np.random.default_rng(seed)))
        if first >= 0:
            continue
        ratios.append(10 ** (spectrum.sndr(output[settle:], signal_bin, 32, points).hd2_dbc / 10))
    return 10 * math.log10(np.mean(ratios))


# DT MODEL OF THE BLOCK'S CLOSED-LOOP RUNS

LOOP_FILE = "runs/loop_photodiode_400m.toml"
STATES = ("x1", "xc", "x")


def run_figures(runs):
    """SNDR (mean, standard deviation, least), HD2 and HD3 (mean, least, largest) and each state's peak
    (mean, least, greatest) over the stable seeds, and the count of unstable seeds."""
    stable = np.isfinite(runs.sndr_db)
    figures = {"unstable": int(np.sum(~stable))}
    if not np.any(stable):
        return figures
    figures["sndr"] = spectrum.summary(runs.sndr_db[stable])
    for name, values in (("hd2", runs.hd2_dbc), ("hd3", runs.hd3_dbc)):
        figures[name] = float(np.mean(values[stable])), float(np.min(values[stable])), float(np.max(values[stable]))
    for name in STATES:
        peaks = runs.peaks[name][stable]
        figures[name] = float(np.mean(peaks)), float(np.min(peaks)), float(np.max(peaks))
    return figures


def block_cases(pulses, factors, skews, earlier_ps=0.0):
    """(edges, corner) for every corner of factors, in their order: the measured pulses without skew and with
    the long-hold skew, then, when earlier_ps is given, every DAC edge earlier_ps sooner without and with that
    skew, as the schematic's edges are earlier than the extraction's that the pulse file holds."""
    offsets = earlier_ps if isinstance(earlier_ps, dict) else {name: earlier_ps for name in factors}
    for offset in offsets.values():
        if not (math.isfinite(offset) and offset >= 0):
            raise ValueError(f"the edges can be moved earlier by zero or more picoseconds, not {offset}")
    measured = {item.name: item for item in corners_from(pulses, factors, skews)}
    cases = []
    for name in factors:
        if name not in measured:
            raise ValueError(f"the pulses hold no corner {name}, which the limits hold")
        corner = measured[name]
        cases += [("measured", replace(corner, skew=0.0)), ("measured", corner)]
        offset = offsets.get(name, 0.0)
        if offset:
            early = shifted(corner, -offset * 1e-12 / dtsim.PERIOD)
            cases += [(f"{offset:g} ps earlier", replace(early, skew=0.0)), (f"{offset:g} ps earlier", early)]
    return cases


def block_lines(circuit, pulses, factors, skews, seeds=100, level_dbfs=-4.0, earlier_ps=0.0):
    """The DT model of the block's closed-loop transistor runs, with no noise and no jitter, because the
    transient has neither."""
    lines = ["| corner | kappa | edges | skew | SNDR mean, sigma, least (dB) | HD2 mean, least, largest (dBc) "
             "| HD3 mean, least, largest (dBc) | peak x1 mean, least, greatest | peak xc | peak x | unstable |",
             "|---" * 11 + "|"]
    for edges, corner in block_cases(pulses, factors, skews, earlier_ps):
        runs = dtsim.circuit_runs(circuit, corner, level_dbfs, seeds, jitter=0.0, noise=0.0)
        figures = run_figures(runs)
        if "sndr" in figures:
            cells = [", ".join(f"{value:.2f}" for value in figures["sndr"])]
            cells += [", ".join(f"{value:.1f}" for value in figures[name]) for name in ("hd2", "hd3")]
            cells += [", ".join(f"{value:.2f}" for value in figures[name]) for name in STATES]
        else:
            cells = ["-"] * 6
        lines.append(f"| {corner.name} | {corner.kappa:.3f} | {edges} | {skew_label(corner.skew)} | "
                     + " | ".join(cells) + f" | {figures['unstable']} |")
    return lines


def bitstream_lines(paths, settle=128, points=4096, signal_bin=11, osr=32):
    """SNDR, HD2 and HD3 of recorded bitstreams, one value per line, as the closed-loop driver writes them."""
    lines = ["| bitstream | SNDR dB | HD2 dBc | HD3 dBc |", "|---" * 4 + "|"]
    for path in paths:
        bits = np.loadtxt(path, ndmin=1)
        if bits.size < settle + points:
            raise ValueError(f"{path} holds {bits.size} decisions, {settle + points} needed")
        result = spectrum.sndr(bits[settle:settle + points], signal_bin, osr, points)
        lines.append(f"| {path} | {result.sndr_db:.2f} | {result.hd2_dbc:.1f} | {result.hd3_dbc:.1f} |")
    return lines


SKEWS_PS = (0.0, 1.0, 2.0, 3.0, 4.0, 6.0, 8.8)


def skew_lines(pulses, factors, skews=None, seeds=100, level_dbfs=-4.0, loop_skews=None):
    """The chosen circuit at each corner with the DAC edge skew set to each of SKEWS_PS, then to each
    corner's long-hold skew from the pulse file and to its skew by run length in the closed loop."""
    noise = noise_per_period(TAIL_NOISE_DBFS["nrz"])
    lines = ["| skew | corner | mean dB | sigma dB | mean - 3 sigma | HD2 dBc |", "|---" * 6 + "|"]
    cases = [(f"{skew:g} ps", corner, -skew * 1e-12 / dtsim.PERIOD)
             for skew in SKEWS_PS for corner in corners_from(pulses, factors)]
    for label, measured in (("long hold", skews), ("in the loop", loop_skews)):
        if measured:
            cases += [(label, corner, corner.skew) for corner in corners_from(pulses, factors, measured)]
    for label, corner, skew in cases:
        corner = replace(corner, skew=skew)
        runs = dtsim.circuit_runs(CHOSEN, corner, level_dbfs, seeds, dtsim.JITTER, noise, peaks=False)
        mean, spread, _ = spectrum.summary(runs.sndr_db[np.isfinite(runs.sndr_db)])
        lines.append(f"| {label} | {corner.name} | {mean:.2f} | {spread:.2f} | {mean - 3 * spread:.2f} "
                     f"| {second_harmonic(CHOSEN, corner, level_dbfs):.1f} |")
    return lines


TRIM_ERRORS = (0.975, 1.025)  # kappa left by a capacitor trim in 5 % steps


def trim_lines(pulses, factors, skews, seeds=100, level_dbfs=-4.0):
    """Each corner trimmed to its own exact values, with the kappa error that a 5 % trim step leaves."""
    noise_transfer = loop.prototype(2, "spread", 32)
    noise = noise_per_period(TAIL_NOISE_DBFS["nrz"])
    lines = ["| corner | kappa left | mean dB | sigma dB | mean - 3 sigma |", "|---" * 5 + "|"]
    for corner in corners_from(pulses, factors, skews):
        own = exact_circuit(noise_transfer, corner).scaled(1 / corner.resistance, 1 / corner.capacitance)
        for error in TRIM_ERRORS:
            trimmed = replace(corner, capacitance=corner.capacitance * error)
            runs = dtsim.circuit_runs(own, trimmed, level_dbfs, seeds, dtsim.JITTER, noise, peaks=False)
            mean, spread, _ = spectrum.summary(runs.sndr_db[np.isfinite(runs.sndr_db)])
            lines.append(f"| {corner.name} | {error:g} | {mean:.2f} | {spread:.2f} | {mean - 3 * spread:.2f} |")
    return lines


def solved_lines(pulses, factors):
    """solve_circuit at each corner's own measured edges and scale, in nominal values."""
    noise_transfer = loop.prototype(2, "spread", 32)
    lines = ["| corner | DAC1 edge | DAC2 edge | c | tz | resonator | nominal c | nominal tz |", "|---" * 8 + "|"]
    for corner in corners_from(pulses, factors):
        circuit = exact_circuit(noise_transfer, corner)
        lines.append(f"| {corner.name} | {corner.dac1.edge:.4f} | {corner.dac2.edge:.4f} | {circuit.ratio:.5f} "
                     f"| {circuit.tz:.5f} | {circuit.resonator:.5g} | {circuit.ratio / corner.kappa:.5f} "
                     f"| {circuit.tz / corner.kappa:.5f} |")
    return lines


def earlier_offsets(text):
    """PS, or CORNER=PS,... for --earlier."""
    try:
        if "=" not in text:
            return float(text)
        offsets = {}
        for item in text.split(","):
            name, value = item.split("=")
            if not name.strip() or name.strip() in offsets:
                raise ValueError(item)
            offsets[name.strip()] = float(value)
        return offsets
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is neither picoseconds nor CORNER=PS,...") from None


def main(argv=None):
    command = argparse.ArgumentParser(prog="python -m tinsel.study",
                                      description="The runs behind doc/eld_study.md: the bandpass tune table.")
    command.add_argument("part", choices=("bandpass2", "bandpass4", "pulses", "transistor", "block", "skew", "trim",
                                          "bits", "eq38"))
    command.add_argument("files", nargs="*", help="bitstream files of the closed-loop driver, for bits")
    command.add_argument("--iterations", type=int, default=20)
    command.add_argument("--ibn-runs", type=int, default=64)
    command.add_argument("--msa-runs", type=int, default=64)
    command.add_argument("--pulses", default="runs/delay_pulses.txt", help="measured pulses (tinsel delay)")
    command.add_argument("--limits", default="signoff/photodiode_400m.limits.toml", help="corners")
    command.add_argument("--seeds", type=int, default=100)
    command.add_argument("--loop-skews", default="none",
                         help="DAC edge skew by run length from a file of python -m tinsel.closedloop skews "
                         "(runs/loop_skews.txt), or none for the pulse file's long-hold skew at every run length")
    command.add_argument("--corner", default="tt", help="corner of the transistor part")
    command.add_argument("--loop", default=LOOP_FILE, help="loop file of tinsel tune, for block")
    command.add_argument("--earlier", type=earlier_offsets, default=0.0, metavar="PS",
                         help="for block, further cases with every DAC edge PS picoseconds earlier, one figure or "
                         "one for each corner (tt=111.7,slow=127.8,fast=95); 0: none")
    options = command.parse_args(argv)
    if options.part == "eq38":
        print("\n".join(eq38_lines()))
        return 0
    if options.part == "bits":
        print("\n".join(bitstream_lines(options.files)))
        return 0
    if options.part in ("pulses", "transistor", "block", "skew", "trim"):
        from tinsel import closedloop, delay, kit

        pulses = delay.read_pulses(options.pulses)
        skews = delay.read_skews(options.pulses)
        # The pulse file's skew is that of a flip after a long hold. Before the cascode bleeds the loop saw a
        # skew that grew with the run of equal decisions, and the model took it by run length from the
        # closed-loop runs. With the bleeds it is flat within 1 ps and 1 ps to 2.5 ps above the long-hold
        # figure at tt and fast, and the slow run does not finish, so the long-hold skew is the default.
        loop_skews = skews if options.loop_skews == "none" else closedloop.read_skews(options.loop_skews)
        factors = kit.corner_factors(options.limits)
        if options.part == "transistor":
            print("\n".join(transistor_lines(pulses, factors, skews, options.seeds, corner=options.corner,
                                              loop_skews=loop_skews)))
            return 0
        if options.part == "block":
            from tinsel import solution

            circuit = solution.read(options.loop).circuit
            print("\n".join(block_lines(circuit, pulses, factors, skews, options.seeds, earlier_ps=options.earlier)))
            print(f"\n{options.loop}: gm {circuit.gm:.6g}, dac2 {circuit.dac2:.6g}, tz {circuit.tz:.6g}, "
                  f"resonator {circuit.resonator:.6g}; {options.seeds} seeds at -4 dBFS, no noise and no jitter, "
                  f"pulses and long-hold skew of {options.pulses}")
            return 0
        if options.part == "skew":
            print("\n".join(skew_lines(pulses, factors, skews, options.seeds, loop_skews=loop_skews)))
            return 0
        if options.part == "trim":
            print("\n".join(trim_lines(pulses, factors, loop_skews, options.seeds)))
            return 0
        print("\n".join(solved_lines(pulses, factors)), flush=True)
        results = pulse_sets(pulses, factors, loop_skews, options.seeds, iterations=options.iterations)
        print("\n".join(pulse_lines(results)), flush=True)
        print("\n".join(margin_lines(results)))
        return 0
    order = int(options.part[-1])
    lines = bandpass_lines(order, iterations=options.iterations, ibn_runs=options.ibn_runs,
                           msa_runs=options.msa_runs)
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
