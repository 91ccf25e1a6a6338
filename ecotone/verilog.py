"""Verilog models of the latch, flip-flop and static cells, with specify delays from the typical Liberty."""
import argparse
import re
import sys
from pathlib import Path

from . import ROOT
from . import liberty as lib

TYPICAL = ROOT / "lib" / "ecotone_typ_1p20V_25C.lib"
OUT = ROOT / "verilog"
GENERATOR = "python -m ecotone.verilog"


class VerilogError(Exception):
    pass


def _table(timing, name, where):
    """The table's first two indices and rows. A third index, the output load of a TSEL constraint, is taken at
    its greatest entry, which holds at every load."""
    tables = [group for group in timing["groups"] if group["type"] == name]
    if len(tables) != 1:
        raise VerilogError(f"{where}: no single {name} table")
    table = tables[0]
    index_1 = lib.floats(table["attrs"]["index_1"][0][0])
    index_2 = lib.floats(table["attrs"]["index_2"][0][0]) if "index_2" in table["attrs"] else [None]
    rows = [lib.floats(row) for row in table["attrs"]["values"][0]]
    if "index_3" in table["attrs"]:
        index_3 = lib.floats(table["attrs"]["index_3"][0][0])
        if len(rows) != len(index_1) * len(index_2) or any(len(row) != len(index_3) for row in rows):
            raise VerilogError(f"{where}: {name} values do not fit the index")
        rows = [[max(rows[i * len(index_2) + j]) for j in range(len(index_2))] for i in range(len(index_1))]
    if len(rows) != len(index_1) or any(len(row) != len(index_2) for row in rows):
        raise VerilogError(f"{where}: {name} values do not fit the index")
    return index_1, index_2, rows


def nominal(timing, name, where, first_column=False):
    """The table entry at the middle of each index, or at the first entry of the second one."""
    index_1, index_2, rows = _table(timing, name, where)
    column = 0 if first_column else (len(index_2) - 1) // 2
    return rows[(len(index_1) - 1) // 2][column]


def _timings(pin, related, timing_type=None):
    found = [group for group in lib.groups(pin, "timing") if group["attrs"].get("related_pin") == related
             and (timing_type is None or group["attrs"].get("timing_type") == timing_type)]
    return found


def state_expression(data, inputs, name):
    """A latch's data_in as a Verilog expression. A term such as !AN beside A only restates the legal inputs, so
    it is left out and the model follows the true pins."""
    if not re.fullmatch(r"[\w\s!&|^()]+", data):
        raise VerilogError(f"{name}: data_in '{data}' uses an operator the model does not take")
    unknown = [pin for pin in lib.expression_pins(data) if pin not in inputs]
    if unknown:
        raise VerilogError(f"{name}: data_in '{data}' names {', '.join(unknown)}, which is no input")
    terms, depth, start = [], 0, 0
    for position, character in enumerate(data):
        depth += {"(": 1, ")": -1}.get(character, 0)
        if depth == 0 and character in "|^":
            return data.strip()
        if depth == 0 and character == "&":
            terms.append(data[start:position].strip())
            start = position + 1
    terms.append(data[start:].strip())
    kept = [term for term in terms if not (term.startswith("!") and term[1:].endswith("N") and term[1:-1] in terms)]
    return " & ".join(kept)


def latch_model(cell):
    name = cell["name"]
    latches = lib.groups(cell, "latch")
    if len(latches) != 1:
        raise VerilogError(f"{name}: not a latch cell")
    latch = latches[0]
    state, _ = [word.strip() for word in latch["name"].split(",")]
    enable = latch["attrs"]["enable"]
    data = latch["attrs"]["data_in"]
    clock = enable.lstrip("!")
    transparent_low = enable.startswith("!")
    pins = {pin["name"]: pin for pin in lib.groups(cell, "pin")}
    outputs = [pin for pin in pins.values() if pin["attrs"].get("direction") == "output"]
    inputs = [pin["name"] for pin in pins.values() if pin["attrs"].get("direction") == "input"]
    data_pins = [pin for pin in inputs if pin != clock]
    if clock not in pins or not data_pins:
        raise VerilogError(f"{name}: the latch's enable {enable} is not an input")
    expression = state_expression(data, data_pins, name)
    true_pins = [pin for pin in data_pins if pin in lib.expression_pins(expression)]
    source = expression if true_pins == [expression] else f"({expression})"

    opening = "negedge" if transparent_low else "posedge"
    closing = "posedge" if transparent_low else "negedge"
    paths = []
    for output in outputs:
        positive = output["attrs"].get("function") == state
        for pin in data_pins:
            timings = _timings(output, pin, "combinational")
            if len(timings) != 1:
                raise VerilogError(f"{name}: no single arc {pin} to {output['name']}")
            where = f"{name} {pin} to {output['name']}"
            rise, fall = (nominal(timings[0], table, where) for table in ("cell_rise", "cell_fall"))
            paths.append(f"    ({pin} => {output['name']}) = ({rise:.4g}, {fall:.4g});")
        edge = "falling_edge" if transparent_low else "rising_edge"
        timings = _timings(output, clock, edge)
        if len(timings) != 1:
            raise VerilogError(f"{name}: no single {edge} arc to {output['name']}")
        where = f"{name} {clock} to {output['name']}"
        rise, fall = (nominal(timings[0], table, where) for table in ("cell_rise", "cell_fall"))
        sense = "+:" if positive else "-:"
        paths.append(f"    ({opening} {clock} => ({output['name']} {sense} {source})) = ({rise:.4g}, {fall:.4g});")
    checks = []
    closing_edge = "rising" if transparent_low else "falling"
    for pin in data_pins:
        limits = {}
        for kind in ("setup", "hold"):
            timings = _timings(pins[pin], clock, f"{kind}_{closing_edge}")
            if len(timings) != 1:
                raise VerilogError(f"{name}: no single {kind} of {pin}")
            where = f"{name} {kind} of {pin}"
            limits[kind] = max(nominal(timings[0], table, where, first_column=True)
                               for table in ("rise_constraint", "fall_constraint"))
        checks.append(f"    $setuphold({closing} {clock}, {pin}, {limits['setup']:.4g}, {limits['hold']:.4g});")

    level = "low" if transparent_low else "high"
    output_names = [output["name"] for output in outputs]
    ports = output_names + data_pins + [clock]
    assigns = [f"  assign {output['name']} = {'' if output['attrs'].get('function') == state else '!'}state;"
               for output in outputs]
    lines = [
        f"// {name}: a latch transparent while {clock} is {level}",
        "`timescale 1ns/10ps",
        "`celldefine",
        f"module {name} ({', '.join(ports)});",
        f"  output {', '.join(output_names)};",
        f"  input {', '.join(data_pins + [clock])};",
        "  reg state;",
        "",
        f"  always @({' or '.join([clock, *true_pins])})",
        f"    if ({'!' if transparent_low else ''}{clock})",
        f"      state = {expression};",
    ]
    return _finish(lines, assigns, paths, checks)


def _finish(lines, assigns, paths, checks):
    """The module's outputs, specify block and end, after its behaviour."""
    lines = lines + ["", *assigns, "", "  specify", *paths, *checks, "  endspecify", "endmodule", "`endcelldefine"]
    return "\n".join(lines) + "\n"


def _single(pin, related, timing_type, name):
    timings = _timings(pin, related, timing_type)
    if len(timings) != 1:
        raise VerilogError(f"{name}: no single {timing_type} arc from {related} to {pin['name']}")
    return timings[0]


def _limit(pin, clock, kind, name):
    """The greater of the rise and fall constraints that a table holds, at its nominal entry."""
    timing = _single(pin, clock, f"{kind}_rising", name)
    where = f"{name} {kind} of {pin['name']}"
    tables = [group["type"] for group in timing["groups"] if group["type"] in ("rise_constraint", "fall_constraint")]
    if not tables:
        raise VerilogError(f"{where}: no constraint table")
    return max(nominal(timing, table, where, first_column=True) for table in tables)


def flop_model(cell):
    name = cell["name"]
    flops = lib.groups(cell, "ff")
    if len(flops) != 1:
        raise VerilogError(f"{name}: not a flip-flop cell")
    flop = flops[0]
    state, _ = [word.strip() for word in flop["name"].split(",")]
    clock = flop["attrs"]["clocked_on"]
    actions = [kind for kind in ("clear", "preset") if kind in flop["attrs"]]
    if len(actions) != 1:
        raise VerilogError(f"{name}: the model takes one active-low clear or preset, not {actions or 'none'}")
    action, = actions
    force = flop["attrs"][action]
    if not force.startswith("!"):
        raise VerilogError(f"{name}: the model takes an active-low {action}, not '{force}'")
    force_pin = force[1:]
    forced = 1 if action == "preset" else 0
    next_state = re.sub(rf"\b{re.escape(state)}\b", "state", flop["attrs"]["next_state"])
    pins = {pin["name"]: pin for pin in lib.groups(cell, "pin")}
    outputs = [pin for pin in pins.values() if pin["attrs"].get("direction") == "output"]
    inputs = [pin["name"] for pin in pins.values() if pin["attrs"].get("direction") == "input"]
    if clock not in pins or force_pin not in pins:
        raise VerilogError(f"{name}: the clock {clock} or the {action} {force_pin} is not an input")
    data_pins = [pin for pin in inputs if pin not in (clock, force_pin)]

    paths = []
    for output in outputs:
        where = f"{name} {clock} to {output['name']}"
        timing = _single(output, clock, "rising_edge", name)
        rise, fall = (nominal(timing, table, where) for table in ("cell_rise", "cell_fall"))
        paths.append(f"    (posedge {clock} => ({output['name']} : {data_pins[0]})) = ({rise:.4g}, {fall:.4g});")
        positive = output["attrs"].get("function") == state
        level = forced if positive else 1 - forced
        timing = _single(output, force_pin, action, name)
        table = "cell_rise" if level else "cell_fall"
        delay = nominal(timing, table, f"{name} {force_pin} to {output['name']}")
        paths.append(f"    (negedge {force_pin} => ({output['name']} : 1'b{level})) = {delay:.4g};")
    checks = []
    for pin in data_pins:
        setup, hold = (_limit(pins[pin], clock, kind, name) for kind in ("setup", "hold"))
        checks.append(f"    $setuphold(posedge {clock}, {pin}, {setup:.4g}, {hold:.4g});")
    recovery, removal = (_limit(pins[force_pin], clock, kind, name) for kind in ("recovery", "removal"))
    checks.append(f"    $recrem(posedge {force_pin}, posedge {clock}, {recovery:.4g}, {removal:.4g});")

    output_names = [output["name"] for output in outputs]
    assigns = [f"  assign {output['name']} = {'' if output['attrs'].get('function') == state else '!'}state;"
               for output in outputs]
    verb = "set" if forced else "cleared"
    lines = [
        f"// {name}: a flip-flop on the rising edge of {clock}, {verb} while {force_pin} is low",
        "`timescale 1ns/10ps",
        "`celldefine",
        f"module {name} ({', '.join(output_names + [clock] + data_pins + [force_pin])});",
        f"  output {', '.join(output_names)};",
        f"  input {', '.join([clock] + data_pins + [force_pin])};",
        "  reg state;",
        "",
        f"  always @(posedge {clock} or negedge {force_pin})",
        f"    if (!{force_pin})",
        f"      state <= 1'b{forced};",
        "    else",
        f"      state <= {next_state};",
    ]
    return _finish(lines, assigns, paths, checks)


PRIMITIVES = {"positive_unate": "buf", "negative_unate": "not"}


def static_cell(cell):
    """True for a cell with no latch or ff group whose outputs all have a function."""
    outputs = [pin for pin in lib.groups(cell, "pin") if pin["attrs"].get("direction") == "output"]
    return (not lib.groups(cell, "latch") and not lib.groups(cell, "ff") and bool(outputs)
            and all("function" in pin["attrs"] for pin in outputs))


def comb_model(cell):
    """A single-output static cell: a buf or not primitive where the function is one input or its inverse, else an
    assign, and one path delay per input."""
    name = cell["name"]
    pins = lib.groups(cell, "pin")
    outputs = [pin for pin in pins if pin["attrs"].get("direction") == "output"]
    inputs = [pin["name"] for pin in pins if pin["attrs"].get("direction") == "input"]
    if len(outputs) != 1 or not inputs:
        raise VerilogError(f"{name}: not a single-output static cell")
    output, = outputs
    function = output["attrs"].get("function", "")
    if not re.fullmatch(r"[\w\s!&|^()]+", function):
        raise VerilogError(f"{name}: function '{function}' uses an operator the model does not take")
    unknown = [pin for pin in lib.expression_pins(function) if pin not in inputs]
    if unknown:
        raise VerilogError(f"{name}: function '{function}' names {', '.join(unknown)}, which is no input")
    paths = []
    senses = set()
    for pin in inputs:
        timing = _single(output, pin, "combinational", name)
        senses.add(timing["attrs"].get("timing_sense"))
        where = f"{name} {pin} to {output['name']}"
        rise, fall = (nominal(timing, table, where) for table in ("cell_rise", "cell_fall"))
        paths.append(f"    ({pin} => {output['name']}) = ({rise:.4g}, {fall:.4g});")
    body = function.replace(" ", "")
    if len(inputs) == 1 and body in (inputs[0], f"!{inputs[0]}"):
        primitive = "not" if body.startswith("!") else "buf"
        if PRIMITIVES.get(senses.pop()) != primitive:
            raise VerilogError(f"{name}: the arc's sense does not fit the function '{function}'")
        behaviour = [f"  {primitive} ({output['name']}, {inputs[0]});"]
    else:
        behaviour = [f"  assign {output['name']} = {function};"]
    lines = [
        f"// {name}: {output['name']} = {function}",
        "`timescale 1ns/10ps",
        "`celldefine",
        f"module {name} ({', '.join([output['name'], *inputs])});",
        f"  output {output['name']};",
        f"  input {', '.join(inputs)};",
    ]
    return _finish(lines, behaviour, paths, [])


def tie_cell(cell):
    pins = lib.groups(cell, "pin")
    return bool(pins) and all(pin["attrs"].get("direction") == "output" and pin["attrs"].get("function") in ("0", "1")
                              for pin in pins)


def tie_model(cell):
    """A cell whose every pin is an output tied to a constant."""
    name = cell["name"]
    if not tie_cell(cell):
        raise VerilogError(f"{name}: not a tie cell")
    outputs = [(pin["name"], pin["attrs"]["function"]) for pin in lib.groups(cell, "pin")]
    lines = [
        f"// {name}: " + ", ".join(f"{pin} = {level}" for pin, level in outputs),
        "`timescale 1ns/10ps",
        "`celldefine",
        f"module {name} ({', '.join(pin for pin, _ in outputs)});",
        *(f"  output {pin};" for pin, _ in outputs),
        "",
        *(f"  assign {pin} = 1'b{level};" for pin, level in outputs),
        "endmodule",
        "`endcelldefine",
    ]
    return "\n".join(lines) + "\n"


def write(library=TYPICAL, out=OUT, cells=None):
    library = Path(library)
    if not library.is_file():
        raise VerilogError(f"no Liberty at {library}")
    tree = lib.parse(library.read_text())
    found = {cell["name"]: cell for cell in lib.groups(tree, "cell")}
    cells = cells or [name for name, cell in found.items()
                      if lib.groups(cell, "latch") or lib.groups(cell, "ff") or static_cell(cell)]
    written = []
    for name in cells:
        if name not in found:
            raise VerilogError(f"{library.name} has no cell {name}")
        source = library.relative_to(ROOT) if library.is_relative_to(ROOT) else library
        if lib.groups(found[name], "ff"):
            model = flop_model
        elif lib.groups(found[name], "latch"):
            model = latch_model
        elif tie_cell(found[name]):
            model = tie_model
        else:
            model = comb_model
        text = f"// Generated by {GENERATOR} from {source}; do not edit\n" + model(found[name])
        path = Path(out) / f"{name}.v"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        written.append(path)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR)
    parser.add_argument("cells", nargs="*")
    parser.add_argument("--lib", default=str(TYPICAL))
    parser.add_argument("--out", default=str(OUT))
    arguments = parser.parse_args(argv)
    try:
        for path in write(arguments.lib, arguments.out, arguments.cells or None):
            print(f"wrote {path}")
    except (VerilogError, lib.LibertyError) as error:
        print(f"verilog: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
