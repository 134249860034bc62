import re
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
DIRECTIONS = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}
SUPPLIES = {"VDD": "POWER", "VDDL": "POWER", "VSS": "GROUND"}
METALS = ("li1", "met1", "met2", "met3", "met4")


class LefError(ValueError):
    pass


def pin_directions(cell, cdl=None):
    """Directions from the *.PININFO line of the cell's hand-written CDL."""
    cdl = Path(cdl) if cdl else ROOT / "cells" / cell / f"{cell}.cdl"
    try:
        text = cdl.read_text()
    except FileNotFoundError:
        raise LefError(f"{cell}: no schematic at {cdl}") from None
    found = re.search(rf"^\.SUBCKT\s+{cell}\s.*?\n\*\.PININFO\s+(.*)$", text, re.M | re.I)
    if not found:
        raise LefError(f"{cell}: {cdl.name} has no *.PININFO line after .SUBCKT {cell}")
    directions = {}
    for word in found[1].split():
        name, _, code = word.partition(":")
        if code not in DIRECTIONS:
            raise LefError(f"{cell}: pin {name} has direction code {code!r}, not one of I, O, B")
        directions[name] = DIRECTIONS[code]
    return directions


def _rects(region, dbu):
    for box in region.merged().decompose_trapezoids_to_region().each():
        box = box.bbox()
        yield box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu


def _rect(values):
    return "RECT " + " ".join(f"{value:.3f}" for value in values) + " ;"


def write(canvas):
    """LEF of one block: its size, each pin on its own metal, and OBS over every other metal shape."""
    cell, layout, dbu = canvas.cell, canvas.layout, canvas.layout.dbu
    directions = pin_directions(canvas.name)
    boundary = db.Region(cell.begin_shapes_rec(canvas.index["prBoundary"])).bbox()
    if boundary.empty():
        raise LefError(f"{canvas.name}: no prBoundary to take the size from")

    pins = {}
    for net, layer, box in canvas.pins:
        pins.setdefault(net, []).append((layer, box))
    missing = sorted(set(directions) - set(pins))
    extra = sorted(set(pins) - set(directions))
    if missing or extra:
        raise LefError(f"{canvas.name}: pins drawn and schematic ports differ (no shape for {missing}, "
                       f"not in the schematic {extra})")

    lines = [
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        f"MACRO {canvas.name}",
        "  CLASS BLOCK ;",
        f"  FOREIGN {canvas.name} ;",
        "  ORIGIN 0.000 0.000 ;",
        f"  SIZE {boundary.width() * dbu:.3f} BY {boundary.height() * dbu:.3f} ;",
    ]
    for net in directions:
        lines += [f"  PIN {net}", f"    DIRECTION {directions[net]} ;", f"    USE {SUPPLIES.get(net, 'SIGNAL')} ;",
                  "    PORT"]
        for layer, box in pins[net]:
            lines += [f"      LAYER {layer} ;", f"        {_rect(box)}"]
        lines += ["    END", f"  END {net}"]

    lines.append("  OBS")
    for layer in METALS:
        drawn = db.Region(cell.begin_shapes_rec(canvas.index[layer]))
        pinned = db.Region()
        for net, pin_layer, box in canvas.pins:
            if pin_layer == layer:
                pinned.insert(db.Box(*(canvas.dbu(value) for value in box)))
        rest = drawn - pinned
        if rest.is_empty():
            continue
        lines.append(f"    LAYER {layer} ;")
        lines += [f"      {_rect(box)}" for box in _rects(rest, dbu)]
    lines += ["  END", f"END {canvas.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)
