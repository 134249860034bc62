import ast
import operator
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]


class ConfigError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    params: dict = field(default_factory=dict)

    def value(self, expression):
        """A number or an expression of vdd and the corner's parameters, as signoff takes it."""
        if isinstance(expression, (int, float)):
            return float(expression)
        names = {"vdd": self.vdd, **self.params}
        try:
            return _evaluate(ast.parse(str(expression), mode="eval").body, names)
        except (SyntaxError, KeyError, TypeError, ValueError, ZeroDivisionError) as error:
            raise ConfigError(f"corner {self.name}: cannot evaluate '{expression}' ({error})") from None


@dataclass(frozen=True)
class Library:
    name: str
    config: Path
    corners: tuple
    cells: tuple
    bias: dict      # cell -> {port: expression}
    levels: dict    # cell -> {input: [low, high]}


OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv}


def _evaluate(node, names):
    if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
        return float(node.value)
    if isinstance(node, ast.Name):
        return float(names[node.id])
    if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
        return OPERATORS[type(node.op)](_evaluate(node.left, names), _evaluate(node.right, names))
    if isinstance(node, ast.UnaryOp) and isinstance(node.op, ast.USub):
        return -_evaluate(node.operand, names)
    raise TypeError(f"unsupported term {ast.dump(node)}")


def _read(path, root):
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise ConfigError(f"{path}: no such configuration") from None
    except tomllib.TOMLDecodeError as error:
        raise ConfigError(f"{path}: {error}") from None
    included = data.pop("include", [])
    for name in [included] if isinstance(included, str) else included:
        inner = _read(root / name, root)
        for key, value in inner.items():
            if isinstance(value, list) and isinstance(data.get(key), list):
                data[key] = value + data[key]
            elif isinstance(value, dict) and isinstance(data.get(key), dict):
                data[key] = {**value, **data[key]}
            else:
                data.setdefault(key, value)
    return data


def load(path, root=ROOT):
    path = Path(path)
    if not path.is_absolute():
        path = root / path
    data = _read(path, root)

    # CORNERS
    corners = {}
    for entry in data.get("corner", []):
        name = entry.get("name")
        if name is None:
            raise ConfigError(f"{path}: a corner has no name")
        merged = {**corners.get(name, {}), **entry}
        corners[name] = merged
    if not corners:
        raise ConfigError(f"{path}: no corner")
    corner_list = []
    for name, entry in corners.items():
        try:
            corner_list.append(Corner(name, entry["process"], float(entry["vdd"]), float(entry["temp"]),
                                      dict(entry.get("params", {}))))
        except KeyError as error:
            raise ConfigError(f"{path}: corner {name} has no {error.args[0]}") from None

    # CELLS
    library = data.get("library", {})
    cells = tuple(library.get("cells", ()))
    if not cells:
        raise ConfigError(f"{path}: [library] lists no cells")
    bias = {cell: dict(library.get("bias", {})) for cell in cells}
    levels = {cell: dict(library.get("levels", {})) for cell in cells}
    for entry in data.get("cell", []):
        name = entry.get("name")
        if name in bias:
            bias[name].update(entry.get("bias", {}))
            levels[name].update(entry.get("levels", {}))
    return Library(path.stem, path, tuple(corner_list), cells, bias, levels)
