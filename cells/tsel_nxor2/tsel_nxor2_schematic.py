"""Schematic of tsel_nxor2, the TSEL N gate Y = A xor B with latch enables and a restoring pair."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

import hdl21 as h

from ecotone import schematic

PORTS = ["VDD", "VSS", "PHI", "NREF", "A", "AN", "B", "BN", "Y", "YN"]
L = 0.13

# Sizes in um
SWITCH = 0.6
FUNCTION = 0.9
ENABLE = 0.75
LATCH = 0.5
RESTORE = 0.15


@h.module
class tsel_nxor2:
    VDD, VSS, NREF = h.Ports(3)
    PHI, A, AN, B, BN = h.Inputs(5)
    Y, YN = h.Outputs(2)
    FY, FYT, FYC, FYN, FYNT, FYNC = h.Signals(6)
    ENY, ENYT, ENYC, ENYN, ENYNT, ENYNC = h.Signals(6)

    # Latch enables: a copy of the other output's function block, off exactly while this output is driven
    # Y: A with BN, or AN with B
    EA = schematic.nmos(ENABLE, L)(d=Y, g=A, s=ENYT, b=VSS)
    EBN = schematic.nmos(ENABLE, L)(d=ENYT, g=BN, s=ENY, b=VSS)
    EAN = schematic.nmos(ENABLE, L)(d=Y, g=AN, s=ENYC, b=VSS)
    EB = schematic.nmos(ENABLE, L)(d=ENYC, g=B, s=ENY, b=VSS)
    # YN: A with B, or AN with BN
    ENA = schematic.nmos(ENABLE, L)(d=YN, g=A, s=ENYNT, b=VSS)
    ENB = schematic.nmos(ENABLE, L)(d=ENYNT, g=B, s=ENYN, b=VSS)
    ENAN = schematic.nmos(ENABLE, L)(d=YN, g=AN, s=ENYNC, b=VSS)
    ENBN = schematic.nmos(ENABLE, L)(d=ENYNC, g=BN, s=ENYN, b=VSS)

    # Latch on PHI
    L1 = schematic.nmos(LATCH, L)(d=ENY, g=YN, s=PHI, b=VSS)
    L2 = schematic.nmos(LATCH, L)(d=ENYN, g=Y, s=PHI, b=VSS)

    # Current switches
    S1 = schematic.nmos(SWITCH, L)(d=Y, g=PHI, s=FY, b=VSS)
    S2 = schematic.nmos(SWITCH, L)(d=YN, g=PHI, s=FYN, b=VSS)

    # Function blocks to NREF: Y low on A xnor B, YN low on A xor B
    FA = schematic.nmos(FUNCTION, L)(d=FY, g=A, s=FYT, b=VSS)
    FB = schematic.nmos(FUNCTION, L)(d=FYT, g=B, s=NREF, b=VSS)
    FAN = schematic.nmos(FUNCTION, L)(d=FY, g=AN, s=FYC, b=VSS)
    FBN = schematic.nmos(FUNCTION, L)(d=FYC, g=BN, s=NREF, b=VSS)
    FNA = schematic.nmos(FUNCTION, L)(d=FYN, g=A, s=FYNT, b=VSS)
    FNBN = schematic.nmos(FUNCTION, L)(d=FYNT, g=BN, s=NREF, b=VSS)
    FNAN = schematic.nmos(FUNCTION, L)(d=FYN, g=AN, s=FYNC, b=VSS)
    FNB = schematic.nmos(FUNCTION, L)(d=FYNC, g=B, s=NREF, b=VSS)

    # Restoring pair
    R1 = schematic.pmos(RESTORE, L)(d=Y, g=YN, s=VDD, b=VDD)
    R2 = schematic.pmos(RESTORE, L)(d=YN, g=Y, s=VDD, b=VDD)


if __name__ == "__main__":
    schematic.run(tsel_nxor2, PORTS)
