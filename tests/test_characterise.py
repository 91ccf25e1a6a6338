import dataclasses

import numpy as np
import pytest

from ecotone.characterise import config, latch, measure, run
from ecotone.characterise.measure import MeasureError
from ecotone.characterise.ngspice import (Deck, Pool, SpiceError, check_log, group_name, kit_folder, read_printed,
                                         read_wave)
from ecotone.liberty import Corner

from test_liberty import SETTINGS, TYPICAL, n_cell, p_cell, pao21_cell

CASES = run.ROOT / "tests" / "cases" / "characterise"


def ramp(start, duration, low, high, stop=10e-9, points=2001):
    time = np.linspace(0, stop, points)
    return time, np.interp(time, [start, start + duration], [low, high])


# Crossings, delays and transitions

def test_delay_between_ramps():
    time, source = ramp(1e-9, 1e-9, 0.15, 1.2)
    _, output = ramp(1.5e-9, 2e-9, 0.0, 1.05)
    # 50% of the input at 1.5 ns, 50% of the output at 2.5 ns
    assert measure.delay(time, source, (0.15, 1.2), True, output, (0.0, 1.05), True) == pytest.approx(1e-9, rel=1e-3)


def test_transition_is_twenty_to_eighty():
    time, output = ramp(1e-9, 2e-9, 1.05, 0.0)
    assert measure.transition(time, output, (0.0, 1.05), False) == pytest.approx(1.2e-9, rel=1e-3)


def test_output_that_stops_short_fails():
    time, output = ramp(1e-9, 2e-9, 0.0, 0.5)
    with pytest.raises(MeasureError, match="does not rise through 0.525"):
        measure.delay(time, output, (0.0, 1.05), True, output, (0.0, 1.05), True)


def test_crossing_before_start_is_not_taken():
    time, output = ramp(1e-9, 1e-9, 0.0, 1.0)
    with pytest.raises(MeasureError, match="after 3 ns"):
        measure.crossing(time, output, 0.5, True, after=3e-9)


def test_integral_window():
    time = np.linspace(0, 4e-9, 401)
    assert measure.integral(time, np.full_like(time, 2e-6), 1e-9, 3e-9) == pytest.approx(4e-15)
    with pytest.raises(MeasureError, match="outside the run"):
        measure.integral(time, time, 1e-9, 5e-9)


# Picks

def test_boundary_brackets_the_least_passing_offset():
    assert measure.boundary([0.0, 1.0, 2.0, 3.0], [False, False, True, True]) == (1.0, 2.0)


def test_boundary_takes_the_pass_above_every_failure():
    # a pass below a later failure is not trusted
    assert measure.boundary([0.0, 1.0, 2.0, 3.0], [True, False, True, True]) == (1.0, 2.0)


def test_boundary_just_past_the_range_fails():
    with pytest.raises(MeasureError, match="fails even at 3000 ps"):
        measure.boundary([0.0, 1e-9, 2e-9, 3e-9], [False, False, False, False])
    with pytest.raises(MeasureError, match="passes already at 0 ps"):
        measure.boundary([0.0, 1e-9, 2e-9], [True, True, True])


def test_slowest_side_state_in_both_orders():
    assert measure.slowest({"A=0": 1.2, "A=1": 3.4}) == ("A=1", 3.4)
    assert measure.slowest({"A=0": 3.4, "A=1": 1.2}) == ("A=0", 3.4)
    with pytest.raises(MeasureError):
        measure.slowest({})


def test_least_in_both_orders():
    assert measure.least({"low": 1.0, "high": 2.0}) == ("low", 1.0)
    assert measure.least({"low": 2.0, "high": 1.0}) == ("high", 1.0)


def test_stored_levels():
    levels = (0.12, 0.95)
    assert measure.holds(0.95, 0.12, levels, True)
    assert not measure.holds(0.949, 0.12, levels, True)
    assert not measure.holds(0.95, 0.121, levels, True)
    assert measure.holds(0.12, 0.95, levels, False)


def test_excursion():
    time = np.linspace(0, 4e-9, 401)
    values = np.where((time > 2e-9) & (time < 2.5e-9), 0.6, 0.1)
    assert measure.excursion(time, values, 1e-9) == pytest.approx(0.5)
    assert measure.excursion(time, values, 3e-9) == 0.0


# Constraint judging

def _hold_run(cell, glitch):
    """A hold run on a P gate that stores 1, with a glitch on Y after the data leaves."""
    time = np.linspace(0, 12e-9, 1201)
    swing = cell.output_rails[1]
    y = np.full_like(time, swing)
    y[(time > 6e-9) & (time < 6.5e-9)] -= glitch * swing
    wave = {"time": time, "v(y)": y, "v(yn)": np.zeros_like(time)}
    facts = {"point": (0, 0, False, "A", (), 0, 0), "offset": 0.0, "judge": 11e-9, "change": 5e-9, "want": True}
    return latch.Run("hold", {}, {}, 12e-9, facts), wave


def test_hold_allows_half_the_swing():
    cell = p_cell()
    run_, wave = _hold_run(cell, 0.49)
    assert latch.stored(cell, run_, wave, "hold")
    run_, wave = _hold_run(cell, 0.51)
    assert not latch.stored(cell, run_, wave, "hold")


def test_refined_offsets_lie_inside_the_bracket():
    offsets = run.refined_offsets(1e-9, 2e-9, 3)
    assert len(offsets) == 3
    assert min(offsets) > 1e-9 and max(offsets) < 2e-9


def test_window_moves_past_the_end_that_missed():
    # every offset passed: the window moves below the lowest; the last one failed: above the highest
    below = run.moved_offsets([1e-9, 2e-9, 3e-9], [True, True, True], 1.8e-9, 3, "case")
    assert below == pytest.approx([-0.8e-9, -0.2e-9, 0.4e-9])
    above = run.moved_offsets([1e-9, 2e-9, 3e-9], [False, True, False], 1.8e-9, 3, "case")
    assert above == pytest.approx([3.6e-9, 4.2e-9, 4.8e-9])
    with pytest.raises(MeasureError, match="case: the offsets bracket a boundary"):
        run.moved_offsets([1e-9, 2e-9, 3e-9], [False, True, True], 1.8e-9, 3, "case")


def _judged(job, kind, point, passes, round_number=0):
    """A round of a search in which each offset passes or fails as given."""
    offsets = job.offsets[kind][point]
    name = f"{kind}.{round_number}"
    runs = [latch.Run(f"{name}.{number}", {}, {}, 1e-9, {"point": point, "offset": offset, "pass": passed})
            for number, (offset, passed) in enumerate(zip(offsets, passes))]
    job.runs = {name: runs}
    job.results = {f"{job.prefix}.{name}": type("Result", (), {"waves": {r.name: r.facts["pass"] for r in runs},
                                                               "deck": Deck(name, "")})()}


def test_search_that_never_brackets_fails_after_its_moves(monkeypatch):
    job = run.Job(n_cell(), TYPICAL)
    point = next(iter(job.offsets["setup"]))
    job.offsets = {"setup": {point: job.offsets["setup"][point]}, "hold": {}}
    monkeypatch.setattr(latch, "stored", lambda cell, run_, wave, kind: wave)
    for number in range(latch.EXTENSIONS):
        _judged(job, "setup", point, [True] * len(job.offsets["setup"][point]))
        job.judge_round(0)
        assert job.moves["setup"][point] == number + 1 and job.rounds == 2
    _judged(job, "setup", point, [True] * len(job.offsets["setup"][point]))
    with pytest.raises(MeasureError, match=f"passes from .* after {latch.EXTENSIONS} moves of the window"):
        job.judge_round(0)


def test_search_ends_after_its_rounds_of_bisection(monkeypatch):
    job = run.Job(n_cell(), TYPICAL)
    point = next(iter(job.offsets["setup"]))
    job.offsets = {"setup": {point: job.offsets["setup"][point]}, "hold": {}}
    monkeypatch.setattr(latch, "stored", lambda cell, run_, wave, kind: wave)
    boundary = sum(latch.search_range(job.cell, "setup", point)) / 2 + 1e-12
    for number in range(latch.N_WINDOW_SEARCH["rounds"]):
        _judged(job, "setup", point, [offset >= boundary for offset in job.offsets["setup"][point]], number)
        job.judge_round(number)
    assert job.offsets["setup"][point] == [] and job.rounds == latch.N_WINDOW_SEARCH["rounds"]
    failing, passing = measure.boundary(*zip(*job.brackets["setup"][point]))
    assert failing < boundary <= passing and passing - failing < 60e-12


def test_leakage_state_that_flips_fails():
    cell = p_cell()
    states = latch.leakage_states(cell)
    printed = read_printed((CASES / "printed.txt").read_text(), "leakage")
    values = latch.leakage(cell, states[1:2], printed, "leakage")
    assert values == {"!PHI&A&!AN": pytest.approx(18.34243)}
    with pytest.raises(MeasureError, match="did not keep its stored level"):
        latch.leakage(cell, states[0:1], printed, "leakage")
    with pytest.raises(MeasureError, match="no leak1"):
        latch.leakage(cell, [states[1], states[1]], printed, "leakage")


def test_data_arc_loads_both_outputs_alike():
    cell = p_cell()
    runs = latch.data_arc_runs(cell, TYPICAL, "case")
    assert len(runs) == len(latch.DATA_SLEWS) * len(latch.LOADS) * 2
    assert all(set(item.loads) == {"Y", "YN"} and len(set(item.loads.values())) == 1 for item in runs)
    assert runs[0].facts["outputs"] == {"Y": True, "YN": False}
    assert runs[1].facts["outputs"] == {"Y": False, "YN": True}


# Gates of several input pairs

def test_deciding_side_states_of_and_or():
    cell = pao21_cell()
    # A decides only with C high and B low, B wherever A C is 0, C only with A high and B low
    states = {pin: [latch.label(side) for side in latch.deciding_states(cell, pin)] for pin in cell.pairs}
    assert states == {"A": ["!B&C"], "B": ["!A&!C", "!A&C", "A&!C"], "C": ["A&!B"]}
    assert [latch.sense(cell, pin) for pin in cell.pairs] == ["positive_unate"] * 3
    assert len(latch.data_arc_runs(cell, TYPICAL, "case")) == 5 * len(latch.DATA_SLEWS) * len(latch.LOADS) * 2


def test_exclusive_or_is_non_unate(monkeypatch):
    monkeypatch.setitem(latch.LATCHES, "tsel_pao21", {"inputs": {"A": "AN", "B": "BN"},
                                                      "function": lambda v: v["A"] != v["B"], "text": "A ^ B",
                                                      "search": latch.WINDOW_SEARCH})
    cell = latch._shape("tsel_pao21", SETTINGS.cells["tsel_pao21"].ports)
    assert [latch.label(side) for side in latch.deciding_states(cell, "A")] == ["!B", "B"]
    assert latch.sense(cell, "A") == "non_unate"
    # both vectors with the other output, the nearer first
    assert latch.prior_vectors(cell, {"A": True, "B": True}) == [{"A": False, "B": True}, {"A": True, "B": False}]


def test_slowest_side_state_of_each_entry_in_both_orders():
    key = ("B", 0, 0, True, "Y")
    for first, second in (((1e-10, 0, 0), (2e-10, 0, 0)), ((2e-10, 0, 0), (1e-10, 0, 0))):
        picked = run.slowest_by_pin({key: {"!A&!C": first, "A&!C": second}})
        assert picked == {"B": {(0, 0, True, "Y"): (2e-10, 0, 0)}}
    assert run.greatest_by_pin({("A", 0, 0, True): {"!B&C": -2e-10, "B": -1e-10}}) == {"A": {(0, 0, True): -1e-10}}
    with pytest.raises(MeasureError, match="no side state was measured"):
        run.slowest_by_pin({key: {}})


@pytest.mark.parametrize("entry, message", [
    (None, "tsel_pao21: no entry in latch.LATCHES"),
    ({"inputs": {"A": "AN"}, "text": "A", "search": latch.WINDOW_SEARCH}, "entry has no function"),
    ({"inputs": {"A": "AN"}, "function": lambda v: v["A"], "text": "A"}, "entry has no search"),
    ({"inputs": {"A": "AN", "D": "DN"}, "function": lambda v: v["A"], "text": "A", "search": latch.WINDOW_SEARCH}, "D, DN not among the ports"),
    ({"inputs": {"A": "AN", "B": "BN", "C": "CN"}, "function": lambda v: v["A"] and v["D"], "text": "A", "search": latch.WINDOW_SEARCH},
     "at A&!B&!C: the function fails .*KeyError"),
    ({"inputs": {"A": "AN", "B": "BN", "C": "CN"}, "function": lambda v: None, "text": "A", "search": latch.WINDOW_SEARCH},
     "gives None, not a logic level"),
    ({"inputs": {"A": "AN", "B": "BN", "C": "CN"}, "function": lambda v: (v["A"] and v["C"]) or v["B"],
      "text": "(A & B) | C", "search": latch.WINDOW_SEARCH}, "at !A&!B&C: '\\(A & B\\) \\| C' gives 1 and the function 0"),
    ({"inputs": {"A": "AN", "B": "BN", "C": "CN"}, "function": lambda v: (v["A"] and v["C"]) or v["B"],
      "text": "(A & C | B", "search": latch.WINDOW_SEARCH}, "unbalanced parentheses"),
    ({"inputs": {"A": "AN", "B": "BN", "C": "CN"}, "function": lambda v: v["A"] or v["B"], "text": "A | B",
      "search": latch.WINDOW_SEARCH},
     "the function never depends on C"),
])
def test_garbled_or_missing_function_fails(monkeypatch, entry, message):
    if entry is None:
        monkeypatch.delitem(latch.LATCHES, "tsel_pao21")
    else:
        monkeypatch.setitem(latch.LATCHES, "tsel_pao21", entry)
    with pytest.raises(config.ConfigError, match=message):
        pao21_cell()


def test_screened_input_searches_the_rest_in_its_greatest_state():
    job = run.Job(pao21_cell(), TYPICAL)
    assert job.screened == ["B"] and job.constraint_screened == ["A", "B", "C"] and job.rounds == 1
    screened = [point for point in job.offsets["hold"] if point[3] == "B"]
    # three side states at two input low levels, for either edge
    assert {(point[0], point[1], point[5]) for point in screened} == {latch.SCREEN_CONSTRAINT}
    assert len(screened) == 3 * 2 * 2
    for point in screened:
        greatest = dict(point[4]) == {"A": False, "C": True} and point[6] == 1
        passing = -1.0e-9 if greatest else -1.2e-9
        job.brackets["hold"][point] = [(passing - 0.1e-9, False), (passing, True)]
    points = job.greatest_points("hold")
    # the rest of a gate's grid: the middle PHI slew with both data edges and three loads, less the screen point
    assert len(points) == 2 * 5
    assert all(dict(point[4]) == {"A": False, "C": True} and point[6] == 1 for point in points)


def test_greatest_constraint_state_in_both_orders():
    job = run.Job(p_cell(), TYPICAL)
    screen = [point for point in job.offsets["setup"] if point[2]]
    assert sorted(point[6] for point in screen) == [0, 1]
    for greater in (0, 1):
        for point in screen:
            passing = 1.5e-9 if point[6] == greater else 1.2e-9
            job.brackets["setup"][point] = [(passing - 0.1e-9, False), (passing, True)]
        assert {point[6] for point in job.greatest_points("setup")} == {greater}


def test_p_gate_constraints_take_both_low_levels():
    cell = p_cell()
    assert cell.levels == [pytest.approx((0.15, 1.2)), (0.0, pytest.approx(1.2))]
    assert [latch.state_label(cell, {}, level) for level in (0, 1)] == ["low 0.15 V", "low 0 V"]
    # N gates take 0 V low from P gates and static cells alike
    assert n_cell().levels == [pytest.approx((0.0, 1.05))]
    point = (1, 0, True, "A", (), 2, 1)
    run_, = latch.constraint_runs(cell, TYPICAL, "case", "setup", {point: [1e-9]})
    assert run_.name == "case.setup.1.0.2.rise.low1.0"
    assert run_.loads == {"Y": pytest.approx(30e-15), "YN": pytest.approx(30e-15)}
    assert min(level for _, level in run_.sources["A"]) == 0.0


def test_window_of_a_gate_search():
    cell = pao21_cell()
    low, high = latch.search_range(cell, "setup", (0, 0, True, "A", (), 0, 0))
    assert (low, high) == pytest.approx((0.313e-9, 2.113e-9), abs=1e-12)
    assert latch.search_range(cell, "hold", (0, 0, True, "A", (), 0, 0)) == pytest.approx((-high, -low))
    # setup grows with the load on the outputs by 55 ps/fF past the first load, and hold falls by 20 ps/fF
    loaded = latch.search_range(cell, "setup", (0, 0, True, "A", (), 2, 0))
    assert loaded[0] - low == pytest.approx(27 * 55e-12)
    loaded = latch.search_range(cell, "hold", (0, 0, True, "A", (), 2, 0))
    assert loaded[1] + low == pytest.approx(-27 * 20e-12)


def test_gate_decks_hold_every_pair():
    cell = pao21_cell()
    runs = latch.enable_arc_runs(cell, TYPICAL, "case", {True: [{"A": True, "B": True, "C": True}], False: []})
    # 111 opens after each of the three vectors with Y low, nearest first
    assert [run.facts["prior"] for run in runs[:3]] == ["!A&!B&C", "A&!B&!C", "!A&!B&!C"]
    assert {pin for pin, points in runs[0].sources.items() if len(points) > 1} == {"PHI", "A", "AN", "B", "BN"}
    deck = latch.transient_deck(cell, TYPICAL, "case", runs[:1])
    assert "xdut vdd vss phi pref a an b bn c cn y yn tsel_pao21" in deck.text
    assert all(f"alter @v{pin}[pwl]" in deck.text for pin in ("a", "an", "b", "bn", "c", "cn"))
    assert runs[0].name == "case.enable.0.0.rise.A1B1C1.A0B0C1"
    assert runs[0].loads == {"Y": pytest.approx(3e-15), "YN": pytest.approx(3e-15)}
    assert runs[0].facts["state"] == "A&B&C after !A&!B&C"


def test_enable_runs_of_chosen_priors():
    cell = pao21_cell()
    state = {"A": True, "B": True, "C": True}
    runs = latch.enable_arc_runs(cell, TYPICAL, "case", {True: [state], False: []}, [(0, 0)],
                                 {"A&B&C": [{"A": True, "B": False, "C": False}]})
    assert [run.facts["prior"] for run in runs] == ["A&!B&!C"]


def test_single_pair_enable_runs_keep_one_prior():
    runs = latch.enable_arc_runs(p_cell(), TYPICAL, "case", grid=[(0, 0)])
    assert [run.name for run in runs] == ["case.enable.0.0.rise", "case.enable.0.0.fall"]


def test_prior_of_a_constant_gate_fails():
    # the configuration refuses such a gate, so the cell is altered after it was read
    cell = dataclasses.replace(pao21_cell(), function=lambda vector: True)
    with pytest.raises(MeasureError, match="the output is 1 at every vector"):
        latch.prior_vectors(cell, {"A": True, "B": True, "C": True})


def test_leakage_states_of_a_gate():
    # a gate with several input pairs is taken open only, at each of its eight vectors
    states = latch.leakage_states(pao21_cell())
    assert len(states) == 8
    assert states[0][0] == "!PHI&!A&AN&!B&BN&!C&CN"
    assert all(clock_open for _, clock_open, _, _ in states)


# ngspice output

def test_printed_values():
    assert read_printed((CASES / "printed.txt").read_text(), "leakage")["leak0"] == pytest.approx(1.834243e-11)


def test_garbled_printed_value_fails():
    with pytest.raises(SpiceError, match="leakage: unparsed value in 'true0 = 1.05000e"):
        read_printed((CASES / "printed_garbled.txt").read_text(), "leakage")


def test_waves():
    wave = read_wave(CASES / "good.txt", "deck")
    assert list(wave) == ["time", "v(y)", "v(yn)"]
    assert wave["v(y)"][1] == 0.5


def test_garbled_wave_fails():
    with pytest.raises(SpiceError, match="deck: garbled.txt line 3 is not numbers"):
        read_wave(CASES / "garbled.txt", "deck")
    with pytest.raises(SpiceError, match="line 3 has 2 of 3 columns"):
        read_wave(CASES / "short_row.txt", "deck")
    with pytest.raises(SpiceError, match="deck: missing.txt was not written"):
        read_wave(CASES / "missing.txt", "deck")


def test_failed_measure_and_aborted_run_fail():
    with pytest.raises(SpiceError, match="data: ngspice says 'Error: measure"):
        check_log((CASES / "failed_measure.log").read_text(), "data")
    with pytest.raises(SpiceError, match="Timestep too small"):
        check_log((CASES / "aborted.log").read_text(), "hold")


def test_wrong_kit_fails():
    with pytest.raises(SpiceError, match="kit nokit is not ihp-sg13g2"):
        kit_folder("nokit")


def test_missing_program_fails(tmp_path):
    with pytest.raises(SpiceError, match="nospice is not installed"):
        Pool(tmp_path, 1, program="nospice")


def test_run_with_unparsed_output_fails(tmp_path):
    pool = Pool(tmp_path, 1, program=str(CASES / "fake_ngspice"))
    with pytest.raises(SpiceError, match="divider: unparsed value in 'leak0 = not-a-number'"):
        pool.run([Deck("divider", (CASES / "divider.sp").read_text())])
    assert pool.runs == 1


def test_ngspice_run(tmp_path):
    pool = Pool(tmp_path, 1)
    result, = pool.run([Deck("divider", (CASES / "divider.sp").read_text())])
    assert result.printed["middle"] == pytest.approx(0.9)
    assert "set num_threads=1" in (tmp_path / "divider" / ".spiceinit").read_text()
    assert pool.runs == 1


def test_pool_takes_no_more_workers_than_the_machine_gives(tmp_path):
    assert Pool(tmp_path, 10_000).workers <= len(__import__("os").sched_getaffinity(0))


# Inputs of a characterisation

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(run.CharacteriseError, match="no extracted netlist .*signoff extract"):
        run.netlist("tsel_pbuf", tmp_path)


def test_missing_characterisation_fails(tmp_path):
    with pytest.raises(run.CharacteriseError, match="tsel_pbuf has not been characterised"):
        run.write_libraries(SETTINGS, ["tsel_pbuf"], tmp_path / "scratch", tmp_path / "lib")


def test_levels_from_the_configuration():
    assert SETTINGS.level("tsel_pbuf", "Y", TYPICAL) == pytest.approx((0.12, 0.95))
    assert SETTINGS.level("tsel_nbuf", "A", TYPICAL) == pytest.approx((0.0, 1.05))
    assert config.evaluate("vdd - 0.12", {"vdd": 1.08}) == pytest.approx(0.96)
    with pytest.raises(config.ConfigError, match="unknown name vbias"):
        config.evaluate("vbias + 1", {"vdd": 1.2})
    with pytest.raises(config.ConfigError, match="not a plain expression"):
        config.evaluate("__import__('os')", {})


def test_corners_from_the_locked_limits():
    corners = {corner.name: corner for corner in config.read().corners}
    assert corners["slow_1p08V_125C"] == Corner("slow_1p08V_125C", "ss", 1.08, 125.0, {"vpref": 1.0, "vnref": 0.1})


def test_group_name_drops_the_corner_and_the_numbers():
    assert group_name("typ_1p20V_25C.ec_cdfrq.search.3.1") == "ec_cdfrq.search"
    assert group_name("slow_1p08V_125C.tsel_pbuf.leakage") == "tsel_pbuf.leakage"


def test_gate_constraints_at_the_middle_phi_slew_only():
    # the buffers keep the whole grid
    assert latch.constraint_grid(pao21_cell()) == [(1, data, load) for data in (0, 1) for load in (0, 1, 2)]
    assert len(latch.constraint_grid()) == (len(latch.CLOCK_SLEWS) * len(latch.CONSTRAINT_DATA_SLEWS)
                                            * len(latch.LOADS))
