"""blocks.ldo.recipe.judge without ngspice: the recipe's op at a point lands only when every node lies within
the rails, its VOUT is within STATE_TOL of the start state's and inside the vout window; each term just
inside passes and just past fails, on both sides; with_library swaps the snippets' model library and nothing
else."""
from pathlib import Path

import pytest

from blocks.ldo import own_bench as O
from blocks.ldo import recipe as R
from joltkit.sim import opstate

EPS = 1e-6
LO, HI = R.WINDOW["min"], R.WINDOW["max"]


def _op(vin=3.3, hi=None, lo=None):
    return {"nodes": 774, "max": ["x1.n", hi if hi is not None else vin], "min": ["x1.m", lo if lo is not None else 0.0],
            "vout": 1.8}


def test_a_regulating_point_lands():
    assert R.judge(3.3, 1.80, 1.80, _op()) is None


@pytest.mark.parametrize("vin", [2.7, 5.5])
def test_the_rails_just_inside_and_just_past(vin):
    assert R.judge(vin, 1.8, 1.8, _op(vin, hi=vin + opstate.MARGIN - EPS)) is None
    assert "node x1.n " in R.judge(vin, 1.8, 1.8, _op(vin, hi=vin + opstate.MARGIN + EPS))
    assert R.judge(vin, 1.8, 1.8, _op(vin, lo=-opstate.MARGIN + EPS)) is None
    assert "node x1.m " in R.judge(vin, 1.8, 1.8, _op(vin, lo=-opstate.MARGIN - EPS))


@pytest.mark.parametrize("sign", [1, -1])
def test_the_op_against_its_state_just_inside_and_just_past(sign):
    assert R.judge(3.3, 1.8 + sign * (R.STATE_TOL - EPS), 1.8, _op()) is None
    assert "state's" in R.judge(3.3, 1.8 + sign * (R.STATE_TOL + EPS), 1.8, _op())
    assert "state's" in R.judge(3.3, 1.8, None, _op())


def test_the_window_just_inside_and_just_past_both_ends():
    assert R.judge(3.3, LO + EPS, LO + EPS, _op()) is None and R.judge(3.3, HI - EPS, HI - EPS, _op()) is None
    assert "outside the vout window" in R.judge(3.3, LO - EPS, LO - EPS, _op())
    assert "outside the vout window" in R.judge(3.3, HI + EPS, HI + EPS, _op())


def test_no_screen_is_never_a_landing():
    assert "could not run" in R.judge(3.3, 1.8, 1.8, None)


def test_the_grid_is_126_points_and_holds_the_families():
    assert len(R.POINTS_ALL) == len(set(R.POINTS_ALL)) == 126
    assert set(R.FAMILIES) <= set(R.POINTS_ALL)


def test_the_committed_record_and_page_agree():
    """docs/ldo/recipe.md is what markdown() writes from docs/ldo/records/recipe.json, which covers the 126
    points, each judged as judge() judges it today."""
    import json
    from pathlib import Path
    repo = Path(__file__).resolve().parents[2]
    doc = json.loads((repo / "docs" / "ldo" / "records" / "recipe.json").read_text())
    assert (repo / "docs" / "ldo" / "recipe.md").read_text() == R.markdown(doc, doc["command"])
    assert sorted(tuple(r["point"]) for r in doc["points"]) == sorted(tuple(p) for p in R.POINTS_ALL)
    for r in doc["points"]:
        vin = r["point"][2]
        if "vout" not in r:   # the recipe did not run to its op there: a failed point, named with the reason
            assert r["why"].startswith("the recipe could not run: "), r["point"]
            continue
        assert r["why"] == R.judge(vin, r["vout"], r["state_vout"], r["op"]), r["point"]
    assert doc["failed"] == sum(1 for r in doc["points"] if r["why"])


@pytest.mark.parametrize("order", [1, -1])
def test_the_pages_vout_range_keeps_min_and_max_apart_in_both_orders(order):
    def pt(p, v, why=None):
        return {"point": list(p), "vout": v, "state_vout": v, "op": _op(p[2]), "why": why}
    pts = [pt(("tt", 27, 2.7, 0.0), 1.7774), pt(("ff", -40, 5.5, 1e-6), 1.8127),
           pt(("ss", 125, 2.7, 20e-3), 1.60, "VOUT 1.6000 V outside the vout window")]
    doc = {"points": pts[::order], "failed": 1, "netlist_sha256": "0123456789abcdef", "seconds": 1.0,
           "commit": "abc1234", "date": "2026-12-18 00:00 UTC"}
    md = R.markdown(doc, "cmd")
    # the range is over the points that land; the failing point is listed, never the range's end
    assert "**2 of 3 points land**; VOUT 1.7774 … 1.8127 V over them." in md
    assert "| ss, 125 °C, VIN 2.7 V, 20 mA | VOUT 1.6000 V outside the vout window |" in md


def test_with_library_swaps_the_file_and_keeps_the_section():
    deck = O.start_snippet(("ss", 125, 5.5, 20e-3))
    out = R.with_library(deck, Path("/x/lib.spice"))
    assert ".lib /x/lib.spice ss\n" in out and O.LIB not in out
    assert out.replace(".lib /x/lib.spice ss", f".lib {O.LIB} ss") == deck   # nothing else changed
    assert R.with_library(deck, None) == deck


@pytest.mark.parametrize("lines", [0, 2])
def test_with_library_refuses_a_deck_without_exactly_one_lib_line(lines):
    body = "".join(f".lib {O.LIB} tt\n" for _ in range(lines)) + "V1 a 0 1\n.end\n"
    with pytest.raises(ValueError, match=f"the deck has {lines} `.lib FILE SECTION` lines, expected one"):
        R.with_library(body, Path("/x/lib.spice"))
