import argparse
import functools
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
REPORT = ROOT / "doc" / "error_metrics.rst"
WIDTH = 8                                  # bits of the ripple-carry adder
NABS = (1, 2, 3, 4)


class ModelError(ValueError):
    pass


# TABLE 1 OF THE APPROXIMATE ARITHMETIC PAPER
# CS columns, rows A B CIN = 000 to 111, carry first. Copied from the paper as data; every later
# figure is computed from these strings and nothing else.

TABLE_1 = {
    "CMA":  "00 01 01 10 01 10 10 11",
    "AMA1": "00 01 10 10 00 10 10 11",
    "AMA2": "01 01 01 10 01 10 10 10",
    "AMA3": "01 01 10 10 01 10 10 10",
    "VAFA": "00 01 01 10 01 10 01 10",
    "NFAx": "01 10 01 10 01 10 11 11",
    "TGA2": "00 01 10 10 10 10 10 11",
    "LOA":  "00 00 01 01 01 01 11 11",
    "AFA1": "01 01 01 01 01 10 10 10",
    "AFA2": "00 00 01 11 01 11 11 11",
    "AFA3": "00 00 01 01 01 11 11 11",
    "AFA4": "00 01 01 01 01 01 10 11",
    "AFA5": "01 01 01 01 01 01 10 10",
    "AFA6": "00 01 01 01 01 11 10 11",
}

# ER, MRED and NMED as Table 1 prints them
PAPER_1BIT = {
    "AMA1": (0.25, 0.25, 0.083), "AMA2": (0.25, 0.167, 0.083), "AMA3": (0.375, 0.292, 0.125),
    "VAFA": (0.25, 0.104, 0.083), "NFAx": (0.375, 0.312, 0.125), "TGA2": (0.25, 0.25, 0.083),
    "LOA": (0.5, 0.312, 0.125), "AFA1": (0.375, 0.229, 0.125), "AFA2": (0.5, 0.312, 0.167),
    "AFA3": (0.5, 0.312, 0.167), "AFA4": (0.25, 0.125, 0.083), "AFA5": (0.5, 0.292, 0.167),
    "AFA6": (0.25, 0.125, 0.083),
}

# Table 2 and equations 1 to 3, as functions of bits a, b, c: (source, carry, sum)
EQUATIONS = {
    "CMA":  ("full adder", lambda a, b, c: (a & b) | (a & c) | (b & c), lambda a, b, c: a ^ b ^ c),
    "AMA1": ("Table 2", lambda a, b, c: (a & c) | b, lambda a, b, c: (1 - (a ^ b)) & c),
    "AMA2": ("Table 2", lambda a, b, c: ((a | b) & c) | (a & b), lambda a, b, c: 1 - (((a | b) & c) | (a & b))),
    "AMA3": ("Table 2", lambda a, b, c: (a & c) | b, lambda a, b, c: 1 - ((a & c) | b)),
    "VAFA": ("Table 2", lambda a, b, c: (a | b) & c, lambda a, b, c: (a | b) ^ c),
    # the text copy prints the sum as (not not AB) Cin, which misses rows 000 and 110 of Table 1;
    # the outer bar spans the whole product, not (not AB and Cin), which gives all eight rows
    "NFAx": ("Table 2", lambda a, b, c: 1 - ((1 - (a & b)) & (1 - c)), lambda a, b, c: 1 - ((1 - (a & b)) & c)),
    "TGA2": ("Table 2", lambda a, b, c: a | b, lambda a, b, c: (1 - (a ^ b)) & c),
    "LOA":  ("Table 2", lambda a, b, c: a & b, lambda a, b, c: a | b),
    "AFA1": ("Table 2", lambda a, b, c: a & (b | c), lambda a, b, c: 1 - (a & (b | c))),
    "AFA2": ("Table 2", lambda a, b, c: ((a | b) & c) | (a & b), lambda a, b, c: a | b),
    "AFA3": ("Table 2", lambda a, b, c: a & (b | c), lambda a, b, c: a | b),
    "AFA4": ("equation 1", lambda a, b, c: a & b, lambda a, b, c: (a ^ b) | c),
    "AFA5": ("equation 2", lambda a, b, c: a & b, lambda a, b, c: 1 - (a & b)),
    "AFA6": ("equation 3", lambda a, b, c: a & (b | c), lambda a, b, c: (a ^ b) | c),
}

# the library's slices and the Table 1 adder each one implements
CELLS = {
    "daslice_cma": "CMA", "daslice_afa4": "AFA4", "daslice_afa5": "AFA5", "daslice_afa6": "AFA6",
    "daslice_ama1": "AMA1", "daslice_loa": "LOA",
}
KINDS = {"afa4": "AFA4", "afa5": "AFA5", "afa6": "AFA6", "ama1": "AMA1", "loa": "LOA"}


def parse_column(name, text):
    """Eight (carry, sum) rows from a CS column; anything but eight two-bit entries fails."""
    if not isinstance(text, str):
        raise ModelError(f"{name}: the CS column must be text, got {text!r}")
    entries = text.split()
    if len(entries) != 8:
        raise ModelError(f"{name}: the CS column has {len(entries)} rows, not 8")
    rows = []
    for index, entry in enumerate(entries):
        if len(entry) != 2 or set(entry) - {"0", "1"}:
            raise ModelError(f"{name}: row {index:03b} reads {entry!r}, not two bits")
        rows.append((int(entry[0]), int(entry[1])))
    return tuple(rows)


def check_equations(name, rows):
    source, carry, total = EQUATIONS[name]
    for index, (cout, s) in enumerate(rows):
        a, b, c = index >> 2 & 1, index >> 1 & 1, index & 1
        if (carry(a, b, c), total(a, b, c)) != (cout, s):
            raise ModelError(f"{name}: row {index:03b} of Table 1 is {cout}{s}, "
                             f"but {source} gives {carry(a, b, c)}{total(a, b, c)}")


def load(columns=None):
    columns = TABLE_1 if columns is None else columns
    missing = sorted(set(EQUATIONS) - set(columns))
    if missing:
        raise ModelError(f"Table 1 has no column for {', '.join(missing)}")
    tables = {}
    for name, text in columns.items():
        if name not in EQUATIONS:
            raise ModelError(f"{name}: no equation to check its column against")
        tables[name] = parse_column(name, text)
        check_equations(name, tables[name])
    exact = tuple((((i >> 2) + (i >> 1 & 1) + (i & 1)) >> 1, ((i >> 2) + (i >> 1) + i) & 1) for i in range(8))
    if tables["CMA"] != exact:
        raise ModelError("CMA: the exact column is not a full adder")
    return tables


TABLES = load()


# ERROR METRICS

def metrics(exact, approximate, greatest):
    """ER, MRED, NMED, worst-case error and mean squared error of approximate against exact results.

    A relative error distance where the exact result is 0 and the approximate one is not is taken
    as 1, the convention of the approximate arithmetic paper."""
    exact = np.asarray(exact, dtype=np.int64)
    approximate = np.asarray(approximate, dtype=np.int64)
    if exact.shape != approximate.shape or exact.size == 0:
        raise ModelError("exact and approximate results must be non-empty and of one length")
    if greatest <= 0:
        raise ModelError(f"the greatest exact result must be positive, got {greatest}")
    distance = np.abs(approximate - exact)
    relative = np.where(exact == 0, (distance > 0).astype(float), distance / np.maximum(exact, 1))
    return {
        "er": float(np.mean(distance > 0)),
        "mred": float(np.mean(relative)),
        "nmed": float(np.mean(distance)) / greatest,
        "wce": int(np.max(distance)),
        "mse": float(np.mean(distance.astype(float) ** 2)),
    }


def one_bit(name, tables=None):
    rows = (tables or TABLES)[name]
    exact = [2 * c + s for c, s in TABLES["CMA"]]
    return metrics(exact, [2 * c + s for c, s in rows], greatest=3)


def ripple(name, nab, a, b, cin=0, iso=False, tables=None, width=WIDTH):
    """Result of the ripple-carry adder of width bits with the approximate adder in its nab low bits.

    With iso, the low sums are 0 and the carry into bit nab is 0, as a dual-supply column gives
    with ISO high."""
    if width < 1:
        raise ModelError(f"an adder of {width} bits has no rows")
    if not 0 <= nab <= width:
        raise ModelError(f"NAB {nab} is outside 0 to {width}")
    if iso and nab == 0:
        raise ModelError("a column without approximate bits has no isolated mode")
    rows = np.array((tables or TABLES)[name])
    exact_rows = np.array(TABLES["CMA"])
    a, b = np.asarray(a, dtype=np.int64), np.asarray(b, dtype=np.int64)
    carry = np.broadcast_to(np.asarray(cin, dtype=np.int64), a.shape).copy()
    result = np.zeros_like(a)
    if iso:
        carry[...] = 0
    for bit in range(width):
        index = (a >> bit & 1) * 4 + (b >> bit & 1) * 2 + carry
        table = rows if bit < nab else exact_rows
        if iso and bit < nab:
            continue
        result |= table[index, 1] << bit
        carry = table[index, 0]
    return result | carry << width


# LONGEST CARRY CHAIN

@dataclass(frozen=True)
class Chain:
    pin: str                               # A[i], B[i] or CIN
    bit: int                               # first carry of the chain
    length: int                            # consecutive carries that toggle
    low: tuple                             # (a, b, cin) with the first carry low
    high: tuple                            # the same with the pin changed and the first carry high

    def rising(self):
        return self.low, self.high

    def falling(self):
        return self.high, self.low


def carries(name, nab, a, b, cin=0, width=WIDTH, tables=None):
    """Carry out of every bit, last axis from bit 0, with the approximate adder in the nab low bits."""
    if not 0 <= nab <= width:
        raise ModelError(f"NAB {nab} is outside 0 to {width}")
    rows = np.array((tables or TABLES)[name])
    exact_rows = np.array(TABLES["CMA"])
    a, b = np.asarray(a, dtype=np.int64), np.asarray(b, dtype=np.int64)
    carry = np.broadcast_to(np.asarray(cin, dtype=np.int64), a.shape)
    result = []
    for bit in range(width):
        index = (a >> bit & 1) * 4 + (b >> bit & 1) * 2 + carry
        carry = (rows if bit < nab else exact_rows)[index, 0]
        result.append(carry.astype(np.int8))
    return np.stack(result, axis=-1)


def propagates(name, nab, a, b, width=WIDTH, tables=None):
    """Whether each bit's carry out follows its carry-in at these operands, last axis from bit 0."""
    rows = np.array((tables or TABLES)[name])
    exact_rows = np.array(TABLES["CMA"])
    a, b = np.asarray(a, dtype=np.int64), np.asarray(b, dtype=np.int64)
    result = []
    for bit in range(width):
        table = rows if bit < nab else exact_rows
        index = (a >> bit & 1) * 4 + (b >> bit & 1) * 2
        result.append(table[index, 0] != table[index + 1, 0])
    return np.stack(result, axis=-1)


def pins(width=WIDTH):
    """(name, place in the state word, bit) of every input, CIN first and then A before B bit by bit.

    A state word holds A in its low bits, B above it and CIN on top."""
    order = [("CIN", 2 * width, 0)]
    for bit in range(width):
        order += [(f"A[{bit}]", bit, bit), (f"B[{bit}]", width + bit, bit)]
    return order


def longest_chain(name, nab, width=WIDTH, tables=None):
    """The single-input change that toggles the most consecutive carries from the changed bit on.

    Every start state and every input is tried. A tie goes to the input that comes first in pins(), and
    then to the lowest start word among those in which the first carry rises."""
    words = np.arange(1 << (2 * width + 1), dtype=np.int64)
    mask = (1 << width) - 1
    carry = carries(name, nab, words & mask, words >> width & mask, words >> 2 * width, width, tables)
    best = None
    for pin, place, bit in pins(width):
        changed = words ^ (1 << place)
        toggled = carry[:, bit:] != carry[changed, bit:]
        length = np.logical_and.accumulate(toggled, axis=1).sum(axis=1)
        length[carry[:, bit] == 1] = 0
        start = int(np.argmax(length))
        if length[start] and (best is None or length[start] > best[0]):
            best = int(length[start]), pin, bit, start, int(changed[start])
    if best is None:
        raise ModelError(f"{name} at NAB {nab}: no single-input change toggles a carry")
    length, pin, bit, low, high = best
    state = lambda word: (word & mask, word >> width & mask, word >> 2 * width)
    return Chain(pin, bit, length, state(low), state(high))


@dataclass(frozen=True)
class Change:
    phase: str                             # the bench's name of the edge: path_..., search_skew or search_settle
    before: "Vector"
    after: "Vector"


def longest_path(name, nab, cin, rising, both, highest=False, width=WIDTH, tables=None):
    """The change with CIN held at cin that toggles the most consecutive carries, started by one operand bit.

    With both, the other operand changes too, in every bit from the start to the one below the top, so both
    operands change at once and the top sum still follows its carry-in. rising gives the first carry's
    direction. A tie goes to the operand pin that comes first in pins(), and then to the lowest start word, or
    with highest to the highest, which in the exact part has the other operand high where the carries propagate.
    Returns (Change, length), or None where no such change toggles a carry."""
    return _longest_path(_operand_carries(name, nab, cin, width, tables), cin, rising, both, highest, width)


def _operand_carries(name, nab, cin, width, tables):
    """The carries of every operand state (A in the low bits) with CIN held at cin, whether each one follows its
    carry-in, and room for the run lengths that _longest_path finds from them."""
    mask = (1 << width) - 1
    operands = np.arange(1 << (2 * width), dtype=np.int64)
    return {"carry": carries(name, nab, operands & mask, operands >> width & mask, cin, width, tables),
            "follows": propagates(name, nab, operands & mask, operands >> width & mask, width, tables),
            "runs": {}}


def _runs(carry, follows, changed, bit, end):
    """For every start state, how many carries from bit up to below end toggle in a row when the state becomes
    changed: above the first each carry must follow its carry-in in the new state, so that it ripples."""
    toggled = (carry[:, bit:end] != carry[changed, bit:end]) & (follows[changed, bit:end]
                                                                | (np.arange(bit, end) == bit))
    return np.logical_and.accumulate(toggled, axis=1).sum(axis=1)


def _longest_path(found, cin, rising, both, highest, width):
    carry, follows = found["carry"], found["follows"]
    mask = (1 << width) - 1
    operands = np.arange(1 << (2 * width), dtype=np.int64)
    best = None
    for pin, place, bit in pins(width)[1:]:
        other = width if place < width else 0
        flips = 1 << place
        if both:
            flips |= sum(1 << (other + k) for k in range(bit, width - 1))
            if flips == 1 << place:
                continue
        changed = operands ^ flips
        if flips not in found["runs"]:
            found["runs"][flips] = _runs(carry, follows, changed, bit, width)
        length = found["runs"][flips].copy()
        length[carry[:, bit] == (1 if rising else 0)] = 0
        start = len(length) - 1 - int(np.argmax(length[::-1])) if highest else int(np.argmax(length))
        if length[start] and (best is None or length[start] > best[0]):
            best = int(length[start]), start, int(changed[start])
    if best is None:
        return None
    length, first, second = best
    phase = f"path_cin{cin}{'_both' if both else ''}_{'rise' if rising else 'fall'}{'_high' if highest else ''}"
    vector = lambda word: Vector(word & mask, word >> width & mask, cin)
    return Change(phase, vector(first), vector(second)), length


def longest_paths(name, nab, width=WIDTH, tables=None):
    """The bench's longest-path changes: with CIN held at 1 and then at 0, one operand bit changing and then both
    operands at once, from the lowest and then the highest start word, carries falling and then rising. A change
    found twice is kept once."""
    paths = []
    for cin in (1, 0):
        found = _operand_carries(name, nab, cin, width, tables)
        for both in (False, True):
            for highest in (False, True):
                for rising in (False, True):
                    path = _longest_path(found, cin, rising, both, highest, width)
                    if path and (path[0].before, path[0].after) not in [(old.before, old.after) for old in paths]:
                        paths.append(path[0])
    return tuple(paths)


def top_paths(name, nab, width=WIDTH, tables=None):
    """The bench's changes that toggle a top operand bit together with the start of the longest carry run that
    stops below the top bit, so that the top sum follows its own operand at once and the sum where the run ends
    comes last.

    A run counts as in longest_path, and the carry into the top bit must not move. Its start pin is CIN or an
    operand bit below the top; the pins whose runs reach highest are kept, and of those the ones at the lowest
    bit. For each such pin, with A and then B of the top bit: the change from the lowest start word with the
    first carry rising and the top bit low, its reverse, and the same two from the lowest start word with the
    top bit high."""
    top = width - 1
    mask = (1 << width) - 1
    words = np.arange(1 << (2 * width + 1), dtype=np.int64)
    carry = carries(name, nab, words & mask, words >> width & mask, words >> 2 * width, width, tables)
    follows = propagates(name, nab, words & mask, words >> width & mask, width, tables)
    found = {}
    for pin, place, bit in pins(width):
        if bit == top:
            continue
        for top_pin, top_place, _ in pins(width)[-2:]:
            changed = words ^ (1 << place) ^ (1 << top_place)
            length = _runs(carry, follows, changed, bit, top)
            length[(carry[:, bit] == 1) | (carry[:, top - 1] != carry[changed, top - 1])] = 0
            if length.max():
                # the top bit moves no carry below it, so the lowest start word, whose top bit is low, with that
                # bit set is the lowest of the longest runs with the top bit high
                start = int(np.argmax(length))
                low, high = int(words[start]), int(changed[start])
                found[pin, top_pin] = bit, bit + int(length.max()), [(low, high), (low | 1 << top_place,
                                                                                  high ^ 1 << top_place)]
    if not found:
        return ()
    reach = max(end for _, end, _ in found.values())
    lowest = min(bit for bit, end, _ in found.values() if end == reach)
    changes = []
    for (pin, top_pin), (bit, end, starts) in found.items():
        if (bit, end) != (lowest, reach):
            continue
        label = f"path_top_{pin}_{top_pin}".lower().replace("[", "").replace("]", "")
        for (low, high), suffix in zip(starts, ("", "_high")):
            changes.append(Change(f"{label}_rise{suffix}", Vector.of(low, width), Vector.of(high, width)))
            changes.append(Change(f"{label}_fall{suffix}", Vector.of(high, width), Vector.of(low, width)))
    return tuple(changes)


def outputs(name, nab, a, b, cin):
    """Levels of S[0] to S[7] and COUT from the golden model, by port name."""
    result = int(ripple(name, nab, a, b, cin))
    levels = {f"S[{bit}]": result >> bit & 1 for bit in range(WIDTH)}
    levels["COUT"] = result >> WIDTH & 1
    return levels


# COLUMN BENCH VECTORS
# The column bench applies, in this order: the row vectors, which put every slice through each (A, B, carry-in)
# row it can reach with the carry-in that the adder itself produces there; the longest-chain change with its
# carries rising and then falling; the longest paths with CIN held; the top paths, where a top operand bit toggles
# with the start of the longest run that stops below it; the changes of largest predicted sum skew and settle that
# daslice.timeline picks with the Liberty's delays; for a dual-supply column, ISO high through the
# isolated vectors and the two held vectors of the VDDL-off phase, then ISO low again; and last the random
# additions for energy. The row vectors are also the held vectors of the static-current readings, with ISO low.

BENCH_SEED = 20260601                      # seed of the random additions; fixed, so every run sees the same adds
RANDOM_ADDS = 64
ISOLATED_VECTORS = 8
RAMP_NS = 0.05                             # 0 to 100% of the swing, every input
LOAD_FF = 5.0                              # on every output


@dataclass(frozen=True)
class Vector:
    a: int
    b: int
    cin: int
    iso: int = 0

    def word(self, width=WIDTH):
        return self.a | self.b << width | self.cin << 2 * width

    @classmethod
    def of(cls, word, width=WIDTH):
        mask = (1 << width) - 1
        return cls(word & mask, word >> width & mask, word >> 2 * width & 1)


@dataclass(frozen=True)
class BenchVectors:
    name: str                              # Table 1 adder of the low bits; CMA for the exact column
    nab: int
    dual: bool                             # the column has ISO and VDDL
    rows: tuple                            # ISO low; also the held vectors of the static readings
    unreachable: tuple                     # (bit, row) that no input reaches, row = 4 A + 2 B + carry-in
    chain: Chain
    paths: tuple                           # Change: the longest paths with CIN held (longest_paths)
    tops: tuple                            # Change: runs that stop below a top bit toggled with them (top_paths)
    searched: tuple                        # Change: the search's picks of largest predicted skew and settle
    isolated: tuple                        # ISO high; empty for a single-supply column
    held: tuple                            # ISO high, all zeros and all ones, for the VDDL-off phase
    recovery: tuple                        # ISO low again, the held vectors once more, after VDDL returns
    random: tuple                          # ISO low, after the recovery

    def timed(self):
        """(phase, vector) of every vector the transient applies, in order."""
        low, high = (Vector(*state) for state in self.chain.rising())
        sequence = [("rows", vector) for vector in self.rows]
        sequence += [("chain", low), ("chain_rise", high), ("chain_fall", low)]
        for change in (*self.paths, *self.tops, *self.searched):
            # a change that starts where the last one ended needs no vector of its own to start from
            if sequence[-1][1] != change.before:
                sequence.append(("path" if change.phase.startswith("path") else "search", change.before))
            sequence.append((change.phase, change.after))
        sequence += [("isolated", vector) for vector in self.isolated]
        sequence += [("held", vector) for vector in self.held]
        sequence += [("recovery", vector) for vector in self.recovery]
        sequence += [("random", vector) for vector in self.random]
        return sequence

    def expected(self, vector, width=WIDTH):
        """Sum word with COUT on top, from the normal model, or the isolated one with ISO high."""
        return int(ripple(self.name, self.nab, vector.a, vector.b, vector.cin, iso=bool(vector.iso)))


def slice_rows(name, nab, a, b, cin=0, width=WIDTH, tables=None):
    """Row 4 A + 2 B + carry-in that every bit's slice sees, last axis from bit 0, the carry-in being the
    carry that the adder itself produces below that bit."""
    a, b = np.asarray(a, dtype=np.int64), np.asarray(b, dtype=np.int64)
    carry = carries(name, nab, a, b, cin, width, tables).astype(np.int64)
    carry_in = np.concatenate([np.broadcast_to(np.asarray(cin, dtype=np.int64), a.shape)[..., None],
                               carry[..., :-1]], axis=-1)
    bits = np.arange(width)
    return (a[..., None] >> bits & 1) * 4 + (b[..., None] >> bits & 1) * 2 + carry_in


def row_vectors(name, nab, width=WIDTH, tables=None):
    """Input states, each with CIN as the column's pin, that together apply every reachable (bit, row).

    A greedy cover over every input state: each pick is the state that applies the most rows not yet applied,
    the lowest state word on a tie. Returns the states and the (bit, row) pairs that no state reaches."""
    words = np.arange(1 << (2 * width + 1), dtype=np.int64)
    mask = (1 << width) - 1
    rows = slice_rows(name, nab, words & mask, words >> width & mask, words >> 2 * width, width, tables)
    hits = np.zeros((len(words), 8 * width), dtype=bool)
    hits[np.arange(len(words))[:, None], np.arange(width) * 8 + rows] = True
    open_rows = hits.any(axis=0)
    unreachable = tuple((int(code) // 8, int(code) % 8) for code in np.nonzero(~open_rows)[0])
    picked = []
    while open_rows.any():
        gains = hits[:, open_rows].sum(axis=1)
        best = int(np.argmax(gains))
        picked.append(Vector(best & mask, best >> width & mask, best >> 2 * width))
        open_rows &= ~hits[best]
    return tuple(picked), unreachable


@functools.lru_cache(maxsize=None)
def _shipped_cover(name, nab):
    # a dual column and its nominal twin share these, which take about a second together
    return (*row_vectors(name, nab), longest_chain(name, nab), longest_paths(name, nab), top_paths(name, nab))


@functools.lru_cache(maxsize=None)
def _shipped_search(name, nab, dual):
    from daslice import timeline    # it reads the Liberty and the column's cells, and imports this module

    _, _, chain, paths, tops = _shipped_cover(name, nab)
    applied = [(Vector(*chain.low), Vector(*chain.high)),
               *((change.before, change.after) for change in (*paths, *tops))]
    try:
        return timeline.search(name, nab, dual, applied)
    except timeline.TimelineError as error:
        raise ModelError(f"search of {name} at NAB {nab}: {error}") from None


def bench_vectors(name, nab, dual, seed=BENCH_SEED, tables=None, searched=None):
    """The column bench's vectors for the adder name in the nab low bits of the 8-bit column.

    searched replaces the search's picks, which a made-up table must give, as it has no column to search."""
    if dual and nab == 0:
        raise ModelError("a column without approximate bits has no second supply")
    if tables is None:
        rows, unreachable, chain, paths, tops = _shipped_cover(name, nab)
    else:
        rows, unreachable = row_vectors(name, nab, tables=tables)
        chain = longest_chain(name, nab, tables=tables)
        paths = longest_paths(name, nab, tables=tables)
        tops = top_paths(name, nab, tables=tables)
    if searched is None:
        if tables is not None:
            raise ModelError("a made-up table has no column to search; give the searched changes")
        searched = _shipped_search(name, nab, dual)
    mask = (1 << WIDTH) - 1
    isolated, held, recovery = (), (), ()
    if dual:
        # the row vectors again, in their order and from the first once they run out
        isolated = tuple(Vector(vector.a, vector.b, vector.cin, 1)
                         for vector in (rows * ISOLATED_VECTORS)[:ISOLATED_VECTORS])
        held = (Vector(0, 0, 0, 1), Vector(mask, mask, 1, 1))
        recovery = (Vector(0, 0, 0), Vector(mask, mask, 1))
    draw = np.random.default_rng(seed).integers(0, 1 << WIDTH, size=(RANDOM_ADDS, 2))
    random = tuple(Vector(int(a), int(b), 0) for a, b in draw)
    return BenchVectors(name, nab, dual, rows, unreachable, chain, paths, tops, tuple(searched), isolated, held,
                        recovery, random)


def operands():
    values = np.arange(1 << WIDTH, dtype=np.int64)
    return np.repeat(values, 1 << WIDTH), np.tile(values, 1 << WIDTH)


def eight_bit(name, nab, iso=False):
    return dict(_eight_bit(name, nab, iso))


@functools.lru_cache(maxsize=None)
def _eight_bit(name, nab, iso):
    a, b = operands()
    return tuple(metrics(a + b, ripple(name, nab, a, b, iso=iso), greatest=2 * ((1 << WIDTH) - 1)).items())


# THE PAPER'S 8-BIT FIGURES
# Table 6 gives PAN = PDP x area x NMED and PAM = PDP x area x MRED (units of 1e-16) for NAB 1 to 4,
# so PAM / PAN is MRED / NMED. Table 5 gives PDP and area at NAB 4, so PAN and PAM there give NMED
# and MRED themselves, with PDP read in fJ and area as a transistor count.

PAPER_PAN = {
    "AMA1": (4.98, 7.28, 9.81, 13.61), "AMA2": (2.58, 6.47, 12.15, 20.42), "AMA3": (4.67, 8.1, 12.3, 17.41),
    "VAFA": (2.67, 6.96, 13.55, 27.07), "NFAx": (4.79, 10.09, 15.34, 22.37), "TGA2": (4.67, 5.77, 7.86, 10.46),
    "LOA": (2.21, 4.03, 6.28, 8.11), "AFA1": (2.29, 5.98, 10.27, 14.81), "AFA2": (2.63, 7.85, 16.51, 29.98),
    "AFA3": (2.41, 5.7, 10.05, 15.54), "AFA4": (0, 1.85, 4.41, 7.36), "AFA5": (2.1, 5.96, 9.23, 11.25),
    "AFA6": (0, 2.13, 5.82, 11.31),
}
PAPER_PAM = {
    "AMA1": (13.99, 20.51, 27.74, 38.66), "AMA2": (7.3, 18.44, 35.1, 60.31), "AMA3": (13.16, 22.87, 34.96, 50.1),
    "VAFA": (7.36, 18.96, 36.27, 70.41), "NFAx": (13.37, 28.4, 43.78, 65.54), "TGA2": (13.11, 16.27, 22.3, 29.84),
    "LOA": (6.08, 11.02, 16.94, 21.42), "AFA1": (6.48, 16.96, 29.41, 43.2), "AFA2": (7.25, 21.5, 44.69, 79.45),
    "AFA3": (6.63, 15.6, 27.15, 41.06), "AFA4": (0, 5.07, 11.96, 19.59), "AFA5": (5.93, 16.82, 26.32, 32.66),
    "AFA6": (0, 5.84, 15.81, 30.15),
}
PAPER_NAB4 = {                             # Table 5: average PDP (fJ), transistor count
    "AMA1": (1.48, 192), "AMA2": (1.71, 168), "AMA3": (1.27, 156), "VAFA": (1.77, 208), "NFAx": (1.17, 168),
    "TGA2": (1.19, 200), "LOA": (1.01, 142), "AFA1": (1.21, 144), "AFA2": (1.72, 184), "AFA3": (1.34, 168),
    "AFA4": (1.19, 180), "AFA5": (0.93, 130), "AFA6": (1.60, 188),
}


def paper_nab4(name):
    pdp, area = PAPER_NAB4[name]
    scale = 1e-16 / (pdp * 1e-15 * area)
    return PAPER_PAN[name][3] * scale, PAPER_PAM[name][3] * scale


# REPORT

def _table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = " ".join("=" * width for width in widths)
    line = lambda cells: " ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return [rule, line(header), rule, *map(line, rows), rule]


def _agrees(ours, paper):
    return abs(ours - paper) <= 0.0006


def report():
    approximate = [name for name in TABLE_1 if name != "CMA"]
    lines = [
        ".. Written by python -m daslice.golden --write; tests/test_6_golden.py checks that it is current.",
        "",
        "=============================",
        "Error metrics of the adders",
        "=============================",
        "",
        "Every figure here is computed by ``daslice/golden.py`` by exhaustive enumeration from the CS",
        "columns of Table 1 of the approximate arithmetic paper, which the model holds as data and",
        "checks against equations 1 to 3 and Table 2 before use. The 1-bit figures run over the eight",
        "rows of each truth table, the 8-bit figures over all 65,536 operand pairs of the ripple-carry",
        "adder with CIN = 0 and the approximate adder in its NAB low bits. NMED is the mean error",
        "distance over the greatest exact result (3 for one bit, 510 for eight). Where the exact result",
        "is 0 and the approximate one is not, the relative error distance is taken as 1, the paper's",
        "convention. WCE is the worst-case error distance and MSE the mean squared error distance.",
        "The file is written by ``python -m daslice.golden --write``, and ``make test`` fails when it",
        "differs from what the model computes.",
        "",
        "One-bit adders",
        "==============",
        "",
        "Our figure comes first and the paper's follows it. Where the two differ by more than the",
        "paper's rounding, the last column says so.",
        "",
    ]
    rows = []
    for name in approximate:
        ours = one_bit(name)
        paper = PAPER_1BIT[name]
        differs = [label for label, key, value in zip(("ER", "MRED", "NMED"), ("er", "mred", "nmed"), paper)
                   if not _agrees(ours[key], value)]
        rows.append((name, TABLE_1[name].replace(" ", ""), f"{ours['er']:.3f} / {paper[0]:.3f}",
                     f"{ours['mred']:.3f} / {paper[1]:.3f}", f"{ours['nmed']:.3f} / {paper[2]:.3f}",
                     ours["wce"], f"{ours['mse']:.3f}", ", ".join(differs) or "-"))
    lines += _table(("Adder", "CS, rows 000 to 111", "ER", "MRED", "NMED", "WCE", "MSE", "Differs"), rows)
    lines += [
        "",
        "- The paper's LOA NMED of 0.125 does not follow from its own LOA column. The column has four",
        "  wrong rows (001, 011, 101, 110), each one unit off, so the mean error distance is 4 / 8 and",
        "  NMED is 0.5 / 3 = 0.167, as for AFA2 and AFA3, whose columns err in the same four rows by",
        "  the same amounts and for which the paper prints 0.167.",
        "- Table 2 in the text copy prints the NFAx sum as not (not (A B)) Cin, which disagrees with the",
        "  NFAx column in rows 000 and 110. The model reads the outer bar over the whole product,",
        "  not ((not (A B)) Cin), which agrees with all eight rows; the conversion of the paper to text",
        "  lost the extent of the bar.",
        "",
        "Eight-bit ripple-carry adders",
        "=============================",
        "",
    ]
    rows = []
    for name in approximate:
        for nab in NABS:
            figures = eight_bit(name, nab)
            rows.append((name, nab, f"{figures['er']:.4f}", f"{figures['mred']:.3e}", f"{figures['nmed']:.3e}",
                         figures["wce"], f"{figures['mse']:.3f}"))
    lines += _table(("Adder", "NAB", "ER", "MRED", "NMED", "WCE", "MSE"), rows)
    lines += [
        "",
        "The paper gives its 8-bit error figures as plots (Figs. 3 to 5), except in three places that",
        "can be compared with ours:",
        "",
        "- Section 4.2 states that AFA4 and AFA6 are exact at NAB 1, because their columns are exact",
        "  whenever CIN = 0. Ours: ER, MRED and NMED are 0 for both.",
        "- Table 6 gives PAN and PAM, the products of average PDP, area and NMED or MRED. Their ratio",
        "  is MRED / NMED for each adder and NAB, free of PDP and area.",
        "- At NAB 4, Table 5 gives the PDP and transistor count of each adder, so Table 6 gives NMED and",
        "  MRED themselves, with PDP read in fJ. Read in aJ, as the table heads the column, NMED would",
        "  come out 1,000 times larger, above 1.",
        "",
    ]
    rows, ratio_gap, nab4_gap = [], 0.0, 0.0
    for name in approximate:
        ratios = []
        for nab in NABS:
            figures = eight_bit(name, nab)
            pan, pam = PAPER_PAN[name][nab - 1], PAPER_PAM[name][nab - 1]
            ours = figures["mred"] / figures["nmed"] if figures["nmed"] else None
            if ours is not None and pan:
                ratio_gap = max(ratio_gap, abs(ours - pam / pan))
            ratios.append(f"{ours:.2f}" if ours is not None else "-")
            ratios[-1] += f" / {pam / pan:.2f}" if pan else " / -"
        nmed, mred = paper_nab4(name)
        figures = eight_bit(name, 4)
        nab4_gap = max(nab4_gap, abs(figures["nmed"] / nmed - 1), abs(figures["mred"] / mred - 1))
        rows.append((name, *ratios, f"{figures['nmed']:.3e} / {nmed:.3e}", f"{figures['mred']:.3e} / {mred:.3e}"))
    lines += _table(("Adder", "MRED/NMED, NAB 1", "NAB 2", "NAB 3", "NAB 4", "NMED, NAB 4", "MRED, NAB 4"), rows)
    lines += [
        "",
        f"Each cell gives ours first and the paper's second. The ratios differ by {ratio_gap:.3f} at most",
        f"and the NAB 4 figures by {100 * nab4_gap:.1f}% at most, about what the paper's rounding to two or",
        "three digits allows.",
        "",
        "Isolated mode",
        "=============",
        "",
        "With ISO high a dual-supply column gives 0 on its NAB low sums and a carry of 0 into bit NAB,",
        "so its upper bits add A and B exactly above the low bits. The figures do not depend on the",
        "approximate kind.",
        "",
    ]
    rows = []
    for nab in NABS:
        figures = eight_bit("AFA5", nab, iso=True)
        rows.append((nab, f"{figures['er']:.4f}", f"{figures['mred']:.3e}", f"{figures['nmed']:.3e}",
                     figures["wce"], f"{figures['mse']:.3f}"))
    lines += _table(("NAB", "ER", "MRED", "NMED", "WCE", "MSE"), rows)
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m daslice.golden")
    parser.add_argument("--write", action="store_true", help=f"write the report to {REPORT.relative_to(ROOT)}")
    args = parser.parse_args(argv)
    text = report()
    if args.write:
        REPORT.write_text(text)
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
