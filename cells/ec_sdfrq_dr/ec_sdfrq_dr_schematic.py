"""Schematic of ec_sdfrq_dr, the scan flip-flop with clear and matched dual-rail outputs."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

import hdl21 as h

from ecotone import schematic

PORTS = ["VDD", "VSS", "CK", "D", "SI", "SE", "RN", "Q", "QN"]
L = 0.13

# Sizes in um
CLOCKN_N, CLOCKN_P = 0.5, 0.75
CLOCK_N = 1.0
CLOCK_P = 1.5
CLOCK_TRIM = 0.955
SELECT_N, SELECT_P = 0.2, 0.3
MUX_N, MUX_P = 0.6, 0.6
MASTER_N, MASTER_P = 0.6, 0.9
BUFFER_N, BUFFER_P = 0.4, 0.6
MASTER_KEEP_N, MASTER_KEEP_P = 0.15, 0.15
MASTER_CLEAR_N, MASTER_CLEAR_P = 0.6, 0.4
SLAVE_KEEP_N, SLAVE_KEEP_P = 0.15, 0.15
SLAVE_CLEAR_P = 0.4
WRITE_N, WRITE_P = 0.6, 0.8
OUT_N = 0.6
OUT_P = 1.15
CROSS_N, CROSS_P = 0.15, 0.2


@h.module
class ec_sdfrq_dr:
    VDD, VSS = h.Ports(2)
    CK, D, SI, SE, RN = h.Inputs(5)
    Q, QN = h.Outputs(2)
    CLOCKN, CLOCK, SELECTN = h.Signals(3)
    MUXUP, DATAUP, SCANUP = h.Signals(3)
    MASTERDOWN, MUXDOWN, DATADOWN, SCANDOWN = h.Signals(4)
    MASTERN, MASTER, MASTERB, MASTERKEEPUP, MASTERKEEPDOWN = h.Signals(5)
    SLAVE, SLAVEN, SLAVEUP, SLAVEDOWN, SLAVENUP, SLAVENDOWN = h.Signals(6)
    KEEPUP, KEEPDOWN, CLEARDOWN = h.Signals(3)

    # Clock and select
    N1 = schematic.nmos(CLOCKN_N, L)(d=CLOCKN, g=CK, s=VSS, b=VSS)
    P1 = schematic.pmos(CLOCKN_P, L)(d=CLOCKN, g=CK, s=VDD, b=VDD)
    N2 = schematic.nmos(CLOCK_N, L)(d=CLOCK, g=CLOCKN, s=VSS, b=VSS)
    P2 = schematic.pmos(CLOCK_P, L)(d=CLOCK, g=CLOCKN, s=VDD, b=VDD)
    N3 = schematic.nmos(SELECT_N, L)(d=SELECTN, g=SE, s=VSS, b=VSS)
    P3 = schematic.pmos(SELECT_P, L)(d=SELECTN, g=SE, s=VDD, b=VDD)

    # Trim: a gate on CLOCK, both ends on VSS, delays the rising output
    NT = schematic.nmos(CLOCK_TRIM, L)(d=VSS, g=CLOCK, s=VSS, b=VSS)

    # Scan mux into the master, open while CK is low
    PM = schematic.pmos(MUX_P, L)(d=MASTERN, g=CLOCK, s=MUXUP, b=VDD)
    PD = schematic.pmos(MUX_P, L)(d=MUXUP, g=D, s=DATAUP, b=VDD)
    PE = schematic.pmos(MUX_P, L)(d=DATAUP, g=SE, s=VDD, b=VDD)
    PS = schematic.pmos(MUX_P, L)(d=MUXUP, g=SI, s=SCANUP, b=VDD)
    PF = schematic.pmos(MUX_P, L)(d=SCANUP, g=SELECTN, s=VDD, b=VDD)
    NC = schematic.nmos(MASTER_CLEAR_N, L)(d=MASTERN, g=RN, s=MASTERDOWN, b=VSS)
    NM = schematic.nmos(MUX_N, L)(d=MASTERDOWN, g=CLOCKN, s=MUXDOWN, b=VSS)
    ND = schematic.nmos(MUX_N, L)(d=MUXDOWN, g=D, s=DATADOWN, b=VSS)
    NE = schematic.nmos(MUX_N, L)(d=DATADOWN, g=SELECTN, s=VSS, b=VSS)
    NS = schematic.nmos(MUX_N, L)(d=MUXDOWN, g=SI, s=SCANDOWN, b=VSS)
    NF = schematic.nmos(MUX_N, L)(d=SCANDOWN, g=SE, s=VSS, b=VSS)

    # Master: clocked NAND keeper with the clear
    PC = schematic.pmos(MASTER_CLEAR_P, L)(d=MASTERN, g=RN, s=VDD, b=VDD)
    PK = schematic.pmos(MASTER_KEEP_P, L)(d=MASTERN, g=CLOCKN, s=MASTERKEEPUP, b=VDD)
    PH = schematic.pmos(MASTER_KEEP_P, L)(d=MASTERKEEPUP, g=MASTER, s=VDD, b=VDD)
    NK = schematic.nmos(MASTER_KEEP_N, L)(d=MASTERDOWN, g=CLOCK, s=MASTERKEEPDOWN, b=VSS)
    NH = schematic.nmos(MASTER_KEEP_N, L)(d=MASTERKEEPDOWN, g=MASTER, s=VSS, b=VSS)
    N4 = schematic.nmos(MASTER_N, L)(d=MASTER, g=MASTERN, s=VSS, b=VSS)
    P4 = schematic.pmos(MASTER_P, L)(d=MASTER, g=MASTERN, s=VDD, b=VDD)

    # Buffer: the storage node MASTERN drives no writer
    N5 = schematic.nmos(BUFFER_N, L)(d=MASTERB, g=MASTER, s=VSS, b=VSS)
    P5 = schematic.pmos(BUFFER_P, L)(d=MASTERB, g=MASTER, s=VDD, b=VDD)

    # Slave writers, open while CK is high; both rails are driven at once
    PA = schematic.pmos(WRITE_P, L)(d=SLAVE, g=CLOCKN, s=SLAVEUP, b=VDD)
    PB = schematic.pmos(WRITE_P, L)(d=SLAVEUP, g=MASTERB, s=VDD, b=VDD)
    NA = schematic.nmos(WRITE_N, L)(d=SLAVE, g=CLOCK, s=SLAVEDOWN, b=VSS)
    NB = schematic.nmos(WRITE_N, L)(d=SLAVEDOWN, g=MASTERB, s=VSS, b=VSS)
    PW = schematic.pmos(WRITE_P, L)(d=SLAVEN, g=CLOCKN, s=SLAVENUP, b=VDD)
    PZ = schematic.pmos(WRITE_P, L)(d=SLAVENUP, g=MASTER, s=VDD, b=VDD)
    NW = schematic.nmos(WRITE_N, L)(d=SLAVEN, g=CLOCK, s=SLAVENDOWN, b=VSS)
    NZ = schematic.nmos(WRITE_N, L)(d=SLAVENDOWN, g=MASTER, s=VSS, b=VSS)

    # Slave keepers, open while CK is low, with the clear on SLAVEN
    PL = schematic.pmos(SLAVE_KEEP_P, L)(d=KEEPUP, g=CLOCK, s=VDD, b=VDD)
    PX = schematic.pmos(SLAVE_KEEP_P, L)(d=SLAVE, g=SLAVEN, s=KEEPUP, b=VDD)
    PY = schematic.pmos(SLAVE_KEEP_P, L)(d=SLAVEN, g=SLAVE, s=KEEPUP, b=VDD)
    NL = schematic.nmos(SLAVE_KEEP_N, L)(d=KEEPDOWN, g=CLOCKN, s=VSS, b=VSS)
    NX = schematic.nmos(SLAVE_KEEP_N, L)(d=SLAVE, g=SLAVEN, s=KEEPDOWN, b=VSS)
    NY = schematic.nmos(SLAVE_KEEP_N, L)(d=CLEARDOWN, g=SLAVE, s=KEEPDOWN, b=VSS)
    NR = schematic.nmos(SLAVE_KEEP_N, L)(d=SLAVEN, g=RN, s=CLEARDOWN, b=VSS)
    PR = schematic.pmos(SLAVE_CLEAR_P, L)(d=SLAVEN, g=RN, s=VDD, b=VDD)

    # Twin of PR on SLAVE, always off, so that both rails carry the same load
    PT = schematic.pmos(SLAVE_CLEAR_P, L)(d=SLAVE, g=VDD, s=VDD, b=VDD)

    # Matched outputs and their weak cross-coupled pair
    NQ = schematic.nmos(OUT_N, L)(d=Q, g=SLAVEN, s=VSS, b=VSS)
    PQ = schematic.pmos(OUT_P, L)(d=Q, g=SLAVEN, s=VDD, b=VDD)
    NN = schematic.nmos(OUT_N, L)(d=QN, g=SLAVE, s=VSS, b=VSS)
    PN = schematic.pmos(OUT_P, L)(d=QN, g=SLAVE, s=VDD, b=VDD)
    NU = schematic.nmos(CROSS_N, L)(d=Q, g=QN, s=VSS, b=VSS)
    PU = schematic.pmos(CROSS_P, L)(d=Q, g=QN, s=VDD, b=VDD)
    NV = schematic.nmos(CROSS_N, L)(d=QN, g=Q, s=VSS, b=VSS)
    PV = schematic.pmos(CROSS_P, L)(d=QN, g=Q, s=VDD, b=VDD)


if __name__ == "__main__":
    schematic.run(ec_sdfrq_dr, PORTS)
