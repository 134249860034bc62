import argparse
import csv
import hashlib
import io
import json
import math
import re
import subprocess
import sys
import textwrap
from dataclasses import dataclass
from pathlib import Path

from daslice import rtlcheck
from daslice.characterize import cells as models
from daslice.characterize import specify
from daslice.characterize.config import ConfigError
from daslice.characterize.specify import SpecifyError

ROOT = Path(__file__).resolve().parent.parent
GENERATOR = "python -m daslice.datasheet"
MAX_LINES = 80                  # one printed page
MAX_WIDTH = 110
TEXT_WIDTH = 104

CELLS = ["daslice_cma", "daslice_afa4", "daslice_afa5", "daslice_afa6", "daslice_ama1", "daslice_loa",
         "daslice_lsbuf_lh", "daslice_iso0"]
SLICES = CELLS[:6]
APPROXIMATE = CELLS[1:6]
LIBERTY = [("lib/daslice__tt_025C_1v80.lib", CELLS), ("lib/daslice__ss_100C_1v60.lib", CELLS),
           ("lib/daslice_low__tt_025C_1v20.lib", APPROXIMATE), ("lib/daslice_low__ss_100C_1v08.lib", APPROXIMATE)]
UNITS = {"time_unit": ["1ns"], "voltage_unit": ["1V"], "leakage_power_unit": ["1nW"],
         "capacitive_load_unit": ["1", "pf"]}
FIGURES = Path("doc/datasheets/signoff_figures.csv")
CONFIGURATIONS = ["daslice", "daslice_low"]
COLUMNS = ["configuration", "figure", "corner", "value", "unit"]
KIT_PREFIX = "sky130_fd_sc_hd__"

# "# of Tran" in Table 3 of the approximate arithmetic paper
PAPER_TRANSISTORS = {"daslice_cma": 28, "daslice_afa4": 17, "daslice_afa5": 6, "daslice_afa6": 19,
                     "daslice_ama1": 20, "daslice_loa": 12}

ROLES = {
    "daslice_cma": "Exact mirror full adder for the high bits of a column.",
    "daslice_afa4": "Approximate full adder AFA4 for the low bits of a column, on VDDL or VDD.",
    "daslice_afa5": "Approximate full adder AFA5 for the low bits of a column, on VDDL or VDD. "
                    "It ignores the carry and has no CIN pin.",
    "daslice_afa6": "Approximate full adder AFA6 for the low bits of a column, on VDDL or VDD.",
    "daslice_ama1": "Approximate mirror adder AMA1 for the low bits of a column, on VDDL or VDD.",
    "daslice_loa": "Lower-part OR adder for the low bits of a column, on VDDL or VDD. "
                   "It ignores the carry and has no CIN pin.",
    "daslice_lsbuf_lh": "Level shifter from the swing of VDDL to that of VDD. Each latch pfet has a pfet in "
                        "series, gated with its branch's pull-down, so the pull-downs hardly fight the latch, "
                        "and the latch holds X while VDDL is off.",
    "daslice_iso0": "Isolation cell on VDD. X follows A while ISO is low and is held at 0 while ISO is high.",
}

# KIT COMPARISON
# label, our spec rows, then the rows of each kit cell; two rows are printed as rise / fall
KIT = {
    "daslice_cma": (["sky130_fd_sc_hd__fa_1"], [
        ("COUT delay rise / fall (ps)", ["cma_cout_rise", "cma_cout_fall"], [["kit_fa_cout_rise", "kit_fa_cout_fall"]]),
        ("COUT slew rise / fall (ps)", ["cma_cout_slew_rise", "cma_cout_slew_fall"],
         [["kit_fa_cout_slew_rise", "kit_fa_cout_slew_fall"]]),
        ("COUT mismatch", ["cma_cout_mismatch"], [["kit_fa_cout_mismatch"]]),
        ("S delay rise / fall (ps)", ["cma_s_rise", "cma_s_fall"], [["kit_fa_s_rise", "kit_fa_s_fall"]]),
        ("S slew rise / fall (ps)", ["cma_s_slew_rise", "cma_s_slew_fall"],
         [["kit_fa_s_slew_rise", "kit_fa_s_slew_fall"]]),
        ("S mismatch", ["cma_s_mismatch"], [["kit_fa_s_mismatch"]]),
        ("Energy per input change (fJ)", ["cma_energy"], [["kit_fa_energy"]]),
    ]),
    "daslice_lsbuf_lh": (["sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1"], [
        ("A to X rise / fall (ps)", ["ls_rise", "ls_fall"], [["kit_ls_rise", "kit_ls_fall"]]),
        ("Mismatch", ["ls_mismatch"], [["kit_ls_mismatch"]]),
        ("Energy per rise and fall (fJ)", ["ls_energy"], [["kit_ls_energy"]]),
        ("Of it from VDD / VDDL (fJ)", ["ls_energy_vdd", "ls_energy_vddl"], [["kit_ls_energy_vdd", "kit_ls_energy_vddl"]]),
        ("Static current (nA)", ["ls_static"], [["kit_ls_static"]]),
        ("X distance from its rail (V)", ["ls_swing"], [["kit_ls_swing"]]),
        ("VDD current after VDDL falls (nA)", ["ls_off_peak"], [["kit_ls_off_peak"]]),
    ]),
    "daslice_iso0": (["sky130_fd_sc_hd__lpflow_inputiso0p_1", "sky130_fd_sc_hd__lpflow_isobufsrc_1"], [
        ("A to X rise / fall (ps)", ["iso_a_rise", "iso_a_fall"],
         [["kit_inputiso_a_rise", "kit_inputiso_a_fall"], ["kit_isobufsrc_a_rise", "kit_isobufsrc_a_fall"]]),
        ("A to X mismatch", ["iso_a_mismatch"], [["kit_inputiso_a_mismatch"], ["kit_isobufsrc_a_mismatch"]]),
        ("ISO (SLEEP) to X rise / fall (ps)", ["iso_en_rise", "iso_en_fall"],
         [["kit_inputiso_en_rise", "kit_inputiso_en_fall"], ["kit_isobufsrc_en_rise", "kit_isobufsrc_en_fall"]]),
        ("ISO (SLEEP) to X mismatch", ["iso_en_mismatch"],
         [["kit_inputiso_en_mismatch"], ["kit_isobufsrc_en_mismatch"]]),
        ("Worse of the two", ["iso_mismatch"], [["kit_inputiso_mismatch"], ["kit_isobufsrc_mismatch"]]),
    ]),
}
FORMATS = {"ps": ".1f", "fJ": ".1f", "nA": ".3g", "V": ".2g", "": ".3f", "um2": ".1f"}


class DatasheetError(Exception):
    pass


# FIGURES THAT THE PAGES NEED

def slice_rows(cell):
    kind = cell.removeprefix("daslice_")
    return {"COUT": f"spec.slice_{kind}_cout_mismatch", "S": f"spec.slice_{kind}_s_mismatch"}


def needed():
    """(configuration, figure) of every report figure on a page, in page order."""
    rows = []
    for cell in CELLS:
        rows.append(("daslice", f"{cell}.area_um2"))
        if cell in SLICES:
            rows += [(configuration, figure) for configuration in CONFIGURATIONS if
                     configuration == "daslice" or cell in APPROXIMATE for figure in slice_rows(cell).values()]
        for _, ours, kits in KIT.get(cell, ([], []))[1]:
            rows += [("daslice", f"spec.{row}") for row in ours + [row for kit in kits for row in kit]]
    return rows


# SIGNOFF'S REPORTS

FIGURE_TEXT = re.compile(r"^(?:stretch row (?P<row>[\w.]+), \w+: )?(?P<value>[-+0-9.eE]+)"
                         r"(?: (?P<unit>[^\s(]+))? \(.*?\) at (?P<corner>[\w.]+?)(?:;|$)")


def git(*arguments, binary=False):
    result = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True)
    if result.returncode:
        raise DatasheetError(f"git {' '.join(arguments)}: {result.stderr.decode().strip()}")
    return result.stdout if binary else result.stdout.decode().strip()


def check_run(report, path, run):
    """Every committed file that the run read must equal its copy at the named commit."""
    compared = 0
    for name, digest in report.get("inputs", {}).items():
        if name.startswith("build/"):
            continue
        try:
            text = git("show", f"{run}:{name}", binary=True)
        except DatasheetError:
            raise DatasheetError(f"{path}: the run read {name}, which commit {run} does not hold") from None
        if hashlib.sha256(text).hexdigest() != digest:
            raise DatasheetError(f"{path}: the run read a {name} that differs from the one at {run}, "
                                 "so it was not made at that commit")
        compared += 1
    if not compared:
        raise DatasheetError(f"{path}: lists no committed input to hold against {run}")


def corner_and_unit(report, path, figure):
    """Corner and unit of a spec figure, from the text that signoff printed for its row."""
    row = figure.removeprefix("spec.")
    check = report.get("checks", {}).get("spec", {})
    texts = [item.get("text", "") for item in check.get("items", []) if item.get("name") == row]
    texts += [note for note in check.get("notes", []) if note.startswith(f"stretch row {row}, ")]
    if len(texts) != 1:
        raise DatasheetError(f"{path}: {'no' if not texts else len(texts)} lines of the spec check "
                             f"give the corner of {figure}")
    match = FIGURE_TEXT.match(texts[0])
    if match is None:
        raise DatasheetError(f"{path}: cannot read the corner of {figure} from '{texts[0]}'")
    value = float(match["value"])
    if not math.isclose(value, report["figures"][figure], rel_tol=1e-4, abs_tol=1e-12):
        raise DatasheetError(f"{path}: {figure} is {report['figures'][figure]} but its row prints {value}")
    return match["corner"], match["unit"] or ""


def read_reports(reports):
    loaded = {}
    for configuration in CONFIGURATIONS:
        path = Path(reports) / configuration / "report.json"
        try:
            loaded[configuration] = (json.loads(path.read_text()), path)
        except FileNotFoundError:
            raise DatasheetError(f"{path}: no report; run signoff run signoff/{configuration}.toml first") from None
        except json.JSONDecodeError as error:
            raise DatasheetError(f"{path}: not JSON ({error})") from None
    return loaded


def figure_rows(loaded):
    rows = []
    for configuration, figure in needed():
        report, path = loaded[configuration]
        value = report.get("figures", {}).get(figure)
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise DatasheetError(f"{path}: no figure {figure}")
        if figure.startswith("spec."):
            corner, unit = corner_and_unit(report, path, figure)
        else:
            corner, unit = "", figure.rsplit("_", 1)[1]
        rows.append([configuration, figure, corner, repr(float(value)), unit])
    return rows


def write_figures(reports, run, out):
    loaded = read_reports(reports)
    run = git("rev-parse", "--short=7", f"{run}^{{commit}}")
    for report, path in loaded.values():
        if report.get("verdict") not in ("PASS", "OPEN"):
            raise DatasheetError(f"{path}: the run ended {report.get('verdict')}, not PASS or OPEN")
        check_run(report, path, run)
    buffer = io.StringIO()
    buffer.write(f"# Written by {GENERATOR} figures from signoff's report.json of "
                 f"{' and '.join(f'signoff/{name}.toml' for name in CONFIGURATIONS)}, runs at {run}; "
                 "do not edit.\n")
    writer = csv.writer(buffer, lineterminator="\n")
    writer.writerow(COLUMNS)
    writer.writerows(figure_rows(loaded))
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(buffer.getvalue())
    print(f"{out}: {len(needed())} figures of the runs at {run}")


# A figure of a new run may move by 1% or by this much in its unit before the table counts as stale. The floors
# keep the solver's noise on near-zero currents and swings from failing the check.
STALE_FLOORS = {"ps": 0.5, "fJ": 0.5, "nA": 0.05, "V": 0.001, "": 0.002, "um2": 0.01}


def stale_figures(loaded, figures):
    """Lines naming every figure of the new runs that differs from the committed table."""
    problems = []
    for configuration, figure, corner, value, unit in figure_rows(loaded):
        committed = figures.get(configuration, figure)
        if unit not in STALE_FLOORS:
            raise DatasheetError(f"{figures.path}: no tolerance for the unit '{unit}' of {figure}")
        if (corner, unit) != (committed.corner, committed.unit):
            problems.append(f"{configuration} {figure}: at {corner or '-'} in {unit or '-'} now, "
                            f"{committed.corner or '-'} in {committed.unit or '-'} in the table")
        elif abs(float(value) - committed.value) > max(0.01 * abs(committed.value), STALE_FLOORS[unit]):
            problems.append(f"{configuration} {figure}: {float(value):.6g} {unit} now, "
                            f"{committed.value:.6g} in the table")
    return problems


def check_figures(reports, table):
    figures = Figures(table)
    problems = stale_figures(read_reports(reports), figures)
    if problems:
        raise DatasheetError(f"{table}: {len(problems)} figures differ from the last signoff runs; write the "
                             f"table again with {GENERATOR} figures and remake the pages:\n  "
                             + "\n  ".join(problems))
    print(f"{table}: the {len(needed())} figures of the runs at {figures.run} agree with the last signoff runs")


@dataclass
class Figure:
    value: float
    unit: str
    corner: str


class Figures:
    def __init__(self, path):
        self.path = Path(path)
        try:
            lines = self.path.read_text().splitlines()
        except FileNotFoundError:
            raise DatasheetError(f"{self.path}: no figures table; run {GENERATOR} figures") from None
        header = re.match(rf"# Written by {re.escape(GENERATOR)} figures .*runs at ([0-9a-f]{{7,40}});", lines[0]) \
            if lines else None
        if header is None:
            raise DatasheetError(f"{self.path}:1: the first line must say that {GENERATOR} figures wrote it "
                                 "and from which runs")
        self.run = header[1]
        numbered = [(number, line) for number, line in enumerate(lines[1:], 2) if not line.startswith("#")]
        rows = list(zip([number for number, _ in numbered], csv.reader([line for _, line in numbered])))
        if not rows or rows[0][1] != COLUMNS:
            raise DatasheetError(f"{self.path}: the first row must be {','.join(COLUMNS)}")
        self.values = {}
        for number, row in rows[1:]:
            if len(row) != len(COLUMNS):
                raise DatasheetError(f"{self.path}:{number}: {len(row)} fields, not {len(COLUMNS)}")
            configuration, figure, corner, value, unit = row
            if configuration not in CONFIGURATIONS:
                raise DatasheetError(f"{self.path}:{number}: unknown configuration '{configuration}'")
            try:
                parsed = float(value)
            except ValueError:
                raise DatasheetError(f"{self.path}:{number}: {figure} value '{value}' is not a number") from None
            if not math.isfinite(parsed):
                raise DatasheetError(f"{self.path}:{number}: {figure} value '{value}' is not finite")
            if (configuration, figure) in self.values:
                raise DatasheetError(f"{self.path}:{number}: a second row for {configuration} {figure}")
            self.values[configuration, figure] = Figure(parsed, unit, corner)

    def get(self, configuration, figure):
        if (configuration, figure) not in self.values:
            raise DatasheetError(f"{self.path}: no row for {configuration} {figure}; run {GENERATOR} figures "
                                 "after signoff run")
        return self.values[configuration, figure]


# FUNCTIONS

def shown(text):
    text = text.strip()
    if text.startswith("(") and text.endswith(")"):
        depth = 0
        for position, character in enumerate(text):
            depth += {"(": 1, ")": -1}.get(character, 0)
            if depth == 0 and position < len(text) - 1:
                return text
        return text[1:-1].strip()
    return text


# VIEWS

@dataclass
class Rect:
    layer: str
    x0: float
    y0: float
    x1: float
    y1: float


@dataclass
class LefPin:
    name: str
    direction: str
    use: str
    rects: list


@dataclass
class Lef:
    width: float
    height: float
    pins: list


def read_lef(path, cell):
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no LEF view of {cell}") from None
    size, pins, pin, layer, macro, obstruction = None, [], None, None, False, False
    for number, line in enumerate(lines, 1):
        words = line.replace(";", " ").split()
        if not words:
            continue
        try:
            if words[0] == "MACRO":
                macro = words[1] == cell
            elif not macro:
                continue
            elif words[0] == "SIZE":
                size = (float(words[1]), float(words[3]))
            elif words[0] == "PIN":
                pin = LefPin(words[1], "", "SIGNAL", [])
            elif words[0] == "OBS":
                obstruction = True
            elif words[0] == "END" and len(words) == 1 and obstruction:
                obstruction = False
            elif obstruction:
                continue
            elif pin and words[0] == "DIRECTION":
                pin.direction = words[1].lower()
            elif pin and words[0] == "USE":
                pin.use = words[1]
            elif pin and words[0] == "LAYER":
                layer = words[1]
            elif pin and words[0] == "RECT":
                pin.rects.append(Rect(layer, *(float(word) for word in words[1:5])))
            elif pin and words[0] == "END" and words[1:] == [pin.name]:
                if not pin.rects or not pin.direction:
                    raise DatasheetError(f"{path}:{number}: pin {pin.name} has no "
                                         f"{'port shape' if not pin.rects else 'direction'}")
                pins.append(pin)
                pin = None
            elif words[0] == "END" and words[1:] == [cell]:
                macro = False
        except (IndexError, ValueError, TypeError):
            raise DatasheetError(f"{path}:{number}: cannot read '{line.strip()}'") from None
    if size is None:
        raise DatasheetError(f"{path}: no MACRO {cell} with a SIZE")
    if not pins:
        raise DatasheetError(f"{path}: MACRO {cell} has no pins")
    return Lef(*size, pins)


def read_cdl(path, cell):
    """Pins and transistor count of the cell's subcircuit."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no CDL schematic of {cell}") from None
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    pins, count, inside = None, 0, False
    for line in lines:
        words = line.split()
        if words[0].upper() == ".SUBCKT" and len(words) > 1 and words[1] == cell:
            pins, inside = words[2:], True
        elif words[0].upper() == ".ENDS" and inside:
            inside = False
        elif inside and words[0][0] in "XxMm":
            terminals = [word for word in words[1:] if "=" not in word]
            model = terminals[-1] if terminals else ""
            if not re.search(r"__[np]fet_", model):
                raise DatasheetError(f"{path}: {words[0]} is a {model or 'device'}, and only transistors are counted")
            multiplier = [word.split("=", 1)[1] for word in words if word.lower().startswith(("m=", "mult="))]
            try:
                count += int(float(multiplier[0])) if multiplier else 1
            except ValueError:
                raise DatasheetError(f"{path}: {words[0]} has a multiplier that is not a number") from None
    if pins is None:
        raise DatasheetError(f"{path}: no .SUBCKT {cell}")
    if inside:
        raise DatasheetError(f"{path}: .SUBCKT {cell} has no .ENDS")
    if not count:
        raise DatasheetError(f"{path}: .SUBCKT {cell} holds no transistor")
    return pins, count


# LIBERTY

@dataclass
class Arc:
    related: str
    output: str
    delay: tuple            # rise, fall in ns
    transition: tuple
    energy: tuple           # rise, fall in pJ


@dataclass
class Timing:
    corner: str
    path: Path
    inputs: list
    capacitance: dict       # input -> pF
    functions: dict         # output -> text
    arcs: list
    leakage: list           # (state, nW)


def at_point(table, path, where):
    try:
        return specify.lookup(table)
    except ValueError as error:
        raise DatasheetError(f"{path}:{table.line}: {where}: {error}") from None


class Libraries:
    def __init__(self, root):
        self.root = Path(root)
        self.loaded = {}

    def library(self, name):
        path = self.root / name
        if path not in self.loaded:
            if not path.is_file():
                raise DatasheetError(f"{path}: no such Liberty file")
            try:
                library = specify.parse(path)
            except SpecifyError as error:
                raise DatasheetError(str(error)) from None
            for unit, expected in UNITS.items():
                found = [word.strip('"').strip() for word in library.attributes.get(unit, ([], 0))[0]]
                if [word.lower() for word in found] != [word.lower() for word in expected]:
                    raise DatasheetError(f"{path}: {unit} is {', '.join(found) or 'missing'}, "
                                         f"the pages read {', '.join(expected)}")
            corner = library.value("default_operating_conditions")
            if not corner:
                raise DatasheetError(f"{path}: no default_operating_conditions to name the corner")
            self.loaded[path] = (library, corner)
        return path, *self.loaded[path]

    def timing(self, name, cell, model):
        path, library, corner = self.library(name)
        try:
            return self._timing(path, library, corner, cell, model)
        except SpecifyError as error:
            raise DatasheetError(str(error)) from None

    def _timing(self, path, library, corner, cell, model):
        groups = [group for group in library.children("cell") if group.names[:1] == [cell]]
        if len(groups) != 1:
            raise DatasheetError(f"{path}: {'no' if not groups else len(groups)} cell {cell}")
        group = groups[0]
        pins = group.children("pin")
        inputs = [pin.names[0] for pin in pins if pin.value("direction") == "input"]
        outputs = [pin for pin in pins if pin.value("direction") == "output"]
        if not inputs or not outputs:
            raise DatasheetError(f"{path}:{group.line}: {cell} needs input and output pins")

        capacitance = {}
        for pin in pins:
            if pin.value("direction") == "input":
                capacitance[pin.names[0]] = number(pin.value("capacitance"), path, pin.line,
                                                   f"{cell} {pin.names[0]} capacitance")

        functions, arcs = {}, []
        for pin in outputs:
            output = pin.names[0]
            text = pin.value("function")
            if not text:
                raise DatasheetError(f"{path}:{pin.line}: {cell} {output} has no function")
            where = f"{path}:{pin.line}: {cell} {output}"
            if output not in model.outputs:
                raise DatasheetError(f"{where}: the Verilog model has no output {output}")
            # the characteriser writes the model's expression, so any other text is a Liberty out of step
            if text != model.liberty_function(output):
                raise DatasheetError(f"{where}: the function {text} differs from the model's "
                                     f"{model.liberty_function(output)}")
            functions[output] = text
            implied = [name for name in model.inputs if model.sense(name, output)]
            for timing in pin.children("timing"):
                for related in (timing.value("related_pin") or "").split():
                    if related not in implied:
                        raise DatasheetError(f"{path}:{timing.line}: {cell} has an arc from {related} to {output}, "
                                             f"which its function {shown(text)} does not need")
            for related in implied:
                tables = specify.timing_tables(library, path, cell, related, output,
                                               ("cell_rise", "cell_fall", "rise_transition", "fall_transition"))
                if tables is None:
                    raise DatasheetError(f"{path}:{pin.line}: {cell} {output} = {shown(text)} needs an arc "
                                         f"from {related}, and the Liberty has none")
                power = specify.power_tables(library, path, cell, output, related)
                if power is None:
                    raise DatasheetError(f"{where}: no internal_power from {related}")
                tables.update(power)
                point = {name: at_point(table, path, f"{cell} {related} to {output} {name}")
                         for name, table in tables.items()}
                arcs.append(Arc(related, output, (point["cell_rise"], point["cell_fall"]),
                                (point["rise_transition"], point["fall_transition"]),
                                (point["rise_power"], point["fall_power"])))

        # the characteriser names each state A&!B&..., every input in pin order
        named = {"&".join(name if level else f"!{name}" for name, level in state.items()): state
                 for state in model.states(inputs)}
        leakage = []
        for entry in group.children("leakage_power"):
            when = entry.value("when")
            if not when:
                raise DatasheetError(f"{path}:{entry.line}: {cell} leakage_power has no when")
            if when not in named:
                raise DatasheetError(f"{path}:{entry.line}: {cell} leakage state '{when}' does not name "
                                     "one state of every input")
            leakage.append(("".join(str(named[when][name]) for name in inputs),
                            number(entry.value("value"), path, entry.line, f"{cell} leakage '{when}'")))
        if not leakage:
            raise DatasheetError(f"{path}:{group.line}: {cell} has no leakage_power states")
        return Timing(corner, path, inputs, capacitance, functions, arcs, leakage)


def number(text, path, line, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise DatasheetError(f"{path}:{line}: {what} is {text!r}, not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{path}:{line}: {what} is {text}")
    return value


# FIGURES OF A PAGE

def mismatch(rise, fall):
    if max(rise, fall) <= 0:
        raise DatasheetError(f"delays {rise} and {fall} give no mismatch")
    return abs(rise - fall) / max(rise, fall)


def output_mismatch(delays):
    """|tr - tf| / max(tr, tf) of the slowest rise and slowest fall over (rise, fall) pairs."""
    return mismatch(max(rise for rise, _ in delays), max(fall for _, fall in delays))


def leakage_range(leakage):
    """The least and the greatest (state, value)."""
    return min(leakage, key=lambda entry: entry[1]), max(leakage, key=lambda entry: entry[1])


# PAGE

def simple_table(header, rows):
    widths = [max(len(cell) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)

    def line(cells):
        if not cells[0]:
            raise DatasheetError(f"table row {cells} has an empty first column")
        return "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()

    return [rule, line(header), rule, *(line(row) for row in rows), rule]


def paragraph(text):
    return textwrap.wrap(text, TEXT_WIDTH, break_on_hyphens=False)


def symbol(cell, lef, supplies):
    signals = [pin for pin in lef.pins if pin.use not in ("POWER", "GROUND")]
    sides = {"left": [], "right": [], "top": [], "bottom": []}
    for pin in signals:
        for rect in pin.rects:
            touched = edges(rect, lef)
            for side in touched:
                sides[side].append((pin.name, rect))
            if not touched:
                raise DatasheetError(f"{cell}: pin {pin.name} reaches no edge of the cell")

    # rows by height, the highest first
    levels = sorted({round((rect.y0 + rect.y1) / 2, 3) for side in ("left", "right") for _, rect in sides[side]},
                    reverse=True)
    rows = max(len(levels), 2)
    width = max(len(cell), len(supplies)) + 4
    left = max([len(name) for name, _ in sides["left"]], default=0) + 3

    def border(side):
        line = ["-"] * width
        for name, rect in sides[side]:
            start = round((rect.x0 + rect.x1) / 2 / lef.width * width - len(name) / 2)
            start = min(max(start, 1), width - len(name) - 1)
            if any(character != "-" for character in line[start - 1:start + len(name) + 1]):
                raise DatasheetError(f"{cell}: pin names on the {side} edge overlap in the symbol")
            line[start:start + len(name)] = name
        return " " * left + "+" + "".join(line) + "+"

    lines = [border("top")]
    for row in range(rows):
        level = levels[row] if row < len(levels) else None
        names = {side: [name for name, rect in sides[side] if round((rect.y0 + rect.y1) / 2, 3) == level]
                 for side in ("left", "right")}
        inside = [cell, supplies][row] if row < 2 else ""
        start = f"{', '.join(names['left'])} -|".rjust(left + 1) if names["left"] else " " * left + "|"
        end = f"|- {', '.join(names['right'])}" if names["right"] else "|"
        lines.append(start + inside.center(width) + end)
    lines.append(border("bottom"))
    return lines


def edges(rect, lef):
    return [side for side, touches in (("left", rect.x0 <= 0), ("right", rect.x1 >= lef.width),
                                       ("top", rect.y1 >= lef.height), ("bottom", rect.y0 <= 0)) if touches]


def place(pin, lef):
    parts = []
    for rect in pin.rects:
        if rect.x1 - rect.x0 >= rect.y1 - rect.y0:
            text = f"y = {(rect.y0 + rect.y1) / 2:.2f}, x {rect.x0:.2f} to {rect.x1:.2f}"
        else:
            text = f"x = {(rect.x0 + rect.x1) / 2:.2f}, y {rect.y0:.2f} to {rect.y1:.2f}"
        touched = edges(rect, lef)
        if touched:
            text += f" ({' and '.join(touched)} edge{'s' if len(touched) > 1 else ''})"
        parts.append(text)
    return "; ".join(parts)


def truth_table(inputs, model, outputs):
    header = " ".join(inputs) + " | " + " ".join(outputs)
    lines = []
    for state in model.states(inputs):
        bits = " ".join(str(state[name]).center(len(name)) for name in inputs)
        values = " ".join(str(model.value(name, state)).center(len(name)) for name in outputs)
        lines.append(f"{bits} | {values}".rstrip())
    rule = re.sub(r"[^|]", "-", header).replace("|", "+")
    # three inputs fold into two halves side by side
    if len(inputs) >= 3:
        half = len(lines) // 2
        gap = " " * 5
        return [header + gap + header, rule + gap + rule,
                *(first.ljust(len(header)) + gap + second for first, second in zip(lines[:half], lines[half:]))]
    return [header, rule, *lines]


def formatted(figure):
    if figure.unit not in FORMATS:
        raise DatasheetError(f"no format for the unit '{figure.unit}'")
    return format(figure.value, FORMATS[figure.unit])


def pair(values, digits):
    return " / ".join(format(value, digits) for value in values)


@dataclass
class Cell:
    name: str
    lef: Lef
    transistors: int
    corners: list           # Timing of each Liberty that holds the cell, the typical first
    model: models.Cell      # functions of the Verilog model, as the characteriser reads them

    @property
    def typical(self):
        return self.corners[0]

    @property
    def outputs(self):
        return list(self.typical.functions)


def read_cell(cell, root, libraries):
    lef = read_lef(root / "lef" / f"{cell}.lef", cell)
    cdl_pins, transistors = read_cdl(root / "cells" / cell / f"{cell}.cdl", cell)
    try:
        model = models.read(cell, root)
    except ConfigError as error:
        raise DatasheetError(str(error)) from None
    corners = [libraries.timing(name, cell, model) for name, cells in LIBERTY if cell in cells]
    typical = corners[0]
    outputs = list(typical.functions)
    for timing in corners:
        if sorted(timing.inputs) != sorted(model.inputs) or sorted(timing.functions) != sorted(model.outputs):
            raise DatasheetError(f"{timing.path}: {cell} has pins {', '.join(timing.inputs + list(timing.functions))}, "
                                 f"and the model {', '.join(model.inputs + model.outputs)}")
        if timing.inputs != typical.inputs:
            raise DatasheetError(f"{timing.path}: {cell} orders its pins unlike {typical.path}")

    # VIEWS AGREE
    verilog = root / "cells" / cell / f"{cell}.v"
    try:
        ports = rtlcheck.ports(verilog, cell)
    except rtlcheck.RtlError as error:
        raise DatasheetError(str(error)) from None
    signals = typical.inputs + outputs
    if sorted(ports) != sorted(signals):
        raise DatasheetError(f"{verilog}: ports {', '.join(ports)}, and the Liberty pins are {', '.join(signals)}")
    lef_names = [pin.name for pin in lef.pins]
    if sorted(cdl_pins) != sorted(lef_names):
        raise DatasheetError(f"{cell}: the CDL pins are {', '.join(cdl_pins)} and the LEF pins {', '.join(lef_names)}")
    for pin in lef.pins:
        if pin.use in ("POWER", "GROUND"):
            continue
        expected = "input" if pin.name in typical.inputs else "output" if pin.name in outputs else None
        if pin.direction != expected:
            raise DatasheetError(f"{cell}: LEF pin {pin.name} is {pin.direction or 'undirected'}, "
                                 f"the Liberty gives {expected or 'no such pin'}")
    return Cell(cell, lef, transistors, corners, model)


def introduction(cell, figures):
    area = figures.get("daslice", f"{cell.name}.area_um2")
    paper = PAPER_TRANSISTORS.get(cell.name)
    counted = (f"against {paper} in Table 3 of the approximate arithmetic paper" if paper
               else "and the approximate arithmetic paper gives no count for this cell")
    kit = KIT.get(cell.name)
    compared = (f"It is compared with {' and '.join(kit[0])} below." if kit else
                "No cell of the kit does the same job, so none is compared with it.")
    lines = [f".. Written by {GENERATOR} pages (make datasheets) from the committed views; do not edit.", "",
             cell.name, "=" * len(cell.name), ""]
    lines += paragraph(f"{ROLES[cell.name]} Its schematic holds {cell.transistors} transistors, {counted}. "
                       f"The cell is {cell.lef.width:.2f} x {cell.lef.height:.2f} um, and signoff gives its area "
                       f"as {formatted(area)} um2. {compared}")
    return lines


def function_lines(cell):
    functions = " and ".join(f"{output} = {shown(cell.typical.functions[output])}" for output in cell.outputs)
    lines = ["", *paragraph(f"**Function.** {functions}, as the Liberty and the Verilog model give it. "
                            "The truth table is evaluated from the function, and each pin is drawn on the edge "
                            "where the LEF places it::"), ""]
    supplies = ", ".join(pin.name for pin in cell.lef.pins if pin.use in ("POWER", "GROUND"))
    left = symbol(cell.name, cell.lef, supplies)
    right = truth_table(cell.typical.inputs, cell.model, cell.outputs)
    margin = max(len(line) for line in left) + 6
    for number in range(max(len(left), len(right))):
        first = left[number] if number < len(left) else ""
        second = right[number] if number < len(right) else ""
        lines.append(("   " + first.ljust(margin) + second).rstrip())
    return lines + [""]


def pin_lines(cell):
    rows = []
    for pin in cell.lef.pins:
        direction = pin.use.lower() if pin.use in ("POWER", "GROUND") else pin.direction
        capacitance = cell.typical.capacitance.get(pin.name)
        rows.append([pin.name, direction, ", ".join(dict.fromkeys(rect.layer for rect in pin.rects)),
                     place(pin, cell.lef), "-" if capacitance is None else f"{capacitance * 1000:.2f}"])
    return simple_table(["Pin", "Direction", "Layer", "Place (um)", f"Cap, {cell.typical.corner} (fF)"], rows)


def timing_lines(cell):
    slew = specify.BENCH_POINT["input_net_transition"] * 1000
    load = specify.BENCH_POINT["total_output_net_capacitance"] * 1000
    low = (" The 1v20 and 1v08 corners hold the slice on VDDL with A and B at the swing of VDD."
           if cell.name in APPROXIMATE else "")
    lines = ["", *paragraph(f"**Timing.** Each arc of the Liberty at {slew:g} ps input slew and {load:g} fF load, "
                            "output rise / fall, with its internal energy and ``|tr - tf| / max(tr, tf)``."
                            f"{low}"), ""]
    rows = []
    for arc in cell.typical.arcs:
        for timing in cell.corners:
            found = [other for other in timing.arcs if (other.related, other.output) == (arc.related, arc.output)]
            if len(found) != 1:
                raise DatasheetError(f"{timing.path}: {cell.name} has no arc from {arc.related} to {arc.output}")
            other = found[0]
            rows.append([f"{arc.related} to {arc.output}", timing.corner,
                         pair([value * 1000 for value in other.delay], ".1f"),
                         pair([value * 1000 for value in other.transition], ".1f"),
                         pair([value * 1000 for value in other.energy], ".2f"),
                         f"{mismatch(*other.delay):.3f}"])
    return lines + simple_table(["Arc", "Corner", "Delay (ps)", "Transition (ps)", "Energy (fJ)", "Mismatch"], rows)


def corner_lines(cell, figures):
    signoff = {}
    if cell.name in SLICES:
        for configuration in CONFIGURATIONS:
            if configuration == "daslice" or cell.name in APPROXIMATE:
                for output, row in slice_rows(cell.name).items():
                    figure = figures.get(configuration, row)
                    if figure.corner not in [timing.corner for timing in cell.corners]:
                        raise DatasheetError(f"{figures.path}: {row} is at {figure.corner}, "
                                             f"which no Liberty of {cell.name} holds")
                    signoff[figure.corner, output] = figure
    rows = []
    for timing in cell.corners:
        least, greatest = leakage_range(timing.leakage)
        row = [timing.corner, f"{least[1]:.3g} ({least[0]})", f"{greatest[1]:.3g} ({greatest[0]})"]
        row += [f"{output_mismatch([arc.delay for arc in timing.arcs if arc.output == output]):.3f}"
                for output in cell.outputs]
        if cell.name in SLICES:
            row += [formatted(signoff[timing.corner, output]) if (timing.corner, output) in signoff else "-"
                    for output in cell.outputs]
        rows.append(row)
    header = ["Corner", "Least leakage (nW)", "Greatest leakage (nW)",
              *(f"{output} mismatch" for output in cell.outputs)]
    bench = ""
    if cell.name in SLICES:
        header += [f"{output}, signoff" for output in cell.outputs]
        bench = (" Signoff's slices bench measures it the same way on the extracted cell (runs at "
                 f"{figures.run}).")
    lines = ["", *paragraph(f"**Leakage and balance.** Leakage states are given as {' '.join(cell.typical.inputs)}. "
                            "An output's mismatch is taken between its slowest rise and slowest fall over the "
                            f"arcs above.{bench}"), ""]
    return lines + simple_table(header, rows)


def kit_lines(cell, figures):
    if cell.name not in KIT:
        return []
    kits, entries = KIT[cell.name]
    first = figures.get("daslice", f"spec.{entries[0][1][0]}").corner
    rows = []
    for label, ours, theirs in entries:
        row = [label]
        for names in [ours, *theirs]:
            values = [figures.get("daslice", f"spec.{name}") for name in names]
            text = " / ".join(formatted(value) for value in values)
            used = {value.corner for value in values}
            if used != {first}:
                text += f" ({', '.join(sorted(used))})"
            row.append(text)
        rows.append(row)
    lines = ["", *paragraph(f"**Kit.** Signoff's boundary bench runs the extracted cell beside the kit's at {first} "
                            f"unless a figure names its corner (runs at {figures.run}). The kit cells are those "
                            f"of {KIT_PREFIX.rstrip('_')}."), ""]
    return lines + simple_table(["Figure", cell.name, *(name.removeprefix(KIT_PREFIX) for name in kits)], rows)


def page(cell, root=ROOT, figures=None, libraries=None):
    root = Path(root)
    figures = figures or Figures(root / FIGURES)
    views = read_cell(cell, root, libraries or Libraries(root))
    lines = (introduction(views, figures) + function_lines(views) + pin_lines(views) + timing_lines(views)
             + corner_lines(views, figures) + kit_lines(views, figures))
    lines += ["", *paragraph(f"**Layout.** ``make datasheets`` renders build/datasheets/{cell}.png from "
                             f"build/gds/{cell}.gds, and the picture is not committed.")]

    long = [number for number, line in enumerate(lines, 1) if len(line) > MAX_WIDTH]
    if len(lines) > MAX_LINES or long:
        raise DatasheetError(f"{cell}: the page has {len(lines)} lines (at most {MAX_LINES})"
                             + (f" and lines {long} are over {MAX_WIDTH} characters" if long else ""))
    return "\n".join(lines) + "\n"


def pages(root=ROOT, cells=CELLS):
    root = Path(root)
    figures = Figures(root / FIGURES)
    libraries = Libraries(root)
    return {cell: page(cell, root, figures, libraries) for cell in cells}


def picture(cell, gds, out):
    from daslice import picture as layout_picture

    row, top, missing = layout_picture.side_by_side([(cell, Path(gds) / f"{cell}.gds")])
    if missing:
        raise DatasheetError(f"no layout of {', '.join(missing)}; run make gds")
    _, layer_properties = layout_picture.kit_library()
    layout_picture.render(row, top, layer_properties, out, 1200)


def write_pages(out, gds, root=ROOT):
    out = Path(out)
    written = pages(root)
    out.mkdir(parents=True, exist_ok=True)
    for cell, text in written.items():
        (out / f"{cell}.rst").write_text(text)
        picture(cell, gds, out / f"{cell}.png")
        print(f"{out / cell}.rst: {text.count(chr(10))} lines, and {cell}.png")


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR)
    commands = parser.add_subparsers(dest="command", required=True)
    pages_command = commands.add_parser("pages", help="a page and a layout picture for every cell")
    pages_command.add_argument("--out", type=Path, default=Path("build/datasheets"))
    pages_command.add_argument("--gds", type=Path, default=Path("build/gds"))
    figures_command = commands.add_parser("figures", help=f"signoff's figures into {FIGURES}")
    figures_command.add_argument("--reports", type=Path, default=Path("build/signoff"),
                                 help="folder of the signoff runs, NAME/report.json")
    figures_command.add_argument("--run", default="HEAD", help="the commit that the runs were made at")
    figures_command.add_argument("--out", type=Path, default=FIGURES)
    current_command = commands.add_parser("current", help=f"fail when {FIGURES} differs from the last runs")
    current_command.add_argument("--reports", type=Path, default=Path("build/signoff"),
                                 help="folder of the signoff runs, NAME/report.json")
    current_command.add_argument("--table", type=Path, default=FIGURES)
    args = parser.parse_args(argv)
    try:
        if args.command == "pages":
            write_pages(args.out, args.gds)
        elif args.command == "current":
            check_figures(args.reports, args.table)
        else:
            write_figures(args.reports, args.run, args.out)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
