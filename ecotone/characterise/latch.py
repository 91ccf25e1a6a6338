"""Level-sensitive latches with complementary data and outputs: decks, measurements and Liberty groups."""
from dataclasses import dataclass, field

from .. import liberty as lib
from . import measure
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

# A stored output may move by up to half its swing while the data leaves after the closing edge
STAND = 0.5

# Constraint search: offsets of the data edge from the clock's 50% point, by count. PHI's slow ramp keeps
# setup above 0.5 ns and hold below -0.5 ns. Two rounds bracket each point within 52 ps, under a tenth of
# the smallest constraint, because the arcs check tests at the value and 30% short of it.
SETUP_RANGE = (-0.5e-9, 2.0e-9)
HOLD_RANGE = (-2.0e-9, 0.5e-9)
FIRST_OFFSETS = 9
REFINE_OFFSETS = 5
ROUNDS = 2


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
    data: str = "A"
    complement: str = "AN"
    outputs: tuple = ("Y", "YN")
    netlist: str = None

    @property
    def enable(self):
        return self.clock if self.transparent_high else f"!{self.clock}"

    @property
    def opening_edge(self):
        return "rising" if self.transparent_high else "falling"

    @property
    def closing_edge(self):
        return "falling" if self.transparent_high else "rising"


def tsel_cell(name, settings, corner, area, netlist):
    """A TSEL buffer from the configuration: PREF makes a P gate, NREF an N gate."""
    cell_settings = settings.cells[name]
    ports = cell_settings.ports
    reference = "PREF" if "PREF" in ports else "NREF"
    voltage = settings.bias(name, reference, corner)
    p_gate = reference == "PREF"
    rails = (0.0, voltage) if p_gate else (voltage, corner.vdd)
    pg_pins = {"VDD": "primary_power", "VSS": "primary_ground",
               reference: "primary_power" if p_gate else "primary_ground"}
    output_pins = ("PREF", "VSS") if p_gate else ("VDD", "NREF")
    bias = {"VDD": corner.vdd, "VSS": 0.0, reference: voltage}
    return LatchCell(name, ports, not p_gate, pg_pins, bias, rails, output_pins, settings.level(name, "A", corner),
                     settings.level(name, "Y", corner), area, netlist=netlist)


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
    for pin in (cell.clock, cell.data, cell.complement):
        lines.append(f"v{pin.lower()} {pin.lower()} 0 pwl(0 0 1 0)")
    for output in cell.outputs:
        lines.append(f"c{output.lower()} {output.lower()} 0 1f")
    return lines


def _signals(cell):
    nodes = [cell.clock, cell.data, cell.complement, *cell.outputs]
    sources = [cell.clock, cell.data, cell.complement, *cell.bias]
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


def _data(cell, corner, events, start_high):
    """Data and complement waveforms from (50% time, full ramp) events, starting at `start_high`."""
    low, high, _, _ = _levels(cell, corner)
    value = start_high
    data = [(0.0, high if value else low)]
    for middle, ramp in events:
        before = high if value else low
        value = not value
        after = high if value else low
        data += _edge(middle - ramp / 2, ramp, before, after)
    complement = [(time, high + low - level) for time, level in data]
    return {cell.data: data, cell.complement: complement}


def data_arc_runs(cell, corner, prefix):
    """Each output loaded alone, the other one left open."""
    _, _, transparent, _ = _levels(cell, corner)
    runs = []
    for slew_index, slew in enumerate(DATA_SLEWS):
        ramp = slew * 1e-9 * RAMP
        for load_index, load in enumerate(LOADS):
            for rising in (True, False):
                for output in cell.outputs:
                    sources = {cell.clock: [(0.0, transparent)]}
                    sources.update(_data(cell, corner, [(SETTLE + ramp / 2, ramp)], not rising))
                    name = f"{prefix}.data.{slew_index}.{load_index}.{'rise' if rising else 'fall'}.{output}"
                    runs.append(Run(name, sources, {output: load * 1e-12}, SETTLE + ramp + WINDOW,
                                    {"slew": slew_index, "load": load_index, "rising": rising, "start": SETTLE,
                                     "output": output}))
    return runs


def enable_arc_runs(cell, corner, prefix):
    _, _, transparent, closed = _levels(cell, corner)
    close_at, change_at, open_at = SETTLE, SETTLE + 2e-9, SETTLE + 4e-9
    runs = []
    for slew_index, slew in enumerate(CLOCK_SLEWS):
        ramp = slew * 1e-9 * RAMP
        for load_index, load in enumerate(LOADS):
            for rising in (True, False):
                for output in cell.outputs:
                    clock = [(0.0, transparent), *_edge(close_at, FAST, transparent, closed),
                             *_edge(open_at, ramp, closed, transparent)]
                    sources = {cell.clock: clock}
                    sources.update(_data(cell, corner, [(change_at, FAST)], not rising))
                    name = f"{prefix}.enable.{slew_index}.{load_index}.{'rise' if rising else 'fall'}.{output}"
                    runs.append(Run(name, sources, {output: load * 1e-12}, open_at + ramp + WINDOW,
                                    {"slew": slew_index, "load": load_index, "rising": rising, "start": open_at,
                                     "output": output}))
    return runs


def constraint_runs(cell, corner, prefix, kind, offsets_by_point):
    """Setup: data reaches its new level `offset` before the closing edge's 50% point. Hold: the data,
    stored before the edge, leaves `offset` after it."""
    _, _, transparent, closed = _levels(cell, corner)
    runs = []
    for (clock_index, data_index, rising), offsets in offsets_by_point.items():
        clock_ramp = CLOCK_SLEWS[clock_index] * 1e-9 * RAMP
        data_ramp = CONSTRAINT_DATA_SLEWS[data_index] * 1e-9 * RAMP
        middle = SETTLE + max(-SETUP_RANGE[0], SETUP_RANGE[1], -HOLD_RANGE[0], HOLD_RANGE[1]) + 2 * data_ramp
        clock = [(0.0, transparent), *_edge(middle - clock_ramp / 2, clock_ramp, transparent, closed)]
        judge = middle + clock_ramp / 2 + JUDGE_AFTER
        for number, offset in enumerate(offsets):
            sources = {cell.clock: clock}
            if kind == "setup":
                sources.update(_data(cell, corner, [(middle - offset, data_ramp)], not rising))
            else:
                sources.update(_data(cell, corner, [(middle + offset, data_ramp)], not rising))
            name = f"{prefix}.{kind}.{clock_index}.{data_index}.{'rise' if rising else 'fall'}.{number}"
            loads = {output: LOADS[0] * 1e-12 for output in cell.outputs}
            change = middle + offset - data_ramp / 2 if kind == "hold" else middle - offset - data_ramp / 2
            runs.append(Run(name, sources, loads, judge + 0.1e-9,
                            {"point": (clock_index, data_index, rising), "offset": offset, "judge": judge,
                             "change": change}))
    return runs


def capacitance_runs(cell, corner, prefix):
    """Each input's edges with the cell transparent and closed; the data input's edges carry the complement."""
    _, _, transparent, closed = _levels(cell, corner)
    runs = []
    for state, level in (("open", transparent), ("closed", closed)):
        for rising in (True, False):
            sources = {cell.clock: [(0.0, level)]}
            sources.update(_data(cell, corner, [(SETTLE + FAST / 2, FAST)], not rising))
            runs.append(Run(f"{prefix}.cap.data.{state}.{'rise' if rising else 'fall'}", sources, {},
                            SETTLE + FAST + 3e-9, {"pin": "data", "rising": rising, "start": SETTLE}))
        high = level == corner.vdd
        for stored in (True, False):
            sources = {cell.clock: [(0.0, level), *_edge(SETTLE, FAST, level, corner.vdd - level)]}
            sources.update(_data(cell, corner, [], stored))
            runs.append(Run(f"{prefix}.cap.clock.{state}.{'high' if stored else 'low'}", sources, {},
                            SETTLE + FAST + 3e-9, {"pin": "clock", "rising": not high, "start": SETTLE}))
    return runs


def energy_runs(cell, corner, prefix):
    """Inputs that move while the outputs stand: the data while closed, and the clock with the data kept."""
    _, _, transparent, closed = _levels(cell, corner)
    first, second, stop = SETTLE + 2e-9, SETTLE + 5e-9, SETTLE + 8e-9
    runs = []
    for slew_index, slew in enumerate(DATA_SLEWS):
        ramp = slew * 1e-9 * RAMP
        for stored_high in (False, True):
            sources = {cell.clock: [(0.0, transparent), *_edge(SETTLE, FAST, transparent, closed)]}
            sources.update(_data(cell, corner, [(first + ramp / 2, ramp), (second + ramp / 2, ramp)], stored_high))
            runs.append(Run(f"{prefix}.energy.data.{slew_index}.{'high' if stored_high else 'low'}", sources, {},
                            stop + 0.2e-9,
                            {"pin": cell.data, "slew": slew_index, "first_rising": not stored_high,
                             "windows": [(first, second), (second, stop)]}))
    for slew_index, slew in enumerate(CLOCK_SLEWS):
        ramp = slew * 1e-9 * RAMP
        for data_high in (False, True):
            sources = {cell.clock: [(0.0, transparent), *_edge(first, ramp, transparent, closed),
                                    *_edge(second, ramp, closed, transparent)]}
            sources.update(_data(cell, corner, [], data_high))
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
    for number, (when, clock_open, data_high, stored) in enumerate(states):
        lines.append(f".subckt state{number}")
        lines.append(f"xdut {nodes} {cell.name}")
        levels = dict(cell.bias)
        levels[cell.clock] = transparent if clock_open else closed
        levels[cell.data] = high if data_high else low
        levels[cell.complement] = low if data_high else high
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
    """(when, transparent, data, stored): both open states, and the four closed ones."""
    clock = cell.clock if cell.transparent_high else f"!{cell.clock}"
    closed = f"!{cell.clock}" if cell.transparent_high else cell.clock
    states = []
    for data_high in (False, True):
        data = f"{cell.data}&!{cell.complement}" if data_high else f"!{cell.data}&{cell.complement}"
        states.append((f"{clock}&{data}", True, data_high, data_high))
    for data_high in (False, True):
        for stored in (False, True):
            data = f"{cell.data}&!{cell.complement}" if data_high else f"!{cell.data}&{cell.complement}"
            state = "IQ" if stored else "!IQ"
            states.append((f"{closed}&{data}&{state}", False, data_high, stored))
    return states


# Measurements

def _output_wave(wave, cell, output):
    return wave[f"v({output.lower()})"]


def _arc(cell, run, wave, source, source_levels, source_rising):
    """Delay, transition and energy of the output that a run loads, from one edge of source."""
    time = wave["time"]
    start = run.facts["start"]
    output = run.facts["output"]
    output_rising = run.facts["rising"] == (output == cell.outputs[0])
    where = f"{run.name} {output}"
    response = _output_wave(wave, cell, output)
    return {output: (
            measure.delay(time, wave[f"v({source.lower()})"], source_levels, source_rising,
                          response, cell.output_rails, output_rising, start, where=where),
            measure.transition(time, response, cell.output_rails, output_rising, start, where=where),
            arc_energy(cell, run, wave, output_rising))}


def data_arc(cell, corner, run, wave):
    """Delay and transition of both outputs for one data edge."""
    return _arc(cell, run, wave, cell.data, cell.input_levels, run.facts["rising"])


def enable_arc(cell, corner, run, wave):
    return _arc(cell, run, wave, cell.clock, (0.0, corner.vdd), cell.transparent_high)


def stored(cell, run, wave, kind):
    """Whether the outputs hold the level that the constraint protects at the judging time; after a hold, neither
    may have moved by more than STAND of its swing since the data left."""
    clock_index, data_index, rising = run.facts["point"]
    want_high = rising if kind == "setup" else not rising
    judge = run.facts["judge"]
    time = wave["time"]
    value = measure.value_at(time, _output_wave(wave, cell, cell.outputs[0]), judge)
    complement = measure.value_at(time, _output_wave(wave, cell, cell.outputs[1]), judge)
    if not measure.holds(value, complement, cell.output_levels, want_high):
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


def arc_energy(cell, run, wave, output_rising):
    """A switching event's energy, less the load's CV2 where the supplies charge it."""
    start = run.facts["start"] - 0.1e-9
    energy = supply_energy(cell, wave, start, run.stop - 0.1e-9)
    if output_rising:
        swing = cell.output_rails[1] - cell.output_rails[0]
        energy -= run.loads[run.facts["output"]] * swing ** 2
    return energy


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
    if run.facts["pin"] == "data":
        low, high = cell.input_levels
        charges = [abs(measure.integral(time, wave[f"i(v{pin.lower()})"], start, time[-1]))
                   for pin in (cell.data, cell.complement)]
        return {cell.data: charges[0] / (high - low), cell.complement: charges[1] / (high - low)}
    charge = abs(measure.integral(time, wave[f"i(v{cell.clock.lower()})"], start, time[-1]))
    return {cell.clock: charge / corner.vdd}


def leakage(cell, states, printed, deck_name):
    """Power of each state from all sources, in pW; each state must hold its stored level."""
    values = {}
    for number, (when, clock_open, data_high, stored_high) in enumerate(states):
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

def _grid(index_1, index_2, figures, output, input_rising, position, scale):
    return [[figures[(i, j, input_rising)][output][position] * scale for j in range(len(index_2))]
            for i in range(len(index_1))]


def _arc_groups(index_1, figures, output, positive):
    """Delay, transition and energy tables of one output, from {(slew, load, data rising): {output: figures}}."""
    timing, power = {}, {}
    for output_rising in (True, False):
        data_rising = output_rising == positive
        edge = "rise" if output_rising else "fall"
        timing[f"cell_{edge}"] = lib.Table("delay", index_1, LOADS,
                                           _grid(index_1, LOADS, figures, output, data_rising, 0, 1e9))
        timing[f"{edge}_transition"] = lib.Table("delay", index_1, LOADS,
                                                 _grid(index_1, LOADS, figures, output, data_rising, 1, 1e9))
        power[f"{edge}_power"] = lib.Table("energy", index_1, LOADS,
                                           _grid(index_1, LOADS, figures, output, data_rising, 2, 1e12))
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


def liberty_cell(cell, data_figures, enable_figures, constraints, capacitances, leakages, passive):
    power_pin, ground_pin = cell.output_pins
    clock_power = lib.Power(_passive(CLOCK_SLEWS, passive[cell.clock], True))
    pins = [lib.Pin(cell.clock, "input", capacitances[cell.clock], clock=True, powers=[clock_power])]
    for pin, same_sense in ((cell.data, True), (cell.complement, False)):
        timings = []
        for kind in ("setup", "hold"):
            tables = {}
            for data_rising in (True, False):
                constraint_rising = data_rising if same_sense else not data_rising
                name = "rise_constraint" if constraint_rising else "fall_constraint"
                values = [[constraints[kind][(i, j, data_rising)] * 1e9 for j in range(len(CONSTRAINT_DATA_SLEWS))]
                          for i in range(len(CLOCK_SLEWS))]
                tables[name] = lib.Table("constraint", CLOCK_SLEWS, CONSTRAINT_DATA_SLEWS, values)
            tables = {name: tables[name] for name in ("rise_constraint", "fall_constraint")}
            timings.append(lib.Timing(cell.clock, f"{kind}_{cell.closing_edge}", tables))
        powers = [lib.Power(_passive(DATA_SLEWS, passive[cell.data], same_sense))]
        pins.append(lib.Pin(pin, "input", capacitances[pin], timings=timings, powers=powers))
    for output, positive in zip(cell.outputs, (True, False)):
        timings, powers = [], []
        # The data and its complement switch together, so both arcs are the same events
        timing, power = _arc_groups(DATA_SLEWS, data_figures, output, positive)
        for pin, same_sense in ((cell.data, True), (cell.complement, False)):
            unate = positive == same_sense
            timings.append(lib.Timing(pin, "combinational", timing, "positive_unate" if unate else "negative_unate"))
            powers.append(lib.Power(power, related_pin=pin))
        timing, power = _arc_groups(CLOCK_SLEWS, enable_figures, output, positive)
        timings.append(lib.Timing(cell.clock, f"{cell.opening_edge}_edge", timing, "non_unate"))
        powers.append(lib.Power(power, related_pin=cell.clock))
        pins.append(lib.Pin(output, "output", function="IQ" if positive else "IQN", related_power_pin=power_pin,
                            related_ground_pin=ground_pin, max_capacitance=LOADS[-1], timings=timings, powers=powers))
    latch = lib.Latch("IQ", "IQN", cell.enable, f"{cell.data} & !{cell.complement}")
    return lib.Cell(cell.name, cell.area, cell.pg_pins, pins, latch, list(leakages.items()))
