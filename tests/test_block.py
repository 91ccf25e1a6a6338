import os
from pathlib import Path

import pytest

from ecotone import ROOT, block

CASES = ROOT / "tests" / "cases" / "block"
TECH_LEF = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "ihp-sg13g2" / "lef" / "sg13g2_tech.lef"
ROUTED_DEF = ROOT / "build" / "block" / "pipe" / "6_final.def"


@pytest.fixture(scope="module")
def tech():
    return block.read_tech(TECH_LEF.read_text(), str(TECH_LEF))


@pytest.fixture(scope="module")
def macros():
    return block.macros(sorted((ROOT / "lef").glob("*.lef")))


def design(name, tech):
    path = CASES / name
    return block.read_def(path.read_text(), tech, str(path))


# PHI fed by its port alone

def test_phi_from_port(tech, macros):
    assert block.phi_drivers(design("phi_port.def", tech), macros) == []


def test_phi_with_a_flop_output(tech, macros):
    assert block.phi_drivers(design("phi_output.def", tech), macros) == ["flop/QN (ec_sdfrq_dr) drives the PHI pins on net PHI"]


def test_phi_buffered(tech, macros):
    assert block.phi_drivers(design("phi_buffered.def", tech), macros) == [
        "flop/Q (ec_sdfrq_dr) drives the PHI pins on net phi_leaf",
        "net phi_leaf carries PHI pins but not the block's PHI port",
    ]


def test_phi_pin_open(tech, macros):
    assert block.phi_drivers(design("phi_open.def", tech), macros) == ["second (tsel_nbuf) has no net on its PHI pin"]


def test_no_phi_pin_at_all(tech, macros):
    assert block.phi_drivers(design("phi_port.def", tech), {}) != []


# Reserved Metal2 tracks

def test_wires_touching_the_tracks(tech):
    assert block.reserved_intrusions(design("track_touch.def", tech)) == []


def test_wire_5nm_onto_phi_track(tech):
    assert block.reserved_intrusions(design("track_past.def", tech)) == [
        "net a has Metal2 (2.06, 1.58, 2.26, 2.425) on the PHI track at y = 2.52"]


def test_via_pad_on_phi_track(tech):
    found = block.reserved_intrusions(design("track_via.def", tech))
    assert len(found) == 1 and "PHI track" in found[0]


def test_flipped_row_mirrors_tracks(tech):
    assert block.reserved_intrusions(design("track_own.def", tech)) == []
    found = block.reserved_intrusions(design("track_other.def", tech))
    assert len(found) == 1 and "NREF track at y = 9.24" in found[0]


# Inputs that can't be read

@pytest.mark.parametrize("name", ["cut_off.def", "unknown_via.def", "garbled_point.def"])
def test_unreadable_def(tech, name):
    with pytest.raises(block.DefError):
        design(name, tech)


def test_missing_def(tech):
    with pytest.raises(FileNotFoundError):
        design("no_such.def", tech)


def test_tech_without_vias():
    with pytest.raises(block.DefError):
        block.read_tech((ROOT / "lef" / "site.lef").read_text())


# The routed block from `make block`

@pytest.fixture(scope="module")
def routed(tech):
    if not ROUTED_DEF.exists():
        pytest.fail(f"{ROUTED_DEF.relative_to(ROOT)} is missing: run make block")
    return block.read_def(ROUTED_DEF.read_text(), tech, str(ROUTED_DEF))


def test_routed_phi_from_port_alone(routed, macros):
    assert block.phi_drivers(routed, macros) == []


def test_routed_reserved_tracks_clear(routed):
    assert routed.shapes and block.reserved_intrusions(routed) == []
