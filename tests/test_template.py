from pathlib import Path

import pytest

from ecotone import ROOT, lef, template as tpl

CASES = ROOT / "tests" / "cases" / "template"
CELL_LEFS = sorted(path for path in (ROOT / "lef").glob("*.lef") if path.name != "site.lef")


def missing(path):
    return tpl.missing_landings(lef.read_lef(Path(path).read_text(), path))


def test_clearance_figure():
    # half track, M2.b, half the long Metal2 pad
    assert tpl.Template().via1_clearance == pytest.approx(0.10 + 0.21 + 0.145)


def test_legal_tracks():
    template = tpl.Template()
    legal = [number for number in range(tpl.TRACKS + 1) if template.via1_legal(tpl.track_y(number))]
    assert legal == [0, 4, 8, 12]


def test_landing_just_inside_and_past_clearance():
    template = tpl.Template()
    assert template.via1_legal(2.52 - 0.455)
    assert not template.via1_legal(2.52 - 0.450)
    assert template.via1_legal(0.84 + 0.455)
    assert not template.via1_legal(0.84 + 0.450)


@pytest.mark.parametrize("case, legal", [
    ("on_track_4", True),
    ("on_track_5", False),
    ("pad_fits", True),
    ("pad_short", False),
    ("narrow_bar", False),
    ("metal2_clear", True),
    ("metal2_near", False),
])
def test_cases(case, legal):
    assert (missing(CASES / f"{case}.lef") == []) is legal


def test_garbled_lef_fails():
    with pytest.raises(lef.LefError, match="garbled.lef:11: garbled RECT"):
        missing(CASES / "garbled.lef")


def test_missing_lef_fails():
    with pytest.raises(FileNotFoundError):
        missing(CASES / "absent.lef")


def test_library_has_cells():
    assert CELL_LEFS, "no cell LEF in lef/"


@pytest.mark.parametrize("path", CELL_LEFS, ids=lambda path: path.stem)
def test_every_pin_lands(path):
    macros = lef.read_lef(path.read_text(), path)
    assert list(macros) == [path.stem]
    macro = macros[path.stem]
    assert macro["site"] == tpl.SITE
    assert {"VDD", "VSS"} <= set(macro["pins"])
    assert tpl.missing_landings(macros) == []
