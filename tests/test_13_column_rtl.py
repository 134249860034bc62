import shutil

import numpy as np
import pytest

from daslice import column, golden, rtlcheck
from daslice.rtlcheck import RtlError

EXACT = column.column(None, 0)
DUAL = column.column("afa4", 2)
SMALL = [EXACT, DUAL]
LINE_OF_PAIR = np.argsort(rtlcheck.GRAY)   # line of each {A, B} within a pass


def planted(col, rules, *edits, count=1):
    text = column.verilog(col, rules)
    for old, new in edits:
        assert text.count(old) == count, f"{old!r} is not in {col.name} {count} times"
        text = text.replace(old, new)
    return {col.name: text}


# THE GATE

def test_every_column_agrees_with_the_golden_model(tmp_path, rules):
    columns = rtlcheck.configurations()
    assert len(columns) == 41 and sum(col.dual for col in columns) == 20
    verdicts = rtlcheck.judge(rtlcheck.run_columns(tmp_path, columns, rules=rules), columns)
    assert [problem for _, _, problems in verdicts for problem in problems] == []
    benches = [(name, count) for name, count, _ in verdicts if name.endswith(", bench vectors")]
    assert benches == [(f"{col.name}, bench vectors", len(rtlcheck.bench(col).timed())) for col in columns]


# PLANTED COLUMNS

def test_swapped_sum_bits_are_caught(tmp_path, rules):
    sources = planted(EXACT, rules, ("COUT(c2), .S(S[2])", "COUT(c2), .S(S[5])"),
                      ("COUT(c5), .S(S[5])", "COUT(c5), .S(S[2])"))
    assert rtlcheck.check_columns(tmp_path, [EXACT], sources, rules=rules) == [
        "daslice_rca8_exact: 32,768 of 65,536 results differ from the golden model, "
        "first at A = 0x00, B = 0x04: 0x020 against 0x004",
        "daslice_rca8_exact, bench vectors: 37 of 147 vectors differ from the golden model, first vector 3 "
        "(rows, A = 0xd2, B = 0x57, CIN = 0, ISO low): S[5] = 0 against 1, S[2] = 1 against 0"]


def test_isolation_that_ignores_iso_is_caught_with_iso_high(tmp_path, rules):
    sources = planted(DUAL, rules, (".ISO(ISO)", ".ISO(1'b0)"), count=3)
    a, b = golden.operands()
    differ = np.count_nonzero(golden.ripple("AFA4", 2, a, b) != golden.ripple("AFA4", 2, a, b, iso=True))
    assert rtlcheck.check_columns(tmp_path, [DUAL], sources, rules=rules) == [
        f"daslice_rca8_afa4_nab2, ISO high: {differ:,} of 65,536 results differ from the golden model, "
        "first at A = 0x00, B = 0x01: 0x001 against 0x000",
        "daslice_rca8_afa4_nab2, bench vectors: 8 of 149 vectors differ from the golden model, first vector 74 "
        "(isolated, A = 0xff, B = 0x00, CIN = 0, ISO high): S[1] = 1 against 0, S[0] = 1 against 0"]


def test_wrong_carry_into_the_first_exact_bit_is_caught(tmp_path, rules):
    # bit 3 takes the carry out of bit 1, which AFA6 first drives at A = B = 0x02
    col = column.column("afa6", 3, nominal=True)
    sources = planted(col, rules, (".CIN(c2), .COUT(c3)", ".CIN(c1), .COUT(c3)"))
    problems = rtlcheck.check_columns(tmp_path, [col], sources, rules=rules)
    assert len(problems) == 2
    assert problems[0].startswith("daslice_rca8_afa6_nab3_nominal: ")
    assert problems[0].endswith(" results differ from the golden model, first at A = 0x02, B = 0x02: "
                                "0x00c against 0x004")
    assert problems[1] == ("daslice_rca8_afa6_nab3_nominal, bench vectors: 26 of 150 vectors differ from the "
                           "golden model, first vector 3 (rows, A = 0xd4, B = 0x57, CIN = 0, ISO low): "
                           "S[3] = 0 against 1")


def test_undriven_output_is_caught(tmp_path, rules):
    sources = planted(EXACT, rules, (".COUT(COUT), .S(S[7])", ".COUT(COUT), .S()"))
    assert rtlcheck.check_columns(tmp_path, [EXACT], sources, rules=rules) == [
        "daslice_rca8_exact: 65,536 of 65,536 results hold an X or Z bit, "
        "first at A = 0x00, B = 0x00: 0x0Z0 against 0x000",
        "daslice_rca8_exact, bench vectors: 147 of 147 vectors differ from the golden model, first vector 0 "
        "(rows, A = 0x00, B = 0x00, CIN = 0, ISO low): S[7] = z against 0"]


def test_column_that_does_not_compile_fails(tmp_path, rules):
    sources = planted(EXACT, rules, ("endmodule", ""))
    with pytest.raises(RtlError, match="iverilog failed"):
        rtlcheck.check_columns(tmp_path, [EXACT], sources, rules=rules)


def test_simulator_error_fails(tmp_path, rules):
    sources = planted(EXACT, rules, ("endmodule", 'initial $fatal(1, "stop");\nendmodule'))
    with pytest.raises(RtlError, match="vvp exited with 1"):
        rtlcheck.check_columns(tmp_path, [EXACT], sources, rules=rules)


def test_swapped_afa6_inputs_are_caught_by_the_bench_vectors(tmp_path, rules):
    # with CIN = 0 the swap is invisible at NAB 1, so only the bench's carry-in of 1 shows it
    cells = tmp_path / "cells"
    for cell in ("daslice_cma", "daslice_afa6", "daslice_lsbuf_lh", "daslice_iso0"):
        (cells / cell).mkdir(parents=True)
        shutil.copy(rtlcheck.ROOT / "cells" / cell / f"{cell}.v", cells / cell)
    model = cells / "daslice_afa6" / "daslice_afa6.v"
    text = model.read_text()
    assert text.count("assign COUT = A & (B | CIN);") == 1
    model.write_text(text.replace("assign COUT = A & (B | CIN);", "assign COUT = B & (A | CIN);"))
    col = column.column("afa6", 1)
    assert rtlcheck.check_columns(tmp_path / "work", [col], cells=cells, rules=rules) == [
        "daslice_rca8_afa6_nab1, bench vectors: 16 of 160 vectors differ from the golden model, first vector 4 "
        "(rows, A = 0x29, B = 0xaa, CIN = 1, ISO low): S[2] = 0 against 1, S[1] = 1 against 0"]


def test_missing_model_or_tool_fails(tmp_path, rules, monkeypatch):
    cells = tmp_path / "cells"
    for cell in ("daslice_cma", "daslice_afa4", "daslice_lsbuf_lh"):
        (cells / cell).mkdir(parents=True)
        shutil.copy(rtlcheck.ROOT / "cells" / cell / f"{cell}.v", cells / cell)
    with pytest.raises(RtlError, match="daslice_iso0: no Verilog model"):
        rtlcheck.check_columns(tmp_path / "work", [DUAL], cells=cells, rules=rules)

    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(RtlError, match="iverilog is not installed"):
        rtlcheck.check_columns(tmp_path / "work", [EXACT], rules=rules)


def test_command_line_prints_each_column_and_mode(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(rtlcheck, "configurations", lambda: [DUAL])
    assert rtlcheck.main(["--columns", "--work", str(tmp_path)]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "daslice_rca8_afa4_nab2, ISO low: 65,536 results agree with the golden model",
        "daslice_rca8_afa4_nab2, ISO high: 65,536 results agree with the golden model",
        f"daslice_rca8_afa4_nab2, bench vectors: {len(rtlcheck.bench(DUAL).timed())} results agree with the "
        "golden model"]


# OUTPUT FILE
# The output is written here from the golden model in the testbench's format, so each test can spoil it.

@pytest.fixture(scope="module")
def output():
    lines = []
    for iso, members in rtlcheck.passes(SMALL):
        lines.append(f"ISO {iso} " + " ".join(col.name for col in members))
        results = [rtlcheck.golden_results(col, iso)[rtlcheck.GRAY] for col in members]
        lines += [f"{pair:04x} " + " ".join(f"{result[line]:03x}" for result in results)
                  for line, pair in enumerate(rtlcheck.GRAY)]
    for col in SMALL:
        vectors = rtlcheck.bench(col)
        lines.append(f"BENCH {col.name}")
        lines += [f"{vector.a:02x} {vector.b:02x} {vector.cin} {vector.iso} {vectors.expected(vector):09b}"
                  for _, vector in vectors.timed()]
    return lines + ["END"]


def judged(tmp_path, lines):
    path = tmp_path / rtlcheck.OUTPUT
    path.write_text("\n".join(lines) + "\n")
    return [problem for _, _, problems in rtlcheck.judge(rtlcheck.read_results(path, SMALL), SMALL)
            for problem in problems]


def spoil(lines, pair, field, text, iso=0):
    """Puts text in place of one result of a line of the output."""
    index = (1 + LINE_OF_PAIR[pair]) if iso == 0 else (2 + rtlcheck.PAIRS + LINE_OF_PAIR[pair])
    words = lines[index].split()
    assert int(words[0], 16) == pair
    words[1 + field] = text
    lines[index] = " ".join(words)


def test_golden_output_passes(tmp_path, output):
    assert judged(tmp_path, output) == []


@pytest.mark.parametrize("pairs, printed_first", [((0x0001, 0x0003), True), ((0x0002, 0x0003), False)],
                         ids=["file order", "reversed"])
@pytest.mark.parametrize("flips", [(0x100, 0x001), (0x001, 0x100)], ids=["larger first", "smaller first"])
def test_first_difference_is_the_first_pair(tmp_path, output, pairs, printed_first, flips):
    # the testbench counts in Gray code, so pair 3 is printed before pair 2
    assert (LINE_OF_PAIR[pairs[0]] < LINE_OF_PAIR[pairs[1]]) == printed_first
    lines = list(output)
    expected = rtlcheck.golden_results(EXACT, 0)
    for pair, flip in zip(pairs, flips):
        spoil(lines, pair, 0, f"{expected[pair] ^ flip:03x}")
    first = pairs[0]
    assert judged(tmp_path, lines) == [
        f"daslice_rca8_exact: 2 of 65,536 results differ from the golden model, first at A = 0x00, "
        f"B = 0x{first:02x}: 0x{expected[first] ^ flips[0]:03x} against 0x{expected[first]:03x}"]


@pytest.mark.parametrize("pairs, printed_first", [((0x0102, 0x0103), True), ((0x0101, 0x0103), False)],
                         ids=["file order", "reversed"])
def test_first_unknown_is_the_first_pair(tmp_path, output, pairs, printed_first):
    assert (LINE_OF_PAIR[pairs[0]] < LINE_OF_PAIR[pairs[1]]) == printed_first
    lines = list(output)
    expected = rtlcheck.golden_results(DUAL, 1)
    for pair, text in zip(pairs, ("00x", "Z00")):
        spoil(lines, pair, 0, text, iso=1)
    first = pairs[0]
    assert judged(tmp_path, lines) == [
        f"daslice_rca8_afa4_nab2, ISO high: 2 of 65,536 results hold an X or Z bit, first at A = 0x01, "
        f"B = 0x{first & 0xff:02x}: 0x00x against 0x{expected[first]:03x}"]


def test_garbled_line_fails(tmp_path, output):
    lines = list(output)
    lines[101] = lines[101][:5] + "0g0" + lines[101][8:]
    with pytest.raises(RtlError, match=rf"line 102: .* is not the results of A B = {rtlcheck.GRAY[100]:04x}"):
        judged(tmp_path, lines)
    lines = list(output)
    lines[7] = "VCD info: dumpfile"
    with pytest.raises(RtlError, match="line 8: .* is not 2 results"):
        judged(tmp_path, lines)


def test_truncated_output_fails(tmp_path, output):
    path = tmp_path / rtlcheck.OUTPUT
    text = "\n".join(output) + "\n"
    path.write_text(text[:len(text) // 2])
    with pytest.raises(RtlError, match="does not end with its END line"):
        rtlcheck.read_results(path, SMALL)
    with pytest.raises(RtlError, match="no columns.out"):
        rtlcheck.read_results(tmp_path / "absent" / rtlcheck.OUTPUT, SMALL)


def test_missing_extra_or_reordered_lines_fail(tmp_path, output):
    with pytest.raises(RtlError, match="the ISO 0 pass holds 65,535 lines, not 65,536"):
        judged(tmp_path, output[:500] + output[501:])
    with pytest.raises(RtlError, match="the ISO 1 pass holds 65,537 lines, not 65,536"):
        judged(tmp_path, output[:2 * rtlcheck.PAIRS + 2] + output[2 * rtlcheck.PAIRS + 1:])
    lines = list(output)
    lines[3], lines[4] = lines[4], lines[3]
    with pytest.raises(RtlError, match=rf"line 4: .* is not the results of A B = {rtlcheck.GRAY[2]:04x}"):
        judged(tmp_path, lines)
    with pytest.raises(RtlError, match="holds 1 passes, not 2"):
        judged(tmp_path, output[:1 + rtlcheck.PAIRS] + ["END"])


def test_column_missing_from_the_output_fails(tmp_path, output):
    lines = list(output)
    lines[0] = "ISO 0 daslice_rca8_exact"
    with pytest.raises(RtlError, match="the ISO 0 pass has no results of daslice_rca8_afa4_nab2"):
        judged(tmp_path, lines)
    lines = list(output)
    lines[0] += " daslice_rca8_loa_nab4"
    with pytest.raises(RtlError, match="names .* daslice_rca8_loa_nab4, not"):
        judged(tmp_path, lines)


# BENCH VECTORS IN THE OUTPUT

def bench_line(output, col, phase, occurrence=0):
    """Index in the output of a column's bench line, and its vector's index and vector."""
    start = output.index(f"BENCH {col.name}") + 1
    timed = rtlcheck.bench(col).timed()
    index = [number for number, (name, _) in enumerate(timed) if name == phase][occurrence]
    return start + index, index, timed[index][1]


def test_bench_difference_names_the_vector_and_bits(tmp_path, output):
    lines = list(output)
    place, index, vector = bench_line(output, DUAL, "isolated", 2)
    printed = lines[place].split()
    expected = printed[4]
    printed[4] = ("1" if expected[0] == "0" else "0") + expected[1:5] + "x" + expected[6:]
    lines[place] = " ".join(printed)
    assert judged(tmp_path, lines) == [
        f"daslice_rca8_afa4_nab2, bench vectors: 1 of {len(rtlcheck.bench(DUAL).timed())} vectors differ from "
        f"the golden model, first vector {index} (isolated, A = 0x{vector.a:02x}, B = 0x{vector.b:02x}, "
        f"CIN = {vector.cin}, ISO high): COUT = {printed[4][0]} against {expected[0]}, "
        f"S[3] = x against {expected[5]}"]


def test_wrong_expected_value_fails(tmp_path, output, monkeypatch):
    right = golden.BenchVectors.expected
    monkeypatch.setattr(golden.BenchVectors, "expected",
                        lambda self, vector, width=golden.WIDTH: right(self, vector) ^ vector.iso)
    place, index, vector = bench_line(output, DUAL, "isolated")
    level = output[place].split()[4][-1]
    isolated = sum(vector.iso for _, vector in rtlcheck.bench(DUAL).timed())
    assert judged(tmp_path, output) == [
        f"daslice_rca8_afa4_nab2, bench vectors: {isolated} of {len(rtlcheck.bench(DUAL).timed())} vectors "
        f"differ from the golden model, first vector {index} (isolated, A = 0x{vector.a:02x}, "
        f"B = 0x{vector.b:02x}, CIN = {vector.cin}, ISO high): S[0] = {level} against {1 - int(level)}"]


def test_garbled_or_missing_bench_line_fails(tmp_path, output):
    place, index, _ = bench_line(output, EXACT, "chain_rise")
    lines = list(output)
    lines[place] = lines[place][:-1] + "2"
    with pytest.raises(RtlError, match=rf"line {place + 1}: .* is not the result of daslice_rca8_exact bench "
                                       rf"vector {index} \(chain_rise, "):
        judged(tmp_path, lines)

    # inputs that are not the vector's, as a reordered or wrongly driven line would print
    lines = list(output)
    lines[place], lines[place + 1] = lines[place + 1], lines[place]
    with pytest.raises(RtlError, match=rf"line {place + 1}: .* is not the result of daslice_rca8_exact"):
        judged(tmp_path, lines)

    count = len(rtlcheck.bench(EXACT).timed())
    with pytest.raises(RtlError, match=f"the bench vectors of daslice_rca8_exact hold {count - 1} lines, "
                                       f"not {count}"):
        judged(tmp_path, output[:place] + output[place + 1:])

    start = output.index(f"BENCH {DUAL.name}")
    with pytest.raises(RtlError, match="the bench section names daslice_rca8_exact, not daslice_rca8_exact "
                                       "daslice_rca8_afa4_nab2"):
        judged(tmp_path, output[:start] + ["END"])
    with pytest.raises(RtlError, match="the bench section names no column"):
        judged(tmp_path, output[:output.index(f"BENCH {EXACT.name}")] + ["END"])
