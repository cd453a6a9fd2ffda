import argparse
import math
import os
import resource
import shutil
import subprocess
import sys
from dataclasses import dataclass
from datetime import date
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
# The extraction with the cascode bleeds stopped at slow and fast under the first two sets, at a clock
# edge or in the first picosecond, and ran with the gear method and a tight truncation error.
ATTEMPTS = (("", "100p"), ("chgtol=1e-16", "100p"), ("method=gear trtol=1", "100p"))
WAVE = "closed_loop_wave.txt"
COLUMNS = ("out", "clk", "x1", "xc", "q", "ivcc", "i1p", "i1n", "i2p", "i2n")
BRANCHES = {"dac1": ("i1p", "i1n"), "dac2": ("i2p", "i2n")}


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


# DAC EDGES BY HISTORY

RUN_LENGTHS = 4  # runs of 1, 2 and 3 equal decisions, and of 4 or more
TAIL = 12  # periods after a decision over which its pulse and its even charge are fitted
FEWEST_CHANGES = 20  # rises and falls that every run length needs


@dataclass(frozen=True)
class Edges:
    centroid: np.ndarray  # share of a decision's charge that comes after its own period, by run length
    skew: np.ndarray  # rising minus falling edge that gives the even charge of a change, tail included, periods
    rises: np.ndarray
    falls: np.ndarray
    unexplained_dbfs: float  # in-band power of the period charge that the fit leaves, against FS**2 / 2


def period_means(time, signal, edges):
    """Mean of a piecewise-linear signal between each pair of consecutive edges."""
    points = np.union1d(time, edges)
    values = np.interp(points, time, signal)
    total = np.concatenate(([0.0], np.cumsum(0.5 * (values[1:] + values[:-1]) * np.diff(points))))
    return np.diff(np.interp(edges, points, total)) / np.diff(edges)


def run_lengths(bits):
    """Number of equal decisions just before each decision, 0 for the first."""
    bits = np.asarray(bits)
    index = np.arange(bits.size)
    starts = np.maximum.accumulate(np.where(np.concatenate(([True], bits[1:] != bits[:-1])), index, 0))
    lengths = np.zeros(bits.size, dtype=int)
    lengths[1:] = index[1:] - starts[:-1]
    return lengths


def dac_edges(time, columns, bits, positive, negative, settle, lengths=RUN_LENGTHS, tail=TAIL, osr=Record().osr):
    """Edge centroid and rising minus falling skew of one DAC by the run of equal decisions before the change,
    one value for each run length from 1 to lengths - 1 and the last for lengths or more.

    The mean current of each period between sampling edges is fitted by least squares to the pulse (a linear
    term in the last `tail` decisions), an even and an odd charge of the changes after each run length (the
    odd one of the longest runs is the pulse's own), an even charge in each of the `tail` periods after a
    change and an offset. The skew is minus the even charge of a change, tail included, because an edge late
    by skew / 2 on a rise and early by as much on a fall leaves -skew, as the DT model adds it."""
    bits = np.asarray(bits)
    edges = FIRST_EDGE + (np.arange(bits.size + 1) + 1) * PERIOD
    current = period_means(time, columns[negative] - columns[positive], edges)
    history = np.minimum(run_lengths(bits), lengths)
    change = np.zeros(bits.size)
    change[1:] = 0.5 * (bits[1:] - bits[:-1])
    index = np.arange(max(settle, 1) + tail, bits.size)
    counts = []
    for length in range(1, lengths + 1):
        name = f"{length}" if length < lengths else f"{length} or more"
        up = int(np.sum((change[index] > 0) & (history[index] == length)))
        down = int(np.sum((change[index] < 0) & (history[index] == length)))
        if min(up, down) < FEWEST_CHANGES:
            raise BenchError(f"{up} rises and {down} falls after a run of {name} equal decisions, "
                             f"{FEWEST_CHANGES} of each needed to time the DAC edges")
        counts.append((up, down))

    # charge fit
    pulse = [bits[index - lag] for lag in range(tail + 1)]
    even = [np.abs(change[index]) * (history[index] == length) for length in range(1, lengths + 1)]
    odd = [change[index] * (history[index] == length) for length in range(1, lengths)]
    after = [np.abs(change[index - lag]) for lag in range(1, tail + 1)]
    terms = np.column_stack(pulse + even + odd + after + [np.ones(index.size)])
    solution, _, rank, _ = np.linalg.lstsq(terms, current[index], rcond=None)
    if rank < terms.shape[1]:
        raise BenchError(f"the decisions do not separate the {terms.shape[1]} terms of the DAC charge fit")
    full = np.sum(solution[:tail + 1])
    if not full > 0:
        raise BenchError("the DAC current opposes the decisions, so its edges cannot be timed")
    solution = solution / full
    even_charge = solution[tail + 1:tail + 1 + lengths]
    odd_charge = np.append(solution[tail + 1 + lengths:tail + 2 * lengths], 0.0)
    trailing = np.sum(solution[tail + 2 * lengths:-1])
    residual = current[index] / full - terms @ solution
    kept = 2 * osr * (residual.size // (2 * osr))
    if not kept:
        raise BenchError(f"{residual.size} fitted periods hold no band of fs / (2 x {osr})")
    power = spectrum.in_band_power(spectrum.power_spectrum(residual[-kept:] - np.mean(residual[-kept:])), osr)
    return Edges(1 - solution[0] - 0.5 * odd_charge, -(even_charge + trailing),
                 np.array([up for up, _ in counts]), np.array([down for _, down in counts]),
                 10 * math.log10(power / 0.5) if power > 0 else -math.inf)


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


# SKEW FILE

def write_skews(path, folders, record=Record()):
    """Writes the DAC1 and DAC2 skew by run length of each corner's run folder (corner: folder); returns
    {corner: {branch: Edges}}."""
    measured = {}
    for corner, folder in folders.items():
        folder = Path(folder)
        header = folder / "header.spice"
        if not header.is_file():
            raise BenchError(f"{folder} holds no header.spice, so its corner is unknown")
        first = header.read_text().splitlines()[:1]
        if first != [f"* {corner} corner"]:
            raise BenchError(f"{header} is not the header of corner {corner}")
        recorded = folder / "closed_loop_bits.txt"
        if not recorded.is_file():
            raise BenchError(f"{recorded} was not written")
        try:
            bits = np.loadtxt(recorded, dtype=int, ndmin=1)
        except ValueError as error:
            raise BenchError(f"{recorded} is garbled: {error}") from None
        time, columns = read_wave(folder / WAVE)
        read, _ = bitstream(time, columns, bits.size)
        if not np.array_equal(read, bits):
            raise BenchError(f"{recorded} does not hold the decisions of {WAVE} in {folder}")
        measured[corner] = {branch: dac_edges(time, columns, bits, positive, negative, record.settle)
                            for branch, (positive, negative) in BRANCHES.items()}
    lines = [f"# generated by python -m tinsel.closedloop skews from "
             f"{' '.join(str(folder) for folder in folders.values())}, {date.today().isoformat()}",
             f"# corner branch: rising minus falling DAC edge in periods, with the even charge that follows each "
             f"change, after runs of {', '.join(str(length) for length in range(1, RUN_LENGTHS))} and {RUN_LENGTHS} "
             f"or more equal decisions"]
    for corner in sorted(measured):
        for branch in BRANCHES:
            values = " ".join(f"{value + 0.0:.6g}" for value in measured[corner][branch].skew)
            lines.append(f"{corner} {branch} {values}")
    Path(path).write_text("\n".join(lines) + "\n")
    return measured


def read_skews(path):
    """{corner: {branch: skews by run length}} from a file of write_skews."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"skew file {path} was not found")
    skews, width = {}, None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = line.split()
        where = f"{path.name} line {number}"
        if len(fields) < 3 or fields[1] not in BRANCHES:
            raise BenchError(f"{where} is garbled: a corner, dac1 or dac2 and the skews expected")
        try:
            values = np.array([float(field) for field in fields[2:]])
        except ValueError:
            raise BenchError(f"{where}: {' '.join(fields[2:])} are not all numbers") from None
        if not np.all(np.isfinite(values)) or np.any(np.abs(values) >= 0.5):
            raise BenchError(f"{where}: a skew is not a finite part of half a period")
        if width is not None and values.size != width:
            raise BenchError(f"{where}: {values.size} skews, {width} on the lines before")
        width = values.size
        if fields[1] in skews.get(fields[0], {}):
            raise BenchError(f"{where}: a second line for {fields[0]} {fields[1]}")
        skews.setdefault(fields[0], {})[fields[1]] = values
    if not skews:
        raise BenchError(f"{path.name} holds no skews")
    for corner, branches in skews.items():
        for branch in BRANCHES:
            if branch not in branches:
                raise BenchError(f"{path.name}: no skews for {corner} {branch}")
    return skews


def main_skews(argv):
    parser = argparse.ArgumentParser(prog="python -m tinsel.closedloop skews",
                                     description="DAC edge skew by run length from closed-loop run folders")
    parser.add_argument("folders", nargs="+", metavar="FOLDER", help="run folders, named after their corner")
    parser.add_argument("--out", required=True, metavar="FILE", help="skew file to write")
    options = parser.parse_args(argv)
    folders = {}
    try:
        for folder in options.folders:
            corner = Path(folder).resolve().name
            if corner in folders:
                raise BenchError(f"two run folders for corner {corner}")
            folders[corner] = folder
        measured = write_skews(options.out, folders)
    except (BenchError, OSError) as error:
        print(f"closedloop: {error}", file=sys.stderr)
        return 1
    lengths = [f"{length}" for length in range(1, RUN_LENGTHS)] + [f"{RUN_LENGTHS}+"]
    print(f"{'corner':8}{'branch':8}{'after':>7}{'edge':>10}{'skew':>10}{'rises':>7}{'falls':>7}")
    for corner, branches in measured.items():
        for branch, edges in branches.items():
            for index, length in enumerate(lengths):
                print(f"{corner:8}{branch:8}{length:>7}{edges.centroid[index] * PERIOD * 1e12:7.1f} ps"
                      f"{edges.skew[index] * PERIOD * 1e12:7.2f} ps{edges.rises[index]:7d}{edges.falls[index]:7d}")
            print(f"{corner:8}{branch:8}  charge the fit leaves in band: {edges.unexplained_dbfs:.1f} dBFS")
    print(f"skews written to {options.out}")
    return 0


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
                                     description="Closed-loop transient of tinsel_qdac with ideal integrators. "
                                     "'skews FOLDER... --out FILE' times the DAC edges of finished runs instead.")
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
    argv = sys.argv[1:] if argv is None else list(argv)
    if argv[:1] == ["skews"]:
        return main_skews(argv[1:])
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
