import importlib.util
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from ecotone import ROOT

SCRIPT = ROOT / "benches" / "tsel_loaded.py"
CASES = ROOT / "tests" / "cases" / "tsel_loaded"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT = f"{PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice"

spec = importlib.util.spec_from_file_location("tsel_loaded", SCRIPT)
loaded = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loaded)


def corner(**changes):
    values = {"name": "typ_1p20V_25C", "vdd": 1.2, "vpref": 1.05, "vnref": 0.15, "temperature": 25,
              "header": Path("header.spice"), "netlist": CASES / "ports.spice", **changes}
    return loaded.Corner(**values)


@pytest.fixture(scope="module")
def library():
    return loaded.read_library(CASES / "tables.lib")


def timing(library, pin, kind):
    return loaded.timing_group(loaded.pin_group(loaded.cell_group(library, "tsel_pbuf"), pin), "PHI", kind)


# Liberty lookup
@pytest.mark.parametrize("slew, load, value", [
    (1.0, 0.01, 0.64),
    (1.5, 0.02, 0.94),
    (1.5, 0.0027, 0.594),
    (1.5, 0.04, 1.34),
    (3.0, 0.003, 0.9),
])
def test_delay_table_by_hand(library, slew, load, value):
    point = {"input_net_transition": slew, "total_output_net_capacitance": load}
    assert loaded.lookup(library, timing(library, "Y", "falling"), "cell_rise", point) == pytest.approx(value)


def test_own_index_over_template(library):
    point = {"input_net_transition": 2.0, "total_output_net_capacitance": 0.003}
    assert loaded.lookup(library, timing(library, "Y", "falling"), "cell_fall", point) == pytest.approx(0.7)


def test_three_axes_by_name(library):
    point = {"related_pin_transition": 1.5, "constrained_pin_transition": 0.05,
             "related_out_total_output_net_capacitance": 0.01}
    value = loaded.lookup(library, timing(library, "A", "setup_rising"), "rise_constraint", point)
    assert value == pytest.approx(1 + 10 * 0.01 + 0.5 * 0.05 + 0.3 * 1.5)


def test_two_axes_swapped_by_name(library):
    point = {"related_pin_transition": 1.5, "constrained_pin_transition": 0.05,
             "related_out_total_output_net_capacitance": 0.01}
    value = loaded.lookup(library, timing(library, "A", "setup_rising"), "fall_constraint", point)
    assert value == pytest.approx(1 + 0.5 * 0.05 + 0.3 * 1.5)


def test_constraint_table_reads_the_load(library):
    found = [loaded.constraint_table(library, "tsel_pbuf", "A", "setup", True, load) for load in (10e-15, 30e-15)]
    assert found == pytest.approx([1.575, 1.775])


@pytest.mark.parametrize("pin, kind, name, message", [
    ("A", "hold_rising", "fall_constraint", "no fall_constraint table in the hold_rising timing from PHI"),
    ("A", "setup_rising", "rise_constraint", "has an axis related_out_total_output_net_capacitance"),
    ("Y", "falling", "rise_transition", "holds 5 values for 2 x 3 indices"),
    ("Y", "falling", "fall_transition", "template delay_none, which the Liberty does not define"),
])
def test_table_refused(library, pin, kind, name, message):
    point = {"related_pin_transition": 1.5, "constrained_pin_transition": 0.05,
             "input_net_transition": 1.5, "total_output_net_capacitance": 0.01}
    with pytest.raises(loaded.BenchError, match=message):
        loaded.lookup(library, timing(library, pin, kind), name, point)


@pytest.mark.parametrize("call, message", [
    (lambda library: loaded.cell_group(library, "tsel_nbuf"), "no cell tsel_nbuf"),
    (lambda library: loaded.pin_group(loaded.cell_group(library, "tsel_pbuf"), "B"), "no pin B of tsel_pbuf"),
    (lambda library: timing(library, "A", "setup_falling"), "no setup_falling timing of pin A"),
    (lambda library: timing(library, "Y", "rising"), "no rising timing of pin Y"),
])
def test_missing_group(library, call, message):
    with pytest.raises(loaded.BenchError, match=message):
        call(library)


def test_missing_liberty_file():
    with pytest.raises(loaded.BenchError, match="no Liberty file"):
        loaded.read_library(CASES / "absent.lib")


def test_voltages_of_the_corner(library):
    found = loaded.voltages(library, corner(), "tables.lib")
    assert loaded.output_rails(library, "tsel_pbuf", "Y", found) == (0.0, 1.05)


@pytest.mark.parametrize("changes, message", [
    ({"vpref": 1.0}, "maps PREF to 1.05 V, and the corner gives 1 V"),
    ({"vdd": 1.08}, "maps VDD to 1.2 V"),
    ({"vnref": 0.1511}, "maps NREF to 0.15 V"),
])
def test_voltages_of_another_corner(library, changes, message):
    with pytest.raises(loaded.BenchError, match=message):
        loaded.voltages(library, corner(**changes), "tables.lib")


def test_voltages_within_a_millivolt(library):
    loaded.voltages(library, corner(vnref=0.1509), "tables.lib")


# Interpolation
def test_interpolate_by_hand():
    axes = [[1, 2], [10, 20, 40]]
    values = [1, 2, 4, 3, 4, 6]
    assert loaded.interpolate(axes, values, [1.25, 30]) == pytest.approx(3.5)
    assert loaded.interpolate(axes, values, [0.5, 5]) == pytest.approx(-0.5)
    assert loaded.interpolate([[1.5], [10, 20]], [1, 3], [7, 12.5]) == pytest.approx(1.5)


# Bisection
def threshold_trial(thresholds, calls):
    def trial(points):
        calls.append(len(points))
        return [(offset >= thresholds[search.name], offset + 1e-15) for search, offset in points]
    return trial


def test_bisection_finds_each_boundary():
    searches = [loaded.Search("first", -1e-9, 4e-9), loaded.Search("second", -1e-9, 4e-9)]
    thresholds = {"first": 1.234e-9, "second": 2.5e-9}
    calls = []
    found = loaded.bisect_all(searches, threshold_trial(thresholds, calls))
    assert calls == [4] + [2] * 9
    for name, value in found.items():
        assert 0 <= value - thresholds[name] <= loaded.RESOLUTION + 1e-15


# The offsets run are multiples of 10 ps, so a threshold just past 1 ns passes first at 1.01 ns
@pytest.mark.parametrize("threshold, passing", [(0.999999e-9, 1e-9), (1.000001e-9, 1.01e-9)])
def test_bisection_just_past_a_step(threshold, passing):
    searches = [loaded.Search("one", 0.0, 512 * 10e-12)]
    found = loaded.bisect_all(searches, threshold_trial({"one": threshold}, []), 10e-12)
    assert found["one"] == pytest.approx(passing + 1e-15, abs=1e-17)


def test_steps_just_past_the_resolution():
    assert loaded.steps_for(512 * 10e-12, 10e-12) == 9
    assert loaded.steps_for(512.01 * 10e-12, 10e-12) == 10
    assert loaded.steps_for(5e-9, 10e-12) == 9


@pytest.mark.parametrize("threshold, message", [
    (-1.5e-9, "passes already at -1.000 ns, the start of its range"),
    (4.0001e-9, "fails even at 4.000 ns, the end of its range"),
])
def test_bisection_unbracketed(threshold, message):
    searches = [loaded.Search("pbuf_setup_a_rise_10f", -1e-9, 4e-9)]
    with pytest.raises(loaded.BenchError, match=f"pbuf_setup_a_rise_10f: {message}"):
        loaded.bisect_all(searches, threshold_trial({"pbuf_setup_a_rise_10f": threshold}, []))


# Least slack
@pytest.mark.parametrize("slacks", [{"rise": -3.0, "fall": -7.5}, {"fall": -7.5, "rise": -3.0}])
def test_least_either_order(slacks):
    assert loaded.least(slacks, "hold") == ("fall", -7.5)


def test_least_of_nothing():
    with pytest.raises(loaded.BenchError, match="nothing was measured"):
        loaded.least({}, "hold")


def test_hold_figures_take_the_least_slack(library, monkeypatch):
    monkeypatch.setattr(loaded, "constraint_table", lambda *arguments: -1.8)
    searches = loaded.constraint_searches("hold", "tsel_pao21", ["A", "B", "C"], {"": 3e-15})
    needed = {search.name: -1.8e-9 for search in searches}
    needed["pao21_hold_b_fall_a1c0"] = -1.5e-9
    needed["pao21_hold_b_rise_a0c0"] = -1.6e-9
    figures = loaded.hold_figures(library, searches, needed)
    assert figures["pao21_hold_b_slack_pct"] == pytest.approx(100 * (-1.8 + 1.5) / 1.8)
    assert figures["pao21_hold_b_ps"] == pytest.approx(-1500)
    assert figures["pao21_hold_a_slack_pct"] == pytest.approx(0)


def test_slack_in_percent_of_the_table():
    assert loaded.slack_pct(1.375, 1.604e-9) == pytest.approx(100 * (1.375 - 1.604) / 1.375)
    assert loaded.slack_pct(-1.8, -1.55e-9) == pytest.approx(100 * (-1.8 + 1.55) / 1.8)


# Judging a trial
@pytest.mark.parametrize("true_value, complement, high, held", [
    (0.95, 0.12, True, True),
    (0.9499, 0.12, True, False),
    (0.95, 0.1201, True, False),
    (0.12, 0.95, False, True),
    (0.1201, 0.95, False, False),
])
def test_stored_at_the_levels(true_value, complement, high, held):
    assert loaded.stored(true_value, complement, (0.12, 0.95), high) == held


@pytest.mark.parametrize("highest, lowest, stands", [
    (0.525, 0.0, True), (0.5251, 0.0, False), (0.0, -0.525, True), (0.0, -0.5251, False),
])
def test_standing_half_the_swing(highest, lowest, stands):
    assert loaded.standing(0.0, highest, lowest, 1.05) == stands


# Gate logic and decks
def test_deciding_states_of_pao21():
    assert loaded.deciding_states("tsel_pao21", "A") == [{"B": False, "C": True}]
    assert loaded.deciding_states("tsel_pao21", "B") == [{"A": False, "C": False}, {"A": False, "C": True},
                                                         {"A": True, "C": False}]
    assert loaded.deciding_states("tsel_pao21", "C") == [{"A": True, "B": False}]


def test_setup_trial_places_the_edge():
    ports = loaded.cell_ports((CASES / "ports.spice").read_text(), "tsel_pbuf")
    setup = loaded.Constraint("setup", "tsel_pbuf", corner(), ports, (0.0, 1.05), (0.12, 0.95), (0.15, 1.2), Path("."))
    search = loaded.constraint_searches("setup", "tsel_pbuf", ["A"], {"10f": 10e-15})[0]
    trial, change = setup.trial(search, 1.5e-9)
    assert change == pytest.approx(loaded.CLOSING - 1.5e-9)
    rising = trial.sources["va"]
    assert rising[0][1] == 0.15 and rising[-1][1] == 1.2
    assert (rising[-2][0] + rising[-1][0]) / 2 == pytest.approx(change)
    assert rising[-1][0] - rising[-2][0] == pytest.approx(0.05e-9 / 0.6)
    assert [level for _, level in trial.sources["van"]] == pytest.approx([1.2, 1.2, 0.15])
    assert trial.loads == {"cy": 10e-15, "cyn": 10e-15}
    assert "xdut vdd 0 phi pref a an y yn tsel_pbuf" in setup.circuit


def test_hold_trial_keeps_the_side_state():
    ports = loaded.cell_ports((CASES / "ports.spice").read_text(), "tsel_pao21")
    hold = loaded.Constraint("hold", "tsel_pao21", corner(), ports, (0.0, 1.05), (0.12, 0.95), (0.0, 1.2), Path("."))
    search = next(search for search in loaded.constraint_searches("hold", "tsel_pao21", ["A"], {"": 3e-15})
                  if search.name == "pao21_hold_a_fall_b0c1")
    trial, change = hold.trial(search, -1.5e-9)
    assert change == pytest.approx(loaded.CLOSING - 1.5e-9)
    assert [level for _, level in trial.sources["va"]] == [1.2, 1.2, 0.0]
    assert {level for _, level in trial.sources["vb"]} == {0.0}
    assert {level for _, level in trial.sources["vc"]} == {1.2}
    assert {level for _, level in trial.sources["vcn"]} == {0.0}
    assert {name for name, _ in trial.measures} >= {"y_start", "y_high", "y_low", "yn_start", "yn_high", "yn_low"}


def test_delay_deck_loads():
    text = (CASES / "ports.spice").read_text()
    ports = {cell: loaded.cell_ports(text, cell) for cell in loaded.GATES}
    deck, names = loaded.delay_deck(corner(), ports, {"tsel_pbuf": (0.15, 1.2), "tsel_nbuf": (0.0, 1.05)},
                                    {"tsel_pbuf": (0.0, 1.05), "tsel_nbuf": (0.15, 1.2)}, "title")
    lines = deck.split("\n")
    assert ("xpbuf_phi_y_rise_pins_next vdd 0 pbuf_phi_y_rise_pins_next_phi nref pbuf_phi_y_rise_pins_y "
            "pbuf_phi_y_rise_pins_yn pbuf_phi_y_rise_pins_next_y pbuf_phi_y_rise_pins_next_yn tsel_nbuf") in lines
    assert "cnbuf_phi_y_fall_10f_yn nbuf_phi_y_fall_10f_yn 0 1e-14" in lines
    assert "meas tran t0_pbuf_phi_y_rise_10f_y when v(pbuf_phi_y_rise_10f_y)=0.525 rise=1 td=6.25e-09" in lines
    assert "meas tran t0_nbuf_phi_y_fall_pins_phi when v(nbuf_phi_y_fall_pins_phi)=0.6 rise=1 td=6.25e-09" in lines
    assert len(names) == 16


@pytest.mark.parametrize("case, cell, message", [
    ("no_pao21", "tsel_pao21", "no subcircuit tsel_pao21"),
    ("pbuf_without_an", "tsel_pbuf", "has the ports VDD VSS PHI PREF A Y YN"),
])
def test_ports_refused(case, cell, message):
    with pytest.raises(loaded.BenchError, match=message):
        loaded.cell_ports((CASES / f"{case}.spice").read_text(), cell)


# Levels
def test_levels_from_the_configuration():
    cells = loaded.read_cells()
    assert loaded.levels(cells, "tsel_pbuf", "Y", corner()) == pytest.approx((0.12, 0.95))
    assert loaded.levels(cells, "tsel_nbuf", "A", corner(vpref=1.0)) == pytest.approx((0.0, 1.0))


def test_levels_missing():
    with pytest.raises(loaded.BenchError, match="no levels for tsel_pbuf PHI"):
        loaded.levels(loaded.read_cells(), "tsel_pbuf", "PHI", corner())


# ngspice output
NAMES = ["t0_phi", "t0_y", "t0_yn", "t0_y_high", "t0_y_low", "t1_phi", "t1_pbuf_phi_y_rise_pins_phi"]


def test_measures_read():
    found = loaded.read_measures((CASES / "measures.log").read_text(), NAMES, "deck")
    assert found["t0_y_high"] == pytest.approx(0.5279605)
    assert found["t1_pbuf_phi_y_rise_pins_phi"] == pytest.approx(7.500052e-09)


@pytest.mark.parametrize("old, new, message", [
    ("5.928545e-05", "5.928545e-05x", "t0_y is not a number"),
    ("=  1.199993e+00", "=", "unreadable line"),
    ("at=  4.985000e-09", "at 4.985000e-09", "unreadable line"),
    ("6.000002e-09", "nan", "t1_phi is nan"),
    ("t1_phi   ", "t0_phi   ", "t0_phi was printed twice"),
    ("t0_yn ", "t9_yn ", "no value for t0_yn"),
])
def test_measures_garbled(old, new, message):
    text = (CASES / "measures.log").read_text()
    assert old in text
    with pytest.raises(loaded.BenchError, match=message):
        loaded.read_measures(text.replace(old, new, 1), NAMES, "deck")


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """An ngspice that prints a given log and exits with a given code."""
    folder = tmp_path / "bin"
    folder.mkdir()
    program = folder / "ngspice"
    program.write_text('#!/bin/sh\ncat "$FAKE_LOG"\nexit "$FAKE_EXIT"\n')
    program.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")

    def run(text, code=0):
        log = tmp_path / "canned.log"
        log.write_text(text)
        monkeypatch.setenv("FAKE_LOG", str(log))
        monkeypatch.setenv("FAKE_EXIT", str(code))
        return loaded.run_deck("* deck\n", NAMES, tmp_path / "run", "tsel_loaded_hold_0", corner())
    return run


def test_run_deck_reads_the_log(fake_ngspice):
    assert fake_ngspice((CASES / "measures.log").read_text())["t0_phi"] == pytest.approx(6.000003e-09)


@pytest.mark.parametrize("old, new, code, message", [
    ("t0_yn ", " meas tran t0_yn find v(yn) at=9.5e-09 failed!\nt0_x ", 0, "failed!"),
    ("No. of Data Rows : 1071", "doAnalyses: TRAN:  Timestep too small\ntran simulation(s) aborted", 0,
     "Timestep too small"),
    ("Note: Simulation", "Note: Simulation", 1, "exit 1"),
    ("TEMP = 25.000000", "TEMP = 27.000000", 0, "ran at 25 and 27 C"),
])
def test_run_deck_refuses(fake_ngspice, old, new, code, message):
    text = (CASES / "measures.log").read_text()
    with pytest.raises(loaded.BenchError, match=message):
        fake_ngspice(text.replace(old, new, 1), code)


def test_real_ngspice_output(tmp_path, monkeypatch):
    """The measure lines of a real ngspice run, from an RC deck run twice with alter."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    init = tmp_path / "init"
    init.mkdir()
    init.joinpath(".spiceinit").write_text("set num_threads=1\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(init))
    header = tmp_path / "header.spice"
    header.write_text(".temp 25\n")
    netlist = tmp_path / "empty.spice"
    netlist.write_text("* nothing\n")
    trials = [loaded.Trial({"vin": [(0, 0), (1e-9, 0), (1.01e-9, 1)]}, {"cload": capacitance},
                           [("cross", "when v(out)=0.5 rise=1"), ("top", "max v(out) from=0 to=5e-9")], 5e-9)
              for capacitance in (1e-12, 2e-12)]
    text, names = loaded.trial_deck("rc", corner(header=header, netlist=netlist),
                                    ["vin in 0 pwl(0 0 1 0)", "rload in out 1k", "cload out 0 1p"], trials)
    found = loaded.run_deck(text, names, tmp_path / "run", "rc", corner())
    assert found["t0_cross"] - 1.005e-9 == pytest.approx(math.log(2) * 1e-9, rel=0.02)
    assert found["t1_cross"] - 1.005e-9 == pytest.approx(math.log(2) * 2e-9, rel=0.02)
    assert found["t0_top"] == pytest.approx(1 - math.exp(-4), abs=0.01)


# The script
def run_bench(script, netlist, folder, **changes):
    """A bench script run as signoff runs it, with SIGNOFF_NAME settings changed, or removed where None."""
    environment = {**os.environ, "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_HEADER": str(script),
                   "SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": "typ_1p20V_25C", "SIGNOFF_VDD": "1.2",
                   "SIGNOFF_VPREF": "1.05", "SIGNOFF_VNREF": "0.15", "SIGNOFF_TEMP": "25"}
    for name, value in changes.items():
        environment.pop(f"SIGNOFF_{name}")
        if value is not None:
            environment[f"SIGNOFF_{name}"] = value
    return subprocess.run([sys.executable, str(script)], capture_output=True, text=True, timeout=60, env=environment)


def run_script(folder, **changes):
    return run_bench(SCRIPT, CASES / "ports.spice", folder, **changes)


@pytest.mark.parametrize("changes, message", [
    ({"CORNER": "nocorner"}, "no Liberty file"),
    ({"HEADER": None}, "SIGNOFF_HEADER is not set"),
    ({"HEADER": str(CASES / "absent.spice")}, "no file"),
    ({"VDD": "1.2V"}, "not a number"),
    ({"VDD": "1.1"}, "maps VDD to 1.2 V, and the corner gives 1.1 V"),
    ({"NETLIST": str(CASES / "no_pao21.spice")}, "no subcircuit tsel_pao21"),
])
def test_script_refuses(tmp_path, changes, message):
    done = run_script(tmp_path, **changes)
    assert done.returncode != 0
    assert message in done.stderr
    assert "=" not in done.stdout
