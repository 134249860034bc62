#!/usr/bin/env python3
import argparse
import csv
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches" / "columns"))

from daslice import reference as references  # noqa: E402
import results as column_results  # noqa: E402
from results import ResultsError, read_values  # noqa: E402

HERE = Path(__file__).resolve().parent
TABLE = HERE / "results.csv"
DOC = ROOT / "doc" / "reference_results.rst"
VALUES = ROOT / "build" / "signoff" / "daslice_study" / "spec" / "values.csv"
CORNERS = ("tt_025C_1v80", "ss_100C_1v60")
# figure of the comparison bench: row suffix in signoff/daslice_study.toml
FIGURES = {
    "col_output_errors": "column_errors",
    "ref_output_errors": "errors",
    "col_settle_ps": "col_settle",
    "ref_settle_ps": "ref_settle",
    "settle_ratio": "settle_ratio",
    "col_sum_skew_ps": "col_sum_skew",
    "ref_sum_skew_ps": "ref_sum_skew",
    "sum_skew_ratio": "sum_skew_ratio",
    "col_energy_fj": "col_energy",
    "ref_energy_fj": "ref_energy",
    "energy_ratio": "energy_ratio",
    "col_area_um2": "col_area",
    "ref_core_area_um2": "ref_core_area",
    "ref_die_area_um2": "ref_die_area",
    "ref_cell_area_um2": "ref_cell_area",
    "ref_placed_cells": "ref_placed_cells",
    "area_ratio": "area_ratio",
    "cell_area_ratio": "cell_area_ratio",
}
COUNTS = ("col_output_errors", "ref_output_errors", "ref_placed_cells")
HEADER = ["reference", "corner", *FIGURES]
TITLE = "# Written by benches/reference/results.py from the spec values of the signoff run below; do not edit."


def bench_of(reference):
    """The comparison bench's name of a reference: compare_exact, compare_afa4 and so on."""
    references.column_of(reference)
    return "compare_" + reference.removeprefix(references.PREFIX).removesuffix("_nab4")


def collect(values, names=tuple(references.REFERENCES)):
    rows = []
    for name in names:
        for corner in CORNERS:
            row = {"reference": name, "corner": corner}
            for figure, suffix in FIGURES.items():
                key = (f"{bench_of(name)}_{suffix}", corner)
                if key not in values:
                    raise ResultsError(f"no value of row {key[0]} at {corner}")
                row[figure] = f"{values[key]:.6g}"
            rows.append(row)
    return rows


def write_table(path, rows, run):
    with open(path, "w", newline="") as handle:
        handle.write(f"{TITLE}\n# daslice_study: {run}\n")
        writer = csv.DictWriter(handle, HEADER, lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)


def read_table(path=TABLE):
    """(rows, run) of the comparison table. A missing file, a wrong title, run line or header, an unknown
    reference or corner, a second row of one reference and corner, an empty field, or a field that is no finite
    number (no whole count where one is due) fails."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (FileNotFoundError, IsADirectoryError):
        raise ResultsError(f"{path}: no comparison table; run python benches/reference/results.py") from None
    if not lines or lines[0] != TITLE:
        raise ResultsError(f"{path}: the first line does not say what wrote the table")
    if len(lines) < 2 or not lines[1].startswith("# daslice_study: ") or not lines[1][17:].strip():
        raise ResultsError(f"{path}: the second line does not name the study run")
    reader = csv.reader(lines[2:])
    if next(reader, None) != HEADER:
        raise ResultsError(f"{path}: the header is not {','.join(HEADER)}")
    rows, seen = [], set()
    for number, fields in enumerate(reader, start=4):
        where = f"{path}:{number}"
        if len(fields) != len(HEADER):
            raise ResultsError(f"{where}: {len(fields)} fields, not {len(HEADER)}")
        row = dict(zip(HEADER, fields))
        if row["reference"] not in references.REFERENCES:
            raise ResultsError(f"{where}: {row['reference']!r} is not a reference")
        if row["corner"] not in CORNERS:
            raise ResultsError(f"{where}: no corner {row['corner']!r}")
        if (row["reference"], row["corner"]) in seen:
            raise ResultsError(f"{where}: a second row of {row['reference']} at {row['corner']}")
        seen.add((row["reference"], row["corner"]))
        for key in FIGURES:
            try:
                value = float(row[key])
            except ValueError:
                raise ResultsError(f"{where}: {key} {row[key]!r} is not a number") from None
            if not math.isfinite(value) or key in COUNTS and not value.is_integer():
                raise ResultsError(f"{where}: {key} {row[key]!r} is not a {'count' if key in COUNTS else 'figure'}")
        rows.append(row)
    if not rows:
        raise ResultsError(f"{path}: no rows")
    return rows, lines[1][17:]


def figure(rows, name, corner, key):
    for row in rows:
        if row["reference"] == name and row["corner"] == corner:
            return float(row[key])
    raise ResultsError(f"the table has no row of {name} at {corner}")


def table(header, cells):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *cells)]
    rule = " ".join("=" * width for width in widths)
    line = lambda values: " ".join(str(value).ljust(width) for value, width in zip(values, widths)).rstrip()
    return [rule, line(header), rule, *map(line, cells), rule]


def dual_rows(rows, column_rows):
    """Each dual NAB4 column's settling delay and energy from its column bench, beside its kind's reference in
    the comparison bench. Both run the same 64 random additions, in two sessions."""
    cells = []
    for row in rows:
        kind = row["reference"].removeprefix(references.PREFIX)
        if kind == "exact":
            continue
        settle = column_results.figure(column_rows, kind, row["corner"], "settle_ps")
        energy = column_results.figure(column_rows, kind, row["corner"], "energy_fj")
        cells.append((kind, row["corner"].split("_")[0], f"{settle:.0f}", f"{float(row['ref_settle_ps']):.0f}",
                      f"{settle / float(row['ref_settle_ps']):.2f}", f"{energy:.1f}",
                      f"{float(row['ref_energy_fj']):.1f}", f"{energy / float(row['ref_energy_fj']):.2f}"))
    return cells


def document(rows, run, column_rows, column_runs):
    number = lambda row, key, digits: f"{float(row[key]):.{digits}f}"
    timing, areas = [], []
    for row in rows:
        kind = row["reference"].removeprefix(references.PREFIX)
        corner = row["corner"].split("_")[0]
        timing.append((kind, corner, f"{number(row, 'col_output_errors', 0)} / {number(row, 'ref_output_errors', 0)}",
                       number(row, "col_settle_ps", 0), number(row, "ref_settle_ps", 0), number(row, "settle_ratio", 2),
                       number(row, "col_sum_skew_ps", 0), number(row, "ref_sum_skew_ps", 0),
                       number(row, "sum_skew_ratio", 2), number(row, "col_energy_fj", 1),
                       number(row, "ref_energy_fj", 1), number(row, "energy_ratio", 2)))
        if corner == "tt":
            areas.append((kind, number(row, "col_area_um2", 1), number(row, "ref_placed_cells", 0),
                          number(row, "ref_cell_area_um2", 1), number(row, "ref_core_area_um2", 1),
                          number(row, "ref_die_area_um2", 1), number(row, "cell_area_ratio", 2),
                          number(row, "area_ratio", 2)))
    lines = [
        ".. Written by benches/reference/results.py from benches/reference/results.csv; do not edit.",
        "",
        f"The figures come from ``{run}``. Each pair is ours, then the reference's, and each ratio is ours over"
        " the reference's.",
        "",
        *table(("Kind", "Corner", "Errors", "Settle", "Ref settle", "Ratio", "Skew", "Ref skew", "Ratio",
                "Energy", "Ref energy", "Ratio"), timing),
        "",
        "Delays are in ps and energies in fJ per addition. Areas in um2, which do not depend on the corner:",
        "",
        *table(("Kind", "Ours", "Ref cells", "Ref cell area", "Ref core", "Ref die", "Over cells", "Over core"),
               areas),
        "",
        "The dual-supply NAB4 columns (VDDL at 1.20 V at tt and 1.08 V at ss) from their own column bench, beside"
        " the same references. Their figures come from " + " and ".join(
            f"``{run}``" for run in dict.fromkeys(column_runs.values())) + ".",
        "",
        *table(("Kind", "Corner", "Settle", "Ref settle", "Ratio", "Energy", "Ref energy", "Ratio"),
               dual_rows(rows, column_rows)),
    ]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python benches/reference/results.py")
    parser.add_argument("--study-run", help="the run that made build/signoff/daslice_study, in words")
    parser.add_argument("--document", action="store_true", help=f"only rewrite {DOC.relative_to(ROOT)} from the table")
    args = parser.parse_args(argv)
    try:
        if not args.document:
            if not args.study_run:
                parser.error("name the study run, or give --document")
            write_table(TABLE, collect(read_values(VALUES)), args.study_run)
        rows, run = read_table(TABLE)
        DOC.write_text(document(rows, run, *column_results.read_table()))
    except ResultsError as error:
        print(f"results: {error}", file=sys.stderr)
        return 1
    print(f"{TABLE.relative_to(ROOT)} and {DOC.relative_to(ROOT)} written")
    return 0


if __name__ == "__main__":
    sys.exit(main())
