import numpy as np
import pytest

from test_benches import BENCHES, CASES, figures_of, run_deck, run_ngspice, with_wrdata

DECK = BENCHES / "tsel_hold.sp"
STAND_INS = CASES / "hold_standin.spice"
PERIOD = 10e-9
CYCLES = 4
START = 2 * PERIOD

# vdd, vpref, vnref
CORNERS = {"typ": (1.2, 1.05, 0.15), "slow": (1.08, 1.0, 0.10)}

# Every instance of the deck, with its gate and the inputs at 1
GATES = {"pbuf_a0": ("pbuf", ""), "pbuf_a1": ("pbuf", "a"), "nbuf_a0": ("nbuf", ""), "nbuf_a1": ("nbuf", "a")}
for vector in range(8):
    a, b, c = (vector >> 2) & 1, (vector >> 1) & 1, vector & 1
    GATES[f"pao21_a{a}b{b}c{c}"] = ("pao21", "a" * a + "b" * b + "c" * c)
for vector in range(4):
    a, b = (vector >> 1) & 1, vector & 1
    GATES[f"nxor2_a{a}b{b}"] = ("nxor2", "a" * a + "b" * b)


def stand_in_params(values):
    return "\n".join(f".param {gate}_{name}={value}" for gate, settings in values.items()
                     for name, value in settings.items())


def hand_energy(values, vdd, vpref, vnref):
    """fJ per cycle of every stand-in instance."""
    # A conductance G across a source at V takes V^2 G T. On PHI the trapezoid gives
    # vdd^2 G T (1/4 + 2 x 1/12): the crest, then the two ramps at a third each.
    figures = {}
    for instance, (gate, ones) in GATES.items():
        settings = values[gate]
        reference = vnref if gate in ("nbuf", "nxor2") else vpref
        conductance = settings["ref_g"] + sum(settings.get(f"ref_g{name}", 0) for name in ones)
        joules = (reference ** 2 * conductance + vdd ** 2 * settings["vdd_g"]
                  + vdd ** 2 * settings["phi_g"] * 5 / 12) * PERIOD
        figures[f"{instance}_fj"] = joules * 1e15
    return figures


def only_reference(pbuf=0, nbuf=0, pao21=0, weights=(0, 0, 0), nxor2=0, nxor2_weights=(0, 0)):
    """Stand-in settings with nothing but a reference conductance on each gate."""
    values = {gate: {"ref_g": conductance, "vdd_g": 0, "phi_g": 0, "phi_c": 0}
              for gate, conductance in (("pbuf", pbuf), ("nbuf", nbuf), ("pao21", pao21), ("nxor2", nxor2))}
    values["pao21"].update(zip(("ref_ga", "ref_gb", "ref_gc"), weights))
    values["nxor2"].update(zip(("ref_ga", "ref_gb"), nxor2_weights))
    return values


MIXED = {
    "pbuf": {"ref_g": 20e-9, "ref_ga": 30e-9, "vdd_g": 5e-9, "phi_g": 8e-9, "phi_c": 2e-15},
    "nbuf": {"ref_g": 400e-9, "ref_ga": 600e-9, "vdd_g": 3e-9, "phi_g": 6e-9, "phi_c": 2e-15},
    "pao21": {"ref_g": 10e-9, "ref_ga": 20e-9, "ref_gb": 40e-9, "ref_gc": 80e-9, "vdd_g": 4e-9,
              "phi_g": 2e-9, "phi_c": 3e-15},
    "nxor2": {"ref_g": 300e-9, "ref_ga": 500e-9, "ref_gb": 700e-9, "vdd_g": 2e-9, "phi_g": 5e-9, "phi_c": 2e-15},
}


@pytest.mark.parametrize("corner", CORNERS)
def test_hold_energy_against_hand_calculation(tmp_path, corner):
    vdd, vpref, vnref = CORNERS[corner]
    figures = run_deck(DECK, STAND_INS, vdd, tmp_path, stand_in_params(MIXED), vpref, vnref)
    expected = hand_energy(MIXED, vdd, vpref, vnref)
    expected["worst_energy_fj"] = max(expected.values())
    assert figures == pytest.approx(expected, rel=0.01)


def test_capacitor_on_phi_nets_zero(tmp_path):
    # 10 fF on PHI draws 14 fJ in every rise and gives it back in the fall
    values = only_reference()
    for settings in values.values():
        settings["phi_c"] = 10e-15
    figures = run_deck(DECK, STAND_INS, 1.2, tmp_path, stand_in_params(values))
    assert len(figures) == len(GATES) + 1
    assert all(abs(value) < 0.005 for value in figures.values())


@pytest.mark.parametrize("largest, values", [
    ("pbuf_a0", only_reference(pbuf=200e-9, nbuf=2e-6, pao21=20e-9, weights=(10e-9, 20e-9, 40e-9),
                               nxor2=2e-6)),
    ("nbuf_a1", only_reference(pbuf=20e-9, nbuf=10e-6, pao21=20e-9, weights=(10e-9, 20e-9, 40e-9),
                               nxor2=2e-6)),
    ("pao21_a1b1c1", only_reference(pbuf=20e-9, nbuf=2e-6, pao21=20e-9, weights=(30e-9, 60e-9, 90e-9),
                                    nxor2=2e-6)),
    ("nxor2_a1b1", only_reference(pbuf=20e-9, nbuf=2e-6, pao21=20e-9, weights=(10e-9, 20e-9, 40e-9),
                                  nxor2=2e-6, nxor2_weights=(4e-6, 6e-6))),
])
def test_worst_is_the_largest_instance(tmp_path, largest, values):
    # pbuf_a0 is scanned first and nxor2_a1b1 last
    if largest == "pbuf_a0":
        values["pbuf"]["ref_ga"] = -100e-9
    if largest == "nbuf_a1":
        values["nbuf"]["ref_ga"] = 5e-6
    figures = run_deck(DECK, STAND_INS, 1.2, tmp_path, stand_in_params(values))
    expected = hand_energy(values, 1.2, 1.05, 0.15)
    assert max(expected, key=expected.get) == f"{largest}_fj"
    assert sorted(expected.values())[-2] < 0.9 * expected[f"{largest}_fj"]
    assert figures["worst_energy_fj"] == pytest.approx(expected[f"{largest}_fj"], rel=0.01)
    assert figures["worst_energy_fj"] == max(value for name, value in figures.items() if name != "worst_energy_fj")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(RuntimeError, match="ngspice failed"):
        run_deck(DECK, CASES / "absent.spice", 1.2, tmp_path)


@pytest.mark.parametrize("phase", ["crest", "trough"])
@pytest.mark.parametrize("gate", ["pbuf", "nbuf", "pao21", "nxor2"])
def test_wrong_output_prints_no_figure(tmp_path, gate, phase):
    output = run_ngspice(DECK, STAND_INS, 1.2, tmp_path, f".param {gate}_wrong_{phase}=1")
    assert figures_of(output) == {}
    named = {instance for instance, (kind, _) in GATES.items() if f"tsel_hold: {instance} at the {phase} reads" in output}
    assert named == {instance for instance, (kind, _) in GATES.items() if kind == gate}
    assert "tsel_hold: no figure is printed" in output


# The high output's bar is vpref - 0.1 V on P gates and vdd - 0.12 V on N gates
@pytest.mark.parametrize("gate, droop, passes", [
    ("pbuf", 0.09, True), ("pbuf", 0.11, False),
    ("pao21", 0.09, True), ("pao21", 0.11, False),
    ("nbuf", 0.11, True), ("nbuf", 0.13, False),
    ("nxor2", 0.11, True), ("nxor2", 0.13, False),
])
def test_high_output_bar(tmp_path, gate, droop, passes):
    figures = run_deck(DECK, STAND_INS, 1.2, tmp_path, f".param {gate}_droop={droop}")
    assert bool(figures) == passes


def test_figure_against_integrated_source_currents(tmp_path):
    # Write pbuf_a1's source waveforms and integrate v*i over the same cycles with numpy
    sources = [("phi", "vphi"), ("ref", "vref"), ("vdd", "vdd")]
    vectors = " ".join(f"v(xpbuf_a1.{node}) i(v.xpbuf_a1.{source})" for node, source in sources)
    deck = with_wrdata(DECK, "\nlet period = 10n", vectors, tmp_path)
    figures = run_deck(deck, STAND_INS, 1.2, tmp_path, stand_in_params(MIXED))

    table = np.loadtxt(tmp_path / "sources.txt", skiprows=1)
    time = table[:, 0]
    power = -sum(table[:, 1 + 2 * k] * table[:, 2 + 2 * k] for k in range(len(sources)))
    window = (time >= START - 1e-15) & (time <= START + CYCLES * PERIOD + 1e-15)
    integrated = np.trapezoid(power[window], time[window]) / CYCLES * 1e15

    assert figures["pbuf_a1_fj"] == pytest.approx(integrated, rel=1e-3)
    assert integrated == pytest.approx(hand_energy(MIXED, 1.2, 1.05, 0.15)["pbuf_a1_fj"], rel=0.01)
