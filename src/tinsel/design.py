import argparse
import json
import os
import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from tinsel import delay, spec, spice

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "photodiode_400m.limits.toml"
TEMPLATES = ROOT / "benches" / "design"
CELLS = ("tinsel_cmp", "tinsel_dac", "tinsel_qdac")
TOP = "tinsel_qdac"

PERIOD = delay.PERIOD
FIRST_EDGE = delay.FIRST_EDGE
INPUT_CHANGE = 0.2e-9  # after each sampling edge
INPUT_SLEW = 20e-12
INPUT_BELOW_VCC = delay.INPUT_BELOW_VCC
NEAR_OFFSET = 0.01  # V on each side of the comparator input, in the direction of the decision
DAC_LEVELS = {"common": delay.DAC_BELOW_VCC, "railed": 0.0, "low": 0.9}  # DAC outputs below vcc
PHASES = {"master tracks": ("{vdd-0.3}", "{vdd}"), "master holds": ("{vdd}", "{vdd-0.3}")}
LATCHES = ("xcmp.map", "xcmp.man", "xcmp.slp", "xcmp.sln")
LATCH_OUTPUTS = tuple(f"xdut.{path}" for path in LATCHES)
SETTLE = "tran 10p 10n 9.9n 100p"

SETTLE_BITS = 6
SETTLE_AMPLITUDE = 0.02
MEASURED_BITS = 4
SEARCH_HIGH = 0.005
SEARCH_STEPS = 8
HISTORIES = ("1", "2", "4", "8", "16", "long")
HISTORY_SETTLE_BITS = 4
LONG_EDGES = 2  # edges that repeat the held decision before the flip of a long hold
HISTORY_AMPLITUDE = 0.02
LOADS = {"no load": None, "1 pF": "1p"}
BRANCHES = {"dac1": ("i1p", "i1n"), "dac2": ("i2p", "i2n")}
SOURCES = {"i1p": "xdac1a.colp", "i1n": "xdac1a.coln"}  # cascode sources of the first DAC1 slice
SOURCE_COLUMNS = {"i1p": "colp", "i1n": "coln"}
WAVE_COLUMNS = delay.COLUMNS + tuple(SOURCE_COLUMNS.values())


class DesignError(RuntimeError):
    pass


# CORNERS AND DECKS

def corners(path=LIMITS):
    try:
        return spec.corners(path)
    except spec.SpecError as error:
        raise DesignError(str(error)) from None


def corner_of(name, path=LIMITS):
    found = corners(path)
    if name not in found:
        raise DesignError(f"corner {name} is not in {path} (corners: {', '.join(found) or 'none'})")
    return found[name]


def header(corner, models):
    process = corner["process"]
    lines = [f"* {corner['name']} corner"]
    for library, section in (("cornerMOShv", f"mos_{process}"), ("cornerRES", f"res_{corner.get('res', 'typ')}"),
                             ("cornerCAP", f"cap_{corner.get('cap', 'typ')}"),
                             ("cornerHBT", f"hbt_{corner.get('hbt', 'typ')}")):
        lines.append(f".lib {models}/{library}.lib {section}")
    lines.append(f".temp {corner['temp']:g}")
    return "\n".join(lines) + "\n"


def fill(template, fields):
    try:
        return delay.fill(template, fields)
    except delay.BenchError as error:
        raise DesignError(str(error)) from None


@dataclass
class Setup:
    """Files shared by every run of one corner, and the ngspice names of the nets the decks read."""
    corner: dict
    folder: Path
    header: Path
    cells: Path
    spiceinit: Path
    latches: tuple
    sources: tuple

    @property
    def vdd(self):
        return float(self.corner["vdd"])


def cascode_source(subcircuits, output, top=TOP, instance="xdut"):
    """Source of the first DAC cascode on the output with its gate on vcc, in a flat extraction.

    Magic names the inner nets of a slice by their place and may swap drain and source, so the
    cascode is found by its terminals.
    """
    for item in subcircuits[top].devices:
        nets = item.nets
        if item.kind == "nmos" and nets["g"] == "vcc" and output in (nets["d"], nets["s"]):
            return f"{instance}.{nets['s'] if nets['d'] == output else nets['d']}"
    raise DesignError(f"no cascode on {output} with its gate on vcc in {top}")


def net_names(text):
    subcircuits = spice.read_netlist(text)
    try:
        latches = tuple(spice.inner_net(subcircuits, TOP, path) for path in LATCHES)
    except spice.NetlistError as error:
        raise DesignError(str(error)) from None
    sources = []
    for output, path in SOURCES.items():
        try:
            sources.append(spice.inner_net(subcircuits, TOP, path))
        except spice.NetlistError:
            sources.append(cascode_source(subcircuits, output))
    return latches, tuple(sources)


def prepare(name, out, pdk_root, cells_folder=ROOT / "cells", netlist=None, limits=LIMITS):
    """Header and netlist of one corner: the cells of cells_folder, or one netlist such as an extraction."""
    corner = corner_of(name, limits)
    models = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    spiceinit = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    folder = (Path(out) / name).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    head = folder / "header.spice"
    head.write_text(header(corner, models))
    cells = folder / "cells.spice"
    paths = [Path(netlist)] if netlist else [Path(cells_folder) / f"{cell}.spice" for cell in CELLS]
    texts = []
    for path in paths:
        if not path.is_file():
            raise DesignError(f"{path} is missing")
        texts.append(path.read_text())
    text = "\n".join(texts)
    cells.write_text(text)
    latches, sources = net_names(text)
    return Setup(corner, folder, head, cells, spiceinit, latches, sources)


def run_folder(setup, name):
    folder = setup.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(setup.spiceinit, folder / ".spiceinit")
    return folder


def probes_of(setup):
    return spice.hbt_probes(spice.read_netlist(setup.cells.read_text(), str(setup.cells)), TOP)


# OPERATING POINTS

def state_lines(decision, latches=LATCH_OUTPUTS, nodeset=True):
    high, low = "{vdd}", "{vdd-0.3}"
    levels = (high, low, high, low) if decision > 0 else (low, high, low, high)
    held = ".ic " + " ".join(f"v({node})={level}" for node, level in zip(latches, levels))
    return ".nodeset v(ibias)=1.0\n" + held if nodeset else held


def read_ascii_raw(path):
    """Names, kinds and the last point of an ngspice ASCII raw file."""
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"{path.name} was not written")
    text = path.read_text()
    if "Values:\n" not in text:
        raise DesignError(f"{path.name} has no values")
    head, values = text.split("Values:\n", 1)
    variables = re.findall(r"^\t\d+\t(\S+)\t(\S+)", head, re.MULTILINE)
    numbers = values.split()
    width = len(variables) + 1
    if not variables or len(numbers) < width or len(numbers) % width:
        raise DesignError(f"{path.name} is garbled ({len(variables)} variables, {len(numbers)} numbers)")
    last = [float(value) for value in numbers[-width + 1:]]
    return [(name, kind, value) for (name, kind), value in zip(variables, last)]


def op_deck(setup, decision, phase, dac_level, state, analysis, offset=NEAR_OFFSET):
    clkp, clkn = PHASES[phase]
    return fill((TEMPLATES / "op.sp").read_text(), {
        "HEADER": setup.header, "CELLS": setup.cells, "VDD": f"{setup.vdd:g}", "DECISION": decision,
        "OFFSET": f"{offset:.6g}",
        "VCM_IN": f"{setup.vdd - INPUT_BELOW_VCC:g}", "VDAC": f"{setup.vdd - DAC_LEVELS[dac_level]:g}",
        "STATE": state, "CLKP": clkp, "CLKN": clkn, "ANALYSIS": analysis,
    })


def operating_point(setup, decision, phase, dac_level, offset=NEAR_OFFSET):
    """A short transient picks the latch states, then the operating point is solved from its last point.

    A plain operating point lands on either state of the holding latch, or on its metastable point.
    """
    tag = f"op_{'p' if decision > 0 else 'n'}_{phase.split()[1]}_{dac_level}"
    if offset != NEAR_OFFSET:
        tag += f"_{offset * 1e3:+.0f}mV"
    folder = run_folder(setup, tag)
    settle = folder / "settle.sp"
    settle.write_text(op_deck(setup, decision, phase, dac_level, state_lines(decision, setup.latches),
                              f"{SETTLE}\nwrite settle.raw", offset))
    delay.run_deck(settle)
    nodes = [f".nodeset {name}={value:.9g}" for name, kind, value in read_ascii_raw(folder / "settle.raw")
             if kind == "voltage" and "#" not in name]
    (folder / "nodes.inc").write_text("\n".join(nodes) + "\n")

    probes = probes_of(setup)
    prints = [f"let {p.meas_name} = {voltage(p.collector)}-{voltage(p.emitter)}" for p in probes]
    prints += [f"print {p.meas_name}" for p in probes]
    prints += [f"let swing = v({setup.latches[2]})-v({setup.latches[3]})", "print swing",
               "print i(vvcc) i(vi1p) i(vi1n) i(vi2p) i(vi2n)"]
    deck = folder / "op.sp"
    deck.write_text(op_deck(setup, decision, phase, dac_level, ".include nodes.inc", "op\n" + "\n".join(prints),
                            offset))
    log = delay.run_deck(deck)

    values = {name.lower(): float(value) for name, value in
              re.findall(rf"^\s*(\S+)\s*=\s*({spice.NUMBER})\s*$", log, re.MULTILINE)}
    result = {"corner": setup.corner["name"], "decision": decision, "phase": phase, "dac_level": dac_level,
              "offset": offset}
    wanted = ["swing", "i(vvcc)", "i(vi1p)", "i(vi1n)", "i(vi2p)", "i(vi2n)"] + [p.meas_name for p in probes]
    missing = [name for name in wanted if name not in values]
    if missing:
        raise DesignError(f"{deck}: no value printed for {', '.join(missing[:4])}")
    if values["swing"] * decision < 0.1:
        raise DesignError(f"{deck}: slave latch swing {values['swing']:.3g} V does not follow decision {decision}")
    result["vce"] = {p.path: values[p.meas_name] for p in probes}
    result["swing_v"] = abs(values["swing"])
    result["ivcc_ma"] = -1e3 * values["i(vvcc)"]
    for branch, (p, n) in BRANCHES.items():
        result[f"{branch}_on_ua"] = 1e6 * max(abs(values[f"i(v{p})"]), abs(values[f"i(v{n})"]))
        result[f"{branch}_off_ua"] = 1e6 * min(abs(values[f"i(v{p})"]), abs(values[f"i(v{n})"]))
    return result


def voltage(node):
    return "0" if node == "0" else f"v({node})"


# CLOCKED RUNS

def edge_time(index):
    return FIRST_EDGE + index * PERIOD


def pattern_pwl(bits, vcm, sign):
    """PWL points of one input, sign +1 for inp and -1 for inn; bits are differential volts."""
    points = [(0.0, vcm + sign * bits[0] / 2)]
    for index in range(1, len(bits)):
        change = edge_time(index - 1) + INPUT_CHANGE
        points.append((change, vcm + sign * bits[index - 1] / 2))
        points.append((change + INPUT_SLEW, vcm + sign * bits[index] / 2))
    return " ".join(f"{time:.6g} {value:.6g}" for time, value in points)


def alternating(amplitude):
    settle = [SETTLE_AMPLITUDE * (-1) ** index for index in range(SETTLE_BITS)]
    measured = [amplitude * (-1) ** index for index in range(SETTLE_BITS, SETTLE_BITS + MEASURED_BITS)]
    return settle + measured, list(range(SETTLE_BITS, SETTLE_BITS + MEASURED_BITS))


def held(count, amplitude=HISTORY_AMPLITUDE):
    """Count equal decisions of each sign in turn; the two flips after them are measured."""
    settle = [SETTLE_AMPLITUDE * (-1) ** (HISTORY_SETTLE_BITS - 1 - index) for index in range(HISTORY_SETTLE_BITS)]
    bits = settle + [-amplitude] * count + [amplitude] * count + [-amplitude]
    return bits, [HISTORY_SETTLE_BITS + count, HISTORY_SETTLE_BITS + 2 * count]


def held_long(decision, amplitude=HISTORY_AMPLITUDE):
    """A decision held since the operating point, then one flip, which is measured."""
    bits = [decision * amplitude] * LONG_EDGES + [-decision * amplitude]
    return bits, [LONG_EDGES]


def clocked(setup, tag, bits, load, probes, state="* none"):
    folder = run_folder(setup, tag)
    vce = folder / "vce.inc"
    vce.write_text("\n".join(spice.vce_measures(probes)) + "\n")
    vcm = setup.vdd - INPUT_BELOW_VCC
    template = (TEMPLATES / "tran.sp").read_text()
    deck = folder / "tran.sp"

    def write(attempt):
        deck.write_text(fill(template, {
            "HEADER": setup.header, "CELLS": setup.cells, "VDD": f"{setup.vdd:g}", "TCLK": f"{FIRST_EDGE:g}",
            "VDAC": f"{setup.vdd - DAC_LEVELS['common']:g}", "INP": pattern_pwl(bits, vcm, 1),
            "INN": pattern_pwl(bits, vcm, -1), "LOAD": load_lines(LOADS[load]), "VCE": vce,
            "TSTOP": f"{edge_time(len(bits) - 1) + PERIOD:g}", "OPTIONS": attempt[0], "MAXSTEP": attempt[1],
            "STATE": state, "SOURCES": " ".join(f"v({node})" for node in setup.sources),
        }))
        return deck

    _, log = delay.run_attempts(write)
    time, columns = read_wave(folder / "wave.txt")
    return time, columns, log


def load_lines(value):
    if value is None:
        return "* none"
    return f"Cloadp outp 0 {value}\nCloadn outn 0 {value}"


def read_wave(path):
    try:
        return delay.read_edge_file(path, WAVE_COLUMNS)
    except delay.BenchError as error:
        raise DesignError(str(error)) from None


def decisions_follow(time, columns, bits, indices):
    for index in indices:
        value = np.interp(edge_time(index) + 0.5 * PERIOD, time, columns["out"])
        if value * bits[index] <= 0:
            return False
    return True


def edges(time, columns, bits, indices):
    """Clock edge to the 50 % point of each DAC output, for the outputs turning on and off."""
    found = []
    for index in indices:
        row = {"index": index, "direction": "up" if bits[index] > 0 else "down"}
        row.update(edge(time, columns, edge_time(index)))
        found.append(row)
    return found


def edge(time, columns, expected):
    clock = delay.sampling_edge(time, columns, expected)
    row = {}
    for branch, outputs in BRANCHES.items():
        timed = {}
        for output in outputs:
            when, _ = delay.step_time(time, columns[output], clock)
            state = "on" if turning_on(time, columns[output], clock) else "off"
            timed[state] = when - clock
            source = SOURCE_COLUMNS.get(output)
            if state == "on" and source in columns:
                before = (time > clock - 0.1 * PERIOD) & (time < clock)
                row[f"{branch}_source_v"] = float(columns[source][before].mean())
        if set(timed) != {"on", "off"}:
            raise DesignError(f"edge at {expected:.4g} s: {branch} did not switch one output on and one off")
        row[f"{branch}_on_ps"] = 1e12 * timed["on"]
        row[f"{branch}_off_ps"] = 1e12 * timed["off"]
    return row


def testbench_edges(folder):
    """The outputs turning on and off in the edge files of a delay testbench run."""
    lines = ["| edge file | DAC1 turning on | DAC1 turning off | DAC2 turning on | DAC2 turning off |",
             "|---|---|---|---|---|"]
    files = sorted(Path(folder).glob("edge_*.txt"))
    if not files:
        raise DesignError(f"{folder} holds no edge files of the delay testbench")
    for path in files:
        time, columns = delay.read_edge_file(path)
        row = edge(time, columns, delay.Timing().edge)
        lines.append(f"| {path.name} | {row['dac1_on_ps']:.1f} | {row['dac1_off_ps']:.1f} "
                     f"| {row['dac2_on_ps']:.1f} | {row['dac2_off_ps']:.1f} |")
    return "\n".join(lines) + "\n"


def turning_on(time, signal, clock):
    before = np.abs(signal[(time > clock - 0.4 * PERIOD) & (time < clock)]).mean()
    after = np.abs(signal[(time > clock + 0.6 * PERIOD) & (time < clock + 0.95 * PERIOD)]).mean()
    return after > before


def search_and_time(setup, load):
    """Smallest alternating amplitude that flips every measured decision, then edges beyond it."""
    probes = probes_of(setup)
    tag = "alt_" + (LOADS[load] or "none")
    low, high = 0.0, SEARCH_HIGH
    bits, indices = alternating(high)
    time, columns, _ = clocked(setup, f"{tag}_search", bits, load, probes)
    if not decisions_follow(time, columns, bits, indices):
        raise DesignError(f"{setup.corner['name']}: the comparator does not follow {high * 1e3:g} mV")
    for _ in range(SEARCH_STEPS):
        middle = 0.5 * (low + high)
        bits, indices = alternating(middle)
        time, columns, _ = clocked(setup, f"{tag}_search", bits, load, probes)
        if decisions_follow(time, columns, bits, indices):
            high = middle
        else:
            low = middle
    result = {"corner": setup.corner["name"], "load": load, "threshold_mv": 1e3 * high, "runs": {}}
    for overdrive in delay.OVERDRIVES:
        bits, indices = alternating(high + overdrive)
        time, columns, log = clocked(setup, f"{tag}_{overdrive * 1e3:g}mv", bits, load, probes)
        if not decisions_follow(time, columns, bits, indices):
            raise DesignError(f"{setup.corner['name']}: a decision at {overdrive * 1e3:g} mV past the threshold failed")
        span = (time > edge_time(indices[0]) - PERIOD) & (time < edge_time(indices[-1]) + PERIOD)
        vce, hottest = spice.read_vce(log, probes)
        result["runs"][f"{overdrive * 1e3:g} mV"] = {
            "edges": edges(time, columns, bits, indices), "vce_max_v": vce, "vce_device": hottest,
            "ivcc_ma": -1e3 * float(columns["ivcc"][span].mean()),
        }
    return result


def history(setup, count):
    """Both flips after count equal decisions, or after a decision held since the operating point."""
    if count != "long":
        bits, indices = held(int(count))
        time, columns, log = clocked(setup, f"held_{count}", bits, "1 pF", probes_of(setup))
        if not decisions_follow(time, columns, bits, indices):
            raise DesignError(f"{setup.corner['name']}: a flip after {count} equal decisions failed")
        return {"corner": setup.corner["name"], "count": count, "edges": edges(time, columns, bits, indices)}
    found = []
    for decision in (-1, 1):
        bits, indices = held_long(decision)
        state = state_lines(decision, setup.latches, nodeset=False)
        time, columns, log = clocked(setup, f"held_long_{'n' if decision < 0 else 'p'}", bits, "1 pF",
                                     probes_of(setup), state)
        if not decisions_follow(time, columns, bits, indices):
            raise DesignError(f"{setup.corner['name']}: the flip after a long hold of {decision:+d} failed")
        found += edges(time, columns, bits, indices)
    return {"corner": setup.corner["name"], "count": count, "edges": found}


# REPORT

def worst(rows, key):
    return max(row[key] for row in rows)


def device_label(path):
    parts = path.split(".")
    name = parts[-1].upper()
    return f"{name}, every slice" if parts[-2].startswith("xdac") else name


def report(results):
    sections = [function(results) for part, function in
                (("op", operating_tables), ("alternating", alternating_table), ("history", history_table))
                if results.get(part)]
    return "\n".join(sections)


def operating_tables(results):
    lines = []
    ops = results["op"]
    names = list(dict.fromkeys(op["corner"] for op in ops))

    lines += ["## Currents", "",
              "| corner | vcc current, static | vcc current, clocked | DAC1 step | DAC2 step | DAC1 off output | latch swing |",
              "|---|---|---|---|---|---|---|"]
    for name in names:
        common = [op for op in ops if op["corner"] == name and op["dac_level"] == "common"]
        clocked_runs = [alt for alt in results["alternating"] if alt["corner"] == name and alt["load"] == "no load"]
        clocked_current = clocked_runs[0]["runs"]["10 mV"]["ivcc_ma"] if clocked_runs else float("nan")  # nan: not run
        steps = [np.mean([op[f"{branch}_on_ua"] - op[f"{branch}_off_ua"] for op in common]) for branch in BRANCHES]
        lines.append(f"| {name} | {np.mean([op['ivcc_ma'] for op in common]):.2f} mA | {clocked_current:.2f} mA "
                     f"| {steps[0]:.1f} uA | {steps[1]:.1f} uA "
                     f"| {np.mean([op['dac1_off_ua'] for op in common]):.2f} uA "
                     f"| {np.mean([op['swing_v'] for op in common]):.3f} V |")

    lines += ["", "## Headroom (largest VCE of the two clock phases, V)", ""]
    columns = [(name, decision) for name in names for decision in (1, -1)]
    lines.append("| device | " + " | ".join(f"{name} {'+' if d > 0 else '-'}" for name, d in columns) + " |")
    lines.append("|---|" + "---|" * len(columns))
    labels = {}
    for path in ops[0]["vce"]:
        labels.setdefault(device_label(path), []).append(path)
    for label, paths in labels.items():
        cells = []
        for name, decision in columns:
            chosen = [op for op in ops if op["corner"] == name and op["decision"] == decision
                      and op["dac_level"] == "common"]
            cells.append(f"{max(op['vce'][path] for op in chosen for path in paths):.2f}")
        lines.append(f"| {label} | " + " | ".join(cells) + " |")

    lines += ["", "## DAC outputs away from the common mode", "",
              "| corner | DAC outputs | DAC pair VCE | slice current against vcc - 0.6 V |", "|---|---|---|---|"]
    for name in names:
        reference = np.mean([op["dac1_on_ua"] for op in ops if op["corner"] == name and op["dac_level"] == "common"])
        for level in ("railed", "low"):
            chosen = [op for op in ops if op["corner"] == name and op["dac_level"] == level]
            pair = [value for op in chosen for path, value in op["vce"].items() if ".xdac" in path]
            current = np.mean([op["dac1_on_ua"] for op in chosen])
            lines.append(f"| {name} | vcc - {DAC_LEVELS[level]:g} V | {min(pair):.2f} V to {max(pair):.2f} V "
                         f"| {100 * (current / reference - 1):+.2f} % |")
    return "\n".join(lines) + "\n"


def alternating_table(results):
    lines = ["## Loop delay, alternating input (ps after the sampling edge)", "",
              "| corner | load | threshold | overdrive | DAC1 to + | DAC1 to - | DAC2 to + | DAC2 to - | worst, % of Ts | turning off | largest VCE |",
              "|---|---|---|---|---|---|---|---|---|---|---|"]
    for alt in results["alternating"]:
        for overdrive, run in alt["runs"].items():
            cells = []
            for branch in BRANCHES:
                for direction in ("up", "down"):
                    cells.append(f"{worst([e for e in run['edges'] if e['direction'] == direction], f'{branch}_on_ps'):.1f}")
            latest = max(float(cell) for cell in cells)
            off = worst(run["edges"], "dac1_off_ps")
            lines.append(f"| {alt['corner']} | {alt['load']} | {alt['threshold_mv']:.2f} mV | {overdrive} | "
                         + " | ".join(cells) + f" | {100 * latest * 1e-12 / PERIOD:.2f} | {off:.1f} "
                         f"| {run['vce_max_v']:.2f} V ({device_label(run['vce_device'])}) |")
    return "\n".join(lines) + "\n"


def history_table(results):
    lines = ["## Decisions held before a flip, 20 mV input, 1 pF (ps after the sampling edge)", "",
              "| corner | equal decisions before | DAC1 turning on, to + | to - | DAC1 turning off, to + | to - "
              "| its cascode source before the edge |",
              "|---|---|---|---|---|---|---|"]
    for row in results["history"]:
        up = next(e for e in row["edges"] if e["direction"] == "up")
        down = next(e for e in row["edges"] if e["direction"] == "down")
        lines.append(f"| {row['corner']} | {row['count']} | {up['dac1_on_ps']:.1f} | {down['dac1_on_ps']:.1f} "
                     f"| {up['dac1_off_ps']:.1f} | {down['dac1_off_ps']:.1f} "
                     f"| {up['dac1_source_v']:.3f} V, {down['dac1_source_v']:.3f} V |")
    return "\n".join(lines) + "\n"


# MAIN

def jobs(setups, parts, histories=HISTORIES, offsets=(NEAR_OFFSET,)):
    for name, setup in setups.items():
        if "op" in parts:
            for decision in (1, -1):
                for phase in PHASES:
                    for level in DAC_LEVELS:
                        for offset in offsets:
                            yield "op", (operating_point, setup, decision, phase, level, offset)
        if "alternating" in parts:
            for load in LOADS:
                yield "alternating", (search_and_time, setup, load)
        if "history" in parts:
            for count in histories:
                yield "history", (history, setup, count)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tinsel design", description="design decks of tinsel_qdac on the schematic")
    parser.add_argument("--corners", default="tt,slow,fast")
    parser.add_argument("--parts", default="op,alternating,history")
    parser.add_argument("--histories", default=",".join(HISTORIES),
                        help="numbers of equal decisions before a flip, and long for a hold since the operating point")
    parser.add_argument("--netlist", help="one netlist holding tinsel_qdac, such as signoff's extraction, in place of cells/")
    parser.add_argument("--out", default="build/design")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--pdk-root", default=None)
    parser.add_argument("--testbench", metavar="FOLDER", help="only split the edges of a delay testbench run")
    arguments = parser.parse_args(argv)
    if arguments.testbench:
        try:
            print(testbench_edges(arguments.testbench), end="")
        except (DesignError, delay.BenchError) as error:
            print(f"design: {error}", file=sys.stderr)
            return 1
        return 0

    pdk_root = arguments.pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")
    parts = [part for part in arguments.parts.split(",") if part]
    unknown = set(parts) - {"op", "alternating", "history"}
    try:
        if unknown:
            raise DesignError(f"unknown part {sorted(unknown)[0]}")
        histories = [count for count in arguments.histories.split(",") if count]
        wrong = [count for count in histories if count != "long" and not (count.isdigit() and int(count) > 0)]
        if wrong:
            raise DesignError(f"history {wrong[0]} is neither a positive count nor long")
        setups = {name: prepare(name, arguments.out, pdk_root, netlist=arguments.netlist)
                  for name in arguments.corners.split(",") if name}
        work = list(jobs(setups, parts, histories))
        results = {part: [] for part in ("op", "alternating", "history")}
        with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            futures = [(part, pool.submit(call[0], *call[1:])) for part, call in work]
            for part, future in futures:
                results[part].append(future.result())
    except (DesignError, delay.BenchError, spice.NetlistError, OSError) as error:
        print(f"design: {error}", file=sys.stderr)
        return 1
    out = Path(arguments.out)
    (out / "results.json").write_text(json.dumps(results, indent=1) + "\n")
    text = report(results)
    (out / "report.md").write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
