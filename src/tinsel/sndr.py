import argparse
import hashlib
import math
import os
import re
import shutil
import sys
from dataclasses import dataclass, replace
from datetime import date
from pathlib import Path

import numpy as np

from tinsel import cellbench, closedloop, delay, design, integrators, size, spectrum, spice
from tinsel import solution as loopfile
from tinsel import spec as specification

ROOT = specification.ROOT
TEMPLATE = ROOT / "benches" / "sndr.sp"
SPEC = ROOT / "specs" / "photodiode_400m.toml"

PERIOD = delay.PERIOD
FIRST_EDGE = delay.FIRST_EDGE  # the first sampling edge is one period later
SAMPLE_AFTER = 0.75  # periods after a sampling edge at which the bitstream is read
CLOCK_EDGE = 30e-12  # as in the delay testbench
BIAS_CURRENT = 50e-6  # ibias, from an ideal source in the bench
OFF_SLEW = 10e-12  # time constant of the overload input's end
WAVE = "sndr_wave.txt"
COLUMNS = ("out", "clk", "x1", "xc", "x", "ivcc")
INTEGRATOR_NODES = {"x2p": "x2p", "x2n": "x2n", "za": "xgm2.za", "zb": "xgm2.zb"}
# Option sets tried in turn until a run ends: (options, maximum step), each accepted by the time-step study
# (doc/budget.md, Time step of the block). trtol=20 with a 250 ps step is cheaper and was accepted too, but
# it stopped early within 260 ns of the sndr run at tt and slow, so it is not among them.
ATTEMPTS = (("reltol=1e-4 chgtol=1e-16", "100p"), ("reltol=1e-4 chgtol=1e-16", "25p"))
CHEAPER = ("reltol=1e-4 chgtol=1e-16 trtol=20", "250p")
PATTERN_PINS = ("qinp", "qinn")
PATTERN_SWING = 0.1  # V, differential, at the comparator input of the time-step study
PATTERN_CHANGE = 0.2e-9  # after a sampling edge
PATTERN_SLEW = 20e-12
STUDY_CYCLES = 100
REFERENCE = ("reltol=1e-5 chgtol=1e-16", "5p")
STUDY_SETTINGS = (ATTEMPTS[0], ATTEMPTS[1],
                  ("reltol=1e-3 chgtol=1e-16", "100p"), ("reltol=1e-3 chgtol=1e-16 method=gear", "100p"),
                  ("reltol=1e-4 chgtol=1e-16 trtol=20", "100p"), CHEAPER,
                  ("reltol=1e-4 chgtol=1e-16 trtol=20 klu", "250p"))
ACCEPTED_ERROR = 0.01  # units of x1, xc and x at the sampling edges, against the reference
# Options of the operating-point pass, tried in turn. The opened block of the time-step study converged only
# with a gmin below the default 1e-12, and Newton's own iterations failed the block at tt with the level shift
# in front of Gm2, where the gmin and source steps alone (noopiter) converged.
FIRST_PASSES = ("reltol=1e-4 chgtol=1e-16 gmin=1e-15", "reltol=1e-4 chgtol=1e-16",
                "reltol=1e-3 chgtol=1e-16 gmin=1e-15", "reltol=1e-4 chgtol=1e-16 noopiter",
                "reltol=1e-4 chgtol=1e-16 gmin=1e-15 noopiter")
FIRST_PASS_STOP = "1p"
EMPTY = ROOT / "benches" / "empty.inc"
RECOVERY_BLOCK = 32  # decisions whose mean must be near zero after an overload
RECOVERY_MEAN = 0.125  # largest |mean| of such a block, in full scale
OUTPUT_LEVEL = 0.05  # V; a bitstream output nearer zero than this at its reading time is not a decision


class BenchError(RuntimeError):
    pass


# RUN DEFINITIONS

@dataclass(frozen=True)
class Run:
    """One closed-loop run: a sine of level dBFS in bin signal_bin of points, after settle cycles; an overload
    run stops the input after off cycles and goes on for cycles in all."""
    level: float = -4.0
    settle: int = 128
    points: int = 4096
    signal_bin: int = 11
    osr: int = 32
    off: int = 0  # 0: the input runs to the end
    total: int = 0  # 0: settle + points
    edge: float = CLOCK_EDGE  # rise and fall time of the clock
    clock_resistance: float = 0.0  # ohm in series with each clock source; 0: none
    bias: tuple = ()  # (time, A) points of ibias; (): BIAS_CURRENT throughout
    ramp: float = 0.0  # s of a linear supply ramp from zero, which the clock follows, and ibias without points; 0: none

    @property
    def cycles(self):
        return self.total or self.settle + self.points

    @property
    def amplitude(self):
        return 10 ** (self.level / 20)

    @property
    def frequency(self):
        return self.signal_bin / (self.points * PERIOD)

    @property
    def spectral(self):
        return not self.off and self.cycles >= self.settle + self.points


SNDR_RUN = Run()
OVERLOAD_RUN = Run(level=3.0, off=400, total=800)


def stop_time(cycles):
    """One period past the last sampling edge, so that the last decision can be read."""
    return FIRST_EDGE + (cycles + 1) * PERIOD


def edge_time(cycle):
    """The sampling edge of decision cycle (0 is the first)."""
    return FIRST_EDGE + (cycle + 1) * PERIOD


# NETLIST

@dataclass(frozen=True)
class Netlist:
    path: Path
    probes: list  # spice.Probe of every npn13G2
    masters: tuple  # ngspice names of the master latch outputs
    nodes: dict  # {name in INTEGRATOR_NODES: ngspice name}


def schematic(folder, cells_folder=ROOT / "cells", top="tinsel_pd400"):
    """The written cells in one file, the top cell last."""
    texts = []
    for name in (*size.CELLS, top):
        path = Path(cells_folder) / f"{name}.spice"
        if not path.is_file():
            raise BenchError(f"{path} is missing; run tinsel size")
        texts.append(path.read_text())
    path = Path(folder) / f"{top}.spice"
    path.write_text("\n".join(texts))
    return path


def read_block(path, top="tinsel_pd400"):
    text = Path(path).read_text()
    subcircuits = spice.read_netlist(text, str(path))
    probes = spice.hbt_probes(subcircuits, top)
    if not probes:
        raise BenchError(f"{path}: {top} holds no npn13G2, so the netlist is not the block")
    masters = tuple(spice.inner_net(subcircuits, top, f"xqdac.{net}") for net in ("xcmp.map", "xcmp.man"))
    nodes = {name: spice.inner_net(subcircuits, top, path) for name, path in INTEGRATOR_NODES.items()}
    return Netlist(Path(path), probes, masters, nodes)


# DECK

@dataclass(frozen=True)
class Bench:
    full_scale: float  # A, differential, 0 dBFS
    photocurrent: float  # A on each input
    input_capacitance: float  # F on each input
    v1: float  # V per unit of x1, differential
    v_unit: float  # V per unit of xc and x, differential
    windows: tuple  # stable half-widths of x1 and xc, in units
    common_modes: tuple  # V below vcc of the first and second integrator's nodes


def bench_of(spec, loop_filter, choices=integrators.INTEGRATOR_CHOICES):
    x1, xc = cellbench.windows(loop_filter)
    return Bench(spec.full_scale_a, spec.photocurrent_a, spec.input_capacitance_f, loop_filter.v1,
                 loop_filter.v_unit, (x1 / loop_filter.v1, xc / loop_filter.v_unit),
                 (choices.cm1_below_vcc, choices.cm2_below_vcc))


def shape(run):
    """A sine, or for the overload run its peak held, which overloads the loop for every cycle of it."""
    return "1" if run.off else "sin(2 * pi * frequency * time)"


def gate(run):
    if not run.off:
        return "1"
    return f"0.5 * (1 - tanh((time - t_off) / {OFF_SLEW:g}))"


def saved_nodes(netlist):
    nodes = {node for probe in netlist.probes for node in (probe.collector, probe.emitter) if node != "0"}
    return sorted(nodes - {"outp", "outn", "iinp", "iinn", *netlist.nodes.values()})


def vce_lines(probes, spans=(("", None),)):
    """Control lines that print the largest VCE of every npn13G2 as 'vce_NAME = value', as .meas does; each
    (suffix, (start, stop)) of spans measures over that stretch only, and a span of None over the whole run."""
    if not probes:
        raise BenchError("the netlist has no npn13G2, so there is no VCE to measure")

    def v(node):
        return "0" if node == "0" else f"v({node})"

    lines = []
    for probe in probes:
        lines.append(f"let d_{probe.meas_name} = {v(probe.collector)} - {v(probe.emitter)}")
        for suffix, span in spans:
            stretch = f" from={span[0]:.9g} to={span[1]:.9g}" if span else ""
            lines.append(f"meas tran {probe.meas_name}{suffix} max d_{probe.meas_name}{stretch}")
    return "\n".join(lines)


def clock_lines(edge, resistance):
    """The CML clock pair, each side from its own source with resistance in series (none for 0)."""
    lines = []
    for name, high, low in (("clkp", "{vdd}", "{vdd-vswing}"), ("clkn", "{vdd-vswing}", "{vdd}")):
        node = f"{name}_source" if resistance else name
        lines.append(f"V{name} {node} 0 PULSE({high} {low} {{tclk+0.5*period-0.5*edge}} {{edge}} {{edge}} "
                     f"{{0.5*period-edge}} {{period}})")
        if resistance:
            lines.append(f"R{name} {node} {name} {resistance:g}")
    return "\n".join(lines)


def bias_source(points, ramp=0.0):
    """The ideal ibias source: a PWL through points, or without points BIAS_CURRENT, scaled by vcc over its value
    during a supply ramp."""
    if not points:
        if ramp:
            return f"Biref vcc ibias I = {BIAS_CURRENT:.9g} * v(vcc) / {{vdd}}"
        return f"Iref vcc ibias {BIAS_CURRENT * 1e6:g}u"
    times = [time for time, _ in points]
    if any(later <= earlier for earlier, later in zip(times, times[1:])) or times[0] < 0:
        raise BenchError(f"the ibias points' times {times} do not rise from zero or later")
    return "Iref vcc ibias PWL(" + " ".join(f"{time:.9g} {current:.9g}" for time, current in points) + ")"


def supply_source(ramp):
    return f"Vvcc vcc 0 PWL(0 0 {ramp:.9g} {{vdd}})" if ramp else "Vvcc vcc 0 {vdd}"


def ramp_clock_lines(resistance):
    """The clock during a supply ramp: both levels scale with vcc, the low one vswing below it at full vcc."""
    lines = ["Vphase phase 0 PULSE(0 1 {tclk+0.5*period-0.5*edge} {edge} {edge} {0.5*period-edge} {period})"]
    for name, low in (("clkp", "v(phase)"), ("clkn", "(1 - v(phase))")):
        node = f"{name}_source" if resistance else name
        lines.append(f"B{name} {node} 0 V = v(vcc) * (1 - vswing / {{vdd}} * {low})")
        if resistance:
            lines.append(f"R{name} {node} {name} {resistance:g}")
    return "\n".join(lines)


def holds_decision(run):
    """Whether the run starts from a running block, whose master latch holds a decision: vcc up and ibias on."""
    return not run.ramp and (not run.bias or run.bias[0][1] > 0)


def initial_lines(netlist, run):
    if not holds_decision(run):
        return "* The block starts without a supply or without ibias, so no node has an initial condition."
    return ("* The master latch, holding while clkp is high, starts from a low decision (x2p below x2n).\n"
            f".ic v({netlist.masters[0]})={{vdd-0.3}} v({netlist.masters[1]})={{vdd}}")


def deck_fields(run, bench, netlist, header, vdd, attempt=ATTEMPTS[0], pattern=None, nodesets=None):
    opened_input = pattern is not None
    return {
        "HEADER": str(header), "NETLIST": str(netlist.path), "VDD": f"{vdd:g}", "TCLK": f"{FIRST_EDGE:g}",
        "EDGE": f"{run.edge:g}", "SUPPLY": supply_source(run.ramp), "IBIAS": bias_source(run.bias, run.ramp),
        "CLOCK": ramp_clock_lines(run.clock_resistance) if run.ramp else clock_lines(run.edge, run.clock_resistance),
        "INITIAL": initial_lines(netlist, run),
        "FULL_SCALE": f"{bench.full_scale:.9g}", "PHOTOCURRENT": f"{bench.photocurrent:.9g}",
        "INPUT_CAPACITANCE": f"{bench.input_capacitance:.9g}", "AMPLITUDE": f"{run.amplitude:.9g}",
        "FREQUENCY": f"{run.frequency:.12g}", "TOFF": f"{edge_time(run.off) if run.off else 0:.9g}",
        "SHAPE": shape(run), "GATE": gate(run),
        "CM1": f"{bench.common_modes[0]:g}", "CM2": f"{bench.common_modes[1]:g}",
        "NODESETS": str(nodesets or EMPTY),
        "PINS": " ".join(PATTERN_PINS) if opened_input else "",
        "PATTERN": pattern_lines(pattern, vdd - bench.common_modes[1]) if opened_input
        else "* the block's own x2p and x2n",
        "X2P": netlist.nodes["x2p"], "X2N": netlist.nodes["x2n"], "ZA": netlist.nodes["za"], "ZB": netlist.nodes["zb"],
        "OPTIONS": attempt[0], "TSTEP": "2p", "TSTOP": f"{stop_time(run.cycles):.9g}", "MAXSTEP": attempt[1],
        "SAVES": " ".join(saved_nodes(netlist)), "WAVE": WAVE, "FROM": f"{measured_from(run):.9g}",
        "VCE": vce_lines(netlist.probes),
    }


# TIME-STEP STUDY

def opened(text, top="tinsel_pd400"):
    """The netlist with the comparator's input taken from two new ports of the top cell."""
    lines, cell, done = [], None, False
    for line in text.splitlines():
        words = line.split()
        if words[:1] == [".subckt"]:
            cell = words[1]
            if cell == top:
                line = " ".join([*words, *PATTERN_PINS])
        if cell == top and words[:1] and words[0].lower() == "xqdac":
            if words[4:6] != ["x2p", "x2n"]:
                raise BenchError(f"XQDAC of {top} takes its input from {' '.join(words[4:6])}, not x2p x2n")
            line = " ".join([*words[:4], *PATTERN_PINS, *words[6:]])
            done = True
        lines.append(line)
    if not done:
        raise BenchError(f"no XQDAC in {top} to open")
    return "\n".join(lines) + "\n"


def pattern_lines(bits, vcm):
    """Sources of the comparator input: each decision's level is set 0.2 ns after the sampling edge before it."""
    rows = {1: [], -1: []}
    for sign in rows:
        points = [(0.0, vcm + sign * PATTERN_SWING * bits[0] / 2)]
        for index in range(1, len(bits)):
            change = edge_time(index - 1) + PATTERN_CHANGE
            points.append((change, vcm + sign * PATTERN_SWING * bits[index - 1] / 2))
            points.append((change + PATTERN_SLEW, vcm + sign * PATTERN_SWING * bits[index] / 2))
        rows[sign] = " ".join(f"{time:.6g} {value:.6g}" for time, value in points)
    return (f"V{PATTERN_PINS[0]} {PATTERN_PINS[0]} 0 PWL({rows[1]})\n"
            f"V{PATTERN_PINS[1]} {PATTERN_PINS[1]} 0 PWL({rows[-1]})")


def fill(template, fields):
    try:
        return delay.fill(template, fields)
    except delay.BenchError as error:
        raise BenchError(str(error)) from None


# WAVEFORMS AND FIGURES

def read_wave(path, columns=COLUMNS):
    try:
        return closedloop.read_wave(path, columns)
    except closedloop.BenchError as error:
        raise BenchError(str(error)) from None


def bitstream(time, columns, cycles):
    """One decision per period (+1 for outp above outn), read three quarters of a period after each sampling
    edge; the run must hold every decision, each read while clkp is low and clear of zero."""
    times = FIRST_EDGE + (np.arange(cycles) + 1 + SAMPLE_AFTER) * PERIOD
    whole = int(np.sum(times <= time[-1]))
    if whole != cycles:
        raise BenchError(f"the waveform ends at {time[-1]:.6g} s and holds {whole} decisions, {cycles} expected; "
                         "the run stopped early")
    clock = np.interp(times, time, columns["clk"])
    if np.any(clock >= 0):
        first = int(np.argmax(clock >= 0))
        raise BenchError(f"clkp is high at the reading time of decision {first} ({times[first]:.6g} s)")
    out = np.interp(times, time, columns["out"])
    if np.any(np.abs(out) < OUTPUT_LEVEL):
        first = int(np.argmax(np.abs(out) < OUTPUT_LEVEL))
        raise BenchError(f"decision {first} reads {out[first] * 1e3:.1f} mV, within {OUTPUT_LEVEL * 1e3:g} mV of zero")
    return np.where(out > 0, 1, -1)


def sampled_states(time, columns, bench, cycles):
    """x1, xc and x in units at each sampling edge."""
    edges = edge_time(np.arange(cycles))
    return (np.interp(edges, time, columns["x1"]) / bench.v1, np.interp(edges, time, columns["xc"]) / bench.v_unit,
            np.interp(edges, time, columns["x"]) / bench.v_unit)


def peaks(time, columns, bench, start):
    """Largest |x1|, |xc| and |x| in units after start, over every time point."""
    kept = time >= start
    if np.count_nonzero(kept) < 2:
        raise BenchError(f"the waveform holds no time point after {start:.6g} s")
    return (float(np.max(np.abs(columns["x1"][kept]))) / bench.v1,
            float(np.max(np.abs(columns["xc"][kept]))) / bench.v_unit,
            float(np.max(np.abs(columns["x"][kept]))) / bench.v_unit)


def mean_current_ma(time, current, start, stop):
    """Mean current drawn from the supply (ngspice's branch current is negative when drawn), in mA."""
    kept = (time >= start) & (time <= stop)
    if np.count_nonzero(kept) < 2:
        raise BenchError(f"no time points between {start:.6g} s and {stop:.6g} s")
    return -1e3 * float(np.trapezoid(current[kept], time[kept])) / float(time[kept][-1] - time[kept][0])


def recovery(bits, x1, xc, windows, off, block=RECOVERY_BLOCK, limit=RECOVERY_MEAN):
    """Cycles after off until the states stay inside their windows and every later block of `block`
    decisions has a mean within limit; None if the run ends first."""
    bits = np.asarray(bits, dtype=float)
    inside = (np.abs(x1) <= windows[0]) & (np.abs(xc) <= windows[1])
    count = bits.size
    if off >= count:
        raise BenchError(f"the input stops at cycle {off}, after the run's {count} cycles")
    sums = np.concatenate(([0.0], np.cumsum(bits)))
    quiet = np.zeros(count, dtype=bool)
    starts = np.arange(count - block + 1)
    quiet[starts] = np.abs((sums[starts + block] - sums[starts]) / block) <= limit
    quiet[count - block + 1:] = True  # no whole block starts there
    good = inside & quiet
    bad = np.flatnonzero(~good[off:])
    first = int(bad[-1]) + 1 if bad.size else 0
    if off + first > count - block:
        return None
    return first


def measured_settle(run):
    return run.settle if run.cycles > run.settle and not run.off else 0  # a short probe is measured whole


def measured_from(run):
    """Start of the measured stretch: after the settling cycles, or from the first sampling edge."""
    settle = measured_settle(run)
    return edge_time(settle) if settle else FIRST_EDGE


EXTREMES = {"peak_x1": ("x1_high", "x1_low", "v1"), "peak_xc": ("xc_high", "xc_low", "v_unit"),
            "peak_x": ("x_high", "x_low", "v_unit")}
EXTREME_AGREEMENT = 1e-3  # relative, waveform peak against ngspice's own measure


def check_peaks(results, log_text, bench):
    """Each peak state against ngspice's max and min of the same node difference over divided by its volts per
    unit, so that a swapped column, a wrong scale or a wrong window fails."""
    found = {}
    for name, value in re.findall(rf"^\s*(x1_high|x1_low|xc_high|xc_low|x_high|x_low)\s*=\s*({spice.NUMBER})",
                                  log_text, re.MULTILINE):
        found[name] = float(value)
    for peak, (high, low, scale) in EXTREMES.items():
        if high not in found or low not in found:
            raise BenchError(f"the log holds no {high} or {low} measure")
        volts = max(abs(found[high]), abs(found[low]))
        if abs(results[peak] * getattr(bench, scale) - volts) > EXTREME_AGREEMENT * volts:
            raise BenchError(f"{peak} {results[peak]:.6g} units is {results[peak] * getattr(bench, scale):.6g} V, but "
                             f"ngspice measured {volts:.6g} V")


def figures(time, columns, run, bench, vce):
    """The printed figures of one run; vce is (largest VCE, device path)."""
    bits = bitstream(time, columns, run.cycles)
    results = {}
    settle = measured_settle(run)
    start = measured_from(run)
    if run.spectral:
        try:
            result = spectrum.sndr(bits[run.settle:run.settle + run.points], run.signal_bin, run.osr, run.points)
        except spectrum.SpectrumError as error:
            raise BenchError(f"spectrum: {error}") from None
        results["sndr_db"] = result.sndr_db
        results["hd2_dbc"] = result.hd2_dbc
        results["hd3_dbc"] = result.hd3_dbc
    peak = peaks(time, columns, bench, start)
    results["peak_x1"], results["peak_xc"], results["peak_x"] = peak
    if not run.off:
        stable = peak[0] <= bench.windows[0] and peak[1] <= bench.windows[1]
        results["stable_dbfs"] = run.level if stable else -99.0
        results["ivcc_ma"] = mean_current_ma(time, columns["ivcc"], start, edge_time(run.cycles))
        results["ones_pct"] = 100 * float(np.mean(bits[settle:] > 0))
    else:
        x1, xc, _ = sampled_states(time, columns, bench, run.cycles)
        cycles = recovery(bits, x1, xc, bench.windows, run.off)
        results["recovery_cycles"] = -1.0 if cycles is None else float(cycles)
    results["vce_max_v"] = vce[0]
    results["cycles"] = float(run.cycles)
    results["time_points"] = float(time.size)
    return results, bits


# RUNS

def run_deck(deck):
    """Runs ngspice on deck in its folder; returns the log text and the CPU seconds it took. No clock limits
    the run: its length is set by the deck's stop time and ngspice's own stop on a step below its least, and a
    wall-clock limit would pass or fail the same run by the machine's load."""
    try:
        return closedloop.run_deck(deck)
    except closedloop.BenchError as error:
        raise BenchError(str(error)) from None


stopped_early = closedloop.stopped_early


def first_pass(run, bench, netlist, header, vdd, folder, pattern=None):
    """Solves the operating point alone and writes a .nodeset for every node of it, because Newton from the
    common-mode guesses alone fails at tight tolerances."""
    cpu = 0.0
    for index, options in enumerate(FIRST_PASSES):
        deck = folder / f"first_pass{index}.sp"
        fields = deck_fields(run, bench, netlist, header, vdd, (options, FIRST_PASS_STOP), pattern)
        deck.write_text(fill(TEMPLATE.read_text(), {**fields, "TSTEP": FIRST_PASS_STOP, "TSTOP": FIRST_PASS_STOP}))
        log_text, seconds = run_deck(deck)
        cpu += seconds
        if not stopped_early(log_text):
            break
    else:
        raise BenchError(f"no operating point under {len(FIRST_PASSES)} option sets; see {deck.with_suffix('.out')}")
    try:
        points = delay.initial_solutions(log_text)
    except delay.BenchError as error:
        raise BenchError(f"first pass: {error}; see {deck.with_suffix('.out')}") from None
    if len(points) != 1 or not points[0]:
        raise BenchError(f"the first pass gave {len(points)} operating points, one expected; "
                         f"see {deck.with_suffix('.out')}")
    path = folder / "nodesets.inc"
    path.write_text("\n".join(["* every node of the first pass's operating point"]
                              + [f".nodeset v({name})={value:.9g}" for name, value in points[0].items()
                                 if name not in netlist.masters]) + "\n")
    return path, cpu


@dataclass(frozen=True)
class Outcome:
    results: dict
    bits: np.ndarray
    attempt: tuple
    cpu: list  # core-seconds of the first pass and of every attempt
    vce_device: str


def sndr_measure(run, bench, netlist):
    """The figures of an sndr or overload run: (figures, bitstream, the device of the largest VCE)."""
    def measure(time, columns, log_text):
        vce = spice.read_vce(log_text, netlist.probes)
        results, bits = figures(time, columns, run, bench, vce)
        check_peaks(results, log_text, bench)
        return results, bits, vce[1]
    return measure


def simulate(run, bench, netlist, header, vdd, folder, spiceinit, attempts=ATTEMPTS, tag="sndr", fields=None,
             measure=None):
    """Runs the deck with each option set in turn until a run ends; returns its Outcome. fields replace the
    deck's own, and measure(time, columns, log text) gives (figures, bits, VCE device) in place of the sndr's."""
    measure = measure or sndr_measure(run, bench, netlist)
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(spiceinit, folder / ".spiceinit")
    template = TEMPLATE.read_text()
    # A run from a supply at zero starts from all nodes at zero, which needs no first pass.
    nodesets, first = (EMPTY, 0.0) if run.ramp else first_pass(run, bench, netlist, header, vdd, folder)
    cpu = [first]
    for index, attempt in enumerate(attempts):
        (folder / WAVE).unlink(missing_ok=True)
        deck = folder / f"{tag}_run{index}.sp"
        deck.write_text(fill(template, {**deck_fields(run, bench, netlist, header, vdd, attempt, nodesets=nodesets),
                                        **(fields or {})}))
        log_text, seconds = run_deck(deck)
        cpu.append(seconds)
        if stopped_early(log_text):
            continue
        time, columns = read_wave(folder / WAVE)
        if time[-1] < stop_time(run.cycles) - 0.01 * PERIOD:
            raise BenchError(f"the run stopped at {time[-1]:.6g} s, {stop_time(run.cycles):.6g} s expected; "
                             f"see {deck.with_suffix('.out')}")
        try:
            results, bits, device = measure(time, columns, log_text)
        except spice.NetlistError as error:
            raise BenchError(f"{error}; see {deck.with_suffix('.out')}") from None
        return Outcome(results, bits, attempt, cpu, device)
    raise BenchError(f"every run stopped early ({len(attempts)} option sets); see {deck.with_suffix('.out')}")


# TIME-STEP STUDY RUNS

@dataclass(frozen=True)
class StudyRow:
    setting: tuple
    cpu: float
    points: int
    edge_errors: tuple  # largest |difference| of x1, xc and x at the sampling edges, units
    wave_errors: tuple  # the same over every time point of the reference
    ended: bool

    @property
    def accepted(self):
        return self.ended and max(self.edge_errors) <= ACCEPTED_ERROR


def read_bits(path, count):
    try:
        bits = np.loadtxt(path, dtype=int, ndmin=1)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: {error}") from None
    if bits.size < count:
        raise BenchError(f"{path} holds {bits.size} decisions, {count} needed")
    if not np.all(np.isin(bits, (-1, 1))):
        raise BenchError(f"{path} holds a decision other than -1 and 1")
    return bits[:count]


def state_errors(reference, candidate, bench, cycles):
    """Largest |candidate - reference| of x1, xc and x in units, at the sampling edges and over the reference's
    time points."""
    (time, columns), (other_time, other) = reference, candidate
    edges = edge_time(np.arange(cycles))
    scales = {"x1": bench.v1, "xc": bench.v_unit, "x": bench.v_unit}
    at_edges, over_wave = [], []
    for name, scale in scales.items():
        at_edges.append(float(np.max(np.abs(np.interp(edges, other_time, other[name])
                                            - np.interp(edges, time, columns[name])))) / scale)
        over_wave.append(float(np.max(np.abs(np.interp(time, other_time, other[name]) - columns[name]))) / scale)
    return tuple(at_edges), tuple(over_wave)


def pattern_run(bits, bench, netlist, header, vdd, folder, spiceinit, setting, tag):
    """One run with the comparator following bits; returns (waveform or None if it stopped early, CPU seconds)."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(spiceinit, folder / ".spiceinit")
    (folder / WAVE).unlink(missing_ok=True)
    run = Run(total=len(bits))
    nodesets, first = first_pass(run, bench, netlist, header, vdd, folder, bits)
    deck = folder / f"{tag}.sp"
    deck.write_text(fill(TEMPLATE.read_text(), deck_fields(run, bench, netlist, header, vdd, setting, bits,
                                                           nodesets)))
    log_text, cpu = run_deck(deck)
    cpu += first
    if stopped_early(log_text):
        return None, cpu
    time, columns = read_wave(folder / WAVE)
    followed = bitstream(time, columns, run.cycles)
    if not np.array_equal(followed, bits):
        wrong = int(np.argmax(followed != bits))
        raise BenchError(f"{tag}: decision {wrong} is {followed[wrong]:+d}, the pattern's is {bits[wrong]:+d}")
    return (time, columns), cpu


def study(bits, bench, netlist, header, vdd, folder, spiceinit, settings=STUDY_SETTINGS, reference=REFERENCE):
    wave, cpu = pattern_run(bits, bench, netlist, header, vdd, Path(folder) / "reference", spiceinit, reference,
                            "reference")
    if wave is None:
        raise BenchError("the reference run stopped early")
    rows = [StudyRow(reference, cpu, wave[0].size, (0.0, 0.0, 0.0), (0.0, 0.0, 0.0), True)]
    for index, setting in enumerate(settings):
        other, cpu = pattern_run(bits, bench, netlist, header, vdd, Path(folder) / f"setting{index}", spiceinit,
                                 setting, f"setting{index}")
        if other is None:
            rows.append(StudyRow(setting, cpu, 0, (math.inf,) * 3, (math.inf,) * 3, False))
            continue
        edges, waves = state_errors(wave, other, bench, len(bits))
        rows.append(StudyRow(setting, cpu, other[0].size, edges, waves, True))
    return rows


def study_table(rows, cycles):
    span = stop_time(cycles) * 1e6
    lines = ["| options | maximum step | core-seconds | per microsecond | time points | x1, xc, x at the edges (units) "
             "| largest over the run (units) | accepted |", "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row.setting[0]} | {row.setting[1]} | {row.cpu:.1f} | {row.cpu / span:.0f} | "
                     + (f"{row.points} | " + ", ".join(f"{e:.4f}" for e in row.edge_errors) + " | "
                        + ", ".join(f"{e:.4f}" for e in row.wave_errors) + f" | {'yes' if row.accepted else 'no'} |"
                        if row.ended else "stopped early | | | no |"))
    return "\n".join(lines)


def setting(spec_path=SPEC, pdk_root=None):
    spec = specification.read(spec_path, pdk_root)
    solution = loopfile.read(spec.solution_path)
    return spec, bench_of(spec, integrators.values(spec, solution, pdk_root=pdk_root))


def report(outcome):
    lines = [f"{name} = {value:.6g}" for name, value in outcome.results.items()]
    lines.append(f"cpu_s = {outcome.cpu[0] + outcome.cpu[-1]:.6g}")
    lines.append(f"cpu_all_runs_s = {sum(outcome.cpu):.6g}")
    lines.append(f"* largest VCE at {outcome.vce_device}")
    lines.append(f"* options: {' '.join(outcome.attempt).strip()}")
    return "\n".join(lines)


def run_parser(prog, description):
    """A parser with the arguments of every closed-loop run of the block: corner, run folder, netlist,
    specification and option set."""
    parser = argparse.ArgumentParser(prog=prog, description=description)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", required=True, help="run folder")
    parser.add_argument("--netlist", help="one netlist holding the top cell (default: the cells of cells/)")
    parser.add_argument("--spec", default=str(SPEC))
    parser.add_argument("--attempt", type=int, help="only this option set (0 is the accepted one)")
    return parser


def attempts_of(parser, args):
    """The option sets that --attempt leaves; an index out of range is a usage error."""
    if args.attempt is None:
        return ATTEMPTS
    if not 0 <= args.attempt < len(ATTEMPTS):
        parser.error(f"--attempt {args.attempt}: 0 to {len(ATTEMPTS) - 1}")
    return (ATTEMPTS[args.attempt],)


def parse(argv):
    parser = run_parser("python -m tinsel.sndr", "Closed-loop run of the block: the sndr run (default) or the "
                        "overload run, on the written cells or on one netlist.")
    parser.add_argument("--overload", action="store_true", help=f"the peak of a +{OVERLOAD_RUN.level:g} dBFS sine for "
                        f"{OVERLOAD_RUN.off} cycles, then zero, {OVERLOAD_RUN.cycles} cycles in all")
    parser.add_argument("--cycles", type=int, help="a shorter run, for probes; no spectrum below "
                        f"{SNDR_RUN.cycles}")
    parser.add_argument("--edge", type=float, help="clock rise and fall time, s (default: the run's)")
    args = parser.parse_args(argv)
    if args.cycles is not None and args.cycles < 2:
        parser.error(f"--cycles {args.cycles} is fewer than 2")
    args.attempts = attempts_of(parser, args)
    return args


# RECORD OF THE RUNS

RECORD_HEAD = "# generated by python -m tinsel.sndr record"
FIGURES = "figures.txt"
FIGURE_LINE = re.compile(rf"^(\w+) = ({spice.NUMBER})$")
RUN_NAME = re.compile(r"[a-z0-9_]+")  # a run's name in a record: lower-case letters, digits and _


def netlist_digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()[:16]


def read_figures(folder):
    """(bench, corner, {figure: value}, netlist digest) of a finished run folder."""
    path = Path(folder) / FIGURES
    if not path.is_file():
        raise BenchError(f"{path} is missing; the run did not finish")
    first, *lines = path.read_text().splitlines()
    words = first.split()
    if len(words) != 2 or not RUN_NAME.fullmatch(words[0]):
        raise BenchError(f"{path}: the first line '{first}' does not name the bench and corner")
    values = {}
    for number, line in enumerate(lines, 2):
        if line.startswith("* ") or not line.strip():
            continue
        found = FIGURE_LINE.match(line.strip())
        if not found:
            raise BenchError(f"{path}:{number}: '{line}' is not 'name = value'")
        if found[1] in values:
            raise BenchError(f"{path}:{number}: {found[1]} is given twice")
        values[found[1]] = float(found[2])
    netlists = sorted(Path(folder).glob("tinsel_*.spice"))
    netlists = [path for path in netlists if not path.name.endswith("_open.spice")]
    if len(netlists) != 1:
        raise BenchError(f"{folder} holds {len(netlists)} block netlists, one expected")
    return words[0], words[1], values, netlist_digest(netlists[0])


def record_text(folders, made):
    rows, digests = [], set()
    for folder in folders:
        bench, corner, values, digest = read_figures(folder)
        digests.add(digest)
        rows += [f"{corner} {bench} {name} {value:.6g}" for name, value in values.items()]
    if len(digests) != 1:
        raise BenchError(f"the runs were made on {len(digests)} different netlists")
    return "\n".join([f"{RECORD_HEAD} {made}", f"netlists {digests.pop()}", *rows]) + "\n"


def read_record(path):
    """(netlists digest, {(corner, bench): {figure: value}}) of a record."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"{path}: {error.strerror}") from None
    if len(lines) < 2 or not lines[0].startswith(RECORD_HEAD) or not lines[1].startswith("netlists "):
        raise BenchError(f"{path} is not a record of python -m tinsel.sndr record")
    found = {}
    for number, line in enumerate(lines[2:], 3):
        words = line.split()
        if len(words) != 4:
            raise BenchError(f"{path}:{number}: '{line}' is not 'corner bench figure value'")
        try:
            value = float(words[3])
        except ValueError:
            raise BenchError(f"{path}:{number}: {words[3]} is not a number") from None
        figures_of = found.setdefault((words[0], words[1]), {})
        if words[2] in figures_of:
            raise BenchError(f"{path}:{number}: {words[2]} of {words[0]} {words[1]} is given twice")
        figures_of[words[2]] = value
    return lines[1].split()[1], found


def main_record(argv):
    parser = argparse.ArgumentParser(prog="python -m tinsel.sndr record",
                                     description="Collects the figures of finished run folders into one record.")
    parser.add_argument("folders", nargs="+")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    made = f"from {' '.join(args.folders)}, {size.commit_of()}, {date.today().isoformat()}"
    try:
        text = record_text(args.folders, made)
    except (BenchError, OSError) as error:
        print(f"sndr record: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    print(f"record written to {args.out}")
    return 0


@dataclass(frozen=True)
class Setup:
    spec: object
    bench: Bench
    netlist: Netlist
    header: Path
    vdd: float
    spiceinit: Path


def prepare(corner, out, spec_path=SPEC, netlist_path=None, pdk_root=None, open_input=False):
    pdk_root = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk"))
    ngspice = pdk_root / "ihp-sg13g2" / "libs.tech" / "ngspice"
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    spec, bench = setting(spec_path, pdk_root)
    found = design.corner_of(corner, spec.limits)
    header = out / "header.spice"
    header.write_text(design.header(found, ngspice / "models"))
    path = Path(netlist_path).resolve() if netlist_path else schematic(out, top=spec.cell)
    if open_input:
        opened_path = out / f"{spec.cell}_open.spice"
        opened_path.write_text(opened(path.read_text(), spec.cell))
        path = opened_path
    return Setup(spec, bench, read_block(path, spec.cell), header, float(found["vdd"]), ngspice / ".spiceinit")


FAILURES = (BenchError, design.DesignError, specification.SpecError, loopfile.SolutionError, spice.NetlistError,
            OSError)


def main_steps(argv):
    parser = argparse.ArgumentParser(prog="python -m tinsel.sndr steps",
                                     description="Time-step study: the block with its comparator driven by a "
                                     "recorded bit pattern, each option set against a reference run.")
    parser.add_argument("--bits", required=True, help="decisions, one per line (+1 or -1), e.g. a run's bits.txt")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", required=True)
    parser.add_argument("--spec", default=str(SPEC))
    parser.add_argument("--cycles", type=int, default=STUDY_CYCLES)
    args = parser.parse_args(argv)
    try:
        bits = read_bits(args.bits, args.cycles)
        setup = prepare(args.corner, args.out, args.spec, open_input=True)
        rows = study(bits, setup.bench, setup.netlist, setup.header, setup.vdd, args.out, setup.spiceinit)
    except FAILURES as error:
        print(f"sndr steps: {error}", file=sys.stderr)
        return 1
    print(study_table(rows, args.cycles))
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    if argv[:1] == ["steps"]:
        return main_steps(argv[1:])
    if argv[:1] == ["record"]:
        return main_record(argv[1:])
    args = parse(argv)
    run = OVERLOAD_RUN if args.overload else SNDR_RUN
    if args.cycles:
        run = replace(run, total=args.cycles)
    if args.edge:
        run = replace(run, edge=args.edge)
    attempts = args.attempts
    try:
        setup = prepare(args.corner, args.out, args.spec, args.netlist)
        outcome = simulate(run, setup.bench, setup.netlist, setup.header, setup.vdd, args.out, setup.spiceinit,
                           attempts, "overload" if args.overload else "sndr")
    except FAILURES as error:
        print(f"sndr: {error}", file=sys.stderr)
        return 1
    np.savetxt(Path(args.out) / "bits.txt", outcome.bits, fmt="%d")
    text = report(outcome)
    (Path(args.out) / FIGURES).write_text(f"{'overload' if args.overload else 'sndr'} {args.corner}\n{text}\n")
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
