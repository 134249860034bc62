import math
from dataclasses import dataclass, field

import klayout.db as db

from daslice import rules as rule_table


class DrawError(ValueError):
    pass


class Canvas:
    """One GDS cell drawn in um on the rule table's grid."""

    def __init__(self, name, rules=None):
        self.rules = rules or rule_table.load()
        self.layout = db.Layout()
        self.layout.dbu = rule_table.DBU
        self.cell = self.layout.create_cell(name)
        self.name = name
        self.index = {layer: self.layout.layer(*number) for layer, number in vars(self.rules.layers).items()}
        self.pin_index = {layer: tuple(self.layout.layer(*number) for number in pair)
                          for layer, pair in vars(self.rules.pin_layers).items()}
        self.pins = []                 # (net, layer, box in um)
        self.grid = round(self.rules.grid.manufacturing / rule_table.DBU)

    def dbu(self, value):
        units = round(value / rule_table.DBU)
        if abs(units * rule_table.DBU - value) > 1e-7 or units % self.grid:
            raise DrawError(f"{self.name}: {value} um is off the {self.rules.grid.manufacturing} um grid")
        return units

    def box(self, layer, x0, y0, x1, y1):
        if x1 <= x0 or y1 <= y0:
            raise DrawError(f"{self.name}: empty {layer} box ({x0}, {y0}) to ({x1}, {y1})")
        self.cell.shapes(self.index[layer]).insert(db.Box(self.dbu(x0), self.dbu(y0), self.dbu(x1), self.dbu(y1)))
        return (x0, y0, x1, y1)

    def centred(self, layer, x, y, width, height):
        return self.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def wire(self, layer, start, end, width):
        """A horizontal or vertical wire whose ends reach half a width past the points."""
        (x0, y0), (x1, y1) = start, end
        if x0 != x1 and y0 != y1:
            raise DrawError(f"{self.name}: {layer} wire from {start} to {end} is not straight")
        half = width / 2
        return self.box(layer, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)

    def pin(self, net, layer, x0, y0, x1, y1):
        self.box(layer, x0, y0, x1, y1)
        pin, label = self.pin_index[layer]
        self.cell.shapes(pin).insert(db.Box(self.dbu(x0), self.dbu(y0), self.dbu(x1), self.dbu(y1)))
        step = self.grid
        x, y = (self.dbu(x0) + self.dbu(x1)) // 2 // step * step, (self.dbu(y0) + self.dbu(y1)) // 2 // step * step
        self.cell.shapes(label).insert(db.Text(net, db.Trans(db.Point(x, y))))
        self.pins.append((net, layer, (x0, y0, x1, y1)))

    def shapes(self, layer):
        return db.Region(self.cell.begin_shapes_rec(self.index[layer]))

    def write(self, path):
        self.layout.write(str(path))


def cut_span(low, high, size, space, from_high=False):
    """Cuts of one size packed into [low, high], from one end."""
    count = int((high - low + space + 1e-9) // (size + space))
    if count < 1:
        return []
    pitch = size + space
    if from_high:
        return [(round(high - size - index * pitch, 3), round(high - index * pitch, 3)) for index in range(count)]
    return [(round(low + index * pitch, 3), round(low + index * pitch + size, 3)) for index in range(count)]


# CONTACTS AND VIAS

# cut layer: the metals below and above it; the rule table names its enclosures after both
CUTS = {"mcon": ("li1", "met1"), "via": ("met1", "met2"), "via2": ("met2", "met3"), "via3": ("met3", "met4")}


def cut(canvas, layer, x, y, along="y"):
    """One cut with the pads of the metals on either side; a pad whose rule has an end enclosure is
    longer along x or y."""
    rules = vars(canvas.rules.rules)
    size = rules[f"{layer}_size"]
    canvas.centred(layer, x, y, size, size)
    pads = []
    for metal in CUTS[layer]:
        if f"{metal}_encl_{layer}" not in rules:
            raise DrawError(f"{canvas.name}: the rule table has no {metal}_encl_{layer}")
        encl = rules[f"{metal}_encl_{layer}"]
        end = rules.get(f"{metal}_encl_{layer}_end", encl)
        short, long = size + 2 * encl, size + 2 * end
        pads.append(canvas.centred(metal, x, y, *((long, short) if along == "x" else (short, long))))
    return pads[-1]


def mcon(canvas, x, y, along="x"):
    return cut(canvas, "mcon", x, y, along)


def via1(canvas, x, y, along="y"):
    return cut(canvas, "via", x, y, along)


def via2(canvas, x, y, along="y"):
    return cut(canvas, "via2", x, y, along)


def via3(canvas, x, y, along="x"):
    return cut(canvas, "via3", x, y, along)


def via_stack(canvas, x, y, top="met4"):
    """From met1 up to met2, met3 or met4 at one point, every cut stacked."""
    order = ["met2", "met3", "met4"]
    if top not in order:
        raise DrawError(f"{canvas.name}: a via stack ends on met2, met3 or met4, not {top}")
    via1(canvas, x, y)
    if top in order[1:]:
        via2(canvas, x, y)
    if top == "met4":
        via3(canvas, x, y)
        # the met3 between via2 and via3 is a lone pad, so it is stretched along x to m3.6
        rules = canvas.rules.rules
        height = rules.via2_size + 2 * rules.met3_encl_via2
        step = 2 * canvas.rules.grid.manufacturing
        length = math.ceil(rules.met3_area / height / step - 1e-9) * step
        canvas.centred("met3", x, y, round(length, 3), round(height, 3))


# TAPS

def tap(canvas, kind, x0, x1, y0, y1, rail_y):
    """A ptap or ntap with licons, a li1 strip and an mcon under its rail."""
    rules = canvas.rules.rules
    if kind not in ("ptap", "ntap"):
        raise DrawError(f"{canvas.name}: tap kind {kind} is neither ptap nor ntap")
    size = rules.licon_size
    if x1 - x0 + 1e-9 < size + 2 * rules.tap_encl_licon_end or y1 - y0 + 1e-9 < size + 2 * rules.diff_encl_licon_end:
        raise DrawError(f"{canvas.name}: {kind} of {x1 - x0:.3f} x {y1 - y0:.3f} um holds no licon (licon.7)")
    canvas.box("tap", x0, y0, x1, y1)
    x = (x0 + x1) / 2
    cuts = cut_span(y0 + rules.diff_encl_licon_end, y1 - rules.diff_encl_licon_end, size, rules.licon_space)
    for low, high in cuts:
        canvas.box("licon1", x - size / 2, low, x + size / 2, high)
    bottom = min(cuts[0][0] - rules.li_encl_licon_end, rail_y - rules.mcon_size / 2)
    top = max(cuts[-1][1] + rules.li_encl_licon_end, rail_y + rules.mcon_size / 2)
    canvas.box("li1", x - rules.li_width / 2, bottom, x + rules.li_width / 2, top)
    mcon(canvas, x, rail_y)
    return (x0, y0, x1, y1)


# TRANSISTOR STRIPS

@dataclass
class Gate:
    net: str
    wn: float                      # nfet width, um
    wp: float | None               # pfet width, um; None for an nfet alone (pull-downs)
    contact: bool = True           # poly pad and licon in the channel


@dataclass
class Diffusion:
    n: str | None                  # net of the n diffusion here; None leaves it uncontacted
    p: str | None
    cross: bool = False            # the li1 strip runs from the n band through the channel to the p band
    clear: bool = False            # room beside the gate pads for a vertical met1 wire
    after: float | None = None     # after a break, the contact's x where the break alone would leave it nearer


BREAK = "break"


@dataclass
class Placed:
    gates: list                    # (x, Gate)
    contacts: list                 # (x, Diffusion)
    left: float                    # outer diffusion edges
    right: float
    neighbours: list = field(default_factory=list)   # the gates beside each contact
    li: dict = field(default_factory=dict)   # contact index: {band: (low, high)} of its li1 strip
    n_top_li: float = 0.0          # li1 limits that keep strips clear of the gate pads
    p_bottom_li: float = 0.0


def check_width(canvas, kind, width):
    rules = canvas.rules
    low, high = rules.gate.nfet_width if kind == "nfet" else rules.gate.pfet_width
    if width < low - 1e-9:
        raise DrawError(f"{canvas.name}: {kind} width {width} um is under the least one-finger width {low} um")
    if width > high + 1e-9:
        raise DrawError(f"{canvas.name}: {kind} width {width} um exceeds the {high} um diffusion band")
    canvas.dbu(width)


def place(canvas, sequence, x0):
    """Gate and contact x positions for a sequence of Diffusion, Gate and BREAK items."""
    gate_rules = canvas.rules.gate
    if not sequence or not isinstance(sequence[0], Diffusion) or not isinstance(sequence[-1], Diffusion):
        raise DrawError(f"{canvas.name}: a strip starts and ends with a diffusion contact")
    gates, contacts, neighbours, x, previous = [], [], [], x0, None
    for index, item in enumerate(sequence):
        if isinstance(item, Gate):
            if not isinstance(previous, Diffusion):
                raise DrawError(f"{canvas.name}: gate {index} ({item.net}) does not follow a diffusion")
            check_width(canvas, "nfet", item.wn)
            if item.wp is not None:
                check_width(canvas, "pfet", item.wp)
            if gates and isinstance(sequence[index - 2], Gate):
                # a width step needs poly.7's overhang on both gates, so it gets the wide pitch too
                last = sequence[index - 2]
                wide = previous.cross or previous.clear or (last.wn, last.wp) != (item.wn, item.wp)
                x = gates[-1][0] + (gate_rules.crossing_pitch if wide else gate_rules.pitch)
                contacts[-1] = (round((gates[-1][0] + x) / 2, 3), previous)
            else:
                x = contacts[-1][0] + (gate_rules.crossing_end if previous.cross or previous.clear else gate_rules.end)
            gates.append((round(x, 3), item))
            neighbours[-1].append(item)
        elif isinstance(item, Diffusion):
            if isinstance(previous, Diffusion):
                raise DrawError(f"{canvas.name}: two diffusion contacts at item {index} without a break")
            neighbours.append([] if not gates or previous is BREAK else [gates[-1][1]])
            if item.after is not None and previous is not BREAK:
                raise DrawError(f"{canvas.name}: contact {index} gives a place but does not follow a break")
            if not gates:
                contacts.append((x0, item))
            elif previous is BREAK:
                # measured from the contact before the break, which sits further out when it is wide
                gap = gate_rules.break_pitch - 2 * gate_rules.end
                x = round(contacts[-1][0] + gap, 3)
                if item.after is not None:
                    if item.after < x - 1e-9:
                        raise DrawError(f"{canvas.name}: contact {index} at x = {item.after} is nearer than the "
                                        f"break allows ({x})")
                    x = item.after
                contacts.append((x, item))
            else:
                wide = item.cross or item.clear
                contacts.append((round(gates[-1][0] + (gate_rules.crossing_end if wide else gate_rules.end), 3), item))
        elif item is BREAK:
            if not isinstance(previous, Diffusion) or not gates:
                raise DrawError(f"{canvas.name}: a break at item {index} must follow a contact after a gate")
            if item is previous:
                raise DrawError(f"{canvas.name}: two breaks in a row at item {index}")
        else:
            raise DrawError(f"{canvas.name}: item {index} ({item!r}) is not a Gate, a Diffusion or BREAK")
        previous = item
    if len(gates) == 0:
        raise DrawError(f"{canvas.name}: a strip needs at least one gate")
    edge = canvas.rules.rules.licon_size / 2 + canvas.rules.rules.diff_encl_licon
    return Placed(gates, contacts, contacts[0][0] - edge, contacts[-1][0] + edge, neighbours)


def strip(canvas, sequence, x0, rails=("VSS", "VDD"), inner=False):
    """Both bands of a CMOS strip: diffusion, gates with their channel contacts, and li1 on every contact.

    Returns the placement so that the cell can route between the contacts. Each diffusion contact's
    li1 strip ends short of the gate pads; a crossing strip is drawn through the channel instead.
    inner: nfets on the upper edge of the n band and pfets on the lower edge of the p band, beside the
    gate contacts, which shortens the poly and the li1 of a strip of narrow devices.
    """
    rules, band = canvas.rules.rules, canvas.rules.band
    placed = place(canvas, sequence, x0)
    # the diffusion of a device of width w spans n_span(w) or p_span(w)
    if inner:
        n_span = lambda w: (band.n[1] - w, band.n[1])
        p_span = lambda w: (band.p[0], band.p[0] + w)
    else:
        n_span = lambda w: (band.n[0], band.n[0] + w)
        p_span = lambda w: (band.p[1] - w, band.p[1])
    segments, current = [], []
    for item in sequence:
        if item is BREAK:
            segments.append(current)
            current = []
        else:
            current.append(item)
    segments.append(current)

    # diffusion, one rectangle a gate, stepping at contact centres
    contact_x = [x for x, _ in placed.contacts]
    edge = rules.licon_size / 2 + rules.diff_encl_licon
    contact_index = 0
    for segment in segments:
        xs = contact_x[contact_index:contact_index + sum(isinstance(item, Diffusion) for item in segment)]
        contact_index += len(xs)
        gates_here = [item for item in segment if isinstance(item, Gate)]
        for position, gate in enumerate(gates_here):
            left = xs[position] - (edge if position == 0 else 0)
            right = xs[position + 1] + (edge if position == len(gates_here) - 1 else 0)
            canvas.box("diff", left, n_span(gate.wn)[0], right, n_span(gate.wn)[1])
            if gate.wp is None:
                continue
            # a p run that starts or ends beside an nfet alone needs its own diffusion end
            if position > 0 and gates_here[position - 1].wp is None:
                left -= edge
            if position < len(gates_here) - 1 and gates_here[position + 1].wp is None:
                right += edge
            canvas.box("diff", left, p_span(gate.wp)[0], right, p_span(gate.wp)[1])

    # gates
    y_contact = canvas.rules.channel.gate_contact_y
    size = rules.licon_size
    pad_x, pad_y = size + 2 * rules.poly_encl_licon, size + 2 * rules.poly_encl_licon_end
    li_pad_y = max(size + 2 * rules.li_encl_licon_end, rules.li_area / rules.li_width + 2 * canvas.rules.grid.manufacturing)
    li_pad_y = round(li_pad_y / (2 * canvas.rules.grid.manufacturing)) * 2 * canvas.rules.grid.manufacturing
    for x, gate in placed.gates:
        top = p_span(gate.wp)[1] + rules.poly_endcap if gate.wp is not None else y_contact + pad_y / 2
        canvas.box("poly", x - canvas.rules.gate.length / 2, n_span(gate.wn)[0] - rules.poly_endcap,
                   x + canvas.rules.gate.length / 2, top)
        if gate.contact:
            canvas.centred("poly", x, y_contact, pad_x, pad_y)
            canvas.centred("licon1", x, y_contact, size, size)
            canvas.centred("li1", x, y_contact, rules.li_width, li_pad_y)
    contacted = [x for x, gate in placed.gates if gate.contact]
    if contacted:
        reach = size / 2 + rules.npc_encl_licon
        canvas.box("npc", contacted[0] - reach, y_contact - reach, contacted[-1] + reach, y_contact + reach)

    # diffusion contacts
    li_pad_bottom = y_contact - li_pad_y / 2
    li_pad_top = y_contact + li_pad_y / 2
    n_top_li = li_pad_bottom - rules.li_space
    p_bottom_li = li_pad_top + rules.li_space
    vss_y, supply_y = canvas.rules.rail.contact_y
    supplies = rails[1] if isinstance(rails[1], tuple) else (rails[1],)
    step = canvas.rules.grid.manufacturing
    least_li = math.ceil(rules.li_area / rules.li_width / step) * step + step     # li.6, one grid step over
    for index, (x, contact) in enumerate(placed.contacts):
        wn = min(gate.wn for gate in placed.neighbours[index])
        p_widths = [gate.wp for gate in placed.neighbours[index] if gate.wp is not None]
        if contact.p and not p_widths:
            raise DrawError(f"{canvas.name}: p contact {index} ({contact.p}) has no pfet beside it")
        wp = min(p_widths, default=0.0)
        spans = {}
        if contact.n:
            cuts = cut_span(n_span(wn)[0] + rules.diff_encl_licon_end,
                            min(n_span(wn)[1] - rules.diff_encl_licon_end, n_top_li - rules.li_encl_licon_end),
                            size, rules.licon_space)
            if not cuts:
                raise DrawError(f"{canvas.name}: n contact {index} ({contact.n}) holds no licon")
            low = cuts[0][0] - rules.li_encl_licon_end
            if contact.n == rails[0]:
                low = min(low, vss_y - rules.mcon_size / 2)
            high = cuts[-1][1] + rules.li_encl_licon_end
            spans["n"] = [min(low, high - least_li), high, cuts]
        if contact.p:
            cuts = cut_span(max(p_span(wp)[0] + rules.diff_encl_licon_end, p_bottom_li + rules.li_encl_licon_end),
                            p_span(wp)[1] - rules.diff_encl_licon_end, size, rules.licon_space, from_high=True)
            if not cuts:
                raise DrawError(f"{canvas.name}: p contact {index} ({contact.p}) holds no licon")
            high = cuts[0][1] + rules.li_encl_licon_end
            if contact.p in supplies:
                high = max(high, supply_y + rules.mcon_size / 2)
            low = cuts[-1][0] - rules.li_encl_licon_end
            spans["p"] = [low, max(high, low + least_li), cuts]
        if contact.cross:
            if not (contact.n and contact.p and contact.n == contact.p):
                raise DrawError(f"{canvas.name}: contact {index} crosses the channel but its n and p nets differ")
        for side, (low, high, cuts) in spans.items():
            for cut_low, cut_high in cuts:
                canvas.box("licon1", x - size / 2, cut_low, x + size / 2, cut_high)
        if contact.cross:
            canvas.box("li1", x - rules.li_width / 2, spans["n"][0], x + rules.li_width / 2, spans["p"][1])
        else:
            for side, (low, high, _) in spans.items():
                canvas.box("li1", x - rules.li_width / 2, low, x + rules.li_width / 2, high)
        for side, (low, high, _) in spans.items():
            if (side == "n" and contact.n == rails[0]) or (side == "p" and contact.p in supplies):
                mcon(canvas, x, vss_y if side == "n" else supply_y)
        placed.li[index] = {side: (low, high) for side, (low, high, _) in spans.items()}
    placed.n_top_li, placed.p_bottom_li = n_top_li, p_bottom_li
    return placed


def contact_mcon(canvas, placed, index, side, y, along="x"):
    """An mcon on the li1 strip of one diffusion contact, growing the strip to cover it."""
    x, contact = placed.contacts[index]
    rules = canvas.rules.rules
    low, high = placed.li[index][side] if not contact.cross else (placed.li[index]["n"][0], placed.li[index]["p"][1])
    half = rules.mcon_size / 2
    if not contact.cross:
        limit_ok = (y + half <= placed.n_top_li + 1e-9) if side == "n" else (y - half >= placed.p_bottom_li - 1e-9)
        if not limit_ok:
            raise DrawError(f"{canvas.name}: mcon at y = {y} on contact {index} would reach the gate pads")
    if y - half < low or y + half > high:
        canvas.box("li1", x - rules.li_width / 2, min(low, y - half), x + rules.li_width / 2, max(high, y + half))
    return mcon(canvas, x, y, along)


def gate_mcon(canvas, x, along="y"):
    return mcon(canvas, x, canvas.rules.channel.gate_contact_y, along)


# STANDALONE DEVICES

def mosfet(kind, width, fingers=1, length=None, name=None, rules=None):
    """A fingered nfet_01v8 or pfet_01v8 on its own: shared diffusion, source and drain contacts on li1,
    one contacted poly pad a finger beside the diffusion, and a body tap labelled B."""
    rules = rules or rule_table.load()
    if kind not in ("nfet", "pfet"):
        raise DrawError(f"device kind {kind} is neither nfet nor pfet")
    if not isinstance(fingers, int) or fingers < 1:
        raise DrawError(f"{kind}: finger count {fingers!r} must be a whole number of at least 1")
    length = rules.gate.length if length is None else length
    if length < rules.rules.poly_width - 1e-9:
        raise DrawError(f"{kind}: gate length {length} um is under poly.1a ({rules.rules.poly_width} um)")
    if abs(length - rules.gate.length) > 1e-9:
        raise DrawError(f"{kind}: the slice template draws L = {rules.gate.length} um only, not {length} um")
    name = name or f"daslice_{kind}_w{round(width * 1000)}n_f{fingers}"
    canvas = Canvas(name, rules)
    check_width(canvas, kind, width)
    other = rules.gate.pfet_width[0] if kind == "nfet" else rules.gate.nfet_width[0]
    sequence = [Diffusion("S" if kind == "nfet" else None, "S" if kind == "pfet" else None)]
    for finger in range(fingers):
        wn, wp = (width, other) if kind == "nfet" else (other, width)
        sequence.append(Gate("G", wn, wp))
        net = "D" if finger % 2 == 0 else "S"
        sequence.append(Diffusion(net if kind == "nfet" else None, net if kind == "pfet" else None))
    # the strip draws both bands, so the other band and its poly are clipped away
    edge = rules.rules.licon_size / 2 + rules.rules.diff_encl_licon
    tap_x = (0.0, rules.tap.x[1] - rules.tap.x[0])
    placed = strip(canvas, sequence, tap_x[1] + rules.rules.difftap_space + edge, rails=("", ""))
    pad = rules.channel.gate_contact_y
    reach = rules.rules.licon_size / 2 + rules.rules.poly_encl_licon_end
    far = rules.row.height
    low, high = (-far, pad + reach) if kind == "nfet" else (pad - reach, 2 * far)
    window = db.Region(db.Box(canvas.dbu(-far), canvas.dbu(low), canvas.dbu(placed.right + far), canvas.dbu(high)))
    for layer in ("diff", "poly"):
        shapes = canvas.cell.shapes(canvas.index[layer])
        kept = db.Region(shapes) & window
        shapes.clear()
        shapes.insert(kept)

    # body tap beside the first finger
    tap_y = rules.tap.ptap_y if kind == "nfet" else rules.tap.ntap_y
    tap(canvas, "ptap" if kind == "nfet" else "ntap", *tap_x, *tap_y, (tap_y[0] + tap_y[1]) / 2)
    body = db.Region(canvas.cell.shapes(canvas.index["tap"])).merged()
    contact = rules.rules.licon_size / 2 + rules.rules.met1_encl_mcon_end
    middle = (tap_x[0] + tap_x[1]) / 2
    canvas.pin("B", "met1", middle - contact, tap_y[0], middle + contact, tap_y[1])

    diffusion = db.Region(canvas.cell.shapes(canvas.index["diff"])).merged()
    implant, other = ("nsdm", "psdm") if kind == "nfet" else ("psdm", "nsdm")
    enclosure = canvas.dbu(rules.rules.implant_encl_diff)
    canvas.cell.shapes(canvas.index[implant]).insert(diffusion.sized(enclosure))
    canvas.cell.shapes(canvas.index[other]).insert(body.sized(enclosure))
    if kind == "pfet":
        well = (diffusion + body).sized(canvas.dbu(rules.rules.nwell_encl_pdiff)).bbox()
        canvas.cell.shapes(canvas.index["nwell"]).insert(well)
    canvas.placed = placed
    return canvas
