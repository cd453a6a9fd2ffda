GRID = 0.005

PCELLS = {"npn": "npn13G2", "nmos": "nmosHV", "pmos": "pmosHV", "rppd": "rppd"}

LENGTH_MIN = {"nmos": 0.45, "pmos": 0.40}
FINGER_MIN = 0.15  # the HV models' wmin
RPPD_MIN = 0.5
RPPD_PS = 0.18  # the PCell's default, never changed here
NX_RANGE = (1, 10)


class LayoutError(ValueError):
    pass


def microns(value):
    return round(value * 1e6, 6)


def on_grid(value, step=GRID):
    return abs(round(value / step) * step - value) < 1e-6


def as_text(value):
    text = f"{value:.4f}".rstrip("0").rstrip(".")
    return f"{text}u"


def _whole(device, key):
    value = device.params[key]
    if value != int(value) or value < 1:
        raise LayoutError(f"{device.name}: {key}={value:g} must be a positive integer")
    return int(value)


def pcell_parameters(device):
    if device.kind == "npn":
        count = _whole(device, "Nx")
        if not NX_RANGE[0] <= count <= NX_RANGE[1]:
            raise LayoutError(f"{device.name}: Nx={count} is outside {NX_RANGE[0]} to {NX_RANGE[1]}")
        return {"Nx": count}

    if device.kind in ("nmos", "pmos"):
        width = microns(device.params["w"])
        length = microns(device.params["l"])
        fingers = _whole(device, "ng")
        finger = round(width / fingers, 6)
        if length < LENGTH_MIN[device.kind] - 1e-9:
            raise LayoutError(f"{device.name}: l={length:g}u is under {LENGTH_MIN[device.kind]}u")
        if not on_grid(length):
            raise LayoutError(f"{device.name}: l={length:g}u is off the 5 nm grid")
        if finger < FINGER_MIN - 1e-9:
            raise LayoutError(f"{device.name}: finger width {finger:g}u is under {FINGER_MIN}u")
        # The PCell draws no contacts on such a finger, and KLayout raises nothing.
        if finger < 0.3 - 1e-9 and not on_grid(finger, 0.01):
            raise LayoutError(f"{device.name}: finger width {finger:g}u is under 0.3u and no multiple of 10 nm")
        if not on_grid(finger):
            raise LayoutError(f"{device.name}: finger width {finger:g}u (w/ng) is off the 5 nm grid")
        return {"w": as_text(width), "l": as_text(length), "ng": str(fingers), "m": "1"}

    if device.kind == "rppd":
        width = microns(device.params["w"])
        length = microns(device.params["l"])
        bends = device.params.get("b", 0)
        if bends != int(bends) or bends < 0:
            raise LayoutError(f"{device.name}: b={bends:g} must be a whole number")
        bends = int(bends)
        for key, value in (("w", width), ("l", length)):
            if value < RPPD_MIN - 1e-9:
                raise LayoutError(f"{device.name}: {key}={value:g}u is under {RPPD_MIN}u")
            if not on_grid(value):
                raise LayoutError(f"{device.name}: {key}={value:g}u is off the 5 nm grid")
        # An even b with ps of 0.4 um or more gives a broken bend.
        if bends and bends % 2 == 0 and RPPD_PS >= 0.4:
            raise LayoutError(f"{device.name}: even b={bends} with ps={RPPD_PS}u")
        return {"w": as_text(width), "l": as_text(length), "b": str(bends), "m": "1"}

    raise LayoutError(f"{device.name}: no PCell for {device.model}")


def snap(value):
    return round(round(value / GRID) * GRID, 4)
