import pytest

from daslice import lef
from daslice.cells import GENERATORS
from daslice.lef import LefError


@pytest.fixture(scope="module")
def afa5(rules):
    return GENERATORS["daslice_afa5"](rules)


def test_lef_of_a_slice(afa5, rules):
    text = lef.write(afa5)
    assert "CLASS BLOCK ;" in text
    width = afa5.shapes("prBoundary").bbox().width() * afa5.layout.dbu
    assert f"SIZE {width:.3f} BY {rules.row.height:.3f} ;" in text
    for pin, layer, direction in (("A", "met3", "INPUT"), ("COUT", "met2", "OUTPUT"), ("VSS", "met1", "INOUT")):
        block = text.split(f"  PIN {pin}\n")[1].split(f"  END {pin}\n")[0]
        assert f"DIRECTION {direction} ;" in block and f"LAYER {layer} ;" in block
    assert "USE GROUND ;" in text.split("  PIN VSS\n")[1].split("  END VSS\n")[0]
    assert "  OBS\n    LAYER li1 ;" in text


def test_directions_from_pininfo(tmp_path):
    cdl = tmp_path / "cell.cdl"
    cdl.write_text(".SUBCKT cell A Y VDD VSS\n*.PININFO A:I Y:O VDD:B VSS:B\n.ENDS cell\n")
    assert lef.pin_directions("cell", cdl) == {"A": "INPUT", "Y": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"}


@pytest.mark.parametrize("text, message", [
    (".SUBCKT cell A Y\n.ENDS cell\n", "no \\*.PININFO line"),
    (".SUBCKT cell A Y\n*.PININFO A:I Y:Q\n.ENDS cell\n", "direction code 'Q'"),
    (".SUBCKT other A Y\n*.PININFO A:I Y:O\n.ENDS other\n", "no \\*.PININFO line"),
])
def test_garbled_pininfo_fails(tmp_path, text, message):
    cdl = tmp_path / "cell.cdl"
    cdl.write_text(text)
    with pytest.raises(LefError, match=message):
        lef.pin_directions("cell", cdl)


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(LefError, match="no schematic"):
        lef.pin_directions("cell", tmp_path / "absent.cdl")


def test_pin_without_a_port_fails(afa5):
    afa5.pins.append(("EXTRA", "met1", (0.0, 0.0, 0.2, 0.2)))
    try:
        with pytest.raises(LefError, match="not in the schematic \\['EXTRA'\\]"):
            lef.write(afa5)
    finally:
        afa5.pins.pop()
