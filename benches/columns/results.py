#!/usr/bin/env python3
import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from daslice import column as columns  # noqa: E402

HERE = Path(__file__).resolve().parent
TABLE = HERE / "results.csv"
DOC = ROOT / "doc" / "column_bench_results.rst"
VALUES = {"daslice": ROOT / "build" / "signoff" / "daslice" / "spec" / "values.csv",
          "daslice_study": ROOT / "build" / "signoff" / "daslice_study" / "spec" / "values.csv"}
CORNERS = ("tt_025C_1v80", "ss_100C_1v60")
# figure of the table: row suffix in the signoff configurations
FIGURES = {
    "output_errors": "errors",
    "sum_skew_ps": "skew",
    "chain_skew_ps": "chain_skew",
    "settle_ps": "settle",
    "energy_fj": "energy",
    "static_na": "static",
    "vddl_off_added_na": "vddl_off",
    "vddl_off_peak_na": "vddl_off_peak",
}
HEADER = ["column", "corner", *FIGURES]
TITLE = "# Written by benches/columns/results.py from the spec values of the signoff runs below; do not edit."


class ResultsError(Exception):
    pass


# READING SIGNOFF'S VALUES

def read_values(path):
    """{(row, corner): value} from a signoff spec/values.csv; a missing file or a garbled line fails."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise ResultsError(f"{path}: no spec values; run signoff on its configuration first") from None
    reader = csv.reader(lines)
    header = next(reader, None)
    if not header or header[:3] != ["row", "where", "value"]:
        raise ResultsError(f"{path}: the header is not row,where,value,...")
    values = {}
    for number, fields in enumerate(reader, start=2):
        if len(fields) != len(header):
            raise ResultsError(f"{path}:{number}: {len(fields)} fields, not {len(header)}")
        try:
            values[(fields[0], fields[1])] = float(fields[2])
        except ValueError:
            raise ResultsError(f"{path}:{number}: {fields[2]!r} is not a number") from None
    return values


def collect(values, names):
    """Table rows of the named columns (without the prefix) at both corners. A column's figure that its kind
    has is required; the VDDL-off figures are left empty for a single-supply column."""
    rows = []
    for name in names:
        dual = columns.parse(columns.PREFIX + name).dual
        for corner in CORNERS:
            row = {"column": name, "corner": corner}
            for figure, suffix in FIGURES.items():
                key = (f"{name}_{suffix}", corner)
                if figure.startswith("vddl_off") and not dual:
                    row[figure] = ""
                elif key not in values:
                    raise ResultsError(f"no value of row {key[0]} at {corner}")
                else:
                    row[figure] = f"{values[key]:.6g}"
            rows.append(row)
    return rows


# THE TABLE AND ITS DOCUMENT

def write_table(path, rows, runs):
    with open(path, "w", newline="") as handle:
        handle.write(TITLE + "\n")
        for config, run in runs.items():
            handle.write(f"# {config}: {run}\n")
        writer = csv.DictWriter(handle, HEADER, lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)


def read_table(path=TABLE):
    """(rows, runs) of a results table. A missing file, a wrong title or header, an unknown column or corner, a
    second row of one column and corner, or a field that is no finite number fails; an empty field is a figure
    that the column does not have."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (FileNotFoundError, IsADirectoryError):
        raise ResultsError(f"{path}: no results table; run python benches/columns/results.py") from None
    if not lines or lines[0] != TITLE:
        raise ResultsError(f"{path}: the first line does not say what wrote the table")
    runs, body = {}, lines[1:]
    while body and body[0].startswith("# "):
        config, _, run = body.pop(0)[2:].partition(": ")
        if not run:
            raise ResultsError(f"{path}: a run line names no run")
        runs[config] = run
    reader = csv.reader(body)
    if next(reader, None) != HEADER:
        raise ResultsError(f"{path}: the header is not {','.join(HEADER)}")
    rows, seen = [], set()
    for number, fields in enumerate(reader, start=len(lines) - len(body) + 2):
        where = f"{path}:{number}"
        if len(fields) != len(HEADER):
            raise ResultsError(f"{where}: {len(fields)} fields, not {len(HEADER)}")
        row = dict(zip(HEADER, fields))
        try:
            columns.parse(columns.PREFIX + row["column"])
        except columns.ColumnError:
            raise ResultsError(f"{where}: {row['column']!r} is not a column of the library") from None
        if row["corner"] not in CORNERS:
            raise ResultsError(f"{where}: no corner {row['corner']!r}")
        if (row["column"], row["corner"]) in seen:
            raise ResultsError(f"{where}: a second row of {row['column']} at {row['corner']}")
        seen.add((row["column"], row["corner"]))
        for key in FIGURES:
            if row[key] == "":
                continue
            try:
                value = float(row[key])
            except ValueError:
                raise ResultsError(f"{where}: {key} {row[key]!r} is not a number") from None
            if not math.isfinite(value) or key == "output_errors" and not value.is_integer():
                raise ResultsError(f"{where}: {key} {row[key]!r} is not a {'count' if key == 'output_errors' else 'figure'}")
        rows.append(row)
    if not rows:
        raise ResultsError(f"{path}: no rows")
    return rows, runs


def figure(rows, name, corner, key):
    """One figure of the table as a number; a missing row or an empty field fails."""
    for row in rows:
        if row["column"] == name and row["corner"] == corner:
            if row[key] == "":
                raise ResultsError(f"{name} at {corner} has no {key}")
            return float(row[key])
    raise ResultsError(f"the table has no row of {name} at {corner}")


def document(rows, runs):
    lines = [
        ".. Written by benches/columns/results.py from benches/columns/results.csv; do not edit.",
        "",
        "The figures come from these runs:",
        "",
        *[f"- ``{config}``: {run}" for config, run in runs.items()],
        "",
    ]
    header = ("Column", "Corner", "Errors", "Skew (ps)", "Chain skew (ps)", "Settle (ps)", "Energy (fJ)",
              "Static (nA)", "VDDL off (nA)", "Peak (nA)")
    cells = []
    for row in rows:
        short = lambda key, digits: "-" if row[key] == "" else f"{float(row[key]):.{digits}f}"
        cells.append((row["column"], row["corner"].split("_")[0], f"{float(row['output_errors']):.0f}",
                      short("sum_skew_ps", 0), short("chain_skew_ps", 0), short("settle_ps", 0),
                      short("energy_fj", 1),
                      short("static_na", 1), short("vddl_off_added_na", 2), short("vddl_off_peak_na", 2)))
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *cells)]
    rule = " ".join("=" * width for width in widths)
    line = lambda values: " ".join(str(value).ljust(width) for value, width in zip(values, widths)).rstrip()
    lines += [rule, line(header), rule, *map(line, cells), rule]
    return "\n".join(lines) + "\n"


def configured(config):
    """The columns whose column bench a signoff configuration runs, in its order, without the prefix. The
    study's library also holds the exact column for its comparison bench, which is not a column bench."""
    path = ROOT / "signoff" / f"{config}.toml"
    benches = tomllib.loads(path.read_text()).get("bench", [])
    return [bench["name"] for bench in benches if "benches/columns/bench.py" in bench.get("command", "")]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python benches/columns/results.py")
    parser.add_argument("--daslice-run", help="the run that made build/signoff/daslice, in words")
    parser.add_argument("--study-run", help="the run that made build/signoff/daslice_study, in words")
    parser.add_argument("--document", action="store_true", help=f"only rewrite {DOC.relative_to(ROOT)} from the table")
    args = parser.parse_args(argv)
    try:
        if not args.document:
            if not args.daslice_run or not args.study_run:
                parser.error("name both runs, or give --document")
            rows = []
            for config, path in VALUES.items():
                rows += collect(read_values(path), configured(config))
            write_table(TABLE, rows, {"daslice": args.daslice_run, "daslice_study": args.study_run})
        rows, runs = read_table(TABLE)
        DOC.write_text(document(rows, runs))
    except ResultsError as error:
        print(f"results: {error}", file=sys.stderr)
        return 1
    print(f"{TABLE.relative_to(ROOT)} and {DOC.relative_to(ROOT)} written")
    return 0


if __name__ == "__main__":
    sys.exit(main())
