"""Single-output static CMOS cells: decks, measurements and Liberty groups."""
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import liberty as lib
from . import flop, measure
from .config import ConfigError
from .latch import Run, deciding_states, label, sense, vectors
from .measure import MeasureError
from .ngspice import OPTIONS, RAMP, Deck, model_lines

# Stimulus: the input rises, then falls, and each edge has a window in which the output settles
FIRST = 0.2e-9
WINDOW = 2e-9
BEFORE = 0.1e-9

# An output counts as settled within this share of the swing from its rail
SETTLED = 0.1

# Transients per deck, so that one cell at one corner spreads over several workers
DECK_RUNS = 12

# An output edge on the smallest load lasts under 30 ps. With the latch and flop decks' 10 ps step, ec_buf_4's
# 20 to 80% rise at the slow corner (50 ps, 1 fF) read 30.20 ps, against 28.19 ps with 3 ps steps and 28.05 ps
# with 1 ps, so the static cells take 3 ps.
MAX_STEP = 3e-12

# Cells: inputs, the output and its function in Liberty's syntax, and the index grids in ns and pF. The last load
# is the output's max_capacitance; ec_buf_4 drives CK and SE in the routed block, up to about 60 fF. The slews are
# dense below 0.2 ns because the delay bends there. With eight slews and six loads, bilinear interpolation stays
# within 3.6% or 1.5 ps of ngspice at every midpoint on the schematics, against the arcs check's 5% or 2 ps.
SLEWS = [0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1.0, 1.5]
COMBS = {
    "ec_inv_2": {"inputs": ("A",), "output": "Y", "function": "!A",
                 "slews": SLEWS, "loads": [0.001, 0.003, 0.007, 0.015, 0.03, 0.05]},
    "ec_buf_4": {"inputs": ("A",), "output": "Y", "function": "A",
                 "slews": SLEWS, "loads": [0.001, 0.005, 0.012, 0.025, 0.05, 0.1]},
}


@dataclass
class CombCell:
    name: str
    ports: list
    area: float
    netlist: str
    vdd: float
    inputs: tuple
    output: str
    function: str
    slews: list
    loads: list

    @property
    def bias(self):
        return {"VDD": self.vdd, "VSS": 0.0}

    @property
    def outputs(self):
        return (self.output,)

    @property
    def levels(self):
        return {pin: (0.0, self.vdd) for pin in self.inputs}

    @property
    def complements(self):
        return {}

    @property
    def logic_inputs(self):
        return list(self.inputs)

    @property
    def max_capacitance(self):
        return self.loads[-1]

    def rails(self):
        return 0.0, self.vdd

    def value(self, state):
        return lib.evaluate(self.function, state)


def subcircuit_ports(path, name):
    """The port list of the netlist's .subckt line for `name`, or None where the file is not there yet."""
    path = Path(path)
    if not path.is_file():
        return None
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            return [word for word in words[2:] if "=" not in word]
    raise ConfigError(f"{name}: no .subckt {name} in {path}")


def checked_ports(name, ports, settings, netlist):
    """The cell's ports in the order of its [[cell]] entry, if it has one; the netlist must agree."""
    if name in settings.cells:
        configured = settings.cells[name].ports
        if sorted(configured) != sorted(ports):
            raise ConfigError(f"{name}: the [[cell]] ports {' '.join(configured)} are not {' '.join(ports)}")
        ports = list(configured)
    found = subcircuit_ports(netlist, name)
    if found is not None and [port.upper() for port in found] != ports:
        raise ConfigError(f"{name}: {netlist} has ports {' '.join(found)}, not {' '.join(ports)}")
    return ports


def comb_cell(name, settings, corner, area, netlist):
    """A static cell from COMBS. A [[cell]] entry may give its ports in another order; the netlist must agree."""
    entry = COMBS.get(name)
    if entry is None:
        raise ConfigError(f"{name}: no entry in comb.COMBS with its inputs and function")
    inputs, output, function = tuple(entry["inputs"]), entry["output"], entry["function"]
    ports = checked_ports(name, ["VDD", "VSS", *inputs, output], settings, netlist)
    if not re.fullmatch(r"[\w\s!&|^()]+", function):
        raise ConfigError(f"{name}: '{function}' is not a function of its inputs")
    unknown = [pin for pin in lib.expression_pins(function) if pin not in inputs]
    if unknown:
        raise ConfigError(f"{name}: '{function}' names {', '.join(unknown)}, which is no input")
    slews, loads = list(entry["slews"]), list(entry["loads"])
    for index in (slews, loads):
        if len(index) < 2 or any(later <= earlier for earlier, later in zip(index, index[1:])) or index[0] <= 0:
            raise ConfigError(f"{name}: index {index} is not a rising list of positive values")
    cell = CombCell(name, ports, area, netlist, corner.vdd, inputs, output, function, slews, loads)
    try:
        for pin in inputs:
            if not deciding_states(cell, pin):
                raise ConfigError(f"{name}: '{function}' never depends on {pin}")
    except lib.LibertyError as error:
        raise ConfigError(f"{name}: {error}") from error
    return cell


# Runs

def arcs(cell):
    """(pin, side state) of every input in every side state where it decides the output."""
    return [(pin, side) for pin in cell.inputs for side in deciding_states(cell, pin)]


def arc_runs(cell, corner, prefix, points=None):
    """One transient for each grid point of each arc: the input rises, then falls, with the load on the output."""
    points = points or [(i, j) for i in range(len(cell.slews)) for j in range(len(cell.loads))]
    runs = []
    for pin, side in arcs(cell):
        suffix = f".{flop.tag(side)}" if side else ""
        for slew_index, load_index in points:
            ramp = cell.slews[slew_index] * 1e-9 * RAMP
            second = FIRST + ramp + WINDOW
            stop = second + ramp + WINDOW
            events = [(FIRST + ramp / 2, ramp, pin, True), (second + ramp / 2, ramp, pin, False)]
            sources = flop.waves(cell, {**side, pin: False}, events)
            edges = [(True, FIRST, (FIRST - BEFORE, second - BEFORE)),
                     (False, second, (second - BEFORE, stop - BEFORE / 2))]
            runs.append(Run(f"{prefix}.arc.{slew_index}.{load_index}.{pin}{suffix}", sources,
                            {cell.output: cell.loads[load_index] * 1e-12}, stop,
                            {"pin": pin, "state": label(side), "side": side, "slew": slew_index,
                             "load": load_index, "edges": edges}))
    return runs


def leakage_deck(cell, corner, title):
    """One operating point per input vector, each in its own copy of the cell."""
    states = vectors(cell)
    lines = [f"* {title}", *model_lines(corner), f'.include "{cell.netlist}"', OPTIONS]
    nodes = " ".join(port.lower() for port in cell.ports)
    printed = []
    for number, state in enumerate(states):
        lines.append(f".subckt state{number}")
        lines.append(f"xdut {nodes} {cell.name}")
        levels = {**cell.bias, **{pin: cell.vdd if state[pin] else 0.0 for pin in cell.inputs}}
        for pin, voltage in levels.items():
            lines.append(f"v{pin.lower()} {pin.lower()} 0 {voltage:.6g}")
        lines.append(".ends")
        lines.append(f"x{number} state{number}")
        power = " ".join(f"- {voltage:.6g} * i(v.x{number}.v{pin.lower()})" for pin, voltage in levels.items())
        printed += [f"let leak{number} = {power}", f"print leak{number}",
                    f"let out{number} = v(x{number}.{cell.output.lower()})", f"print out{number}"]
    lines += [".control", "op", *printed, "quit", ".endc", ".end"]
    return Deck(title, "\n".join(lines) + "\n"), states


# Measurements

def settled(cell, level, value):
    low, high = cell.rails()
    margin = SETTLED * (high - low)
    return value >= high - margin if level else value <= low + margin


def arc(cell, run, wave):
    """{output rising: (delay, transition, energy, input charge over swing)} of both edges of a run."""
    time = wave["time"]
    pin = run.facts["pin"]
    side = run.facts["side"]
    source = wave[f"v({pin.lower()})"]
    response = wave[f"v({cell.output.lower()})"]
    figures = {}
    for input_rising, start, (window_start, window_end) in run.facts["edges"]:
        output_rising = cell.value({**side, pin: input_rising})
        where = f"{run.name} {'rise' if input_rising else 'fall'} of {pin}"
        if not settled(cell, not output_rising, measure.value_at(time, response, window_start)):
            raise MeasureError(f"{where}: {cell.output} was not at its rail before the edge")
        if not settled(cell, output_rising, measure.value_at(time, response, window_end)):
            raise MeasureError(f"{where}: {cell.output} did not settle within the window")
        delay = measure.delay(time, source, cell.levels[pin], input_rising, response, cell.rails(), output_rising,
                              start, where=where)
        transition = measure.transition(time, response, cell.rails(), output_rising, start, where=where)
        energy = flop.supply_energy(cell, wave, window_start, window_end)
        if output_rising:
            energy -= run.loads[cell.output] * cell.vdd ** 2
        charge = abs(measure.integral(time, wave[f"i(v{pin.lower()})"], window_start, window_end))
        figures[output_rising] = (delay, transition, energy, charge / cell.vdd)
    return figures


def leakage(cell, states, printed, deck_name):
    """Power of each input vector from all sources, in pW; the output must sit at its rail."""
    values = {}
    for number, state in enumerate(states):
        try:
            power = printed[f"leak{number}"]
            level = printed[f"out{number}"]
        except KeyError as error:
            raise MeasureError(f"{deck_name}: no {error.args[0]} in the output") from error
        if not settled(cell, cell.value(state), level):
            raise MeasureError(f"{deck_name}: {cell.output} is at {level:.4g} V with {label(state)}")
        values[label(state)] = power * 1e12
    return values


# Liberty groups

def _grid(cell, figures, output_rising, position, scale):
    return [[figures[(i, j, output_rising)][position] * scale for j in range(len(cell.loads))]
            for i in range(len(cell.slews))]


def _tables(cell, figures):
    """Delay, transition and energy tables from {(slew, load, output rising): figures}."""
    timing, power = {}, {}
    for output_rising in (True, False):
        edge = "rise" if output_rising else "fall"
        timing[f"cell_{edge}"] = lib.Table("delay", cell.slews, cell.loads, _grid(cell, figures, output_rising, 0, 1e9))
        timing[f"{edge}_transition"] = lib.Table("delay", cell.slews, cell.loads,
                                                 _grid(cell, figures, output_rising, 1, 1e9))
        power[f"{edge}_power"] = lib.Table("energy", cell.slews, cell.loads,
                                           _grid(cell, figures, output_rising, 2, 1e12))
    order = ["cell_rise", "rise_transition", "cell_fall", "fall_transition"]
    return {name: timing[name] for name in order}, {name: power[name] for name in ("rise_power", "fall_power")}


def liberty_cell(cell, figures, capacitances, leakages):
    """figures are {pin: {(slew, load, output rising): (delay, transition, energy, ...)}}, capacitances in pF."""
    pins = [lib.Pin(pin, "input", capacitances[pin]) for pin in cell.inputs]
    timings, powers = [], []
    for pin in cell.inputs:
        timing, power = _tables(cell, figures[pin])
        timings.append(lib.Timing(pin, "combinational", timing, sense(cell, pin)))
        powers.append(lib.Power(power, related_pin=pin))
    pins.append(lib.Pin(cell.output, "output", function=cell.function, max_capacitance=cell.max_capacitance,
                        timings=timings, powers=powers))
    return lib.Cell(cell.name, cell.area, {"VDD": "primary_power", "VSS": "primary_ground"}, pins,
                    leakage=list(leakages.items()))


def slowest_by_pin(by_state):
    """From {(pin, slew, load, output rising): {side state: figures}}, the slowest side state's figures of each
    entry as {pin: {(slew, load, output rising): figures}}."""
    figures = {}
    for (pin, *key), values in flop.slowest_arcs(by_state).items():
        figures.setdefault(pin, {})[tuple(key)] = values
    return figures


# One cell at one corner

class CombJob:
    rounds = 0

    def __init__(self, cell, corner):
        self.cell = cell
        self.corner = corner
        self.prefix = f"{corner.name}.{cell.name}"
        self.runs = {}
        self.results = {}
        self.leakage_states = []

    def first_decks(self):
        runs = arc_runs(self.cell, self.corner, self.prefix)
        decks = []
        for number, first in enumerate(range(0, len(runs), DECK_RUNS)):
            title = f"{self.prefix}.arc.{number}"
            self.runs[title] = runs[first:first + DECK_RUNS]
            decks.append(flop.transient_deck(self.cell, self.corner, title, self.runs[title], max_step=MAX_STEP))
        leakage, self.leakage_states = leakage_deck(self.cell, self.corner, f"{self.prefix}.leakage")
        return decks + [leakage]

    def take(self, results):
        for result in results:
            self.results[result.deck.name] = result

    def _measured(self):
        for title, runs in self.runs.items():
            result = self.results[title]
            for run in runs:
                try:
                    yield run, arc(self.cell, run, result.waves[run.name])
                except MeasureError as error:
                    raise MeasureError(f"deck {title}, run {run.name}: {error}") from error

    def liberty_cell(self):
        by_state, charges = {}, {}
        for run, edges in self._measured():
            facts = run.facts
            for output_rising, values in edges.items():
                key = (facts["pin"], facts["slew"], facts["load"], output_rising)
                by_state.setdefault(key, {})[facts["state"]] = values
                charges.setdefault(facts["pin"], []).append(values[3])
        figures = slowest_by_pin(by_state)
        capacitances = {pin: float(np.mean(values)) * 1e12 for pin, values in charges.items()}
        result = self.results[f"{self.prefix}.leakage"]
        leakages = leakage(self.cell, self.leakage_states, result.printed, result.deck.name)
        return liberty_cell(self.cell, figures, capacitances, leakages)
