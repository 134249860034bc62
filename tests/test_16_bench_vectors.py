import itertools

import pytest

from daslice import golden, timeline
from daslice.golden import ModelError, Vector


def plain_rows(name, nab, width, tables=None):
    """(bit, row) of every slice for every input state, by plain loops: the carry-in of each bit is the carry
    that the adder itself gives below it, and CIN for bit 0."""
    rows, exact = (tables or golden.TABLES)[name], golden.TABLES["CMA"]
    reached = {}
    for word in range(1 << (2 * width + 1)):
        a, b, carry = word & (1 << width) - 1, word >> width & (1 << width) - 1, word >> 2 * width
        for bit in range(width):
            row = (a >> bit & 1) * 4 + (b >> bit & 1) * 2 + carry
            reached.setdefault((bit, row), word)
            carry = (rows if bit < nab else exact)[row][0]
    return reached


def applied(name, nab, vectors, width, tables=None):
    """(bit, row) that the given vectors apply, by plain loops."""
    rows, exact = (tables or golden.TABLES)[name], golden.TABLES["CMA"]
    result = set()
    for vector in vectors:
        carry = vector.cin
        for bit in range(width):
            row = (vector.a >> bit & 1) * 4 + (vector.b >> bit & 1) * 2 + carry
            result.add((bit, row))
            carry = (rows if bit < nab else exact)[row][0]
    return result


@pytest.mark.parametrize("width", [3, 4])
@pytest.mark.parametrize("name", ["CMA", *golden.KINDS.values()])
def test_row_vectors_apply_every_row_that_any_state_reaches(name, width):
    for nab in range(width + 1):
        vectors, unreachable = golden.row_vectors(name, nab, width=width)
        reached = plain_rows(name, nab, width)
        assert applied(name, nab, vectors, width) == set(reached)
        assert set(unreachable) == {(bit, row) for bit in range(width) for row in range(8)} - set(reached)


def test_every_row_of_every_shipped_kind_is_reached_at_eight_bits():
    for name in ["CMA", *golden.KINDS.values()]:
        for nab in (0, *golden.NABS):
            vectors, unreachable = golden.row_vectors(name, nab)
            assert unreachable == ()
            assert len(applied(name, nab, vectors, golden.WIDTH)) == 64
            assert len(vectors) <= 12


def test_bit_zero_takes_cin_high_for_its_carry_in_rows():
    vectors, _ = golden.row_vectors("AFA6", 4)
    assert {vector.cin for vector in vectors} == {0, 1}
    assert {(vector.a & 1) * 4 + (vector.b & 1) * 2 + 1 for vector in vectors if vector.cin} == {1, 3, 5, 7}


def test_a_row_that_no_state_reaches_is_listed_not_hidden():
    # a made-up slice whose carry is always 0: above bit 0 no slice sees a carry-in of 1
    never = {"X": tuple((0, 0) for _ in range(8))}
    vectors, unreachable = golden.row_vectors("X", 3, width=3, tables=never)
    assert set(unreachable) == {(bit, row) for bit in (1, 2) for row in (1, 3, 5, 7)}
    assert applied("X", 3, vectors, 3, tables=never) == {(0, row) for row in range(8)} | {
        (bit, row) for bit in (1, 2) for row in (0, 2, 4, 6)}


def test_greedy_picks_the_lowest_word_on_a_tie():
    vectors, _ = golden.row_vectors("CMA", 0, width=3)
    # the first pick applies three rows, as every state does; the lowest such word is 0
    assert vectors[0] == Vector(0, 0, 0)


def test_the_bench_sequence_of_a_dual_column():
    vectors = golden.bench_vectors("AFA6", 4, dual=True)
    phases = [phase for phase, _ in vectors.timed()]
    assert phases[:len(vectors.rows)] == ["rows"] * len(vectors.rows)
    assert phases[len(vectors.rows):len(vectors.rows) + 3] == ["chain", "chain_rise", "chain_fall"]
    assert phases.count("isolated") == golden.ISOLATED_VECTORS == 8
    assert phases.count("held") == 2 and phases.count("recovery") == 2
    assert phases.count("random") == golden.RANDOM_ADDS == 64
    assert vectors.chain == golden.longest_chain("AFA6", 4)
    timed = vectors.timed()
    assert all(vector.iso for phase, vector in timed if phase in ("isolated", "held"))
    assert not any(vector.iso for phase, vector in timed if phase not in ("isolated", "held"))
    low, high = (Vector(*state) for state in vectors.chain.rising())
    assert [vector for phase, vector in timed if phase.startswith("chain")] == [low, high, low]
    assert vectors.held == (Vector(0, 0, 0, 1), Vector(255, 255, 1, 1))


def test_a_single_supply_column_has_no_isolated_or_held_vectors():
    vectors = golden.bench_vectors("AFA6", 4, dual=False)
    assert vectors.isolated == vectors.held == vectors.recovery == ()
    changes = {change.phase for change in (*vectors.paths, *vectors.tops, *vectors.searched)}
    assert {phase for phase, _ in vectors.timed()} == {"rows", "chain", "chain_rise", "chain_fall", "path", "search",
                                                       "random"} | changes
    with pytest.raises(ModelError, match="no second supply"):
        golden.bench_vectors("CMA", 0, dual=True)


def test_random_additions_come_from_the_fixed_seed():
    first = golden.bench_vectors("LOA", 4, dual=True).random
    assert first == golden.bench_vectors("LOA", 4, dual=True).random
    assert first != golden.bench_vectors("LOA", 4, dual=True, seed=golden.BENCH_SEED + 1).random
    assert all(vector.cin == 0 and vector.iso == 0 for vector in first)
    assert len({(vector.a, vector.b) for vector in first}) > 60


def test_expected_follows_the_isolated_model_while_iso_is_high():
    vectors = golden.bench_vectors("AFA6", 4, dual=True)
    ones = Vector(255, 255, 1, 1)
    # isolated: low sums 0, no carry into bit 4, so 0xF0 + 0xF0 = 0x1E0
    assert vectors.expected(ones) == 0x1E0
    assert vectors.expected(Vector(255, 255, 1, 0)) == int(golden.ripple("AFA6", 4, 255, 255, 1))


# LONGEST PATHS WITH CIN HELD

SHIPPED = [("CMA", 0)] + [(name, nab) for name in golden.KINDS.values() for nab in golden.NABS]


def plain_carries(name, nab, vector, width=golden.WIDTH, tables=None):
    """Carry out of every bit by plain loops over the golden rows, from bit 0."""
    rows, exact = (tables or golden.TABLES)[name], golden.TABLES["CMA"]
    carry, result = vector.cin, []
    for bit in range(width):
        row = (vector.a >> bit & 1) * 4 + (vector.b >> bit & 1) * 2 + carry
        carry = (rows if bit < nab else exact)[row][0]
        result.append(carry)
    return result


def plain_follows(name, nab, vector, bit, tables=None):
    """Whether the bit's carry out follows its carry-in at the vector's operands."""
    table = (tables or golden.TABLES)[name] if bit < nab else golden.TABLES["CMA"]
    row = (vector.a >> bit & 1) * 4 + (vector.b >> bit & 1) * 2
    return table[row][0] != table[row + 1][0]


def run_of(name, nab, change):
    """(first bit, carries toggled from it) of a change by plain loops over the golden rows: a carry above the
    first counts only while it follows its carry-in in the new state."""
    carries = lambda vector: plain_carries(name, nab, vector)
    follows = lambda vector, bit: plain_follows(name, nab, vector, bit)

    old, new = carries(change.before), carries(change.after)
    first = next(bit for bit in range(golden.WIDTH) if old[bit] != new[bit])
    length = 1
    while first + length < golden.WIDTH and old[first + length] != new[first + length] \
            and follows(change.after, first + length):
        length += 1
    return first, length, old[first], new[first]


@pytest.mark.parametrize("name, nab", SHIPPED)
def test_every_longest_path_toggles_every_carry_of_the_longest_chain(name, nab):
    chain = golden.longest_chain(name, nab)
    paths = golden.longest_paths(name, nab)
    assert len(paths) == 16
    for change in paths:
        first, length, old, new = run_of(name, nab, change)
        assert (first, length) == (chain.bit, chain.length) and first + length == golden.WIDTH, change
        assert change.before.cin == change.after.cin == int(change.phase[8])
        assert (old, new) == ((0, 1) if "_rise" in change.phase else (1, 0)), change
        a, b = change.before.a ^ change.after.a, change.before.b ^ change.after.b
        if "_both" in change.phase:
            assert a and b, change
        else:
            assert bin(a | b << golden.WIDTH).count("1") == 1, change


def test_exact_column_paths_drop_and_raise_all_eight_carries():
    found = {change.phase: change for change in golden.longest_paths("CMA", 0)}
    assert found["path_cin1_both_fall"] == golden.Change("path_cin1_both_fall", Vector(255, 127, 1), Vector(254, 0, 1))
    assert found["path_cin1_fall"] == golden.Change("path_cin1_fall", Vector(255, 0, 1), Vector(254, 0, 1))
    assert found["path_cin1_rise_high"] == golden.Change("path_cin1_rise_high", Vector(0, 254, 1), Vector(1, 254, 1))
    for change in found.values():
        old = golden.carries("CMA", 0, change.before.a, change.before.b, change.before.cin)
        new = golden.carries("CMA", 0, change.after.a, change.after.b, change.after.cin)
        assert (old != new).all(), change


def test_a_change_that_toggles_carries_only_through_its_operands_is_no_path():
    # A 129 to 128 with B 127 to 0 and CIN at 1 drops all eight carries, but above bit 0 each one falls because
    # its own operands kill it, not through its carry-in; the path takes B high there instead
    change = golden.Change("path_cin1_both_fall", Vector(129, 127, 1), Vector(128, 0, 1))
    assert (golden.carries("CMA", 0, 129, 127, 1) != golden.carries("CMA", 0, 128, 0, 1)).all()
    assert run_of("CMA", 0, change)[1] == 1
    assert golden.longest_path("CMA", 0, 1, rising=False, both=True)[0].before == Vector(255, 127, 1)


def test_highest_start_word_breaks_the_tie_the_other_way():
    low = golden.longest_path("CMA", 0, 0, rising=True, both=False)[0]
    high = golden.longest_path("CMA", 0, 0, rising=True, both=False, highest=True)[0]
    assert (low.before, low.after) == (Vector(254, 1, 0), Vector(255, 1, 0))
    assert (high.before, high.after) == (Vector(0, 255, 0), Vector(1, 255, 0))


def test_a_slice_whose_carry_never_moves_has_no_path():
    # every bit approximate, and its carry always 0: no change toggles a carry
    never = {"X": tuple((0, 0) for _ in range(8))}
    for cin, rising, both in itertools.product((0, 1), (False, True), (False, True)):
        assert golden.longest_path("X", 3, cin, rising, both, width=3, tables=never) is None
    assert golden.longest_paths("X", 3, width=3, tables=never) == ()


def test_the_paths_and_the_search_come_after_the_chain_and_before_the_isolated_vectors():
    vectors = golden.bench_vectors("AFA6", 4, dual=True)
    timed = vectors.timed()
    phases = [phase for phase, _ in timed]
    # each change is its before vector and then its after vector; a before vector that the last change left
    # standing is not applied twice
    expected = [timed[phases.index("chain_fall")]]
    assert vectors.tops == golden.top_paths("AFA6", 4) and len(vectors.tops) == 24
    for change in (*vectors.paths, *vectors.tops, *vectors.searched):
        if expected[-1][1] != change.before:
            expected.append(("path" if change.phase.startswith("path") else "search", change.before))
        expected.append((change.phase, change.after))
    assert timed[phases.index("chain_fall"):phases.index("isolated")] == expected
    assert len(vectors.searched) >= timeline.SEARCH_PICKS


def test_a_made_up_table_needs_its_searched_changes():
    never = {"X": tuple((0, 0) for _ in range(8))}
    with pytest.raises(ModelError, match="no column to search"):
        golden.bench_vectors("X", 3, dual=False, tables=never)
    vectors = golden.bench_vectors("AFA6", 4, dual=False, tables=golden.TABLES, searched=())
    assert vectors.searched == () and len(vectors.paths) == 16


# TOP PATHS

def top_run(name, nab, change, width=golden.WIDTH, tables=None):
    """(start bit, bits the run reaches, whether the carry into the top bit stays) of a change by plain loops,
    counted as run_of counts: the first carry that moves, and each carry above it that moves while it follows
    its carry-in in the new state."""
    carries = lambda vector: plain_carries(name, nab, vector, width, tables)
    follows = lambda vector, bit: plain_follows(name, nab, vector, bit, tables)

    old, new = carries(change.before), carries(change.after)
    moved = [bit for bit in range(width - 1) if old[bit] != new[bit]]
    if not moved:
        return None
    first, end = moved[0], moved[0] + 1
    while end < width - 1 and old[end] != new[end] and follows(change.after, end):
        end += 1
    return first, end, old[width - 2] == new[width - 2], old[first]


def plain_top_paths(name, nab, width, tables=None):
    """top_paths by plain loops over every start word, pin and top pin."""
    top = width - 1
    found = {}
    for pin, place, bit in golden.pins(width):
        if bit == top:
            continue
        for top_pin, top_place, _ in golden.pins(width)[-2:]:
            for word in range(1 << (2 * width + 1)):
                change = golden.Change("", Vector.of(word, width), Vector.of(word ^ 1 << place ^ 1 << top_place, width))
                run = top_run(name, nab, change, width, tables)
                if run is None or run[0] != bit or not run[2] or run[3] != 0:
                    continue
                high = word >> top_place & 1
                best = found.setdefault((pin, top_pin, bit), {})
                if high not in best or run[1] > best[high][0]:
                    best[high] = (run[1], word, word ^ 1 << place ^ 1 << top_place)
    if not found:
        return ()
    reach = max(max(end for end, _, _ in best.values()) for best in found.values())
    lowest = min(bit for (_, _, bit), best in found.items() if max(end for end, _, _ in best.values()) == reach)
    result = []
    for (pin, top_pin, bit), best in found.items():
        length = max(end for end, _, _ in best.values())
        if (bit, length) != (lowest, reach):
            continue
        for high in (0, 1):
            if high in best and best[high][0] == length:
                result.append((pin, top_pin, high, best[high][1], best[high][2]))
    return result


@pytest.mark.parametrize("name", ["CMA", *golden.KINDS.values()])
def test_top_paths_agree_with_plain_loops_at_four_bits(name):
    for nab in range(0 if name == "CMA" else 1, 5 if name != "CMA" else 1):
        changes = golden.top_paths(name, nab, width=4)
        plain = plain_top_paths(name, nab, 4)
        expected = []
        for pin, top_pin, high, low_word, high_word in plain:
            label = f"path_top_{pin}_{top_pin}".lower().replace("[", "").replace("]", "")
            suffix = "_high" if high else ""
            expected.append(golden.Change(f"{label}_rise{suffix}", Vector.of(low_word, 4), Vector.of(high_word, 4)))
            expected.append(golden.Change(f"{label}_fall{suffix}", Vector.of(high_word, 4), Vector.of(low_word, 4)))
        assert sorted(changes, key=lambda change: change.phase) == sorted(expected, key=lambda change: change.phase), (
            name, nab)


@pytest.mark.parametrize("name, nab", SHIPPED)
def test_every_top_path_ends_below_the_top_bit_with_the_top_sum_moving(name, nab):
    changes = golden.top_paths(name, nab)
    assert changes and len(changes) % 4 == 0
    reach = {top_run(name, nab, change)[:2] for change in changes}
    assert len(reach) == 1
    for rise, fall in zip(changes[::2], changes[1::2]):
        assert (rise.before, rise.after) == (fall.after, fall.before)
        assert rise.phase.endswith(("_rise", "_rise_high")) and fall.phase == rise.phase.replace("_rise", "_fall")
    for change in changes:
        first, end, stays, old = top_run(name, nab, change)
        assert stays and end <= golden.WIDTH - 1, change
        assert old == (0 if "_rise" in change.phase else 1), change
        flipped = change.before.word() ^ change.after.word()
        top = 1 << golden.WIDTH - 1 | 1 << 2 * golden.WIDTH - 1
        assert bin(flipped).count("1") == 2 and bin(flipped & top).count("1") == 1, change
        before = golden.ripple(name, nab, change.before.a, change.before.b, change.before.cin)
        after = golden.ripple(name, nab, change.after.a, change.after.b, change.after.cin)
        assert (int(before) ^ int(after)) >> golden.WIDTH - 1 & 1, change
        high = change.before if "_rise" in change.phase else change.after
        assert bool(high.word() & top) == change.phase.endswith("_high"), change


def test_the_reported_afa4_change_is_a_top_path():
    # A 0x3F with CIN low, B from 0x80 to 0x01: bit 0 generates, the carry runs to bit 6, which kills it, while
    # B[7] falls
    found = {change.phase: change for change in golden.top_paths("AFA4", 1)}
    assert found["path_top_b0_b7_rise_high"] == golden.Change("path_top_b0_b7_rise_high", Vector(0x3F, 0x80, 0),
                                                              Vector(0x3F, 0x01, 0))
    assert sorted({phase.split("_")[2] for phase in found}) == ["a0", "b0"] and len(found) == 16


def test_the_exact_column_starts_its_top_paths_at_cin_and_bit_zero():
    found = {change.phase: change for change in golden.top_paths("CMA", 0)}
    assert len(found) == 24
    assert found["path_top_cin_a7_rise"] == golden.Change("path_top_cin_a7_rise", Vector(63, 0, 0), Vector(191, 0, 1))
    assert found["path_top_cin_a7_fall_high"] == golden.Change("path_top_cin_a7_fall_high", Vector(63, 0, 1),
                                                               Vector(191, 0, 0))


def test_top_paths_start_at_the_lowest_bit_of_the_highest_reach():
    # AFA4 carries A B alone, so with two approximate bits no run from bit 0 passes bit 1; the runs start at bit 1
    assert {change.phase.split("_")[2] for change in golden.top_paths("AFA4", 2)} == {"a1", "b1"}


def test_a_slice_whose_carry_never_moves_has_no_top_path():
    never = {"X": tuple((0, 0) for _ in range(8))}
    assert golden.top_paths("X", 3, width=3, tables=never) == ()


def test_top_paths_of_a_nab_outside_the_adder_fail():
    with pytest.raises(ModelError, match="NAB 9 is outside 0 to 8"):
        golden.top_paths("AFA4", 9)
