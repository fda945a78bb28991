# =============================================================================
# config.py    Corners, cells and port biases from a signoff configuration
# =============================================================================

import ast
import operator
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import ROOT

SIGNAL_PORTS = ("A", "Y")

OPERATORS = {
    ast.Add: operator.add,
    ast.Sub: operator.sub,
    ast.Mult: operator.mul,
    ast.Div: operator.truediv,
    ast.USub: operator.neg,
}


class ConfigError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    params: dict
    lib: list

    def names(self):
        """Values that a bias or level expression may use."""
        return {"vdd": self.vdd, **self.params}


@dataclass(frozen=True)
class CellEntry:
    name: str
    ports: list
    bias: dict = field(default_factory=dict)
    levels: dict = field(default_factory=dict)


@dataclass(frozen=True)
class Config:
    name: str
    path: Path
    corners: list
    cells: list


# -----------------------------------------------------------------------------
# Expressions such as "vdd - 0.3" or "vio"
# -----------------------------------------------------------------------------

def evaluate(expression, names):
    if isinstance(expression, (int, float)):
        return float(expression)

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id not in names:
                raise ConfigError(f"'{expression}': unknown name {node.id}; "
                                  f"known: {', '.join(sorted(names))}")
            return float(names[node.id])
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.operand))
        raise ConfigError(f"'{expression}': only numbers, names and + - * / are allowed")

    try:
        tree = ast.parse(str(expression), mode="eval")
    except SyntaxError:
        raise ConfigError(f"'{expression}': not an expression") from None
    return walk(tree)


# -----------------------------------------------------------------------------
# Files
# -----------------------------------------------------------------------------

def read_toml(path, seen=()):
    path = Path(path)
    if not path.is_file():
        raise ConfigError(f"{path}: configuration not found")
    if path.resolve() in seen:
        raise ConfigError(f"{path}: included twice")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ConfigError(f"{path}: {error}") from None

    merged = {}
    includes = data.pop("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        part = read_toml(ROOT / include, seen + (path.resolve(),))
        for key, value in part.items():
            merged.setdefault(key, [] if isinstance(value, list) else {})
            if isinstance(value, list):
                merged[key] = merged[key] + value
            elif isinstance(value, dict):
                merged[key] = {**merged[key], **value}
            else:
                merged[key] = value
    for key, value in data.items():
        if isinstance(value, list) and isinstance(merged.get(key), list):
            merged[key] = merged[key] + value
        elif isinstance(value, dict) and isinstance(merged.get(key), dict):
            merged[key] = {**merged[key], **value}
        else:
            merged[key] = value
    return merged


def load(path):
    path = Path(path)
    data = read_toml(path)

    corners = []
    for entry in data.get("corner", []):
        try:
            corners.append(Corner(entry["name"], entry["process"], float(entry["vdd"]),
                                  float(entry["temp"]), dict(entry.get("params", {})),
                                  list(entry.get("lib", []))))
        except KeyError as error:
            raise ConfigError(f"{path}: a corner has no {error.args[0]}") from None
    if not corners:
        raise ConfigError(f"{path}: no corners")

    library = data.get("library", {})
    entries = {entry["name"]: entry for entry in data.get("cell", []) if "name" in entry}
    cells = []
    for name in library.get("cells", []):
        entry = entries.get(name, {})
        ports = entry.get("ports", library.get("ports"))
        if not ports:
            raise ConfigError(f"{path}: cell {name} has no ports")
        bias = {**library.get("bias", {}), **entry.get("bias", {})}
        levels = {**library.get("levels", {}), **entry.get("levels", {})}
        ports = ports.split()
        unbiased = [port for port in ports if port not in SIGNAL_PORTS and port not in bias]
        if unbiased:
            raise ConfigError(f"{path}: cell {name} gives no bias for {', '.join(unbiased)}")
        cells.append(CellEntry(name, ports, bias, levels))
    if not cells:
        raise ConfigError(f"{path}: no cells in [library]")

    return Config(data.get("name", path.stem), path, corners, cells)


def corner(path, name):
    """One corner of a configuration, by name."""
    corners = load(path).corners
    for found in corners:
        if found.name == name:
            return found
    raise ConfigError(f"{path}: no corner '{name}'; corners: {', '.join(c.name for c in corners)}")
