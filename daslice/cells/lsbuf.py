from daslice import devices
from daslice.cells.slice import Slice
from daslice.devices import BREAK, Diffusion


def draw(rules=None):
    cell = Slice("daslice_lsbuf_lh", rules)
    rules = cell.rules
    gate, pull = cell.gate, cell.pull_down
    cell.strip([
        # input buffer on VDDL
        Diffusion("AN", "AN", cross=True),      # c0
        gate("A", "MN1", "MP1"),                # g0
        Diffusion("VSS", "VDDL"),               # c1
        gate("AN", "MN2", "MP2"),               # g1
        Diffusion("AD", "AD", cross=True),      # c2
        BREAK,
        # QN pull-down, under the gap between the two wells
        Diffusion("VSS", None),                 # c3
        pull("AD", "MN3"),                      # g2
        Diffusion("QN", None),                  # c4
        pull("AD", "MN3"),                      # g3
        Diffusion("VSS", None),                 # c5
        pull("AD", "MN3"),                      # g4
        # latch on VDD
        Diffusion("QN", "QN", cross=True),      # c6
        gate("Q", "MN5", "MP5"),                # g5
        Diffusion("VSS", "VDD"),                # c7
        gate("QN", "MN6", "MP6"),               # g6
        Diffusion("Q", "Q", cross=True),        # c8
        # Q pull-down, under the tap of the VDD well
        pull("AN", "MN4"),                      # g7
        Diffusion("VSS", None),                 # c9
        pull("AN", "MN4"),                      # g8
        Diffusion("Q", None),                   # c10
        pull("AN", "MN4"),                      # g9
        # output inverter
        Diffusion("VSS", "VDD"),                # c11
        gate("QN", "MN7", "MP7"),               # g10
        Diffusion("X", "X", cross=True),        # c12
    ], supplies=("VDDL", "VDD"))

    # two wells, each under its own rail, nwell.2a apart over the QN pull-down
    x = lambda kind, index: cell.x(kind, index)
    edge = rules.rules.licon_size / 2 + rules.rules.diff_encl_licon
    low_end = round(x("s", 2) + edge + rules.rules.nwell_encl_pdiff, 3)
    high_start = round(x("s", 6) - edge - rules.rules.nwell_encl_pdiff, 3)
    if high_start - low_end < rules.rules.nwell_space - 1e-9:
        raise devices.DrawError(f"daslice_lsbuf_lh: wells {high_start - low_end:.3f} um apart, under nwell.2a")
    tap_width = rules.tap.x[1] - rules.tap.x[0]
    tap_x = round(round((x("s", 8) + x("s", 11)) / 2 / 0.005) * 0.005 - tap_width / 2, 3)
    canvas = cell.finish(segments=[(0.0, low_end, "VDDL"), (high_start, None, "VDD")],
                         ntaps=[(tap_x, round(tap_x + tap_width, 3), "VDD")])
    placed = cell.placed
    width = rules.rules.met1_width
    n_local = rules.met1.n_local
    track, upper = rules.met1.p_tracks

    # A from the met3 pin
    cell.gate_input(0, 2)
    cell.met3_track("A", 2, 0.0, x("g", 0) + rules.met3.width / 2)

    # AN on the low met2 track to both of its gate groups
    devices.contact_mcon(canvas, placed, 0, "n", n_local)
    devices.via1(canvas, x("s", 0), n_local)
    low = sum(rules.met2.cin_y) / 2
    canvas.wire("met2", (x("s", 0), low), (x("s", 0), n_local), rules.rules.met2_width)
    cell.low_met2(x("s", 0) - rules.rules.met2_width / 2, (1, 7, 8, 9))

    # AD over the p band to the QN pull-down
    devices.contact_mcon(canvas, placed, 2, "p", track)
    for index in (2, 3, 4):
        cell.gate_to(index, track)
    canvas.wire("met1", (x("s", 2), track), (x("g", 4), track), width)

    # QN: pull-down drains low, the output inverter's gate high
    devices.contact_mcon(canvas, placed, 4, "n", n_local)
    devices.contact_mcon(canvas, placed, 6, "n", n_local)
    cell.gate_to(6, n_local)
    canvas.wire("met1", (x("s", 4), n_local), (x("g", 6), n_local), width)
    devices.contact_mcon(canvas, placed, 6, "p", upper)
    cell.gate_to(10, upper)
    canvas.wire("met1", (x("s", 6), upper), (x("g", 10), upper), width)

    # Q: pull-down drains low, the latch gate over the p band
    devices.contact_mcon(canvas, placed, 8, "n", n_local, along="y")
    devices.contact_mcon(canvas, placed, 10, "n", n_local)
    canvas.wire("met1", (x("s", 8), n_local), (x("s", 10), n_local), width)
    devices.contact_mcon(canvas, placed, 8, "p", track)
    cell.gate_to(5, track)
    canvas.wire("met1", (x("g", 5), track), (x("s", 8), track), width)

    cell.sum_out(12, "p", rules.met3.tracks[2], net="X")
    return canvas
