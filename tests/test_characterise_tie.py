import pytest

from ecotone import liberty as lib, verilog
from ecotone.characterise import config, run, tie
from ecotone.characterise.measure import MeasureError
from ecotone.characterise.ngspice import Deck, Pool

CASES = run.ROOT / "tests" / "cases" / "characterise_comb"
SETTINGS = config.read(CASES / "comb.toml")
TYPICAL = SETTINGS.corner("typ_1p20V_25C")
NETLIST = str(run.ROOT / "cells" / "ec_tiehl" / "ec_tiehl.spice")


def tiehl():
    return tie.tie_cell("ec_tiehl", SETTINGS, TYPICAL, 4.84, NETLIST)


def test_cell_from_the_netlist():
    cell = tiehl()
    assert cell.ports == ["VDD", "VSS", "HI", "LO"]
    assert cell.outputs == {"HI": True, "LO": False}


def test_unknown_tie_fails():
    with pytest.raises(config.ConfigError, match="no entry in tie.TIES"):
        tie.tie_cell("ec_tie_case", SETTINGS, TYPICAL, 1.0, NETLIST)


def test_netlist_with_other_ports_fails(tmp_path):
    path = tmp_path / "ec_tiehl.spice"
    path.write_text(".subckt ec_tiehl VDD VSS LO HI\n.ends\n")
    with pytest.raises(config.ConfigError, match="has ports VDD VSS LO HI"):
        tie.tie_cell("ec_tiehl", SETTINGS, TYPICAL, 1.0, str(path))


def test_deck_prints_the_leakage_and_both_levels():
    deck = tie.leakage_deck(tiehl(), TYPICAL, "case")
    assert "xdut vdd vss hi lo ec_tiehl" in deck.text
    assert "let leak = -1.2 * i(vvdd)" in deck.text
    assert all(f"print {name}" in deck.text for name in ("leak", "hi", "lo"))


def test_levels_just_inside_and_past_the_margin():
    cell = tiehl()
    margin = tie.SETTLED * cell.vdd
    good = {"leak": 2e-11, "hi": cell.vdd - margin + 1e-3, "lo": margin - 1e-3}
    assert tie.measured(cell, good, "case") == pytest.approx(20.0)
    with pytest.raises(MeasureError, match="HI is at 1.079 V, not tied high"):
        tie.measured(cell, {**good, "hi": cell.vdd - margin - 1e-3}, "case")
    with pytest.raises(MeasureError, match="LO is at 0.121 V, not tied low"):
        tie.measured(cell, {**good, "lo": margin + 1e-3}, "case")


def test_missing_value_fails():
    with pytest.raises(MeasureError, match="case: no leak in the output"):
        tie.measured(tiehl(), {"hi": 1.2, "lo": 0.0}, "case")


def test_job_without_a_result_fails():
    job = tie.TieJob(tiehl(), TYPICAL)
    with pytest.raises(MeasureError, match="typ_1p20V_25C.ec_tiehl.leakage has no result"):
        job.liberty_cell()


def test_liberty_and_verilog_of_the_tie():
    cell = tie.liberty_cell(tiehl(), 20.0)
    text = "\n".join(lib.cell_text(cell))
    assert 'function : "1";' in text and 'function : "0";' in text
    assert "cell_leakage_power : 20;" in text and "leakage_power ()" not in text
    group, = lib.groups(lib.parse("library (case) {\n" + text + "\n}\n"), "cell")
    model = verilog.tie_model(group)
    assert "assign HI = 1'b1;" in model and "assign LO = 1'b0;" in model
    assert "module ec_tiehl (HI, LO);" in model


def test_a_cell_with_an_input_is_no_tie():
    text = "library (case) {\n cell (case) {\n  pin (A) { direction : input; }\n" \
           "  pin (Y) { direction : output; function : \"1\"; }\n }\n}\n"
    group, = lib.groups(lib.parse(text), "cell")
    with pytest.raises(verilog.VerilogError, match="case: not a tie cell"):
        verilog.tie_model(group)


def test_leakage_against_a_transient(tmp_path):
    # The operating point's supply power against the mean over a microsecond of transient, a second simulation
    cell = tiehl()
    deck = tie.leakage_deck(cell, TYPICAL, "tie_op")
    transient = deck.text.replace(".control\nop\n", ".control\ntran 1e-9 1e-6\n").replace(
        "print leak\n", "meas tran mean avg leak from=0.5e-6 to=1e-6\nprint mean\n")
    operating, averaged = Pool(tmp_path, 1).run([deck, Deck("tie_tran", transient)])
    leakage = tie.measured(cell, operating.printed, "tie_op")
    assert leakage > 0
    assert averaged.printed["mean"] * 1e12 == pytest.approx(leakage, rel=0.05)
