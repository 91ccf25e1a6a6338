"""Schematic of ec_cdfrq, the sense-amplifier flip-flop for a dual-rail input, with clear."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

import hdl21 as h

from ecotone import schematic

PORTS = ["VDD", "VSS", "CK", "D", "DN", "RN", "Q"]
L = 0.13

# Sizes in um
CLOCKN_N, CLOCKN_P = 0.3, 0.45
ARM_N, ARM_P = 0.2, 0.3
STROBE_N, STROBE_P = 0.4, 1.0
PRECHARGE_P = 0.4
INPUT_N, TAIL_N, SHORT_N = 0.9, 1.5, 0.15
CROSS_N, CROSS_P = 0.6, 0.3
SET_N, SET_P = 0.3, 0.45
DRIVE_N, DRIVE_P = 0.75, 1.0
KEEP_N, KEEP_P = 0.15, 0.15
TRIM_P = 0.49
CLEAR_N = 0.5


@h.module
class ec_cdfrq:
    VDD, VSS = h.Ports(2)
    CK, D, DN, RN = h.Inputs(4)
    Q = h.Output()
    CLOCKN, ARMN, ARM, ARMUP, ARMDOWN, STROBE, STROBEUP = h.Signals(7)
    SETN, RESETN, LEFT, RIGHT, TAIL, SET, RESET, QN = h.Signals(8)

    # Clock
    N1 = schematic.nmos(CLOCKN_N, L)(d=CLOCKN, g=CK, s=VSS, b=VSS)
    P1 = schematic.pmos(CLOCKN_P, L)(d=CLOCKN, g=CK, s=VDD, b=VDD)

    # Arm latch: cleared by RN, set again only while CK is low
    NA = schematic.nmos(ARM_N, L)(d=ARMN, g=RN, s=ARMDOWN, b=VSS)
    NB = schematic.nmos(ARM_N, L)(d=ARMDOWN, g=CLOCKN, s=VSS, b=VSS)
    NC = schematic.nmos(ARM_N, L)(d=ARMDOWN, g=ARM, s=VSS, b=VSS)
    PA = schematic.pmos(ARM_P, L)(d=ARMN, g=RN, s=VDD, b=VDD)
    PB = schematic.pmos(ARM_P, L)(d=ARMN, g=CLOCKN, s=ARMUP, b=VDD)
    PC = schematic.pmos(ARM_P, L)(d=ARMUP, g=ARM, s=VDD, b=VDD)
    N2 = schematic.nmos(ARM_N, L)(d=ARM, g=ARMN, s=VSS, b=VSS)
    P2 = schematic.pmos(ARM_P, L)(d=ARM, g=ARMN, s=VDD, b=VDD)

    # Strobe: CK while armed
    NS = schematic.nmos(STROBE_N, L)(d=STROBE, g=CLOCKN, s=VSS, b=VSS)
    NT = schematic.nmos(STROBE_N, L)(d=STROBE, g=ARMN, s=VSS, b=VSS)
    PS = schematic.pmos(STROBE_P, L)(d=STROBE, g=CLOCKN, s=STROBEUP, b=VDD)
    PT = schematic.pmos(STROBE_P, L)(d=STROBEUP, g=ARMN, s=VDD, b=VDD)

    # Sense amplifier
    PP = schematic.pmos(PRECHARGE_P, L)(d=SETN, g=STROBE, s=VDD, b=VDD)
    PQ = schematic.pmos(PRECHARGE_P, L)(d=RESETN, g=STROBE, s=VDD, b=VDD)
    PX = schematic.pmos(CROSS_P, L)(d=SETN, g=RESETN, s=VDD, b=VDD)
    PY = schematic.pmos(CROSS_P, L)(d=RESETN, g=SETN, s=VDD, b=VDD)
    NX = schematic.nmos(CROSS_N, L)(d=SETN, g=RESETN, s=LEFT, b=VSS)
    NY = schematic.nmos(CROSS_N, L)(d=RESETN, g=SETN, s=RIGHT, b=VSS)
    ND = schematic.nmos(INPUT_N, L)(d=LEFT, g=D, s=TAIL, b=VSS)
    NE = schematic.nmos(INPUT_N, L)(d=RIGHT, g=DN, s=TAIL, b=VSS)
    NO = schematic.nmos(SHORT_N, L)(d=LEFT, g=VDD, s=RIGHT, b=VSS)
    NF = schematic.nmos(TAIL_N, L)(d=TAIL, g=STROBE, s=VSS, b=VSS)

    # SR latch: each output is pulled up by one rail and down by the other
    N3 = schematic.nmos(SET_N, L)(d=SET, g=SETN, s=VSS, b=VSS)
    P3 = schematic.pmos(SET_P, L)(d=SET, g=SETN, s=VDD, b=VDD)
    N4 = schematic.nmos(SET_N, L)(d=RESET, g=RESETN, s=VSS, b=VSS)
    P4 = schematic.pmos(SET_P, L)(d=RESET, g=RESETN, s=VDD, b=VDD)
    PU = schematic.pmos(DRIVE_P, L)(d=Q, g=SETN, s=VDD, b=VDD)
    NU = schematic.nmos(DRIVE_N, L)(d=Q, g=RESET, s=VSS, b=VSS)
    PV = schematic.pmos(DRIVE_P, L)(d=QN, g=RESETN, s=VDD, b=VDD)
    NV = schematic.nmos(DRIVE_N, L)(d=QN, g=SET, s=VSS, b=VSS)
    PK = schematic.pmos(TRIM_P, L)(d=Q, g=QN, s=VDD, b=VDD)
    NK = schematic.nmos(KEEP_N, L)(d=Q, g=QN, s=VSS, b=VSS)
    PL = schematic.pmos(KEEP_P, L)(d=QN, g=Q, s=VDD, b=VDD)
    NL = schematic.nmos(KEEP_N, L)(d=QN, g=Q, s=VSS, b=VSS)

    # Clear: Q is held low until the sense amplifier is armed again
    NR = schematic.nmos(CLEAR_N, L)(d=Q, g=ARMN, s=VSS, b=VSS)


if __name__ == "__main__":
    schematic.run(ec_cdfrq, PORTS)
