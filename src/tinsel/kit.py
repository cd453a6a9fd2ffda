from dataclasses import dataclass
from pathlib import Path
import math
import os
import re
import sys
import tomllib

from tinsel.spice import SCALED, SUFFIXES

KIT = "ihp-sg13g2"
TYPICAL = "typ"
REFERENCE = 27.0  # degC, the typical point every factor is relative to

RESISTOR_LIB = "cornerRES.lib"
RESISTOR_MODELS = "resistors_mod.lib"
RESISTOR_CARD = "res_rppd"
CAPACITOR_LIB = "cornerCAP.lib"
CAPACITOR_MODELS = "capacitors_mod.lib"
CAPACITOR_CARD = "cmim_core"
R3_SOURCE = "r3_cmc.va"

ASSIGN = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|'[^']*'|[^\s()]+)")
IDENTIFIER = re.compile(r"[a-z_]\w*", re.IGNORECASE)


class KitError(ValueError):
    pass


@dataclass(frozen=True)
class Value:
    name: str
    value: float
    path: Path
    line: int

    def __str__(self):
        return f"{self.name} = {self.value:g} ({self.path.name}:{self.line})"


@dataclass(frozen=True)
class KitFiles:
    models: Path
    r3_source: Path
    kit: str = KIT

    @classmethod
    def under(cls, pdk_root=None, kit=KIT):
        root = pdk_root or os.environ.get("PDK_ROOT")
        if not root:
            raise KitError("no PDK root given and $PDK_ROOT is not set")
        tech = Path(root) / kit / "libs.tech"
        if not tech.is_dir():
            raise KitError(f"kit {kit} not found under {root}")
        return cls(tech / "ngspice" / "models", tech / "verilog-a" / "r3_cmc" / R3_SOURCE, kit)

    @classmethod
    def flat(cls, folder, kit=KIT):
        folder = Path(folder)
        return cls(folder, folder / R3_SOURCE, kit)

    def model(self, name):
        return self.models / name


def kit_files(source=None):
    return source if isinstance(source, KitFiles) else KitFiles.under(source)


# NUMBERS

def evaluate(text, path, line):
    """A number or a product of numbers, the only forms the corner files use."""
    expression = text.strip().strip("'{}").strip()
    value = 1.0
    for operator, operand in re.findall(r"(^|[*/])\s*([^*/]*)", expression):
        match = SCALED.match(operand.strip())
        if not match:
            raise KitError(f"{path}:{line}: not a number: {text!r}")
        number = float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)
        if operator == "/":
            if number == 0:
                raise KitError(f"{path}:{line}: division by zero in {text!r}")
            value /= number
        else:
            value *= number
    return value


def celsius(temperature):
    if isinstance(temperature, bool) or not isinstance(temperature, (int, float)) or not math.isfinite(temperature):
        raise KitError(f"temperature {temperature!r} is not a number")
    return float(temperature)


# MODEL FILES

def read_lines(path):
    if not path.is_file():
        raise KitError(f"missing kit file {path}")
    lines = []
    for number, raw in enumerate(path.read_text().splitlines(), start=1):
        text = raw.split(";")[0].strip()
        if text and not text.startswith("*"):
            lines.append((number, text))
    return lines


def corner_values(path, prefix, name):
    """Every .LIB section prefix_<corner> that sets .param name, keyed by corner."""
    found = {}
    section = None
    for number, text in read_lines(path):
        words = text.split()
        keyword = words[0].lower()
        if keyword == ".lib" and len(words) == 2:
            section = words[1].lower()
        elif keyword == ".endl":
            section = None
        elif keyword == ".param" and section and section.startswith(prefix + "_"):
            for key, expression in ASSIGN.findall(text[len(words[0]):]):
                if key.lower() == name:
                    corner = section[len(prefix) + 1:]
                    label = f"{name} in {prefix}_{corner}"
                    found[corner] = Value(label, evaluate(expression, path, number), path, number)
    if TYPICAL not in found:
        raise KitError(f"{path}: no .LIB {prefix}_{TYPICAL} section sets {name}")
    return found


def model_card(path, model):
    """Parameters of one .model card, each as (text, line)."""
    parameters = {}
    seen = inside = False
    for number, text in read_lines(path):
        if text.startswith("+"):
            body = text[1:]
        else:
            words = text.split()
            inside = words[0].lower() == ".model" and len(words) > 1 and words[1].lower() == model
            seen = seen or inside
            body = " ".join(words[2:])
        if inside:
            for key, expression in ASSIGN.findall(body):
                parameters[key.lower()] = (expression, number)
    if not seen:
        raise KitError(f"{path}: no .model {model}")
    return parameters


def card_value(parameters, name, path, model):
    if name not in parameters:
        raise KitError(f"{path}: .model {model} has no {name}")
    text, line = parameters[name]
    return Value(name, evaluate(text, path, line), path, line)


def card_reference(parameters, name, path, model):
    """The corner parameter a card takes its value from (rsh=rsh_rppd)."""
    if name not in parameters:
        raise KitError(f"{path}: .model {model} has no {name}")
    text, line = parameters[name]
    if not IDENTIFIER.fullmatch(text):
        raise KitError(f"{path}:{line}: {model} {name}={text} is not set per corner")
    return text.lower()


def r3_default(path, name):
    if not path.is_file():
        raise KitError(f"missing kit file {path}")
    pattern = re.compile(rf"`MPR\w*\(\s*{name}\s*,\s*([^,]+),")
    for number, raw in enumerate(path.read_text().splitlines(), start=1):
        match = pattern.search(raw)
        if match:
            return Value(name, evaluate(match.group(1), path, number), path, number)
    raise KitError(f"{path}: no default for {name}")


def card_or_default(parameters, name, path, model, source):
    if name in parameters:
        return card_value(parameters, name, path, model)
    return r3_default(source, name)


# DEVICES

def lookup(values, corner, device):
    if not isinstance(corner, str) or corner.lower() not in values:
        known = ", ".join(sorted(values))
        raise KitError(f"{device}: unknown corner {corner!r} (the kit has {known})")
    return values[corner.lower()].value


def polynomial(tc1, tc2, tnom, temperature):
    delta = temperature - tnom.value
    return 1.0 + tc1.value * delta + tc2.value * delta * delta


@dataclass(frozen=True)
class Resistor:
    sheet: dict
    tc1: Value
    tc2: Value
    tnom: Value
    tmin: Value
    tmax: Value

    def factor(self, corner, temperature):
        temperature = celsius(temperature)
        if not self.tmin.value <= temperature <= self.tmax.value:
            raise KitError(f"rppd: {temperature:g} C is outside {self.tmin.value:g} to {self.tmax.value:g} C")
        ratio = lookup(self.sheet, corner, "rppd") / self.sheet[TYPICAL].value
        return ratio * self.drift(temperature) / self.drift(REFERENCE)

    def drift(self, temperature):
        return polynomial(self.tc1, self.tc2, self.tnom, temperature)

    @property
    def values(self):
        return [*self.sheet.values(), self.tc1, self.tc2, self.tnom, self.tmin, self.tmax]


@dataclass(frozen=True)
class Capacitor:
    area: dict
    tc1: Value
    tc2: Value
    tnom: Value

    def factor(self, corner, temperature):
        temperature = celsius(temperature)
        ratio = lookup(self.area, corner, "cap_cmim") / self.area[TYPICAL].value
        return ratio * self.drift(temperature) / self.drift(REFERENCE)

    def drift(self, temperature):
        return polynomial(self.tc1, self.tc2, self.tnom, temperature)

    @property
    def values(self):
        return [*self.area.values(), self.tc1, self.tc2, self.tnom]


def read_resistor(source=None):
    # Body only. The end resistance (rc = 35e-6/w per contact) and the width offset
    # (weff = w + 6 nm) are the same in every res_ section. The ends are about 0.27 um / L of
    # a resistor and pull its corner factor toward 1 by a tenth of that, 0.0013 at L = 20 um.
    # They also drift with tc1rc = -950e-6/K instead of tc1.
    files = kit_files(source)
    path = files.model(RESISTOR_MODELS)
    card = model_card(path, RESISTOR_CARD)
    sheet = card_reference(card, "rsh", path, RESISTOR_CARD)
    return Resistor(
        sheet=corner_values(files.model(RESISTOR_LIB), "res", sheet),
        tc1=card_value(card, "tc1", path, RESISTOR_CARD),
        tc2=card_value(card, "tc2", path, RESISTOR_CARD),
        tnom=card_or_default(card, "tnom", path, RESISTOR_CARD, files.r3_source),
        tmin=card_or_default(card, "tmin", path, RESISTOR_CARD, files.r3_source),
        tmax=card_or_default(card, "tmax", path, RESISTOR_CARD, files.r3_source),
    )


def read_capacitor(source=None):
    # Area term only. CJSW = 40e-18 F/um is the same in every cap_ section. On a 30 um x 30 um
    # capacitor it adds 4.8 fF to 1.35 pF and would move the corner factor 0.00035 toward 1
    # (0.90035 instead of 0.9 at bcs).
    files = kit_files(source)
    path = files.model(CAPACITOR_MODELS)
    card = model_card(path, CAPACITOR_CARD)
    area = card_reference(card, "cj", path, CAPACITOR_CARD)
    tnom = card_value(card, "tnom", path, CAPACITOR_CARD) if "tnom" in card else Value("tnom", REFERENCE, path, 0)
    return Capacitor(
        area=corner_values(files.model(CAPACITOR_LIB), "cap", area),
        tc1=card_value(card, "tc1", path, CAPACITOR_CARD),
        tc2=card_value(card, "tc2", path, CAPACITOR_CARD),
        tnom=tnom,
    )


# FACTORS

def resistance_factor(corner, temperature, source=None):
    return read_resistor(source).factor(corner, temperature)


def capacitance_factor(corner, temperature, source=None):
    return read_capacitor(source).factor(corner, temperature)


def kappa(res_corner, cap_corner, temperature, source=None):
    files = kit_files(source)
    return read_resistor(files).factor(res_corner, temperature) * read_capacitor(files).factor(cap_corner, temperature)


def corner_kappa(limits_path, source=None):
    return {name: resistance * capacitance
            for name, (resistance, capacitance) in corner_factors(limits_path, source).items()}


def corner_factors(limits_path, source=None):
    """{corner: (rppd factor, cap_cmim factor)} for the [[corner]] tables of a limits file."""
    path = Path(limits_path)
    if not path.is_file():
        raise KitError(f"missing limits file {path}")
    try:
        limits = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise KitError(f"{path}: {error}") from error

    files = kit_files(source)
    if limits.get("kit", files.kit) != files.kit:
        raise KitError(f"{path}: kit {limits['kit']!r}, but the models are from {files.kit}")
    corners = limits.get("corner")
    if not isinstance(corners, list) or not corners:
        raise KitError(f"{path}: no [[corner]] tables")

    resistor, capacitor = read_resistor(files), read_capacitor(files)
    result = {}
    for index, corner in enumerate(corners, start=1):
        name = corner.get("name")
        if not isinstance(name, str) or not name:
            raise KitError(f"{path}: corner {index} has no name")
        if name in result:
            raise KitError(f"{path}: corner {name} given twice")
        if "temp" not in corner:
            raise KitError(f"{path}: corner {name} has no temp")
        try:
            result[name] = (resistor.factor(corner.get("res", TYPICAL), corner["temp"]),
                            capacitor.factor(corner.get("cap", TYPICAL), corner["temp"]))
        except KitError as error:
            raise KitError(f"{path}: corner {name}: {error}") from error
    return result


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    files = kit_files()
    for value in read_resistor(files).values + read_capacitor(files).values:
        print(value)
    for limits in arguments:
        for name, value in corner_kappa(limits, files).items():
            print(f"{name:8s} kappa {value:.5f}")


if __name__ == "__main__":
    main()
