import pytest

from daslice import golden, rtlcheck
from daslice.rtlcheck import RtlError

CASES = rtlcheck.ROOT / "tests" / "cases" / "rtl"


@pytest.mark.parametrize("cell", list(golden.CELLS))
def test_slice_model_agrees_with_the_golden_rows(cell, tmp_path):
    assert rtlcheck.check(cell, work=tmp_path) == []


def test_swapped_inputs_are_caught(tmp_path):
    problems = rtlcheck.check("daslice_afa6", CASES / "daslice_afa6_swapped.v", tmp_path)
    assert problems == ["daslice_afa6: row 011 gives COUT S = 11, the golden model 01",
                        "daslice_afa6: row 101 gives COUT S = 01, the golden model 11"]


def test_undriven_output_is_caught(tmp_path):
    problems = rtlcheck.check("daslice_afa5", CASES / "daslice_afa5_floating.v", tmp_path)
    assert len(problems) == 8 and all("S z" in problem for problem in problems)


def test_model_that_does_not_compile_fails(tmp_path):
    with pytest.raises(RtlError, match="iverilog failed"):
        rtlcheck.check("daslice_loa", CASES / "daslice_loa_broken.v", tmp_path)


def test_model_with_a_foreign_port_fails(tmp_path):
    with pytest.raises(RtlError, match="are not A, B, COUT, S"):
        rtlcheck.check("daslice_ama1", CASES / "daslice_ama1_extra_port.v", tmp_path)


def test_missing_model_fails(tmp_path):
    with pytest.raises(RtlError, match="no Verilog model"):
        rtlcheck.check("daslice_afa4", tmp_path / "absent.v", tmp_path)
    with pytest.raises(RtlError, match="not a slice"):
        rtlcheck.check("daslice_nokit", work=tmp_path)


TABLE = golden.TABLES["AFA4"]
GOOD = "\n".join(f"ROW {row:03b} {TABLE[row][0]} {TABLE[row][1]}" for row in range(8))


def test_garbled_or_short_output_fails():
    assert rtlcheck.compare("daslice_afa4", GOOD, TABLE) == []
    with pytest.raises(RtlError, match="unexpected simulator output"):
        rtlcheck.compare("daslice_afa4", GOOD + "\nVCD info: dumpfile", TABLE)
    with pytest.raises(RtlError, match="rows 111 were not simulated"):
        rtlcheck.compare("daslice_afa4", "\n".join(GOOD.splitlines()[:7]), TABLE)
    with pytest.raises(RtlError, match="row 000 printed twice"):
        rtlcheck.compare("daslice_afa4", GOOD + "\nROW 000 0 0", TABLE)
    with pytest.raises(RtlError, match="not simulated"):
        rtlcheck.compare("daslice_afa4", "", TABLE)
