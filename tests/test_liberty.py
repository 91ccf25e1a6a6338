import json

import pytest

from ecotone import ROOT, liberty as lib, verilog
from ecotone.characterise import config, latch, measure, run

SETTINGS = config.read()
TYPICAL = SETTINGS.corner("typ_1p20V_25C")
NETLISTS = ROOT / "build" / "extracted"


def p_cell():
    return latch.tsel_cell("tsel_pbuf", SETTINGS, TYPICAL, 24.192, str(NETLISTS / "tsel_pbuf.spice"))


def n_cell():
    return latch.tsel_cell("tsel_nbuf", SETTINGS, TYPICAL, 24.192, str(NETLISTS / "tsel_nbuf.spice"))


def pao21_cell():
    return latch.tsel_cell("tsel_pao21", SETTINGS, TYPICAL, 30.0, "tsel_pao21.spice")


def _figures(index):
    """Made-up arcs whose delay tells the slew, load and edge apart: Y's rise and YN's fall add 1 ps."""
    return {(i, j, rising, output): (1e-10 * (i + 1) + 1e-11 * j + (1e-12 if rising == (output == "Y") else 0),
                                     2e-10, 1e-14)
            for i in range(len(index)) for j in range(len(latch.LOADS)) for rising in (True, False)
            for output in ("Y", "YN")}


def _constraints(cell):
    """Made-up constraints that grow by 10 ps a load step."""
    table = {(i, j, k, rising): (2e-10 if rising else 1e-10) + 1e-11 * k for i in range(len(latch.CLOCK_SLEWS))
             for j in range(len(latch.CONSTRAINT_DATA_SLEWS)) for k in range(len(latch.LOADS))
             for rising in (True, False)}
    return {kind: {pin: {key: value * (1 if kind == "setup" else -1) for key, value in table.items()}
                   for pin in cell.pairs} for kind in ("setup", "hold")}


def liberty_cell(cell):
    passive = {pin: {slew: {True: 1e-16, False: 2e-16} for slew in range(3)} for pin in (cell.clock, *cell.pairs)}
    capacitances = {pin: 0.003 for pin in cell.inputs}
    leakages = {"!PHI&A&!AN": 18.0, "PHI&A&!AN&IQ": 88.0}
    return latch.liberty_cell(cell, {pin: _figures(latch.DATA_SLEWS) for pin in cell.pairs},
                              _figures(latch.CLOCK_SLEWS), _constraints(cell), capacitances, leakages, passive)


def parsed(cells):
    text = lib.library_text(run.library_name(TYPICAL), TYPICAL, cells, "test", {"PREF": 1.05, "NREF": 0.15})
    return {cell["name"]: cell for cell in lib.groups(lib.parse(text), "cell")}, text


def _pins(cell):
    return {pin["name"]: pin for pin in lib.groups(cell, "pin")}


def test_latch_groups():
    cells, _ = parsed([liberty_cell(p_cell()), liberty_cell(n_cell())])
    for name, enable, opening, closing in (("tsel_pbuf", "!PHI", "falling_edge", "rising"),
                                           ("tsel_nbuf", "PHI", "rising_edge", "falling")):
        cell = cells[name]
        latch_group, = lib.groups(cell, "latch")
        assert latch_group["name"] == "IQ, IQN"
        assert latch_group["attrs"] == {"enable": enable, "data_in": "A & !AN"}
        pins = _pins(cell)
        assert pins["Y"]["attrs"]["function"] == "IQ"
        assert pins["YN"]["attrs"]["function"] == "IQN"
        assert pins["PHI"]["attrs"]["clock"] == "true"
        for output in ("Y", "YN"):
            arcs = {(timing["attrs"]["related_pin"], timing["attrs"]["timing_type"])
                    for timing in lib.groups(pins[output], "timing")}
            assert arcs == {("A", "combinational"), ("AN", "combinational"), ("PHI", opening)}
        for data in ("A", "AN"):
            checks = {timing["attrs"]["timing_type"] for timing in lib.groups(pins[data], "timing")}
            assert checks == {f"setup_{closing}", f"hold_{closing}"}


def test_senses_and_edges():
    cells, _ = parsed([liberty_cell(p_cell())])
    pins = _pins(cells["tsel_pbuf"])
    senses = {(output, timing["attrs"]["related_pin"]): timing["attrs"]["timing_sense"]
              for output in ("Y", "YN") for timing in lib.groups(pins[output], "timing")}
    assert senses == {("Y", "A"): "positive_unate", ("Y", "AN"): "negative_unate", ("Y", "PHI"): "non_unate",
                      ("YN", "A"): "negative_unate", ("YN", "AN"): "positive_unate", ("YN", "PHI"): "non_unate"}
    # Y rises with A, YN falls with it: the made-up rising edge adds 1 ps
    timing, = [group for group in lib.groups(pins["YN"], "timing") if group["attrs"]["related_pin"] == "A"]
    fall, = [table for table in timing["groups"] if table["type"] == "cell_fall"]
    assert lib.floats(fall["attrs"]["values"][0][0])[0] == pytest.approx(0.101)
    # AN's rise is A's fall: the setup of a rising A is twice that of a falling one
    setup, = [group for group in lib.groups(pins["AN"], "timing") if group["attrs"]["timing_type"] == "setup_rising"]
    rise, = [table for table in setup["groups"] if table["type"] == "rise_constraint"]
    assert lib.floats(rise["attrs"]["values"][0][0]) == pytest.approx([0.1, 0.11, 0.12])
    # indexed on the load of Y, which YN carries alike
    assert setup["attrs"]["related_output_pin"] == "Y"
    assert lib.floats(rise["attrs"]["index_3"][0][0]) == latch.LOADS
    assert len(rise["attrs"]["values"][0]) == len(latch.CLOCK_SLEWS) * len(latch.CONSTRAINT_DATA_SLEWS)


def test_three_index_table_rows():
    table = lib.Table("loaded_constraint", [1, 2], [0.1, 0.5], [[[1, 2, 3], [4, 5, 6]], [[7, 8, 9], [10, 11, 12]]],
                      [0.003, 0.01, 0.03])
    assert table.template() == "loaded_constraint_2x2x3"
    assert table.rows() == [[1, 2, 3], [4, 5, 6], [7, 8, 9], [10, 11, 12]]
    short = lib.Table("loaded_constraint", [1, 2], [0.1, 0.5], [[[1, 2, 3], [4, 5]], [[7, 8, 9], [10, 11, 12]]],
                      [0.003, 0.01, 0.03])
    with pytest.raises(lib.LibertyError, match="values do not fit the index"):
        short.rows()
    with pytest.raises(lib.LibertyError, match="a loaded_constraint table takes 3 indices"):
        lib.Table("loaded_constraint", [1, 2], [0.1, 0.5], [[1, 2], [3, 4]]).template()


def test_groups_of_a_three_input_gate():
    cells, _ = parsed([liberty_cell(pao21_cell())])
    cell = cells["tsel_pao21"]
    latch_group, = lib.groups(cell, "latch")
    assert latch_group["attrs"] == {"enable": "!PHI", "data_in": "(A & C) | B"}
    pins = _pins(cell)
    assert list(pins) == ["PHI", "A", "AN", "B", "BN", "C", "CN", "Y", "YN"]
    for output, positive in (("Y", True), ("YN", False)):
        senses = {timing["attrs"]["related_pin"]: timing["attrs"]["timing_sense"]
                  for timing in lib.groups(pins[output], "timing")}
        assert senses == {pin: "positive_unate" if (pin.endswith("N") != positive) else "negative_unate"
                          for pin in ("A", "AN", "B", "BN", "C", "CN")} | {"PHI": "non_unate"}
    for pin in ("A", "AN", "B", "BN", "C", "CN"):
        checks = {timing["attrs"]["timing_type"] for timing in lib.groups(pins[pin], "timing")}
        assert checks == {"setup_rising", "hold_rising"}


def test_verilog_of_a_three_input_gate(tmp_path):
    _, text = parsed([liberty_cell(pao21_cell())])
    path = tmp_path / "gate.lib"
    path.write_text(text)
    model = verilog.write(path, tmp_path)[0].read_text()
    assert "module tsel_pao21 (Y, YN, A, AN, B, BN, C, CN, PHI);" in model
    assert "  always @(PHI or A or B or C)\n    if (!PHI)\n      state = (A & C) | B;\n" in model
    assert "(negedge PHI => (Y +: ((A & C) | B))) = (0.211, 0.21);" in model
    assert "(negedge PHI => (YN -: ((A & C) | B)))" in model
    assert "(BN => Y) = (0.211, 0.21);" in model
    # the greatest over the loads: setup grows with them, hold falls
    assert all(f"$setuphold(posedge PHI, {pin}, 0.22, -0.1);" in model for pin in ("A", "AN", "B", "BN", "C", "CN"))


def test_verilog_of_a_foreign_data_in_fails():
    with pytest.raises(verilog.VerilogError, match="uses an operator the model does not take"):
        verilog.state_expression("A + B", ["A", "B"], "gate")
    with pytest.raises(verilog.VerilogError, match="names D, which is no input"):
        verilog.state_expression("A & D", ["A", "B"], "gate")
    assert verilog.state_expression("A & !AN", ["A", "AN"], "gate") == "A"
    assert verilog.state_expression("A & !AN | B", ["A", "AN", "B"], "gate") == "A & !AN | B"


def test_reference_pins_and_voltages():
    cells, text = parsed([liberty_cell(p_cell()), liberty_cell(n_cell())])
    assert "voltage_map (PREF, 1.05);" in text
    assert "voltage_map (NREF, 0.15);" in text
    assert "nom_voltage : 1.2;" in text and "nom_temperature : 25;" in text
    pbuf, nbuf = _pins(cells["tsel_pbuf"]), _pins(cells["tsel_nbuf"])
    assert pbuf["Y"]["attrs"]["related_power_pin"] == "PREF"
    assert nbuf["Y"]["attrs"]["related_ground_pin"] == "NREF"
    pg = {group["name"]: group["attrs"]["pg_type"] for group in lib.groups(cells["tsel_nbuf"], "pg_pin")}
    assert pg == {"VDD": "primary_power", "VSS": "primary_ground", "NREF": "primary_ground"}


def test_values_that_do_not_fit_the_index_fail():
    table = lib.Table("delay", [1.0, 1.5], [0.003, 0.01], [[1.0, 2.0]])
    with pytest.raises(lib.LibertyError, match="values do not fit the index"):
        table.rows()


def test_cell_cache_round_trip():
    cell = liberty_cell(p_cell())
    again = run.cell_from_dict(json.loads(json.dumps(__import__("dataclasses").asdict(cell))))
    assert lib.cell_text(again) == lib.cell_text(cell)


# The committed views

def _committed(corner):
    return lib.parse((ROOT / "lib" / f"{run.library_name(corner)}.lib").read_text())


def test_phi_transition_index_against_a_hand_calculation():
    # PHI at 100 MHz: each edge is T/4 = 2.5 ns, and 20% to 80% of it is 0.6 x 2.5 = 1.5 ns
    period = 1 / 100e6
    by_hand = 0.6 * period / 4 * 1e9
    cell, = [cell for cell in lib.groups(_committed(TYPICAL), "cell") if cell["name"] == "tsel_pbuf"]
    timing, = [group for group in lib.groups(_pins(cell)["Y"], "timing") if group["attrs"]["related_pin"] == "PHI"]
    table, = [table for table in timing["groups"] if table["type"] == "cell_rise"]
    index = lib.floats(table["attrs"]["index_1"][0][0])
    assert min(abs(value - by_hand) for value in index) < 0.01 * by_hand
    # and the decks drive PHI for that index over a full T/4
    runs = latch.enable_arc_runs(p_cell(), TYPICAL, "case")
    nearest = index.index(min(index, key=lambda value: abs(value - by_hand)))
    clock_ramp = [item for item in runs if item.facts["slew"] == nearest][0].sources["PHI"]
    start, end = clock_ramp[-2][0], clock_ramp[-1][0]
    assert end - start == pytest.approx(period / 4, rel=0.01)
    time = [0.0, start, end, end + 1e-9]
    levels = [clock_ramp[-2][1], clock_ramp[-2][1], clock_ramp[-1][1], clock_ramp[-1][1]]
    assert measure.transition(time, levels, (0.0, TYPICAL.vdd), False) * 1e9 == pytest.approx(by_hand, rel=0.01)


def test_committed_libraries_name_their_corner():
    for corner in SETTINGS.corners:
        tree = _committed(corner)
        assert tree["name"] == f"ecotone_{corner.name}"
        assert float(tree["attrs"]["nom_voltage"]) == corner.vdd
        assert float(tree["attrs"]["nom_temperature"]) == corner.temp


def test_verilog_is_generated_from_the_typical_library(tmp_path):
    written = verilog.write(ROOT / "lib" / "ecotone_typ_1p20V_25C.lib", tmp_path)
    for path in written:
        assert path.read_text() == (ROOT / "verilog" / path.name).read_text()
    text = (tmp_path / "tsel_pbuf.v").read_text()
    assert text.startswith("// Generated by python -m ecotone.verilog")
    assert "if (!PHI)" in text and "(negedge PHI => (Y +: A))" in text
    assert "if (PHI)" in (tmp_path / "tsel_nbuf.v").read_text()


def test_power_tables_use_the_power_axis_names():
    # OpenSTA's power analysis takes only these two axes in internal power tables
    for kind in ("energy", "passive"):
        assert lib.VARIABLES[kind][0] == "input_transition_time"
    assert lib.VARIABLES["energy"][1] == "total_output_net_capacitance"
