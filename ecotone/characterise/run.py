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

def first_offsets(kind, cell=None, point=None):
    low, high = latch.search_range(cell, kind, point) if cell else (
        latch.SETUP_RANGE if kind == "setup" else latch.HOLD_RANGE)
    count = cell.search["first"] if cell and cell.search else latch.FIRST_OFFSETS
    return list(np.linspace(low, high, count))


def refined_offsets(failing, passing, count=None):
    return list(np.linspace(failing, passing, (count or latch.REFINE_OFFSETS) + 2)[1:-1])


def _points(searches, grid=None):
    """(clock slew, data slew, data rising, pin, side state) of each search."""
    grid = grid or latch.constraint_grid()
    return [(clock, data, rising, pin, tuple(side.items())) for pin, side in searches for clock, data in grid
            for rising in (True, False)]


def measured(result, run, function, *arguments):
    """A measurement of one run; its failure names the deck and the run."""
    try:
        return function(*arguments, result.waves[run.name])
    except MeasureError as error:
        raise MeasureError(f"deck {result.deck.name}, run {run.name}: {error}") from error


class Job:
    """One gate at one corner: its decks, round by round, and what they measured. A gate with `screen` runs the
    side states of an input that has several, and the vectors of the enable arcs, at one grid point first, and
    the rest of each table in the slowest (for constraints, the greatest) of them."""

    def __init__(self, cell, corner):
        self.cell = cell
        self.corner = corner
        self.prefix = f"{corner.name}.{cell.name}"
        self.search_rounds = cell.search["rounds"] if cell.search else latch.ROUNDS
        self.refine = cell.search["refine"] if cell.search else latch.REFINE_OFFSETS
        searches = latch.data_arcs(cell)
        self.screened = [pin for pin in cell.pairs if cell.screen and len(latch.deciding_states(cell, pin)) > 1]
        self.rounds = self.search_rounds * (2 if self.screened else 1)
        self.brackets = {kind: {} for kind in ("setup", "hold")}
        self.offsets = {kind: {} for kind in ("setup", "hold")}
        first = _points([(pin, side) for pin, side in searches if pin not in self.screened],
                        latch.constraint_grid(cell))
        first += _points([(pin, side) for pin, side in searches if pin in self.screened], [latch.SCREEN_CONSTRAINT])
        self._start_searches(first)
        self.runs = {}
        self.results = {}

    def _start_searches(self, points, kinds=("setup", "hold")):
        for kind in kinds:
            for point in points:
                self.offsets[kind][point] = first_offsets(kind, self.cell, point)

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
            key = (run.facts.get("pin"), run.facts["output_rising"], run.facts["output"])
            delay = measured(result, run, measure_run, self.cell, self.corner, run)[0]
            by_state.setdefault(key, {})[run.facts["state"]] = delay
        return {key: measure.slowest(delays, f"{self.prefix} {group} {key}")[0] for key, delays in by_state.items()}

    def screened_arc_decks(self):
        """The rest of each screened table in its slowest side state, from the screen's results."""
        cell, corner, prefix = self.cell, self.corner, self.prefix
        rest = [point for point in latch.full_grid(latch.DATA_SLEWS) if point != latch.SCREEN_ARC]
        data = []
        for (pin, output_rising, output), state in self._slowest("data", latch.data_arc).items():
            if pin not in self.screened:
                continue
            side, = [side for side in latch.deciding_states(cell, pin) if latch.label(side) == state]
            runs = latch.data_arc_runs(cell, corner, prefix, [(pin, side)], rest)
            data += [run for run in runs if run.facts["output"] == output and run.facts["output_rising"] == output_rising]
        enable = []
        rest = [point for point in latch.full_grid(latch.CLOCK_SLEWS) if point != latch.SCREEN_ARC]
        screened = {run.facts["state"]: run.facts for _, run in self._group("enable")}
        for (_, output_rising, output), state in self._slowest("enable", latch.enable_arc).items():
            facts = screened[state]
            vector, = [vector for vector in latch.vectors(cell) if latch.label(vector) == facts["vector"]]
            prior, = [prior for prior in latch.vectors(cell) if latch.label(prior) == facts["prior"]]
            rising = output_rising == (output == cell.outputs[0])
            runs = latch.enable_arc_runs(cell, corner, prefix, {rising: [vector], not rising: []}, rest,
                                         {facts["vector"]: [prior]})
            enable += [run for run in runs if run.facts["output"] == output]
        return self._decks({**self._by_pin("data", data, suffix=".1"), "enable.1": enable})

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
        """Brackets each constraint point and sets the next round's offsets inside it; a search that has had its
        rounds takes no more."""
        for kind in ("setup", "hold"):
            outcomes = {}
            for result, run in self._round(kind, round_number):
                passed = measured(result, run, lambda wave: latch.stored(self.cell, run, wave, kind))
                outcomes.setdefault(run.facts["point"], []).append((run.facts["offset"], passed))
            for point, pairs in outcomes.items():
                known = self.brackets[kind].get(point, [])
                pairs = known + pairs
                self.brackets[kind][point] = pairs
                where = f"{self.prefix}.{kind}.{round_number} point {_point_name(point)}"
                failing, passing = measure.boundary([offset for offset, _ in pairs], [ok for _, ok in pairs], where)
                self.offsets[kind][point] = refined_offsets(failing, passing, self.refine)
                if round_number % self.search_rounds == self.search_rounds - 1:
                    self.offsets[kind][point] = []
        if self.screened and round_number == self.search_rounds - 1:
            for kind in ("setup", "hold"):
                self._start_searches(self.greatest_points(kind), [kind])

    def greatest_points(self, kind):
        """The rest of each screened input's table, in the side state with the greatest constraint at the screen
        point, for each edge."""
        rest = [point for point in latch.constraint_grid(self.cell) if point != latch.SCREEN_CONSTRAINT]
        by_state = {}
        for point, pairs in self.brackets[kind].items():
            clock, data, rising, pin, side = point
            if pin in self.screened:
                _, passing = measure.boundary([offset for offset, _ in pairs], [ok for _, ok in pairs])
                by_state.setdefault((pin, rising), {})[side] = passing
        return [(clock, data, rising, pin, max(values, key=values.get)) for (pin, rising), values in by_state.items()
                for clock, data in rest]

    def constraints(self):
        """The least passing offset of each point after the last round."""
        values = {}
        for kind in ("setup", "hold"):
            by_state = {}
            for point, pairs in self.brackets[kind].items():
                clock, data, rising, pin, side = point
                where = f"{self.prefix}.{kind} point {_point_name(point)}"
                _, passing = measure.boundary([offset for offset, _ in pairs], [ok for _, ok in pairs], where)
                by_state.setdefault((pin, clock, data, rising), {})[latch.label(dict(side))] = passing
            values[kind] = greatest_by_pin(by_state)
        return values

    def arcs(self, group, measure_run):
        by_state = {}
        for result, run in self._group(group):
            key = (run.facts.get("pin"), run.facts["slew"], run.facts["load"], run.facts["output_rising"],
                   run.facts["output"])
            by_state.setdefault(key, {})[run.facts["state"]] = measured(result, run, measure_run, self.cell,
                                                                        self.corner, run)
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


def _point_name(point):
    clock, data, rising, pin, side = point
    return f"{pin} {latch.label(dict(side)) or '-'} ({clock}, {data}, {'rise' if rising else 'fall'})"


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

    run([deck for job in jobs for deck in job.first_decks()])
    for round_number in range(max(job.rounds for job in jobs)):
        for job in jobs:
            if round_number < job.rounds:
                job.judge_round(round_number)
        later = [job for job in jobs if round_number + 1 < job.rounds]
        if later:
            run([deck for job in later for deck in job.constraint_decks(round_number + 1)])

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

