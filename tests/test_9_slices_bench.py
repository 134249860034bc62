import re
from pathlib import Path

import pytest

from daslice import golden

ROOT = Path(__file__).resolve().parent.parent
DECKS = {"slices.sp": list(golden.CELLS), "slices_low.sp": [cell for cell in golden.CELLS if cell != "daslice_cma"]}
CHANGES = 24


def read(deck):
    return (ROOT / "benches" / "slices" / deck).read_text().replace("\n+", " ")


def composed(text, name):
    match = re.search(rf"(?m)^compose {name} values (.*)$", text)
    assert match, f"no vector {name}"
    return [int(value) for value in match[1].split()]


def edges(text, node):
    """Times in ns at which the source of a node starts to change, with the level it goes to."""
    points = re.search(rf"(?m)^V{node} {node} 0 PWL\((.*)\)$", text)[1].split()
    times = [float(time.rstrip("n")) for time in points[0::2]]
    levels = [0 if level == "0" else 1 for level in points[1::2]]
    return {times[i]: levels[i + 1] for i in range(len(times) - 1) if levels[i] != levels[i + 1]}


@pytest.mark.parametrize("deck", DECKS)
def test_stimulus_walks_every_edge_once(deck):
    text = read(deck)
    changes = [edges(text, pin) for pin in ("a", "b", "cin")]
    state, rows, walked = [0, 0, 0], [], set()
    for change in range(CHANGES):
        start = 2.0 + 3.0 * change
        moving = [pin for pin in range(3) if start in changes[pin]]
        assert len(moving) == 1, f"change {change} at {start} ns moves {len(moving)} inputs"
        before = 4 * state[0] + 2 * state[1] + state[2]
        state[moving[0]] = changes[moving[0]][start]
        rows.append(4 * state[0] + 2 * state[1] + state[2])
        walked.add((before, rows[-1]))
    assert len(walked) == CHANGES
    assert sum(len(pin) for pin in changes) == CHANGES
    assert composed(text, "row_after") == rows


@pytest.mark.parametrize("deck", DECKS)
def test_truth_tables_are_table_1(deck):
    text = read(deck)
    names = [cell.removeprefix("daslice_") for cell in DECKS[deck]]
    assert re.search(r"(?m)^foreach cell (.*)$", text)[1].split() == names
    for cell in DECKS[deck]:
        name = cell.removeprefix("daslice_")
        rows = golden.TABLES[golden.CELLS[cell]]
        assert composed(text, f"{name}_cout_truth") == [cout for cout, _ in rows]
        assert composed(text, f"{name}_s_truth") == [s for _, s in rows]
        assert re.search(rf"(?m)^X{name} .* {cell}$", text)
