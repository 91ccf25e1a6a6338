"""Schematic of tsel_pbuf, the TSEL P buffer with latch enables and a restoring pair."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

import hdl21 as h

from ecotone import schematic

PORTS = ["VDD", "VSS", "PHI", "PREF", "A", "AN", "Y", "YN"]
L = 0.13


@h.module
class tsel_pbuf:
    VDD, VSS, PREF = h.Ports(3)
    PHI, A, AN = h.Inputs(3)
    Y, YN = h.Outputs(2)
    ENA, ENB, FNA, FNB = h.Signals(4)

    # Latch enables: each output's path to PHI is off while the inputs drive it high
    E1 = schematic.pmos(0.5, L)(d=Y, g=A, s=ENA, b=VDD)
    E2 = schematic.pmos(0.5, L)(d=YN, g=AN, s=ENB, b=VDD)

    # Latch on PHI
    L1 = schematic.pmos(0.5, L)(d=ENA, g=YN, s=PHI, b=VDD)
    L2 = schematic.pmos(0.5, L)(d=ENB, g=Y, s=PHI, b=VDD)

    # Current switches
    S1 = schematic.pmos(1.0, L)(d=Y, g=PHI, s=FNA, b=VDD)
    S2 = schematic.pmos(1.0, L)(d=YN, g=PHI, s=FNB, b=VDD)

    # Function block from PREF
    F1 = schematic.pmos(1.0, L)(d=FNA, g=AN, s=PREF, b=VDD)
    F2 = schematic.pmos(1.0, L)(d=FNB, g=A, s=PREF, b=VDD)

    # Restoring pair
    R1 = schematic.nmos(0.15, L)(d=Y, g=YN, s=VSS, b=VSS)
    R2 = schematic.nmos(0.15, L)(d=YN, g=Y, s=VSS, b=VSS)


if __name__ == "__main__":
    schematic.run(tsel_pbuf, PORTS)
