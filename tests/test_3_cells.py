from types import SimpleNamespace

import klayout.db as db
import pytest

from daslice import golden, wells
from daslice.cells import GENERATORS
from daslice.devices import Canvas, DrawError


@pytest.fixture(scope="module", params=sorted(GENERATORS))
def cell(request, rules):
    return GENERATORS[request.param](rules)


@pytest.fixture(scope="module", params=sorted(golden.CELLS))
def slice_cell(request, rules):
    return GENERATORS[request.param](rules)


@pytest.fixture(scope="module")
def iso0(rules):
    return GENERATORS["daslice_iso0"](rules)


def pins(cell, net):
    return [(layer, box) for name, layer, box in cell.pins if name == net]


def test_outline_on_the_grids(cell, rules):
    box = cell.shapes("prBoundary").bbox()
    dbu = cell.layout.dbu
    assert box.height() * dbu == pytest.approx(rules.row.height)
    assert (box.width() * dbu / rules.grid.width) == pytest.approx(round(box.width() * dbu / rules.grid.width))


def test_every_well_holds_a_tap_on_its_supply(cell):
    assert wells.untapped_wells(cell) == []


def test_pins_on_the_planned_tracks(slice_cell, rules):
    cell = slice_cell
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


# ISOLATION CELL

def test_iso0_pin_on_the_isolation_track(iso0, rules):
    (layer, (x0, y0, x1, y1)), = pins(iso0, "ISO")
    assert layer == "met2"
    assert (x0 + x1) / 2 == pytest.approx(rules.isolation.track_x)
    assert (y0, y1) == (0.0, pytest.approx(rules.row.height))


def test_iso0_a_and_x_on_the_s_track(iso0, rules):
    width = iso0.shapes("prBoundary").bbox().width() * iso0.layout.dbu
    y = rules.met3.tracks[2]
    (layer, (x0, y0, x1, y1)), = pins(iso0, "A")
    assert layer == "met3" and (y0 + y1) / 2 == pytest.approx(y) and x0 == 0.0
    (layer, (x0, y0, x1, y1)), = pins(iso0, "X")
    assert layer == "met3" and (y0 + y1) / 2 == pytest.approx(y) and x1 == pytest.approx(width)


def met3_on_column_tracks(canvas, rules):
    """met3 of a cell within spacing of the A and B tracks, which the column routes across it."""
    dbu = canvas.layout.dbu
    reach = rules.met3.width / 2 + rules.rules.met3_space
    bounds = canvas.shapes("prBoundary").bbox()
    lanes = db.Region()
    for y in rules.met3.tracks[:2]:
        lanes.insert(db.Box(bounds.left, round((y - reach) / dbu), bounds.right, round((y + reach) / dbu)))
    return canvas.shapes("met3") & lanes


@pytest.mark.parametrize("name", ["daslice_lsbuf_lh", "daslice_iso0"])
def test_boundary_cells_leave_the_column_tracks_free(name, rules):
    assert met3_on_column_tracks(GENERATORS[name](rules), rules).is_empty()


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
    wells_drawn = sorted((box.bbox() for box in cell.shapes("nwell").merged().each()), key=lambda box: box.left)
    assert len(wells_drawn) == 2
    assert (wells_drawn[1].left - wells_drawn[0].right) * dbu >= rules.rules.nwell_space - 1e-9
    assert wells_drawn[0].left * dbu == 0.0 and wells_drawn[0].right * dbu <= low[2] + 1e-9
    assert wells_drawn[1].left * dbu >= high[0] - 1e-9


@pytest.mark.parametrize("bottom, caught", [(2.17, False), (2.165, True)])
def test_met3_just_past_a_column_track_is_caught(rules, bottom, caught):
    canvas = Canvas("met3_probe", rules)
    canvas.box("prBoundary", 0.0, 0.0, 2.0, rules.row.height)
    canvas.box("met3", 0.0, bottom, 2.0, bottom + 0.34)
    assert (not met3_on_column_tracks(canvas, rules).is_empty()) == caught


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


@pytest.mark.parametrize("width, fails", [(1.00, False), (1.005, True)])
def test_level_shifter_latch_pfets_stay_clear_of_the_vdd_tap(rules, width, fails):
    size = dict(rules.size["daslice_lsbuf_lh"], MS5=width, MP5=width)
    taller = SimpleNamespace(**{**vars(rules), "size": {**rules.size, "daslice_lsbuf_lh": size}})
    if fails:
        with pytest.raises(DrawError, match="within difftap.3 of the VDD tap"):
            GENERATORS["daslice_lsbuf_lh"](taller)
    else:
        GENERATORS["daslice_lsbuf_lh"](taller)
