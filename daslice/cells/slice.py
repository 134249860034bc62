import math

import klayout.db as db

from daslice import devices
from daslice.devices import Canvas, DrawError


class Slice:
    """A slice on the template: rails, well, implants and taps around one transistor strip."""

    def __init__(self, name, rules=None, supply="VDD"):
        self.canvas = Canvas(name, rules)
        self.rules = self.canvas.rules
        self.supply = supply
        self.size = self.rules.size.get(name)
        if self.size is None:
            raise DrawError(f"{name}: the rule table has no [size.{name}] section")
        self.placed = None

    def width(self, device):
        try:
            return self.size[device]
        except KeyError:
            raise DrawError(f"{self.canvas.name}: the rule table gives no width for device {device}") from None

    def gate(self, net, nfet, pfet):
        return devices.Gate(net, self.width(nfet), self.width(pfet))

    def pull_down(self, net, nfet):
        """An nfet with nothing above it in the p band."""
        return devices.Gate(net, self.width(nfet), None)

    def strip(self, sequence, supplies=None, x0=None, inner=False):
        supplies = supplies or self.supply
        x0 = self.rules.carry.track_x if x0 is None else x0
        self.placed = devices.strip(self.canvas, sequence, x0, rails=("VSS", supplies), inner=inner)
        return self.placed

    def x(self, kind, index):
        return (self.placed.gates if kind == "g" else self.placed.contacts)[index][0]

    def finish(self, segments=None, ntaps=(), width=None):
        """Rails, wells, implants and taps around the strip.

        segments: (x0, x1, supply) spans of the top rail, each over its own n well; None is the cell's
        right edge, and the default is one span of the cell's supply. ntaps: (x0, x1, supply) taps in the
        p band for wells that the tap column at the left end does not reach. width: a cell wider than its
        strip needs, or one with no strip.
        """
        canvas, rules = self.canvas, self.rules
        grid = rules.grid.width
        if width is None:
            width = math.ceil((self.placed.right + rules.rules.nwell_encl_pdiff) / grid - 1e-9) * grid
        self.cell_width = width = round(width, 3)
        height = rules.row.height
        segments = [(x0, width if x1 is None else x1, net) for x0, x1, net in (segments or [(0.0, None, self.supply)])]

        canvas.pin("VSS", "met1", 0.0, rules.rail.vss[0], width, rules.rail.vss[1])
        for x0, x1, net in segments:
            canvas.pin(net, "met1", x0, rules.rail.supply[0], x1, rules.rail.supply[1])
            canvas.box("nwell", x0, rules.band.nwell_bottom, x1, height)

        # implants: the tap column is the opposite of the bands, and the nsdm under the ptap island
        # keeps stacked rows free of implant corners that touch
        island = rules.tap.implant_x
        reach = rules.rules.implant_encl_diff
        canvas.box("nsdm", island, 0.0, width, rules.band.implant_edge)
        canvas.box("nsdm", 0.0, 0.0, island, rules.tap.ptap_island[0])
        psdm = db.Region(db.Box(canvas.dbu(island), canvas.dbu(rules.band.implant_edge), canvas.dbu(width), canvas.dbu(height)))
        for x0, x1, net in ntaps:
            canvas.box("nsdm", x0 - reach, rules.tap.ntap_island[0], x1 + reach, rules.tap.ntap_island[1])
            psdm -= db.Region(db.Box(canvas.dbu(x0 - reach), canvas.dbu(rules.tap.ntap_island[0]),
                                     canvas.dbu(x1 + reach), canvas.dbu(rules.tap.ntap_island[1])))
        canvas.cell.shapes(canvas.index["psdm"]).insert(psdm)
        canvas.box("psdm", 0.0, rules.tap.ptap_island[0], island, rules.tap.ptap_island[1])
        canvas.box("nsdm", 0.0, rules.tap.ntap_island[0], island, rules.tap.ntap_island[1])
        vss_y, supply_y = rules.rail.contact_y
        devices.tap(canvas, "ptap", *rules.tap.x, *rules.tap.ptap_y, vss_y)
        devices.tap(canvas, "ntap", *rules.tap.x, *rules.tap.ntap_y, supply_y)
        for x0, x1, net in ntaps:
            devices.tap(canvas, "ntap", x0, x1, *rules.tap.ntap_y, supply_y)
        canvas.box("prBoundary", 0.0, 0.0, width, height)
        return canvas

    # ROUTING HELPERS

    def met3_track(self, net, track, x0, x1):
        y = self.rules.met3.tracks[track]
        half = self.rules.met3.width / 2
        self.canvas.pin(net, "met3", x0, y - half, x1, y + half)

    def gate_input(self, index, track):
        """A gate driven from a met3 pin track: mcon, via and via2 stacked over the gate pad."""
        canvas, rules = self.canvas, self.rules
        x = self.x("g", index)
        y_gate = rules.channel.gate_contact_y
        y_pin = rules.met3.tracks[track]
        devices.gate_mcon(canvas, x, along="y")
        devices.via1(canvas, x, y_gate)
        devices.via2(canvas, x, y_pin)
        pad = rules.rules.via2_size / 2 + rules.rules.met2_encl_via2
        reach = rules.rules.via2_size / 2 + rules.rules.met2_encl_via2_end
        via_reach = rules.rules.via_size / 2 + rules.rules.met2_encl_via_end
        low = min(y_pin - reach, y_gate - via_reach)
        high = max(y_pin + reach, y_gate + via_reach)
        canvas.box("met2", x - pad, low, x + pad, high)

    def join(self, first, second, side, y):
        """Two diffusion contacts of one band joined on met1 at height y."""
        devices.contact_mcon(self.canvas, self.placed, first, side, y)
        devices.contact_mcon(self.canvas, self.placed, second, side, y)
        self.canvas.wire("met1", (self.x("s", first), y), (self.x("s", second), y), self.rules.rules.met1_width)

    def gate_to(self, index, y):
        """A gate's contact, with a met1 wire from its pad to height y."""
        x = self.x("g", index)
        devices.gate_mcon(self.canvas, x)
        self.canvas.wire("met1", (x, self.rules.channel.gate_contact_y), (x, y), self.rules.rules.met1_width)

    def carry_in(self, gates):
        """CIN from the carry track at the bottom edge, low across the cell on met2, with a stub up to
        each gate that takes it."""
        rules = self.rules
        half = rules.carry.width / 2
        self.canvas.pin("CIN", "met2", rules.carry.track_x - half, 0.0, rules.carry.track_x + half, rules.met2.cin_y[1])
        self.low_met2(rules.carry.track_x - half, gates)

    def low_met2(self, x0, gates):
        """A met2 run on the low track from x0 to the last of the gates, with a stub up to each."""
        canvas, rules = self.canvas, self.rules
        width = rules.rules.met2_width
        low, high = rules.met2.cin_y
        gate_y = rules.channel.gate_contact_y
        canvas.box("met2", x0, low, max(self.x("g", index) for index in gates) + width / 2, high)
        for index in gates:
            x = self.x("g", index)
            devices.gate_mcon(canvas, x)
            devices.via1(canvas, x, gate_y)
            canvas.wire("met2", (x, (low + high) / 2), (x, gate_y), width)

    def inputs(self, a_gates, b_gates):
        """A and B from their met3 pin tracks at the left edge down to every gate that takes them."""
        for net, track, gates in (("A", 0, a_gates), ("B", 1, b_gates)):
            for index in gates:
                self.gate_input(index, track)
            self.met3_track(net, track, 0.0, max(self.x("g", index) for index in gates) + self.rules.met3.width / 2)

    def carry_out(self, contact, y):
        """COUT from a crossing contact up the carry track to the top edge."""
        canvas, rules = self.canvas, self.rules
        x = self.x("s", contact)
        if abs(x - rules.carry.track_x) > 1e-9:
            raise DrawError(f"{canvas.name}: COUT contact is at x = {x}, off the carry track")
        devices.contact_mcon(canvas, self.placed, contact, "p", y, along="y")
        devices.via1(canvas, x, y)
        half = rules.carry.width / 2
        bottom = y - rules.rules.via_size / 2 - rules.rules.met2_encl_via_end
        canvas.pin("COUT", "met2", x - half, bottom, x + half, rules.row.height)

    def sum_out(self, contact, side, y_mcon, net="S"):
        """S (or another output) from a contact's li1 up to met3 track 2 at the right edge."""
        canvas, rules = self.canvas, self.rules
        x = self.x("s", contact)
        y_pin = rules.met3.tracks[2]
        devices.contact_mcon(canvas, self.placed, contact, side, y_mcon, along="y")
        if abs(y_mcon - y_pin) > 1e-9:
            canvas.wire("met1", (x, y_mcon), (x, y_pin), rules.rules.met1_width)
        devices.via1(canvas, x, y_pin)
        devices.via2(canvas, x, y_pin)
        self.output_track(net, x)

    def output_track(self, net, x):
        """Met3 track 2 from a via at x to the right edge, long enough for m3.6 however close x is."""
        rules = self.rules
        step = rules.grid.manufacturing
        span = math.ceil(rules.rules.met3_area / rules.met3.width / step) * step + step
        start = min(x - rules.met3.width / 2, self.cell_width - span)
        self.met3_track(net, 2, round(round(start / step) * step, 3), self.cell_width)
