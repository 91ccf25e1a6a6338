"""Checks of a routed block on the DEF that the flow writes."""
import dataclasses
import re
import sys
from pathlib import Path

from . import ROOT, lef, template

TSEL_NETS = tuple(template.RESERVED)
FLIPPED = {"FS", "S"}


class DefError(Exception):
    pass


@dataclasses.dataclass
class Design:
    units: int
    rows: list  # (x0, y0, x1, orient) in DEF units
    components: dict  # instance: master
    pins: dict  # net: {(instance or "PIN", pin)}
    shapes: dict  # regular net: [(layer, x0, y0, x1, y1)] in DEF units


def read_tech(text, path="<lef>"):
    """Default widths of the routing layers and the rectangles of each fixed via, in um."""
    widths, vias, layer, via = {}, {}, None, None
    for number, raw in enumerate(text.splitlines(), 1):
        words = raw.split("#", 1)[0].replace(";", " ; ").split()
        if not words:
            continue
        head = words[0].upper()
        if head == "LAYER" and via is None and len(words) == 2:
            layer = words[1]
        elif head == "WIDTH" and layer and via is None and len(words) == 3:
            widths[layer] = _number(words[1], f"{path}:{number}", DefError)
        elif head == "VIA" and len(words) >= 2 and words[1] not in ("", ";"):
            via = words[1]
            vias[via] = []
        elif head == "LAYER" and via is not None:
            layer = words[1]
        elif head == "RECT" and via is not None:
            if len(words) != 6:
                raise DefError(f"{path}:{number}: garbled RECT in via {via}")
            vias[via].append((layer, *(_number(word, f"{path}:{number}", DefError) for word in words[1:5])))
        elif head == "END" and len(words) == 2 and words[1] in (via, layer):
            via = None if words[1] == via else via
            layer = None
    if not widths or not vias:
        raise DefError(f"{path}: no routing layer widths or no vias; is it a technology LEF?")
    return widths, vias


def read_def(text, tech, path="<def>"):
    """Rows, components, connections and the wiring of regular nets. Anything it can't read fails."""
    widths, tech_vias = tech
    units = re.search(r"^\s*UNITS DISTANCE MICRONS (\d+) ;", text, re.M)
    if not units or not re.search(r"^\s*END DESIGN", text, re.M):
        raise DefError(f"{path} is cut off or is not DEF")
    units = int(units[1])
    design = Design(units, [], {}, {}, {})

    for match in re.finditer(r"^\s*ROW \S+ \S+ (-?\d+) (-?\d+) (\w+) DO (\d+) BY 1 STEP (\d+) 0 ;", text, re.M):
        x, y, orient, count, step = match.groups()
        design.rows.append((int(x), int(y), int(x) + int(count) * int(step), orient))
    if not design.rows:
        raise DefError(f"{path} has no ROW")

    vias = {name: [(layer, *(round(value * units) for value in box)) for layer, *box in rects]
            for name, rects in tech_vias.items()}
    vias |= _def_vias(_section(text, "VIAS", path, needed=False), path)

    for entry in _entries(_section(text, "COMPONENTS", path)):
        words = entry.split()
        design.components[words[0]] = words[1]
    for name in ("SPECIALNETS", "NETS"):
        for entry in _entries(_section(text, name, path, needed=name == "NETS")):
            net, _, rest = entry.partition(" ")
            head = rest.partition("+")[0]
            wiring = rest[len(head):]
            design.pins.setdefault(net, set()).update(re.findall(r"\( (\S+) (\S+) \)", head))
            if name == "NETS":
                design.shapes[net] = _wiring(wiring, widths, vias, units, f"{path}: net {net}")
    return design


def phi_drivers(design, macros):
    """Where a PHI pin is fed by anything other than the block's PHI port alone."""
    problems = []
    nets = {net: pins for net, pins in design.pins.items()
            if any(instance != "PIN" and pin == "PHI" for instance, pin in pins)}
    if not nets:
        return ["no cell of the block has a PHI pin"]
    wired = {instance for pins in nets.values() for instance, _ in pins}
    problems += [f"{instance} ({master}) has no net on its PHI pin" for instance, master in sorted(design.components.items())
                 if "PHI" in macros.get(master, {}).get("pins", {}) and instance not in wired]
    for net, pins in sorted(nets.items()):
        for instance, pin in sorted(pins):
            if instance in ("PIN", "*"):
                continue
            master = design.components.get(instance)
            if master not in macros:
                problems.append(f"{instance} on net {net} is of {master}, which no LEF describes")
            elif macros[master]["pins"].get(pin, {}).get("direction") == "OUTPUT":
                problems.append(f"{instance}/{pin} ({master}) drives the PHI pins on net {net}")
        if ("PIN", "PHI") not in pins:
            problems.append(f"net {net} carries PHI pins but not the block's PHI port")
    return problems


def reserved_intrusions(design):
    """Metal2 of any net that lies on a reserved track it does not own."""
    scale = design.units
    half = round(template.RESERVED_WIDTH / 2 * scale)
    height = round(template.HEIGHT * scale)
    bands = []
    for x0, y0, x1, orient in design.rows:
        for owner, y in template.reserved_y().items():
            offset = round(y * scale)
            centre = y0 + (height - offset if orient in FLIPPED else offset)
            bands.append((owner, x0, centre - half, x1, centre + half))
    found = []
    for net, shapes in sorted(design.shapes.items()):
        for layer, *box in shapes:
            if layer != "Metal2":
                continue
            for owner, *band in bands:
                if owner != net and _overlap(box, band):
                    where = ", ".join(f"{value / scale:g}" for value in box)
                    found.append(f"net {net} has Metal2 ({where}) on the {owner} track at y = {(band[1] + half) / scale:g}")
    return found


def _section(text, name, path, needed=True):
    body = re.search(rf"^\s*{name} (\d+) ;(.*?)^\s*END {name}\b", text, re.M | re.S)
    if body is None:
        if needed:
            raise DefError(f"{path} has no {name} section")
        return ""
    return body[2]


def _entries(body):
    return [" ".join(entry.split()[1:]) for entry in re.split(r";\s*(?=-|\Z)", body.strip()) if entry.strip().startswith("-")]


def _def_vias(body, path):
    vias = {}
    for entry in _entries(body):
        name, _, rest = entry.partition(" ")
        rects = re.findall(r"\+ (?:RECT|POLYGON) (\S+) \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \)", rest)
        if rects:
            vias[name] = [(layer, *map(int, box)) for layer, *box in rects]
            continue
        rule = re.search(r"\+ CUTSIZE (\d+) (\d+) .*\+ LAYERS (\S+) \S+ (\S+) .*\+ CUTSPACING (\d+) (\d+) "
                         r".*\+ ENCLOSURE (\d+) (\d+) (\d+) (\d+)(?: .*\+ ROWCOL (\d+) (\d+))?", rest)
        if rule is None:
            raise DefError(f"{path}: via {name} is neither rectangles nor a via rule")
        cut_x, cut_y, bottom, top, space_x, space_y, bx, by, tx, ty, rows, columns = rule.groups()
        rows, columns = int(rows or 1), int(columns or 1)
        span_x = columns * int(cut_x) + (columns - 1) * int(space_x)
        span_y = rows * int(cut_y) + (rows - 1) * int(space_y)
        vias[name] = [(layer, -(span_x // 2 + int(ex)), -(span_y // 2 + int(ey)), span_x // 2 + int(ex), span_y // 2 + int(ey))
                      for layer, ex, ey in ((bottom, bx, by), (top, tx, ty))]
    return vias


def _wiring(text, widths, vias, units, where):
    """Shapes of a regular net's ROUTED, FIXED and COVER wiring, in DEF units."""
    shapes = []
    text = re.sub(r"\+ (USE|SOURCE|WEIGHT|PROPERTY|NONDEFAULTRULE) \S+", " ", text)
    for segment in re.split(r"\+ (?:ROUTED|FIXED|COVER|NOSHIELD)\b|\bNEW\b", text):
        tokens = re.findall(r"\(|\)|[^\s()]+", segment)
        if not tokens:
            continue
        layer = tokens.pop(0)
        if layer not in widths:
            raise DefError(f"{where}: unknown layer '{layer}'")
        half = round(widths[layer] * units / 2)
        points, last = [], None
        while tokens:
            token = tokens.pop(0)
            if token == "(":
                values, end = [], tokens.index(")")
                values, tokens = tokens[:end], tokens[end + 1:]
                if len(values) not in (2, 3):
                    raise DefError(f"{where}: garbled point ({' '.join(values)})")
                x = last[0] if values[0] == "*" and last else _number(values[0], where, DefError)
                y = last[1] if values[1] == "*" and last else _number(values[1], where, DefError)
                extension = _number(values[2], where, DefError) if len(values) == 3 else half
                last = (int(x), int(y), int(extension))
                points.append(last)
            elif token == "RECT":
                if last is None or tokens[:1] != ["("] or len(tokens) < 6 or tokens[5] != ")":
                    raise DefError(f"{where}: garbled RECT")
                dx0, dy0, dx1, dy1 = (int(_number(value, where, DefError)) for value in tokens[1:5])
                tokens = tokens[6:]
                shapes.append((layer, last[0] + dx0, last[1] + dy0, last[0] + dx1, last[1] + dy1))
            elif token in vias and last is not None:
                shapes += [(via_layer, last[0] + x0, last[1] + y0, last[0] + x1, last[1] + y1) for via_layer, x0, y0, x1, y1 in vias[token]]
            elif token in ("MASK", "TAPERRULE", "STYLE"):
                tokens = tokens[1:]
            elif token in ("TAPER", "VIRTUAL", ";"):
                pass
            else:
                raise DefError(f"{where}: unknown via or word '{token}'")
        for (ax, ay, ae), (bx, by, be) in zip(points, points[1:]):
            if ax != bx and ay != by:
                raise DefError(f"{where}: diagonal wire ({ax} {ay}) to ({bx} {by})")
            if ax == bx:
                low, high = sorted([(ay, ae), (by, be)])
                shapes.append((layer, ax - half, low[0] - low[1], ax + half, high[0] + high[1]))
            else:
                low, high = sorted([(ax, ae), (bx, be)])
                shapes.append((layer, low[0] - low[1], ay - half, high[0] + high[1], ay + half))
    return shapes


def _overlap(a, b):
    return min(a[2], b[2]) > max(a[0], b[0]) and min(a[3], b[3]) > max(a[1], b[1])


def _number(text, where, error):
    try:
        return float(text)
    except ValueError:
        raise error(f"{where}: '{text}' is not a number") from None


def macros(paths):
    found = {}
    for path in paths:
        found |= lef.read_lef(Path(path).read_text(), str(path))
    return found


def main(argv):
    """python -m ecotone.block DEF TECH_LEF: prints each problem and exits 1 on any."""
    if len(argv) != 2:
        print("usage: python -m ecotone.block DEF TECH_LEF", file=sys.stderr)
        return 2
    def_path, tech_path = map(Path, argv)
    design = read_def(def_path.read_text(), read_tech(tech_path.read_text(), str(tech_path)), str(def_path))
    problems = phi_drivers(design, macros(sorted((ROOT / "lef").glob("*.lef")))) + reserved_intrusions(design)
    for line in problems:
        print(line)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
