"""Schematic of tsel_pao21, the TSEL P gate Y = A C + B with latch enables and a restoring pair."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

import hdl21 as h

from ecotone import schematic

PORTS = ["VDD", "VSS", "PHI", "PREF", "A", "AN", "B", "BN", "C", "CN", "Y", "YN"]
L = 0.13

# Sizes in um
SWITCH = 1.0
SINGLE = 1.0
STACKED = 1.5
ENABLE_SINGLE = 0.5
ENABLE_STACKED = 0.75
LATCH = 0.5
RESTORE = 0.15


@h.module
class tsel_pao21:
    VDD, VSS, PREF = h.Ports(3)
    PHI, A, AN, B, BN, C, CN = h.Inputs(7)
    Y, YN = h.Outputs(2)
    FY, FYA, FYN, FYNB = h.Signals(4)
    ENY, ENYB, ENYN, ENYNA = h.Signals(4)

    # Latch enables: a copy of the other output's function block, off exactly while this output is driven
    # Y: B in series with A and C in parallel, on the true rails
    EB = schematic.pmos(ENABLE_STACKED, L)(d=Y, g=B, s=ENYB, b=VDD)
    EA = schematic.pmos(ENABLE_STACKED, L)(d=ENYB, g=A, s=ENY, b=VDD)
    EC = schematic.pmos(ENABLE_STACKED, L)(d=ENYB, g=C, s=ENY, b=VDD)
    # YN: BN in parallel with AN and CN in series
    EBN = schematic.pmos(ENABLE_SINGLE, L)(d=YN, g=BN, s=ENYN, b=VDD)
    EAN = schematic.pmos(ENABLE_STACKED, L)(d=YN, g=AN, s=ENYNA, b=VDD)
    ECN = schematic.pmos(ENABLE_STACKED, L)(d=ENYNA, g=CN, s=ENYN, b=VDD)

    # Latch on PHI
    L1 = schematic.pmos(LATCH, L)(d=ENY, g=YN, s=PHI, b=VDD)
    L2 = schematic.pmos(LATCH, L)(d=ENYN, g=Y, s=PHI, b=VDD)

    # Current switches
    S1 = schematic.pmos(SWITCH, L)(d=Y, g=PHI, s=FY, b=VDD)
    S2 = schematic.pmos(SWITCH, L)(d=YN, g=PHI, s=FYN, b=VDD)

    # Function blocks from PREF: Y on A C + B from the complement rails, YN on its complement
    FBN = schematic.pmos(SINGLE, L)(d=FY, g=BN, s=PREF, b=VDD)
    FAN = schematic.pmos(STACKED, L)(d=FY, g=AN, s=FYA, b=VDD)
    FCN = schematic.pmos(STACKED, L)(d=FYA, g=CN, s=PREF, b=VDD)
    FB = schematic.pmos(STACKED, L)(d=FYN, g=B, s=FYNB, b=VDD)
    FA = schematic.pmos(STACKED, L)(d=FYNB, g=A, s=PREF, b=VDD)
    FC = schematic.pmos(STACKED, L)(d=FYNB, g=C, s=PREF, b=VDD)

    # Restoring pair
    R1 = schematic.nmos(RESTORE, L)(d=Y, g=YN, s=VSS, b=VSS)
    R2 = schematic.nmos(RESTORE, L)(d=YN, g=Y, s=VSS, b=VSS)


if __name__ == "__main__":
    schematic.run(tsel_pao21, PORTS)
