import shutil
import subprocess

import pytest

from daslice import rtlcheck
from daslice.characterize import specify
from daslice.characterize.specify import SpecifyError

ROOT = rtlcheck.ROOT
CASES = ROOT / "tests" / "cases" / "specify"
CELLS = CASES / "cells"

ISO0_BLOCK = """
    specify
        // Written from tests/cases/specify/two_cells.lib by python -m daslice.characterize.specify. Do not edit by hand.
        (A => X) = (0.123, 0.146);
        (ISO => X) = (0.087, 0.081);
    endspecify
endmodule
"""


def build(liberty, out, cells=CELLS):
    return specify.build(CASES / liberty, cells, out)


def test_two_arc_cell_gets_its_block_before_endmodule(tmp_path):
    written = build("two_cells.lib", tmp_path)
    assert [path.name for path in written] == ["daslice_iso0.v", "daslice_afa5.v"]
    hand = (CELLS / "daslice_iso0" / "daslice_iso0.v").read_text()
    assert (tmp_path / "daslice_iso0.v").read_text() == hand.replace("endmodule\n", ISO0_BLOCK)


def test_stale_block_is_replaced(tmp_path):
    build("two_cells.lib", tmp_path)
    text = (tmp_path / "daslice_afa5.v").read_text()
    assert "9.999" not in text and text.count("specify\n") == 2
    assert ("        (A => COUT) = (0.150, 0.120);\n"
            "        (B => COUT) = (0.160, 0.130);\n"
            "        (A => S) = (0.210, 0.190);\n"
            "        (B => S) = (0.220, 0.200);\n"
            "    endspecify\nendmodule\n") in text
    assert "\n\n\n" not in text


def test_point_between_grid_values(tmp_path):
    arcs = specify.read(CASES / "between.lib")["daslice_iso0"]
    # slew 0.05 is half way from 0.03 to 0.07, load 0.005 is 0.4 of the way from 0.003 to 0.008
    # A to X rise: rows 0.1 + 0.4 * 0.1 = 0.14 and 0.3 + 0.4 * 0.2 = 0.38, mean 0.26
    # A to X fall: rows 0.08 + 0.4 * 0.1 = 0.12 and 0.12 + 0.4 * 0.3 = 0.24, mean 0.18
    # ISO to X rise, own index: slew on the first row, load 0.4 of 0.001 to 0.011, 0.09 + 0.4 * 0.05 = 0.11
    # ISO to X fall: rows 0.05 + 0.4 * 0.05 = 0.07 and 0.07 + 0.4 * 0.05 = 0.09, mean 0.08
    assert specify.lookup(arcs[0].rise) == pytest.approx(0.26, abs=1e-12)
    assert specify.lookup(arcs[0].fall) == pytest.approx(0.18, abs=1e-12)
    assert specify.lookup(arcs[1].rise) == pytest.approx(0.11, abs=1e-12)
    assert specify.lookup(arcs[1].fall) == pytest.approx(0.08, abs=1e-12)
    build("between.lib", tmp_path)
    text = (tmp_path / "daslice_iso0.v").read_text()
    assert "(A => X) = (0.260, 0.180);" in text and "(ISO => X) = (0.110, 0.080);" in text


def test_grid_point_is_exact():
    arcs = specify.read(CASES / "two_cells.lib")["daslice_iso0"]
    assert specify.lookup(arcs[0].rise) == 0.1234
    assert specify.lookup(arcs[0].rise, {"input_net_transition": 0.2, "total_output_net_capacitance": 0.02}) == 0.23


def test_rewrite_is_idempotent(tmp_path):
    first, second = tmp_path / "first", tmp_path / "second"
    build("two_cells.lib", first)
    for model in first.iterdir():
        (tmp_path / "cells" / model.stem).mkdir(parents=True)
        shutil.copy(model, tmp_path / "cells" / model.stem)
    build("two_cells.lib", second, tmp_path / "cells")
    for model in first.iterdir():
        assert (second / model.name).read_text() == model.read_text()


def test_command_line(tmp_path, capsys):
    arguments = [str(CASES / "two_cells.lib"), "--cells-dir", str(CELLS), "--out", str(tmp_path)]
    assert specify.main(arguments) == 0
    assert "daslice_iso0.v: 2 paths" in capsys.readouterr().out
    assert specify.main([str(CASES / "outside.lib"), "--cells-dir", str(CELLS), "--out", str(tmp_path / "x")]) == 1
    assert "specify: " in capsys.readouterr().err
    assert not (tmp_path / "x").exists()


@pytest.mark.parametrize("liberty, message", [
    ("outside.lib", r"outside.lib:21: daslice_iso0 A to X cell_rise: input_net_transition 0.05 lies outside "
                    r"the index 0.1 to 0.4"),
    ("missing_table.lib", r"missing_table.lib:11: daslice_iso0 pin X: timing group from A has no cell_fall table"),
    ("garbled.lib", r"garbled.lib:15: expected ',', found '\"0.14, 0.23\"'"),
    ("absent.lib", r"absent.lib: no such Liberty file"),
    ("no_model.lib", r"no_model.lib: no Verilog model at .*daslice_unmodelled/daslice_unmodelled.v"),
    ("unended.lib", r"daslice_unended.v: module daslice_unended has no endmodule"),
])
def test_bad_input_fails_with_a_clear_message(liberty, message, tmp_path):
    with pytest.raises(SpecifyError, match=message):
        build(liberty, tmp_path)
    assert not any(tmp_path.iterdir())


def test_truncated_liberty_fails(tmp_path):
    truncated = tmp_path / "truncated.lib"
    truncated.write_text("\n".join((CASES / "two_cells.lib").read_text().splitlines()[:-1]))
    with pytest.raises(SpecifyError, match=r"truncated.lib:\d+: the file ends inside library \(specify_two_cells\) "
                                           r"opened on line 2"):
        specify.read(truncated)
    unclosed = tmp_path / "unclosed.lib"
    unclosed.write_text('library ("open") {\n    /* never closed\n}\n')
    with pytest.raises(SpecifyError, match="unclosed.lib:2: comment is never closed"):
        specify.read(unclosed)


def test_model_without_the_module_or_a_port_fails(tmp_path):
    model = tmp_path / "cells" / "daslice_iso0" / "daslice_iso0.v"
    model.parent.mkdir(parents=True)
    shutil.copy(CELLS / "daslice_afa5" / "daslice_afa5.v", model)
    with pytest.raises(SpecifyError, match="no module daslice_iso0"):
        specify.build(CASES / "between.lib", tmp_path / "cells", tmp_path / "out")
    hand = (CELLS / "daslice_iso0" / "daslice_iso0.v").read_text()
    model.write_text(hand.replace("    input  wire ISO,\n", "").replace("~ISO", "1'b1"))
    with pytest.raises(SpecifyError, match="arc from ISO to X, and module daslice_iso0 has no port ISO"):
        specify.build(CASES / "between.lib", tmp_path / "cells", tmp_path / "out")


def test_generated_model_passes_the_rtl_check(tmp_path):
    build("two_cells.lib", tmp_path, ROOT / "cells")
    assert rtlcheck.check("daslice_afa5", tmp_path / "daslice_afa5.v", tmp_path / "rtl") == []


def test_generated_delays_hold_in_icarus(tmp_path):
    build("two_cells.lib", tmp_path, ROOT / "cells")
    compiled = subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", str(tmp_path / "tb.vvp"),
                               str(CASES / "afa5_delay_tb.v"), str(tmp_path / "daslice_afa5.v")],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    run = subprocess.run(["vvp", "-n", str(tmp_path / "tb.vvp")], capture_output=True, text=True)
    lines = run.stdout.splitlines()
    # A rises at 10 ns and falls at 15 ns with B high: COUT follows A, S its complement
    for expected in ("COUT 1 10.150", "S 0 10.190", "COUT 0 15.120", "S 1 15.210"):
        assert expected in lines
