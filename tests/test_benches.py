import re
import subprocess

import pytest

from ecotone import ROOT

BENCHES = ROOT / "benches"
CASES = ROOT / "tests" / "cases" / "benches"


def run_ngspice(deck, netlist, vdd, folder, params="", vpref=1.05, vnref=0.15):
    """ngspice's output for a bench deck run on a stand-in netlist, as signoff would feed it."""
    text = deck.read_text()
    for name, value in (("vdd", vdd), ("vpref", vpref), ("vnref", vnref)):
        text = text.replace(f"{{{name}}}", str(value))
    title, body = text.split("\n", 1)
    path = folder / "deck.sp"
    path.write_text(f"{title}\n.param vdd={vdd}\n.include {netlist}\n{params}\n{body}")
    run = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True, timeout=120)
    if run.returncode:
        raise RuntimeError(f"ngspice failed on {path}: {run.stderr[-500:]}")
    return run.stdout


def figures_of(output):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = ([-+0-9.eE]+)$", output)}


def run_deck(deck, netlist, vdd, folder, params="", vpref=1.05, vnref=0.15):
    """Figures printed by a bench deck run on a stand-in netlist."""
    return figures_of(run_ngspice(deck, netlist, vdd, folder, params, vpref, vnref))


def with_wrdata(deck, marker, vectors, folder):
    """A copy of a deck that writes the vectors to folder/sources.txt just before its one marker line."""
    text = deck.read_text()
    assert text.count(marker) == 1
    copy = folder / f"{deck.stem}_wrdata.sp"
    write = f"set wr_singlescale\nset wr_vecnames\nwrdata {folder / 'sources.txt'} {vectors}"
    copy.write_text(text.replace(marker, f"\n{write}{marker}"))
    return copy


def test_tap_leakage_against_hand_calculation(tmp_path):
    # 1.2 V across 1 Gohm is 1.2 nA
    figures = run_deck(BENCHES / "tap.sp", CASES / "tap_resistive.spice", 1.2, tmp_path)
    assert figures["rail_leakage_pa"] == pytest.approx(1200, rel=0.01)


def test_tap_leakage_sense_at_slow_corner(tmp_path):
    figures = run_deck(BENCHES / "tap.sp", CASES / "tap_resistive.spice", 1.08, tmp_path)
    assert figures["rail_leakage_pa"] == pytest.approx(1080, rel=0.01)


def test_fill_leakage_per_filler(tmp_path):
    # 1.2 V across 1 Tohm is 1.2 pA, across 0.5 Tohm 2.4 pA; each figure must come from its own filler
    figures = run_deck(BENCHES / "fill.sp", CASES / "fill_resistive.spice", 1.2, tmp_path)
    assert figures["fill_1_rail_leakage_pa"] == pytest.approx(1.2, rel=0.01)
    assert figures["fill_2_rail_leakage_pa"] == pytest.approx(2.4, rel=0.01)


def test_fill_leakage_of_empty_fillers(tmp_path):
    figures = run_deck(BENCHES / "fill.sp", CASES / "fill_empty.spice", 1.2, tmp_path)
    assert figures["fill_1_rail_leakage_pa"] == pytest.approx(0, abs=1e-3)
    assert figures["fill_2_rail_leakage_pa"] == pytest.approx(0, abs=1e-3)


@pytest.mark.parametrize("deck", ["tap.sp", "fill.sp", "tsel_cascade.sp"])
def test_missing_netlist_fails(tmp_path, deck):
    with pytest.raises(RuntimeError, match="ngspice failed"):
        run_deck(BENCHES / deck, CASES / "absent.spice", 1.2, tmp_path)


# tsel_cascade: a stand-in that follows its inputs at once reads a later bit in every hold
# phase, the next one in the first P and the N stage (read at k + 0.7 and k + 1.2 periods) and
# the one after in the last P stage (k + 1.7). Over 01110111 that is wrong at 3 bits in each
# stage; over tsel_pao21's 01010111 at 5, 5 and 1; in the xor cascade at 5 (A 00110101) and
# 4 (B 01100110) in the two first P stages, then 5 and 3 over 01010011: 9 + 11 + 17
def test_cascade_counts_wrong_bits(tmp_path):
    figures = run_deck(BENCHES / "tsel_cascade.sp", CASES / "cascade_wire.spice", 1.2, tmp_path)
    assert figures["wrong_bits"] == 37


def test_cascade_ideal_stages(tmp_path):
    figures = run_deck(BENCHES / "tsel_cascade.sp", CASES / "cascade_delay.spice", 1.2, tmp_path)
    assert figures["wrong_bits"] == 0
    assert figures["worst_margin_mv"] == pytest.approx(600, abs=5)


def test_cascade_catches_a_and_b_swapped(tmp_path):
    # Y = B C + A differs from A C + B at vectors 100 and 010 (bits 2 and 3), in all three stages
    figures = run_deck(BENCHES / "tsel_cascade.sp", CASES / "cascade_delay.spice", 1.2, tmp_path,
                       ".param ab_swap=1")
    assert figures["wrong_bits"] == 6


@pytest.mark.parametrize("params", [".param true_scale=0.9", ".param complement_scale=0.9"])
def test_cascade_worst_margin_either_rail(tmp_path, params):
    # the weaker rail sets the margin; the scale compounds over three stages: 0.9^3 * 1.2 V - 0.6 V
    figures = run_deck(BENCHES / "tsel_cascade.sp", CASES / "cascade_delay.spice", 1.2, tmp_path, params)
    assert figures["wrong_bits"] == 0
    assert figures["worst_margin_mv"] == pytest.approx(274.8, abs=2)


@pytest.mark.parametrize("scale, wrong", [
    # the first stage's true rail sits exactly at vdd/2, so every 1 reads wrong in every stage:
    # six of 01110111 and five of 01010111, three stages each, and four of each of A, B and
    # 01010011 in the xor cascade's four stages; there the complement of 1 xor 1, the larger
    # of two true rails at vdd/2, sits at vdd/2 too, wrong at two bits in each of the last two
    # stages: 18 + 15 + 16 + 4
    (0.5, 53),
    # only the last stage falls below vdd/2 (0.79^3 * 1.2 V = 0.592 V): 6 + 5 + 4
    (0.79, 15),
    (0.80, 0),   # 0.80^3 * 1.2 V = 0.614 V
])
def test_cascade_margin_limit(tmp_path, scale, wrong):
    figures = run_deck(BENCHES / "tsel_cascade.sp", CASES / "cascade_delay.spice", 1.2, tmp_path,
                       f".param true_scale={scale}")
    assert figures["wrong_bits"] == wrong


# flop_energy study deck
ENERGY = BENCHES / "study" / "flop_energy.sp"
STAND_INS = CASES / "flops_energy_standin.spice"
FLOPS = ("sdfrq_dr", "cdfrq", "edfsq", "dfrbp")


def stand_in_params(values):
    return "\n".join(f".param {flop}_{name}={value}" for flop, settings in values.items()
                     for name, value in settings.items())


def hand_energy(flop, leak, clock, data, vdd=1.2, vpref=1.05):
    """fJ per cycle of a stand-in flop, toggling and held, by parts."""
    # R across VDD takes V^2 T / R, and a pin of C takes C V^2 from its driver at every rise.
    # D rises four times in the eight toggling cycles; ec_cdfrq has D and DN, both at vpref.
    supply = vdd ** 2 / leak * 10e-9 * 1e15
    clocked = clock * vdd ** 2 * 1e15
    data_in = data * vpref ** 2 * 1e15 if flop == "cdfrq" else data * vdd ** 2 / 2 * 1e15
    figures = {"toggle_vdd_fj": supply, "toggle_clock_fj": clocked, "toggle_data_fj": data_in,
               "hold_vdd_fj": supply, "hold_clock_fj": clocked, "hold_data_fj": 0.0}
    figures["toggle_fj"] = supply + clocked + data_in
    figures["hold_fj"] = supply + clocked
    return {f"{flop}_{name}": value for name, value in figures.items()}


def test_flop_energy_against_hand_calculation(tmp_path):
    values = {"sdfrq_dr": {"leak": 1e6, "clock": 2e-15, "data": 1e-15},
              "cdfrq": {"leak": 2e6, "clock": 3e-15, "data": 2e-15},
              "edfsq": {"leak": 4e6, "clock": 1e-15, "data": 3e-15},
              "dfrbp": {"leak": 0.5e6, "clock": 4e-15, "data": 1.5e-15}}
    figures = run_deck(ENERGY, STAND_INS, 1.2, tmp_path, stand_in_params(values))
    expected = {}
    for flop, settings in values.items():
        expected.update(hand_energy(flop, **settings))
    zero = [name for name, value in expected.items() if value == 0]
    assert {name: figures.get(name) for name in expected if name not in zero} == pytest.approx(
        {name: value for name, value in expected.items() if name not in zero}, rel=0.01)
    assert all(abs(figures[name]) < 1e-3 for name in zero)


@pytest.mark.parametrize("ours, kit", [(1e6, 3e6), (3e6, 1e6)])
def test_flop_energy_ratio_is_ours_over_kit(tmp_path, ours, kit):
    # leak is a resistance, so the smaller one draws the larger energy
    values = {flop: {"leak": kit if flop == "dfrbp" else ours} for flop in FLOPS}
    figures = run_deck(ENERGY, STAND_INS, 1.2, tmp_path, stand_in_params(values))
    hand = {flop: hand_energy(flop, values[flop]["leak"], 1e-15, 1e-15) for flop in FLOPS}
    for flop in FLOPS[:3]:
        for window in ("toggle", "hold"):
            ratio = hand[flop][f"{flop}_{window}_fj"] / hand["dfrbp"][f"dfrbp_{window}_fj"]
            assert (ratio > 1) == (ours < kit)
            assert figures[f"{flop}_{window}_ratio"] == pytest.approx(ratio, rel=0.01)


def test_flop_energy_missing_netlist_fails(tmp_path):
    with pytest.raises(RuntimeError, match="ngspice failed"):
        run_deck(ENERGY, CASES / "absent.spice", 1.2, tmp_path)


# follow = 0 leaves a Q at 0 through the toggling cycles; set_at = 120n lifts it in the held ones
@pytest.mark.parametrize("fault", ["follow=0", "set_at=120n"])
@pytest.mark.parametrize("flop", FLOPS)
def test_flop_energy_prints_nothing_when_one_q_fails(tmp_path, flop, fault):
    figures = run_deck(ENERGY, STAND_INS, 1.2, tmp_path, f".param {flop}_{fault}")
    assert figures == {}
