import functools
import itertools
import threading
from collections import defaultdict
from pathlib import Path

import numpy as np

from daslice import column as columns
from daslice import golden
from daslice import rules as rule_table
from daslice.characterize import cells as cell_views
from daslice.characterize import specify
from daslice.characterize.config import ConfigError
from daslice.characterize.deck import SLEW_LOWER, SLEW_UPPER

ROOT = Path(__file__).resolve().parent.parent
LIBRARIES = ROOT / "lib"
CORNERS = {                        # VDD Liberty, VDDL Liberty of the approximate slices
    "tt_025C_1v80": (LIBRARIES / "daslice__tt_025C_1v80.lib", LIBRARIES / "daslice_low__tt_025C_1v20.lib"),
    "ss_100C_1v60": (LIBRARIES / "daslice__ss_100C_1v60.lib", LIBRARIES / "daslice_low__ss_100C_1v08.lib"),
}
UNITS = {"time_unit": "1ns", "voltage_unit": "1V", "leakage_power_unit": "1nW", "capacitive_load_unit": "1 pf"}
SHARED = "VDD and VDDL"            # the level shifter's own energy, which its Liberty does not split
INPUT_SLEW_NS = golden.RAMP_NS * (SLEW_UPPER - SLEW_LOWER)

# The search's candidates: SEARCH_STARTS input states drawn from a fixed seed of their own, and from each of
# them every single-input change and one change to a second drawn state, which moves A, B and CIN together. The
# bench applies the SEARCH_PICKS changes of largest predicted sum skew and of longest predicted settle at each
# corner.
SEARCH_SEED = 20261221
SEARCH_STARTS = 1 << 14
SEARCH_PICKS = 2


class TimelineError(Exception):
    pass


# the generators that columns.rows() draws with are not made for two threads at once, should two searches run in
# threads of one process
_DRAWING = threading.Lock()


@functools.lru_cache(maxsize=1)
def _rules():
    # one table for every search, so that each cell is drawn once (columns.drawn keeps a canvas a table)
    return rule_table.load()


# LIBERTY

class Liberty:
    def __init__(self, path):
        self.path = Path(path)
        try:
            self.library = specify.parse(self.path)
        except specify.SpecifyError as error:
            raise TimelineError(str(error)) from None
        for name, expected in UNITS.items():
            values, line = self.library.attributes.get(name, ([], self.library.line))
            found = " ".join(value.strip() for value in values).lower()
            if found != expected.lower():
                raise TimelineError(f"{self.path}:{line}: {name} is '{found}', not {expected}")
        try:
            self.voltage = float(self.library.value("nom_voltage"))
        except (TypeError, ValueError):
            raise TimelineError(f"{self.path}: no nom_voltage") from None
        self.cells = {group.names[0]: group for group in self.library.children("cell") if group.names}
        self._tables = {}

    def cell(self, name):
        try:
            return self.cells[name]
        except KeyError:
            raise TimelineError(f"{self.path}: no cell {name}") from None

    def pin(self, cell, name):
        for group in self.cell(cell).children("pin"):
            if name in group.names:
                return group
        raise TimelineError(f"{self.path}: {cell} has no pin {name}")

    def capacitance(self, cell, name):
        """pF"""
        pin = self.pin(cell, name)
        try:
            return float(pin.value("capacitance"))
        except (TypeError, ValueError):
            raise TimelineError(f"{self.path}:{pin.line}: {cell} pin {name} has no capacitance") from None

    def power_pin(self, cell, name):
        pin = self.pin(cell, name)
        power = pin.value("related_power_pin")
        if not power:
            raise TimelineError(f"{self.path}:{pin.line}: {cell} pin {name} has no related_power_pin")
        return power

    def timing(self, cell, related, output):
        names = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
        return self._read(("timing", cell, related, output), lambda: specify.timing_tables(
            self.library, self.path, cell, related, output, names), f"no timing arc from {related} to {output}")

    def energy(self, cell, output, related):
        return self._read(("energy", cell, output, related), lambda: specify.power_tables(
            self.library, self.path, cell, output, related), f"no internal power of {output} from {related}")

    def input_energy(self, cell, pin):
        """The pin's own internal power, for edges that move no output, or None where the Liberty has none."""
        self.pin(cell, pin)
        return self._read(("input", cell, pin), lambda: specify.power_tables(self.library, self.path, cell, pin),
                          None)

    def _read(self, key, reader, missing):
        if key not in self._tables:
            try:
                self._tables[key] = reader()
            except specify.SpecifyError as error:
                raise TimelineError(str(error)) from None
        if self._tables[key] is None and missing:
            raise TimelineError(f"{self.path}: {key[1]} has {missing}")
        return self._tables[key]

    def leakage(self, cell, inputs):
        """{input levels in the order of inputs: nW} over every input state."""
        power = {}
        for group in self.cell(cell).children("leakage_power"):
            when, value = group.value("when"), group.value("value")
            levels = {}
            for term in (when or "").split("&"):
                term = term.strip()
                levels[term.lstrip("!")] = 0 if term.startswith("!") else 1
            if sorted(levels) != sorted(inputs):
                raise TimelineError(f"{self.path}:{group.line}: {cell} leakage when '{when}' does not name "
                                    f"exactly {', '.join(inputs)}")
            try:
                power[tuple(levels[name] for name in inputs)] = float(value)
            except (TypeError, ValueError):
                raise TimelineError(f"{self.path}:{group.line}: {cell} leakage when '{when}' has no value") from None
        if len(power) != 2 ** len(inputs):
            raise TimelineError(f"{self.path}: {cell} has leakage for {len(power)} of {2 ** len(inputs)} input states")
        return power


def value(table, slew, load, where):
    """A table at an input slew (ns) and output load (pF)."""
    point = {"input_net_transition": slew, "total_output_net_capacitance": load}
    for variable, index in table.axes:
        # An output that drives nothing, such as the unused carry of an AFA5 slice, is read at the grid's
        # smallest load because the tables stop there.
        if variable == "total_output_net_capacitance" and load < index[0]:
            point[variable] = index[0]
    try:
        return specify.lookup(table, point)
    except ValueError as error:
        raise TimelineError(f"{where}: {error}") from None


# A COLUMN'S INSTANCES

class Column:
    """The instances of a column with their cells, Liberty, supplies and loads at a corner."""

    def __init__(self, col, libraries, rules):
        main_path, low_path = libraries
        main = Liberty(main_path)
        low = Liberty(low_path) if col.dual else None
        self.col = col
        self.volts = {"VDD": main.voltage, "VDDL": low.voltage if low else None}
        with _DRAWING:
            self.layout, _ = columns.rows(col, rules)
        self.instances = [instance for row in self.layout for instance in row.instances if not instance.grids]
        self.views, self.libraries, self.supplies = {}, {}, {}
        try:
            for instance in self.instances:
                if instance.cell not in self.views:
                    self.views[instance.cell] = cell_views.read(instance.cell)
        except ConfigError as error:
            raise TimelineError(str(error)) from None
        for instance in self.instances:
            cell = self.views[instance.cell]
            rails = sorted({instance.nets[power] for power in cell.powers})
            self.libraries[instance.name] = low if cell.powers == ("VDD",) and rails == ["VDDL"] else main
            self.supplies[instance.name] = rails[0] if len(rails) == 1 else SHARED
        self.driven, self.fanout, self.loads = {}, defaultdict(list), defaultdict(float)
        for instance in self.instances:
            cell, liberty = self.views[instance.cell], self.libraries[instance.name]
            for pin in cell.outputs:
                self.driven[instance.nets[pin]] = instance
            for pin in cell.inputs:
                self.fanout[instance.nets[pin]].append((instance, pin))
                self.loads[instance.nets[pin]] += liberty.capacitance(instance.cell, pin)
        for port, direction in col.ports:
            if direction == "O":
                self.loads[port] += golden.LOAD_FF * 1e-3
        self._senses = {}

    def moves(self, instance, pin, output):
        key = instance.cell, pin, output
        if key not in self._senses:
            self._senses[key] = self.views[instance.cell].sense(pin, output) is not None
        return self._senses[key]

    def where(self, instance):
        return f"{self.libraries[instance.name].path}: {instance.name} ({instance.cell})"


# TIMELINE OF A CHANGE
# Every input of the change switches at once, at time 0 with the bench's slew. An output settles once a set of
# its inputs that fixes its new level has settled, so its last event is the least, over such sets, of the latest
# input event plus that input's Liberty delay to the new level (floating mode). An output that no changed input
# can move has no event. A sum that glitches after its last toggle is counted where a carry's event reaches it.

_LOGIC = {}                        # (cell, its functions, output): what _logic gives


def _logic(view, output):
    """(level of output by input state, which input sets fix it) for a cell; an input state is the number with
    bit k the level of input k, and a set is a mask over the inputs; also the sets that are the least to fix it in
    some state."""
    key = view.name, tuple(sorted(view.functions.items())), view.inputs, output
    if key not in _LOGIC:
        _LOGIC[key] = _truth(view, output)
    return _LOGIC[key]


def _truth(view, output):
    count = len(view.inputs)
    states = range(1 << count)
    level = np.array([view.value(output, {pin: state >> k & 1 for k, pin in enumerate(view.inputs)})
                      for state in states], dtype=np.int8)
    fixes = np.zeros((1 << count, 1 << count), dtype=bool)
    for subset in range(1 << count):
        for state in states:
            free = [k for k in range(count) if not subset >> k & 1]
            fixed = state & subset
            fixes[subset, state] = len({int(level[fixed | sum(bit << k for bit, k in zip(bits, free))])
                                        for bits in itertools.product((0, 1), repeat=len(free))}) == 1
    # A set that fixes the level only where a smaller set within it does too can never settle the output
    # sooner, and it comes later in the order of the masks, so predict() passes over it.
    needed = [subset for subset in range(1 << count) if any(
        fixes[subset, state] and not any(fixes[part, state] for part in range(subset) if part & subset == part)
        for state in states)]
    return level, fixes, needed


def predict(column, before, after):
    """(settle, skew) in ps of each change from word before to word after (arrays of golden state words, A, B
    and CIN, ISO low): the last predicted event of an output that the change toggles, and the latest less the
    earliest last event among the sums that it toggles (NaN where it toggles none)."""
    before, after = np.asarray(before, dtype=np.int64), np.asarray(after, dtype=np.int64)
    if before.shape != after.shape or before.ndim != 1 or not len(before):
        raise TimelineError("the changes need one before and one after word each")
    width = columns.BITS
    if np.any((before < 0) | (before >> (2 * width + 1) != 0) | (after < 0) | (after >> (2 * width + 1) != 0)):
        raise TimelineError(f"a state word lies outside 0 to {(1 << 2 * width + 1) - 1}")
    levels, times, slews, spread = {}, {}, {}, {}
    for name, place, _ in golden.pins(width):
        levels[name] = (before >> place & 1, after >> place & 1)
        times[name] = np.where(levels[name][0] != levels[name][1], 0.0, -np.inf)
        slews[name] = np.full(before.shape, INPUT_SLEW_NS)
    if column.col.dual:
        levels["ISO"] = (np.zeros_like(before), np.zeros_like(after))
        times["ISO"], slews["ISO"] = np.full(before.shape, -np.inf), np.full(before.shape, INPUT_SLEW_NS)
    for instance in column.instances:
        view, liberty = column.views[instance.cell], column.libraries[instance.name]
        nets = [instance.nets[pin] for pin in view.inputs]
        missing = [net for net in nets if net not in levels]
        if missing:
            raise TimelineError(f"{instance.name}: net {missing[0]} is used before its driver")
        state_before = sum(levels[net][0].astype(np.int64) << k for k, net in enumerate(nets))
        state_after = sum(levels[net][1].astype(np.int64) << k for k, net in enumerate(nets))
        for output in view.outputs:
            level, fixes, needed = _logic(view, output)
            out = instance.nets[output]
            rising = level[state_after] == 1
            arrive, leave = [], []
            for pin, net in zip(view.inputs, nets):
                if not column.moves(instance, pin, output):
                    arrive.append(np.full(before.shape, -np.inf))
                    leave.append(np.zeros(before.shape))
                    continue
                tables = liberty.timing(instance.cell, pin, output)
                # a net carries a few tens of distinct slews at most, so each table is read once for each of them
                if net not in spread:
                    spread[net] = np.unique(slews[net], return_inverse=True)
                distinct, back = spread[net]
                read = {name: np.array([value(tables[name], float(slew), column.loads[out], column.where(instance))
                                        for slew in distinct])[back]
                        for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
                arrive.append(times[net] + np.where(rising, read["cell_rise"], read["cell_fall"]))
                leave.append(np.where(rising, read["rise_transition"], read["fall_transition"]))
            settled, slew = np.full(before.shape, np.inf), np.full(before.shape, INPUT_SLEW_NS)
            for subset in needed:
                moment, edge = np.full(before.shape, -np.inf), np.full(before.shape, INPUT_SLEW_NS)
                for k in range(len(nets)):
                    if subset >> k & 1:
                        later = arrive[k] > moment
                        moment, edge = np.where(later, arrive[k], moment), np.where(later, leave[k], edge)
                sooner = fixes[subset][state_after] & (moment < settled)
                settled, slew = np.where(sooner, moment, settled), np.where(sooner, edge, slew)
            levels[out] = (level[state_before], level[state_after])
            if np.any((levels[out][0] != levels[out][1]) & ~np.isfinite(settled)):
                raise TimelineError(f"{instance.name}: {output} toggles with no event")
            times[out], slews[out] = settled, np.where(np.isfinite(settled), slew, INPUT_SLEW_NS)
    outputs = ["COUT", *(f"S[{bit}]" for bit in range(width))]
    missing = [port for port in outputs if port not in levels]
    if missing:
        raise TimelineError(f"{column.col.name}: no instance drives {', '.join(missing)}")
    toggled = {port: levels[port][0] != levels[port][1] for port in outputs}
    last = {port: np.where(toggled[port], times[port], -np.inf) for port in outputs}
    settle = np.max([last[port] for port in outputs], axis=0)
    sums = [port for port in outputs if port != "COUT"]
    latest = np.max([last[port] for port in sums], axis=0)
    earliest = np.min([np.where(toggled[port], times[port], np.inf) for port in sums], axis=0)
    with np.errstate(invalid="ignore"):
        skew = np.where(np.isfinite(latest), latest - earliest, np.nan)
    return np.where(np.isfinite(settle), settle, np.nan) * 1e3, skew * 1e3


# SEARCH

def candidates(seed=SEARCH_SEED, starts=SEARCH_STARTS, width=columns.BITS):
    """(before, after) state words of the search: from each drawn state, every single-input change in the
    order of golden.pins() and then the change to the second drawn state."""
    if starts < 1:
        raise TimelineError(f"{starts} start states")
    drawn = np.random.default_rng(seed).integers(0, 1 << (2 * width + 1), size=(starts, 2), dtype=np.int64)
    flips = np.int64(1) << np.array([place for _, place, _ in golden.pins(width)], dtype=np.int64)
    after = np.concatenate([drawn[:, :1] ^ flips, drawn[:, 1:]], axis=1)
    return np.repeat(drawn[:, 0], len(flips) + 1), after.reshape(-1)


def best(figures, count, skip=()):
    """Indices of the count largest figures, a tie going to the lower index; NaN is never picked, nor an index
    in skip."""
    figures = np.asarray(figures, dtype=float)
    if figures.ndim != 1:
        raise TimelineError("the figures must be one row")
    if count < 0:
        raise TimelineError(f"cannot pick {count} figures")
    order = np.lexsort((np.arange(len(figures)), -np.nan_to_num(figures, nan=-np.inf)))
    picked = []
    for index in order:
        if len(picked) == count or np.isnan(figures[index]):
            break
        if int(index) not in skip:
            picked.append(int(index))
    return picked


def search(name, nab, dual, applied=(), corners=None, rules=None, picks=SEARCH_PICKS, pairs=None):
    """The changes of largest predicted sum skew and of longest predicted settle at each corner, as
    golden.Change; a change in applied (pairs of golden.Vector) is passed over. pairs replaces the candidates."""
    kind = {table: kind for kind, table in golden.KINDS.items()}.get(name)
    if nab and kind is None:
        raise TimelineError(f"{name} is not the adder of a column kind")
    try:
        col = columns.column(kind, nab, nominal=not dual) if nab else columns.column(None, 0)
    except columns.ColumnError as error:
        raise TimelineError(str(error)) from None
    if name != "CMA" and not nab:
        raise TimelineError(f"the exact column has no {name} bits")
    before, after = candidates() if pairs is None else _words(pairs)
    rules = rules or _rules()
    skip = _indices(before, after, {(first.word(), second.word()) for first, second in applied})
    found, keys = [], set()
    for libraries in (corners or CORNERS).values():
        settle, skew = predict(Column(col, libraries, rules), before, after)
        for phase, figures in (("search_skew", skew), ("search_settle", settle)):
            for index in best(figures, picks, skip):
                key = int(before[index]), int(after[index])
                if key not in keys:
                    keys.add(key)
                    found.append(golden.Change(phase, golden.Vector.of(key[0]), golden.Vector.of(key[1])))
    return tuple(found)


def _words(pairs):
    """(before, after) arrays of candidate (before, after) state words; anything but pairs of integers fails."""
    pairs = list(pairs)
    if not pairs or any(not isinstance(pair, (tuple, list)) or len(pair) != 2
                        or any(isinstance(word, bool) or not isinstance(word, (int, np.integer)) for word in pair)
                        for pair in pairs):
        raise TimelineError(f"garbled candidate among {pairs[:3]!r}: each must be two state words")
    return np.array([pair[0] for pair in pairs], dtype=np.int64), np.array([pair[1] for pair in pairs], dtype=np.int64)


def _indices(before, after, taken):
    """Indices of the candidates that are one of the taken (before, after) word pairs."""
    indices = set()
    for first, second in taken:
        indices.update(int(index) for index in np.nonzero((before == first) & (after == second))[0])
    return indices
