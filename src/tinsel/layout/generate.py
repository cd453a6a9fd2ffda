import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from tinsel.layout.devices import LayoutError  # noqa: E402
from tinsel.layout.draw import build  # noqa: E402
from tinsel.layout.place import ROW_ASPECT  # noqa: E402
from tinsel.spice import NetlistError  # noqa: E402

CELLS = "tinsel_cmp,tinsel_dac,tinsel_qdac"


def setting(name, default):
    return str(globals().get(name, default))


def main():
    names = [name for name in setting("names", CELLS).split(",") if name]
    cells = setting("cells", "cells")
    out = setting("out", "build/gds")
    try:
        sizes = build(names, cells, out, float(setting("aspect", ROW_ASPECT)))
    except (LayoutError, NetlistError) as error:
        print(f"layout: {error}", file=sys.stderr)
        sys.exit(1)
    for name, (width, height) in sizes.items():
        print(f"{name}: {width} x {height} um, {out}/{name}.gds")


main()
