"""blocks.ldo.datasheet: the pure table and comparison functions, without ngspice or build records."""
import math

import pytest
import yaml

from blocks.ldo import check as C
from blocks.ldo import datasheet as DS
from joltkit.spec import table as spec_table

SPEC = spec_table.load(C.SPEC)
IDS = [r.id for r in SPEC.rows]

FIGURES = {
    "dropout": [{"value": 0.76, "where": "tt 27C 20 mA"}, {"value": 0.14, "where": "ss -40C 20 mA"}],
    "iq": [{"value": 3.2e-6, "where": "tt 27C 2.7V 1 µA"}, {"value": 4.9e-6, "where": "ll 125C 5.5V 20 mA"},
           {"value": math.nan, "where": "ss -40C 5.5V 0 A"}],
    "vout": [{"value": 1.796, "where": "tt 27C 2.7V 0 A"}, {"value": 1.74, "where": "ll 125C 2.7V 20 mA −3σ mismatch"},
             {"value": 1.83, "where": "tt 27C 2.7V 0 A +3σ mismatch"}],
    "pm": [{"value": 70.0, "where": "tt 27C 2.7V 1 µA"},
           {"value": 60.0, "where": "ss -40C 2.7V 20 mA", "suspect": "non-physical op"}],
}


def _paper(tmp_path, dropout_figure="999mV@123mA (a test value)"):
    doc = {"citation": "A. Author, \"Test\", 2014", "title": "Test", "section": "IV", "table": "Table I",
           "process": "test 1um",
           "kind": "simulation",
           "rows": [{"parameter": "Technology", "figure": "test 1um", "row": None, "ours": "technology"},
                    {"parameter": "Dropout Voltage", "figure": dropout_figure, "row": "dropout"},
                    {"parameter": "Input Voltage", "figure": "3.5V to 24V", "row": "vin"},
                    {"parameter": "Line Regulation", "figure": "0.88mV/V@150mA", "row": "line_reg"}]}
    p = tmp_path / "paper.yaml"
    p.write_text(yaml.safe_dump(doc, allow_unicode=True))
    return DS.load_paper(p, IDS)


def _by_id(rows):
    return {r[0]: r for r in rows}


def test_row_stats_min_typ_max_over_corners_and_mismatch():
    s = DS.row_stats(FIGURES["vout"])
    assert (s["min"], s["max"]) == (1.74, 1.83)  # the ±3σ mismatch points count in min/max
    assert s["typ"] == (1.796, 1.796)           # typ: tt 27 °C without a mismatch offset
    assert s["mismatch"] and s["corners"] == ["tt 27C", "ll 125C"]
    iq = DS.row_stats(FIGURES["iq"])
    assert iq["n"] == 2 and iq["unresolved"] == 1 and iq["max"] == 4.9e-6
    assert DS.row_stats([])["min"] is None


def test_failing_row_renders_fail_and_paper_column_comes_from_yaml(tmp_path):
    paper = _paper(tmp_path)
    results = C.evaluate(SPEC, FIGURES)
    rows = _by_id(DS.spec_table_rows(SPEC, results, FIGURES, paper))
    drop = rows["dropout"]
    assert drop[8] == "**FAIL**"                           # 760 mV against ≤ 200 mV
    assert "760 mV" in drop[7] and "tt 27C 20 mA" in drop[7]
    assert drop[4] == "140 mV" and drop[6] == "760 mV"     # min, max over the corners
    assert drop[10] == "Dropout Voltage: 999mV@123mA (a test value)"   # verbatim from the YAML
    assert rows["iq"][8] == "**FAIL (unresolved)**"        # its NaN point (ss -40C 5.5V 0 A) fails the row
    assert "ss -40C 5.5V 0 A" in next(r for r in results if r["id"] == "iq")["where"]
    assert rows["area"][8] == "**FAIL (not measured)**"    # nothing unmeasured passes
    assert rows["pm"][8].startswith("**FAIL")               # a suspect point never lets a row pass
    assert rows["vout"][10] == "—"                          # no Table I entry given for vout in this YAML
    assert all(r[9] == "not run" for r in rows.values())   # no post-layout record
    # a different YAML figure changes the column: nothing is typed into the code
    other = _by_id(DS.spec_table_rows(SPEC, results, FIGURES, _paper(tmp_path, "1mV@1mA")))
    assert other["dropout"][10] == "Dropout Voltage: 1mV@1mA"


def test_post_layout_column_and_status_line(tmp_path):
    results = C.evaluate(SPEC, FIGURES)
    post = {"dropout": {"worst": 0.8, "pass": False}, "iq": {"worst": 4e-6, "pass": True}}
    rows = _by_id(DS.spec_table_rows(SPEC, results, FIGURES, _paper(tmp_path), post))
    assert rows["dropout"][9] == "800 mV **FAIL**" and rows["iq"][9] == "4.00 µA pass"
    line = DS.status_line(results, None)
    assert "NOT SIGNED OFF" in line and "dropout" in line and "Post-layout column: not run" in line
    good = [{"id": "a", "pass": True}, {"id": "b", "pass": True}]
    assert "NOT SIGNED OFF" not in DS.status_line(good, {"a": {"pass": True}, "b": {"pass": True}})
    assert "not signed off" in DS.status_line(good, None)
    assert "failing: b" in DS.status_line(good, {"a": {"pass": True}, "b": {"pass": False}})


def test_compare_rows_range_worst_and_extra(tmp_path):
    paper = _paper(tmp_path)
    figs = dict(FIGURES, vin=[{"value": 2.7, "where": "tt 27C 2.7V"}, {"value": 5.5, "where": "tt 27C 5.5V"}],
                line_reg=[{"value": 0.0112, "where": "ss -40C 20m 2.7→5.5 V"}])
    results = C.evaluate(SPEC, figs)
    rows = {r[0]: r for r in DS.compare_rows(paper, results, {"technology": "SKY130"}, SPEC, figs)}
    assert rows["Technology"][1:] == ["test 1um", "SKY130", "technology"]
    assert rows["Dropout Voltage"][2] == "760 mV worst (FAIL)"
    assert rows["Input Voltage"][2] == "2.70 V … 5.50 V over the run (pass)"   # a range row shows its span
    assert "4.00 mV/V over 2.8 V" in rows["Line Regulation"][2]


def test_load_paper_rejects_bad_entries(tmp_path):
    p = tmp_path / "bad.yaml"
    base = {"citation": "c", "title": "T", "section": "IV", "table": "t", "process": "p"}
    p.write_text(yaml.safe_dump({**base, "rows": [{"parameter": "X", "figure": "1V", "row": "nope"}]}))
    with pytest.raises(DS.PaperError, match="nope"):
        DS.load_paper(p, IDS)
    p.write_text(yaml.safe_dump({**base, "rows": [{"parameter": "X", "figure": "", "row": "vin"}]}))
    with pytest.raises(DS.PaperError, match="figure"):
        DS.load_paper(p, IDS)
    p.write_text(yaml.safe_dump({"citation": "c", "rows": []}))
    with pytest.raises(DS.PaperError, match="title"):
        DS.load_paper(p)
    good = [{"parameter": "X", "figure": "1V", "row": "vin"}]
    # the paper is cited by title and section, never by a copy's file name or path
    p.write_text(yaml.safe_dump({**base, "ref": "refs/x.txt", "rows": good}))
    with pytest.raises(DS.PaperError, match="by file"):
        DS.load_paper(p, IDS)
    p.write_text(yaml.safe_dump({**base, "section": "refs/x.txt", "rows": good}))
    with pytest.raises(DS.PaperError, match="file name"):
        DS.load_paper(p, IDS)
    p.write_text(yaml.safe_dump({**base, "rows": good}))
    assert DS.load_paper(p, IDS)["section"] == "IV"


def test_the_tracked_paper_table_is_valid_and_cited():
    paper = DS.load_paper(DS.PAPER, IDS)
    assert "Yang" in paper["citation"] and "ref" not in paper
    assert paper["title"] == "A Low-Quiescent Current Low-Dropout Regulator with Wide Input Range"
    assert paper["section"].startswith("IV ") and paper["table"].startswith("Table I")
    by = DS.paper_by_row(paper)
    assert by["dropout"][0]["figure"] == "200mV@150mA"
    assert {"vin", "iq", "psrr", "area", "undershoot"} <= set(by)


def test_pins_match_the_views_pins():
    from joltkit.views.__main__ import BLOCKS
    assert [p for p, _ in DS.PINS] == [s.split(":")[0] for s in BLOCKS["ldo"]["pins"]]
    assert set(DS.PIN_TEXT) == {p for p, _ in DS.PINS}
