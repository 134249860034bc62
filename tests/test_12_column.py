import re

import klayout.db as db
import pytest

from daslice import column, lef, wells
from daslice.column import ColumnError
from daslice.cells import decap
from daslice.devices import DrawError

SHOWN = ["daslice_rca8_exact", "daslice_rca8_afa6_nab4", "daslice_rca8_afa5_nab4", "daslice_rca8_loa_nab1",
         "daslice_rca8_ama1_nab3", "daslice_rca8_afa4_nab2_nominal", "daslice_rca8_afa6_nab4_nominal"]


@pytest.fixture(scope="module", params=SHOWN)
def drawn(request, rules):
    col = column.parse(request.param)
    return col, column.draw(col, rules)


def pins(canvas, net):
    return [(layer, box) for name, layer, box in canvas.pins if name == net]


# NAMES AND KINDS

@pytest.mark.parametrize("kind, nab, nominal, message", [
    ("afa7", 2, False, "unknown slice kind 'afa7'"),
    ("afa6", 5, False, "NAB 5 is outside 0 to 4"),
    ("afa6", -1, False, "NAB -1 is outside 0 to 4"),
    ("afa6", True, False, "NAB True is outside 0 to 4"),
    ("afa6", 2.0, False, "NAB 2.0 is outside 0 to 4"),
    ("afa6", 0, True, "no single-supply variant"),
])
def test_columns_that_cannot_be_built(kind, nab, nominal, message):
    with pytest.raises(ColumnError, match=message):
        column.column(kind, nab, nominal)


@pytest.mark.parametrize("name", ["daslice_rca8_afa6", "daslice_rca8_afa6_nab9", "daslice_rca8_nokind_nab2",
                                  "daslice_rca8_exact_nominal", "rca8_afa6_nab4"])
def test_names_that_are_not_columns(name):
    with pytest.raises(ColumnError):
        column.parse(name)


def test_names_round_trip():
    for col in column.library():
        assert column.parse(col.name) == col
    assert column.column("loa", 0).name == "daslice_rca8_exact"


def test_the_shipped_columns():
    names = [col.name for col in column.library()]
    assert len(names) == len(set(names)) == 20
    assert {"daslice_rca8_exact", "daslice_rca8_afa5_nab4", "daslice_rca8_afa6_nab4"} <= set(names)
    assert sum(name.endswith("_nominal") for name in names) == 5


def test_ports_of_dual_and_single_supply_columns():
    dual = [name for name, _ in column.parse("daslice_rca8_afa6_nab2").ports]
    nominal = [name for name, _ in column.parse("daslice_rca8_afa6_nab2_nominal").ports]
    assert "ISO" in dual and "VDDL" in dual
    assert set(dual) - set(nominal) == {"ISO", "VDDL"}
    assert len(dual) == 8 * 3 + 6


# ROWS

@pytest.mark.parametrize("nab", range(5))
def test_rows_in_order(nab, rules):
    layout, width = column.rows(column.column("afa6", nab), rules)
    roles = [row.role for row in layout]
    assert roles == ["low"] * nab + (["boundary"] if nab else []) + ["high"] * (8 - nab)
    assert [row.bit for row in layout if row.role != "boundary"] == list(range(8))
    for row in layout:
        cells = [instance.cell for instance in row.instances if not instance.grids]
        expected = {"low": ["daslice_afa6", "daslice_lsbuf_lh", "daslice_iso0"],
                    "boundary": ["daslice_lsbuf_lh", "daslice_iso0"], "high": ["daslice_cma"]}[row.role]
        assert cells == expected


def test_carry_runs_through_the_boundary_row(rules):
    layout, _ = column.rows(column.parse("daslice_rca8_afa6_nab2"), rules)
    nets = {instance.name: instance.nets for row in layout for instance in row.instances}
    assert nets["Xbit0"]["CIN"] == "CIN" and nets["Xbit1"]["CIN"] == "c0"
    assert nets["Xls_c1"]["A"] == "c1" and nets["Xiso_c1"]["X"] == nets["Xbit2"]["CIN"] == "c1_isolated"
    assert nets["Xbit1"]["VDD"] == "VDDL" and nets["Xbit2"]["VDD"] == "VDD"
    assert nets["Xbit7"]["COUT"] == "COUT"


def test_slices_without_a_carry_input(rules):
    layout, _ = column.rows(column.parse("daslice_rca8_loa_nab2"), rules)
    nets = {instance.name: instance.nets for row in layout for instance in row.instances}
    assert "CIN" not in nets["Xbit0"] and nets["Xls_c1"]["A"] == "c1"


def test_rows_are_filled_to_the_column_width(drawn, rules):
    col, canvas = drawn
    for row in canvas.rows:
        right = 0.0
        for instance in row.instances:
            assert instance.x == pytest.approx(right)
            if instance.grids:
                right = instance.x + instance.grids * rules.grid.width
            else:
                right = instance.x + column.width_of(column.drawn(instance.cell, rules))
        assert right == pytest.approx(canvas.width)


def test_dual_column_width_is_the_low_row(rules):
    layout, width = column.rows(column.parse("daslice_rca8_afa6_nab1"), rules)
    assert width == pytest.approx(8.28 + 8.74 + 4.14)
    layout, width = column.rows(column.parse("daslice_rca8_afa6_nab1_nominal"), rules)
    assert width == pytest.approx(10.12)


# LAYOUT

def test_bit_pins_on_their_tracks(drawn, rules):
    col, canvas = drawn
    height = rules.row.height
    rows = {row.bit: row.index for row in canvas.rows if row.bit is not None}
    for bit, index in rows.items():
        for net, track, edge in (("A", 0, "left"), ("B", 1, "left"), ("S", 2, "right")):
            (layer, (x0, y0, x1, y1)), = pins(canvas, f"{net}[{bit}]")
            assert layer == "met3"
            assert (y0 + y1) / 2 == pytest.approx(index * height + rules.met3.tracks[track])
            assert (x0 == 0.0) if edge == "left" else (x1 == pytest.approx(canvas.width))


def test_carry_and_isolation_pins(drawn, rules):
    col, canvas = drawn
    (layer, (x0, y0, x1, y1)), = pins(canvas, "CIN")
    assert layer == "met2" and (x0 + x1) / 2 == pytest.approx(rules.carry.track_x) and y0 == 0.0
    (layer, (x0, y0, x1, y1)), = pins(canvas, "COUT")
    assert layer == "met2" and (x0 + x1) / 2 == pytest.approx(rules.carry.track_x)
    assert y1 == pytest.approx(canvas.height)
    if col.dual:
        (layer, (x0, y0, x1, y1)), = pins(canvas, "ISO")
        assert layer == "met2" and y0 == 0.0
    else:
        assert pins(canvas, "ISO") == [] and pins(canvas, "VDDL") == []


def test_straps_run_full_height(drawn, rules):
    col, canvas = drawn
    nets = ["VSS", "VDD"] + (["VDDL"] if col.dual else [])
    for net in nets:
        (layer, (x0, y0, x1, y1)), = pins(canvas, net)
        assert layer == "met4" and (y0, y1) == (0.0, pytest.approx(canvas.height))
        assert x1 - x0 == pytest.approx(rules.strap.width)


def rails(canvas, rules):
    """(column net, box) of every cell's met1 rail, with the cell's supply names mapped to the column's."""
    result = []
    height = rules.row.height
    for row in canvas.rows:
        for instance in row.instances:
            source = decap.draw(rules, instance.grids) if instance.grids else column.drawn(instance.cell, rules)
            for net, layer, (x0, y0, x1, y1) in source.pins:
                if layer == "met1" and net in instance.nets:
                    y = row.index * height
                    result.append((instance.nets[net], (instance.x + x0, y + y0, instance.x + x1, y + y1)))
    return result


def test_via_stacks_reach_their_own_rails_only(drawn, rules):
    col, canvas = drawn
    dbu = canvas.layout.dbu
    straps = {net: box for net, layer, box in canvas.pins if layer == "met4"}
    served = {net: 0 for net in straps}
    rail_boxes = rails(canvas, rules)
    for shape in canvas.cell.shapes(canvas.index["via"]).each():
        box = shape.box
        x, y = box.center().x * dbu, box.center().y * dbu
        strap = [net for net, (x0, _, x1, _) in straps.items() if x0 <= x <= x1]
        under = {net for net, (x0, y0, x1, y1) in rail_boxes if x0 <= x <= x1 and y0 <= y <= y1}
        assert len(strap) == 1 and under == set(strap), (x, y, strap, under)
        served[strap[0]] += 1
    rows = len(canvas.rows)
    low = sum(row.role != "high" for row in canvas.rows)
    assert served["VSS"] == rows
    if col.dual:
        assert served["VDDL"] == low and served["VDD"] == rows
    else:
        assert served["VDD"] == rows


def test_every_well_reaches_its_strap(drawn):
    col, canvas = drawn
    assert wells.untapped_wells(canvas) == []


def test_a_rail_cut_from_its_strap_is_found(rules):
    canvas = column.draw(column.parse("daslice_rca8_afa6_nab1"), rules)
    dbu = canvas.layout.dbu
    x = rules.strap.low_x
    spot = db.Box(round((x - 0.01) / dbu), 0, round((x + 0.01) / dbu), round(rules.row.height / dbu))
    for layer in ("via", "via2", "via3"):
        shapes = canvas.cell.shapes(canvas.index[layer])
        for shape in list(shapes.each_overlapping(spot)):
            shapes.erase(shape)
    problems = wells.untapped_wells(canvas)
    assert problems and all("no supply pin" in problem for problem in problems)


def test_split_rails_keep_their_wells_apart(rules):
    canvas = column.draw(column.parse("daslice_rca8_afa5_nab3"), rules)
    dbu = canvas.layout.dbu
    well = db.Region(canvas.cell.begin_shapes_rec(canvas.index["nwell"])).merged()
    space = round(rules.rules.nwell_space / dbu) - 1
    assert well.space_check(space).is_empty()


# VIEWS

def test_schematic_of_a_dual_column(rules):
    col = column.parse("daslice_rca8_afa6_nab4")
    text = column.cdl(col, rules)
    header = re.search(r"^\.SUBCKT daslice_rca8_afa6_nab4 (.*)$", text, re.M)[1].split()
    assert header == [name for name, _ in col.ports]
    subcircuits = re.findall(r"^\.SUBCKT (\S+)", text, re.M)
    assert len(subcircuits) == len(set(subcircuits))
    assert {"daslice_afa6", "daslice_cma", "daslice_lsbuf_lh", "daslice_iso0"} <= set(subcircuits)
    assert len(re.findall(r"^X\S+ .* daslice_lsbuf_lh$", text, re.M)) == 5
    assert re.search(r"^Xbit0 A\[0\] B\[0\] CIN c0 s0 VDDL VSS daslice_afa6$", text, re.M)


def test_fill_schematic_counts_the_fingers(rules):
    for grids in (3, 4, 10, 23):
        canvas = decap.draw(rules, grids)
        text = column.decap_cdl(canvas.name, grids, rules)
        assert len(re.findall(r"^XMN\d+ VSS VDD VSS VSS ", text, re.M)) == canvas.fingers


def test_fill_narrower_than_its_tap_column_fails(rules):
    with pytest.raises(DrawError, match="too narrow for the tap column"):
        decap.draw(rules, 2)
    with pytest.raises(DrawError, match="whole number"):
        decap.draw(rules, 2.5)
    assert decap.draw(rules, 3).fingers == 0 and decap.draw(rules, 4).fingers == 1


def test_missing_cell_schematic_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(column, "ROOT", tmp_path)
    with pytest.raises(ColumnError, match="no schematic"):
        column.schematic("daslice_afa6")


def test_verilog_ports_and_power(rules):
    text = column.verilog(column.parse("daslice_rca8_afa5_nab4"), rules)
    assert "input  wire [7:0] A," in text and "output wire [7:0] S" in text and "input  wire ISO," in text
    assert ".VDD(VDDL), .VSS(VSS)" in text
    assert "daslice_decap" not in text


def test_lef_of_a_column(rules):
    col = column.parse("daslice_rca8_afa6_nab2")
    canvas = column.draw(col, rules)
    directions = {name: column.LEF_DIRECTIONS[code] for name, code in col.ports}
    text = lef.write(canvas, directions=directions, covered=lef.METALS[:-1])
    assert f"SIZE {canvas.width:.3f} BY {canvas.height:.3f} ;" in text
    for net in ("A[0]", "S[7]", "ISO", "VDDL"):
        assert f"  PIN {net}\n" in text
    obs = text.split("  OBS\n")[1]
    assert "LAYER met4" not in obs and "LAYER met1 ;" in obs
