"""The kit's KLayout DRC (run_drc.py): runs and their report databases."""
import os
import shutil
import signal
import subprocess
import xml.etree.ElementTree as ET
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

DECK_TIMEOUT = 900
DECKS = {
    "main": "KLayout DRC run for tables 'main' completed in",
    "sg13g2_maximal": "KLayout DRC run for maximum ruleSet completed in",
}
FINISHED = "Total DRC Run time"
# run_drc.py logs these and goes on, dropping a deck's report from the merge.
RUN_ERRORS = ("Error parsing", "generated an exception", "Traceback")
# KLayout's maximal deck segfaults now and then; such a run is started again, at most this often
ATTEMPTS = 3
CRASHED = ("returned non-zero exit status 11.", "returned non-zero exit status -11.", "returned non-zero exit status 139.")


class DrcError(Exception):
    pass


class DrcCrash(DrcError):
    """KLayout died on a signal; the same run may finish when started again."""


# DRC run

def kit_deck():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DrcError("PDK_ROOT is not set")
    deck = Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc" / "run_drc.py"
    if not deck.is_file():
        raise DrcError(f"the kit's DRC runner {deck} is missing")
    return deck


def kit_python():
    python = os.environ.get("PYTHON_EXE")
    if not python or not shutil.which(python):
        raise DrcError(f"PYTHON_EXE ({python!r}) is not an executable Python with the klayout module")
    return python


def start_drc(gds, run_dir, top, python=None, deck=None):
    """Start run_drc.py on a GDS in a fresh run folder."""
    shutil.rmtree(run_dir, ignore_errors=True)
    run_dir.mkdir(parents=True)
    command = [python or kit_python(), str(deck or kit_deck()), f"--path={gds}", f"--topcell={top}",
               f"--run_dir={run_dir}", "--no_density", "--density_thr=1"]
    with open(run_dir / "run_drc.out", "w") as out:
        return subprocess.Popen(command, stdout=out, stderr=subprocess.STDOUT, cwd=run_dir, start_new_session=True)


def stop(process):
    # run_drc.py starts klayout through a shell; the whole session goes.
    if process.poll() is None:
        os.killpg(process.pid, signal.SIGKILL)
        process.wait()


def finish_drc(process, gds, run_dir, top, timeout=DECK_TIMEOUT):
    """Wait for a run and return its merged report; a run that did not finish fails."""
    try:
        code = process.wait(timeout=timeout)
    except subprocess.TimeoutExpired:
        stop(process)
        raise DrcError(f"{run_dir}: run_drc.py did not finish within {timeout} s") from None
    output = (run_dir / "run_drc.out").read_text(errors="replace")
    if code not in (0, 1) or FINISHED not in output:
        tail = "\n".join(output.splitlines()[-15:])
        crashed = any(sign in output for sign in CRASHED)
        raise (DrcCrash if crashed else DrcError)(f"{run_dir}: run_drc.py did not finish (exit {code}):\n{tail}")
    for line in output.splitlines():
        if any(error in line for error in RUN_ERRORS):
            raise DrcError(f"{run_dir}: run_drc.py reported an error: {line.strip()}")
    stem = Path(gds).stem
    for deck, done in DECKS.items():
        log = run_dir / f"{stem}_{top}_{deck}.log"
        if not log.is_file() or done not in log.read_text(errors="replace"):
            raise DrcError(f"{run_dir}: the {deck} deck did not run to its end (see {log.name})")
    report = run_dir / f"{stem}_{top}_full.lyrdb"
    if not report.is_file():
        raise DrcError(f"{run_dir}: the merged report {report.name} is missing")
    return report


def run_drc(gds, run_dir, top, timeout=DECK_TIMEOUT, attempts=ATTEMPTS, **options):
    """One run of the kit's DRC to its end: its merged report. A crash is tried again, up to attempts runs."""
    for attempt in range(1, attempts + 1):
        try:
            return finish_drc(start_drc(gds, run_dir, top, **options), gds, run_dir, top, timeout)
        except DrcCrash:
            if attempt == attempts:
                raise


# Report

@dataclass
class Marker:
    rule: str
    cell: str
    box: kdb.DBox


@dataclass
class Report:
    path: Path
    categories: set = field(default_factory=set)
    markers: list = field(default_factory=list)


VALUES = {
    "polygon": kdb.DPolygon,
    "edge-pair": kdb.DEdgePair,
    "edge": kdb.DEdge,
    "box": kdb.DBox,
    "path": kdb.DPath,
}
PLAIN = ("float", "text", "tag")


def read_report(path):
    """Categories and markers of a .lyrdb, with marker boxes in top cell coordinates (um)."""
    path = Path(path)
    try:
        root = ET.parse(path).getroot()
    except (OSError, ET.ParseError) as error:
        raise DrcError(f"{path}: unreadable report: {error}") from None
    if root.tag != "report-database":
        raise DrcError(f"{path}: not a KLayout report database")
    report = Report(path)
    categories = root.find("categories")
    if categories is None:
        raise DrcError(f"{path}: the report has no categories section")
    for category in categories.iter("category"):
        report.categories.add(category_name(path, category.findtext("name")))

    # Cell placements
    top = (root.findtext("top-cell") or "").strip()
    cells = root.find("cells")
    items = root.find("items")
    if not top or cells is None or items is None:
        raise DrcError(f"{path}: the report has no top cell, cells or items section")
    parents = {}
    for cell in cells.findall("cell"):
        name = (cell.findtext("name") or "").strip()
        variant = (cell.findtext("variant") or "").strip()
        key = f"{name}:{variant}" if variant else name
        refs = []
        for ref in cell.iter("ref"):
            try:
                trans = kdb.DCplxTrans.from_s(ref.findtext("trans") or "")
            except RuntimeError as error:
                raise DrcError(f"{path}: cell {key}: bad reference: {error}") from None
            refs.append(((ref.findtext("parent") or "").strip(), trans))
        parents[key] = refs

    # Markers
    for item in items.findall("item"):
        rule = category_name(path, item.findtext("category"))
        cell = (item.findtext("cell") or "").strip()
        shapes = []
        for value in item.iter("value"):
            shapes.extend(parse_value(path, rule, value.text or ""))
        if not shapes:
            raise DrcError(f"{path}: a {rule} item has no marker geometry")
        for trans in placements(path, parents, top, cell):
            box = kdb.DBox()
            for shape in shapes:
                box += (trans * shape.bbox())
            report.markers.append(Marker(rule, cell, box))
    return report


def category_name(path, text):
    text = (text or "").strip()
    if len(text) >= 2 and text[0] == text[-1] == "'":
        text = text[1:-1]
    if not text or "'" in text:
        raise DrcError(f"{path}: cannot read the category {text!r}")
    return text


def parse_value(path, rule, text):
    kind, _, body = text.partition(":")
    kind = kind.strip()
    if kind in VALUES:
        try:
            return [VALUES[kind].from_s(body.strip())]
        except RuntimeError as error:
            raise DrcError(f"{path}: a {rule} item has an unreadable {kind}: {error}") from None
    if kind in PLAIN:
        return []
    raise DrcError(f"{path}: a {rule} item has a value of unknown kind: {text!r}")


def placements(path, parents, top, cell, depth=0):
    if cell == top:
        return [kdb.DCplxTrans()]
    if cell not in parents or not parents[cell] or depth > 64:
        raise DrcError(f"{path}: cell '{cell}' is not placed under the top cell {top}")
    return [above * trans for parent, trans in parents[cell]
            for above in placements(path, parents, top, parent, depth + 1)]
