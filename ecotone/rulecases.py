"""Layout cases at and one grid step past every value of the rule table."""
import shutil
import time
from dataclasses import dataclass

import klayout.db as kdb

from . import ROOT
from .drc import ATTEMPTS, DECK_TIMEOUT, DrcCrash, finish_drc, read_report, run_drc, start_drc, stop
from .rules import DBU, RuleError, Rules

GRID = 5
RUN_ROOT = ROOT / "build" / "rulecases"
TOP = "rulecases"

# Placement
ROW = 300_000
GAP = 30_000
BOX_MARGIN = 1_000

# Fixture sizes, generous against every rule of the table
TAP = 500
IMPLANT = 200
PAD = 120
VIA_PAD = 105
LANDING = 200
TIE_GAP = 2_000
WELL = 500
DEVICE = 1_000
AREA_TRIES = 100



class CaseError(Exception):
    pass




# Entry description

class Entry:
    """One table entry with the description keys that drive its cases."""

    def __init__(self, rules, name):
        self.rules = rules
        self.name = name
        self.value = rules[name]
        self.rule = rules.rule(name)
        self.keys = rules.table[name]

    def fail(self, message):
        return RuleError(f"{self.rules.path}: entry '{self.name}' {message}")

    def text(self, key, default=None):
        value = self.keys.get(key, default)
        if value is None:
            raise self.fail(f"has no '{key}' key")
        if not isinstance(value, str):
            raise self.fail(f"'{key}' must be a string, not {value!r}")
        return value

    def layer(self, key, default=None):
        name = self.text(key, default)
        if name not in self.rules.layers:
            raise self.fail(f"'{key}' names layer '{name}', which is missing from [layer]")
        return name

    def length(self, key, default=None):
        """A length in nm: a number in um, or the name of another entry."""
        value = self.keys.get(key, default)
        if value is None:
            raise self.fail(f"has no '{key}' key")
        if isinstance(value, str):
            value = self.rules[value]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value < 0:
            raise self.fail(f"'{key}' must be a length in um or an entry name, not {value!r}")
        return on_grid(self, key, value)

    def limit(self, past, maximum=False):
        """The value in nm, or one grid step past it."""
        value = on_grid(self, "value", self.value)
        if not past:
            return value
        return value + GRID if maximum else value - GRID


def on_grid(entry, key, value):
    nm = round(value / DBU)
    if abs(nm * DBU - value) > 1e-9 or nm % GRID:
        raise entry.fail(f"'{key}' = {value} is not on the {GRID} nm grid")
    return nm


# Sketch

class Sketch:
    """Shapes of one case by table layer name, in nm."""

    def __init__(self):
        self.regions = {}

    def add(self, layer, left, bottom, right, top):
        self.regions.setdefault(layer, kdb.Region()).insert(kdb.Box(left, bottom, right, top))

    def region(self, layer):
        return self.regions.get(layer, kdb.Region()).dup()

    def bbox(self):
        box = kdb.Box()
        for region in self.regions.values():
            box += region.bbox()
        return box

    def tap(self, left, bottom, kind, cont):
        self.add("Activ", left, bottom, left + TAP, bottom + TAP)
        offset = (TAP - cont) // 2
        self.add("Cont", left + offset, bottom + offset, left + offset + cont, bottom + offset + cont)
        self.add("Metal1", left + offset - PAD, bottom + offset - PAD,
                 left + offset + cont + PAD, bottom + offset + cont + PAD)
        if kind == "p":
            self.add("pSD", left - IMPLANT, bottom - IMPLANT, left + TAP + IMPLANT, bottom + TAP + IMPLANT)


def cont_size(entry):
    return on_grid(entry, "cont_size", entry.rules["cont_size"])


# Check kinds

def draw_grid(entry, past):
    layer = entry.layer("layer")
    size = entry.length("size", 1.0)
    right = size + entry.limit(False) + (1 if past else 0)
    sketch = Sketch()
    sketch.add(layer, 0, 0, right, size)
    return sketch


def draw_width(entry, past):
    layer = entry.layer("layer")
    width = entry.limit(past)
    sketch = Sketch()
    sketch.add(layer, 0, 0, width, entry.length("length", 2.0))
    return sketch


def draw_space(entry, past):
    layer = entry.layer("layer")
    space = entry.limit(past)
    width = entry.length("width")
    wide = entry.length("wide") if "wide" in entry.keys else width
    length = entry.length("length", 2.0)
    sketch = Sketch()
    sketch.add(layer, 0, 0, wide, length)
    sketch.add(layer, wide + space, 0, wide + space + width, length)
    return sketch


def draw_area(entry, past):
    layer = entry.layer("layer")
    area = round(entry.value / DBU**2)
    widths = range(entry.length("width"), entry.length("width") + AREA_TRIES * GRID, GRID)
    width = next((width for width in widths if area % width == 0 and area // width % GRID == 0), None)
    if width is None:
        raise entry.fail(f"area {entry.value} um2 is no rectangle on the {GRID} nm grid "
                         f"within {AREA_TRIES} widths from {widths.start * DBU} um")
    length = area // width - (GRID if past else 0)
    sketch = Sketch()
    sketch.add(layer, 0, 0, width, length)
    return sketch


def draw_cut(entry, past):
    size = entry.limit(past)
    sketch = Sketch()
    sketch.add(entry.layer("layer"), 0, 0, size, size)
    return sketch


def draw_enclosure(entry, past):
    outer = entry.layer("layer")
    inner = entry.layer("inner")
    size = entry.length("size")
    margin = entry.length("margin")
    enclosure = entry.limit(past)
    sketch = Sketch()
    sketch.add(inner, 0, 0, size, size)
    if entry.keys.get("implant") == "p":
        grow = entry.length("implant_margin", IMPLANT * DBU)
        sketch.add("pSD", -grow, -grow, size + grow, size + grow)
    right = size + margin
    if entry.keys.get("tie"):
        tie = size + DEVICE
        sketch.tap(tie, 0, "n", cont_size(entry))
        right = tie + TAP + margin
    sketch.add(outer, -enclosure, -margin, right, size + margin)
    return sketch


def draw_separation(entry, past):
    layer = entry.layer("layer")
    other = entry.layer("other")
    space = entry.limit(past)
    width = entry.length("width", 0.5)
    other_width = entry.length("other_width") if "other_width" in entry.keys else width
    length = entry.length("length", 2.0)
    sketch = Sketch()
    sketch.add(layer, 0, 0, width, length)
    left = width + space
    sketch.add(other, left, 0, left + other_width, length)
    if entry.keys.get("other_implant") == "p":
        grow = entry.length("implant_margin", 0.1)
        sketch.add("pSD", left - grow, -grow, left + other_width + grow, length + grow)
    return sketch


def draw_endcap(entry, past):
    layer = entry.layer("layer")
    inner = entry.layer("inner")
    size = entry.length("size")
    side = entry.length("side")
    far = entry.length("far", 0.5)
    endcap = entry.limit(past)
    sketch = Sketch()
    sketch.add(inner, 0, 0, size, size)
    sketch.add(layer, -side, -endcap, size + side, size + far)
    return sketch


def draw_transistor(entry, past):
    feature = entry.text("feature")
    kind = entry.text("type", "n")
    if kind not in ("n", "p"):
        raise entry.fail(f"has an unknown transistor type '{kind}'")
    distance = entry.limit(past)
    gate = entry.length("gate_length", "gatpoly_width")
    width = entry.length("gate_width", 0.6)
    endcap = entry.length("endcap", 0.3)
    top = distance if feature == "endcap" else endcap
    gate_left = (DEVICE - gate) // 2
    cont = cont_size(entry)
    sketch = Sketch()
    sketch.add("Activ", 0, 0, DEVICE, width)
    sketch.add("GatPoly", gate_left, -endcap, gate_left + gate, width + top)
    if feature == "gate_contact":
        pad = entry.length("pad", "gatpoly_cont_enclosure")
        left = gate_left + (gate - cont) // 2
        bottom = width + distance
        sketch.add("Cont", left, bottom, left + cont, bottom + cont)
        sketch.add("GatPoly", left - pad, bottom - pad, left + cont + pad, bottom + cont + pad)
        sketch.add("GatPoly", gate_left, width, gate_left + gate, bottom)
    elif feature == "sd_contact":
        right = gate_left - distance
        bottom = (width - cont) // 2
        sketch.add("Cont", right - cont, bottom, right, bottom + cont)
    elif feature == "psd_enclosure":
        grow = entry.length("implant_margin", 0.3)
        sketch.add("pSD", -grow, -grow, DEVICE + grow, width + distance)
    elif feature == "psd_space":
        bottom = width + distance
        sketch.add("pSD", -IMPLANT, bottom, DEVICE + IMPLANT, bottom + TAP + 2 * IMPLANT)
        sketch.tap(0, bottom + IMPLANT, "n", cont)
    elif feature != "endcap":
        raise entry.fail(f"has an unknown transistor feature '{feature}'")
    if kind == "p" and feature != "psd_enclosure":
        sketch.add("pSD", -IMPLANT, -IMPLANT, DEVICE + IMPLANT, width + IMPLANT)
    return sketch


def draw_tie_distance(entry, past):
    kind = entry.text("type")
    measure = entry.text("measure")
    distance = entry.limit(past, maximum=True)
    if kind not in ("n", "p"):
        raise entry.fail(f"has an unknown type '{kind}'")
    if measure not in ("far", "near"):
        raise entry.fail(f"has an unknown measure '{measure}'")
    sketch = Sketch()
    cont = cont_size(entry)
    sketch.tap(0, 0, "p" if kind == "n" else "n", cont)
    left = TAP + distance - (TAP if measure == "far" else 0)
    sketch.add("Activ", left, 0, left + TAP, TAP)
    if kind == "p":
        sketch.add("pSD", left - IMPLANT, -IMPLANT, left + TAP + IMPLANT, TAP + IMPLANT)
        box = sketch.bbox().enlarged(WELL, WELL)
        sketch.add("NWell", box.left, box.bottom, box.right, box.top)
    return sketch


KINDS = {
    "grid": draw_grid,
    "width": draw_width,
    "space": draw_space,
    "area": draw_area,
    "cut": draw_cut,
    "enclosure": draw_enclosure,
    "separation": draw_separation,
    "endcap": draw_endcap,
    "transistor": draw_transistor,
    "tie_distance": draw_tie_distance,
}


# Case context

def complete(entry, sketch):
    """Add the wells, landings, metal covers and ties a case needs to be clean."""
    cont = cont_size(entry)

    # NWell around the case
    well = entry.keys.get("well")
    if well == "nwell":
        if (sketch.region("Activ") - sketch.region("pSD")).is_empty():
            box = sketch.bbox()
            sketch.tap(box.right + DEVICE, box.bottom, "n", cont)
        box = sketch.bbox().enlarged(WELL, WELL)
        sketch.add("NWell", box.left, box.bottom, box.right, box.top)
    elif well is not None:
        raise entry.fail(f"has an unknown well '{well}'")

    # Cut landings and covers
    cover(sketch, "Cont", sketch.region("Activ") + sketch.region("GatPoly"), "Activ", LANDING)
    cover(sketch, "Cont", sketch.region("Metal1"), "Metal1", PAD)
    cover(sketch, "Via1", sketch.region("Metal1"), "Metal1", VIA_PAD)
    cover(sketch, "Via1", sketch.region("Metal2"), "Metal2", VIA_PAD)

    # Substrate tie for N+ Activ
    nwell = sketch.region("NWell")
    activ = sketch.region("Activ")
    psd = sketch.region("pSD")
    if not (activ - psd - nwell).is_empty() and (activ & psd - nwell).is_empty():
        box = sketch.bbox()
        sketch.tap(box.left - TIE_GAP - TAP, box.bottom, "p", cont)

    # NWell tie for P+ Activ
    activ = sketch.region("Activ")
    psd = sketch.region("pSD")
    if not (activ & psd & nwell).is_empty() and ((activ - psd) & nwell).is_empty():
        raise entry.fail("puts P+ Activ in NWell without an NWell tie (give it well = \"nwell\" or tie = true)")
    return sketch


def cover(sketch, cut, over, layer, margin):
    cuts = sketch.region(cut)
    bare = cuts - over
    if bare.is_empty():
        return
    box = cuts.interacting(bare).bbox().enlarged(margin, margin)
    sketch.add(layer, box.left, box.bottom, box.right, box.top)


def draw(rules, name, past):
    entry = Entry(rules, name)
    kind = entry.text("check")
    if kind not in KINDS:
        raise entry.fail(f"has an unknown check '{kind}' (known: {', '.join(KINDS)})")
    sketch = KINDS[kind](entry, past)
    for layer in sketch.regions:
        rules.layer(layer)
    return complete(entry, sketch)


# Layout

@dataclass
class Placed:
    entry: str
    rule: str
    box: kdb.DBox


def build(rules, past, path):
    """Write every case of one side (at the value or past it) into a GDS; return the case boxes."""
    layout = kdb.Layout()
    layout.dbu = DBU
    top = layout.create_cell(TOP)
    placed = []
    x = y = row = 0
    for name in rules.entries:
        sketch = draw(rules, name, past)
        cell = layout.create_cell(name)
        for layer, region in sketch.regions.items():
            cell.shapes(layout.layer(*rules.layer(layer))).insert(region.merged())
        box = cell.bbox()
        if x and x + box.width() > ROW:
            x, y, row = 0, y + row + GAP, 0
        shift = kdb.Vector(x - snap_down(box.left), y - snap_down(box.bottom))
        top.insert(kdb.CellInstArray(cell.cell_index(), kdb.Trans(shift)))
        placed.append(Placed(name, rules.rule(name), box.moved(shift).enlarged(BOX_MARGIN, BOX_MARGIN).to_dtype(DBU)))
        x = snap_up(x + box.width() + GAP)
        row = max(row, box.height())
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return placed


def snap_down(value):
    return value // 1000 * 1000


def snap_up(value):
    return -(-value // 1000) * 1000


def owner(marker, placed):
    """The case whose box contains a marker; a marker in no case box, or in several, fails."""
    owners = [case for case in placed if case.box.contains(marker.box.p1) and case.box.contains(marker.box.p2)]
    if len(owners) != 1:
        where = "no case box" if not owners else f"{len(owners)} case boxes"
        raise CaseError(f"{marker.rule} marker at {marker.box} (cell {marker.cell}) lies in {where}")
    return owners[0]


def attribute(markers, placed):
    """The rules flagged in each case, failing on every marker that belongs to no single case."""
    flagged = {case.entry: set() for case in placed}
    strays = []
    for marker in markers:
        try:
            flagged[owner(marker, placed).entry].add(marker.rule)
        except CaseError as error:
            strays.append(str(error))
    if strays:
        raise CaseError("\n".join(strays))
    return flagged


def describe(marker, placed):
    try:
        return f"{owner(marker, placed).entry}: {marker.rule}"
    except CaseError as error:
        return str(error)


# Both runs

@dataclass
class Outcome:
    clean: list
    past: dict
    categories: set
    seconds: float

    def misses(self, rules):
        """Entries whose past case was not flagged for their own rule, as (entry, rule, flagged)."""
        return [(name, rules.rule(name), sorted(self.past[name]))
                for name in rules.entries if rules.rule(name) not in self.past[name]]

    def unknown_rules(self, rules):
        """Rule names of the table that neither deck reported as a category."""
        return sorted({rules.rule(name) for name in rules.entries} - self.categories)


def check(rules=None, run_root=RUN_ROOT, timeout=DECK_TIMEOUT):
    """Build both GDS files, run the kit's DRC on them in parallel and attribute the markers."""
    rules = rules or Rules()
    started = time.monotonic()
    sides = {}
    for side, past in (("at", False), ("past", True)):
        shutil.rmtree(run_root / side, ignore_errors=True)
        gds = run_root / side / f"rulecases_{side}.gds"
        sides[side] = (gds, run_root / side / "drc", build(rules, past, gds))
    processes = {}
    reports = {}
    try:
        for side, (gds, run_dir, _) in sides.items():
            processes[side] = start_drc(gds, run_dir, TOP)
        for side, (gds, run_dir, _) in sides.items():
            try:
                report = finish_drc(processes[side], gds, run_dir, TOP, timeout)
            except DrcCrash:
                report = run_drc(gds, run_dir, TOP, timeout, ATTEMPTS - 1)
            reports[side] = read_report(report)
    finally:
        for process in processes.values():
            stop(process)
    at_placed, past_placed = sides["at"][2], sides["past"][2]
    return Outcome(
        clean=[describe(marker, at_placed) for marker in reports["at"].markers],
        past=attribute(reports["past"].markers, past_placed),
        categories=reports["at"].categories & reports["past"].categories,
        seconds=time.monotonic() - started,
    )
