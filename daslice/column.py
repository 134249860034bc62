import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from daslice import devices, lef
from daslice import rules as rule_table
from daslice.cells import GENERATORS, decap
from daslice.devices import Canvas

ROOT = Path(__file__).resolve().parent.parent
PREFIX = "daslice_rca8_"
BITS = 8
KINDS = ("afa4", "afa5", "afa6", "ama1", "loa")
NABS = range(0, 5)
EXACT = "daslice_cma"
SHIFTER = "daslice_lsbuf_lh"
ISOLATION = "daslice_iso0"
LEF_DIRECTIONS = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}


class ColumnError(ValueError):
    pass


# COLUMN KINDS

@dataclass(frozen=True)
class Column:
    kind: str | None               # approximate slice kind; None for the exact column
    nab: int                       # approximate low bits
    nominal: bool = False          # low rows on VDD, with no level shifter or isolation cell

    @property
    def name(self):
        if self.nab == 0:
            return f"{PREFIX}exact"
        return f"{PREFIX}{self.kind}_nab{self.nab}" + ("_nominal" if self.nominal else "")

    @property
    def dual(self):
        return self.nab > 0 and not self.nominal

    @property
    def low_cell(self):
        return f"daslice_{self.kind}" if self.nab else None

    @property
    def ports(self):
        """(name, direction) in the order of the schematic's port list."""
        bus = lambda base, direction: [(f"{base}[{bit}]", direction) for bit in range(BITS)]
        ports = bus("A", "I") + bus("B", "I") + [("CIN", "I")]
        ports += [("ISO", "I")] if self.dual else []
        ports += [("COUT", "O")] + bus("S", "O") + [("VDD", "B")]
        ports += [("VDDL", "B")] if self.dual else []
        return ports + [("VSS", "B")]


def column(kind, nab, nominal=False):
    if not isinstance(nab, int) or isinstance(nab, bool) or nab not in NABS:
        raise ColumnError(f"NAB {nab!r} is outside 0 to 4")
    if nab == 0:
        if nominal:
            raise ColumnError("the exact column has no approximate rows, so it has no single-supply variant")
        return Column(None, 0)
    if kind not in KINDS:
        raise ColumnError(f"unknown slice kind {kind!r}; the kinds are {', '.join(KINDS)}")
    return Column(kind, nab, bool(nominal))


def parse(name):
    if name == f"{PREFIX}exact":
        return Column(None, 0)
    found = re.fullmatch(rf"{PREFIX}(\w+?)_nab(\d+)(_nominal)?", name)
    if not found:
        raise ColumnError(f"{name} is not a column name ({PREFIX}exact or {PREFIX}KIND_nabN[_nominal])")
    return column(found[1], int(found[2]), bool(found[3]))


def library():
    """Every column that the library ships: the CI columns and the study columns."""
    columns = [Column(None, 0)]
    columns += [column(kind, nab) for kind in ("afa4", "afa5", "afa6") for nab in range(1, 5)]
    columns += [column(kind, 4) for kind in ("ama1", "loa")]
    columns += [column(kind, 4, nominal=True) for kind in KINDS]
    return columns


# CELLS

_DRAWN = {}                        # (cell, id of the rule table): (rule table, canvas)


def drawn(name, rules):
    """The generator's canvas of a library cell, drawn once for each rule table."""
    key = (name, id(rules))
    if key not in _DRAWN:
        # the table is kept with its canvas, so that its id cannot be taken by another table
        _DRAWN[key] = (rules, GENERATORS[name](rules))
    return _DRAWN[key][1]


def width_of(canvas):
    return round(canvas.shapes("prBoundary").bbox().width() * canvas.layout.dbu, 3)


def schematic(cell):
    path = ROOT / "cells" / cell / f"{cell}.cdl"
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ColumnError(f"{cell}: no schematic at {path.relative_to(ROOT)}") from None
    found = re.search(rf"^\.SUBCKT\s+{cell}\s+(.*)$", text, re.M | re.I)
    if not found:
        raise ColumnError(f"{cell}: {path.name} has no .SUBCKT {cell}")
    return text, found[1].split()


# ROWS

@dataclass
class Instance:
    name: str
    cell: str
    x: float
    nets: dict                     # cell port: column net
    grids: int = 0                 # width of a decoupling cell in width-grid steps


@dataclass
class Row:
    index: int
    role: str                      # low, boundary or high
    bit: int | None
    instances: list = field(default_factory=list)


def rows(col, rules):
    """Every row from the bottom, with its instances, their places and their nets."""
    grid = rules.grid.width
    widths = {name: width_of(drawn(name, rules)) for name in (EXACT, SHIFTER, ISOLATION)}
    low = col.low_cell
    if low:
        widths[low] = width_of(drawn(low, rules))
    width = widths[EXACT]
    if col.dual:
        width = max(width, round(widths[low] + widths[SHIFTER] + widths[ISOLATION], 3))
    elif low:
        width = max(width, widths[low])
    supply = "VDDL" if col.dual else "VDD"

    def fill(row, x0, x1, net):
        grids = round((x1 - x0) / grid)
        if grids:
            row.instances.append(Instance(f"Xfill{row.index}", fill_name(grids, rules), x0,
                                          {"VDD": net, "VSS": "VSS"}, grids))

    def boundary_cells(row, source, target, x0):
        shifted = f"{source}_shifted"
        row.instances.append(Instance(f"Xls_{source}", SHIFTER, x0,
                                      {"A": source, "X": shifted, "VDDL": "VDDL", "VDD": "VDD", "VSS": "VSS"}))
        row.instances.append(Instance(f"Xiso_{source}", ISOLATION, x0 + widths[SHIFTER],
                                      {"A": shifted, "ISO": "ISO", "X": target, "VDD": "VDD", "VSS": "VSS"}))

    result, carry = [], "CIN"
    for bit in range(BITS):
        if bit == col.nab and col.dual:
            row = Row(len(result), "boundary", None)
            fill(row, 0.0, widths[low], "VDDL")
            boundary_cells(row, carry, f"{carry}_isolated", widths[low])
            carry = f"{carry}_isolated"
            result.append(row)
        approximate = bit < col.nab
        cell = low if approximate else EXACT
        row = Row(len(result), "low" if approximate else "high", bit)
        ports = schematic(cell)[1]
        cout = "COUT" if bit == BITS - 1 else f"c{bit}"
        total = f"s{bit}" if approximate and col.dual else f"S[{bit}]"
        nets = {"A": f"A[{bit}]", "B": f"B[{bit}]", "COUT": cout, "S": total,
                "VDD": supply if approximate else "VDD", "VSS": "VSS"}
        if "CIN" in ports:
            nets["CIN"] = carry
        row.instances.append(Instance(f"Xbit{bit}", cell, 0.0, nets))
        if approximate and col.dual:
            boundary_cells(row, total, f"S[{bit}]", widths[low])
        else:
            fill(row, widths[cell], width, "VDD")
        carry = cout
        result.append(row)
    return result, width


def fill_name(grids, rules):
    return f"daslice_decap_{grids}" if decap.fingers(rules, round(grids * rules.grid.width, 3))[0] else \
        f"daslice_fill_{grids}"


# SCHEMATIC AND MODEL

def cdl(col, rules):
    layout, _ = rows(col, rules)
    lines = [f"* 8-bit ripple-carry adder {col.name}. Written by python -m daslice.column from the "
             "cells' schematics in cells/; do not edit.",
             f".SUBCKT {col.name} " + " ".join(name for name, _ in col.ports),
             "*.PININFO " + " ".join(f"{name}:{direction}" for name, direction in col.ports)]
    used = {}
    for row in layout:
        lines.append("")
        lines.append(f"* ROW {row.index}, " + (f"BIT {row.bit}" if row.bit is not None else "BOUNDARY"))
        for instance in row.instances:
            if instance.grids:
                ports = ["VDD", "VSS"]
                used[instance.cell] = decap_cdl(instance.cell, instance.grids, rules)
            else:
                text, ports = schematic(instance.cell)
                used[instance.cell] = text.strip()
            lines.append(f"{instance.name} " + " ".join(instance.nets[port] for port in ports) + f" {instance.cell}")
    lines.append(f".ENDS {col.name}")
    for cell in sorted(used):
        lines += ["", used[cell]]
    return "\n".join(lines) + "\n"


def decap_cdl(name, grids, rules):
    count = decap.fingers(rules, round(grids * rules.grid.width, 3))[0]
    width = rules.size["daslice_decap"]["MN1"]
    lines = [f"* {'Decoupling' if count else 'Filler'}, {grids} width steps",
             f".SUBCKT {name} VDD VSS", "*.PININFO VDD:B VSS:B"]
    lines += [f"XMN{index + 1} VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 w={width:.2f} l={rules.gate.length:.2f}"
              for index in range(count)]
    return "\n".join(lines + [f".ENDS {name}"])


def verilog(col, rules):
    layout, _ = rows(col, rules)
    kind = "exact" if col.nab == 0 else f"{col.kind.upper()} in the {col.nab} low bits"
    lines = [f"// 8-bit ripple-carry adder, {kind}. Written by python -m daslice.column; do not edit.",
             "`timescale 1ns / 1ps", "`default_nettype none", "", f"module {col.name} ("]
    power = [name for name, direction in col.ports if direction == "B"]
    lines.append("`ifdef USE_POWER_PINS")
    lines += [f"    inout  wire {name}," for name in power]
    lines.append("`endif")
    signals, seen = [], set()
    for name, direction in col.ports:
        base = name.split("[")[0]
        if direction == "B" or base in seen:
            continue
        seen.add(base)
        vector = f" [{BITS - 1}:0]" if "[" in name else ""
        signals.append(f"    {'input ' if direction == 'I' else 'output'} wire{vector} {base}")
    lines += [line + "," for line in signals[:-1]] + [signals[-1], ");"]

    nets = {net for row in layout for instance in row.instances if not instance.grids
            for net in instance.nets.values()}
    nets = sorted(nets - {name for name, _ in col.ports}, key=_natural)
    lines += [f"    wire {net};" for net in nets]
    lines.append("")
    for row in layout:
        for instance in row.instances:
            if instance.grids:
                continue
            ports = schematic(instance.cell)[1]
            supplies = [port for port in ports if port in ("VDD", "VDDL", "VSS")]
            signals = [port for port in ports if port not in supplies]
            lines.append(f"    {instance.cell} {instance.name[1:]} (")
            lines.append("`ifdef USE_POWER_PINS")
            lines.append("        " + ", ".join(f".{port}({instance.nets[port]})" for port in supplies) + ",")
            lines.append("`endif")
            lines.append("        " + ", ".join(f".{port}({instance.nets[port]})" for port in signals))
            lines.append("    );")
    lines += ["endmodule", "", "`default_nettype wire", ""]
    return "\n".join(lines)


def _natural(text):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", text)]


# LAYOUT

def draw(col, rules=None):
    rules = rules or rule_table.load()
    layout, width = rows(col, rules)
    canvas = Canvas(col.name, rules)
    height = rules.row.height
    total = round(len(layout) * height, 3)
    canvas.box("prBoundary", 0.0, 0.0, width, total)
    copies = {}

    def place(name, x, y, grids=0, supply="VDD"):
        if name not in copies:
            source = decap.draw(rules, grids, supply) if grids else drawn(name, rules)
            target = canvas.layout.create_cell(name)
            target.copy_tree(source.cell)
            # nets of a cell take their names from the column's labels alone
            for layer in canvas.pin_index.values():
                target.shapes(layer[1]).clear()
            copies[name] = (target, source)
        target, source = copies[name]
        canvas.cell.insert(db.CellInstArray(target.cell_index(), db.Trans(canvas.dbu(x), canvas.dbu(y))))
        return source

    sources = {}
    for row in layout:
        y = round(row.index * height, 3)
        for instance in row.instances:
            sources[row.index, instance.name] = place(instance.cell, instance.x, y, instance.grids,
                                                      instance.nets.get("VDD", "VDD"))
    straps = strap_places(col, rules, layout)

    # pins of the bit rows, taken from the cells' own pin shapes
    def cell_pin(row, instance, port):
        source = sources[row.index, instance.name]
        (x0, y0, x1, y1), = [box for net, _, box in source.pins if net == port]
        y = row.index * height
        return round(instance.x + x0, 3), round(y + y0, 3), round(instance.x + x1, 3), round(y + y1, 3)

    for row in layout:
        y = round(row.index * height, 3)
        if row.role == "boundary":
            boundary_routing(canvas, rules, row, y)
            continue
        bit_cell = row.instances[0]
        for port in ("A", "B"):
            canvas.pin(f"{port}[{row.bit}]", "met3", *cell_pin(row, bit_cell, port))
        if row.role == "low" and col.dual:
            isolation = next(instance for instance in row.instances if instance.cell == ISOLATION)
            canvas.pin(f"S[{row.bit}]", "met3", *cell_pin(row, isolation, "X"))
        else:
            x0, y0, x1, y1 = cell_pin(row, bit_cell, "S")
            canvas.pin(f"S[{row.bit}]", "met3", x0, y0, width, y1)

    first = layout[0]
    half = rules.carry.width / 2
    reach = rules.met2.cin_y[1]
    canvas.pin("CIN", "met2", rules.carry.track_x - half, 0.0, rules.carry.track_x + half, reach)
    canvas.pin("COUT", "met2", rules.carry.track_x - half, total - reach, rules.carry.track_x + half, total)
    if col.dual:
        isolation = next(instance for instance in first.instances if instance.cell == ISOLATION)
        iso = cell_pin(first, isolation, "ISO")
        canvas.pin("ISO", "met2", iso[0], 0.0, iso[2], reach)

    # straps and via stacks, each rail to its own strap only
    for net, x, rails in straps:
        canvas.pin(net, rules.strap.layer, x - rules.strap.width / 2, 0.0, x + rules.strap.width / 2, total)
        for row_index, side in rails:
            devices.via_stack(canvas, x, round(row_index * height + rules.met3.kept[side], 3))
    canvas.width, canvas.height, canvas.rows = width, total, layout
    return canvas


def strap_places(col, rules, layout):
    """(net, strap centre, [(row, 0 for the VSS rail or 1 for the supply rail)]) of every strap."""
    everyone = range(len(layout))
    straps = [("VSS", rules.strap.vss_x, [(index, 0) for index in everyone])]
    if not col.dual:
        return straps + [("VDD", rules.strap.low_x, [(index, 1) for index in everyone])]
    shifter = next(instance for instance in layout[0].instances if instance.cell == SHIFTER)
    vdd_start = next(box[0] for net, _, box in drawn(SHIFTER, rules).pins if net == "VDD")
    vdd_x = round(shifter.x + vdd_start + rules.strap.vdd_inset, 3)
    split = [row.index for row in layout if row.role != "high"]
    return straps + [("VDDL", rules.strap.low_x, [(index, 1) for index in split]),
                     ("VDD", vdd_x, [(index, 1) for index in everyone])]


def boundary_routing(canvas, rules, row, y):
    """The carry out of the top low row into the level shifter, and back from the isolation cell to
    the carry track at the top edge, on the met3 tracks that no bit uses in this row."""
    track = [round(y + value, 3) for value in rules.met3.tracks]
    carry, jog = rules.carry.track_x, rules.column.carry_jog_x
    shifter = next(instance for instance in row.instances if instance.cell == SHIFTER)
    isolation = next(instance for instance in row.instances if instance.cell == ISOLATION)
    top = round(y + rules.row.height, 3)
    met2, met3 = rules.rules.met2_width, rules.met3.width

    # up from the low rows on the carry track, along the A track, up the jog to the S track and the shifter
    canvas.wire("met2", (carry, y), (carry, track[0]), met2)
    devices.via2(canvas, carry, track[0])
    canvas.wire("met3", (carry, track[0]), (jog, track[0]), met3)
    devices.via2(canvas, jog, track[0])
    canvas.wire("met2", (jog, track[0]), (jog, track[2]), met2)
    devices.via2(canvas, jog, track[2])
    canvas.wire("met3", (jog, track[2]), (shifter.x, track[2]), met3)

    # from the isolation cell's X riser back along the B track to the carry track, and up to the top edge
    riser = round(isolation.x + drawn(ISOLATION, rules).x_riser, 3)
    devices.via2(canvas, riser, track[1])
    canvas.wire("met3", (riser, track[1]), (carry, track[1]), met3)
    devices.via2(canvas, carry, track[1])
    canvas.wire("met2", (carry, track[1]), (carry, top), met2)
    # as wide as the carry pin of the slice above, which it meets at the edge
    canvas.box("met2", carry - rules.carry.width / 2, top - rules.met2.cin_y[1], carry + rules.carry.width / 2, top)


# VIEWS

def write(col, out, rules=None):
    """GDS, LEF, CDL and Verilog of one column under out/gds, out/lef and out/columns."""
    rules = rules or rule_table.load()
    canvas = draw(col, rules)
    paths = {"gds": out / "gds" / f"{col.name}.gds", "lef": out / "lef" / f"{col.name}.lef",
             "cdl": out / "columns" / f"{col.name}.cdl", "v": out / "columns" / f"{col.name}.v"}
    for path in paths.values():
        path.parent.mkdir(parents=True, exist_ok=True)
    canvas.write(paths["gds"])
    directions = {name: LEF_DIRECTIONS[code] for name, code in col.ports}
    paths["lef"].write_text(lef.write(canvas, directions=directions, generator="python -m daslice.column",
                                      covered=lef.METALS[:-1]))
    paths["cdl"].write_text(cdl(col, rules))
    paths["v"].write_text(verilog(col, rules))
    return canvas, paths


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m daslice.column")
    parser.add_argument("--out", type=Path, required=True, help="build folder: gds/, lef/ and columns/ under it")
    parser.add_argument("columns", nargs="*", help="column names; default every column the library ships")
    args = parser.parse_args(argv)
    try:
        columns = [parse(name) for name in args.columns] or library()
    except ColumnError as error:
        parser.error(str(error))
    rules = rule_table.load()
    for col in columns:
        canvas, paths = write(col, args.out, rules)
        print(f"column {col.name}: {canvas.width:.2f} x {canvas.height:.2f} um, {len(canvas.rows)} rows, "
              f"{paths['gds'].parent}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
