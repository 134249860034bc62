from daslice import devices
from daslice.cells.slice import Slice
from daslice.devices import BREAK, Diffusion


def draw(rules=None):
    cell = Slice("daslice_lsbuf_lh", rules)
    rules = cell.rules
    r = rules.rules
    gate = cell.gate
    edge = r.licon_size / 2 + r.diff_encl_licon
    tap_width = rules.tap.x[1] - rules.tap.x[0]
    # the strip starts difftap.3 clear of the tap column
    x0 = round(rules.tap.x[1] + r.difftap_space + edge, 3)
    low = [
        # input buffer on VDDL
        Diffusion("AN", "AN", cross=True),      # c0
        gate("A", "MN1", "MP1"),                # g0
        Diffusion("VSS", "VDDL"),               # c1
        gate("AN", "MN2", "MP2"),               # g1
        Diffusion("AD", "AD", cross=True),      # c2
    ]

    # the VDD well starts nwell.2a past the VDDL well; its tap sits over the latch, clear of the pfets,
    # which lie on the lower edge of the p band
    ad_x = devices.place(cell.canvas, low, x0).contacts[-1][0]
    low_end = round(ad_x + edge + r.nwell_encl_pdiff, 3)
    high_start = round(low_end + r.nwell_space, 3)
    latch_x = round(high_start + r.nwell_encl_pdiff + edge, 3)

    cell.strip(low + [
        BREAK,
        # QN branch: pull-down and series pfet on AD, then the cross-coupled pair on Q
        Diffusion("QN", "VDD", after=latch_x),  # c3
        gate("AD", "MN3", "MS5"),               # g2
        Diffusion("VSS", None),                 # c4, P1 between the pfets
        gate("Q", "MN5", "MP5"),                # g3
        Diffusion("QN", "QN", cross=True),      # c5
        BREAK,
        # Q branch: the cross-coupled pair on QN, then pull-down and series pfet on AN
        Diffusion("VSS", "Q", clear=True),      # c6
        gate("QN", "MN6", "MP6"),               # g4
        Diffusion("Q", None),                   # c7, P2 between the pfets
        gate("AN", "MN4", "MS6"),               # g5
        Diffusion("VSS", "VDD"),                # c8
        # output inverter
        gate("QN", "MN7", "MP7"),               # g6
        Diffusion("X", "X", cross=True),        # c9
    ], supplies=("VDDL", "VDD"), x0=x0, inner=True)
    tallest = max(gate.wp for _, gate in cell.placed.gates[2:])     # past the two input gates
    if rules.band.p[0] + tallest + r.difftap_space > rules.tap.ntap_y[0] + 1e-9:
        raise devices.DrawError(f"daslice_lsbuf_lh: a latch pfet of {tallest} um reaches within difftap.3 of the VDD tap")
    # the VDD tap over the uncontacted diffusion between MS5 and MP5
    step = rules.grid.manufacturing
    tap_x = round(round(cell.x("s", 4) / step) * step - tap_width / 2, 3)
    canvas = cell.finish(segments=[(0.0, low_end, "VDDL"), (high_start, None, "VDD")],
                         ntaps=[(tap_x, round(tap_x + tap_width, 3), "VDD")])

    placed = cell.placed
    x = lambda kind, index: cell.x(kind, index)
    width = r.met1_width
    n_local, p_local = rules.met1.n_local, rules.met1.p_local
    track = rules.met1.p_tracks[0]

    # A from the met3 pin
    cell.gate_input(0, 2)
    cell.met3_track("A", 2, 0.0, x("g", 0) + rules.met3.width / 2)

    # AN over the p band to MN2, then to the Q branch on the S track between A and X, which leaves the A and
    # B tracks free for a column to route across the cell
    devices.contact_mcon(canvas, placed, 0, "p", track, along="y")
    cell.gate_to(1, track)
    canvas.wire("met1", (x("s", 0), track), (x("g", 1), track), width)
    for index in (1, 5):
        cell.gate_input(index, 2)
    canvas.wire("met3", (x("g", 1), rules.met3.tracks[2]), (x("g", 5), rules.met3.tracks[2]), rules.met3.width)

    # AD over the p band to the QN branch
    devices.contact_mcon(canvas, placed, 2, "p", track, along="y")
    cell.gate_to(2, track)
    canvas.wire("met1", (x("s", 2), track), (x("g", 2), track), width)

    # QN: both n contacts low, then from the crossing contact over the p band to both of its gates
    cell.join(3, 5, "n", n_local)
    devices.contact_mcon(canvas, placed, 5, "p", track, along="y")
    for index in (4, 6):
        cell.gate_to(index, track)
    canvas.wire("met1", (x("s", 5), track), (x("g", 6), track), width)

    # Q: the gate of MN5 and MP5 high to the drain of MP6, down on met2 beside MN6 to the n contact
    cell.gate_to(3, p_local)
    devices.contact_mcon(canvas, placed, 6, "p", p_local)
    canvas.wire("met1", (x("g", 3), p_local), (x("s", 6), p_local), width)
    devices.via1(canvas, x("s", 6), p_local)
    devices.via1(canvas, x("s", 6), n_local)
    canvas.wire("met2", (x("s", 6), p_local), (x("s", 6), n_local), r.met2_width)
    devices.contact_mcon(canvas, placed, 7, "n", n_local)
    canvas.wire("met1", (x("s", 6), n_local), (x("s", 7), n_local), width)

    cell.sum_out(9, "p", rules.met3.tracks[2], net="X")
    return canvas
