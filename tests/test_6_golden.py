import numpy as np
import pytest

from daslice import golden
from daslice.golden import ModelError


def test_truth_table_error_rates_match_the_paper():
    assert golden.one_bit("AFA4")["er"] == 0.25
    assert golden.one_bit("AFA6")["er"] == 0.25
    assert golden.one_bit("AFA5")["er"] == 0.5


def test_every_column_agrees_with_its_equation():
    for name in golden.TABLE_1:
        golden.check_equations(name, golden.TABLES[name])
    assert set(golden.TABLES) == set(golden.EQUATIONS)


def test_report_is_printed_and_current(capsys):
    text = golden.report()
    print(text)
    assert golden.REPORT.read_text() == text, "doc/error_metrics.rst is stale: run python -m daslice.golden --write"
    assert "0.167 / 0.125" in text.split("LOA", 1)[1].splitlines()[0]


# HAND CALCULATIONS

def test_afa5_one_bit_by_hand():
    # wrong rows 000 (0 for 1), 011 and 101 (2 for 1), 111 (3 for 2)
    figures = golden.one_bit("AFA5")
    assert figures["mred"] == pytest.approx((1 + 0.5 + 0.5 + 1 / 3) / 8)
    assert figures["nmed"] == pytest.approx((4 / 8) / 3)
    assert figures["wce"] == 1
    assert figures["mse"] == pytest.approx(4 / 8)


def test_afa5_nab1_by_counting():
    # bit 0 errs only where A0 = B0 = 0, and then gives one more than the exact sum
    wrong, relative = 0, 0.0
    for a in range(256):
        for b in range(256):
            if a & 1 == 0 and b & 1 == 0:
                wrong += 1
                relative += 1 if a + b == 0 else 1 / (a + b)
    figures = golden.eight_bit("AFA5", 1)
    assert wrong == 16384
    assert figures["er"] == pytest.approx(wrong / 65536)
    assert figures["nmed"] == pytest.approx(wrong / 65536 / 510)
    assert figures["mred"] == pytest.approx(relative / 65536)
    assert figures["wce"] == 1
    assert figures["mse"] == pytest.approx(0.25)


def test_ama1_nab1_by_counting():
    # with CIN = 0 bit 0 errs at A0 B0 = 01 (one too many) and 10 (one too few)
    figures = golden.eight_bit("AMA1", 1)
    assert figures["er"] == pytest.approx(0.5)
    assert figures["nmed"] == pytest.approx(0.5 / 510)


def test_exact_columns_at_nab1():
    for name in ("AFA4", "AFA6"):
        assert golden.eight_bit(name, 1) == {"er": 0.0, "mred": 0.0, "nmed": 0.0, "wce": 0, "mse": 0.0}


def test_ripple_of_single_operands():
    assert int(golden.ripple("CMA", 0, 255, 1)) == 256
    assert int(golden.ripple("AFA5", 4, 0, 0)) == 0b1111
    assert int(golden.ripple("LOA", 4, 0b1111, 0b1111)) == 0b11111      # exact 30


def test_ripple_of_other_widths():
    a, b = np.random.default_rng(3).integers(0, 1 << 17, size=(2, 1000))
    assert np.array_equal(golden.ripple("CMA", 0, a, b, width=17), a + b)
    # AFA5 in all three bits of a 3-bit adder: S = not (A B) and no carry but the top one
    assert int(golden.ripple("AFA5", 3, 0b101, 0b100, width=3)) == 0b1011
    with pytest.raises(ModelError, match="outside 0 to 3"):
        golden.ripple("AFA5", 4, 1, 1, width=3)
    with pytest.raises(ModelError, match="no rows"):
        golden.ripple("CMA", 0, 1, 1, width=0)


# ISOLATED MODE

def test_isolated_mode_zeroes_the_low_bits():
    a, b = golden.operands()
    for nab in golden.NABS:
        result = golden.ripple("AFA6", nab, a, b, iso=True)
        assert np.all(result & ((1 << nab) - 1) == 0)
        assert np.array_equal(result, ((a >> nab) + (b >> nab)) << nab)


def test_isolated_mode_is_the_same_for_every_kind():
    first = golden.eight_bit("AFA5", 3, iso=True)
    for name in golden.KINDS.values():
        assert golden.eight_bit(name, 3, iso=True) == first


def test_isolated_results_differ_from_normal_ones():
    a, b = golden.operands()
    share = {(name, nab): np.mean(golden.ripple(name, nab, a, b, iso=True) != golden.ripple(name, nab, a, b))
             for name in golden.KINDS.values() for nab in golden.NABS}
    assert min(share.values()) == share[("AMA1", 1)] == 0.5
    assert share[("AFA5", 1)] == 1.0


def test_isolated_mode_needs_approximate_bits():
    with pytest.raises(ModelError, match="no isolated mode"):
        golden.ripple("CMA", 0, 1, 1, iso=True)
    with pytest.raises(ModelError, match="outside 0 to 8"):
        golden.ripple("AFA5", 9, 1, 1)


# WORST CASE, EITHER ORDER

@pytest.mark.parametrize("exact, approximate", [([0, 3, 2], [2, 3, 3]), ([2, 3, 0], [3, 3, 2])])
def test_worst_error_in_either_order(exact, approximate):
    figures = golden.metrics(exact, approximate, greatest=3)
    assert figures["wce"] == 2
    assert figures["er"] == pytest.approx(2 / 3)
    assert figures["mse"] == pytest.approx(5 / 3)


def test_relative_error_of_a_wrong_zero_is_one():
    assert golden.metrics([0, 4], [1, 4], greatest=4)["mred"] == pytest.approx(0.5)
    assert golden.metrics([0, 4], [0, 4], greatest=4)["mred"] == 0.0


# GARBLED AND INCOMPLETE TABLES

@pytest.mark.parametrize("column, message", [
    ("00 01 01 01 01 11 10", "has 7 rows, not 8"),
    ("00 01 01 01 01 11 10 11 11", "has 9 rows, not 8"),
    ("00 01 01 01 01 11 1O 11", "row 110 reads '1O'"),
    ("00 01 01 01 01 1 10 11", "row 101 reads '1'"),
    ("", "has 0 rows"),
    (None, "must be text"),
])
def test_garbled_column_fails(column, message):
    with pytest.raises(ModelError, match=message):
        golden.parse_column("AFA6", column)


def test_column_that_disagrees_with_its_equation_fails():
    columns = dict(golden.TABLE_1, AFA6="00 01 01 01 01 01 10 11")
    with pytest.raises(ModelError, match="AFA6: row 101 of Table 1 is 01, but equation 3 gives 11"):
        golden.load(columns)


def test_missing_column_fails():
    columns = {name: text for name, text in golden.TABLE_1.items() if name != "AMA2"}
    with pytest.raises(ModelError, match="no column for AMA2"):
        golden.load(columns)


def test_column_without_an_equation_fails():
    with pytest.raises(ModelError, match="AFA7: no equation"):
        golden.load(dict(golden.TABLE_1, AFA7="00 01 01 10 01 10 10 11"))


def test_metrics_refuse_bad_input():
    with pytest.raises(ModelError, match="non-empty and of one length"):
        golden.metrics([0, 1], [0], greatest=1)
    with pytest.raises(ModelError, match="greatest exact result must be positive"):
        golden.metrics([0], [0], greatest=0)


# LONGEST CARRY CHAIN

def brute_chain(name, nab, width):
    """longest_chain by plain loops over every start state and input, with the same tie-break."""
    rows, exact = golden.TABLES[name], golden.TABLES["CMA"]

    def carries(a, b, cin):
        result, carry = [], cin
        for bit in range(width):
            table = rows if bit < nab else exact
            carry = table[(a >> bit & 1) * 4 + (b >> bit & 1) * 2 + carry][0]
            result.append(carry)
        return result

    best = None
    for pin, place, bit in golden.pins(width):
        for word in range(1 << (2 * width + 1)):
            state = [word & (1 << width) - 1, word >> width & (1 << width) - 1, word >> 2 * width]
            changed = word ^ 1 << place
            after = [changed & (1 << width) - 1, changed >> width & (1 << width) - 1, changed >> 2 * width]
            before_carries, after_carries = carries(*state), carries(*after)
            if before_carries[bit] == 1:
                continue
            length = 0
            while bit + length < width and before_carries[bit + length] != after_carries[bit + length]:
                length += 1
            if length and (best is None or length > best.length):
                best = golden.Chain(pin, bit, length, tuple(state), tuple(after))
    return best


@pytest.mark.parametrize("width", [3, 4])
@pytest.mark.parametrize("name", ["CMA", *golden.KINDS.values()])
def test_no_change_toggles_a_longer_chain(name, width):
    for nab in range(width + 1):
        assert golden.longest_chain(name, nab, width=width) == brute_chain(name, nab, width)


def test_exact_chain_runs_from_cin_through_every_bit():
    chain = golden.longest_chain("CMA", 0)
    assert (chain.pin, chain.bit, chain.length) == ("CIN", 0, 8)
    (a, b, cin), (a_after, b_after, cin_after) = chain.rising()
    assert a ^ b == 0xFF and (a, b) == (a_after, b_after)
    assert (cin, cin_after) == (0, 1)


@pytest.mark.parametrize("name", ["AFA5", "AFA4", "LOA"])
def test_chain_starts_at_the_top_low_bit_where_the_carry_ignores_cin(name):
    # AFA4's carry is A B as well, so it leaves CIN out just as AFA5 and LOA do
    chain = golden.longest_chain(name, 4)
    assert (chain.bit, chain.length) == (3, 5)
    assert chain.pin in ("A[3]", "B[3]")


def test_cin_chain_through_low_rows_that_take_cin():
    for name in ("AFA6", "AMA1"):
        chain = golden.longest_chain(name, 4)
        assert (chain.pin, chain.length) == ("CIN", 8)


@pytest.mark.parametrize("name", ["CMA", *golden.KINDS.values()])
def test_every_carry_of_the_chain_moves_with_the_first(name):
    for nab in (0, *golden.NABS):
        chain = golden.longest_chain(name, nab)
        before, after = (golden.carries(name, nab, *state)[chain.bit:chain.bit + chain.length]
                         for state in chain.rising())
        assert not before.any() and after.all()


def test_falling_is_the_rising_change_reversed():
    chain = golden.longest_chain("AFA6", 2)
    assert chain.falling() == chain.rising()[::-1]


def test_golden_outputs_of_the_exact_chain():
    chain = golden.longest_chain("CMA", 0)
    before, after = (golden.outputs("CMA", 0, *state) for state in chain.rising())
    assert before == {**{f"S[{bit}]": 1 for bit in range(8)}, "COUT": 0}
    assert after == {**{f"S[{bit}]": 0 for bit in range(8)}, "COUT": 1}


def test_chain_needs_a_nab_within_the_width():
    with pytest.raises(ModelError, match="outside 0 to 4"):
        golden.longest_chain("AFA5", 5, width=4)
