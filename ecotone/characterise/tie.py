"""Tie cells: the level of each output and the leakage, from one operating point."""
from dataclasses import dataclass

from .. import liberty as lib
from .comb import checked_ports
from .config import ConfigError
from .measure import MeasureError
from .ngspice import OPTIONS, Deck, model_lines

# Outputs and the level each one ties to
TIES = {
    "ec_tiehl": {"HI": True, "LO": False},
}

# An output counts as tied within this share of the supply from its rail
SETTLED = 0.1


@dataclass
class TieCell:
    name: str
    ports: list
    area: float
    netlist: str
    vdd: float
    outputs: dict


def tie_cell(name, settings, corner, area, netlist):
    outputs = TIES.get(name)
    if outputs is None:
        raise ConfigError(f"{name}: no entry in tie.TIES with its outputs")
    ports = checked_ports(name, ["VDD", "VSS", *outputs], settings, netlist)
    return TieCell(name, ports, area, netlist, corner.vdd, dict(outputs))


def leakage_deck(cell, corner, title):
    nodes = " ".join(port.lower() for port in cell.ports)
    lines = [f"* {title}", *model_lines(corner), f'.include "{cell.netlist}"', OPTIONS,
             f"xdut {nodes} {cell.name}", f"vvdd vdd 0 {cell.vdd:.6g}", "vvss vss 0 0"]
    printed = [f"let leak = -{cell.vdd:.6g} * i(vvdd)", "print leak"]
    for output in cell.outputs:
        printed += [f"let {output.lower()} = v({output.lower()})", f"print {output.lower()}"]
    lines += [".control", "op", *printed, "quit", ".endc", ".end"]
    return Deck(title, "\n".join(lines) + "\n")


def measured(cell, printed, deck_name):
    """Leakage in pW; each output must sit within SETTLED of its rail."""
    try:
        power = printed["leak"]
        levels = {output: printed[output.lower()] for output in cell.outputs}
    except KeyError as error:
        raise MeasureError(f"{deck_name}: no {error.args[0]} in the output") from error
    margin = SETTLED * cell.vdd
    for output, high in cell.outputs.items():
        level = levels[output]
        if (level < cell.vdd - margin) if high else (level > margin):
            raise MeasureError(f"{deck_name}: {output} is at {level:.4g} V, not tied {'high' if high else 'low'}")
    return power * 1e12


def liberty_cell(cell, leakage):
    pins = [lib.Pin(output, "output", function="1" if high else "0") for output, high in cell.outputs.items()]
    return lib.Cell(cell.name, cell.area, {"VDD": "primary_power", "VSS": "primary_ground"}, pins,
                    leakage=[(None, leakage)])


class TieJob:
    rounds = 0

    def __init__(self, cell, corner):
        self.cell = cell
        self.corner = corner
        self.prefix = f"{corner.name}.{cell.name}"
        self.results = {}

    def first_decks(self):
        return [leakage_deck(self.cell, self.corner, f"{self.prefix}.leakage")]

    def take(self, results):
        for result in results:
            self.results[result.deck.name] = result

    def liberty_cell(self):
        name = f"{self.prefix}.leakage"
        if name not in self.results:
            raise MeasureError(f"{name} has no result")
        return liberty_cell(self.cell, measured(self.cell, self.results[name].printed, name))
