from daslice.cells.slice import Slice
from daslice.devices import Diffusion, DrawError


def fingers(rules, width):
    """The most decoupling fingers that fit a cell of this width after its tap column."""
    edge = rules.rules.licon_size / 2 + rules.rules.diff_encl_licon
    start = rules.tap.x[1] + rules.rules.difftap_space + edge
    pitch = rules.gate.pitch
    count = int((width - rules.rules.nwell_encl_pdiff - edge - start - 2 * rules.gate.end + pitch + 1e-9) // pitch)
    return max(count, 0), start


def draw(rules=None, grids=4, supply="VDD"):
    """Decoupling capacitance for grids width steps of free row: nfets with the gate on the supply rail
    and both diffusions on VSS, after the usual tap column. A width too narrow for a finger gives a
    filler with rails, well and taps only."""
    cell = Slice("daslice_decap", rules, supply=supply)
    rules = cell.rules
    if not isinstance(grids, int) or grids < 1:
        raise DrawError(f"daslice_decap: width of {grids!r} grid steps must be a whole number of at least 1")
    width = round(grids * rules.grid.width, 3)
    if width < rules.tap.implant_x + rules.rules.implant_width - 1e-9:
        raise DrawError(f"daslice_decap: {width} um is too narrow for the tap column and its implant")
    count, start = fingers(rules, width)
    name = f"daslice_decap_{grids}" if count else f"daslice_fill_{grids}"
    cell.canvas.cell.name = cell.canvas.name = name
    if count:
        sequence = [Diffusion("VSS", None)]
        for _ in range(count):
            sequence += [cell.pull_down(supply, "MN1"), Diffusion("VSS", None)]
        cell.strip(sequence, x0=start)
        if cell.placed.right + rules.rules.nwell_encl_pdiff > width + 1e-9:
            raise DrawError(f"{name}: {count} fingers reach x = {cell.placed.right} um, past the {width} um cell")
    canvas = cell.finish(width=width)
    for index in range(count):
        cell.gate_to(index, rules.rail.contact_y[1])
    canvas.fingers = count
    return canvas
