import pytest

from daslice import rules as rule_table
from daslice.rules import RuleError


def write(tmp_path, text):
    path = tmp_path / "slice.toml"
    path.write_text(text)
    return path


def test_table_loads(rules):
    assert rules.row.height == 3.40
    assert rules.grid.width == 0.46
    assert rules.layers.met1 == (68, 20)
    assert rules.pin_layers.met3 == ((70, 16), (70, 5))
    assert rules.size["daslice_cma"]["MN1"] > 0


@pytest.mark.parametrize("old, new, entry", [
    ("height = 3.40", "", "row.height is missing"),
    ("height = 3.40", 'height = "tall"', "row.height"),
    ("height = 3.40", "height = 3.403", "row.height: not on the 0.005 um grid"),
    ("n = [0.34, 1.04]", "n = [1.04, 0.34]", "band.n: expected [low, high]"),
    ("met1 = [68, 20]", "met1 = [68]", "layers.met1: expected [layer, datatype]"),
    ("poly_space = 0.21 ", "poly_spacing = 0.21 ", "rules.poly_spacing: not a known entry"),
    ("[strap]", "[straps]", "section [strap] is missing"),
    ("MN1 = 0.60", "MN1 = 0.603", "size.daslice_afa5.MN1: not on the 0.005 um grid"),
    ("gate_contact_y = 1.335", "gate_contact_y = 1.345", "closer to the p band than licon.9"),
    ("gate_contact_y = 1.335", "gate_contact_y = 1.31", "closer to the n band than licon.14"),
    ("nwell_bottom = 1.38", "nwell_bottom = 1.20", "n band is too close to the n well"),
    ("break_pitch = 1.00", "break_pitch = 0.995", "closer than difftap.3"),
    ("vss_x = 0.60 ", "vss_x = 0.595 ", "the VSS strap reaches past the column's left edge"),
    ("low_x = 2.10 ", "low_x = 2.095 ", "the VSS and VDDL straps are closer than m4.2"),
    ("[column]", "[columns]", "section [column] is missing"),
])
def test_garbled_table_names_the_entry(tmp_path, table_text, old, new, entry):
    assert old in table_text
    with pytest.raises(RuleError, match=entry.replace("[", r"\[").replace("]", r"\]")):
        rule_table.load(write(tmp_path, table_text.replace(old, new, 1)))


def test_missing_and_unparsed_table_fail(tmp_path, table_text):
    with pytest.raises(RuleError, match="is missing"):
        rule_table.load(tmp_path / "absent.toml")
    with pytest.raises(RuleError, match="does not parse"):
        rule_table.load(write(tmp_path, table_text + "\n[grid\n"))


def test_rails_just_inside_and_just_past_met1_spacing(tmp_path, table_text):
    rule_table.load(write(tmp_path, table_text))
    with pytest.raises(RuleError, match="rails of neighbouring rows"):
        rule_table.load(write(tmp_path, table_text.replace("vss = [0.07, 0.55]", "vss = [0.065, 0.55]")))


@pytest.mark.parametrize("cell, deck", [("daslice_cma", "cma_sizing.sp"), ("daslice_cma", "cma_chain.sp"),
                                        ("daslice_afa4", "afa4_sizing.sp"), ("daslice_afa5", "afa5_sizing.sp"),
                                        ("daslice_afa6", "afa6_sizing.sp"), ("daslice_afa6", "afa6_chain.sp"),
                                        ("daslice_ama1", "ama1_sizing.sp"), ("daslice_ama1", "ama1_chain.sp"),
                                        ("daslice_loa", "loa_sizing.sp"), ("daslice_iso0", "iso0_sizing.sp"),
                                        ("daslice_lsbuf_lh", "lsbuf_sizing.sp")])
def test_sizing_decks_use_the_table_widths(rules, cell, deck):
    import re
    text = (rule_table.TABLE.parent.parent / "benches" / "sizing" / deck).read_text()
    widths = {name.upper(): float(value)
              for line in text.splitlines() if line.startswith(".param w")
              for name, value in re.findall(r"w(m[nps]\d+)=([\d.]+)", line)}
    assert widths == rules.size[cell]


def test_gate_contact_at_both_limits_loads(tmp_path, table_text):
    for value in ("1.315", "1.34"):
        rule_table.load(write(tmp_path, table_text.replace("gate_contact_y = 1.335", f"gate_contact_y = {value}")))


def test_review_deck_fights_the_drawn_level_shifter(rules):
    import re
    text = (rule_table.TABLE.parent.parent / "benches" / "review" / "ls_fight.sp").read_text()
    widths = dict(re.findall(r"^X(MN3|MS5|MP5) .* w=([\d.]+)", text, re.M))
    size = rules.size["daslice_lsbuf_lh"]
    assert sorted(widths) == ["MN3", "MP5", "MS5"]
    assert all(float(widths[name]) == pytest.approx(size[name]) for name in widths)
