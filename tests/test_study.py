import importlib.util

import pytest

from ecotone import ROOT

SPEC = importlib.util.spec_from_file_location("reference_sweep", ROOT / "benches" / "study" / "reference_sweep.py")
sweep = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(sweep)

TT = {"process": "tt", "vdd": 1.2, "temp": 25.0, "vpref": 1.05, "vnref": 0.15}


def point(value, wrong=0, margin=300.0):
    return {"value": value, "figures": {"wrong_bits": wrong, "worst_margin_mv": margin}}


# vpref passes down to 0.825 V and fails from 0.800 V, as at tt
STEPS = [point(1.05), point(1.025), point(0.85), point(0.825, margin=1.0),
         point(0.8, wrong=5, margin=-600), point(0.775, wrong=5, margin=-600)]


# Window edges
def test_edge_just_past_lower_limit():
    assert sweep.window_edge(STEPS, 1.05, -1) == (0.825, 0.8)


def test_edge_just_past_upper_limit():
    points = [point(0.15), point(0.175), point(0.2, margin=1.0), point(0.225, wrong=3, margin=-10)]
    assert sweep.window_edge(points, 0.15, +1) == (0.2, 0.225)


@pytest.mark.parametrize("falling", [False, True], ids=["rising", "falling"])
def test_edge_does_not_depend_on_order(falling):
    points = sorted(STEPS, key=lambda p: p["value"], reverse=falling)
    assert sweep.window_edge(points, 1.05, -1) == (0.825, 0.8)


def test_pass_beyond_first_failure_does_not_widen_window():
    points = STEPS + [point(0.75)]
    assert sweep.window_edge(points, 1.05, -1) == (0.825, 0.8)
    assert sweep.stray_passes(points, 0.8, -1) == [0.75]


def test_grid_end_without_failure():
    points = [point(0.15), point(0.125), point(0.1)]
    assert sweep.window_edge(points, 0.15, -1) == (0.1, None)


def test_failing_corner_value_has_no_window():
    points = [point(1.05, wrong=1), point(1.025)]
    assert sweep.window_edge(points, 1.05, -1) == (None, 1.05)


@pytest.mark.parametrize("margin, ok", [(0.0, False), (0.1, True)])
def test_zero_margin_is_a_failure(margin, ok):
    assert sweep.passes(point(0.9, margin=margin)) is ok


def test_run_without_figures_is_a_failure():
    points = [point(1.05), {"value": 1.025, "figures": None}, point(1.0)]
    assert sweep.window_edge(points, 1.05, -1) == (1.05, 1.025)


def test_missing_corner_value_fails():
    with pytest.raises(sweep.StudyError, match="corner value"):
        sweep.window_edge(STEPS[1:], 1.05, -1)


# signoff sim printout
def test_parse_points_reads_each_value():
    text = ("tsel_cascade typ_1p20V_25C vpref=0.8: high=1..2, low=0..1, wrong_bits=5, worst_margin_mv=-600\n"
            "tsel_cascade typ_1p20V_25C vpref=0.825: high=1..2, low=0..1, wrong_bits=0, worst_margin_mv=267.2\n"
            "tsel_cascade slow_1p08V_125C vpref=0.8: wrong_bits=0, worst_margin_mv=298\n")
    points = sweep.parse_points(text, "typ_1p20V_25C", "vpref")
    assert points == {0.8: {"wrong_bits": 5, "worst_margin_mv": -600},
                      0.825: {"wrong_bits": 0, "worst_margin_mv": 267.2}}


def test_parse_points_garbled_line_fails_the_point():
    text = "tsel_cascade typ_1p20V_25C vpref=0.8: ngspice error, wrong_bits=\n"
    points = sweep.parse_points(text, "typ_1p20V_25C", "vpref")
    assert points == {0.8: None}
    assert not sweep.passes({"value": 0.8, "figures": points[0.8]})


# Bounds
def vt_table(slope_n=0.1, slope_p=0.1):
    vsb = [round(j * 0.025, 4) for j in range(41)]
    return {"vsb": vsb, "vtn": [0.4 + slope_n * v for v in vsb], "vtp": [0.4 + slope_p * v for v in vsb]}


def test_bounds_at_corner_back_bias():
    # |Vtp| at 0.15 V is 0.415, Vtn at 0.15 V is 0.415
    limit = sweep.bounds(TT, vt_table())
    assert limit["pref_min"] == pytest.approx(0.83)
    assert limit["nref_max"] == pytest.approx(1.2 - 0.83)
    assert limit["overlap_margin"] == pytest.approx(0.83 - 0.9)


def test_self_consistent_bounds():
    # v = 2 (0.4 + 0.1 (1.2 - v)) gives v = 1.04 / 1.2; v = 1.2 - 2 (0.4 + 0.1 v) gives v = 0.4 / 1.2
    assert sweep.self_consistent(TT, vt_table(), "vpref") == pytest.approx(1.04 / 1.2, abs=1e-6)
    assert sweep.self_consistent(TT, vt_table(), "vnref") == pytest.approx(0.4 / 1.2, abs=1e-6)


def test_back_bias_outside_table_fails():
    short = {"vsb": [0.0, 0.025], "vtn": [0.4, 0.41], "vtp": [0.4, 0.41]}
    with pytest.raises(sweep.StudyError, match="outside"):
        sweep.bounds(TT, short)


def test_ragged_table_fails():
    with pytest.raises(sweep.StudyError, match="ragged"):
        sweep.interpolate([0.0, 0.025], [0.4], 0.01)


# Corner files and decks
def test_corner_without_references_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 25\n')
    with pytest.raises(sweep.StudyError, match="params"):
        sweep.corners(path)


def test_locked_corners_are_read():
    table = sweep.corners()
    assert table["slow_1p08V_125C"]["vpref"] == 1.0
    assert table["slow_1p08V_125C"]["vnref"] == pytest.approx(0.1)


def test_corner_deck_swaps_header():
    text = sweep.PAPER_DECK.read_text()
    deck = sweep.corner_deck(text, {"process": "ss", "vdd": 1.08, "temp": 125.0, "vpref": 1.0, "vnref": 0.1})
    assert ".lib cornerMOSlv.lib mos_ss" in deck
    assert ".param vdd=1.08 vpref=1.0 vnref=0.1" in deck
    assert ".temp 125\n" in deck


def test_corner_deck_without_header_fails():
    with pytest.raises(sweep.StudyError, match="header"):
        sweep.corner_deck("* title\n.temp 25\n", TT)


def test_grid_stays_between_rails():
    values = sweep.grid(TT, "vnref")
    assert values[0] == 0.15
    assert min(values) == 0.0 and max(values) == pytest.approx(0.75)
    assert len(values) == 31


def test_missing_figure_fails():
    with pytest.raises(sweep.StudyError, match="wrong_bits"):
        sweep.require({"worst_margin_mv": 1.0}, ["wrong_bits", "worst_margin_mv"], "run")


def test_failed_ngspice_run_raises(tmp_path):
    with pytest.raises(sweep.StudyError, match="ngspice failed"):
        sweep.run_ngspice("* broken deck\n.include absent.spice\n.end\n", tmp_path)


# Row cells against the kit's
ROW_SPEC = importlib.util.spec_from_file_location("row_cells", ROOT / "benches" / "study" / "row_cells.py")
row_cells = importlib.util.module_from_spec(ROW_SPEC)
ROW_SPEC.loader.exec_module(row_cells)
ROW_CASE = ROOT / "tests" / "cases" / "row_cells" / "case.lib"


def test_row_figures_at_a_grid_point_and_between():
    cells = row_cells.read(ROW_CASE)
    found = row_cells.figures(cells, "case_inv", 0.1, 0.01)
    assert found["cell_rise"] == pytest.approx(0.1)
    assert found["energy"] == pytest.approx(0.003)
    assert row_cells.figures(cells, "case_inv", 0.3, 0.02)["cell_fall"] == pytest.approx(0.3)
    assert row_cells.figures(cells, "case_inv", 0.2, 0.03)["rise_transition"] == pytest.approx(0.35)


def test_row_point_just_past_the_table_fails():
    cells = row_cells.read(ROW_CASE)
    with pytest.raises(row_cells.CompareError, match="lie outside the table"):
        row_cells.figures(cells, "case_inv", 0.1, 0.0301)
    with pytest.raises(row_cells.CompareError, match="lie outside the table"):
        row_cells.figures(cells, "case_inv", 0.0999, 0.01)


def test_row_garbled_or_missing_input_fails(tmp_path):
    cells = row_cells.read(ROW_CASE)
    with pytest.raises(row_cells.CompareError, match="case_short cell_rise: values do not fit the index"):
        row_cells.figures(cells, "case_short", 0.1, 0.01)
    with pytest.raises(row_cells.CompareError, match="no cell case_nand"):
        row_cells.figures(cells, "case_nand", 0.1, 0.01)
    with pytest.raises(row_cells.CompareError, match="no Liberty at"):
        row_cells.read(tmp_path / "nokit.lib")
