"""Sticks to polygons on the SG13G2 layers, sized from the rule table."""
import sys
from pathlib import Path

import klayout.db as db

from . import ROOT, sticks as stickfile, template as tpl
from .rules import DBU, RuleError, Rules
from .sticks import StickError

DEFAULT_WIDTH = {"poly": "gatpoly_width", "m1": "metal1_width", "m2": "metal2_width"}


class Drawing:
    """One cell being drawn: rectangles by kit layer name, in database units."""

    def __init__(self, sticks, rules):
        self.sticks, self.rules = sticks, rules
        self.template = tpl.Template(rules)
        self.grid = rules.dbu("grid")
        self.shapes = {}
        self.width = self.dbu(sticks.sites * tpl.SITE_WIDTH, "cell width")
        self.height = self.dbu(tpl.HEIGHT, "cell height")

    def dbu(self, value, where):
        units = round(value / DBU)
        if abs(units * DBU - value) > 1e-9 or units % self.grid:
            raise StickError(f"{where}: {value:g} um is off the {self.grid * DBU:g} um grid")
        return units

    def add(self, layer, box):
        self.shapes.setdefault(layer, []).append(box)

    def region(self, layer):
        region = db.Region()
        for shape in self.shapes.get(layer, []):
            region.insert(shape)
        return region.merged()

    def where(self, item):
        return f"{self.sticks.path}:{item.line}"


def _stick_box(drawing, wire):
    rules, where = drawing.rules, drawing.where(wire)
    width = wire.width if wire.width is not None else rules[DEFAULT_WIDTH[wire.kind]]
    width = drawing.dbu(width, where)

    # A width of an odd number of grid steps puts the odd step above or right of the centreline
    low = width // 2 // drawing.grid * drawing.grid
    high = width - low
    extend = high if wire.kind in ("m1", "m2") else 0
    (x0, y0), (x1, y1) = wire.start, wire.end
    x0, x1 = sorted((drawing.dbu(x0, where), drawing.dbu(x1, where)))
    y0, y1 = sorted((drawing.dbu(y0, where), drawing.dbu(y1, where)))
    if y0 == y1 and x0 != x1:
        return db.Box(x0 - extend, y0 - low, x1 + extend, y1 + high)
    return db.Box(x0 - low, y0 - extend, x1 + high, y1 + extend)


def _grown(box, across, along, orientation):
    """box grown by across on every side and by along more at the two ends of its orientation."""
    grown = box.enlarged(across, across)
    return grown.enlarged(along, 0) if orientation == "h" else grown.enlarged(0, along)


def _draw_wires(drawing):
    diffusions, polys = [], []
    for wire in drawing.sticks.wires:
        box = _stick_box(drawing, wire)
        if wire.kind == "diff":
            diffusions.append((wire, box))
        elif wire.kind == "poly":
            polys.append((wire, box))
        else:
            drawing.add(stickfile.WIRES[wire.kind], box)

    # Gate end caps past every diffusion a poly crosses
    endcap = drawing.rules.dbu("gatpoly_endcap")
    for wire, box in polys:
        for _, diffusion in diffusions:
            # a point stick is a gate drawn only by its end caps
            if not (box.overlaps(diffusion) or (box.area() == 0 and box.touches(diffusion))):
                continue
            if wire.start[0] == wire.end[0]:
                box = box + db.Box(box.left, diffusion.bottom - endcap, box.right, diffusion.top + endcap)
            else:
                box = box + db.Box(diffusion.left - endcap, box.bottom, diffusion.right + endcap, box.top)
        drawing.add("GatPoly", box)
    for wire, box in diffusions:
        drawing.add("Activ", box)
    return diffusions, polys


def _draw_cuts(drawing, diffusions, polys):
    rules = drawing.rules
    for cut in drawing.sticks.cuts:
        where = drawing.where(cut)
        x, y = (drawing.dbu(value, where) for value in cut.at)
        point = db.Point(x, y)
        if cut.kind == "cont":
            half = drawing.dbu(rules["cont_size"] / 2, where)
            box = db.Box(x - half, y - half, x + half, y + half)
            on_diffusion = [wire for wire, diffusion in diffusions if diffusion.contains(point)]
            on_poly = [wire for wire, poly in polys if poly.contains(point)]
            if on_diffusion and on_poly:
                raise StickError(f"{where}: contact on a gate (Cnt.j)")
            if on_diffusion:
                drawing.add("Activ", box.enlarged(*(2 * [rules.dbu("activ_cont_enclosure")])))
            elif on_poly:
                drawing.add("GatPoly", box.enlarged(*(2 * [rules.dbu("gatpoly_cont_enclosure")])))
            else:
                raise StickError(f"{where}: contact lands on neither diffusion nor poly")
            drawing.add("Cont", box)
            drawing.add("Metal1", _grown(box, 0, rules.dbu("metal1_cont_endcap"), cut.orientation.get("m1", "v")))
        else:
            half = drawing.dbu(rules["via1_size"] / 2, where)
            box = db.Box(x - half, y - half, x + half, y + half)
            drawing.add("Via1", box)
            drawing.add("Metal1", _grown(box, rules.dbu("metal1_via1_enclosure"), rules.dbu("metal1_via1_endcap"),
                                         cut.orientation.get("m1", "h")))
            drawing.add("Metal2", _grown(box, rules.dbu("metal2_via1_enclosure"), rules.dbu("metal2_via1_endcap"),
                                         cut.orientation.get("m2", "v")))


def _draw_template(drawing, diffusions):
    width, height = drawing.width, drawing.height
    rail = drawing.dbu(tpl.RAIL_WIDTH / 2, "rail width")
    well = drawing.dbu(tpl.WELL_EDGE, "well edge")
    drawing.add("Metal1", db.Box(0, -rail, width, rail))
    drawing.add("Metal1", db.Box(0, height - rail, width, height + rail))
    drawing.add("NWell", db.Box(0, well, width, height + drawing.dbu(tpl.NWELL_OVERHANG, "NWell overhang")))
    # pSD band in every cell, so that no two bands of abutted rows meet only at a corner;
    # NWell ties get a hole with the pSD.d1 space
    band = db.Region(db.Box(0, well, width, height))
    space = drawing.rules.dbu("psd_nwell_nactiv_space")
    for wire, box in diffusions:
        if wire.diffusion == "ntie":
            band -= db.Region(box.enlarged(space, space))
    for polygon in band.each():
        drawing.add("pSD", polygon)
    for box in drawing.sticks.boxes:
        corners = [drawing.dbu(value, drawing.where(box)) for value in box.corners]
        drawing.add(box.layer, db.Box(*corners))
    drawing.add("prBoundary.boundary", db.Box(0, 0, width, height))
    labels = [("VSS", "Metal1", db.Point(width // 2, 0)), ("VDD", "Metal1", db.Point(width // 2, height))]

    # Reserved Metal2 tracks, full width so that abutted cells join them
    half = drawing.dbu(tpl.RESERVED_WIDTH / 2, "reserved track width")
    for track in drawing.sticks.tracks:
        y = drawing.dbu(tpl.reserved_y()[track.net], drawing.where(track))
        drawing.add("Metal2", db.Box(0, y - half, width, y + half))
        labels.append((track.net, "Metal2", db.Point(width // 2, y)))
    return labels


def _check_bands(drawing, diffusions):
    """Keep devices inside their template bands, so that any two cells abut cleanly."""
    template, rules = drawing.template, drawing.rules
    keepout = drawing.dbu(template.edge_keepout, "edge keep-out")
    pmos_floor = drawing.dbu(template.pmos_floor, "PMOS floor")
    nmos_ceiling = drawing.dbu(template.nmos_ceiling, "NMOS ceiling")
    psd = drawing.region("pSD")
    for wire, box in diffusions:
        where = drawing.where(wire)
        if wire.diffusion in ("p", "n"):
            if box.left < keepout or box.right > drawing.width - keepout or box.bottom < keepout or box.top > drawing.height - keepout:
                raise StickError(f"{where}: diffusion closer than {template.edge_keepout:g} um to the cell edge")
        if wire.diffusion in ("p", "ntie") and box.bottom < pmos_floor:
            raise StickError(f"{where}: {wire.diffusion} diffusion below the PMOS band ({template.pmos_floor:g} um)")
        if wire.diffusion in ("n", "ptie") and box.top > nmos_ceiling:
            raise StickError(f"{where}: {wire.diffusion} diffusion above the NMOS band ({template.nmos_ceiling:g} um)")
        enclosure = {"p": "psd_pactiv_enclosure", "ptie": "psd_ptie_enclosure"}.get(wire.diffusion)
        if enclosure:
            grown = db.Region(box.enlarged(*(2 * [rules.dbu(enclosure)])))
            if not (grown - psd).is_empty():
                raise StickError(f"{where}: pSD does not enclose the diffusion by {rules[enclosure]:g} um ({rules.rule(enclosure)})")
        elif not (db.Region(box) & psd).is_empty():
            raise StickError(f"{where}: {wire.diffusion} diffusion under pSD")


def draw(sticks, rules=None):
    """A klayout.db Layout holding the cell drawn from its sticks."""
    rules = rules or Rules()
    drawing = Drawing(sticks, rules)
    diffusions, polys = _draw_wires(drawing)
    _draw_cuts(drawing, diffusions, polys)
    labels = _draw_template(drawing, diffusions)
    _check_bands(drawing, diffusions)
    for pin in sticks.pins:
        where = drawing.where(pin)
        labels.append((pin.name, pin.layer, db.Point(*(drawing.dbu(value, where) for value in pin.at))))

    layout = db.Layout()
    layout.dbu = DBU
    cell = layout.create_cell(sticks.name)
    for name in sorted(drawing.shapes):
        cell.shapes(layout.layer(*rules.layer(name))).insert(drawing.region(name))

    # Pins: the metal under each label, on the pin purpose too
    names = set()
    for name, layer, point in labels:
        if name in names:
            raise StickError(f"{sticks.path}: pin {name} given twice")
        names.add(name)
        touched = [polygon for polygon in drawing.region(layer).each() if polygon.inside(point)]
        if not touched:
            raise StickError(f"{sticks.path}: pin {name} is on no {layer} shape")
        cell.shapes(layout.layer(*rules.layer(f"{layer}.pin"))).insert(touched[0])
        cell.shapes(layout.layer(*rules.layer(f"{layer}.text"))).insert(db.Text(name, db.Trans(point)))
    return layout


def build(stick_path, out_folder, rules=None):
    sticks = stickfile.read(stick_path)
    layout = draw(sticks, rules)
    out = Path(out_folder) / f"{sticks.name}.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(str(out), options)
    return out


def main(argv):
    out = ROOT / "build" / "gds"
    paths = argv or sorted(str(path) for path in (ROOT / "cells").glob("*/*.stick"))
    try:
        for path in paths:
            print(build(path, out))
    except (StickError, RuleError, OSError) as error:
        sys.exit(f"error: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
