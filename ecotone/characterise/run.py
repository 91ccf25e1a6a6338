"""Characterisation of the latch, flip-flop and static cells at every corner, and their Liberty files."""
import json
import shutil
import time
from dataclasses import asdict
from pathlib import Path

import numpy as np

from .. import ROOT
from .. import liberty as lib
from ..lef import read_lef
from . import comb, config, flop, latch, measure, tie
from .flop_run import FlopJob
from .measure import MeasureError
from .ngspice import Pool

EXTRACTED = ROOT / "build" / "extracted"
SCRATCH = ROOT / "build" / "char"
BUILT = ROOT / "build" / "lib"
COMMITTED = ROOT / "lib"
LEF = ROOT / "lef"
GENERATOR = "python -m ecotone.characterise"
LATCH_CELLS = tuple(latch.LATCHES)
FLOP_CELLS = tuple(flop.FLOPS)
COMB_CELLS = tuple(comb.COMBS)
TIE_CELLS = tuple(tie.TIES)
CHARACTERISED = LATCH_CELLS + FLOP_CELLS + COMB_CELLS + TIE_CELLS


class CharacteriseError(Exception):
    pass


def library_name(corner, name="ecotone"):
    return f"{name}_{corner.name}"


def library_cells(settings):
    """The cells of the configuration's library that have a characteriser, in its order."""
    return [name for name in settings.library if name in CHARACTERISED]


def cell_area(name, lef_folder=LEF, areas=None):
    if areas and name in areas:
        return areas[name]
    path = Path(lef_folder) / f"{name}.lef"
    if not path.is_file():
        raise CharacteriseError(f"{name}: no LEF at {path}")
    width, height = read_lef(path.read_text(), str(path))[name]["size"]
    return round(width * height, 6)


def netlist(name, folder=EXTRACTED, pattern=None):
    """The extracted netlist, or the one that `pattern` names with {cell}, such as the schematic."""
    if pattern:
        path = ROOT / pattern.format(cell=name)
        if not path.is_file():
            raise CharacteriseError(f"{name}: no netlist at {path}")
        return path
    path = Path(folder) / f"{name}.spice"
    if not path.is_file():
        raise CharacteriseError(f"{name}: no extracted netlist at {path}; "
                                f"run 'signoff extract signoff/ecotone.toml {name}'")
    return path


# Constraint search

def first_offsets(kind, cell, point):
    low, high = latch.search_range(cell, kind, point)
    return list(np.linspace(low, high, cell.search["first"]))


def refined_offsets(failing, passing, count):
    return list(np.linspace(failing, passing, count + 2)[1:-1])


def moved_offsets(offsets, passes, span, count, where):
    """A window of `count` new offsets past the end of a search that found no boundary: below it where every
    offset passed, above it where the last one failed."""
    lowest, highest = min(offsets), max(offsets)
    if all(passes):
        return list(np.linspace(lowest - span, lowest, count + 1)[:-1])
    if not passes[offsets.index(highest)]:
        return list(np.linspace(highest, highest + span, count + 1)[1:])
    raise MeasureError(f"{where}: the offsets bracket a boundary, so the window need not move")


def _points(searches, grid):
    """(clock slew, data slew, data rising, pin, side state, load, level) of each search."""
    return [(clock, data, rising, pin, tuple(side.items()), load, level) for pin, side, level in searches
            for clock, data, load in grid for rising in (True, False)]


def measured(result, run, function, *arguments):
    """A measurement of one run; its failure names the deck and the run."""
    try:
        return function(*arguments, result.waves[run.name])
    except MeasureError as error:
        raise MeasureError(f"deck {result.deck.name}, run {run.name}: {error}") from error


class Job:
    """One gate at one corner: its decks, round by round, and what they measured. A gate with `screen` runs the
    side states of an input that has several, and the vectors of the enable arcs, at one grid point first, and
    the rest of each table in the slowest of them. Setup and hold do the same wherever an input has several
    constraint states (side states and input levels), and the rest of the table takes the greatest."""

    def __init__(self, cell, corner):
        self.cell = cell
        self.corner = corner
        self.prefix = f"{corner.name}.{cell.name}"
        self.screened = [pin for pin in cell.pairs if cell.screen and len(latch.deciding_states(cell, pin)) > 1]
        self.constraint_screened = [pin for pin in cell.pairs if len(latch.constraint_states(cell, pin)) > 1]
        self.brackets = {kind: {} for kind in ("setup", "hold")}
        self.offsets = {kind: {} for kind in ("setup", "hold")}
        self.steps = {kind: {} for kind in ("setup", "hold")}
        self.moves = {kind: {} for kind in ("setup", "hold")}
        self.rest_started = {kind: not self.constraint_screened for kind in ("setup", "hold")}
        searches = [(pin, side, level) for pin in cell.pairs for side, level in latch.constraint_states(cell, pin)]
        first = _points([search for search in searches if search[0] not in self.constraint_screened],
                        latch.constraint_grid(cell))
        first += _points([search for search in searches if search[0] in self.constraint_screened],
                         [latch.SCREEN_CONSTRAINT])
        self._start_searches(first)
        self.rounds = 1
        self.runs = {}
        self.results = {}

    def _start_searches(self, points, kinds=("setup", "hold")):
        for kind in kinds:
            for point in points:
                self.offsets[kind][point] = first_offsets(kind, self.cell, point)
                self.steps[kind][point] = 0
                self.moves[kind][point] = 0

    def _by_pin(self, group, runs, key=lambda run: run.facts["pin"], suffix=""):
        """A single-pair gate's runs in one deck, or a deck per true input."""
        if len(self.cell.pairs) == 1:
            return {group + suffix: runs}
        split = {}
        for run in runs:
            split.setdefault(f"{group}.{key(run)}{suffix}", []).append(run)
        return split

    def _decks(self, groups):
        decks = []
        for name, runs in groups.items():
            if runs:
                self.runs[name] = runs
                decks.append(latch.transient_deck(self.cell, self.corner, f"{self.prefix}.{name}", runs))
        return decks

    def first_decks(self):
        cell, corner, prefix = self.cell, self.corner, self.prefix
        arcs = latch.data_arcs(cell)
        data = latch.data_arc_runs(cell, corner, prefix, [arc for arc in arcs if arc[0] not in self.screened])
        screened = [arc for arc in arcs if arc[0] in self.screened]
        if screened:
            data += latch.data_arc_runs(cell, corner, prefix, screened, [latch.SCREEN_ARC])
        enable = latch.enable_arc_runs(cell, corner, prefix, grid=[latch.SCREEN_ARC] if cell.screen else None)
        decks = self._decks(self._by_pin("data", data))
        decks += self._decks({
            "enable": enable,
            "capacitance": latch.capacitance_runs(cell, corner, prefix),
            "energy": latch.energy_runs(cell, corner, prefix),
        })
        leakage, self.leakage_states = latch.leakage_deck(cell, corner, f"{prefix}.leakage")
        return decks + [leakage] + self.constraint_decks(0)

    def _slowest(self, group, measure_run):
        """{(pin, output rising, output): side state} of the slowest screened arcs."""
        by_state = {}
        for result, run in self._group(group):
            figures = measured(result, run, measure_run, self.cell, self.corner, run)
            for output, output_rising in run.facts["outputs"].items():
                key = (run.facts.get("pin"), output_rising, output)
                by_state.setdefault(key, {})[run.facts["state"]] = figures[output][0]
        return {key: measure.slowest(delays, f"{self.prefix} {group} {key}")[0] for key, delays in by_state.items()}

    def screened_arc_decks(self):
        """The rest of each screened table in its slowest side state, from the screen's results. A run gives both
        outputs, so a side state that is slowest for both is run once."""
        cell, corner, prefix = self.cell, self.corner, self.prefix
        rest = [point for point in latch.full_grid(latch.DATA_SLEWS) if point != latch.SCREEN_ARC]
        data = {}
        for (pin, output_rising, output), state in self._slowest("data", latch.data_arc).items():
            if pin not in self.screened:
                continue
            side, = [side for side in latch.deciding_states(cell, pin) if latch.label(side) == state]
            for run in latch.data_arc_runs(cell, corner, prefix, [(pin, side)], rest):
                if run.facts["outputs"][output] == output_rising:
                    data.setdefault(run.name, run)
        enable = {}
        rest = [point for point in latch.full_grid(latch.CLOCK_SLEWS) if point != latch.SCREEN_ARC]
        screened = {run.facts["state"]: run.facts for _, run in self._group("enable")}
        for (_, output_rising, output), state in self._slowest("enable", latch.enable_arc).items():
            facts = screened[state]
            vector, = [vector for vector in latch.vectors(cell) if latch.label(vector) == facts["vector"]]
            prior, = [prior for prior in latch.vectors(cell) if latch.label(prior) == facts["prior"]]
            rising = output_rising == (output == cell.outputs[0])
            for run in latch.enable_arc_runs(cell, corner, prefix, {rising: [vector], not rising: []}, rest,
                                             {facts["vector"]: [prior]}):
                enable.setdefault(run.name, run)
        return self._decks({**self._by_pin("data", list(data.values()), suffix=".1"),
                            "enable.1": list(enable.values())})

    def constraint_decks(self, round_number):
        decks = []
        for kind in ("setup", "hold"):
            active = {point: offsets for point, offsets in self.offsets[kind].items() if offsets}
            runs = latch.constraint_runs(self.cell, self.corner, f"{self.prefix}.r{round_number}", kind, active)
            for name, part in self._by_pin(kind, runs, lambda run: run.facts["point"][3]).items():
                decks += self._decks({f"{name}.{round_number}": part})
        if self.cell.screen and round_number == 1:
            decks += self.screened_arc_decks()
        return decks

    def take(self, results):
        for result in results:
            self.results[result.deck.name] = result

    def _group(self, group):
        """(result, run) of every deck of a group: data takes data.A and data.B too."""
        for name, runs in self.runs.items():
            if name == group or name.startswith(f"{group}."):
                for run in runs:
                    yield self.results[f"{self.prefix}.{name}"], run

    def _round(self, kind, round_number):
        for name, runs in self.runs.items():
            parts = name.split(".")
            if parts[0] == kind and parts[-1] == str(round_number):
                for run in runs:
                    yield self.results[f"{self.prefix}.{name}"], run

    def judge_round(self, round_number):
        """Brackets each constraint point and sets its next offsets inside the bracket, or moves its window where
        no boundary lies in it. A search ends after its rounds of bisection; the screened states' searches lead
        to the rest of their table."""
        search = self.cell.search
        for kind in ("setup", "hold"):
            outcomes = {}
            for result, run in self._round(kind, round_number):
                passed = measured(result, run, lambda wave: latch.stored(self.cell, run, wave, kind))
                outcomes.setdefault(run.facts["point"], []).append((run.facts["offset"], passed))
            for point, pairs in outcomes.items():
                pairs = self.brackets[kind].get(point, []) + pairs
                self.brackets[kind][point] = pairs
                where = f"{self.prefix}.{kind}.{round_number} point {_point_name(self.cell, point)}"
                offsets, passes = [offset for offset, _ in pairs], [ok for _, ok in pairs]
                if all(passes) or not passes[offsets.index(max(offsets))]:
                    self.moves[kind][point] += 1
                    if self.moves[kind][point] > latch.EXTENSIONS:
                        outcome = "passes" if all(passes) else "fails"
                        raise MeasureError(f"{where}: {outcome} from {min(offsets) * 1e12:.4g} to "
                                           f"{max(offsets) * 1e12:.4g} ps, after {latch.EXTENSIONS} moves of the "
                                           "window")
                    low, high = latch.search_range(self.cell, kind, point)
                    self.offsets[kind][point] = moved_offsets(offsets, passes, high - low, search["first"], where)
                    continue
                failing, passing = measure.boundary(offsets, passes, where)
                self.steps[kind][point] += 1
                done = self.steps[kind][point] >= search["rounds"]
                self.offsets[kind][point] = [] if done else refined_offsets(failing, passing, search["refine"])
            screen_done = not any(self.offsets[kind][point] for point in self.offsets[kind]
                                  if point[3] in self.constraint_screened)
            if not self.rest_started[kind] and screen_done:
                self.rest_started[kind] = True
                self._start_searches(self.greatest_points(kind), [kind])
        active = any(offsets for kind in self.offsets.values() for offsets in kind.values())
        self.rounds = round_number + (2 if active else 1)

    def greatest_points(self, kind):
        """The rest of each screened input's table, in the constraint state with the greatest value at the screen
        point, for each edge."""
        rest = [point for point in latch.constraint_grid(self.cell) if point != latch.SCREEN_CONSTRAINT]
        by_state = {}
        for point, pairs in self.brackets[kind].items():
            clock, data, rising, pin, side, load, level = point
            if pin in self.constraint_screened:
                _, passing = measure.boundary([offset for offset, _ in pairs], [ok for _, ok in pairs])
                by_state.setdefault((pin, rising), {})[(side, level)] = passing
        found = []
        for (pin, rising), values in by_state.items():
            side, level = max(values, key=values.get)
            found += [(clock, data, rising, pin, side, load, level) for clock, data, load in rest]
        return found

    def constraints(self):
        """The least passing offset of each point after the last round, the greatest over constraint states."""
        values = {}
        for kind in ("setup", "hold"):
            by_state = {}
            for point, pairs in self.brackets[kind].items():
                clock, data, rising, pin, side, load, level = point
                where = f"{self.prefix}.{kind} point {_point_name(self.cell, point)}"
                _, passing = measure.boundary([offset for offset, _ in pairs], [ok for _, ok in pairs], where)
                state = latch.state_label(self.cell, dict(side), level)
                by_state.setdefault((pin, clock, data, load, rising), {})[state] = passing
            values[kind] = greatest_by_pin(by_state)
        return values

    def arcs(self, group, measure_run):
        by_state = {}
        for result, run in self._group(group):
            figures = measured(result, run, measure_run, self.cell, self.corner, run)
            for output, output_rising in run.facts["outputs"].items():
                key = (run.facts.get("pin"), run.facts["slew"], run.facts["load"], output_rising, output)
                by_state.setdefault(key, {})[run.facts["state"]] = figures[output]
        return slowest_by_pin(by_state)

    def capacitances(self):
        samples = {}
        for result, run in self._group("capacitance"):
            for pin, value in measured(result, run, latch.capacitance, self.cell, self.corner, run).items():
                samples.setdefault(pin, []).append(value * 1e12)
        return {pin: float(np.mean(values)) for pin, values in samples.items()}

    def passive_energies(self):
        """Mean energy of each input edge over the stored levels and side states, by pin and slew."""
        samples = {}
        for result, run in self._group("energy"):
            for rising, energy in measured(result, run, latch.passive_energy, self.cell, run).items():
                edges = samples.setdefault(run.facts["pin"], {}).setdefault(run.facts["slew"], {})
                edges.setdefault(rising, []).append(energy)
        return {pin: {slew: {rising: float(np.mean(values)) for rising, values in edges.items()}
                      for slew, edges in slews.items()} for pin, slews in samples.items()}

    def liberty_cell(self):
        leakage = self.results[f"{self.prefix}.leakage"]
        leakages = latch.leakage(self.cell, self.leakage_states, leakage.printed, leakage.deck.name)
        return latch.liberty_cell(self.cell, self.arcs("data", latch.data_arc),
                                  self.arcs("enable", latch.enable_arc)[None], self.constraints(),
                                  self.capacitances(), leakages, self.passive_energies())


def slowest_by_pin(by_state):
    """From {(pin, slew, load, output rising, output): {side state: figures}}, the slowest side state's figures
    of each entry as {pin: {(slew, load, output rising, output): figures}}."""
    figures = {}
    for (pin, *key), values in flop.slowest_arcs(by_state).items():
        figures.setdefault(pin, {})[tuple(key)] = values
    return figures


def greatest_by_pin(by_state):
    """From {(pin, clock slew, data slew, rising): {side state: offset}}, the greatest offset of each entry as
    {pin: {(clock slew, data slew, rising): offset}}."""
    values = {}
    for (pin, *key), value in flop.greatest_constraints(by_state).items():
        values.setdefault(pin, {})[tuple(key)] = value
    return values


def _point_name(cell, point):
    clock, data, rising, pin, side, load, level = point
    state = latch.state_label(cell, dict(side), level) or "-"
    return f"{pin} {state} ({clock}, {data}, {load}, {'rise' if rising else 'fall'})"


# Cached cells, so that one cell can be characterised again alone

def _table(data):
    return lib.Table(**data) if data else None


def cell_from_dict(data):
    pins = []
    for pin in data["pins"]:
        timings = [lib.Timing(**{**timing, "tables": {name: _table(table) for name, table in timing["tables"].items()}})
                   for timing in pin["timings"]]
        powers = [lib.Power(**{**power, "tables": {name: _table(table) for name, table in power["tables"].items()}})
                  for power in pin["powers"]]
        pins.append(lib.Pin(**{**pin, "timings": timings, "powers": powers}))
    latch_group = lib.Latch(**data["latch"]) if data["latch"] else None
    flop_group = lib.Flop(**data["ff"]) if data.get("ff") else None
    return lib.Cell(**{**data, "pins": pins, "latch": latch_group, "ff": flop_group,
                       "leakage": [tuple(item) for item in data["leakage"]]})


def write_libraries(settings, cell_names, scratch=SCRATCH, built=BUILT, name="ecotone"):
    built = Path(built)
    built.mkdir(parents=True, exist_ok=True)
    paths = []
    for corner in settings.corners:
        cells = []
        for cell in cell_names:
            path = Path(scratch) / corner.name / f"{cell}.json"
            if not path.is_file():
                raise CharacteriseError(f"{cell} has not been characterised at {corner.name} ({path} is missing)")
            cells.append(cell_from_dict(json.loads(path.read_text())))
        supplies = {pin: settings.bias(cell, pin, corner) for cell in cell_names if cell in settings.cells
                    for pin in settings.cells[cell].bias}
        text = lib.library_text(library_name(corner, name), corner, cells, GENERATOR, supplies)
        path = built / f"{library_name(corner, name)}.lib"
        path.write_text(text)
        paths.append(path)
    return paths


def characterise(cell_names=LATCH_CELLS, workers=None, scratch=SCRATCH, settings=None, extracted=EXTRACTED,
                 lef_folder=LEF, out=print, pattern=None, areas=None):
    settings = settings or config.read()
    if not cell_names:
        raise CharacteriseError("no cell to characterise")
    unknown = [name for name in cell_names if name not in CHARACTERISED]
    if unknown:
        raise CharacteriseError(f"no characteriser for {', '.join(unknown)}")
    start = time.monotonic()
    pool = Pool(Path(scratch) / "runs", workers)
    jobs = []
    for name in cell_names:
        path = netlist(name, extracted, pattern)
        area = cell_area(name, lef_folder, areas)
        for corner in settings.corners:
            if name in LATCH_CELLS:
                jobs.append(Job(latch.tsel_cell(name, settings, corner, area, str(path)), corner))
            elif name in COMB_CELLS:
                jobs.append(comb.CombJob(comb.comb_cell(name, settings, corner, area, str(path)), corner))
            elif name in TIE_CELLS:
                jobs.append(tie.TieJob(tie.tie_cell(name, settings, corner, area, str(path)), corner))
            else:
                jobs.append(FlopJob(flop.flop_cell(name, settings, corner, area, str(path)), corner))

    def run(decks):
        results = pool.run(decks)
        for job in jobs:
            job.take([result for result in results if result.deck.name.startswith(job.prefix + ".")])

    # A latch job's rounds grow while its searches move their windows
    run([deck for job in jobs for deck in job.first_decks()])
    round_number = 0
    while any(round_number < job.rounds for job in jobs):
        for job in jobs:
            if round_number < job.rounds:
                job.judge_round(round_number)
        later = [job for job in jobs if round_number + 1 < job.rounds]
        if later:
            run([deck for job in later for deck in job.constraint_decks(round_number + 1)])
        round_number += 1

    for job in jobs:
        folder = Path(scratch) / job.corner.name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / f"{job.cell.name}.json").write_text(json.dumps(asdict(job.liberty_cell()), indent=1))
    out(f"{pool.runs} ngspice runs on {pool.workers} workers, {time.monotonic() - start:.0f} s, "
        f"{pool.seconds:.0f} worker-seconds")
    for group, (runs, seconds) in sorted(pool.groups.items()):
        out(f"  {group}: {runs} runs, {seconds:.0f} worker-seconds")
    return pool


def update_committed(built=BUILT, committed=COMMITTED):
    committed = Path(committed)
    committed.mkdir(exist_ok=True)
    for path in sorted(Path(built).glob("*.lib")):
        shutil.copyfile(path, committed / path.name)

