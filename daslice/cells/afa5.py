from daslice import devices
from daslice.cells.slice import Slice
from daslice.devices import BREAK, Diffusion


def draw(rules=None):
    cell = Slice("daslice_afa5", rules)
    rules = cell.rules
    gate = cell.gate
    cell.strip([
        Diffusion("COUT", "COUT", cross=True),
        gate("X", "MN3", "MP3"),                # g0
        Diffusion("VSS", "VDD"),
        gate("B", "MN2", "MP2"),                # g1
        Diffusion("n1", "X"),
        gate("A", "MN1", "MP1"),                # g2
        Diffusion("X", "VDD"),
        BREAK,
        Diffusion("VSS", "VDD"),
        gate("COUT", "MN4", "MP4"),             # g3
        Diffusion("S", "S", cross=True),
    ])
    canvas = cell.finish()
    placed = cell.placed
    width = rules.rules.met1_width
    n_local, p_local = rules.met1.n_local, rules.met1.p_local
    x_track = rules.met1.p_tracks[0]
    gx = lambda index: cell.x("g", index)
    sx = lambda index: cell.x("s", index)

    # A and B
    cell.inputs((2,), (1,))

    # X from both bands to the carry inverter
    devices.contact_mcon(canvas, placed, 2, "p", x_track)
    devices.contact_mcon(canvas, placed, 3, "n", n_local)
    devices.gate_mcon(canvas, gx(0))
    canvas.wire("met1", (gx(0), x_track), (sx(2), x_track), width)
    canvas.wire("met1", (gx(0), n_local), (sx(3), n_local), width)
    canvas.wire("met1", (gx(0), n_local), (gx(0), x_track), width)

    # COUT over the p band to the sum inverter
    cell.carry_out(0, p_local)
    cell.gate_to(3, p_local)
    canvas.wire("met1", (sx(0), p_local), (gx(3), p_local), width)

    cell.sum_out(5, "p", rules.met3.tracks[2])
    return canvas
