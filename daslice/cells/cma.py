from daslice import devices
from daslice.cells.slice import Slice
from daslice.devices import BREAK, Diffusion


def draw(rules=None):
    cell = Slice("daslice_cma", rules)
    rules = cell.rules
    gate = cell.gate
    cell.strip([
        Diffusion("COUT", "COUT", cross=True),
        gate("COUTB", "MN13", "MP13"),          # g0
        Diffusion("VSS", "VDD"),
        gate("B", "MN2", "MP2"),                # g1
        Diffusion(None, None),
        gate("A", "MN1", "MP1"),                # g2
        Diffusion("COUTB", "COUTB", cross=True),
        gate("CIN", "MN3", "MP3"),              # g3
        Diffusion("n2", "p2"),
        gate("A", "MN4", "MP4"),                # g4
        Diffusion("VSS", "VDD"),
        gate("B", "MN5", "MP5"),                # g5
        Diffusion("n2", "p2"),
        BREAK,
        Diffusion("VSS", "VDD"),
        gate("A", "MN12", "MP12"),              # g6
        Diffusion(None, None),
        gate("B", "MN11", "MP11"),              # g7
        Diffusion(None, None),
        gate("CIN", "MN10", "MP10"),            # g8
        Diffusion("SUMB", "SUMB", cross=True),
        gate("COUTB", "MN6", "MP6"),            # g9
        Diffusion("n3", "p3"),
        gate("A", "MN7", "MP7"),                # g10
        Diffusion("VSS", "VDD"),
        gate("B", "MN8", "MP8"),                # g11
        Diffusion("n3", "p3"),
        gate("CIN", "MN9", "MP9"),              # g12
        Diffusion("VSS", "VDD"),
        gate("SUMB", "MN14", "MP14"),           # g13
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
    cell.inputs((2, 4, 6, 10), (1, 5, 7, 11))

    # CIN
    cell.carry_in((3, 8, 12))

    # internal nodes of the series-parallel stacks
    for first, second in ((4, 6), (11, 13)):
        for side, y in (("n", n_local), ("p", p_local)):
            cell.join(first, second, side, y)

    # COUTB to the carry inverter and the sum stack
    devices.contact_mcon(canvas, placed, 3, "p", coutb_track)
    canvas.wire("met1", (gx(0), coutb_track), (gx(9), coutb_track), width)
    for index in (0, 9):
        cell.gate_to(index, coutb_track)

    # SUMB to the sum inverter
    devices.contact_mcon(canvas, placed, 10, "p", sumb_track)
    canvas.wire("met1", (sx(10), sumb_track), (gx(13), sumb_track), width)
    cell.gate_to(13, sumb_track)

    # outputs
    cell.carry_out(0, p_local)
    cell.sum_out(15, "p", rules.met3.tracks[2])
    return canvas
