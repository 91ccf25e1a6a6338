"""Liberty writer and reader for characterised cells."""
import re
from dataclasses import dataclass, field

# Kit conventions
THRESHOLDS = {"input": 50, "output": 50, "slew_lower": 20, "slew_upper": 80}
TIME_UNIT = "1ns"
CAPACITANCE_UNIT = "pf"
LEAKAGE_UNIT = "1pW"

VARIABLES = {
    "delay": ("input_net_transition", "total_output_net_capacitance"),
    "constraint": ("related_pin_transition", "constrained_pin_transition"),
    "loaded_constraint": ("related_pin_transition", "constrained_pin_transition",
                          "related_out_total_output_net_capacitance"),
    "energy": ("input_transition_time", "total_output_net_capacitance"),
    "passive": ("input_transition_time",),
}


class LibertyError(Exception):
    pass


@dataclass
class Table:
    """A lookup table; a third index makes `values` a list of rows of lists, one list per (index_1, index_2)."""
    kind: str
    index_1: list
    index_2: list = None
    values: list = None
    index_3: list = None

    def indices(self):
        return [index for index in (self.index_1, self.index_2, self.index_3) if index]

    def template(self):
        if self.kind not in VARIABLES:
            raise LibertyError(f"unknown table kind {self.kind}")
        if len(self.indices()) != len(VARIABLES[self.kind]):
            raise LibertyError(f"a {self.kind} table takes {len(VARIABLES[self.kind])} indices")
        return f"{self.kind}_{'x'.join(str(len(index)) for index in self.indices())}"

    def rows(self):
        if self.index_3:
            if len(self.values) != len(self.index_1) or any(len(row) != len(self.index_2) for row in self.values):
                raise LibertyError(f"{self.template()}: values do not fit the index")
            rows = [list(entry) for row in self.values for entry in row]
            if any(len(row) != len(self.index_3) for row in rows):
                raise LibertyError(f"{self.template()}: values do not fit the index")
            return rows
        if self.index_2:
            rows = [list(row) for row in self.values]
            if len(rows) != len(self.index_1) or any(len(row) != len(self.index_2) for row in rows):
                raise LibertyError(f"{self.template()}: values do not fit the index")
            return rows
        if len(self.values) != len(self.index_1):
            raise LibertyError(f"{self.template()}: values do not fit the index")
        return [list(self.values)]


@dataclass
class Timing:
    related_pin: str
    timing_type: str
    tables: dict
    timing_sense: str = None
    when: str = None
    related_output_pin: str = None


@dataclass
class Power:
    tables: dict
    related_pin: str = None
    when: str = None


@dataclass
class Pin:
    name: str
    direction: str
    capacitance: float = None
    clock: bool = False
    function: str = None
    related_power_pin: str = "VDD"
    related_ground_pin: str = "VSS"
    max_capacitance: float = None
    max_transition: float = None
    timings: list = field(default_factory=list)
    powers: list = field(default_factory=list)


@dataclass
class Latch:
    state: str
    state_complement: str
    enable: str
    data_in: str


@dataclass
class Flop:
    state: str
    state_complement: str
    next_state: str
    clocked_on: str
    clear: str = None
    preset: str = None


@dataclass
class Cell:
    name: str
    area: float
    pg_pins: dict
    pins: list
    latch: Latch = None
    leakage: list = field(default_factory=list)
    physical_only: bool = False
    ff: Flop = None


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    params: dict = field(default_factory=dict)

    def voltages(self, supplies=None):
        """The voltage map: VDD and VSS, and the supplies that the cells' bias names."""
        return {"VDD": self.vdd, "VSS": 0.0, **(supplies or {})}


def number(value):
    return f"{value:.6g}"


def _values(rows):
    return ", \\\n".join(f'"{", ".join(number(value) for value in row)}"' for row in rows)


def _table(name, table, indent):
    pad = " " * indent
    lines = [f"{pad}{name} ({table.template()}) {{"]
    for position, index in enumerate(table.indices(), 1):
        lines.append(f'{pad}  index_{position} ("{", ".join(number(value) for value in index)}");')
    lines.append(f"{pad}  values ({_values(table.rows())});")
    lines.append(f"{pad}}}")
    return lines


def _timing(timing, indent):
    pad = " " * indent
    lines = [f"{pad}timing () {{", f'{pad}  related_pin : "{timing.related_pin}";']
    if timing.related_output_pin:
        lines.append(f'{pad}  related_output_pin : "{timing.related_output_pin}";')
    if timing.when:
        lines.append(f'{pad}  when : "{timing.when}";')
    if timing.timing_sense:
        lines.append(f"{pad}  timing_sense : {timing.timing_sense};")
    lines.append(f"{pad}  timing_type : {timing.timing_type};")
    for name, table in timing.tables.items():
        lines += _table(name, table, indent + 2)
    lines.append(f"{pad}}}")
    return lines


def _power(power, indent):
    pad = " " * indent
    lines = [f"{pad}internal_power () {{"]
    if power.related_pin:
        lines.append(f'{pad}  related_pin : "{power.related_pin}";')
    if power.when:
        lines.append(f'{pad}  when : "{power.when}";')
    for name, table in power.tables.items():
        lines += _table(name, table, indent + 2)
    lines.append(f"{pad}}}")
    return lines


def _pin(pin, indent):
    pad = " " * indent
    lines = [f"{pad}pin ({pin.name}) {{", f'{pad}  direction : "{pin.direction}";']
    if pin.clock:
        lines.append(f"{pad}  clock : true;")
    lines.append(f'{pad}  related_power_pin : "{pin.related_power_pin}";')
    lines.append(f'{pad}  related_ground_pin : "{pin.related_ground_pin}";')
    if pin.capacitance is not None:
        lines.append(f"{pad}  capacitance : {number(pin.capacitance)};")
    if pin.max_transition is not None:
        lines.append(f"{pad}  max_transition : {number(pin.max_transition)};")
    if pin.function:
        lines.append(f'{pad}  function : "{pin.function}";')
    if pin.max_capacitance is not None:
        lines.append(f"{pad}  max_capacitance : {number(pin.max_capacitance)};")
    for timing in pin.timings:
        lines += _timing(timing, indent + 2)
    for power in pin.powers:
        lines += _power(power, indent + 2)
    lines.append(f"{pad}}}")
    return lines


def cell_text(cell, indent=2):
    pad = " " * indent
    lines = [f"{pad}cell ({cell.name}) {{", f"{pad}  area : {number(cell.area)};"]
    if cell.physical_only:
        lines.append(f"{pad}  dont_use : true;")
        lines.append(f"{pad}  dont_touch : true;")
    if cell.leakage:
        total = sum(value for _, value in cell.leakage) / len(cell.leakage)
        lines.append(f"{pad}  cell_leakage_power : {number(total)};")
        for when, value in cell.leakage:
            if when:
                lines += [f"{pad}  leakage_power () {{", f'{pad}    when : "{when}";',
                          f"{pad}    value : {number(value)};", f"{pad}  }}"]
    for name, pg_type in cell.pg_pins.items():
        lines += [f"{pad}  pg_pin ({name}) {{", f"{pad}    voltage_name : {name};",
                  f"{pad}    pg_type : {pg_type};", f"{pad}  }}"]
    if cell.latch:
        latch = cell.latch
        lines += [f"{pad}  latch ({latch.state}, {latch.state_complement}) {{",
                  f'{pad}    enable : "{latch.enable}";', f'{pad}    data_in : "{latch.data_in}";', f"{pad}  }}"]
    if cell.ff:
        ff = cell.ff
        lines += [f"{pad}  ff ({ff.state}, {ff.state_complement}) {{", f'{pad}    next_state : "{ff.next_state}";',
                  f'{pad}    clocked_on : "{ff.clocked_on}";']
        if ff.clear:
            lines.append(f'{pad}    clear : "{ff.clear}";')
        if ff.preset:
            lines.append(f'{pad}    preset : "{ff.preset}";')
        lines.append(f"{pad}  }}")
    for pin in cell.pins:
        lines += _pin(pin, indent + 2)
    lines.append(f"{pad}}}")
    return lines


def _templates(cells):
    tables = {}
    for cell in cells:
        for pin in cell.pins:
            for group in pin.timings + pin.powers:
                for table in group.tables.values():
                    tables.setdefault(table.template(), table)
    lines = []
    for name, table in sorted(tables.items()):
        keyword = "power_lut_template" if table.kind in ("energy", "passive") else "lu_table_template"
        lines.append(f"  {keyword} ({name}) {{")
        for number_, variable in enumerate(VARIABLES[table.kind], 1):
            lines.append(f"    variable_{number_} : {variable};")
        for position, index in enumerate(table.indices(), 1):
            lines.append(f'    index_{position} ("{", ".join(number(value) for value in index)}");')
        lines.append("  }")
    return lines


def library_text(name, corner, cells, generator, supplies=None):
    lines = [f"/* Generated by {generator}; do not edit */", f"library ({name}) {{",
             "  delay_model : table_lookup;", f'  time_unit : "{TIME_UNIT}";', '  voltage_unit : "1V";',
             '  current_unit : "1uA";', f'  leakage_power_unit : "{LEAKAGE_UNIT}";',
             '  pulling_resistance_unit : "1kohm";', f"  capacitive_load_unit (1, {CAPACITANCE_UNIT});"]
    for edge in ("rise", "fall"):
        lines += [f"  input_threshold_pct_{edge} : {THRESHOLDS['input']};",
                  f"  output_threshold_pct_{edge} : {THRESHOLDS['output']};",
                  f"  slew_lower_threshold_pct_{edge} : {THRESHOLDS['slew_lower']};",
                  f"  slew_upper_threshold_pct_{edge} : {THRESHOLDS['slew_upper']};"]
    lines += ["  slew_derate_from_library : 1;", "  nom_process : 1;",
              f"  nom_temperature : {number(corner.temp)};", f"  nom_voltage : {number(corner.vdd)};",
              f"  operating_conditions ({corner.name}) {{", "    process : 1;",
              f"    temperature : {number(corner.temp)};", f"    voltage : {number(corner.vdd)};", "  }",
              f"  default_operating_conditions : {corner.name};"]
    for pg_name, voltage in corner.voltages(supplies).items():
        lines.append(f"  voltage_map ({pg_name}, {number(voltage)});")
    lines += _templates(cells)
    for cell in cells:
        lines += cell_text(cell)
    lines.append("}")
    return "\n".join(lines) + "\n"


# Reader: enough of Liberty for the Verilog writer and the tests

_TOKEN = re.compile(r'"(?:[^"\\]|\\.)*"|[A-Za-z0-9_.+\-!&|^*\[\]]+|[{}();:,]')


def _tokens(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S).replace("\\\n", " ")
    return _TOKEN.findall(text)


def parse(text):
    """Groups as {'type', 'name', 'attrs', 'groups'}; complex attributes keep their argument lists."""
    tokens = _tokens(text)
    position = 0

    def group(kind, name):
        nonlocal position
        node = {"type": kind, "name": name, "attrs": {}, "groups": []}
        while position < len(tokens):
            token = tokens[position]
            if token == "}":
                position += 1
                return node
            if position + 1 >= len(tokens):
                break
            following = tokens[position + 1]
            if following == ":":
                value = tokens[position + 2].strip('"')
                node["attrs"][token] = value
                position += 3
                if position < len(tokens) and tokens[position] == ";":
                    position += 1
            elif following == "(":
                close = tokens.index(")", position)
                arguments = [item.strip('"') for item in tokens[position + 2:close] if item != ","]
                position = close + 1
                if position < len(tokens) and tokens[position] == "{":
                    position += 1
                    node["groups"].append(group(token, ", ".join(arguments)))
                else:
                    node["attrs"].setdefault(token, []).append(arguments)
                    if position < len(tokens) and tokens[position] == ";":
                        position += 1
            else:
                raise LibertyError(f"unexpected '{token}' near token {position}")
        raise LibertyError(f"group {kind} ({name}) is not closed")

    if len(tokens) < 4 or tokens[0] != "library" or tokens[1] != "(":
        raise LibertyError("no library group")
    close = tokens.index(")")
    position = close + 2
    return group("library", " ".join(tokens[2:close]))


def groups(node, kind):
    return [child for child in node["groups"] if child["type"] == kind]


def floats(text):
    return [float(value) for value in text.replace(",", " ").split()]


# Boolean functions: the subset the writers use

_WORD = re.compile(r"[A-Za-z_]\w*|\S")


def expression_pins(text):
    return [word for word in _WORD.findall(text) if word[0].isalpha() or word[0] == "_"]


def evaluate(text, values):
    """A function of pins with !, &, ^, | and parentheses, at {pin: bool}."""
    words = _WORD.findall(text)
    position = 0

    def peek():
        return words[position] if position < len(words) else None

    def take():
        nonlocal position
        position += 1
        return words[position - 1]

    def either():
        value = exclusive()
        while peek() == "|":
            take()
            value = exclusive() or value
        return value

    def exclusive():
        value = both()
        while peek() == "^":
            take()
            value = both() != value
        return value

    def both():
        value = single()
        while peek() == "&":
            take()
            value = single() and value
        return value

    def single():
        word = take() if peek() else None
        if word == "!":
            return not single()
        if word == "(":
            value = either()
            closing = take() if peek() else None
            if closing != ")":
                raise LibertyError(f"'{text}': unbalanced parentheses")
            return value
        if word and (word[0].isalpha() or word[0] == "_"):
            if word not in values:
                raise LibertyError(f"'{text}': no value for {word}")
            return bool(values[word])
        raise LibertyError(f"'{text}': unexpected {word or 'end'}")

    value = either()
    if position != len(words):
        raise LibertyError(f"'{text}': unexpected {words[position]}")
    return value
