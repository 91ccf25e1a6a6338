"""Schematic of ec_tiehl, the tie cell with a high and a low output."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

import hdl21 as h

from ecotone import schematic

PORTS = ["VDD", "VSS", "HI", "LO"]
L = 0.13


@h.module
class ec_tiehl:
    VDD, VSS = h.Ports(2)
    HI, LO = h.Outputs(2)

    # Each output drives the other device's gate, so no gate sits on a rail. Off-state leakage pulls HI up and
    # LO down from any start, and the pair then holds them.
    PH = schematic.pmos(0.6, L)(d=HI, g=LO, s=VDD, b=VDD)
    NL = schematic.nmos(0.42, L)(d=LO, g=HI, s=VSS, b=VSS)


if __name__ == "__main__":
    schematic.run(ec_tiehl, PORTS)
