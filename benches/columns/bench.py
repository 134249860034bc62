#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from daslice import column as columns  # noqa: E402
from daslice import golden  # noqa: E402
from daslice.characterize import deck as kit  # noqa: E402
from daslice.characterize.measure import MeasureError, read_data  # noqa: E402
from settle import SettleError, last_crossing, node, ports_of  # noqa: E402

PERIOD_NS = 10.0                   # each timed vector; the slowest extracted column settles in 6.2 ns at ss
RAMP_NS = golden.RAMP_NS           # 0 to 100% of the swing, every input
LOAD_FF = golden.LOAD_FF           # on every output
STROBE_NS = 0.05                   # a vector is strobed this long before the next event
SETTLED = 0.1                      # share of VDD an output may lie from its golden rail at a strobe
HOLD_US = 2.0                      # each held vector of the VDDL-off phase, VDDL on, and all zeros with it off
WATCH_US = 100.0                   # all ones held after VDDL falls
PEAK_FROM_US = 1.0                 # the peak is read from here to WATCH_US after VDDL falls
DC_WINDOW_US = 0.2                 # a DC current is the mean over the last stretch of its hold
SUPPLY_RAMP_NS = 1.0               # VDDL falling and rising
RESTORE_US = 1.0                   # VDDL on again before ISO falls

# The truncation-error control and the breakpoint at every ramp set the steps through an edge, and chgtol sets how
# finely. Against chgtol of 1e-16, which agrees with benches/columns/settle.py at 1 ps steps within 4 ps on the CI's
# dual columns, 1e-15 takes half the time and reads the settling delays 0.6% (exact) to 1.1% (afa6_nab4) longer, the
# energy within 0.3% and the currents within 0.02 nA; 1e-14 reads afa5_nab4's chain 8% short. reltol of 1e-4 changes
# nothing that 1e-3 gives, at three times the cost. The KLU solver was 14% faster but found an operating point of
# daslice_rca8_ama1_nab4_nominal at tt with -394 nA from VDD, where the default solver finds 1.7 nA, so it is not
# used. The bound of 100 ns only keeps a long hold from being crossed in a few steps.
OPTIONS = "method=gear reltol=1e-3 abstol=1e-12 vntol=1e-6 chgtol=1e-15"
MAX_STEP_NS = 100.0
NGSPICE_ERROR = re.compile(r"^\s*(error|fatal)\b|singular matrix|timestep too small", re.IGNORECASE | re.MULTILINE)
DATA = "column.txt"


class BenchError(Exception):
    pass


# THE EVENTS OF A RUN

@dataclass(frozen=True)
class Event:
    time: float                    # ns, start of the ramp
    phase: str
    vector: golden.Vector          # inputs from here on
    vddl_on: bool                  # VDDL from here on


def events(vectors):
    """The run's events in time order, and the time at which the run stops. The first vector holds from time 0,
    so it has no edge; every other vector ramps in at its event."""
    result, moment = [], 0.0

    def add(phase, vector, hold_ns, vddl_on=True):
        nonlocal moment
        result.append(Event(moment, phase, vector, vddl_on))
        moment += hold_ns

    us = 1e3
    held = [vector for phase, vector in vectors.timed() if phase == "held"]
    for phase, vector in vectors.timed():
        if phase != "held":
            add(phase, vector, PERIOD_NS)
        elif vector == held[0]:
            zeros, ones = held
            add("held", zeros, HOLD_US * us)
            add("held", ones, HOLD_US * us)
            add("vddl_off", ones, WATCH_US * us, vddl_on=False)
            add("held_off", zeros, HOLD_US * us, vddl_on=False)
            add("vddl_on", zeros, RESTORE_US * us)
    return result, moment


# DECK

def vector_levels(vector):
    levels = {f"A[{bit}]": vector.a >> bit & 1 for bit in range(golden.WIDTH)}
    levels.update({f"B[{bit}]": vector.b >> bit & 1 for bit in range(golden.WIDTH)})
    levels["CIN"] = vector.cin
    levels["ISO"] = vector.iso
    return levels


def waves(run_events, vdd, vddl):
    """PWL points of every input and of VDDL: {port: [(ns, volts), ...]}, a ramp at every change."""
    points, current = {}, {}

    def level(port, volts, moment, ramp):
        if port not in current:
            points[port] = [(0.0, volts)]
        elif current[port] != volts:
            points[port] += [(moment, current[port]), (moment + ramp, volts)]
        current[port] = volts

    for event in run_events:
        for port, bit in vector_levels(event.vector).items():
            level(port, vdd * bit, event.time, RAMP_NS)
        level("VDDL", vddl if event.vddl_on else 0.0, event.time, SUPPLY_RAMP_NS)
    return points


def pwl(pairs):
    return "pwl(" + " ".join(f"{moment:.9g}n {volts:.6g}" for moment, volts in pairs) + ")"


def port_sets(name, ports, dual):
    """The input and output ports of the netlist, in its order; anything but a column's ports fails."""
    inputs = [f"A[{bit}]" for bit in range(8)] + [f"B[{bit}]" for bit in range(8)] + ["CIN"]
    inputs += ["ISO"] if dual else []
    outputs = ["COUT"] + [f"S[{bit}]" for bit in range(8)]
    supplies = ["VDD", "VSS"] + (["VDDL"] if dual else [])
    if sorted(ports) != sorted(inputs + outputs + supplies):
        raise BenchError(f"{name}: the netlist's ports {' '.join(ports)} are not those of a "
                         f"{'dual' if dual else 'single'}-supply column")
    return [port for port in ports if port in inputs], [port for port in ports if port in outputs]


def deck_text(name, ports, vectors, vdd, vddl, header_lines):
    inputs, outputs = port_sets(name, ports, vectors.dual)
    run_events, stop = events(vectors)
    points = waves(run_events, vdd, vddl)
    lines = [
        f"* column bench of {name}",
        *header_lines,
        f".option {OPTIONS}",
        "",
        "* SUPPLIES AND INPUTS: the dc value serves the operating points, the waveform the transient",
        "vvss vss 0 0",
        f"vvdd vdd 0 {vdd:g}",
    ]
    if vectors.dual:
        lines.append(f"vvddl vddl 0 dc {vddl:g} {pwl(points['VDDL'])}")
    for port in inputs:
        wave = points[port]
        lines.append(f"v{node(port)} {node(port)} 0 dc {wave[0][1]:g}" + (f" {pwl(wave)}" if len(wave) > 1 else ""))
    lines += ["", "* COLUMN AND LOADS", f"xcolumn {' '.join(node(port) for port in ports)} {name}"]
    lines += [f"c{node(port)} {node(port)} 0 {LOAD_FF:g}f" for port in outputs]
    supply_vectors = "i(vvdd)" + (" i(vvddl)" if vectors.dual else "")
    probes = " ".join(f"v({node(port)})" for port in outputs)
    lines += ["", "* only what the bench reads, which keeps the run about a tenth shorter",
              f".save {probes} {supply_vectors}"]

    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames"]
    lines += ["* static current at each row vector, ISO low and every supply on"]
    for index, vector in enumerate(vectors.rows):
        levels = vector_levels(vector)
        lines += [f"alter v{node(port)} dc = {vdd * levels[port]:g}" for port in inputs]
        lines += ["op", "let ivdd = -i(vvdd)", f"let ivddl = {'-i(vvddl)' if vectors.dual else '0'}",
                  f'echo "static {index} $&ivdd $&ivddl"']
    lines += ["* the transient starts from the first vector"]
    lines += [f"alter v{node(port)} dc = {points[port][0][1]:g}" for port in inputs]
    lines += [
        f"tran 10p {stop:.9g}n 0 {MAX_STEP_NS:g}n",
        f"wrdata {DATA} {probes} {supply_vectors}",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", run_events, stop, outputs


# MEASUREMENT

STATIC_LINE = re.compile(r"^static (\d+) (\S+) (\S+)\s*$", re.MULTILINE)


def read_static(log, count):
    """[(I_VDD, I_VDDL)] in A drawn from each supply at each row vector, from the ngspice log."""
    found = {}
    for match in STATIC_LINE.finditer(log):
        try:
            found[int(match[1])] = (float(match[2]), float(match[3]))
        except ValueError:
            raise BenchError(f"garbled static reading: {match[0]!r}") from None
    if sorted(found) != list(range(count)):
        raise BenchError(f"the log holds static readings {sorted(found)}, not 0 to {count - 1}")
    return [found[index] for index in range(count)]


def mean(time, values, begin, end):
    """Time-weighted mean of values over [begin, end] in ns."""
    if not time[0] <= begin < end <= time[-1]:
        raise BenchError(f"the run holds no data over {begin:.6g} to {end:.6g} ns")
    grid = numpy.concatenate([[begin], time[(time > begin) & (time < end)], [end]])
    return float(numpy.trapezoid(numpy.interp(grid, time, values), grid) / (end - begin))


def integral(time, values, begin, end):
    return mean(time, values, begin, end) * (end - begin)


@dataclass(frozen=True)
class Edge:
    index: int
    phase: str
    settle_ps: float | None        # input at VDD/2 to the last toggling output's last VDD/2 crossing
    skew_ps: float | None          # earliest to latest last crossing among the toggling S outputs
    last: str | None


def levels_of(word):
    result = {f"S[{bit}]": word >> bit & 1 for bit in range(golden.WIDTH)}
    result["COUT"] = word >> golden.WIDTH & 1
    return result


def judge(vectors, run_events, stop, data, vdd, outputs):
    """Errors at every strobe, outputs that the golden model toggles but that do not cross VDD/2 within a period
    of the edge, and the settling delay and sum skew of every edge."""
    time = data["time"]
    if time[-1] < stop * (1 - 1e-9):
        raise BenchError(f"the run stops at {time[-1]:.6g} ns, before {stop:.6g} ns")
    wave = {}
    for port in outputs:
        key = f"v({node(port)})"
        if key not in data:
            raise BenchError(f"the data has no vector {key}")
        wave[port] = data[key]
    errors, late, strobes, edges = [], [], 0, []
    for index, event in enumerate(run_events):
        end = run_events[index + 1].time if index + 1 < len(run_events) else stop
        expect = levels_of(vectors.expected(event.vector))
        moment = end - STROBE_NS
        for port in outputs:
            volts = float(numpy.interp(moment, time, wave[port]))
            strobes += 1
            if abs(volts - vdd * expect[port]) > SETTLED * vdd:
                errors.append(f"{event.phase} vector {index} ({event.vector.a}, {event.vector.b}, "
                              f"CIN {event.vector.cin}, ISO {event.vector.iso}) at {moment:.6g} ns: "
                              f"{port} at {volts:.3f} V, golden {expect[port]}")
        if index == 0 or event.vector == run_events[index - 1].vector:
            continue
        before = levels_of(vectors.expected(run_events[index - 1].vector))
        start = event.time + RAMP_NS / 2
        window = min(end, event.time + PERIOD_NS)
        crossings = {}
        for port in outputs:
            if before[port] == expect[port]:
                continue
            segment = (time >= event.time) & (time <= window)
            moment = last_crossing(time[segment], wave[port][segment], vdd / 2)
            if moment is None:
                late.append(f"{event.phase} vector {index}: {port} does not cross {vdd / 2:.2f} V within "
                            f"{window - event.time:.6g} ns")
                continue
            crossings[port] = moment
        sums = [moment for port, moment in crossings.items() if port.startswith("S[")]
        last = max(crossings, key=crossings.get) if crossings else None
        edges.append(Edge(index, event.phase,
                          (crossings[last] - start) * 1e3 if last else None,
                          (max(sums) - min(sums)) * 1e3 if sums else None, last))
    return errors, late, strobes, edges


def vddl_off(run_events, data):
    """(added, peak) in A. added is the DC VDD current with VDDL off less that with VDDL on at the same held
    vector, the worse of the two; peak is the VDD current from PEAK_FROM_US to WATCH_US after VDDL falls, above
    its DC value with VDDL on and the same vector held."""
    phases = [event.phase for event in run_events]
    if phases.count("held") != 2 or phases.count("vddl_off") != 1 or phases.count("held_off") != 1:
        raise BenchError("the run has no VDDL-off phase of two held vectors")
    time, drawn = data["time"], -data["i(vvdd)"]
    us = 1e3

    def dc(index):
        end = run_events[index + 1].time
        return mean(time, drawn, end - DC_WINDOW_US * us, end - STROBE_NS)

    zeros_on, ones_on = (index for index, phase in enumerate(phases) if phase == "held")
    ones_off, zeros_off = phases.index("vddl_off"), phases.index("held_off")
    if run_events[zeros_on].vector.a or run_events[ones_off].vector != run_events[ones_on].vector:
        raise BenchError("the VDDL-off phase does not hold all zeros and then all ones")
    added = max(dc(zeros_off) - dc(zeros_on), dc(ones_off) - dc(ones_on))
    fall = run_events[ones_off].time
    window = (time >= fall + PEAK_FROM_US * us) & (time <= fall + WATCH_US * us)
    if window.sum() < 2:
        raise BenchError("the run holds no data over the VDDL-off watch")
    return added, float(drawn[window].max()) - dc(ones_on)


def energy(run_events, stop, data, vdd, vddl, dual):
    """(total, from VDD, from VDDL) in J per random addition, from the first random edge to the stop."""
    begin = next(event.time for event in run_events if event.phase == "random")
    count = sum(event.phase == "random" for event in run_events)
    time = data["time"]
    from_vdd = vdd * integral(time, -data["i(vvdd)"], begin, stop) * 1e-9 / count
    from_vddl = vddl * integral(time, -data["i(vvddl)"], begin, stop) * 1e-9 / count if dual else 0.0
    return from_vdd + from_vddl, from_vdd, from_vddl


# RUNNING

def vectors_of(name):
    col = columns.parse(name)
    kind = golden.KINDS[col.kind] if col.nab else "CMA"
    return golden.bench_vectors(kind, col.nab, col.dual)


def simulate(folder, deck, text, data_file):
    """(log, data) of one ngspice run of DECK.sp in folder. A non-zero exit, an error in the log or data that
    cannot be read fails."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(kit.SPICEINIT)
    (folder / f"{deck}.sp").write_text(text)
    (folder / data_file).unlink(missing_ok=True)
    completed = subprocess.run(["ngspice", "-b", f"{deck}.sp"], cwd=folder, capture_output=True, text=True)
    log = completed.stdout + completed.stderr
    (folder / f"{deck}.log").write_text(log)
    if completed.returncode != 0:
        raise BenchError(f"ngspice exited with {completed.returncode} ({folder / f'{deck}.log'})")
    bad = NGSPICE_ERROR.search(log)
    if bad:
        raise BenchError(f"ngspice says '{bad.group(0).strip()}' ({folder / f'{deck}.log'})")
    try:
        return log, read_data(folder / data_file)
    except MeasureError as error:
        raise BenchError(str(error)) from None


def run(name, netlist, folder, vdd, vddl, header_lines):
    vectors = vectors_of(name)
    ports = ports_of(netlist, name)
    text, run_events, stop, outputs = deck_text(name, ports, vectors, vdd, vddl,
                                                header_lines + [f'.include "{netlist}"'])
    log, data = simulate(folder, "column", text, DATA)
    return figures(name, vectors, run_events, stop, data, read_static(log, len(vectors.rows)), vdd, vddl, outputs)


def figures(name, vectors, run_events, stop, data, static, vdd, vddl, outputs):
    """The bench's figures by name, the error lines, and the slowest edge. A figure that no edge gives is left
    out, which signoff counts as a failure of its row; a faulty column still gets its output_errors."""
    errors, late, strobes, edges = judge(vectors, run_events, stop, data, vdd, outputs)
    result = {"output_errors": len(errors), "late_outputs": len(late), "strobed_bits": strobes}
    timed = [edge for edge in edges if edge.settle_ps is not None]
    worst = max(timed, key=lambda edge: edge.settle_ps) if timed else None
    skews = [edge.skew_ps for edge in edges if edge.skew_ps is not None]
    if skews:
        result["sum_skew_ps"] = max(skews)
    if worst:
        result["settle_ps"] = worst.settle_ps
    for edge in edges:
        if edge.phase in ("chain_rise", "chain_fall") and edge.settle_ps is not None:
            result[f"{edge.phase}_ps"] = edge.settle_ps
    chain_skews = [edge.skew_ps for edge in edges if edge.phase in ("chain_rise", "chain_fall")
                   and edge.skew_ps is not None]
    if chain_skews:
        result["chain_skew_ps"] = max(chain_skews)
    result["static_na"] = max(abs(from_vdd) + abs(from_vddl) for from_vdd, from_vddl in static) * 1e9
    total, from_vdd, from_vddl = energy(run_events, stop, data, vdd, vddl, vectors.dual)
    result["energy_fj"] = total * 1e15
    result["energy_vdd_fj"] = from_vdd * 1e15
    if vectors.dual:
        added, peak = vddl_off(run_events, data)
        result.update({
            "energy_vddl_fj": from_vddl * 1e15,
            "vddl_off_added_na": added * 1e9,
            "vddl_off_peak_na": peak * 1e9,
        })
    return result, errors + late, worst


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 benches/columns/bench.py")
    parser.add_argument("column", help="column name without daslice_rca8_, as the bench is named")
    parser.add_argument("--netlist", type=Path, help="outside signoff: the column's netlist")
    parser.add_argument("--corner", choices=("tt", "ss"), help="outside signoff: the corner")
    parser.add_argument("--out", type=Path, help="outside signoff: the run folder")
    args = parser.parse_args(argv)
    name = columns.PREFIX + args.column
    try:
        columns.parse(name)
    except columns.ColumnError as error:
        parser.error(str(error))
    if args.netlist:
        if not args.corner or not args.out:
            parser.error("--netlist needs --corner and --out")
        corner = {"tt": ("tt", 1.80, 1.20, 25), "ss": ("ss", 1.60, 1.08, 100)}[args.corner]
        process, vdd, vddl, temp = corner
        header = [*kit.model_lines(process), f".temp {temp:g}"]
        netlist, folder = args.netlist.resolve(), args.out
    else:
        try:
            header = [f'.include "{os.environ["SIGNOFF_HEADER"]}"']
            netlist = Path(os.environ["SIGNOFF_NETLIST"])
            folder = Path(os.environ["SIGNOFF_DIR"]) / "column"
            vdd = float(os.environ["SIGNOFF_VDD"])
            vddl = float(os.environ["SIGNOFF_VDDL"]) if columns.parse(name).dual else 0.0
        except (KeyError, ValueError) as error:
            print(f"bench: not run by signoff, and no --netlist ({error})", file=sys.stderr)
            return 2
    try:
        result, errors, worst = run(name, netlist, folder, vdd, vddl, header)
    except (BenchError, SettleError, kit.DeckError, golden.ModelError) as error:
        print(f"bench {args.column}: {error}", file=sys.stderr)
        return 1
    # signoff takes a line that starts with "error" as a failed run, and a wrong bit is a figure, not a failure
    for line in errors:
        print(f"differs: {line}", file=sys.stderr)
    if worst:
        print(f"slowest edge: {worst.phase} vector {worst.index}, {worst.last} last", file=sys.stderr)
    for key, value in result.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
