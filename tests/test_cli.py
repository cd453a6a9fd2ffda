import subprocess
import sys
from pathlib import Path

import pytest

from tinsel import cli

PENDING = Path(__file__).resolve().parents[1] / "signoff" / "pending"
QUICK = ["--ibn-runs", "4", "--msa-runs", "4"]


def test_usage_names_the_steps_not_built(capsys):
    assert cli.main([]) == 2
    text = capsys.readouterr().out
    assert "usage: tinsel" in text and "not built yet: layout" in text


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


def test_size_passes_its_arguments_on(capsys):
    assert cli.main(["size", "specs/nothing.toml"]) == 2
    assert "specs/nothing.toml: no such specification file" in capsys.readouterr().err


def test_design_passes_its_arguments_on(capsys):
    assert cli.main(["design", "--corners", "hot", "--parts", "op"]) == 1
    assert "corner hot" in capsys.readouterr().err


def test_loop_prints_the_delayed_loop(capsys):
    assert cli.main(["loop", "--order", "2", "--ntf", "double-integration", "--dac", "nrz", "--delay", "0.35",
                     *QUICK]) == 0
    text = capsys.readouterr().out
    assert "H(s) for the pulse  (-1.5 s - 1) / s^2" in text
    assert "H(z), delayed       (-1.18625 z^2 - 0.2775 z + 0.46375) / (z (z - 1)^2)" in text
    assert "pulse from 0.35 to 1.35" in text and "NTF(z), delayed" in text and "STF, delayed" in text
    assert "IBN                 " in text and "MSA                 " in text and "DR                  " in text


def test_loop_takes_a_pair_of_edges(capsys):
    assert cli.main(["loop", "--ntf", "spread", "--dac", "0", "0.5", "--delay", "0.1", *QUICK]) == 0
    assert "DAC pulse from 0 to 0.5" in capsys.readouterr().out


@pytest.mark.parametrize("arguments, message", [
    (["--dac", "0.5", "0.2"], "not before beta"),
    (["--dac", "wide"], "unknown pulse 'wide'"),
    (["--dac", "0", "half"], "a name or two numbers"),
    (["--order", "4"], "order 4"),
    (["--ntf", "spread", "--order", "1"], "orders 2 and 3"),
    (["--delay", "-0.2"], "delay"),
    (["--ibn-runs", "0"], "at least 1"),
    (["--osr", "3"], "do not divide"),
])
def test_loop_refuses_bad_input(arguments, message, capsys):
    assert cli.main(["loop", *arguments]) == 2
    assert message in capsys.readouterr().err


def test_loop_at_the_papers_setting_prints_its_figures(capsys):
    assert cli.main(["loop", "--order", "2", "--delay", "0", "--osr", "64", *QUICK, "--sndr", "3"]) == 0
    text = capsys.readouterr().out
    msa = float(text.split("MSA                 ")[1].split()[0])
    assert 0.85 < msa < 0.97
    assert "SNDR                mean" in text and "over 3 seeds" in text


def test_compare_prints_the_papers_values_beside_ours(capsys):
    assert cli.main(["loop", "--compare", "--ibn-runs", "1", "--msa-runs", "1"]) == 0
    text = capsys.readouterr().out
    assert "not a pass mark" in text
    assert "IBN at zero delay (dB)              -85.06" in text and "MSA at zero delay                     0.92" in text
    assert "DR at zero delay (dB)                77.07" in text
    assert len([line for line in text.splitlines() if "|" in line]) == 22
