from daslice import devices
from daslice.cells.slice import Slice
from daslice.devices import Diffusion


def draw(rules=None):
    cell = Slice("daslice_afa5", rules)
    rules = cell.rules
    cell.strip([
        Diffusion("COUT", "COUT", cross=True),
        cell.gate("S", "MN3", "MP3"),
        Diffusion("VSS", "VDD"),
        cell.gate("B", "MN2", "MP2"),
        Diffusion(None, "S"),
        cell.gate("A", "MN1", "MP1"),
        Diffusion("S", "VDD", clear=True),
    ])
    canvas = cell.finish()
    width = rules.rules.met1_width
    p_track = rules.met1.p_tracks[0]

    # inputs
    cell.gate_input(1, track=1)
    cell.gate_input(2, track=0)
    cell.met3_track("B", 1, 0.0, cell.x("g", 1) + rules.met3.width / 2)
    cell.met3_track("A", 0, 0.0, cell.x("g", 2) + rules.met3.width / 2)

    # S: nand output to the inverter gate and the S pin
    devices.contact_mcon(canvas, cell.placed, 2, "p", p_track)
    devices.gate_mcon(canvas, cell.x("g", 0))
    canvas.wire("met1", (cell.x("g", 0), p_track), (cell.x("s", 3), p_track), width)
    canvas.wire("met1", (cell.x("g", 0), rules.channel.gate_contact_y), (cell.x("g", 0), p_track), width)
    cell.sum_out(3, "n", rules.met1.n_local)

    # COUT
    cell.carry_out(0, rules.met1.p_local)
    return canvas
