import importlib.util
import os
import shutil
import threading
from pathlib import Path

import pytest

from ecotone import ROOT

SCRIPT = ROOT / "benches" / "flop_clock.py"
CASES = ROOT / "tests" / "cases" / "flop_clock"

spec = importlib.util.spec_from_file_location("flop_clock", SCRIPT)
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

from benches.tsel_loaded import Corner, steps_for  # noqa: E402
from test_tsel_loaded import run_bench  # noqa: E402


def corner(**changes):
    values = {"name": "typ_1p20V_25C", "vdd": 1.2, "vpref": 1.05, "vnref": 0.15, "temperature": 25,
              "header": Path("header.spice"), "netlist": CASES / "ports.spice", **changes}
    return Corner(**values)


@pytest.fixture(scope="module")
def library():
    return bench.read_library(CASES / "tables.lib")


def case(cell="ec_edfsq", kind="setup", pin="D", rising=True, clock="ck30", side=(("DE", True),)):
    return bench.Case(cell, kind, pin, rising, clock, side if pin == "D" else ())


# Liberty lookup
@pytest.mark.parametrize("slew", [0.03, 0.1, 1.0])
def test_one_point_clock_axis_gives_its_value(library, slew):
    assert bench.constraint_table(library, "ec_edfsq", "D", "setup", True, slew) == pytest.approx(0.0683594)
    assert bench.constraint_table(library, "ec_edfsq", "D", "setup", False, slew) == pytest.approx(0.167969)


# From -0.04 ns at 0.1 ns to 0.14 ns at 1 ns, 0.2 ns a ns; 0.03 ns lies 0.07 ns short of the axis
@pytest.mark.parametrize("slew, value", [(0.03, -0.054), (0.1, -0.04), (0.55, 0.05), (1.0, 0.14)])
def test_two_point_clock_axis(library, slew, value):
    assert bench.constraint_table(library, "ec_edfsq", "D", "hold", True, slew) == pytest.approx(value)


def test_axes_by_variable_name(library):
    # Rows are the SN slew (0.05, 0.5), columns the CK slew (0.1, 1); at SN 0.1 ns the row is 0.105, 0.195
    assert bench.constraint_table(library, "ec_edfsq", "SN", "recovery", True, 1.0) == pytest.approx(0.195)
    assert bench.constraint_table(library, "ec_edfsq", "SN", "recovery", True, 0.03) == pytest.approx(0.098)


@pytest.mark.parametrize("kind, rising, message", [
    ("hold", False, "no fall_constraint table in the hold_rising timing from CK"),
    ("removal", True, "no removal_rising timing of pin D from CK"),
])
def test_missing_table(library, kind, rising, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.constraint_table(library, "ec_edfsq", "D", kind, rising, 0.03)


def test_missing_pin_and_cell(library):
    with pytest.raises(bench.BenchError, match="no pin RN of ec_edfsq"):
        bench.constraint_table(library, "ec_edfsq", "RN", "recovery", True, 0.03)
    with pytest.raises(bench.BenchError, match="no cell ec_sdfrq_dr"):
        bench.constraint_table(library, "ec_sdfrq_dr", "D", "setup", True, 0.03)


# D rising is DN falling: -0.13 against -0.11, and D falling is DN rising: -0.12 against -0.14
def test_complement_takes_the_greater_table(library):
    rising = bench.table_for(library, case("ec_cdfrq", side=()))
    falling = bench.table_for(library, case("ec_cdfrq", rising=False, side=()))
    assert (rising, falling) == pytest.approx((-0.11, -0.12))


def test_missing_liberty_file():
    with pytest.raises(bench.BenchError, match="no Liberty file"):
        bench.read_library(CASES / "absent.lib")


# Slack against 5% of the table or 2 ps, whichever is more
@pytest.mark.parametrize("table, needed, slack", [
    (100.0, 105.0, 0.0),
    (100.0, 105.01, -0.01),
    (100.0, 104.99, 0.01),
    (-100.0, -95.0, 0.0),
    (-100.0, -94.99, -0.01),
    (30.0, 32.0, 0.0),
    (30.0, 32.01, -0.01),
    (30.0, 31.99, 0.01),
    (-30.0, -27.99, -0.01),
    (40.2, 42.21, 0.0),
    (40.2, 42.22, -0.01),
    (39.8, 41.8, 0.0),
    (39.8, 41.81, -0.01),
])
def test_slack_against_the_bar(table, needed, slack):
    assert bench.slack_ps(table, needed) == pytest.approx(slack, abs=1e-9)


# Least pick
@pytest.mark.parametrize("order", [["rise", "fall"], ["fall", "rise"]])
def test_row_takes_the_least_slack(order):
    needed = {"rise": 90.0, "fall": 200.0}
    tables = {"rise": 68.0, "fall": 168.0}
    figures, picked = bench.row_figures("edfsq_setup_d_ck30", order, needed, tables)
    assert picked == "fall"
    assert figures == pytest.approx({"edfsq_setup_d_ck30_ps": 200.0, "edfsq_setup_d_ck30_table_ps": 168.0,
                                     "edfsq_setup_d_ck30_slack_ps": 168.0 + 8.4 - 200.0})


@pytest.mark.parametrize("first, second", [(10.0, 12.0), (12.0, 10.0)])
def test_least_either_order(first, second):
    slacks = {"one": first, "two": second}
    assert bench.least(slacks, "row")[1] == 10.0


def test_row_of_nothing():
    with pytest.raises(bench.BenchError, match="nothing was measured"):
        bench.row_figures("edfsq_setup_d_ck30", [], {}, {})


def test_figures_name_every_row(library, monkeypatch):
    monkeypatch.setattr(bench, "table_for", lambda library, case: 0.1)
    searches = bench.searches("ec_edfsq")
    passing = {search.name: 100e-12 for search in searches}
    passing["edfsq_setup_d_rise_ck30_de1"] = 110e-12
    found, _, _, chosen = bench.figures(library, searches, passing)
    rows = {"edfsq_setup_d_ck30", "edfsq_hold_d_ck1000", "edfsq_recovery_sn_ck30", "edfsq_removal_sn_ck1000"}
    assert set(chosen) == rows | {"edfsq_setup_d_rise_ck30"}
    assert found["edfsq_setup_d_ck30_slack_ps"] == pytest.approx(-5)
    assert found["edfsq_setup_d_rise_ck30_slack_ps"] == pytest.approx(-5)
    assert found["edfsq_hold_d_ck1000_slack_ps"] == pytest.approx(5)


# Searches and their pass test
def delay_trial(threshold, nominal_ps=250.0, fails_far=False):
    """Delays that grow by 1 ps for each ps short of `threshold` + 50 ps, and no capture below it."""
    nominal = {}

    def trial(points):
        measured = []
        for search, offset in points:
            if offset < threshold or (fails_far and offset == search.high):
                measured.append((None, offset))
            else:
                measured.append(((nominal_ps + max(0.0, threshold + 50e-12 - offset) * 1e12) * 1e-12, offset))
        return bench.judge(points, measured, nominal)
    return trial


def test_bisection_finds_the_pushout():
    searches = [bench.Search("edfsq_setup_d_rise_ck30_de1", *bench.SEARCH_RANGE)]
    found = bench.bisect_all(searches, delay_trial(60e-12), bench.RESOLUTION)
    # 10% of 250 ps is 25 ps of pushout, reached 25 ps past the 60 ps threshold
    assert 85e-12 <= found["edfsq_setup_d_rise_ck30_de1"] <= 85e-12 + bench.RESOLUTION


@pytest.mark.parametrize("trial, message", [
    (delay_trial(-1.5e-9), "passes already at -1.000 ns, the start of its range"),
    (delay_trial(60e-12, fails_far=True), "fails even at 1.000 ns, the end of its range"),
    (delay_trial(1.2e-9), "fails even at 1.000 ns, the end of its range"),
])
def test_bisection_unbracketed(trial, message):
    searches = [bench.Search("edfsq_setup_d_rise_ck30_de1", *bench.SEARCH_RANGE)]
    with pytest.raises(bench.BenchError, match=f"edfsq_setup_d_rise_ck30_de1: {message}"):
        bench.bisect_all(searches, trial, bench.RESOLUTION)


def test_ten_halvings_reach_two_ps():
    assert steps_for(bench.SEARCH_RANGE[1] - bench.SEARCH_RANGE[0], bench.RESOLUTION) == 10


@pytest.mark.parametrize("delay, passed", [(274.99e-12, True), (275.01e-12, False), (None, False)])
def test_pushout_limit(delay, passed):
    assert bench.passes(delay, 250e-12) == passed


def test_removal_far_end_keeps_its_level():
    assert bench.passes(0.0, 0.0)
    assert not bench.passes(1e-12, 0.0)


# Flop logic
def test_deciding_states():
    assert bench.deciding_states("ec_sdfrq_dr") == [((("SI", False), ("SE", False)), None),
                                                    ((("SI", True), ("SE", False)), None)]
    assert bench.deciding_states("ec_cdfrq") == [((), None)]
    assert bench.deciding_states("ec_edfsq") == [((("DE", True),), None)]


def test_search_count_and_names():
    names = [search.name for cell in bench.FLOPS for search in bench.searches(cell)]
    # each constraint at the CK edge where it is greatest
    assert len(names) == len(set(names)) == 10 + 6 + 6
    assert "sdfrq_dr_hold_d_fall_ck1000_si1se0" in names
    assert "edfsq_removal_sn_ck1000" in names and "edfsq_recovery_sn_ck30" in names
    assert not any(name.startswith(("edfsq_removal", "edfsq_hold")) and "ck30" in name for name in names)


# Stimulus
LEVELS = {"CK": (0.0, 1.2), "D": (0.0, 1.05), "DN": (0.0, 1.05), "RN": (0.0, 1.2), "DE": (0.0, 1.2),
          "SN": (0.0, 1.2), "SI": (0.0, 1.2), "SE": (0.0, 1.2)}


def middle(points):
    (start, _), (end, _) = points[-2:]
    return (start + end) / 2, end - start


def test_setup_trial_places_the_edges():
    trial = bench.trial_for("ec_edfsq", LEVELS, case(), 90e-12)
    assert middle(trial.sources["CK"]) == pytest.approx((bench.EDGE, 0.05e-9))
    assert middle(trial.sources["D"]) == pytest.approx((bench.EDGE - 90e-12, 0.1e-9 / 0.6))
    assert trial.facts["expect"] and not trial.facts["prior"]
    # SN is released and the prior 0 loaded by a pulse before the side inputs settle
    assert trial.sources["SN"][0][1] == 0.0 and trial.sources["SN"][-1][1] == 1.2
    assert [level for _, level in trial.sources["DE"]] == [1.2]
    assert trial.stop == pytest.approx(bench.EDGE + 0.025e-9 + bench.JUDGE_AFTER + 0.1e-9)


def test_hold_trial_keeps_the_old_level():
    trial = bench.trial_for("ec_sdfrq_dr", LEVELS, case("ec_sdfrq_dr", "hold", rising=False,
                                                         side=(("SI", True), ("SE", False))), -50e-12)
    assert trial.facts["prior"] is False and trial.facts["expect"] is True
    assert [level for _, level in trial.sources["D"]] == [0.0, 0.0, 1.05, 1.05, 0.0]
    assert middle(trial.sources["D"])[0] == pytest.approx(bench.EDGE - 50e-12)
    assert trial.sources["SI"][-1][1] == 1.2 and {level for _, level in trial.sources["SE"]} == {0.0}


def test_dual_rail_pair_moves_together():
    trial = bench.trial_for("ec_cdfrq", LEVELS, case("ec_cdfrq", side=()), 0.0)
    assert [level for _, level in trial.sources["DN"]] == pytest.approx(
        [1.05 - level for _, level in trial.sources["D"]])
    assert [moment for moment, _ in trial.sources["DN"]] == [moment for moment, _ in trial.sources["D"]]


def test_removal_trial_holds_the_set():
    trial = bench.trial_for("ec_edfsq", LEVELS, case(kind="removal", pin="SN"), 120e-12)
    assert [level for _, level in trial.sources["SN"]] == [0.0, 0.0, 1.2]
    assert middle(trial.sources["SN"])[0] == pytest.approx(bench.EDGE + 120e-12)
    assert trial.facts["prior"] is True and trial.facts["expect"] is True
    assert {level for _, level in trial.sources["D"]} == {0.0}
    assert len(trial.sources["CK"]) == 3


def test_recovery_trial_loads_the_data():
    trial = bench.trial_for("ec_sdfrq_dr", LEVELS, case("ec_sdfrq_dr", "recovery", "RN"), 120e-12)
    assert trial.facts["prior"] is False and trial.facts["expect"] is True
    assert middle(trial.sources["RN"])[0] == pytest.approx(bench.EDGE - 120e-12)
    assert {level for _, level in trial.sources["SI"]} == {1.2}


def test_overlapping_edges_refused():
    with pytest.raises(bench.BenchError, match="overlaps the one before"):
        bench.waves(LEVELS, {"D": False}, [(1e-9, 0.2e-9, "D", True), (1.1e-9, 0.2e-9, "D", False)], {})


# Decks
def test_deck_loads_each_output_with_an_inverter():
    text = (CASES / "ports.spice").read_text()
    load = bench.cell_ports(text, "ec_inv_2", ["VDD", "VSS", "A", "Y"])
    ports = bench.cell_ports(text, "ec_sdfrq_dr", ["VDD", "VSS", *bench.inputs("ec_sdfrq_dr"), "Q", "QN"])
    lines = bench.circuit("ec_sdfrq_dr", corner(), ports, load)
    assert "xdut vdd 0 ck d si se rn q qn ec_sdfrq_dr" in lines
    assert "xq_load vdd 0 q q_load ec_inv_2" in lines
    assert "xqn_load vdd 0 qn qn_load ec_inv_2" in lines
    trials = [bench.trial_for("ec_sdfrq_dr", LEVELS, case("ec_sdfrq_dr", side=(("SI", False), ("SE", False))),
                              offset) for offset in (0.0, 1e-10)]
    deck, files = bench.trial_deck("title", corner(), lines, trials, "deck", bench.signals("ec_sdfrq_dr"))
    assert files == ["deck_0.data", "deck_1.data"]
    assert deck.startswith("* title\n")
    assert "set num_threads=1" in deck
    assert "wrdata deck_1.data v(ck) v(d) v(si) v(se) v(rn) v(q) v(qn)" in deck
    assert deck.count("destroy all") == 2


def test_group_stops_after_another_fails(tmp_path):
    text = (CASES / "ports.spice").read_text()
    ports = bench.cell_ports(text, "ec_edfsq", ["VDD", "VSS", *bench.inputs("ec_edfsq"), "Q"])
    load = bench.cell_ports(text, "ec_inv_2", ["VDD", "VSS", "A", "Y"])
    stop = threading.Event()
    stop.set()
    group = bench.Group("ec_edfsq", "ck30", corner(), ports, load, LEVELS, tmp_path, stop)
    search = bench.searches("ec_edfsq")[0]
    with pytest.raises(bench.BenchError, match="stopped, because another search failed"):
        group.run([(search, 0.0)])
    assert not list(tmp_path.iterdir())


@pytest.mark.parametrize("netlist, cell, message", [
    ("no_inv_2", "ec_inv_2", "no subcircuit ec_inv_2"),
    ("edfsq_without_sn", "ec_edfsq", "has the ports VDD VSS CK D DE Q"),
])
def test_ports_refused(netlist, cell, message):
    expected = ["VDD", "VSS", "A", "Y"] if cell == "ec_inv_2" else ["VDD", "VSS", *bench.inputs(cell), "Q"]
    with pytest.raises(bench.BenchError, match=message):
        bench.cell_ports((CASES / f"{netlist}.spice").read_text(), cell, expected)


# Waves
def wave(output, times=None, clock_at=2e-9):
    times = times or [index * 0.1e-9 for index in range(41)]
    clock = [0.0 if moment < clock_at else 1.2 for moment in times]
    return {"time": times, "v(ck)": clock, "v(q)": [output(moment) for moment in times]}


FACTS = {"expect": True, "prior": False, "from": 1.5e-9, "judge": 3.5e-9}


def test_response_of_a_clean_rise():
    found, clock = bench.response(wave(lambda moment: 0.0 if moment < 2.2e-9 else 1.2), FACTS, ("Q",), 1.2, "run")
    assert clock == pytest.approx(1.95e-9)
    assert found == pytest.approx(0.2e-9)


@pytest.mark.parametrize("output", [
    lambda moment: 0.0,
    lambda moment: 1.2 if 2.2e-9 <= moment < 2.6e-9 else 0.0,
    lambda moment: 1.2 if 2.2e-9 <= moment < 2.6e-9 or moment >= 3.0e-9 else 0.0,
    lambda moment: 0.0 if moment < 2.2e-9 else 1.0,
])
def test_response_refuses_a_wrong_output(output):
    assert bench.response(wave(output), FACTS, ("Q",), 1.2, "run")[0] is None


def test_response_of_a_kept_level():
    facts = {**FACTS, "expect": False}
    assert bench.response(wave(lambda moment: 0.0), facts, ("Q",), 1.2, "run")[0] == 0.0


def test_response_without_the_prior_level():
    with pytest.raises(bench.BenchError, match="Q did not hold its prior level"):
        bench.response(wave(lambda moment: 1.2), FACTS, ("Q",), 1.2, "run")


def test_no_clock_edge():
    with pytest.raises(bench.BenchError, match="v\\(ck\\) does not rise"):
        bench.response(wave(lambda moment: 0.0, clock_at=9e-9), FACTS, ("Q",), 1.2, "run")


# ngspice output
VECTORS = ["v(ck)", "v(q)"]


def test_wave_read():
    found = bench.read_wave(CASES / "wave.data", VECTORS, "deck")
    assert found["time"][-1] == pytest.approx(4.0e-10)
    assert found["v(q)"][2] == pytest.approx(0.6)


@pytest.mark.parametrize("old, new, message", [
    (" v(q)", " v(qn)", "has the columns time v\\(ck\\) v\\(qn\\)"),
    ("6.00000000e-01", "6.0000000e-01x", "line 4 is not numbers"),
    ("6.00000000e-01", "nan", "line 4 is not finite"),
    (" 6.00000000e-01 \n", "\n", "line 4 has 2 of 3 columns"),
    ("3.00000000e-10", "1.00000000e-10", "line 5 goes back in time"),
])
def test_wave_garbled(tmp_path, old, new, message):
    text = (CASES / "wave.data").read_text()
    assert old in text
    path = tmp_path / "wave.data"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(bench.BenchError, match=message):
        bench.read_wave(path, VECTORS, "deck")


def test_wave_missing_or_empty(tmp_path):
    with pytest.raises(bench.BenchError, match="wrote no absent.data"):
        bench.read_wave(tmp_path / "absent.data", VECTORS, "deck")
    (tmp_path / "empty.data").write_text(" time v(ck) v(q)\n")
    with pytest.raises(bench.BenchError, match="holds no waveform"):
        bench.read_wave(tmp_path / "empty.data", VECTORS, "deck")


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """An ngspice that prints a given log, copies the case wave into place and exits with a given code."""
    folder = tmp_path / "bin"
    folder.mkdir()
    program = folder / "ngspice"
    program.write_text('#!/bin/sh\ncat "$FAKE_LOG"\n[ -n "$FAKE_WAVE" ] && cp "$FAKE_WAVE" run_0.data\n'
                       'exit "$FAKE_EXIT"\n')
    program.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")

    def run(text, code=0, wave=CASES / "wave.data"):
        log = tmp_path / "canned.log"
        log.write_text(text)
        monkeypatch.setenv("FAKE_LOG", str(log))
        monkeypatch.setenv("FAKE_WAVE", str(wave or ""))
        monkeypatch.setenv("FAKE_EXIT", str(code))
        return bench.run_deck("* deck\n", ["run_0.data"], VECTORS, tmp_path / "run", "run", corner())
    return run


LOG = "Circuit: * deck\n\nDoing analysis at TEMP = 25.000000 and TNOM = 27.000000\n\nNo. of Data Rows : 5\n"


def test_run_deck_reads_the_wave(fake_ngspice):
    assert fake_ngspice(LOG)[0]["v(q)"][-1] == pytest.approx(1.2)


@pytest.mark.parametrize("text, code, wave, message", [
    (LOG + "doAnalyses: TRAN:  Timestep too small\n", 0, CASES / "wave.data", "Timestep too small"),
    (LOG + "Error: unknown subckt: xdut\n", 0, CASES / "wave.data", "unknown subckt"),
    (LOG, 1, CASES / "wave.data", "exit 1"),
    (LOG.replace("25.000000", "27.000000"), 0, CASES / "wave.data", "ran at 27 C, not 25 C"),
    ("Circuit: * deck\n", 0, CASES / "wave.data", "ran no analysis"),
    (LOG, 0, None, "wrote no run_0.data"),
])
def test_run_deck_refuses(fake_ngspice, text, code, wave, message):
    with pytest.raises(bench.BenchError, match=message):
        fake_ngspice(text, code, wave)


def test_run_folder_has_the_kit_init(fake_ngspice, tmp_path):
    fake_ngspice(LOG)
    init = (tmp_path / "run" / ".spiceinit").read_text()
    assert "psp103.osdi" in init and init.rstrip().endswith("set num_threads=1")


def test_real_ngspice_wave(tmp_path):
    """The wave files of a real ngspice run, from an RC deck run twice with alter."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    header = tmp_path / "header.spice"
    header.write_text(".temp 25\n")
    netlist = tmp_path / "empty.spice"
    netlist.write_text("* nothing\n")
    trials = [bench.Trial({"CK": [(0.0, 0.0), (1e-9, 0.0), (1.01e-9, 1.0)]}, stop, {}) for stop in (3e-9, 5e-9)]
    text, files = bench.trial_deck("rc", corner(header=header, netlist=netlist),
                                   ["vck ck 0 pwl(0 0 1 0)", "rload ck q 1k", "cload q 0 1p"], trials, "rc",
                                   VECTORS)
    first, second = bench.run_deck(text, files, VECTORS, tmp_path / "run", "rc", corner())
    assert first["time"][-1] == pytest.approx(3e-9) and second["time"][-1] == pytest.approx(5e-9)
    rise = bench.first_crossing(second, "v(q)", 0.5, True, 0.0, "rc")
    assert rise - 1.005e-9 == pytest.approx(0.693e-9, rel=0.02)


# The script
def run_script(folder, **changes):
    return run_bench(SCRIPT, CASES / "ports.spice", folder, **changes)


@pytest.mark.parametrize("changes, message", [
    ({"CORNER": "nocorner"}, "no Liberty file"),
    ({"DIR": None}, "SIGNOFF_DIR is not set"),
    ({"NETLIST": str(CASES / "absent.spice")}, "no file"),
    ({"TEMP": "hot"}, "not a number"),
    ({"VPREF": "1.0"}, "maps PREF to 1.05 V, and the corner gives 1 V"),
    ({"NETLIST": str(CASES / "no_inv_2.spice")}, "no subcircuit ec_inv_2"),
])
def test_script_refuses(tmp_path, changes, message):
    done = run_script(tmp_path, **changes)
    assert done.returncode != 0
    assert message in done.stderr
    assert "=" not in done.stdout
