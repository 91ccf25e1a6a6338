"""Stick diagrams: the symbolic layout of a cell, one element a line."""
import re
from dataclasses import dataclass, field
from pathlib import Path

DIFFUSIONS = ("n", "p", "ntie", "ptie")
WIRES = {"diff": "Activ", "poly": "GatPoly", "m1": "Metal1", "m2": "Metal2"}
PIN_LAYERS = {"m1": "Metal1", "m2": "Metal2"}
ORIENTATIONS = ("h", "v")
RESERVED_NETS = ("PHI", "PREF", "NREF")
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


class StickError(Exception):
    pass


@dataclass
class Wire:
    kind: str
    start: tuple
    end: tuple
    width: float = None
    diffusion: str = None
    line: int = 0


@dataclass
class Cut:
    kind: str
    at: tuple
    orientation: dict = field(default_factory=dict)
    line: int = 0


@dataclass
class Box:
    layer: str
    corners: tuple
    line: int = 0


@dataclass
class Pin:
    name: str
    layer: str
    at: tuple
    line: int = 0


@dataclass
class Track:
    net: str
    line: int = 0


@dataclass
class Sticks:
    path: Path
    name: str = None
    sites: int = 0
    wires: list = field(default_factory=list)
    cuts: list = field(default_factory=list)
    boxes: list = field(default_factory=list)
    pins: list = field(default_factory=list)
    tracks: list = field(default_factory=list)
    widths: dict = field(default_factory=dict)
    uses: dict = field(default_factory=dict)


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise StickError(f"{where}: '{text}' is not a number") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise StickError(f"{where}: '{text}' is not a finite number")
    return value


def _options(words, allowed, where):
    options = {}
    for word in words:
        key, equals, value = word.partition("=")
        if not equals or key not in allowed:
            raise StickError(f"{where}: unexpected '{word}' (allowed: {', '.join(f'{name}=' for name in allowed) or 'nothing'})")
        if key in options:
            raise StickError(f"{where}: '{key}' given twice")
        options[key] = value
    return options


def _width(text, widths, where):
    """A width in um, or the value of a name given by an earlier set line."""
    if NAME.fullmatch(text):
        if text not in widths:
            raise StickError(f"{where}: width '{text}' is not set on an earlier line")
        return widths[text]
    return _number(text, where)


def _wire(kind, words, where, line, widths):
    diffusion = None
    if kind == "diff":
        if not words or words[0] not in DIFFUSIONS:
            raise StickError(f"{where}: diff needs a type ({' '.join(DIFFUSIONS)})")
        diffusion, words = words[0], words[1:]
    if len(words) < 4:
        raise StickError(f"{where}: {kind} needs x0 y0 x1 y1")
    x0, y0, x1, y1 = (_number(word, where) for word in words[:4])
    options = _options(words[4:], ("w",), where)
    width = _width(options["w"], widths, where) if "w" in options else None
    if width is not None and width <= 0:
        raise StickError(f"{where}: width must be positive")
    if x0 != x1 and y0 != y1:
        raise StickError(f"{where}: {kind} is neither horizontal nor vertical")
    if kind == "diff" and width is None:
        raise StickError(f"{where}: diff needs its width (w=)")
    return Wire(kind, (x0, y0), (x1, y1), width, diffusion, line)


def _cut(kind, words, where, line):
    if len(words) < 2:
        raise StickError(f"{where}: {kind} needs x y")
    at = (_number(words[0], where), _number(words[1], where))
    allowed = ("m1",) if kind == "cont" else ("m1", "m2")
    options = _options(words[2:], allowed, where)
    for key, value in options.items():
        if value not in ORIENTATIONS:
            raise StickError(f"{where}: {key}= takes h or v, not '{value}'")
    return Cut(kind, at, options, line)


def parse(text, path="<sticks>"):
    sticks = Sticks(Path(path))
    for number, raw in enumerate(text.splitlines(), 1):
        where = f"{path}:{number}"
        words = raw.split("#", 1)[0].split()
        if not words:
            continue
        kind, words = words[0], words[1:]

        # Cell header
        if kind == "cell":
            if sticks.name is not None:
                raise StickError(f"{where}: a second cell line")
            if len(words) != 3 or words[1] != "sites":
                raise StickError(f"{where}: expected 'cell NAME sites N'")
            if not words[2].isdigit() or int(words[2]) < 1:
                raise StickError(f"{where}: site count '{words[2]}' is not a positive integer")
            sticks.name, sticks.sites = words[0], int(words[2])
            continue
        if sticks.name is None:
            raise StickError(f"{where}: the first element must be 'cell NAME sites N'")

        # Named widths
        if kind == "set":
            if len(words) != 2 or not NAME.fullmatch(words[0]):
                raise StickError(f"{where}: expected 'set NAME VALUE'")
            if words[0] in sticks.widths:
                raise StickError(f"{where}: width {words[0]} set twice")
            value = _number(words[1], where)
            if value <= 0:
                raise StickError(f"{where}: width must be positive")
            sticks.widths[words[0]] = value
            sticks.uses[words[0]] = []
            continue

        # Elements
        if kind in WIRES:
            wire = _wire(kind, words, where, number, sticks.widths)
            name = dict(word.partition("=")[::2] for word in words if "=" in word).get("w")
            if name in sticks.uses:
                sticks.uses[name].append(number)
            sticks.wires.append(wire)
        elif kind in ("cont", "via1"):
            sticks.cuts.append(_cut(kind, words, where, number))
        elif kind == "psd":
            if len(words) != 4:
                raise StickError(f"{where}: psd needs x0 y0 x1 y1")
            x0, y0, x1, y1 = (_number(word, where) for word in words)
            if x0 >= x1 or y0 >= y1:
                raise StickError(f"{where}: psd corners must run from lower left to upper right")
            sticks.boxes.append(Box("pSD", (x0, y0, x1, y1), number))
        elif kind == "track":
            if len(words) != 1 or words[0] not in RESERVED_NETS:
                raise StickError(f"{where}: expected 'track {'|'.join(RESERVED_NETS)}'")
            if words[0] in (track.net for track in sticks.tracks):
                raise StickError(f"{where}: track {words[0]} given twice")
            sticks.tracks.append(Track(words[0], number))
        elif kind == "pin":
            if len(words) != 4 or words[1] not in PIN_LAYERS:
                raise StickError(f"{where}: expected 'pin NAME m1|m2 x y'")
            at = (_number(words[2], where), _number(words[3], where))
            sticks.pins.append(Pin(words[0], PIN_LAYERS[words[1]], at, number))
        else:
            raise StickError(f"{where}: unknown element '{kind}'")

    if sticks.name is None:
        raise StickError(f"{path}: no 'cell NAME sites N' line")
    # an unused name would let a sweep change nothing in the layout
    for name, lines in sticks.uses.items():
        if not lines:
            raise StickError(f"{path}: width {name} is set but never used")
    return sticks


def read(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise StickError(f"{path}: cannot read ({error.strerror})") from None
    return parse(text, path)
