import math
import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SLICE_CURRENT = 50e-6  # one tinsel_dac slice
PULSES = ("nrz", "rz")
NOISE_TRANSFERS = ("spread", "double-integration")
COMPENSATIONS = ("k0 through Rz", "none")

KEYS = {"kit": str, "cell": str, "clock_mhz": float, "full_scale_ua": float, "photocurrent_ua": float,
        "input_capacitance_pf": float, "vcc_v": float, "limits": str, "loop": dict}
LOOP_KEYS = {"order": int, "ntf": str, "osr": int, "pulse": str, "compensation": str}
POSITIVE = ("clock_mhz", "full_scale_ua", "photocurrent_ua", "input_capacitance_pf", "vcc_v")


class SpecError(ValueError):
    pass


@dataclass(frozen=True)
class LoopSpec:
    order: int
    ntf: str
    osr: int
    pulse: str
    compensation: str


@dataclass(frozen=True)
class Spec:
    """A block as its user states it, in SI units."""

    name: str
    path: Path
    kit: str
    cell: str
    clock_hz: float
    full_scale_a: float  # peak differential input current at 0 dBFS
    photocurrent_a: float  # DC on each input
    input_capacitance_f: float  # on each input
    vcc_v: float
    limits: Path
    loop: LoopSpec

    @property
    def period_s(self):
        return 1.0 / self.clock_hz

    @property
    def dac1_tail_a(self):
        return self.full_scale_a * (2 if self.loop.pulse == "rz" else 1)

    @property
    def dac1_slices(self):
        return round(self.dac1_tail_a / SLICE_CURRENT)

    @property
    def solution_path(self):
        return ROOT / "runs" / f"loop_{self.name}.toml"

    @property
    def configuration(self):
        return ROOT / "signoff" / f"{self.name}.toml"


def dac2_slices(dac1_slices, ratio):
    """DAC2 slices for c = I_DAC2 / I_DAC1 at Gm2 Ts / C1 = 1, rounded to the nearest whole slice."""
    if dac1_slices < 1 or not math.isfinite(ratio) or ratio <= 0:
        raise SpecError(f"no DAC2 slice count for {dac1_slices} DAC1 slices and a ratio of {ratio:g}")
    return max(1, math.floor(ratio * dac1_slices + 0.5))


def _value(table, key, kind, where):
    if key not in table:
        raise SpecError(f"{where}: key '{key}' is missing")
    value = table[key]
    if kind is float:
        good = isinstance(value, (int, float)) and not isinstance(value, bool)
    elif kind is int:
        good = isinstance(value, int) and not isinstance(value, bool)
    else:
        good = isinstance(value, kind)
    if not good:
        raise SpecError(f"{where}: key '{key}' holds {value!r}, a {kind.__name__} is expected")
    return float(value) if kind is float else value


def _check_keys(table, known, where):
    unknown = sorted(set(table) - set(known))
    if unknown:
        raise SpecError(f"{where}: unknown key '{unknown[0]}' (known: {', '.join(known)})")


def _kit(name, where, pdk_root=None):
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise SpecError(f"{where}: key 'kit': $PDK_ROOT is not set")
    if not (Path(root) / name / "libs.tech").is_dir():
        found = sorted(item.name for item in Path(root).iterdir() if (item / "libs.tech").is_dir()) \
            if Path(root).is_dir() else []
        raise SpecError(f"{where}: key 'kit': {name!r} is not under {root} (kits there: {', '.join(found) or 'none'})")


def project_path(path):
    """The path from the project root where it lies under it, else the absolute path."""
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def read_limits(path):
    path = Path(path)
    if not path.is_file():
        raise SpecError(f"{path} was not found")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{path}: {error}") from None


def corners(limits_path):
    """{name: table} of the [[corner]] tables of a limits file, in its order."""
    found = {}
    for index, corner in enumerate(read_limits(limits_path).get("corner", []), start=1):
        name = corner.get("name") if isinstance(corner, dict) else None
        if not isinstance(name, str) or not name:
            raise SpecError(f"{limits_path}: corner {index} has no name")
        if name in found:
            raise SpecError(f"{limits_path}: corner {name} given twice")
        found[name] = corner
    if not found:
        raise SpecError(f"{limits_path}: no [[corner]] tables")
    return found


def _limits(path, kit, vcc, where):
    try:
        limits, typical = read_limits(path), corners(path).get("tt", {})
    except SpecError as error:
        raise SpecError(f"{where}: key 'limits': {error}") from None
    if limits.get("kit") != kit:
        raise SpecError(f"{where}: key 'kit': {kit!r}, but {path.name} is for {limits.get('kit')!r}")
    if "vdd" not in typical:
        raise SpecError(f"{where}: key 'limits': {path.name} has no tt corner with a vdd")
    if abs(typical["vdd"] - vcc) > 1e-9:
        raise SpecError(f"{where}: key 'vcc_v': {vcc:g} V, but the tt corner of {path.name} is at {typical['vdd']:g} V")


def read(path, pdk_root=None):
    """The specification file at path, checked; every error names the file and the key."""
    path = Path(path)
    where = str(path)
    if not path.is_file():
        raise SpecError(f"{where}: no such specification file")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{where}: {error}") from None

    # KEYS AND TYPES
    _check_keys(table, KEYS, where)
    values = {key: _value(table, key, kind, where) for key, kind in KEYS.items()}
    loop_table = values.pop("loop")
    _check_keys(loop_table, LOOP_KEYS, f"{where} [loop]")
    loop = LoopSpec(**{key: _value(loop_table, key, kind, f"{where} [loop]") for key, kind in LOOP_KEYS.items()})

    # VALUES
    for key in POSITIVE:
        if not math.isfinite(values[key]) or values[key] <= 0:
            raise SpecError(f"{where}: key '{key}' is {values[key]:g}; it must be positive")
    if not values["cell"].isidentifier():
        raise SpecError(f"{where}: key 'cell': {values['cell']!r} is not a cell name")
    if loop.order != 2:
        raise SpecError(f"{where} [loop]: key 'order' is {loop.order}; the cells realise order 2")
    if loop.osr < 2:
        raise SpecError(f"{where} [loop]: key 'osr' is {loop.osr}; it must be 2 or more")
    for key, allowed in (("ntf", NOISE_TRANSFERS), ("pulse", PULSES), ("compensation", COMPENSATIONS)):
        if getattr(loop, key) not in allowed:
            raise SpecError(f"{where} [loop]: key '{key}' is {getattr(loop, key)!r} (known: {', '.join(allowed)})")
    _kit(values["kit"], where, pdk_root)
    limits = Path(values["limits"])
    limits = limits if limits.is_absolute() else ROOT / limits
    _limits(limits, values["kit"], values["vcc_v"], where)

    spec = Spec(path.stem, path, values["kit"], values["cell"], values["clock_mhz"] * 1e6,
                values["full_scale_ua"] * 1e-6, values["photocurrent_ua"] * 1e-6,
                values["input_capacitance_pf"] * 1e-12, values["vcc_v"], limits, loop)
    slices = spec.dac1_tail_a / SLICE_CURRENT
    if abs(slices - round(slices)) > 1e-6 or round(slices) < 1:
        raise SpecError(f"{where}: key 'full_scale_ua': a DAC1 tail of {spec.dac1_tail_a * 1e6:g} uA is not a whole "
                        f"number of {SLICE_CURRENT * 1e6:g} uA slices")
    return spec
