import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

OURS = ["daslice_lsbuf_lh", "daslice_iso0"]
KIT = ["sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1", "sky130_fd_sc_hd__lpflow_inputiso0p_1",
       "sky130_fd_sc_hd__lpflow_isobufsrc_1"]
GAP_UM = 3.0
KIT_PREFIX = "sky130_fd_sc_hd__"
CAPTION_LAYER = (1000, 0)


def kit_library():
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
    return (pdk / "libs.ref" / "sky130_fd_sc_hd" / "gds" / "sky130_fd_sc_hd.gds",
            pdk / "libs.tech" / "klayout" / "tech" / "sky130A.lyp")


def side_by_side(sources):
    """An in-memory layout with each (name, GDS) in a row at the same scale; it is never written."""
    row = db.Layout()
    row.dbu = 0.001
    top = row.create_cell("boundary_cells")
    caption = row.layer(*CAPTION_LAYER)
    missing = []
    x = 0.0
    for name, gds in sources:
        source = db.Layout()
        if gds.is_file():
            source.read(str(gds))
        cell = source.cell(name) if gds.is_file() else None
        if cell is None:
            missing.append(f"{name} (not in {gds})")
            continue
        copy = row.create_cell(name)
        copy.copy_tree(cell)
        box = copy.dbbox()
        top.insert(db.DCellInstArray(copy.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        text = db.DText(name.removeprefix(KIT_PREFIX), db.DTrans(x, -0.8))
        text.size = 0.3
        top.shapes(caption).insert(text)
        x += box.width() + GAP_UM
    return row, top, missing


def render(row, top, layer_properties, out, width):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    index = view.show_layout(row, False)
    view.active_cellview().cell = top
    view.load_layer_props(str(layer_properties), index, True)
    view.max_hier()
    box = top.dbbox().enlarged(1.0, 1.0)
    height = round(width * box.height() / box.width())
    view.resize(width, height)
    view.zoom_box(box)
    view.save_image(str(out), width, height)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m daslice.picture")
    parser.add_argument("--gds", type=Path, default=Path("build/gds"), help="folder of our GDS")
    parser.add_argument("--out", type=Path, default=Path("build/pictures/boundary_cells.png"))
    parser.add_argument("--width", type=int, default=2400)
    args = parser.parse_args(argv)

    kit_gds, layer_properties = kit_library()
    sources = [(name, args.gds / f"{name}.gds") for name in OURS] + [(name, kit_gds) for name in KIT]
    row, top, missing = side_by_side(sources)
    args.out.parent.mkdir(parents=True, exist_ok=True)
    if len(missing) < len(sources):
        render(row, top, layer_properties, args.out, args.width)
        print(f"picture: {args.out}")
    for name in missing:
        print(f"picture: missing cell {name}", file=sys.stderr)
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
