import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from daslice import rtlcheck

from .config import ROOT

GENERATOR = "python -m daslice.characterize.specify"
BENCH_POINT = {"input_net_transition": 0.05, "total_output_net_capacitance": 0.005}   # the cell benches: 50 ps into 5 fF
# a power_lut_template names the slew axis input_transition_time
AXES = {"input_net_transition": "input_net_transition", "input_transition_time": "input_net_transition",
        "total_output_net_capacitance": "total_output_net_capacitance"}
SENSES = ("positive_unate", "negative_unate", "non_unate")
TOKEN = re.compile(r'\\[ \t]*\r?\n|\s+|/\*.*?\*/|"[^"\n]*"|[(){}:;,]|[^\s(){}:;,"]+', re.S)
PUNCTUATION = set("(){}:;,")


class SpecifyError(Exception):
    pass


@dataclass
class Group:
    kind: str
    names: list
    line: int
    attributes: dict = field(default_factory=dict)     # name -> (values, line)
    groups: list = field(default_factory=list)

    def value(self, name):
        values = self.attributes.get(name, ([], 0))[0]
        return values[0] if values else None

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]


@dataclass
class Table:
    axes: list          # (variable, index), rows first
    values: list
    line: int


@dataclass
class Arc:
    related: str
    output: str
    sense: str
    rise: Table
    fall: Table


# LIBERTY READER

def _tokens(text, path):
    line, position = 1, 0
    while position < len(text):
        if text.startswith("/*", position) and text.find("*/", position + 2) < 0:
            raise SpecifyError(f"{path}:{line}: comment is never closed")
        match = TOKEN.match(text, position)
        if match is None:
            raise SpecifyError(f"{path}:{line}: string is never closed on its line")
        word = match[0]
        if not (word.isspace() or word.startswith("/*") or word.startswith("\\") and word.endswith("\n")):
            yield word, line
        line += word.count("\n")
        position = match.end()


class _Parser:
    def __init__(self, text, path):
        self.path = path
        self.tokens = list(_tokens(text, path))
        self.position = 0

    def fail(self, message, line=None):
        if line is None:
            line = self.tokens[min(self.position, len(self.tokens) - 1)][1] if self.tokens else 1
        raise SpecifyError(f"{self.path}:{line}: {message}")

    def peek(self):
        return self.tokens[self.position][0] if self.position < len(self.tokens) else None

    def take(self, expected=None):
        if self.position >= len(self.tokens):
            self.fail("the file ends early" + (f", expected '{expected}'" if expected else ""))
        word, line = self.tokens[self.position]
        if expected and word != expected:
            self.fail(f"expected '{expected}', found '{word}'")
        self.position += 1
        return word, line

    def name(self):
        word, line = self.take()
        if word in PUNCTUATION:
            self.fail(f"expected a name, found '{word}'", line)
        return word, line

    def statement(self, parent):
        name, line = self.name()
        if self.peek() == ":":
            self.take()
            words = []
            while self.peek() not in (";", None):
                if self.peek() in PUNCTUATION - {","}:
                    self.fail(f"expected ';' after {name}, found '{self.peek()}'")
                words.append(self.take()[0].strip('"'))
            self.take(";")
            parent.attributes[name] = ([" ".join(words)], line)
            return
        self.take("(")
        arguments = []
        while self.peek() != ")":
            word, _ = self.name()
            arguments.append(word.strip('"'))
            if self.peek() != ")":
                self.take(",")
        self.take(")")
        if self.peek() == "{":
            self.take()
            group = Group(name, arguments, line)
            while self.peek() != "}":
                if self.peek() is None:
                    self.fail(f"the file ends inside {name} ({', '.join(arguments)}) opened on line {line}")
                self.statement(group)
            self.take("}")
            parent.groups.append(group)
        else:
            self.take(";")
            parent.attributes[name] = (arguments, line)

    def library(self):
        top = Group("file", [], 1)
        while self.peek() is not None:
            self.statement(top)
        if [group.kind for group in top.groups] != ["library"] or top.attributes:
            self.fail("a Liberty file holds one library group and nothing else", 1)
        return top.groups[0]


def _numbers(text, path, line):
    try:
        return [float(word) for word in text.split(",")]
    except ValueError:
        raise SpecifyError(f"{path}:{line}: '{text}' is not a list of numbers") from None


def _templates(library, path, kind="lu_table_template"):
    templates = {}
    for group in library.children(kind):
        axes = []
        for number in (1, 2, 3):
            variable = group.value(f"variable_{number}")
            if variable is None:
                break
            index, line = group.attributes.get(f"index_{number}", ([], group.line))
            axes.append((variable, index[0] if index else None, line))
        templates[group.names[0] if group.names else ""] = axes
    return templates


def _table(group, templates, path):
    template = group.names[0] if group.names else ""
    if template not in templates:
        raise SpecifyError(f"{path}:{group.line}: {group.kind} uses template '{template}', "
                           "which the library does not define")
    axes = []
    for number, (variable, index, line) in enumerate(templates[template], 1):
        if variable not in AXES:
            raise SpecifyError(f"{path}:{group.line}: {group.kind} has an axis {variable}, "
                               f"not {' or '.join(AXES)}")
        own, own_line = group.attributes.get(f"index_{number}", ([index], line))
        if not own or own[0] is None:
            raise SpecifyError(f"{path}:{group.line}: {group.kind} has no index_{number}")
        index = _numbers(own[0], path, own_line)
        if any(later <= earlier for earlier, later in zip(index, index[1:])):
            raise SpecifyError(f"{path}:{own_line}: index_{number} does not increase")
        axes.append((AXES[variable], index))
    if not axes:
        raise SpecifyError(f"{path}:{group.line}: template '{template}' has no variables")
    if len(axes) > 2:
        raise SpecifyError(f"{path}:{group.line}: {group.kind} has {len(axes)} axes, at most 2 are read")
    if "values" not in group.attributes:
        raise SpecifyError(f"{path}:{group.line}: {group.kind} has no values")
    rows, line = group.attributes["values"]
    rows = [_numbers(row, path, line) for row in rows]
    shape = [len(index) for _, index in axes]
    if len(axes) == 1:
        rows = rows[0] if len(rows) == 1 else []
    if len(rows) != shape[0] or len(axes) == 2 and any(len(row) != shape[1] for row in rows):
        raise SpecifyError(f"{path}:{line}: {group.kind} values do not fill its {' by '.join(map(str, shape))} index")
    return Table(axes, rows, group.line)


def parse(path):
    """The library group of a Liberty file."""
    path = Path(path)
    try:
        text = path.read_text()
    except (FileNotFoundError, IsADirectoryError):
        raise SpecifyError(f"{path}: no such Liberty file") from None
    return _Parser(text, path).library()


def timing_tables(library, path, cell, related, output, names):
    """The named tables of the timing group from related to output of a cell, or None without that group."""
    templates = _templates(library, path)
    for group in library.children("cell"):
        if group.names[:1] != [cell]:
            continue
        for pin in group.children("pin"):
            if output not in pin.names:
                continue
            for timing in pin.children("timing"):
                if related in (timing.value("related_pin") or "").split():
                    tables = {}
                    for name in names:
                        found = timing.children(name)
                        if len(found) != 1:
                            raise SpecifyError(f"{path}:{timing.line}: {cell} {related} to {output} has "
                                               f"{'no' if not found else len(found)} {name} table")
                        tables[name] = _table(found[0], templates, path)
                    return tables
    return None


def power_tables(library, path, cell, pin, related=None):
    """rise_power and fall_power of the internal_power group of a cell's pin from related, or of an input pin's
    own group with related None; None without that group."""
    templates = _templates(library, path, "power_lut_template")
    for group in library.children("cell"):
        if group.names[:1] != [cell]:
            continue
        for pin_group in group.children("pin"):
            if pin not in pin_group.names:
                continue
            for power in pin_group.children("internal_power"):
                pins = (power.value("related_pin") or "").split()
                if (related in pins) if related else not pins:
                    tables = {}
                    for name in ("rise_power", "fall_power"):
                        found = power.children(name)
                        if len(found) != 1:
                            where = f"from {related}" if related else "of the pin"
                            raise SpecifyError(f"{path}:{power.line}: {cell} {pin} internal power {where} has "
                                               f"{'no' if not found else len(found)} {name} table")
                        tables[name] = _table(found[0], templates, path)
                    return tables
    return None


def read(path):
    """Combinational arcs of every cell in a Liberty file, by cell, in the file's order."""
    path = Path(path)
    library = parse(path)
    templates = _templates(library, path)
    cells = {}
    for cell in library.children("cell"):
        if not cell.names:
            raise SpecifyError(f"{path}:{cell.line}: cell has no name")
        arcs = cells.setdefault(cell.names[0], [])
        for pin in cell.children("pin"):
            for timing in pin.children("timing"):
                for arc in _arcs(cell.names[0], pin, timing, templates, path):
                    if any((arc.related, arc.output) == (other.related, other.output) for other in arcs):
                        raise SpecifyError(f"{path}:{timing.line}: {cell.names[0]} has a second timing group from "
                                           f"{arc.related} to {arc.output}, and the model holds one delay per path")
                    arcs.append(arc)
    return cells


def _arcs(cell, pin, timing, templates, path):
    where = f"{path}:{timing.line}: {cell} pin {', '.join(pin.names)}"
    related = (timing.value("related_pin") or "").split()
    if not related:
        raise SpecifyError(f"{where}: timing group has no related_pin")
    kind = timing.value("timing_type") or "combinational"
    if kind != "combinational":
        raise SpecifyError(f"{where}: timing_type {kind} is not a combinational path")
    sense = timing.value("timing_sense")
    if sense not in SENSES:
        raise SpecifyError(f"{where}: timing_sense {sense} is not one of {', '.join(SENSES)}")
    tables = {}
    for edge in ("cell_rise", "cell_fall"):
        found = timing.children(edge)
        if len(found) != 1:
            raise SpecifyError(f"{where}: timing group from {' '.join(related)} has "
                               f"{'no' if not found else len(found)} {edge} table")
        tables[edge] = _table(found[0], templates, path)
    return [Arc(source, output, sense, tables["cell_rise"], tables["cell_fall"])
            for output in pin.names for source in related]


# BENCH POINT

def _weights(index, value):
    if len(index) == 1:
        return [(0, 1.0)] if value == index[0] else None
    if not index[0] <= value <= index[-1]:
        return None
    below = max(number for number in range(len(index) - 1) if index[number] <= value)
    share = (value - index[below]) / (index[below + 1] - index[below])
    return [(below, 1.0 - share), (below + 1, share)]


def lookup(table, point=BENCH_POINT):
    """The table's value at the point, by bilinear interpolation; exact on the grid."""
    weights = []
    for variable, index in table.axes:
        found = _weights(index, point[variable])
        if found is None:
            raise ValueError(f"{variable} {point[variable]:g} lies outside the index {index[0]:g} to {index[-1]:g}")
        weights.append(found)
    if len(weights) == 1:
        return sum(weight * table.values[row] for row, weight in weights[0])
    return sum(row_weight * column_weight * table.values[row][column]
               for row, row_weight in weights[0] for column, column_weight in weights[1])


def delays(arc, path, cell):
    figures = []
    for edge, table in (("cell_rise", arc.rise), ("cell_fall", arc.fall)):
        try:
            figures.append(lookup(table))
        except ValueError as error:
            raise SpecifyError(f"{path}:{table.line}: {cell} {arc.related} to {arc.output} {edge}: {error}") from None
    return figures


# VERILOG MODEL

def block(arcs, source, path, cell):
    lines = ["", "    specify", f"        // Written from {source} by {GENERATOR}. Do not edit by hand."]
    for arc in arcs:
        rise, fall = delays(arc, path, cell)
        lines.append(f"        ({arc.related} => {arc.output}) = ({rise:.3f}, {fall:.3f});")
    lines.append("    endspecify")
    return "\n".join(lines) + "\n"


def rewrite(verilog, cell, text_block, arcs):
    """The model's text with its specify block replaced, or added before endmodule."""
    text = verilog.read_text()
    module = re.search(rf"^\s*module\s+{re.escape(cell)}\b", text, re.M)
    if module is None:
        raise SpecifyError(f"{verilog}: no module {cell}")
    end = re.compile(r"^[ \t]*endmodule\b", re.M).search(text, module.end())
    if end is None:
        raise SpecifyError(f"{verilog}: module {cell} has no endmodule")
    try:
        ports = rtlcheck.ports(verilog, cell)
    except rtlcheck.RtlError as error:
        raise SpecifyError(str(error)) from None
    for arc in arcs:
        for pin in (arc.related, arc.output):
            if pin not in ports:
                raise SpecifyError(f"{verilog}: Liberty has an arc from {arc.related} to {arc.output}, "
                                   f"and module {cell} has no port {pin}")
    body = text[module.end():end.start()]
    blocks = list(re.finditer(r"(?:^[ \t]*\n)?^[ \t]*specify\b.*?^[ \t]*endspecify\b[^\n]*\n", body, re.S | re.M))
    if len(re.findall(r"^[ \t]*specify\b", body, re.M)) != len(blocks) or len(blocks) > 1:
        raise SpecifyError(f"{verilog}: module {cell} must hold at most one specify block, "
                           "closed by endspecify on its own line")
    if blocks:
        start, stop = module.end() + blocks[0].start(), module.end() + blocks[0].end()
    else:
        start = stop = end.start()
    return text[:start] + text_block + text[stop:]


def build(liberty, cells_dir, out):
    liberty, cells_dir, out = Path(liberty), Path(cells_dir), Path(out)
    library = read(liberty)
    try:
        source = liberty.resolve().relative_to(ROOT)
    except ValueError:
        source = liberty
    missing = [str(cells_dir / cell / f"{cell}.v") for cell in library if not (cells_dir / cell / f"{cell}.v").is_file()]
    if missing:
        raise SpecifyError(f"{liberty}: no Verilog model at {', '.join(missing)}")

    models = {}
    for cell, arcs in library.items():
        models[cell] = rewrite(cells_dir / cell / f"{cell}.v", cell, block(arcs, source, liberty, cell), arcs)
    out.mkdir(parents=True, exist_ok=True)
    for cell, text in models.items():
        (out / f"{cell}.v").write_text(text)
        count = len(library[cell])
        print(f"{out / cell}.v: {count} {'path' if count == 1 else 'paths'}")
    return [out / f"{cell}.v" for cell in models]


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR)
    parser.add_argument("liberty", help="typical Liberty file")
    parser.add_argument("--cells-dir", default="cells", help="hand-written models, CELL/CELL.v")
    parser.add_argument("--out", required=True, help="folder for the rewritten models")
    args = parser.parse_args(argv)
    try:
        build(args.liberty, args.cells_dir, args.out)
    except SpecifyError as error:
        print(f"specify: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
