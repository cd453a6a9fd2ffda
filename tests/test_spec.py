import math
import re
from pathlib import Path

import pytest

from tinsel import spec

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "specs" / "photodiode_400m.toml"
SECOND = ROOT / "tests" / "cases" / "photodiode_200m.toml"


def edited(tmp_path, old, new, source=SPEC):
    text = source.read_text()
    assert re.search(old, text, re.MULTILINE), old
    path = tmp_path / "edited.toml"
    path.write_text(re.sub(old, new, text, count=1, flags=re.MULTILINE))
    return path


def test_photodiode_400m_reads_in_si_units():
    block = spec.read(SPEC)
    assert block.name == "photodiode_400m" and block.cell == "tinsel_pd400" and block.kit == "ihp-sg13g2"
    assert block.clock_hz == pytest.approx(400e6) and block.period_s == pytest.approx(2.5e-9)
    assert block.full_scale_a == pytest.approx(100e-6) and block.photocurrent_a == pytest.approx(10e-6)
    assert block.input_capacitance_f == pytest.approx(0.5e-12) and block.vcc_v == 3.3
    assert block.loop == spec.LoopSpec(2, "spread", 32, "nrz", "k0 through Rz")
    assert block.dac1_slices == 2
    assert block.limits == ROOT / "signoff" / "photodiode_400m.limits.toml"
    assert block.solution_path == ROOT / "runs" / "loop_photodiode_400m.toml"


def test_the_second_specification_has_three_dac1_slices():
    block = spec.read(SECOND)
    assert block.dac1_slices == 3 and block.period_s == pytest.approx(5e-9)


def test_an_rz_dac1_tail_is_twice_the_full_scale(tmp_path):
    block = spec.read(edited(tmp_path, r'^pulse = "nrz"', 'pulse = "rz"'))
    assert block.dac1_tail_a == pytest.approx(200e-6) and block.dac1_slices == 4


@pytest.mark.parametrize("old, new, key", [
    (r"^vcc_v = 3.3", "vcc_v = 3.3\nsupply_v = 3.3", "supply_v"),
    (r"^order = 2", "order = 2\nstages = 2", "stages"),
])
def test_an_unknown_key_is_named(tmp_path, old, new, key):
    path = edited(tmp_path, old, new)
    with pytest.raises(spec.SpecError, match=rf"{path}.*unknown key '{key}'"):
        spec.read(path)


@pytest.mark.parametrize("key", ["kit", "cell", "clock_mhz", "full_scale_ua", "photocurrent_ua",
                                 "input_capacitance_pf", "vcc_v", "limits", "osr", "pulse", "compensation"])
def test_a_missing_key_is_named(tmp_path, key):
    path = edited(tmp_path, rf"^{key} = .*$", "")
    with pytest.raises(spec.SpecError, match=rf"{path}.*key '{key}' is missing"):
        spec.read(path)


def test_a_missing_loop_table_is_named(tmp_path):
    path = tmp_path / "edited.toml"
    path.write_text(SPEC.read_text().split("[loop]")[0])
    with pytest.raises(spec.SpecError, match="key 'loop' is missing"):
        spec.read(path)


@pytest.mark.parametrize("old, new, key", [
    (r"^clock_mhz = .*$", 'clock_mhz = "400"', "clock_mhz"),
    (r"^full_scale_ua = .*$", "full_scale_ua = true", "full_scale_ua"),
    (r"^kit = .*$", "kit = 13", "kit"),
    (r"^order = .*$", "order = 2.0", "order"),
    (r"^osr = .*$", "osr = 32.5", "osr"),
])
def test_a_value_of_the_wrong_type_is_named(tmp_path, old, new, key):
    path = edited(tmp_path, old, new)
    with pytest.raises(spec.SpecError, match=rf"{path}.*key '{key}' holds"):
        spec.read(path)


@pytest.mark.parametrize("key, value", [("clock_mhz", "0"), ("clock_mhz", "-400"), ("full_scale_ua", "0"),
                                        ("full_scale_ua", "-100"), ("photocurrent_ua", "0"),
                                        ("photocurrent_ua", "-10"), ("input_capacitance_pf", "0"),
                                        ("vcc_v", "-3.3"), ("clock_mhz", "nan")])
def test_a_zero_or_negative_current_or_frequency_fails(tmp_path, key, value):
    path = edited(tmp_path, rf"^{key} = .*$", f"{key} = {value}")
    with pytest.raises(spec.SpecError, match=rf"{path}.*key '{key}'.*positive"):
        spec.read(path)


def test_a_small_positive_current_passes(tmp_path):
    assert spec.read(edited(tmp_path, r"^photocurrent_ua = .*$", "photocurrent_ua = 0.001")).photocurrent_a > 0


@pytest.mark.parametrize("value", ["125", "75", "25", "100.01"])
def test_a_full_scale_that_is_not_whole_slices_fails(tmp_path, value):
    path = edited(tmp_path, r"^full_scale_ua = .*$", f"full_scale_ua = {value}")
    with pytest.raises(spec.SpecError, match=rf"{path}.*key 'full_scale_ua'.*whole number"):
        spec.read(path)


@pytest.mark.parametrize("value, slices", [("50", 1), ("150", 3), ("100.0000001", 2)])
def test_a_full_scale_of_whole_slices_passes(tmp_path, value, slices):
    assert spec.read(edited(tmp_path, r"^full_scale_ua = .*$", f"full_scale_ua = {value}")).dac1_slices == slices


def test_a_kit_that_is_not_under_pdk_root_fails_naming_the_kits_found(tmp_path):
    path = edited(tmp_path, r"^kit = .*$", 'kit = "nokit"')
    with pytest.raises(spec.SpecError, match=rf"{path}: key 'kit': 'nokit' is not under .*ihp-sg13g2"):
        spec.read(path)


def test_an_empty_pdk_root_fails(tmp_path):
    with pytest.raises(spec.SpecError, match="key 'kit'.*kits there: none"):
        spec.read(SPEC, pdk_root=tmp_path)


def test_a_vcc_other_than_the_typical_corner_fails(tmp_path):
    path = edited(tmp_path, r"^vcc_v = .*$", "vcc_v = 3.0")
    with pytest.raises(spec.SpecError, match=rf"{path}: key 'vcc_v'.*tt corner"):
        spec.read(path)


def test_a_missing_limits_file_fails(tmp_path):
    path = edited(tmp_path, r"^limits = .*$", 'limits = "signoff/nothing.limits.toml"')
    with pytest.raises(spec.SpecError, match=rf"{path}: key 'limits'.*not found"):
        spec.read(path)


@pytest.mark.parametrize("key, value", [("ntf", '"butterworth"'), ("pulse", '"hrz"'), ("compensation", '"trim"'),
                                        ("order", "3"), ("osr", "1")])
def test_a_loop_the_cells_cannot_realise_fails(tmp_path, key, value):
    path = edited(tmp_path, rf"^{key} = .*$", f"{key} = {value}")
    with pytest.raises(spec.SpecError, match=rf"\[loop\]: key '{key}'"):
        spec.read(path)


@pytest.mark.parametrize("text", ["clock_mhz = = 400", "", "[loop]\n[loop]"])
def test_a_garbled_or_missing_file_fails(tmp_path, text):
    path = tmp_path / "garbled.toml"
    path.write_text(text)
    with pytest.raises(spec.SpecError, match=str(path)):
        spec.read(path)
    with pytest.raises(spec.SpecError, match="no such specification file"):
        spec.read(tmp_path / "absent.toml")


@pytest.mark.parametrize("slices, ratio, expected", [(2, 1.70634, 3), (3, 1.70634, 5), (2, 1.75, 4),
                                                     (2, 1.7499, 3), (1, 0.2, 1)])
def test_dac2_slices_round_to_the_nearest_slice(slices, ratio, expected):
    assert spec.dac2_slices(slices, ratio) == expected


@pytest.mark.parametrize("slices, ratio", [(0, 1.7), (2, 0.0), (2, -1.0), (2, math.inf)])
def test_dac2_slices_refuse_a_meaningless_ratio(slices, ratio):
    with pytest.raises(spec.SpecError):
        spec.dac2_slices(slices, ratio)


def test_the_corners_of_the_limits_file_come_in_its_order():
    assert list(spec.corners(ROOT / "signoff" / "photodiode_400m.limits.toml")) == ["tt", "slow", "fast"]


@pytest.mark.parametrize("text, message", [("kind = 'analog'\n", r"no \[\[corner\]\] tables"),
                                           ("[[corner]]\nvdd = 3.3\n", "corner 1 has no name"),
                                           ("[[corner]]\nname = 'tt'\n[[corner]]\nname = 'tt'\n",
                                            "corner tt given twice"),
                                           ("[[corner]\nname = 'tt'\n", r"limits.toml: .*line 1")])
def test_a_limits_file_without_named_corners_fails(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(spec.SpecError, match=message):
        spec.corners(path)
    with pytest.raises(spec.SpecError, match="was not found"):
        spec.corners(tmp_path / "absent.toml")
