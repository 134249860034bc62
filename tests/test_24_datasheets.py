import csv
import hashlib
import subprocess

import pytest

from daslice import datasheet
from daslice.datasheet import DatasheetError

ROOT = datasheet.ROOT
CASES = ROOT / "tests" / "cases" / "datasheets"
COMMITTED = ROOT / "doc" / "datasheets"
TYPICAL = "lib/daslice__tt_025C_1v80.lib"
LSBUF = "daslice_lsbuf_lh"
LSBUF_VIEWS = [TYPICAL, "lib/daslice__ss_100C_1v60.lib", f"lef/{LSBUF}.lef", f"cells/{LSBUF}/{LSBUF}.cdl",
               f"cells/{LSBUF}/{LSBUF}.v", str(datasheet.FIGURES)]


def views(tmp_path, **replaced):
    """The level shifter's committed views linked under tmp_path; replaced maps a view to a case file, or to
    None to leave it out."""
    for name in LSBUF_VIEWS:
        source = replaced.get(name, ROOT / name)
        if source is None:
            continue
        link = tmp_path / name
        link.parent.mkdir(parents=True, exist_ok=True)
        link.symlink_to(source)
    return tmp_path


def lsbuf_page(tmp_path, liberty="lsbuf.lib", figures="figures_lsbuf.csv", **replaced):
    root = views(tmp_path, **{TYPICAL: CASES / liberty, str(datasheet.FIGURES): CASES / figures, **replaced})
    return datasheet.page(LSBUF, root)


def row(text, start):
    found = [line for line in text.splitlines() if line.startswith(start)]
    assert len(found) == 1, f"{len(found)} lines start with {start!r}"
    return found[0].split()


# LIBERTY

def test_case_library_makes_a_page(tmp_path):
    text = lsbuf_page(tmp_path)
    # tests/cases/datasheets/lsbuf.lib, cell_rise and cell_fall at slew 0.05 ns, load 0.005 pF
    assert row(text, "A to X  tt_025C_1v80")[4:7] == ["438.3", "/", "460.6"]


def test_missing_arc_fails(tmp_path):
    with pytest.raises(DatasheetError, match="X = A needs an arc from A, and the Liberty has none"):
        lsbuf_page(tmp_path, "lsbuf_no_arc.lib")


def test_short_table_row_fails(tmp_path):
    with pytest.raises(DatasheetError, match="cell_fall values do not fill its 4 by 4 index"):
        lsbuf_page(tmp_path, "lsbuf_short_row.lib")


def test_table_value_that_is_not_a_number_fails(tmp_path):
    with pytest.raises(DatasheetError, match="0.438336x.* is not a list of numbers"):
        lsbuf_page(tmp_path, "lsbuf_not_a_number.lib")


def test_missing_library_fails(tmp_path):
    with pytest.raises(DatasheetError, match="daslice__ss_100C_1v60.lib: no such Liberty file"):
        lsbuf_page(tmp_path, **{"lib/daslice__ss_100C_1v60.lib": None})


def test_hand_figure_on_the_exact_slice():
    text = datasheet.page("daslice_cma")
    # lib/daslice__tt_025C_1v80.lib, daslice_cma pin COUT, timing from A, cell_rise at index_1 0.05 ns (second
    # row) and index_2 0.005 pF (second column): 0.154724 ns
    assert row(text, "A to COUT    tt_025C_1v80")[4] == f"{0.154724 * 1000:.1f}" == "154.7"


# OTHER VIEWS

def test_missing_lef_fails(tmp_path):
    with pytest.raises(DatasheetError, match="no LEF view of daslice_lsbuf_lh"):
        lsbuf_page(tmp_path, **{f"lef/{LSBUF}.lef": None})


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(DatasheetError, match="no CDL schematic of daslice_lsbuf_lh"):
        lsbuf_page(tmp_path, **{f"cells/{LSBUF}/{LSBUF}.cdl": None})


def model_page(tmp_path, assign):
    model = tmp_path / "model.v"
    model.write_text((ROOT / f"cells/{LSBUF}/{LSBUF}.v").read_text().replace("assign X = A;", assign))
    return lsbuf_page(tmp_path / "views", **{f"cells/{LSBUF}/{LSBUF}.v": model})


def test_model_that_differs_from_the_liberty_fails(tmp_path):
    with pytest.raises(DatasheetError, match=r"function \(A\) differs from the model's \(!A\)"):
        model_page(tmp_path, "assign X = ~A;")


def test_model_that_reads_no_input_fails(tmp_path):
    with pytest.raises(DatasheetError, match="names VDD, which are not inputs"):
        model_page(tmp_path, "assign X = A & VDD;")


# FIGURES TABLE

@pytest.mark.parametrize("table, message", [
    ("figures_missing_row.csv", "no row for daslice spec.kit_ls_energy"),
    ("figures_short_row.csv", "signoff_figures.csv:6: 4 fields, not 5"),
    ("figures_not_a_number.csv", "spec.ls_energy value '116.668 fJ' is not a number"),
])
def test_broken_figures_table_fails(tmp_path, table, message):
    with pytest.raises(DatasheetError, match=message):
        lsbuf_page(tmp_path, figures=table)


def committed_figures():
    lines = (COMMITTED / "signoff_figures.csv").read_text().splitlines()
    return [entry for entry in csv.reader(lines[2:])]


def reports(rows):
    """Reports that hold the committed table's figures, each stretch row with the text that signoff prints."""
    loaded = {name: ({"figures": {}, "checks": {"spec": {"items": [], "notes": []}}}, f"{name}.json")
              for name in datasheet.CONFIGURATIONS}
    for configuration, figure, corner, value, unit in rows:
        report = loaded[configuration][0]
        report["figures"][figure] = float(value)
        if corner:
            report["checks"]["spec"]["notes"].append(
                f"stretch row {figure.removeprefix('spec.')}, measured: {value} {unit} (no limit) at {corner}; "
                "2 values from 1 to 2".replace("  ", " "))
    return loaded


def test_figures_are_taken_from_the_reports():
    rows = committed_figures()
    assert datasheet.figure_rows(reports(rows)) == rows


def test_figure_missing_from_a_report_fails():
    rows = [entry for entry in committed_figures() if entry[1] != "spec.iso_a_rise"]
    with pytest.raises(DatasheetError, match="daslice.json: no figure spec.iso_a_rise"):
        datasheet.figure_rows(reports(rows))


def test_run_must_match_the_report_inputs():
    committed = subprocess.run(["git", "show", "HEAD:Makefile"], cwd=ROOT, capture_output=True, check=True).stdout
    report = {"inputs": {"Makefile": hashlib.sha256(committed).hexdigest(), "build/gds/x.gds": "0" * 64}}
    datasheet.check_run(report, "case.json", "HEAD")
    report["inputs"]["Makefile"] = "0" * 64
    with pytest.raises(DatasheetError, match="differs from the one at HEAD"):
        datasheet.check_run(report, "case.json", "HEAD")


# STALE TABLE

def committed_table():
    return datasheet.Figures(COMMITTED / "signoff_figures.csv")


def moved(rows, figure, value):
    return [entry[:3] + [value] + entry[4:] if entry[1] == figure else entry for entry in rows]


def test_table_agrees_with_reports_of_the_same_figures():
    assert datasheet.stale_figures(reports(committed_figures()), committed_table()) == []


@pytest.mark.parametrize("figure, scale, offset, stale", [
    ("spec.ls_energy", 1.011, 0, True),                 # 1.1% over, past the 1%
    ("spec.ls_energy", 0.989, 0, True),                 # and under
    ("spec.ls_energy", 1.009, 0, False),
    ("spec.ls_static", 1, 0.06, True),                  # under 1 nA, so the 0.05 nA floor holds
    ("spec.ls_static", 1, 0.04, False),
    ("spec.ls_swing", 1, 0.0011, True),                 # past the 1 mV floor
    ("spec.ls_swing", 1, -0.0009, False),
])
def test_table_is_stale_past_its_tolerance(figure, scale, offset, stale):
    rows = committed_figures()
    value = {entry[1]: float(entry[3]) for entry in rows}[figure] * scale + offset
    problems = datasheet.stale_figures(reports(moved(rows, figure, repr(value))), committed_table())
    assert [problem.split(":")[0] for problem in problems] == ([f"daslice {figure}"] if stale else [])


def test_table_is_stale_when_a_corner_moves():
    rows = [entry[:2] + ["ss_100C_1v60"] + entry[3:] if entry[1] == "spec.ls_rise" else entry
            for entry in committed_figures()]
    problems = datasheet.stale_figures(reports(rows), committed_table())
    assert problems == ["daslice spec.ls_rise: at ss_100C_1v60 in ps now, tt_025C_1v80 in ps in the table"]


def test_stale_check_fails_without_reports_or_with_a_figure_missing(tmp_path):
    assert datasheet.main(["current", "--reports", str(tmp_path)]) == 1
    (tmp_path / "daslice").mkdir()
    (tmp_path / "daslice" / "report.json").write_text("{not json")
    assert datasheet.main(["current", "--reports", str(tmp_path)]) == 1
    rows = [entry for entry in committed_figures() if entry[1] != "spec.iso_a_rise"]
    with pytest.raises(DatasheetError, match="no figure spec.iso_a_rise"):
        datasheet.stale_figures(reports(rows), committed_table())


# WORST AND RANGE

def test_output_mismatch_takes_the_slowest_edges_in_either_order():
    delays = [(0.20, 0.10), (0.10, 0.30)]
    # slowest rise 0.20, slowest fall 0.30
    assert datasheet.output_mismatch(delays) == pytest.approx(0.10 / 0.30)
    assert datasheet.output_mismatch(delays[::-1]) == pytest.approx(0.10 / 0.30)


def test_leakage_range_in_either_order():
    leakage = [("00", 1.5), ("01", 0.25), ("10", 4.0), ("11", 2.0)]
    assert datasheet.leakage_range(leakage) == (("01", 0.25), ("10", 4.0))
    assert datasheet.leakage_range(leakage[::-1]) == (("01", 0.25), ("10", 4.0))


# COMMITTED PAGES

def test_committed_pages_fit_one_page():
    pages = sorted(COMMITTED.glob("*.rst"))
    assert [page.stem for page in pages] == sorted(datasheet.CELLS)
    for page in pages:
        lines = page.read_text().splitlines()
        assert lines[0].startswith(f".. Written by {datasheet.GENERATOR} pages"), page.name
        assert len(lines) <= datasheet.MAX_LINES == 80, page.name
        assert max(len(line) for line in lines) <= datasheet.MAX_WIDTH == 110, page.name


def test_committed_pages_are_current():
    for cell, text in datasheet.pages().items():
        assert (COMMITTED / f"{cell}.rst").read_text() == text, f"doc/datasheets/{cell}.rst is stale: run make views"
