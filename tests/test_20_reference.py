"""The reference adders' sources and netlists (daslice/reference.py) and the comparison bench's measurements
(benches/reference/bench.py) on made-up inputs with known answers."""
import importlib.util
import json
import re
import sys
from pathlib import Path

import numpy
import pytest

from daslice import golden, reference
from daslice.golden import Vector

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "reference"
sys.path.insert(0, str(ROOT / "benches" / "columns"))
spec = importlib.util.spec_from_file_location("compare", ROOT / "benches" / "reference" / "bench.py")
compare = importlib.util.module_from_spec(spec)
spec.loader.exec_module(compare)
column_bench = sys.modules["bench"]

VDD = 1.8
OUTPUTS = ["COUT"] + [f"S[{bit}]" for bit in range(8)]


# SOURCES

@pytest.mark.parametrize("name", sorted(reference.REFERENCES))
def test_each_source_is_its_column_renamed_with_every_slice_and_no_specify(name):
    text = reference.source(name)
    column = reference.REFERENCES[name]
    modules = re.findall(r"^module\s+(\w+)", text, re.M)
    assert modules[0] == name and column not in modules
    used = set(re.findall(r"^\s*(daslice_\w+)\s+bit\d\s*\(", text, re.M))
    assert used and sorted(modules[1:]) == sorted(used)
    assert not re.search(r"^\s*(end)?specify\b", text, re.M)
    # the function models stay
    assert text.count("assign COUT") == len(used)


def test_the_references_are_the_exact_adder_and_each_nominal_nab4_kind():
    assert reference.REFERENCES == {
        "ref_rca8_exact": "daslice_rca8_exact",
        "ref_rca8_afa4_nab4": "daslice_rca8_afa4_nab4_nominal",
        "ref_rca8_afa5_nab4": "daslice_rca8_afa5_nab4_nominal",
        "ref_rca8_afa6_nab4": "daslice_rca8_afa6_nab4_nominal",
        "ref_rca8_ama1_nab4": "daslice_rca8_ama1_nab4_nominal",
        "ref_rca8_loa_nab4": "daslice_rca8_loa_nab4_nominal",
    }


def test_the_makefile_runs_every_reference():
    makefile = (ROOT / "Makefile").read_text()
    found = re.search(r"^REFERENCES = ((?:.*\\\n)*.*)$", makefile, re.M)
    assert found and found[1].replace("\\\n", " ").split() == list(reference.REFERENCES)


def test_an_unknown_reference_fails():
    with pytest.raises(reference.ReferenceError, match="not a reference"):
        reference.source("ref_rca8_nokit_nab4")


def test_a_specify_block_without_its_end_fails():
    with pytest.raises(reference.ReferenceError, match="1 specify and 0 endspecify"):
        reference.without_specify("module x;\n    specify\n        (A => S) = 1;\nendmodule\n")


def test_a_column_without_its_model_fails(tmp_path):
    (tmp_path / "daslice_rca8_exact").mkdir()
    (tmp_path / "daslice_rca8_exact" / "daslice_rca8_exact.v").write_text("module other;\nendmodule\n")
    with pytest.raises(reference.ReferenceError, match="no module daslice_rca8_exact"):
        reference.source("ref_rca8_exact", cells=tmp_path)


def test_a_missing_model_fails(tmp_path):
    with pytest.raises(reference.ReferenceError, match="no Verilog"):
        reference.source("ref_rca8_exact", cells=tmp_path)


def test_the_design_names_the_generated_source_and_no_clock():
    design = reference.design("ref_rca8_loa_nab4")
    assert design["top"] == "ref_rca8_loa_nab4" and design["clocks"] == [] and design["reset"] is None
    assert design["files"] == ["build/reference/ref_rca8_loa_nab4/src/ref_rca8_loa_nab4.v"]


# EXTRACTED NETLISTS

def netlist(ports, transistor=True):
    lines = [".subckt ref_rca8_exact " + " ".join(ports[:10])]
    lines += ["+ " + " ".join(ports[10:])] if ports[10:] else []
    if transistor:
        lines.append("X0 a b VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15")
    return "\n".join(lines + [".ends"]) + "\n"


def test_a_netlist_with_every_port_over_continuation_lines_passes():
    ports = list(reversed(reference.PORTS))
    assert reference.check_netlist(netlist(ports), "ref_rca8_exact") == ports


@pytest.mark.parametrize("change, message", [
    (lambda ports: ports[1:], "lack A\\[0\\] and add nothing"),
    (lambda ports: ports + ["VPB"], "lack nothing and add VPB"),
])
def test_a_netlist_with_a_port_missing_or_added_fails(change, message):
    with pytest.raises(reference.ReferenceError, match=message):
        reference.check_netlist(netlist(change(list(reference.PORTS))), "ref_rca8_exact")


def test_a_netlist_without_transistors_or_without_its_subcircuit_fails():
    with pytest.raises(reference.ReferenceError, match="no transistor"):
        reference.check_netlist(netlist(list(reference.PORTS), transistor=False), "ref_rca8_exact")
    with pytest.raises(reference.ReferenceError, match="no .subckt ref_rca8_exact"):
        reference.check_netlist(netlist(list(reference.PORTS)).replace("ref_rca8_exact", "other"),
                                "ref_rca8_exact")


# AREAS

def test_the_column_area_comes_from_its_lef():
    assert compare.lef_area("daslice_rca8_exact", CASES) == pytest.approx(10.12 * 27.2)


@pytest.mark.parametrize("column, message", [
    ("daslice_rca8_loa_nab4_nominal", "no LEF"),
    ("daslice_rca8_afa4_nab4_nominal", "no SIZE"),
    ("daslice_rca8_afa5_nab4_nominal", "garbled SIZE"),
])
def test_a_missing_or_garbled_lef_fails(column, message):
    with pytest.raises(compare.CompareError, match=message):
        compare.lef_area(column, CASES)


def report(tmp_path, **figures):
    base = {"core_area_um2": 1156.1, "die_area_um2": 1582.4, "cell_area_um2": 769.5, "placed_cells": 88}
    base.update(figures)
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"figures": {key: value for key, value in base.items() if value is not None}}))
    return path


def test_the_routed_figures_come_from_signoff_report(tmp_path):
    assert compare.routed_figures("ref_rca8_exact", report(tmp_path)) == {
        "core_area_um2": 1156.1, "die_area_um2": 1582.4, "cell_area_um2": 769.5, "placed_cells": 88.0}


@pytest.mark.parametrize("figures", [{"core_area_um2": None}, {"cell_area_um2": 0}, {"placed_cells": "88"},
                                     {"die_area_um2": True}])
def test_a_missing_or_wrong_routed_figure_fails(tmp_path, figures):
    with pytest.raises(compare.CompareError, match="gives no"):
        compare.routed_figures("ref_rca8_exact", report(tmp_path, **figures))


def test_a_missing_or_garbled_report_fails(tmp_path):
    with pytest.raises(compare.CompareError, match="no signoff report"):
        compare.routed_figures("ref_rca8_exact", tmp_path / "none.json")
    (tmp_path / "bad.json").write_text('{"figures": ')
    with pytest.raises(compare.CompareError, match="garbled"):
        compare.routed_figures("ref_rca8_exact", tmp_path / "bad.json")


# MEASUREMENT ON MADE-UP WAVEFORMS

def made_up_run(delays, currents, wrong=None):
    """The exact column's bench events with ideal outputs that each adder switches delays[dut] ns after every
    edge, a constant VDD current for each, and optionally one wrong bit (dut, event index, port)."""
    vectors = compare.vectors_of("daslice_rca8_exact")
    run_events, stop = column_bench.events(vectors)
    step = 0.002
    time = numpy.arange(0, stop + step / 2, step)
    data = {"time": time}
    for dut in compare.DUTS:
        for port in OUTPUTS:
            bit = 8 if port == "COUT" else int(port[2])
            wave = numpy.zeros_like(time)
            for index, event in enumerate(run_events):
                level = vectors.expected(event.vector) >> bit & 1
                if wrong == (dut, index, port):
                    level = 1 - level
                switch = event.time + delays[dut] if index else 0.0
                wave = numpy.where(time >= switch, VDD * level, wave)
            data[f"v({dut}_{column_bench.node(port)})"] = wave
        data[f"i(vvdd_{dut})"] = numpy.full_like(time, -currents[dut])
    return vectors, run_events, stop, data


def test_each_adder_gets_its_own_settling_and_energy():
    vectors, run_events, stop, data = made_up_run({"col": 1.0, "ref": 2.5}, {"col": 2e-6, "ref": 1e-6})
    result, differs, slowest = compare.measure(vectors, run_events, stop, data, VDD, OUTPUTS)
    assert differs == [] and result["col_output_errors"] == 0 and result["ref_output_errors"] == 0
    start = column_bench.RAMP_NS / 2
    assert result["col_settle_ps"] == pytest.approx((1.0 - start) * 1e3, abs=3)
    assert result["ref_settle_ps"] == pytest.approx((2.5 - start) * 1e3, abs=3)
    # a constant current over the 64 random additions, each 10 ns long
    assert result["col_energy_fj"] == pytest.approx(VDD * 2e-6 * 10e-9 * 1e15, rel=1e-6)
    assert result["ref_energy_fj"] == pytest.approx(VDD * 1e-6 * 10e-9 * 1e15, rel=1e-6)
    routed = {"core_area_um2": 1000.0, "die_area_um2": 1500.0, "cell_area_um2": 500.0, "placed_cells": 80.0}
    ratios = compare.ratios(result, 250.0, routed)
    assert ratios["settle_ratio"] == pytest.approx((1.0 - start) / (2.5 - start), rel=2e-3)
    assert ratios["energy_ratio"] == pytest.approx(2.0, rel=1e-6)
    assert ratios["area_ratio"] == 0.25 and ratios["cell_area_ratio"] == 0.5
    assert ratios["ref_placed_cells"] == 80.0


@pytest.mark.parametrize("dut, other", [("col", "ref"), ("ref", "col")])
def test_a_wrong_bit_counts_for_its_own_adder_alone(dut, other):
    vectors, run_events, stop, data = made_up_run({"col": 1.0, "ref": 1.0}, {"col": 1e-6, "ref": 1e-6},
                                                  wrong=(dut, 5, "S[3]"))
    result, differs, _ = compare.measure(vectors, run_events, stop, data, VDD, OUTPUTS)
    assert result[f"{dut}_output_errors"] == 1 and result[f"{other}_output_errors"] == 0
    # the bit also fails to cross on the next edge, which counts as late
    assert result[f"{dut}_late_outputs"] == 1 and result[f"{other}_late_outputs"] == 0
    assert differs and all(line.startswith(f"{dut}: ") for line in differs)


def test_a_figure_missing_on_either_side_gives_no_ratio():
    routed = {"core_area_um2": 1000.0, "die_area_um2": 1500.0, "cell_area_um2": 500.0, "placed_cells": 80.0}
    result = compare.ratios({"col_settle_ps": 900.0, "ref_energy_fj": 300.0}, 250.0, routed)
    assert "settle_ratio" not in result and "energy_ratio" not in result


def test_data_without_an_adder_s_vectors_fails():
    vectors, run_events, stop, data = made_up_run({"col": 1.0, "ref": 1.0}, {"col": 1e-6, "ref": 1e-6})
    del data["i(vvdd_ref)"]
    with pytest.raises(compare.CompareError, match="no vector i\\(vvdd_ref\\)"):
        compare.measure(vectors, run_events, stop, data, VDD, OUTPUTS)


def test_a_dual_column_is_refused():
    with pytest.raises(compare.CompareError, match="two supplies"):
        compare.vectors_of("daslice_rca8_afa5_nab4")


# DECK

def test_the_deck_drives_both_adders_from_the_same_inputs_and_loads_every_output():
    vectors = compare.vectors_of("daslice_rca8_loa_nab4_nominal")
    ports = list(reference.PORTS)
    text, _, _, _ = compare.deck_text("daslice_rca8_loa_nab4_nominal", "ref_rca8_loa_nab4", ports,
                                      list(reversed(ports)), vectors, VDD, ["* models"])
    column_line = next(line for line in text.splitlines() if line.startswith("xcol "))
    reference_line = next(line for line in text.splitlines() if line.startswith("xref "))
    assert column_line.split()[1] == "a0" and reference_line.split()[1] == "vss"
    assert "vdd_col" in column_line.split() and "vdd_ref" in reference_line.split()
    assert "col_s7" in column_line.split() and "ref_s7" in reference_line.split()
    assert len(re.findall(r"^c(col|ref)_\S+ \S+ 0 5f$", text, re.M)) == 18
    assert text.count("\nva0 ") == 1
