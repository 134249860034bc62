#!/usr/bin/env python3
import argparse
import csv
import os
import queue
import re
import subprocess
import sys
import threading
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from daslice import column as columns  # noqa: E402
from daslice import golden  # noqa: E402
from daslice.characterize import deck as kit  # noqa: E402
from daslice.characterize.measure import MeasureError, crossing, read_data  # noqa: E402

HERE = Path(__file__).resolve().parent
TABLE = HERE / "settle_ss.csv"
TABLE_EXTRACTED = HERE / "settle_ss_extracted.csv"
EXTRACTED = ROOT / "build" / "extracted"
WORK = ROOT / "build" / "settle"
CONFIGURATIONS = (ROOT / "signoff" / "daslice.toml", ROOT / "signoff" / "daslice_study.toml")
HEADER = ["column", "worst_settle_ps", "direction", "last_output"]
TITLE = ("# Written by benches/columns/settle.py from {source} runs at ss (process ss, VDD 1.60 V, VDDL 1.08 V, "
         "100 C); do not edit.")


MARGIN = 1.5                       # least step_ns over the worst settling delay
MAX_JOBS = os.cpu_count() or 1    # ngspice runs at once; the default of 4 leaves cores for signoff runs
RAMP_NS = 0.05                     # 0 to 100% of the swing
EDGE_NS = 0.5                      # the changed input starts its ramp here
LOAD_FF = 5.0
SETTLED = 0.1                      # share of VDD an output may lie from its rail at either end of a run

# From its schematic the slowest column (daslice_rca8_afa6_nab4) settles in 3.0 ns. Extraction slows every column,
# and a run that has not settled by the stop fails on its outputs' end levels.
STOP_NS = 10.0

# The 1 ps step bound sets the resolution. On daslice_rca8_exact the CIN chain's delay moves by 0.04 ps when
# the bound is halved and by 4 ps at a 10 ps bound, and reltol of 1e-3 to 1e-5 moves it by less than 0.1 ps.
OPTIONS = "method=gear reltol=1e-4 abstol=1e-12 vntol=1e-6 chgtol=1e-16"
STEP_PS = 1
NGSPICE_ERROR = re.compile(r"^\s*(error|fatal)\b|singular matrix|timestep too small", re.IGNORECASE | re.MULTILINE)


class SettleError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    vddl: float
    temp: float


SS = Corner("ss", "ss", 1.60, 1.08, 100.0)


@dataclass(frozen=True)
class Run:
    column: str
    direction: str                 # rise or fall, of the carries of the chain
    pin: str
    before: dict                   # input port: level
    after: dict
    expected_before: dict          # output port: level from the golden model
    expected_after: dict
    netlist: Path

    @property
    def name(self):
        return f"{self.column}_{self.direction}"


@dataclass(frozen=True)
class Settle:
    column: str
    direction: str
    delay_ps: float
    output: str


# RUNS OF A COLUMN

def levels(state):
    a, b, cin = state
    result = {f"A[{bit}]": a >> bit & 1 for bit in range(golden.WIDTH)}
    result.update({f"B[{bit}]": b >> bit & 1 for bit in range(golden.WIDTH)})
    result["CIN"] = cin
    return result


def plan(name, netlist):
    """The longest-chain change of a column with its carries rising, and the same change reversed."""
    col = columns.parse(name)
    kind = golden.KINDS[col.kind] if col.nab else "CMA"
    chain = golden.longest_chain(kind, col.nab)
    runs = []
    for direction, (before, after) in (("rise", chain.rising()), ("fall", chain.falling())):
        runs.append(Run(name, direction, chain.pin, levels(before), levels(after),
                        golden.outputs(kind, col.nab, *before), golden.outputs(kind, col.nab, *after),
                        Path(netlist)))
    return runs


def ports_of(netlist, name):
    """Port names of the .subckt of name in a netlist, continuation lines included."""
    try:
        text = Path(netlist).read_text()
    except FileNotFoundError:
        raise SettleError(f"{netlist}: no such netlist") from None
    joined = re.sub(r"\n\+", " ", text)
    found = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*)$", joined, re.MULTILINE | re.IGNORECASE)
    if not found:
        raise SettleError(f"{netlist}: no .subckt {name}")
    return [word for word in found[1].split() if "=" not in word]


def node(port):
    return re.sub(r"[\[\]]", "", port.lower())


# DECK

def deck_text(run, ports, corner=SS, library=None):
    vdd = corner.vdd
    inputs = [port for port in ports if port in run.before]
    outputs = [port for port in ports if port in run.expected_before]
    missing = sorted(set(run.before) - set(inputs)) + sorted(set(run.expected_before) - set(outputs))
    if missing or "VDD" not in ports or "VSS" not in ports:
        raise SettleError(f"{run.column}: the netlist's ports lack {', '.join(missing or ['VDD or VSS'])}")
    rising = run.after[run.pin] > run.before[run.pin]
    lines = [
        f"* {run.column}, {run.pin} {'rising' if rising else 'falling'} and the carries "
        f"{'rising' if run.direction == 'rise' else 'falling'}, at {corner.name}",
        *kit.model_lines(corner.process, library),
        f".temp {corner.temp:g}",
        f".option {OPTIONS}",
        f'.include "{run.netlist}"',
        "",
        "* SUPPLIES",
        "vvss vss 0 0",
        f"vvdd vdd 0 {vdd:g}",
    ]
    if "VDDL" in ports:
        lines.append(f"vvddl vddl 0 {corner.vddl:g}")
    if "ISO" in ports:
        lines.append("viso iso 0 0")

    lines += ["", "* INPUTS"]
    for port in inputs:
        start, end = vdd * run.before[port], vdd * run.after[port]
        if port == run.pin:
            wave = f"pwl(0 {start:g} {EDGE_NS:g}n {start:g} {EDGE_NS + RAMP_NS:g}n {end:g})"
        elif start != end:
            raise SettleError(f"{run.name}: {port} changes besides {run.pin}")
        else:
            wave = f"{start:g}"
        lines.append(f"v{node(port)} {node(port)} 0 {wave}")

    lines += ["", "* COLUMN AND LOADS", f"xcolumn {' '.join(node(port) for port in ports)} {run.column}"]
    lines += [f"c{node(port)} {node(port)} 0 {LOAD_FF:g}f" for port in outputs]

    vectors = " ".join(f"v({node(port)})" for port in [run.pin, *outputs])
    lines += [
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {STEP_PS}p {STOP_NS:g}n 0 {STEP_PS}p",
        f"wrdata {data_name(run)} {vectors}",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def data_name(run):
    return f"{run.name}.txt"


# MEASUREMENT

def last_crossing(time, values, level):
    """Time of the last crossing of level in either sense, None where the wave never crosses it."""
    above = values >= level
    hits = numpy.nonzero(above[:-1] != above[1:])[0]
    if not len(hits):
        return None
    left = hits[-1]
    t0, t1, v0, v1 = time[left], time[left + 1], values[left], values[left + 1]
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))


def measure(run, data, vdd):
    """Settling delay of one run: the changed input at VDD/2 to the last VDD/2 crossing of the outputs that
    the golden model toggles. Every output must start and end within SETTLED of its golden rail."""
    def wave(port):
        try:
            return data[f"v({node(port)})"]
        except KeyError:
            raise SettleError(f"{run.name}: the data has no vector v({node(port)})") from None

    time = data["time"]
    if time[-1] < STOP_NS * (1 - 1e-6):
        raise SettleError(f"{run.name}: the run stops at {time[-1]:.4g} ns, before {STOP_NS:g} ns")
    rising = run.after[run.pin] > run.before[run.pin]
    start = crossing(time, wave(run.pin), vdd / 2, rising, EDGE_NS, STOP_NS)
    if start is None:
        raise SettleError(f"{run.name}: {run.pin} does not cross {vdd / 2:.2f} V")

    last, latest = None, None
    for port, level in run.expected_after.items():
        values = wave(port)
        for moment, target, where in ((EDGE_NS, run.expected_before[port], "when the input changes"),
                                      (time[-1], level, "at the end of the run")):
            volts = float(numpy.interp(moment, time, values))
            if abs(volts - vdd * target) > SETTLED * vdd:
                raise SettleError(f"{run.name}: {port} is at {volts:.3f} V {where}, not near {vdd * target:.2f} V")
        if level == run.expected_before[port]:
            continue
        moment = last_crossing(time, values, vdd / 2)
        if moment is None or moment < start:
            raise SettleError(f"{run.name}: {port} does not cross {vdd / 2:.2f} V after {run.pin} does")
        if latest is None or moment > latest:
            last, latest = port, moment
    if last is None:
        raise SettleError(f"{run.name}: the golden model toggles no output")
    return Settle(run.column, run.direction, (latest - start) * 1e3, last)


def worst(settles):
    """The slower of a column's runs; a tie goes to the first."""
    if not settles:
        raise SettleError("no runs to take the worst of")
    return max(settles, key=lambda settle: settle.delay_ps)


# RUNNING

def run_ngspice(folder, run, text):
    deck = folder / f"{run.name}.sp"
    data = folder / data_name(run)
    log = folder / f"{run.name}.log"
    deck.write_text(text)
    data.unlink(missing_ok=True)
    completed = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log.write_text(completed.stdout + completed.stderr)
    if completed.returncode != 0:
        raise SettleError(f"{run.name}: ngspice exited with {completed.returncode} ({log})")
    bad = NGSPICE_ERROR.search(completed.stdout + completed.stderr)
    if bad:
        raise SettleError(f"{run.name}: ngspice says '{bad.group(0).strip()}' ({log})")
    return read(data)


def read(path):
    """The vectors of a wrdata file by lower-case name, time in ns."""
    try:
        return read_data(path)
    except MeasureError as error:
        raise SettleError(str(error)) from None


def run_all(runs, work, jobs, corner=SS):
    """Every run in its worker's folder, jobs ngspice processes at once; the results and the failures."""
    pending = queue.Queue()
    for run in runs:
        pending.put(run)
    results, failures, lock = {}, {}, threading.Lock()

    def worker(index):
        folder = work / f"worker{index}"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(kit.SPICEINIT)
        while True:
            try:
                run = pending.get_nowait()
            except queue.Empty:
                return
            began = time.monotonic()
            try:
                ports = ports_of(run.netlist, run.column)
                data = run_ngspice(folder, run, deck_text(run, ports, corner))
                settle = measure(run, data, corner.vdd)
            except (SettleError, kit.DeckError, columns.ColumnError, golden.ModelError) as error:
                with lock:
                    failures[run.name] = str(error)
                    print(f"FAIL {error}", flush=True)
                continue
            with lock:
                results[run.name] = settle
                print(f"{run.name}: {settle.delay_ps:.0f} ps to {settle.output} "
                      f"({time.monotonic() - began:.0f} s)", flush=True)

    threads = [threading.Thread(target=worker, args=(index,)) for index in range(jobs)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    return results, failures


# TABLE AND STEP CHECK

def write_table(path, worsts, source="schematic"):
    with open(path, "w", newline="") as handle:
        handle.write(TITLE.format(source=source) + "\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(HEADER)
        for settle in worsts:
            writer.writerow([settle.column, f"{settle.delay_ps:.0f}", settle.direction, settle.output])


def read_table(path):
    """{column: worst settling delay in ps}; a missing file, a wrong header or a row that is no figure fails."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise SettleError(f"{path}: no settling table; run python benches/columns/settle.py") from None
    if not lines or not lines[0].startswith("# Written by"):
        raise SettleError(f"{path}: the first line does not say what wrote the table")
    reader = csv.reader(lines[1:])
    if next(reader, None) != HEADER:
        raise SettleError(f"{path}: the header is not {','.join(HEADER)}")
    table = {}
    for number, row in enumerate(reader, start=3):
        if len(row) != len(HEADER):
            raise SettleError(f"{path}:{number}: {len(row)} fields, not {len(HEADER)}")
        name, delay, direction, output = row
        try:
            value = float(delay)
        except ValueError:
            raise SettleError(f"{path}:{number}: {delay!r} is not a delay") from None
        if not value > 0 or direction not in ("rise", "fall") or not output:
            raise SettleError(f"{path}:{number}: garbled row {','.join(row)}")
        if name in table:
            raise SettleError(f"{path}:{number}: a second row of {name}")
        table[name] = value
    if not table:
        raise SettleError(f"{path}: no rows")
    return table


def read_steps(path):
    """{column: step_ns, or None where it has none} of every column that a signoff configuration names."""
    path = Path(path)
    try:
        configuration = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise SettleError(f"{path}: no such configuration") from None
    except tomllib.TOMLDecodeError as error:
        raise SettleError(f"{path}: {error}") from None
    names = [name for name in configuration.get("library", {}).get("cells", []) if name.startswith(columns.PREFIX)]
    steps = dict.fromkeys(names)
    for cell in configuration.get("cell", []):
        if cell.get("name", "").startswith(columns.PREFIX):
            steps[cell["name"]] = cell.get("step_ns")
    return steps


def check_steps(table, steps, margin=MARGIN):
    """A message for every column whose step_ns is missing, is no number or is under margin times its
    worst settling delay, or that has no row in the table; an empty list when every column holds."""
    problems = []
    for name, step in steps.items():
        if name not in table:
            problems.append(f"{name}: no row in the settling table")
        elif step is None:
            problems.append(f"{name}: no step_ns, so signoff's default step applies")
        elif isinstance(step, bool) or not isinstance(step, (int, float)):
            problems.append(f"{name}: step_ns {step!r} is not a number")
        elif step * 1e3 < margin * table[name]:
            problems.append(f"{name}: step_ns {step:g} is under {margin:g} x {table[name]:.0f} ps "
                            f"= {margin * table[name] / 1e3:.3f} ns")
    return problems


# MAIN

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python benches/columns/settle.py")
    parser.add_argument("columns", nargs="*", help="column names; default every column the library ships")
    parser.add_argument("--extracted", action="store_true",
                        help="simulate build/extracted/NAME.spice from signoff extract")
    parser.add_argument("--jobs", type=int, default=min(4, MAX_JOBS))
    args = parser.parse_args(argv)
    if not 1 <= args.jobs <= MAX_JOBS:
        parser.error(f"--jobs must be 1 to {MAX_JOBS}")
    library = [col.name for col in columns.library()]
    names = args.columns or library
    unknown = sorted(set(names) - set(library))
    if unknown:
        parser.error(f"not a column of the library: {', '.join(unknown)}")

    if args.extracted:
        netlists = {name: EXTRACTED / f"{name}.spice" for name in names}
        work = WORK / "extracted"
    else:
        netlists = {name: ROOT / "cells" / name / f"{name}.cdl" for name in names}
        work = WORK / "schematic"
    missing = [str(path) for path in netlists.values() if not path.is_file()]
    if missing:
        print(f"settle: no netlist {', '.join(missing)}", file=sys.stderr)
        return 1

    runs = [run for name in names for run in plan(name, netlists[name])]
    began = time.monotonic()
    results, failures = run_all(runs, work, args.jobs)
    print(f"{len(runs)} runs in {time.monotonic() - began:.0f} s, {len(failures)} failed")
    if failures:
        return 1

    worsts = [worst([results[f"{name}_rise"], results[f"{name}_fall"]]) for name in names]
    print(f"{'column':34} {'worst ps':>8}  direction  last output  least step_ns")
    for settle in worsts:
        print(f"{settle.column:34} {settle.delay_ps:8.0f}  {settle.direction:9}  {settle.output:11}  "
              f"{MARGIN * settle.delay_ps / 1e3:.3f}")
    if names == library:
        table = TABLE_EXTRACTED if args.extracted else TABLE
        write_table(table, worsts, "extracted (signoff extract)" if args.extracted else "schematic")
        print(f"{table.relative_to(ROOT)} written")
    return 0


if __name__ == "__main__":
    sys.exit(main())
