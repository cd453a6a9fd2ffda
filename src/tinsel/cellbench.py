import math
import os
import re
import shutil
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from tinsel import delay, design, integrators, spice
from tinsel import spec as specification

ROOT = specification.ROOT
TEMPLATES = ROOT / "benches" / "cells"
BENCH_CELLS = ("tinsel_dac", "tinsel_int1", "tinsel_gm2", "tinsel_bias")
FIGURE = re.compile(rf"^figure (\S+) ({spice.NUMBER})\s*$", re.MULTILINE)

STEP1 = 5e-6  # A into x1p and out of x1n
STEP2 = 10e-6
START = 1e-9
FIT = (0.5e-9, 3.0e-9)  # after the step, the stretch the line is fitted to
SWEEP_POINTS = 121
CLAMP_LEAK_SHARE = 0.01  # of I_DAC1, at the window's edge
SETTLE_PERIODS = 1.0
PHASE_MARGIN = 45.0
NOISE_LIMIT_DBFS = -70.0
HAND_AGREEMENT = 2 ** 0.5  # noise power against the hand calculation, either way, so a factor of 2 fails
COEFFICIENT_AGREEMENT = 0.02  # at tt

# bench instance: (cell, nets in the order of the cell's ports)
HEADROOM_INSTANCES = {
    "xb": ("tinsel_bias", ("vcc_bias", "vss", "vbn", "vbp1", "vbp2", "vcm1", "vcm2", "vcas2")),
    "xi1": ("tinsel_int1", ("vcc_int1", "vss", "vbn", "vbp1", "vcm1", "x1p", "x1n")),
    "xg2": ("tinsel_gm2", ("vcc_gm2", "vss", "vbn", "vbp2", "vcm2", "vcas2", "x1p", "x1n", "x2p", "x2n")),
    **{f"xdac1{letter}": ("tinsel_dac", ("vcc_dac", "vss", "vbn", "drvp", "drvn", "x1p", "x1n")) for letter in "ab"},
    **{f"xdac2{letter}": ("tinsel_dac", ("vcc_dac", "vss", "vbn", "drvp", "drvn", "x2p", "x2n")) for letter in "abc"},
}
SUPPLIES = {"tinsel_int1": "vvcc_int1", "tinsel_gm2": "vvcc_gm2", "tinsel_bias": "vvcc_bias", "tinsel_dac": "vvcc_dac"}


class CellBenchError(RuntimeError):
    pass


# DECKS

def value_lines(loop_filter, spec):
    values = {"i_dac1": loop_filter.i_dac1, "i_dac2": loop_filter.i_dac2, "i_photo": spec.photocurrent_a,
              "c_in": spec.input_capacitance_f, "ts": loop_filter.ts, "v1": loop_filter.v1,
              "v_unit": loop_filter.v_unit, "f_low": 2.5 / (4096 * loop_filter.ts),
              "f_band": 1 / (2 * spec.loop.osr * loop_filter.ts), "full_scale": spec.full_scale_a}
    return "\n".join(f".param {name}={value:.9g}" for name, value in values.items())


def windows(loop_filter):
    """Differential half-widths of the x1 and xc windows, in volts."""
    return (integrators.WINDOW_MARGIN * integrators.X1_PEAK * loop_filter.v1,
            integrators.WINDOW_MARGIN * integrators.XC_PEAK * loop_filter.v_unit)


def open_loop(text):
    """The cells with each CMFB loop broken at its pair's collector for a current injection."""
    lines, cell, done = [], None, set()
    for line in text.splitlines():
        words = line.split()
        if words[:1] == [".subckt"]:
            cell = words[1]
        if cell in ("tinsel_int1", "tinsel_gm2"):
            if words[:3] == ["XRSY", "cy", "qy"]:
                line = line.replace("XRSY cy qy ", "XRSY cy qyb ", 1)
                done.add(cell)
            if words[:1] == [".ends"]:
                parameter = "inj1" if cell == "tinsel_int1" else "inj2"
                lines += ["Vbrk qy qyb 0", f"Iinj 0 qyb dc 0 ac {{{parameter}}}"]
        lines.append(line)
    if done != {"tinsel_int1", "tinsel_gm2"}:
        raise CellBenchError("no CMFB collector resistor XRSY cy qy to break in " +
                             ", ".join(sorted({"tinsel_int1", "tinsel_gm2"} - done)))
    return "\n".join(lines) + "\n"


IDLE_LINE = "idle"  # tinsel_bias's switch line, which ibias takes from vcc to vss


def mos_margin_lines(subcircuits, instance, cell):
    """Vds beyond Vdsat of every MOS that carries a set current (not a diode, not a clamp with its gate on vcc,
    not a floor from a node to vss with its gate on vcc, not a switch on the idle line)."""
    lines = []
    for item in subcircuits[cell].devices:
        if item.kind not in ("nmos", "pmos"):
            continue
        nets = item.nets
        if IDLE_LINE in (nets["d"], nets["g"]) or (nets["g"] == "vcc" and nets["s"] == "vss"):
            continue
        model = "nsg13_hv_nmos" if item.kind == "nmos" else "nsg13_hv_pmos"
        path = f"{instance}.{item.name.lower()}"
        device = f"@n.{path}.{model}"
        if nets["g"] == nets["d"]:
            if nets["d"] == "vcc" and nets["s"] != "vss":
                lines += [f"let clamp = abs({device}[ids])", f"echo figure clamp:{path} $&clamp"]
            continue
        lines += [f"let margin = abs({device}[vds])-abs({device}[vdss])", f"echo figure margin:{path} $&margin"]
    return lines


def headroom_probes(text):
    subcircuits = spice.read_netlist(text)
    lines = []
    for instance, (cell, nets) in HEADROOM_INSTANCES.items():
        if cell not in subcircuits:
            raise CellBenchError(f"{cell} is not in the cells")
        ports = subcircuits[cell].ports
        for probe in spice.hbt_probes(subcircuits, cell, instance, dict(zip(ports, nets))):
            lines += [f"let vce = {design.voltage(probe.collector)}-{design.voltage(probe.emitter)}",
                      f"echo figure vce:{probe.path} $&vce"]
        lines += mos_margin_lines(subcircuits, instance, cell)
    for node in ("x1p", "x1n", "x2p", "x2n"):
        lines += [f"let level = v(vcc_int1)-v({node})", f"echo figure below_vcc:{node} $&level"]
    for cell, source in SUPPLIES.items():
        lines += [f"let supply = -i({source})", f"echo figure supply:{cell} $&supply"]
    return "\n".join(lines)


@dataclass(frozen=True)
class Case:
    tag: str
    x1: float
    x2: float
    decision: int
    servo: int


def headroom_cases(loop_filter):
    window1, window2 = windows(loop_filter)
    cases = [Case("rest", 0.0, 0.0, 1, 1)]
    for decision in (1, -1):
        for sign1 in (1, -1):
            for sign2 in (1, -1):
                tag = f"x1{'+-'[sign1 < 0]}x2{'+-'[sign2 < 0]}d{'+-'[decision < 0]}"
                cases.append(Case(tag, sign1 * window1, sign2 * window2, decision, 1))
    cases += [Case(f"overload{'+-'[decision < 0]}", 0.0, 0.0, decision, 0) for decision in (1, -1)]
    return cases


@dataclass
class Setup:
    corner: dict
    folder: Path
    header: Path
    cells: Path
    cells_open: Path
    spiceinit: Path

    @property
    def vdd(self):
        return float(self.corner["vdd"])


def prepare(corner_name, folder, texts, limits, pdk_root):
    corner = design.corner_of(corner_name, limits)
    tech = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    folder = (Path(folder) / corner_name).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(design.header(corner, tech / "models"))
    text = "\n".join(texts[name] for name in BENCH_CELLS)
    cells = folder / "cells.spice"
    cells.write_text(text)
    cells_open = folder / "cells_open.spice"
    cells_open.write_text(open_loop(text))
    return Setup(corner, folder, header, cells, cells_open, tech / ".spiceinit")


def run(setup, deck, tag, fields):
    folder = setup.folder / tag
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(setup.spiceinit, folder / ".spiceinit")
    path = folder / f"{deck}.sp"
    template = TEMPLATES / f"{deck}.sp"
    if not template.is_file():
        raise CellBenchError(f"missing testbench {template}")
    try:
        path.write_text(delay.fill(template.read_text(), {
            "HEADER": setup.header, "CELLS": setup.cells, "CELLS_OPEN": setup.cells_open, "VDD": f"{setup.vdd:g}",
            "FOLDER": folder, **fields}))
        log = delay.run_deck(path)
    except delay.BenchError as error:
        raise CellBenchError(f"{path}: {error}") from None
    return folder, log


def figures_of(log, where):
    found = {}
    for name, value in FIGURE.findall(log):
        if name in found:
            raise CellBenchError(f"{where}: figure {name} printed twice")
        found[name] = float(value)
    empty = re.findall(r"^figure (\S+)\s*$", log, re.MULTILINE)
    if empty:
        raise CellBenchError(f"{where}: no value for figure {empty[0]}")
    return found


def need(found, names, where):
    missing = [name for name in names if name not in found]
    if missing:
        raise CellBenchError(f"{where}: no figure {missing[0]}")
    return [found[name] for name in names]


# MEASUREMENTS

def read_columns(path):
    path = Path(path)
    if not path.is_file():
        raise CellBenchError(f"{path} was not written")
    if not path.read_text().strip():
        raise CellBenchError(f"{path} is empty, not a waveform")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise CellBenchError(f"{path} is garbled: {error}") from None
    if data.shape[1] < 2 or len(data) < 3 or not np.all(np.isfinite(data[:, :2])):
        raise CellBenchError(f"{path} holds {data.shape[0]} rows of {data.shape[1]} columns, not a waveform")
    return data[:, 0], data[:, 1]


def fitted_line(time, signal, start=START, fit=FIT):
    """(value at the step, slope) of a line fitted to the ramp after the step."""
    chosen = (time >= start + fit[0]) & (time <= start + fit[1])
    if chosen.sum() < 3:
        raise CellBenchError(f"fewer than three points between {fit[0] * 1e9:g} ns and {fit[1] * 1e9:g} ns "
                             "after the step")
    slope, intercept = np.polyfit(time[chosen] - start, signal[chosen], 1)
    return intercept, slope


def value_before(time, signal, start=START):
    before = time < start
    if not before.any():
        raise CellBenchError("no point before the step")
    return signal[before][-1]


def step_figures(folder, loop_filter):
    """V1, tz and dac2 of the drawn cells from the two step waveforms."""
    time, signal = read_columns(Path(folder) / "step1.txt")
    _, slope = fitted_line(time, signal)
    v1 = slope * loop_filter.ts * loop_filter.i_dac1 / (2 * STEP1)
    time, signal = read_columns(Path(folder) / "step2.txt")
    at_step, slope = fitted_line(time, signal)
    jump = at_step - value_before(time, signal)
    return {"v1_v": v1, "tz": jump / (slope * loop_filter.ts),
            "dac2": loop_filter.i_dac2 * loop_filter.ts * slope / (2 * STEP2 * loop_filter.v_unit)}


def slope_and_linearity(path, window):
    """Slope at zero (central difference) and the largest departure from that line inside the window, as a
    share of the line's value at the window's edge."""
    swept, drawn = read_columns(path)
    order = np.argsort(swept)
    swept, drawn = swept[order], drawn[order]
    middle = int(np.argmin(np.abs(swept)))
    if middle == 0 or middle == len(swept) - 1 or abs(swept[middle]) > 1e-9:
        raise CellBenchError(f"{Path(path).name}: the sweep does not pass through zero inside its ends")
    if swept[0] > -window * (1 - 1e-9) or swept[-1] < window * (1 - 1e-9):
        raise CellBenchError(f"{Path(path).name}: the sweep does not cover +-{window:.4g} V")
    slope = (drawn[middle + 1] - drawn[middle - 1]) / (swept[middle + 1] - swept[middle - 1])
    inside = np.abs(swept) <= window * (1 + 1e-9)
    departure = np.max(np.abs(drawn[inside] - drawn[middle] - slope * swept[inside]))
    return slope, departure / abs(slope * window)


def leak_pole(found, index, ts):
    """omega Ts of an integrator's leak: its conductance at 10 kHz over its capacitance at 10 MHz."""
    conductance, susceptance = need(found, (f"leak{index}_conductance", f"leak{index}_susceptance"), "step")
    if susceptance <= 0:
        raise CellBenchError(f"step: integrator {index} shows no capacitance at 10 MHz")
    return ts * 2 * math.pi * 10e6 * conductance / susceptance


def reduce_headroom(results):
    """Worst figures over the window cases, and the overload cases on their own."""
    window = {tag: found for tag, found in results.items() if not tag.startswith("overload")}
    overload = {tag: found for tag, found in results.items() if tag.startswith("overload")}
    if "rest" not in results or len(overload) != 2 or len(window) < 2:
        raise CellBenchError("headroom: the rest case, the window cases or the two overload cases are missing")

    def extreme(cases, prefix, pick):
        best = None
        for tag, found in cases.items():
            for name, value in found.items():
                if name.startswith(prefix) and (best is None or pick(value, best[0])):
                    best = (value, name.split(":", 1)[1], tag)
        if best is None:
            raise CellBenchError(f"headroom: no {prefix.rstrip(':')} figure")
        return best

    greater, smaller = (lambda new, old: new > old), (lambda new, old: new < old)
    reduced = {"vce_max": extreme(window, "vce:", greater), "margin_min": extreme(window, "margin:", smaller),
               "clamp_leak": extreme(window, "clamp:", greater), "overload_vce_max": extreme(overload, "vce:", greater),
               "overload_clamp": extreme(overload, "clamp:", greater),
               "overload_low": extreme(overload, "below_vcc:", greater)}
    rest = results["rest"]
    for cell in SUPPLIES:
        reduced[f"supply:{cell}"] = (need(rest, [f"supply:{cell}"], "headroom rest")[0], cell, "rest")
    return reduced


# RUNS

def sweep(window):
    """ngspice dc sweep limits and step: SWEEP_POINTS across 1.1 times the window either side of zero."""
    half = SWEEP_POINTS // 2
    step = 1.1 * window / half
    return f"{-step * half:.9g} {step * half:.9g} {step:.9g}"


def jobs(loop_filter, spec, probes):
    window1, window2 = windows(loop_filter)
    values = value_lines(loop_filter, spec)
    for case in headroom_cases(loop_filter):
        yield ("headroom", case.tag), ("headroom", f"headroom_{case.tag}", {
            "VALUES": values, "X1": f"{case.x1:.6g}", "X2": f"{case.x2:.6g}", "DECISION": case.decision,
            "SERVO": case.servo, "PROBES": probes})
    yield ("step", ""), ("step", "step", {"VALUES": values})
    yield ("transconductors", ""), ("transconductors", "transconductors", {
        "VALUES": values, "SWEEP1": sweep(window1), "SWEEP2": sweep(window2)})
    yield ("cmfb", ""), ("cmfb", "cmfb", {"VALUES": values})
    yield ("noise", ""), ("noise", "noise", {"VALUES": values})


def measure_corner(setup, loop_filter, spec, runs):
    """{figure: (value, device, case)} of one corner from the finished runs {(deck, tag): (folder, log)}."""
    window1, window2 = windows(loop_filter)
    headroom = {tag: figures_of(log, f"{setup.corner['name']} headroom {tag}")
                for (deck, tag), (_, log) in runs.items() if deck == "headroom"}
    result = reduce_headroom(headroom)

    folder, log = runs[("step", "")]
    found = figures_of(log, "step")
    for name, value in step_figures(folder, loop_filter).items():
        result[name] = (value, "", "")
    result["leak1_ts"] = (leak_pole(found, 1, loop_filter.ts), "", "")
    result["leak2_ts"] = (leak_pole(found, 2, loop_filter.ts), "", "")

    folder, _ = runs[("transconductors", "")]
    gm2, gm2_linearity = slope_and_linearity(folder / "gm2.txt", window1)
    resonator, resonator_linearity = slope_and_linearity(folder / "resonator.txt", window2)
    result.update({"gm2_s": (gm2, "", ""), "gm2_linearity": (gm2_linearity, "", ""),
                   "resonator_s": (resonator, "", ""), "resonator_linearity": (resonator_linearity, "", "")})

    for deck, names in (("cmfb", CMFB_FIGURES), ("noise", NOISE_FIGURES)):
        found = figures_of(runs[(deck, "")][1], deck)
        for name, value in zip(names, need(found, names, deck)):
            result[name] = (value, "", "")
    return result


CMFB_FIGURES = tuple(f"cmfb{index}_{name}" for index in (1, 2)
                     for name in ("gain_db", "unity_hz", "phase_margin_deg", "settle_s", "step_v"))
NOISE_FIGURES = ("noise_plus_a2", "noise_minus_a2", "noise_dbfs", "noise_density_5mhz", "noise_hand_density",
                 "noise_hand_ratio")


def run_all(texts, loop_filter, spec, corners, limits, folder, jobs_at_once=2, pdk_root=None):
    """{corner: {figure: (value, device, case)}} of every testbench at every corner."""
    root = pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")
    probes = headroom_probes("\n".join(texts[name] for name in BENCH_CELLS))
    setups = {name: prepare(name, folder, texts, limits, root) for name in corners}
    work = [(name, key, call) for name, setup in setups.items()
            for key, call in jobs(loop_filter, spec, probes)]
    with ThreadPoolExecutor(max_workers=jobs_at_once) as pool:
        futures = [(name, key, pool.submit(run, setups[name], *call)) for name, key, call in work]
        runs = {}
        for name, key, future in futures:
            runs.setdefault(name, {})[key] = future.result()
    return {name: measure_corner(setups[name], loop_filter, spec, runs[name]) for name in corners}


# RECORD

RECORD_HEAD = "# generated by tinsel size --cell-benches"


@dataclass(frozen=True)
class CellRecord:
    made: str
    netlists: str
    results: dict  # {corner: {figure: (value, device, case)}}


def record_text(results, netlists, made):
    lines = [f"{RECORD_HEAD} {made}", f"netlists {netlists}"]
    for corner, figures in results.items():
        for name, (value, device, case) in figures.items():
            lines.append(" ".join(part for part in (corner, name, f"{value:.6g}", device, case) if part))
    return "\n".join(lines) + "\n"


def record_rows(text, head):
    """(the run named on the first line, the netlists digest, [(line number, line, fields)] of the other
    lines) of a record; a missing first line or netlists line gives an empty run or None."""
    made, netlists, rows = "", None, []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if number == 1 and line.startswith(head):
            made = line.removeprefix(head).strip()
        elif not fields or line.startswith("#"):
            continue
        elif fields[0] == "netlists" and len(fields) == 2 and netlists is None:
            netlists = fields[1]
        else:
            rows.append((number, line, fields))
    return made, netlists, rows


def read_record(path, corners, names=None):
    """The record at path, with every figure of names (default: the figures of the first corner) at every corner."""
    path = Path(path)
    if not path.is_file():
        raise CellBenchError(f"{path}: no record of the cell testbenches; run tinsel size with --cell-benches")
    made, netlists, rows = record_rows(path.read_text(), RECORD_HEAD)
    results = {}
    for number, line, fields in rows:
        try:
            if not 3 <= len(fields) <= 5 or fields[0] not in corners:
                raise ValueError
            value = float(fields[2])
            if not math.isfinite(value):
                raise ValueError
        except ValueError:
            raise CellBenchError(f"{path.name} line {number} is not 'corner figure value [device] [case]': "
                                 f"{line.strip()}") from None
        figures = results.setdefault(fields[0], {})
        if fields[1] in figures:
            raise CellBenchError(f"{path.name} line {number}: a second value for {fields[0]} {fields[1]}")
        figures[fields[1]] = (value, *(fields[3:] + ["", ""])[:2])
    if not made or netlists is None:
        raise CellBenchError(f"{path.name}: the first line naming the run or the netlists line is missing")
    missing_corners = [corner for corner in corners if corner not in results]
    if missing_corners:
        raise CellBenchError(f"{path.name}: no figures at {missing_corners[0]}")
    wanted = list(names) if names is not None else list(results[corners[0]])
    for corner in corners:
        missing = [name for name in wanted if name not in results[corner]]
        if missing:
            raise CellBenchError(f"{path.name}: no {missing[0]} at {corner}")
    return CellRecord(made, netlists, results)


FIGURES = ("vce_max", "margin_min", "clamp_leak", "overload_vce_max", "overload_clamp", "overload_low",
           *(f"supply:{cell}" for cell in SUPPLIES), "v1_v", "tz", "dac2", "leak1_ts", "leak2_ts", "gm2_s",
           "gm2_linearity", "resonator_s", "resonator_linearity", *CMFB_FIGURES, *NOISE_FIGURES)


# ASSESSMENT

@dataclass(frozen=True)
class Row:
    label: str
    values: dict  # {corner: text}
    bar: str
    met: object  # True, False, or None for a figure that is reported only


def measured_loop(figures, loop_filter):
    """k2, k1 and k0 of the loop the measured V1, Gm2, dac2 and tz give."""
    k2 = -figures["v1_v"][0] * figures["gm2_s"][0] * figures["dac2"][0] / loop_filter.i_dac2
    dac2, tz = figures["dac2"][0], figures["tz"][0]
    return k2, k2 * tz - dac2, -dac2 * tz


def assessment(record, corners, loop_filter, circuit, factors, qdac_supplies, block_limit_ma, vce_limit=1.4,
               typical="tt"):
    """Rows of the sizing table: each figure at every corner beside its bar."""
    results = record.results
    if typical not in corners:
        raise CellBenchError(f"no {typical} corner to hold the coefficients to")
    rows = []

    def where(value, device, case, unit, scale, digits=2):
        text = f"{value * scale:.{digits}f} {unit}".rstrip()
        return f"{text} ({device}, {case})" if device else text

    def worst(name, label, bar, unit, scale, test, digits=2):
        values = {corner: where(*results[corner][name], unit, scale, digits) for corner in corners}
        rows.append(Row(label, values, bar, all(test(results[corner][name][0]) for corner in corners)))

    # HEADROOM
    worst("vce_max", "largest VCE, every node at both ends of its window, both decisions", f"<= {vce_limit:g} V",
          "V", 1, lambda value: value <= vce_limit)
    worst("margin_min", "smallest Vds - Vdsat of a load or current source", ">= 0 V", "mV", 1e3,
          lambda value: value >= 0, 0)
    leak_limit = CLAMP_LEAK_SHARE * loop_filter.i_dac1
    worst("clamp_leak", "largest clamp current inside the windows", f"<= {leak_limit * 1e6:g} uA", "nA", 1e9,
          lambda value: value <= leak_limit, 1)
    worst("overload_vce_max", "largest VCE in overload, loop open, nodes on their clamps", f"<= {vce_limit:g} V",
          "V", 1, lambda value: value <= vce_limit)
    worst("overload_clamp", "largest clamp current in overload", "", "uA", 1e6, lambda value: True, 0)
    rows[-1] = Row(rows[-1].label, rows[-1].values, "", None)

    # COEFFICIENTS
    expected = {corner: {"v1_v": 1 / capacitance, "gm2_s": 1 / resistance, "tz": resistance * capacitance,
                         "dac2": 1 / capacitance, "resonator_s": 1 / resistance}
                for corner, (resistance, capacitance) in factors.items()}
    targets = {"v1_v": ("V1", loop_filter.v1, "mV", 1e3), "gm2_s": ("Gm2", loop_filter.gm2, "mS", 1e3),
               "tz": ("tz = Rz C2 / Ts", circuit.tz, "", 1), "dac2": ("dac2 (C2)", circuit.dac2, "", 1),
               "resonator_s": ("resonator", loop_filter.resonator, "uS", 1e6)}
    for name, (label, target, unit, scale) in targets.items():
        base = results[typical][name][0]
        values = {}
        for corner in corners:
            value = results[corner][name][0]
            if corner == typical:
                values[corner] = f"{value * scale:.4g} {unit} ({100 * (value / target - 1):+.2f} %)".replace("  ", " ")
            else:
                values[corner] = f"{value * scale:.4g} {unit} (x{value / base:.3f}, kit x{expected[corner][name] / expected[typical][name]:.3f})".replace("  ", " ")
        rows.append(Row(f"{label}, target {target * scale:.5g} {unit}".rstrip(), values,
                        f"within {COEFFICIENT_AGREEMENT * 100:g} % at {typical}",
                        abs(results[typical][name][0] / target - 1) <= COEFFICIENT_AGREEMENT))
    for name, label, window in (("gm2_linearity", "Gm2 departure from its line at the x1 window edge", "x1"),
                                ("resonator_linearity", "resonator departure at the xc window edge", "xc")):
        rows.append(Row(label, {corner: f"{results[corner][name][0] * 100:.2f} %" for corner in corners}, "", None))
    solution = circuit.coefficients()
    values = {}
    for corner in corners:
        k = measured_loop(results[corner], loop_filter)
        values[corner] = ", ".join(f"{value:.4f}" for value in k)
    rows.append(Row("k2, k1, k0 from the measured V1, Gm2, dac2 and tz (loop file: " +
                    ", ".join(f"{value:.4f}" for value in solution) + ")", values, "", None))
    zero = math.sqrt(circuit.gm * circuit.resonator)
    for index, label in ((1, "first"), (2, "second")):
        name = f"leak{index}_ts"
        met = all(results[corner][name][0] <= zero / 5 for corner in corners) if index == 1 else None
        rows.append(Row(f"{label} integrator's leak pole, omega Ts (spread zero {zero:.4f})",
                        {corner: f"{results[corner][name][0]:.4f}" for corner in corners},
                        f"<= {zero / 5:.4f}" if index == 1 else "", met))

    # COMMON-MODE FEEDBACK
    period = loop_filter.ts
    for index, cell in ((1, "tinsel_int1"), (2, "tinsel_gm2")):
        prefix = f"cmfb{index}_"
        rows.append(Row(f"{cell} CMFB loop gain, unity-gain frequency",
                        {corner: f"{results[corner][prefix + 'gain_db'][0]:.1f} dB, "
                                 f"{results[corner][prefix + 'unity_hz'][0] / 1e6:.0f} MHz" for corner in corners},
                        "", None))
        worst(prefix + "phase_margin_deg", f"{cell} CMFB phase margin", f">= {PHASE_MARGIN:g} deg", "deg", 1,
              lambda value: value >= PHASE_MARGIN, 1)
        worst(prefix + "settle_s", f"{cell} CM current step, settled to 5 %", f"<= {period * 1e9:g} ns", "ns",
              1e9, lambda value: 0 < value <= SETTLE_PERIODS * period, 2)

    # NOISE
    worst("noise_dbfs", "input-referred noise of tinsel_int1 with DAC1 in 6.25 MHz",
          f"<= {NOISE_LIMIT_DBFS:g} dBFS", "dBFS", 1, lambda value: value <= NOISE_LIMIT_DBFS, 1)
    ratio = results[typical]["noise_hand_ratio"][0]
    rows.append(Row("noise power at 5 MHz over the hand calculation",
                    {corner: f"{results[corner]['noise_hand_ratio'][0]:.2f}" for corner in corners},
                    f"{1 / HAND_AGREEMENT:.2f} to {HAND_AGREEMENT:.2f} at {typical}",
                    1 / HAND_AGREEMENT <= ratio <= HAND_AGREEMENT))

    # CURRENT
    for cell in ("tinsel_int1", "tinsel_gm2", "tinsel_bias"):
        rows.append(Row(f"{cell} vcc current", {corner: f"{results[corner]['supply:' + cell][0] * 1e3:.3f} mA"
                                                for corner in corners}, "", None))
    missing = [corner for corner in corners if corner not in qdac_supplies]
    if missing:
        raise CellBenchError(f"no vcc current of tinsel_qdac at {missing[0]}")
    rows.append(Row("tinsel_qdac vcc current, largest operating point",
                    {corner: f"{qdac_supplies[corner]:.3f} mA" for corner in corners}, "", None))
    totals = {corner: qdac_supplies[corner] + 1e3 * sum(results[corner]["supply:" + cell][0]
                                                        for cell in ("tinsel_int1", "tinsel_gm2", "tinsel_bias"))
              for corner in corners}
    rows.append(Row("block vcc current (DAC tails and photocurrent through the loads)",
                    {corner: f"{total:.2f} mA" for corner, total in totals.items()},
                    f"<= {block_limit_ma:g} mA (target {BLOCK_TARGET_MA:g})",
                    all(total <= block_limit_ma for total in totals.values())))
    return rows


BLOCK_TARGET_MA = 6.0
