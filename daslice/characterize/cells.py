import itertools
import re
from dataclasses import dataclass
from pathlib import Path

from .config import ROOT, ConfigError

ASSIGN = re.compile(r"^\s*assign\s+(\w+)\s*=\s*([^;]+);")
EXPRESSION = re.compile(r"^[\w\s()&|^~]+$")


@dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple        # subcircuit order
    inputs: tuple
    outputs: tuple
    powers: tuple       # VDD, VDDL
    grounds: tuple
    functions: dict     # output -> Verilog expression

    def value(self, output, state):
        """Output level for a dict of input levels (0 or 1)."""
        return eval(self.functions[output], {"__builtins__": {}}, dict(state)) & 1

    def liberty_function(self, output):
        return "(" + " ".join(self.functions[output].replace("~", "!").split()) + ")"

    def states(self, inputs=None):
        names = self.inputs if inputs is None else inputs
        return [dict(zip(names, bits)) for bits in itertools.product((0, 1), repeat=len(names))]

    def sense(self, pin, output):
        """positive_unate, negative_unate or non_unate; None where the pin never moves the output."""
        senses = set()
        for side in self.states([name for name in self.inputs if name != pin]):
            low = self.value(output, {**side, pin: 0})
            high = self.value(output, {**side, pin: 1})
            if low != high:
                senses.add("positive_unate" if high else "negative_unate")
        if not senses:
            return None
        return senses.pop() if len(senses) == 1 else "non_unate"


def read(name, root=ROOT):
    cdl = root / "cells" / name / f"{name}.cdl"
    verilog = root / "cells" / name / f"{name}.v"
    try:
        cdl_text = cdl.read_text()
        verilog_text = verilog.read_text()
    except FileNotFoundError as error:
        raise ConfigError(f"{name}: {error.filename} is missing") from None

    # PORTS
    subckt = re.search(rf"^\.SUBCKT\s+{name}\s+(.+)$", cdl_text, re.MULTILINE | re.IGNORECASE)
    pininfo = re.search(r"^\*\.PININFO\s+(.+)$", cdl_text, re.MULTILINE)
    if not subckt or not pininfo:
        raise ConfigError(f"{cdl}: no .SUBCKT {name} line with a *.PININFO line")
    ports = tuple(subckt.group(1).split())
    items = [item.split(":") for item in pininfo.group(1).split()]
    if any(len(item) != 2 for item in items):
        raise ConfigError(f"{cdl}: *.PININFO items must read PORT:DIRECTION")
    directions = dict(items)
    if set(directions) != set(ports):
        raise ConfigError(f"{cdl}: *.PININFO does not name the ports of .SUBCKT")
    inputs = tuple(port for port in ports if directions[port] == "I")
    outputs = tuple(port for port in ports if directions[port] == "O")
    supplies = [port for port in ports if directions[port] == "B"]
    grounds = tuple(port for port in supplies if port.startswith("VSS"))
    powers = tuple(port for port in supplies if port not in grounds)

    # FUNCTIONS
    functions = {}
    for line in verilog_text.splitlines():
        match = ASSIGN.match(line)
        if match:
            target, expression = match.group(1), match.group(2).strip()
            if not EXPRESSION.match(expression):
                raise ConfigError(f"{verilog}: the assign to {target} is not a plain expression of inputs")
            # eval alone would take Python's and, or and not, and never reach a stray name behind a short circuit
            foreign = [word for word in re.findall(r"\w+", expression) if word not in inputs]
            if foreign:
                raise ConfigError(f"{verilog}: the assign to {target} names {', '.join(foreign)}, "
                                  "which are not inputs of the cell")
            functions[target] = expression
    if set(functions) != set(outputs):
        raise ConfigError(f"{verilog}: assigns {sorted(functions)} but the outputs are {sorted(outputs)}")
    cell = Cell(name, ports, inputs, outputs, powers, grounds, functions)
    for output in outputs:
        try:
            cell.value(output, cell.states()[0])
        except (NameError, SyntaxError) as error:
            raise ConfigError(f"{verilog}: the function of {output} cannot be read ({error})") from None
    return cell
