import json
from dataclasses import asdict

import numpy as np
import pytest

from ecotone import liberty as lib, verilog
from ecotone.characterise import comb, config, flop, run
from ecotone.characterise.measure import MeasureError
from ecotone.characterise.ngspice import RAMP, Pool, SpiceError

CASES = run.ROOT / "tests" / "cases" / "characterise_comb"
SETTINGS = config.read(CASES / "comb.toml")
TYPICAL = SETTINGS.corner("typ_1p20V_25C")
SLOW = SETTINGS.corner("slow_1p08V_125C")
STAND_INS = {
    "ec_nand2_case": {"inputs": ("A", "B"), "output": "Y", "function": "!(A & B)",
                      "slews": [0.05, 0.5], "loads": [0.002, 0.02]},
    "ec_xor2_case": {"inputs": ("A", "B"), "output": "Z", "function": "A ^ B",
                     "slews": [0.05, 0.5], "loads": [0.002, 0.02]},
}


@pytest.fixture(autouse=True)
def stand_ins(monkeypatch):
    monkeypatch.setattr(comb, "COMBS", {**comb.COMBS, **STAND_INS})


def schematic(name):
    return str(run.ROOT / "cells" / name / f"{name}.spice")


def inverter(corner=TYPICAL):
    return comb.comb_cell("ec_inv_2", SETTINGS, corner, 7.26, schematic("ec_inv_2"))


def buffer(corner=TYPICAL):
    return comb.comb_cell("ec_buf_4", SETTINGS, corner, 14.52, schematic("ec_buf_4"))


def nand():
    return comb.comb_cell("ec_nand2_case", SETTINGS, TYPICAL, 9.0, str(CASES / "ec_nand2_case.spice"))


# Cells from the table

def test_cells_from_the_table():
    cell = inverter()
    assert cell.ports == ["VDD", "VSS", "A", "Y"]
    assert cell.levels == {"A": (0.0, 1.2)}
    assert inverter(SLOW).levels == {"A": (0.0, 1.08)}
    assert cell.max_capacitance == cell.loads[-1] == 0.05
    assert buffer().max_capacitance == 0.1
    for shape in (inverter(), buffer()):
        assert shape.slews[0] == 0.02 and shape.slews[-1] == 1.5
        assert shape.loads[0] == 0.001
    assert {"ec_inv_2", "ec_buf_4"} <= set(run.CHARACTERISED)


def test_ports_follow_the_cell_entry_and_the_netlist():
    assert nand().ports == ["VDD", "VSS", "B", "A", "Y"]
    with pytest.raises(config.ConfigError, match="has ports VDD VSS A B Y, not VDD VSS B A Y"):
        comb.comb_cell("ec_nand2_case", SETTINGS, TYPICAL, 9.0, str(CASES / "ec_nand2_swapped.spice"))
    # No netlist yet: the ports are taken as configured
    assert comb.comb_cell("ec_nand2_case", SETTINGS, TYPICAL, 9.0, "nowhere.spice").ports[2:4] == ["B", "A"]


def test_cell_entry_with_other_ports_fails(monkeypatch):
    monkeypatch.setitem(comb.COMBS, "ec_xor2_case", {**STAND_INS["ec_xor2_case"], "output": "Y"})
    with pytest.raises(config.ConfigError, match="the \\[\\[cell\\]\\] ports VDD VSS A B Z are not VDD VSS A B Y"):
        comb.comb_cell("ec_xor2_case", SETTINGS, TYPICAL, 9.0, "nowhere.spice")


@pytest.mark.parametrize("change, message", [
    ({"function": "!(A & C)"}, "names C, which is no input"),
    ({"function": "A + B"}, "is not a function of its inputs"),
    ({"function": "A | !A"}, "never depends on A"),
    ({"loads": [0.0, 0.02]}, "is not a rising list of positive values"),
    ({"slews": [0.5, 0.5]}, "is not a rising list of positive values"),
])
def test_garbled_table_entry_fails(monkeypatch, change, message):
    monkeypatch.setitem(comb.COMBS, "ec_xor2_case", {**STAND_INS["ec_xor2_case"], **change})
    with pytest.raises(config.ConfigError, match=message):
        comb.comb_cell("ec_xor2_case", SETTINGS, TYPICAL, 9.0, "nowhere.spice")


def test_index_just_above_zero_is_taken(monkeypatch):
    monkeypatch.setitem(comb.COMBS, "ec_xor2_case", {**STAND_INS["ec_xor2_case"], "loads": [1e-6, 0.02]})
    assert comb.comb_cell("ec_xor2_case", SETTINGS, TYPICAL, 9.0, "nowhere.spice").loads[0] == 1e-6


def test_sense_of_each_arc():
    assert comb.sense(inverter(), "A") == "negative_unate"
    assert comb.sense(buffer(), "A") == "positive_unate"
    assert comb.sense(nand(), "B") == "negative_unate"
    xor = comb.comb_cell("ec_xor2_case", SETTINGS, TYPICAL, 9.0, "nowhere.spice")
    assert comb.sense(xor, "A") == "non_unate"
    assert comb.deciding_states(nand(), "A") == [{"B": True}]
    assert comb.deciding_states(xor, "B") == [{"A": False}, {"A": True}]


# Decks and stimulus

def test_deck_shape():
    cell = inverter()
    job = comb.CombJob(cell, TYPICAL)
    decks = job.first_decks()
    runs = len(cell.slews) * len(cell.loads)
    assert len(decks) == -(-runs // comb.DECK_RUNS) + 1
    transient = decks[0].text
    assert transient.startswith(f"* typ_1p20V_25C.ec_inv_2.arc.0\n.lib cornerMOSlv.lib mos_tt\n.temp 25\n")
    assert f'.include "{schematic("ec_inv_2")}"' in transient
    assert "xdut vdd vss a y ec_inv_2\n" in transient and "cy y 0 1f\n" in transient
    assert sum(deck.text.count("\ntran ") for deck in decks) == runs
    assert transient.count("wrdata ") == comb.DECK_RUNS
    assert "v(a) v(y) i(va) i(vvdd) i(vvss)" in transient
    leakage = decks[-1]
    assert leakage.name == "typ_1p20V_25C.ec_inv_2.leakage"
    assert leakage.text.count(".subckt state") == 2
    assert "va a 0 1.2" in leakage.text and "va a 0 0" in leakage.text
    assert "\nop\n" in leakage.text and "print out1" in leakage.text
    assert [comb.label(state) for state in job.leakage_states] == ["!A", "A"]


def test_stimulus_levels_and_edges():
    cell = inverter(SLOW)
    run_, = comb.arc_runs(cell, SLOW, "case", [(3, 2)])
    ramp = cell.slews[3] * 1e-9 * RAMP
    second = comb.FIRST + ramp + comb.WINDOW
    expected = [(0.0, 0.0), (comb.FIRST, 0.0), (comb.FIRST + ramp, 1.08), (second, 1.08), (second + ramp, 0.0)]
    np.testing.assert_allclose(run_.sources["A"], expected, rtol=1e-9, atol=1e-15)
    assert run_.loads == {"Y": pytest.approx(cell.loads[2] * 1e-12)}
    assert run_.stop == pytest.approx(second + ramp + comb.WINDOW)
    (first_rising, first_start, first_window), (second_rising, second_start, _) = run_.facts["edges"]
    assert (first_rising, second_rising) == (True, False)
    assert first_window == pytest.approx((comb.FIRST - comb.BEFORE, second - comb.BEFORE))
    assert second_start == pytest.approx(second)


def test_side_inputs_are_held_where_the_pin_decides():
    cell = nand()
    runs = comb.arc_runs(cell, TYPICAL, "case", [(0, 0)])
    assert [run_.name for run_ in runs] == ["case.arc.0.0.A.B1", "case.arc.0.0.B.A1"]
    assert runs[0].sources["B"] == [(0.0, 1.2)]


# Measurements

def _wave(cell, run_, low=0.0, high=None, delay=10e-12):
    """An ideal inverter's response to the run's input, between `low` and `high`."""
    high = cell.vdd if high is None else high
    time = np.linspace(0, run_.stop, 20001)
    points = run_.sources["A"]
    source = np.interp(time, [point[0] for point in points], [point[1] for point in points])
    response = low + (high - low) * (1 - np.interp(time - delay, time, source) / cell.vdd)
    flat = np.full_like(time, -1e-6)
    return {"time": time, "v(a)": source, "v(y)": response, "i(va)": np.zeros_like(time), "i(vvdd)": flat,
            "i(vvss)": np.zeros_like(time)}


def test_arc_figures_of_an_ideal_inverter():
    cell = inverter()
    run_, = comb.arc_runs(cell, TYPICAL, "case", [(1, 4)])
    figures = comb.arc(cell, run_, _wave(cell, run_))
    assert set(figures) == {True, False}
    delay, transition, energy, charge = figures[True]
    assert delay == pytest.approx(10e-12, abs=0.5e-12)
    assert transition == pytest.approx(cell.slews[1] * 1e-9, rel=0.01)
    # The supplies' steady draw is leakage; the rising output's load CV2 comes off
    assert energy == pytest.approx(-cell.loads[4] * 1e-12 * 1.2 ** 2)
    assert figures[False][2] == pytest.approx(0.0, abs=1e-20)
    assert charge == 0.0


def test_output_short_of_its_rail_fails():
    cell = inverter()
    run_, = comb.arc_runs(cell, TYPICAL, "case", [(1, 0)])
    margin = comb.SETTLED * cell.vdd
    comb.arc(cell, run_, _wave(cell, run_, low=margin * 0.999))
    with pytest.raises(MeasureError, match="case.arc.1.0.A rise of A: Y did not settle within the window"):
        comb.arc(cell, run_, _wave(cell, run_, low=margin * 1.001))
    comb.arc(cell, run_, _wave(cell, run_, high=cell.vdd - margin * 0.999))
    with pytest.raises(MeasureError, match="rise of A: Y was not at its rail before the edge"):
        comb.arc(cell, run_, _wave(cell, run_, high=cell.vdd - margin * 1.001))


def test_slowest_side_state_in_both_orders():
    key = ("A", 0, 0, True)
    slow, fast = (3e-10, 1e-11, 2e-15, 3e-15), (2e-10, 2e-11, 4e-15, 3e-15)
    assert comb.slowest_by_pin({key: {"B": slow, "!B": fast}}) == {"A": {(0, 0, True): slow}}
    assert comb.slowest_by_pin({key: {"B": fast, "!B": slow}}) == {"A": {(0, 0, True): slow}}
    with pytest.raises(MeasureError):
        comb.slowest_by_pin({key: {}})


def test_leakage_states_and_their_output():
    cell = inverter()
    states = comb.vectors(cell)
    printed = {"leak0": 8e-11, "out0": 1.2, "leak1": 1.6e-10, "out1": 0.0}
    assert comb.leakage(cell, states, printed, "deck") == {"!A": pytest.approx(80.0), "A": pytest.approx(160.0)}
    with pytest.raises(MeasureError, match="deck: Y is at 0.6 V with !A"):
        comb.leakage(cell, states, {**printed, "out0": 0.6}, "deck")
    with pytest.raises(MeasureError, match="deck: no out1 in the output"):
        comb.leakage(cell, states, {"leak0": 8e-11, "out0": 1.2, "leak1": 1.6e-10}, "deck")


# Missing or garbled ngspice output

def test_missing_waveform_fails(tmp_path):
    job = comb.CombJob(inverter(), TYPICAL)
    deck = job.first_decks()[0]
    pool = Pool(tmp_path, 1, program=str(CASES / "silent_ngspice"))
    with pytest.raises(SpiceError, match="ec_inv_2.arc.0: typ_1p20V_25C.ec_inv_2.arc.0.0.A was not written"):
        pool.run([deck])


def test_missing_or_garbled_leakage_output_fails(tmp_path):
    job = comb.CombJob(inverter(), TYPICAL)
    leakage = job.first_decks()[-1]
    job.take(Pool(tmp_path, 1, program=str(CASES / "silent_ngspice")).run([leakage]))
    job.runs = {}
    with pytest.raises(MeasureError, match="typ_1p20V_25C.ec_inv_2.leakage: no leak0 in the output"):
        job.liberty_cell()
    pool = Pool(tmp_path, 1, program=str(run.ROOT / "tests" / "cases" / "characterise" / "fake_ngspice"))
    with pytest.raises(SpiceError, match="unparsed value in 'leak0 = not-a-number'"):
        pool.run([leakage])


# Liberty and Verilog

def _figures(cell):
    """Made-up figures whose delay tells the slew, load and edge apart: a rising output adds 2 ps."""
    return {(i, j, rising): (1e-10 * (i + 1) + 1e-11 * j + (2e-12 if rising else 0), 5e-11, 3e-15, 4e-15)
            for i in range(len(cell.slews)) for j in range(len(cell.loads)) for rising in (True, False)}


def liberty_cell(cell):
    leakages = {comb.label(state): 100.0 + number for number, state in enumerate(comb.vectors(cell))}
    return comb.liberty_cell(cell, {pin: _figures(cell) for pin in cell.inputs},
                             {pin: 0.004 + 0.001 * number for number, pin in enumerate(cell.inputs)}, leakages)


def parsed():
    cells = [liberty_cell(cell) for cell in (inverter(), buffer(), nand())]
    text = lib.library_text("comb_typ_1p20V_25C", TYPICAL, cells, "test")
    return {cell["name"]: cell for cell in lib.groups(lib.parse(text), "cell")}, text


def _pins(cell):
    return {pin["name"]: pin for pin in lib.groups(cell, "pin")}


def test_liberty_group_of_a_stand_in():
    cells, text = parsed()
    cell = cells["ec_nand2_case"]
    assert cell["attrs"]["area"] == "9"
    assert [group["attrs"]["when"] for group in lib.groups(cell, "leakage_power")] == ["!A&!B", "!A&B", "A&!B", "A&B"]
    assert cell["attrs"]["cell_leakage_power"] == "101.5"
    pins = _pins(cell)
    assert pins["A"]["attrs"]["capacitance"] == "0.004" and pins["B"]["attrs"]["capacitance"] == "0.005"
    output = pins["Y"]["attrs"]
    assert (output["function"], output["max_capacitance"], output["direction"]) == ("!(A & B)", "0.02", "output")
    timings = lib.groups(pins["Y"], "timing")
    assert [(timing["attrs"]["related_pin"], timing["attrs"]["timing_sense"], timing["attrs"]["timing_type"])
            for timing in timings] == [(pin, "negative_unate", "combinational") for pin in ("A", "B")]
    assert [group["type"] for group in timings[0]["groups"]] == ["cell_rise", "rise_transition", "cell_fall",
                                                                  "fall_transition"]
    rise, = [group for group in timings[0]["groups"] if group["type"] == "cell_rise"]
    assert rise["name"] == "delay_2x2"
    assert lib.floats(rise["attrs"]["values"][0][1]) == pytest.approx([0.202, 0.212])
    powers = lib.groups(pins["Y"], "internal_power")
    assert [power["attrs"]["related_pin"] for power in powers] == ["A", "B"]
    assert [group["type"] for group in powers[0]["groups"]] == ["rise_power", "fall_power"]
    assert not lib.groups(pins["A"], "internal_power") and not lib.groups(cell, "latch") and not lib.groups(cell, "ff")
    assert "lu_table_template (delay_8x6)" in text and "power_lut_template (energy_8x6)" in text


def test_senses_in_the_liberty():
    cells, _ = parsed()
    for name, sense in (("ec_inv_2", "negative_unate"), ("ec_buf_4", "positive_unate")):
        timing, = lib.groups(_pins(cells[name])["Y"], "timing")
        assert timing["attrs"]["timing_sense"] == sense


def test_verilog_models():
    cells, _ = parsed()
    inverter_model = verilog.comb_model(cells["ec_inv_2"])
    assert "module ec_inv_2 (Y, A);" in inverter_model
    assert "  not (Y, A);" in inverter_model
    # The middle of eight slews and six loads: slew 0.2 ns, load 15 fF
    assert "    (A => Y) = (0.422, 0.42);" in inverter_model
    assert "  buf (Y, A);" in verilog.comb_model(cells["ec_buf_4"])
    nand_model = verilog.comb_model(cells["ec_nand2_case"])
    assert "  assign Y = !(A & B);" in nand_model
    assert "    (B => Y) = (0.102, 0.1);" in nand_model
    assert verilog.static_cell(cells["ec_inv_2"])


def test_verilog_of_a_sense_against_the_function_fails():
    cells, _ = parsed()
    timing, = lib.groups(_pins(cells["ec_inv_2"])["Y"], "timing")
    timing["attrs"]["timing_sense"] = "positive_unate"
    with pytest.raises(verilog.VerilogError, match="the arc's sense does not fit the function '!A'"):
        verilog.comb_model(cells["ec_inv_2"])


def test_verilog_writes_static_cells_by_default(tmp_path):
    _, text = parsed()
    library = tmp_path / "comb.lib"
    library.write_text(text)
    written = verilog.write(library, tmp_path)
    assert sorted(path.name for path in written) == ["ec_buf_4.v", "ec_inv_2.v", "ec_nand2_case.v"]


def test_libraries_of_cells_with_no_cell_entry(tmp_path):
    settings = config.read(CASES / "comb.toml")
    for corner in settings.corners:
        folder = tmp_path / "scratch" / corner.name
        folder.mkdir(parents=True)
        (folder / "ec_inv_2.json").write_text(json.dumps(asdict(liberty_cell(inverter(corner)))))
    paths = run.write_libraries(settings, ["ec_inv_2"], tmp_path / "scratch", tmp_path / "lib", "comb")
    assert [path.name for path in paths] == ["comb_typ_1p20V_25C.lib", "comb_slow_1p08V_125C.lib"]
    cell, = lib.groups(lib.parse(paths[1].read_text()), "cell")
    assert _pins(cell)["Y"]["attrs"]["function"] == "!A"


# Against figures by hand

# sg13_lv_nmos and sg13_lv_pmos in the kit's models: oxide thickness (toxo), overlap length (lov at pre_layout=1),
# and the drain junction's bottom and STI-side capacitance (cjorbot, cjorsti) with the subcircuit's default drain
# of w by z1 = 0.34 um
OXIDE = 3.9 * 8.854e-12
LENGTH = 0.13e-6
NMOS = {"oxide": 2.2404e-9, "overlap": 29.423e-9, "width": 2 * 0.74e-6, "bottom": 0.97636e-3, "side": 2.5279e-11}
PMOS = {"oxide": 1.9704e-9, "overlap": 25.254e-9, "width": 2 * 1.12e-6}
DRAIN = 0.34e-6


def _oxide(device):
    return OXIDE / device["oxide"]


def _overlap(device):
    return _oxide(device) * device["overlap"] * device["width"]


def test_inverter_capacitance_and_rise_power_against_hand_figures(tmp_path):
    cell = inverter()
    run_, = comb.arc_runs(cell, TYPICAL, "hand", [(0, 0)])
    deck = flop.transient_deck(cell, TYPICAL, "hand", [run_])
    result, = Pool(tmp_path, 1).run([deck])
    figures = comb.arc(cell, run_, result.waves[run_.name])

    # Input: the channel and both overlaps of each device, Cox W L plus 2 Cov
    gate = sum(_oxide(device) * device["width"] * LENGTH + 2 * _overlap(device) for device in (NMOS, PMOS))
    measured = np.mean([figures[rising][3] for rising in (True, False)])
    assert 0.5 < measured / gate < 2.0

    # Output rise from a sharp edge into 1 fF: VDD charges the NMOS drain junction, both gate-drain overlaps across
    # twice the swing, and the PMOS's source overlap and inverted channel, taken as half its gate
    junction = NMOS["bottom"] * NMOS["width"] * DRAIN + NMOS["side"] * 2 * (NMOS["width"] + 2 * DRAIN)
    charged = junction + 2 * _overlap(NMOS) + 3 * _overlap(PMOS) + 0.5 * _oxide(PMOS) * PMOS["width"] * LENGTH
    hand = charged * cell.vdd ** 2
    assert 0.5 < figures[True][2] / hand < 2.0


def test_static_decks_take_the_fine_step():
    decks = comb.CombJob(inverter(), TYPICAL).first_decks()
    transients = [line for deck in decks for line in deck.text.splitlines() if line.startswith("tran ")]
    assert transients and all(line.split()[-1] == "3e-12" for line in transients)
