"""Our row cells against the kit's nearest cells, read from both Liberty files at one slew and load."""
import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from ecotone import liberty as lib  # noqa: E402

OURS = ROOT / "lib" / "ecotone_{corner}.lib"
KIT = Path("/opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{corner}.lib")
CORNERS = ["typ_1p20V_25C", "slow_1p08V_125C"]

# Our cell, the kit's, and the load in pF at which the delays are read
PAIRS = [
    ("ec_inv_2", "sg13g2_inv_2", 0.01),
    ("ec_buf_4", "sg13g2_buf_4", 0.05),
]
SLEW = 0.1


class CompareError(ValueError):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"no Liberty at {path}")
    return {cell["name"]: cell for cell in lib.groups(lib.parse(path.read_text()), "cell")}


def lookup(table, slew, load, where):
    """Bilinear interpolation inside the table; a point outside its index fails."""
    index_1 = lib.floats(table["attrs"]["index_1"][0][0])
    index_2 = lib.floats(table["attrs"]["index_2"][0][0])
    rows = np.array([lib.floats(row) for row in table["attrs"]["values"][0]])
    if rows.shape != (len(index_1), len(index_2)):
        raise CompareError(f"{where}: values do not fit the index")
    if not (index_1[0] <= slew <= index_1[-1] and index_2[0] <= load <= index_2[-1]):
        raise CompareError(f"{where}: slew {slew} ns and load {load} pF lie outside the table")
    along_load = [np.interp(load, index_2, row) for row in rows]
    return float(np.interp(slew, index_1, along_load))


def figures(cells, name, slew, load):
    """Area, input capacitance, delays, transitions, energy per input rise plus fall, and leakage."""
    if name not in cells:
        raise CompareError(f"no cell {name}")
    cell = cells[name]
    pins = lib.groups(cell, "pin")
    inputs = [pin for pin in pins if pin["attrs"].get("direction") == "input"]
    outputs = [pin for pin in pins if pin["attrs"].get("direction") == "output"]
    if len(inputs) != 1 or len(outputs) != 1:
        raise CompareError(f"{name}: not a cell of one input and one output")
    found = {"area": float(cell["attrs"]["area"]), "capacitance": float(inputs[0]["attrs"]["capacitance"]),
             "leakage": float(cell["attrs"]["cell_leakage_power"])}
    timing, = lib.groups(outputs[0], "timing")
    tables = {table["type"]: table for table in timing["groups"]}
    for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        if kind not in tables:
            raise CompareError(f"{name}: no {kind} table")
        found[kind] = lookup(tables[kind], slew, load, f"{name} {kind}")
    power, = lib.groups(outputs[0], "internal_power")
    energies = {table["type"]: table for table in power["groups"]}
    found["energy"] = sum(lookup(energies[kind], slew, load, f"{name} {kind}") for kind in ("rise_power", "fall_power"))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python benches/study/row_cells.py")
    parser.add_argument("--slew", type=float, default=SLEW)
    arguments = parser.parse_args(argv)
    try:
        for corner in CORNERS:
            ours, kit = read(str(OURS).format(corner=corner)), read(str(KIT).format(corner=corner))
            for name, kit_name, load in PAIRS:
                mine, theirs = figures(ours, name, arguments.slew, load), figures(kit, kit_name, arguments.slew, load)
                print(f"{corner} {name} against {kit_name} at {arguments.slew} ns and {load * 1e3:g} fF")
                for key, value in mine.items():
                    print(f"  {key:16s} {value:10.4g} {theirs[key]:10.4g}  ratio {value / theirs[key]:.2f}")
    except (CompareError, lib.LibertyError) as error:
        print(f"row_cells: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
