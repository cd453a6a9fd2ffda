import ast
import graphlib
import importlib.util
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parents[1] / "src" / "tinsel"


def modules(folder):
    """Dotted name of each module under a package folder, with its file."""
    found = {}
    for path in sorted(Path(folder).rglob("*.py")):
        parts = path.relative_to(Path(folder).parent).with_suffix("").parts
        found[".".join(parts[:-1] if parts[-1] == "__init__" else parts)] = path
    if not found:
        raise FileNotFoundError(f"no Python modules under {folder}")
    return found


def ancestors(name):
    parts = name.split(".")
    return {".".join(parts[:index]) for index in range(1, len(parts))}


def imported(name, path, known):
    """The known modules that a module imports anywhere in its text, in a function or not.

    Importing a.b.c runs a.b first, so the packages above a target count as imported too, except the
    module's own packages, which are always loaded before it.
    """
    tree = ast.parse(path.read_text(), filename=str(path))
    package = name if path.name == "__init__.py" else name.rpartition(".")[0]
    targets = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            targets.update(alias.name for alias in node.names)
        elif isinstance(node, ast.ImportFrom):
            base = importlib.util.resolve_name("." * node.level + (node.module or ""), package)
            targets.add(base)
            targets.update(f"{base}.{alias.name}" for alias in node.names)
    reached = set()
    for target in targets:
        reached.update(item for item in {target} | ancestors(target) if item in known)
    return reached - ancestors(name) - {name}


def graph(folder):
    known = modules(folder)
    return {name: imported(name, path, known) for name, path in known.items()}


def cycle(folder):
    """One circle of imports as a list of modules that starts and ends with the same one, or None."""
    try:
        graphlib.TopologicalSorter(graph(folder)).prepare()
    except graphlib.CycleError as error:
        return error.args[1]
    return None


def plant(root, files):
    for name, text in files.items():
        path = root / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return root / "pkg"


# THE PACKAGE

def test_no_module_imports_one_that_imports_it_back():
    found = cycle(PACKAGE)
    assert found is None, " -> ".join(found)


def test_the_graph_holds_imports_at_the_top_and_inside_functions():
    edges = graph(PACKAGE)
    assert "tinsel.transforms" in edges["tinsel.dtsim"]
    assert {"tinsel.loop", "tinsel.loop.command"} <= edges["tinsel.cli"]  # imported inside main
    assert "tinsel.spice" in edges["tinsel.layout.draw"]  # from ..spice
    assert edges["tinsel.transforms"] == set()


# PLANTED PACKAGES

def test_a_direct_cycle_through_a_function_is_found(tmp_path):
    folder = plant(tmp_path, {"pkg/__init__.py": "", "pkg/first.py": "from pkg import second\n",
                              "pkg/second.py": "def late():\n    from pkg import first\n"})
    assert set(cycle(folder)) == {"pkg.first", "pkg.second"}


def test_a_cycle_through_a_third_module_is_found(tmp_path):
    folder = plant(tmp_path, {"pkg/__init__.py": "", "pkg/first.py": "from . import second\n",
                              "pkg/second.py": "from .third import value\n",
                              "pkg/third.py": "import pkg.first\nvalue = 1\n"})
    assert set(cycle(folder)) == {"pkg.first", "pkg.second", "pkg.third"}


def test_a_cycle_through_the_package_above_a_target_is_found(tmp_path):
    folder = plant(tmp_path, {"pkg/__init__.py": "", "pkg/names/__init__.py": "from pkg.top import late\n",
                              "pkg/names/maths.py": "",
                              "pkg/top.py": "def late():\n    from pkg.names.maths import value\n"})
    assert set(cycle(folder)) == {"pkg.names", "pkg.top"}


def test_a_package_that_imports_its_own_modules_is_no_cycle(tmp_path):
    folder = plant(tmp_path, {"pkg/__init__.py": "", "pkg/names/__init__.py": "from pkg.names.maths import value\n",
                              "pkg/names/maths.py": "from pkg.names import other\nvalue = 1\n",
                              "pkg/names/other.py": "", "pkg/top.py": "from pkg.names import value\n"})
    assert cycle(folder) is None
    assert graph(folder)["pkg.names.maths"] == {"pkg.names.other"}


def test_a_garbled_module_fails(tmp_path):
    folder = plant(tmp_path, {"pkg/__init__.py": "", "pkg/first.py": "def broken(:\n    from pkg import first\n"})
    with pytest.raises(SyntaxError):
        cycle(folder)


def test_a_relative_import_past_the_top_fails(tmp_path):
    folder = plant(tmp_path, {"pkg/__init__.py": "", "pkg/first.py": "from ... import second\n"})
    with pytest.raises(ImportError, match="beyond top-level package"):
        cycle(folder)


def test_a_folder_without_modules_fails(tmp_path):
    (tmp_path / "pkg").mkdir()
    with pytest.raises(FileNotFoundError):
        cycle(tmp_path / "pkg")
    with pytest.raises(FileNotFoundError):
        cycle(tmp_path / "missing")
