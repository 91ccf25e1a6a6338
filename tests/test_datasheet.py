import json
import re
import shutil
import tomllib

import pytest

from ecotone import ROOT
from ecotone import datasheet as sheets

CASES = ROOT / "tests" / "cases" / "datasheet"
CONFIG = CASES / "signoff" / "standin.toml"
REPORT = CASES / "report.json"
KIT = CASES / "kit.lib"


@pytest.fixture(autouse=True)
def stand_in_tables(monkeypatch):
    monkeypatch.setitem(sheets.KIT_CELLS, "st_andn", ["sg13g2_nor2b_1"])
    monkeypatch.setitem(sheets.KIT_CELLS, "st_bnda", ["sg13g2_nor2b_1"])
    monkeypatch.setitem(sheets.SPEC_CELLS, "standin_leakage", ["st_andn", "st_bnda"])


def copy_cases(tmp_path):
    root = tmp_path / "case"
    shutil.copytree(CASES, root)
    return root


def build(out, report=REPORT, root=CASES, kit=KIT, cells=None):
    return sheets.write(cells, out, report, root / "signoff" / "standin.toml", root, kit)


def table_after(text, heading):
    """The first list-table after a heading, as rows of cell texts."""
    section = text.split(f"\n{heading}\n", 1)[1]
    block = section.split(".. list-table::", 1)[1].split("\n\n", 2)[1]
    rows = []
    for line in block.splitlines():
        if line.startswith("   * -"):
            rows.append([line[6:].strip()])
        elif line.startswith("     -"):
            rows[-1].append(line[6:].strip())
    return rows


# Report and Liberty faults

def test_missing_report_fails(tmp_path):
    with pytest.raises(sheets.DatasheetError, match="no sign-off report at .*missing.json"):
        build(tmp_path / "out", tmp_path / "missing.json")


def test_garbled_report_fails(tmp_path):
    report = tmp_path / "report.json"
    report.write_text(REPORT.read_text()[:200])
    with pytest.raises(sheets.DatasheetError, match="report.json is not JSON"):
        build(tmp_path / "out", report)


def altered_report(tmp_path, change):
    data = json.loads(REPORT.read_text())
    change(data)
    report = tmp_path / "report.json"
    report.write_text(json.dumps(data))
    return report


def test_report_without_spec_check_fails(tmp_path):
    report = altered_report(tmp_path, lambda data: data["checks"].pop("spec"))
    with pytest.raises(sheets.DatasheetError, match="has no spec check"):
        build(tmp_path / "out", report)


def test_report_without_the_figure_fails(tmp_path):
    report = altered_report(tmp_path, lambda data: data["figures"].pop("spec.standin_leakage"))
    with pytest.raises(sheets.DatasheetError, match="no figure for spec row standin_leakage"):
        build(tmp_path / "out", report)


def test_report_without_the_item_fails(tmp_path):
    report = altered_report(tmp_path, lambda data: data["checks"]["spec"].update(items=[]))
    with pytest.raises(sheets.DatasheetError, match="no spec item for row standin_leakage"):
        build(tmp_path / "out", report)


def test_report_of_another_configuration_fails(tmp_path):
    report = altered_report(tmp_path, lambda data: data.update(name="other"))
    with pytest.raises(sheets.DatasheetError, match="report of other, not standin"):
        build(tmp_path / "out", report)


def test_missing_liberty_fails(tmp_path):
    root = copy_cases(tmp_path)
    (root / "lib" / "standin_slow_1p08V_125C.lib").unlink()
    with pytest.raises(sheets.DatasheetError, match="no Liberty at .*standin_slow_1p08V_125C.lib"):
        build(tmp_path / "out", root=root)


def test_garbled_liberty_fails(tmp_path):
    root = copy_cases(tmp_path)
    path = root / "lib" / "standin_typ_1p20V_25C.lib"
    path.write_text(path.read_text().rsplit("}", 3)[0])
    with pytest.raises(sheets.DatasheetError, match="standin_typ_1p20V_25C.lib is garbled Liberty"):
        build(tmp_path / "out", root=root)


def test_writer_prints_the_reason_and_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(sheets, "CONFIG", CONFIG)
    assert sheets.main(["--out", str(tmp_path / "out"), "--report", str(tmp_path / "missing.json")]) == 1
    assert "datasheet: no sign-off report" in capsys.readouterr().err


def test_unmapped_spec_row_fails(tmp_path, monkeypatch):
    monkeypatch.delitem(sheets.SPEC_CELLS, "standin_leakage")
    with pytest.raises(sheets.DatasheetError, match="standin_leakage are not mapped"):
        build(tmp_path / "out")


# Contents

@pytest.mark.parametrize("cell", ["st_andn", "st_bnda"])
def test_truth_table_in_either_order_of_inputs(tmp_path, cell):
    build(tmp_path / "out")
    rows = table_after((tmp_path / "out" / f"{cell}.rst").read_text(), "Function\n--------")
    header, body = rows[0], rows[1:]
    assert sorted(header) == ["A", "B", "Y"]
    assert len(body) == 4
    for row in body:
        values = dict(zip(header, map(int, row)))
        assert values["Y"] == (values["A"] and not values["B"])


def test_input_order_follows_liberty(tmp_path):
    build(tmp_path / "out")
    assert table_after((tmp_path / "out" / "st_andn.rst").read_text(), "Function\n--------")[0][:2] == ["B", "A"]
    assert table_after((tmp_path / "out" / "st_bnda.rst").read_text(), "Function\n--------")[0][:2] == ["A", "B"]


def test_sheet_quotes_its_sources(tmp_path):
    build(tmp_path / "out")
    text = (tmp_path / "out" / "st_andn.rst").read_text()
    assert "lib/standin_typ_1p20V_25C.lib (typ_1p20V_25C)" in text
    assert "lib/standin_slow_1p08V_125C.lib (slow_1p08V_125C)" in text
    assert "standin_kit" in text and str(KIT) not in text
    bench = table_after(text, "Sign-off benches\n----------------")
    assert bench[1][:6] == ["standin_leakage", "current from VDD to VSS through st_andn and st_bnda at vdd", "leak",
                            "0.5 pA", "slow_1p08V_125C", "0.25 to 0.5"]


def test_area_against_the_kit_cell(tmp_path):
    build(tmp_path / "out")
    rows = table_after((tmp_path / "out" / "st_andn.rst").read_text(), "Area\n----")
    assert rows[1][:3] == ["st_andn", "0.96 x 5.04", "4.838"]
    assert rows[2][0] == "sg13g2_nor2b_1" and rows[2][2:4] == ["7.258", "0.6667"]


def test_delay_at_both_corners(tmp_path):
    build(tmp_path / "out")
    rows = table_after((tmp_path / "out" / "st_andn.rst").read_text(), "Delay and transition\n--------------------")
    assert ["A to Y", "typ_1p20V_25C", "50", "2", "50", "40", "40", "30"] in rows
    assert ["A to Y", "slow_1p08V_125C", "50", "2", "80", "64", "64", "48"] in rows


def test_rebuild_is_identical_and_undated(tmp_path):
    first = build(tmp_path / "first")
    second = build(tmp_path / "second")
    for one, other in zip(first, second):
        text = one.read_text()
        assert text == other.read_text()
        assert not re.search(r"\b(19|20)\d\d-\d\d-\d\d\b|\b\d\d:\d\d\b", text)
        assert not re.search(r"\b(January|February|March|April|May|June|July|August|September|October|November|"
                             r"December)\b", text)


def test_every_spec_row_of_the_library_is_mapped():
    project = sheets.read_project()
    assert {row["name"] for row in project.specs} <= set(sheets.SPEC_CELLS)
    assert all(cell in project.cells for cells in sheets.SPEC_CELLS.values() for cell in cells
               if not cell.startswith("st_"))


def test_every_cell_of_the_library_has_a_kit_entry():
    library = tomllib.loads((ROOT / "signoff" / "ecotone.toml").read_text())["library"]["cells"]
    assert set(library) <= set(sheets.KIT_CELLS)


def test_committed_sheets_cover_the_library():
    library = tomllib.loads((ROOT / "signoff" / "ecotone.toml").read_text())["library"]["cells"]
    assert sorted(path.stem for path in (ROOT / "doc" / "datasheets").glob("*.rst")) == sorted(library)


def _constraint_group(values):
    text = ('library (case) { cell (gate) { pin (A) { timing () { rise_constraint (loaded_constraint_1x2x3) {'
            ' index_1 ("1.5"); index_2 ("0.05, 0.5"); index_3 ("0.003, 0.01, 0.03");'
            f' values ({values}); }} }} }} }} }}')
    tree = sheets.lib.parse(text)
    cell, = sheets.lib.groups(tree, "cell")
    pin, = sheets.lib.groups(cell, "pin")
    timing, = sheets.lib.groups(pin, "timing")
    return timing


def test_load_indexed_constraint_shows_its_greatest_load():
    timing = _constraint_group('"1.0, 1.2, 2.0", "1.3, 1.1, 1.2"')
    assert sheets.middle(timing, "rise_constraint", "case", first_column=True) == (2.0, 1.5, 0.05)
    assert sheets.table_of(timing, "rise_constraint", "case")[2] == [[2.0, 1.3]]
    with pytest.raises(sheets.DatasheetError, match="case: rise_constraint values do not fit the index"):
        sheets.table_of(_constraint_group('"1.0, 1.2", "1.3, 1.1, 1.2"'), "rise_constraint", "case")
