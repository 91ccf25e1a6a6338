# flop_clock: the flops' constraint tables simulated again at a 30 ps and a 1.0 ns CK edge

import dataclasses
import itertools
import math
import os
import resource
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.tsel_loaded import (  # noqa: E402
    Search, bisect_all, cell_group, check_units, corner_from_environment, instance, least, lookup, pin_group, pwl,
    read_cells, read_library, run_ngspice, timing_group, voltages)
from benches.tsel_refs import BenchError, report, subcircuit  # noqa: E402
from ecotone.characterise.config import KIT, ConfigError, evaluate  # noqa: E402

# Edges in ns from 20 to 80%, so each linear ramp lasts 1/0.6 of its slew. Setup and recovery grow as the CK edge
# gets faster and hold and removal as it gets slower, so each is searched at the end of the CK slews where it is
# greatest: the block's 30 ps clock or the slowest edge of the CK-to-Q tables.
CLOCK_SLEWS = {"ck30": 0.03, "ck1000": 1.0}
CLOCKS = {"setup": "ck30", "recovery": "ck30", "hold": "ck1000", "removal": "ck1000"}
DATA_SLEW = 0.1
RAMP = 1 / 0.6
FAST = 50e-12

# Keep the step at 10 ps or less. Longer steps let a nearly metastable latch resolve early, and at 25 ps the
# setup of ec_edfsq D came out 5 ps short.
STEP = 1e-12
MAX_STEP = 10e-12
OPTIONS = ".option method=gear reltol=1e-4"

# Stimulus: the clear or set is released, a CK pulse stores the prior level and the side inputs take their places.
# The measured edges come 1.5 ns or more after that, because ec_cdfrq's clock-to-Q still drifts by a few ps for
# a while after D moves.
RELEASE = 0.1e-9
LOAD = 0.3e-9
UNLOAD = 0.8e-9
CHANGE = 1.0e-9
EDGE = 3.6e-9
JUDGE_AFTER = 1.0e-9

# Searches: offsets from CK's 50% crossing, larger ones pass. Ten halvings take 2 ns to 1.95 ps.
SEARCH_RANGE = (-1.0e-9, 1.0e-9)
RESOLUTION = 2e-12

# A trial passes while its latest clock-to-output delay is at most PUSHOUT over the one at the far end of the range
PUSHOUT = 0.1
SETTLED = 0.1

# A table is good while it falls short of the need by no more than 5% of itself or 2 ps
SHARE = 0.05
FLOOR_PS = 2.0

WORKERS = 3

FLOPS = {
    "ec_sdfrq_dr": {"stem": "sdfrq_dr", "data": ("D", "SI"), "select": "SE", "force": "RN", "forced": False,
                    "outputs": ("Q", "QN")},
    "ec_cdfrq": {"stem": "cdfrq", "data": ("D",), "complements": {"DN": "D"}, "force": "RN", "forced": False,
                 "outputs": ("Q",)},
    "ec_edfsq": {"stem": "edfsq", "data": ("D",), "enable": "DE", "force": "SN", "forced": True, "outputs": ("Q",)},
}
LOAD_CELL = "ec_inv_2"
CLOCK = "CK"


@dataclasses.dataclass(frozen=True)
class Case:
    cell: str
    kind: str
    pin: str
    rising: bool
    clock: str
    side: tuple = ()
    stored: bool = None

    @property
    def row(self):
        return f"{FLOPS[self.cell]['stem']}_{self.kind}_{self.pin.lower()}_{self.clock}"


@dataclasses.dataclass
class Trial:
    sources: dict
    stop: float
    facts: dict


# Flop logic

def inputs(cell):
    flop = FLOPS[cell]
    return [CLOCK, *flop["data"], *(pin for pin in (flop.get("select"), flop.get("enable")) if pin),
            *flop.get("complements", {}), flop["force"]]


def next_state(cell, state, stored):
    flop = FLOPS[cell]
    if flop.get("enable") and not state[flop["enable"]]:
        return stored
    if flop.get("select") and state[flop["select"]]:
        return state[flop["data"][1]]
    return state[flop["data"][0]]


def deciding_states(cell):
    """(side state, stored level) pairs in which D decides the next state; the stored level is None where it does
    not matter."""
    flop = FLOPS[cell]
    others = [pin for pin in (*flop["data"][1:], flop.get("select"), flop.get("enable")) if pin]
    found = []
    for values in itertools.product((False, True), repeat=len(others)):
        side = dict(zip(others, values))
        deciding = [stored for stored in (False, True)
                    if next_state(cell, {**side, "D": False}, stored) != next_state(cell, {**side, "D": True}, stored)]
        if deciding == [False, True] and all(next_state(cell, {**side, "D": level}, False) ==
                                             next_state(cell, {**side, "D": level}, True) for level in (False, True)):
            deciding = [None]
        found += [(tuple(side.items()), stored) for stored in deciding]
    return found


def cases(cell):
    found = []
    force = FLOPS[cell]["force"]
    for side, stored in deciding_states(cell):
        for kind in ("setup", "hold"):
            for rising in (True, False):
                found.append(Case(cell, kind, "D", rising, CLOCKS[kind], side, stored))
    for kind in ("recovery", "removal"):
        found.append(Case(cell, kind, force, True, CLOCKS[kind]))
    return found


def search_name(case):
    side = "".join(f"{pin.lower()}{int(value)}" for pin, value in case.side)
    stored = "" if case.stored is None else f"iq{int(case.stored)}"
    edge = "" if case.kind in ("recovery", "removal") else ("rise" if case.rising else "fall")
    parts = [FLOPS[case.cell]["stem"], case.kind, case.pin.lower(), edge, case.clock, side, stored]
    return "_".join(part for part in parts if part)


def searches(cell):
    return [Search(search_name(case), *SEARCH_RANGE, case) for case in cases(cell)]


# Stimulus

def waves(levels, start, events, complements):
    """Source points from a start {pin: high} and events (50% time, full ramp, pin, high); complements mirror
    their partners between their own levels."""
    points, value = {}, dict(start)
    for pin, high in start.items():
        points[pin] = [(0.0, levels[pin][1] if high else levels[pin][0])]
    for middle, ramp, pin, high in sorted(events, key=lambda event: event[0]):
        if value[pin] == high:
            continue
        low, top = levels[pin]
        before, after = (low, top) if high else (top, low)
        if middle - ramp / 2 <= points[pin][-1][0]:
            raise BenchError(f"{pin}: the edge at {middle * 1e9:.4g} ns overlaps the one before")
        points[pin] += [(middle - ramp / 2, before), (middle + ramp / 2, after)]
        value[pin] = high
    for pin, partner in complements.items():
        (low, top), (partner_low, partner_top) = levels[pin], levels[partner]
        points[pin] = [(moment, top - (level - partner_low) / (partner_top - partner_low) * (top - low))
                       for moment, level in points[partner]]
    return points


def trial_for(cell, levels, case, offset):
    """Sources, stop time and facts of one case at one offset."""
    flop = FLOPS[cell]
    force, forced = flop["force"], flop["forced"]
    clock_ramp = CLOCK_SLEWS[case.clock] * 1e-9 * RAMP
    data_ramp = DATA_SLEW * 1e-9 * RAMP
    early = case.kind in ("setup", "recovery")
    middle = EDGE - offset if early else EDGE + offset
    enable = {flop["enable"]: True} if flop.get("enable") else {}
    if case.kind in ("setup", "hold"):
        side = dict(case.side)
        before, after = {**side, "D": not case.rising}, {**side, "D": case.rising}
        kept = next_state(cell, after if early else before, case.stored)
        prior = not kept if case.stored is None else case.stored
        start = {CLOCK: False, force: False, **{pin: prior for pin in flop["data"]}, **enable}
        if flop.get("select"):
            start[flop["select"]] = side[flop["select"]]
        events = [(RELEASE, FAST, force, True), (LOAD, FAST, CLOCK, True), (UNLOAD, FAST, CLOCK, False)]
        events += [(CHANGE, FAST, pin, level) for pin, level in before.items()]
        events.append((middle, data_ramp, "D", case.rising))
    else:
        # The clear or set is held from the start, so the flop holds its forced level up to the edge
        start = {CLOCK: False, force: False, **{pin: not forced for pin in flop["data"]}, **enable}
        if flop.get("select"):
            start[flop["select"]] = False
        kept = forced if case.kind == "removal" else not forced
        prior = forced
        events = [(middle, data_ramp, force, True)]
    events.append((EDGE, clock_ramp, CLOCK, True))
    judge = max(EDGE + clock_ramp / 2, middle + data_ramp / 2) + JUDGE_AFTER
    facts = {"expect": kept, "prior": prior, "from": EDGE - clock_ramp / 2 - 0.1e-9, "judge": judge,
             "pin": case.pin, "rising": case.rising, "early": early}
    return Trial(waves(levels, start, events, flop.get("complements", {})), judge + 0.1e-9, facts)


# Decks

def cell_ports(netlist_text, cell, expected):
    ports, _ = subcircuit(netlist_text, cell)
    if sorted(ports) != sorted(expected):
        raise BenchError(f"{cell} has the ports {' '.join(ports)}, not {' '.join(expected)}")
    return ports


def circuit(cell, corner, ports, load_ports):
    nodes = {"VDD": "vdd", "VSS": "0", **{pin: pin.lower() for pin in (*inputs(cell), *FLOPS[cell]["outputs"])}}
    lines = [f"vvdd vdd 0 {corner.vdd:.6g}"]
    lines += [f"v{pin.lower()} {pin.lower()} 0 pwl(0 0 1 0)" for pin in inputs(cell)]
    lines.append(instance("xdut", cell, ports, nodes))
    for output in FLOPS[cell]["outputs"]:
        load_nodes = {"VDD": "vdd", "VSS": "0", "A": output.lower(), "Y": f"{output.lower()}_load"}
        lines.append(instance(f"x{output.lower()}_load", LOAD_CELL, load_ports, load_nodes))
    return lines


def signals(cell):
    return [f"v({pin.lower()})" for pin in (*inputs(cell), *FLOPS[cell]["outputs"])]


def trial_deck(title, corner, lines, trials, stem, vectors):
    """One circuit run once per trial, its sources changed with alter; each run writes its own wave file."""
    text = [f"* {title}", f'.include "{corner.header}"', f'.include "{corner.netlist}"', OPTIONS, *lines,
            ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    files = []
    for number, each in enumerate(trials):
        for pin, points in each.sources.items():
            text.append(f"alter @v{pin.lower()}[pwl] = [ {pwl([*points, (1.0, points[-1][1])])} ]")
        files.append(f"{stem}_{number}.data")
        text += [f"tran {STEP:.6g} {each.stop:.6g} 0 {MAX_STEP:.6g}", f"wrdata {files[-1]} {' '.join(vectors)}",
                 "destroy all"]
    text += ["quit", ".endc", ".end"]
    return "\n".join(text) + "\n", files


# ngspice

def spice_init(folder):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    try:
        text = kit.read_text()
    except OSError:
        raise BenchError(f"the kit has no {kit}") from None
    (folder / ".spiceinit").write_text(text + "\nset num_threads=1\n")


def read_wave(path, vectors, what):
    """A wrdata file: time and the vectors, a row of numbers each, the time rising."""
    try:
        lines = [line.split() for line in Path(path).read_text().split("\n") if line.strip()]
    except OSError:
        raise BenchError(f"{what} wrote no {Path(path).name}") from None
    names = ["time", *vectors]
    if not lines or lines[0] != names:
        raise BenchError(f"{what}: {Path(path).name} has the columns {' '.join(lines[0]) if lines else 'none'}")
    rows = []
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(names):
            raise BenchError(f"{what}: {Path(path).name} line {number} has {len(words)} of {len(names)} columns")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise BenchError(f"{what}: {Path(path).name} line {number} is not numbers") from None
        if not all(math.isfinite(value) for value in row):
            raise BenchError(f"{what}: {Path(path).name} line {number} is not finite")
        if rows and row[0] <= rows[-1][0]:
            raise BenchError(f"{what}: {Path(path).name} line {number} goes back in time")
        rows.append(row)
    if len(rows) < 2:
        raise BenchError(f"{what}: {Path(path).name} holds no waveform")
    return {name: [row[index] for row in rows] for index, name in enumerate(names)}


def run_deck(text, files, vectors, folder, stem, corner):
    """Runs a deck in its own folder with the kit's .spiceinit; an ngspice error or a missing or garbled wave fails."""
    folder.mkdir(parents=True, exist_ok=True)
    spice_init(folder)
    for name in files:
        (folder / name).unlink(missing_ok=True)
    environment = {**os.environ, "PDK": KIT, "SPICE_USERINIT_DIR": str(folder), "OMP_NUM_THREADS": "1"}
    _, deck, log = run_ngspice(text, folder, stem, corner, environment)
    return [read_wave(folder / name, vectors, f"{deck} (see {log})") for name in files]


# Waves

def value_at(wave, name, moment):
    times, values = wave["time"], wave[name]
    if not times[0] <= moment <= times[-1]:
        raise BenchError(f"{name} has no value at {moment * 1e9:.4g} ns")
    for index in range(1, len(times)):
        if times[index] >= moment:
            fraction = (moment - times[index - 1]) / (times[index] - times[index - 1])
            return values[index - 1] + fraction * (values[index] - values[index - 1])
    return values[-1]


def crossings(wave, name, level, after):
    """(time, rising) of every crossing of `level` after `after`."""
    times, values = wave["time"], wave[name]
    found = []
    for index in range(1, len(times)):
        if times[index] <= after:
            continue
        was_below, is_below = values[index - 1] < level, values[index] < level
        if was_below != is_below:
            fraction = (level - values[index - 1]) / (values[index] - values[index - 1])
            found.append((times[index - 1] + fraction * (times[index] - times[index - 1]), was_below))
    return found


def first_crossing(wave, name, level, rising, after, what):
    for moment, up in crossings(wave, name, level, after):
        if up == rising:
            return moment
    raise BenchError(f"{what}: {name} does not {'rise' if rising else 'fall'} through {level:.4g} V after "
                     f"{after * 1e9:.4g} ns")


def response(wave, facts, outputs, vdd, what):
    """The latest clock-to-output delay, 0 where the outputs rightly keep their level, or None where an output
    ends wrong or crosses its middle other than once where it should move."""
    middle = vdd / 2
    highest_zero, lowest_one = SETTLED * vdd, (1 - SETTLED) * vdd
    clock = first_crossing(wave, f"v({CLOCK.lower()})", middle, True, CHANGE, what)
    delays = [0.0]
    for output, positive in zip(outputs, (True, False)):
        name = f"v({output.lower()})"
        want = facts["expect"] == positive
        was = facts["prior"] == positive
        start = value_at(wave, name, facts["from"])
        if (start < lowest_one) if was else (start > highest_zero):
            raise BenchError(f"{what}: {output} did not hold its prior level before the edge")
        end = value_at(wave, name, facts["judge"])
        if (end < lowest_one) if want else (end > highest_zero):
            return None, clock
        moves = crossings(wave, name, middle, facts["from"])
        if len(moves) != int(want != was):
            return None, clock
        if moves:
            delays.append(moves[0][0] - clock)
    return max(delays), clock


class Group:
    """The searches of one flop at one CK edge: each bisection step is one deck."""

    def __init__(self, cell, clock, corner, ports, load_ports, levels, folder, stop):
        self.cell, self.clock, self.corner, self.levels, self.folder = cell, clock, corner, levels, folder
        self.stop = stop
        self.lines = circuit(cell, corner, ports, load_ports)
        self.vectors = signals(cell)
        self.decks = 0
        self.nominal = {}

    def run(self, points):
        stem = f"flop_clock_{FLOPS[self.cell]['stem']}_{self.clock}_{self.decks}"
        if self.stop.is_set():
            raise BenchError(f"{self.cell} at {self.clock}: stopped, because another search failed")
        trials = [trial_for(self.cell, self.levels, search.facts, offset) for search, offset in points]
        text, files = trial_deck(f"flop_clock: constraints of {self.cell} at {self.clock}, deck {self.decks}",
                                 self.corner, self.lines, trials, stem, self.vectors)
        found = run_deck(text, files, self.vectors, self.folder, stem, self.corner)
        self.decks += 1
        measured = []
        for (search, offset), each, wave in zip(points, trials, found):
            what = f"{stem} {search.name} at {offset * 1e12:.1f} ps"
            delay, clock = response(wave, each.facts, FLOPS[self.cell]["outputs"], self.corner.vdd, what)
            pin_levels = self.levels[each.facts["pin"]]
            edge = first_crossing(wave, f"v({each.facts['pin'].lower()})", sum(pin_levels) / 2,
                                  each.facts["rising"], CHANGE + FAST, what)
            measured.append((delay, clock - edge if each.facts["early"] else edge - clock))
        return judge(points, measured, self.nominal)


def judge(points, measured, nominal):
    """[(passed, offset as run)] from [(delay or None, offset as run)]. The first run at a search's far end
    sets its nominal delay, which the others may exceed by PUSHOUT."""
    for (search, offset), (delay, _) in zip(points, measured):
        if search.name not in nominal and offset == search.high:
            nominal[search.name] = delay
    return [(passes(delay, nominal.get(search.name)), run) for (search, _), (delay, run) in zip(points, measured)]


def passes(delay, nominal):
    return delay is not None and nominal is not None and delay <= (1 + PUSHOUT) * nominal


# Liberty and figures

def constraint_table(library, cell, pin, kind, rising, clock_slew):
    timing = timing_group(pin_group(cell_group(library, cell), pin), CLOCK, f"{kind}_rising")
    point = {"related_pin_transition": clock_slew, "constrained_pin_transition": DATA_SLEW}
    return lookup(library, timing, "rise_constraint" if rising else "fall_constraint", point)


def table_for(library, case):
    """The table of a case in ns. A complement moves with its partner, so STA holds the pair to the greater of
    their two tables."""
    slew = CLOCK_SLEWS[case.clock]
    value = constraint_table(library, case.cell, case.pin, case.kind, case.rising, slew)
    for pin, partner in FLOPS[case.cell].get("complements", {}).items():
        if partner == case.pin:
            value = max(value, constraint_table(library, case.cell, pin, case.kind, not case.rising, slew))
    return value


def slack_ps(table_ps, needed_ps):
    return table_ps + max(SHARE * abs(table_ps), FLOOR_PS) - needed_ps


def row_figures(stem, picked, needed, tables):
    """Figures of the least-slack case among `picked`."""
    slacks = {name: slack_ps(tables[name], needed[name]) for name in picked}
    case, slack = least(slacks, stem)
    return {f"{stem}_ps": needed[case], f"{stem}_table_ps": tables[case], f"{stem}_slack_ps": slack}, case


def figures(library, all_searches, passing):
    needed = {search.name: passing[search.name] * 1e12 for search in all_searches}
    tables = {search.name: table_for(library, search.facts) * 1e3 for search in all_searches}
    rows = {}
    for search in all_searches:
        rows.setdefault(search.facts.row, []).append(search.name)
    found, chosen = {}, {}
    for row, names in rows.items():
        values, chosen[row] = row_figures(row, names, needed, tables)
        found |= values
    named = [search.name for search in all_searches
             if (search.facts.cell, search.facts.kind, search.facts.rising, search.facts.clock)
             == ("ec_edfsq", "setup", True, "ck30")]
    values, chosen["edfsq_setup_d_rise_ck30"] = row_figures("edfsq_setup_d_rise_ck30", named, needed, tables)
    return found | values, needed, tables, chosen


def case_table(all_searches, needed, tables, chosen):
    lines = [f"{'search':44} {'needed_ps':>10} {'table_ps':>10} {'slack_ps':>10}"]
    for search in all_searches:
        name = search.name
        slack = slack_ps(tables[name], needed[name])
        lines.append(f"{name:44} {needed[name]:10.2f} {tables[name]:10.2f} {slack:10.2f}")
    lines += ["", f"{'row':44} least-slack search"]
    lines += [f"{row:44} {case}" for row, case in chosen.items()]
    return "\n".join(lines) + "\n"


# Corner

def input_levels(cells, cell, corner):
    entry = cells.get(cell)
    if entry is None:
        raise BenchError(f"signoff/ecotone.toml has no [[cell]] entry for {cell}")
    found = {}
    for pin in inputs(cell):
        given = entry.get("levels", {}).get(pin)
        if given is None:
            found[pin] = (0.0, corner.vdd)
            continue
        try:
            found[pin] = tuple(evaluate(value, corner.names()) for value in given)
        except (ConfigError, ValueError) as error:
            raise BenchError(f"signoff/ecotone.toml, levels of {cell} {pin}: {error}") from None
    return found


def measure(corner, folder):
    path = ROOT / "lib" / f"ecotone_{corner.name}.lib"
    library = read_library(path)
    check_units(library, path)
    voltages(library, corner, path)
    cells = read_cells()
    netlist = corner.netlist.read_text()
    load_ports = cell_ports(netlist, LOAD_CELL, ["VDD", "VSS", "A", "Y"])

    groups, all_searches = [], []
    stop = threading.Event()
    for cell in FLOPS:
        ports = cell_ports(netlist, cell, ["VDD", "VSS", *inputs(cell), *FLOPS[cell]["outputs"]])
        levels = input_levels(cells, cell, corner)
        found = searches(cell)
        all_searches += found
        for clock in CLOCK_SLEWS:
            group = Group(cell, clock, corner, ports, load_ports, levels, folder / f"{FLOPS[cell]['stem']}_{clock}",
                          stop)
            groups.append((group, [search for search in found if search.facts.clock == clock]))

    # Largest groups first, so that the three workers finish together
    groups.sort(key=lambda entry: -len(entry[1]))
    passing = {}
    with ThreadPoolExecutor(WORKERS) as pool:
        results = [pool.submit(bisect_all, group_searches, group.run, RESOLUTION) for group, group_searches in groups]
        try:
            for result in results:
                passing |= result.result()
        except BaseException:
            stop.set()
            raise
    found, needed, tables, chosen = figures(library, all_searches, passing)
    (folder / "flop_clock_cases.txt").write_text(case_table(all_searches, needed, tables, chosen))
    return found


def main():
    started = time.monotonic()
    try:
        corner, folder = corner_from_environment()
        found = measure(corner, folder)
    except (BenchError, OSError) as error:
        print(f"flop_clock: {error}", file=sys.stderr)
        return 1
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    found["wall_s"] = time.monotonic() - started
    found["cpu_s"] = used.ru_utime + used.ru_stime + own.ru_utime + own.ru_stime
    return report("flop_clock", found)


if __name__ == "__main__":
    sys.exit(main())
