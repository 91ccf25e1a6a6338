"""Schematic of ec_tap, the well tie."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

import hdl21 as h

from ecotone import schematic


@h.module
class ec_tap:
    VDD, VSS = h.Ports(2)


if __name__ == "__main__":
    schematic.run(ec_tap, ["VDD", "VSS"])
