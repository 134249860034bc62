import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)\s*$")

# the level shifter is sized where the series pfets conduct most, besides tt and ss
LEVEL_SHIFTER_DECK = "lsbuf_sizing"
LEVEL_SHIFTER_CORNERS = ("tt", "ss", "fs_cold", "tt_090")
LEVEL_SHIFTER_FIGURES = ("x_a_0_rise", "x_a_0_fall", "energy_a", "swing_loss")


class FigureError(ValueError):
    pass


def read(path):
    """Every 'name = number' line that a deck echoed; a log with none, or a figure that is no number, fails."""
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"{path}: no such log")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            figures[match[1]] = float(match[2])
        except ValueError:
            raise FigureError(f"{path}: figure {match[1]} is not a number: {match[2]!r}") from None
    if not figures:
        raise FigureError(f"{path}: the deck printed no figure")
    return figures


def mismatch(figures, output):
    """|tr - tf| / max(tr, tf) from the slowest rising and the slowest falling delay of one output."""
    rises = [value for name, value in figures.items() if name.startswith(f"{output}_") and name.endswith("_rise")]
    falls = [value for name, value in figures.items() if name.startswith(f"{output}_") and name.endswith("_fall")]
    if not rises or not falls:
        raise FigureError(f"no rising and falling delays of {output}")
    if min(rises + falls) <= 0:
        raise FigureError(f"{output} has a delay that is not positive")
    rise, fall = max(rises), max(falls)
    return rise, fall, abs(rise - fall) / max(rise, fall)


def paths(figures, output):
    """Rise/fall mismatch of one output for each input on its own, from delays named
    output_INPUT_SIDE_rise and _fall."""
    pattern = re.compile(rf"^{output}_([a-z0-9]+)_\d+_(rise|fall)$")
    inputs = sorted({match[1] for name in figures if (match := pattern.match(name))})
    if not inputs:
        raise FigureError(f"no delays of {output} by input")
    return {pin: mismatch(figures, f"{output}_{pin}") for pin in inputs}


def worst_path(figures, output):
    """The input whose path to the output has the larger mismatch, with its rise, fall and mismatch."""
    pin, values = max(paths(figures, output).items(), key=lambda item: item[1][2])
    return (pin, *values)


def carry_chain(figures, stages=8):
    """Per-stage carry delays, their slowest and their sum, for rising and for falling carry."""
    result = {}
    for edge in ("rise", "fall"):
        try:
            delays = [figures[f"carry_{edge}_stage{stage}"] for stage in range(1, stages + 1)]
        except KeyError as missing:
            raise FigureError(f"carry chain figure {missing} is missing") from None
        result[edge] = {"slowest": max(delays), "total": sum(delays)}
    return result


def corner_set(logs, deck=LEVEL_SHIFTER_DECK, corners=LEVEL_SHIFTER_CORNERS, names=LEVEL_SHIFTER_FIGURES):
    """The figures of each corner of one deck, from logs in folders named deck_corner. The deck must
    have exactly one log at each of its corners and none elsewhere, and every log all the figures named."""
    found = {}
    for log in map(Path, logs):
        run = log.parent.name
        if not run.startswith(f"{deck}_"):
            continue
        corner = run.removeprefix(f"{deck}_")
        if corner not in corners:
            raise FigureError(f"{log}: {deck} runs at {', '.join(corners)}, not at {corner}")
        if corner in found:
            raise FigureError(f"{log}: a second log of {deck} at {corner}")
        figures = read(log)
        missing = [name for name in names if name not in figures]
        if missing:
            raise FigureError(f"{log}: {deck} at {corner} printed no {', '.join(missing)}")
        found[corner] = figures
    absent = [corner for corner in corners if corner not in found]
    if absent:
        raise FigureError(f"no log of {deck} at {', '.join(absent)}; it runs at {', '.join(corners)}")
    return found


def report(logs):
    for log in map(Path, logs):
        figures = read(log)
        run = log.parent.name                  # one folder a run, named deck_corner
        if "carry_rise_stage1" in figures:
            for edge, values in carry_chain(figures).items():
                print(f"{run}: carry {edge} total {values['total'] * 1e12:.0f} ps, "
                      f"slowest stage {values['slowest'] * 1e12:.0f} ps")
        for output in ("cout", "s"):
            if any(name.startswith(f"{output}_") and name.endswith("_rise") for name in figures):
                rise, fall, worst = mismatch(figures, output)
                print(f"{run}: {output} slowest rise {rise * 1e12:.0f} ps, slowest fall {fall * 1e12:.0f} ps, "
                      f"mismatch {worst:.3f}")
        # the isolation cell is judged path by path, because pooling hides the faster path
        if any(name.startswith("x_") for name in figures):
            for pin, (rise, fall, worst) in paths(figures, "x").items():
                print(f"{run}: x from {pin} rise {rise * 1e12:.0f} ps, fall {fall * 1e12:.0f} ps, mismatch {worst:.3f}")
                if f"energy_{pin}" in figures:
                    print(f"{run}: x from {pin} energy per rise and fall {figures[f'energy_{pin}'] * 1e15:.1f} fJ")
            pin, rise, fall, worst = worst_path(figures, "x")
            print(f"{run}: x worst path from {pin}, mismatch {worst:.3f}")


def main(logs):
    try:
        report(logs)
        corner_set(logs)
    except FigureError as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
