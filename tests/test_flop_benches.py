import pytest

from ecotone import ROOT
from test_benches import BENCHES, run_deck

CASES = ROOT / "tests" / "cases" / "flops"
COMPARE = BENCHES / "flop_compare.sp"
FUNCTION = BENCHES / "flop_function.sp"
DELAY = ("sdfrq_dr_delay", "cdfrq_delay", "edfsq_delay", "dfrbp_delay")
DIGITAL = ("sdfrq_dr_digital", "cdfrq_digital", "edfsq_digital")


def stand_ins(folder, *cells):
    path = folder / "stand_ins.spice"
    path.write_text("".join(f".include {CASES / cell}.spice\n" for cell in cells))
    return path


def compare(folder, params, cells=DELAY):
    return run_deck(COMPARE, stand_ins(folder, *cells), 1.2, folder, f".param {params}")


def assert_fails(folder, params, cells, figures):
    """The deck raises, or prints none of the figures."""
    try:
        printed = compare(folder, params, cells)
    except RuntimeError:
        return
    assert not set(figures) & set(printed), {name: printed[name] for name in figures if name in printed}


# Spread is the slowest less the fastest of rise and fall; skew the greatest |Q - QN| over edges 1, 4, 5
@pytest.mark.parametrize("params, skew", [
    ("s_rise=200p s_fall=230p s_qnr=12p s_qnf=12p c_rise=220p c_fall=200p r_rise=215p r_fall=210p r_qn=4p"
     " e_rise=200p e_fall=210p", 12),
    ("s_rise=230p s_fall=200p s_qnr=-20p s_qnf=12p c_rise=200p c_fall=220p r_rise=210p r_fall=215p r_qn=-4p"
     " e_rise=210p e_fall=200p", 20),
    ("s_rise=230p s_fall=200p s_qnr=12p s_qnf=-20p c_rise=220p c_fall=200p r_rise=215p r_fall=210p r_qn=4p"
     " e_rise=200p e_fall=210p", 20),
])
def test_compare_against_hand_calculation(tmp_path, params, skew):
    figures = compare(tmp_path, params)
    expected = {
        "sdfrq_dr_skew_ps": skew, "dfrbp_skew_ps": 4, "sdfrq_dr_skew_ratio": skew / 4,
        "sdfrq_dr_spread_ps": 30, "cdfrq_spread_ps": 20, "edfsq_spread_ps": 10, "dfrbp_spread_ps": 5,
        "sdfrq_dr_spread_ratio": 6, "cdfrq_spread_ratio": 4, "edfsq_spread_ratio": 2,
        "sdfrq_dr_clock_to_q_ps": 230, "cdfrq_clock_to_q_ps": 220, "edfsq_clock_to_q_ps": 210,
        "dfrbp_clock_to_q_ps": 215,
    }
    assert {name: figures.get(name) for name in expected} == pytest.approx(expected, abs=0.01)


# Set to Q is the slower of the set while CK is high (8.65 T) and while it is low (10.1 T); the
# stand-in's Q jumps within one 2 ps time step
@pytest.mark.parametrize("high, low", [(150, 320), (320, 150)])
def test_compare_set_to_q_takes_the_slower_set(tmp_path, high, low):
    figures = compare(tmp_path, f"r_rise=210p r_fall=215p e_set_high={high}p e_set_low={low}p")
    assert figures["edfsq_set_to_q_ps"] == pytest.approx(320, abs=2)


def test_compare_output_just_above_half_vdd(tmp_path):
    # Q and QN swing to 0.51 vdd over the 50 ps data edge: rising reads 50 ps * 0.5/0.51 - 25 ps
    # late, falling 50 ps * (1 - 0.5/0.51) - 25 ps early
    figures = compare(tmp_path, "s_swing=0.51 r_rise=210p r_fall=215p")
    late, early = 50 * 0.5 / 0.51 - 25, 50 * (1 - 0.5 / 0.51) - 25
    assert figures["sdfrq_dr_spread_ps"] == pytest.approx(late - early, abs=0.2)
    assert figures["sdfrq_dr_clock_to_q_ps"] == pytest.approx(200 + late, abs=0.2)


def test_compare_output_just_below_half_vdd_fails(tmp_path):
    assert_fails(tmp_path, "s_swing=0.49 r_rise=210p r_fall=215p", DELAY,
                 ["sdfrq_dr_spread_ps", "sdfrq_dr_spread_ratio", "sdfrq_dr_clock_to_q_ps"])


# Each window opens T/4 before its clock edge; edge 4's falling Q at 4.5 T + 25 ps + fall
# enters edge 5's window at 5.25 T once fall passes 7.475 ns
def test_compare_late_edge_just_inside_window(tmp_path):
    figures = compare(tmp_path, "s_fall=7.45n r_rise=210p r_fall=215p")
    assert figures["sdfrq_dr_spread_ps"] == pytest.approx(7250, abs=0.1)
    assert figures["sdfrq_dr_clock_to_q_ps"] == pytest.approx(7450, abs=0.1)


def test_compare_late_edge_just_outside_window(tmp_path):
    # deck limit: edge 5 reads edge 4's crossing, 2.5 ns before its clock, so the spread reads T
    figures = compare(tmp_path, "s_fall=7.5n r_rise=210p r_fall=215p")
    assert figures["sdfrq_dr_spread_ps"] == pytest.approx(10000, abs=0.1)
    assert figures["sdfrq_dr_clock_to_q_ps"] == pytest.approx(7500, abs=0.1)


@pytest.mark.parametrize("missing", range(4))
def test_compare_missing_cell_fails(tmp_path, missing):
    cells = DELAY[:missing] + DELAY[missing + 1:]
    with pytest.raises(RuntimeError, match="unknown subckt"):
        compare(tmp_path, "r_rise=210p r_fall=215p", cells)


def test_compare_stuck_outputs_fail(tmp_path):
    assert_fails(tmp_path, "r_rise=210p r_fall=215p",
                 ("sdfrq_dr_stuck", "cdfrq_stuck", "edfsq_stuck", "dfrbp_delay"),
                 ["sdfrq_dr_spread_ps", "sdfrq_dr_spread_ratio", "cdfrq_spread_ps", "cdfrq_spread_ratio",
                  "edfsq_spread_ps", "edfsq_spread_ratio", "edfsq_set_to_q_ps",
                  "sdfrq_dr_clock_to_q_ps", "cdfrq_clock_to_q_ps", "edfsq_clock_to_q_ps"])


def test_compare_edfsq_stuck_alone_fails(tmp_path):
    assert_fails(tmp_path, "r_rise=210p r_fall=215p",
                 ("sdfrq_dr_delay", "cdfrq_delay", "edfsq_stuck", "dfrbp_delay"),
                 ["edfsq_spread_ps", "edfsq_spread_ratio", "edfsq_set_to_q_ps", "edfsq_clock_to_q_ps"])


# flop_function: 22 samples of the clear flops and 21 of ec_edfsq; the wrong counts are worked out
# in the comments
@pytest.mark.parametrize("cells, sdfrq_dr, cdfrq, edfsq", [
    (DIGITAL, 0, 0, 0),
    # SI is the complement of D throughout, so the 12 clocked samples up to 11.9 T read
    # inverted; after the clears the swap loads 0 at 12.5, 13.5, 14.5 T and 1 at 15.5 T,
    # wrong at 12.57, 13.9, 14.02, 14.9 and 15.9 T: 17
    (("sdfrq_dr_swapped", "cdfrq_digital", "edfsq_digital"), 17, 0, 0),
    # stuck low: wrong wherever the model wants a 1, 13, 11 and 15 of the samples
    (("sdfrq_dr_stuck", "cdfrq_stuck", "edfsq_stuck"), 13, 11, 15),
    # DE inverted: edge 0 holds the set 1, edges 4 and 8 load a 0 that edges 5 to 9 hold, edge
    # 11 holds the set 1, edge 12 loads a 1 that stands until the second set, and edge 15
    # holds a 1: wrong at 0.9, 4.9 to 9.9, 11.9, 12.9, 13.02 and 15.9 T, 11
    (("sdfrq_dr_digital", "cdfrq_digital", "edfsq_enable_inverted"), 0, 0, 11),
])
def test_function_wrong_samples(tmp_path, cells, sdfrq_dr, cdfrq, edfsq):
    figures = run_deck(FUNCTION, stand_ins(tmp_path, *cells), 1.2, tmp_path)
    assert figures["samples"] == 22
    assert figures["edfsq_samples"] == 21
    assert figures["sdfrq_dr_wrong_samples"] == sdfrq_dr
    assert figures["cdfrq_wrong_samples"] == cdfrq
    assert figures["edfsq_wrong_samples"] == edfsq


def test_function_missing_cell_fails(tmp_path):
    with pytest.raises(RuntimeError, match="unknown subckt"):
        run_deck(FUNCTION, stand_ins(tmp_path, "sdfrq_dr_digital"), 1.2, tmp_path)
