#!/usr/bin/env python3
"""OpenSTA's worst delay and report_power of every routed reference at tt, with the activity of the column
bench's 64 random additions from an Icarus run of the routed netlist."""
import argparse
import csv
import hashlib
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from daslice import golden  # noqa: E402
from daslice import reference as references  # noqa: E402

HERE = Path(__file__).resolve().parent
TABLE = HERE / "sta.csv"
BUILD = ROOT / "build" / "reference"
WORK = ROOT / "build" / "reference_sta"
TITLE = "# Written by benches/reference/sta.py from the flow runs below; do not edit."
HEADER = ["reference", "sta_worst_ps", "start", "end", "edge", "drive_ps", "sta_rise_ps", "sta_fall_ps",
          "sole_input_edges", "power_energy_fj", "internal_fj", "switching_fj", "leakage_fj", "flow_files"]
NUMBERS = ("sta_worst_ps", "drive_ps", "sta_rise_ps", "sta_fall_ps", "power_energy_fj", "internal_fj",
           "switching_fj", "leakage_fj")
EDGES = ("rise", "fall")
INPUTS = [f"A[{bit}]" for bit in range(golden.WIDTH)] + [f"B[{bit}]" for bit in range(golden.WIDTH)] + ["CIN"]
OUTPUTS = [f"S[{bit}]" for bit in range(golden.WIDTH)] + ["COUT"]

LIBERTY = "platforms/sky130hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"      # under FLOW_HOME
MODELS = ("sky130A/libs.ref/sky130_fd_sc_hd/verilog/primitives.v",       # under PDK_ROOT
          "sky130A/libs.ref/sky130_fd_sc_hd/verilog/sky130_fd_sc_hd.v")
PERIOD_PS = 10000                  # each vector, as in the column bench
# The dump opens 1 ps before the first random edge, because Icarus writes the values of $dumpvars at the end of
# its time step and a dump opened at the edge itself would miss that edge's toggles. The 1 ps is kept in the
# window that report_power averages over.
LEAD_PS = 1
BENCH = "reference_bench"
INSTANCE = "adder"
TIMEOUT_S = 600
# a warning fails too, because OpenSTA reports a SPEF net that it cannot find with one
STA_PROBLEM = re.compile(r"^\s*(Error|Warning)\b.*$", re.MULTILINE)


class StaError(Exception):
    pass


# THE FLOW'S OWN FILES

def kit(variable, relative):
    """A file of the flow or the PDK; an unset variable or a missing file fails."""
    if not os.environ.get(variable):
        raise StaError(f"{variable} is not set")
    path = Path(os.environ[variable]) / relative
    if not path.is_file():
        raise StaError(f"no {path}")
    return path


def flow_files(name, build=BUILD):
    """{suffix: path} of the routed netlist, parasitics and constraints of one reference."""
    references.column_of(name)
    base = Path(build) / name / "results" / "sky130hd" / name / "base"
    files = {suffix: base / f"6_final.{suffix}" for suffix in ("v", "spef", "sdc")}
    for path in files.values():
        if not path.is_file() or path.stat().st_size == 0:
            raise StaError(f"{name}: no {path.name} at {base}; run make reference first")
    return files


def fingerprint(files):
    """A short hash of the three files, without the SPEF's date line, so that a repeated flow run gives the
    same hash."""
    digest = hashlib.sha256()
    for suffix in ("v", "spef", "sdc"):
        text = files[suffix].read_bytes()
        if suffix == "spef":
            text = re.sub(rb"^\*DATE .*\n", b"", text, count=1, flags=re.MULTILINE)
        digest.update(text)
    return digest.hexdigest()[:12]


# VECTORS

def vectors_of(name):
    """The column bench's vectors for the column that the reference is made from."""
    column = references.column_of(name).removeprefix("daslice_rca8_").removesuffix("_nominal")
    if column == "exact":
        return golden.bench_vectors("CMA", 0, False)
    kind, _, nab = column.partition("_nab")
    return golden.bench_vectors(golden.KINDS[kind], int(nab), False)


def first_random(sequence):
    """Index of the first random vector; it must follow another vector, so that it is an edge."""
    phases = [phase for phase, _ in sequence]
    if "random" not in phases:
        raise StaError("the vectors hold no random additions")
    index = phases.index("random")
    if index == 0 or phases[index:] != ["random"] * (len(phases) - index):
        raise StaError("the random additions are not the last vectors after at least one other")
    return index


def level(port, vector):
    """Level of an input port in one vector."""
    if port == "CIN":
        return vector.cin
    if port.startswith(("A[", "B[")):
        bit = int(port[2:-1])
        return (vector.a if port[0] == "A" else vector.b) >> bit & 1
    raise StaError(f"{port} is not an input")


def sole_input_edges(vectors, start, end, edge):
    """Vector changes of the bench in which START is the only input that toggles and END moves the way the
    STA path ends, which are the bench's direct runs of that path."""
    sequence = [vector for _, vector in vectors.timed()]
    bit = golden.WIDTH if end == "COUT" else int(end[2:-1])
    wanted = (0, 1) if edge == "rise" else (1, 0)
    count = 0
    for before, after in zip(sequence, sequence[1:]):
        changed = [port for port in INPUTS if level(port, before) != level(port, after)]
        moved = (vectors.expected(before) >> bit & 1, vectors.expected(after) >> bit & 1)
        count += changed == [start] and moved == wanted
    return count


# ICARUS

def testbench(name, vectors):
    """Verilog that applies every bench vector for PERIOD_PS, prints the sum word of each and dumps every
    net of the adder from LEAD_PS before the first random edge to the end of the last random vector."""
    sequence = vectors.timed()
    start = first_random(sequence)
    lines = [
        "`timescale 1ps/1ps",
        f"module {BENCH};",
        "  reg [7:0] a, b;",
        "  reg cin;",
        "  wire [7:0] s;",
        "  wire cout;",
        f"  {name} {INSTANCE} (.A(a), .B(b), .CIN(cin), .S(s), .COUT(cout));",
        "  initial begin",
    ]
    half = PERIOD_PS // 2
    for index, (_, vector) in enumerate(sequence):
        lines.append(f"    a = 8'd{vector.a}; b = 8'd{vector.b}; cin = 1'b{vector.cin};")
        lines.append(f'    #{half} $display("vector %0d %0d", {index}, {{cout, s}});')
        if index == start - 1:
            lines += [f"    #{PERIOD_PS - half - LEAD_PS};", '    $dumpfile("activity.vcd");',
                      f"    $dumpvars(0, {INSTANCE});", f"    #{LEAD_PS};"]
        else:
            lines.append(f"    #{PERIOD_PS - half};")
    lines += ["    $finish;", "  end", "endmodule", ""]
    return "\n".join(lines)


def window_ps(vectors):
    sequence = vectors.timed()
    return (len(sequence) - first_random(sequence)) * PERIOD_PS + LEAD_PS


def check_sums(output, vectors):
    """Every vector's sum word from the simulation against the golden model."""
    sequence = vectors.timed()
    found = {}
    for line in output.splitlines():
        match = re.fullmatch(r"vector (\d+) (\S+)", line.strip())
        if match:
            try:
                found[int(match[1])] = int(match[2])
            except ValueError:
                raise StaError(f"vector {match[1]}: the sum word is {match[2]}") from None
    if sorted(found) != list(range(len(sequence))):
        raise StaError(f"the simulation printed {len(found)} of {len(sequence)} sum words")
    wrong = [index for index, (_, vector) in enumerate(sequence) if found[index] != vectors.expected(vector)]
    if wrong:
        index = wrong[0]
        raise StaError(f"{len(wrong)} sum words differ from the golden model, first vector {index}: "
                       f"{found[index]} for {vectors.expected(sequence[index][1])}")


def run(command, folder, what):
    try:
        completed = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S)
    except FileNotFoundError:
        raise StaError(f"{command[0]} is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise StaError(f"{what} ran past {TIMEOUT_S} s") from None
    log = completed.stdout + completed.stderr
    (folder / f"{what}.log").write_text(log)
    if completed.returncode != 0:
        raise StaError(f"{what} exited with {completed.returncode} ({folder / f'{what}.log'})")
    return completed.stdout, log


def simulate(name, files, vectors, folder):
    """The VCD of the routed netlist on the kit's functional models, after checking every sum word.

    UNIT_DELAY is defined empty. In this kit the macro only delays the flip-flop and latch primitives, so every
    combinational cell switches in zero time whether it is set or not, and Icarus writes one value per net per
    time step. The VCD therefore holds no glitch, and each net toggles at most once per addition."""
    models = [str(kit("PDK_ROOT", model)) for model in MODELS]
    (folder / "bench.v").write_text(testbench(name, vectors))
    (folder / "activity.vcd").unlink(missing_ok=True)
    run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=", "-o", "bench.vvp", "bench.v", str(files["v"]),
         *models], folder, "iverilog")
    output, _ = run(["vvp", "-n", "bench.vvp"], folder, "vvp")
    check_sums(output, vectors)
    vcd = folder / "activity.vcd"
    if not vcd.is_file() or vcd.stat().st_size == 0:
        raise StaError(f"{name}: the simulation wrote no VCD")
    return vcd


# OPENSTA

def sta_script(name, files, vcd):
    liberty = kit("FLOW_HOME", LIBERTY)
    return "\n".join([
        "if {[catch {",
        f"  read_liberty {{{liberty}}}",
        f"  read_verilog {{{files['v']}}}",
        f"  link_design {name}",
        f"  read_sdc {{{files['sdc']}}}",
        f"  read_spef {{{files['spef']}}}",
        "  set_cmd_units -time ns",
        '  puts "== parasitics"',
        "  report_parasitic_annotation -report_unannotated",
        '  puts "== rise"',
        "  report_checks -path_delay max -rise_to [all_outputs] -digits 4",
        '  puts "== fall"',
        "  report_checks -path_delay max -fall_to [all_outputs] -digits 4",
        '  puts "== activity"',
        f"  read_vcd -scope {BENCH}/{INSTANCE} {{{vcd}}}",
        "  report_activity_annotation",
        '  puts "== power"',
        "  report_power -digits 6",
        "} problem]} {",
        '  puts "Error: $problem"',
        "  exit 1",
        "}",
        'puts "== end"',
        "exit",
        "",
    ])


def sections(text):
    """{name: text} of the sections that the script marks with '== name'; the end mark is required."""
    parts = re.split(r"^== (\w+)\s*$", text, flags=re.MULTILINE)
    found = {}
    for name, body in zip(parts[1::2], parts[2::2]):
        if name in found:
            raise StaError(f"OpenSTA printed section {name} twice")
        found[name] = body
    for name in ("parasitics", "rise", "fall", "activity", "power", "end"):
        if name not in found:
            raise StaError(f"OpenSTA's output has no {name} section")
    return found


def check_parasitics(text, netlist):
    """Every driver annotated from the SPEF, but for an input port that no cell reads (CIN of an adder whose low
    bits take no carry), which has no wire to annotate."""
    found = re.search(r"^Found (\d+) unannotated drivers\.\s*\n(.*?)^Found (\d+) partially unannotated drivers\.",
                      text, re.MULTILINE | re.DOTALL)
    if not found:
        raise StaError("report_parasitic_annotation printed no driver counts")
    if int(found[3]):
        raise StaError(f"the SPEF annotates {found[3]} drivers in part")
    names = found[2].split()
    if len(names) != int(found[1]):
        raise StaError(f"report_parasitic_annotation counts {found[1]} unannotated drivers and names {len(names)}")
    for name in names:
        if name not in INPUTS or re.search(rf"\(\s*{re.escape(name)}\s*\)", netlist):
            raise StaError(f"the SPEF leaves driver {name} unannotated")


@dataclass(frozen=True)
class TimingPath:
    start: str
    end: str
    edge: str                      # at the end
    drive_ps: float                # arrival at the input port: the SDC's buf_4 with the port's load
    arrival_ps: float


def parse_path(text, edge):
    """The single path of a report_checks section in ns, returned in ps; anything missing or a second path
    fails."""
    starts = re.findall(r"^Startpoint: (\S+) \(input port\b", text, re.MULTILINE)
    ends = re.findall(r"^Endpoint: (\S+) \(output port\b", text, re.MULTILINE)
    if len(starts) != 1 or len(ends) != 1:
        raise StaError(f"the {edge} report holds {len(starts)} input start points and {len(ends)} output end "
                       "points, not one of each")
    start, end = starts[0], ends[0]
    if start not in INPUTS or end not in OUTPUTS:
        raise StaError(f"the {edge} path runs from {start} to {end}, not from an input to an output of the adder")
    number = r"(-?\d+\.\d+)"
    port_in = re.findall(rf"^\s*{number}\s+{number}\s+([v^])\s+{re.escape(start)} \(in\)\s*$", text, re.MULTILINE)
    port_out = re.findall(rf"^\s*{number}\s+{number}\s+([v^])\s+{re.escape(end)} \(out\)\s*$", text, re.MULTILINE)
    arrivals = re.findall(r"^\s*(\d+\.\d+)\s+data arrival time\s*$", text, re.MULTILINE)
    if len(port_in) != 1 or len(port_out) != 1 or len(arrivals) != 1:
        raise StaError(f"the {edge} report of {start} to {end} has no single input, output and arrival line")
    if port_out[0][2] != ("^" if edge == "rise" else "v"):
        raise StaError(f"the {edge} report ends on a {'rising' if port_out[0][2] == '^' else 'falling'} {end}")
    arrival, drive = float(arrivals[0]) * 1e3, float(port_in[0][1]) * 1e3
    if abs(arrival - float(port_out[0][1]) * 1e3) > 0.11:
        raise StaError(f"the {edge} report's arrival {arrivals[0]} is not the time at {end}, {port_out[0][1]}")
    if not 0 < drive < arrival:
        raise StaError(f"the {edge} report's arrival at {start} is {port_in[0][1]} ns")
    return TimingPath(start, end, edge, drive, arrival)


def worst_path(rise, fall):
    """The slower of the two paths; a tie goes to the rising end."""
    return fall if fall.arrival_ps > rise.arrival_ps else rise


def check_activity(text):
    annotated = re.search(r"^Annotated (\d+) pin activities\.", text, re.MULTILINE)
    vcd = re.search(r"^vcd\s+(\d+)\s*$", text, re.MULTILINE)
    missing = re.search(r"^unannotated\s+(\d+)\s*$", text, re.MULTILINE)
    if not annotated or not vcd or not missing:
        raise StaError("read_vcd or report_activity_annotation printed no pin counts")
    if int(annotated[1]) == 0 or int(vcd[1]) != int(annotated[1]):
        raise StaError(f"read_vcd annotated {annotated[1]} pins and the annotation report counts {vcd[1]}")
    if int(missing[1]):
        raise StaError(f"{missing[1]} pins have no activity from the VCD")


def parse_power(text):
    """(internal, switching, leakage, total) in W from the Total line of report_power."""
    if "(Watts)" not in text:
        raise StaError("report_power does not give its unit as Watts")
    totals = re.findall(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+%\s*$", text, re.MULTILINE)
    if len(totals) != 1:
        raise StaError(f"report_power printed {len(totals)} Total lines, not one")
    try:
        parts = [float(value) for value in totals[0]]
    except ValueError:
        raise StaError(f"report_power's Total line is garbled: {' '.join(totals[0])}") from None
    if not all(math.isfinite(value) and value >= 0 for value in parts) or parts[3] <= 0:
        raise StaError(f"report_power's Total line is no power: {' '.join(totals[0])}")
    if abs(sum(parts[:3]) - parts[3]) > 1e-5 * parts[3]:
        raise StaError("report_power's parts do not add up to its total")
    return tuple(parts)


def read_sta_output(text, netlist):
    """(worst path, rise path, fall path, power parts) from the whole output of the script."""
    problem = STA_PROBLEM.search(text)
    if problem:
        raise StaError(f"OpenSTA says '{problem[0].strip()}'")
    found = sections(text)
    check_parasitics(found["parasitics"], netlist)
    rise, fall = parse_path(found["rise"], "rise"), parse_path(found["fall"], "fall")
    check_activity(found["activity"])
    return worst_path(rise, fall), rise, fall, parse_power(found["power"])


# ONE REFERENCE

def figures(name, build=BUILD, work=WORK):
    files = flow_files(name, build)
    vectors = vectors_of(name)
    folder = Path(work) / name
    folder.mkdir(parents=True, exist_ok=True)
    vcd = simulate(name, files, vectors, folder)
    (folder / "sta.tcl").write_text(sta_script(name, files, vcd))
    _, log = run(["sta", "-no_init", "-no_splash", "-exit", "sta.tcl"], folder, "sta")
    worst, rise, fall, power = read_sta_output(log, files["v"].read_text())
    # report_power averages over the VCD's whole span, so the energy of one addition is that power over the
    # span shared out among the additions
    joules = [part * window_ps(vectors) * 1e-12 / len(vectors.random) for part in power]
    return {
        "reference": name,
        "sta_worst_ps": f"{worst.arrival_ps:.1f}",
        "start": worst.start,
        "end": worst.end,
        "edge": worst.edge,
        "drive_ps": f"{worst.drive_ps:.1f}",
        "sta_rise_ps": f"{rise.arrival_ps:.1f}",
        "sta_fall_ps": f"{fall.arrival_ps:.1f}",
        "sole_input_edges": str(sole_input_edges(vectors, worst.start, worst.end, worst.edge)),
        "power_energy_fj": f"{joules[3] * 1e15:.6g}",
        "internal_fj": f"{joules[0] * 1e15:.6g}",
        "switching_fj": f"{joules[1] * 1e15:.6g}",
        "leakage_fj": f"{joules[2] * 1e15:.6g}",
        "flow_files": fingerprint(files),
    }


# THE TABLE

def write_table(path, rows, run_text):
    with open(path, "w", newline="") as handle:
        handle.write(TITLE + "\n")
        handle.write(f"# flow runs: {run_text}\n")
        writer = csv.DictWriter(handle, HEADER, lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)


def read_table(path=TABLE):
    """({reference: row}, the flow runs line) of an sta.csv. A missing or empty file, a wrong title or header, an
    unknown or repeated reference, a missing reference, a number that is not a positive figure, a worst path
    that is not the slower of its rise and fall, or an unknown port or edge fails."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (FileNotFoundError, IsADirectoryError):
        raise StaError(f"{path}: no STA table; run make reference-sta") from None
    if not lines or lines[0] != TITLE:
        raise StaError(f"{path}: the first line does not say what wrote the table")
    if len(lines) < 2 or not lines[1].startswith("# flow runs: ") or not lines[1][13:].strip():
        raise StaError(f"{path}: the second line does not name the flow runs")
    reader = csv.reader(lines[2:])
    if next(reader, None) != HEADER:
        raise StaError(f"{path}: the header is not {','.join(HEADER)}")
    rows = {}
    for number, fields in enumerate(reader, start=4):
        where = f"{path}:{number}"
        if len(fields) != len(HEADER):
            raise StaError(f"{where}: {len(fields)} fields, not {len(HEADER)}")
        row = dict(zip(HEADER, fields))
        name = row["reference"]
        if name not in references.REFERENCES:
            raise StaError(f"{where}: {name!r} is not a reference")
        if name in rows:
            raise StaError(f"{where}: a second row of {name}")
        for key in NUMBERS:
            try:
                value = float(row[key])
            except ValueError:
                raise StaError(f"{where}: {key} {row[key]!r} is not a number") from None
            if not math.isfinite(value) or value <= 0:
                raise StaError(f"{where}: {key} {row[key]!r} is not a figure")
            row[key] = value
        if not row["sole_input_edges"].isdigit():
            raise StaError(f"{where}: sole_input_edges {row['sole_input_edges']!r} is not a count")
        row["sole_input_edges"] = int(row["sole_input_edges"])
        if row["start"] not in INPUTS or row["end"] not in OUTPUTS or row["edge"] not in EDGES:
            raise StaError(f"{where}: {row['start']} to {row['end']} {row['edge']} is not a path of the adder")
        slower = "fall" if row["sta_fall_ps"] > row["sta_rise_ps"] else "rise"
        if row["edge"] != slower or row["sta_worst_ps"] != row[f"sta_{slower}_ps"]:
            raise StaError(f"{where}: the worst path, {row['sta_worst_ps']} ps at a {row['edge']}, is not the "
                           f"slower of rise {row['sta_rise_ps']} ps and fall {row['sta_fall_ps']} ps")
        rows[name] = row
    missing = [name for name in references.REFERENCES if name not in rows]
    if missing:
        raise StaError(f"{path}: no row of {', '.join(missing)}")
    return rows, lines[1][13:]


def describe_tree():
    try:
        completed = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True,
                                   text=True, timeout=60)
    except (FileNotFoundError, subprocess.TimeoutExpired):
        return "an unknown commit"
    return completed.stdout.strip() if completed.returncode == 0 and completed.stdout.strip() else "an unknown commit"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 benches/reference/sta.py", description=__doc__.splitlines()[0])
    parser.add_argument("names", nargs="*", help="references to run; all of them by default, which rewrites the table")
    parser.add_argument("--build", type=Path, default=BUILD, help="folder of the flow runs, one per reference")
    parser.add_argument("--run", help="the flow runs in words, for the table's second line")
    parser.add_argument("--out", type=Path, default=TABLE)
    args = parser.parse_args(argv)
    names = args.names or list(references.REFERENCES)
    rows = []
    try:
        for name in names:
            row = figures(name, args.build, WORK)
            rows.append(row)
            print(f"{name}: {row['sta_worst_ps']} ps from {row['start']} to {row['end']} ({row['edge']}), "
                  f"{row['power_energy_fj']} fJ per addition")
    except (StaError, references.ReferenceError, golden.ModelError) as error:
        print(f"sta: {error}", file=sys.stderr)
        return 1
    if args.names:
        return 0
    build = args.build.resolve()
    where = build.relative_to(ROOT) if build.is_relative_to(ROOT) else build
    write_table(args.out, rows, args.run or f"make reference in {where}, read at {describe_tree()}")
    try:
        read_table(args.out)
    except StaError as error:
        print(f"sta: {error}", file=sys.stderr)
        return 1
    print(f"{args.out} written")
    return 0


if __name__ == "__main__":
    sys.exit(main())
