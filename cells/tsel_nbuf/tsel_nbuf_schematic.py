"""Schematic of tsel_nbuf, the TSEL N buffer with latch enables and a restoring pair."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

import hdl21 as h

from ecotone import schematic

PORTS = ["VDD", "VSS", "PHI", "NREF", "A", "AN", "Y", "YN"]
L = 0.13


@h.module
class tsel_nbuf:
    VDD, VSS, NREF = h.Ports(3)
    PHI, A, AN = h.Inputs(3)
    Y, YN = h.Outputs(2)
    ENA, ENB, FNA, FNB = h.Signals(4)

    # Latch enables: each output's path to PHI is off while the inputs drive it low
    E1 = schematic.nmos(0.5, L)(d=Y, g=A, s=ENA, b=VSS)
    E2 = schematic.nmos(0.5, L)(d=YN, g=AN, s=ENB, b=VSS)

    # Latch on PHI
    L1 = schematic.nmos(0.5, L)(d=ENA, g=YN, s=PHI, b=VSS)
    L2 = schematic.nmos(0.5, L)(d=ENB, g=Y, s=PHI, b=VSS)

    # Current switches
    S1 = schematic.nmos(0.6, L)(d=Y, g=PHI, s=FNA, b=VSS)
    S2 = schematic.nmos(0.6, L)(d=YN, g=PHI, s=FNB, b=VSS)

    # Function block from NREF
    F1 = schematic.nmos(0.6, L)(d=FNA, g=AN, s=NREF, b=VSS)
    F2 = schematic.nmos(0.6, L)(d=FNB, g=A, s=NREF, b=VSS)

    # Restoring pair
    R1 = schematic.pmos(0.15, L)(d=Y, g=YN, s=VDD, b=VDD)
    R2 = schematic.pmos(0.15, L)(d=YN, g=Y, s=VDD, b=VDD)


if __name__ == "__main__":
    schematic.run(tsel_nbuf, PORTS)
