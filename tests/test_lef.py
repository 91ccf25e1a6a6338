import pytest

from ecotone import ROOT, layout, lef, sticks

CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="module")
def inverter_gds(tmp_path_factory):
    return layout.build(CASES / "sticks" / "inv.stick", tmp_path_factory.mktemp("gds"))


def test_inverter_abstract(inverter_gds):
    text = lef.cell_lef(inverter_gds, CASES / "lef" / "case_inv.spice")
    macro = lef.read_lef(text)["case_inv"]
    assert macro["size"] == (1.44, 5.04)
    assert macro["site"] == "EcSite"
    assert {pin: data["use"] for pin, data in macro["pins"].items()} == {
        "A": "SIGNAL", "Y": "SIGNAL", "VDD": "POWER", "VSS": "GROUND"}
    assert "PIN A\n    DIRECTION INPUT ;" in text
    assert "PIN Y\n    DIRECTION OUTPUT ;" in text
    # the rail, full width and centred on the bottom edge
    assert ("Metal1", 0.0, -0.22, 1.44, 0.22) in macro["pins"]["VSS"]["rects"]
    # the drain stubs are part of Y, so nothing is left as an obstruction
    assert macro["obs"] == []


def test_garbled_direction_fails(inverter_gds):
    with pytest.raises(lef.LefError, match="garbled \\*.PININFO entry 'A:X'"):
        lef.cell_lef(inverter_gds, CASES / "lef" / "garbled.spice")


def test_pin_without_direction_fails(inverter_gds):
    with pytest.raises(lef.LefError, match="pin Y has no direction"):
        lef.cell_lef(inverter_gds, CASES / "lef" / "no_y.spice")


def test_site():
    macros = lef.read_lef((ROOT / "lef" / "site.lef").read_text())
    assert macros == {}
    assert "SIZE 0.48 BY 5.04 ;" in lef.site_lef()


def test_label_off_metal_fails(tmp_path):
    text = (CASES / "sticks" / "inv.stick").read_text().replace("pin A m1 0.24 1.68", "pin A m1 0.24 1.68\npin B m1 0.72 4.0")
    path = tmp_path / "inv.stick"
    path.write_text(text)
    with pytest.raises(sticks.StickError, match="pin B is on no Metal1 shape"):
        layout.build(path, tmp_path)
