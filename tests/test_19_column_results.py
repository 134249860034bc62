"""The committed results of the column bench: every step_ns against the bench's settling delay at ss, the
document against the table, and the table's reader."""
import importlib.util
import sys
from pathlib import Path

import pytest

from daslice import column as columns

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "column_bench"
sys.path.insert(0, str(ROOT / "benches" / "columns"))


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / "columns" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


results, settle = load("results"), load("settle")
ResultsError = results.ResultsError
SS = "ss_100C_1v60"


# STEPS AGAINST THE BENCH

def bench_settling(rows):
    return {columns.PREFIX + row["column"]: float(row["settle_ps"]) for row in rows if row["corner"] == SS}


@pytest.mark.parametrize("configuration", settle.CONFIGURATIONS, ids=lambda path: path.name)
def test_every_step_covers_the_bench_settling_delay_at_ss(configuration):
    rows, _ = results.read_table()
    problems = settle.check_steps(bench_settling(rows), settle.read_steps(configuration))
    assert not problems, "\n".join(problems)


def test_every_column_of_the_library_has_both_corners():
    rows, runs = results.read_table()
    assert sorted((row["column"], row["corner"]) for row in rows) == sorted(
        (col.name.removeprefix(columns.PREFIX), corner) for col in columns.library() for corner in results.CORNERS)
    assert sorted(runs) == ["daslice", "daslice_study"]


def test_vddl_off_figures_only_for_dual_columns():
    rows, _ = results.read_table()
    for row in rows:
        dual = columns.parse(columns.PREFIX + row["column"]).dual
        assert (row["vddl_off_added_na"] != "") == dual and (row["vddl_off_peak_na"] != "") == dual


def test_document_is_current():
    rows, runs = results.read_table()
    assert results.DOC.read_text() == results.document(rows, runs)


# READING

def test_values_of_a_signoff_run():
    values = results.read_values(CASES / "values.csv")
    assert values[("exact_skew", SS)] == 1798.75
    rows = results.collect(values, ["exact"])
    assert [row["corner"] for row in rows] == list(results.CORNERS)
    assert rows[1]["settle_ps"] == "2190.9" and rows[1]["vddl_off_added_na"] == ""


def test_a_missing_value_fails():
    values = results.read_values(CASES / "values.csv")
    del values[("exact_energy", "tt_025C_1v80")]
    with pytest.raises(ResultsError, match="no value of row exact_energy at tt"):
        results.collect(values, ["exact"])


@pytest.mark.parametrize("name, message", [("values_garbled.csv", "is not a number"),
                                           ("absent.csv", "no spec values")])
def test_unreadable_values_fail(name, message):
    with pytest.raises(ResultsError, match=message):
        results.read_values(CASES / name)


def test_table_round_trip(tmp_path):
    rows = results.collect(results.read_values(CASES / "values.csv"), ["exact"])
    path = tmp_path / "results.csv"
    results.write_table(path, rows, {"daslice": "a run"})
    assert results.read_table(path) == (rows, {"daslice": "a run"})
    assert results.figure(rows, "exact", SS, "settle_ps") == 2190.9
    with pytest.raises(ResultsError, match="has no vddl_off_added_na"):
        results.figure(rows, "exact", SS, "vddl_off_added_na")
    with pytest.raises(ResultsError, match="no row of afa6_nab4"):
        results.figure(rows, "afa6_nab4", SS, "settle_ps")


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("# Written by", "# Made by"), "does not say what wrote"),
    (lambda text: text.replace("settle_ps", "settling_ps"), "the header is not"),
    (lambda text: text.replace("2190.9", "fast"), "is not a number"),
    (lambda text: text.replace(",ss_100C_1v60,", ",ff_100C_1v60,"), "no corner"),
    (lambda text: text.rstrip("\n") + ",1\n", "11 fields, not 10"),
])
def test_garbled_table_fails(tmp_path, edit, message):
    rows = results.collect(results.read_values(CASES / "values.csv"), ["exact"])
    path = tmp_path / "results.csv"
    results.write_table(path, rows, {"daslice": "a run"})
    path.write_text(edit(path.read_text()))
    with pytest.raises(ResultsError, match=message):
        results.read_table(path)


@pytest.mark.parametrize("name, message", [
    ("absent.csv", "no results table"),
    ("results_no_title.csv", "does not say what wrote the table"),
    ("results_wrong_header.csv", "the header is not"),
    ("results_short_row.csv", "results_short_row.csv:4: 9 fields, not 10"),
    ("results_not_a_number.csv", "sum_skew_ps '1229 ps' is not a number"),
    ("results_nan.csv", "sum_skew_ps 'nan' is not a figure"),
    ("results_fractional_errors.csv", "output_errors '0.5' is not a count"),
    ("results_prefixed_column.csv", "'daslice_rca8_exact' is not a column of the library"),
    ("results_unknown_corner.csv", "no corner 'tt'"),
    ("results_twice.csv", "results_twice.csv:5: a second row of exact at tt_025C_1v80"),
    ("results_no_rows.csv", "no rows"),
])
def test_garbled_or_missing_case_table_fails(name, message):
    with pytest.raises(ResultsError, match=message):
        results.read_table(CASES / name)


def test_prototype_table_is_read():
    rows, runs = results.read_table(CASES / "results.csv")
    assert list(runs) == ["prototype"]
    assert results.figure(rows, "exact", "tt_025C_1v80", "energy_fj") == 339.7
    with pytest.raises(ResultsError, match="afa5_nab4 at tt_025C_1v80 has no sum_skew_ps"):
        results.figure(rows, "afa5_nab4", "tt_025C_1v80", "sum_skew_ps")
