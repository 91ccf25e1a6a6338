import re
import subprocess

import pytest

from ecotone import ROOT

DECK = ROOT / "benches" / "study" / "sdfrq_energy.sp"
STAND_INS = ROOT / "tests" / "cases" / "flops" / "energy_stand_ins.spice"
FIGURES = ("sdfrq_dr_toggle_fj", "dfrbp_toggle_fj", "sdfrq_dr_hold_fj", "dfrbp_hold_fj",
           "sdfrq_dr_clock_pin_fj", "dfrbp_clock_pin_fj")


def run(folder, params, netlist=STAND_INS):
    """The deck's figures with both flops replaced by stand-ins and no device models."""
    text = DECK.read_text()
    cells = [line for line in text.splitlines() if line.startswith(".include ../../build/extracted/")]
    assert len(cells) == 2
    for line in cells:
        text = text.replace(line + "\n", "")
    text = text.replace(".lib cornerMOSlv.lib mos_tt\n", f".include {netlist}\n.param {params}\n")
    path = folder / "deck.sp"
    path.write_text(text)
    run = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True, timeout=120)
    if run.returncode:
        raise RuntimeError(f"ngspice failed on {path}: {run.stderr[-500:]}")
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = ([-+0-9.eE]+)$", run.stdout)}


# With a current of v(D)/R the energy of a period is vdd^2/R times the time D is high in it. Periods
# open 50 ps before the data edge: rising D is high for 9.5 ns less half its 50 ps edge, falling D for
# 0.5 ns plus half of it, and held D for the whole 10 ns.
TOGGLE_NS = (9.475 + 0.525 + 9.475) / 3
HOLD_NS = 10.0


@pytest.mark.parametrize("ours, kit", [(1e6, 2e6), (2e6, 1e6)])
def test_energy_follows_data_in_both_flops(tmp_path, ours, kit):
    figures = run(tmp_path, f"s_gain={1 / ours} r_gain={1 / kit}")
    power = {"sdfrq_dr": 1.44 / ours * 1e6, "dfrbp": 1.44 / kit * 1e6}
    expected = {f"{flop}_toggle_fj": watts * TOGGLE_NS for flop, watts in power.items()}
    expected.update({f"{flop}_hold_fj": watts * HOLD_NS for flop, watts in power.items()})
    assert {name: figures.get(name) for name in expected} == pytest.approx(expected, rel=2e-3)
    assert figures["toggle_ratio"] == pytest.approx(kit / ours, rel=2e-3)


def test_constant_current_is_the_same_in_every_period(tmp_path):
    # 1 uA at 1.2 V over 10 ns is 12 fJ
    figures = run(tmp_path, "s_bias=1e-6 r_bias=2e-6")
    assert figures["sdfrq_dr_toggle_fj"] == pytest.approx(12, rel=1e-3)
    assert figures["sdfrq_dr_hold_fj"] == pytest.approx(12, rel=1e-3)
    assert figures["dfrbp_hold_fj"] == pytest.approx(24, rel=1e-3)


@pytest.mark.parametrize("ours, kit", [(1e5, 2e5), (2e5, 1e5)])
def test_clock_pin_energy(tmp_path, ours, kit):
    # a resistor on the clock pin takes vdd^2/R over the high time, 5 ns less an edge, plus a third
    # of each 50 ps edge
    high = 5e-9 - 50e-12 + 2 * 50e-12 / 3
    figures = run(tmp_path, f"s_clock={ours} r_clock={kit}")
    assert figures["sdfrq_dr_clock_pin_fj"] == pytest.approx(1.44 / ours * high * 1e15, rel=2e-3)
    assert figures["dfrbp_clock_pin_fj"] == pytest.approx(1.44 / kit * high * 1e15, rel=2e-3)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(RuntimeError, match="ngspice failed"):
        run(tmp_path, "s_bias=1e-6", tmp_path / "absent.spice")


def test_missing_cell_prints_no_figure(tmp_path):
    netlist = tmp_path / "one_cell.spice"
    text = STAND_INS.read_text()
    netlist.write_text(text[:text.index(".subckt sg13g2_dfrbp_1")])
    try:
        figures = run(tmp_path, "s_bias=1e-6", netlist)
    except RuntimeError:
        return
    assert not set(FIGURES) & set(figures)
