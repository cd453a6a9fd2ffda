import subprocess
import sys
from pathlib import Path

import pytest

from tinsel import cli

PENDING = Path(__file__).resolve().parents[1] / "signoff" / "pending"


def test_usage_names_the_steps_not_built(capsys):
    assert cli.main([]) == 2
    text = capsys.readouterr().out
    assert "usage: tinsel" in text and "not built yet: loop, size, delay, tune, layout" in text


@pytest.mark.parametrize("command", sorted(cli.NOT_BUILT))
def test_a_step_not_built_fails_and_names_its_row(command, capsys):
    assert cli.main([command, "specs/photodiode_400m.toml"]) == 1
    assert f"pending row {cli.NOT_BUILT[command][1]}" in capsys.readouterr().err


def test_each_step_not_built_is_on_the_pending_list():
    rows = {line.split()[0] for line in PENDING.read_text().splitlines() if line.strip()}
    assert {row for _, row in cli.NOT_BUILT.values()} <= rows


def test_unknown_command_fails():
    result = subprocess.run([sys.executable, "-m", "tinsel.cli", "synthesise"], capture_output=True, text=True)
    assert result.returncode != 0
    assert "invalid choice" in result.stderr


def test_design_passes_its_arguments_on(capsys):
    assert cli.main(["design", "--corners", "hot", "--parts", "op"]) == 1
    assert "corner hot" in capsys.readouterr().err
