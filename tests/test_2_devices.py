import klayout.db as db
import pytest

from daslice import devices
from daslice.devices import BREAK, Canvas, Diffusion, DrawError, Gate


def region(canvas, layer):
    return canvas.shapes(layer).merged()


def gates(canvas):
    return (region(canvas, "poly") & region(canvas, "diff")).merged()


@pytest.mark.parametrize("kind, least, greatest", [("nfet", 0.42, 0.70), ("pfet", 0.42, 1.56)])
def test_width_limits(rules, kind, least, greatest):
    for width in (least, greatest):
        device = devices.mosfet(kind, width, rules=rules)
        assert gates(device).count() == 1
        height = gates(device)[0].bbox().height() * device.layout.dbu
        assert height == pytest.approx(width)
    with pytest.raises(DrawError, match="under the least one-finger width"):
        devices.mosfet(kind, least - 0.005, rules=rules)
    with pytest.raises(DrawError, match="exceeds"):
        devices.mosfet(kind, greatest + 0.005, rules=rules)


@pytest.mark.parametrize("kind", ["nfet", "pfet"])
def test_standalone_device_has_its_body_tap(rules, kind):
    from daslice import wells
    device = devices.mosfet(kind, 0.84 if kind == "pfet" else 0.5, fingers=2, rules=rules)
    problems = wells.untapped_wells(device, supplies=("B",), ground="B")
    if kind == "pfet":
        assert problems == ["daslice_pfet_w840n_f2: the substrate holds no ptap"]
    else:
        assert problems == ["daslice_nfet_w500n_f2: no n well is drawn"]


def test_width_off_grid_fails(rules):
    with pytest.raises(DrawError, match="off the 0.005 um grid"):
        devices.mosfet("nfet", 0.502, rules=rules)


@pytest.mark.parametrize("fingers", [1, 2, 3, 4])
def test_fingers_share_diffusion(rules, fingers):
    device = devices.mosfet("nfet", 0.50, fingers=fingers, rules=rules)
    assert gates(device).count() == fingers
    assert region(device, "diff").count() == 1
    contacts = region(device, "licon1") & region(device, "diff")
    columns = {round(piece.bbox().center().x) for piece in contacts.each()}
    assert len(columns) == fingers + 1
    pads = region(device, "licon1") & region(device, "poly")
    assert pads.count() == fingers


@pytest.mark.parametrize("fingers", [0, -1, 1.5])
def test_finger_count_must_be_whole(rules, fingers):
    with pytest.raises(DrawError, match="finger count"):
        devices.mosfet("pfet", 1.0, fingers=fingers, rules=rules)


def test_gate_length(rules):
    with pytest.raises(DrawError, match="poly.1a"):
        devices.mosfet("nfet", 0.5, length=0.145, rules=rules)
    devices.mosfet("nfet", 0.5, length=0.15, rules=rules)


def test_unknown_kind(rules):
    with pytest.raises(DrawError, match="neither nfet nor pfet"):
        devices.mosfet("nmos", 0.5, rules=rules)


def test_tap_just_large_enough_and_just_too_small(rules):
    canvas = Canvas("tap_test", rules)
    devices.tap(canvas, "ptap", 0.0, 0.41, 0.0, 0.29, 0.31)
    assert (region(canvas, "licon1") & region(canvas, "tap")).count() == 1
    with pytest.raises(DrawError, match="licon.7"):
        devices.tap(Canvas("tap_small", rules), "ptap", 0.0, 0.405, 0.0, 0.29, 0.31)


def test_via_stack_reaches_met4(rules):
    canvas = Canvas("stack_test", rules)
    devices.via_stack(canvas, 1.0, 1.0)
    for layer in ("met1", "via", "met2", "via2", "met3", "via3", "met4"):
        assert region(canvas, layer).count() == 1, layer
    assert region(canvas, "met3").area() * canvas.layout.dbu ** 2 >= rules.rules.met3_area
    with pytest.raises(DrawError, match="ends on met2, met3 or met4"):
        devices.via_stack(canvas, 2.0, 1.0, top="met5")


def test_strip_sequences_that_cannot_be_drawn(rules):
    wide = Gate("A", 0.5, 1.0)
    for sequence, message in (
        ([wide, Diffusion("Y", "Y")], "starts and ends with a diffusion"),
        ([Diffusion("Y", "Y"), Diffusion("Y", "Y"), wide, Diffusion("Y", "Y")], "without a break"),
        ([Diffusion("Y", "Y"), BREAK, wide, Diffusion("Y", "Y")], "must follow a contact after a gate"),
        ([Diffusion("Y", "Z", cross=True), wide, Diffusion("Y", "Y")], "n and p nets differ"),
    ):
        with pytest.raises(DrawError, match=message):
            devices.strip(Canvas("bad_strip", rules), sequence, 1.0)


def test_width_step_gets_the_wide_pitch(rules):
    same = devices.place(Canvas("same", rules), [Diffusion("Y", "Y"), Gate("A", 0.5, 1.0), Diffusion(None, None),
                                                   Gate("B", 0.5, 1.0), Diffusion("Y", "Y")], 1.0)
    step = devices.place(Canvas("step", rules), [Diffusion("Y", "Y"), Gate("A", 0.5, 1.0), Diffusion(None, None),
                                                   Gate("B", 0.6, 1.0), Diffusion("Y", "Y")], 1.0)
    assert same.gates[1][0] - same.gates[0][0] == pytest.approx(rules.gate.pitch)
    assert step.gates[1][0] - step.gates[0][0] == pytest.approx(rules.gate.crossing_pitch)


@pytest.mark.parametrize("wide", [{}, {"cross": True}, {"clear": True}])
def test_break_keeps_difftap_spacing_after_any_contact(rules, wide):
    canvas = Canvas("break", rules)
    devices.strip(canvas, [Diffusion("Y", "Y"), Gate("A", 0.5, 1.0), Diffusion("Y", "Y", **wide), BREAK,
                           Diffusion("Z", "Z"), Gate("B", 0.5, 1.0), Diffusion("Z", "Z")], 1.0)
    pieces = sorted(region(canvas, "diff").each(), key=lambda piece: (piece.bbox().bottom, piece.bbox().left))
    gaps = [right.bbox().left - left.bbox().right for left, right in zip(pieces, pieces[1:])
            if left.bbox().bottom == right.bbox().bottom]
    assert gaps and min(gaps) * canvas.layout.dbu == pytest.approx(rules.rules.difftap_space)


def test_nfet_alone_leaves_the_p_band_empty(rules):
    canvas = Canvas("pull_down", rules)
    placed = devices.strip(canvas, [Diffusion("Q", None), Gate("A", 0.7, None), Diffusion("VSS", None),
                                    Gate("A", 0.7, None), Diffusion("Q", "Q", cross=True), Gate("Q", 0.42, 0.42),
                                    Diffusion("VSS", "VDD")], 1.0, rails=("VSS", ("VDDL", "VDD")))
    dbu = canvas.layout.dbu
    p_band = db.Region(db.Box(0, round(rules.band.n[1] / dbu) + 1, 10**6, round(rules.row.height / dbu)))
    p_diffusion = region(canvas, "diff") & p_band
    assert p_diffusion.count() == 1
    # the p run starts beside the last nfet alone with a full contact end
    edge = rules.rules.licon_size / 2 + rules.rules.diff_encl_licon
    assert p_diffusion.bbox().left * dbu == pytest.approx(placed.contacts[2][0] - edge)
    # poly of the nfets alone stops at their pads, short of the p band
    poly_top = max(piece.bbox().top for piece in region(canvas, "poly").each()
                   if piece.bbox().center().x < placed.contacts[2][0] / dbu) * dbu
    assert poly_top < rules.band.p[1] - 1.0
    assert gates(canvas).count() == 4


def test_p_contact_with_no_pfet_beside_it_fails(rules):
    with pytest.raises(DrawError, match="has no pfet beside it"):
        devices.strip(Canvas("no_pfet", rules), [Diffusion("Q", "Q"), Gate("A", 0.7, None), Diffusion("VSS", None)], 1.0)


def test_both_supplies_of_a_split_strip_reach_the_rail(rules):
    canvas = Canvas("split", rules)
    devices.strip(canvas, [Diffusion("Y", "VDDL"), Gate("A", 0.5, 1.0), Diffusion("Y", "Y"), BREAK,
                           Diffusion("Z", "VDD"), Gate("B", 0.5, 1.0), Diffusion("Z", "Z")], 1.0,
                  rails=("VSS", ("VDDL", "VDD")))
    dbu = canvas.layout.dbu
    rail_row = db.Region(db.Box(0, round(rules.rail.supply[0] / dbu), 10**6, round(rules.rail.supply[1] / dbu)))
    assert (region(canvas, "mcon") & rail_row).count() == 2


def test_inner_strip_puts_devices_beside_the_gate_contacts(rules):
    canvas = Canvas("inner", rules)
    devices.strip(canvas, [Diffusion("Y", "Y", cross=True), Gate("A", 0.42, 0.55), Diffusion("VSS", "VDD")], 1.0,
                  inner=True)
    dbu = canvas.layout.dbu
    channels = sorted((piece.bbox() for piece in gates(canvas).each()), key=lambda box: box.bottom)
    assert [(box.bottom * dbu, box.top * dbu) for box in channels] == [
        (pytest.approx(rules.band.n[1] - 0.42), pytest.approx(rules.band.n[1])),
        (pytest.approx(rules.band.p[0]), pytest.approx(rules.band.p[0] + 0.55))]
    # the poly ends one endcap past the diffusions
    poly = region(canvas, "poly").bbox()
    assert poly.bottom * dbu == pytest.approx(rules.band.n[1] - 0.42 - rules.rules.poly_endcap)
    assert poly.top * dbu == pytest.approx(rules.band.p[0] + 0.55 + rules.rules.poly_endcap)


def test_contact_after_a_break_at_its_place_and_no_nearer(rules):
    sequence = lambda at: [Diffusion("Y", "Y"), Gate("A", 0.5, 1.0), Diffusion("Y", "Y"), BREAK,
                           Diffusion("Z", "Z", after=at), Gate("B", 0.5, 1.0), Diffusion("Z", "Z")]
    nearest = devices.place(Canvas("break", rules), sequence(None), 1.0).contacts[2][0]
    assert devices.place(Canvas("break", rules), sequence(nearest), 1.0).contacts[2][0] == pytest.approx(nearest)
    assert devices.place(Canvas("break", rules), sequence(3.0), 1.0).contacts[2][0] == pytest.approx(3.0)
    with pytest.raises(DrawError, match="nearer than the break allows"):
        devices.place(Canvas("break", rules), sequence(round(nearest - 0.005, 3)), 1.0)


def test_contact_place_without_a_break_fails(rules):
    with pytest.raises(DrawError, match="does not follow a break"):
        devices.place(Canvas("no_break", rules), [Diffusion("Y", "Y"), Gate("A", 0.5, 1.0),
                                                   Diffusion("Y", "Y", after=2.0)], 1.0)


def test_mcon_beyond_a_crossing_strip_grows_its_li1(rules):
    canvas = Canvas("cross_mcon", rules)
    placed = devices.strip(canvas, [Diffusion("Y", "Y", cross=True), Gate("A", 0.42, 0.42),
                                    Diffusion("VSS", "VDD")], 1.0, inner=True)
    top = placed.li[0]["p"][1]
    devices.contact_mcon(canvas, placed, 0, "p", top + 0.3)
    # one li1 piece from the n band up past the mcon, not an island under it
    dbu = canvas.layout.dbu
    column = db.Region(db.Box(round(0.99 / dbu), 0, round(1.01 / dbu), round(rules.row.height / dbu)))
    strip, = (region(canvas, "li1") & column).merged().each()
    assert strip.bbox().bottom * dbu < rules.band.n[1]
    assert strip.bbox().top * dbu >= top + 0.3 + rules.rules.mcon_size / 2 - 1e-9
