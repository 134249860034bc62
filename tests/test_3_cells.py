import klayout.db as db
import pytest

from daslice import wells
from daslice.cells import GENERATORS
from daslice.devices import Canvas


@pytest.fixture(scope="module", params=sorted(GENERATORS))
def cell(request, rules):
    return GENERATORS[request.param](rules)


def pins(cell, net):
    return [(layer, box) for name, layer, box in cell.pins if name == net]


def test_outline_on_the_grids(cell, rules):
    box = cell.shapes("prBoundary").bbox()
    dbu = cell.layout.dbu
    assert box.height() * dbu == pytest.approx(rules.row.height)
    assert (box.width() * dbu / rules.grid.width) == pytest.approx(round(box.width() * dbu / rules.grid.width))


def test_every_well_holds_a_tap_on_its_supply(cell):
    assert wells.untapped_wells(cell) == []


def test_pins_on_the_planned_tracks(cell, rules):
    tracks = dict(zip("A B S".split(), rules.met3.tracks))
    for net, y in tracks.items():
        (layer, (x0, y0, x1, y1)), = pins(cell, net)
        assert layer == "met3" and (y0 + y1) / 2 == pytest.approx(y)
    (layer, (x0, y0, x1, y1)), = pins(cell, "A")
    assert x0 == 0.0
    (layer, (x0, y0, x1, y1)), = pins(cell, "COUT")
    assert layer == "met2" and (x0 + x1) / 2 == pytest.approx(rules.carry.track_x)
    assert y1 == pytest.approx(rules.row.height)
    for (layer, (x0, y0, x1, y1)) in pins(cell, "CIN"):
        assert layer == "met2" and (x0 + x1) / 2 == pytest.approx(rules.carry.track_x) and y0 == 0.0


def test_isolation_track_is_free(cell, rules):
    dbu = cell.layout.dbu
    x = round(rules.isolation.track_x / dbu)
    half = round((rules.rules.met2_width / 2 + rules.rules.met2_space) / dbu)
    lane = db.Region(db.Box(x - half, 0, x + half, round(rules.row.height / dbu)))
    assert (cell.shapes("met2") & lane).is_empty()


def test_untapped_well_is_reported(rules):
    canvas = Canvas("no_tap", rules)
    canvas.box("nwell", 0.0, 1.38, 2.0, 3.40)
    canvas.pin("VDD", "met1", 0.0, 2.85, 2.0, 3.33)
    problems = wells.untapped_wells(canvas)
    assert any("holds no ntap" in problem for problem in problems)
    assert any("substrate holds no ptap" in problem for problem in problems)


def test_tap_on_the_wrong_supply_is_reported(rules):
    from daslice import devices
    canvas = Canvas("wrong_supply", rules)
    canvas.box("nwell", 0.0, 1.38, 2.0, 3.40)
    canvas.pin("VSS", "met1", 0.0, 2.85, 2.0, 3.33)
    devices.tap(canvas, "ntap", 0.18, 0.59, 2.93, 3.22, 3.09)
    problems = wells.untapped_wells(canvas)
    assert any("tied to VSS, not to VDD or VDDL" in problem for problem in problems)
