import copy
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))

from tinsel.layout.summary import SummaryError, differences, read_summary  # noqa: E402

STORED = ROOT / "tests" / "cases" / "layout_cells.json"
CELLS = ("tinsel_cmp", "tinsel_dac", "tinsel_qdac")
GENERATE = ROOT / "src" / "tinsel" / "layout" / "generate.py"
SUMMARY = ROOT / "src" / "tinsel" / "layout" / "summary.py"
TIMEOUT = 600


def kit_environment(kit=None):
    if kit is None:
        kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"
    return dict(os.environ, KLAYOUT_PATH=str(kit))


def klayout(script, settings, environment):
    program = shutil.which("klayout", path=environment.get("PATH"))
    if program is None:
        pytest.fail("klayout is not on PATH")
    command = [program, "-zz", "-r", str(script)]
    for name, value in settings.items():
        command += ["-rd", f"{name}={value}"]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT, env=environment, cwd=ROOT)
    except subprocess.TimeoutExpired:
        pytest.fail(f"{script.name} took over {TIMEOUT} s")
    if result.returncode != 0:
        pytest.fail(f"{script.name} exited with {result.returncode}:\n{result.stderr}{result.stdout}")


def build_summary(folder, environment):
    names = ",".join(CELLS)
    klayout(GENERATE, {"names": names, "cells": ROOT / "cells", "out": folder}, environment)
    klayout(SUMMARY, {"names": names, "gds": folder, "out": folder / "summary.json"}, environment)
    return read_summary(folder / "summary.json")


# CELLS AGAINST THE STORED SUMMARY

def test_cells_match_the_stored_summary(tmp_path):
    built = build_summary(tmp_path, kit_environment())
    stored = read_summary(STORED)
    assert sorted(built["cells"]) == sorted(CELLS)
    found = differences(stored["cells"], built["cells"])
    assert not found, "\n".join(found)


def test_stored_summary_says_it_is_generated():
    text = STORED.read_text()
    assert text.splitlines()[1].startswith(' "generated": "by src/tinsel/layout/summary.py')


# COMPARISON

def stored_cells():
    return read_summary(STORED)["cells"]


@pytest.mark.parametrize("order", [1, -1])
def test_changed_area_is_a_difference(order):
    stored = stored_cells()
    changed = copy.deepcopy(stored)
    changed["tinsel_dac"]["areas"]["8/0"] = round(changed["tinsel_dac"]["areas"]["8/0"] + 1e-6, 6)
    found = differences(*[stored, changed][::order])
    assert len(found) == 1 and "tinsel_dac: area on 8/0" in found[0]


def test_changed_size_port_and_layer_are_differences():
    stored = stored_cells()
    changed = copy.deepcopy(stored)
    changed["tinsel_cmp"]["size"][1] += 0.001
    changed["tinsel_cmp"]["ports"][0][2] += 0.001
    del changed["tinsel_qdac"]["areas"]["50/0"]
    found = differences(stored, changed)
    assert len(found) == 4
    assert any("tinsel_cmp: size" in line for line in found)
    assert any("is gone" in line for line in found) and any("is new" in line for line in found)
    assert any("tinsel_qdac: area on 50/0" in line for line in found)


def test_missing_cell_is_a_difference():
    stored = stored_cells()
    built = {name: cell for name, cell in stored.items() if name != "tinsel_qdac"}
    assert differences(stored, built) == ["tinsel_qdac: not built"]
    assert differences(built, stored) == ["tinsel_qdac: not in the stored summary"]


def test_same_summary_has_no_difference():
    assert differences(stored_cells(), stored_cells()) == []


# MISSING OR GARBLED INPUT

def test_missing_stored_summary_fails(tmp_path):
    with pytest.raises(SummaryError, match="missing.json"):
        read_summary(tmp_path / "missing.json")


@pytest.mark.parametrize("text", ["", "{\"cells\": {", "[]", "{\"cells\": {}}",
                                  "{\"cells\": {\"tinsel_dac\": {\"size\": [1, 2], \"ports\": []}}}"])
def test_garbled_summary_fails(tmp_path, text):
    path = tmp_path / "garbled.json"
    path.write_text(text)
    with pytest.raises(SummaryError):
        read_summary(path)


def test_build_without_the_kit_fails(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="SG13_dev is not loaded"):
        build_summary(tmp_path, kit_environment(tmp_path / "nokit"))


def test_build_without_klayout_fails(tmp_path):
    environment = dict(kit_environment(), PATH=str(tmp_path))
    with pytest.raises(pytest.fail.Exception, match="klayout is not on PATH"):
        build_summary(tmp_path, environment)


def test_summary_of_a_missing_gds_fails(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="no such GDS"):
        klayout(SUMMARY, {"names": "tinsel_dac", "gds": tmp_path, "out": tmp_path / "summary.json"},
                kit_environment())
    assert not (tmp_path / "summary.json").exists()
