"""Width sweep of one device of a flop: clock-to-Q rise, fall and spread on the extracted netlist."""
import argparse
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from ecotone import sticks as stickfile  # noqa: E402

CONFIG = "signoff/ecotone.toml"
LIMITS = ROOT / "signoff" / "ecotone.limits.toml"
BENCH = "flop_compare"
TUNE = "slow_1p08V_125C"
GRID = 0.005
MOST_RUNS = 3
REFINE_AROUND = 2
MOST_ROUNDS = 6
LAYOUT_PYTHON = ROOT / ".venv" / "bin" / "python"
SCHEMATIC_PYTHON = ROOT / ".venv-hdl" / "bin" / "python"
NOT_COPIED = {".git", ".venv", ".venv-hdl", "build", "__pycache__", ".pytest_cache"}

# Q rises at the clock edges of bits 1 and 5 and falls at bit 4 of 01110111
EDGES = ("rise", "fall", "rise")

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=(.*)$")


class SweepError(RuntimeError):
    pass


@dataclass(frozen=True)
class Flop:
    prefix: str
    q: str
    qn: str = None


# flop_compare's names for each flop: figure prefix and the measures of Q and QN
FLOPS = {
    "ec_cdfrq": Flop("cdfrq", "tqc"),
    "ec_sdfrq_dr": Flop("sdfrq_dr", "tqs", "tqsn"),
    "ec_edfsq": Flop("edfsq", "tqe"),
}


@dataclass
class Point:
    rises: tuple
    fall: float
    spread: float
    ratio: float
    kit_spread: float
    clock_to_q: float
    skew: float = None
    skew_ratio: float = None

    @property
    def rise(self):
        return max(self.rises)

    @property
    def imbalance(self):
        """Fall minus the slower rise, in ps; its sign change is the balance."""
        return self.fall - self.rise


# Widths
def on_grid(value, what="width"):
    steps = round(value / GRID)
    if value <= 0 or abs(steps * GRID - value) > 1e-9:
        raise SweepError(f"{what} {value:g} um is not a positive multiple of {GRID:g} um")
    return round(steps * GRID, 3)


def label(width):
    return f"{width:.3f}"


def between(low, high, step):
    """Widths strictly between two widths, step apart from the lower one."""
    low, high = sorted((low, high))
    found, k = [], 1
    while low + k * step < high - 1e-9:
        found.append(round(low + k * step, 3))
        k += 1
    return found


# Views
def set_line(name):
    return re.compile(rf"(?m)^set\s+{re.escape(name)}\s+(\S+)[ \t]*(#.*)?$")


def generator_line(name):
    return re.compile(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)[ \t]*(#.*)?$")


def only_match(pattern, text, where):
    found = list(pattern.finditer(text))
    if len(found) != 1:
        raise SweepError(f"{where}: expected one line matching '{pattern.pattern}', found {len(found)}")
    return found[0]


def current_width(stick_text, generator_text, name, cell):
    """The width that both views give the name now; they must agree."""
    stick = only_match(set_line(name), stick_text, f"{cell}.stick")
    generator = only_match(generator_line(name), generator_text, f"{cell}_schematic.py")
    try:
        values = float(stick.group(1)), float(generator.group(1))
    except ValueError:
        raise SweepError(f"{name} is not a number in both views ({stick.group(1)}, {generator.group(1)})") from None
    if abs(values[0] - values[1]) > 1e-9:
        raise SweepError(f"{name} is {values[0]:g} um in the sticks but {values[1]:g} um in the schematic")
    return values[0]


def resized(stick_text, generator_text, name, width, cell):
    """Both views with the named width changed."""
    current_width(stick_text, generator_text, name, cell)
    stick_text = set_line(name).sub(f"set {name} {label(width)}", stick_text)
    generator_text = generator_line(name).sub(f"{name} = {label(width)}", generator_text)
    try:
        parsed = stickfile.parse(stick_text, f"{cell}.stick")
    except stickfile.StickError as error:
        raise SweepError(str(error)) from None
    if not parsed.uses.get(name):
        raise SweepError(f"{cell}.stick: no line draws with w={name}")
    return stick_text, generator_text


# flop_compare output
def figures(text, names):
    """The 'name = value' lines of an ngspice log for the given names, in order."""
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        try:
            found.append((match.group(1), float(match.group(2))))
        except ValueError:
            raise SweepError(f"line {number}: '{line.strip()}' has no number") from None
    return found


def edge_delays(found, measure):
    """Clock-to-output delays in ps at the three measured edges, from the bench's first loop."""
    groups = []
    for name, value in found:
        if name == "tck":
            groups.append({"tck": [value]})
        elif name == "trn":
            break
        elif groups:
            groups[-1].setdefault(name, []).append(value)
    if len(groups) != len(EDGES):
        raise SweepError(f"{len(groups)} clock edges measured, expected {len(EDGES)}")
    delays = []
    for k, group in enumerate(groups):
        if len(group.get(measure, [])) != 1:
            raise SweepError(f"edge {k + 1}: {measure} measured {len(group.get(measure, []))} times")
        clock, output = group["tck"][0], group[measure][0]
        if clock <= 0 or output <= clock:
            raise SweepError(f"edge {k + 1}: {measure} = {output:g} s does not follow the clock at {clock:g} s")
        delays.append((output - clock) * 1e12)
    return delays


def point(text, flop):
    """The flop's figures from one flop_compare log."""
    names = [f"{flop.prefix}_spread_ps", f"{flop.prefix}_spread_ratio", f"{flop.prefix}_clock_to_q_ps",
             "dfrbp_spread_ps"]
    if flop.qn:
        names += [f"{flop.prefix}_skew_ps", f"{flop.prefix}_skew_ratio"]
    found = figures(text, set(names) | {"tck", "trn", flop.q})
    printed = dict(found)
    missing = [name for name in names if name not in printed]
    if missing:
        raise SweepError(f"flop_compare printed no {', '.join(missing)}")
    delays = edge_delays(found, flop.q)
    rises = tuple(delay for delay, edge in zip(delays, EDGES) if edge == "rise")
    fall = next(delay for delay, edge in zip(delays, EDGES) if edge == "fall")

    # the measures are printed to 10 fs, the figures from full precision
    spread = max(delays) - min(delays)
    if abs(spread - printed[f"{flop.prefix}_spread_ps"]) > 0.02:
        raise SweepError(f"edges give a spread of {spread:.3f} ps, flop_compare "
                         f"{printed[f'{flop.prefix}_spread_ps']:.3f} ps")
    return Point(rises, fall, printed[f"{flop.prefix}_spread_ps"], printed[f"{flop.prefix}_spread_ratio"],
                 printed["dfrbp_spread_ps"], printed[f"{flop.prefix}_clock_to_q_ps"],
                 printed.get(f"{flop.prefix}_skew_ps"), printed.get(f"{flop.prefix}_skew_ratio"))


# Picks
def crossing(results, corner):
    """The two neighbouring widths whose imbalance at a corner changes sign (or one that is zero)."""
    widths = sorted(results)
    if len(widths) < 2:
        raise SweepError("a crossing needs at least two widths")
    for width in widths:
        if results[width].get(corner) is None:
            raise SweepError(f"no figures at {label(width)} um, {corner}")
    for low, high in zip(widths, widths[1:]):
        a, b = results[low][corner].imbalance, results[high][corner].imbalance
        if a == 0:
            return low, low
        if a * b < 0:
            return low, high
    if results[widths[-1]][corner].imbalance == 0:
        return widths[-1], widths[-1]
    sides = ", ".join(f"{label(w)}: {results[w][corner].imbalance:+.2f}" for w in widths)
    raise SweepError(f"fall minus rise keeps its sign at {corner} ({sides} ps)")


def refine(results, corner, bracket, step, around=REFINE_AROUND):
    """Unmeasured widths on the step grid nearest the linear zero inside a bracket, around on each side."""
    low, high = bracket
    grid = [w for w in between(low, high, step) if w not in results]
    if not grid:
        return []
    a, b = results[low][corner].imbalance, results[high][corner].imbalance
    zero = low + (high - low) * a / (a - b)
    below = sorted((w for w in grid if w <= zero), reverse=True)[:around]
    above = sorted(w for w in grid if w > zero)[:around]
    return sorted(below + above)


def least_spread(results, corner):
    """The width with the least spread at a corner; a tie goes to the smaller imbalance, then the narrower."""
    measured = [w for w in results if results[w].get(corner) is not None]
    if not measured:
        raise SweepError(f"no figures at {corner}")
    return min(measured, key=lambda w: (results[w][corner].spread, abs(results[w][corner].imbalance), w))


# Table
def table(results, corners, flop, rst=False):
    columns = ["rise", "fall", "spread", "ratio"] + (["skew", "skew ratio"] if flop.qn else [])
    heads = ["width (um)"] + [f"{corner} {column}" for corner in corners for column in columns]
    rows = []
    for width in sorted(results):
        row = [label(width)]
        for corner in corners:
            figure = results[width].get(corner)
            if figure is None:
                row += ["failed"] + [""] * (len(columns) - 1)
                continue
            row += [f"{figure.rise:.2f}", f"{figure.fall:.2f}", f"{figure.spread:.2f}", f"{figure.ratio:.2f}"]
            if flop.qn:
                row += [f"{figure.skew:.2f}", f"{figure.skew_ratio:.2f}"]
        rows.append(row)
    if rst:
        lines = [".. list-table::", "   :header-rows: 1", ""]
        for row in [heads] + rows:
            lines.append(f"   * - {row[0]}")
            lines += [f"     - {cell}" for cell in row[1:]]
        return "\n".join(lines)
    heads = ["width (um)"] + columns * len(corners)
    lines = [heads] + rows
    sizes = [max(len(row[k]) for row in lines) for k in range(len(heads))]
    over = " " * sizes[0]
    for k, corner in enumerate(corners):
        group = sizes[1 + k * len(columns):1 + (k + 1) * len(columns)]
        over += "  " + corner.ljust(sum(group) + 2 * (len(group) - 1))
    return "\n".join([over.rstrip()] + ["  ".join(cell.rjust(size) for cell, size in zip(row, sizes))
                                        for row in lines])


# Runs
def corners_of(path=LIMITS):
    names = [corner["name"] for corner in tomllib.loads(Path(path).read_text()).get("corner", [])]
    if not names:
        raise SweepError(f"no corners in {path}")
    return names


def copy_tree(source, target):
    if target.exists():
        shutil.rmtree(target)
    shutil.copytree(source, target, symlinks=True, ignore=lambda folder, names: [n for n in names if n in NOT_COPIED])


def call(command, folder, log):
    env = dict(os.environ, PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"), PDK="ihp-sg13g2")
    run = subprocess.run(command, cwd=folder, capture_output=True, text=True, env=env)
    with open(log, "a") as out:
        out.write(f"$ {' '.join(map(str, command))}\n{run.stdout}{run.stderr}\nexit {run.returncode}\n")
    return run


def build(folder, cell, name, width):
    """Resize both views in a copy of the tree, draw every cell and extract the flop."""
    cell_folder = folder / "cells" / cell
    stick_path, generator_path = cell_folder / f"{cell}.stick", cell_folder / f"{cell}_schematic.py"
    stick_text, generator_text = resized(stick_path.read_text(), generator_path.read_text(), name, width, cell)
    stick_path.write_text(stick_text)
    generator_path.write_text(generator_text)
    log = folder / "sweep.log"
    steps = [
        [str(SCHEMATIC_PYTHON), str(generator_path.relative_to(folder)), f"cells/{cell}/{cell}.spice"],
        [str(LAYOUT_PYTHON), "-m", "ecotone.layout"],
        ["signoff", "extract", CONFIG, cell],
    ]
    for command in steps:
        if call(command, folder, log).returncode:
            raise SweepError(f"'{' '.join(command[:3])}' failed, see {log}")
    if not (folder / "build" / "extracted" / f"{cell}.spice").is_file():
        raise SweepError(f"signoff extract wrote no build/extracted/{cell}.spice, see {log}")


def simulate(folder, corner, flop):
    log = folder / "sweep.log"
    call(["signoff", "sim", CONFIG, BENCH, "--corner", corner], folder, log)
    logs = list(folder.glob(f"build/signoff/*.sim.{BENCH}/spec/{BENCH}/{corner}/run.log"))
    if len(logs) != 1:
        raise SweepError(f"signoff sim left {len(logs)} run logs for {corner}, see {log}")
    try:
        return point(logs[0].read_text(), flop)
    except SweepError as error:
        raise SweepError(f"{logs[0]}: {error}") from None


def measure(out, cell, name, width, corner, flop):
    folder = out / f"w{label(width)}" / corner
    copy_tree(ROOT, folder)
    build(folder, cell, name, width)
    return simulate(folder, corner, flop)


def sweep(out, cell, name, widths, corners, flop, jobs, results, errors):
    tasks = [(w, c) for w in widths for c in corners]
    with ThreadPoolExecutor(jobs) as pool:
        futures = {task: pool.submit(measure, out, cell, name, *task, flop) for task in tasks}
    for (width, corner), future in futures.items():
        try:
            results.setdefault(width, {})[corner] = future.result()
        except SweepError as error:
            results.setdefault(width, {})[corner] = None
            errors.append(f"{label(width)} um, {corner}: {error}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cell", choices=sorted(FLOPS))
    parser.add_argument("name", help="named width, set in the sticks and assigned in the schematic generator")
    parser.add_argument("widths", nargs="+", type=float, help="widths in um")
    parser.add_argument("--step", type=float, default=GRID, help="refine step around the sign change (um)")
    parser.add_argument("--tune", default=TUNE, help="corner whose sign change is refined")
    parser.add_argument("--corners", help="comma-separated corners (default: every corner of the limits)")
    parser.add_argument("--no-refine", action="store_true", help="run the given widths only")
    parser.add_argument("--jobs", type=int, default=MOST_RUNS, help=f"simultaneous runs, at most {MOST_RUNS}")
    parser.add_argument("--out", type=Path, help="scratch folder (default: build/sweep/CELL.NAME)")
    parser.add_argument("--rst", action="store_true", help="print the table as an RST list-table")
    args = parser.parse_args(argv)

    flop = FLOPS[args.cell]
    widths = sorted({on_grid(w) for w in args.widths})
    step = on_grid(args.step, "step")
    corners = args.corners.split(",") if args.corners else corners_of()
    if args.tune not in corners:
        raise SweepError(f"the tuned corner {args.tune} is not among {', '.join(corners)}")
    if not 1 <= args.jobs <= MOST_RUNS:
        raise SweepError(f"--jobs takes 1 to {MOST_RUNS}")
    for tool in (LAYOUT_PYTHON, SCHEMATIC_PYTHON):
        if not tool.exists():
            raise SweepError(f"{tool} is missing; run 'make venvs'")
    cell_folder = ROOT / "cells" / args.cell
    current_width((cell_folder / f"{args.cell}.stick").read_text(),
                  (cell_folder / f"{args.cell}_schematic.py").read_text(), args.name, args.cell)
    out = args.out or ROOT / "build" / "sweep" / f"{args.cell}.{args.name}"
    out.mkdir(parents=True, exist_ok=True)

    results, errors = {}, []
    sweep(out, args.cell, args.name, widths, corners, flop, args.jobs, results, errors)
    bracket = None
    if not errors:
        try:
            bracket = crossing(results, args.tune)
        except SweepError as error:
            errors.append(str(error))
    # Each round runs the grid widths nearest the interpolated zero, until the bracket is one step wide
    rounds = 0
    while bracket and not args.no_refine and not errors and rounds < MOST_ROUNDS:
        widths = refine(results, args.tune, bracket, step)
        if not widths:
            break
        sweep(out, args.cell, args.name, widths, corners, flop, args.jobs, results, errors)
        if not errors:
            bracket = crossing(results, args.tune)
        rounds += 1
    if bracket and not args.no_refine and not errors and refine(results, args.tune, bracket, step):
        errors.append(f"the bracket {label(bracket[0])} to {label(bracket[1])} um is still wider than "
                      f"{label(step)} um after {MOST_ROUNDS} rounds")

    print(f"{args.cell}, {args.name} swept on the extracted netlist, clock to Q in ps over {BENCH}")
    print(table(results, corners, flop, args.rst))
    if bracket:
        low, high = bracket
        best = least_spread(results, args.tune)
        print(f"fall minus rise changes sign at {args.tune} between {label(low)} and {label(high)} um")
        print(f"least spread at {args.tune}: {label(best)} um, {results[best][args.tune].spread:.2f} ps")
    for error in errors:
        print(f"error: {error}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SweepError as error:
        print(f"flop_sweep: {error}", file=sys.stderr)
        sys.exit(1)
