import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

from daslice import golden

ROOT = Path(__file__).resolve().parent.parent
ROW = re.compile(r"^ROW ([01])([01])([01]) (\S) (\S)$")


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
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RtlError(f"{tool} is not installed")

    work = Path(work or ROOT / "build" / "rtl" / cell)
    work.mkdir(parents=True, exist_ok=True)
    (work / "tb.v").write_text(testbench(cell, names))
    compiled = subprocess.run(["iverilog", "-g2012", "-o", "tb.vvp", "tb.v", str(verilog.resolve())],
                              cwd=work, capture_output=True, text=True)
    if compiled.returncode:
        raise RtlError(f"{cell}: iverilog failed: {(compiled.stderr or compiled.stdout).strip()[:400]}")
    run = subprocess.run(["vvp", "-n", "tb.vvp"], cwd=work, capture_output=True, text=True)
    if run.returncode:
        raise RtlError(f"{cell}: vvp exited with {run.returncode}: {run.stderr.strip()[:400]}")
    return compare(cell, run.stdout, table)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m daslice.rtlcheck")
    parser.add_argument("cells", nargs="*", default=list(golden.CELLS))
    args = parser.parse_args(argv)
    failed = False
    for cell in args.cells:
        try:
            problems = check(cell)
        except RtlError as error:
            problems = [str(error)]
        failed |= bool(problems)
        print("\n".join(problems) if problems else f"{cell}: 8 rows agree with the golden model")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
