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


def run(values):
    return crosscheck.main(["--values", str(values), "--references", str(CASES / "references.json")])


def failures(values):
    references = crosscheck.json.loads((CASES / "references.json").read_text())
    results = crosscheck.compare(crosscheck.read_values(values), references, CORNERS)
    return {(check.row, corner) for check, corner, *_, passed, _ in results if not passed}


def edge_cases():
    with (CASES / "band_edges.csv").open(newline="") as handle:
        return list(csv.DictReader(handle))


def test_corners_come_from_the_limits_file():
    assert sorted(crosscheck.corners()) == sorted(CORNERS)


def test_good_values_pass(capsys):
    assert run(CASES / "values_good.csv") == 0
    assert "54 passed, 0 failed" in capsys.readouterr().out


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


def test_ngspice_error_in_log_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("ls_rise_ps = 432.5\nError: measure  x_fall  (trig) : out of interval\n")
    with pytest.raises(crosscheck.CheckError, match="ngspice reported"):
        crosscheck.read_figures(log)


@pytest.mark.parametrize("net, supply", [("X", 1.8), ("an", 1.2)])
def test_hand_energy_counts_a_node_at_its_own_supply(net, supply, tmp_path):
    cell = dict(high=("VDD",), low=("VDDL",), ground=("VSS",), inputs=("A",))
    netlist = CASES / "two_inverters.spice"
    loaded = tmp_path / "loaded.spice"
    loaded.write_text(netlist.read_text().replace(".ends", f"Cw1 {net} VSS 1e-15\n.ends"))
    added = crosscheck.hand_energy(loaded, cell, 1.8, 1.2) - crosscheck.hand_energy(netlist, cell, 1.8, 1.2)
    assert added == pytest.approx(supply ** 2)


def test_hand_energy_holds_the_load():
    cell = dict(high=("VDD",), low=("VDDL",), ground=("VSS",), inputs=("A",))
    energy = crosscheck.hand_energy(CASES / "two_inverters.spice", cell, 1.8, 1.2)
    assert crosscheck.LOAD_FF * 1.8 ** 2 < energy < 2 * crosscheck.LOAD_FF * 1.8 ** 2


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
