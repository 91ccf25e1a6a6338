"""Level-sensitive TSEL gates with dual-rail inputs and outputs: decks, measurements and Liberty groups."""
import itertools
from dataclasses import dataclass, field

from .. import liberty as lib
from . import measure
from .config import ConfigError
from .measure import MeasureError
from .ngspice import MAX_STEP, OPTIONS, RAMP, STEP, Deck, model_lines

# Index grids
# PHI is a trapezoid of T/4 edges at 100 MHz: a 2.5 ns ramp, 1.5 ns from 20% to 80%
CLOCK_SLEWS = [1.0, 1.5, 2.0]
DATA_SLEWS = [0.05, 0.3, 1.0]
LOADS = [0.003, 0.01, 0.03]
CONSTRAINT_DATA_SLEWS = [0.05, 0.5]

# Stimulus
FAST = 100e-12
SETTLE = 1e-9
WINDOW = 6e-9
JUDGE_AFTER = 3.5e-9

# Screened side states and vectors are run at the middle slew and load before the rest of the table. Screened
# constraint states are run at the middle clock slew, the sharp data edge and the middle load.
SCREEN_ARC = (1, 1)
SCREEN_CONSTRAINT = (1, 0, 1)

# A stored output may move by up to half its swing while the data leaves after the closing edge
STAND = 0.5

# Constraint search: a window around each point's estimate, bisected down to 56 ps. The closing edge cuts the
# function block off early in PHI's ramp, so setup follows a share of each ramp and grows with the load on the
# outputs (tsel_pbuf: 0.30 ns + 0.41 of the clock ramp + 0.35 of the data ramp + 50 ps/fF past 3 fF). Hold lies
# near the negative of that estimate without its load term, and falls by about 20 ps/fF. tsel_pao21's inputs lie
# up to 0.6 ns below the estimate (B, whose setup grows less with the clock ramp) and past 0.7 ns above it (A and
# C, through two series devices), so the window spans 1.8 ns. A window that misses the boundary moves by its
# span, at most EXTENSIONS times. Loads are in pF.
WINDOW_SEARCH = {"below": 0.7e-9, "above": 1.1e-9, "first": 3, "refine": 1, "rounds": 5, "base": 0.3e-9,
                 "clock": 0.41, "data": 0.35, "load": 55e-9, "hold_load": 20e-9}
# N gates close on PHI's falling ramp sooner: tsel_nbuf's setup is 0.35 ns + 0.25 of the clock ramp + 33 ps/fF
N_WINDOW_SEARCH = {**WINDOW_SEARCH, "base": 0.35e-9, "clock": 0.25, "load": 33e-9, "hold_load": 17e-9}
EXTENSIONS = 3

# Static cells drive a TSEL gate's inputs between 0 V and VDD. A P gate's inputs from an N gate stand at vnref
# when low, so its constraints take the worse of the two low levels.
STATIC_LOW = 0.0


# Gate functions: true input to complement, the output Y as a function of the true inputs, and its Liberty text
LATCHES = {
    "tsel_pbuf": {"inputs": {"A": "AN"}, "function": lambda v: v["A"], "text": "A & !AN", "search": WINDOW_SEARCH},
    "tsel_nbuf": {"inputs": {"A": "AN"}, "function": lambda v: v["A"], "text": "A & !AN",
                  "search": N_WINDOW_SEARCH},
    "tsel_pao21": {"inputs": {"A": "AN", "B": "BN", "C": "CN"},
                   "function": lambda v: (v["A"] and v["C"]) or v["B"], "text": "(A & C) | B",
                   "search": WINDOW_SEARCH, "screen": True},
    "tsel_nxor2": {"inputs": {"A": "AN", "B": "BN"}, "function": lambda v: v["A"] != v["B"], "text": "A ^ B",
                   "search": N_WINDOW_SEARCH, "screen": True},
}


@dataclass
class LatchCell:
    name: str
    ports: list
    transparent_high: bool
    pg_pins: dict
    bias: dict
    output_rails: tuple
    output_pins: tuple
    input_levels: tuple
    output_levels: tuple
    area: float
    clock: str = "PHI"
    pairs: dict = field(default_factory=lambda: {"A": "AN"})
    function: object = lambda v: v["A"]
    text: str = "A & !AN"
    outputs: tuple = ("Y", "YN")
    netlist: str = None
    search: dict = field(default_factory=lambda: WINDOW_SEARCH)
    screen: bool = False
    constraint_levels: tuple = ()

    @property
    def enable(self):
        return self.clock if self.transparent_high else f"!{self.clock}"

    @property
    def opening_edge(self):
        return "rising" if self.transparent_high else "falling"

    @property
    def closing_edge(self):
        return "falling" if self.transparent_high else "rising"

    @property
    def inputs(self):
        return [self.clock, *(pin for pair in self.pairs.items() for pin in pair)]

    @property
    def logic_inputs(self):
        """The true inputs that the function reads."""
        return list(self.pairs)

    def value(self, state):
        return bool(self.function(state))

    @property
    def levels(self):
        """(low, high) input drives at which setup and hold are taken: the gate's own, then any others."""
        return [self.input_levels, *self.constraint_levels]


def vectors(cell, fixed=None):
    """Every assignment of the cell's logic inputs that agrees with `fixed`, in their order."""
    fixed = fixed or {}
    free = [pin for pin in cell.logic_inputs if pin not in fixed]
    found = []
    for values in itertools.product((False, True), repeat=len(free)):
        state = {**fixed, **dict(zip(free, values))}
        found.append({pin: state[pin] for pin in cell.logic_inputs})
    return found


def deciding_states(cell, pin):
    """The side states of the other true inputs in which `pin` decides the output."""
    found = []
    for state in vectors(cell, {pin: False}):
        side = {other: value for other, value in state.items() if other != pin}
        if cell.value({**side, pin: False}) != cell.value({**side, pin: True}):
            found.append(side)
    return found


def sense(cell, pin):
    """positive_unate, negative_unate or non_unate from pin to Y over its deciding side states."""
    rising = {cell.value({**side, pin: True}) for side in deciding_states(cell, pin)}
    return {frozenset({True}): "positive_unate", frozenset({False}): "negative_unate"}.get(frozenset(rising),
                                                                                           "non_unate")


def first_vector(cell, level):
    """The first input vector whose output is `level`."""
    return next(state for state in vectors(cell) if cell.value(state) == level)


def label(state):
    return "&".join(pin if value else f"!{pin}" for pin, value in state.items())


def tag(state):
    return "".join(f"{pin}{int(value)}" for pin, value in state.items())


def pair_label(cell, state):
    """A vector with its complements, as a Liberty `when`: A&!AN&!B&BN."""
    return "&".join(f"{pin}&!{complement}" if state[pin] else f"!{pin}&{complement}"
                    for pin, complement in cell.pairs.items())


def _shape(name, ports):
    """The gate's entry in LATCHES, checked against its ports and its own Liberty text."""
    entry = LATCHES.get(name)
    if entry is None:
        raise ConfigError(f"{name}: no entry in latch.LATCHES with its inputs and function")
    missing = [key for key in ("inputs", "function", "text", "search") if key not in entry]
    if missing:
        raise ConfigError(f"{name}: its latch.LATCHES entry has no {', '.join(missing)}")
    pairs = entry["inputs"]
    if not isinstance(pairs, dict) or not pairs:
        raise ConfigError(f"{name}: the inputs of its latch.LATCHES entry are not pairs of true and complement pins")
    absent = [pin for pair in pairs.items() for pin in pair if pin not in ports]
    if absent:
        raise ConfigError(f"{name}: {', '.join(absent)} not among the ports {' '.join(ports)}")
    if not callable(entry["function"]):
        raise ConfigError(f"{name}: the function of its latch.LATCHES entry is not callable")
    cell = LatchCell(name, ports, False, {}, {}, (), (), (), (), 0.0, pairs=dict(pairs), function=entry["function"],
                     text=entry["text"])
    for state in vectors(cell):
        where = f"{name} at {label(state)}"
        try:
            value = entry["function"](state)
        except Exception as error:
            raise ConfigError(f"{where}: the function fails ({error!r})") from error
        if value not in (True, False):
            raise ConfigError(f"{where}: the function gives {value!r}, not a logic level")
        complements = {complement: not state[pin] for pin, complement in pairs.items()}
        try:
            written = lib.evaluate(entry["text"], {**state, **complements})
        except lib.LibertyError as error:
            raise ConfigError(f"{name}: {error}") from error
        if written != bool(value):
            raise ConfigError(f"{where}: '{entry['text']}' gives {int(written)} and the function {int(value)}")
    for pin in pairs:
        if not deciding_states(cell, pin):
            raise ConfigError(f"{name}: the function never depends on {pin}")
    return cell


def tsel_cell(name, settings, corner, area, netlist):
    """A TSEL gate from the configuration: PREF makes a P gate, NREF an N gate."""
    if name not in settings.cells:
        raise ConfigError(f"{name} has no [[cell]] entry with its ports")
    cell_settings = settings.cells[name]
    ports = cell_settings.ports
    shape = _shape(name, ports)
    reference = "PREF" if "PREF" in ports else "NREF"
    voltage = settings.bias(name, reference, corner)
    p_gate = reference == "PREF"
    rails = (0.0, voltage) if p_gate else (voltage, corner.vdd)
    pg_pins = {"VDD": "primary_power", "VSS": "primary_ground",
               reference: "primary_power" if p_gate else "primary_ground"}
    output_pins = ("PREF", "VSS") if p_gate else ("VDD", "NREF")
    bias = {"VDD": corner.vdd, "VSS": 0.0, reference: voltage}
    first = next(iter(shape.pairs))
    low, high = settings.level(name, first, corner)
    others = ((STATIC_LOW, high),) if low != STATIC_LOW else ()
    return LatchCell(name, ports, not p_gate, pg_pins, bias, rails, output_pins, (low, high),
                     settings.level(name, "Y", corner), area, pairs=shape.pairs, function=shape.function,
                     text=shape.text, netlist=netlist, search=LATCHES[name]["search"],
                     screen=LATCHES[name].get("screen", False), constraint_levels=others)


# Deck writing

@dataclass
class Run:
    name: str
    sources: dict
    loads: dict
    stop: float
    facts: dict = field(default_factory=dict)


def _pwl(points):
    return " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + " 1 " + f"{points[-1][1]:.6g}"


def _edge(start, duration, before, after):
    return [(start, before), (start + duration, after)]


def _header(cell, corner, title):
    lines = [f"* {title}", *model_lines(corner), f'.include "{cell.netlist}"', OPTIONS]
    nodes = " ".join(port.lower() for port in cell.ports)
    lines.append(f"xdut {nodes} {cell.name}")
    for pin, voltage in cell.bias.items():
        if pin == "VSS":
            lines.append(f"v{pin.lower()} {pin.lower()} 0 0")
        else:
            lines.append(f"v{pin.lower()} {pin.lower()} 0 {voltage:.6g}")
    for pin in cell.inputs:
        lines.append(f"v{pin.lower()} {pin.lower()} 0 pwl(0 0 1 0)")
    for output in cell.outputs:
        lines.append(f"c{output.lower()} {output.lower()} 0 1f")
    return lines


def _signals(cell):
    nodes = [*cell.inputs, *cell.outputs]
    sources = [*cell.inputs, *cell.bias]
    return [f"v({node.lower()})" for node in nodes] + [f"i(v{pin.lower()})" for pin in sources]


def transient_deck(cell, corner, title, runs):
    lines = _header(cell, corner, title)
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    signals = " ".join(_signals(cell))
    for run in runs:
        for pin, points in run.sources.items():
            lines.append(f"alter @v{pin.lower()}[pwl] = [ {_pwl(points)} ]")
        for output in cell.outputs:
            lines.append(f"alter c{output.lower()} = {run.loads.get(output, 0.0):.6g}")
        lines.append(f"tran {STEP:.6g} {run.stop:.6g} 0 {MAX_STEP:.6g}")
        lines.append(f"wrdata {run.name} {signals}")
        lines.append("destroy all")
    lines += ["quit", ".endc", ".end"]
    return Deck(title, "\n".join(lines) + "\n", [run.name for run in runs])


# Stimulus

def _levels(cell, corner):
    low, high = cell.input_levels
    transparent = corner.vdd if cell.transparent_high else 0.0
    closed = corner.vdd - transparent
    return low, high, transparent, closed


def _inputs(cell, corner, state, events=(), levels=None):
    """Every input pair from the vector `state`, with (50% time, full ramp, pin) events that each toggle a pin,
    driven between the cell's input levels or the (low, high) that `levels` gives."""
    low, high = levels or cell.input_levels
    sources = {}
    for pin, complement in cell.pairs.items():
        value = state[pin]
        points = [(0.0, high if value else low)]
        for middle, ramp, moving in events:
            if moving != pin:
                continue
            before = high if value else low
            value = not value
            after = high if value else low
            points += _edge(middle - ramp / 2, ramp, before, after)
        sources[pin] = points
        sources[complement] = [(time, high + low - level) for time, level in points]
    return sources


def _suffix(cell, *parts):
    """Run names of a single-pair gate carry no pin or side state."""
    return "" if len(cell.pairs) == 1 else "".join(f".{part}" for part in parts)


def data_arcs(cell):
    """(pin, side state) of every true input in every side state where it decides the output."""
    return [(pin, side) for pin in cell.pairs for side in deciding_states(cell, pin)]


def full_grid(slews):
    return [(i, j) for i in range(len(slews)) for j in range(len(LOADS))]


def data_arc_runs(cell, corner, prefix, arcs=None, grid=None):
    """Both outputs loaded alike, as the next gate's input pair loads them; one run gives the edge of each."""
    _, _, transparent, _ = _levels(cell, corner)
    grid = grid or full_grid(DATA_SLEWS)
    runs = []
    for pin, side in arcs or data_arcs(cell):
        suffix = _suffix(cell, pin, tag(side))
        for slew_index, slew in enumerate(DATA_SLEWS):
            ramp = slew * 1e-9 * RAMP
            for load_index, load in enumerate(LOADS):
                if (slew_index, load_index) not in grid:
                    continue
                for rising in (True, False):
                    sources = {cell.clock: [(0.0, transparent)]}
                    sources.update(_inputs(cell, corner, {**side, pin: not rising}, [(SETTLE + ramp / 2, ramp, pin)]))
                    true_rising = cell.value({**side, pin: rising})
                    name = f"{prefix}.data.{slew_index}.{load_index}.{'rise' if rising else 'fall'}{suffix}"
                    runs.append(Run(name, sources, {output: load * 1e-12 for output in cell.outputs},
                                    SETTLE + ramp + WINDOW,
                                    {"slew": slew_index, "load": load_index, "rising": rising, "start": SETTLE,
                                     "outputs": output_edges(cell, true_rising), "pin": pin, "state": label(side)}))
    return runs


def output_edges(cell, true_rising):
    """{output: rising} of an event in which Y rises or falls."""
    return {cell.outputs[0]: true_rising, cell.outputs[1]: not true_rising}


def prior_vectors(cell, state):
    """Every vector whose output is the other level, nearest `state` first."""
    found = [vector for vector in vectors(cell) if cell.value(vector) != cell.value(state)]
    if not found:
        raise MeasureError(f"{cell.name}: the output is {int(cell.value(state))} at every vector")
    return sorted(found, key=lambda vector: sum(vector[pin] != state[pin] for pin in cell.pairs))


def enable_states(cell):
    """{output level: vectors}: every vector, by the level that it makes."""
    return {level: [state for state in vectors(cell) if cell.value(state) == level] for level in (True, False)}


def enable_arc_runs(cell, corner, prefix, states=None, grid=None, priors=None):
    """The gate closes on a vector of the other level, takes the next one while closed, and opens. `states` lists
    the vectors of each level of Y; each is reached from every vector of the other level, or from those that
    `priors` lists by the vector's label. Which input changes decides the delay (in tsel_nxor2, B is slower than
    A), so the slowest of them sets the table. Both outputs are loaded alike."""
    _, _, transparent, closed = _levels(cell, corner)
    close_at, change_at, open_at = SETTLE, SETTLE + 2e-9, SETTLE + 4e-9
    states = states or enable_states(cell)
    grid = grid or full_grid(CLOCK_SLEWS)
    runs = []
    for slew_index, slew in enumerate(CLOCK_SLEWS):
        ramp = slew * 1e-9 * RAMP
        for load_index, load in enumerate(LOADS):
            if (slew_index, load_index) not in grid:
                continue
            for rising in (True, False):
                for state in states[rising]:
                    every = prior_vectors(cell, state)
                    chosen = priors[label(state)] if priors else every
                    for prior in chosen:
                        clock = [(0.0, transparent), *_edge(close_at, FAST, transparent, closed),
                                 *_edge(open_at, ramp, closed, transparent)]
                        sources = {cell.clock: clock}
                        changes = [(change_at, FAST, pin) for pin in cell.pairs if prior[pin] != state[pin]]
                        sources.update(_inputs(cell, corner, prior, changes))
                        suffix = _suffix(cell, tag(state)) + ("" if len(every) == 1 else f".{tag(prior)}")
                        name = f"{prefix}.enable.{slew_index}.{load_index}.{'rise' if rising else 'fall'}{suffix}"
                        state_name = label(state) + ("" if len(every) == 1 else f" after {label(prior)}")
                        runs.append(Run(name, sources, {output: load * 1e-12 for output in cell.outputs},
                                        open_at + ramp + WINDOW,
                                        {"slew": slew_index, "load": load_index, "rising": rising,
                                         "start": open_at, "outputs": output_edges(cell, rising),
                                         "state": state_name, "vector": label(state), "prior": label(prior)}))
    return runs


def constraint_grid(cell=None):
    """(clock slew, data slew, load) of each constraint point. A gate with several input pairs takes its setup and
    hold at the middle PHI slew only, the 1.5 ns of the block's 100 MHz power clock, to keep within its run
    budget."""
    clocks = [SCREEN_CONSTRAINT[0]] if cell is not None and cell.screen else range(len(CLOCK_SLEWS))
    return [(clock, data, load) for clock in clocks for data in range(len(CONSTRAINT_DATA_SLEWS))
            for load in range(len(LOADS))]


def constraint_states(cell, pin):
    """(side state, level index) of every search of a true input: each side state where it decides the output, at
    each input drive in `cell.levels`."""
    return [(side, level) for side in deciding_states(cell, pin) for level in range(len(cell.levels))]


def state_label(cell, side, level):
    """A constraint state as text: the side state, and the input low level where the cell takes several."""
    text = label(side)
    if len(cell.levels) > 1:
        text = f"{text} low {cell.levels[level][0]:.4g} V".strip()
    return text


def search_range(cell, kind, point):
    """The offsets that a constraint search spans at a point (clock slew, data slew, rising, pin, side, load, ...)."""
    clock_ramp = CLOCK_SLEWS[point[0]] * 1e-9 * RAMP
    data_ramp = CONSTRAINT_DATA_SLEWS[point[1]] * 1e-9 * RAMP
    search = cell.search
    estimate = search["base"] + search["clock"] * clock_ramp + search["data"] * data_ramp
    extra = LOADS[point[5]] - LOADS[0]
    if kind == "hold":
        estimate += search["hold_load"] * extra
        return -estimate - search["above"], -estimate + search["below"]
    estimate += search["load"] * extra
    return estimate - search["below"], estimate + search["above"]


def constraint_runs(cell, corner, prefix, kind, offsets_by_point):
    """Setup: data reaches its new level `offset` before the closing edge's 50% point. Hold: the data,
    stored before the edge, leaves `offset` after it. Points are (clock slew, data slew, rising, pin, side, load,
    level), and both outputs carry the point's load."""
    _, _, transparent, closed = _levels(cell, corner)
    runs = []
    for point, offsets in offsets_by_point.items():
        clock_index, data_index, rising, pin, side, load_index, level = point
        side = dict(side)
        clock_ramp = CLOCK_SLEWS[clock_index] * 1e-9 * RAMP
        data_ramp = CONSTRAINT_DATA_SLEWS[data_index] * 1e-9 * RAMP
        spans = [*search_range(cell, "setup", point), *search_range(cell, "hold", point), *offsets]
        middle = SETTLE + max(abs(offset) for offset in spans) + 2 * data_ramp
        clock = [(0.0, transparent), *_edge(middle - clock_ramp / 2, clock_ramp, transparent, closed)]
        judge = middle + clock_ramp / 2 + JUDGE_AFTER
        want = cell.value({**side, pin: rising if kind == "setup" else not rising})
        levels = "" if len(cell.levels) == 1 else f".low{level}"
        for number, offset in enumerate(offsets):
            sources = {cell.clock: clock}
            change = middle - offset if kind == "setup" else middle + offset
            sources.update(_inputs(cell, corner, {**side, pin: not rising}, [(change, data_ramp, pin)],
                                   cell.levels[level]))
            name = (f"{prefix}.{kind}.{clock_index}.{data_index}.{load_index}.{'rise' if rising else 'fall'}"
                    f"{_suffix(cell, pin, tag(side))}{levels}.{number}")
            loads = {output: LOADS[load_index] * 1e-12 for output in cell.outputs}
            runs.append(Run(name, sources, loads, judge + 0.1e-9,
                            {"point": point, "offset": offset, "judge": judge, "want": want,
                             "change": change - data_ramp / 2}))
    return runs


def capacitance_runs(cell, corner, prefix):
    """Each true input's edges, with its complement, with the gate transparent and closed in its first deciding
    side state; the clock's edges with either output level."""
    _, _, transparent, closed = _levels(cell, corner)
    runs = []
    for state, level in (("open", transparent), ("closed", closed)):
        for pin in cell.pairs:
            side = deciding_states(cell, pin)[0]
            for rising in (True, False):
                sources = {cell.clock: [(0.0, level)]}
                sources.update(_inputs(cell, corner, {**side, pin: not rising}, [(SETTLE + FAST / 2, FAST, pin)]))
                runs.append(Run(f"{prefix}.cap.data.{state}.{'rise' if rising else 'fall'}{_suffix(cell, pin)}",
                                sources, {}, SETTLE + FAST + 3e-9, {"pin": pin, "rising": rising, "start": SETTLE}))
        high = level == corner.vdd
        for stored in (True, False):
            sources = {cell.clock: [(0.0, level), *_edge(SETTLE, FAST, level, corner.vdd - level)]}
            sources.update(_inputs(cell, corner, first_vector(cell, stored)))
            runs.append(Run(f"{prefix}.cap.clock.{state}.{'high' if stored else 'low'}", sources, {},
                            SETTLE + FAST + 3e-9, {"pin": cell.clock, "rising": not high, "start": SETTLE}))
    return runs


def energy_runs(cell, corner, prefix):
    """Inputs that move while the outputs stand: each true input while closed, in every side state where it
    decides, and the clock with the inputs kept."""
    _, _, transparent, closed = _levels(cell, corner)
    first, second, stop = SETTLE + 2e-9, SETTLE + 5e-9, SETTLE + 8e-9
    runs = []
    for pin, side in data_arcs(cell):
        for slew_index, slew in enumerate(DATA_SLEWS):
            ramp = slew * 1e-9 * RAMP
            for stored_high in (False, True):
                start = cell.value({**side, pin: True}) == stored_high
                sources = {cell.clock: [(0.0, transparent), *_edge(SETTLE, FAST, transparent, closed)]}
                sources.update(_inputs(cell, corner, {**side, pin: start},
                                       [(first + ramp / 2, ramp, pin), (second + ramp / 2, ramp, pin)]))
                name = f"{prefix}.energy.data.{slew_index}.{'high' if stored_high else 'low'}{_suffix(cell, pin, tag(side))}"
                runs.append(Run(name, sources, {}, stop + 0.2e-9,
                                {"pin": pin, "slew": slew_index, "first_rising": not start,
                                 "windows": [(first, second), (second, stop)]}))
    for slew_index, slew in enumerate(CLOCK_SLEWS):
        ramp = slew * 1e-9 * RAMP
        for data_high in (False, True):
            sources = {cell.clock: [(0.0, transparent), *_edge(first, ramp, transparent, closed),
                                    *_edge(second, ramp, closed, transparent)]}
            sources.update(_inputs(cell, corner, first_vector(cell, data_high)))
            facts = {"pin": cell.clock, "slew": slew_index, "first_rising": not cell.transparent_high,
                     "windows": [(first, second), (second, stop + ramp)]}
            runs.append(Run(f"{prefix}.energy.clock.{slew_index}.{'high' if data_high else 'low'}", sources, {},
                            stop + ramp + 0.2e-9, facts))
    return runs


def leakage_deck(cell, corner, title):
    """One operating point per state, each in its own copy of the cell; the outputs start at the stored level."""
    low, high, transparent, closed = _levels(cell, corner)
    states = leakage_states(cell)
    lines = [f"* {title}", *model_lines(corner), f'.include "{cell.netlist}"', OPTIONS]
    nodes = " ".join(port.lower() for port in cell.ports)
    printed = []
    for number, (when, clock_open, state, stored) in enumerate(states):
        lines.append(f".subckt state{number}")
        lines.append(f"xdut {nodes} {cell.name}")
        levels = dict(cell.bias)
        levels[cell.clock] = transparent if clock_open else closed
        for pin, complement in cell.pairs.items():
            levels[pin] = high if state[pin] else low
            levels[complement] = low if state[pin] else high
        for pin, voltage in levels.items():
            lines.append(f"v{pin.lower()} {pin.lower()} 0 {voltage:.6g}")
        lines.append(".ends")
        lines.append(f"x{number} state{number}")
        rail_low, rail_high = cell.output_rails
        true_output, complement_output = (cell.outputs[0].lower(), cell.outputs[1].lower())
        lines.append(f".nodeset v(x{number}.{true_output})={rail_high if stored else rail_low:.6g}")
        lines.append(f".nodeset v(x{number}.{complement_output})={rail_low if stored else rail_high:.6g}")
        power = " ".join(f"- {voltage:.6g} * i(v.x{number}.v{pin.lower()})" for pin, voltage in levels.items())
        printed.append(f"let leak{number} = {power}")
        printed.append(f"print leak{number}")
        printed.append(f"let true{number} = v(x{number}.{true_output})")
        printed.append(f"print true{number}")
        printed.append(f"let complement{number} = v(x{number}.{complement_output})")
        printed.append(f"print complement{number}")
    lines += [".control", "op", *printed, "quit", ".endc", ".end"]
    return Deck(title, "\n".join(lines) + "\n"), states


def leakage_states(cell):
    """(when, transparent, vector, stored): open at every vector, and closed with either stored level at the
    first vector of each output level. A gate with several input pairs is taken open only. Its latch paths are
    enabled by copies of the other output's function block, so while it is closed its outputs are held by a
    loop of the restoring pair and one latch device, and the operating point of tsel_nxor2 settles between the
    rails there whatever the node set (both outputs near 0.53 and 1.10 V at typ)."""
    clock = cell.clock if cell.transparent_high else f"!{cell.clock}"
    closed = f"!{cell.clock}" if cell.transparent_high else cell.clock
    states = [(f"{clock}&{pair_label(cell, state)}", True, state, cell.value(state)) for state in vectors(cell)]
    if cell.screen:
        return states
    for level in (False, True):
        state = first_vector(cell, level)
        for stored in (False, True):
            states.append((f"{closed}&{pair_label(cell, state)}&{'IQ' if stored else '!IQ'}", False, state, stored))
    return states


# Measurements

def _output_wave(wave, cell, output):
    return wave[f"v({output.lower()})"]


def _arc(cell, run, wave, source, source_levels, source_rising):
    """{output: (delay, transition, energy)} of both outputs from one edge of source. Both edges are one event,
    so they carry the same energy."""
    time = wave["time"]
    start = run.facts["start"]
    energy = arc_energy(cell, run, wave)
    figures = {}
    for output, output_rising in run.facts["outputs"].items():
        where = f"{run.name} {output}"
        response = _output_wave(wave, cell, output)
        figures[output] = (measure.delay(time, wave[f"v({source.lower()})"], source_levels, source_rising,
                                         response, cell.output_rails, output_rising, start, where=where),
                           measure.transition(time, response, cell.output_rails, output_rising, start, where=where),
                           energy)
    return figures


def data_arc(cell, corner, run, wave):
    return _arc(cell, run, wave, run.facts["pin"], cell.input_levels, run.facts["rising"])


def enable_arc(cell, corner, run, wave):
    return _arc(cell, run, wave, cell.clock, (0.0, corner.vdd), cell.transparent_high)


def stored(cell, run, wave, kind):
    """Whether the outputs hold the level that the constraint protects at the judging time; after a hold, neither
    may have moved by more than STAND of its swing since the data left."""
    judge = run.facts["judge"]
    time = wave["time"]
    value = measure.value_at(time, _output_wave(wave, cell, cell.outputs[0]), judge)
    complement = measure.value_at(time, _output_wave(wave, cell, cell.outputs[1]), judge)
    if not measure.holds(value, complement, cell.output_levels, run.facts["want"]):
        return False
    if kind == "setup":
        return True
    swing = cell.output_rails[1] - cell.output_rails[0]
    return all(measure.excursion(time, _output_wave(wave, cell, output), run.facts["change"]) <= STAND * swing
               for output in cell.outputs)


def supply_energy(cell, wave, start, end):
    """Energy from the supplies between two times, less their power at the start held over the window."""
    time = wave["time"]
    power = sum(-voltage * wave[f"i(v{pin.lower()})"] for pin, voltage in cell.bias.items())
    return measure.integral(time, power, start, end) - measure.value_at(time, power, start) * (end - start)


def arc_energy(cell, run, wave):
    """A switching event's energy, less the CV2 of the load that the supplies charge, on the rising output."""
    start = run.facts["start"] - 0.1e-9
    energy = supply_energy(cell, wave, start, run.stop - 0.1e-9)
    swing = cell.output_rails[1] - cell.output_rails[0]
    return energy - sum(run.loads[output] * swing ** 2 for output, rising in run.facts["outputs"].items() if rising)


def passive_energy(cell, run, wave):
    """Energy of each input edge of an energy run, as {rising: joules}."""
    energies = {}
    rising = run.facts["first_rising"]
    for start, end in run.facts["windows"]:
        energies[rising] = supply_energy(cell, wave, start - 0.1e-9, end)
        rising = not rising
    return energies


def capacitance(cell, corner, run, wave):
    time = wave["time"]
    start = run.facts["start"]
    pin = run.facts["pin"]
    if pin != cell.clock:
        low, high = cell.input_levels
        return {name: abs(measure.integral(time, wave[f"i(v{name.lower()})"], start, time[-1])) / (high - low)
                for name in (pin, cell.pairs[pin])}
    charge = abs(measure.integral(time, wave[f"i(v{cell.clock.lower()})"], start, time[-1]))
    return {cell.clock: charge / corner.vdd}


def leakage(cell, states, printed, deck_name):
    """Power of each state from all sources, in pW; each state must hold its stored level."""
    values = {}
    for number, (when, clock_open, state, stored_high) in enumerate(states):
        try:
            power = printed[f"leak{number}"]
            value = printed[f"true{number}"]
            complement = printed[f"complement{number}"]
        except KeyError as error:
            raise MeasureError(f"{deck_name}: no {error.args[0]} in the output") from error
        if (value > complement) != stored_high:
            raise MeasureError(f"{deck_name}: state {when} did not keep its stored level")
        values[when] = power * 1e12
    return values


# Liberty groups

def _grid(index_1, index_2, figures, output, output_rising, position, scale):
    return [[figures[(i, j, output_rising, output)][position] * scale for j in range(len(index_2))]
            for i in range(len(index_1))]


def _arc_groups(index_1, figures, output):
    """Delay, transition and energy tables of one output, from {(slew, load, output rising, output): figures}."""
    timing, power = {}, {}
    for output_rising in (True, False):
        edge = "rise" if output_rising else "fall"
        timing[f"cell_{edge}"] = lib.Table("delay", index_1, LOADS,
                                           _grid(index_1, LOADS, figures, output, output_rising, 0, 1e9))
        timing[f"{edge}_transition"] = lib.Table("delay", index_1, LOADS,
                                                 _grid(index_1, LOADS, figures, output, output_rising, 1, 1e9))
        power[f"{edge}_power"] = lib.Table("energy", index_1, LOADS,
                                           _grid(index_1, LOADS, figures, output, output_rising, 2, 1e12))
    order = ["cell_rise", "rise_transition", "cell_fall", "fall_transition"]
    return {name: timing[name] for name in order}, {name: power[name] for name in ("rise_power", "fall_power")}


def _passive(index, energies, same_sense):
    """rise_power and fall_power of an input from {slew: {data rising: joules}}."""
    tables = {}
    for pin_rising in (True, False):
        rising = pin_rising if same_sense else not pin_rising
        values = [energies[slew][rising] * 1e12 for slew in range(len(index))]
        tables["rise_power" if pin_rising else "fall_power"] = lib.Table("passive", index, None, values)
    return tables


FLIPPED = {"positive_unate": "negative_unate", "negative_unate": "positive_unate", "non_unate": "non_unate"}


def liberty_cell(cell, data_figures, enable_figures, constraints, capacitances, leakages, passive):
    """data_figures are {true pin: {(slew, load, output rising, output): figures}}, constraints
    {kind: {true pin: {(clock slew, data slew, load, data rising): seconds}}} and passive
    {pin: {slew: {rising: J}}}. Constraints are indexed on the load of Y, which YN carries alike."""
    power_pin, ground_pin = cell.output_pins
    clock_power = lib.Power(_passive(CLOCK_SLEWS, passive[cell.clock], True))
    pins = [lib.Pin(cell.clock, "input", capacitances[cell.clock], clock=True, powers=[clock_power])]
    clocks = sorted({clock for clock, _, _ in constraint_grid(cell)})
    for data, complement in cell.pairs.items():
        for pin, same_sense in ((data, True), (complement, False)):
            timings = []
            for kind in ("setup", "hold"):
                tables = {}
                for data_rising in (True, False):
                    constraint_rising = data_rising if same_sense else not data_rising
                    name = "rise_constraint" if constraint_rising else "fall_constraint"
                    values = [[[constraints[kind][data][(i, j, k, data_rising)] * 1e9 for k in range(len(LOADS))]
                               for j in range(len(CONSTRAINT_DATA_SLEWS))] for i in clocks]
                    tables[name] = lib.Table("loaded_constraint", [CLOCK_SLEWS[i] for i in clocks],
                                             CONSTRAINT_DATA_SLEWS, values, LOADS)
                tables = {name: tables[name] for name in ("rise_constraint", "fall_constraint")}
                timings.append(lib.Timing(cell.clock, f"{kind}_{cell.closing_edge}", tables,
                                          related_output_pin=cell.outputs[0]))
            powers = [lib.Power(_passive(DATA_SLEWS, passive[data], same_sense))]
            pins.append(lib.Pin(pin, "input", capacitances[pin], timings=timings, powers=powers))
    for output, positive in zip(cell.outputs, (True, False)):
        timings, powers = [], []
        for data, complement in cell.pairs.items():
            # The true input and its complement switch together, so both arcs are the same events
            timing, power = _arc_groups(DATA_SLEWS, data_figures[data], output)
            data_sense = sense(cell, data) if positive else FLIPPED[sense(cell, data)]
            for pin, pin_sense in ((data, data_sense), (complement, FLIPPED[data_sense])):
                timings.append(lib.Timing(pin, "combinational", timing, pin_sense))
                powers.append(lib.Power(power, related_pin=pin))
        timing, power = _arc_groups(CLOCK_SLEWS, enable_figures, output)
        timings.append(lib.Timing(cell.clock, f"{cell.opening_edge}_edge", timing, "non_unate"))
        powers.append(lib.Power(power, related_pin=cell.clock))
        pins.append(lib.Pin(output, "output", function="IQ" if positive else "IQN", related_power_pin=power_pin,
                            related_ground_pin=ground_pin, max_capacitance=LOADS[-1], timings=timings, powers=powers))
    latch = lib.Latch("IQ", "IQN", cell.enable, cell.text)
    return lib.Cell(cell.name, cell.area, cell.pg_pins, pins, latch, list(leakages.items()))
