import importlib.util
from pathlib import Path

import numpy
import pytest

from daslice import golden

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "column_bench"
PROTOTYPE = CASES / "results.csv"
spec = importlib.util.spec_from_file_location("handcalc", ROOT / "benches" / "columns" / "handcalc.py")
handcalc = importlib.util.module_from_spec(spec)
spec.loader.exec_module(handcalc)
HandcalcError = handcalc.HandcalcError
TT, SS = "tt_025C_1v80", "ss_100C_1v60"
TABLES = pytest.mark.parametrize("table", [handcalc.bench_results.TABLE, PROTOTYPE], ids=["committed", "prototype"])


@pytest.fixture(scope="module")
def energies(rules):
    found = {}

    def get(name, corner=TT, delays="logic"):
        if (name, corner, delays) not in found:
            found[name, corner, delays] = handcalc.energy(name, corner, delays, rules)
        return found[name, corner, delays]
    return get


def skews(corner):
    rise, fall = (handcalc.chain(handcalc.CORNERS[corner][0], direction) for direction in ("rise", "fall"))
    return sorted((rise, fall), key=lambda chain: chain.skew_ps, reverse=True)


# HAND FIGURES AGAINST THE BENCH

# The hand figure is the longest-chain change's, so it stands against the bench's skew of that change. The
# prototype table predates that figure; its worst skew, over the rows, the chain and the random additions, is
# held to the same band as before.
@pytest.mark.parametrize("table, key", [(handcalc.bench_results.TABLE, "chain_skew_ps"), (PROTOTYPE, "sum_skew_ps")],
                         ids=["committed", "prototype"])
@pytest.mark.parametrize("corner", [TT, SS])
def test_sum_skew_of_the_exact_column(table, key, corner):
    bench = handcalc.bench_results.figure(handcalc.bench_results.read_table(table)[0], "exact", corner, key)
    worst, other = skews(corner)
    assert handcalc.check(f"exact {corner} sum_skew_ps", bench, worst.skew_ps, handcalc.SKEW_BAND) is None
    for wrong in (bench * 2, bench / 2):
        assert handcalc.check("factor of 2", wrong, worst.skew_ps, handcalc.SKEW_BAND)
    # At tt the other carry direction reads 6% shorter, so a swapped edge fails the band. At ss the two lie
    # within 1% of each other and the band cannot tell them apart.
    if corner == TT:
        assert handcalc.check("swapped edge", bench, other.skew_ps, handcalc.SKEW_BAND)


@TABLES
@pytest.mark.parametrize("name", ["exact", "afa5_nab4"])
def test_energy_per_addition(table, name, energies):
    bench = handcalc.bench_results.figure(handcalc.bench_results.read_table(table)[0], name, TT, "energy_fj")
    hand = energies(name).total
    assert handcalc.check(f"{name} energy_fj", bench, hand, handcalc.ENERGY_BAND) is None
    for wrong in (bench * 2, bench / 2):
        assert handcalc.check("factor of 2", wrong, hand, handcalc.ENERGY_BAND)


@pytest.mark.parametrize("band", [handcalc.SKEW_BAND, handcalc.ENERGY_BAND], ids=["skew", "energy"])
def test_band_edges(band):
    low, high = band
    assert handcalc.check("inside", 1000 * low * 1.001, 1000, band) is None
    assert handcalc.check("inside", 1000 * high * 0.999, 1000, band) is None
    assert "outside" in handcalc.check("under", 1000 * low * 0.999, 1000, band)
    assert "outside" in handcalc.check("over", 1000 * high * 1.001, 1000, band)
    assert "hand figure is 0" in handcalc.check("zero", 1000, 0.0, band)


# SUM SKEW

def test_chain_follows_the_slew():
    rise = handcalc.chain(CASES / "chain.lib", "rise")
    # bit 0 sees the bench's 30 ps slew, the other bits the 200 ps of a rising COUT; S falls in 350 ps at 30 ps
    # and in 500 ps at 200 ps
    assert rise.stages_ps == pytest.approx((100,) + (150,) * 6)
    assert (rise.first_ps, rise.last_ps) == pytest.approx((350, 500))
    assert (rise.skew_ps, rise.settle_ps) == pytest.approx((1150, 1500))
    fall = handcalc.chain(CASES / "chain.lib", "fall")
    assert (fall.skew_ps, fall.settle_ps) == pytest.approx((1400, 1650))


def test_carries_falling_give_the_worst_skew_at_both_corners():
    for corner in (TT, SS):
        assert skews(corner)[0].direction == "fall"


@pytest.mark.parametrize("name, message", [
    ("chain_no_carry_arc.lib", "daslice_cma has no timing arc from CIN to COUT"),
    ("chain_garbled.lib", "chain_garbled.lib:50: cell_fall values do not fill its 4 by 4 index"),
    ("chain_picoseconds.lib", "time_unit is '1ps', not 1ns"),
    ("absent.lib", "no such Liberty file"),
])
def test_chain_from_a_bad_liberty_fails(name, message):
    with pytest.raises(HandcalcError, match=message):
        handcalc.chain(CASES / name, "rise")


# ENERGY

def test_random_additions_follow_the_bench_order():
    vectors = golden.bench_vectors("CMA", 0, False)
    exact = handcalc.random_sequence(vectors)
    dual = handcalc.random_sequence(golden.bench_vectors("AFA5", 4, True))
    # a single-supply column comes to them from the search's last change, a dual one from the recovery
    assert exact[0] == vectors.searched[-1].after and dual[0] == golden.Vector(255, 255, 1)
    assert len(exact) == len(dual) == golden.RANDOM_ADDS + 1


def test_exact_column_edges_and_loads_from_the_golden_model(energies):
    """Every carry and sum toggle of the 64 additions, counted from golden.carries and golden.ripple."""
    sequence = handcalc.random_sequence(golden.bench_vectors("CMA", 0, False))
    a, b, cin = (numpy.array([getattr(vector, key) for vector in sequence]) for key in ("a", "b", "cin"))
    carries = golden.carries("CMA", 0, a, b, cin).astype(int)
    sums = golden.ripple("CMA", 0, a, b, cin)[:, None] >> numpy.arange(8) & 1
    rises = lambda levels: int(((levels[1:] == 1) & (levels[:-1] == 0)).sum())
    toggles = lambda levels: int((levels[1:] != levels[:-1]).sum())
    found = energies("exact")
    assert found.output_edges == toggles(carries) + toggles(sums)

    liberty = handcalc.Liberty(handcalc.CORNERS[TT][0])
    cin_pf, port_pf = liberty.capacitance("daslice_cma", "CIN"), handcalc.LOAD_FF * 1e-3
    charge = rises(carries[:, :7]) * cin_pf + (rises(carries[:, 7:]) + rises(sums)) * port_pf
    assert found.supply("VDD", "load") == pytest.approx(charge * 1.8 ** 2 * 1e3 / golden.RANDOM_ADDS)


def test_supplies_of_the_dual_column(energies):
    exact, dual = energies("exact"), energies("afa5_nab4")
    assert exact.supply("VDDL") == 0 and exact.supply(handcalc.SHARED) == 0
    assert dual.supply("VDDL", "internal") > 0 and dual.supply("VDDL", "load") > 0
    assert dual.supply(handcalc.SHARED, "internal") > 0 and dual.supply(handcalc.SHARED, "load") == 0
    assert dual.total == pytest.approx(sum(dual.supply(name) for name in ("VDD", "VDDL", handcalc.SHARED)))


def test_glitches_only_add_energy(energies):
    logic, inertial, transport = (energies("exact", TT, delays).total for delays in ("logic", "inertial", "transport"))
    assert logic < inertial < transport


def broken(tmp_path, path, cell, old, new):
    """A copy of a Liberty with the first old after the start of cell replaced by new."""
    text = path.read_text()
    start = text.index(f'cell ("{cell}")')
    assert old in text[start:]
    copy = tmp_path / path.name
    copy.write_text(text[:start] + text[start:].replace(old, new, 1))
    return copy


POWER = 'related_pin : "{}";\n                rise_power ("energy_grid") {{\n                    values ("'


@pytest.mark.parametrize("which, cell, old, new, message", [
    (0, "daslice_cma", POWER.format("CIN"), POWER.format("B"), "daslice_cma has no internal power of COUT from CIN"),
    (0, "daslice_cma", POWER.format("CIN"), POWER.format("CIN") + "x", "is not a list of numbers"),
    # renamed rather than cut, so that the case does not hang on the characterised value
    (0, "daslice_lsbuf_lh", "\n            capacitance : ", "\n            pin_capacitance : ",
     "daslice_lsbuf_lh pin A has no capacitance"),
    (1, "daslice_afa5", POWER.format("A"), POWER.format("B"), "daslice_afa5 has no internal power of COUT from A"),
    (1, "daslice_afa5", 'when : "!A&B";', 'when : "!A";', "daslice_afa5 leakage when '!A' does not name exactly"),
])
def test_energy_from_a_bad_liberty_fails(tmp_path, rules, which, cell, old, new, message):
    libraries = list(handcalc.CORNERS[TT])
    libraries[which] = broken(tmp_path, libraries[which], cell, old, new)
    with pytest.raises(HandcalcError, match=message):
        handcalc.energy("afa5_nab4", TT, rules=rules, libraries=libraries)


@pytest.mark.parametrize("name, corner, delays, message", [
    ("exact", "tt", "logic", "corner 'tt' is not one of"),
    ("afa7_nab4", TT, "logic", "unknown slice kind"),
    ("exact", TT, "zero", "delays 'zero' are not logic, inertial or transport"),
])
def test_energy_of_an_unknown_case_fails(name, corner, delays, message):
    with pytest.raises(HandcalcError, match=message):
        handcalc.energy(name, corner, delays)
