#!/usr/bin/env python3
import argparse
import heapq
import sys
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from daslice import column as columns  # noqa: E402
from daslice import golden  # noqa: E402
from daslice import rules as rule_table  # noqa: E402
from daslice import timeline  # noqa: E402
from daslice.timeline import CORNERS, INPUT_SLEW_NS, SHARED, Liberty, value  # noqa: E402

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import results as bench_results  # noqa: E402
from bench import LOAD_FF, PERIOD_NS, RAMP_NS  # noqa: E402

# The Liberty reader, the column's instances and the corners' Liberty are daslice.timeline's, which the bench's
# search for its worst changes shares; its errors are this module's.
HandcalcError = timeline.TimelineError

# Bench figure over hand figure. The logic count of energy leaves out glitches and wiring, which only add to the
# bench's figure, so its band starts at 1.
SKEW_BAND = (0.97, 1.03)
ENERGY_BAND = (1.0, 1.8)


def check(label, bench, hand, band):
    """A problem where the bench figure over the hand figure lies outside band, else None."""
    if hand <= 0:
        return f"{label}: the hand figure is {hand:.6g}"
    ratio = bench / hand
    if not band[0] <= ratio <= band[1]:
        return f"{label}: bench {bench:.6g} over hand {hand:.6g} is {ratio:.3f}, outside {band[0]} to {band[1]}"
    return None


# SUM SKEW OF THE EXACT COLUMN

@dataclass(frozen=True)
class Chain:
    direction: str                 # of the carries
    stages_ps: tuple               # CIN to COUT of bits 0 to 6, each into the next slice's CIN
    first_ps: float                # CIN to S of bit 0 into LOAD_FF
    last_ps: float                 # CIN to S of bit 7, driven by the slew of bit 6's COUT

    @property
    def settle_ps(self):
        return sum(self.stages_ps) + self.last_ps

    @property
    def skew_ps(self):
        return self.settle_ps - self.first_ps


def chain(liberty, direction):
    """The exact column's longest chain (CIN changing with A = 255, B = 0) stage by stage from a Liberty.

    With A xor B = 1 in every bit the sums move against the carries."""
    longest = golden.longest_chain("CMA", 0)
    a, b, _ = longest.low
    if (longest.pin, longest.bit, longest.length, a ^ b) != ("CIN", 0, columns.BITS, (1 << columns.BITS) - 1):
        raise HandcalcError(f"the exact column's longest chain starts at {longest.pin}, not CIN through every bit")
    if direction not in ("rise", "fall"):
        raise HandcalcError(f"carries {direction}: a chain rises or falls")
    if not isinstance(liberty, Liberty):
        liberty = Liberty(liberty)
    carry = liberty.timing(columns.EXACT, "CIN", "COUT")
    total = liberty.timing(columns.EXACT, "CIN", "S")
    cin = liberty.capacitance(columns.EXACT, "CIN")
    against = "fall" if direction == "rise" else "rise"
    load = LOAD_FF * 1e-3
    where = f"{liberty.path}: {columns.EXACT}"
    first = value(total[f"cell_{against}"], INPUT_SLEW_NS, load, where)
    stages, slew = [], INPUT_SLEW_NS
    for _ in range(columns.BITS - 1):
        stages.append(value(carry[f"cell_{direction}"], slew, cin, where) * 1e3)
        slew = value(carry[f"{direction}_transition"], slew, cin, where)
    last = value(total[f"cell_{against}"], slew, load, where)
    return Chain(direction, tuple(stages), first * 1e3, last * 1e3)


# ENERGY PER ADDITION

@dataclass
class ColumnEnergy:
    column: str
    corner: str
    delays: str                    # logic, inertial or transport
    adds: int
    parts: dict = field(default_factory=lambda: defaultdict(float))    # (supply, kind): fJ over every add
    output_edges: int = 0          # output transitions, each priced by one arc or the mean of several
    input_edges: int = 0           # input transitions that move no output, priced by the pin's own table
    unpriced_edges: int = 0        # input transitions that move no output and have no table of their own

    def supply(self, name, kind=None):
        """fJ per addition."""
        return sum(energy for (supply, part), energy in self.parts.items()
                   if supply == name and kind in (None, part)) / self.adds

    @property
    def total(self):
        return sum(self.parts.values()) / self.adds


def random_sequence(vectors):
    """The vector before the first random addition, then the random additions."""
    timed = vectors.timed()
    first = next(index for index, (phase, _) in enumerate(timed) if phase == "random")
    if first == 0 or [vector for _, vector in timed[first:]] != list(vectors.random):
        raise HandcalcError("the random additions are not the last vectors of the bench")
    return [vector for _, vector in timed[first - 1:]]


def net_levels(vectors, layout, vector):
    """Level of every net of the column from the golden model: the slices' outputs from their Table 1 rows, the
    level shifters' and isolation cells' from their data inputs."""
    if vector.iso:
        raise HandcalcError("the energy count runs with ISO low")
    entries = golden.slice_rows(vectors.name, vectors.nab, vector.a, vector.b, vector.cin)
    level = {f"A[{bit}]": vector.a >> bit & 1 for bit in range(columns.BITS)}
    level.update({f"B[{bit}]": vector.b >> bit & 1 for bit in range(columns.BITS)})
    level.update({"CIN": vector.cin, "ISO": 0})
    for row in layout:
        for instance in row.instances:
            if instance.grids:
                continue
            nets = instance.nets
            if instance.cell in golden.CELLS:
                entry = int(entries[row.bit])
                seen = (level[nets["A"]], level[nets["B"]], level[nets["CIN"]] if "CIN" in nets else entry & 1)
                if seen != (entry >> 2 & 1, entry >> 1 & 1, entry & 1):
                    raise HandcalcError(f"{instance.name}: the golden row {entry:03b} of bit {row.bit} is not "
                                        "the levels of its input nets")
                level[nets["COUT"]], level[nets["S"]] = golden.TABLES[golden.CELLS[instance.cell]][entry]
            elif instance.cell == columns.SHIFTER:
                level[nets["X"]] = level[nets["A"]]
            elif instance.cell == columns.ISOLATION:
                level[nets["X"]] = level[nets["A"]] & (1 - level[nets["ISO"]])
            else:
                raise HandcalcError(f"{instance.name}: no logic for cell {instance.cell}")
    word = vectors.expected(vector)
    ports = {f"S[{bit}]": word >> bit & 1 for bit in range(columns.BITS)}
    ports["COUT"] = word >> columns.BITS & 1
    for port, expected in ports.items():
        if level[port] != expected:
            raise HandcalcError(f"({vector.a}, {vector.b}, CIN {vector.cin}): {port} is {level[port]} from the "
                                f"slices and {expected} from golden.ripple")
    return level


class _Column(timeline.Column):
    """The instances of a column with their cells, Liberty, supplies and loads at a corner, priced."""

    def price_output(self, result, instance, output, rising, causes):
        """Adds one output transition, priced by the mean over causes [(pin, input slew)]; returns its slew."""
        liberty, net = self.libraries[instance.name], instance.nets[output]
        edge = "rise" if rising else "fall"
        energies, slews = [], []
        for pin, slew in causes:
            tables = liberty.energy(instance.cell, output, pin)
            energies.append(value(tables[f"{edge}_power"], slew, self.loads[net], self.where(instance)))
            tables = liberty.timing(instance.cell, pin, output)
            slews.append(value(tables[f"{edge}_transition"], slew, self.loads[net], self.where(instance)))
        result.parts[self.supplies[instance.name], "internal"] += sum(energies) / len(energies) * 1e3
        if rising:
            rail = instance.nets[liberty.power_pin(instance.cell, output)]
            result.parts[rail, "load"] += self.loads[net] * self.volts[rail] ** 2 * 1e3
        result.output_edges += 1
        return sum(slews) / len(slews)

    def price_input(self, result, instance, pin, rising, slew):
        """Adds an input transition that moves no output."""
        tables = self.libraries[instance.name].input_energy(instance.cell, pin)
        if tables is None:
            result.unpriced_edges += 1
            return
        table = tables["rise_power" if rising else "fall_power"]
        result.parts[self.supplies[instance.name], "internal"] += value(table, slew, 0.0, self.where(instance)) * 1e3
        result.input_edges += 1

    def leak(self, result, state):
        for instance in self.instances:
            cell = self.views[instance.cell]
            leakage = self.libraries[instance.name].leakage(instance.cell, cell.inputs)
            power = leakage[tuple(state[instance.nets[pin]] for pin in cell.inputs)]
            result.parts[self.supplies[instance.name], "leakage"] += power * PERIOD_NS * 1e-3


def energy(name, corner, delays="logic", rules=None, libraries=None):
    """Energy of one column per random addition of the bench at a corner, by supply and kind.

    delays "logic" counts the transitions between the golden model's levels of one addition and the next.
    "inertial" and "transport" run the addition through the Liberty's delays instead, and count the glitches
    that a cell with that kind of delay would pass. libraries replaces the corner's VDD and VDDL Liberty."""
    try:
        col = columns.parse(columns.PREFIX + name)
    except columns.ColumnError as error:
        raise HandcalcError(str(error)) from None
    if corner not in CORNERS:
        raise HandcalcError(f"corner '{corner}' is not one of {', '.join(CORNERS)}")
    if delays not in ("logic", "inertial", "transport"):
        raise HandcalcError(f"delays '{delays}' are not logic, inertial or transport")
    column = _Column(col, libraries or CORNERS[corner], rules or rule_table.load())
    vectors = golden.bench_vectors(golden.KINDS[col.kind] if col.nab else "CMA", col.nab, col.dual)
    states = [net_levels(vectors, column.layout, vector) for vector in random_sequence(vectors)]
    result = ColumnEnergy(name, corner, delays, len(states) - 1)
    for before, after in zip(states, states[1:]):
        if delays == "logic":
            _logic(column, before, after, result)
        else:
            _timed(column, before, after, result, delays == "inertial")
        column.leak(result, after)
    return result


def _logic(column, before, after, result):
    slews = {}

    def slew_of(instance, pin):
        net = instance.nets[pin]
        if net not in column.driven:
            return INPUT_SLEW_NS
        if net not in slews:
            raise HandcalcError(f"{instance.name}: net {net} is used before its driver is counted")
        return slews[net]

    for instance in column.instances:
        cell, nets = column.views[instance.cell], instance.nets
        changed = [pin for pin in cell.inputs if before[nets[pin]] != after[nets[pin]]]
        charged = set()
        for output in cell.outputs:
            if before[nets[output]] == after[nets[output]]:
                continue
            causes = [pin for pin in changed if column.moves(instance, pin, output)]
            if not causes:
                raise HandcalcError(f"{instance.name}: {output} changes and no input that moves it does")
            # The carry arrives after the operands, so an output is priced by the arcs from the inputs that other
            # cells drive when any of those changed, and by the mean of the column inputs' arcs otherwise.
            causes = [pin for pin in causes if nets[pin] in column.driven] or causes
            slews[nets[output]] = column.price_output(result, instance, output, after[nets[output]] == 1,
                                                      [(pin, slew_of(instance, pin)) for pin in causes])
            charged.update(causes)
        for pin in changed:
            if pin not in charged:
                column.price_input(result, instance, pin, after[nets[pin]] == 1, slew_of(instance, pin))


def _timed(column, before, after, result, inertial):
    """One addition as an event run with the Liberty's delays at each edge's slew and load."""
    level, slews = dict(before), {}
    queue, pending, cancelled, order = [], defaultdict(dict), set(), 0
    for net in level:
        if net not in column.driven and before[net] != after[net]:
            order += 1
            heapq.heappush(queue, (RAMP_NS / 2, order, net, after[net], None))
    while queue:
        moment, number, net, new, cause = heapq.heappop(queue)
        if number in cancelled:
            continue
        pending[net].pop(number, None)
        if level[net] == new:
            continue
        level[net] = new
        if cause is None:
            slews[net] = INPUT_SLEW_NS
        else:
            instance, pin, output, slew = cause
            slews[net] = column.price_output(result, instance, output, new == 1, [(pin, slew)])
        for instance, pin in column.fanout[net]:
            cell, liberty = column.views[instance.cell], column.libraries[instance.name]
            state = {name: level[instance.nets[name]] for name in cell.inputs}
            scheduled = False
            for output in cell.outputs:
                if not column.moves(instance, pin, output):
                    continue
                target, out = cell.value(output, state), instance.nets[output]
                edge = "rise" if target else "fall"
                delay = value(liberty.timing(instance.cell, pin, output)[f"cell_{edge}"], slews[net],
                              column.loads[out], column.where(instance))
                # Inertial delay drops every pending change of the output, as a pulse shorter than the cell's
                # delay never leaves it. Transport delay drops only those due at or after the new one.
                for waiting, (due, _) in list(pending[out].items()):
                    if inertial or due >= moment + delay:
                        cancelled.add(waiting)
                        del pending[out][waiting]
                latest = max(pending[out], key=lambda waiting: (pending[out][waiting][0], waiting), default=None)
                projected = level[out] if latest is None else pending[out][latest][1]
                if target != projected:
                    order += 1
                    pending[out][order] = (moment + delay, target)
                    heapq.heappush(queue, (moment + delay, order, out, target, (instance, pin, output, slews[net])))
                    scheduled = True
            if not scheduled:
                column.price_input(result, instance, pin, new == 1, slews[net])
    wrong = sorted(net for net in after if level[net] != after[net])
    if wrong:
        raise HandcalcError(f"the event run ends with {', '.join(wrong)} off the golden levels")


# REPORT

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 benches/columns/handcalc.py")
    parser.add_argument("--results", type=Path, default=bench_results.TABLE, help="the column bench's results table")
    parser.add_argument("--energy", nargs="*", default=["exact", "afa5_nab4"], help="columns, without daslice_rca8_")
    parser.add_argument("--corner", choices=list(CORNERS), help="only this corner")
    args = parser.parse_args(argv)
    corners = [args.corner] if args.corner else list(CORNERS)
    try:
        rows = bench_results.read_table(args.results)[0] if args.results.exists() else []

        def beside(name, corner, key, hand):
            try:
                bench = bench_results.figure(rows, name, corner, key)
            except bench_results.ResultsError:
                return ""
            return f", bench {bench:g}, ratio {bench / hand:.3f}"

        for corner in corners:
            for direction in ("rise", "fall"):
                found = chain(CORNERS[corner][0], direction)
                stages = " ".join(f"{stage:.1f}" for stage in found.stages_ps)
                print(f"exact {corner}, carries {direction}: stages {stages}, S[0] {found.first_ps:.1f}, "
                      f"S[7] {found.last_ps:.1f}, settle {found.settle_ps:.1f}, sum_skew_ps {found.skew_ps:.1f}"
                      + beside("exact", corner, "chain_skew_ps", found.skew_ps))
        rules = rule_table.load()
        for name in args.energy:
            for corner in corners:
                for delays in ("logic", "inertial", "transport"):
                    found = energy(name, corner, delays, rules)
                    parts = ", ".join(f"{supply} {found.supply(supply):.1f}" for supply in ("VDD", "VDDL", SHARED))
                    print(f"{name} {corner}, {delays}: energy_fj {found.total:.1f} ({parts}), "
                          f"{found.output_edges} output edges, {found.input_edges} input edges, "
                          f"{found.unpriced_edges} unpriced" + beside(name, corner, "energy_fj", found.total))
    except (HandcalcError, bench_results.ResultsError) as error:
        print(f"handcalc: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
