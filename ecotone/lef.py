"""LEF abstracts written from the built GDS, and the site LEF."""
import re
import sys
from pathlib import Path

import klayout.db as db

from . import ROOT, template as tpl
from .rules import RuleError, Rules

HEADER = 'VERSION 5.7 ;\nBUSBITCHARS "[]" ;\nDIVIDERCHAR "/" ;\n'
METALS = ("Metal1", "Metal2")
POWER = {"VDD": "POWER", "VSS": "GROUND"}
# Reserved tracks abut like rails; PHI is the power clock
TRACKS = {"PHI": "CLOCK", "PREF": "POWER", "NREF": "POWER"}
DIRECTIONS = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}
CLASSES = {"ec_tap": "CORE WELLTAP"}


class LefError(Exception):
    pass


def site_lef():
    return (f"{HEADER}\nSITE {tpl.SITE}\n  CLASS CORE ;\n  SYMMETRY Y ;\n"
            f"  SIZE {tpl.SITE_WIDTH:g} BY {tpl.HEIGHT:g} ;\nEND {tpl.SITE}\n\nEND LIBRARY\n")


def pin_directions(spice):
    """Port directions from the netlist's *.PININFO line (I, O or B after each name)."""
    directions = {}
    for line in Path(spice).read_text().splitlines():
        if line.upper().startswith("*.PININFO"):
            for word in line.split()[1:]:
                name, _, kind = word.rpartition(":")
                if kind.upper() not in DIRECTIONS or not name:
                    raise LefError(f"{spice}: garbled *.PININFO entry '{word}'")
                directions[name] = DIRECTIONS[kind.upper()]
    return directions


def _nets(layout, cell, rules):
    """Metal polygons grouped by the label that names them; joins Metal1 and Metal2 through Via1."""
    polygons = []
    for metal in METALS:
        region = db.Region(cell.begin_shapes_rec(layout.layer(*rules.layer(metal)))).merged()
        polygons += [(metal, polygon) for polygon in region.each()]
    parent = list(range(len(polygons)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    vias = db.Region(cell.begin_shapes_rec(layout.layer(*rules.layer("Via1"))))
    for via in vias.each():
        touched = [index for index, (_, polygon) in enumerate(polygons)
                   if not (db.Region(polygon) & db.Region(via)).is_empty()]
        for index in touched[1:]:
            parent[root(index)] = root(touched[0])

    names = {}
    for metal in METALS:
        for text in cell.begin_shapes_rec(layout.layer(*rules.layer(f"{metal}.text"))):
            label = text.shape().text
            point = text.trans() * db.Point(label.x, label.y)
            hits = [index for index, (layer, polygon) in enumerate(polygons) if layer == metal and polygon.inside(point)]
            if not hits:
                raise LefError(f"{cell.name}: label {label.string} is on no {metal} shape")
            group = root(hits[0])
            if names.get(group, label.string) != label.string:
                raise LefError(f"{cell.name}: labels {names[group]} and {label.string} are on one net")
            names[group] = label.string

    pins, obstructions = {}, []
    for index, (layer, polygon) in enumerate(polygons):
        name = names.get(root(index))
        if name is None:
            obstructions.append((layer, polygon))
        else:
            pins.setdefault(name, []).append((layer, polygon))
    return pins, obstructions


def _rects(shapes, dbu):
    lines, current = [], None
    for layer, polygon in sorted(shapes, key=lambda item: (METALS.index(item[0]), item[1].bbox().left, item[1].bbox().bottom)):
        if layer != current:
            lines.append(f"      LAYER {layer} ;")
            current = layer
        for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            box = piece.bbox()
            if piece.area() != box.area():
                raise LefError(f"polygon {polygon} is not Manhattan")
            lines.append(f"        RECT {box.left * dbu:.3f} {box.bottom * dbu:.3f} {box.right * dbu:.3f} {box.top * dbu:.3f} ;")
    return lines


def cell_lef(gds, spice=None, rules=None):
    rules = rules or Rules()
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.top_cell()
    name = cell.name
    boundary = db.Region(cell.begin_shapes_rec(layout.layer(*rules.layer("prBoundary.boundary")))).bbox()
    if boundary.empty():
        raise LefError(f"{gds}: no prBoundary")
    if boundary.left != 0 or boundary.bottom != 0:
        raise LefError(f"{gds}: the boundary does not start at the origin")
    pins, obstructions = _nets(layout, cell, rules)
    directions = pin_directions(spice) if spice else {}
    for pin in set(pins) - set(POWER):
        if pin not in directions:
            raise LefError(f"{gds}: pin {pin} has no direction in {spice or 'the netlist'}")
    dbu = layout.dbu

    lines = [HEADER, f"MACRO {name}", f"  CLASS {CLASSES.get(name, 'CORE')} ;", "  ORIGIN 0 0 ;",
             f"  FOREIGN {name} 0 0 ;", f"  SIZE {boundary.width() * dbu:g} BY {boundary.height() * dbu:g} ;",
             "  SYMMETRY X Y ;", f"  SITE {tpl.SITE} ;"]
    for pin in sorted(pins, key=lambda pin: (pin in POWER, pin in TRACKS, pin)):
        use = POWER.get(pin) or TRACKS.get(pin) or "SIGNAL"
        lines += [f"  PIN {pin}", f"    DIRECTION {directions.get(pin, 'INOUT')} ;", f"    USE {use} ;"]
        if pin in POWER or pin in TRACKS:
            lines.append("    SHAPE ABUTMENT ;")
        lines += ["    PORT", *_rects(pins[pin], dbu), "    END", f"  END {pin}"]
    if obstructions:
        lines += ["  OBS", *_rects(obstructions, dbu), "  END"]
    lines += [f"END {name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def read_lef(text, path="<lef>"):
    """Macros of a cell LEF: {name: {"size": (w, h), "site": str, "pins": {pin: {"use": str, "direction": str, "rects": [...]}},
    "obs": [...]}}, rects as (layer, x0, y0, x1, y1). Statements it does not know fail with the line."""
    macros, macro, pin, layer, block = {}, None, None, None, None
    for number, raw in enumerate(text.splitlines(), 1):
        where = f"{path}:{number}"
        words = raw.split("#", 1)[0].replace(";", " ; ").split()
        if not words:
            continue
        head = words[0]
        if macro is None:
            if head == "MACRO" and len(words) == 2:
                macro = {"size": None, "site": None, "pins": {}, "obs": []}
                macros[words[1]] = macro
                name = words[1]
            elif head in ("VERSION", "BUSBITCHARS", "DIVIDERCHAR") or (head == "END" and words[1:] == ["LIBRARY"]):
                pass
            elif head in ("SITE", "CLASS", "SYMMETRY", "SIZE") or (head == "END" and len(words) == 2):
                pass
            else:
                raise LefError(f"{where}: unexpected '{raw.strip()}'")
            continue
        if head == "SIZE":
            if len(words) != 5 or words[2] != "BY":
                raise LefError(f"{where}: garbled SIZE")
            macro["size"] = (_lef_number(words[1], where), _lef_number(words[3], where))
        elif head == "SITE" and pin is None and block is None:
            macro["site"] = words[1]
        elif head == "DIRECTION" and pin is not None and block is None:
            pin["direction"] = words[1]
        elif head in ("CLASS", "ORIGIN", "FOREIGN", "SYMMETRY", "DIRECTION", "SHAPE", "PROPERTY") or head.startswith("ANTENNA"):
            pass
        elif head == "PIN" and len(words) == 2:
            pin = macro["pins"].setdefault(words[1], {"use": "SIGNAL", "direction": "INOUT", "rects": []})
        elif head == "USE" and pin is not None:
            pin["use"] = words[1]
        elif head in ("PORT", "OBS"):
            block, layer = head, None
        elif head == "LAYER" and block:
            layer = words[1]
        elif head == "RECT" and block and layer:
            if len(words) != 6 or words[5] != ";":
                raise LefError(f"{where}: garbled RECT")
            rect = (layer, *(_lef_number(word, where) for word in words[1:5]))
            (pin["rects"] if block == "PORT" else macro["obs"]).append(rect)
        elif head == "END":
            if block:
                block = None
            elif pin is not None and len(words) == 2:
                pin = None
            elif len(words) == 2 and words[1] == name:
                macro = None
            else:
                raise LefError(f"{where}: unexpected '{raw.strip()}'")
        else:
            raise LefError(f"{where}: unexpected '{raw.strip()}'")
    if macro is not None:
        raise LefError(f"{path}: MACRO {name} has no END")
    for name, macro in macros.items():
        if macro["size"] is None:
            raise LefError(f"{path}: MACRO {name} has no SIZE")
    return macros


def _lef_number(text, where):
    try:
        return float(text)
    except ValueError:
        raise LefError(f"{where}: '{text}' is not a number") from None


def main(argv):
    out = ROOT / "build" / "lef"
    out.mkdir(parents=True, exist_ok=True)
    (out / "site.lef").write_text(site_lef())
    gds_files = [Path(arg) for arg in argv] or sorted((ROOT / "build" / "gds").glob("*.gds"))
    if not gds_files:
        sys.exit("error: no GDS in build/gds; run the layout step first")
    for gds in gds_files:
        spice = ROOT / "cells" / gds.stem / f"{gds.stem}.spice"
        try:
            text = cell_lef(gds, spice if spice.exists() else None)
        except (LefError, RuleError, OSError) as error:
            sys.exit(f"error: {error}")
        (out / f"{gds.stem}.lef").write_text(text)
        print(out / f"{gds.stem}.lef")


if __name__ == "__main__":
    main(sys.argv[1:])
