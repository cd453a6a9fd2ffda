import json
import re
import sys
from pathlib import Path

CELLS = "tinsel_cmp,tinsel_dac,tinsel_qdac"
COMMAND = ("make layout; klayout -zz -r src/tinsel/layout/summary.py "
           "-rd gds=build/gds -rd out=tests/cases/layout_cells.json")


class SummaryError(ValueError):
    pass


def setting(name, default):
    return str(globals().get(name, default))


# SUMMARY OF ONE GDS

def summarize(pya, path):
    if not Path(path).is_file():
        raise SummaryError(f"{path}: no such GDS")
    layout = pya.Layout()
    layout.read(str(path))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise SummaryError(f"{path}: {len(tops)} top cells, expected one")
    top = tops[0]
    box = top.dbbox()

    layers = sorted((layout.get_info(index).layer, layout.get_info(index).datatype, index)
                    for index in layout.layer_indexes())
    areas = {}
    ports = []
    for number, datatype, index in layers:
        name = f"{number}/{datatype}"
        if not top.begin_shapes_rec(index).at_end():
            area = pya.Region(top.begin_shapes_rec(index)).merged().area()
            areas[name] = round(area * layout.dbu ** 2, 6)
        for shape in top.shapes(index).each():
            if shape.is_text():
                text = shape.dtext
                ports.append([text.string, name, round(text.x, 3), round(text.y, 3)])

    return {"size": [round(box.width(), 3), round(box.height(), 3)], "areas": areas, "ports": sorted(ports)}


# JSON FILE

def dumps(summary):
    # Lists of plain values go on one line, so a port or a size reads as one row.
    text = json.dumps(summary, indent=1)
    return re.sub(r"\[[^\[\]{}]*\]", lambda match: json.dumps(json.loads(match.group(0))), text) + "\n"


def read_summary(path):
    try:
        summary = json.loads(Path(path).read_text())
    except OSError as error:
        raise SummaryError(f"{path}: {error.strerror or error}") from None
    except ValueError as error:
        raise SummaryError(f"{path}: not JSON ({error})") from None
    cells = summary.get("cells") if isinstance(summary, dict) else None
    if not isinstance(cells, dict) or not cells:
        raise SummaryError(f"{path}: no cells")
    for name, cell in cells.items():
        if not isinstance(cell, dict) or {"size", "areas", "ports"} - set(cell):
            raise SummaryError(f"{path}: {name} lacks size, areas or ports")
    return summary


# COMPARISON

def differences(stored, built):
    found = []
    for name in sorted(set(stored) | set(built)):
        if name not in built:
            found.append(f"{name}: not built")
            continue
        if name not in stored:
            found.append(f"{name}: not in the stored summary")
            continue
        old, new = stored[name], built[name]
        if old["size"] != new["size"]:
            found.append(f"{name}: size {old['size']} is now {new['size']}")
        for layer in sorted(set(old["areas"]) | set(new["areas"])):
            before, after = old["areas"].get(layer), new["areas"].get(layer)
            if before != after:
                found.append(f"{name}: area on {layer} {before} is now {after} um2")
        old_ports = {tuple(port) for port in old["ports"]}
        new_ports = {tuple(port) for port in new["ports"]}
        found += [f"{name}: port {list(port)} is gone" for port in sorted(old_ports - new_ports)]
        found += [f"{name}: port {list(port)} is new" for port in sorted(new_ports - old_ports)]
    return found


def main():
    import pya

    names = [name for name in setting("names", CELLS).split(",") if name]
    folder = Path(setting("gds", "build/gds"))
    out = setting("out", "")
    if not names or not out:
        print("summary: no cell names or no out file (-rd names=... -rd out=...)", file=sys.stderr)
        sys.exit(1)
    try:
        cells = {name: summarize(pya, folder / f"{name}.gds") for name in names}
    except (SummaryError, RuntimeError) as error:
        print(f"summary: {error}", file=sys.stderr)
        sys.exit(1)
    Path(out).write_text(dumps({"generated": f"by src/tinsel/layout/summary.py, do not edit: {COMMAND}",
                                "cells": cells}))
    print(f"summary: {', '.join(names)} in {out}")


if __name__ == "__main__":
    main()
