"""One flip-flop at one corner: its decks, its constraint searches step by step, and its Liberty cell."""
import numpy as np

from . import flop
from .measure import MeasureError

# Transients per deck, so that a round spreads over the workers
DECK_RUNS = 12
SEARCH_DECK_RUNS = 6


def measured(result, run, function, *arguments):
    try:
        return function(*arguments, result.waves[run.name])
    except MeasureError as error:
        raise MeasureError(f"deck {result.deck.name}, run {run.name}: {error}") from error


class FlopJob:
    def __init__(self, cell, corner):
        self.cell = cell
        self.corner = corner
        self.prefix = f"{corner.name}.{cell.name}"
        self.searches = flop.searches(cell)
        self.rounds = flop.STEPS + 1
        self.runs = {}
        self.searched = {}
        self.asked = {}
        self.results = {}

    def _decks(self, group, runs, options=flop.OPTIONS, max_step=flop.MAX_STEP, size=DECK_RUNS):
        decks = []
        for number, first in enumerate(range(0, len(runs), size)):
            title = f"{self.prefix}.{group}.{number}"
            self.runs[title] = runs[first:first + size]
            decks.append(flop.transient_deck(self.cell, self.corner, title, self.runs[title], options, max_step))
        return decks

    def _group(self, group):
        for title, runs in self.runs.items():
            if title.startswith(f"{self.prefix}.{group}."):
                for run in runs:
                    yield self.results[title], run

    def first_decks(self):
        cell, corner, prefix = self.cell, self.corner, self.prefix
        decks = self._decks("clock", flop.clock_arc_runs(cell, corner, prefix))
        decks += self._decks(cell.force_kind, flop.force_arc_runs(cell, corner, prefix))
        decks += self._decks("passive", flop.passive_runs(cell, corner, prefix))
        decks += self._decks("leakage", flop.leakage_runs(cell, corner, prefix), flop.LEAKAGE_OPTIONS,
                             flop.LEAKAGE_MAX_STEP)
        return decks + self.constraint_decks(0)

    def constraint_decks(self, round_number):
        runs = []
        self.asked[round_number] = [search for search in self.searches if search.offsets(round_number)]
        for search in self.asked[round_number]:
            for number, offset in enumerate(search.offsets(round_number)):
                run = flop.constraint_run(self.cell, search, offset, f"{self.prefix}.r{round_number}", number)
                self.searched[run.name] = search
                runs.append(run)
        return self._decks(f"search.{round_number}", runs, size=SEARCH_DECK_RUNS)

    def take(self, results):
        for result in results:
            self.results[result.deck.name] = result

    def judge_round(self, round_number):
        outcomes = {}
        for result, run in self._group(f"search.{round_number}"):
            delay = measured(result, run, flop.response, self.cell, run)
            outcomes.setdefault(id(self.searched[run.name]), {})[run.facts["offset"]] = delay
        for search in self.asked[round_number]:
            if id(search) not in outcomes:
                raise MeasureError(f"{self.prefix} {search.name()}: round {round_number} has no outcome")
            search.take(round_number, outcomes[id(search)], f"{self.prefix} {search.name()}")

    def constraints(self):
        values = {}
        for search in self.searches:
            values.setdefault(search.key, {})[flop.label(search.side)] = search.passing
        return flop.greatest_constraints(values)

    def arcs(self, group):
        by_state = {}
        for result, run in self._group(group):
            key = (run.facts["slew"], run.facts["load"], run.facts["rising"], run.facts["output"])
            by_state.setdefault(key, {})[run.facts["state"]] = measured(result, run, flop.arc, self.cell,
                                                                        self.corner, run)
        return flop.slowest_arcs(by_state)

    def passive(self):
        """Mean energy of each edge by pin and slew, and each pin's mean charge over swing in pF."""
        energies, charges = {}, {}
        for result, run in self._group("passive"):
            edges, pins = measured(result, run, flop.passive, self.cell, run)
            for rising, energy in edges.items():
                slews = energies.setdefault((run.facts["pin"], run.facts["when"]), {}).setdefault(run.facts["slew"], {})
                slews.setdefault(rising, []).append(energy)
            for pin, values in pins.items():
                charges.setdefault(pin, []).extend(values)
        energies = {pin: {slew: {rising: float(np.mean(values)) for rising, values in edges.items()}
                          for slew, edges in slews.items()} for pin, slews in energies.items()}
        return energies, {pin: float(np.mean(values)) * 1e12 for pin, values in charges.items()}

    def leakages(self):
        return {run.facts["when"]: measured(result, run, flop.leakage, self.cell, run)
                for result, run in self._group("leakage")}

    def liberty_cell(self):
        energies, capacitances = self.passive()
        return flop.liberty_cell(self.cell, self.arcs("clock"), self.arcs(self.cell.force_kind), self.constraints(), capacitances,
                                 self.leakages(), energies)
