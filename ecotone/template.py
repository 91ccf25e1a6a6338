"""The ecotone row template, the numbers behind doc/template.rst."""
import klayout.db as db

from .rules import Rules

SITE = "EcSite"
SITE_WIDTH = 0.48
TRACK = 0.42
TRACKS = 12
HEIGHT = TRACK * TRACKS

RAIL_WIDTH = 0.44

# Reserved horizontal Metal2 tracks, by track number
RESERVED = {"NREF": 2, "PHI": 6, "PREF": 10}
RESERVED_WIDTH = 0.20

# Well and implant edges
WELL_EDGE = TRACK * RESERVED["PHI"]
NWELL_OVERHANG = 0.31

TAP_PITCH_MAX = 20.0


def track_y(number):
    return round(number * TRACK, 3)


def reserved_y():
    return {net: track_y(number) for net, number in RESERVED.items()}


class Template:
    """Template figures that follow from the rule table."""

    def __init__(self, rules=None):
        self.rules = rules or Rules()
        rules = self.rules

        # Device bands: PMOS over the well edge, NMOS under it
        self.pmos_floor = round(WELL_EDGE + rules["nwell_pactiv_enclosure"], 3)
        self.nmos_ceiling = round(WELL_EDGE - rules["nwell_nactiv_space"], 3)
        self.edge_keepout = round(rules["activ_space"] / 2, 3)

        # Via1 pads, long side along y where Metal2 runs
        self.via1_pad_long = round(rules["via1_size"] + 2 * rules["metal2_via1_endcap"], 3)
        self.via1_pad_short = round(rules["via1_size"] + 2 * rules["metal2_via1_enclosure"], 3)
        self.via1_clearance = round(RESERVED_WIDTH / 2 + rules["metal2_space"] + self.via1_pad_long / 2, 3)

    def via1_legal(self, y):
        """A Via1 centred at y keeps its Metal2 pad clear of every reserved track."""
        return all(abs(y - track) >= self.via1_clearance - 1e-9 for track in reserved_y().values())

    def landing_points(self, width):
        """Via1 centres on the routing grid: Metal2 tracks at site centres, Metal1 tracks clear of the reserved ones."""
        columns = [round(SITE_WIDTH / 2 + index * SITE_WIDTH, 3) for index in range(round(width / SITE_WIDTH))]
        rows = [track_y(number) for number in range(1, TRACKS) if self.via1_legal(track_y(number))]
        return [(x, y) for y in rows for x in columns]

    def landings(self, width, metal1, metal2_others=()):
        """Legal Via1 centres on a pin: its Metal1 holds the Via1 with V1.c and V1.c1 in either direction,
        and the Metal2 pad keeps M2.b from every other Metal2 shape. Shapes are (x0, y0, x1, y1) in um."""
        rules = self.rules
        half = rules["via1_size"] / 2
        side, end = half + rules["metal1_via1_enclosure"], half + rules["metal1_via1_endcap"]
        pad_x, pad_y = self.via1_pad_short / 2, self.via1_pad_long / 2
        space = rules["metal2_space"]
        found = []
        for x, y in self.landing_points(width):
            pads = [(x - end, y - side, x + end, y + side), (x - side, y - end, x + side, y + end)]
            if not any(_covered(pad, metal1) for pad in pads):
                continue
            pad = (x - pad_x - space, y - pad_y - space, x + pad_x + space, y + pad_y + space)
            if any(_overlap(pad, shape) for shape in metal2_others):
                continue
            found.append((x, y))
        return found


def _overlap(a, b):
    return a[0] < b[2] - 1e-9 and b[0] < a[2] - 1e-9 and a[1] < b[3] - 1e-9 and b[1] < a[3] - 1e-9


def _covered(box, shapes):
    """box lies inside the union of shapes (rectangles, um)."""
    scale = 1000
    region = db.Region([db.Box(*(round(value * scale) for value in shape)) for shape in shapes])
    inner = db.Region(db.Box(*(round(value * scale) for value in box)))
    return (inner - region).is_empty()


def missing_landings(macros, template=None):
    """Signal pins with no legal Via1 landing, as 'MACRO/PIN' names."""
    template = template or Template()
    missing = []
    for name, macro in sorted(macros.items()):
        metal2 = [(pin, rect[1:]) for pin, data in macro["pins"].items() for rect in data["rects"] if rect[0] == "Metal2"]
        metal2 += [(None, rect[1:]) for rect in macro["obs"] if rect[0] == "Metal2"]
        for pin, data in sorted(macro["pins"].items()):
            if data["use"] != "SIGNAL":
                continue
            metal1 = [rect[1:] for rect in data["rects"] if rect[0] == "Metal1"]
            others = [rect for owner, rect in metal2 if owner != pin]
            if not template.landings(macro["size"][0], metal1, others):
                missing.append(f"{name}/{pin}")
    return missing
