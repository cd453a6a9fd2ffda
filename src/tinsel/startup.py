"""The start-up runs of the block.

The bias run: vcc, the clock and the photocurrents run throughout; ibias starts at its value, is taken to zero,
held there and brought back linearly, and the run goes on for AFTER cycles. The ramp run: vcc rises from zero,
with ibias, the clock levels and the input currents in proportion to it. Each prints the largest VCE of any
npn13G2 over the whole run and over its stretches (at zero and rising, or the ramp), and the last cycles'
decisions and states, which show whether the loop came back.
"""

import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from tinsel import spice
from tinsel import sndr

PERIOD = sndr.PERIOD
NORMAL = 20  # cycles at full bias before ibias falls
FALL = 5e-9  # s, ibias to zero
ZERO = 200e-9  # s held at zero
RISE = 1e-6  # s, linear rise back to BIAS_CURRENT
AFTER = 200  # cycles at full bias after the rise
LEVEL = -6.0  # dBFS of the sine on the photocurrents
CLOCK_EDGE = 50e-12
CLOCK_RESISTANCE = 400.0  # ohm in series with each clock source
LAST = 100  # cycles at the end whose decisions and states are printed


@dataclass(frozen=True)
class Timeline:
    """What the run does and when: ibias points (time, A) with vcc steady, or a supply ramp from zero of ramp
    seconds; the stretches whose largest VCE is printed as vce_NAME_v; and the stop (s)."""
    bias: tuple
    ramp: float
    spans: dict
    stop: float


def timeline(fall=FALL, zero=ZERO, rise=RISE, normal=NORMAL, after=AFTER):
    """ibias at its value for normal cycles, to zero in fall, held for zero, back over rise, then after cycles."""
    if min(fall, rise) <= 0 or zero < 0 or normal < 1 or after < LAST:
        raise sndr.BenchError(f"a start-up run needs a fall and a rise, a hold of zero or more, one normal cycle "
                              f"and at least {LAST} cycles after: {fall:g} s, {rise:g} s, {zero:g} s, {normal}, "
                              f"{after}")
    start = sndr.edge_time(normal - 1) + 0.5 * PERIOD  # between two sampling edges
    at_zero, rising = start + fall, start + fall + zero
    back = rising + rise
    points = ((0.0, sndr.BIAS_CURRENT), (start, sndr.BIAS_CURRENT), (at_zero, 0.0), (rising, 0.0),
              (back, sndr.BIAS_CURRENT))
    spans = {"bias_zero": (at_zero, rising), "bias_rising": (rising, back)}
    return Timeline(points, 0.0, spans, back + after * PERIOD)


def ramp_timeline(ramp, after=AFTER):
    """vcc from zero to its value over ramp, ibias, the clock and the inputs in proportion, then after cycles."""
    if ramp <= 0 or after < LAST:
        raise sndr.BenchError(f"a supply ramp needs a time above zero and at least {LAST} cycles after: {ramp:g} s, "
                              f"{after}")
    return Timeline((), ramp, {"supply_ramp": (0.0, ramp)}, ramp + after * PERIOD)


def cycles_of(line):
    """Decisions in the run: every sampling edge before the stop, less the one whose reading falls after it."""
    return int(math.floor((line.stop - sndr.FIRST_EDGE) / PERIOD)) - 1


def run_of(line, level=LEVEL):
    return sndr.Run(level=level, settle=0, total=cycles_of(line), edge=CLOCK_EDGE, clock_resistance=CLOCK_RESISTANCE,
                    bias=line.bias, ramp=line.ramp)


def vce_fields(netlist, line):
    return {"VCE": sndr.vce_lines(netlist.probes, (("", None), *((f"_{name}", span)
                                                               for name, span in line.spans.items())))}


def last_decisions(time, columns, cycles, last=LAST):
    """How many of the last decisions were read clear of zero while clkp was low (each should be)."""
    reading = sndr.FIRST_EDGE + (np.arange(cycles - last, cycles) + 1 + sndr.SAMPLE_AFTER) * PERIOD
    if reading[-1] > time[-1]:
        raise sndr.BenchError(f"the waveform ends at {time[-1]:.6g} s, before the last reading at {reading[-1]:.6g} s")
    clock = np.interp(reading, time, columns["clk"])
    out = np.interp(reading, time, columns["out"])
    return int(np.count_nonzero((clock < 0) & (np.abs(out) >= sndr.OUTPUT_LEVEL)))


def measure(run, bench, netlist, line):
    def figures(time, columns, log_text):
        whole = spice.read_vce(log_text, netlist.probes)
        results = {"vce_max_v": whole[0]}
        where = [f"whole run at {whole[1]}"]
        for name in line.spans:
            value, device = spice.read_vce(log_text, netlist.probes, f"_{name}")
            results[f"vce_{name}_v"] = value
            where.append(f"{name.replace('_', ' ')} at {device}")
        start = sndr.edge_time(run.cycles - LAST)
        results["last_peak_x1"], results["last_peak_xc"], _ = sndr.peaks(time, columns, bench, start)
        results["last_decisions"] = float(last_decisions(time, columns, run.cycles))
        results["last_of"] = float(LAST)
        results["cycles"] = float(run.cycles)
        results["time_points"] = float(time.size)
        return results, np.zeros(0, dtype=int), "; ".join(where)
    return figures


def simulate(setup, folder, line, attempts=sndr.ATTEMPTS):
    run = run_of(line)
    return sndr.simulate(run, setup.bench, setup.netlist, setup.header, setup.vdd, folder, setup.spiceinit, attempts,
                         "startup", vce_fields(setup.netlist, line), measure(run, setup.bench, setup.netlist, line))


def report(outcome):
    return sndr.report(outcome).replace("* largest VCE at whole run", "* largest VCE: whole run", 1)


def parse(argv):
    parser = sndr.run_parser("python -m tinsel.startup", "Start-up run of the block: ibias taken to zero, held "
                             "there and brought back, with vcc, the clock and the photocurrents running.")
    parser.add_argument("--zero", type=float, default=ZERO, help="s held at zero")
    parser.add_argument("--rise", type=float, default=RISE, help="s of the linear rise")
    parser.add_argument("--ramp", type=float, help="s of a supply ramp from zero, in place of the ibias steps")
    parser.add_argument("--name", default="startup", help="the run's name in its record (letters, digits and _)")
    args = parser.parse_args(argv)
    if not sndr.RUN_NAME.fullmatch(args.name):
        parser.error(f"--name {args.name}: lower-case letters, digits and _ only")
    args.attempts = sndr.attempts_of(parser, args)
    return args


def main(argv=None):
    """Own runs, or the sign-off bench when SIGNOFF_DIR is set and no arguments are given."""
    argv = sys.argv[1:] if argv is None else list(argv)
    if not argv and "SIGNOFF_DIR" in os.environ:
        return main_signoff(os.environ)
    args = parse(argv)
    try:
        line = ramp_timeline(args.ramp) if args.ramp else timeline(zero=args.zero, rise=args.rise)
        setup = sndr.prepare(args.corner, args.out, args.spec, args.netlist)
        outcome = simulate(setup, args.out, line, args.attempts)
    except sndr.FAILURES as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    text = report(outcome)
    (Path(args.out) / sndr.FIGURES).write_text(f"{args.name} {args.corner}\n{text}\n")
    print(text)
    return 0


def main_signoff(environment):
    """The bench that signoff runs at each corner, on the netlist it hands over."""
    try:
        folder = Path(environment["SIGNOFF_DIR"])
        header = Path(environment["SIGNOFF_HEADER"])
        netlist = Path(environment["SIGNOFF_NETLIST"])
        vdd = float(environment["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"startup: {error} is not set or not a number; run this bench through signoff", file=sys.stderr)
        return 2
    pdk_root = Path(environment.get("PDK_ROOT", "/opt/pdk"))
    try:
        spec, bench = sndr.setting(sndr.SPEC, pdk_root)
        setup = sndr.Setup(spec, bench, sndr.read_block(netlist, spec.cell), header, vdd,
                           pdk_root / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit")
        outcome = simulate(setup, folder, timeline())
    except sndr.FAILURES as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    print(report(outcome))
    return 0


if __name__ == "__main__":
    sys.exit(main())
