import klayout.db as db
import pytest

from daslice import wells
from daslice.cells import GENERATORS, SLICES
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


@pytest.mark.parametrize("name", SLICES)
def test_pins_on_the_planned_tracks(name, rules):
    cell = GENERATORS[name](rules)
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


def test_level_shifter_pins_and_split_supply(rules):
    cell = GENERATORS["daslice_lsbuf_lh"](rules)
    width = cell.shapes("prBoundary").bbox().width() * cell.layout.dbu
    y = rules.met3.tracks[2]
    (layer, (x0, y0, x1, y1)), = pins(cell, "A")
    assert layer == "met3" and x0 == 0.0 and (y0 + y1) / 2 == pytest.approx(y)
    (layer, (x0, y0, x1, y1)), = pins(cell, "X")
    assert layer == "met3" and x1 == pytest.approx(width) and (y0 + y1) / 2 == pytest.approx(y)
    (_, low), = pins(cell, "VDDL")
    (_, high), = pins(cell, "VDD")
    assert low[0] == 0.0 and high[2] == pytest.approx(width) and low[2] < high[0]

    # one well under each rail, far enough apart for different potentials
    dbu = cell.layout.dbu
    wells = sorted((box.bbox() for box in cell.shapes("nwell").merged().each()), key=lambda box: box.left)
    assert len(wells) == 2
    assert (wells[1].left - wells[0].right) * dbu >= rules.rules.nwell_space - 1e-9
    assert wells[0].left * dbu == 0.0 and wells[0].right * dbu <= low[2] + 1e-9
    assert wells[1].left * dbu >= high[0] - 1e-9


@pytest.mark.parametrize("name", sorted(set(GENERATORS) - set(SLICES)))
def test_column_routing_tracks_stay_free(name, rules):
    # the column routes the boundary row's carry over met3 tracks 0 and 1 of these cells
    cell = GENERATORS[name](rules)
    dbu = cell.layout.dbu
    width = round(cell.shapes("prBoundary").bbox().width())
    half = rules.met3.width / 2 + rules.rules.met3_space
    for y in rules.met3.tracks[:2]:
        lane = db.Region(db.Box(0, round((y - half) / dbu), width, round((y + half) / dbu)))
        assert (cell.shapes("met3") & lane).is_empty()
