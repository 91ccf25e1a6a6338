import re
import subprocess

import pytest

from ecotone import ROOT

BENCHES = ROOT / "benches"
CASES = ROOT / "tests" / "cases" / "benches"


def run_deck(deck, netlist, vdd, folder, params=""):
    """Figures printed by a bench deck run on a stand-in netlist, as signoff would feed it."""
    text = deck.read_text()
    for name, value in (("vdd", vdd), ("vpref", 1.05), ("vnref", 0.15)):
        text = text.replace(f"{{{name}}}", str(value))
    title, body = text.split("\n", 1)
    path = folder / "deck.sp"
    path.write_text(f"{title}\n.param vdd={vdd}\n.include {netlist}\n{params}\n{body}")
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


@pytest.mark.parametrize("deck", ["tap.sp", "tsel_cascade.sp"])
def test_missing_netlist_fails(tmp_path, deck):
    with pytest.raises(RuntimeError, match="ngspice failed"):
        run_deck(BENCHES / deck, CASES / "absent.spice", 1.2, tmp_path)


# tsel_cascade: a stand-in that copies its input at once reads the next bit in every
# hold phase; over 01110111 that is wrong at 3 bits in each of the three stages
def test_cascade_counts_wrong_bits(tmp_path):
    figures = run_deck(BENCHES / "tsel_cascade.sp", CASES / "cascade_wire.spice", 1.2, tmp_path)
    assert figures["wrong_bits"] == 9


def test_cascade_ideal_stages(tmp_path):
    figures = run_deck(BENCHES / "tsel_cascade.sp", CASES / "cascade_delay.spice", 1.2, tmp_path)
    assert figures["wrong_bits"] == 0
    assert figures["worst_margin_mv"] == pytest.approx(600, abs=5)


@pytest.mark.parametrize("params", [".param true_scale=0.9", ".param complement_scale=0.9"])
def test_cascade_worst_margin_either_rail(tmp_path, params):
    # the weaker rail sets the margin; the scale compounds over three stages: 0.9^3 * 1.2 V - 0.6 V
    figures = run_deck(BENCHES / "tsel_cascade.sp", CASES / "cascade_delay.spice", 1.2, tmp_path, params)
    assert figures["wrong_bits"] == 0
    assert figures["worst_margin_mv"] == pytest.approx(274.8, abs=2)


@pytest.mark.parametrize("scale, wrong", [
    (0.5, 18),   # the first stage's true rail sits exactly at vdd/2, so every one reads wrong
    (0.79, 6),   # only the third stage falls below vdd/2 (0.79^3 * 1.2 V = 0.592 V)
    (0.80, 0),   # 0.80^3 * 1.2 V = 0.614 V
])
def test_cascade_margin_limit(tmp_path, scale, wrong):
    figures = run_deck(BENCHES / "tsel_cascade.sp", CASES / "cascade_delay.spice", 1.2, tmp_path,
                       f".param true_scale={scale}")
    assert figures["wrong_bits"] == wrong


# flop_energy study deck
ENERGY = BENCHES / "study" / "flop_energy.sp"


def test_flop_energy_against_hand_calculation(tmp_path):
    figures = run_deck(ENERGY, CASES / "flops_energy_standin.spice", 1.2, tmp_path)
    # a clock pin of C takes C V^2 per cycle from its driver; 1 Mohm takes V^2 T / R
    assert figures["cdfrq_hold_clock_fj"] == pytest.approx(2 * 1.44, rel=0.02)
    assert figures["dfrbp_hold_clock_fj"] == pytest.approx(3 * 1.44, rel=0.02)
    assert figures["cdfrq_hold_vdd_fj"] == pytest.approx(1.44 / 1e6 * 10e-9 * 1e15, rel=0.01)
    assert figures["dfrbp_toggle_vdd_fj"] == pytest.approx(14.4, rel=0.01)
    assert figures["hold_ratio"] == pytest.approx((2 * 1.44 + 14.4) / (3 * 1.44 + 14.4), rel=0.02)


def test_flop_energy_needs_q_to_toggle(tmp_path):
    figures = run_deck(ENERGY, CASES / "flops_energy_stuck.spice", 1.2, tmp_path)
    assert not any(name.endswith(("_fj", "_ratio")) for name in figures)
