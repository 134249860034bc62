"""OpenSTA's figures of the routed references and their comparison with the comparison bench."""
import importlib.util
import re
import sys
from pathlib import Path

import pytest

from daslice import golden
from daslice import reference as references

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "reference_sta"
sys.path.insert(0, str(ROOT / "benches" / "reference"))


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / "reference" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


sta, crosscheck = load("sta"), load("crosscheck")
StaError, CrosscheckError = sta.StaError, crosscheck.CrosscheckError
EXACT = "ref_rca8_exact"
AFA5 = "ref_rca8_afa5_nab4"
# a netlist excerpt in which no cell reads CIN, as in the routed afa5 reference
UNREAD_CIN = "module ref_rca8_afa5_nab4 (CIN, COUT, A, B, S);\n input CIN;\n sky130_fd_sc_hd__nand2_1 _1_ (.A(A[4]));\n"


def output(name="sta_output_exact.txt"):
    return (CASES / name).read_text()


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


# OPENSTA'S OUTPUT

def test_output_of_a_run():
    worst, rise, fall, power = sta.read_sta_output(output(), "")
    assert (worst.start, worst.end, worst.edge) == ("CIN", "S[7]", "rise")
    assert worst.arrival_ps == pytest.approx(1287.5) and worst.drive_ps == pytest.approx(31.7)
    assert fall.arrival_ps == pytest.approx(1254.5) and rise is worst
    assert power == pytest.approx((2.037326e-05, 2.171555e-05, 1.015083e-10, 4.208891e-05))


def test_an_input_that_no_cell_reads_may_stay_unannotated():
    worst, *_ = sta.read_sta_output(output("sta_output_afa5.txt"), UNREAD_CIN)
    assert (worst.start, worst.end, worst.edge) == ("A[4]", "COUT", "fall")
    with pytest.raises(StaError, match="leaves driver CIN unannotated"):
        sta.read_sta_output(output("sta_output_afa5.txt"), UNREAD_CIN + " sky130_fd_sc_hd__inv_1 _2_ (.A(CIN));\n")


@pytest.mark.parametrize("slower", ["rise", "fall"])
def test_worst_path_is_the_slower_in_both_orders(slower):
    rise = sta.TimingPath("CIN", "S[7]", "rise", 30.0, 1300.0 if slower == "rise" else 1200.0)
    fall = sta.TimingPath("A[4]", "COUT", "fall", 30.0, 1200.0 if slower == "rise" else 1300.0)
    assert sta.worst_path(rise, fall).edge == slower


@pytest.mark.parametrize("old, new, message", [
    ("== end\n", "", "no end section"),
    ("== power\n", "== power\nError: report_power failed\n", "OpenSTA says 'Error"),
    ("== rise\n", "Warning 1650: 6_final.spef line 294, net A[0] not found.\n== rise\n", "OpenSTA says 'Warning"),
    ("Found 0 partially unannotated drivers.", "Found 1 partially unannotated drivers.", "in part"),
    ("unannotated     0", "unannotated     3", "3 pins have no activity"),
    ("Annotated 174 pin activities.", "Annotated 0 pin activities.", "annotated 0 pins"),
    ("Total                2.037326e-05", "Total                2.03x326e-05", "garbled"),
    ("Total                2.037326e-05", "Totals               2.037326e-05", "0 Total lines"),
    ("(Watts)", "(mW)", "unit as Watts"),
    ("             1.2875   data arrival time\n", "", "no single input, output and arrival line"),
    ("   0.0001    1.2875 ^ S[7] (out)", "   0.0001    1.2875 v S[7] (out)", r"ends on a falling S\[7\]"),
    ("Endpoint: S[7] (output port", "Endpoint: _74_/Y (internal pin", "0 output end points"),
])
def test_a_garbled_or_short_output_fails(old, new, message):
    text = output()
    assert old in text
    with pytest.raises(StaError, match=message):
        sta.read_sta_output(text.replace(old, new, 1), "")


def test_parts_of_power_that_do_not_add_up_fail():
    text = output().replace("4.208891e-05 100.0%\n", "5.208891e-05 100.0%\n")
    with pytest.raises(StaError, match="do not add up"):
        sta.read_sta_output(text, "")


# THE SIMULATION

def sums(vectors, change=None):
    lines = [f"vector {index} {vectors.expected(vector)}" for index, (_, vector) in enumerate(vectors.timed())]
    if change:
        index, text = change
        lines = [line for line in lines if not line.startswith(f"vector {index} ")]
        lines += [f"vector {index} {text}"] if text is not None else []
    return "VCD info: dumpfile activity.vcd opened for output.\n" + "\n".join(lines) + "\n"


def test_sum_words_of_the_golden_model_pass():
    vectors = sta.vectors_of(EXACT)
    sta.check_sums(sums(vectors), vectors)


@pytest.mark.parametrize("change, message", [((12, "0"), "differ from the golden model, first vector 12"),
                                             ((3, "x"), "the sum word is x"),
                                             ((146, None), "printed 146 of 147")])
def test_a_wrong_or_missing_sum_word_fails(change, message):
    vectors = sta.vectors_of(EXACT)
    with pytest.raises(StaError, match=message):
        sta.check_sums(sums(vectors, change), vectors)


def delay(line):
    found = re.match(r"\s*#(\d+)", line)
    return int(found[1]) if found else 0


def test_the_dump_opens_just_before_the_first_random_edge():
    vectors = sta.vectors_of(EXACT)
    sequence = vectors.timed()
    start = [phase for phase, _ in sequence].index("random")
    lines = sta.testbench(EXACT, vectors).splitlines()
    dump = next(number for number, line in enumerate(lines) if "$dumpvars" in line)
    assert sum(map(delay, lines[:dump])) == start * sta.PERIOD_PS - sta.LEAD_PS
    assert sum(map(delay, lines)) == len(sequence) * sta.PERIOD_PS
    assert sta.window_ps(vectors) == golden.RANDOM_ADDS * sta.PERIOD_PS + sta.LEAD_PS


def test_the_simulation_dumps_the_random_additions(tmp_path):
    vectors = sta.vectors_of(EXACT)
    vcd = sta.simulate(EXACT, {"v": CASES / "adder.v"}, vectors, tmp_path)
    times = [int(time) for time in re.findall(r"^#(\d+)", vcd.read_text(), re.MULTILINE)]
    start = [phase for phase, _ in vectors.timed()].index("random") * sta.PERIOD_PS
    assert times[0] == start - sta.LEAD_PS and start in times
    assert times[-1] - times[0] == sta.window_ps(vectors)


def test_a_netlist_with_another_function_fails(tmp_path):
    wrong = write(tmp_path, "adder.v", (CASES / "adder.v").read_text().replace("A + B + CIN", "A + B"))
    with pytest.raises(StaError, match="differ from the golden model"):
        sta.simulate(EXACT, {"v": wrong}, sta.vectors_of(EXACT), tmp_path)


@pytest.mark.parametrize("phases, message", [(["rows", "chain"], "no random additions"),
                                             (["random", "random"], "after at least one other"),
                                             (["rows", "random", "chain"], "not the last vectors")])
def test_random_additions_out_of_place_fail(phases, message):
    with pytest.raises(StaError, match=message):
        sta.first_random([(phase, golden.Vector(0, 0, 0)) for phase in phases])


@pytest.mark.parametrize("name, start, end, edge, count", [
    (EXACT, "CIN", "S[7]", "rise", 1),          # chain_fall
    (EXACT, "CIN", "S[7]", "fall", 2),          # chain_rise, and the step from the chain to the first path
    ("ref_rca8_afa6_nab4", "B[0]", "COUT", "fall", 0),
])
def test_sole_input_edges(name, start, end, edge, count):
    assert sta.sole_input_edges(sta.vectors_of(name), start, end, edge) == count


def test_vectors_of_each_reference_are_its_columns():
    assert sta.vectors_of(EXACT).name == "CMA" and sta.vectors_of(EXACT).nab == 0
    afa5 = sta.vectors_of(AFA5)
    assert (afa5.name, afa5.nab, afa5.dual) == ("AFA5", 4, False)


# TOOLS AND FILES

def test_a_missing_tool_fails(tmp_path):
    with pytest.raises(StaError, match="is not on PATH"):
        sta.run(["no_such_tool_anywhere"], tmp_path, "tool")


def test_a_tool_that_fails_or_runs_too_long_fails(tmp_path, monkeypatch):
    with pytest.raises(StaError, match="exited with 3"):
        sta.run(["sh", "-c", "exit 3"], tmp_path, "tool")
    monkeypatch.setattr(sta, "TIMEOUT_S", 0.2)
    with pytest.raises(StaError, match="ran past"):
        sta.run(["sleep", "5"], tmp_path, "tool")


def test_missing_flow_files_fail(tmp_path, monkeypatch):
    with pytest.raises(StaError, match="no 6_final.v"):
        sta.flow_files(EXACT, tmp_path)
    with pytest.raises(references.ReferenceError):
        sta.flow_files("ref_rca8_nothing", tmp_path)
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(StaError, match="FLOW_HOME is not set"):
        sta.kit("FLOW_HOME", sta.LIBERTY)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(StaError, match="no "):
        sta.kit("PDK_ROOT", sta.MODELS[0])


def test_fingerprint_leaves_out_the_date_of_the_spef(tmp_path):
    files = {}
    for suffix in ("v", "spef", "sdc"):
        files[suffix] = write(tmp_path, f"6_final.{suffix}", f"*DATE \"one\"\n{suffix}\n")
    first = sta.fingerprint(files)
    files["spef"].write_text("*DATE \"two\"\nspef\n")
    assert sta.fingerprint(files) == first
    files["v"].write_text("*DATE \"one\"\nother\n")
    assert sta.fingerprint(files) != first


# THE STA TABLE

def test_the_committed_table_has_every_reference():
    rows, runs = sta.read_table()
    assert sorted(rows) == sorted(references.REFERENCES) and runs


def test_a_good_table_reads():
    rows, runs = sta.read_table(CASES / "sta.csv")
    assert rows[EXACT]["sta_worst_ps"] == 1287.5 and rows[EXACT]["edge"] == "rise"
    assert rows["ref_rca8_afa6_nab4"]["sole_input_edges"] == 0


@pytest.mark.parametrize("name, message", [
    ("absent.csv", "no STA table"),
    ("empty.csv", "does not say what wrote"),
    ("sta_garbled.csv", "power_energy_fj '2o1.6' is not a number"),
    ("sta_missing_reference.csv", "no row of ref_rca8_loa_nab4"),
    ("sta_swapped_edge.csv", "is not the slower"),          # fall slower, labelled rise
    ("sta_swapped_edge_exact.csv", "is not the slower"),    # rise slower, labelled fall
    ("sta_faster_edge.csv", "is not the slower"),
    ("sta_second_row.csv", "a second row of ref_rca8_exact"),
])
def test_a_bad_table_fails(name, message):
    with pytest.raises(StaError, match=message):
        sta.read_table(CASES / name)


# THE CROSSCHECK

MIDDLE = {"settle": 0.95, "energy": 1.2}                # bench over STA, inside both bands


def bench_of(sta_rows, settle=MIDDLE["settle"], energy=MIDDLE["energy"]):
    return {name: {"ref_settle_ps": row["sta_worst_ps"] * settle, "ref_energy_fj": row["power_energy_fj"] * energy}
            for name, row in sta_rows.items()}


def test_the_bench_results_read():
    bench = crosscheck.read_results(CASES / "results.csv")
    assert bench[EXACT] == {"ref_settle_ps": 1220.64, "ref_energy_fj": 498.989}
    assert sorted(bench) == sorted(references.REFERENCES)


def edited(tmp_path, change):
    lines = (CASES / "results.csv").read_text().splitlines()
    return write(tmp_path, "results.csv", "\n".join(change(lines)) + "\n")


def test_a_missing_or_empty_table_fails(tmp_path):
    with pytest.raises(CrosscheckError, match="no comparison table"):
        crosscheck.read_results(CASES / "absent.csv")
    with pytest.raises(CrosscheckError, match="does not say what wrote"):
        crosscheck.read_results(CASES / "empty.csv")


@pytest.mark.parametrize("change, message", [
    (lambda lines: [line.replace("498.989", "49x.989") for line in lines], "ref_energy_fj '49x.989' is not a number"),
    (lambda lines: [line for line in lines if not line.startswith("ref_rca8_ama1_nab4,tt")],
     "no row of ref_rca8_ama1_nab4 at tt_025C_1v80"),
    (lambda lines: lines + [next(line for line in lines if line.startswith("ref_rca8_exact,tt"))],
     "a second row of ref_rca8_exact at tt_025C_1v80"),
    (lambda lines: [line.replace(",1220.64,", ",-1220.64,") for line in lines], "ref_settle_ps -1220.64 at tt"),
    (lambda lines: [line.replace(",ref_energy_fj,", ",ref_energy,") for line in lines], "the header is not"),
])
def test_bad_bench_results_fail(tmp_path, change, message):
    with pytest.raises(CrosscheckError, match=re.escape(message)):
        crosscheck.read_results(edited(tmp_path, change))


@pytest.mark.parametrize("figure", ["settle", "energy"])
@pytest.mark.parametrize("side", ["low", "high"])
def test_band_edges(figure, side):
    rows, _ = sta.read_table(CASES / "sta.csv")
    band = crosscheck.SETTLE_BAND if figure == "settle" else crosscheck.ENERGY_BAND
    edge = band[0] if side == "low" else band[1]
    inward = 1.001 if side == "low" else 0.999
    for ratio, inside in ((edge * inward, True), (edge / inward, False)):
        bench = bench_of(rows, **{**MIDDLE, figure: ratio})
        comparisons = crosscheck.compare(rows, bench)
        judged = {item.figure: item.inside for item in comparisons if item.reference == EXACT}
        assert judged == {**{"settle": True, "energy": True}, figure: inside}


@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_a_factor_of_two_fails_everywhere(factor):
    rows, _ = sta.read_table(CASES / "sta.csv")
    for figure in MIDDLE:
        bench = bench_of(rows, **{**MIDDLE, figure: MIDDLE[figure] * factor})
        assert not any(item.inside for item in crosscheck.compare(rows, bench) if item.figure == figure)


def test_the_other_edge_taken_for_the_worst_leaves_the_band():
    rows, _ = sta.read_table(CASES / "sta.csv")
    bench = crosscheck.read_results(CASES / "results.csv")
    assert all(item.inside for item in crosscheck.compare(rows, bench))
    swapped = {}
    for name, row in rows.items():
        other = "rise" if row["edge"] == "fall" else "fall"
        swapped[name] = {**row, "sta_worst_ps": row[f"sta_{other}_ps"]}
    outside = {item.reference for item in crosscheck.compare(swapped, bench) if not item.inside}
    assert outside == {"ref_rca8_afa4_nab4", "ref_rca8_afa5_nab4", "ref_rca8_ama1_nab4", "ref_rca8_loa_nab4"}


def test_a_reference_missing_on_either_side_fails():
    rows, _ = sta.read_table(CASES / "sta.csv")
    bench = bench_of(rows)
    for sta_rows, bench_rows in (({name: row for name, row in rows.items() if name != EXACT}, bench),
                                 (rows, {name: row for name, row in bench.items() if name != EXACT})):
        with pytest.raises(CrosscheckError, match=f"{EXACT} is missing"):
            crosscheck.compare(sta_rows, bench_rows)


def test_main_passes_good_cases_and_fails_the_rest(tmp_path, capsys):
    assert crosscheck.main(["--sta", str(CASES / "sta.csv"), "--results", str(CASES / "results.csv")]) == 0
    assert capsys.readouterr().out.count("ok: ") == 2 * len(references.REFERENCES)
    text = (CASES / "results.csv").read_text().replace("498.989", "998.0")
    assert crosscheck.main(["--sta", str(CASES / "sta.csv"), "--results", str(write(tmp_path, "r.csv", text))]) == 1
    assert "outside: ref_rca8_exact energy" in capsys.readouterr().out
    assert crosscheck.main(["--sta", str(tmp_path / "absent.csv"), "--results", str(CASES / "results.csv")]) == 1
