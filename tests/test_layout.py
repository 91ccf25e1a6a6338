import klayout.db as db
import pytest

from ecotone import ROOT, drc, layout, template as tpl

CASES = ROOT / "tests" / "cases"
TAP = ROOT / "cells" / "ec_tap" / "ec_tap.stick"
ROW = "row"


def place_rows(gds_files, path):
    """Two rows of tap, cells, tap, the upper one flipped so that the rows share VDD."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(ROW)
    cells = []
    for gds in gds_files:
        source = db.Layout()
        source.read(str(gds))
        cell = layout.create_cell(source.top_cell().name)
        cell.copy_tree(source.top_cell())
        cells.append(cell)
    height = round(tpl.HEIGHT * 1000)
    for flip, y in ((False, 0), (True, 2 * height)):
        x = 0
        for cell in cells:
            trans = db.Trans(db.Trans.M0, x, y) if flip else db.Trans(x, y)
            top.insert(db.CellInstArray(cell.cell_index(), trans))
            x += cell.bbox_per_layer(layout.layer(189, 4)).width()
    layout.write(str(path))
    return path


def test_inverter_between_taps_is_clean(tmp_path):
    # a transistor cell from sticks, between taps, in two rows that share VDD
    tap = layout.build(TAP, tmp_path)
    inverter = layout.build(CASES / "sticks" / "inv.stick", tmp_path)
    gds = place_rows([tap, inverter, tap, inverter, tap], tmp_path / "row.gds")
    run_dir = tmp_path / "drc"
    report = drc.read_report(drc.run_drc(gds, run_dir, ROW))
    assert "M1.a" in report.categories
    assert [(marker.rule, str(marker.box)) for marker in report.markers] == []
