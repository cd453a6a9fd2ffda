import argparse
import sys

import numpy as np

from tinsel import dtsim, paper, spectrum
from tinsel.transforms import (PULSES, LoopError, Rational, branch_paths, loop_filter, ntf, prototype, pulse,
                               s_to_z, stf, z_to_s)


def parser():
    command = argparse.ArgumentParser(
        prog="tinsel loop",
        description="Loop filter of a CT delta-sigma modulator: H(s) for a DAC pulse, H(z), NTF and STF with "
                    "that pulse delayed, and IBN, MSA and DR from a discrete-time run.")
    command.add_argument("--order", type=int, default=2, help="loop order, 1 to 3 (default 2)")
    command.add_argument("--ntf", default="double-integration", choices=("double-integration", "spread"),
                         help="NTF zeros at dc, or spread for the OSR (orders 2 and 3)")
    command.add_argument("--dac", nargs="+", default=["nrz"], metavar="PULSE",
                         help="nrz, rz, hrz, or the pulse's edges alpha and beta in periods")
    command.add_argument("--delay", type=float, default=0.0, help="excess loop delay in periods (default 0)")
    command.add_argument("--osr", type=int, default=32, help="oversampling ratio (default 32)")
    command.add_argument("--ibn-runs", type=int, default=256, help="periodograms averaged for IBN (default 256)")
    command.add_argument("--msa-runs", type=int, default=200, help="ramps averaged for MSA (default 200)")
    command.add_argument("--sndr", type=int, default=0, metavar="SEEDS",
                         help="also the SNDR of one 4096-point FFT over this many seeds")
    command.add_argument("--level", type=float, default=-4.0, help="input level of --sndr in dBFS (default -4)")
    command.add_argument("--levels", action="store_true", help="with --sndr, the mean SNDR from -12 to 0 dBFS")
    command.add_argument("--compare", action="store_true",
                         help="the ELD paper's values beside ours, with the sweeps of its Figs. 7 and 12")
    return command


def _dac(words):
    if len(words) == 1:
        return pulse(words[0])
    if len(words) == 2:
        try:
            edges = [float(word) for word in words]
        except ValueError:
            raise LoopError(f"--dac takes a name or two numbers, not {' '.join(words)}") from None
        return pulse(edges)
    raise LoopError(f"--dac takes a name or two numbers, not {' '.join(words)}")


def _decibels(value):
    return f"{20 * np.log10(value):.2f} dB"


def report(order, kind, shape, delay, osr):
    """The loop lines that `tinsel loop` prints, and the s-domain filter."""
    noise_transfer = prototype(order, kind, osr)
    designed = loop_filter(noise_transfer)
    filter_s = z_to_s(designed, shape)
    lines = [
        f"loop: order {order}, {kind} NTF, OSR {osr}, DAC pulse from {shape}, excess delay {delay:g} Ts",
        "",
        f"NTF(z), designed    {noise_transfer}",
        f"H(z), designed      {designed}",
        f"H(s) for the pulse  {filter_s}",
        "",
        f"branch  coefficient  path        H(z) of the path for the pulse from {shape.alpha + delay:g} "
        f"to {shape.beta + delay:g}",
    ]
    delayed = Rational(np.zeros(1), (), "z")
    for name, value, path in branch_paths(filter_s):
        equivalent = s_to_z(path, shape, delay)
        delayed = delayed + value * equivalent
        lines.append(f"{name:<7} {value:<12.6g} {str(path):<11} {equivalent}")
    noise_delayed = ntf(delayed)
    largest = max(abs(pole) for pole, _ in noise_delayed.poles)
    edge = 0.5 / osr
    frequencies = np.linspace(0.0, 0.5, 2001)
    input_path = dtsim.input_filter(filter_s, shape)
    response = np.abs(stf(input_path, delayed, np.concatenate(([1e-4, edge], frequencies[1:]))))
    peak = int(np.argmax(response[2:]))
    lines += [
        "",
        f"H(z), delayed       {delayed}",
        f"NTF(z), delayed     {noise_delayed}",
        f"                    largest pole magnitude {largest:.4f}"
        + ("" if largest < 1 else ", outside the unit circle at unit quantizer gain"),
        f"STF, delayed        input held over each period into the first integrator, G(z) = {input_path}",
        f"                    |STF| {_decibels(response[0])} near dc (1e-4 fs), {_decibels(response[1])} at "
        f"the band edge ({edge:g} fs), peak {_decibels(response[2 + peak])} at {frequencies[1 + peak]:.4g} fs",
    ]
    return lines, filter_s


def figure_lines(figures, osr, ibn_runs, msa_runs):
    unstable = f", {figures.unstable_runs} of {figures.runs} runs unstable" if figures.unstable_runs else ""
    return [
        f"IBN                 {figures.ibn_db:.2f} dB in fs/{2 * osr} ({ibn_runs} Hann periodograms of "
        f"{dtsim.IBN_POINTS} points, zero input, random initial states, window gain in{unstable})",
        f"MSA                 {figures.msa:.3f} ({figures.msa_db:.2f} dB; mean of {msa_runs} ramps from 0 to 1 over "
        f"{dtsim.MSA_STEPS} steps, unstable at |x| > {dtsim.LIMIT:g})",
        f"DR                  {figures.dr_db:.2f} dB, {figures.dr_bits:.2f} bits (MSA - (IBN + 4.26 dB + 3.01 dB))",
    ]


def sndr_lines(modulator, level, seeds, osr, levels):
    def describe(values):
        stable = values[np.isfinite(values)]
        if stable.size == 0:
            return "every run unstable"
        mean, spread, worst = spectrum.summary(stable)
        text = f"mean {mean:.2f} dB, standard deviation {spread:.2f} dB, worst {worst:.2f} dB"
        return text + (f", {values.size - stable.size} runs unstable" if stable.size < values.size else "")

    values = dtsim.sndr_runs(modulator, level, seeds, osr=osr)
    lines = [f"SNDR                {describe(values)} at {level:g} dBFS over {seeds} seeds "
             f"(4096 points, Hann, input in bin 11, 128 settling cycles)"]
    if levels:
        lines.append("level dBFS  mean SNDR dB  unstable runs")
        for step in range(-12, 1):
            values = dtsim.sndr_runs(modulator, float(step), seeds, osr=osr)
            stable = values[np.isfinite(values)]
            mean = f"{np.mean(stable):.2f}" if stable.size else "-"
            lines.append(f"{step:>10}  {mean:>12}  {values.size - stable.size:>13}")
    return lines


def compare_lines(ibn_runs, msa_runs):
    """The ELD paper's values beside ours, with the sweeps of Figs. 7 and 12."""
    osr = paper.SECTION3_OSR
    lowpass = z_to_s(paper.double_integration(), "nrz")
    delays = [round(0.05 * step, 2) for step in range(21)]
    low = dtsim.sweep(lambda delay: dtsim.from_loop(lowpass, PULSES["nrz"], delay), delays + [0.33], osr,
                      ibn_runs, msa_runs)
    band = dtsim.sweep(dtsim.bandpass, delays, osr, ibn_runs, msa_runs, centre=0.25)
    at = {delay: item for delay, item in low}
    in_sweep = [(delay, item) for delay, item in low if delay in delays]

    def picks(results):
        swept = [delay for delay, _ in results]
        return (dtsim.last_delay_above(swept, [item.dr_bits for _, item in results], 12.0),
                dtsim.first_delay(swept, [item.msa < 0.05 for _, item in results]),
                dtsim.first_delay(swept, [item.unstable_runs > 0 for _, item in results]),
                dtsim.first_delay(swept, [item.unstable_runs == item.runs for _, item in results]))

    def delay_text(value):
        return "none" if value is None else f"{value:.2f}"

    twelve, near_zero, unstable, all_unstable = picks(in_sweep)
    section3 = paper.SECTION3
    lines = [
        "Comparison with the ELD paper, not a pass mark: its printed values beside ours.",
        f"double-integration loop, nrz, OSR {osr} (Section III, Fig. 7); ours with {ibn_runs} periodograms and "
        f"{msa_runs} ramps",
        "figure                              paper    tinsel",
        f"IBN at zero delay (dB)             {section3['ibn_db']:>7.2f}  {at[0.0].ibn_db:>8.2f}",
        f"MSA at zero delay                  {section3['msa']:>7.2f}  {at[0.0].msa:>8.3f}",
        f"DR at zero delay (dB)              {section3['dr_db']:>7.2f}  {at[0.0].dr_db:>8.2f}",
        f"DR at 0.33 delay (bits)            {section3['dr_bits_at_33']:>7.1f}  {at[0.33].dr_bits:>8.2f}",
        f"largest delay for 12 bits          {section3['delay_for_12_bits']:>7.2f}  {delay_text(twelve):>8}",
        f"first delay with MSA below 0.05    {section3['delay_msa_near_zero']:>7.2f}  {delay_text(near_zero):>8}",
        f"first delay with an unstable run   {section3['delay_unstable']:>7.2f}  {delay_text(unstable):>8}",
        f"first delay with every run unstable{section3['delay_unstable']:>7.2f}  {delay_text(all_unstable):>8}",
        "",
        "delay  lowpass IBN dB  MSA    DR bits  unstable | bandpass IBN dB  MSA    DR bits  unstable",
    ]
    for (delay, item), (_, other) in zip(in_sweep, band):
        lines.append(f"{delay:5.2f}  {item.ibn_db:14.2f}  {item.msa:5.3f}  {item.dr_bits:7.2f}  {item.unstable_runs:8d}"
                     f" | {other.ibn_db:15.2f}  {other.msa:5.3f}  {other.dr_bits:7.2f}  {other.unstable_runs:8d}")
    section4 = paper.SECTION4
    band_at = dict(band)
    _, _, band_unstable, band_all_unstable = picks(band)
    lines += [
        "",
        f"fs/4 bandpass loop, rz and hrz with the coefficients of eq. (27), OSR {osr} (Section IV, Fig. 12)",
        "figure                              paper    tinsel",
        f"first delay with an unstable run   {section4['delay_unstable']:>7.2f}  {delay_text(band_unstable):>8}",
        f"first delay with every run unstable{section4['delay_unstable']:>7.2f}  {delay_text(band_all_unstable):>8}",
        f"IBN at 0.35 delay (dB)             {section4['ibn_db_at_35']:>7.2f}  {band_at[0.35].ibn_db:>8.2f}",
        f"MSA at 0.35 delay                  {section4['msa_at_35']:>7.2f}  {band_at[0.35].msa:>8.3f}",
        f"DR at 0.35 delay (bits)            {section4['dr_bits_at_35']:>7.1f}  {band_at[0.35].dr_bits:>8.2f}",
    ]
    return lines


def main(argv=None):
    options = parser().parse_args(argv)
    try:
        if options.ibn_runs < 1 or options.msa_runs < 1 or options.sndr < 0:
            raise LoopError("--ibn-runs and --msa-runs take at least 1, --sndr at least 0")
        if options.compare:
            lines = compare_lines(options.ibn_runs, options.msa_runs)
        else:
            shape = _dac(options.dac)
            lines, filter_s = report(options.order, options.ntf, shape, options.delay, options.osr)
            modulator = dtsim.from_loop(filter_s, shape, options.delay)
            lines += figure_lines(dtsim.figures(modulator, options.osr, options.ibn_runs, options.msa_runs),
                                  options.osr, options.ibn_runs, options.msa_runs)
            if options.sndr:
                lines += sndr_lines(modulator, options.level, options.sndr, options.osr, options.levels)
    except (LoopError, ValueError) as error:
        print(f"tinsel loop: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 0
