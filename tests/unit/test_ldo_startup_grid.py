"""blocks.ldo.page.startup_grid without tools: start-up cases grouped by ramp and load, the landing count, the
longest time and the largest overshoot with where they are, on unequal inputs in both orders; a flagged case
(end state beyond the rails, reference not started) is counted apart and never lands."""
import pytest

from blocks.ldo import page

LIMIT = 1e-3


def _rec(corner, ramp, iload, t_after, t_land, overshoot, **kw):
    return {"bench": "startup", "corner": corner, "temp": 27.0, "vin": 2.7, "opts": {"ramp": ramp, "iload": iload},
            "folder": ".", "t_after_ramp": t_after, "t_land": t_land, "overshoot": overshoot,
            "bias_started": True, "end_problem": None, "t_settle": 1e-4 if t_land is not None else float("nan"), **kw}


@pytest.mark.parametrize("order", [1, -1])
def test_longest_time_and_largest_overshoot_in_both_orders(order):
    recs = [("a", _rec("ss", 2e-4, 0.0, 0.3e-3, 0.2e-3, 0.05)), ("b", _rec("ff", 2e-4, 0.0, 1.2e-3, None, 0.40)),
            ("c", _rec("tt", 2e-4, 0.0, 0.5e-3, LIMIT, 0.10))]
    g, = page.startup_grid(dict(recs[::order]), 0.054, LIMIT)
    assert (g["n"], g["landed"], g["flagged"], g["unsettled"]) == (3, 2, 0, 1)   # landing at the limit counts
    assert g["t_max"] == 1.2e-3 and g["t_where"].startswith("ff")
    assert g["os_max"] == 0.40 and g["os_where"].startswith("ff")


def test_landing_just_past_the_limit_does_not_count():
    g, = page.startup_grid({"a": _rec("tt", 1e-5, 0.0, 0.1e-3, LIMIT * (1 + 1e-9), 0.01)}, 0.054, LIMIT)
    assert g["landed"] == 0


@pytest.mark.parametrize("bad", [{"end_problem": "non-physical op: node x1.rup_2 at 1e15 V"}, {"bias_started": False}])
def test_a_flagged_case_never_lands_and_sets_no_worst(bad):
    g, = page.startup_grid({"a": _rec("tt", 1e-3, 1e-6, 0.1e-3, 0.1e-3, 0.01, **bad)}, 0.054, LIMIT)
    assert (g["n"], g["landed"], g["flagged"]) == (1, 0, 1) and g["t_max"] is None and g["os_max"] is None


def test_groups_by_ramp_and_load():
    recs = {"a": _rec("tt", 1e-5, 0.0, 1e-4, 1e-4, 0.1), "b": _rec("tt", 1e-5, 0.02, 1e-4, 1e-4, 0.1),
            "c": _rec("tt", 1e-3, 0.0, 1e-4, 1e-4, 0.1)}
    assert [(g["ramp"], g["iload"]) for g in page.startup_grid(recs, 0.054, LIMIT)] == [(1e-5, 0.0), (1e-5, 0.02),
                                                                                       (1e-3, 0.0)]
