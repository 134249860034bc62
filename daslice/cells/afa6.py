from daslice import devices
from daslice.cells.slice import Slice
from daslice.devices import BREAK, Diffusion


def draw(rules=None):
    cell = Slice("daslice_afa6", rules)
    rules = cell.rules
    gate = cell.gate
    cell.strip([
        Diffusion("COUT", "COUT", cross=True),
        gate("COUTB", "MN8", "MP8"),            # g0
        Diffusion("VSS", "VDD"),
        gate("CIN", "MN4", "MP4"),              # g1
        Diffusion("SUMB", "p2", clear=True),
        gate("COUTB", "MN5", "MP5"),            # g2
        Diffusion("n2", "SUMB"),
        gate("A", "MN6", "MP6"),                # g3
        Diffusion("VSS", None),
        gate("B", "MN7", "MP7"),                # g4
        Diffusion("n2", "p2"),
        BREAK,
        Diffusion("COUTB", "COUTB", cross=True),
        gate("A", "MN1", "MP1"),                # g5
        Diffusion("n1", "VDD"),
        gate("B", "MN2", "MP2"),                # g6
        Diffusion("VSS", None),
        gate("CIN", "MN3", "MP3"),              # g7
        Diffusion("n1", "COUTB"),
        BREAK,
        Diffusion("VSS", "VDD"),
        gate("SUMB", "MN9", "MP9"),             # g8
        Diffusion("S", "S", cross=True),
    ])
    canvas = cell.finish()
    placed = cell.placed
    r = rules.rules
    width = r.met1_width
    gate_y = rules.channel.gate_contact_y
    n_local, p_local = rules.met1.n_local, rules.met1.p_local
    sumb_track = rules.met1.p_tracks[0]
    gx = lambda index: cell.x("g", index)
    sx = lambda index: cell.x("s", index)

    # A and B
    cell.inputs((3, 5), (4, 6))

    # CIN from the carry track at the bottom edge
    cell.carry_in((1, 7))

    # internal nodes of the stacks
    for first, second, side, y in ((3, 5, "n", n_local), (2, 5, "p", p_local), (7, 9, "n", n_local),
                                   (6, 9, "p", p_local)):
        cell.join(first, second, side, y)

    # SUMB: up beside the gate pads from the n side, then along to the sum inverter
    devices.contact_mcon(canvas, placed, 2, "n", n_local, along="y")
    canvas.wire("met1", (sx(2), n_local), (sx(2), sumb_track), width)
    devices.contact_mcon(canvas, placed, 3, "p", sumb_track)
    canvas.wire("met1", (sx(2), sumb_track), (gx(8), sumb_track), width)
    cell.gate_to(8, sumb_track)

    # COUTB on met2 along the upper p track, clear of the A and B stubs and under the COUT pin
    coutb_y = rules.met1.p_tracks[1]
    for index in (0, 2):
        devices.gate_mcon(canvas, gx(index))
        devices.via1(canvas, gx(index), gate_y)
        canvas.wire("met2", (gx(index), gate_y), (gx(index), coutb_y), r.met2_width)
    canvas.wire("met2", (gx(0), coutb_y), (sx(6), coutb_y), r.met2_width)
    # as wide as the via pad, so that the corner leaves no notch under it
    canvas.wire("met2", (sx(6), coutb_y), (sx(6), p_local), r.via_size + 2 * r.met2_encl_via)
    devices.via1(canvas, sx(6), p_local)

    # outputs
    cell.carry_out(0, p_local)
    cell.sum_out(11, "p", rules.met3.tracks[2])
    return canvas
