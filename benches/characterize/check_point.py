import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(ROOT))

from daslice.characterize import specify  # noqa: E402
from daslice.characterize.deck import models  # noqa: E402

CELL = "daslice_afa6"
PIN = "A"
SLEW_NS = 0.05
LOAD_PF = 0.005
VDD = 1.8
TEMP = 25.0
TOLERANCE = 0.03

LIBERTY = ROOT / "lib" / "daslice__tt_025C_1v80.lib"
NETLIST = ROOT / "build" / "extracted" / f"{CELL}.spice"
WORK = ROOT / "build" / "check_point"

# side states (B, CIN) in which A moves each output, as the deck measures them
STATES = {"COUT": ("01", "11", "10"), "S": ("00", "10")}
TABLES = {("rise", "delay"): "cell_rise", ("rise", "slew"): "rise_transition",
          ("fall", "delay"): "cell_fall", ("fall", "slew"): "fall_transition"}
FIGURE = re.compile(r"^([a-z]+)_(rise|fall)_(delay|slew)_([01]{2})\s*=\s*(\S+)")
TIME_UNITS = {"1ns": 1000.0, "100ps": 100.0, "10ps": 10.0, "1ps": 1.0}
LOAD_UNITS = {"pf": 1.0, "ff": 1e-3}


class CheckError(Exception):
    pass


# NGSPICE

def simulate(netlist=NETLIST, work=WORK):
    netlist = Path(netlist)
    if not netlist.is_file():
        raise CheckError(f"{netlist}: no extracted netlist; run signoff extract signoff/daslice.toml {CELL}")
    library = models()
    if not library.is_file():
        raise CheckError(f"{library}: no model library")
    lines = (HERE / "check_point.sp").read_text().splitlines()
    header = [lines[0], f'.lib "{library}" tt', f'.include "{netlist.resolve()}"']
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text("set num_threads=1\n")
    (work / "deck.sp").write_text("\n".join(header + lines[1:]) + "\n")
    log = work / "run.log"
    with log.open("w") as handle:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=work, stdout=handle, stderr=subprocess.STDOUT,
                                env={**os.environ, "OMP_NUM_THREADS": "1"})
    if result.returncode != 0:
        raise CheckError(f"{log}: ngspice exited with {result.returncode}")
    return log


def read_figures(path):
    """Seconds of every measurement in the log, by (output, edge, figure) and side state."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no ngspice log")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        if re.match(r"^\s*error\b", line, re.IGNORECASE):
            raise CheckError(f"{path}: ngspice reported: {line.strip()}")
        match = FIGURE.match(line.strip())
        if match:
            output, edge, kind, state, text = match.groups()
            try:
                value = float(text)
            except ValueError:
                raise CheckError(f"{path}: {line.split()[0]} is not a number: {text!r}") from None
            if not math.isfinite(value) or value <= 0:
                raise CheckError(f"{path}: {line.split()[0]} is {text}")
            figures.setdefault((output.upper(), edge, kind), {})[state] = value
    for output, states in STATES.items():
        for edge, kind in TABLES:
            found = figures.get((output, edge, kind), {})
            missing = [state for state in states if state not in found]
            if missing:
                raise CheckError(f"{path}: no {output.lower()}_{edge}_{kind} for side state {', '.join(missing)}")
    return figures


def slowest(figures):
    """Slowest figure in ps over the side states, and the state it came from."""
    return {key: max((value * 1e12, state) for state, value in states.items()) for key, states in figures.items()}


# LIBERTY

def read_liberty(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no Liberty file")
    try:
        return specify.parse(path)
    except specify.SpecifyError as error:
        raise CheckError(str(error)) from None


def table_values(library, path, cell=CELL, related=PIN, slew_ns=SLEW_NS, load_pf=LOAD_PF):
    """Every delay and slew of the arcs from related to each output at one grid point, in ps."""
    time_scale = TIME_UNITS.get(library.value("time_unit") or "")
    unit = library.attributes.get("capacitive_load_unit", ([], 0))[0]
    load_scale = LOAD_UNITS.get(unit[1].lower()) if len(unit) == 2 else None
    if time_scale is None or load_scale is None:
        raise CheckError(f"{path}: time_unit or capacitive_load_unit is missing or unknown")
    nominal = [library.value(name) for name in ("nom_voltage", "nom_temperature")]
    if nominal != [f"{VDD:g}", f"{TEMP:g}"]:
        raise CheckError(f"{path}: nom_voltage and nom_temperature are {nominal}, not {VDD:g} V and {TEMP:g} C")
    if not any(group.names[:1] == [cell] for group in library.children("cell")):
        raise CheckError(f"{path}: no cell {cell}")
    point = {"input_net_transition": slew_ns / time_scale * 1000, "total_output_net_capacitance": load_pf / load_scale}
    values = {}
    for output in STATES:
        try:
            tables = specify.timing_tables(library, path, cell, related, output, list(TABLES.values()))
        except specify.SpecifyError as error:
            raise CheckError(str(error)) from None
        if tables is None:
            raise CheckError(f"{path}: {cell} has no timing arc {related} to {output}")
        for (edge, kind), name in TABLES.items():
            table = tables[name]
            for variable, index in table.axes:
                if not any(math.isclose(entry, point[variable], rel_tol=1e-6) for entry in index):
                    raise CheckError(f"{path}: {point[variable]:g} is not on the {variable} index {index}")
            values[output, edge, kind] = specify.lookup(table, point) * time_scale
    return values


# COMPARISON

def compare(measured, tables):
    """(output, edge, figure, ngspice ps, Liberty ps, ratio, passed) of every figure."""
    results = []
    for key in sorted(tables):
        if key not in measured:
            raise CheckError(f"no ngspice figure for {key[0]} {key[1]} {key[2]}")
        ngspice, liberty = measured[key], tables[key]
        ratio = ngspice / liberty
        results.append((*key, ngspice, liberty, ratio, abs(ratio - 1) <= TOLERANCE))
    return results


def report(results, states):
    lines = [f"{'output':<7}{'edge':<6}{'figure':<8}{'state':>6}{'ngspice ps':>12}{'Liberty ps':>12}{'ratio':>8}"]
    for output, edge, kind, ngspice, liberty, ratio, passed in results:
        lines.append(f"{output:<7}{edge:<6}{kind:<8}{states[output, edge, kind]:>6}{ngspice:>12.1f}{liberty:>12.1f}"
                     f"{ratio:>8.3f}  {'pass' if passed else 'FAIL'}")
    failed = sum(1 for result in results if not result[-1])
    lines.append(f"{len(results) - failed} passed, {failed} failed")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=f"{CELL}: {PIN} to COUT and S at one grid point of the Liberty "
                                                 "against a hand-made deck")
    parser.add_argument("--liberty", default=str(LIBERTY))
    parser.add_argument("--netlist", default=str(NETLIST))
    parser.add_argument("--work", default=str(WORK))
    parser.add_argument("--log", help="read this ngspice log instead of running the deck")
    arguments = parser.parse_args(argv)
    try:
        library = read_liberty(arguments.liberty)
        tables = table_values(library, arguments.liberty)
        log = arguments.log or simulate(arguments.netlist, arguments.work)
        worst = slowest(read_figures(log))
        results = compare({key: value for key, (value, _) in worst.items()}, tables)
    except CheckError as error:
        print(f"check_point: {error}", file=sys.stderr)
        return 1
    print(f"{CELL} at {SLEW_NS:g} ns and {LOAD_PF:g} pF, slowest side state (B CIN), within {TOLERANCE:.0%}")
    print(report(results, {key: state for key, (_, state) in worst.items()}))
    return 0 if all(result[-1] for result in results) else 1


if __name__ == "__main__":
    sys.exit(main())
