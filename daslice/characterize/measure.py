import math
import re
from dataclasses import dataclass

import numpy

from .deck import LOADS_PF, SLEW_LOWER, SLEW_UPPER, SLEWS_NS, node, ramp_ns

SETTLED = 0.02      # share of the swing an output may lie from its rail at the end of a window, and before it toggles
LEAKAGE = re.compile(r"^leakage (\d+) (\w+) (\S+)\s*$")


class MeasureError(Exception):
    pass


@dataclass(frozen=True)
class Transition:
    output: str
    rising: bool
    delay: float        # ns, input at half its swing to output at half its swing
    slew: float         # ns, 20-80%


@dataclass(frozen=True)
class Result:
    instance: tuple     # (slew index, load index)
    event: object
    transitions: tuple
    energy: float       # fJ from every supply, less leakage and the load's CV^2 where an output rises
    charge: float       # fC into the pin


def read_data(path):
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = numpy.loadtxt(handle, ndmin=2)
    except FileNotFoundError:
        raise MeasureError(f"{path}: ngspice wrote no data") from None
    except ValueError as error:
        raise MeasureError(f"{path}: garbled data ({error})") from None
    if not header or header[0] != "time" or rows.shape[1] != len(header) or len(rows) < 2:
        raise MeasureError(f"{path}: garbled data (header of {len(header)} names, rows of {rows.shape[1]})")
    if not numpy.all(numpy.isfinite(rows)) or not numpy.all(numpy.diff(rows[:, 0]) >= 0):
        raise MeasureError(f"{path}: garbled data (a value is not a number, or time runs back)")
    columns = {name.lower(): rows[:, index] for index, name in enumerate(header)}
    columns["time"] = rows[:, 0] * 1e9
    return columns


def column(data, name):
    try:
        return data[name]
    except KeyError:
        raise MeasureError(f"the data has no vector {name}") from None


def crossing(time, values, level, rising, begin, end):
    """First time in [begin, end] at which values cross level in the given sense."""
    first = max(int(numpy.searchsorted(time, begin, side="right")) - 1, 0)
    last = min(int(numpy.searchsorted(time, end, side="left")), len(time) - 1)
    if last <= first:
        return None
    segment = values[first:last + 1] - level
    if rising:
        hits = numpy.nonzero((segment[:-1] < 0) & (segment[1:] >= 0))[0]
    else:
        hits = numpy.nonzero((segment[:-1] > 0) & (segment[1:] <= 0))[0]
    for hit in hits:
        left, right = first + hit, first + hit + 1
        t0, t1, v0, v1 = time[left], time[right], values[left], values[right]
        moment = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        if begin <= moment <= end:
            return moment
    return None


def integral(time, values, begin, end):
    """Trapezoidal integral of values over [begin, end], ns times the unit of values."""
    grid = numpy.concatenate(([begin], time[(time > begin) & (time < end)], [end]))
    return float(numpy.trapezoid(numpy.interp(grid, time, values), grid))


def measure(plan, runs, leakage):
    """Every transition, energy and pin charge of a plan's transients, one data set per event.

    leakage maps an input state (tuple of levels in cell.inputs order) to its leakage power in nW.
    """
    cell = plan.cell
    if len(runs) != len(plan.events):
        raise MeasureError(f"{cell.name} pin {plan.pin} at {plan.corner.name}: {len(runs)} data sets for "
                           f"{len(plan.events)} edges")
    for data, event in zip(runs, plan.events):
        stop = column(data, "time")[-1]
        if stop < event.end * (1 - 1e-6):
            raise MeasureError(f"{cell.name} pin {plan.pin} at {plan.corner.name}: the run stops at {stop:.4g} ns, "
                               f"before its window ends at {event.end:.4g} ns")
    results = []
    for instance in plan.instances:
        slew, load = SLEWS_NS[instance[0]], LOADS_PF[instance[1]]
        half = ramp_ns(slew) / 2
        for data, event in zip(runs, plan.events):
            time = data["time"]
            pin_current = column(data, f"i(v{node(plan.pin, instance)})")
            before = {**event.side, plan.pin: 0 if event.rising else 1}
            after = {**event.side, plan.pin: 1 if event.rising else 0}
            where = (f"{cell.name} pin {plan.pin} {'rising' if event.rising else 'falling'} with "
                     f"{_state(event.side)} at {plan.corner.name}, slew {slew} ns, load {load} pF")
            transitions = []
            energy = 0.0
            for output in cell.outputs:
                rail = plan.output_swing
                values = column(data, f"v({node(output, instance)})")
                toggles = cell.value(output, before) != cell.value(output, after)
                checks = [(event.end, after, "at the end of its window")]
                if toggles:
                    checks.append((event.start, before, "when the edge starts"))
                for moment, state, name in checks:
                    target = rail * cell.value(output, state)
                    level = numpy.interp(moment, time, values)
                    if abs(level - target) > SETTLED * rail:
                        raise MeasureError(f"{where}: {output} is at {level:.3f} V {name}, not near {target:.3f} V")
                if not toggles:
                    continue
                rising = cell.value(output, after) == 1
                marks = []
                for share in (0.5, SLEW_LOWER, SLEW_UPPER):
                    moment = crossing(time, values, share * rail, rising, event.start, event.end)
                    if moment is None:
                        raise MeasureError(f"{where}: {output} does not cross {share:.0%} of its swing")
                    marks.append(moment)
                middle, lower, upper = marks
                transitions.append(Transition(output, rising, middle - (event.start + half),
                                              upper - lower if rising else lower - upper))
                if rising:
                    energy -= load * 1e3 * rail ** 2
            for supply, volts in plan.supplies.items():
                current = column(data, f"i(v{node(supply, instance)})")
                energy -= volts * integral(time, current, event.start, event.end) * 1e6
            key_before = tuple(before[name] for name in cell.inputs)
            key_after = tuple(after[name] for name in cell.inputs)
            try:
                leak = (leakage[key_before] + leakage[key_after]) / 2
            except KeyError:
                raise MeasureError(f"{where}: no leakage of the states around the edge") from None
            energy -= leak * (event.end - event.start) * 1e-3
            charge = -integral(time, pin_current, event.start, event.end) * 1e6
            if not math.isfinite(energy) or not math.isfinite(charge):
                raise MeasureError(f"{where}: energy or charge is not a number")
            results.append(Result(instance, event, tuple(transitions), energy, charge))
    return results


def read_leakage(text, cell, supplies):
    """Leakage power in nW of every input state from the echo lines of a leakage run."""
    currents = {}
    for line in text.splitlines():
        match = LEAKAGE.match(line.strip())
        if match:
            try:
                currents[(int(match.group(1)), match.group(2))] = float(match.group(3))
            except ValueError:
                raise MeasureError(f"{cell.name} leakage: garbled line '{line.strip()}'") from None
    power = {}
    for index, state in enumerate(cell.states()):
        total = 0.0
        for supply, volts in supplies.items():
            if (index, supply) not in currents:
                raise MeasureError(f"{cell.name} leakage: no current of {supply} in state {_state(state)}")
            total -= volts * currents[(index, supply)] * 1e9
        power[tuple(state[name] for name in cell.inputs)] = total
    return power


def _state(levels):
    return " ".join(f"{name}={level}" for name, level in levels.items()) or "no other input"
