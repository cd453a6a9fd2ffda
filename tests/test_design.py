import numpy as np
import pytest

from tinsel import delay, design

PERIOD = design.PERIOD


# DECKS

def test_op_deck_has_its_title_and_includes(tmp_path):
    setup = design.prepare("tt", tmp_path, "/opt/pdk")
    deck = design.op_deck(setup, 1, "master holds", "common", design.state_lines(1), "op")
    lines = deck.splitlines()
    assert lines[0].startswith("* tinsel design deck")
    assert f'.include "{setup.header}"' in lines and f'.include "{setup.cells}"' in lines
    assert "Vclkp clkp 0 {vdd}" in lines
    assert ".ic v(xdut.xcmp.map)={vdd} v(xdut.xcmp.man)={vdd-0.3} v(xdut.xcmp.slp)={vdd} v(xdut.xcmp.sln)={vdd-0.3}" in lines
    header = setup.header.read_text()
    assert "cornerHBT.lib hbt_typ" in header and ".temp 27" in header
    assert ".subckt tinsel_qdac" in setup.cells.read_text()


def test_slow_corner_takes_its_own_libraries(tmp_path):
    header = design.prepare("slow", tmp_path, "/opt/pdk").header.read_text()
    assert "mos_ss" in header and "res_wcs" in header and "hbt_wcs" in header and ".temp 85" in header


def test_missing_corner_fails(tmp_path):
    with pytest.raises(design.DesignError, match="corner hot"):
        design.prepare("hot", tmp_path, "/opt/pdk")


def test_missing_cell_fails(tmp_path):
    with pytest.raises(design.DesignError, match="missing"):
        design.prepare("tt", tmp_path / "out", "/opt/pdk", cells_folder=tmp_path)


def test_unfilled_field_fails():
    with pytest.raises(design.DesignError, match="@LOAD@"):
        design.fill("* title\n@LOAD@\n", {"VDD": 3.3})


# INPUT PATTERNS

def test_input_holds_each_bit_at_its_sampling_edge():
    bits, indices = design.alternating(0.002)
    vcm = 2.7
    pwl = np.array(design.pattern_pwl(bits, vcm, 1).split(), dtype=float).reshape(-1, 2)
    for index, bit in enumerate(bits):
        assert np.interp(design.edge_time(index), pwl[:, 0], pwl[:, 1]) == pytest.approx(vcm + bit / 2)
    assert [bits[index] for index in indices] == [0.002, -0.002, 0.002, -0.002]


def test_held_pattern_measures_the_two_flips():
    bits, indices = design.held(3)
    up, down = indices
    assert bits[up - 3:up] == [-design.HISTORY_AMPLITUDE] * 3 and bits[up] > 0 and bits[up - 4] > 0
    assert bits[down - 3:down] == [design.HISTORY_AMPLITUDE] * 3 and bits[down] < 0


# EDGES

def waveforms(bits, on_delay, off_delay):
    """Synthetic run: at each edge the output of the new decision turns on, the other turns off."""
    time = np.linspace(0, design.edge_time(len(bits) - 1) + PERIOD, 40001)
    columns = {"clk": 0.3 * np.sign(np.sin(2 * np.pi * (time - design.FIRST_EDGE) / PERIOD) + 1e-9),
               "ivcc": -4e-3 * np.ones_like(time)}
    state = np.zeros_like(time)
    for index, bit in enumerate(bits):
        state[time >= design.edge_time(index)] = np.sign(bit)
    columns["out"] = 0.3 * np.interp(time - 100e-12, time, state)

    def output(sign):
        high = np.zeros_like(time)
        for index, bit in enumerate(bits):
            edge = design.edge_time(index)
            turns_on = np.sign(bit) == sign
            high[time >= edge + (on_delay if turns_on else off_delay)] = 1.0 if turns_on else 0.0
        return -50e-6 * high

    for p, n in design.BRANCHES.values():
        columns[p], columns[n] = output(1), output(-1)
    return time, columns


@pytest.mark.parametrize("on_delay, off_delay", [(150e-12, 90e-12), (90e-12, 150e-12)])
def test_edges_tell_the_output_turning_on_from_the_one_turning_off(on_delay, off_delay):
    bits, indices = design.alternating(0.002)
    time, columns = waveforms(bits, on_delay, off_delay)
    found = design.edges(time, columns, bits, indices)
    assert [row["direction"] for row in found] == ["up", "down", "up", "down"]
    for row in found:
        assert row["dac1_on_ps"] == pytest.approx(on_delay * 1e12, abs=1.0)
        assert row["dac2_off_ps"] == pytest.approx(off_delay * 1e12, abs=1.0)


def test_decisions_follow_the_input():
    bits, indices = design.alternating(0.002)
    time, columns = waveforms(bits, 150e-12, 90e-12)
    assert design.decisions_follow(time, columns, bits, indices)
    columns["out"] = -columns["out"]
    assert not design.decisions_follow(time, columns, bits, indices)


def test_a_branch_that_does_not_switch_fails():
    bits, indices = design.alternating(0.002)
    time, columns = waveforms(bits, 150e-12, 90e-12)
    columns["i2n"] = columns["i2p"]
    with pytest.raises(design.DesignError, match="dac2"):
        design.edges(time, columns, bits, indices)


def test_testbench_edge_files_are_split(tmp_path):
    bits = [-0.05] * delay.TEST_EDGE + [0.05, 0.05]
    time, columns = waveforms(bits, 140e-12, 75e-12)
    time = time + delay.Timing().edge - design.edge_time(delay.TEST_EDGE)
    table = np.column_stack([time] + [columns[name] for name in delay.COLUMNS])
    np.savetxt(tmp_path / "edge_up_0.001.txt", table, header="time " + " ".join(delay.COLUMNS), comments="")
    row = design.testbench_edges(tmp_path).splitlines()[2].split("|")
    assert row[1].strip() == "edge_up_0.001.txt"
    assert [float(cell) for cell in row[2:6]] == pytest.approx([140.0, 75.0, 140.0, 75.0], abs=0.3)


def test_testbench_folder_without_edges_fails(tmp_path):
    with pytest.raises(design.DesignError, match="no edge files"):
        design.testbench_edges(tmp_path)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_picks_the_largest_in_either_order(order):
    rows = [{"x": 120.0}, {"x": 135.5}][::order]
    assert design.worst(rows, "x") == 135.5


# FILES FROM NGSPICE

RAW = """Title: * stage
Plotname: Transient Analysis
No. Variables: 3
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(xdut.xcmp.slp)\tvoltage
\t2\tvvcc#branch\tcurrent
Values:
 0\t9.9e-09
\t2.96
\t-4.3e-03

 1\t1e-08
\t2.967
\t-4.33e-03
"""


def test_raw_file_gives_the_last_point(tmp_path):
    path = tmp_path / "settle.raw"
    path.write_text(RAW)
    assert design.read_ascii_raw(path) == [("time", "time", 1e-8), ("v(xdut.xcmp.slp)", "voltage", 2.967),
                                           ("vvcc#branch", "current", -4.33e-3)]


@pytest.mark.parametrize("text", ["", RAW.split("Values:")[0], RAW[:-12]])
def test_garbled_or_missing_raw_file_fails(tmp_path, text):
    path = tmp_path / "settle.raw"
    if text:
        path.write_text(text)
    with pytest.raises(design.DesignError):
        design.read_ascii_raw(path)


def test_wave_file_with_a_missing_column_fails(tmp_path):
    path = tmp_path / "wave.txt"
    np.savetxt(path, np.ones((200, len(design.WAVE_COLUMNS))), header="x", comments="")
    with pytest.raises(design.DesignError, match="columns"):
        design.read_wave(path)


def test_cascode_source_of_the_output_turning_on_is_read():
    bits, indices = design.alternating(0.002)
    time, columns = waveforms(bits, 150e-12, 90e-12)
    columns["colp"] = np.full_like(time, 2.1)
    columns["coln"] = np.full_like(time, 1.8)
    found = design.edges(time, columns, bits, indices)
    assert [row["dac1_source_v"] for row in found] == pytest.approx([2.1, 1.8, 2.1, 1.8])


# WIRE RESISTANCE STUDY

def test_rc_study_differs_from_the_sign_off_only_in_parasitics():
    import tomllib

    folder = design.ROOT / "signoff"
    signoff = tomllib.loads((folder / "photodiode_400m.toml").read_text())
    study = tomllib.loads((folder / "study_rc.toml").read_text())
    assert study["include"] == signoff["include"]
    assert study["bench"] == signoff["bench"]
    assert study["library"] == dict(signoff["library"], parasitics="rc")


# NET NAMES IN A SCHEMATIC AND IN AN EXTRACTION

CASES = design.ROOT / "tests" / "cases"


def test_hierarchical_netlist_keeps_the_instance_paths():
    cells = "\n".join((design.ROOT / "cells" / f"{cell}.spice").read_text() for cell in design.CELLS)
    latches, sources = design.net_names(cells)
    assert latches == design.LATCH_OUTPUTS
    assert sources == ("xdut.xdac1a.colp", "xdut.xdac1a.coln")


def test_flat_extraction_gets_flat_latch_names_and_cascode_sources():
    latches, sources = design.net_names(CASES.joinpath("qdac_flat.spice").read_text())
    assert latches == ("xdut.xcmp_map", "xdut.xcmp_man", "xdut.xcmp_slp", "xdut.xcmp_sln")
    assert sources == ("xdut.net_70_335_10_52", "xdut.net_72_335_10_52")


def test_a_missing_latch_output_fails():
    text = CASES.joinpath("qdac_flat.spice").read_text().replace("xcmp_sln", "xcmp_other")
    with pytest.raises(design.DesignError, match="xcmp.sln"):
        design.net_names(text)


def test_an_output_without_a_cascode_fails():
    text = CASES.joinpath("qdac_flat.spice").read_text().replace("i1n vcc", "i1n vss")
    with pytest.raises(design.DesignError, match="no cascode on i1n"):
        design.net_names(text)


def test_a_netlist_without_the_top_cell_fails():
    with pytest.raises(design.DesignError, match="tinsel_qdac is not in the netlist"):
        design.net_names(".subckt other a b\nR1 a b 1k\n.ends other\n")


def test_prepare_takes_one_netlist_in_place_of_the_cells(tmp_path):
    setup = design.prepare("tt", tmp_path, "/opt/pdk", netlist=CASES / "qdac_flat.spice")
    assert "net_70_335_10_52" in setup.cells.read_text()
    assert setup.latches[0] == "xdut.xcmp_map" and setup.sources[1] == "xdut.net_72_335_10_52"


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(design.DesignError, match="missing"):
        design.prepare("tt", tmp_path, "/opt/pdk", netlist=tmp_path / "none.spice")


def test_long_hold_starts_from_the_held_decision_and_flips_once():
    bits, indices = design.held_long(-1)
    assert bits[:design.LONG_EDGES] == [-design.HISTORY_AMPLITUDE] * design.LONG_EDGES
    assert indices == [design.LONG_EDGES] and bits[indices[0]] == design.HISTORY_AMPLITUDE
    state = design.state_lines(-1, ("a", "b", "c", "d"), nodeset=False)
    assert state == ".ic v(a)={vdd-0.3} v(b)={vdd} v(c)={vdd-0.3} v(d)={vdd}"


@pytest.mark.parametrize("histories", ["0", "long,x", "-4"])
def test_a_history_that_is_neither_a_count_nor_long_fails(histories, capsys):
    assert design.main(["--parts", "history", "--histories", histories, "--corners", ""]) == 1
    assert "neither a positive count nor long" in capsys.readouterr().err


# REPORT

def test_current_table_gives_the_differential_step_and_the_off_output():
    vce = {"xdut.xcmp.xqpa": 1.0, "xdut.xdac1a.xqa": 0.7}
    ops = [{"corner": "tt", "decision": decision, "phase": "master holds", "dac_level": "common", "vce": vce,
            "swing_v": 0.3, "ivcc_ma": 4.3, "dac1_on_ua": 108.0, "dac1_off_ua": 6.4,
            "dac2_on_ua": 162.0, "dac2_off_ua": 9.6} for decision in (1, -1)]
    ops += [dict(op, dac_level=level) for op in ops for level in ("railed", "low")]
    row = design.operating_tables({"op": ops, "alternating": []}).splitlines()[4].split("|")
    assert [cell.strip() for cell in row[4:7]] == ["101.6 uA", "152.4 uA", "6.40 uA"]
