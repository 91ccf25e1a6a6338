import importlib.util

import numpy as np
import pytest

from ecotone import ROOT
from test_benches import BENCHES, CASES, figures_of, run_deck, run_ngspice, with_wrdata

SPEC = importlib.util.spec_from_file_location("xor_data", ROOT / "benches" / "study" / "xor_data.py")
xor_data = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(xor_data)

DECK = BENCHES / "xor_energy.sp"
STAND_INS = CASES / "xor_standin.spice"
PERIOD = 1 / 280e6
EDGE = 50e-12
LOAD = 15e-15
DATA = xor_data.pairs(xor_data.SEED, xor_data.COUNT)
SETTLE, CYCLES = xor_data.SETTLE, xor_data.COUNT

# vdd, vpref, vnref
CORNERS = {"typ": (1.2, 1.05, 0.15), "slow": (1.08, 1.0, 0.10)}


def stand_in_params(**values):
    return "\n".join(f".param {name}={value}" for name, value in values.items())


def quiet(**values):
    """Stand-in settings with nothing drawn by tsel_nxor2 but what is asked for."""
    settings = {"nxor2_nref_g": 0, "nxor2_nref_gx": 0, "nxor2_vdd_g": 0, "nxor2_phi_g": 0, "nxor2_phi_c": 0}
    settings.update(values)
    return stand_in_params(**settings)


def xor_time():
    """Seconds of the window in which A xor B is 1 at tsel_nxor2's inputs."""
    # Pair k + 1 arrives 5/8 of the way into cycle k, and the comparators flip halfway up its edge
    ys = xor_data.outputs(DATA)
    switch = xor_data.APPLY * PERIOD + EDGE / 2
    return sum(ys[k] * switch + ys[k + 1] * (PERIOD - switch) for k in range(SETTLE, SETTLE + CYCLES))


def hand_tsel(vdd, vnref, nref_g=0, nref_gx=0, vdd_g=0, phi_g=0):
    """fJ per cycle by source: a conductance G across V takes V^2 G per second."""
    # On PHI the trapezoid gives vdd^2 G T (1/4 + 2 x 1/12): the crest, then the two ramps at a third each
    figures = {
        "tsel_nref_fj": vnref ** 2 * (nref_g * CYCLES * PERIOD + nref_gx * xor_time()) / CYCLES * 1e15,
        "tsel_vdd_fj": vdd ** 2 * vdd_g * PERIOD * 1e15,
        "tsel_phi_fj": vdd ** 2 * phi_g * PERIOD * 5 / 12 * 1e15,
    }
    figures["tsel_fj"] = sum(figures.values())
    return figures


def hand_static(vdd):
    """1/2 C VDD^2 per output transition, per cycle."""
    return 0.5 * LOAD * vdd ** 2 * xor_data.transitions(DATA) / CYCLES * 1e15


# The data
def test_seed_gives_one_output_transition_every_other_cycle():
    # which makes the static figure the textbook 5.4 fJ at 1.2 V
    assert xor_data.transitions(DATA) == 32
    assert hand_static(1.2) == pytest.approx(5.4)


def test_committed_deck_holds_the_generated_data():
    assert xor_data.block(xor_data.SEED, xor_data.COUNT) in DECK.read_text()


def test_same_seed_writes_same_pwl(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text(DECK.read_text())
    assert xor_data.main([str(deck), "--seed", "5", "--count", "40"]) == 0
    first = deck.read_text()
    assert xor_data.main([str(deck), "--seed", "5", "--count", "40"]) == 0
    assert deck.read_text() == first
    assert xor_data.block(5, 40) in first
    assert xor_data.block(6, 40) != xor_data.block(5, 40)


@pytest.mark.parametrize("seed", range(20))
def test_window_ends_where_it_began(seed):
    data = xor_data.pairs(seed, 17)
    ys = xor_data.outputs(data)
    assert len(data) == xor_data.SETTLE + 17 + 1
    assert ys[-1] == ys[xor_data.SETTLE]
    assert xor_data.transitions(data) % 2 == 0


@pytest.mark.parametrize("count", [0, 1, -4, 1001, 2.5, "64", True, None])
def test_bad_count_is_refused(count):
    with pytest.raises(xor_data.DataError, match="count"):
        xor_data.pairs(1, count)


@pytest.mark.parametrize("count", ["0", "1001"])
def test_bad_count_leaves_deck_alone(tmp_path, count, capsys):
    deck = tmp_path / "deck.sp"
    deck.write_text(DECK.read_text())
    assert xor_data.main([str(deck), "--count", count]) == 1
    assert deck.read_text() == DECK.read_text()
    assert "count" in capsys.readouterr().err


def test_deck_without_markers_is_refused(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text(DECK.read_text().replace(xor_data.END, "* end"))
    assert xor_data.main([str(deck)]) == 1


# The bench on stand-ins
@pytest.mark.parametrize("corner", CORNERS)
def test_static_energy_is_half_c_vdd_squared_per_transition(tmp_path, corner):
    vdd, vpref, vnref = CORNERS[corner]
    output = run_ngspice(DECK, STAND_INS, vdd, tmp_path, quiet(), vpref, vnref)
    assert "rror" not in output
    figures = figures_of(output)
    assert figures["static_transitions"] == xor_data.transitions(DATA)
    assert figures["static_fj"] == pytest.approx(hand_static(vdd), rel=0.005)
    assert figures["frequency_mhz"] == pytest.approx(280)


@pytest.mark.parametrize("corner", CORNERS)
def test_tsel_energy_against_its_three_sources(tmp_path, corner):
    vdd, vpref, vnref = CORNERS[corner]
    conductances = {"nref_g": 2e-6, "nref_gx": 6e-6, "vdd_g": 1e-6, "phi_g": 3e-6}
    params = quiet(**{f"nxor2_{name}": value for name, value in conductances.items()})
    figures = run_deck(DECK, STAND_INS, vdd, tmp_path, params, vpref, vnref)
    expected = hand_tsel(vdd, vnref, **conductances)
    assert {name: figures[name] for name in expected} == pytest.approx(expected, rel=0.01)
    assert figures["tsel_phi_fj"] == pytest.approx(figures["tsel_phi_in_fj"] - figures["tsel_phi_out_fj"], abs=1e-6)
    assert figures["tsel_fj"] == pytest.approx(figures["tsel_phi_fj"] + figures["tsel_nref_fj"] + figures["tsel_vdd_fj"],
                                               abs=1e-5)


def test_nref_share_follows_the_data(tmp_path):
    # with only nref_gx, the figure is vnref^2 G times the time A xor B is 1, about half the window
    figures = run_deck(DECK, STAND_INS, 1.2, tmp_path, quiet(nxor2_nref_gx=10e-6))
    assert figures["tsel_nref_fj"] == pytest.approx(hand_tsel(1.2, 0.15, nref_gx=10e-6)["tsel_nref_fj"], rel=0.01)
    assert 0.3 < xor_time() / (CYCLES * PERIOD) < 0.7


def test_capacitor_on_phi_goes_in_and_comes_back(tmp_path):
    # 20 fF on PHI takes 1/2 C vdd^2 = 14.4 fJ in every rise and gives it back in the fall. The samples
    # at PHI's corners carry the ramp's current one step into the flat, which nets 16 aJ per cycle here.
    figures = run_deck(DECK, STAND_INS, 1.2, tmp_path, quiet(nxor2_phi_c=20e-15))
    assert figures["tsel_phi_in_fj"] == pytest.approx(14.4, rel=0.01)
    assert figures["tsel_phi_out_fj"] == pytest.approx(14.4, rel=0.01)
    assert abs(figures["tsel_phi_fj"]) < 0.03


@pytest.mark.parametrize("vdd_g, larger", [(2e-6, True), (0.5e-6, False)])
def test_ratio_is_tsel_over_static(tmp_path, vdd_g, larger):
    figures = run_deck(DECK, STAND_INS, 1.2, tmp_path, quiet(nxor2_vdd_g=vdd_g))
    ratio = hand_tsel(1.2, 0.15, vdd_g=vdd_g)["tsel_fj"] / hand_static(1.2)
    assert (ratio > 1) == larger
    assert figures["ratio_to_static"] == pytest.approx(ratio, rel=0.01)


def test_figure_against_integrated_source_currents(tmp_path):
    # Write tsel_nxor2's source waveforms and integrate v*i over the window with numpy
    sources = [("phi", "vphi"), ("nref", "vnref"), ("vdd_tsel", "vdd_tsel")]
    vectors = " ".join(f"v({node}) i({source})" for node, source in sources)
    deck = with_wrdata(DECK, "\nlet phi_power", vectors, tmp_path)
    conductances = {"nref_g": 1e-6, "nref_gx": 3e-6, "vdd_g": 2e-6, "phi_g": 4e-6}
    figures = run_deck(deck, STAND_INS, 1.2, tmp_path, quiet(nxor2_phi_c=5e-15, **{f"nxor2_{name}": value for name, value in conductances.items()}))

    table = np.loadtxt(tmp_path / "sources.txt", skiprows=1)
    time = table[:, 0]
    window = (time >= SETTLE * PERIOD - 1e-15) & (time <= (SETTLE + CYCLES) * PERIOD + 1e-15)
    shares = [-np.trapezoid(table[window, 1 + 2 * k] * table[window, 2 + 2 * k], time[window]) / CYCLES * 1e15
              for k in range(len(sources))]
    assert [figures["tsel_phi_fj"], figures["tsel_nref_fj"], figures["tsel_vdd_fj"]] == pytest.approx(shares, rel=1e-3)
    assert figures["tsel_fj"] == pytest.approx(sum(shares), rel=1e-3)
    assert sum(shares) == pytest.approx(hand_tsel(1.2, 0.15, **conductances)["tsel_fj"], rel=0.01)


def test_other_frequency(tmp_path):
    # at 100 MHz every conductance takes 2.8 times as much per cycle, and the static XOR the same
    deck = tmp_path / "xor_energy_100.sp"
    text = DECK.read_text()
    assert text.count(".param frequency=280meg\n") == 1
    deck.write_text(text.replace(".param frequency=280meg\n", ".param frequency=100meg\n"))
    figures = run_deck(deck, STAND_INS, 1.2, tmp_path, quiet(nxor2_vdd_g=1e-6))
    assert figures["frequency_mhz"] == pytest.approx(100)
    assert figures["tsel_fj"] == pytest.approx(2.8 * hand_tsel(1.2, 0.15, vdd_g=1e-6)["tsel_fj"], rel=0.01)
    assert figures["static_fj"] == pytest.approx(hand_static(1.2), rel=0.005)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(RuntimeError, match="ngspice failed"):
        run_deck(DECK, CASES / "absent.spice", 1.2, tmp_path)


# The guard
@pytest.mark.parametrize("params, named", [
    ("nxor2_wrong_at=100n", "tsel_nxor2 in cycle"),
    ("xor2_wrong_at=100n", "sg13g2_xor2_1 in cycle"),
    ("nxor2_holds=0", "at the trough"),
    ("nxor2_droop=0.13", "at the trough"),
])
def test_wrong_output_prints_no_figure(tmp_path, params, named):
    output = run_ngspice(DECK, STAND_INS, 1.2, tmp_path, f".param {params}")
    assert figures_of(output) == {}
    assert named in output
    assert "xor_energy: no figure is printed" in output


def test_wrong_output_names_its_cycle(tmp_path):
    # 100 ns falls just before the crest reading of cycle 28 (at 100.7 ns); every later reading is wrong
    output = run_ngspice(DECK, STAND_INS, 1.2, tmp_path, ".param nxor2_wrong_at=100n")
    cycles = {int(word) for word in
              (line.split("in cycle ")[1].split()[0] for line in output.splitlines() if "tsel_nxor2 in cycle" in line)}
    assert cycles == set(range(28, SETTLE + CYCLES))
    assert "tsel_nxor2 in cycle 28 at the crest" in output
    assert "tsel_nxor2 in cycle 27" not in output
    assert "sg13g2_xor2_1 in cycle" not in output


def test_droop_inside_the_bar_passes(tmp_path):
    # the trough bar is vdd - 0.12 V; the crest has none, and reports its lowest high rail
    figures = run_deck(DECK, STAND_INS, 1.2, tmp_path, ".param nxor2_droop=0.11")
    assert "tsel_fj" in figures
    assert figures["tsel_crest_high_v"] == pytest.approx(1.09, abs=1e-3)


def test_inputs_that_differ_print_no_figure(tmp_path):
    # the static XOR's B held at 0 from the start gives the two gates different pairs
    text = DECK.read_text()
    start = text.index("vxb xb 0 pwl(")
    end = text.index(")", text.index("pwl(", start)) + 1
    deck = tmp_path / "xor_energy_apart.sp"
    deck.write_text(text[:start] + "vxb xb 0 0" + text[end:])
    output = run_ngspice(deck, STAND_INS, 1.2, tmp_path)
    assert figures_of(output) == {}
    assert "gives the two gates different inputs" in output


# The corner runs
RUNS_SPEC = importlib.util.spec_from_file_location("xor_energy_runs", ROOT / "benches" / "study" / "xor_energy_runs.py")
runs = importlib.util.module_from_spec(RUNS_SPEC)
RUNS_SPEC.loader.exec_module(runs)


def test_corner_copy_has_its_models_references_and_frequency():
    corner = runs.corners()["slow_1p08V_125C"]
    text = runs.deck_text(corner, 400)
    assert text.splitlines()[0] == DECK.read_text().splitlines()[0]
    for line in (".lib cornerMOSlv.lib mos_ss", ".temp 125", ".param vdd=1.08 vpref=1.0 vnref=0.1",
                 ".param frequency=400meg", f".include {runs.NETLIST}", f".include {runs.KIT_CELLS}"):
        assert line in text.splitlines()
    assert "280meg" not in text
