import csv
import importlib
import importlib.util
from pathlib import Path

import pytest

from daslice.characterize import cells, config, deck, measure
from daslice.characterize.config import ConfigError
from daslice.characterize.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "characterize"
characterize = importlib.import_module("daslice.characterize.__main__")
spec = importlib.util.spec_from_file_location("check_point", ROOT / "benches" / "characterize" / "check_point.py")
check_point = importlib.util.module_from_spec(spec)
spec.loader.exec_module(check_point)

CORNER = config.Corner("tt_case", "tt", 1.8, 25.0)
RAMP_HALF = deck.ramp_ns(deck.SLEWS_NS[0]) / 2
GRID = [(row, column) for row in range(len(deck.SLEWS_NS)) for column in range(len(deck.LOADS_PF))]


class OnePoint(deck.Plan):
    @property
    def instances(self):
        return [(0, 0)]


def buffer_plan():
    cell = cells.read("case_buf", root=CASES)
    events = (deck.Event({}, True, 1.0, 5.0), deck.Event({}, False, 5.0, 9.0))
    return OnePoint(cell, "A", CORNER, Path("case_buf.spice"), {"VDD": 1.8}, {"A": 1.8}, 4.0, events)


def buffer_leakage(plan):
    return measure.read_leakage((CASES / "leakage.out").read_text(), plan.cell, plan.supplies)


def buffer_data():
    return measure.read_data(CASES / "buffer.txt")


def both(data):
    """The buffer's rise and fall lie in their own windows of one data file, so both events read it."""
    return [data, data]


def hold(data, name, begin, end, level):
    """Sets a vector to one level at every sample from begin to end (ns)."""
    values = data[name].copy()
    values[(data["time"] >= begin) & (data["time"] <= end)] = level
    return {**data, name: values}


# CROSSING AND INTEGRAL

def test_crossing_of_a_linear_ramp():
    data = buffer_data()
    assert measure.crossing(data["time"], data["v(y_00)"], 0.9, False, 0.0, 9.0) == pytest.approx(5.15)
    assert measure.crossing(data["time"], data["v(y_00)"], 1.44, False, 0.0, 9.0) == pytest.approx(5.12)


def test_crossing_interpolates_between_unequal_steps():
    data = buffer_data()
    # 0.45 V at 1.13 ns, 1.35 V at 1.16 ns, 1.8 V at 1.20 ns
    assert measure.crossing(data["time"], data["v(y_00)"], 0.9, True, 0.0, 9.0) == pytest.approx(1.145)
    assert measure.crossing(data["time"], data["v(y_00)"], 1.44, True, 0.0, 9.0) == pytest.approx(1.168)


def test_crossing_takes_only_its_own_sense():
    data = buffer_data()
    assert measure.crossing(data["time"], data["v(y_00)"], 0.9, True, 2.0, 9.0) is None
    assert measure.crossing(data["time"], data["v(y_00)"], 0.9, False, 0.0, 4.0) is None


def test_crossing_outside_the_window_is_not_taken():
    data = buffer_data()
    time, values = data["time"], data["v(y_00)"]
    assert measure.crossing(time, values, 0.9, True, 1.0, 1.14) is None
    assert measure.crossing(time, values, 0.9, True, 1.146, 5.0) is None


def test_crossing_between_the_last_sample_and_the_window_end():
    data = buffer_data()
    time, values = data["time"], data["v(y_00)"]
    assert measure.crossing(time, values, 0.9, True, 1.0, 1.15) == pytest.approx(1.145)
    assert measure.crossing(time, values, 0.9, True, 1.14, 1.15) == pytest.approx(1.145)


def test_integral_by_hand():
    data = buffer_data()
    time = data["time"]
    # 2e-4 A over 0.10 ns with 0.01 ns edges, on 2 nA of leakage
    assert measure.integral(time, data["i(vvdd_00)"], 1.0, 1.5) == pytest.approx(-(2e-4 * 0.11 + 2e-9 * 0.5))
    assert measure.integral(time, data["i(vvdd_00)"], 1.15, 1.25) == pytest.approx(-(2e-4 * 0.055 + 2e-9 * 0.1))
    assert measure.integral(time, data["v(y_00)"], 1.10, 1.20) == pytest.approx(
        0.03 * 0.225 + 0.03 * 0.9 + 0.04 * 1.575)


# MEASUREMENT

def test_buffer_by_hand():
    plan = buffer_plan()
    rise, fall = measure.measure(plan, both(buffer_data()), buffer_leakage(plan))

    assert rise.transitions == (measure.Transition("Y", True, pytest.approx(1.145 - 1.0 - RAMP_HALF),
                                                   pytest.approx(0.044)),)
    assert fall.transitions == (measure.Transition("Y", False, pytest.approx(5.15 - 5.0 - RAMP_HALF),
                                                   pytest.approx(0.06)),)

    # supply charge times 1.8 V, less the 1 fF load's CV^2 on the rise; the 2 nA between states is the leakage
    assert rise.energy == pytest.approx(1.8 * 2e-4 * 0.11 * 1e6 - 1.0 * 1.8 ** 2)
    assert fall.energy == pytest.approx(1.8 * 1e-5 * 0.11 * 1e6)
    assert rise.charge == pytest.approx(7.2)
    assert fall.charge == pytest.approx(-7.2)


def test_leakage_by_hand():
    plan = buffer_plan()
    assert buffer_leakage(plan) == {(0,): pytest.approx(1.8), (1,): pytest.approx(5.4)}


@pytest.mark.parametrize("rising", [True, False], ids=["rising", "falling"])
def test_settled_just_inside_passes(rising):
    plan = buffer_plan()
    limit = measure.SETTLED * 1.8
    if rising:
        data = hold(buffer_data(), "v(y_00)", 1.20, 5.10, 1.8 - limit + 1e-3)
    else:
        data = hold(buffer_data(), "v(y_00)", 5.20, 9.0, limit - 1e-3)
    measure.measure(plan, both(data), buffer_leakage(plan))


@pytest.mark.parametrize("rising", [True, False], ids=["rising", "falling"])
def test_settled_just_past_fails(rising):
    plan = buffer_plan()
    limit = measure.SETTLED * 1.8
    if rising:
        data = hold(buffer_data(), "v(y_00)", 1.20, 5.10, 1.8 - limit - 1e-3)
    else:
        data = hold(buffer_data(), "v(y_00)", 5.20, 9.0, limit + 1e-3)
    edge = "rising" if rising else "falling"
    with pytest.raises(MeasureError, match=rf"case_buf pin A {edge} .*: Y is at"):
        measure.measure(plan, both(data), buffer_leakage(plan))


def test_output_short_of_80_percent_fails():
    plan = buffer_plan()
    data = hold(buffer_data(), "v(y_00)", 1.16, 5.05, 1.35)
    with pytest.raises(MeasureError, match=r"case_buf pin A rising .*: Y is at 1.350 V"):
        measure.measure(plan, both(data), buffer_leakage(plan))


def test_output_already_past_80_percent_fails():
    plan = buffer_plan()
    data = hold(buffer_data(), "v(y_00)", 0.0, 1.13, 1.5)
    with pytest.raises(MeasureError, match=r"case_buf pin A rising .*: Y "):
        measure.measure(plan, both(data), buffer_leakage(plan))


def test_run_that_stops_early_fails():
    plan = buffer_plan()
    data = buffer_data()
    kept = data["time"] <= 7.0
    with pytest.raises(MeasureError, match="stops at 5.21 ns, before its window ends at 9 ns"):
        measure.measure(plan, both({name: values[kept] for name, values in data.items()}), buffer_leakage(plan))


def test_missing_leakage_state_fails():
    plan = buffer_plan()
    with pytest.raises(MeasureError, match="no leakage"):
        measure.measure(plan, both(buffer_data()), {(0,): 1.8})


def test_missing_vector_fails():
    plan = buffer_plan()
    data = {name: values for name, values in buffer_data().items() if name != "i(vvdd_00)"}
    with pytest.raises(MeasureError, match=r"no vector i\(vvdd_00\)"):
        measure.measure(plan, both(data), buffer_leakage(plan))


# READING NGSPICE OUTPUT

def test_read_data_scales_time_to_ns():
    data = buffer_data()
    assert sorted(data) == ["i(va_00)", "i(vvdd_00)", "time", "v(y_00)"]
    assert data["time"][-1] == pytest.approx(9.0)


@pytest.mark.filterwarnings("ignore:loadtxt")
@pytest.mark.parametrize("name, message", [
    ("absent.txt", "ngspice wrote no data"),
    ("empty.txt", "garbled data"),
    ("not_a_number.txt", "garbled data"),
    ("nan_value.txt", "not a number"),
    ("short_row.txt", "garbled data"),
    ("no_header.txt", "garbled data"),
    ("time_back.txt", "time runs back"),
])
def test_read_data_fails(name, message):
    with pytest.raises(MeasureError, match=message):
        measure.read_data(CASES / name)


@pytest.mark.parametrize("name, message", [
    ("leakage_missing.out", "no current of VDD in state A=1"),
    ("leakage_garbled.out", "garbled line 'leakage 1 VDD -3.0000OE-09'"),
])
def test_read_leakage_fails(name, message):
    cell = cells.read("case_buf", root=CASES)
    with pytest.raises(MeasureError, match=message):
        measure.read_leakage((CASES / name).read_text(), cell, {"VDD": 1.8})


# SIDE STATES, ENERGY AND TABLES

def side_state_results(reverse):
    cell = cells.read("case_xa", root=CASES)
    with (CASES / "side_states.csv").open(newline="") as handle:
        rows = list(csv.DictReader(handle))
    if reverse:
        rows = rows[::-1]
    results = {pin: [] for pin in cell.inputs}
    for row in rows:
        pin, rising = row["pin"], row["edge"] == "rise"
        other = "B" if pin == "A" else "A"
        side = {other: int(row["side"])}
        before, after = {**side, pin: int(not rising)}, {**side, pin: int(rising)}
        transitions = tuple(measure.Transition(output, cell.value(output, after) == 1, float(row["delay_ns"]),
                                               float(row["slew_ns"]))
                            for output in cell.outputs if cell.value(output, before) != cell.value(output, after))
        event = deck.Event(side, rising, 1.0, 5.0)
        for instance in GRID:
            results[pin].append(measure.Result(instance, event, transitions, float(row["energy_fj"]),
                                               float(row["charge_fc"])))
    return cell, results


def assembled(monkeypatch, reverse):
    monkeypatch.setattr(characterize, "area", lambda name: 10.0)
    cell, results = side_state_results(reverse)
    library = config.Library("case", Path("case.toml"), (CORNER,), (cell.name,), {cell.name: {}}, {cell.name: {}})
    leakage = {state: 1.0 for state in [(0, 0), (0, 1), (1, 0), (1, 1)]}
    data = characterize.assemble(cell, CORNER, library, {"VDD": 1.8}, {"A": 1.8, "B": 1.8}, leakage, results)
    return {pin.name: pin for pin in data.pins}


def arc(pins, output, related):
    return next(arc for arc in pins[output].arcs if arc.pin == related)


def energy(pins, output, related):
    return next(entry for entry in pins[output].energies if entry.pin == related)


@pytest.mark.parametrize("reverse", [False, True], ids=["in_order", "reversed"])
def test_slowest_side_state_is_taken(monkeypatch, reverse):
    pins = assembled(monkeypatch, reverse)
    a_to_y = arc(pins, "Y", "A")
    # Y rises from A with B=0 (0.10 ns, slew 0.08) and with B=1 (0.15 ns, slew 0.06)
    assert a_to_y.cell_rise == [[0.15] * 4] * 4
    assert a_to_y.rise_transition == [[0.08] * 4] * 4
    # Y falls from A with B=0 (0.09 ns, slew 0.05) and with B=1 (0.12 ns, slew 0.04)
    assert a_to_y.cell_fall == [[0.12] * 4] * 4
    assert a_to_y.fall_transition == [[0.05] * 4] * 4
    assert a_to_y.sense == "non_unate"
    assert arc(pins, "Z", "A").sense == "positive_unate"


@pytest.mark.parametrize("reverse", [False, True], ids=["in_order", "reversed"])
def test_energy_is_split_between_toggling_outputs(monkeypatch, reverse):
    pins = assembled(monkeypatch, reverse)
    # A rising with B=1 moves Y and Z (30 fJ), A falling with B=1 moves both too (8 fJ)
    assert energy(pins, "Z", "A").rise[1][1] == pytest.approx(0.015)
    assert energy(pins, "Z", "A").fall[1][1] == pytest.approx(0.004)
    # Y rises alone with B=0 (20 fJ) and with Z with B=1 (8 fJ), and the two are averaged
    assert energy(pins, "Y", "A").rise[1][1] == pytest.approx((20 + 8 / 2) / 2 * 1e-3)
    assert energy(pins, "Y", "A").fall[1][1] == pytest.approx((2 + 30 / 2) / 2 * 1e-3)


def test_pin_capacitance_from_charge(monkeypatch):
    pins = assembled(monkeypatch, False)
    assert pins["A"].capacitance == (pytest.approx(0.002), pytest.approx(0.002))
    assert pins["B"].capacitance == (pytest.approx(0.003), pytest.approx(0.003))


# CONFIGURATION

def test_missing_configuration_fails():
    with pytest.raises(ConfigError, match="no such configuration"):
        config.load(CASES / "config" / "absent.toml")


def test_corner_without_vdd_fails():
    with pytest.raises(ConfigError, match="corner tt_case has no vdd"):
        config.load(CASES / "config" / "no_vdd.toml")


def test_expression_with_an_unknown_name_fails():
    library = config.load(CASES / "config" / "unknown_name.toml")
    corner = library.corners[0]
    assert corner.value("vddl * 2 - vdd") == pytest.approx(0.6)
    with pytest.raises(ConfigError, match="corner tt_case: cannot evaluate 'vdd_low'"):
        corner.value(library.bias["case_buf"]["VDD"])


def test_include_merges_corners():
    library = config.load(CASES / "config" / "project.toml")
    assert [corner.name for corner in library.corners] == ["tt_case", "ss_case"]
    tt, ss = library.corners
    assert (tt.process, tt.vdd, tt.temp, tt.params) == ("tt", 1.8, 25.0, {"vddl": 1.2})
    assert (ss.process, ss.vdd, ss.temp, ss.params) == ("ss", 1.6, 100.0, {"vddl": 1.08})
    assert library.bias == {"case_buf": {"VDD": "vddl"}, "case_xa": {}}
    assert library.levels == {"case_buf": {"A": [0, "vddl"]}, "case_xa": {"A": [0, "vdd"]}}


def test_project_configuration():
    library = config.load("signoff/daslice.toml")
    assert {corner.name: corner.value("vddl") for corner in library.corners} == {
        "tt_025C_1v80": pytest.approx(1.2), "ss_100C_1v60": pytest.approx(1.08)}
    assert library.bias["daslice_lsbuf_lh"] == {"VDDL": "vddl"}


# CELLS

SLICE = (("A", "B", "CIN"), ("COUT", "S"), ("VDD",))
HALF_SLICE = (("A", "B"), ("COUT", "S"), ("VDD",))
CELLS = {
    "daslice_cma": (SLICE, {"COUT": ("positive_unate",) * 3, "S": ("non_unate",) * 3}),
    "daslice_afa4": (SLICE, {"COUT": ("positive_unate", "positive_unate", None),
                             "S": ("non_unate", "non_unate", "positive_unate")}),
    "daslice_afa5": (HALF_SLICE, {"COUT": ("positive_unate",) * 2, "S": ("negative_unate",) * 2}),
    "daslice_afa6": (SLICE, {"COUT": ("positive_unate",) * 3, "S": ("non_unate", "non_unate", "positive_unate")}),
    "daslice_ama1": (SLICE, {"COUT": ("positive_unate",) * 3, "S": ("non_unate", "non_unate", "positive_unate")}),
    "daslice_loa": (HALF_SLICE, {"COUT": ("positive_unate",) * 2, "S": ("positive_unate",) * 2}),
    "daslice_lsbuf_lh": ((("A",), ("X",), ("VDDL", "VDD")), {"X": ("positive_unate",)}),
    "daslice_iso0": ((("A", "ISO"), ("X",), ("VDD",)), {"X": ("positive_unate", "negative_unate")}),
}


@pytest.mark.parametrize("name", CELLS)
def test_real_cells(name):
    (inputs, outputs, powers), senses = CELLS[name]
    cell = cells.read(name)
    assert (cell.inputs, cell.outputs, cell.powers, cell.grounds) == (inputs, outputs, powers, ("VSS",))
    for output, expected in senses.items():
        assert tuple(cell.sense(pin, output) for pin in inputs) == expected


@pytest.mark.parametrize("name, message", [
    ("case_keyword", "names and, which are not inputs"),
    ("case_stray", "names D, which are not inputs"),
    ("case_plus", "not a plain expression"),
    ("case_no_pininfo", "PININFO"),
    ("case_absent", "is missing"),
])
def test_unreadable_cells_fail(name, message):
    with pytest.raises(ConfigError, match=message):
        cells.read(name, root=CASES)


# COMMAND LINE

def test_missing_netlist_fails(tmp_path, capsys):
    empty = tmp_path / "extracted"
    empty.mkdir()
    code = characterize.main(["signoff/daslice.toml", "--netlists", str(empty), "--out", str(tmp_path / "lib"),
                              "--work", str(tmp_path / "work"), "--jobs", "1"])
    assert code == 1
    assert str(empty / "daslice_cma.spice") in capsys.readouterr().err


# SECOND SIMULATION OF ONE TABLE POINT

def table_of_case(name="check_point.lib"):
    path = CASES / name
    return check_point.table_values(check_point.read_liberty(path), path)


def test_table_point_is_read():
    assert table_of_case() == {
        ("COUT", "rise", "delay"): pytest.approx(200), ("COUT", "rise", "slew"): pytest.approx(100),
        ("COUT", "fall", "delay"): pytest.approx(180), ("COUT", "fall", "slew"): pytest.approx(60),
        ("S", "rise", "delay"): pytest.approx(330), ("S", "rise", "slew"): pytest.approx(85),
        ("S", "fall", "delay"): pytest.approx(300), ("S", "fall", "slew"): pytest.approx(70)}


def verdicts(measured):
    return {(output, edge, kind): passed for output, edge, kind, *_, passed in check_point.compare(measured,
                                                                                                   table_of_case())}


@pytest.mark.parametrize("scale, passes", [
    (1.0, True), (1.0299, True), (0.9701, True), (1.0301, False), (0.9699, False), (2.0, False), (0.5, False)])
def test_comparison_band(scale, passes):
    tables = table_of_case()
    measured = dict(tables)
    measured["S", "fall", "slew"] *= scale
    expected = {key: True for key in tables}
    expected["S", "fall", "slew"] = passes
    assert verdicts(measured) == expected


def test_rise_and_fall_swapped_fail():
    tables = table_of_case()
    swapped = {(output, "fall" if edge == "rise" else "rise", kind): value
               for (output, edge, kind), value in tables.items()}
    assert not any(verdicts(swapped).values())


def test_missing_arc_fails():
    with pytest.raises(check_point.CheckError, match="no timing arc A to S"):
        table_of_case("check_point_no_s.lib")


@pytest.mark.parametrize("name, message", [("absent.lib", "no Liberty file"), ("check_point_garbled.lib", "ends")])
def test_unreadable_liberty_fails(name, message):
    with pytest.raises(check_point.CheckError, match=message):
        table_of_case(name)


@pytest.mark.parametrize("name", ["check_point.out", "check_point_reversed.out"])
def test_slowest_side_state_of_the_deck(name):
    worst = check_point.slowest(check_point.read_figures(CASES / name))
    assert worst["COUT", "rise", "delay"] == (pytest.approx(200), "10")
    assert worst["COUT", "fall", "delay"] == (pytest.approx(180), "11")
    assert worst["S", "fall", "slew"] == (pytest.approx(70), "00")


@pytest.mark.parametrize("name, message", [
    ("absent.out", "no ngspice log"),
    ("check_point_failed.out", "ngspice reported: Error: measure  cout_rise_delay_10"),
    ("check_point_missing.out", "no s_rise_slew for side state 10"),
])
def test_unreadable_log_fails(name, message):
    with pytest.raises(check_point.CheckError, match=message):
        check_point.read_figures(CASES / name)


def test_command_line_with_a_made_up_log(capsys):
    code = check_point.main(["--liberty", str(CASES / "check_point.lib"), "--log", str(CASES / "check_point.out")])
    assert code == 0
    assert "8 passed, 0 failed" in capsys.readouterr().out


def test_command_line_fails_on_a_missing_arc(capsys):
    code = check_point.main(["--liberty", str(CASES / "check_point_no_s.lib"),
                             "--log", str(CASES / "check_point.out")])
    assert code == 1
    assert "no timing arc A to S" in capsys.readouterr().err


def test_one_data_set_per_edge_is_required():
    plan = buffer_plan()
    with pytest.raises(MeasureError, match="1 data sets for 2 edges"):
        measure.measure(plan, [buffer_data()], buffer_leakage(plan))


def test_every_edge_is_a_transient_from_its_own_operating_point():
    cell = cells.read("daslice_cma")
    plan = deck.plan(cell, "A", CORNER, Path("daslice_cma.spice"), {"VDD": 1.8}, {name: 1.8 for name in cell.inputs})
    assert len(plan.events) == 8
    assert {(event.start, event.end) for event in plan.events} == {(deck.EDGE_NS, deck.EDGE_NS + 4.0)}
    assert sorted((tuple(event.side.values()), event.rising) for event in plan.events) == sorted(
        (side, rising) for side in [(0, 0), (0, 1), (1, 0), (1, 1)] for rising in (True, False))
    text = deck.text(plan)
    assert text.count("\ntran ") == 8 and text.count("\ndestroy all") == 8
    assert [line.split()[1] for line in text.splitlines() if line.startswith("wrdata")] == [
        deck.data_name(index) for index in range(8)]


def test_inputs_at_another_swing_carry_their_own_level():
    slice_cell = cells.read("daslice_afa6")
    levels = characterize.signal_levels(slice_cell, {"VDD": 1.2}, {"A": 1.8, "B": 1.8, "CIN": 1.2})
    assert levels == {"A": ("VDDH", 1.8), "B": ("VDDH", 1.8)}
    shifter = cells.read("daslice_lsbuf_lh")
    assert characterize.signal_levels(shifter, {"VDD": 1.8, "VDDL": 1.2}, {"A": 1.2}) == {}
    assert characterize.related_power(shifter, "A") == "VDDL"
    assert characterize.related_power(slice_cell, "A") == "VDD"


def test_point_off_the_grid_fails():
    path = CASES / "check_point.lib"
    with pytest.raises(check_point.CheckError, match="0.07 is not on the input_net_transition index"):
        check_point.table_values(check_point.read_liberty(path), path, slew_ns=0.07)


def test_liberty_of_another_corner_fails(tmp_path):
    path = tmp_path / "ss.lib"
    path.write_text((CASES / "check_point.lib").read_text().replace("nom_voltage : 1.8;", "nom_voltage : 1.6;"))
    with pytest.raises(check_point.CheckError, match="not 1.8 V and 25 C"):
        check_point.table_values(check_point.read_liberty(path), path)
