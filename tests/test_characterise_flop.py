import numpy as np
import pytest

from ecotone import liberty as lib, verilog
from ecotone.characterise import __main__ as command, config, flop, run
from ecotone.characterise.measure import MeasureError

CASES = run.ROOT / "tests" / "cases" / "characterise_flop"
SETTINGS = config.read(CASES / "flops.toml")
TYPICAL = SETTINGS.corner("typ_1p20V_25C")


def scan_cell():
    return flop.flop_cell("ec_sdfrq_dr", SETTINGS, TYPICAL, 70.0, "ec_sdfrq_dr.spice")


def sense_cell():
    return flop.flop_cell("ec_cdfrq", SETTINGS, TYPICAL, 50.0, "ec_cdfrq.spice")


def enable_cell():
    return flop.flop_cell("ec_edfsq", SETTINGS, TYPICAL, 60.0, "ec_edfsq.spice")


# Cells from the configuration

def test_cells_from_the_configuration():
    cell = sense_cell()
    assert cell.inputs == ["CK", "D", "DN", "RN"]
    assert cell.free == ["D"]
    assert cell.levels["DN"] == pytest.approx((0.0, 1.05))
    assert cell.levels["CK"] == pytest.approx((0.0, 1.2))
    assert run.library_cells(SETTINGS) == ["ec_sdfrq_dr", "ec_cdfrq", "ec_edfsq"]


def test_cell_with_no_ports_fails():
    settings = config.read(CASES / "noports.toml")
    with pytest.raises(config.ConfigError, match="ec_cdfrq has no \\[\\[cell\\]\\] entry"):
        flop.flop_cell("ec_cdfrq", settings, TYPICAL, 50.0, "ec_cdfrq.spice")


def test_wrong_kit_fails():
    with pytest.raises(config.ConfigError, match="the kit is nokit"):
        config.read(CASES / "nokit.toml")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(run.CharacteriseError, match="ec_cdfrq: no netlist at .*nowhere/ec_cdfrq.spice"):
        run.netlist("ec_cdfrq", pattern="nowhere/{cell}.spice")


def test_garbled_area_fails():
    assert command.area("ec_cdfrq=51.5") == ("ec_cdfrq", 51.5)
    with pytest.raises(Exception, match="'ec_cdfrq=wide' is not CELL=UM2"):
        command.area("ec_cdfrq=wide")


# Next state and side states

def test_next_state_of_the_scan_mux():
    cell = scan_cell()
    assert cell.next_state({"D": True, "SI": False, "SE": False})
    assert not cell.next_state({"D": True, "SI": False, "SE": True})
    assert cell.next_state_text() == "(SE & SI) | (!SE & D)"
    assert sense_cell().next_state_text() == "D & !DN"


def test_searches_take_each_deciding_side_state():
    searches = flop.searches(scan_cell())
    select = [search for search in searches if search.pin == "SE" and search.kind == "setup" and search.rising]
    # SE decides only where D and SI differ
    assert sorted(flop.label(search.state) for search in select) == ["!D&SI", "D&!SI"]
    clear = [search for search in searches if search.pin == "RN"]
    assert sorted(search.kind for search in clear) == ["recovery", "removal"]
    assert all(scan_cell().next_state(search.state) for search in clear)


def test_next_state_of_the_enable():
    cell = enable_cell()
    assert cell.free == ["D", "DE"]
    assert cell.next_state({"D": True, "DE": True})
    assert not cell.next_state({"D": True, "DE": False}, False)
    assert cell.next_state({"D": False, "DE": False}, True)
    with pytest.raises(MeasureError, match="needs the stored level"):
        cell.next_state({"D": True, "DE": False})
    assert cell.next_state_text() == "(DE & D) | (!DE & IQ)"


def test_enable_searches_take_the_stored_level_where_it_decides():
    searches = flop.searches(enable_cell())
    data = {flop.label(search.side) for search in searches if search.pin == "D"}
    # D decides only while DE is 1, whatever is stored
    assert data == {"DE"}
    enable = {flop.label(search.side) for search in searches if search.pin == "DE"}
    # DE decides only where D differs from the stored level
    assert enable == {"!D&IQ", "D&!IQ"}
    assert len([search for search in searches if search.pin == "DE"]) == 8
    # The set holds Q at 1, so recovery and removal store a 0 from D
    forced = [search for search in searches if search.pin == "SN"]
    assert sorted(search.kind for search in forced) == ["recovery", "removal"]
    assert all(search.state == {"D": False, "DE": True} for search in forced)


def test_enable_constraint_runs_store_what_the_winning_edge_decides():
    cell = enable_cell()
    search = next(search for search in flop.searches(cell)
                  if search.pin == "DE" and search.kind == "hold" and search.rising and search.stored)
    # DE rises after the edge: the flop keeps its stored 1 although D is 0
    run_ = flop.constraint_run(cell, search, 0.1e-9, "test", 0)
    assert (run_.facts["expect"], run_.facts["prior"]) == (True, True)
    recovery = next(search for search in flop.searches(cell) if search.kind == "recovery")
    run_ = flop.constraint_run(cell, recovery, 0.1e-9, "test", 0)
    assert (run_.facts["expect"], run_.facts["prior"]) == (False, True)
    removal = next(search for search in flop.searches(cell) if search.kind == "removal")
    run_ = flop.constraint_run(cell, removal, 0.1e-9, "test", 0)
    assert (run_.facts["expect"], run_.facts["prior"]) == (True, True)


def test_each_constraint_takes_the_clock_edge_where_it_is_greatest():
    # setup and recovery at the block's 30 ps clock, hold and removal at the slowest edge of the CK-to-Q tables
    cell = scan_cell()
    ramps = {}
    for search in flop.searches(cell):
        run_ = flop.constraint_run(cell, search, 0.1e-9, "test", 0)
        times = [time for time, _ in run_.sources["CK"]]
        rise = next(index for index in range(1, len(times)) if times[index] >= flop.SEARCH_EDGE)
        ramps.setdefault(search.kind, set()).add(round((times[rise] - times[rise - 1]) * 1e12))
    fast, slow = round(0.03e3 * flop.RAMP), round(1.0e3 * flop.RAMP)
    assert ramps == {"setup": {fast}, "recovery": {fast}, "hold": {slow}, "removal": {slow}}
    assert flop.CONSTRAINT_CLOCK_SLEWS["setup"][0] < min(flop.CLOCK_SLEWS)
    assert flop.CONSTRAINT_CLOCK_SLEWS["hold"][-1] == max(flop.CLOCK_SLEWS)


def test_loading_pulse_has_the_enable_high():
    cell = enable_cell()
    start, events = flop._stimulus(cell, {"D": True, "DE": False}, False)
    assert start["DE"] and not start["D"]
    assert (flop.CHANGE, flop.FAST, "DE", False) in events


def test_set_arcs_rise_and_leakage_holds_a_1_under_the_set():
    cell = enable_cell()
    runs = flop.force_arc_runs(cell, TYPICAL, "test")
    assert runs and all(run_.facts["rising"] and run_.facts["source"] == "SN" for run_ in runs)
    assert all(".preset." in run_.name for run_ in runs)
    held = [state for state in flop.leakage_states(cell) if state[3]]
    assert held == [("!CK&!D&!DE&!SN", False, True, True)]


def test_passive_states_split_by_when():
    whens = [when for when, _, _ in flop.passive_states(scan_cell(), "D")]
    assert whens == [None, "!CK&RN&!SI&!SE", "!CK&RN&SI&!SE"]
    assert [when for when, _, _ in flop.passive_states(sense_cell(), "D")] == [None, "!CK&RN"]


# Stimulus

def test_complement_follows_its_partner():
    cell = sense_cell()
    points = flop.waves(cell, {"CK": False, "RN": True, "D": False}, [(1e-9, 0.1e-9, "D", True)])
    assert points["D"] == [(0.0, 0.0), (0.95e-9, 0.0), (1.05e-9, 1.05)]
    assert points["DN"] == [(0.0, 1.05), (0.95e-9, 1.05), (1.05e-9, 0.0)]


def test_overlapping_edges_fail():
    cell = sense_cell()
    events = [(1e-9, 0.2e-9, "D", True), (1.1e-9, 0.2e-9, "D", False)]
    with pytest.raises(MeasureError, match="D: edge at 1.1 ns overlaps"):
        flop.waves(cell, {"CK": False, "RN": True, "D": False}, events)


# Constraint judging

def _search_wave(cell, cross_at, end_level=1.2, glitch=None, prior_level=0.0):
    """Q rising through its middle at `cross_at`, from a clock edge at 5 ns."""
    time = np.linspace(0, 9e-9, 9001)
    q = np.where(time < cross_at, prior_level, end_level)
    if glitch:
        q = np.where((time > glitch[0]) & (time < glitch[1]), 0.0, q)
    wave = {"time": time, "v(q)": q}
    facts = {"expect": True, "prior": False, "from": 4.8e-9, "judge": 8.5e-9, "edge": 5e-9}
    return flop.Run("search", {}, {}, 9e-9, facts), wave


def test_response_is_the_clock_to_output_delay():
    cell = sense_cell()
    run_, wave = _search_wave(cell, 5.25e-9)
    assert flop.response(cell, run_, wave) == pytest.approx(0.25e-9, abs=2e-12)


def test_response_of_a_glitch_or_a_wrong_end_is_none():
    cell = sense_cell()
    assert flop.response(cell, *_search_wave(cell, 5.25e-9, glitch=(6e-9, 6.5e-9))) is None
    # just short of the lowest 1, 90% of the swing
    assert flop.response(cell, *_search_wave(cell, 5.25e-9, end_level=1.079)) is None
    assert flop.response(cell, *_search_wave(cell, 5.25e-9, end_level=1.081)) is not None


def test_output_not_at_its_prior_level_fails():
    cell = sense_cell()
    with pytest.raises(MeasureError, match="Q did not hold its prior level"):
        flop.response(cell, *_search_wave(cell, 5.25e-9, prior_level=0.6))


def test_pushout_just_past_the_limit_fails():
    search = flop.Search("setup", "D", True, {}, (0, 0))
    search.take(0, {search.failing: None, search.passing: 200e-12}, "case")
    assert search.passes(220e-12 * 0.999)
    assert not search.passes(220e-12 * 1.001)
    search.take(1, {0.1e-9: 221e-12}, "case")
    assert search.failing == 0.1e-9
    search.take(2, {0.2e-9: 219e-12}, "case")
    assert search.passing == 0.2e-9


def _bracketed(failing, passing):
    search = flop.Search("setup", "D", True, {}, (0, 0), nominal=200e-12)
    search.failing, search.passing = failing, passing
    return search


def test_search_stops_within_a_share_of_its_value():
    width = flop.SHARE * 100e-12
    assert _bracketed(100e-12 - width * 0.999, 100e-12).offsets(3) == []
    assert len(_bracketed(100e-12 - width * 1.001, 100e-12).offsets(3)) == 1
    assert _bracketed(-100e-12 - width * 0.999, -100e-12).offsets(3) == []
    assert len(_bracketed(-100e-12 - width * 1.001, -100e-12).offsets(3)) == 1


def test_search_near_zero_stops_at_the_resolution():
    assert _bracketed(-flop.RESOLUTION * 0.999, 0.0).offsets(3) == []
    assert len(_bracketed(-flop.RESOLUTION * 1.001, 0.0).offsets(3)) == 1


def test_search_before_its_first_round_is_not_done():
    search = flop.Search("setup", "D", True, {}, (0, 0))
    assert search.offsets(0) == [search.failing, search.passing]
    assert not search.done


def test_search_range_that_does_not_bracket_fails():
    search = flop.Search("hold", "D", False, {}, (0, 0))
    with pytest.raises(MeasureError, match="case: fails even at 1000 ps"):
        search.take(0, {search.failing: None, search.passing: None}, "case")
    search = flop.Search("hold", "D", False, {}, (0, 0))
    with pytest.raises(MeasureError, match="case: passes already at -500 ps"):
        search.take(0, {search.failing: 200e-12, search.passing: 200e-12}, "case")


# Picks

def test_slowest_side_state_in_both_orders():
    key = (0, 0, True, "Q")
    assert flop.slowest_arcs({key: {"SE": (3e-10, 1, 2), "!SE": (2e-10, 3, 4)}})[key] == (3e-10, 1, 2)
    assert flop.slowest_arcs({key: {"SE": (2e-10, 1, 2), "!SE": (3e-10, 3, 4)}})[key] == (3e-10, 3, 4)
    with pytest.raises(MeasureError):
        flop.slowest_arcs({key: {}})


def test_greatest_constraint_in_both_orders():
    key = ("setup", "SE", True, (0, 0))
    assert flop.greatest_constraints({key: {"D&!SI": 1e-10, "!D&SI": 2e-10}})[key] == 2e-10
    assert flop.greatest_constraints({key: {"D&!SI": 2e-10, "!D&SI": 1e-10}})[key] == 2e-10
    assert flop.greatest_constraints({key: {"D&!SI": -2e-10, "!D&SI": -1e-10}})[key] == -1e-10
    with pytest.raises(MeasureError, match="no side state was searched"):
        flop.greatest_constraints({key: {}})


# Passive and leakage runs

def _supply_wave(time, q):
    zero = np.zeros_like(time)
    return {"time": time, "v(q)": q, "i(vvdd)": np.full_like(time, -1e-10), "i(vvss)": zero,
            **{f"v({pin})": zero for pin in ("ck", "d", "dn", "rn")},
            **{f"i(v{pin})": zero for pin in ("ck", "d", "dn", "rn")}}


def test_output_that_moves_in_a_passive_run_fails():
    cell = sense_cell()
    time = np.linspace(0, 10e-9, 1001)
    facts = {"pin": "D", "first_rising": True, "windows": [(4e-9, 7e-9), (7e-9, 9.9e-9)]}
    run_ = flop.Run("passive", {}, {}, 10e-9, facts)
    for moved, fails in ((0.59, False), (0.61, True)):
        q = np.where((time > 5e-9) & (time < 5.5e-9), moved, 0.0)
        if fails:
            with pytest.raises(MeasureError, match="Q moved by 0.61 V"):
                flop.passive(cell, run_, _supply_wave(time, q))
        else:
            energies, charges = flop.passive(cell, run_, _supply_wave(time, q))
            assert set(energies) == {True, False}
            assert set(charges) == {"D", "DN"}


def test_leakage_state_that_flips_fails():
    cell = sense_cell()
    time = np.linspace(0, 100e-6, 1001)
    run_ = flop.Run("leakage", {}, {}, 100e-6, {"when": "!CK&!D&DN&RN&IQ", "stored": True})
    assert flop.leakage(cell, run_, _supply_wave(time, np.full_like(time, 1.2))) == pytest.approx(120.0)
    with pytest.raises(MeasureError, match="did not keep its stored level"):
        flop.leakage(cell, run_, _supply_wave(time, np.zeros_like(time)))


def test_mid_crossings():
    time = np.linspace(0, 4e-9, 401)
    values = np.where((time > 1e-9) & (time < 2e-9), 1.2, 0.0)
    assert flop.mid_crossings(time, values, 0.6, 0.0) == 2
    assert flop.mid_crossings(time, values, 0.6, 1.5e-9) == 1


# Liberty and Verilog

def _figures(slews, outputs):
    return {(i, j, rising, output): (1e-10 * (i + 1) + 1e-11 * j + (2e-12 if rising else 0), 5e-11, 2e-14)
            for i in range(len(slews)) for j in range(len(flop.LOADS)) for rising in (True, False)
            for output in outputs}


def _constraints(cell):
    values = {}
    for search in flop.searches(cell):
        values[search.key] = {"setup": 1.5e-10, "hold": -1e-10, "recovery": 8e-11, "removal": -6e-11}[search.kind]
        if search.kind in ("setup", "hold") and not search.rising:
            values[search.key] += 2e-11
    return values


def _energies(cell):
    energies = {}
    for pin in (cell.clock, cell.force, *cell.free):
        for when in [None] + [when for when, _, _ in flop.passive_states(cell, pin)[1:]]:
            energies[(pin, when)] = {0: {True: 1e-15, False: 3e-15}}
    return energies


def liberty_cell(cell):
    capacitances = {pin: 0.002 for pin in cell.inputs}
    leakages = {when: 100.0 + number for number, (when, *_) in enumerate(flop.leakage_states(cell))}
    return flop.liberty_cell(cell, _figures(flop.CLOCK_SLEWS, cell.outputs), _figures(flop.CLEAR_SLEWS, cell.outputs),
                             _constraints(cell), capacitances, leakages, _energies(cell))


def parsed():
    cells = [liberty_cell(scan_cell()), liberty_cell(sense_cell()), liberty_cell(enable_cell())]
    text = lib.library_text("flops_typ_1p20V_25C", TYPICAL, cells, "test")
    return {cell["name"]: cell for cell in lib.groups(lib.parse(text), "cell")}


def _pins(cell):
    return {pin["name"]: pin for pin in lib.groups(cell, "pin")}


def test_ff_groups():
    cells = parsed()
    scan, = lib.groups(cells["ec_sdfrq_dr"], "ff")
    assert scan["name"] == "IQ, IQN"
    assert scan["attrs"] == {"next_state": "(SE & SI) | (!SE & D)", "clocked_on": "CK", "clear": "!RN"}
    sense, = lib.groups(cells["ec_cdfrq"], "ff")
    assert sense["attrs"] == {"next_state": "D & !DN", "clocked_on": "CK", "clear": "!RN"}
    assert _pins(cells["ec_sdfrq_dr"])["QN"]["attrs"]["function"] == "IQN"
    assert [group["name"] for group in lib.groups(cells["ec_cdfrq"], "pg_pin")] == ["VDD", "VSS"]


def test_latch_cells_have_no_ff_group():
    text = "\n".join(lib.cell_text(lib.Cell("plain", 1.0, {}, [])))
    assert "ff (" not in text


def test_flop_arcs_and_constraints():
    pins = _pins(parsed()["ec_cdfrq"])
    timings = {(timing["attrs"]["related_pin"], timing["attrs"]["timing_type"]): timing
               for timing in lib.groups(pins["Q"], "timing")}
    assert set(timings) == {("CK", "rising_edge"), ("RN", "clear")}
    assert [group["type"] for group in timings[("RN", "clear")]["groups"]] == ["cell_fall", "fall_transition"]
    assert timings[("RN", "clear")]["attrs"]["timing_sense"] == "positive_unate"
    # DN's rise is D's fall: the same events
    d_setup, = [timing for timing in lib.groups(pins["D"], "timing") if timing["attrs"]["timing_type"] == "setup_rising"]
    dn_setup, = [timing for timing in lib.groups(pins["DN"], "timing")
                 if timing["attrs"]["timing_type"] == "setup_rising"]
    d_tables = {group["type"]: group["attrs"]["values"] for group in d_setup["groups"]}
    dn_tables = {group["type"]: group["attrs"]["values"] for group in dn_setup["groups"]}
    assert dn_tables["rise_constraint"] == d_tables["fall_constraint"]
    assert d_tables["rise_constraint"] != d_tables["fall_constraint"]
    assert {timing["attrs"]["timing_type"] for timing in lib.groups(pins["RN"], "timing")} == {
        "recovery_rising", "removal_rising"}


def test_flop_verilog_model():
    text = verilog.flop_model(parsed()["ec_sdfrq_dr"])
    assert "      state <= (SE & SI) | (!SE & D);" in text
    assert "    (posedge CK => (Q : D)) = (0.212, 0.21);" in text
    assert "    (negedge RN => (QN : 1'b1)) = 0.212;" in text
    assert "    $setuphold(posedge CK, SE, 0.17, -0.08);" in text
    assert "    $recrem(posedge RN, posedge CK, 0.08, -0.06);" in text


def test_flop_verilog_model_without_a_clear_arc_fails():
    cell = parsed()["ec_cdfrq"]
    q = _pins(cell)["Q"]
    q["groups"] = [group for group in q["groups"] if group["attrs"].get("timing_type") != "clear"]
    with pytest.raises(verilog.VerilogError, match="no single clear arc from RN to Q"):
        verilog.flop_model(cell)


def test_preset_groups_and_arcs():
    cell = parsed()["ec_edfsq"]
    ff, = lib.groups(cell, "ff")
    assert ff["attrs"] == {"next_state": "(DE & D) | (!DE & IQ)", "clocked_on": "CK", "preset": "!SN"}
    timings = {(timing["attrs"]["related_pin"], timing["attrs"]["timing_type"]): timing
               for timing in lib.groups(_pins(cell)["Q"], "timing")}
    assert set(timings) == {("CK", "rising_edge"), ("SN", "preset")}
    assert [group["type"] for group in timings[("SN", "preset")]["groups"]] == ["cell_rise", "rise_transition"]
    assert timings[("SN", "preset")]["attrs"]["timing_sense"] == "negative_unate"


def test_preset_verilog_model():
    text = verilog.flop_model(parsed()["ec_edfsq"])
    assert "// ec_edfsq: a flip-flop on the rising edge of CK, set while SN is low" in text
    assert "      state <= 1'b1;" in text
    assert "      state <= (DE & D) | (!DE & state);" in text
    assert "    (negedge SN => (Q : 1'b1)) = 0.212;" in text
    assert "    $setuphold(posedge CK, DE, 0.17, -0.08);" in text
    assert "    $recrem(posedge SN, posedge CK, 0.08, -0.06);" in text


def test_flop_verilog_model_with_clear_and_preset_fails():
    cell = parsed()["ec_edfsq"]
    ff, = lib.groups(cell, "ff")
    ff["attrs"]["clear"] = "!SN"
    with pytest.raises(verilog.VerilogError, match="one active-low clear or preset"):
        verilog.flop_model(cell)


def test_flop_verilog_model_with_an_active_high_preset_fails():
    cell = parsed()["ec_edfsq"]
    ff, = lib.groups(cell, "ff")
    ff["attrs"]["preset"] = "SN"
    with pytest.raises(verilog.VerilogError, match="an active-low preset, not 'SN'"):
        verilog.flop_model(cell)


def test_constraint_tables_carry_their_clock_edge():
    pins = _pins(parsed()["ec_edfsq"])
    for pin, kind, slew in (("D", "setup_rising", 0.03), ("D", "hold_rising", 1.0), ("SN", "recovery_rising", 0.03),
                            ("SN", "removal_rising", 1.0)):
        timing, = [group for group in lib.groups(pins[pin], "timing") if group["attrs"]["timing_type"] == kind]
        for table in timing["groups"]:
            assert lib.floats(table["attrs"]["index_1"][0][0]) == [slew]
