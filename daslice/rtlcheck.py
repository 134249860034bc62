import argparse
import functools
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from daslice import column, golden
from daslice import rules as rule_table

ROOT = Path(__file__).resolve().parent.parent
ROW = re.compile(r"^ROW ([01])([01])([01]) (\S) (\S)$")
PAIRS = 1 << 2 * golden.WIDTH              # operand pairs of an 8-bit column
OUTPUT = "columns.out"
# The column testbench steps {A, B} in Gray code, one input bit per step, which takes about a third
# off its run time. GRAY holds {A, B} of each line of a pass.
GRAY = np.arange(PAIRS) ^ np.arange(PAIRS) >> 1
SETTLE_NS = 10                             # above the slowest ripple in the specify blocks
BENCH_LINE = re.compile(r"([0-9a-f]{2}) ([0-9a-f]{2}) ([01]) ([01]) ([01xz]{9})")
OUTPUTS = ["COUT"] + [f"S[{bit}]" for bit in reversed(range(golden.WIDTH))]   # as a bench line prints them


class RtlError(RuntimeError):
    pass


def ports(verilog, cell):
    """Names in the port list of the cell's module, power pins aside."""
    text = Path(verilog).read_text()
    found = re.search(rf"\bmodule\s+{cell}\s*\((.*?)\);", text, re.S)
    if not found:
        raise RtlError(f"{cell}: {verilog} has no module {cell}")
    body = re.sub(r"`ifdef\s+USE_POWER_PINS.*?`endif", "", found[1], flags=re.S)
    return re.findall(r"\b(?:input|output|inout)\s+(?:wire\s+)?(\w+)", body)


def testbench(cell, names):
    has_cin = "CIN" in names
    lines = [
        "`timescale 1ns / 1ps",
        "module tb;",
        "    reg A, B, CIN;",
        "    wire COUT, S;",
        f"    {cell} dut (.A(A), .B(B){', .CIN(CIN)' if has_cin else ''}, .COUT(COUT), .S(S));",
        "    integer row;",
        "    initial begin",
        "        for (row = 0; row < 8; row = row + 1) begin",
        "            {A, B, CIN} = row[2:0];",
        "            #1 $display(\"ROW %b%b%b %b %b\", A, B, CIN, COUT, S);",
        "        end",
        "    end",
        "endmodule",
    ]
    return "\n".join(lines) + "\n"


def compare(cell, output, table):
    """Problems with a simulation's rows against the golden rows; an empty list means they agree."""
    seen, problems = {}, []
    for line in output.splitlines():
        match = ROW.match(line.strip())
        if not match:
            raise RtlError(f"{cell}: unexpected simulator output {line!r}")
        row = int("".join(match.group(1, 2, 3)), 2)
        if row in seen:
            raise RtlError(f"{cell}: row {row:03b} printed twice")
        if {match[4], match[5]} - {"0", "1"}:
            problems.append(f"{cell}: row {row:03b} gives COUT {match[4]} S {match[5]}")
            seen[row] = None
            continue
        seen[row] = (int(match[4]), int(match[5]))
    missing = sorted(set(range(8)) - set(seen))
    if missing:
        raise RtlError(f"{cell}: rows {', '.join(f'{row:03b}' for row in missing)} were not simulated")
    for row, outputs in sorted(seen.items()):
        if outputs is not None and outputs != table[row]:
            problems.append(f"{cell}: row {row:03b} gives COUT S = {outputs[0]}{outputs[1]}, "
                            f"the golden model {table[row][0]}{table[row][1]}")
    return problems


def check(cell, verilog=None, work=None):
    """Runs the cell's Verilog over every row of its truth table in Icarus and returns the problems."""
    if cell not in golden.CELLS:
        raise RtlError(f"{cell}: not a slice of the golden model")
    table = golden.TABLES[golden.CELLS[cell]]
    verilog = Path(verilog or ROOT / "cells" / cell / f"{cell}.v")
    if not verilog.is_file():
        raise RtlError(f"{cell}: no Verilog model at {verilog}")
    names = ports(verilog, cell)
    expected = {"A", "B", "COUT", "S"}
    if set(names) - {"CIN"} != expected:
        raise RtlError(f"{cell}: ports {names} are not A, B, COUT, S and an optional CIN")
    if "CIN" not in names and any(table[row] != table[row ^ 1] for row in range(8)):
        raise RtlError(f"{cell}: the golden rows depend on CIN, but the model has no CIN port")
    tools()

    work = Path(work or ROOT / "build" / "rtl" / cell)
    work.mkdir(parents=True, exist_ok=True)
    (work / "tb.v").write_text(testbench(cell, names))
    return compare(cell, simulate(work, cell, ["tb.v", str(verilog.resolve())]), table)


def simulate(work, label, sources):
    """Compiles the sources in work with Icarus and runs them; the simulator's standard output."""
    compiled = subprocess.run(["iverilog", "-g2012", "-o", "tb.vvp", *sources], cwd=work, capture_output=True,
                              text=True)
    if compiled.returncode:
        raise RtlError(f"{label}: iverilog failed: {(compiled.stderr or compiled.stdout).strip()[:600]}")
    run = subprocess.run(["vvp", "-n", "tb.vvp"], cwd=work, capture_output=True, text=True)
    if run.returncode:
        raise RtlError(f"{label}: vvp exited with {run.returncode}: {(run.stderr or run.stdout).strip()[:600]}")
    return run.stdout


def tools():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RtlError(f"{tool} is not installed")


# COLUMNS

def configurations():
    """The exact column and every kind at NAB 1 to 4, dual and nominal."""
    columns = [column.column(None, 0)]
    columns += [column.column(kind, nab, nominal) for kind in column.KINDS for nab in range(1, 5)
                for nominal in (False, True)]
    return columns


def passes(columns):
    """(ISO level, columns) of each pass of the column testbench."""
    dual = [col for col in columns if col.dual]
    return [(0, list(columns))] + ([(1, dual)] if dual else [])


def label(col, iso):
    return f"{col.name}, ISO {'high' if iso else 'low'}" if col.dual else col.name


def golden_results(col, iso):
    a, b = golden.operands()
    return golden.ripple(golden.KINDS.get(col.kind, "CMA"), col.nab, a, b, iso=bool(iso))


@functools.cache
def bench(col):
    """The column bench's vectors of a configuration."""
    return golden.bench_vectors(golden.KINDS.get(col.kind, "CMA"), col.nab, col.dual)


def describe(phase, vector):
    return (f"{phase}, A = 0x{vector.a:02x}, B = 0x{vector.b:02x}, CIN = {vector.cin}, "
            f"ISO {'high' if vector.iso else 'low'}")


def column_testbench(columns):
    lines = ["// Every column over all operand pairs, ISO low and then ISO high for the dual columns, and then",
             "// each column through its own bench vectors.",
             "`timescale 1ns / 1ps", "`default_nettype none", "", "module tb;",
             "    reg [7:0] A, B;", "    reg CIN, ISO;", "    integer out, pair;"]
    lines += [f"    wire [8:0] {col.name}_result;" for col in columns]
    lines.append("")
    for col in columns:
        iso = " .ISO(ISO)," if col.dual else ""
        lines.append(f"    {col.name} {col.name} (.A(A), .B(B), .CIN(CIN),{iso} "
                     f".COUT({col.name}_result[8]), .S({col.name}_result[7:0]));")
    lines += ["", "    initial begin",
              f'        out = $fopen("{OUTPUT}", "w");',
              f'        if (out == 0) $fatal(1, "cannot open {OUTPUT}");',
              "        CIN = 0;"]
    for iso, members in passes(columns):
        lines += ["", f"        // ISO {'HIGH' if iso else 'LOW'}",
                  f"        ISO = {iso};",
                  f'        $fdisplay(out, "ISO {iso} {" ".join(col.name for col in members)}");',
                  f"        for (pair = 0; pair < {PAIRS}; pair = pair + 1) begin",
                  "            {A, B} = pair[15:0] ^ pair[15:0] >> 1;",
                  f'            #{SETTLE_NS} $fdisplay(out, "%h{" %h" * len(members)}", {{A, B}}, '
                  + ", ".join(f"{col.name}_result" for col in members) + ");",
                  "        end"]

    # bench vectors, with only the column's own result printed
    # The held vectors are applied with ISO high and judged by the isolated model. The transistor bench
    # switches VDDL off for them, but the RTL has no supplies.
    lines += ["", "        // BENCH VECTORS"]
    for col in columns:
        lines.append(f'        $fdisplay(out, "BENCH {col.name}");')
        for _, vector in bench(col).timed():
            if vector.iso and not col.dual:
                raise RtlError(f"{col.name}: a bench vector sets ISO, but the column has no ISO port")
            lines.append(f"        {{A, B, CIN, ISO}} = {{8'h{vector.a:02x}, 8'h{vector.b:02x}, 1'b{vector.cin}, "
                         f"1'b{vector.iso}}}; #{SETTLE_NS} "
                         f'$fdisplay(out, "%h %h %b %b %b", A, B, CIN, ISO, {col.name}_result);')
    lines += ["", '        $fdisplay(out, "END");', "        $fclose(out);", "        $finish;", "    end",
              "endmodule", "", "`default_nettype wire"]
    return "\n".join(lines) + "\n"


# hex digit of each byte, 16 for X and Z, -1 for anything else
DIGITS = np.full(256, -1, dtype=np.int16)
for value, character in enumerate("0123456789abcdef"):
    DIGITS[ord(character)] = DIGITS[ord(character.upper())] = value
for character in "xXzZ":
    DIGITS[ord(character)] = 16


def read_results(path, columns):
    """{(column name, ISO level): (results, digits)} from the testbench's output. A result with an X or
    Z bit reads -1, and digits holds each result's three hex digits as printed. The bench vectors add
    {(column name, "bench"): levels}, as read_bench gives them."""
    path = Path(path)
    try:
        lines = path.read_bytes().split(b"\n")
    except FileNotFoundError:
        raise RtlError(f"the column testbench wrote no {path.name}") from None
    if lines[-1:] == [b""]:
        lines.pop()
    if lines[-1:] != [b"END"] or lines.count(b"END") != 1:
        raise RtlError(f"{path.name} does not end with its END line after {len(lines):,} lines, "
                       "so the run stopped early")
    bench_start = next((index for index, line in enumerate(lines) if line.startswith(b"BENCH ")), len(lines) - 1)
    headers = [index for index, line in enumerate(lines[:bench_start]) if line.startswith(b"ISO ")] + [bench_start]
    expected = passes(columns)
    if len(headers) - 1 != len(expected):
        raise RtlError(f"{path.name} holds {len(headers) - 1} passes, not {len(expected)}")

    results = {}
    for (iso, members), start, end in zip(expected, headers, headers[1:]):
        words = lines[start].decode(errors="replace").split()
        if words[:2] != ["ISO", str(iso)]:
            raise RtlError(f"{path.name} line {start + 1}: {lines[start][:80]!r} is not the header of the "
                           f"ISO {iso} pass")
        names = [col.name for col in members]
        missing = [name for name in names if name not in words[2:]]
        if missing:
            raise RtlError(f"{path.name}: the ISO {iso} pass has no results of {', '.join(missing)}")
        if words[2:] != names:
            raise RtlError(f"{path.name} line {start + 1}: the ISO {iso} pass names {' '.join(words[2:])}, "
                           f"not {' '.join(names)}")
        block = lines[start + 1:end]
        if len(block) != PAIRS:
            raise RtlError(f"{path.name}: the ISO {iso} pass holds {len(block):,} lines, not {PAIRS:,}")

        # every line is the pair in four hex digits and three digits per column, spaced
        width = 4 + 4 * len(members)
        lengths = np.fromiter(map(len, block), dtype=np.int64, count=PAIRS)
        text = np.frombuffer(b"".join(block), dtype=np.uint8)
        if np.any(lengths != width):
            bad = int(np.flatnonzero(lengths != width)[0])
            raise RtlError(f"{path.name} line {start + bad + 2}: {block[bad][:80]!r} is not {len(members)} "
                           "results")
        text = text.reshape(PAIRS, width)
        digits = DIGITS[text]
        spaces = np.zeros(width, dtype=bool)
        spaces[4::4] = True
        garbled = np.any(text[:, spaces] != ord(" "), axis=1) | np.any(digits[:, ~spaces] < 0, axis=1)
        pair = digits[:, :4].astype(np.int64)
        pair = np.where(np.any(pair > 15, axis=1), -1, pair @ np.array([4096, 256, 16, 1]))
        garbled |= pair != GRAY
        if garbled.any():
            bad = int(np.flatnonzero(garbled)[0])
            raise RtlError(f"{path.name} line {start + bad + 2}: {block[bad][:80]!r} is not the results of "
                           f"A B = {GRAY[bad]:04x}")

        # results in the order of golden.operands, A first
        order = np.argsort(GRAY)
        digits, text = digits[order].astype(np.int64), text[order]
        high, middle, low = digits[:, 5::4], digits[:, 6::4], digits[:, 7::4]
        values = high * 256 + middle * 16 + low
        values[(high > 15) | (middle > 15) | (low > 15)] = -1
        for index, col in enumerate(members):
            results[col.name, iso] = (values[:, index], text[:, 5 + 4 * index:8 + 4 * index])
    results.update(read_bench(path.name, lines, bench_start, columns))
    return results


def read_bench(filename, lines, start, columns):
    """{(column name, "bench"): levels} from the bench section of the output, lines[start] up to the END
    line. levels holds the nine output levels printed for each vector, COUT first, as text."""
    marks = [index for index in range(start, len(lines)) if lines[index].startswith(b"BENCH ")]
    found = [lines[index][6:].decode(errors="replace") for index in marks]
    expected = [col.name for col in columns]
    if found != expected:
        raise RtlError(f"{filename}: the bench section names {' '.join(found) or 'no column'}, "
                       f"not {' '.join(expected)}")

    results = {}
    for col, mark, end in zip(columns, marks, marks[1:] + [len(lines) - 1]):
        timed = bench(col).timed()
        block = lines[mark + 1:end]
        if len(block) != len(timed):
            raise RtlError(f"{filename}: the bench vectors of {col.name} hold {len(block)} lines, not {len(timed)}")
        levels = []
        for index, (line, (phase, vector)) in enumerate(zip(block, timed)):
            match = BENCH_LINE.fullmatch(line.decode(errors="replace").lower())
            if not match or [int(match[1], 16), int(match[2], 16), int(match[3]), int(match[4])] != \
                    [vector.a, vector.b, vector.cin, vector.iso]:
                raise RtlError(f"{filename} line {mark + index + 2}: {line[:80]!r} is not the result of {col.name} "
                               f"bench vector {index} ({describe(phase, vector)})")
            levels.append(match[5])
        results[col.name, "bench"] = levels
    return results


def judge(results, columns):
    """(label, results compared, problems) of every column and ISO level, and of every column's bench
    vectors, against the golden model."""
    a, b = golden.operands()
    verdicts = []
    for iso, members in passes(columns):
        for col in members:
            value, digits = results[col.name, iso]
            expected = golden_results(col, iso)
            problems = []
            unknown = np.flatnonzero(value < 0)
            if unknown.size:
                first = unknown[0]
                problems.append(f"{label(col, iso)}: {unknown.size:,} of {PAIRS:,} results hold an X or Z bit, "
                                f"first at A = 0x{a[first]:02x}, B = 0x{b[first]:02x}: "
                                f"0x{bytes(digits[first]).decode()} against 0x{expected[first]:03x}")
            wrong = np.flatnonzero((value >= 0) & (value != expected))
            if wrong.size:
                first = wrong[0]
                problems.append(f"{label(col, iso)}: {wrong.size:,} of {PAIRS:,} results differ from the golden "
                                f"model, first at A = 0x{a[first]:02x}, B = 0x{b[first]:02x}: "
                                f"0x{value[first]:03x} against 0x{expected[first]:03x}")
            verdicts.append((label(col, iso), PAIRS, problems))
    verdicts += [judge_bench(col, results[col.name, "bench"]) for col in columns]
    return verdicts


def judge_bench(col, levels):
    """A column's bench vectors bit by bit against the golden model; an X or Z never agrees."""
    vectors = bench(col)
    timed = vectors.timed()
    wrong = [index for index, ((_, vector), printed) in enumerate(zip(timed, levels))
             if printed != f"{vectors.expected(vector):09b}"]
    problems = []
    if wrong:
        first = wrong[0]
        phase, vector = timed[first]
        expected = f"{vectors.expected(vector):09b}"
        bits = ", ".join(f"{output} = {printed} against {want}"
                         for output, printed, want in zip(OUTPUTS, levels[first], expected) if printed != want)
        problems.append(f"{col.name}, bench vectors: {len(wrong)} of {len(timed)} vectors differ from the golden "
                        f"model, first vector {first} ({describe(phase, vector)}): {bits}")
    return f"{col.name}, bench vectors", len(timed), problems


def run_columns(work=None, columns=None, sources=None, cells=None, rules=None):
    """Writes the columns' Verilog, runs them all in one testbench and returns read_results of the run.
    sources maps a column name to Verilog text that replaces the generated one."""
    columns = list(configurations() if columns is None else columns)
    names = [col.name for col in columns]
    if len(set(names)) != len(names) or not names:
        raise RtlError(f"the columns to run must be distinct and at least one, got {names}")
    sources = dict(sources or {})
    if set(sources) - set(names):
        raise RtlError(f"Verilog given for {', '.join(sorted(set(sources) - set(names)))}, which is not run")
    tools()

    cells = Path(cells or ROOT / "cells")
    used = {column.EXACT, column.SHIFTER, column.ISOLATION} | {col.low_cell for col in columns if col.low_cell}
    models = []
    for cell in sorted(used):
        model = cells / cell / f"{cell}.v"
        if not model.is_file():
            raise RtlError(f"{cell}: no Verilog model at {model}")
        models.append(str(model.resolve()))

    # sources and testbench
    work = Path(work or ROOT / "build" / "rtl" / "columns")
    work.mkdir(parents=True, exist_ok=True)
    rules = rules or rule_table.load()
    for col in columns:
        text = sources[col.name] if col.name in sources else column.verilog(col, rules)
        (work / f"{col.name}.v").write_text(text)
    (work / "tb.v").write_text(column_testbench(columns))
    # a stale output of an earlier run must never be read as this run's
    (work / OUTPUT).unlink(missing_ok=True)

    simulate(work, "columns", ["tb.v", *(f"{name}.v" for name in names), *models])
    return read_results(work / OUTPUT, columns)


def check_columns(work=None, columns=None, sources=None, cells=None, rules=None):
    """Runs every column configuration over all 65,536 operand pairs in Icarus, with ISO low and then
    ISO high for the dual columns, and then through its own bench vectors, and returns the problems
    against the golden model."""
    columns = list(configurations() if columns is None else columns)
    results = run_columns(work, columns, sources, cells, rules)
    return [problem for _, _, problems in judge(results, columns) for problem in problems]


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m daslice.rtlcheck")
    parser.add_argument("cells", nargs="*", help="slices to run; default every slice of the golden model")
    parser.add_argument("--columns", action="store_true",
                        help="run every column configuration against the golden model instead of the slices")
    parser.add_argument("--work", type=Path, help="work folder of the column run; default build/rtl/columns")
    args = parser.parse_args(argv)
    if args.columns:
        if args.cells:
            parser.error("--columns runs every column and takes no slice names")
        return columns_main(args.work)
    failed = False
    for cell in args.cells or list(golden.CELLS):
        try:
            problems = check(cell)
        except RtlError as error:
            problems = [str(error)]
        failed |= bool(problems)
        print("\n".join(problems) if problems else f"{cell}: 8 rows agree with the golden model")
    return 1 if failed else 0


def columns_main(work):
    columns = configurations()
    try:
        verdicts = judge(run_columns(work, columns), columns)
    except RtlError as error:
        print(error)
        return 1
    for name, count, problems in verdicts:
        print("\n".join(problems) if problems else f"{name}: {count:,} results agree with the golden model")
    return 1 if any(problems for _, _, problems in verdicts) else 0


if __name__ == "__main__":
    sys.exit(main())
