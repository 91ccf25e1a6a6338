"""Schematic of ec_edfsq, the flip-flop with a recirculating enable and an asynchronous set."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

import hdl21 as h

from ecotone import schematic

PORTS = ["VDD", "VSS", "CK", "D", "DE", "SN", "Q"]
L = 0.13

# Sizes in um
CLOCKN_N, CLOCKN_P = 0.4, 0.6
CLOCK_N = 1.0
CLOCK_P = 1.5
CLOCK_TRIM = 1.345
ENABLE_N, ENABLE_P = 0.2, 0.3
MUX_N, MUX_P = 0.6, 0.6
MASTER_N, MASTER_P = 0.8, 0.9
MASTER_SET_P = 0.4
BUFFER_N, BUFFER_P = 0.4, 0.6
MASTER_KEEP_N, MASTER_KEEP_P = 0.15, 0.15
SLAVE_KEEP_N, SLAVE_KEEP_P = 0.15, 0.15
SLAVE_SET_P = 0.4
WRITE_N, WRITE_P = 0.6, 0.8
OUT_N = 0.6
OUT_P = 1.4


@h.module
class ec_edfsq:
    VDD, VSS = h.Ports(2)
    CK, D, DE, SN = h.Inputs(4)
    Q = h.Output()
    CLOCKN, CLOCK, ENABLEN = h.Signals(3)
    MUXUP, DATAUP, HOLDUP = h.Signals(3)
    MUXDOWN, DATADOWN, HOLDDOWN = h.Signals(3)
    MASTERN, MASTER, MASTERB, MASTERKEEPUP, MASTERKEEPDOWN, MASTERSET = h.Signals(6)
    SLAVE, SLAVEN, SLAVEUP, SLAVEDOWN, SLAVENUP, SLAVENDOWN = h.Signals(6)
    KEEPUP, KEEPDOWN, SETDOWN = h.Signals(3)

    # Clock and enable
    N1 = schematic.nmos(CLOCKN_N, L)(d=CLOCKN, g=CK, s=VSS, b=VSS)
    P1 = schematic.pmos(CLOCKN_P, L)(d=CLOCKN, g=CK, s=VDD, b=VDD)
    N2 = schematic.nmos(CLOCK_N, L)(d=CLOCK, g=CLOCKN, s=VSS, b=VSS)
    P2 = schematic.pmos(CLOCK_P, L)(d=CLOCK, g=CLOCKN, s=VDD, b=VDD)
    N3 = schematic.nmos(ENABLE_N, L)(d=ENABLEN, g=DE, s=VSS, b=VSS)
    P3 = schematic.pmos(ENABLE_P, L)(d=ENABLEN, g=DE, s=VDD, b=VDD)

    # Trim: a gate on CLOCK, both ends on VSS, delays the rising output
    NT = schematic.nmos(CLOCK_TRIM, L)(d=VSS, g=CLOCK, s=VSS, b=VSS)

    # Enable mux into the master, open while CK is low: D while DE is 1, SLAVE (the stored Q) while DE is 0
    PM = schematic.pmos(MUX_P, L)(d=MASTERN, g=CLOCK, s=MUXUP, b=VDD)
    PD = schematic.pmos(MUX_P, L)(d=MUXUP, g=D, s=DATAUP, b=VDD)
    PE = schematic.pmos(MUX_P, L)(d=DATAUP, g=ENABLEN, s=VDD, b=VDD)
    PH = schematic.pmos(MUX_P, L)(d=MUXUP, g=SLAVE, s=HOLDUP, b=VDD)
    PF = schematic.pmos(MUX_P, L)(d=HOLDUP, g=DE, s=VDD, b=VDD)
    NM = schematic.nmos(MUX_N, L)(d=MASTERN, g=CLOCKN, s=MUXDOWN, b=VSS)
    ND = schematic.nmos(MUX_N, L)(d=MUXDOWN, g=D, s=DATADOWN, b=VSS)
    NE = schematic.nmos(MUX_N, L)(d=DATADOWN, g=DE, s=VSS, b=VSS)
    NH = schematic.nmos(MUX_N, L)(d=MUXDOWN, g=SLAVE, s=HOLDDOWN, b=VSS)
    NF = schematic.nmos(MUX_N, L)(d=HOLDDOWN, g=ENABLEN, s=VSS, b=VSS)

    # Master: clocked keeper on MASTERN, and a NAND with SN that sets MASTER
    PK = schematic.pmos(MASTER_KEEP_P, L)(d=MASTERN, g=CLOCKN, s=MASTERKEEPUP, b=VDD)
    PJ = schematic.pmos(MASTER_KEEP_P, L)(d=MASTERKEEPUP, g=MASTER, s=VDD, b=VDD)
    NK = schematic.nmos(MASTER_KEEP_N, L)(d=MASTERN, g=CLOCK, s=MASTERKEEPDOWN, b=VSS)
    NJ = schematic.nmos(MASTER_KEEP_N, L)(d=MASTERKEEPDOWN, g=MASTER, s=VSS, b=VSS)
    P4 = schematic.pmos(MASTER_P, L)(d=MASTER, g=MASTERN, s=VDD, b=VDD)
    PS = schematic.pmos(MASTER_SET_P, L)(d=MASTER, g=SN, s=VDD, b=VDD)
    N4 = schematic.nmos(MASTER_N, L)(d=MASTER, g=MASTERN, s=MASTERSET, b=VSS)
    NS = schematic.nmos(MASTER_N, L)(d=MASTERSET, g=SN, s=VSS, b=VSS)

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

    # Slave keepers, open while CK is low, with the set on SLAVE
    PL = schematic.pmos(SLAVE_KEEP_P, L)(d=KEEPUP, g=CLOCK, s=VDD, b=VDD)
    PX = schematic.pmos(SLAVE_KEEP_P, L)(d=SLAVE, g=SLAVEN, s=KEEPUP, b=VDD)
    PY = schematic.pmos(SLAVE_KEEP_P, L)(d=SLAVEN, g=SLAVE, s=KEEPUP, b=VDD)
    NL = schematic.nmos(SLAVE_KEEP_N, L)(d=KEEPDOWN, g=CLOCKN, s=VSS, b=VSS)
    NX = schematic.nmos(SLAVE_KEEP_N, L)(d=SETDOWN, g=SLAVEN, s=KEEPDOWN, b=VSS)
    NR = schematic.nmos(SLAVE_KEEP_N, L)(d=SLAVE, g=SN, s=SETDOWN, b=VSS)
    NY = schematic.nmos(SLAVE_KEEP_N, L)(d=SLAVEN, g=SLAVE, s=KEEPDOWN, b=VSS)
    PR = schematic.pmos(SLAVE_SET_P, L)(d=SLAVE, g=SN, s=VDD, b=VDD)

    # Output
    NQ = schematic.nmos(OUT_N, L)(d=Q, g=SLAVEN, s=VSS, b=VSS)
    PQ = schematic.pmos(OUT_P, L)(d=Q, g=SLAVEN, s=VDD, b=VDD)


if __name__ == "__main__":
    schematic.run(ec_edfsq, PORTS)
