import csv
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "boundary"
spec = importlib.util.spec_from_file_location("crosscheck", ROOT / "benches" / "boundary" / "crosscheck.py")
crosscheck = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crosscheck)

CORNERS = ["tt_025C_1v80", "ss_100C_1v60"]
SPLIT_ROWS = [f"{cell}_energy_{part}" for cell in ("ls", "kit_ls") for part in ("vdd", "vddl", "load", "latch")]
SUPPLY_ROWS = {(f"{cell}_energy_{part}", corner) for cell in ("ls", "kit_ls") for part in ("vdd", "vddl")
               for corner in CORNERS}
TWO_INVERTERS = dict(high=("VDD",), low=("VDDL",), ground=("VSS",), inputs=("A",))


def run(values):
    return crosscheck.main(["--values", str(values), "--references", str(CASES / "references.json")])


def read_references():
    return crosscheck.json.loads((CASES / "references.json").read_text())


def failures(values, references=None):
    if references is None:
        references = read_references()
    results = crosscheck.compare(crosscheck.read_values(values), references, CORNERS)
    return {(check.row, corner) for check, corner, *_, passed, _ in results if not passed}


def edge_cases():
    with (CASES / "band_edges.csv").open(newline="") as handle:
        return list(csv.DictReader(handle))


def test_corners_come_from_the_limits_file():
    assert sorted(crosscheck.corners()) == sorted(CORNERS)


def test_good_values_pass(capsys):
    assert run(CASES / "values_good.csv") == 0
    assert "70 passed, 0 failed" in capsys.readouterr().out


@pytest.mark.parametrize("case", edge_cases(), ids=lambda case: case["case"])
def test_band_edges(case, tmp_path):
    values = tmp_path / "values.csv"
    with (CASES / "values_good.csv").open(newline="") as source, values.open("w", newline="") as target:
        writer = csv.writer(target)
        for line in csv.reader(source):
            if line[:2] == [case["row"], case["where"]]:
                line[2] = case["value"]
            writer.writerow(line)
    failed = failures(values)
    if case["expect"] == "fails":
        assert failed == {(case["row"], case["where"])}
    else:
        assert not failed


def test_swapped_edges_fail():
    failed = failures(CASES / "values_swapped_edges.csv")
    assert {("ls_rise", "tt_025C_1v80"), ("ls_fall", "tt_025C_1v80")} <= failed
    for corner in CORNERS:
        assert {("kit_ls_rise", corner), ("kit_ls_fall", corner)} <= failed


def test_wrong_sign_fails():
    assert failures(CASES / "values_wrong_sign.csv") == {("ls_static", "tt_025C_1v80")}


def test_missing_row_fails(tmp_path, capsys):
    values = tmp_path / "values.csv"
    lines = (CASES / "values_good.csv").read_text().splitlines()
    values.write_text("\n".join(line for line in lines if not line.startswith("iso_en_fall,ss_")) + "\n")
    assert run(values) == 1
    assert "no figure iso_en_fall" in capsys.readouterr().out


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("factor", [0.5, 2.0])
@pytest.mark.parametrize("row", SPLIT_ROWS)
def test_split_off_by_two_fails(row, factor, corner, tmp_path):
    values = tmp_path / "values.csv"
    with (CASES / "values_good.csv").open(newline="") as source, values.open("w", newline="") as target:
        writer = csv.writer(target)
        for line in csv.reader(source):
            if line[:2] == [row, corner]:
                line[2] = f"{float(line[2]) * factor:g}"
            writer.writerow(line)
    assert failures(values) == {(row, corner)}


def test_swapped_supplies_fail():
    assert failures(CASES / "values_swapped_supplies.csv") == SUPPLY_ROWS


def test_hand_supplies_swapped_fail():
    references = read_references()
    for figures in references.values():
        for cell in ("ls", "kit_ls"):
            vdd, vddl = f"hand.{cell}_energy_vdd_fj", f"hand.{cell}_energy_vddl_fj"
            figures[vdd], figures[vddl] = figures[vddl], figures[vdd]
    assert failures(CASES / "values_good.csv", references) == SUPPLY_ROWS


@pytest.mark.parametrize("row", SPLIT_ROWS)
def test_missing_split_row_fails(row, tmp_path, capsys):
    values = tmp_path / "values.csv"
    lines = (CASES / "values_good.csv").read_text().splitlines()
    values.write_text("\n".join(line for line in lines if not line.startswith(f"{row},ss_")) + "\n")
    assert run(values) == 1
    assert f"no figure {row}" in capsys.readouterr().out


def test_missing_hand_figure_fails():
    references = read_references()
    del references["tt_025C_1v80"]["hand.ls_energy_vddl_fj"]
    assert failures(CASES / "values_good.csv", references) == {("ls_energy_vddl", "tt_025C_1v80")}


@pytest.mark.parametrize("text, message", [("13.26e", "is not a number"), ("", "is not a number"), ("nan", "is nan")])
def test_garbled_split_row_fails(text, message, tmp_path, capsys):
    values = tmp_path / "values.csv"
    lines = (CASES / "values_good.csv").read_text().splitlines()
    values.write_text("\n".join(line.replace(",13.2608,", f",{text},") for line in lines) + "\n")
    assert run(values) == 1
    assert f"ls_energy_vddl at tt_025C_1v80 {message}" in capsys.readouterr().err


def test_missing_values_file_fails(capsys):
    assert run(CASES / "absent.csv") == 1
    assert "no values file" in capsys.readouterr().err


def test_garbled_values_file_fails(capsys):
    assert run(CASES / "values_garbled.csv") == 1
    assert "ls_energy at ss_100C_1v60 is not a number" in capsys.readouterr().err


def test_foreign_file_fails(capsys):
    assert run(CASES / "band_edges.csv") == 1
    assert "not a signoff values file" in capsys.readouterr().err


def test_lost_latch_state_fails():
    figures = {"off_high_x_v": 0.02, "off_low_x_v": 0.0}
    with pytest.raises(crosscheck.CheckError, match="nodesets no longer name the latch nodes"):
        crosscheck.op_references(figures, 1.8, "check_op")


def off_waves(high=0.03e-9, low=0.05e-9, end=0.02e-9, high_x=1.8, low_x=0.0):
    """Both copies after VDDL falls, each current decaying from its own start to end by 30 us."""
    time = [1e-6 + step * 0.5e-6 for step in range(203)]
    current = lambda start: [start + (end - start) * min(moment, 30e-6) / 30e-6 for moment in time]
    return {"time": time, "v(off_high_x)": [high_x] * len(time), "v(off_low_x)": [low_x] * len(time),
            "high_current": current(high), "low_current": current(low)}


@pytest.mark.parametrize("high, low", [(0.03e-9, 0.05e-9), (0.05e-9, 0.03e-9)])
def test_off_peak_is_the_larger_copy_in_either_order(high, low):
    found = crosscheck.off_references(off_waves(high, low), 1.8, 0.02, "check_off")
    # the first sample in the window, at 2.5 us
    assert found["off.ls_off_peak_na"] == pytest.approx(0.0475)


@pytest.mark.parametrize("end, passes", [(0.0271, True), (0.0329, True), (0.0269, False), (0.0331, False)])
def test_off_end_against_the_operating_point(end, passes):
    waves = off_waves(end=end * 1e-9)
    if passes:
        crosscheck.off_references(waves, 1.8, 0.03, "check_off")
    else:
        with pytest.raises(crosscheck.CheckError, match="window's end"):
            crosscheck.off_references(waves, 1.8, 0.03, "check_off")


@pytest.mark.parametrize("copy, level, holds", [("high_x", 1.755, True), ("high_x", 1.745, False),
                                                ("low_x", 0.045, True), ("low_x", 0.055, False)])
def test_off_copy_that_lets_go_fails(copy, level, holds):
    waves = off_waves(**{copy: level})
    if holds:
        crosscheck.off_references(waves, 1.8, 0.02, "check_off")
    else:
        with pytest.raises(crosscheck.CheckError, match="left its rail"):
            crosscheck.off_references(waves, 1.8, 0.02, "check_off")


def test_off_without_samples_in_the_window_fails():
    waves = off_waves()
    short = {name: values[:2] for name, values in waves.items()}
    with pytest.raises(crosscheck.CheckError, match="no samples of high_current"):
        crosscheck.off_references(short, 1.8, 0.05, "check_off")


def test_off_waveforms_missing_or_garbled_fail(tmp_path):
    with pytest.raises(crosscheck.CheckError, match="no waveform file"):
        crosscheck.read_waveforms(tmp_path / "off.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(off_high_x) v(off_low_x) high_current low_current\n1e-06 1.8 0 3e-11\n")
    with pytest.raises(crosscheck.CheckError, match="fields under"):
        crosscheck.read_waveforms(garbled)


def test_ngspice_error_in_log_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("ls_rise_ps = 432.5\nError: measure  x_fall  (trig) : out of interval\n")
    with pytest.raises(crosscheck.CheckError, match="ngspice reported"):
        crosscheck.read_figures(log)


@pytest.mark.parametrize("net, part, other, supply", [("X", "vdd", "vddl", 1.8), ("an", "vddl", "vdd", 1.2)])
def test_hand_energy_counts_a_node_at_its_own_supply(net, part, other, supply, tmp_path):
    netlist = CASES / "two_inverters.spice"
    loaded = tmp_path / "loaded.spice"
    loaded.write_text(netlist.read_text().replace(".ends", f"Cw1 {net} VSS 1e-15\n.ends"))
    before = crosscheck.hand_energy(netlist, TWO_INVERTERS, 1.8, 1.2)
    after = crosscheck.hand_energy(loaded, TWO_INVERTERS, 1.8, 1.2)
    assert after[part] - before[part] == pytest.approx(supply ** 2)
    assert after[other] == pytest.approx(before[other])


def test_hand_energy_holds_the_load():
    energy = crosscheck.hand_energy(CASES / "two_inverters.spice", TWO_INVERTERS, 1.8, 1.2)
    assert crosscheck.LOAD_FF * 1.8 ** 2 < energy["vdd"] < 2 * crosscheck.LOAD_FF * 1.8 ** 2
    assert 0 < energy["vddl"] < crosscheck.LOAD_FF * 1.2 ** 2


def test_hand_references_split_the_energy():
    cells = {"two_energy": dict(netlist="two_inverters", **TWO_INVERTERS)}
    figures = crosscheck.hand_references(CASES, 1.8, 1.2, cells)
    energy = crosscheck.hand_energy(CASES / "two_inverters.spice", TWO_INVERTERS, 1.8, 1.2)
    assert figures["hand.two_energy_vdd_fj"] == energy["vdd"]
    assert figures["hand.two_energy_vddl_fj"] == energy["vddl"]
    assert figures["hand.two_energy_fj"] == pytest.approx(energy["vdd"] + energy["vddl"])
    assert figures["hand.two_energy_load_fj"] == pytest.approx(16.2)
    assert figures["hand.two_energy_latch_fj"] == pytest.approx(energy["vdd"] - 16.2)


def test_hand_energy_without_low_supply_fails(tmp_path):
    renamed = tmp_path / "renamed.spice"
    renamed.write_text((CASES / "two_inverters.spice").read_text().replace("VDDL", "VLOW"))
    with pytest.raises(crosscheck.CheckError, match=r"no port \['VDDL'\]"):
        crosscheck.hand_energy(renamed, TWO_INVERTERS, 1.8, 1.2)


def test_repeated_row_that_is_not_read_passes(tmp_path, capsys):
    values = tmp_path / "values.csv"
    lines = (CASES / "values_good.csv").read_text().splitlines()
    repeated = ["slice_mismatch,tt_025C_1v80,0.13,,layout", "slice_mismatch,tt_025C_1v80,0.18,,layout"]
    values.write_text("\n".join(lines + repeated) + "\n")
    assert run(values) == 0


def test_repeated_row_that_is_read_fails(tmp_path, capsys):
    values = tmp_path / "values.csv"
    lines = (CASES / "values_good.csv").read_text().splitlines()
    first = next(line for line in lines if line.startswith("ls_rise,tt_"))
    values.write_text("\n".join(lines + [first.replace("432.499", "500")]) + "\n")
    assert run(values) == 1
    assert "ls_rise at tt_025C_1v80 appears twice" in capsys.readouterr().err
