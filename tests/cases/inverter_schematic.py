"""Test inverter: NMOS 0.74/0.13, PMOS 1.12/0.13."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

import hdl21 as h

from ecotone import schematic


@h.module
class inverter:
    VDD, VSS = h.Ports(2)
    A = h.Input()
    Y = h.Output()
    N = schematic.nmos(0.74, 0.13)(d=Y, g=A, s=VSS, b=VSS)
    P = schematic.pmos(1.12, 0.13)(d=Y, g=A, s=VDD, b=VDD)


if __name__ == "__main__":
    schematic.run(inverter, ["A", "Y", "VDD", "VSS"])
