import argparse
import os
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from daslice.column import PREFIX as COLUMN_PREFIX

from . import cells as cell_views
from . import config, deck, liberty, measure
from .config import ROOT, ConfigError
from .deck import DeckError
from .measure import MeasureError

GENERATOR = "python -m daslice.characterize (make lib)"
ROLES = {
    "daslice_lsbuf_lh": ("level_shifter", {"A": "level_shifter_data_pin"}),
    "daslice_iso0": ("isolation", {"A": "isolation_cell_data_pin", "ISO": "isolation_cell_enable_pin"}),
}
NGSPICE_ERROR = re.compile(r"^\s*(error|fatal)\b|singular matrix|timestep too small", re.IGNORECASE | re.MULTILINE)


class RunError(Exception):
    pass


def area(name, root=ROOT):
    lef = root / "lef" / f"{name}.lef"
    try:
        match = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", lef.read_text(), re.MULTILINE)
    except FileNotFoundError:
        raise ConfigError(f"{name}: {lef} is missing") from None
    if not match:
        raise ConfigError(f"{lef}: no SIZE line")
    return float(match.group(1)) * float(match.group(2))


def supplies_of(cell, corner, library):
    supplies = {}
    for power in cell.powers:
        supplies[power] = corner.vdd if power == "VDD" else corner.value(library.bias[cell.name].get(power, "vdd"))
    return supplies


def swings_of(cell, corner, library):
    swings = {}
    for name in cell.inputs:
        low, high = library.levels[cell.name].get(name, [0, "vdd"])
        if corner.value(low) != 0:
            raise ConfigError(f"{cell.name}: input {name} must swing from 0 V")
        swings[name] = corner.value(high)
    return swings


def run_ngspice(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(deck.SPICEINIT)
    (folder / "deck.sp").write_text(text)
    for stale in [*folder.glob("data*.txt"), folder / "run.log"]:
        stale.unlink(missing_ok=True)
    completed = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    log = completed.stdout + completed.stderr
    (folder / "run.log").write_text(log)
    if completed.returncode != 0:
        raise RunError(f"{folder}: ngspice exited with {completed.returncode}")
    bad = NGSPICE_ERROR.search(log)
    if bad:
        raise RunError(f"{folder}: ngspice says '{bad.group(0).strip()}' (run.log)")
    return log


def signal_levels(cell, supplies, swings):
    """voltage_map name and volts of each input that swings to other than its power pin."""
    levels = {}
    for name in cell.inputs:
        if related_power(cell, name) == "VDD" and abs(swings[name] - supplies["VDD"]) > 1e-9:
            levels[name] = ("VDDH", swings[name])
    return levels


def related_power(cell, name):
    return "VDDL" if ROLES.get(cell.name, ("",))[0] == "level_shifter" else "VDD"


def mean(values):
    return sum(values) / len(values)


def submit_cell(cell, corner, library, netlists, work, pool):
    """Starts the leakage run and one run per input pin; returns a function that measures them."""
    netlist = netlists / f"{cell.name}.spice"
    if not netlist.is_file():
        raise ConfigError(f"{cell.name}: no extracted netlist {netlist}; run signoff extract first")
    supplies = supplies_of(cell, corner, library)
    swings = swings_of(cell, corner, library)
    folder = work / corner.name / cell.name
    leakage_job = pool.submit(run_ngspice, folder / "leakage",
                              deck.leakage_text(cell, corner, netlist, supplies, swings))
    plans = [deck.plan(cell, pin, corner, netlist, supplies, swings) for pin in cell.inputs]
    jobs = [pool.submit(run_ngspice, folder / plan.pin, deck.text(plan)) for plan in plans]

    def finish():
        leakage = measure.read_leakage(leakage_job.result(), cell, supplies)
        results = {}
        for plan, job in zip(plans, jobs):
            job.result()
            runs = [measure.read_data(folder / plan.pin / deck.data_name(index)) for index in range(len(plan.events))]
            results[plan.pin] = measure.measure(plan, runs, leakage)
        return assemble(cell, corner, library, supplies, swings, leakage, results)
    return finish


def _grid(results, pick, reduce):
    table = []
    for row in range(len(deck.SLEWS_NS)):
        line = []
        for column in range(len(deck.LOADS_PF)):
            values = [pick(result) for result in results if result.instance == (row, column)]
            values = [value for value in values if value is not None]
            line.append(reduce(values))
        table.append(line)
    return table


def _transition(result, output, rising):
    for transition in result.transitions:
        if transition.output == output and transition.rising == rising:
            return transition
    return None


def assemble(cell, corner, library, supplies, swings, leakage, results):
    kind, roles = ROLES.get(cell.name, ("", {}))
    pins = []
    for name in cell.inputs:
        pin_results = results[name]
        # pin charge at the grid's 50 ps slew and 5 fF load
        middle = (deck.SLEWS_NS.index(0.05), deck.LOADS_PF.index(0.005))
        rise = mean([r.charge for r in pin_results if r.instance == middle and r.event.rising]) / swings[name]
        fall = mean([-r.charge for r in pin_results if r.instance == middle and not r.event.rising]) / swings[name]
        swing_name = signal_levels(cell, supplies, swings).get(name, ("",))[0]
        pin = liberty.PinData(name, "input", related_power(cell, name), swing_name, (rise * 1e-3, fall * 1e-3),
                              role=roles.get(name, ""))
        quiet = [r for r in pin_results if not r.transitions and r.instance[1] == 0]
        if quiet:
            pin.energies.append(liberty.Energy(name, *[
                [mean([r.energy for r in quiet if r.instance[0] == row and r.event.rising == edge]) * 1e-3
                 for row in range(len(deck.SLEWS_NS))] for edge in (True, False)]))
        pins.append(pin)

    for output in cell.outputs:
        pin = liberty.PinData(output, "output", "VDD", function=cell.liberty_function(output))
        for name in cell.inputs:
            sense = cell.sense(name, output)
            if sense is None:
                continue
            pin_results = results[name]
            tables = {}
            for rising, delay_name, slew_name in ((True, "cell_rise", "rise_transition"),
                                                  (False, "cell_fall", "fall_transition")):
                moving = [r for r in pin_results if _transition(r, output, rising)]
                if not moving:
                    raise MeasureError(f"{cell.name}: {name} never makes {output} {'rise' if rising else 'fall'}")
                tables[delay_name] = _grid(moving, lambda r: _transition(r, output, rising).delay, max)
                tables[slew_name] = _grid(moving, lambda r: _transition(r, output, rising).slew, max)
                tables[rising] = _grid(moving, lambda r: r.energy * 1e-3 / len(r.transitions), mean)
            pin.arcs.append(liberty.Arc(name, sense, tables["cell_rise"], tables["rise_transition"],
                                        tables["cell_fall"], tables["fall_transition"]))
            pin.energies.append(liberty.Energy(name, tables[True], tables[False]))
        pins.append(pin)

    when = []
    for state in cell.states():
        key = tuple(state[name] for name in cell.inputs)
        when.append(("&".join(name if level else f"!{name}" for name, level in state.items()), leakage[key]))
    return liberty.CellData(cell.name, area(cell.name), cell.powers, cell.grounds, pins, when, kind)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m daslice.characterize")
    parser.add_argument("config", help="signoff configuration whose corners and cells are characterised")
    parser.add_argument("--netlists", default=str(ROOT / "build" / "extracted"))
    parser.add_argument("--out", default=str(ROOT / "build" / "lib"))
    parser.add_argument("--work", default=str(ROOT / "build" / "characterize"))
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--cells", nargs="*", help="only these cells (the Liberty then holds only them)")
    arguments = parser.parse_args(argv)

    started = time.time()
    try:
        library = config.load(arguments.config)
        # columns are blocks, to which the library gives no Liberty
        names = arguments.cells or [name for name in library.cells if not name.startswith(COLUMN_PREFIX)]
        cells = [cell_views.read(name) for name in names]
        out = Path(arguments.out)
        out.mkdir(parents=True, exist_ok=True)
        work = Path(arguments.work) / library.name
        with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            pending = [(corner, [submit_cell(cell, corner, library, Path(arguments.netlists), work, pool)
                                 for cell in cells]) for corner in library.corners]
            for corner, finishers in pending:
                data = [finish() for finish in finishers]
                voltages = {"VDD": corner.vdd}
                for cell in cells:
                    supplies = supplies_of(cell, corner, library)
                    voltages.update(supplies)
                    voltages.update(signal_levels(cell, supplies, swings_of(cell, corner, library)).values())
                voltages["VSS"] = 0.0
                path = out / f"{library.name}__{corner.name}.lib"
                liberty.write(path, f"{library.name}__{corner.name}", corner, voltages, data, GENERATOR)
                print(f"{path}: {len(data)} cells")
    except (ConfigError, DeckError, MeasureError, RunError) as error:
        print(f"characterize: {error}", file=sys.stderr)
        return 1
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    core_seconds = sum(entry.ru_utime + entry.ru_stime for entry in usage)
    print(f"characterize: {library.name} in {time.time() - started:.0f} s wall, {core_seconds:.0f} core-seconds")
    return 0


if __name__ == "__main__":
    sys.exit(main())
