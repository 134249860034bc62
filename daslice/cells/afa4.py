from daslice import devices
from daslice.cells.slice import Slice
from daslice.devices import BREAK, Diffusion


def draw(rules=None):
    cell = Slice("daslice_afa4", rules)
    rules = cell.rules
    gate = cell.gate
    cell.strip([
        Diffusion("COUT", "COUT", cross=True),
        gate("COUTB", "MN3", "MP3"),                # g0
        Diffusion("VSS", "VDD"),
        gate("B", "MN2", "MP2"),                    # g1
        Diffusion(None, "COUTB", clear=True),
        gate("A", "MN1", "MP1"),                    # g2
        Diffusion("COUTB", "VDD"),
        BREAK,
        Diffusion("n2", "p1"),
        gate("B", "MN6", "MP6"),                    # g3
        Diffusion("VSS", None),
        gate("A", "MN5", "MP5"),                    # g4
        Diffusion("n2", "SUMB"),
        gate("COUTB", "MN7", "MP7"),                # g5
        Diffusion("SUMB", "p1", clear=True),
        gate("CIN", "MN4", "MP4"),                  # g6
        Diffusion("VSS", "VDD"),
        gate("SUMB", "MN8", "MP8"),                 # g7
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
    cell.inputs((2, 4), (1, 3))

    # CIN
    cell.carry_in((6,))

    # COUTB, from the nand's n drain back along n_local to the clear contact beside the A gate
    devices.contact_mcon(canvas, placed, 3, "n", n_local)
    canvas.wire("met1", (sx(2), n_local), (sx(3), n_local), width)
    canvas.wire("met1", (sx(2), n_local), (sx(2), coutb_track), width)
    devices.contact_mcon(canvas, placed, 2, "p", coutb_track)
    canvas.wire("met1", (gx(0), coutb_track), (gx(5), coutb_track), width)
    for index in (0, 5):
        cell.gate_to(index, coutb_track)

    # internal nodes of the sum gate
    for first, second, side, y in ((4, 6, "n", n_local), (4, 7, "p", p_local)):
        cell.join(first, second, side, y)

    # SUMB to the sum inverter
    devices.contact_mcon(canvas, placed, 6, "p", sumb_track)
    devices.contact_mcon(canvas, placed, 7, "n", n_local)
    canvas.wire("met1", (sx(7), n_local), (sx(7), sumb_track), width)
    canvas.wire("met1", (sx(6), sumb_track), (gx(7), sumb_track), width)
    cell.gate_to(7, sumb_track)

    # outputs
    cell.carry_out(0, p_local)
    cell.sum_out(9, "p", rules.met3.tracks[2])
    return canvas
