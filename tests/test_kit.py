import os
import shutil
from pathlib import Path

import pytest

from tinsel import kit

HERE = Path(__file__).parent
FIXTURES = HERE / "fixtures" / "kit"
CASES = HERE / "cases"
LIMITS = HERE.parent / "signoff" / "photodiode_400m.limits.toml"
EXCERPT = kit.KitFiles.flat(FIXTURES)


def sheet_drift(temperature):
    delta = temperature - 27.0
    return 1 + 170e-6 * delta + 0.4e-6 * delta**2


def area_drift(temperature):
    delta = temperature - 27.0
    return 1 + 3.6e-6 * delta + 2e-9 * delta**2


def copied(tmp_path, name=None, text=""):
    folder = tmp_path / "models"
    shutil.copytree(FIXTURES, folder)
    if name:
        (folder / name).write_text(text)
    return kit.KitFiles.flat(folder)


# FACTORS

@pytest.mark.parametrize("corner, sheet", [("typ", 260.0), ("bcs", 234.0), ("wcs", 286.0)])
@pytest.mark.parametrize("temperature", [-40, 27, 85])
def test_resistance_factor_follows_sheet_and_drift(corner, sheet, temperature):
    expected = sheet / 260.0 * sheet_drift(temperature)
    assert kit.resistance_factor(corner, temperature, EXCERPT) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("corner, area", [("typ", 1.5e-15), ("bcs", 0.9 * 1.5e-15), ("wcs", 1.1 * 1.5e-15)])
@pytest.mark.parametrize("temperature", [-40, 27, 85])
def test_capacitance_factor_follows_area_and_drift(corner, area, temperature):
    expected = area / 1.5e-15 * area_drift(temperature)
    assert kit.capacitance_factor(corner, temperature, EXCERPT) == pytest.approx(expected, rel=1e-12)


def test_kappa_of_the_signoff_corners():
    slow = 286.0 / 260.0 * sheet_drift(85) * 1.1 * area_drift(85)
    fast = 234.0 / 260.0 * sheet_drift(-40) * 0.9 * area_drift(-40)
    values = kit.corner_kappa(LIMITS, EXCERPT)
    assert list(values) == ["tt", "slow", "fast"]
    assert values["tt"] == pytest.approx(1.0, rel=1e-12)
    assert values["slow"] == pytest.approx(slow, rel=1e-12)
    assert values["fast"] == pytest.approx(fast, rel=1e-12)
    assert values["slow"] == pytest.approx(1.22382, abs=1e-5)
    assert values["fast"] == pytest.approx(0.80204, abs=1e-5)


def test_res_and_cap_corners_are_looked_up_apart():
    values = kit.corner_kappa(CASES / "kit_corners.limits.toml", EXCERPT)
    assert values["nominal"] == pytest.approx(1.0, rel=1e-12)
    assert values["hot_mixed"] == pytest.approx(1.1 * sheet_drift(85) * 0.9 * area_drift(85), rel=1e-12)
    assert values["cold_mixed"] == pytest.approx(0.9 * sheet_drift(-40) * 1.1 * area_drift(-40), rel=1e-12)
    assert values["typical_hot"] == pytest.approx(sheet_drift(125) * area_drift(125), rel=1e-12)
    assert kit.kappa("wcs", "bcs", 85, EXCERPT) == pytest.approx(values["hot_mixed"], rel=1e-12)


def test_rppd_card_is_picked_over_rhigh():
    resistor = kit.read_resistor(EXCERPT)
    assert (resistor.tc1.value, resistor.tc1.line) == (170e-6, 7)
    assert (resistor.tc2.value, resistor.tc2.line) == (0.4e-6, 8)
    assert (resistor.sheet["wcs"].value, resistor.sheet["wcs"].line) == (286.0, 24)
    assert (resistor.tnom.value, resistor.tnom.path.name, resistor.tnom.line) == (27.0, "r3_cmc.va", 3)


# TEMPERATURE RANGE

def test_resistor_range_ends_are_accepted():
    assert kit.resistance_factor("typ", -100, EXCERPT) == pytest.approx(sheet_drift(-100), rel=1e-12)
    assert kit.resistance_factor("typ", 500, EXCERPT) == pytest.approx(sheet_drift(500), rel=1e-12)


@pytest.mark.parametrize("temperature", [-100.5, 500.5])
def test_temperature_just_past_the_r3_range_fails(temperature):
    with pytest.raises(kit.KitError, match="outside -100 to 500 C"):
        kit.kappa("typ", "typ", temperature, EXCERPT)


@pytest.mark.parametrize("temperature", ["hot", None, True, float("nan")])
def test_temperature_that_is_not_a_number_fails(temperature):
    with pytest.raises(kit.KitError, match="is not a number"):
        kit.capacitance_factor("typ", temperature, EXCERPT)


# BAD INPUT

def test_unknown_corner_fails():
    with pytest.raises(kit.KitError, match="unknown corner 'xcs'.*bcs, typ, wcs"):
        kit.resistance_factor("xcs", 27, EXCERPT)
    with pytest.raises(kit.KitError, match="cap_cmim: unknown corner 'xcs'"):
        kit.capacitance_factor("xcs", 27, EXCERPT)


def test_unknown_corner_in_limits_names_the_corner():
    with pytest.raises(kit.KitError, match="corner odd: rppd: unknown corner 'xcs'"):
        kit.corner_kappa(CASES / "kit_unknown_corner.limits.toml", EXCERPT)


def test_limits_of_another_kit_fail():
    with pytest.raises(kit.KitError, match="kit 'nokit'"):
        kit.corner_kappa(CASES / "kit_nokit.limits.toml", EXCERPT)


def test_missing_kit_fails(tmp_path):
    with pytest.raises(kit.KitError, match="kit nokit not found"):
        kit.KitFiles.under(tmp_path, kit="nokit")


def test_missing_model_file_fails(tmp_path):
    files = copied(tmp_path)
    (files.models / "cornerCAP.lib").unlink()
    with pytest.raises(kit.KitError, match="missing kit file .*cornerCAP.lib"):
        kit.capacitance_factor("typ", 27, files)


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(kit.KitError, match="missing limits file"):
        kit.corner_kappa(tmp_path / "none.limits.toml", EXCERPT)


def test_garbled_sheet_resistance_fails(tmp_path):
    files = copied(tmp_path, "cornerRES.lib", (CASES / "kit_garbled_cornerRES.lib").read_text())
    with pytest.raises(kit.KitError, match=r"cornerRES.lib:7: not a number: '28.6.0'"):
        kit.read_resistor(files)


def test_missing_tc2_fails(tmp_path):
    text = (FIXTURES / "resistors_mod.lib").read_text().replace("+tc2=0.4e-6\n", "")
    with pytest.raises(kit.KitError, match="res_rppd has no tc2"):
        kit.read_resistor(copied(tmp_path, "resistors_mod.lib", text))


def test_missing_typical_section_fails(tmp_path):
    text = (FIXTURES / "cornerCAP.lib").read_text().replace("cap_typ", "cap_nominal")
    with pytest.raises(kit.KitError, match="no .LIB cap_typ section sets cap_carea"):
        kit.read_capacitor(copied(tmp_path, "cornerCAP.lib", text))


def test_fixed_area_capacitance_fails(tmp_path):
    text = (FIXTURES / "capacitors_mod.lib").read_text().replace("CJ=cap_carea", "CJ=1.5E-15")
    with pytest.raises(kit.KitError, match="cmim_core cj=1.5E-15 is not set per corner"):
        kit.read_capacitor(copied(tmp_path, "capacitors_mod.lib", text))


def test_missing_reference_temperature_fails(tmp_path):
    text = (FIXTURES / "r3_cmc.va").read_text().splitlines()[0] + "\n"
    with pytest.raises(kit.KitError, match="r3_cmc.va: no default for tnom"):
        kit.read_resistor(copied(tmp_path, "r3_cmc.va", text))


def test_limits_without_temperature_fails(tmp_path):
    limits = tmp_path / "bare.limits.toml"
    limits.write_text('kit = "ihp-sg13g2"\n\n[[corner]]\nname = "tt"\nprocess = "tt"\n')
    with pytest.raises(kit.KitError, match="corner tt has no temp"):
        kit.corner_kappa(limits, EXCERPT)


# INSTALLED KIT

@pytest.mark.skipif(not (Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2").is_dir(),
                    reason="no $PDK_ROOT/ihp-sg13g2")
def test_installed_kit():
    resistor = kit.read_resistor()
    capacitor = kit.read_capacitor()
    assert [(resistor.sheet[c].value, resistor.sheet[c].line) for c in ("typ", "bcs", "wcs")] == [
        (260.0, 21), (234.0, 55), (286.0, 77)]
    assert [(capacitor.area[c].value, capacitor.area[c].line) for c in ("typ", "bcs", "wcs")] == [
        pytest.approx((1.5e-15, 22)), pytest.approx((1.35e-15, 47)), pytest.approx((1.65e-15, 63))]
    assert (resistor.tc1.line, resistor.tc2.line, resistor.tnom.line) == (208, 209, 138)
    assert (capacitor.tc1.value, capacitor.tc2.value, capacitor.tnom.value) == (3.6e-6, 2e-9, 27.0)
    values = kit.corner_kappa(LIMITS)
    assert values["slow"] == pytest.approx(1.22382, abs=1e-5)
    assert values["fast"] == pytest.approx(0.80204, abs=1e-5)
