import argparse
import csv
import json
import math
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
LIMITS = ROOT / "signoff" / "daslice.limits.toml"
VALUES = ROOT / "build" / "signoff" / "daslice" / "spec" / "values.csv"
NETLISTS = ROOT / "build" / "extracted"
WORK = ROOT / "build" / "boundary_check"

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)\s*$")
LOAD_FF = 5.0

LEVEL_SHIFTER = "daslice_lsbuf_lh"
ISOLATION = "daslice_iso0"
KIT_LEVEL_SHIFTER = "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1"
ADDER = "daslice_cma"

DECKS = {
    "check_delay": (LEVEL_SHIFTER, KIT_LEVEL_SHIFTER, ISOLATION),
    "check_op": (LEVEL_SHIFTER,),
    "check_adder": (ADDER,),
    "check_off": (LEVEL_SHIFTER,),
}

# Thin-oxide capacitances from the kit's tt model cards (libs.ref/sky130_fd_pr/spice/*__tt.pm3.spice),
# in fF, um and V. Every bin of a model carries the same values.
DEVICES = {
    "sky130_fd_pr__nfet_01v8": dict(toxe=4.148e-3, cgo=0.2449, cj=1.3397, mj=0.44, pb=0.729,
                                    cjsw=0.03674, mjsw=0.0009, pbsw=0.2, cjswg=0.2382, mjswg=0.8, pbswg=0.9558),
    "sky130_fd_pr__pfet_01v8": dict(toxe=4.23e-3, cgo=0.05249, cj=0.7380, mj=0.3463, pb=0.6587,
                                    cjsw=0.09889, mjsw=0.2978, pbsw=0.7418, cjswg=0.2392, mjswg=0.9274, pbswg=1.4338),
    "sky130_fd_pr__pfet_01v8_hvt": dict(toxe=4.23e-3, cgo=0.05932, cj=0.7433, mj=0.3463, pb=0.6587,
                                        cjsw=0.09508, mjsw=0.2686, pbsw=0.7418, cjswg=0.2541, mjswg=0.7039, pbswg=1.3925),
}
EPSILON_OX = 3.9 * 8.854e-3    # fF/um

# SUPPLIES OF THE CELLS WHOSE ENERGY IS ADDED BY HAND
ENERGY_CELLS = {
    "ls_energy": dict(netlist=LEVEL_SHIFTER, high=("VDD",), low=("VDDL",), ground=("VSS",), inputs=("A",)),
    "kit_ls_energy": dict(netlist=KIT_LEVEL_SHIFTER, high=("VPWR", "VPB"), low=("LOWLVPWR",), ground=("VGND",),
                          inputs=("A",)),
}


class CheckError(Exception):
    pass


@dataclass(frozen=True)
class Check:
    row: str              # row of signoff/daslice.toml, as values.csv names it
    reference: str        # figure of a second deck or a hand calculation
    kind: str             # "ratio": bench / reference; "difference": bench - reference
    low: float
    high: float
    method: str


def _delay(row, reference, method="trig and targ, edges in reverse order"):
    return Check(row, reference, "ratio", 0.97, 1.03, method)


CHECKS = [
    # DELAY
    _delay("ls_rise", "delay.ls_rise_ps"),
    _delay("ls_fall", "delay.ls_fall_ps"),
    _delay("kit_ls_rise", "delay.kit_ls_rise_ps"),
    _delay("kit_ls_fall", "delay.kit_ls_fall_ps"),
    _delay("iso_a_rise", "delay.iso_a_rise_ps"),
    _delay("iso_a_fall", "delay.iso_a_fall_ps"),
    _delay("iso_en_rise", "delay.iso_en_rise_ps"),
    _delay("iso_en_fall", "delay.iso_en_fall_ps"),
    _delay("cma_cout_rise", "adder.cma_cout_rise_ps", "waveform read in Python"),
    _delay("cma_cout_fall", "adder.cma_cout_fall_ps", "waveform read in Python"),
    _delay("cma_s_rise", "adder.cma_s_rise_ps", "waveform read in Python"),
    _delay("cma_s_fall", "adder.cma_s_fall_ps", "waveform read in Python"),

    # SLEW
    Check("cma_cout_slew_rise", "adder.cma_cout_slew_rise_ps", "ratio", 0.95, 1.05, "waveform read in Python"),
    Check("cma_cout_slew_fall", "adder.cma_cout_slew_fall_ps", "ratio", 0.95, 1.05, "waveform read in Python"),
    Check("cma_s_slew_rise", "adder.cma_s_slew_rise_ps", "ratio", 0.95, 1.05, "waveform read in Python"),
    Check("cma_s_slew_fall", "adder.cma_s_slew_fall_ps", "ratio", 0.95, 1.05, "waveform read in Python"),

    # MISMATCH
    Check("ls_mismatch", "delay.ls_mismatch", "difference", -0.02, 0.02, "from the trig and targ delays"),
    Check("kit_ls_mismatch", "delay.kit_ls_mismatch", "difference", -0.02, 0.02, "from the trig and targ delays"),
    Check("iso_mismatch", "delay.iso_mismatch", "difference", -0.02, 0.02, "from the trig and targ delays"),
    Check("cma_cout_mismatch", "adder.cma_cout_mismatch", "difference", -0.02, 0.02, "waveform read in Python"),
    Check("cma_s_mismatch", "adder.cma_s_mismatch", "difference", -0.02, 0.02, "waveform read in Python"),

    # ENERGY
    Check("cma_energy", "adder.cma_energy_fj", "ratio", 0.97, 1.03, "waveform read in Python"),
    # The supplies give at least the C V^2 of the nodes that switch, and contention and short-circuit
    # current in a level shifter add less than as much again.
    Check("ls_energy", "hand.ls_energy_fj", "ratio", 1.0, 2.0, "C V^2 of the switching nodes"),
    Check("kit_ls_energy", "hand.kit_ls_energy_fj", "ratio", 1.0, 2.0, "C V^2 of the switching nodes"),

    # ENERGY BY SUPPLY
    # X swings from rail to rail, so the load takes 5 fF x VDD^2 but for the integration error.
    Check("ls_energy_load", "hand.ls_energy_load_fj", "ratio", 0.98, 1.02, "5 fF x VDD^2"),
    Check("kit_ls_energy_load", "hand.kit_ls_energy_load_fj", "ratio", 0.98, 1.02, "5 fF x VDD^2"),
    # Our series pfets keep contention small (1.05 to 1.09 at tt and ss), so half or twice the figure falls out.
    Check("ls_energy_vdd", "hand.ls_energy_vdd_fj", "ratio", 1.0, 1.5, "C V^2 of the VDD nodes, load included"),
    Check("ls_energy_latch", "hand.ls_energy_latch_fj", "ratio", 1.0, 1.5, "C V^2 of the VDD nodes, load left out"),
    # The kit's pull-downs fight its latch pfets (1.8 to 2.3 at tt and ss), so the floor is raised to catch half.
    Check("kit_ls_energy_vdd", "hand.kit_ls_energy_vdd_fj", "ratio", 1.4, 3.0,
          "C V^2 of the VDD nodes, load included"),
    Check("kit_ls_energy_latch", "hand.kit_ls_energy_latch_fj", "ratio", 1.4, 3.5,
          "C V^2 of the VDD nodes, load left out"),
    # No latch on VDDL, and the hand sum's full oxide capacitance exceeds a gate's below threshold (kit 0.997 at ss).
    Check("ls_energy_vddl", "hand.ls_energy_vddl_fj", "ratio", 0.9, 1.5, "C V^2 of the VDDL nodes"),
    Check("kit_ls_energy_vddl", "hand.kit_ls_energy_vddl_fj", "ratio", 0.9, 1.5, "C V^2 of the VDDL nodes"),

    # STATIC CURRENT, SWING AND LEAKAGE
    Check("ls_static", "op.ls_static_na", "ratio", 0.9, 1.1, "operating point"),
    Check("ls_swing", "op.ls_swing_loss_v", "ratio", 0.9, 1.1, "operating point"),
    # The bench's window opens 1 us after VDDL falls, while AN and AD still drift back from where the fall of
    # VDDL left them, so its peak lies above the DC leakage (twice it at tt). The second transient sees the same
    # drift, and its current at the window's end must equal the operating point's.
    Check("ls_off_peak", "off.ls_off_peak_na", "ratio", 0.95, 1.05, "second transient, 5 ns steps, read in Python"),
]


# SIGNOFF'S FIGURES

def read_values(path, rows=None):
    """Every (row, corner) value of a spec/values.csv that signoff left, or of the rows named.

    A row whose bench prints its figure several times (slice_mismatch) has several lines at a corner, and only a
    row that is read must have one.
    """
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no values file; run signoff first")
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header is None or header[:3] != ["row", "where", "value"]:
            raise CheckError(f"{path}: not a signoff values file (header {header})")
        values = {}
        for number, line in enumerate(reader, start=2):
            if len(line) < 3:
                raise CheckError(f"{path}:{number}: short line {line}")
            row, corner, text = line[:3]
            if rows is not None and row not in rows:
                continue
            try:
                value = float(text)
            except ValueError:
                raise CheckError(f"{path}:{number}: {row} at {corner} is not a number: {text!r}") from None
            if not math.isfinite(value):
                raise CheckError(f"{path}:{number}: {row} at {corner} is {text}")
            if (row, corner) in values:
                raise CheckError(f"{path}:{number}: {row} at {corner} appears twice")
            values[row, corner] = value
    return values


def read_figures(path):
    """Every 'name = number' line of an ngspice log."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such log")
    text = path.read_text(errors="replace")
    for line in text.splitlines():
        if re.match(r"^\s*(error|.*\bfailed\b)", line, re.IGNORECASE):
            raise CheckError(f"{path}: ngspice reported: {line.strip()}")
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                raise CheckError(f"{path}: figure {match[1]} is not a number: {match[2]!r}") from None
    return figures


def need(figures, name, where):
    if name not in figures:
        raise CheckError(f"{where}: no figure {name}")
    return figures[name]


# CORNERS

def corners():
    limits = tomllib.loads(LIMITS.read_text())
    result = {}
    for corner in limits["corner"]:
        result[corner["name"]] = dict(process=corner["process"], vdd=float(corner["vdd"]),
                                      temp=float(corner["temp"]), vddl=float(corner["params"]["vddl"]))
    return result


# SECOND DECKS

def prepare(deck, corner_name, corner, netlists, work):
    folder = work / f"{deck}_{corner_name}"
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.iterdir():
        stale.unlink()
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    lines = (HERE / f"{deck}.sp").read_text().splitlines()
    header = [lines[0],
              f".lib {models} {corner['process']}",
              f".temp {corner['temp']:g}",
              f".param vdd={corner['vdd']:g} vddl={corner['vddl']:g}"]
    for cell in DECKS[deck]:
        netlist = Path(netlists) / f"{cell}.spice"
        if not netlist.is_file():
            raise CheckError(f"{netlist}: no extracted netlist; run signoff extract signoff/daslice.toml {cell}")
        header.append(f".include {netlist.resolve()}")
    (folder / "deck.sp").write_text("\n".join(header + lines[1:]) + "\n")
    return folder


def simulate(folder):
    with (folder / "run.log").open("w") as log:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                env={**os.environ, "OMP_NUM_THREADS": "1"})
    if result.returncode != 0:
        raise CheckError(f"{folder / 'run.log'}: ngspice exited with {result.returncode}")
    return folder


def run_decks(names, netlists, work, jobs):
    folders = {}
    for corner_name, corner in names.items():
        for deck in DECKS:
            folders[deck, corner_name] = prepare(deck, corner_name, corner, netlists, work)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        list(pool.map(simulate, folders.values()))
    return folders


# SECOND READINGS

def mismatch(rise, fall):
    return abs(rise - fall) / max(rise, fall)


def delay_references(figures, where):
    result = {}
    for cell in ("ls", "kit_ls"):
        rise = need(figures, f"{cell}_rise_ps", where)
        fall = need(figures, f"{cell}_fall_ps", where)
        result[f"delay.{cell}_rise_ps"] = rise
        result[f"delay.{cell}_fall_ps"] = fall
        result[f"delay.{cell}_mismatch"] = mismatch(rise, fall)
    worst = 0.0
    for path in ("a", "en"):
        rise = need(figures, f"iso_{path}_rise_ps", where)
        fall = need(figures, f"iso_{path}_fall_ps", where)
        result[f"delay.iso_{path}_rise_ps"] = rise
        result[f"delay.iso_{path}_fall_ps"] = fall
        worst = max(worst, mismatch(rise, fall))
    result["delay.iso_mismatch"] = worst
    return result


def op_references(figures, supply, where):
    for state, level in (("off_high", supply), ("off_low", 0.0)):
        held = need(figures, f"{state}_x_v", where)
        if abs(held - level) > 0.1 * supply:
            raise CheckError(f"{where}: X of {state} settled at {held:.3f} V, not {level:.2f} V; "
                             "the nodesets no longer name the latch nodes")
    currents = [abs(need(figures, f"{state}_{rail}_na", where))
                for state in ("on_low", "on_high") for rail in ("vdd", "vddl")]
    swing = max(abs(supply - need(figures, "on_high_x_v", where)), abs(need(figures, "on_low_x_v", where)))
    leak = max(abs(need(figures, "off_high_vdd_na", where)), abs(need(figures, "off_low_vdd_na", where)))
    return {"op.ls_static_na": max(currents), "op.ls_swing_loss_v": swing, "op.ls_off_leak_na": leak}


def off_references(waves, supply, leak, where, start=2.001e-6, stop=101.001e-6, held=0.05, settled=0.1):
    """Peak VDD current of either copy over the bench's window, in nA, and the current at the window's end, which
    must lie within the share settled of the operating point's leakage."""
    time = waves["time"]
    for name, level in (("v(off_high_x)", supply), ("v(off_low_x)", 0.0)):
        values = [value for moment, value in zip(time, waves[name]) if moment >= start - 1e-6]
        if not values or max(abs(value - level) for value in values) > held:
            raise CheckError(f"{where}: {name} left its rail after VDDL fell")
    peak = 0.0
    for name in ("high_current", "low_current"):
        window = [abs(value) for moment, value in zip(time, waves[name]) if start <= moment <= stop]
        if not window:
            raise CheckError(f"{where}: no samples of {name} between {start:g} and {stop:g} s")
        peak = max(peak, max(window))
    end = max(abs(sample(time, waves[name], stop)) for name in ("high_current", "low_current")) * 1e9
    if leak <= 0 or abs(end / leak - 1) > settled:
        raise CheckError(f"{where}: VDD current at the window's end is {end:.4g} nA, not the operating point's "
                         f"{leak:.4g} nA")
    return {"off.ls_off_peak_na": peak * 1e9}


def read_waveforms(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no waveform file")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    columns = [[] for _ in names]
    for line in lines[1:]:
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(names):
            raise CheckError(f"{path}: a line of {len(fields)} fields under {len(names)} names")
        for column, field in zip(columns, fields):
            column.append(float(field))
    return dict(zip(names, columns))


def last_crossing(time, values, level, start, stop):
    found = None
    for index in range(1, len(time)):
        if time[index] < start or time[index - 1] > stop:
            continue
        before, after = values[index - 1] - level, values[index] - level
        if before == after or before * after > 0 or (before == 0 and index > 1):
            continue
        found = time[index - 1] + (time[index] - time[index - 1]) * before / (before - after)
    return found


def sample(time, values, at):
    for index in range(1, len(time)):
        if time[index] >= at:
            share = (at - time[index - 1]) / (time[index] - time[index - 1])
            return values[index - 1] + share * (values[index] - values[index - 1])
    raise CheckError(f"no sample at {at:g} s")


def adder_references(waves, supply, where, changes=24, first=2e-9, spacing=3e-9):
    time = waves["time"]
    inputs = [waves[name] for name in ("v(fa_a)", "v(fa_b)", "v(fa_cin)")]
    outputs = {"cout": (waves["v(cma_cout)"], 12), "s": (waves["v(cma_s)"], 24)}
    result = {}
    for out, (values, expected) in outputs.items():
        delays = {"rise": [], "fall": []}
        slews = {"rise": [], "fall": []}
        for change in range(changes):
            start, stop = first + spacing * change, first + spacing * (change + 1)
            moved = [wave for wave in inputs
                     if (sample(time, wave, start) > supply / 2) != (sample(time, wave, stop) > supply / 2)]
            if len(moved) != 1:
                raise CheckError(f"{where}: {len(moved)} inputs change in window {change}")
            before, after = sample(time, values, start), sample(time, values, stop)
            if not ((before < 0.1 * supply and after > 0.9 * supply) or (before > 0.9 * supply and after < 0.1 * supply)):
                continue
            edge = "rise" if after > before else "fall"
            t_in = last_crossing(time, moved[0], supply / 2, start, stop)
            t_mid = last_crossing(time, values, supply / 2, start, stop)
            t_20 = last_crossing(time, values, 0.2 * supply, start, stop)
            t_80 = last_crossing(time, values, 0.8 * supply, start, stop)
            delays[edge].append(t_mid - t_in)
            slews[edge].append(abs(t_80 - t_20))
        toggles = len(delays["rise"]) + len(delays["fall"])
        if toggles != expected or not delays["rise"] or not delays["fall"]:
            raise CheckError(f"{where}: {out} toggled {toggles} times, not {expected}")
        for edge in ("rise", "fall"):
            result[f"adder.cma_{out}_{edge}_ps"] = max(delays[edge]) * 1e12
            result[f"adder.cma_{out}_slew_{edge}_ps"] = max(slews[edge]) * 1e12
        result[f"adder.cma_{out}_mismatch"] = mismatch(max(delays["rise"]), max(delays["fall"]))
    power = waves["supply_current"]
    energy = 0.0
    for index in range(1, len(time)):
        left, right = max(time[index - 1], first), min(time[index], first + spacing * changes)
        if right <= left:
            continue
        share = (power[index - 1] + power[index]) / 2
        energy += share * (right - left)
    result["adder.cma_energy_fj"] = energy * supply / changes * 1e15
    return result


# ENERGY BY HAND

def junction(area_or_length, unit, grading, potential, swing):
    """Charge-averaged capacitance of a junction reverse biased from 0 to the swing."""
    if swing <= 0:
        return 0.0
    charge = potential / (1 - grading) * ((1 + swing / potential) ** (1 - grading) - 1)
    return area_or_length * unit * charge / swing


def parse_netlist(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no extracted netlist")
    devices, capacitors, ports = [], [], None
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            ports = fields[2:]
        elif fields[0][0] in "Xx" and len(fields) > 5:
            parameters = dict(field.split("=", 1) for field in fields[6:] if "=" in field)
            if fields[5] not in DEVICES:
                raise CheckError(f"{path}: device model {fields[5]} has no capacitance table here")
            try:
                sizes = {key: float(parameters[key]) for key in ("w", "l", "ad", "as", "pd", "ps")}
            except (KeyError, ValueError):
                raise CheckError(f"{path}: device {fields[0]} lacks w, l, ad, as, pd or ps") from None
            devices.append(dict(drain=fields[1], gate=fields[2], source=fields[3], model=fields[5], **sizes))
        elif fields[0][0] in "Cc" and len(fields) >= 4:
            capacitors.append((fields[1], fields[2], float(fields[3]) * 1e15))
    if ports is None or not devices:
        raise CheckError(f"{path}: no subcircuit with devices")
    return ports, devices, capacitors


def hand_energy(path, cell, vdd, vddl):
    """Energy in fJ of one rise and one fall of X from each supply, {"vdd": ..., "vddl": ...}.

    Every inner node and X swing once to their own supply, which gives their C V^2. The load is in the VDD part.
    """
    ports, devices, capacitors = parse_netlist(path)
    fixed = set(cell["high"]) | set(cell["low"]) | set(cell["ground"]) | set(cell["inputs"])
    missing = fixed - set(ports)
    if missing:
        raise CheckError(f"{path}: no port {sorted(missing)}")
    nodes = {net for device in devices for net in (device["drain"], device["gate"], device["source"])} - fixed

    rail = dict.fromkeys(nodes, "vdd")
    for device in devices:
        if "pfet" in device["model"]:
            for side, other in (("drain", "source"), ("source", "drain")):
                if device[side] in rail and device[other] in cell["low"]:
                    rail[device[side]] = "vddl"
    level = {"vdd": vdd, "vddl": vddl}
    supply = {net: level[rail[net]] for net in nodes}

    capacitance = dict.fromkeys(nodes, 0.0)
    for first, second, value in capacitors:
        for net in (first, second):
            if net in capacitance:
                capacitance[net] += value
    for device in devices:
        model = DEVICES[device["model"]]
        if device["gate"] in capacitance:
            cox = EPSILON_OX / model["toxe"]
            capacitance[device["gate"]] += cox * device["w"] * device["l"] + 2 * model["cgo"] * device["w"]
        for side, area, perimeter in (("drain", "ad", "pd"), ("source", "as", "ps")):
            net = device[side]
            if net not in capacitance:
                continue
            swing = supply[net]
            capacitance[net] += (model["cgo"] * device["w"]
                                 + junction(device[area], model["cj"], model["mj"], model["pb"], swing)
                                 + junction(max(device[perimeter] - device["w"], 0.0), model["cjsw"],
                                            model["mjsw"], model["pbsw"], swing)
                                 + junction(device["w"], model["cjswg"], model["mjswg"], model["pbswg"], swing))
    if "X" not in capacitance:
        raise CheckError(f"{path}: no output X")
    capacitance["X"] += LOAD_FF
    energy = dict.fromkeys(level, 0.0)
    for net, value in capacitance.items():
        energy[rail[net]] += value * supply[net] ** 2
    return energy


def hand_references(netlists, vdd, vddl, cells=ENERGY_CELLS):
    result = {}
    for row, cell in cells.items():
        energy = hand_energy(Path(netlists) / f"{cell['netlist']}.spice", cell, vdd, vddl)
        load = LOAD_FF * vdd ** 2
        result[f"hand.{row}_fj"] = energy["vdd"] + energy["vddl"]
        result[f"hand.{row}_vdd_fj"] = energy["vdd"]
        result[f"hand.{row}_vddl_fj"] = energy["vddl"]
        result[f"hand.{row}_load_fj"] = load
        result[f"hand.{row}_latch_fj"] = energy["vdd"] - load
    return result


# COMPARISON

def compare(values, references, corner_names, checks=CHECKS):
    """One result per check and corner; a missing figure is a failed result."""
    results = []
    for corner in corner_names:
        for check in checks:
            bench = values.get((check.row, corner))
            reference = references.get(corner, {}).get(check.reference)
            if bench is None or reference is None:
                missing = check.row if bench is None else check.reference
                results.append((check, corner, bench, reference, None, False, f"no figure {missing}"))
                continue
            if check.kind == "ratio":
                if reference <= 0:
                    results.append((check, corner, bench, reference, None, False, "reference is not positive"))
                    continue
                measure = bench / reference
            else:
                measure = bench - reference
            passed = check.low <= measure <= check.high
            results.append((check, corner, bench, reference, measure, passed, "" if passed else "outside the band"))
    return results


def report(results):
    def shown(number, width=12):
        return f"{number:{width}.5g}" if number is not None else "-".rjust(width)

    lines = [f"{'row':<20} {'corner':<14} {'bench':>12} {'second':>12} {'measure':>10}  {'band':<17} method"]
    for check, corner, bench, reference, measure, passed, why in results:
        band = f"{'ratio' if check.kind == 'ratio' else 'diff'} {check.low:g}..{check.high:g}"
        verdict = "" if passed else f"  FAIL: {why}"
        lines.append(f"{check.row:<20} {corner:<14} {shown(bench)} {shown(reference)} {shown(measure, 10)}  "
                     f"{band:<17} {check.method}{verdict}")
    return "\n".join(lines)


def references_of(folders, names, netlists):
    references = {}
    for corner_name, corner in names.items():
        found = {}
        log = folders["check_delay", corner_name] / "run.log"
        found.update(delay_references(read_figures(log), log))
        log = folders["check_op", corner_name] / "run.log"
        found.update(op_references(read_figures(log), corner["vdd"], log))
        folder = folders["check_off", corner_name]
        read_figures(folder / "run.log")
        found.update(off_references(read_waveforms(folder / "off.txt"), corner["vdd"], found["op.ls_off_leak_na"],
                                    folder / "off.txt"))

        # the adder deck prints nothing of its own; its log is read for ngspice errors
        folder = folders["check_adder", corner_name]
        read_figures(folder / "run.log")
        found.update(adder_references(read_waveforms(folder / "adder.txt"), corner["vdd"], folder / "adder.txt"))

        found.update(hand_references(netlists, corner["vdd"], corner["vddl"]))
        references[corner_name] = found
    return references


def main(argv=None):
    parser = argparse.ArgumentParser(description="Boundary bench figures against second decks and hand calculations")
    parser.add_argument("--values", default=VALUES, help="spec/values.csv of a signoff run or sim")
    parser.add_argument("--netlists", default=NETLISTS, help="folder of the extracted netlists")
    parser.add_argument("--work", default=WORK, help="run folder of the second decks")
    parser.add_argument("--jobs", type=int, default=3, help="ngspice processes at once")
    parser.add_argument("--references", help="JSON of reference figures by corner, in place of the decks")
    arguments = parser.parse_args(argv)

    try:
        values = read_values(arguments.values, {check.row for check in CHECKS})
        names = corners()
        if arguments.references:
            references = json.loads(Path(arguments.references).read_text())
        else:
            folders = run_decks(names, arguments.netlists, Path(arguments.work), arguments.jobs)
            references = references_of(folders, names, arguments.netlists)
            (Path(arguments.work) / "references.json").write_text(json.dumps(references, indent=1, sort_keys=True))
    except CheckError as error:
        print(f"boundary cross-check: {error}", file=sys.stderr)
        return 1

    results = compare(values, references, names)
    print(report(results))
    failed = [result for result in results if not result[5]]
    print(f"{len(results) - len(failed)} passed, {len(failed)} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
