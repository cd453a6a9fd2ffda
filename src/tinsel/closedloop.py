import argparse
import math
import os
import resource
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from tinsel import delay, design, spectrum, spice

ROOT = Path(__file__).resolve().parents[2]
TEMPLATE = ROOT / "benches" / "closed_loop.sp"
LIMITS = ROOT / "signoff" / "photodiode_400m.limits.toml"
TOP = "tinsel_qdac"

PERIOD = delay.PERIOD
FIRST_EDGE = delay.FIRST_EDGE  # the first sampling edge is one period later
# The bitstream is read three quarters of a period after each sampling edge. The 1 pF load gives the
# output buffer a time constant of about 0.35 ns, so the output is within 1 % of its level by then,
# the slave latch has been holding for a quarter period and the next edge is a quarter period away.
SAMPLE_AFTER = 0.75
DELAY = 0.073  # DAC pulse delay of the first run, in periods
FULL1 = 101.33e-6  # settled differential DAC currents of the extracted tinsel_qdac at tt
FULL2 = 151.98e-6
VU = 0.125  # volts per unit at the comparator input
LEVEL = -4.0
ATTEMPTS = (("", "100p"), ("chgtol=1e-16", "100p"))
WAVE = "closed_loop_wave.txt"
COLUMNS = ("out", "clk", "x1", "xc", "q", "ivcc", "i1p", "i1n", "i2p", "i2n")


class BenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Record:
    settle: int = 128
    points: int = 4096
    signal_bin: int = 11
    osr: int = 32

    @property
    def cycles(self):
        return self.settle + self.points


@dataclass(frozen=True)
class Loop:
    a: float
    c: float
    tz: float
    rho: float = 0.0
    vu: float = VU
    level: float = LEVEL

    @property
    def b(self):
        return self.c * self.a

    @property
    def amplitude(self):
        return 10 ** (self.level / 20)


def compensated(delay_periods=DELAY):
    """tz and c that match a double integration to a rectangle pulse delayed by delay_periods."""
    k1 = 1.5 + delay_periods
    k0 = 1.5 * delay_periods + delay_periods ** 2 / 2
    tz = 0.5 * (k1 - math.sqrt(k1 ** 2 - 4 * k0))
    return tz, k1 - tz


# CORNER HEADER

def corner_header(name, pdk_root, limits=LIMITS):
    try:
        corner = design.corner_of(name, limits)
    except design.DesignError as error:
        raise BenchError(str(error)) from None
    models = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    return design.header(corner, models), float(corner["vdd"])


# DECK

def stop_time(cycles):
    """One period past the last sampling edge, so that the last decision can be read."""
    return FIRST_EDGE + (cycles + 1) * PERIOD


def deck_fields(loop, cycles, header, netlist, vdd, masters, attempt=ATTEMPTS[0], full=(FULL1, FULL2), record=Record()):
    return {
        "HEADER": header, "NETLIST": netlist, "VDD": f"{vdd:g}", "TCLK": f"{FIRST_EDGE:g}",
        "TSTOP": f"{stop_time(cycles):.6g}", "OPTIONS": attempt[0], "MAXSTEP": attempt[1],
        "MASTER_P": masters[0], "MASTER_N": masters[1],
        "A": f"{loop.a:.9g}", "B": f"{loop.b:.9g}", "TZ": f"{loop.tz:.9g}", "RHO": f"{loop.rho:.9g}",
        "VU": f"{loop.vu:.9g}", "FULL1": f"{full[0]:.6g}", "FULL2": f"{full[1]:.6g}",
        "AMPLITUDE": f"{loop.amplitude:.9g}",
        "FREQUENCY": f"{record.signal_bin / (record.points * PERIOD):.12g}", "WAVE": WAVE,
    }


def fill(template, fields):
    try:
        return delay.fill(template, fields)
    except delay.BenchError as error:
        raise BenchError(str(error)) from None


# WAVEFORMS

def read_wave(path, columns=COLUMNS):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path.name} was not written")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path.name} is garbled: {error}") from None
    if data.shape[1:] != (len(columns) + 1,) or data.shape[0] < 2:
        raise BenchError(f"{path.name} has {data.shape} values, {len(columns) + 1} columns expected")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path.name} holds a value that is not finite")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise BenchError(f"{path.name} has time running backwards")
    return time, dict(zip(columns, data[:, 1:].T))


def sample_times(cycles):
    return FIRST_EDGE + (np.arange(cycles) + 1 + SAMPLE_AFTER) * PERIOD


def bitstream(time, columns, cycles):
    """One decision per period (+1 for q > 0) and the output voltages it was read from."""
    times = sample_times(cycles)
    whole = int(np.sum(times <= time[-1]))
    if whole != cycles:
        raise BenchError(f"the waveform ends at {time[-1]:.6g} s and holds {whole} decisions, {cycles} expected; "
                         "the run stopped early")
    clock = np.interp(times, time, columns["clk"])
    if np.any(clock >= 0):
        first = int(np.argmax(clock >= 0))
        raise BenchError(f"clkp is high at the reading time of decision {first} ({times[first]:.6g} s); "
                         "the deck and the sampling disagree")
    out = np.interp(times, time, columns["out"])
    return np.where(out > 0, 1, -1), out


def sndr_of(bits, record=Record()):
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size < record.cycles:
        raise BenchError(f"the bitstream has {bits.size} decisions, {record.cycles} needed for the spectrum")
    try:
        return spectrum.sndr(bits[record.settle:record.cycles], record.signal_bin, record.osr, record.points)
    except spectrum.SpectrumError as error:
        raise BenchError(f"spectrum: {error}") from None


def dac_current(time, columns, bits, positive, negative, settle):
    """Median settled differential current of a DAC, signed so that it is positive when it follows the
    decision, read in the periods that repeat the previous decision."""
    times = sample_times(len(bits))
    current = np.interp(times, time, columns[negative] - columns[positive])
    held = np.zeros(len(bits), dtype=bool)
    held[1:] = bits[1:] == bits[:-1]
    held[:settle] = False
    if not held.any():
        raise BenchError("no period repeats the previous decision, so the DAC full scale cannot be read")
    return float(np.median(current[held] * bits[held]))


def figures(time, columns, cycles, record=Record()):
    bits, out = bitstream(time, columns, cycles)
    settle = record.settle if cycles > record.settle else 0  # a run shorter than the settling is measured whole
    results = {}
    if cycles >= record.cycles:
        result = sndr_of(bits, record)
        results["sndr_db"] = result.sndr_db
        results["hd3_dbc"] = result.hd3_dbc
        results["hd2_dbc"] = result.hd2_dbc
    start = FIRST_EDGE + (settle + 1) * PERIOD if settle else 0.0
    measured = time >= start
    if np.count_nonzero(measured) < 2:
        raise BenchError(f"the waveform holds no measured cycle after {start:.6g} s")
    for name in ("x1", "xc", "q"):
        results[f"peak_{name}"] = float(np.max(np.abs(columns[name][measured])))
    span = time[measured][-1] - time[measured][0]
    results["ivcc_ma"] = -1e3 * float(np.trapezoid(columns["ivcc"][measured], time[measured])) / span
    results["dac1_ua"] = 1e6 * dac_current(time, columns, bits, "i1p", "i1n", settle)
    results["dac2_ua"] = 1e6 * dac_current(time, columns, bits, "i2p", "i2n", settle)
    for branch in ("dac1", "dac2"):
        if results[f"{branch}_ua"] <= 0:
            raise BenchError(f"{branch} current opposes the decision, so the loop feedback is positive")
    results["smallest_output_mv"] = 1e3 * float(np.min(np.abs(out[settle:])))
    results["ones_pct"] = 100 * float(np.mean(bits[settle:] > 0))
    results["cycles"] = cycles
    return results, bits


# RUNS

def run_deck(deck):
    """Runs ngspice on deck in its folder; returns the log text and the CPU seconds it took."""
    log = deck.with_suffix(".out")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with log.open("w") as stream:
        run = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=stream, stderr=subprocess.STDOUT,
                             env={**os.environ, "PDK": "ihp-sg13g2"})
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
    if run.returncode != 0:
        raise BenchError(f"ngspice exited with {run.returncode}; see {log}")
    return log.read_text(), cpu


def stopped_early(log_text):
    return any(mark in log_text for mark in delay.ABORTED)


def simulate(loop, cycles, netlist, corner, folder, pdk_root, full=(FULL1, FULL2)):
    """Runs the deck with each option set in turn until a run ends; returns the set and the CPU seconds of
    every run."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    local = folder / "tinsel_qdac.spice"
    if Path(netlist).resolve() != local:
        shutil.copy(netlist, local)
    masters = delay.master_nodes(spice.read_netlist(local.read_text(), str(local)), TOP)
    text, vdd = corner_header(corner, pdk_root)
    header = folder / "header.spice"
    header.write_text(text)
    shutil.copy(Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    template = TEMPLATE.read_text()
    cpu = []
    for index, attempt in enumerate(ATTEMPTS):
        (folder / WAVE).unlink(missing_ok=True)
        deck = folder / f"closed_loop_run{index}.sp"
        deck.write_text(fill(template, deck_fields(loop, cycles, header, local, vdd, masters, attempt, full)))
        log_text, seconds = run_deck(deck)
        cpu.append(seconds)
        if not stopped_early(log_text):
            return attempt, cpu
    raise BenchError(f"every run stopped early ({len(ATTEMPTS)} option sets); see {deck.with_suffix('.out')}")


def parse(argv):
    tz, c = compensated()
    parser = argparse.ArgumentParser(prog="python -m tinsel.closedloop",
                                     description="Closed-loop transient of tinsel_qdac with ideal integrators")
    parser.add_argument("--netlist", required=True, help="tinsel_qdac netlist, extracted or schematic")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", required=True, help="run folder")
    parser.add_argument("--a", type=float, default=1.0)
    parser.add_argument("--c", type=float, default=c)
    parser.add_argument("--tz", type=float, default=tz)
    parser.add_argument("--rho", type=float, default=0.0)
    parser.add_argument("--vu", type=float, default=VU, help="volts per unit at the comparator input")
    parser.add_argument("--level", type=float, default=LEVEL, help="input amplitude, dBFS")
    parser.add_argument("--cycles", type=int, default=Record().cycles)
    parser.add_argument("--full1", type=float, default=FULL1, help="DAC1 full scale, A")
    parser.add_argument("--full2", type=float, default=FULL2, help="DAC2 full scale, A")
    args = parser.parse_args(argv)
    if args.cycles < 2:
        parser.error(f"--cycles {args.cycles} is fewer than 2")
    for name in ("vu", "full1", "full2"):
        if not getattr(args, name) > 0:
            parser.error(f"--{name} must be positive")
    return args


def main(argv=None):
    args = parse(argv)
    loop = Loop(args.a, args.c, args.tz, args.rho, args.vu, args.level)
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    try:
        attempt, cpu = simulate(loop, args.cycles, args.netlist, args.corner, args.out, pdk_root, (args.full1, args.full2))
        time, columns = read_wave(Path(args.out) / WAVE)
        if time[-1] < stop_time(args.cycles) - 0.01 * PERIOD:
            raise BenchError(f"the run stopped at {time[-1]:.6g} s, {stop_time(args.cycles):.6g} s expected")
        results, bits = figures(time, columns, args.cycles)
    except (BenchError, spice.NetlistError, OSError) as error:
        print(f"closedloop: {error}", file=sys.stderr)
        return 1
    np.savetxt(Path(args.out) / "closed_loop_bits.txt", bits, fmt="%d")
    results["cpu_s"] = cpu[-1]
    results["cpu_all_runs_s"] = sum(cpu)
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    if "sndr_db" not in results:
        print(f"* no spectrum: {args.cycles} cycles, {Record().cycles} needed")
    print(f"* loop: a {loop.a:g}, b {loop.b:.6g}, c {loop.c:.6g}, tz {loop.tz:.6g}, rho {loop.rho:g}, "
          f"vu {loop.vu:g} V, level {loop.level:g} dBFS")
    print(f"* options: {' '.join(attempt).strip()}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
