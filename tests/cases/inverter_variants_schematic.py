"""Test inverters with one variant each, named before the output: VARIANT [OUTPUT]."""
import io
import sys
from decimal import Decimal
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

import hdl21 as h
import ihp_hdl21
from hdl21.prefix import MILLI, NANO

from ecotone import schematic

PORTS = ["A", "Y", "VDD", "VSS"]


def kit_nmos(**params):
    return schematic.DEVICES[schematic.NMOS](ihp_hdl21.IhpMosParams(**params))


def kit_pmos(**params):
    return schematic.DEVICES[schematic.PMOS](ihp_hdl21.IhpMosParams(**params))


# Devices per variant
NMOS = {
    "bare-width": lambda: kit_nmos(w=0.74, l=130 * NANO),
    "literal-length": lambda: kit_nmos(w=740 * NANO, l=h.Literal("lmin")),
    "milli-width": lambda: kit_nmos(w=Decimal("0.00074") * MILLI, l=130 * NANO),
    "garbled-width": lambda: schematic.nmos("0.7x4", 0.13),
    "short-length": lambda: schematic.nmos(0.74, 0.125),
    "off-grid-length": lambda: schematic.nmos(0.74, 0.132),
    "narrow-finger": lambda: schematic.nmos(0.29, 0.13, ng=2),
    "off-grid-finger": lambda: schematic.nmos(1.49, 0.13, ng=4),
    "float-noise": lambda: schematic.nmos(0.1 + 0.2, 0.13),
    "zero-fingers": lambda: schematic.nmos(0.74, 0.13, ng=0),
    "fractional-multiplier": lambda: schematic.nmos(0.74, 0.13, m=1.5),
    "edge": lambda: kit_nmos(w=300 * NANO, l=130 * NANO, ng=2),
}
PMOS = {
    "edge": lambda: schematic.pmos(0.15, 0.135),
}
ORDERS = {
    "missing-port": ["Y", "VDD", "VSS"],
    "unknown-port": ["A", "B", "Y", "VDD", "VSS"],
    "duplicate-port": ["A", "Y", "Y", "VDD", "VSS"],
    "no-ports": [],
    "string-ports": "A Y VDD VSS",
    "bus-port": ["A", "Y", "VDD", "VSS", "EN"],
}

# Lines that Hdl21's netlister did not write
EDITS = {
    "unquoted-size": ("w='0.74u'", "w=0.74u"),
    "stray-line": (".ENDS", "R1 Y VSS 1k\n.ENDS"),
    "leading-continuation": ("* Anonymous", "+ Y\n* Anonymous"),
    "subckt-parameter": ("+ A Y VDD VSS \n", "+ A Y VDD VSS \n+ scale=1 \n"),
    "renamed-port": ("+ A Y VDD VSS \n", "+ A Z VDD VSS \n"),
    "three-terminals": ("+ Y A VSS VSS \n", "+ Y A VSS \n"),
    "extra-parameter": ("m='1'", "m='1' trise='0'"),
}


def build(variant):
    nmos = NMOS.get(variant, lambda: schematic.nmos(0.74, 0.13))()
    pmos = PMOS.get(variant, lambda: schematic.pmos(1.12, 0.13))()

    @h.module
    class inverter:
        A, Y, VDD, VSS = h.Ports(4)
        if variant == "bus-port":
            EN = h.Port(width=2)
        if variant == "generic-mos":
            N = h.Mos(tp=h.MosType.NMOS)(d=Y, g=A, s=VSS, b=VSS)
        else:
            N = nmos(d=Y, g=A, s=VSS, b=VSS)
        P = pmos(d=Y, g=A, s=VDD, b=VSS if variant == "pmos-bulk-on-vss" else VDD)

    if variant != "nested":
        return inverter
    stage = inverter
    stage.name = "stage"

    @h.module
    class inverter:
        A, Y, VDD, VSS = h.Ports(4)
        middle = h.Signal()
        first = stage(A=A, Y=middle, VDD=VDD, VSS=VSS)
        second = stage(A=middle, Y=Y, VDD=VDD, VSS=VSS)

    return inverter


def edit_netlist(old, new):
    netlist = h.netlist

    def edited(module, destination, **options):
        buffer = io.StringIO()
        netlist(module, buffer, **options)
        destination.write(buffer.getvalue().replace(old, new))

    h.netlist = edited


if __name__ == "__main__":
    variant = sys.argv.pop(1)
    if variant not in {"plain", "pmos-bulk-on-vss", "generic-mos", "nested",
                       *NMOS, *PMOS, *ORDERS, *EDITS}:
        sys.exit(f"unknown variant {variant}")
    if variant in EDITS:
        edit_netlist(*EDITS[variant])
    schematic.run(build(variant), ORDERS.get(variant, PORTS))
