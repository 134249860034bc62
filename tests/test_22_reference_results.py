"""The committed comparison table (benches/reference/results.csv), its document, and the table's reader."""
import importlib.util
import sys
from pathlib import Path

import pytest

from daslice import reference

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "columns"))
spec = importlib.util.spec_from_file_location("reference_results", ROOT / "benches" / "reference" / "results.py")
results = importlib.util.module_from_spec(spec)
spec.loader.exec_module(results)
ResultsError = results.ResultsError
TT = "tt_025C_1v80"


def values_file(tmp_path, skip=None):
    lines = ["row,where,value,unit,netlist"]
    for number, name in enumerate(reference.REFERENCES):
        for corner in results.CORNERS:
            for index, suffix in enumerate(results.FIGURES.values()):
                row = f"{results.bench_of(name)}_{suffix}"
                if (row, corner) != skip:
                    value = 0 if suffix.endswith("errors") else 100 * number + index + 1
                    lines.append(f"{row},{corner},{value},x,layout")
    path = tmp_path / "values.csv"
    path.write_text("\n".join(lines) + "\n")
    return path


def written(tmp_path):
    path = tmp_path / "results.csv"
    results.write_table(path, results.collect(results.read_values(values_file(tmp_path))), "make study at abc1234")
    return path


# THE COMMITTED TABLE

def test_every_reference_has_both_corners_and_no_output_error():
    rows, run = results.read_table()
    assert sorted((row["reference"], row["corner"]) for row in rows) == sorted(
        (name, corner) for name in reference.REFERENCES for corner in results.CORNERS)
    assert run
    for row in rows:
        assert float(row["ref_output_errors"]) == 0 and float(row["col_output_errors"]) == 0


def test_document_is_current():
    rows, run = results.read_table()
    assert results.DOC.read_text() == results.document(rows, run, *results.column_results.read_table())


def test_each_dual_column_stands_beside_its_reference(tmp_path):
    rows, _ = results.read_table(written(tmp_path))
    column_rows, _ = results.column_results.read_table()
    cells = results.dual_rows(rows, column_rows)
    assert [(cell[0], cell[1]) for cell in cells] == [
        (kind, corner) for kind in ("afa4_nab4", "afa5_nab4", "afa6_nab4", "ama1_nab4", "loa_nab4")
        for corner in ("tt", "ss")]
    energy = results.column_results.figure(column_rows, "afa6_nab4", "ss_100C_1v60", "energy_fj")
    assert cells[5][5] == f"{energy:.1f}"
    assert cells[5][7] == f"{energy / results.figure(rows, 'ref_rca8_afa6_nab4', 'ss_100C_1v60', 'ref_energy_fj'):.2f}"


# WRITING AND READING

def test_a_table_written_from_signoff_values_reads_back(tmp_path):
    rows, run = results.read_table(written(tmp_path))
    assert run == "make study at abc1234" and len(rows) == 12
    # the bench of the second reference, its third figure, at either corner
    assert results.figure(rows, "ref_rca8_afa4_nab4", TT, "col_settle_ps") == 103


def test_the_bench_names_follow_the_study_configuration():
    text = (ROOT / "signoff" / "daslice_study.toml").read_text()
    for name in reference.REFERENCES:
        assert f'name = "{results.bench_of(name)}"\ncell = "{reference.REFERENCES[name]}"' in text
        for suffix in results.FIGURES.values():
            assert f'name = "{results.bench_of(name)}_{suffix}"' in text


def test_a_missing_value_fails(tmp_path):
    path = values_file(tmp_path, skip=("compare_loa_energy_ratio", "ss_100C_1v60"))
    with pytest.raises(ResultsError, match="no value of row compare_loa_energy_ratio at ss"):
        results.collect(results.read_values(path))


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[1:], "does not say what wrote"),
    (lambda lines: [lines[0], "# daslice_study: "] + lines[2:], "does not name the study run"),
    (lambda lines: lines[:2] + [lines[2].replace("corner", "where")] + lines[3:], "the header is not"),
    (lambda lines: lines[:3] + [lines[3].replace("ref_rca8_exact", "ref_rca8_nokit")], "is not a reference"),
    (lambda lines: lines[:3] + [lines[3].replace("tt_025C_1v80", "ff_n40C_1v95")], "no corner"),
    (lambda lines: lines[:4] + [lines[3]], "a second row"),
    (lambda lines: lines[:3] + [lines[3].rsplit(",", 1)[0] + ",nan"], "is not a figure"),
    (lambda lines: lines[:3] + [lines[3].rsplit(",", 1)[0] + ",fast"], "is not a number"),
    (lambda lines: lines[:3] + [lines[3].rsplit(",", 1)[0]], "fields, not"),
    (lambda lines: lines[:3] + [lines[3].replace("tt_025C_1v80,0,", "tt_025C_1v80,0.5,", 1)], "is not a count"),
    (lambda lines: lines[:3], "no rows"),
])
def test_a_garbled_table_fails(tmp_path, change, message):
    path = written(tmp_path)
    path.write_text("\n".join(change(path.read_text().splitlines())) + "\n")
    with pytest.raises(ResultsError, match=message):
        results.read_table(path)


def test_a_missing_table_or_row_fails(tmp_path):
    with pytest.raises(ResultsError, match="no comparison table"):
        results.read_table(tmp_path / "absent.csv")
    rows, _ = results.read_table(written(tmp_path))
    with pytest.raises(ResultsError, match="no row of ref_rca8_exact at ff"):
        results.figure(rows, "ref_rca8_exact", "ff_n40C_1v95", "ref_settle_ps")


def test_an_unknown_reference_has_no_bench():
    with pytest.raises(reference.ReferenceError):
        results.bench_of("ref_rca8_nokit_nab4")


# SECOND PATHS

def test_the_committed_tables_agree_with_opensta_within_their_bands():
    sys.path.insert(0, str(ROOT / "benches" / "reference"))
    crosscheck_spec = importlib.util.spec_from_file_location(
        "reference_crosscheck", ROOT / "benches" / "reference" / "crosscheck.py")
    crosscheck = importlib.util.module_from_spec(crosscheck_spec)
    crosscheck_spec.loader.exec_module(crosscheck)
    sta_rows, _ = crosscheck.read_table(crosscheck.STA_TABLE)
    comparisons = crosscheck.compare(sta_rows, crosscheck.read_results(results.TABLE))
    assert len(comparisons) == 2 * len(reference.REFERENCES)
    outside = [item for item in comparisons if not item.inside]
    assert not outside, outside


def test_our_columns_read_as_in_their_own_column_bench():
    # the same netlist on the same vectors in another session; a swap of the two adders would miss by far more
    rows, _ = results.read_table()
    column_rows, _ = results.column_results.read_table()
    for name, column in reference.REFERENCES.items():
        short = column.removeprefix("daslice_rca8_")
        for corner in results.CORNERS:
            for ours, own in (("col_settle_ps", "settle_ps"), ("col_sum_skew_ps", "sum_skew_ps"),
                              ("col_energy_fj", "energy_fj")):
                ratio = results.figure(rows, name, corner, ours) / results.column_results.figure(
                    column_rows, short, corner, own)
                assert 0.98 <= ratio <= 1.02, (name, corner, ours, ratio)
