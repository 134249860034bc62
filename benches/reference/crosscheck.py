#!/usr/bin/env python3
import argparse
import importlib.util
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(HERE))

from daslice import reference as references  # noqa: E402
from sta import TABLE as STA_TABLE  # noqa: E402
from sta import StaError, read_table  # noqa: E402

# the comparison table's own reader, loaded under its own name beside the column bench's results module
_spec = importlib.util.spec_from_file_location("reference_results", HERE / "results.py")
comparison = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(comparison)

RESULTS = comparison.TABLE
CORNER = "tt_025C_1v80"
FIGURES = ("ref_settle_ps", "ref_energy_fj")

# BANDS OF BENCH OVER STA
# STA works on the Liberty's tables and the flow's SPEF of the routing, the bench on the transistors of Magic's
# extraction of the whole GDS driven by ideal ramps. Where a bench vector runs STA's path from its input alone
# (exact, ama1), the bench read 0.95 and 1.01 of STA at aac58a8, so the two models agree within a few percent.
# The settling delay reads short of STA, because STA adds the SDC's buf_4 at the port and takes its slowest path
# whether a bench vector runs it or not (afa6 read 0.88, and no vector runs its B[0] to COUT), and the upper
# edge lies close enough above ama1's 1.01 that a rise taken for a fall leaves the band on afa4, afa5, ama1 and loa.
SETTLE_BAND = (0.85, 1.03)
# The energy reads above report_power, because report_power has the zero-delay activity of the functional
# models, one toggle per net and addition at most, while the bench also draws every glitch from VDD, and the
# bench read 1.14 to 1.21 of it.
ENERGY_BAND = (1.05, 1.35)


class CrosscheckError(Exception):
    pass


@dataclass(frozen=True)
class Comparison:
    reference: str
    figure: str                    # settle or energy
    bench: float
    sta: float
    low: float
    high: float

    @property
    def ratio(self):
        return self.bench / self.sta

    @property
    def inside(self):
        return self.low <= self.ratio <= self.high


def read_results(path=RESULTS, corner=CORNER):
    """{reference: {figure: value}} of the bench's results at one corner, from the comparison table as its own
    reader takes it. A table that the reader refuses, a reference without a row at the corner, or a figure that
    is not positive fails."""
    try:
        rows, _ = comparison.read_table(path)
        found = {name: {figure: comparison.figure(rows, name, corner, figure) for figure in FIGURES}
                 for name in references.REFERENCES}
    except comparison.ResultsError as error:
        raise CrosscheckError(str(error)) from None
    for name, values in found.items():
        for figure, value in values.items():
            if value <= 0:
                raise CrosscheckError(f"{name}: {figure} {value:g} at {corner} is not a figure")
    return found


def compare(sta_rows, bench, settle_band=SETTLE_BAND, energy_band=ENERGY_BAND):
    """Both comparisons of every reference, in the order of daslice.reference."""
    result = []
    for name in references.REFERENCES:
        if name not in sta_rows or name not in bench:
            raise CrosscheckError(f"{name} is missing from {'the STA table' if name not in sta_rows else 'the bench'}")
        result.append(Comparison(name, "settle", bench[name]["ref_settle_ps"], sta_rows[name]["sta_worst_ps"],
                                 *settle_band))
        result.append(Comparison(name, "energy", bench[name]["ref_energy_fj"], sta_rows[name]["power_energy_fj"],
                                 *energy_band))
    return result


def report(comparisons, sta_rows):
    lines = []
    for item in comparisons:
        row = sta_rows[item.reference]
        what = (f"STA {item.sta:.1f} ps ({row['start']} to {row['end']}, {row['edge']})" if item.figure == "settle"
                else f"report_power {item.sta:.1f} fJ")
        unit = "ps" if item.figure == "settle" else "fJ"
        lines.append(f"{'ok' if item.inside else 'outside'}: {item.reference} {item.figure}: bench "
                     f"{item.bench:.1f} {unit} against {what}, ratio {item.ratio:.3f}, band "
                     f"{item.low:.2f} to {item.high:.2f}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 benches/reference/crosscheck.py")
    parser.add_argument("--sta", type=Path, default=STA_TABLE)
    parser.add_argument("--results", type=Path, default=RESULTS)
    args = parser.parse_args(argv)
    try:
        sta_rows, _ = read_table(args.sta)
        comparisons = compare(sta_rows, read_results(args.results))
    except (StaError, CrosscheckError) as error:
        print(f"crosscheck: {error}", file=sys.stderr)
        return 1
    lines = report(comparisons, sta_rows)
    print("\n".join(lines))
    outside = sum(not item.inside for item in comparisons)
    if outside:
        print(f"crosscheck: {outside} of {len(comparisons)} ratios outside their band", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
