"""The start-up runs of the block.

The bias run: vcc, the clock and the photocurrents run throughout; ibias starts at its value, is taken to zero,
held there and brought back linearly, and the run goes on for AFTER cycles. The power-up run: vcc rises from
zero with the clock's levels following it, and ibias comes after it. The idle runs: vcc, the clock and the
photocurrents run with ibias at zero in the operating point, and ibias is given back. The ramp run: vcc rises
from zero, with ibias and the clock levels in proportion to it. Each prints the largest VCE of any npn13G2 over
the whole run and over its stretches, and the last cycles' decisions and states, which show whether the loop
came back.
"""

import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from tinsel import spice
from tinsel import sndr

PERIOD = sndr.PERIOD
NORMAL = 100  # cycles at full bias before ibias falls; the sine then draws more from iinn than from iinp
FALL = 5e-9  # s, ibias to zero
ZERO = 200e-9  # s held at zero
RISE = 1e-6  # s, linear rise back to BIAS_CURRENT
STEP = 5e-9  # s, ibias given back at once
POWERUP_RAMP = 2e-6  # s, vcc from zero in the power-up run
IDLE = 20  # cycles of the idled block before ibias comes back
AFTER = 200  # cycles at full bias after the rise
LEVEL = -6.0  # dBFS of the sine on the photocurrents
CLOCK_EDGE = 50e-12
CLOCK_RESISTANCE = 400.0  # ohm in series with each clock source
LAST = 100  # cycles at the end whose decisions and states are printed


@dataclass(frozen=True)
class Timeline:
    """What the run does and when: ibias points (time, A), a supply ramp from zero of ramp seconds (0: none;
    without points ibias follows vcc), the stretches whose largest VCE is printed as vce_NAME_v, and the stop
    (s)."""
    bias: tuple
    ramp: float
    spans: dict
    stop: float


def checked(after, zero=0.0, **times):
    """A run needs each of times above zero, a hold of zero or more and at least LAST cycles after."""
    if after < LAST or zero < 0 or any(value <= 0 for value in times.values()):
        raise sndr.BenchError(f"a start-up run needs {', '.join(times)} above zero, a hold of zero or more and at "
                              f"least {LAST} cycles after: {', '.join(f'{value:g}' for value in times.values())}, "
                              f"{zero:g} s, {after}")


def timeline(fall=FALL, zero=ZERO, rise=RISE, normal=NORMAL, after=AFTER):
    """ibias at its value for normal cycles, to zero in fall, held for zero, back over rise, then after cycles."""
    checked(after, zero, fall=fall, rise=rise, normal=normal)
    start = sndr.edge_time(normal - 1) + 0.5 * PERIOD  # between two sampling edges
    at_zero, rising = start + fall, start + fall + zero
    back = rising + rise
    points = ((0.0, sndr.BIAS_CURRENT), (start, sndr.BIAS_CURRENT), (at_zero, 0.0), (rising, 0.0),
              (back, sndr.BIAS_CURRENT))
    spans = {"bias_zero": (at_zero, rising), "bias_rising": (rising, back)}
    return Timeline(points, 0.0, spans, back + after * PERIOD)


def powerup_timeline(ramp=POWERUP_RAMP, zero=ZERO, rise=RISE, after=AFTER):
    """vcc from zero over ramp with ibias at zero, ibias held there for zero more, back over rise, then after
    cycles."""
    checked(after, zero, ramp=ramp, rise=rise)
    rising = ramp + zero
    back = rising + rise
    points = ((0.0, 0.0), (rising, 0.0), (back, sndr.BIAS_CURRENT))
    spans = {"supply_ramp": (0.0, ramp), "bias_zero": (ramp, rising), "bias_rising": (rising, back)}
    return Timeline(points, ramp, spans, back + after * PERIOD)


def idle_timeline(rise=RISE, idle=IDLE, after=AFTER):
    """ibias at zero in the operating point and for idle cycles, back over rise, then after cycles."""
    checked(after, rise=rise, idle=idle)
    rising = sndr.edge_time(idle - 1) + 0.5 * PERIOD
    back = rising + rise
    points = ((0.0, 0.0), (rising, 0.0), (back, sndr.BIAS_CURRENT))
    return Timeline(points, 0.0, {"bias_zero": (0.0, rising), "bias_rising": (rising, back)}, back + after * PERIOD)


def ramp_timeline(ramp, after=AFTER):
    """vcc from zero to its value over ramp, ibias and the clock in proportion, then after cycles."""
    checked(after, ramp=ramp)
    return Timeline((), ramp, {"supply_ramp": (0.0, ramp)}, ramp + after * PERIOD)


# The runs of each sign-off bench: (label of its figures, timeline); one run's figures stand unlabelled, and
# the idle bench prints the larger VCE of its two runs as its own.
BENCHES = {"startup": (("", timeline()),),
           "powerup": (("", powerup_timeline()),),
           "idle": (("rise", idle_timeline()), ("step", idle_timeline(STEP)))}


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


def report(outcome, label=""):
    """The figures as 'name = value' lines, each name after label_ where a label is given."""
    text = sndr.report(outcome).replace("* largest VCE at whole run", "* largest VCE: whole run", 1)
    if not label:
        return text
    return "\n".join(line if line.startswith("*") else f"{label}_{line}" for line in text.splitlines())


def bench_report(outcomes):
    """A bench's figures from its runs' (label, Outcome): one run's as they are; for several, each run's under
    its label, after the largest VCE of them all and where it was."""
    if len(outcomes) == 1:
        return report(outcomes[0][1])
    worst_label, worst = max(outcomes, key=lambda pair: pair[1].results["vce_max_v"])
    lines = [f"vce_max_v = {worst.results['vce_max_v']:.6g}", f"* largest VCE of the runs: {worst_label}"]
    return "\n".join(lines + [report(outcome, label) for label, outcome in outcomes])


def parse(argv):
    parser = sndr.run_parser("python -m tinsel.startup", "Start-up run of the block: ibias taken to zero, held "
                             "there and brought back, with vcc, the clock and the photocurrents running; or a "
                             "power-up, an idled block's return or a supply ramp.")
    parser.add_argument("--zero", type=float, default=ZERO, help="s held at zero (after vcc is up in a power-up)")
    parser.add_argument("--rise", type=float, default=RISE, help="s of the linear rise of ibias")
    kind = parser.add_mutually_exclusive_group()
    kind.add_argument("--ramp", type=float, help="s of a supply ramp from zero that ibias follows, in place of the "
                      "ibias steps")
    kind.add_argument("--powerup", type=float, help="s of a supply ramp from zero with ibias at zero, which comes "
                      "back --zero after vcc is up")
    kind.add_argument("--idle", action="store_true", help="ibias at zero in the operating point, then back")
    parser.add_argument("--name", default="startup", help="the run's name in its record (letters, digits and _)")
    args = parser.parse_args(argv)
    if not sndr.RUN_NAME.fullmatch(args.name):
        parser.error(f"--name {args.name}: lower-case letters, digits and _ only")
    args.attempts = sndr.attempts_of(parser, args)
    return args


def timeline_of(args):
    if args.ramp:
        return ramp_timeline(args.ramp)
    if args.powerup:
        return powerup_timeline(args.powerup, args.zero, args.rise)
    if args.idle:
        return idle_timeline(args.rise)
    return timeline(zero=args.zero, rise=args.rise)


def main(argv=None):
    args = parse(sys.argv[1:] if argv is None else list(argv))
    try:
        line = timeline_of(args)
        setup = sndr.prepare(args.corner, args.out, args.spec, args.netlist)
        outcome = simulate(setup, args.out, line, args.attempts)
    except sndr.FAILURES as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    text = report(outcome)
    (Path(args.out) / sndr.FIGURES).write_text(f"{args.name} {args.corner}\n{text}\n")
    print(text)
    return 0


def main_signoff(environment, bench):
    """The sign-off bench named bench (a key of BENCHES), at one corner on the netlist that signoff hands over;
    several runs of a bench each have a folder of their own."""
    if bench not in BENCHES:
        print(f"startup: no bench {bench!r}; the benches are {', '.join(BENCHES)}", file=sys.stderr)
        return 2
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
        spec, bench_setting = sndr.setting(sndr.SPEC, pdk_root)
        setup = sndr.Setup(spec, bench_setting, sndr.read_block(netlist, spec.cell), header, vdd,
                           pdk_root / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit")
        runs = BENCHES[bench]
        outcomes = [(label, simulate(setup, folder / label if len(runs) > 1 else folder, line))
                    for label, line in runs]
    except sndr.FAILURES as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    print(bench_report(outcomes))
    return 0


if __name__ == "__main__":
    sys.exit(main())
