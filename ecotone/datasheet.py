"""Datasheets of the library's cells, written from the committed views and the last sign-off report."""
import argparse
import json
import os
import re
import sys
import tomllib
from dataclasses import dataclass, field
from itertools import product
from pathlib import Path

from . import ROOT
from . import liberty as lib
from .characterise.config import ConfigError, evaluate
from .lef import LefError, read_lef

GENERATOR = "python -m ecotone.datasheet"
CONFIG = ROOT / "signoff" / "ecotone.toml"
OUT = ROOT / "build" / "datasheets" / "rst"
PICTURES = ROOT / "build" / "datasheets"
KIT_LIBERTY = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
               / "sg13g2_stdcell_typ_1p20V_25C.lib")
LAYER_PROPERTIES = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech"
                    / "sg13g2.lyp")
CASCADE = ROOT / "benches" / "tsel_cascade.sp"

# Nearest kit cell of each of ours, by the function a static design would use
KIT_CELLS = {
    "ec_tap": [],
    "ec_inv_2": ["sg13g2_inv_2"],
    "ec_buf_4": ["sg13g2_buf_4"],
    "ec_tiehl": ["sg13g2_tiehi", "sg13g2_tielo"],
    "ec_fill_1": ["sg13g2_fill_1"],
    "ec_fill_2": ["sg13g2_fill_2"],
    "tsel_pbuf": ["sg13g2_buf_1"],
    "tsel_nbuf": ["sg13g2_buf_1"],
    "tsel_pao21": ["sg13g2_a21o_1"],
    "tsel_nxor2": ["sg13g2_xor2_1"],
    "ec_sdfrq_dr": ["sg13g2_sdfrbp_1"],
    "ec_cdfrq": ["sg13g2_dfrbp_1"],
    "ec_edfsq": ["sg13g2_dfrbp_1"],
}

# The cells that each specification row bears on. The cascade and the hold bench hold every TSEL gate, and the
# reference margins bound the reference that each gate type runs from.
TSEL_GATES = ["tsel_pbuf", "tsel_nbuf", "tsel_pao21", "tsel_nxor2"]
SPEC_CELLS = {
    "pnp_cascade": TSEL_GATES,
    "pref_margin": ["tsel_pbuf", "tsel_pao21"],
    "nref_margin": ["tsel_nbuf", "tsel_nxor2"],
    "tsel_hold_energy": TSEL_GATES,
    "xor_energy": ["tsel_nxor2"],
    "sdfrq_dr_skew": ["ec_sdfrq_dr"],
    "sdfrq_dr_spread": ["ec_sdfrq_dr"],
    "sdfrq_dr_function": ["ec_sdfrq_dr"],
    "cdfrq_spread": ["ec_cdfrq"],
    "cdfrq_function": ["ec_cdfrq"],
    "edfsq_spread": ["ec_edfsq"],
    "edfsq_function": ["ec_edfsq"],
    "tap_rail_leakage": ["ec_tap"],
    "fill_1_rail_leakage": ["ec_fill_1"],
    "fill_2_rail_leakage": ["ec_fill_2"],
}

# tsel_loaded rows, each on the cell whose tables it checks
SPEC_CELLS |= {f"{cell}_phi_y_{edge}_{load}_error": [f"tsel_{cell}"]
               for cell in ("pbuf", "nbuf") for edge in ("rise", "fall") for load in ("pins", "10f")}
SPEC_CELLS |= {f"pbuf_setup_a_{edge}_{load}_slack": ["tsel_pbuf"] for edge in ("rise", "fall") for load in ("10f", "30f")}
SPEC_CELLS |= {f"pao21_hold_{pin}_slack": ["tsel_pao21"] for pin in "abc"}

# flop_clock rows, each on the flop whose tables it checks
SPEC_CELLS |= {f"{stem}_{kind}_{pin}_{clock}_slack": [cell]
               for cell, stem, force in (("ec_sdfrq_dr", "sdfrq_dr", "rn"), ("ec_cdfrq", "cdfrq", "rn"),
                                         ("ec_edfsq", "edfsq", "sn"))
               for kind, pin, clock in (("setup", "d", "ck30"), ("hold", "d", "ck1000"),
                                        ("recovery", force, "ck30"), ("removal", force, "ck1000"))}
SPEC_CELLS["edfsq_setup_d_rise_ck30_slack"] = ["ec_edfsq"]

# Liberty units that the conversions below assume
UNITS = {"time_unit": "1ns", "leakage_power_unit": "1pW", "capacitive_load_unit": [["1", "pf"]]}
PICO = 1000.0

SPEC_TEXT = re.compile(r"^(?P<worst>\S+) (?P<unit>.*?) \((?P<limit>[^)]*)\) at (?P<corner>\S+); "
                       r"(?P<count>\d+) values? from (?P<least>\S+) to (?P<greatest>\S+?)(,|$)")
STRETCH_NOTE = re.compile(r"^stretch row (?P<name>\w+), measured: (?P<worst>\S+) (?P<unit>.*?) \((?P<limit>[^)]*)\) "
                          r"at (?P<corner>\S+); (?P<count>\d+) values? from (?P<least>\S+) to (?P<greatest>\S+?)(,|$)")


class DatasheetError(Exception):
    pass


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    params: dict
    liberty: Path


@dataclass
class Project:
    root: Path
    config: Path
    name: str
    cells: list
    corners: list
    settings: dict
    specs: list
    lef: list
    verilog: str
    layout: str


@dataclass
class Figure:
    row: dict
    worst: float
    corner: str
    least: float
    greatest: float
    count: int
    limit: str
    status: str


@dataclass
class Sheet:
    name: str
    lines: list = field(default_factory=list)

    def add(self, *lines):
        self.lines.extend(lines)

    def heading(self, text, mark="-"):
        self.add(text, mark * len(text), "")

    def paragraph(self, text):
        self.add(*wrap(escape(text)), "")

    def table(self, header, rows):
        self.add(".. list-table::", "   :header-rows: 1", "")
        for row in [header, *rows]:
            cells = [escape(str(cell)) for cell in row]
            self.add(f"   * - {cells[0]}".rstrip(), *(f"     - {cell}".rstrip() for cell in cells[1:]))
        self.add("")

    def text(self):
        while self.lines and not self.lines[-1]:
            self.lines.pop()
        return "\n".join(self.lines) + "\n"


def escape(text):
    """Plain text for rst: a bar or star would start a substitution or emphasis."""
    return re.sub(r"([\\|*`])", r"\\\1", text)


def wrap(text, width=78):
    lines, line = [], ""
    for word in text.split():
        if line and len(line) + 1 + len(word) > width:
            lines.append(line)
            line = word
        else:
            line = f"{line} {word}" if line else word
    return lines + [line] if line else lines


def figure(value):
    if value == 0:
        return "0"
    return f"{value:.4g}" if abs(value) < 1e4 else f"{value:.0f}"


# Project configuration

def _toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path} is not TOML: {error}") from None


def read_project(config=CONFIG, root=ROOT):
    config, root = Path(config), Path(root)
    parts = [_toml(config)]
    include = parts[0].get("include")
    for name in [include] if isinstance(include, str) else include or []:
        parts.append(_toml(root / name))
    library = parts[0].get("library", {})
    corners = {}
    for part in parts:
        for entry in part.get("corner", []):
            corners.setdefault(entry["name"], {}).update(entry)
    listed = []
    for name, entry in corners.items():
        missing = [key for key in ("process", "vdd", "temp", "lib") if key not in entry]
        if missing:
            raise DatasheetError(f"{config}: corner {name} has no {', '.join(missing)}")
        libs = entry["lib"] if isinstance(entry["lib"], list) else [entry["lib"]]
        if len(libs) != 1:
            raise DatasheetError(f"{config}: corner {name} names {len(libs)} Liberty files, not one")
        listed.append(Corner(name, entry["process"], float(entry["vdd"]), float(entry["temp"]),
                             {key: float(value) for key, value in entry.get("params", {}).items()}, root / libs[0]))
    settings = {entry["name"]: entry for part in parts for entry in part.get("cell", [])}
    specs = [entry for part in parts for entry in part.get("spec", [])]
    lef = library.get("lef", [])
    return Project(root, config, parts[0].get("name", config.stem), list(library.get("cells", [])), listed, settings,
                   specs, [lef] if isinstance(lef, str) else lef, library.get("verilog", ""), library.get("layout", ""))


def shown(project, path):
    path = Path(path)
    return str(path.relative_to(project.root)) if path.is_relative_to(project.root) else path.name


# Sign-off report

def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no sign-off report at {path}; run signoff run on the configuration first")
    try:
        report = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path} is not JSON ({error}); run signoff run again") from None
    if not isinstance(report, dict) or not isinstance(report.get("figures"), dict) \
            or not isinstance(report.get("checks"), dict):
        raise DatasheetError(f"{path} holds no figures and checks, so it is no signoff report")
    spec = report["checks"].get("spec")
    if not isinstance(spec, dict) or not isinstance(spec.get("items"), list):
        raise DatasheetError(f"{path} has no spec check; a run with --only must include spec")
    return report


def spec_figure(report, row, path):
    """The worst value of a specification row, its corner and its range over the corners."""
    name = row["name"]
    value = report["figures"].get(f"spec.{name}")
    if not isinstance(value, (int, float)):
        raise DatasheetError(f"{path} has no figure for spec row {name} ({row.get('figure')})")
    items = [item for item in report["checks"]["spec"]["items"] if isinstance(item, dict) and item.get("name") == name]
    if items:
        match = SPEC_TEXT.match(str(items[0].get("text", "")))
        status = {"pass": "met", "fail": "not met"}.get(items[0].get("status"), str(items[0].get("status")))
        if items[0].get("pending"):
            status = "open (pending)"
    else:
        notes = [note for note in report["checks"]["spec"].get("notes", []) if isinstance(note, str)]
        matches = [STRETCH_NOTE.match(note) for note in notes]
        match = next((found for found in matches if found and found["name"] == name), None)
        status = "measured (stretch)"
        if match is None:
            raise DatasheetError(f"{path} has no spec item for row {name} ({row.get('figure')})")
    if match is None:
        raise DatasheetError(f"{path}: the spec item {name} reads '{items[0].get('text')}', "
                             "which the writer cannot read")
    try:
        least, greatest = float(match["least"]), float(match["greatest"])
    except ValueError:
        raise DatasheetError(f"{path}: the spec item {name} has no numeric range") from None
    return Figure(row, float(value), match["corner"], least, greatest, int(match["count"]), match["limit"], status)


def check_mapping(project):
    rows = {row["name"] for row in project.specs}
    unmapped = sorted(rows - set(SPEC_CELLS))
    if unmapped:
        raise DatasheetError(f"spec rows {', '.join(unmapped)} are not mapped to cells in the datasheet writer")


def cell_rows(project, cell):
    return [row for row in project.specs if cell in SPEC_CELLS.get(row["name"], [])]


# Views

def read_liberty(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no Liberty at {path}")
    try:
        tree = lib.parse(path.read_text())
    except (lib.LibertyError, ValueError) as error:
        raise DatasheetError(f"{path} is garbled Liberty: {error}") from None
    for attribute, unit in UNITS.items():
        if tree["attrs"].get(attribute) != unit:
            raise DatasheetError(f"{path}: {attribute} is {tree['attrs'].get(attribute)}, not {unit}")
    return tree


def liberty_cells(tree):
    return {cell["name"]: cell for cell in lib.groups(tree, "cell")}


def read_verilog(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no Verilog model at {path}")
    text = path.read_text()
    module = re.search(r"^\s*module\s+(\w+)\s*\(([^)]*)\)\s*;", text, re.M)
    if not module:
        raise DatasheetError(f"{path} holds no module")
    summary = next((line[2:].strip() for line in text.splitlines()
                    if line.startswith("//") and line[2:].strip().startswith(f"{module[1]}:")), "")
    ports = [port.strip() for port in module[2].split(",") if port.strip()]
    return module[1], ports, summary.split(":", 1)[1].strip() if summary else ""


def read_macro(project, cell):
    for pattern in project.lef:
        path = project.root / pattern.format(cell=cell)
        if path.is_file():
            try:
                macros = read_lef(path.read_text(), str(path))
            except LefError as error:
                raise DatasheetError(str(error)) from None
            if cell in macros:
                return path, macros[cell]
    raise DatasheetError(f"no LEF macro of {cell} in {', '.join(project.lef)}")


def table_of(group, name, where):
    tables = [child for child in group["groups"] if child["type"] == name]
    if len(tables) != 1:
        raise DatasheetError(f"{where}: no single {name} table")
    attrs = tables[0]["attrs"]
    try:
        index_1 = lib.floats(attrs["index_1"][0][0])
        index_2 = lib.floats(attrs["index_2"][0][0]) if "index_2" in attrs else None
        index_3 = lib.floats(attrs["index_3"][0][0]) if "index_3" in attrs else None
        rows = [lib.floats(row) for row in attrs["values"][0]]
    except (KeyError, IndexError, ValueError):
        raise DatasheetError(f"{where}: {name} has no readable index and values") from None
    if index_3:
        # a TSEL constraint's output load, shown at its greatest entry
        if not index_2 or len(rows) != len(index_1) * len(index_2) or any(len(row) != len(index_3) for row in rows):
            raise DatasheetError(f"{where}: {name} values do not fit the index")
        rows = [[max(rows[i * len(index_2) + j]) for j in range(len(index_2))] for i in range(len(index_1))]
    width = len(index_2) if index_2 else len(index_1)
    if (index_2 and len(rows) != len(index_1)) or any(len(row) != width for row in rows):
        raise DatasheetError(f"{where}: {name} values do not fit the index")
    return index_1, index_2, rows


def middle(group, name, where, first_column=False):
    """The entry at the middle of each index (the first of the second one for constraints) and its indices."""
    index_1, index_2, rows = table_of(group, name, where)
    if index_2 is None:
        position = (len(index_1) - 1) // 2
        return rows[0][position], index_1[position], None
    column = 0 if first_column else (len(index_2) - 1) // 2
    row = (len(index_1) - 1) // 2
    return rows[row][column], index_1[row], index_2[column]


def pins_of(cell):
    return {pin["name"]: pin for pin in lib.groups(cell, "pin")}


def direction(pin):
    return pin["attrs"].get("direction")


def number_attr(group, name, where):
    try:
        return float(group["attrs"][name])
    except (KeyError, ValueError):
        raise DatasheetError(f"{where}: no number for {name}") from None


# Function and truth table

def legal_vectors(project, cell, inputs):
    legal = project.settings.get(cell, {}).get("legal")
    vectors = [dict(zip(inputs, bits)) for bits in product((0, 1), repeat=len(inputs))]
    if not legal:
        return vectors
    try:
        return [vector for vector in vectors if lib.evaluate(legal, {**{pin: 0 for pin in
                                                                         lib.expression_pins(legal)}, **vector})]
    except lib.LibertyError as error:
        raise DatasheetError(f"{cell}: legal '{legal}': {error}") from None


def holding(next_state, state, vector):
    """The next state as 0, 1, or Q when it keeps the present state."""
    values = [lib.evaluate(next_state, {**vector, state: present}) for present in (0, 1)]
    if values == [False, True]:
        return "Q"
    if values == [True, False]:
        return "!Q"
    return str(int(values[0]))


def function_part(sheet, project, cell, liberty):
    name = cell["name"]
    pins = pins_of(cell)
    outputs = [pin for pin in pins.values() if direction(pin) == "output"]
    inputs = [pin for pin, group in pins.items()
              if direction(group) == "input" and group["attrs"].get("clock") != "true"]
    source = shown(project, liberty)
    try:
        latches, flops = lib.groups(cell, "latch"), lib.groups(cell, "ff")
        if latches:
            latch = latches[0]
            state = latch["name"].split(",")[0].strip()
            enable = latch["attrs"]["enable"]
            level = "low" if enable.startswith("!") else "high"
            sheet.paragraph(f"A latch that follows its inputs while {enable.lstrip('!')} is {level} and holds "
                            f"otherwise. Its state is {latch['attrs']['data_in']}, from the latch group in {source}.")
            rows = []
            for vector in legal_vectors(project, name, inputs):
                value = lib.evaluate(latch["attrs"]["data_in"], vector)
                rows.append([*vector.values(), *(int(value if pin["attrs"].get("function") == state else not value)
                                                 for pin in outputs)])
            sheet.table([*inputs, *(pin["name"] for pin in outputs)], rows)
        elif flops:
            flop = flops[0]
            state = flop["name"].split(",")[0].strip()
            clock = flop["attrs"]["clocked_on"]
            force = flop["attrs"].get("clear") or flop["attrs"].get("preset")
            forced = 0 if "clear" in flop["attrs"] else 1
            force_pin = force.lstrip("!") if force else None
            data = [pin for pin in inputs if pin != force_pin]
            taken = re.sub(rf"\b{re.escape(state)}\b", "Q", flop["attrs"]["next_state"])
            action = f" and is {'cleared' if forced == 0 else 'set'} while {force_pin} is low" if force else ""
            sheet.paragraph(f"A flip-flop that takes {taken} at the rising edge of {clock}{action}, from the ff "
                            f"group in {source}. Q in the table is the state before the edge.")
            rows = []
            positive = [pin["attrs"].get("function") == state for pin in outputs]
            if force:
                rows.append(["0", "any", *("any" for _ in data), *(str(forced if sense else 1 - forced)
                                                                   for sense in positive)])
            for vector in legal_vectors(project, name, data):
                next_state = holding(flop["attrs"]["next_state"], state, vector)
                values = [next_state if sense else invert(next_state) for sense in positive]
                rows.append((["1"] if force else []) + ["rise", *map(str, vector.values()), *values])
            header = ([force_pin] if force else []) + [clock, *data, *(pin["name"] for pin in outputs)]
            sheet.table(header, rows)
        elif outputs and all(pin["attrs"].get("function") in ("0", "1") for pin in outputs):
            sheet.paragraph(f"A tie cell with constant outputs, from the output functions in {source}.")
            sheet.table(["Output", "Level"], [[pin["name"], pin["attrs"]["function"]] for pin in outputs])
        elif outputs:
            functions = ", ".join(f"{pin['name']} = {pin['attrs'].get('function')}" for pin in outputs)
            sheet.paragraph(f"A static cell with {functions}, from the output functions in {source}.")
            rows = []
            for vector in legal_vectors(project, name, inputs):
                rows.append([*vector.values(),
                             *(int(lib.evaluate(pin["attrs"]["function"], vector)) for pin in outputs)])
            sheet.table([*inputs, *(pin["name"] for pin in outputs)], rows)
        else:
            raise DatasheetError(f"{shown(project, liberty)}: {name} has no output")
    except (lib.LibertyError, KeyError) as error:
        raise DatasheetError(f"{shown(project, liberty)}: the function of {name} cannot be read ({error})") from None


def invert(value):
    return {"0": "1", "1": "0", "Q": "!Q", "!Q": "Q"}[value]


# Sheet parts

def levels_of(project, cell, pin, corner):
    settings = project.settings.get(cell, {})
    names = {"vdd": corner.vdd, **corner.params}
    try:
        if pin in settings.get("bias", {}):
            return figure(evaluate(settings["bias"][pin], names))
        if pin in settings.get("levels", {}):
            low, high = (evaluate(value, names) for value in settings["levels"][pin])
            return f"{figure(low)} / {figure(high)}"
    except ConfigError as error:
        raise DatasheetError(f"{cell}: levels of {pin}: {error}") from None
    return None


def pin_part(sheet, project, name, macro, libraries, lef_path):
    typical = libraries[0][1]
    pins = pins_of(typical) if typical else {}
    levelled = bool(project.settings.get(name, {}).get("levels"))
    header = ["Pin", "Direction", "Use"]
    header += [f"Capacitance, {corner.name} (fF)" for corner, _ in libraries] if typical else []
    header += [f"Levels, {corner.name} (V)" for corner in project.corners] if levelled else []
    rows = []
    for pin, entry in macro["pins"].items():
        row = [pin, entry["direction"].lower(), entry["use"].lower()]
        if typical:
            for corner, cell in libraries:
                group = pins_of(cell).get(pin)
                capacitance = group["attrs"].get("capacitance") if group else None
                row.append(figure(float(capacitance) * PICO) if capacitance else "")
        if levelled:
            for corner in project.corners:
                level = levels_of(project, name, pin, corner)
                if level is None:
                    level = {"VDD": figure(corner.vdd), "VSS": "0"}.get(pin, f"0 / {figure(corner.vdd)}")
                row.append(level)
        rows.append(row)
    missing = [pin for pin in pins if pin not in macro["pins"]]
    if missing:
        raise DatasheetError(f"{name}: Liberty pins {', '.join(missing)} are not in {shown(project, lef_path)}")
    sheet.table(header, rows)
    text = f"Directions and uses come from {shown(project, lef_path)}"
    if typical:
        text += ", and capacitances from " + " and ".join(f"{shown(project, corner.liberty)} ({corner.name})"
                                                         for corner, _ in libraries)
    text += "."
    if levelled:
        text += (f" Levels follow the cell's levels and bias in {shown(project, project.config)} at each corner's "
                 "vdd, vpref and vnref. An input's levels are its low and high drive, and an output's are its "
                 "highest 0 and lowest 1.")
    sheet.paragraph(text)


def area_part(sheet, project, name, macro, kit, kit_name, lef_path):
    width, height = macro["size"]
    area = width * height
    rows = [[name, f"{figure(width)} x {figure(height)}", figure(area), "1", shown(project, lef_path)]]
    kit_cells = KIT_CELLS.get(name)
    if kit_cells is None:
        raise DatasheetError(f"{name} has no entry in the datasheet writer's kit cell table")
    if kit_cells:
        total = 0.0
        for kit_cell in kit_cells:
            if kit_cell not in kit:
                raise DatasheetError(f"the kit's Liberty {kit_name} has no cell {kit_cell}")
            total += number_attr(kit[kit_cell], "area", f"{kit_name} {kit_cell}")
        label = " plus ".join(kit_cells)
        rows.append([label, "", figure(total), figure(area / total), kit_name])
    sheet.table(["Cell", "Size (um)", "Area (um2)", "Ratio", "Source"], rows)
    if not kit_cells:
        sheet.paragraph(f"The kit's Liberty ({kit_name}) holds no tap cell, so there is no kit area to compare.")


def arc_name(output, timing):
    kind = timing["attrs"].get("timing_type", "combinational")
    related = timing["attrs"].get("related_pin", "")
    when = timing["attrs"].get("when")
    text = f"{related} to {output}"
    if kind != "combinational":
        text += f" ({kind.replace('_', ' ')})"
    if when:
        text += f" when {when}"
    return text


def matching(cell, output, timing, kind="timing"):
    """The group of another corner's cell that has the same pin, related pin, type and condition."""
    pin = pins_of(cell).get(output)
    if not pin:
        return None
    for group in lib.groups(pin, kind):
        if all(group["attrs"].get(key) == timing["attrs"].get(key) for key in ("related_pin", "timing_type", "when")):
            return group
    return None


def timing_part(sheet, project, name, libraries):
    rows, constraints, energy = [], [], []
    typical = libraries[0][1]
    for pin in lib.groups(typical, "pin"):
        for timing in lib.groups(pin, "timing"):
            kind = timing["attrs"].get("timing_type", "combinational")
            for corner, cell in libraries:
                group = matching(cell, pin["name"], timing)
                where = f"{shown(project, corner.liberty)} {name} {arc_name(pin['name'], timing)}"
                if group is None:
                    raise DatasheetError(f"{where}: the arc is missing")
                if kind.startswith(("setup", "hold", "recovery", "removal")):
                    values = []
                    for table in ("rise_constraint", "fall_constraint"):
                        if any(child["type"] == table for child in group["groups"]):
                            value, slew, other = middle(group, table, where, first_column=True)
                            values.append(figure(value * PICO))
                        else:
                            values.append("none")
                    check, _, edge = kind.partition("_")
                    label = f"{check} of {pin['name']} to {timing['attrs'].get('related_pin')} {edge}"
                    constraints.append([label, corner.name, figure(slew * PICO), figure(other * PICO), *values])
                    continue
                values = []
                for table in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                    if any(child["type"] == table for child in group["groups"]):
                        value, slew, load = middle(group, table, where)
                        values.append(figure(value * PICO))
                    else:
                        values.append("none")
                rows.append([arc_name(pin["name"], timing), corner.name, figure(slew * PICO), figure(load * PICO),
                             *values])
        for power in lib.groups(pin, "internal_power"):
            for corner, cell in libraries:
                group = matching(cell, pin["name"], power, "internal_power")
                related = power["attrs"].get("related_pin")
                arc = f"{related} to {pin['name']}" if related else f"{pin['name']} (input)"
                where = f"{shown(project, corner.liberty)} {name} power {arc}"
                if group is None:
                    raise DatasheetError(f"{where}: the power group is missing")
                values = []
                for table in ("rise_power", "fall_power"):
                    value, slew, load = middle(group, table, where)
                    values.append(figure(value * PICO))
                shown_load = figure(load * PICO) if load is not None else "none"
                energy.append([arc, corner.name, figure(slew * PICO), shown_load, *values])
    sources = " and ".join(f"{shown(project, corner.liberty)} ({corner.name})" for corner, _ in libraries)
    if rows:
        sheet.heading("Delay and transition")
        sheet.paragraph(f"Each figure is read from {sources} at the middle entry of its table's input slew and "
                        "load indices. Transitions are 20 to 80%, delays from 50% to 50%.")
        sheet.table(["Arc", "Corner", "Input slew (ps)", "Load (fF)", "Delay rise (ps)", "Delay fall (ps)",
                     "Transition rise (ps)", "Transition fall (ps)"], rows)
        primary_tables(sheet, project, name, libraries)
    if constraints:
        sheet.heading("Constraints")
        sheet.paragraph(f"Setup, hold, recovery and removal from {sources}, at the middle related-pin slew and "
                        "the first constrained-pin slew, as the Verilog model's checks take them. Where a table is "
                        "also indexed on the output load, the figure is its greatest over the loads.")
        sheet.table(["Check", "Corner", "Related slew (ps)", "Constrained slew (ps)", "Rise (ps)", "Fall (ps)"],
                    constraints)
    leakage = []
    for corner, cell in libraries:
        if "cell_leakage_power" in cell["attrs"]:
            leakage.append([corner.name, figure(number_attr(cell, "cell_leakage_power", name))])
    if energy or leakage:
        sheet.heading("Energy and leakage")
    if energy:
        sheet.paragraph(f"Internal energy per transition from {sources}, at the middle entry of each index. An "
                        "input's row is the energy of the input's own transition.")
        sheet.table(["Arc", "Corner", "Input slew (ps)", "Load (fF)", "Rise (fJ)", "Fall (fJ)"], energy)
    if leakage:
        sheet.paragraph("Leakage is the cell's cell_leakage_power, the mean over its states.")
        sheet.table(["Corner", "Leakage (pW)"], leakage)


def primary_tables(sheet, project, name, libraries):
    """The whole delay tables of the cell's first clock arc, or of its first arc when it has no clock."""
    arcs = [(pin["name"], timing) for pin in lib.groups(libraries[0][1], "pin") for timing in lib.groups(pin, "timing")
            if timing["attrs"].get("timing_type", "combinational") in ("combinational", "rising_edge", "falling_edge")]
    if not arcs:
        return
    clocked = [arc for arc in arcs if arc[1]["attrs"].get("timing_type") != "combinational"]
    output, timing = (clocked or arcs)[0]
    for corner, cell in libraries:
        group = matching(cell, output, timing)
        where = f"{shown(project, corner.liberty)} {name} {arc_name(output, timing)}"
        for table in ("cell_rise", "cell_fall"):
            index_1, index_2, rows = table_of(group, table, where)
            if not index_2:
                continue
            sheet.paragraph(f"{table} of {arc_name(output, timing)} at {corner.name} in ps, by input slew and load, "
                            f"from {shown(project, corner.liberty)}:")
            sheet.table(["Input slew (ps)", *(f"{figure(load * PICO)} fF" for load in index_2)],
                        [[figure(slew * PICO), *(figure(value * PICO) for value in row)]
                         for slew, row in zip(index_1, rows)])


def bench_part(sheet, project, name, report, report_path):
    rows = cell_rows(project, name)
    if not rows:
        sheet.paragraph("No specification row of the sign-off bears on this cell.")
        return
    table = []
    for row in rows:
        found = spec_figure(report, row, report_path)
        bench = row["figure"].split(".")[0]
        unit = row.get("unit", "")
        table.append([row["name"], row.get("about", ""), bench, f"{figure(found.worst)} {unit}".strip(), found.corner,
                      f"{figure(found.least)} to {figure(found.greatest)}", found.limit, found.status])
    sheet.paragraph(f"The specification rows that bear on this cell, as the report of the last run of signoff "
                    f"run {shown(project, project.config)} gives them. Every bench runs on the extracted netlists. "
                    "Worst is the worst value over the corners, found at the corner named, and the range spans "
                    "every corner.")
    sheet.table(["Row", "About", "Bench", "Worst", "Corner", "Range", "Limit", "Status"], table)


def tsel_part(sheet, project, name):
    corners = ", ".join(f"{figure(corner.params.get('vpref', float('nan')))} and "
                        f"{figure(corner.params.get('vnref', float('nan')))} V at {corner.name}"
                        for corner in project.corners)
    sheet.heading("TSEL operation")
    sheet.paragraph("PHI is modelled in Liberty as a clock pin, and the gate is timed at PHI's crest. Its arcs "
                    "and setup and hold checks refer to PHI's 50% crossings, so a block's SDC must put PHI's "
                    "edges there. With a ramp of T/4, the rising crossing lies T/8 before the crest and the "
                    "falling one 3T/8 after the crest begins. PHI is an ideal clock, so the SDC must also give "
                    "its 20 to 80% ramp time with set_clock_transition (1.5 ns for a T/4 ramp at 100 MHz). "
                    "Without it STA takes a zero slew and extrapolates every PHI table below its first entry, "
                    "which makes setup and PHI-to-Y delays far too short.")
    sheet.paragraph("Each delay is taken with Y and YN loaded alike, as the input pair of the next gate loads "
                    "them, and the load index is that of each output. Setup and hold are also indexed on the load "
                    "of Y (related_out_total_output_net_capacitance), since a heavier load moves the setup later. "
                    "A P gate's setup and hold serve inputs that are low at vnref, from an N gate, and at 0 V, from "
                    "a static cell.")
    sheet.paragraph("The resonant PHI generator and the reference generator are not built. A block takes PHI, "
                    "PREF and NREF from outside the library.")
    sheet.paragraph("PHI, PREF and NREF must stay between VSS and VDD. VDD comes up before they are driven and goes "
                    "down after they stop, because PHI and PREF reach PMOS diffusions in the NWell on VDD.")
    sheet.paragraph("The references must track process and temperature, because no fixed pair holds over both "
                    "(design review, case R9). The library is characterised with vpref and vnref of "
                    f"{corners}.")
    sheet.paragraph("The gate departs from the P and N gates of \"True Single-Phase Energy-Recovering Logic for "
                    "Low-Power, High-Speed VLSI\" (Sections 3.1 and 3.2) in two ways. A cross-coupled restoring "
                    "pair gives full-swing outputs at 1.2 V, and an enable in series with each latch device keeps "
                    "an output's path to PHI off while the function block drives that output.")


def is_tsel(project, name):
    bias = project.settings.get(name, {}).get("bias", {})
    return "PREF" in bias or "NREF" in bias


def cascade_instances(deck=CASCADE):
    """The first instance of each cell in the cascade deck, with its Y and YN nets."""
    found = {}
    for line in Path(deck).read_text().splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x") and len(words) >= 4:
            found.setdefault(words[-1], (words[0], words[-3], words[-2]))
    return found


def picture_part(sheet, project, name):
    sheet.paragraph(f"The layout is drawn from build/gds/{name}.gds by KLayout with the kit's layer properties.")
    sheet.add(f".. image:: ../../build/datasheets/{name}_layout.png", f"   :alt: layout of {name}", "")
    if is_tsel(project, name):
        instance = cascade_instances().get(name)
        if instance is None:
            raise DatasheetError(f"{shown(project, CASCADE)} holds no instance of {name}")
        sheet.paragraph(f"PHI, Y and YN of instance {instance[0]} in {shown(project, CASCADE)}, run in ngspice at "
                        f"{project.corners[0].name} on the extracted netlists:")
        sheet.add(f".. image:: ../../build/datasheets/{name}_cascade.png", f"   :alt: PHI, Y and YN of {name}", "")
    sheet.paragraph("The pictures are built into build/datasheets/ by make datasheets and are not committed.")


def write_sheet(project, name, report, report_path, kit, kit_name):
    sheet = Sheet(name)
    sheet.add(f".. Generated by {GENERATOR}; do not edit", "", name, "=" * len(name), "")
    lef_path, macro = read_macro(project, name)
    verilog_path = project.root / project.verilog.format(cell=name)
    module, ports, summary = read_verilog(verilog_path)
    if module != name:
        raise DatasheetError(f"{verilog_path} holds module {module}, not {name}")
    libraries = []
    for corner in project.corners:
        tree = read_liberty(project.root / corner.liberty)
        cell = liberty_cells(tree).get(name)
        if cell is not None:
            libraries.append((corner, cell))
    if libraries and len(libraries) != len(project.corners):
        raise DatasheetError(f"{name} is in the Liberty of some corners only")
    if libraries:
        signal = [pin for pin in pins_of(libraries[0][1])]
        if sorted(signal) != sorted(ports):
            raise DatasheetError(f"{name}: ports of {shown(project, verilog_path)} ({', '.join(ports)}) are not "
                                 f"the Liberty pins ({', '.join(signal)})")
    elif ports:
        raise DatasheetError(f"{name}: {shown(project, verilog_path)} has ports but no corner's Liberty has the cell")

    sheet.paragraph(f"Verilog model {shown(project, verilog_path)}: {summary or module}.")
    sheet.heading("Function")
    if libraries:
        function_part(sheet, project, libraries[0][1], project.root / libraries[0][0].liberty)
    else:
        sheet.paragraph("None. The cell has no logic and no Liberty, and its only pins are the rails.")
    sheet.heading("Pins")
    pin_part(sheet, project, name, macro, libraries or [(None, None)], lef_path)
    if is_tsel(project, name):
        tsel_part(sheet, project, name)
    sheet.heading("Area")
    area_part(sheet, project, name, macro, kit, kit_name, lef_path)
    if libraries:
        timing_part(sheet, project, name, libraries)
    sheet.heading("Sign-off benches")
    bench_part(sheet, project, name, report, report_path)
    sheet.heading("Pictures")
    picture_part(sheet, project, name)
    return sheet.text()


def write(cells=None, out=OUT, report=None, config=CONFIG, root=ROOT, kit_liberty=KIT_LIBERTY):
    project = read_project(config, root)
    check_mapping(project)
    cells = cells or project.cells
    unknown = [cell for cell in cells if cell not in project.cells]
    if unknown:
        raise DatasheetError(f"{', '.join(unknown)} not in [library] cells of {shown(project, project.config)}")
    report_path = Path(report) if report else Path(root) / "build" / "signoff" / project.name / "report.json"
    report_data = read_report(report_path)
    if report_data.get("name") != project.name:
        raise DatasheetError(f"{report_path} is the report of {report_data.get('name')}, not {project.name}")
    kit_tree = read_liberty(kit_liberty)
    kit_name = kit_tree["name"]
    texts = {name: write_sheet(project, name, report_data, report_path, liberty_cells(kit_tree), kit_name)
             for name in cells}
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for name, text in texts.items():
        path = out / f"{name}.rst"
        path.write_text(text)
        written.append(path)
    return written


# Pictures

def draw_layout(gds, png, height=600):
    import klayout.db as db
    import klayout.lay as lay

    if not Path(gds).is_file():
        raise DatasheetError(f"no GDS at {gds}; run make layout first")
    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    box = view.box()
    width = max(1, round(height * box.width() / box.height()))
    view.save_image_with_options(str(png), width, height, 0, 0, 0, db.DBox(), False)


def run_cascade(project, folder, netlists):
    """Runs the cascade deck once at the first corner and returns PHI, Y and YN of each gate's first instance."""
    from .characterise.ngspice import Deck, Pool, SpiceError, model_lines

    corner = project.corners[0]
    instances = cascade_instances()
    missing = [str(netlists / f"{cell}.spice") for cell in instances if not (netlists / f"{cell}.spice").is_file()]
    if missing:
        raise DatasheetError(f"no extracted netlist at {', '.join(missing)}; run make views first")
    title, body = CASCADE.read_text().split("\n", 1)
    vectors = " ".join(["v(phi)", *(f"v({net})" for _, y, yn in instances.values() for net in (y, yn))])
    lines = body.splitlines()
    at = next((index for index, line in enumerate(lines) if line.strip().startswith("tran ")), None)
    if at is None:
        raise DatasheetError(f"{shown(project, CASCADE)} has no tran line")
    lines[at + 1:at + 1] = ["set wr_singlescale", "set wr_vecnames", f"wrdata cascade.txt {vectors}"]
    params = [f".param {key}={value:g}" for key, value in {"vdd": corner.vdd, **corner.params}.items()]
    text = "\n".join([title, *model_lines(corner), *params,
                      *(f'.include "{netlists / f"{cell}.spice"}"' for cell in instances), *lines]) + "\n"
    try:
        result = Pool(folder, workers=1).run_one(Deck("cascade", text, waves=["cascade.txt"]))
    except SpiceError as error:
        raise DatasheetError(f"cascade run: {error}") from None
    waves = result.waves["cascade.txt"]
    time = waves.get("time")
    if time is None:
        raise DatasheetError("the cascade's waveforms have no time column")
    return time, waves["v(phi)"], {cell: (instance, waves[f"v({y})"], waves[f"v({yn})"])
                                   for cell, (instance, y, yn) in instances.items()}


def draw_cascade(png, cell, corner, time, phi, instance, y, yn):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure_, axes = plt.subplots(figsize=(9, 3.5))
    axes.plot(time * 1e9, phi, label="PHI", color="#888888")
    axes.plot(time * 1e9, y, label="Y")
    axes.plot(time * 1e9, yn, label="YN")
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("V")
    axes.set_title(f"{cell} ({instance}) in tsel_cascade at {corner}")
    axes.legend(loc="upper left", bbox_to_anchor=(1.0, 1.0))
    axes.grid(alpha=0.3)
    figure_.tight_layout()
    figure_.savefig(png, dpi=100)
    plt.close(figure_)


def pictures(cells=None, folder=PICTURES, config=CONFIG, root=ROOT):
    project = read_project(config, root)
    cells = cells or project.cells
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    drawn = []
    for name in cells:
        gds = Path(root) / project.layout.format(cell=name)
        draw_layout(gds, folder / f"{name}_layout.png")
        drawn.append(folder / f"{name}_layout.png")
    gates = [name for name in cells if is_tsel(project, name)]
    if gates:
        time, phi, outputs = run_cascade(project, folder / "cascade", Path(root) / "build" / "extracted")
        for name in gates:
            if name not in outputs:
                raise DatasheetError(f"{shown(project, CASCADE)} holds no instance of {name}")
            instance, y, yn = outputs[name]
            draw_cascade(folder / f"{name}_cascade.png", name, project.corners[0].name, time, phi, instance, y, yn)
            drawn.append(folder / f"{name}_cascade.png")
    return drawn


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR)
    parser.add_argument("cells", nargs="*")
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--report", default=None)
    parser.add_argument("--pictures", default=None, help="also draw the pictures into this folder")
    arguments = parser.parse_args(argv)
    try:
        for path in write(arguments.cells or None, arguments.out, arguments.report):
            print(f"wrote {path}")
        if arguments.pictures:
            for path in pictures(arguments.cells or None, arguments.pictures):
                print(f"drew {path}")
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
