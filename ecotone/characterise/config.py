"""Corners and cell settings from the signoff configuration."""
import ast
import operator
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from .. import ROOT
from ..liberty import Corner

CONFIG = ROOT / "signoff" / "ecotone.toml"
KIT = "ihp-sg13g2"
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv}


class ConfigError(Exception):
    pass


def _load(path, seen=None):
    seen = seen or set()
    path = Path(path)
    if path in seen:
        raise ConfigError(f"{path} includes itself")
    seen.add(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ConfigError(f"{path}: {error}") from error
    parts = [data]
    include = data.get("include")
    for name in [include] if isinstance(include, str) else include or []:
        parts += _load(ROOT / name, seen)
    return parts


def evaluate(expression, names):
    """A number, a parameter name or a sum, difference, product or quotient of them."""
    if isinstance(expression, (int, float)):
        return float(expression)

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id not in names:
                raise ConfigError(f"'{expression}': unknown name {node.id}")
            return float(names[node.id])
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, ast.USub):
            return -walk(node.operand)
        raise ConfigError(f"'{expression}' is not a plain expression")

    try:
        return walk(ast.parse(str(expression), mode="eval"))
    except SyntaxError as error:
        raise ConfigError(f"'{expression}' is not a plain expression") from error


@dataclass
class CellSettings:
    name: str
    ports: list
    bias: dict = field(default_factory=dict)
    levels: dict = field(default_factory=dict)


@dataclass
class Settings:
    kit: str
    corners: list
    cells: dict
    library: list = field(default_factory=list)

    def corner(self, name):
        for corner in self.corners:
            if corner.name == name:
                return corner
        raise ConfigError(f"no corner {name}")

    def names(self, corner):
        return {"vdd": corner.vdd, **corner.params}

    def level(self, cell, pin, corner):
        """Low and high drive of an input, or highest 0 and lowest 1 of an output, in volts."""
        levels = self.cells[cell].levels.get(pin)
        if levels is None:
            return 0.0, corner.vdd
        return tuple(evaluate(value, self.names(corner)) for value in levels)

    def bias(self, cell, pin, corner):
        return evaluate(self.cells[cell].bias[pin], self.names(corner))


def read(path=CONFIG):
    parts = _load(path)
    kits = {part["kit"] for part in parts if "kit" in part}
    if kits != {KIT}:
        raise ConfigError(f"{path}: the kit is {', '.join(sorted(kits)) or 'not named'}, not {KIT}")
    corners = {}
    for part in parts:
        for entry in part.get("corner", []):
            merged = corners.setdefault(entry["name"], {})
            merged.update(entry)
    listed = []
    for name, entry in corners.items():
        missing = [key for key in ("process", "vdd", "temp") if key not in entry]
        if missing:
            raise ConfigError(f"{path}: corner {name} has no {', '.join(missing)}")
        listed.append(Corner(name, entry["process"], float(entry["vdd"]), float(entry["temp"]),
                             {key: float(value) for key, value in entry.get("params", {}).items()}))
    cells = {}
    for part in parts:
        for entry in part.get("cell", []):
            if "ports" in entry:
                cells[entry["name"]] = CellSettings(entry["name"], entry["ports"].split(),
                                                    entry.get("bias", {}), entry.get("levels", {}))
    library = [name for part in parts for name in part.get("library", {}).get("cells", [])]
    return Settings(KIT, listed, cells, library)
