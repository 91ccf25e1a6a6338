"""Schematic of ec_buf_4, the buffer of four times the unit drive for CK and SE."""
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
class ec_buf_4:
    VDD, VSS = h.Ports(2)
    A = h.Input()
    Y = h.Output()
    AB = h.Signal()

    # Input inverter
    NI = schematic.nmos(WN, L)(d=AB, g=A, s=VSS, b=VSS)
    PI = schematic.pmos(WP, L)(d=AB, g=A, s=VDD, b=VDD)

    # Output inverter, four fingers
    N1 = schematic.nmos(WN, L)(d=Y, g=AB, s=VSS, b=VSS)
    N2 = schematic.nmos(WN, L)(d=Y, g=AB, s=VSS, b=VSS)
    N3 = schematic.nmos(WN, L)(d=Y, g=AB, s=VSS, b=VSS)
    N4 = schematic.nmos(WN, L)(d=Y, g=AB, s=VSS, b=VSS)
    P1 = schematic.pmos(WP, L)(d=Y, g=AB, s=VDD, b=VDD)
    P2 = schematic.pmos(WP, L)(d=Y, g=AB, s=VDD, b=VDD)
    P3 = schematic.pmos(WP, L)(d=Y, g=AB, s=VDD, b=VDD)
    P4 = schematic.pmos(WP, L)(d=Y, g=AB, s=VDD, b=VDD)


if __name__ == "__main__":
    schematic.run(ec_buf_4, PORTS)
