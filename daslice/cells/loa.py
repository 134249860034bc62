from daslice import devices
from daslice.cells.slice import Slice
from daslice.devices import BREAK, Diffusion


def draw(rules=None):
    cell = Slice("daslice_loa", rules)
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
        Diffusion("S", "S", cross=True),
        gate("Y", "MN6", "MP6"),                # g3
        Diffusion("VSS", "VDD"),
        gate("B", "MN5", "MP5"),                # g4
        Diffusion("Y", "p1"),
        gate("A", "MN4", "MP4"),                # g5
        Diffusion("VSS", "Y"),
    ])
    canvas = cell.finish()
    placed = cell.placed
    width = rules.rules.met1_width
    n_local = rules.met1.n_local
    track = rules.met1.p_tracks[0]
    gx = lambda index: cell.x("g", index)
    sx = lambda index: cell.x("s", index)

    # A and B
    cell.inputs((2, 5), (1, 4))

    # X and Y from both bands to their inverters
    for inverter, p_contact, n_contact in ((0, 2, 3), (3, 7, 6)):
        devices.contact_mcon(canvas, placed, p_contact, "p", track)
        devices.contact_mcon(canvas, placed, n_contact, "n", n_local)
        devices.gate_mcon(canvas, gx(inverter))
        canvas.wire("met1", (gx(inverter), track), (sx(p_contact), track), width)
        canvas.wire("met1", (gx(inverter), n_local), (sx(n_contact), n_local), width)
        canvas.wire("met1", (gx(inverter), n_local), (gx(inverter), track), width)

    # outputs
    cell.carry_out(0, rules.met1.p_local)
    cell.sum_out(4, "p", rules.met3.tracks[2])
    return canvas
