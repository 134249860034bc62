from daslice import devices
from daslice.cells.slice import Slice
from daslice.devices import Diffusion, DrawError


def draw(rules=None):
    cell = Slice("daslice_iso0", rules)
    rules = cell.rules
    gate = cell.gate
    cell.strip([
        Diffusion("AN", "AN", cross=True),
        gate("A", "MN1", "MP1"),                # g0
        Diffusion("VSS", "VDD"),
        gate("ISO", "MN2", "MP2"),              # g1
        Diffusion("X", "p1"),
        gate("AN", "MN3", "MP3"),               # g2
        Diffusion("VSS", "X"),
        gate("AN", "MN4", "MP4"),               # g3
        Diffusion("X", "p1"),
    ])
    canvas = cell.finish()
    placed = cell.placed
    r = rules.rules
    width = r.met1_width
    gate_y = rules.channel.gate_contact_y
    n_local, p_local = rules.met1.n_local, rules.met1.p_local
    an_track, x_track = rules.met1.p_tracks
    out_y = rules.met3.tracks[2]
    gx = lambda index: cell.x("g", index)
    sx = lambda index: cell.x("s", index)

    # A on the S track from the left edge
    cell.gate_input(0, 2)
    cell.met3_track("A", 2, 0.0, gx(0) + rules.met3.width / 2)

    # ISO on the isolation track
    x = gx(1)
    if abs(x - rules.isolation.track_x) > 1e-9:
        raise DrawError(f"{canvas.name}: ISO gate is at x = {x}, off the isolation track")
    devices.gate_mcon(canvas, x)
    devices.via1(canvas, x, gate_y)
    half = rules.isolation.width / 2
    canvas.pin("ISO", "met2", x - half, 0.0, x + half, rules.row.height)

    # AN to both fingers
    devices.contact_mcon(canvas, placed, 0, "p", an_track)
    canvas.wire("met1", (sx(0), an_track), (gx(2), an_track), width)
    cell.gate_to(2, an_track)
    devices.gate_mcon(canvas, gx(3))
    canvas.wire("met1", (gx(2), gate_y), (gx(3), gate_y), width)

    # p1 and the n side of X
    cell.join(2, 4, "p", p_local)
    cell.join(2, 4, "n", n_local)

    # X to the S track
    # The AN pads fill the channel between the X contacts, so the n and p sides of X meet only on met3.
    devices.via1(canvas, sx(4), n_local, along="x")
    canvas.wire("met2", (sx(4), n_local), (sx(4), out_y), r.met2_width)
    devices.via2(canvas, sx(4), out_y)
    devices.contact_mcon(canvas, placed, 3, "p", x_track)
    devices.via1(canvas, sx(3), x_track, along="x")
    canvas.wire("met2", (sx(3), x_track), (sx(3), out_y), r.met2_width)
    devices.via2(canvas, sx(3), out_y)
    cell.output_track("X", sx(3))
    # the n-side riser of X, where a column's boundary row takes the isolated carry onto the B track
    canvas.x_riser = sx(4)
    return canvas
