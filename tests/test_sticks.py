import pytest

from ecotone import ROOT, layout, sticks
from ecotone.rules import Rules
from ecotone.sticks import StickError

TAP = ROOT / "cells" / "ec_tap" / "ec_tap.stick"


def draw_text(text, tmp_path):
    path = tmp_path / "case.stick"
    path.write_text(text)
    return layout.draw(sticks.read(path), Rules())


def test_tap_parses():
    parsed = sticks.read(TAP)
    assert (parsed.name, parsed.sites) == ("ec_tap", 3)
    assert [wire.diffusion for wire in parsed.wires if wire.kind == "diff"] == ["ptie", "ntie"]


def test_removed_line_fails_with_file_and_line(tmp_path):
    lines = TAP.read_text().splitlines()
    lines = [line for line in lines if not line.startswith("diff ptie")]
    with pytest.raises(StickError, match=r"case.stick:\d+: contact lands on neither diffusion nor poly"):
        draw_text("\n".join(lines), tmp_path)


@pytest.mark.parametrize("line, message", [
    ("m1 0.48 0 0.48", "m1 needs x0 y0 x1 y1"),
    ("m1 0.48 0 0.4x8 0.6", "'0.4x8' is not a number"),
    ("m1 0 0 0.48 0.48", "neither horizontal nor vertical"),
    ("diff p 0.3 3.7 1.1 3.7", "diff needs its width"),
    ("diff q 0.3 3.7 1.1 3.7 w=0.5", "diff needs a type"),
    ("via2 0.24 1.68", "unknown element 'via2'"),
    ("cont 0.48 0.60 m1=x", "m1= takes h or v"),
    ("m1 0.48 0 0.48 0.6 w=-0.2", "width must be positive"),
    ("m1 0.48 0 0.48 0.6 l=0.2", "unexpected 'l=0.2'"),
    ("pin A m3 0.24 1.68", "expected 'pin NAME m1|m2 x y'"),
    ("track VDD", "expected 'track PHI|PREF|NREF'"),
    ("track", "expected 'track PHI|PREF|NREF'"),
])
def test_garbled_line_names_file_and_line(tmp_path, line, message):
    with pytest.raises(StickError, match=rf"case.stick:4: .*{message}"):
        draw_text(f"# case\ncell case sites 2\n\n{line}\n", tmp_path)


def test_missing_cell_line(tmp_path):
    with pytest.raises(StickError, match="case.stick:1: the first element must be 'cell NAME sites N'"):
        draw_text("m1 0.48 0 0.48 0.6\n", tmp_path)


def test_missing_file(tmp_path):
    with pytest.raises(StickError, match="cannot read"):
        sticks.read(tmp_path / "absent.stick")


def test_off_grid_point(tmp_path):
    with pytest.raises(StickError, match="case.stick:3: 0.482 um is off the 0.005 um grid"):
        draw_text("cell case sites 2\n\nm1 0.482 0 0.482 0.6\n", tmp_path)


def test_diffusion_bands(tmp_path):
    # just inside the NMOS band, then one grid step past it
    inside = "cell case sites 2\ndiff n 0.2 1.84 0.7 1.84 w=0.74\n"
    draw_text(inside, tmp_path)
    with pytest.raises(StickError, match="above the NMOS band"):
        draw_text(inside.replace("1.84", "1.845"), tmp_path)

    inside = "cell case sites 2\ndiff p 0.2 3.20 0.7 3.20 w=0.74\n"
    draw_text(inside, tmp_path)
    with pytest.raises(StickError, match="below the PMOS band"):
        draw_text(inside.replace("3.20", "3.195"), tmp_path)


def test_edge_keepout(tmp_path):
    inside = "cell case sites 2\ndiff n 0.105 1.2 0.7 1.2 w=0.5\n"
    draw_text(inside, tmp_path)
    with pytest.raises(StickError, match="closer than 0.105 um to the cell edge"):
        draw_text(inside.replace("0.105", "0.1"), tmp_path)


def test_contact_on_gate(tmp_path):
    text = "cell case sites 3\ndiff n 0.3 1.2 1.1 1.2 w=0.74\npoly 0.72 0.6 0.72 1.8\ncont 0.72 1.2\n"
    with pytest.raises(StickError, match="contact on a gate"):
        draw_text(text, tmp_path)


def test_ptie_needs_psd(tmp_path):
    text = "cell case sites 2\npsd 0.24 0.24 0.72 0.96\ndiff ptie 0.27 0.60 0.69 0.60 w=0.30\n"
    draw_text(text, tmp_path)
    with pytest.raises(StickError, match=r"pSD does not enclose the diffusion by 0.03 um \(pSD.c1\)"):
        draw_text(text.replace("0.24 0.24 0.72", "0.245 0.24 0.72"), tmp_path)


def test_gate_endcap(tmp_path):
    text = "cell case sites 3\ndiff n 0.3 1.2 1.1 1.2 w=0.74\npoly 0.72 1.2 0.72 1.2\n"
    drawn = draw_text(text, tmp_path)
    cell = drawn.top_cell()
    poly = cell.bbox_per_layer(drawn.layer(5, 0))
    # the diffusion spans 0.83 to 1.57; Gat.c adds 0.18 at each end
    assert (poly.bottom, poly.top) == (650, 1750)


def test_tracks_full_width(tmp_path):
    drawn = draw_text("cell case sites 3\ntrack PHI\ntrack NREF\n", tmp_path)
    cell = drawn.top_cell()
    metal2 = [str(shape.bbox()) for shape in cell.shapes(drawn.layer(10, 0)).each()]
    assert sorted(metal2) == ["(0,2420;1440,2620)", "(0,740;1440,940)"]
    labels = sorted(shape.text.string for shape in cell.shapes(drawn.layer(10, 25)).each())
    assert labels == ["NREF", "PHI"]


def test_track_twice(tmp_path):
    with pytest.raises(StickError, match="case.stick:3: track PHI given twice"):
        draw_text("cell case sites 3\ntrack PHI\ntrack PHI\n", tmp_path)


def test_psd_band_in_every_cell(tmp_path):
    # a cell with no PMOS still carries the band, so no two bands meet only at a corner
    drawn = draw_text("cell case sites 2\n", tmp_path)
    band = [str(shape.bbox()) for shape in drawn.top_cell().shapes(drawn.layer(14, 0)).each()]
    assert band == ["(0,2520;960,5040)"]


def test_filler_is_the_template_alone(tmp_path):
    drawn = draw_text("cell case sites 1\n", tmp_path)
    cell = drawn.top_cell()
    layers = {(info.layer, info.datatype) for index, info in zip(drawn.layer_indexes(), drawn.layer_infos())
              if not cell.shapes(index).is_empty()}
    assert layers == {(8, 0), (8, 2), (8, 25), (14, 0), (31, 0), (189, 4)}
    metal1 = sorted(str(shape.bbox()) for shape in cell.shapes(drawn.layer(8, 0)).each())
    assert metal1 == ["(0,-220;480,220)", "(0,4820;480,5260)"]
    labels = sorted(shape.text.string for shape in cell.shapes(drawn.layer(8, 25)).each())
    assert labels == ["VDD", "VSS"]


def test_ntie_hole_in_band(tmp_path):
    # the hole keeps pSD.d1 (0.03 um) from the tie on every side
    drawn = draw_text("cell case sites 3\ndiff ntie 0.42 4.44 1.02 4.44 w=0.42\n", tmp_path)
    import klayout.db as db
    band = db.Region(drawn.top_cell().begin_shapes_rec(drawn.layer(14, 0)))
    hole = db.Region(db.Box(0, 2520, 1440, 5040)) - band
    assert str(hole.bbox()) == "(390,4200;1050,4680)"


def test_named_width(tmp_path):
    text = "cell case sites 3\nset TRIM 0.74\ndiff n 0.3 1.2 1.1 1.2 w=TRIM\ndiff n 0.3 0.5 1.1 0.5 w=0.3\n"
    parsed = sticks.parse(text)
    assert parsed.widths == {"TRIM": 0.74}
    assert parsed.uses == {"TRIM": [3]}
    assert parsed.wires[0].width == 0.74
    drawn = draw_text(text, tmp_path)
    plain = draw_text(text.replace("w=TRIM", "w=0.74").replace("set TRIM 0.74\n", ""), tmp_path)
    layer = drawn.layer(1, 0)
    assert drawn.top_cell().bbox_per_layer(layer) == plain.top_cell().bbox_per_layer(plain.layer(1, 0))


@pytest.mark.parametrize("lines, message", [
    ("diff n 0.3 1.2 1.1 1.2 w=TRIM", "case.stick:3: width 'TRIM' is not set on an earlier line"),
    ("diff n 0.3 1.2 1.1 1.2 w=TRIM\nset TRIM 0.5", "case.stick:3: width 'TRIM' is not set on an earlier line"),
    ("set TRIM 0.5\nset TRIM 0.6\ndiff n 0.3 1.2 1.1 1.2 w=TRIM", "case.stick:4: width TRIM set twice"),
    ("set TRIM", "case.stick:3: expected 'set NAME VALUE'"),
    ("set 2TRIM 0.5", "case.stick:3: expected 'set NAME VALUE'"),
    ("set TRIM 0.5x", "case.stick:3: '0.5x' is not a number"),
    ("set TRIM -0.5\ndiff n 0.3 1.2 1.1 1.2 w=TRIM", "case.stick:3: width must be positive"),
    ("set TRIM 0.5\ndiff n 0.3 1.2 1.1 1.2 w=0.5", "case.stick: width TRIM is set but never used"),
])
def test_named_width_errors(tmp_path, lines, message):
    with pytest.raises(StickError, match=message):
        draw_text(f"# case\ncell case sites 3\n{lines}\n", tmp_path)


def test_odd_width_steps_up_and_right(tmp_path):
    # 0.505 um is 101 grid steps: 50 below or left of the centreline, 51 above or right
    text = "cell case sites 3\ndiff n 0.3 1.2 1.1 1.2 w=0.505\npoly 0.72 1.2 0.72 1.2 w=0.135\n"
    drawn = draw_text(text, tmp_path)
    cell = drawn.top_cell()
    activ = cell.bbox_per_layer(drawn.layer(1, 0))
    assert (activ.bottom, activ.top) == (950, 1455)
    poly = cell.bbox_per_layer(drawn.layer(5, 0))
    assert (poly.left, poly.right) == (655, 790)
    even = draw_text(text.replace("w=0.505", "w=0.5"), tmp_path)
    activ = even.top_cell().bbox_per_layer(even.layer(1, 0))
    assert (activ.bottom, activ.top) == (950, 1450)


def test_width_off_grid(tmp_path):
    with pytest.raises(StickError, match="case.stick:2: 0.503 um is off the 0.005 um grid"):
        draw_text("cell case sites 3\ndiff n 0.3 1.2 1.1 1.2 w=0.503\n", tmp_path)
