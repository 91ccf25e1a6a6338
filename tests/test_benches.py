import re
import subprocess

import pytest

from ecotone import ROOT

BENCHES = ROOT / "benches"
CASES = ROOT / "tests" / "cases" / "benches"


def run_deck(deck, netlist, vdd, folder):
    """Figures printed by a bench deck run on a stand-in netlist, as signoff would feed it."""
    text = deck.read_text().replace("{vdd}", str(vdd))
    title, body = text.split("\n", 1)
    path = folder / "deck.sp"
    path.write_text(f"{title}\n.include {netlist}\n{body}")
    run = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True, timeout=120)
    if run.returncode:
        raise RuntimeError(f"ngspice failed on {path}: {run.stderr[-500:]}")
    figures = dict(re.findall(r"(?m)^(\w+) = ([-+0-9.eE]+)$", run.stdout))
    return {name: float(value) for name, value in figures.items()}


def test_tap_leakage_against_hand_calculation(tmp_path):
    # 1.2 V across 1 Gohm is 1.2 nA
    figures = run_deck(BENCHES / "tap.sp", CASES / "tap_resistive.spice", 1.2, tmp_path)
    assert figures["rail_leakage_pa"] == pytest.approx(1200, rel=0.01)


def test_tap_leakage_sense_at_slow_corner(tmp_path):
    figures = run_deck(BENCHES / "tap.sp", CASES / "tap_resistive.spice", 1.08, tmp_path)
    assert figures["rail_leakage_pa"] == pytest.approx(1080, rel=0.01)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(RuntimeError, match="ngspice failed"):
        run_deck(BENCHES / "tap.sp", CASES / "absent.spice", 1.2, tmp_path)
