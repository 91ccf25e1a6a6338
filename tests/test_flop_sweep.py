import importlib.util

import pytest

from ecotone import ROOT

SPEC = importlib.util.spec_from_file_location("flop_sweep", ROOT / "benches" / "study" / "flop_sweep.py")
sweep = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(sweep)

LOG = (ROOT / "tests" / "cases" / "flop_sweep" / "flop_compare_typ.log").read_text()
CDFRQ = sweep.FLOPS["ec_cdfrq"]
SDFRQ = sweep.FLOPS["ec_sdfrq_dr"]
SLOW = "slow_1p08V_125C"


def replaced(text, old, new, count=1):
    assert text.count(old) == count, old
    return text.replace(old, new)


# Parsing a flop_compare log
def test_cdfrq_edges():
    point = sweep.point(LOG, CDFRQ)
    assert point.rises == pytest.approx((327.10, 327.10), abs=0.01)
    assert point.fall == pytest.approx(317.58, abs=0.01)
    assert point.imbalance == pytest.approx(-9.52, abs=0.01)
    assert (point.spread, point.ratio, point.kit_spread) == (9.52, pytest.approx(2.0212, abs=1e-4), 4.71)


def test_sdfrq_dr_has_skew():
    point = sweep.point(LOG, SDFRQ)
    assert point.rise == pytest.approx(373.51, abs=0.01)
    assert (point.skew, point.skew_ratio) == (40.1, pytest.approx(3.0128, abs=1e-4))
    assert point.spread == pytest.approx(max(point.rises) - point.fall, abs=0.02)


@pytest.mark.parametrize("old, new, message", [
    ("tqc                 =  4.534258e-08", "tqc                 =  4.53x258e-08", "has no number"),
    ("cdfrq_spread_ps = 9.5200000000e+00\n", "", "printed no cdfrq_spread_ps"),
    ("tqc                 =  4.534258e-08\n", "", "edge 2: tqc measured 0 times"),
    ("tqc                 =  4.534258e-08", "tqc                 =  -1", "does not follow the clock"),
    ("cdfrq_spread_ps = 9.5200000000e+00", "cdfrq_spread_ps = 9.5500000000e+00", "edges give a spread of 9.520 ps"),
])
def test_garbled_log_fails(old, new, message):
    with pytest.raises(sweep.SweepError, match=message):
        sweep.point(replaced(LOG, old, new), CDFRQ)


def test_missing_edge_fails():
    lines = LOG.splitlines(keepends=True)
    third = lines.index("tck                 =  5.502500e-08\n")
    text = "".join(lines[:third] + lines[third + 6:])
    with pytest.raises(sweep.SweepError, match="2 clock edges measured, expected 3"):
        sweep.point(text, CDFRQ)


def test_no_figures_when_the_bench_gave_up():
    text = LOG.split("sdfrq_dr_skew_ps")[0] + "flop_compare: an output never crossed vdd/2, so no figure is printed\n"
    with pytest.raises(sweep.SweepError, match="printed no"):
        sweep.point(text, CDFRQ)


def test_empty_log_fails():
    with pytest.raises(sweep.SweepError):
        sweep.point("", CDFRQ)


# Picking the crossing and the least spread
def at(rise, fall):
    spread = abs(fall - rise)
    return {SLOW: sweep.Point((rise, rise), fall, spread, spread / 0.51, 0.51, max(rise, fall))}


@pytest.mark.parametrize("falling", [False, True], ids=["fall-rise increasing", "fall-rise decreasing"])
def test_crossing_either_way(falling):
    values = {0.40: -3.0, 0.45: -1.2, 0.50: 0.4, 0.55: 2.1}
    if falling:
        values = {w: -v for w, v in values.items()}
    results = {w: at(500.0, 500.0 + v) for w, v in reversed(list(values.items()))}
    assert sweep.crossing(results, SLOW) == (0.45, 0.50)


def test_crossing_at_a_zero():
    results = {0.40: at(500, 498), 0.45: at(500, 500), 0.50: at(500, 501)}
    assert sweep.crossing(results, SLOW) == (0.45, 0.45)


def test_crossing_just_past_the_last_width():
    results = {0.40: at(500, 497), 0.45: at(500, 499.99)}
    with pytest.raises(sweep.SweepError, match="keeps its sign"):
        sweep.crossing(results, SLOW)
    results[0.46] = at(500, 500.01)
    assert sweep.crossing(results, SLOW) == (0.45, 0.46)


def test_missing_crossing_fails():
    results = {0.40: at(500, 510), 0.45: at(500, 505), 0.50: at(500, 501)}
    with pytest.raises(sweep.SweepError, match="fall minus rise keeps its sign at slow_1p08V_125C"):
        sweep.crossing(results, SLOW)


def test_crossing_needs_every_point():
    results = {0.40: at(500, 498), 0.45: {SLOW: None}, 0.50: at(500, 501)}
    with pytest.raises(sweep.SweepError, match="no figures at 0.450 um"):
        sweep.crossing(results, SLOW)


@pytest.mark.parametrize("falling", [False, True])
def test_least_spread_either_order(falling):
    spreads = [0.9, 0.2, 0.3] if not falling else [0.3, 0.2, 0.9]
    results = {w: at(500, 500 + s) for w, s in zip((0.40, 0.405, 0.41), spreads)}
    assert sweep.least_spread(results, SLOW) == 0.405


def test_least_spread_tie_goes_to_the_narrower():
    results = {0.41: at(500, 500.2), 0.40: at(500, 499.8)}
    assert sweep.least_spread(results, SLOW) == 0.40


# Widths
def test_refine_steps():
    assert sweep.between(0.50, 0.45, 0.005) == [0.455, 0.46, 0.465, 0.47, 0.475, 0.48, 0.485, 0.49, 0.495]
    assert sweep.between(0.45, 0.465, 0.01) == [0.46]
    assert sweep.between(0.45, 0.455, 0.005) == []


@pytest.mark.parametrize("value", [0.503, 0.0, -0.5])
def test_width_off_grid_fails(value):
    with pytest.raises(sweep.SweepError, match="not a positive multiple of 0.005 um"):
        sweep.on_grid(value)


def test_width_on_grid():
    assert sweep.on_grid(0.505) == 0.505


# Views
STICK = "cell case sites 3\nset TRIM_P 0.45\ndiff p 0.3 4.2 1.1 4.2 w=TRIM_P\n"
GENERATOR = "L = 0.13\nTRIM_P = 0.45\nPK = schematic.pmos(TRIM_P, L)\n"


def test_both_views_resized():
    stick, generator = sweep.resized(STICK, GENERATOR, "TRIM_P", 0.505, "case")
    assert "set TRIM_P 0.505\n" in stick and "w=TRIM_P" in stick
    assert "TRIM_P = 0.505\n" in generator


@pytest.mark.parametrize("stick, generator, message", [
    (STICK, GENERATOR.replace("TRIM_P = 0.45", "TRIM_P = 0.5"), "0.45 um in the sticks but 0.5 um in the schematic"),
    (STICK.replace("set TRIM_P 0.45\n", ""), GENERATOR, "case.stick: expected one line"),
    (STICK + "set TRIM_P 0.45\n", GENERATOR, "case.stick: expected one line .* found 2"),
    (STICK, GENERATOR.replace("TRIM_P = 0.45\n", ""), "case_schematic.py: expected one line"),
    (STICK, GENERATOR.replace("TRIM_P = 0.45", "TRIM_P = WIDE"), "not a number in both views"),
    (STICK.replace("w=TRIM_P", "w=0.45"), GENERATOR, "width TRIM_P is set but never used"),
])
def test_views_that_disagree_fail(stick, generator, message):
    with pytest.raises(sweep.SweepError, match=message):
        sweep.resized(stick, generator, "TRIM_P", 0.5, "case")


def test_committed_cdfrq_has_one_trim():
    folder = ROOT / "cells" / "ec_cdfrq"
    width = sweep.current_width((folder / "ec_cdfrq.stick").read_text(),
                                (folder / "ec_cdfrq_schematic.py").read_text(), "TRIM_P", "ec_cdfrq")
    assert width == sweep.on_grid(width)



# Table
def test_table_marks_failed_points():
    results = {0.40: at(500, 498), 0.45: {SLOW: None}}
    text = sweep.table(results, [SLOW], CDFRQ)
    lines = text.splitlines()
    assert lines[0].split() == [SLOW]
    assert lines[1].split() == ["width", "(um)", "rise", "fall", "spread", "ratio"]
    assert lines[2].split() == ["0.400", "500.00", "498.00", "2.00", "3.92"]
    assert lines[3].split() == ["0.450", "failed"]
    rst = sweep.table(results, [SLOW], CDFRQ, rst=True)
    assert rst.startswith(".. list-table::") and "     - failed" in rst


@pytest.mark.parametrize("falling", [False, True], ids=["fall-rise increasing", "fall-rise decreasing"])
def test_refine_near_the_linear_zero(falling):
    sign = -1 if falling else 1
    results = {0.40: at(500, 500 - 3.0 * sign), 0.50: at(500, 500 + 1.0 * sign)}
    # the zero is at 0.475 um; two grid widths on each side of it
    assert sweep.refine(results, SLOW, (0.40, 0.50), 0.005) == [0.47, 0.475, 0.48, 0.485]


def test_refine_skips_measured_widths_and_stops():
    results = {0.40: at(500, 497), 0.405: at(500, 502)}
    assert sweep.refine(results, SLOW, (0.40, 0.405), 0.005) == []
    results = {0.40: at(500, 497), 0.41: at(500, 502), 0.405: at(500, 499)}
    assert sweep.refine(results, SLOW, (0.40, 0.41), 0.005) == []


def test_refine_stays_inside_the_bracket():
    results = {0.40: at(500, 499.9), 0.42: at(500, 510)}
    assert sweep.refine(results, SLOW, (0.40, 0.42), 0.005) == [0.405, 0.41]
