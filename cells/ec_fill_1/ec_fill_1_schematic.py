"""Schematic of ec_fill_1, the filler of 1 site: rails, wells and the pSD band only."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

import hdl21 as h

from ecotone import schematic


@h.module
class ec_fill_1:
    VDD, VSS = h.Ports(2)


if __name__ == "__main__":
    schematic.run(ec_fill_1, ["VDD", "VSS"])
