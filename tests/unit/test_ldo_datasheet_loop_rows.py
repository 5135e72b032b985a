"""The LDO datasheet's specification table renders the loop and dropout rows (gm, pm_near_dropout,
dropout_ripple) with their min, max, worst and where: the least margin for the floors (gm, pm_near_dropout),
the largest ripple, each picked on unequal inputs in both orders; a row without a figure reads "not measured"
and fails; a flagged point fails the row, named."""
from __future__ import annotations

import pytest
import yaml

from blocks.ldo import check as C
from blocks.ldo import datasheet as DS
from joltkit.spec import table as spec_table

SPEC = spec_table.load(C.SPEC)

# (row, low value, high value, its worst is the greatest, the low and high value as the table prints them)
ROWS = [("gm", 12.5, 31.0, False, "12.5 dB", "31 dB"),
        ("pm_near_dropout", 33.0, 71.5, False, "33 °", "71.5 °"),
        ("dropout_ripple", 2.0e-5, 1.8e-4, True, "20.0 µV", "180 µV")]


def _paper(tmp_path):
    doc = {"citation": "A. Author, \"Test\", 2014", "title": "Test", "section": "IV", "table": "Table I",
           "process": "test 1um", "kind": "simulation",
           "rows": [{"parameter": "Technology", "figure": "test 1um", "row": None, "ours": "technology"}]}
    p = tmp_path / "paper.yaml"
    p.write_text(yaml.safe_dump(doc, allow_unicode=True))
    return DS.load_paper(p, [r.id for r in SPEC.rows])


def _rendered(tmp_path, figures):
    results = C.evaluate(SPEC, figures)
    return {r[0]: r for r in DS.spec_table_rows(SPEC, results, figures, _paper(tmp_path))}


@pytest.mark.parametrize("swap", [False, True])
@pytest.mark.parametrize("row, lo, hi, greatest, lo_txt, hi_txt", ROWS, ids=[r[0] for r in ROWS])
def test_each_new_row_shows_its_min_max_and_worst_with_where_in_both_orders(tmp_path, row, lo, hi, greatest,
                                                                           lo_txt, hi_txt, swap):
    pts = [(lo, "sf -40C 2.3V 20.0 mA"), (hi, "tt 27C 2.6V 20.0 mA")]
    figs = {row: [{"value": v, "where": w} for v, w in (pts[::-1] if swap else pts)]}
    r = _rendered(tmp_path, figs)[row]
    assert (r[4], r[6]) == (lo_txt, hi_txt)                  # min, max
    worst_txt, worst_where = (hi_txt, pts[1][1]) if greatest else (lo_txt, pts[0][1])
    assert r[7] == f"{worst_txt} ({worst_where})"
    assert r[8] == "pass"


@pytest.mark.parametrize("row", [x[0] for x in ROWS])
def test_a_new_row_without_figures_is_not_measured_and_fails(tmp_path, row):
    r = _rendered(tmp_path, {})[row]
    assert r[7] == "— (not measured)" and r[8] == "**FAIL (not measured)**"


def test_a_flagged_near_dropout_point_fails_the_row_and_is_named(tmp_path):
    why = "VOUT 1.71 V at its op outside 1.746..1.854 V: not in regulation"
    figs = {"pm_near_dropout": [{"value": 60.0, "where": "tt 27C 2.4V 20.0 mA"},
                                {"value": 20.0, "where": "sf -40C 2.1V 20.0 mA", "suspect": why}]}
    r = _rendered(tmp_path, figs)["pm_near_dropout"]
    assert r[8] == "**FAIL (unresolved)**" and "sf -40C 2.1V 20.0 mA" in r[7] and "not in regulation" in r[7]
    assert r[4] == r[6] == "60 °"                            # the flagged point is no min
