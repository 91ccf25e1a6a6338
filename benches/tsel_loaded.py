# tsel_loaded: TSEL Liberty delays and constraints simulated again with both outputs loaded

import bisect
import dataclasses
import math
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.tsel_refs import BenchError, check_temperature, report, setting, subcircuit  # noqa: E402
from ecotone import liberty  # noqa: E402
from ecotone.characterise.config import ConfigError, evaluate  # noqa: E402

CONFIG = ROOT / "signoff" / "ecotone.toml"

# PHI is a 100 MHz trapezoid: each ramp is T/4, 1.5 ns from 20 to 80%
PERIOD = 10e-9
PHI_RAMP = PERIOD / 4
PHI_SLEW = 1.5
PHI_RESISTANCE = 10
INPUT_RESISTANCE = 2e3
DATA_SLEW = 0.05
DATA_RAMP = DATA_SLEW * 1e-9 / 0.6
PIN_LOAD = 3e-15
FIXED_LOADS = {"10f": 10e-15, "30f": 30e-15}

STEP = 1e-12
MAX_STEP = 10e-12
OPTIONS = ".option method=gear reltol=1e-4"

# Constraint searches: offsets from PHI's closing 50% crossing, bisected by count to RESOLUTION
SETUP_RANGE = (-1e-9, 4e-9)
HOLD_RANGE = (-4e-9, 1e-9)
RESOLUTION = 10e-12
CLOSING = 6e-9
JUDGE_AFTER = 3.5e-9

# A stored output may move by up to half its swing after the data leaves
STAND = 0.5

TIMEOUT = 1800
WORKERS = 3

# Each cell: gate type, its reference pin, and its output as a function of the true inputs
GATES = {
    "tsel_pbuf": {"kind": "p", "reference": "PREF", "pairs": {"A": "AN"}, "function": lambda v: v["A"]},
    "tsel_nbuf": {"kind": "n", "reference": "NREF", "pairs": {"A": "AN"}, "function": lambda v: v["A"]},
    "tsel_pao21": {"kind": "p", "reference": "PREF", "pairs": {"A": "AN", "B": "BN", "C": "CN"},
                   "function": lambda v: (v["A"] and v["C"]) or v["B"]},
}

# The gate that each buffer drives in a cascade
NEXT = {"tsel_pbuf": "tsel_nbuf", "tsel_nbuf": "tsel_pbuf"}

MEASURED = re.compile(r"^\s*(t\d+_\w+)\s*=\s*(\S+)(\s+at=\s*\S+)?\s*$")
FAILED = re.compile(r"^\s*(error|fatal)\b|\bfailed\b|aborted|timestep too small|no such command|not a valid|"
                    r"unable to open|not available|undefined|can't find", re.I)


@dataclasses.dataclass
class Corner:
    name: str
    vdd: float
    vpref: float
    vnref: float
    temperature: float
    header: Path
    netlist: Path

    def names(self):
        return {"vdd": self.vdd, "vpref": self.vpref, "vnref": self.vnref}


@dataclasses.dataclass
class Trial:
    sources: dict
    loads: dict
    measures: list
    stop: float


@dataclasses.dataclass
class Search:
    name: str
    low: float
    high: float
    facts: tuple = ()


# Liberty

def read_library(path):
    try:
        library = liberty.parse(Path(path).read_text())
    except FileNotFoundError:
        raise BenchError(f"no Liberty file {path}") from None
    except (liberty.LibertyError, ValueError) as error:
        raise BenchError(f"{path} is not readable Liberty: {error}") from None
    return library


def one(found, what):
    if not found:
        raise BenchError(f"no {what}")
    if len(found) > 1:
        raise BenchError(f"{len(found)} of {what}")
    return found[0]


def cell_group(library, cell):
    return one([group for group in liberty.groups(library, "cell") if group["name"] == cell],
               f"cell {cell} in the Liberty")


def pin_group(cell_node, pin):
    return one([group for group in liberty.groups(cell_node, "pin") if group["name"] == pin],
               f"pin {pin} of {cell_node['name']} in the Liberty")


def timing_group(pin_node, related, timing_type):
    """The timing group of a pin from a related pin whose type starts with `timing_type`."""
    found = [group for group in liberty.groups(pin_node, "timing")
             if group["attrs"].get("related_pin") == related
             and group["attrs"].get("timing_type", "").startswith(timing_type)]
    return one(found, f"{timing_type} timing of pin {pin_node['name']} from {related}")


def attribute_numbers(node, name):
    """The numbers of a complex attribute such as index_1 or values."""
    lists = node["attrs"].get(name)
    if not lists:
        return None
    try:
        return liberty.floats(", ".join(lists[0]))
    except ValueError:
        raise BenchError(f"{node['type']} ({node['name']}): {name} is not numbers") from None


def templates(library):
    found = {}
    for kind in ("lu_table_template", "power_lut_template"):
        for group in liberty.groups(library, kind):
            variables = []
            while f"variable_{len(variables) + 1}" in group["attrs"]:
                variables.append(group["attrs"][f"variable_{len(variables) + 1}"])
            found[group["name"]] = (variables, group)
    return found


def table(library, timing, name):
    """(variables, axes, values) of a table, its indices from the table or else from its template."""
    node = one(liberty.groups(timing, name), f"{name} table in the {timing['attrs'].get('timing_type')} timing "
                                               f"from {timing['attrs'].get('related_pin')}")
    known = templates(library)
    if node["name"] not in known:
        raise BenchError(f"{name} uses the template {node['name']}, which the Liberty does not define")
    variables, template = known[node["name"]]
    if not variables:
        raise BenchError(f"template {node['name']} names no variables")
    axes = []
    for number in range(1, len(variables) + 1):
        axis = attribute_numbers(node, f"index_{number}") or attribute_numbers(template, f"index_{number}")
        if not axis:
            raise BenchError(f"{name} ({node['name']}) has no index_{number}")
        if any(second <= first for first, second in zip(axis, axis[1:])):
            raise BenchError(f"{name} ({node['name']}): index_{number} does not rise")
        axes.append(axis)
    values = attribute_numbers(node, "values")
    if values is None or len(values) != math.prod(len(axis) for axis in axes):
        raise BenchError(f"{name} ({node['name']}) holds {len(values or [])} values for "
                         f"{' x '.join(str(len(axis)) for axis in axes)} indices")
    return variables, axes, values


def interpolate(axes, values, point):
    """Multilinear in the table, and extrapolated from the end segments outside it, as OpenSTA does."""
    if not axes:
        return values[0]
    axis, rest = axes[0], axes[1:]
    stride = math.prod(len(each) for each in rest)

    def plane(index):
        return interpolate(rest, values[index * stride:(index + 1) * stride], point[1:])

    if len(axis) == 1:
        return plane(0)
    index = min(max(bisect.bisect_right(axis, point[0]) - 1, 0), len(axis) - 2)
    fraction = (point[0] - axis[index]) / (axis[index + 1] - axis[index])
    low, high = plane(index), plane(index + 1)
    return low + fraction * (high - low)


def lookup(library, timing, name, point):
    """A table read at {variable: value}; each axis is taken by its variable's name, and values for variables
    that the table lacks are left unused."""
    variables, axes, values = table(library, timing, name)
    missing = [variable for variable in variables if variable not in point]
    if missing:
        raise BenchError(f"{name} has an axis {', '.join(missing)} that the bench gives no value")
    return interpolate(axes, values, [point[variable] for variable in variables])


def check_units(library, path):
    attrs = library["attrs"]
    if attrs.get("time_unit") != "1ns":
        raise BenchError(f"{path}: time_unit is {attrs.get('time_unit')}, not 1ns")
    if attrs.get("capacitive_load_unit") != [["1", "pf"]]:
        raise BenchError(f"{path}: capacitive_load_unit is {attrs.get('capacitive_load_unit')}, not (1, pf)")


def voltages(library, corner, path):
    """The Liberty's voltage map, which must be this corner's."""
    found = {}
    for arguments in library["attrs"].get("voltage_map", []):
        try:
            found[arguments[0]] = float(arguments[1])
        except (IndexError, ValueError):
            raise BenchError(f"{path}: unreadable voltage_map {arguments}") from None
    expected = {"VDD": corner.vdd, "VSS": 0.0, "PREF": corner.vpref, "NREF": corner.vnref}
    for pin, voltage in expected.items():
        if pin not in found:
            raise BenchError(f"{path} has no voltage_map for {pin}")
        if abs(found[pin] - voltage) > 1e-3:
            raise BenchError(f"{path} maps {pin} to {found[pin]:g} V, and the corner gives {voltage:g} V")
    return found


def output_rails(library, cell, pin, supplies):
    node = pin_group(cell_group(library, cell), pin)
    try:
        return supplies[node["attrs"]["related_ground_pin"]], supplies[node["attrs"]["related_power_pin"]]
    except KeyError as error:
        raise BenchError(f"{cell} {pin}: no related pin or voltage for {error}") from None


# Levels from the [[cell]] entries

def levels(cells, cell, pin, corner):
    entry = cells.get(cell)
    if entry is None or pin not in entry.get("levels", {}):
        raise BenchError(f"{CONFIG.name} gives no levels for {cell} {pin}")
    try:
        low, high = (evaluate(value, corner.names()) for value in entry["levels"][pin])
    except (ConfigError, ValueError) as error:
        raise BenchError(f"{CONFIG.name}, levels of {cell} {pin}: {error}") from None
    return low, high


def read_cells(path=CONFIG):
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"{path}: {error}") from None
    return {entry["name"]: entry for entry in data.get("cell", []) if "name" in entry}


# Gate logic

def deciding_states(cell, pin):
    """Side states of the other true inputs in which `pin` decides the output."""
    gate = GATES[cell]
    others = [other for other in gate["pairs"] if other != pin]
    found = []
    for number in range(2 ** len(others)):
        side = {other: bool(number >> (len(others) - 1 - index) & 1) for index, other in enumerate(others)}
        if gate["function"]({**side, pin: False}) != gate["function"]({**side, pin: True}):
            found.append(side)
    return found


def phi_levels(cell, vdd):
    """PHI while the gate is transparent and while it holds: P gates pass in the trough."""
    return (0.0, vdd) if GATES[cell]["kind"] == "p" else (vdd, 0.0)


def opening_edge(cell):
    return "falling" if GATES[cell]["kind"] == "p" else "rising"


def closing_edge(cell):
    return "rising" if GATES[cell]["kind"] == "p" else "falling"


def crossing(direction):
    """The meas keyword of an edge: rise for rising."""
    return {"rising": "rise", "falling": "fall"}[direction]


def edge_name(rising):
    return "rise" if rising else "fall"


# Decks

def pwl(points):
    return " ".join(f"{time:.6g} {value:.6g}" for time, value in points)


def instance(name, cell, ports, nodes):
    missing = [port for port in ports if port not in nodes]
    if missing:
        raise BenchError(f"the bench has no node for port {', '.join(missing)} of {cell}")
    return f"{name} {' '.join(nodes[port] for port in ports)} {cell}"


def cell_ports(netlist_text, cell):
    ports, _ = subcircuit(netlist_text, cell)
    expected = {"VDD", "VSS", "PHI", GATES[cell]["reference"], "Y", "YN",
                *(pin for pair in GATES[cell]["pairs"].items() for pin in pair)}
    if set(ports) != expected:
        raise BenchError(f"{cell} has the ports {' '.join(ports)}, not {' '.join(sorted(expected))}")
    return ports


def phi_wave(cell, vdd, closing, opening=None):
    """PHI from its transparent level, closed by a ramp centred on `closing`, opened again by one centred on
    `opening` if given."""
    transparent, held = phi_levels(cell, vdd)
    points = [(0.0, transparent), (closing - PHI_RAMP / 2, transparent), (closing + PHI_RAMP / 2, held)]
    if opening is not None:
        points += [(opening - PHI_RAMP / 2, held), (opening + PHI_RAMP / 2, transparent)]
    return points


def data_wave(before, after, middle, ramp=DATA_RAMP):
    return [(0.0, before), (middle - ramp / 2, before), (middle + ramp / 2, after)]


def supplies(corner):
    return [f"vvdd vdd 0 {corner.vdd:.6g}", f"vpref pref 0 {corner.vpref:.6g}", f"vnref nref 0 {corner.vnref:.6g}"]


def delay_cases():
    """(figure stem, cell, Y rising, load) of every PHI to Y run."""
    return [(f"{cell.removeprefix('tsel_')}_phi_y_{edge_name(rising)}_{load}", cell, rising, load)
            for cell in ("tsel_pbuf", "tsel_nbuf") for load in ("pins", "10f") for rising in (True, False)]


def delay_deck(corner, ports, input_levels, rails, title):
    """Every PHI to Y case in one circuit, each with its own PHI and inputs. The gate holds the other value from
    the closing ramp, the inputs change in the middle of the hold, and the opening ramp lets the new value out."""
    closing, opening = 2.5e-9, 7.5e-9
    change = (closing + opening) / 2
    lines = [f"* {title}", f'.include "{corner.header}"', f'.include "{corner.netlist}"', OPTIONS,
             *supplies(corner)]
    measures = []
    for stem, cell, rising, load in delay_cases():
        low, high = input_levels[cell]
        before, after = (low, high) if rising else (high, low)
        nodes = {"VDD": "vdd", "VSS": "0", "PREF": "pref", "NREF": "nref", "PHI": f"{stem}_phi",
                 "A": f"{stem}_a", "AN": f"{stem}_an", "Y": f"{stem}_y", "YN": f"{stem}_yn"}
        wave = pwl(phi_wave(cell, corner.vdd, closing, opening))
        lines += [f"* {stem}", f"v{stem}_phi {stem}_phi_source 0 pwl({wave})",
                  f"r{stem}_phi {stem}_phi_source {stem}_phi {PHI_RESISTANCE}",
                  f"v{stem}_a {stem}_a_source 0 pwl({pwl(data_wave(before, after, change))})",
                  f"v{stem}_an {stem}_an_source 0 pwl({pwl(data_wave(after, before, change))})",
                  f"r{stem}_a {stem}_a_source {stem}_a {INPUT_RESISTANCE:g}",
                  f"r{stem}_an {stem}_an_source {stem}_an {INPUT_RESISTANCE:g}",
                  instance(f"x{stem}", cell, ports[cell], nodes)]
        if load == "pins":
            following = NEXT[cell]
            following_nodes = {**nodes, "PHI": f"{stem}_next_phi", "A": f"{stem}_y", "AN": f"{stem}_yn",
                               "Y": f"{stem}_next_y", "YN": f"{stem}_next_yn"}
            lines += [f"v{stem}_next_phi {stem}_next_phi_source 0 pwl({wave})",
                      f"r{stem}_next_phi {stem}_next_phi_source {stem}_next_phi {PHI_RESISTANCE}",
                      instance(f"x{stem}_next", following, ports[following], following_nodes),
                      f"c{stem}_next_y {stem}_next_y 0 {PIN_LOAD:.6g}",
                      f"c{stem}_next_yn {stem}_next_yn 0 {PIN_LOAD:.6g}"]
        else:
            capacitance = FIXED_LOADS[load]
            lines += [f"c{stem}_y {stem}_y 0 {capacitance:.6g}", f"c{stem}_yn {stem}_yn 0 {capacitance:.6g}"]
        measures.append((f"{stem}_phi", f"when v({stem}_phi)={corner.vdd / 2:.6g} {crossing(opening_edge(cell))}=1 "
                                        f"td={opening - PHI_RAMP / 2:.6g}"))
        middle = (rails[cell][0] + rails[cell][1]) / 2
        measures.append((f"{stem}_y", f"when v({stem}_y)={middle:.6g} {edge_name(rising)}=1 "
                                      f"td={opening - PHI_RAMP / 2:.6g}"))
    stop = opening + PHI_RAMP / 2 + PERIOD / 4
    lines += [".control", "set num_threads=1", f"tran {STEP:.6g} {stop:.6g} 0 {MAX_STEP:.6g}"]
    lines += [f"meas tran t0_{name} {text}" for name, text in measures]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", [f"t0_{name}" for name, _ in measures]


def trial_deck(title, corner, circuit, trials):
    """One circuit run once per trial, its sources and loads changed with alter."""
    lines = [f"* {title}", f'.include "{corner.header}"', f'.include "{corner.netlist}"', OPTIONS, *circuit,
             ".control", "set num_threads=1"]
    names = []
    for number, trial in enumerate(trials):
        for source, points in trial.sources.items():
            lines.append(f"alter @{source}[pwl] = [ {pwl(points)} ]")
        for capacitor, value in trial.loads.items():
            lines.append(f"alter {capacitor} = {value:.6g}")
        lines.append(f"tran {STEP:.6g} {trial.stop:.6g} 0 {MAX_STEP:.6g}")
        for name, text in trial.measures:
            lines.append(f"meas tran t{number}_{name} {text}")
            names.append(f"t{number}_{name}")
        lines.append("destroy all")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", names


# ngspice

def read_measures(text, names, what):
    """The measured values of a log, each printed once and as a number."""
    found = {}
    for line in text.split("\n"):
        if not re.match(r"\s*t\d+_", line):
            continue
        match = MEASURED.match(line)
        if not match:
            raise BenchError(f"{what}: unreadable line '{line.strip()}'")
        name, value = match[1], match[2]
        try:
            number = float(value)
        except ValueError:
            raise BenchError(f"{what}: {name} is not a number ({value})") from None
        if not math.isfinite(number):
            raise BenchError(f"{what}: {name} is {value}")
        if name in found:
            raise BenchError(f"{what}: {name} was printed twice")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{what}: no value for {', '.join(missing[:4])}{' and more' if len(missing) > 4 else ''}")
    return found


def run_ngspice(text, folder, stem, corner, environment=None):
    """Writes a deck to its worker's folder and runs it there; an ngspice error, a failed measure or a run at
    another temperature fails. Returns the standard output, the deck and its log."""
    folder.mkdir(parents=True, exist_ok=True)
    deck, log = folder / f"{stem}.sp", folder / f"{stem}.log"
    deck.write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                              timeout=TIMEOUT, env=environment)
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice timed out after {TIMEOUT} s on {deck}") from None
    except OSError as error:
        raise BenchError(f"ngspice did not start on {deck}: {error}") from None
    output = done.stdout + done.stderr
    log.write_text(output)
    errors = [line.strip() for line in output.split("\n") if FAILED.search(line)]
    if done.returncode or errors:
        raise BenchError(f"ngspice failed on {deck} (exit {done.returncode}): "
                         f"{errors[0] if errors else output.strip()[-200:]}; see {log}")
    check_temperature(output, corner.temperature, f"{deck} (see {log})")
    return done.stdout, deck, log


def run_deck(text, names, folder, stem, corner):
    """Runs a deck in its worker's folder; any ngspice error, failed measure or missing value fails."""
    stdout, deck, log = run_ngspice(text, folder, stem, corner)
    return read_measures(stdout, names, f"{deck} (see {log})")


# Searches

def steps_for(width, resolution=RESOLUTION):
    """Halvings that bring a bracket of `width` to `resolution` or less."""
    return max(0, math.ceil(math.log2(width / resolution) - 1e-9))


def bisect_all(searches, trial, resolution=RESOLUTION):
    """Bisects every search at once. `trial` runs [(search, offset)] and returns [(passed, offset as run)]; a
    search must fail at its low end and pass at its high end. Returns {name: least passing offset as run}."""
    ends = trial([(search, search.low) for search in searches] + [(search, search.high) for search in searches])
    passing = {}
    for number, search in enumerate(searches):
        (low_passed, _), (high_passed, high_run) = ends[number], ends[number + len(searches)]
        if low_passed:
            raise BenchError(f"{search.name}: passes already at {search.low * 1e9:.3f} ns, the start of its range")
        if not high_passed:
            raise BenchError(f"{search.name}: fails even at {search.high * 1e9:.3f} ns, the end of its range")
        passing[search.name] = high_run
    count = max(steps_for(search.high - search.low, resolution) for search in searches)
    for _ in range(count):
        middles = [(search, (search.low + search.high) / 2) for search in searches]
        for (search, middle), (passed, run) in zip(middles, trial(middles)):
            if passed:
                search.high = middle
                passing[search.name] = run
            else:
                search.low = middle
    return passing


def least(slacks, what):
    """The least of {case: value}, with its case."""
    if not slacks:
        raise BenchError(f"{what}: nothing was measured")
    case = min(slacks, key=lambda key: slacks[key])
    return case, slacks[case]


def stored(true_value, complement, output_levels, high):
    """Both outputs past their levels: the true rail at or above the lowest 1 and the complement at or below the
    highest 0, or the other way round."""
    highest_zero, lowest_one = output_levels
    if high:
        return true_value >= lowest_one and complement <= highest_zero
    return true_value <= highest_zero and complement >= lowest_one


def standing(start, highest, lowest, swing):
    return max(highest - start, start - lowest) <= STAND * swing


class Constraint:
    """Setup or hold trials of one cell, judged at JUDGE_AFTER past PHI's closing crossing."""

    def __init__(self, kind, cell, corner, ports, rails, output_levels, input_levels, folder):
        self.kind, self.cell, self.corner = kind, cell, corner
        self.rails, self.output_levels, self.input_levels = rails, output_levels, input_levels
        self.folder = folder
        self.decks = 0
        gate = GATES[cell]
        nodes = {"VDD": "vdd", "VSS": "0", "PREF": "pref", "NREF": "nref", "PHI": "phi", "Y": "y", "YN": "yn",
                 **{pin: pin.lower() for pair in gate["pairs"].items() for pin in pair}}
        low, _ = input_levels
        self.circuit = [*supplies(corner), f"vphi phi_source 0 pwl({pwl(phi_wave(cell, corner.vdd, CLOSING))})",
                        f"rphi phi_source phi {PHI_RESISTANCE}",
                        *(f"v{pin.lower()} {pin.lower()} 0 pwl(0 {low:.6g} 1 {low:.6g})"
                          for pair in gate["pairs"].items() for pin in pair),
                        instance("xdut", cell, ports, nodes), f"cy y 0 {PIN_LOAD:.6g}", f"cyn yn 0 {PIN_LOAD:.6g}"]

    def trial(self, search, offset):
        """The trial of one search at one offset, and the 50% time of its data edge."""
        pin, rising, load, side = search.facts
        low, high = self.input_levels
        gate = GATES[self.cell]
        change = CLOSING - offset if self.kind == "setup" else CLOSING + offset
        start = change - DATA_RAMP / 2
        sources = {}
        for true_pin, complement in gate["pairs"].items():
            if true_pin == pin:
                before, after = (low, high) if rising else (high, low)
                wave = data_wave(before, after, change)
            else:
                level = high if side[true_pin] else low
                wave = [(0.0, level), (start, level), (start + DATA_RAMP, level)]
            sources[f"v{true_pin.lower()}"] = wave
            sources[f"v{complement.lower()}"] = [(time, low + high - level) for time, level in wave]
        judge = CLOSING + JUDGE_AFTER
        stop = judge + 0.1e-9
        measures = [("phi", f"when v(phi)={self.corner.vdd / 2:.6g} {crossing(closing_edge(self.cell))}=1"),
                     ("y", f"find v(y) at={judge:.6g}"), ("yn", f"find v(yn) at={judge:.6g}")]
        if self.kind == "hold":
            for output in ("y", "yn"):
                measures += [(f"{output}_start", f"find v({output}) at={start:.6g}"),
                             (f"{output}_high", f"max v({output}) from={start:.6g} to={stop:.6g}"),
                             (f"{output}_low", f"min v({output}) from={start:.6g} to={stop:.6g}")]
        return Trial(sources, {"cy": load, "cyn": load}, measures, stop), change

    def run(self, points):
        trials = [self.trial(search, offset) for search, offset in points]
        title = f"tsel_loaded: {self.kind} of {self.cell}, deck {self.decks}"
        text, names = trial_deck(title, self.corner, self.circuit, [trial for trial, _ in trials])
        values = run_deck(text, names, self.folder, f"tsel_loaded_{self.kind}_{self.decks}", self.corner)
        self.decks += 1
        gate = GATES[self.cell]
        swing = self.rails[1] - self.rails[0]
        results = []
        for number, ((search, _), (_, change)) in enumerate(zip(points, trials)):
            pin, rising, _, side = search.facts
            value = {name.split("_", 1)[1]: measured for name, measured in values.items()
                     if name.startswith(f"t{number}_")}
            new = rising if self.kind == "setup" else not rising
            passed = stored(value["y"], value["yn"], self.output_levels, gate["function"]({**side, pin: new}))
            if self.kind == "hold":
                passed = passed and all(standing(value[f"{output}_start"], value[f"{output}_high"],
                                                 value[f"{output}_low"], swing) for output in ("y", "yn"))
            offset = value["phi"] - change if self.kind == "setup" else change - value["phi"]
            results.append((passed, offset))
        return results


def side_name(side):
    return "".join(f"{pin.lower()}{int(value)}" for pin, value in side.items())


def constraint_searches(kind, cell, pins, loads):
    found = []
    span = SETUP_RANGE if kind == "setup" else HOLD_RANGE
    for pin in pins:
        for side in deciding_states(cell, pin):
            for load_name, load in loads.items():
                for rising in (True, False):
                    parts = [cell.removeprefix("tsel_"), kind, pin.lower(), edge_name(rising), load_name,
                             side_name(side)]
                    found.append(Search("_".join(part for part in parts if part), *span, (pin, rising, load, side)))
    return found


# Figures

def delay_figures(library, values):
    figures = {}
    for stem, cell, rising, load in delay_cases():
        measured = values[f"t0_{stem}_y"] - values[f"t0_{stem}_phi"]
        if measured <= 0:
            raise BenchError(f"{stem}: Y crosses its 50% point {-measured * 1e12:.1f} ps before PHI does")
        if load == "pins":
            capacitance = pin_group(cell_group(library, NEXT[cell]), "A")["attrs"].get("capacitance")
            try:
                load_pf = float(capacitance)
            except (TypeError, ValueError):
                raise BenchError(f"{NEXT[cell]} A has no capacitance in the Liberty") from None
        else:
            load_pf = FIXED_LOADS[load] * 1e12
        timing = timing_group(pin_group(cell_group(library, cell), "Y"), "PHI", opening_edge(cell))
        point = {"input_net_transition": PHI_SLEW, "total_output_net_capacitance": load_pf}
        table_ns = lookup(library, timing, f"cell_{edge_name(rising)}", point)
        figures[f"{stem}_ps"] = measured * 1e12
        figures[f"{stem}_table_ps"] = table_ns * 1e3
        figures[f"{stem}_error_pct"] = 100 * abs(table_ns * 1e-9 - measured) / measured
    return figures


def constraint_table(library, cell, pin, kind, rising, load):
    timing = timing_group(pin_group(cell_group(library, cell), pin), "PHI", f"{kind}_{closing_edge(cell)}")
    point = {"related_pin_transition": PHI_SLEW, "constrained_pin_transition": DATA_SLEW,
             "related_out_total_output_net_capacitance": load * 1e12}
    return lookup(library, timing, f"{edge_name(rising)}_constraint", point)


def slack_pct(table_ns, needed):
    if table_ns == 0:
        raise BenchError("a constraint table reads 0 ns, so no slack in percent of it exists")
    return 100 * (table_ns - needed * 1e9) / abs(table_ns)


def setup_figures(library, searches, needed):
    figures = {}
    for search in searches:
        pin, rising, load, _ = search.facts
        table_ns = constraint_table(library, "tsel_pbuf", pin, "setup", rising, load)
        figures[f"{search.name}_ps"] = needed[search.name] * 1e12
        figures[f"{search.name}_table_ps"] = table_ns * 1e3
        figures[f"{search.name}_slack_pct"] = slack_pct(table_ns, needed[search.name])
    return figures


def hold_figures(library, searches, needed):
    figures = {}
    for pin in GATES["tsel_pao21"]["pairs"]:
        slacks, tables = {}, {}
        for search in searches:
            if search.facts[0] != pin:
                continue
            _, rising, load, _ = search.facts
            tables[search.name] = constraint_table(library, "tsel_pao21", pin, "hold", rising, load)
            slacks[search.name] = slack_pct(tables[search.name], needed[search.name])
        case, slack = least(slacks, f"hold of tsel_pao21 {pin}")
        stem = f"pao21_hold_{pin.lower()}"
        figures[f"{stem}_ps"] = needed[case] * 1e12
        figures[f"{stem}_table_ps"] = tables[case] * 1e3
        figures[f"{stem}_slack_pct"] = slack
    return figures


def corner_from_environment():
    try:
        numbers = {name: float(setting(name.upper())) for name in ("vdd", "vpref", "vnref", "temp")}
    except ValueError as error:
        raise BenchError(f"a corner setting is not a number: {error}") from None
    corner = Corner(setting("CORNER"), numbers["vdd"], numbers["vpref"], numbers["vnref"], numbers["temp"],
                    Path(setting("HEADER")), Path(setting("NETLIST")))
    for path in (corner.header, corner.netlist):
        if not path.is_file():
            raise BenchError(f"no file {path}")
    return corner, Path(setting("DIR"))


def measure(corner, folder):
    path = ROOT / "lib" / f"ecotone_{corner.name}.lib"
    library = read_library(path)
    check_units(library, path)
    rail_voltages = voltages(library, corner, path)
    cells = read_cells()
    netlist = corner.netlist.read_text()
    ports = {cell: cell_ports(netlist, cell) for cell in GATES}

    rails = {cell: output_rails(library, cell, "Y", rail_voltages) for cell in GATES}
    input_levels = {cell: levels(cells, cell, "A", corner) for cell in GATES}
    output_levels = {cell: levels(cells, cell, "Y", corner) for cell in GATES}
    title = "tsel_loaded: PHI to Y of the TSEL buffers"
    delay_text, delay_names = delay_deck(corner, ports, input_levels, rails, title)

    # Setup with the Liberty's input levels, hold with the inputs at the rails as a static cell drives them
    setup = Constraint("setup", "tsel_pbuf", corner, ports["tsel_pbuf"], rails["tsel_pbuf"],
                       output_levels["tsel_pbuf"], input_levels["tsel_pbuf"], folder / "setup")
    setup_searches = constraint_searches("setup", "tsel_pbuf", ["A"], FIXED_LOADS)
    hold = Constraint("hold", "tsel_pao21", corner, ports["tsel_pao21"], rails["tsel_pao21"],
                      output_levels["tsel_pao21"], (0.0, corner.vdd), folder / "hold")
    hold_searches = constraint_searches("hold", "tsel_pao21", GATES["tsel_pao21"]["pairs"], {"": PIN_LOAD})

    with ThreadPoolExecutor(WORKERS) as pool:
        delays = pool.submit(run_deck, delay_text, delay_names, folder / "delay", "tsel_loaded_delay", corner)
        setups = pool.submit(bisect_all, setup_searches, setup.run)
        holds = pool.submit(bisect_all, hold_searches, hold.run)
        figures = delay_figures(library, delays.result())
        figures |= setup_figures(library, setup_searches, setups.result())
        figures |= hold_figures(library, hold_searches, holds.result())
    return figures


def main():
    try:
        corner, folder = corner_from_environment()
        figures = measure(corner, folder)
    except (BenchError, OSError) as error:
        print(f"tsel_loaded: {error}", file=sys.stderr)
        return 1
    return report("tsel_loaded", figures)


if __name__ == "__main__":
    sys.exit(main())
