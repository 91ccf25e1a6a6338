import re
import sys
import tomllib

import klayout.db as kdb
import pytest

from ecotone import ROOT, drc, rulecases
from ecotone.drc import DrcError, Marker
from ecotone.rulecases import CaseError, Placed
from ecotone.rules import TABLE, RuleError, Rules

CASES = ROOT / "tests" / "cases" / "rules"
FAKE = CASES / "fake_run_drc.py"


def table_without(tmp_path, name):
    """A copy of the rule table with one entry's section cut out."""
    text = TABLE.read_text()
    section = re.compile(rf"^\[{re.escape(name)}\]\n(?:(?!\[).*\n)*", re.MULTILINE)
    text, count = section.subn("", text)
    assert count == 1
    path = tmp_path / "sg13g2.toml"
    path.write_text(text)
    return path


def edited_table(tmp_path, name, **keys):
    """A copy of the rule table with keys of one entry replaced (None removes a key)."""
    table = tomllib.loads(TABLE.read_text())
    for key, value in keys.items():
        if value is None:
            table[name].pop(key, None)
        else:
            table[name][key] = value
    lines = []
    for section, entry in table.items():
        lines.append(f'["{section}"]')
        lines += [f'"{key}" = {toml_value(value)}' for key, value in entry.items()]
    path = tmp_path / "sg13g2.toml"
    path.write_text("\n".join(lines) + "\n")
    return Rules(path)


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, str):
        return f'"{value}"'
    return repr(value)


# Kit DRC

def test_every_entry_against_kit_drc():
    rules = Rules()
    outcome = rulecases.check(rules)
    print(f"DRC of both case files took {outcome.seconds:.0f} s")
    problems = [f"clean file: {line}" for line in outcome.clean]
    problems += [f"deck reports no rule {rule}" for rule in outcome.unknown_rules(rules)]
    problems += [f"{entry}: past case not flagged for {rule} (flagged: {', '.join(flagged) or 'nothing'})"
                 for entry, rule, flagged in outcome.misses(rules)]
    assert not problems, "\n".join(problems)


# Loader

@pytest.mark.parametrize("name", list(Rules().entries))
def test_removed_entry_fails_naming_it(tmp_path, name):
    rules = Rules(table_without(tmp_path, name))
    with pytest.raises(RuleError, match=rf"sg13g2.toml: entry '{name}' is missing"):
        rules[name]


@pytest.mark.parametrize("name, user", [
    ("cont_size", "cont_space"),
    ("via1_size", "metal2_via1_endcap"),
    ("metal1_via1_enclosure", "metal1_via1_endcap"),
    ("gatpoly_width", "gatpoly_endcap"),
])
def test_removed_entry_fails_the_case_that_names_it(tmp_path, name, user):
    rules = Rules(table_without(tmp_path, name))
    with pytest.raises(RuleError, match=rf"entry '{name}' is missing"):
        rulecases.draw(rules, user, past=False)


def test_broken_toml_names_file_and_line():
    with pytest.raises(RuleError, match=r"broken_syntax.toml: garbled rule table, in entry .metal1_space.: .*line 9"):
        Rules(CASES / "broken_syntax.toml")


def test_broken_toml_names_entry():
    with pytest.raises(RuleError, match=r"broken_syntax.toml: garbled rule table, in entry 'metal1_space'"):
        Rules(CASES / "broken_syntax.toml")


def test_string_value_names_file_and_entry():
    with pytest.raises(RuleError, match=r"string_value.toml: entry 'metal1_space' has no usable value \('0.18'\)"):
        Rules(CASES / "string_value.toml")


def test_missing_rule_names_file_and_entry():
    with pytest.raises(RuleError, match=r"missing_rule.toml: entry 'metal1_space' names no rule"):
        Rules(CASES / "missing_rule.toml")


# Case descriptions

@pytest.mark.parametrize("keys, named, message", [
    ({"check": None}, "metal1_space", "has no 'check' key"),
    ({"check": "notch"}, "metal1_space", "has an unknown check 'notch'"),
    ({"layer": "Metal9"}, "metal1_space", "'layer' names layer 'Metal9', which is missing from \\[layer\\]"),
    ({"layer": 8}, "metal1_space", "'layer' must be a string, not 8"),
    ({"width": None}, "metal1_space", "has no 'width' key"),
    ({"width": "metal7_width"}, "metal7_width", "is missing"),
    ({"width": -0.2}, "metal1_space", "'width' must be a length in um or an entry name, not -0.2"),
])
def test_bad_description_names_entry(tmp_path, keys, named, message):
    rules = edited_table(tmp_path, "metal1_space", **keys)
    with pytest.raises(RuleError, match=rf"sg13g2.toml: entry '{named}' {message}"):
        rulecases.draw(rules, "metal1_space", past=False)


@pytest.mark.parametrize("width, good", [(0.165, True), (0.166, False)])
def test_lengths_on_grid(tmp_path, width, good):
    rules = edited_table(tmp_path, "metal1_space", width=width)
    if good:
        assert rulecases.draw(rules, "metal1_space", past=False).region("Metal1").bbox().height() == 2000
    else:
        with pytest.raises(RuleError, match=r"entry 'metal1_space' 'width' = 0.166 is not on the 5 nm grid"):
            rulecases.draw(rules, "metal1_space", past=False)


@pytest.mark.parametrize("value, good", [(0.16, True), (0.161, False)])
def test_values_on_grid(tmp_path, value, good):
    rules = edited_table(tmp_path, "metal1_width", value=value)
    if good:
        assert rulecases.draw(rules, "metal1_width", past=True).region("Metal1").bbox().width() == 155
    else:
        with pytest.raises(RuleError, match=r"'value' = 0.161 is not on the 5 nm grid"):
            rulecases.draw(rules, "metal1_width", past=False)


@pytest.mark.parametrize("value, width, good", [
    (0.122, 0.2, True),
    (0.122, 0.25, True),
    (0.12201, 0.2, False),
])
def test_area_drawable(tmp_path, value, width, good):
    rules = edited_table(tmp_path, "activ_area", value=value, width=width)
    if good:
        at = rulecases.draw(rules, "activ_area", past=False).region("Activ")
        past = rulecases.draw(rules, "activ_area", past=True).region("Activ")
        tie = 500 * 500
        drawn = [box for box in (polygon.bbox() for polygon in past.each()) if box.area() != tie]
        assert (at.area() - tie, past.area() - tie) == (122_000, 122_000 - 5 * drawn[0].width())
        assert drawn[0].width() >= width * 1000
    else:
        with pytest.raises(RuleError, match=r"entry 'activ_area' area 0.12201 um2 is no rectangle on the 5 nm grid"):
            rulecases.draw(rules, "activ_area", past=False)


def test_case_steps():
    rules = Rules()
    width = {past: rulecases.draw(rules, "metal1_width", past).region("Metal1").bbox().width()
             for past in (False, True)}
    assert width == {False: 160, True: 155}
    grid = {past: rulecases.draw(rules, "grid", past).region("Metal1").bbox().width() for past in (False, True)}
    assert grid == {False: 1005, True: 1006}
    ties = {past: rulecases.draw(rules, "latchup_ptie_distance", past).region("Activ") for past in (False, True)}
    assert [sorted(box.left for box in (polygon.bbox() for polygon in ties[past].each())) for past in (False, True)] \
        == [[0, 20_500], [0, 20_505]]


def test_pactiv_in_nwell_needs_a_tie(tmp_path):
    rules = edited_table(tmp_path, "nwell_pactiv_enclosure", tie=False)
    with pytest.raises(RuleError, match=r"entry 'nwell_pactiv_enclosure' puts P\+ Activ in NWell without an NWell tie"):
        rulecases.draw(rules, "nwell_pactiv_enclosure", past=False)


def test_nactiv_gets_a_substrate_tie():
    sketch = rulecases.draw(Rules(), "activ_width", past=False)
    assert sketch.region("pSD").count() == 1
    assert (sketch.region("Activ") & sketch.region("pSD")).count() == 1


# Attribution

PLACED = [
    Placed("left", "M1.a", kdb.DBox(0, 0, 10, 10)),
    Placed("right", "M1.b", kdb.DBox(40, 0, 50, 10)),
]


def marker(left, bottom, right, top, rule="M1.a"):
    return Marker(rule, "TOP", kdb.DBox(left, bottom, right, top))


def test_marker_inside_one_case():
    flagged = rulecases.attribute([marker(1, 1, 2, 2), marker(41, 1, 42, 2, "M1.b")], PLACED)
    assert flagged == {"left": {"M1.a"}, "right": {"M1.b"}}


def test_marker_on_case_edge_belongs_to_it():
    assert rulecases.owner(marker(9, 0, 10, 10), PLACED).entry == "left"


def test_marker_past_case_edge_fails():
    with pytest.raises(CaseError, match=r"M1.a marker .* lies in no case box"):
        rulecases.owner(marker(9, 0, 10.001, 10), PLACED)


def test_marker_between_cases_fails():
    with pytest.raises(CaseError, match=r"lies in no case box"):
        rulecases.attribute([marker(20, 1, 21, 2)], PLACED)


def test_marker_in_overlapping_cases_fails():
    placed = PLACED + [Placed("over", "M1.d", kdb.DBox(5, 5, 15, 15))]
    with pytest.raises(CaseError, match=r"lies in 2 case boxes"):
        rulecases.owner(marker(6, 6, 7, 7), placed)


def test_attribution_lists_every_stray():
    with pytest.raises(CaseError) as error:
        rulecases.attribute([marker(20, 1, 21, 2), marker(1, 1, 2, 2), marker(60, 1, 61, 2, "M1.e")], PLACED)
    assert str(error.value).count("lies in no case box") == 2


def test_cases_placed_apart(tmp_path):
    rules = Rules()
    placed = rulecases.build(rules, False, tmp_path / "at.gds")
    assert [case.entry for case in placed] == list(rules.entries)
    for index, case in enumerate(placed):
        for other in placed[index + 1:]:
            assert not case.box.overlaps(other.box.enlarged(20, 20)), (case.entry, other.entry)


def test_misses_name_entry_and_rule():
    rules = Rules()
    past = {name: {rules.rule(name)} for name in rules.entries}
    past["metal1_area"] = {"M1.a"}
    past["grid"] = set()
    outcome = rulecases.Outcome(clean=[], past=past, categories={"M1.a", "M1.b"}, seconds=0)
    assert outcome.misses(rules) == [("grid", "metal1_drw_Offgrid", []), ("metal1_area", "M1.d", ["M1.a"])]
    assert "M1.a" not in outcome.unknown_rules(rules)
    assert "M1.d" in outcome.unknown_rules(rules)


# Report reading

def test_report_markers_in_top_coordinates():
    report = drc.read_report(CASES / "report_small.lyrdb")
    assert report.categories == {"Act.a", "M1.c1"}
    assert [(item.rule, item.cell, item.box) for item in report.markers] == [
        ("Act.a", "CASE", kdb.DBox(11, 20, 11.145, 22)),
        ("M1.c1", "TOP", kdb.DBox(40, 40, 40.16, 40.2)),
    ]


@pytest.mark.parametrize("old, new, message", [
    ("</report-database>", "", "unreadable report"),
    ("polygon: (40,40;", "polygon: (40,40", "unreadable polygon"),
    ("edge-pair: ", "contour: ", "value of unknown kind"),
    ("<parent>TOP</parent>", "<parent>ELSEWHERE</parent>", "cell 'ELSEWHERE' is not placed"),
    ("<trans>r0 *1 10,20</trans>", "<trans>sideways</trans>", "bad reference"),
    ("<value>polygon: (40,40;40,40.2;40.16,40.2;40.16,40)</value>", "", "has no marker geometry"),
    ("<category>'Act.a'</category>", "<category>'Act.a</category>", "cannot read the category"),
    ("<cells>", "<cellar>", "unreadable report"),
    ("<parent>TOP</parent>", "<parent>CASE</parent>", "cell 'CASE' is not placed under the top cell TOP"),
])
def test_bad_report_fails(tmp_path, old, new, message):
    text = (CASES / "report_small.lyrdb").read_text()
    assert old in text
    path = tmp_path / "bad.lyrdb"
    path.write_text(text.replace(old, new))
    with pytest.raises(DrcError, match=message):
        drc.read_report(path)


def test_missing_report_fails(tmp_path):
    with pytest.raises(DrcError, match=r"unreadable report"):
        drc.read_report(tmp_path / "none.lyrdb")


# DRC runs that did not finish

def fake_run(tmp_path, monkeypatch, mode, timeout=60):
    monkeypatch.setenv("FAKE_DRC", mode)
    gds = tmp_path / "cases.gds"
    gds.write_bytes(b"")
    run_dir = tmp_path / "drc"
    process = drc.start_drc(gds, run_dir, rulecases.TOP, python=sys.executable, deck=FAKE)
    return drc.finish_drc(process, gds, run_dir, rulecases.TOP, timeout)


def test_finished_fake_run_gives_report(tmp_path, monkeypatch):
    report = fake_run(tmp_path, monkeypatch, "done")
    assert drc.read_report(report).categories == {"Act.a", "M1.c1"}


@pytest.mark.parametrize("mode, message", [
    ("crash", r"run_drc.py did not finish \(exit 1\)"),
    ("exit2", r"run_drc.py did not finish \(exit 2\)"),
    ("no_maximal", r"the sg13g2_maximal deck did not run to its end"),
    ("maximal_cut", r"the sg13g2_maximal deck did not run to its end"),
    ("no_report", r"the merged report cases_rulecases_full.lyrdb is missing"),
    ("merge_skipped", r"run_drc.py reported an error: .*Error parsing"),
])
def test_unfinished_run_fails(tmp_path, monkeypatch, mode, message):
    with pytest.raises(DrcError, match=message):
        fake_run(tmp_path, monkeypatch, mode)


def test_hung_run_fails(tmp_path, monkeypatch):
    with pytest.raises(DrcError, match=r"did not finish within 2 s"):
        fake_run(tmp_path, monkeypatch, "hang", timeout=2)


def test_stale_report_is_cleared(tmp_path, monkeypatch):
    run_dir = tmp_path / "drc"
    run_dir.mkdir()
    (run_dir / "cases_rulecases_full.lyrdb").write_text("stale")
    with pytest.raises(DrcError, match=r"merged report .* is missing"):
        fake_run(tmp_path, monkeypatch, "no_report")


def test_missing_kit_fails(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/opt/nokit")
    with pytest.raises(DrcError, match=r"/opt/nokit/ihp-sg13g2/.*run_drc.py is missing"):
        drc.kit_deck()


def test_missing_python_fails(monkeypatch):
    monkeypatch.delenv("PYTHON_EXE", raising=False)
    with pytest.raises(DrcError, match=r"PYTHON_EXE"):
        drc.kit_python()


# Runs started again after a segfault

def fake_runs(tmp_path, monkeypatch, mode):
    monkeypatch.setenv("FAKE_DRC", mode)
    monkeypatch.setenv("FAKE_DRC_STARTS", str(tmp_path / "starts"))
    gds = tmp_path / "case.gds"
    gds.write_bytes(b"")
    try:
        return drc.run_drc(gds, tmp_path / "drc", rulecases.TOP, timeout=60, python=sys.executable, deck=FAKE)
    finally:
        monkeypatch.setenv("FAKE_DRC_STARTS", "")


def starts(tmp_path):
    return int((tmp_path / "starts").read_text())


def test_segfault_once_is_run_again(tmp_path, monkeypatch):
    report = fake_runs(tmp_path, monkeypatch, "segfault_once")
    assert report.is_file()
    assert starts(tmp_path) == 2


def test_segfault_every_time_fails_after_the_last_attempt(tmp_path, monkeypatch):
    with pytest.raises(drc.DrcCrash, match="exit status 11"):
        fake_runs(tmp_path, monkeypatch, "segfault")
    assert starts(tmp_path) == drc.ATTEMPTS


def test_other_failure_is_not_run_again(tmp_path, monkeypatch):
    with pytest.raises(DrcError) as caught:
        fake_runs(tmp_path, monkeypatch, "crash")
    assert not isinstance(caught.value, drc.DrcCrash)
    assert starts(tmp_path) == 1
