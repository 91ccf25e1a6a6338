"""Rising-edge flip-flops with an active-low clear or set: decks, measurements and Liberty groups."""
import itertools
from dataclasses import dataclass, field

import numpy as np

from .. import liberty as lib
from . import measure
from .config import ConfigError
from .latch import Run
from .measure import MeasureError
from .ngspice import MAX_STEP, OPTIONS, RAMP, STEP, Deck, model_lines

# Index grids
CLOCK_SLEWS = [0.05, 0.3, 1.0]
CLEAR_SLEWS = [0.05, 0.3, 1.0]
LOADS = [0.003, 0.01, 0.03]
# Setup and recovery grow as the CK edge gets faster, hold and removal as it gets slower (each flop at both
# corners, searched at CK edges of 30 ps, 0.3 ns and 1 ns). Each is taken at the end of the CK slews where it is
# greatest, so that it holds from the block's 30 ps clock to the slowest edge of the CK-to-Q tables.
CONSTRAINT_CLOCK_SLEWS = {"setup": [0.03], "recovery": [0.03], "hold": [1.0], "removal": [1.0]}
CONSTRAINT_DATA_SLEWS = [0.1]
PASSIVE_SLEWS = [0.1]

# Stimulus: the clear or set is released, one clock pulse loads the prior state, then the inputs take their places
FAST = 50e-12
RELEASE = 0.3e-9
LOAD = 1.0e-9
UNLOAD = 2.0e-9
CHANGE = 2.5e-9
EDGE = 4.0e-9
WINDOW = 3e-9
LEAKAGE_OPTIONS = ".option method=gear reltol=1e-4 gmin=1e-15 abstol=1e-15"
LEAKAGE_MAX_STEP = 1e-6

# Constraint search: offsets from the clock's 50% point, larger ones pass
SEARCH_EDGE = 5.0e-9
SEARCH_RANGE = (-0.5e-9, 1.0e-9)
STEPS = 10
# The arcs check tests at the value and 30% short of it. A search stops once its bracket is within a tenth of
# the passing offset, or within RESOLUTION near zero, so 30% short always lies past the failing end.
SHARE = 0.1
RESOLUTION = 1.5e-12
JUDGE_AFTER = 2.5e-9
# A run passes while its clock-to-output delay is at most this much over the one at the range's far end
PUSHOUT = 0.1

# Passive and leakage runs
FIRST = 4.0e-9
SECOND = 7.0e-9
PASSIVE_STOP = 10e-9
# Floating nodes settle by leakage over microseconds; at 100 us the power is that of the operating point
LEAKAGE_STOP = 100e-6
LEAKAGE_WINDOW = 1e-6

# An output that stands may move by up to this share of its swing
STAND = 0.5
SETTLED = 0.1


@dataclass
class FlopCell:
    name: str
    ports: list
    area: float
    netlist: str
    levels: dict
    vdd: float
    data: tuple
    outputs: tuple
    select: str = None
    complements: dict = field(default_factory=dict)
    clock: str = "CK"
    force: str = "RN"
    forced: bool = False
    enable: str = None

    @property
    def force_kind(self):
        """The Liberty name of the asynchronous pin's action."""
        return "preset" if self.forced else "clear"

    @property
    def bias(self):
        return {"VDD": self.vdd, "VSS": 0.0}

    @property
    def inputs(self):
        return [port for port in self.ports if port not in self.bias and port not in self.outputs]

    @property
    def free(self):
        """The inputs that the next state reads, less the complements that follow their partners."""
        return [pin for pin in (*self.data, self.select, self.enable) if pin]

    def next_state(self, state, stored=None):
        """The level stored at the next edge; a flop with an enable needs the stored level as well."""
        if self.enable and not state[self.enable]:
            if stored is None:
                raise MeasureError(f"{self.name}: the next state with {self.enable} low needs the stored level")
            return stored
        if self.select and state[self.select]:
            return state[self.data[1]]
        return state[self.data[0]]

    def next_state_text(self):
        if self.select:
            return f"({self.select} & {self.data[1]}) | (!{self.select} & {self.data[0]})"
        if self.enable:
            return f"({self.enable} & {self.data[0]}) | (!{self.enable} & IQ)"
        complements = [f"!{pin}" for pin, partner in self.complements.items() if partner == self.data[0]]
        return " & ".join([self.data[0], *complements])

    def rails(self):
        return 0.0, self.vdd

    def output_levels(self):
        return SETTLED * self.vdd, (1 - SETTLED) * self.vdd


FLOPS = {
    "ec_sdfrq_dr": {"data": ("D", "SI"), "select": "SE", "outputs": ("Q", "QN")},
    "ec_cdfrq": {"data": ("D",), "complements": {"DN": "D"}, "outputs": ("Q",)},
    "ec_edfsq": {"data": ("D",), "enable": "DE", "outputs": ("Q",), "force": "SN", "forced": True},
}


def flop_cell(name, settings, corner, area, netlist):
    shape = FLOPS[name]
    if name not in settings.cells:
        raise ConfigError(f"{name} has no [[cell]] entry with its ports")
    ports = settings.cells[name].ports
    inputs = [port for port in ports if port not in ("VDD", "VSS", *shape["outputs"])]
    levels = {pin: settings.level(name, pin, corner) for pin in inputs}
    return FlopCell(name, ports, area, netlist, levels, corner.vdd, shape["data"], shape["outputs"],
                    shape.get("select"), dict(shape.get("complements", {})), force=shape.get("force", "RN"),
                    forced=shape.get("forced", False), enable=shape.get("enable"))


def states(cell, fixed=None):
    """Every assignment of the free inputs that agrees with `fixed`."""
    fixed = fixed or {}
    pins = [pin for pin in cell.free if pin not in fixed]
    return [{**fixed, **dict(zip(pins, values))} for values in itertools.product((False, True), repeat=len(pins))]


def stored_states(cell):
    """For each next state, the one side state with every data pin at it, the select low and the enable high: a
    clear, a set or a release acts on the master's level, which the path through the mux does not change."""
    found = []
    for level in (False, True):
        state = {pin: level for pin in cell.data}
        if cell.select:
            state[cell.select] = False
        if cell.enable:
            state[cell.enable] = True
        found.append(state)
    return found


def deciding_levels(cell, state, flipped):
    """The stored levels under which two side states store different next states: [None] where the stored
    level does not matter, [] where they never differ."""
    if not cell.enable:
        return [None] if cell.next_state(state) != cell.next_state(flipped) else []
    outcomes = {stored: (cell.next_state(state, stored), cell.next_state(flipped, stored)) for stored in (False, True)}
    if outcomes[False] == outcomes[True]:
        return [None] if outcomes[False][0] != outcomes[False][1] else []
    return [stored for stored, (before, after) in outcomes.items() if before != after]


def label(state):
    return "&".join(pin if value else f"!{pin}" for pin, value in state.items())


def tag(state):
    """A side state as a word that ngspice takes in a file name: D0SE1."""
    return "".join(f"{pin}{int(value)}" for pin, value in state.items())


# Stimulus

def waves(cell, start, events):
    """Input waveforms from a start {pin: level} and events (50% time, full ramp, pin, level); complements
    follow their partners."""
    points = {}
    value = dict(start)
    for pin in start:
        low, high = cell.levels[pin]
        points[pin] = [(0.0, high if start[pin] else low)]
    for middle, ramp, pin, level in sorted(events, key=lambda event: event[0]):
        if value[pin] == level:
            continue
        low, high = cell.levels[pin]
        before, after = (low, high) if level else (high, low)
        if middle - ramp / 2 <= points[pin][-1][0]:
            raise MeasureError(f"{pin}: edge at {middle * 1e9:.4g} ns overlaps the one before")
        points[pin] += [(middle - ramp / 2, before), (middle + ramp / 2, after)]
        value[pin] = level
    for pin, partner in cell.complements.items():
        low, high = cell.levels[pin]
        points[pin] = [(time, low + high - level) for time, level in points[partner]]
    return points


def _prior_start(cell, state, prior):
    """Data pins at `prior`, the select as in `state` and the enable high, so that the loading pulse stores
    `prior`."""
    start = {pin: prior for pin in cell.data}
    if cell.select:
        start[cell.select] = state[cell.select]
    if cell.enable:
        start[cell.enable] = True
    return start


def _stimulus(cell, state, prior, clock_high=False, force_held=False):
    start = _prior_start(cell, state, prior)
    start.update({cell.clock: False, cell.force: False})
    events = [(LOAD, FAST, cell.clock, True)]
    if not force_held:
        events.append((RELEASE, FAST, cell.force, True))
    if not clock_high:
        events.append((UNLOAD, FAST, cell.clock, False))
    events += [(CHANGE, FAST, pin, level) for pin, level in state.items()]
    return start, events


def clock_arc_runs(cell, corner, prefix):
    """Each output loaded alone after a clock edge, in every side state that stores the new level."""
    runs = []
    for slew_index, slew in enumerate(CLOCK_SLEWS):
        ramp = slew * 1e-9 * RAMP
        for load_index, load in enumerate(LOADS):
            for target in (True, False):
                for state in states(cell):
                    if cell.next_state(state, not target) != target:
                        continue
                    start, events = _stimulus(cell, state, not target)
                    events.append((EDGE + ramp / 2, ramp, cell.clock, True))
                    sources = waves(cell, start, events)
                    for output in cell.outputs:
                        output_rising = target == (output == cell.outputs[0])
                        name = (f"{prefix}.clock.{slew_index}.{load_index}.{'rise' if output_rising else 'fall'}"
                                f".{output}.{tag(state)}")
                        runs.append(Run(name, sources, {output: load * 1e-12}, EDGE + ramp + WINDOW,
                                        {"slew": slew_index, "load": load_index, "rising": output_rising,
                                         "output": output, "state": label(state), "source": cell.clock,
                                         "source_rising": True, "start": EDGE}))
    return runs


def force_arc_runs(cell, corner, prefix):
    """The clear's or set's falling edge on the other stored level, with the clock low or high and either next
    state."""
    runs = []
    for slew_index, slew in enumerate(CLEAR_SLEWS):
        ramp = slew * 1e-9 * RAMP
        for load_index, load in enumerate(LOADS):
            for clock_high in (False, True):
                for state in stored_states(cell):
                    start, events = _stimulus(cell, state, not cell.forced, clock_high)
                    events.append((EDGE + ramp / 2, ramp, cell.force, False))
                    sources = waves(cell, start, events)
                    side = tag({cell.clock: clock_high, **state})
                    for output in cell.outputs:
                        output_rising = (output == cell.outputs[0]) == cell.forced
                        name = f"{prefix}.{cell.force_kind}.{slew_index}.{load_index}.{output}.{side}"
                        runs.append(Run(name, sources, {output: load * 1e-12}, EDGE + ramp + WINDOW,
                                        {"slew": slew_index, "load": load_index, "rising": output_rising,
                                         "output": output, "state": side, "source": cell.force,
                                         "source_rising": False, "start": EDGE}))
    return runs


# Constraint searches

@dataclass
class Search:
    """One constraint at one grid point in one side state, bracketed between a failing and a passing offset."""
    kind: str
    pin: str
    rising: bool
    state: dict
    point: tuple
    stored: bool = None
    failing: float = SEARCH_RANGE[0]
    passing: float = SEARCH_RANGE[1]
    nominal: float = None

    @property
    def key(self):
        return self.kind, self.pin, self.rising, self.point

    @property
    def side(self):
        """The side state, with the stored level where it decides."""
        return self.state if self.stored is None else {**self.state, "IQ": self.stored}

    def name(self):
        return f"{self.kind}.{self.pin}.{'rise' if self.rising else 'fall'}.{self.point[0]}.{self.point[1]}.{tag(self.side)}"

    @property
    def done(self):
        return self.nominal is not None and self.passing - self.failing <= max(RESOLUTION, SHARE * abs(self.passing))

    def offsets(self, round_number):
        if round_number == 0:
            return [self.failing, self.passing]
        if self.done:
            return []
        return [(self.failing + self.passing) / 2]

    def passes(self, delay):
        return delay is not None and delay <= (1 + PUSHOUT) * self.nominal

    def take(self, round_number, outcomes, where):
        """Outcomes as {offset: delay or None}; the first round sets the nominal delay at the high end and must
        fail at the low one."""
        if round_number == 0:
            self.nominal = outcomes[self.passing]
            if self.nominal is None:
                raise MeasureError(f"{where}: fails even at {self.passing * 1e12:.4g} ps, the end of the range")
            if self.passes(outcomes[self.failing]):
                raise MeasureError(f"{where}: passes already at {self.failing * 1e12:.4g} ps, the start of the range")
            return
        (offset, delay), = outcomes.items()
        if self.passes(delay):
            self.passing = offset
        else:
            self.failing = offset


def searches(cell):
    """Setup and hold of every free input where it decides the next state, in each such side state and stored
    level; recovery and removal of the clear or set where the other level is to be stored."""
    found = []
    for kind in ("setup", "hold"):
        for point in constraint_points(kind):
            for pin in cell.free:
                for state in states(cell, {pin: False}):
                    flipped = {**state, pin: True}
                    side = {key: value for key, value in state.items() if key != pin}
                    for stored in deciding_levels(cell, state, flipped):
                        for rising in (True, False):
                            found.append(Search(kind, pin, rising, side, point, stored))
    for kind in ("recovery", "removal"):
        for point in constraint_points(kind):
            found.append(Search(kind, cell.force, True, stored_states(cell)[not cell.forced], point))
    return found


def constraint_points(kind):
    """(CK slew, data slew) index pairs of a constraint's table."""
    return [(i, j) for i in range(len(CONSTRAINT_CLOCK_SLEWS[kind])) for j in range(len(CONSTRAINT_DATA_SLEWS))]


def constraint_run(cell, search, offset, prefix, number):
    clock_ramp = CONSTRAINT_CLOCK_SLEWS[search.kind][search.point[0]] * 1e-9 * RAMP
    data_ramp = CONSTRAINT_DATA_SLEWS[search.point[1]] * 1e-9 * RAMP
    edge = (SEARCH_EDGE, clock_ramp, cell.clock, True)
    if search.kind in ("setup", "hold"):
        before = {**search.state, search.pin: not search.rising}
        after = {**search.state, search.pin: search.rising}
        kept = cell.next_state(after if search.kind == "setup" else before, search.stored)
        prior = not kept if search.stored is None else search.stored
        start, events = _stimulus(cell, before, prior)
        middle = SEARCH_EDGE - offset if search.kind == "setup" else SEARCH_EDGE + offset
        events += [edge, (middle, data_ramp, search.pin, search.rising)]
    else:
        # The clear or set is held from the start, so the flop holds its forced level until the edge
        start, events = _stimulus(cell, search.state, cell.forced, force_held=True)
        middle = SEARCH_EDGE - offset if search.kind == "recovery" else SEARCH_EDGE + offset
        events += [edge, (middle, data_ramp, cell.force, True)]
        kept = cell.forced != (search.kind == "recovery")
        prior = cell.forced
    judge = max(SEARCH_EDGE + clock_ramp / 2, middle + data_ramp / 2) + JUDGE_AFTER
    name = f"{prefix}.{search.name()}.{number}"
    return Run(name, waves(cell, start, events), {output: LOADS[0] * 1e-12 for output in cell.outputs},
               judge + 0.1e-9, {"search": search.key, "offset": offset, "expect": kept, "prior": prior,
                                "edge": SEARCH_EDGE,
                                "from": SEARCH_EDGE - clock_ramp / 2 - 0.1e-9, "judge": judge})


def mid_crossings(time, values, level, after):
    """How often the values cross `level` after `after`."""
    time = np.asarray(time)
    above = np.asarray(values)[time >= after] >= level
    return int(np.count_nonzero(above[1:] != above[:-1]))


def response(cell, run, wave):
    """The latest clock-to-output delay of a search run, 0 where the outputs rightly keep their level, or None
    where an output ends wrong or crosses its middle other than once where it should move."""
    time = wave["time"]
    low, high = cell.rails()
    delays = [0.0]
    for output, positive in zip(cell.outputs, (True, False)):
        values = wave[f"v({output.lower()})"]
        want = run.facts["expect"] == positive
        was = run.facts["prior"] == positive
        level = measure.value_at(time, values, run.facts["judge"])
        highest_zero, lowest_one = cell.output_levels()
        if (level < lowest_one) if want else (level > highest_zero):
            return None
        if measure.value_at(time, values, run.facts["from"]) < lowest_one if was else (
                measure.value_at(time, values, run.facts["from"]) > highest_zero):
            raise MeasureError(f"{run.name}: {output} did not hold its prior level before the edge")
        middle = measure.share(low, high, 0.5)
        if mid_crossings(time, values, middle, run.facts["from"]) != int(want != was):
            return None
        if want != was:
            delays.append(measure.crossing(time, values, middle, want, run.facts["from"]) - run.facts["edge"])
    return max(delays)


# Passive runs: inputs that move while the outputs stand

def passive_runs(cell, corner, prefix):
    runs = []
    for slew_index, slew in enumerate(PASSIVE_SLEWS):
        ramp = slew * 1e-9 * RAMP
        for stored in (False, True):
            state = {pin: stored for pin in cell.free}
            if cell.select:
                state[cell.select] = False
            start, events = _stimulus(cell, state, stored)
            events += [(FIRST + ramp / 2, ramp, cell.clock, True), (SECOND + ramp / 2, ramp, cell.clock, False)]
            runs.append(_passive_run(cell, prefix, cell.clock, slew_index, tag({"IQ": stored}), start, events,
                                     True, ramp))
        for pin in cell.free:
            for when, clock_high, state in passive_states(cell, pin):
                start, events = _stimulus(cell, state, False, clock_high)
                events += [(FIRST + ramp / 2, ramp, pin, True), (SECOND + ramp / 2, ramp, pin, False)]
                run = _passive_run(cell, prefix, pin, slew_index, tag({cell.clock: clock_high, **state}), start,
                                   events, True, ramp)
                run.facts["when"] = when
                runs.append(run)
        for clock_high in (False, True):
            side = tag({cell.clock: clock_high})
            state = {pin: cell.forced for pin in cell.free}
            start, events = _stimulus(cell, state, cell.forced, clock_high)
            events += [(FIRST + ramp / 2, ramp, cell.force, False), (SECOND + ramp / 2, ramp, cell.force, True)]
            runs.append(_passive_run(cell, prefix, cell.force, slew_index, side, start, events, False, ramp))
    return runs


def passive_states(cell, pin):
    """(when, clock high, state) of an input's edges: with the clock high, the default; with the clock low and
    the clear or set released, each side state in which the pin decides what the master takes over a stored 0."""
    found = [(None, True, {other: False for other in cell.free})]
    for state in states(cell, {pin: False}):
        if cell.next_state(state, False) != cell.next_state({**state, pin: True}, False):
            side = {other: value for other, value in state.items() if other != pin}
            when = "&".join([f"!{cell.clock}", cell.force, *([label(side)] if side else [])])
            found.append((when, False, state))
    return found


def _passive_run(cell, prefix, pin, slew_index, side, start, events, first_rising, ramp):
    name = f"{prefix}.passive.{pin}.{slew_index}.{side}"
    return Run(name, waves(cell, start, events), {}, PASSIVE_STOP + ramp,
               {"pin": pin, "slew": slew_index, "first_rising": first_rising, "when": None,
                "windows": [(FIRST - 0.1e-9, SECOND - 0.1e-9), (SECOND - 0.1e-9, PASSIVE_STOP + ramp - 0.05e-9)]})


def leakage_states(cell):
    """(when, clock high, stored, held): inputs low, the clock low and high with either stored level, and the
    clear or set held."""
    found = []
    inputs = {pin: False for pin in cell.free}
    quiet = "&".join(f"!{pin}" if pin in inputs else pin for pin in cell.inputs
                     if pin not in (cell.clock, cell.force))
    for clock_high in (False, True):
        for stored in (False, True):
            clock = cell.clock if clock_high else f"!{cell.clock}"
            found.append((f"{clock}&{quiet}&{cell.force}&{'IQ' if stored else '!IQ'}", clock_high, stored, False))
    found.append((f"!{cell.clock}&{quiet}&!{cell.force}", False, cell.forced, True))
    return found


def leakage_runs(cell, corner, prefix):
    runs = []
    inputs = {pin: False for pin in cell.free}
    for number, (when, clock_high, stored, held) in enumerate(leakage_states(cell)):
        start, events = _stimulus(cell, inputs, stored, clock_high, held)
        runs.append(Run(f"{prefix}.leakage.{number}", waves(cell, start, events), {}, LEAKAGE_STOP,
                        {"when": when, "stored": stored}))
    return runs


# Decks

def _pwl(points):
    return " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + " 1 " + f"{points[-1][1]:.6g}"


def transient_deck(cell, corner, title, runs, options=OPTIONS, max_step=MAX_STEP):
    lines = [f"* {title}", *model_lines(corner), f'.include "{cell.netlist}"', options]
    lines.append(f"xdut {' '.join(port.lower() for port in cell.ports)} {cell.name}")
    for pin, voltage in cell.bias.items():
        lines.append(f"v{pin.lower()} {pin.lower()} 0 {voltage:.6g}")
    for pin in cell.inputs:
        lines.append(f"v{pin.lower()} {pin.lower()} 0 pwl(0 0 1 0)")
    for output in cell.outputs:
        lines.append(f"c{output.lower()} {output.lower()} 0 1f")
    signals = [f"v({node.lower()})" for node in (*cell.inputs, *cell.outputs)]
    signals += [f"i(v{pin.lower()})" for pin in (*cell.inputs, *cell.bias)]
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    for run in runs:
        for pin, points in run.sources.items():
            lines.append(f"alter @v{pin.lower()}[pwl] = [ {_pwl(points)} ]")
        for output in cell.outputs:
            lines.append(f"alter c{output.lower()} = {run.loads.get(output, 0.0):.6g}")
        lines.append(f"tran {STEP:.6g} {run.stop:.6g} 0 {max_step:.6g}")
        lines.append(f"wrdata {run.name} {' '.join(signals)}")
        lines.append("destroy all")
    lines += ["quit", ".endc", ".end"]
    return Deck(title, "\n".join(lines) + "\n", [run.name for run in runs])


# Measurements

def supply_energy(cell, wave, start, end):
    """Energy from the supplies between two times, less their power at the start held over the window."""
    time = wave["time"]
    power = sum(-voltage * wave[f"i(v{pin.lower()})"] for pin, voltage in cell.bias.items())
    return measure.integral(time, power, start, end) - measure.value_at(time, power, start) * (end - start)


def arc(cell, corner, run, wave):
    """Delay, transition and energy of the loaded output from one edge of the run's source."""
    time = wave["time"]
    output = run.facts["output"]
    source = run.facts["source"]
    rising = run.facts["rising"]
    where = f"{run.name} {output}"
    response = wave[f"v({output.lower()})"]
    delay = measure.delay(time, wave[f"v({source.lower()})"], cell.levels[source], run.facts["source_rising"],
                          response, cell.rails(), rising, run.facts["start"], where=where)
    transition = measure.transition(time, response, cell.rails(), rising, run.facts["start"], where=where)
    energy = supply_energy(cell, wave, run.facts["start"] - 0.1e-9, run.stop - 0.1e-9)
    if rising:
        energy -= run.loads[output] * cell.vdd ** 2
    return delay, transition, energy


def passive(cell, run, wave):
    """Energy of each edge of a passive run as {rising: joules}, and each moving pin's charge over swing."""
    time = wave["time"]
    for output in cell.outputs:
        excursion = measure.excursion(time, wave[f"v({output.lower()})"], run.facts["windows"][0][0])
        if excursion > STAND * cell.vdd:
            raise MeasureError(f"{run.name}: {output} moved by {excursion:.3g} V while it should stand")
    energies, charges = {}, {}
    rising = run.facts["first_rising"]
    pins = [run.facts["pin"]] + [pin for pin, partner in cell.complements.items() if partner == run.facts["pin"]]
    for start, end in run.facts["windows"]:
        energies[rising] = supply_energy(cell, wave, start, end)
        for pin in pins:
            low, high = cell.levels[pin]
            charge = abs(measure.integral(time, wave[f"i(v{pin.lower()})"], start, end))
            charges.setdefault(pin, []).append(charge / (high - low))
        rising = not rising
    return energies, charges


def leakage(cell, run, wave):
    """Mean power of all sources over the last window, in pW; the run must hold its stored level."""
    time = wave["time"]
    end = run.stop
    power = sum(-voltage * wave[f"i(v{pin.lower()})"] for pin, voltage in cell.bias.items())
    for pin in cell.inputs:
        power = power - wave[f"v({pin.lower()})"] * wave[f"i(v{pin.lower()})"]
    value = measure.integral(time, power, end - LEAKAGE_WINDOW, end) / LEAKAGE_WINDOW
    highest_zero, lowest_one = cell.output_levels()
    level = measure.value_at(time, wave[f"v({cell.outputs[0].lower()})"], end)
    if (level < lowest_one) if run.facts["stored"] else (level > highest_zero):
        raise MeasureError(f"{run.name}: state {run.facts['when']} did not keep its stored level")
    return value * 1e12


# Picks

def slowest_arcs(measured):
    """From {(slew, load, rising, output): {side state: (delay, transition, energy)}}, the figures of the
    slowest side state of each entry."""
    figures = {}
    for key, by_state in measured.items():
        state, _ = measure.slowest({name: values[0] for name, values in by_state.items()}, f"arc {key}")
        figures[key] = by_state[state]
    return figures


def greatest_constraints(values):
    """From {key: {side state: offset}}, the greatest offset of each key: the one every side state meets."""
    picked = {}
    for key, by_state in values.items():
        if not by_state:
            raise MeasureError(f"constraint {key}: no side state was searched")
        picked[key] = max(by_state.values())
    return picked


# Liberty groups

def _grid(slews, figures, output, rising, position, scale):
    return [[figures[(i, j, rising, output)][position] * scale for j in range(len(LOADS))]
            for i in range(len(slews))]


def _arc_tables(slews, figures, output, edges):
    timing, power = {}, {}
    for rising in edges:
        edge = "rise" if rising else "fall"
        timing[f"cell_{edge}"] = lib.Table("delay", slews, LOADS, _grid(slews, figures, output, rising, 0, 1e9))
        timing[f"{edge}_transition"] = lib.Table("delay", slews, LOADS,
                                                 _grid(slews, figures, output, rising, 1, 1e9))
        power[f"{edge}_power"] = lib.Table("energy", slews, LOADS, _grid(slews, figures, output, rising, 2, 1e12))
    return timing, power


def _constraint_tables(constraints, kind, pin, edges):
    tables = {}
    for rising in edges:
        clocks = CONSTRAINT_CLOCK_SLEWS[kind]
        values = [[constraints[(kind, pin, rising, (i, j))] * 1e9 for j in range(len(CONSTRAINT_DATA_SLEWS))]
                  for i in range(len(clocks))]
        name = "rise_constraint" if rising else "fall_constraint"
        tables[name] = lib.Table("constraint", clocks, CONSTRAINT_DATA_SLEWS, values)
    return tables


def _passive_tables(energies, pin, same_sense=True, when=None):
    tables = {}
    for pin_rising in (True, False):
        rising = pin_rising if same_sense else not pin_rising
        values = [energies[(pin, when)][slew][rising] * 1e12 for slew in range(len(PASSIVE_SLEWS))]
        tables["rise_power" if pin_rising else "fall_power"] = lib.Table("passive", PASSIVE_SLEWS, None, values)
    return tables


def _passive_powers(energies, pin, same_sense=True):
    """The default group first, then one for each `when` that was measured."""
    whens = sorted({when for key, when in energies if key == pin and when})
    return [lib.Power(_passive_tables(energies, pin, same_sense, when), when=when) for when in [None, *whens]]


def liberty_cell(cell, clock_figures, force_figures, constraints, capacitances, leakages, energies):
    pins = [lib.Pin(cell.clock, "input", capacitances[cell.clock], clock=True,
                    powers=_passive_powers(energies, cell.clock))]
    for pin in cell.inputs:
        if pin in (cell.clock, cell.force):
            continue
        partner = cell.complements.get(pin, pin)
        same_sense = partner == pin
        timings = []
        for kind in ("setup", "hold"):
            tables = _constraint_tables(constraints, kind, partner, (True, False))
            if not same_sense:
                tables = {"rise_constraint": tables["fall_constraint"], "fall_constraint": tables["rise_constraint"]}
            timings.append(lib.Timing(cell.clock, f"{kind}_rising", tables))
        pins.append(lib.Pin(pin, "input", capacitances[pin], timings=timings,
                            powers=_passive_powers(energies, partner, same_sense)))
    timings = [lib.Timing(cell.clock, f"{kind}_rising", _constraint_tables(constraints, kind, cell.force, (True,)))
               for kind in ("recovery", "removal")]
    pins.append(lib.Pin(cell.force, "input", capacitances[cell.force], timings=timings,
                        powers=_passive_powers(energies, cell.force)))
    for output, positive in zip(cell.outputs, (True, False)):
        timing, power = _arc_tables(CLOCK_SLEWS, clock_figures, output, (True, False))
        order = ["cell_rise", "rise_transition", "cell_fall", "fall_transition"]
        timings = [lib.Timing(cell.clock, "rising_edge", {name: timing[name] for name in order}, "non_unate")]
        rising = positive == cell.forced
        force_timing, _ = _arc_tables(CLEAR_SLEWS, force_figures, output, (rising,))
        timings.append(lib.Timing(cell.force, cell.force_kind, force_timing,
                                  "negative_unate" if rising else "positive_unate"))
        powers = [lib.Power({name: power[name] for name in ("rise_power", "fall_power")}, related_pin=cell.clock)]
        pins.append(lib.Pin(output, "output", function="IQ" if positive else "IQN", max_capacitance=LOADS[-1],
                            timings=timings, powers=powers))
    flop = lib.Flop("IQ", "IQN", cell.next_state_text(), cell.clock, **{cell.force_kind: f"!{cell.force}"})
    return lib.Cell(cell.name, cell.area, {"VDD": "primary_power", "VSS": "primary_ground"}, pins,
                    leakage=list(leakages.items()), ff=flop)
