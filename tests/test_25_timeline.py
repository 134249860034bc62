import importlib.util
import re
import tomllib
from pathlib import Path

import numpy
import pytest

from daslice import column as columns
from daslice import golden, timeline
from daslice.golden import Vector
from daslice.timeline import TimelineError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "column_bench"
TT, SS = "tt_025C_1v80", "ss_100C_1v60"
EXACT = columns.column(None, 0)
CHAIN_RISE = (Vector(255, 0, 0), Vector(255, 0, 1))
SMALL = (Vector(0, 0, 0), Vector(1, 0, 0))         # S[0] alone rises
CHAIN_RISE_WORDS = (CHAIN_RISE[0].word(), CHAIN_RISE[1].word())


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / "columns" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


handcalc, results = load("handcalc"), load("results")


@pytest.fixture(scope="module")
def exact_columns(rules):
    return {corner: timeline.Column(EXACT, timeline.CORNERS[corner], rules) for corner in (TT, SS)}


def words(*changes):
    return (numpy.array([before.word() for before, _ in changes]), numpy.array([after.word() for _, after in changes]))


# TABLES

def test_a_slew_past_the_tables_index_fails():
    liberty = timeline.Liberty(timeline.CORNERS[SS][0])
    table = liberty.timing("daslice_cma", "CIN", "COUT")["cell_rise"]
    index = dict(table.axes)["input_net_transition"]
    assert timeline.value(table, index[-1], 0.005, "case") > 0
    with pytest.raises(TimelineError, match="lies outside the index"):
        timeline.value(table, index[-1] * 1.01, 0.005, "case")


# TIMELINE AGAINST THE HAND CALCULATION OF THE CHAIN

@pytest.mark.parametrize("corner", [TT, SS])
@pytest.mark.parametrize("direction", ["rise", "fall"])
def test_the_chain_timeline_is_the_hand_calculation(exact_columns, corner, direction):
    """handcalc.chain sums the stages one by one; the timeline finds the same path through the column's nets."""
    hand = handcalc.chain(timeline.CORNERS[corner][0], direction)
    change = CHAIN_RISE if direction == "rise" else CHAIN_RISE[::-1]
    settle, skew = timeline.predict(exact_columns[corner], *words(change))
    assert skew[0] == pytest.approx(hand.skew_ps, rel=1e-9)
    # COUT settles one stage into its 5 fF port after bit 6's carry, beside S[7]
    assert settle[0] >= hand.settle_ps - 1e-6 and settle[0] < hand.settle_ps + 400


def test_a_change_that_toggles_one_sum_has_no_skew_and_one_that_toggles_none_has_none(exact_columns):
    # 0 + 0 to 1 + 0 moves S[0] alone; 1 + 1 and 2 + 0 both give 2, so no output moves
    settle, skew = timeline.predict(exact_columns[TT], *words(SMALL, (Vector(1, 1, 0), Vector(2, 0, 0))))
    assert skew[0] == 0 and settle[0] > 0
    assert numpy.isnan(skew[1]) and numpy.isnan(settle[1])


def test_the_timeline_ends_on_the_golden_levels_of_every_candidate(exact_columns, rules):
    # a change that moves nothing has no settle; the rest settle after their inputs
    before, after = timeline.candidates(starts=64)
    settle, skew = timeline.predict(exact_columns[SS], before, after)
    result = lambda word: golden.ripple("CMA", 0, word & 255, word >> 8 & 255, word >> 16)
    moved = result(before) != result(after)
    assert (numpy.isfinite(settle) == moved).all()
    assert (settle[moved] > 0).all() and (skew[numpy.isfinite(skew)] >= 0).all()


# PICKS

def test_best_picks_the_larger_of_two_unequal_figures_in_both_orders():
    assert timeline.best([100.0, 200.0], 1) == [1]
    assert timeline.best([200.0, 100.0], 1) == [0]
    assert timeline.best([200.0, 100.0], 2) == [0, 1]


def test_best_breaks_a_tie_to_the_lower_index_and_never_picks_nan_or_a_skipped_one():
    assert timeline.best([5.0, 7.0, 7.0], 1) == [1]
    assert timeline.best([numpy.nan, 1.0, numpy.nan], 3) == [1]
    assert timeline.best([5.0, 7.0, 7.0], 2, skip={1}) == [2, 0]
    assert timeline.best([5.0], 0) == []
    with pytest.raises(TimelineError, match="cannot pick -1"):
        timeline.best([5.0], -1)


@pytest.mark.parametrize("order", [(CHAIN_RISE, SMALL), (SMALL, CHAIN_RISE)], ids=["chain first", "chain last"])
def test_search_picks_the_longer_change_in_both_orders(rules, order):
    found = timeline.search("CMA", 0, False, rules=rules, picks=1, pairs=[(b.word(), a.word()) for b, a in order])
    # the chain wins both figures at both corners, and is applied once
    assert found == (golden.Change("search_skew", *CHAIN_RISE),)


def test_search_passes_over_a_change_the_bench_applies(rules):
    pairs = [(b.word(), a.word()) for b, a in (CHAIN_RISE, SMALL)]
    found = timeline.search("CMA", 0, False, applied=[CHAIN_RISE], rules=rules, picks=1, pairs=pairs)
    assert found == (golden.Change("search_skew", *SMALL),)


def test_candidates_are_every_single_input_change_and_one_drawn_change_from_each_start():
    before, after = timeline.candidates(starts=3)
    assert len(before) == len(after) == 3 * 18
    flips = before ^ after
    places = [place for _, place, _ in golden.pins()]
    for start in range(3):
        assert (flips[18 * start:18 * start + 17] == [1 << place for place in places]).all()
        assert (before[18 * start:18 * start + 18] == before[18 * start]).all()
    again = timeline.candidates(starts=3)
    assert (again[0] == before).all() and (again[1] == after).all()
    assert len(timeline.candidates(starts=1)[0]) == 18
    with pytest.raises(TimelineError, match="0 start states"):
        timeline.candidates(starts=0)


def test_a_dual_column_is_timed_through_its_level_shifters(rules):
    # the carry into bit 4 and the low sums cross on daslice_lsbuf_lh and daslice_iso0
    dual = timeline.Column(columns.column("afa6", 4), timeline.CORNERS[SS], rules)
    nominal = timeline.Column(columns.column("afa6", 4, nominal=True), timeline.CORNERS[SS], rules)
    change = words((Vector(255, 0, 0), Vector(255, 0, 1)))
    assert timeline.predict(dual, *change)[0][0] > timeline.predict(nominal, *change)[0][0]


# FAILURES

def test_a_liberty_with_a_missing_stage_arc_fails(tmp_path, rules):
    main, low = timeline.CORNERS[TT]
    text = main.read_text()
    start = text.index('cell ("daslice_cma")')
    pin = text.index("pin (COUT)", start)
    arc = re.compile(r'(timing \(\) \{\s*related_pin : )"CIN";')
    found = arc.search(text, pin)
    assert found
    broken = tmp_path / main.name
    broken.write_text(text[:found.start()] + found.group(1) + '"B";' + text[found.end():])
    with pytest.raises(TimelineError, match="daslice_cma has no timing arc from CIN to COUT"):
        timeline.search("CMA", 0, False, corners={TT: (broken, low)}, rules=rules, pairs=[CHAIN_RISE_WORDS])


@pytest.mark.parametrize("pairs, message", [
    ([(1 << 17, 0)], "lies outside"),
    ([(-1, 0)], "lies outside"),
    ([("x", 0)], "garbled candidate"),
    ([(0,)], "garbled candidate"),
    ([], "garbled candidate"),
])
def test_a_garbled_candidate_fails(rules, pairs, message):
    with pytest.raises(TimelineError, match=message):
        timeline.search("CMA", 0, False, rules=rules, pairs=pairs)


@pytest.mark.parametrize("name, nab, dual, message", [
    ("AFA7", 4, True, "is not the adder of a column kind"),
    ("AFA6", 0, False, "the exact column has no AFA6 bits"),
    ("AFA6", 5, True, "outside 0 to 4"),
])
def test_an_unknown_column_fails(rules, name, nab, dual, message):
    with pytest.raises(TimelineError, match=message):
        timeline.search(name, nab, dual, rules=rules, pairs=[CHAIN_RISE_WORDS])


# THE DRAW OF DESIGN REVIEW R20

def draw():
    case = tomllib.loads((CASES / "r20_draw.toml").read_text())
    return case, Vector(**case["before"]), Vector(**case["after"])


def test_the_draw_drops_all_eight_carries_with_cin_held_high():
    case, before, after = draw()
    assert before.cin == after.cin == 1 and before.a != after.a and before.b != after.b
    assert golden.carries("CMA", 0, before.a, before.b, 1).tolist() == [1] * 8
    assert golden.carries("CMA", 0, after.a, after.b, 1).tolist() == [0] * 8


def test_the_exact_bench_applies_a_change_of_the_draws_kind():
    vectors = golden.bench_vectors("CMA", 0, False)
    found = {change.phase: change for change in vectors.paths}["path_cin1_both_fall"]
    _, before, after = draw()
    assert (found.before.cin, found.after.cin) == (1, 1)
    assert (golden.carries("CMA", 0, found.before.a, found.before.b, 1) == 1).all()
    assert (golden.carries("CMA", 0, found.after.a, found.after.b, 1) == 0).all()
    # the same end state, from B high in every bit where the draw had it high and in bit 5
    assert found.after == after and found.before.b & before.b == before.b


@pytest.mark.parametrize("corner", [
    pytest.param(TT, marks=pytest.mark.xfail(strict=True, reason="listed as miss:r20_draw_settle_tt")), SS])
def test_the_bench_settles_no_sooner_than_the_draw(corner):
    case, _, _ = draw()
    rows, _ = results.read_table()
    bench = results.figure(rows, case["column"], corner, "settle_ps")
    assert bench >= case["settle_ps"][corner], f"the bench's {bench} ps is under the draw's {case['settle_ps'][corner]}"
