"""Schematic of ec_inv_2, the inverter of twice the unit drive."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

import hdl21 as h

from ecotone import schematic

PORTS = ["VDD", "VSS", "A", "Y"]
L = 0.13
WN = 0.74
WP = 1.12


@h.module
class ec_inv_2:
    VDD, VSS = h.Ports(2)
    A = h.Input()
    Y = h.Output()

    # Two fingers each, drawn as separate gates
    N1 = schematic.nmos(WN, L)(d=Y, g=A, s=VSS, b=VSS)
    N2 = schematic.nmos(WN, L)(d=Y, g=A, s=VSS, b=VSS)
    P1 = schematic.pmos(WP, L)(d=Y, g=A, s=VDD, b=VDD)
    P2 = schematic.pmos(WP, L)(d=Y, g=A, s=VDD, b=VDD)


if __name__ == "__main__":
    schematic.run(ec_inv_2, PORTS)
