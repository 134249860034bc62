import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "sizing"
spec = importlib.util.spec_from_file_location("figures", ROOT / "benches" / "sizing" / "figures.py")
figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(figures)


@pytest.mark.parametrize("case", ["rise_slower_first.out", "rise_slower_last.out"])
def test_slowest_rise_in_either_order(case):
    rise, fall, mismatch = figures.mismatch(figures.read(CASES / case), "cout")
    assert (rise, fall) == (pytest.approx(2.0e-10), pytest.approx(1.2e-10))
    assert mismatch == pytest.approx(0.4)


def test_slowest_fall():
    rise, fall, mismatch = figures.mismatch(figures.read(CASES / "fall_slower.out"), "s")
    assert (rise, fall) == (pytest.approx(1.1e-10), pytest.approx(3.0e-10))
    assert mismatch == pytest.approx(1.9 / 3.0)


@pytest.mark.parametrize("case", ["chain_up.out", "chain_down.out"])
def test_carry_chain_in_either_order(case):
    chain = figures.carry_chain(figures.read(CASES / case))
    assert chain["rise"]["slowest"] == pytest.approx(130e-12)
    assert chain["fall"]["slowest"] == pytest.approx(150e-12)
    assert chain["rise"]["total"] == pytest.approx(960e-12)


def test_bad_logs_fail():
    with pytest.raises(figures.FigureError, match="not a number"):
        figures.read(CASES / "garbled.out")
    with pytest.raises(figures.FigureError, match="printed no figure"):
        figures.read(CASES / "empty.out")
    with pytest.raises(figures.FigureError, match="no such log"):
        figures.read(CASES / "absent.out")
    with pytest.raises(figures.FigureError, match="carry_rise_stage8"):
        figures.carry_chain(figures.read(CASES / "chain_short.out"))
    with pytest.raises(figures.FigureError, match="no rising and falling delays of s"):
        figures.mismatch(figures.read(CASES / "rise_slower_first.out"), "s")


@pytest.mark.parametrize("case, pin, worst", [("x_worse_path_last.out", "iso", 0.375),
                                              ("x_worse_path_first.out", "a", 0.5)])
def test_worst_path_in_either_order(case, pin, worst):
    found = figures.worst_path(figures.read(CASES / case), "x")
    assert found[0] == pin and found[3] == pytest.approx(worst)


def test_paths_are_not_pooled():
    result = figures.paths(figures.read(CASES / "x_worse_path_last.out"), "x")
    assert sorted(result) == ["a", "iso"]
    assert result["a"] == (pytest.approx(1.0e-10), pytest.approx(0.9e-10), pytest.approx(0.1))
    assert result["iso"][2] == pytest.approx(0.375)


def test_path_without_a_fall_fails():
    with pytest.raises(figures.FigureError, match="no rising and falling delays of x_iso"):
        figures.paths(figures.read(CASES / "x_path_short.out"), "x")
    with pytest.raises(figures.FigureError, match="no delays of x by input"):
        figures.paths(figures.read(CASES / "fall_slower.out"), "x")


FOUR_CORNERS = ("tt", "ss", "fs_cold", "tt_090")


def corner_logs(*corners, folder=CASES / "corners"):
    return [folder / f"lsbuf_sizing_{corner}" / "run.out" for corner in corners]


@pytest.mark.parametrize("order", [FOUR_CORNERS, FOUR_CORNERS[::-1]])
def test_level_shifter_at_its_four_corners_passes(order):
    logs = corner_logs(*order) + [CASES / "fall_slower.out"]
    found = figures.corner_set(logs)
    assert sorted(found) == sorted(FOUR_CORNERS)
    assert found["fs_cold"]["x_a_0_rise"] == pytest.approx(7.25397e-10)
    assert figures.main(logs) == 0


@pytest.mark.parametrize("missing", FOUR_CORNERS)
def test_level_shifter_without_a_corner_fails(missing, capsys):
    logs = corner_logs(*(corner for corner in FOUR_CORNERS if corner != missing))
    with pytest.raises(figures.FigureError, match=f"no log of lsbuf_sizing at {missing};"):
        figures.corner_set(logs)
    assert figures.main(logs) == 1
    assert f"no log of lsbuf_sizing at {missing};" in capsys.readouterr().err


def test_level_shifter_log_without_figures_fails():
    bare = corner_logs("tt", "ss", "tt_090") + corner_logs("fs_cold", folder=CASES / "corners" / "bare")
    with pytest.raises(figures.FigureError, match="printed no figure"):
        figures.corner_set(bare)
    short = corner_logs("tt", "ss", "fs_cold") + corner_logs("tt_090", folder=CASES / "corners" / "short")
    with pytest.raises(figures.FigureError, match="at tt_090 printed no swing_loss"):
        figures.corner_set(short)
    with pytest.raises(figures.FigureError, match="no such log"):
        figures.corner_set(corner_logs("tt", "ss", "tt_090") + corner_logs("fs_cold", folder=CASES / "absent"))


def test_level_shifter_at_a_stray_corner_fails():
    with pytest.raises(figures.FigureError, match="not at ff"):
        figures.corner_set(corner_logs(*FOUR_CORNERS, "ff"))
    with pytest.raises(figures.FigureError, match="a second log of lsbuf_sizing at ss"):
        figures.corner_set(corner_logs(*FOUR_CORNERS, "ss"))


def test_run_without_the_level_shifter_fails(capsys):
    assert figures.main([CASES / "fall_slower.out"]) == 1
    assert "no log of lsbuf_sizing at tt, ss, fs_cold, tt_090;" in capsys.readouterr().err
