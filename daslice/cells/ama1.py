from daslice import devices
from daslice.cells.slice import Slice
from daslice.devices import BREAK, Diffusion


def draw(rules=None):
    cell = Slice("daslice_ama1", rules)
    rules = cell.rules
    gate = cell.gate
    cell.strip([
        Diffusion("COUT", "COUT", cross=True),
        gate("COUTB", "MN4", "MP4"),            # g0
        Diffusion("VSS", "VDD"),
        gate("B", "MN3", "MP3"),                # g1
        Diffusion("COUTB", "p1", clear=True),
        gate("CIN", "MN1", "MP2"),              # g2
        Diffusion(None, "COUTB"),
        gate("A", "MN2", "MP1"),                # g3
        Diffusion("VSS", "p1"),
        gate("B", "MN10", "MP10"),              # g4
        Diffusion("COUTB", "VDD"),
        BREAK,
        Diffusion("n2", "p2"),
        gate("A", "MN7", "MP7"),                # g5
        Diffusion(None, "VDD"),
        gate("B", "MN8", "MP8"),                # g6
        Diffusion("VSS", "p2"),
        gate("COUTB", "MN6", "MP6"),            # g7
        Diffusion("n2", "SUMB"),
        gate("CIN", "MN5", "MP5"),              # g8
        Diffusion("SUMB", "VDD"),
        BREAK,
        Diffusion("VSS", "VDD"),
        gate("SUMB", "MN9", "MP9"),             # g9
        Diffusion("S", "S", cross=True),
    ])
    canvas = cell.finish()
    placed = cell.placed
    r = rules.rules
    width = r.met1_width
    n_local, p_local = rules.met1.n_local, rules.met1.p_local
    coutb_track, sumb_track = rules.met1.p_tracks
    gx = lambda index: cell.x("g", index)
    sx = lambda index: cell.x("s", index)

    # A and B
    cell.inputs((3, 5), (1, 4, 6))

    # CIN
    cell.carry_in((2, 8))

    # series nodes of the pull-ups and of the sum pull-down, and the two COUTB drains of the n band
    for first, second, side, y in ((2, 4, "p", p_local), (6, 8, "p", p_local), (6, 9, "n", n_local),
                                   (2, 5, "n", n_local)):
        cell.join(first, second, side, y)

    # COUTB: up through the clear contact, along the first p track to both COUTB gates
    canvas.wire("met1", (sx(2), n_local), (sx(2), coutb_track), width)
    devices.contact_mcon(canvas, placed, 3, "p", coutb_track)
    canvas.wire("met1", (gx(0), coutb_track), (gx(7), coutb_track), width)
    for index in (0, 7):
        cell.gate_to(index, coutb_track)

    # SUMB: the n contact low and the p contact high, joined down the sum inverter's gate
    devices.contact_mcon(canvas, placed, 10, "n", n_local)
    canvas.wire("met1", (sx(10), n_local), (gx(9), n_local), width)
    devices.contact_mcon(canvas, placed, 9, "p", sumb_track)
    canvas.wire("met1", (sx(9), sumb_track), (gx(9), sumb_track), width)
    devices.gate_mcon(canvas, gx(9))
    canvas.wire("met1", (gx(9), n_local), (gx(9), sumb_track), width)

    # outputs
    cell.carry_out(0, p_local)
    cell.sum_out(12, "p", rules.met3.tracks[2])
    return canvas
