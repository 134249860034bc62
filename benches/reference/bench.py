#!/usr/bin/env python3
"""Comparison bench: our extracted column and its synthesised reference in one ngspice session per corner.

Both see the same vectors as the column bench (rows, the longest chain both ways, 64 random additions), from the
same ideal sources, each on its own VDD source and with 5 fF on every output. Under signoff it reads the SIGNOFF_
variables of a command bench; outside it, --netlist and --corner run the same deck.
"""
import argparse
import json
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches" / "columns"))

from daslice import column as columns  # noqa: E402
from daslice import golden  # noqa: E402
from daslice import reference as references  # noqa: E402
from daslice.characterize import deck as kit  # noqa: E402
from bench import (LOAD_FF, MAX_STEP_NS, OPTIONS, BenchError, energy, events, judge, port_sets,  # noqa: E402
                   pwl, simulate, waves)
from settle import SettleError, node, ports_of  # noqa: E402

DATA = "compare.txt"
DUTS = ("col", "ref")              # our column, the reference; the prefix of their nodes and figures
REFERENCE_FIGURES = ("core_area_um2", "die_area_um2", "cell_area_um2", "placed_cells")


class CompareError(Exception):
    pass


# WHAT IS COMPARED

def pair(reference):
    """(our column, reference) for a reference name; the column is the one the reference is synthesised from."""
    column = references.column_of(reference)
    return column, reference


def vectors_of(column):
    col = columns.parse(column)
    if col.dual:
        raise CompareError(f"{column} has two supplies; the comparison takes single-supply columns")
    kind = golden.KINDS[col.kind] if col.nab else "CMA"
    return golden.bench_vectors(kind, col.nab, False)


def lef_area(column, lef_dir=ROOT / "lef"):
    """Our column's area in um2 from the SIZE of its committed LEF."""
    path = lef_dir / f"{column}.lef"
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise CompareError(f"no LEF at {path}") from None
    found = re.search(rf"^MACRO {column}\s*$.*?^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", text, re.M | re.S)
    if not found:
        raise CompareError(f"{path.name} gives no SIZE of {column}")
    try:
        return float(found[1]) * float(found[2])
    except ValueError:
        raise CompareError(f"{path.name}: garbled SIZE {found[1]} BY {found[2]}") from None


def routed_figures(reference, report):
    """Core, die and cell area and the placed cells of the routed reference, from its signoff report.json."""
    try:
        data = json.loads(Path(report).read_text())
    except FileNotFoundError:
        raise CompareError(f"{reference}: no signoff report at {report}; run make reference-signoff") from None
    except json.JSONDecodeError as error:
        raise CompareError(f"{reference}: garbled signoff report {report} ({error})") from None
    figures = data.get("figures")
    if not isinstance(figures, dict):
        raise CompareError(f"{reference}: {report} holds no figures")
    result = {}
    for key in REFERENCE_FIGURES:
        value = figures.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
            raise CompareError(f"{reference}: {report} gives no {key} ({value!r})")
        result[key] = float(value)
    return result


# DECK

def deck_text(column, reference, column_ports, reference_ports, vectors, vdd, header_lines):
    inputs, outputs = port_sets(column, column_ports, False)
    port_sets(reference, reference_ports, False)
    run_events, stop = events(vectors)
    points = waves(run_events, vdd, 0.0)
    lines = [
        f"* comparison bench of {column} and {reference}",
        *header_lines,
        f".option {OPTIONS}",
        "",
        "* SUPPLIES AND INPUTS",
        "vvss vss 0 0",
        f"vvdd_col vdd_col 0 {vdd:g}",
        f"vvdd_ref vdd_ref 0 {vdd:g}",
    ]
    for port in inputs:
        wave = points[port]
        lines.append(f"v{node(port)} {node(port)} 0 dc {wave[0][1]:g}" + (f" {pwl(wave)}" if len(wave) > 1 else ""))

    def connect(ports, dut):
        nets = {"VDD": f"vdd_{dut}", "VSS": "vss"}
        nets.update({port: f"{dut}_{node(port)}" for port in outputs})
        return " ".join(nets.get(port, node(port)) for port in ports)

    lines += ["", "* THE TWO ADDERS AND THEIR LOADS",
              f"xcol {connect(column_ports, 'col')} {column}",
              f"xref {connect(reference_ports, 'ref')} {reference}"]
    lines += [f"c{dut}_{node(port)} {dut}_{node(port)} 0 {LOAD_FF:g}f" for dut in DUTS for port in outputs]
    probes = " ".join(f"v({dut}_{node(port)})" for dut in DUTS for port in outputs)
    supplies = " ".join(f"i(vvdd_{dut})" for dut in DUTS)
    lines += ["", f".save {probes} {supplies}", "", ".control", "set wr_singlescale", "set wr_vecnames",
              f"tran 10p {stop:.9g}n 0 {MAX_STEP_NS:g}n", f"wrdata {DATA} {probes} {supplies}", "quit", ".endc",
              ".end"]
    return "\n".join(lines) + "\n", run_events, stop, outputs


# MEASUREMENT

def one_adder(data, dut, outputs):
    """The run's data as the column bench reads it, for one of the two adders."""
    view = {"time": data["time"]}
    for port in outputs:
        key = f"v({dut}_{node(port)})"
        if key not in data:
            raise CompareError(f"the data has no vector {key}")
        view[f"v({node(port)})"] = data[key]
    key = f"i(vvdd_{dut})"
    if key not in data:
        raise CompareError(f"the data has no vector {key}")
    view["i(vvdd)"] = data[key]
    return view


def measure(vectors, run_events, stop, data, vdd, outputs):
    """Figures of each adder, prefixed col_ and ref_, with the wrong bits and the slowest edge of each."""
    result, differs, slowest = {}, [], {}
    for dut in DUTS:
        view = one_adder(data, dut, outputs)
        errors, late, strobes, edges = judge(vectors, run_events, stop, view, vdd, outputs)
        result[f"{dut}_output_errors"] = len(errors)
        result[f"{dut}_late_outputs"] = len(late)
        timed = [edge for edge in edges if edge.settle_ps is not None]
        if timed:
            slowest[dut] = max(timed, key=lambda edge: edge.settle_ps)
            result[f"{dut}_settle_ps"] = slowest[dut].settle_ps
        skews = [edge.skew_ps for edge in edges if edge.skew_ps is not None]
        if skews:
            result[f"{dut}_sum_skew_ps"] = max(skews)
        result[f"{dut}_energy_fj"] = energy(run_events, stop, view, vdd, 0.0, False)[0] * 1e15
        differs += [f"{dut}: {line}" for line in errors + late]
    return result, differs, slowest


def ratios(result, column_area, routed):
    """Ours over the reference for every figure that both have; a figure missing on either side gives none."""
    result = dict(result)
    for figure in ("settle_ps", "sum_skew_ps", "energy_fj"):
        ours, theirs = result.get(f"col_{figure}"), result.get(f"ref_{figure}")
        if ours is not None and theirs:
            result[f"{figure.rsplit('_', 1)[0]}_ratio"] = ours / theirs
    result["col_area_um2"] = column_area
    result.update({f"ref_{key}": value for key, value in routed.items()})
    result["area_ratio"] = column_area / routed["core_area_um2"]
    result["cell_area_ratio"] = column_area / routed["cell_area_um2"]
    return result


# RUNNING

def run(reference, column_netlist, reference_netlist, report, folder, vdd, header_lines):
    column, reference = pair(reference)
    vectors = vectors_of(column)
    routed = routed_figures(reference, report)
    column_area = lef_area(column)
    if not Path(reference_netlist).is_file():
        raise CompareError(f"{reference}: no extracted netlist at {reference_netlist}; run make reference")
    text, run_events, stop, outputs = deck_text(
        column, reference, ports_of(column_netlist, column), ports_of(reference_netlist, reference), vectors, vdd,
        header_lines + [f'.include "{column_netlist}"', f'.include "{reference_netlist}"'])
    _, data = simulate(folder, "compare", text, DATA)
    result, differs, slowest = measure(vectors, run_events, stop, data, vdd, outputs)
    return ratios(result, column_area, routed), differs, slowest


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 benches/reference/bench.py")
    parser.add_argument("reference", help="the reference, as python -m daslice.reference names lists it")
    parser.add_argument("--netlist", type=Path, help="outside signoff: our column's netlist")
    parser.add_argument("--corner", choices=("tt", "ss"), help="outside signoff: the corner")
    parser.add_argument("--out", type=Path, help="outside signoff: the run folder")
    args = parser.parse_args(argv)
    try:
        pair(args.reference)
    except references.ReferenceError as error:
        parser.error(str(error))
    reference_netlist = ROOT / "build" / "reference" / args.reference / f"{args.reference}.spice"
    report = ROOT / "build" / "signoff" / args.reference / "report.json"
    if args.netlist:
        if not args.corner or not args.out:
            parser.error("--netlist needs --corner and --out")
        process, vdd, temp = {"tt": ("tt", 1.80, 25), "ss": ("ss", 1.60, 100)}[args.corner]
        header = [*kit.model_lines(process), f".temp {temp:g}"]
        netlist, folder = args.netlist.resolve(), args.out
    else:
        try:
            header = [f'.include "{os.environ["SIGNOFF_HEADER"]}"']
            netlist = Path(os.environ["SIGNOFF_NETLIST"])
            folder = Path(os.environ["SIGNOFF_DIR"]) / "compare"
            vdd = float(os.environ["SIGNOFF_VDD"])
        except (KeyError, ValueError) as error:
            print(f"bench: not run by signoff, and no --netlist ({error})", file=sys.stderr)
            return 2
    try:
        result, differs, slowest = run(args.reference, netlist, reference_netlist, report, folder, vdd, header)
    except (CompareError, BenchError, SettleError, kit.DeckError, golden.ModelError,
            references.ReferenceError) as error:
        print(f"bench {args.reference}: {error}", file=sys.stderr)
        return 1
    # signoff takes a line that starts with "error" as a failed run, and a wrong bit is a figure, not a failure
    for line in differs:
        print(f"differs: {line}", file=sys.stderr)
    for dut, edge in slowest.items():
        print(f"slowest edge of {dut}: {edge.phase} vector {edge.index}, {edge.last} last", file=sys.stderr)
    for key, value in result.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
