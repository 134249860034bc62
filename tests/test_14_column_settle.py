import importlib.util
from pathlib import Path

import pytest

from daslice import column as columns

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "settle"
spec = importlib.util.spec_from_file_location("settle", ROOT / "benches" / "columns" / "settle.py")
settle = importlib.util.module_from_spec(spec)
spec.loader.exec_module(settle)
SettleError = settle.SettleError
spec = importlib.util.spec_from_file_location("handcalc", ROOT / "benches" / "columns" / "handcalc.py")
handcalc = importlib.util.module_from_spec(spec)
spec.loader.exec_module(handcalc)


# SIGNOFF STEPS AGAINST THE SCHEMATIC SETTLING DELAYS

@pytest.mark.parametrize("table", [settle.TABLE, settle.TABLE_EXTRACTED], ids=lambda path: path.stem)
@pytest.mark.parametrize("configuration", settle.CONFIGURATIONS, ids=lambda path: path.name)
def test_every_column_step_covers_its_settling_delay(configuration, table):
    problems = settle.check_steps(settle.read_table(table), settle.read_steps(configuration))
    assert not problems, "\n".join(problems)


@pytest.mark.parametrize("table", [settle.TABLE, settle.TABLE_EXTRACTED], ids=lambda path: path.stem)
def test_every_column_of_the_library_has_a_row(table):
    assert sorted(settle.read_table(table)) == sorted(col.name for col in columns.library())


def test_both_configurations_name_columns():
    for configuration in settle.CONFIGURATIONS:
        assert settle.read_steps(configuration)


# STEP CHECK

def test_step_just_over_the_margin_passes():
    assert settle.check_steps({"daslice_rca8_exact": 2000.0}, {"daslice_rca8_exact": 3.001}) == []
    assert settle.check_steps({"daslice_rca8_exact": 2000.0}, {"daslice_rca8_exact": 3}) == []


def test_step_just_under_the_margin_fails():
    problems = settle.check_steps({"daslice_rca8_exact": 2000.0}, {"daslice_rca8_exact": 2.999})
    assert problems == ["daslice_rca8_exact: step_ns 2.999 is under 1.5 x 2000 ps = 3.000 ns"]


def test_column_without_a_row_fails():
    problems = settle.check_steps({"daslice_rca8_exact": 1000.0},
                                  {"daslice_rca8_exact": 8, "daslice_rca8_afa5_nab4": 8})
    assert problems == ["daslice_rca8_afa5_nab4: no row in the settling table"]


@pytest.mark.parametrize("step, message", [(None, "no step_ns"), ("8", "is not a number"),
                                           (True, "is not a number")])
def test_column_without_a_numeric_step_fails(step, message):
    problems = settle.check_steps({"daslice_rca8_exact": 1000.0}, {"daslice_rca8_exact": step})
    assert len(problems) == 1 and message in problems[0]


def test_steps_of_a_configuration():
    steps = settle.read_steps(CASES / "steps.toml")
    assert steps == {"daslice_rca8_exact": 8, "daslice_rca8_afa5_nab4": None, "daslice_rca8_afa6_nab4": None}


@pytest.mark.parametrize("name, message", [("steps_garbled.toml", "steps_garbled.toml"),
                                           ("absent.toml", "no such configuration")])
def test_unreadable_configuration_fails(name, message):
    with pytest.raises(SettleError, match=message):
        settle.read_steps(CASES / name)


# SETTLING TABLE

def test_table_is_read():
    assert settle.read_table(CASES / "settle_good.csv") == {"daslice_rca8_exact": 1379.0,
                                                            "daslice_rca8_afa5_nab4": 1664.0}


@pytest.mark.parametrize("name, message", [
    ("absent.csv", "no settling table"),
    ("settle_no_title.csv", "does not say what wrote"),
    ("settle_wrong_header.csv", "header is not"),
    ("settle_not_a_number.csv", "'1.3 ns' is not a delay"),
    ("settle_short_row.csv", "3 fields, not 4"),
    ("settle_twice.csv", "second row of daslice_rca8_exact"),
    ("settle_no_rows.csv", "no rows"),
    ("settle_zero.csv", "garbled row"),
])
def test_garbled_or_missing_table_fails(name, message):
    with pytest.raises(SettleError, match=message):
        settle.read_table(CASES / name)


def test_table_round_trip(tmp_path):
    path = tmp_path / "settle.csv"
    settle.write_table(path, [settle.Settle("daslice_rca8_exact", "fall", 1378.6, "S[7]")])
    assert path.read_text().splitlines()[0] == settle.TITLE.format(source="schematic")
    assert settle.read_table(path) == {"daslice_rca8_exact": 1379.0}


# WORST OF TWO DIRECTIONS

@pytest.mark.parametrize("order", [0, 1])
def test_worst_of_two_directions_in_either_order(order):
    rise = settle.Settle("daslice_rca8_exact", "rise", 1284.0, "S[7]")
    fall = settle.Settle("daslice_rca8_exact", "fall", 1379.0, "COUT")
    pair = [rise, fall] if order == 0 else [fall, rise]
    assert settle.worst(pair) == fall


def test_worst_of_nothing_fails():
    with pytest.raises(SettleError, match="no runs"):
        settle.worst([])


# RUNS AND DECKS

def test_runs_of_the_exact_column():
    rise, fall = settle.plan("daslice_rca8_exact", CASES / "daslice_rca8_exact.spice")
    assert (rise.pin, rise.before["CIN"], rise.after["CIN"]) == ("CIN", 0, 1)
    assert (fall.before, fall.after) == (rise.after, rise.before)
    assert all(rise.before[f"A[{bit}]"] != rise.before[f"B[{bit}]"] for bit in range(8))
    assert rise.expected_after == {**{f"S[{bit}]": 0 for bit in range(8)}, "COUT": 1}


def test_ports_over_continuation_lines():
    ports = settle.ports_of(CASES / "daslice_rca8_afa5_nab4.spice", "daslice_rca8_afa5_nab4")
    assert ports == [name for name, _ in columns.parse("daslice_rca8_afa5_nab4").ports]


def test_ports_of_the_committed_schematic():
    ports = settle.ports_of(ROOT / "cells" / "daslice_rca8_exact" / "daslice_rca8_exact.cdl", "daslice_rca8_exact")
    assert ports == [name for name, _ in columns.parse("daslice_rca8_exact").ports]


@pytest.mark.parametrize("name, message", [("other_cell.spice", "no .subckt daslice_rca8_exact"),
                                           ("absent.spice", "no such netlist")])
def test_netlist_without_the_column_fails(name, message):
    with pytest.raises(SettleError, match=message):
        settle.ports_of(CASES / name, "daslice_rca8_exact")


def deck(name, direction="rise", netlist=None):
    netlist = netlist or CASES / f"{name}.spice"
    run = {run.direction: run for run in settle.plan(name, netlist)}[direction]
    return settle.deck_text(run, settle.ports_of(netlist, name), library=CASES / "models.lib").splitlines()


def test_deck_of_a_dual_column():
    lines = deck("daslice_rca8_afa5_nab4")
    assert lines[0] == "* daslice_rca8_afa5_nab4, A[3] rising and the carries rising, at ss"
    assert lines[1:4] == [".param mc_mm_switch=0", f'.include "{CASES / "ss" / "models.spice"}"', ".temp 100"]
    for line in ["vvdd vdd 0 1.6", "vvddl vddl 0 1.08", "viso iso 0 0", "vvss vss 0 0",
                 "va3 a3 0 pwl(0 0 0.5n 0 0.55n 1.6)", "vb3 b3 0 1.6", "va4 a4 0 1.6", "vb4 b4 0 0", "vcin cin 0 0",
                 "xcolumn a0 a1 a2 a3 a4 a5 a6 a7 b0 b1 b2 b3 b4 b5 b6 b7 cin iso cout s0 s1 s2 s3 s4 s5 s6 s7 "
                 "vdd vddl vss daslice_rca8_afa5_nab4",
                 "tran 1p 10n 0 1p",
                 "wrdata daslice_rca8_afa5_nab4_rise.txt v(a3) v(cout) v(s0) v(s1) v(s2) v(s3) v(s4) v(s5) v(s6) "
                 "v(s7)"]:
        assert line in lines
    assert sorted(line for line in lines if line.startswith("c")) == sorted(
        [f"cs{bit} s{bit} 0 5f" for bit in range(8)] + ["ccout cout 0 5f"])
    assert len([line for line in lines if line.startswith("v")]) == 17 + 4


def test_deck_of_the_exact_column_falling():
    lines = deck("daslice_rca8_exact", "fall")
    assert "vcin cin 0 pwl(0 1.6 0.5n 1.6 0.55n 0)" in lines
    assert not [line for line in lines if line.startswith(("vvddl", "viso"))]
    assert "va0 a0 0 1.6" in lines and "vb0 b0 0 0" in lines


def test_deck_fails_on_a_missing_port():
    with pytest.raises(SettleError, match="lack S\\[7\\]"):
        deck("daslice_rca8_exact", netlist=CASES / "no_s7.spice")


def test_deck_fails_without_the_process_section(tmp_path):
    library = tmp_path / "models.lib"
    library.write_text(".lib tt\n.endl tt\n")
    run = settle.plan("daslice_rca8_exact", CASES / "daslice_rca8_exact.spice")[0]
    ports = settle.ports_of(CASES / "daslice_rca8_exact.spice", "daslice_rca8_exact")
    with pytest.raises(settle.kit.DeckError, match="no section ss"):
        settle.deck_text(run, ports, library=library)


# CROSSINGS AND SETTLING

def small_run(direction):
    """CIN changes, S[0] toggles against it and COUT with it."""
    low, high = {"CIN": 0}, {"CIN": 1}
    zero, one = {"S[0]": 1, "COUT": 0}, {"S[0]": 0, "COUT": 1}
    if direction == "rise":
        return settle.Run("daslice_rca8_exact", "rise", "CIN", low, high, zero, one, CASES / "none.spice")
    return settle.Run("daslice_rca8_exact", "fall", "CIN", high, low, one, zero, CASES / "none.spice")


def test_last_crossing_passes_over_a_glitch():
    data = settle.read(CASES / "rise.txt")
    assert settle.last_crossing(data["time"], data["v(cout)"], 0.8) == pytest.approx(2.2)
    assert settle.last_crossing(data["time"], data["v(s0)"], 0.8) == pytest.approx(1.1)
    assert settle.last_crossing(data["time"], data["v(s0)"], 1.7) is None


def test_settling_of_a_rising_run():
    result = settle.measure(small_run("rise"), settle.read(CASES / "rise.txt"), 1.6)
    assert result.delay_ps == pytest.approx(1675.0)
    assert (result.output, result.direction) == ("COUT", "rise")


def test_settling_of_a_falling_run():
    result = settle.measure(small_run("fall"), settle.read(CASES / "fall.txt"), 1.6)
    assert result.delay_ps == pytest.approx(2575.0)
    assert result.output == "S[0]"


@pytest.mark.parametrize("name, message", [
    ("cout_off_rail.txt", "COUT is at 1.300 V at the end of the run, not near 1.60 V"),
    ("s0_starts_off_rail.txt", "S\\[0\\] is at 1.200 V when the input changes"),
    ("cin_stays_low.txt", "CIN does not cross"),
    ("s0_before_cin.txt", "S\\[0\\] does not cross 0.80 V after CIN does"),
    ("short_run.txt", "stops at 5 ns"),
    ("no_cout.txt", "no vector v\\(cout\\)"),
])
def test_run_that_cannot_be_measured_fails(name, message):
    with pytest.raises(SettleError, match=message):
        settle.measure(small_run("rise"), settle.read(CASES / name), 1.6)


@pytest.mark.parametrize("name, message", [("garbled.txt", "garbled data"), ("absent.txt", "wrote no data")])
def test_unreadable_data_fails(name, message):
    with pytest.raises(SettleError, match=message):
        settle.read(CASES / name)


# SECOND CALCULATION
# The exact column's chain from CIN, summed stage by stage from the slow Liberty by handcalc.chain: seven
# CIN-to-COUT stages, each loaded by the next slice's CIN and driven by the slew of the one before, then CIN to S
# of bit 7 into 5 fF. With A xor B = 1 in every bit, S7 moves against the carries.

def test_extracted_exact_column_against_the_liberty_chain():
    rows = [line.split(",") for line in settle.TABLE_EXTRACTED.read_text().splitlines()[2:]]
    name, measured, direction, output = next(row for row in rows if row[0] == "daslice_rca8_exact")
    assert output == "S[7]"
    expected = handcalc.chain(ROOT / "lib" / "daslice__ss_100C_1v60.lib", direction).settle_ps
    assert abs(float(measured) / expected - 1) < 0.10, (measured, expected)
