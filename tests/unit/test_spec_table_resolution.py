"""A row's `resolution` and an "about" row's `about` in the spec-table loader (no tools).

Every row states its resolution, the step by which a figure differs from a listed one (`Row.step`,
`Row.differs`): here each form is moved 1.01 steps (differs) and 0.99 steps (does not), up and down, a range
row's [lo, hi] at one end only. A row whose figure is "about X" states how far its window may reach
(`about: {tolerance: P, why}`): a window exactly at X·(1 ± P) loads, one resolution step further on either side
is refused, naming the row. Garbled keys are refused, naming the row and the value.
"""
from __future__ import annotations

import copy
import math
from pathlib import Path

import pytest
import yaml

from joltkit.spec import table as spec

REPO = Path(__file__).resolve().parents[2]
SPECS = {"ldo": REPO / "blocks" / "ldo" / "spec.yaml", "cp2x": REPO / "blocks" / "cp2x" / "spec.yaml"}

ABOUT_FIGURE = "VOUT about 3.3 V at 100 µA load"


def _spec() -> dict:
    """A small specification: an "about" row, a "≤" row, an added range row and an added row with no min or max."""
    return {
        "block": "demo",
        "required": [{"row": "output voltage", "figure": ABOUT_FIGURE}, {"row": "ripple", "figure": "≤ 50 mV"}],
        "rows": [
            {"id": "vout", "required_row": "output voltage", "required": ABOUT_FIGURE, "parameter": "VOUT",
             "conditions": "IOUT = 100 µA", "unit": "V", "resolution": {"digits": 4},
             "min": 2.97, "typ": 3.3, "max": 3.63, "about": {"tolerance": 0.10, "why": "2·VDD moves ± 5 %"},
             "bench": "b"},
            {"id": "ripple", "required_row": "ripple", "required": "≤ 50 mV", "parameter": "ripple",
             "conditions": "IOUT = 100 µA", "unit": "V", "resolution": {"digits": 4}, "max": 0.050, "bench": "b"},
            {"id": "range", "required_row": None, "parameter": "a range", "conditions": "x", "unit": "V",
             "resolution": {"digits": 4}, "min": 1.71, "max": 5.5, "bench": "b", "derived": "for the test"},
            {"id": "typ_only", "required_row": None, "parameter": "a typical", "conditions": "x", "unit": "V",
             "resolution": {"digits": 4}, "typ": 1.0, "bench": "b", "derived": "for the test"},
        ],
    }


def _row(data: dict, rid: str) -> dict:
    return next(r for r in data["rows"] if r["id"] == rid)


def _parsed_row(rid: str, **changes) -> spec.Row:
    data = _spec()
    _row(data, rid).update(changes)
    return spec.parse(data).row(rid)


def _refused(data: dict, *words: str) -> str:
    with pytest.raises(spec.SpecError) as err:
        spec.parse(data)
    for w in words:
        assert w in str(err.value), str(err.value)
    return str(err.value)


# ----------------------------------------------------------------------------- resolution: the step

@pytest.mark.parametrize("value, n, step", [
    (3.3, 4, 1e-3), (0.2, 4, 1e-4), (0.05, 4, 1e-5), (5e-6, 4, 1e-9), (1500, 4, 1.0), (-40, 4, 0.01),
    (1.0, 4, 1e-3), (9.999, 4, 1e-3), (100.0, 2, 10.0), (0.001, 3, 1e-5), (3.3, 1, 1.0),
])
def test_digits_step_is_one_unit_in_the_nth_significant_digit(value, n, step) -> None:
    r = _parsed_row("ripple", resolution={"digits": n})
    assert r.step(value) == pytest.approx(step, rel=1e-12)


def test_digits_step_at_zero_takes_the_nearest_limit() -> None:
    """At 0 (or a value that is not a number) the row's non-zero min or max nearest to 0 gives the magnitude;
    a row with neither takes 10**-N."""
    assert _parsed_row("ripple").step(0.0) == pytest.approx(1e-5)               # max 0.050
    assert _parsed_row("range", min=0.0, max=0.020).step(0.0) == pytest.approx(1e-5)   # min 0 skipped
    assert _parsed_row("range").step(0.0) == pytest.approx(1e-3)                 # 1.71 nearer 0 than 5.5
    assert _parsed_row("range").step(None) == pytest.approx(1e-3)
    assert _parsed_row("range").step(math.nan) == pytest.approx(1e-3)
    assert _parsed_row("typ_only").step(0.0) == pytest.approx(1e-4)
    assert _parsed_row("typ_only", resolution={"digits": 2}).step(math.inf) == pytest.approx(1e-2)


def test_of_limit_step_is_the_fraction_of_the_largest_limit() -> None:
    r = _parsed_row("range", resolution={"of_limit": 0.01})
    for x in (0.0, 1.71, 3.3, 5.5, -2.0, None):
        assert r.step(x) == pytest.approx(0.055, rel=1e-12)
    assert _parsed_row("range", min=-8.0, resolution={"of_limit": 0.5}).step(1.0) == pytest.approx(4.0)


def test_a_list_steps_by_its_finest_end() -> None:
    r = _parsed_row("range")
    assert r.step([1.71, 5.5]) == pytest.approx(1e-3)
    assert r.step([0.5, 12.0]) == pytest.approx(1e-4)


# ----------------------------------------------------------------------------- resolution: differs, just past the step

RESOLUTIONS = [("ripple", {"digits": 4}, 0.047), ("vout", {"digits": 4}, 3.3), ("range", {"digits": 4}, -40.0),
               ("range", {"digits": 3}, 5e-6), ("ripple", {"of_limit": 0.02}, 0.047),
               ("range", {"of_limit": 0.005}, 1.8), ("range", {"of_limit": 0.005}, 0.0)]


@pytest.mark.parametrize("rid, resolution, listed", RESOLUTIONS, ids=lambda x: str(x))
@pytest.mark.parametrize("direction", [+1, -1], ids=["up", "down"])
def test_a_figure_moved_past_one_step_differs_and_inside_it_does_not(rid, resolution, listed, direction) -> None:
    r = _parsed_row(rid, resolution=resolution)
    st = r.step(listed)
    assert st > 0
    assert r.differs(listed, listed + direction * 1.01 * st)
    assert not r.differs(listed, listed + direction * 0.99 * st)
    assert not r.differs(listed, listed)


@pytest.mark.parametrize("resolution", [{"digits": 4}, {"of_limit": 0.01}], ids=["digits", "of_limit"])
@pytest.mark.parametrize("end", [0, 1], ids=["lo", "hi"])
@pytest.mark.parametrize("direction", [+1, -1], ids=["up", "down"])
def test_a_range_figure_differs_when_one_end_moves(resolution, end, direction) -> None:
    r = _parsed_row("range", resolution=resolution)
    listed = [1.7, 5.52]
    st = r.step(listed[end])

    def moved(k: float) -> list[float]:
        out = list(listed)
        out[end] += direction * k * st
        return out

    assert r.differs(listed, moved(1.01))
    assert not r.differs(listed, moved(0.99))
    assert not r.differs(listed, list(listed))
    assert r.differs(tuple(listed), tuple(moved(1.01)))


def test_missing_figures() -> None:
    r = _parsed_row("ripple")
    assert r.differs(None, 0.047) and r.differs(0.047, None)
    assert not r.differs(None, None)
    assert r.differs(math.nan, 0.047) and not r.differs(math.nan, None)
    assert r.differs([1.7, 5.5], [1.7, None]) and not r.differs([1.7, None], [1.7, None])
    assert r.differs([1.7, 5.5], 1.7) and r.differs(None, [1.7, 5.5]) and r.differs([1.7, 5.5], [1.7])
    assert r.differs(0.047, math.inf) and not r.differs(math.inf, math.inf)


# ----------------------------------------------------------------------------- resolution: garbled, refused

@pytest.mark.parametrize("resolution, words", [
    ("missing", ["row 'ripple'", "no resolution", "{digits: N}", "{of_limit: F}"]),
    (None, ["row 'ripple'", "no resolution"]),
    ("4", ["row 'ripple'", "'4'"]),
    (4, ["row 'ripple'", "resolution 4"]),
    ({"digits": 4, "of_limit": 0.1}, ["row 'ripple'", "{'digits': 4, 'of_limit': 0.1}"]),
    ({"precision": 4}, ["row 'ripple'", "{'precision': 4}"]),
    ({}, ["row 'ripple'", "resolution {}"]),
    ({"digits": 0}, ["row 'ripple'", "digits 0", "1 to 9"]),
    ({"digits": 10}, ["row 'ripple'", "digits 10"]),
    ({"digits": 4.0}, ["row 'ripple'", "digits 4.0"]),
    ({"digits": "4"}, ["row 'ripple'", "digits '4'"]),
    ({"digits": True}, ["row 'ripple'", "digits True"]),
    ({"of_limit": 1.5}, ["row 'ripple'", "of_limit 1.5", "between 0 and 1"]),
    ({"of_limit": 1}, ["row 'ripple'", "of_limit 1"]),
    ({"of_limit": 0}, ["row 'ripple'", "of_limit 0"]),
    ({"of_limit": -0.1}, ["row 'ripple'", "of_limit -0.1"]),
    ({"of_limit": ".01"}, ["row 'ripple'", "of_limit '.01'"]),
], ids=lambda x: repr(x))
def test_a_garbled_resolution_is_refused_naming_the_row(resolution, words) -> None:
    data = _spec()
    if resolution == "missing":
        del _row(data, "ripple")["resolution"]
    else:
        _row(data, "ripple")["resolution"] = resolution
    _refused(data, *words)


def test_of_limit_on_a_row_without_a_limit_is_refused() -> None:
    data = _spec()
    _row(data, "typ_only")["resolution"] = {"of_limit": 0.01}
    _refused(data, "row 'typ_only'", "of_limit 0.01", "no non-zero min or max")
    data = _spec()
    _row(data, "range").update(min=0.0, max=None, typ=1.0, resolution={"of_limit": 0.01})
    _refused(data, "row 'range'", "of_limit")


def test_the_row_carries_its_resolution() -> None:
    t = spec.parse(_spec())
    assert t.row("vout").resolution == {"digits": 4}
    assert _parsed_row("range", resolution={"of_limit": 0.01}).resolution == {"of_limit": 0.01}
    with pytest.raises(AttributeError):
        t.row("vout").resolution = {"digits": 3}     # frozen, as every row


# ----------------------------------------------------------------------------- about: the window's reach

TOLERANCES = [0.10, 0.05, 0.25]


def _about_data(p: float, lo: float, hi: float) -> dict:
    data = _spec()
    _row(data, "vout").update(min=lo, max=hi, typ=None, about={"tolerance": p, "why": "for the test"})
    return data


@pytest.mark.parametrize("p", TOLERANCES)
def test_a_window_exactly_at_the_tolerance_loads(p) -> None:
    lo, hi = 3.3 * (1 - p), 3.3 * (1 + p)
    r = spec.parse(_about_data(p, lo, hi)).row("vout")
    assert r.about == {"tolerance": p, "why": "for the test"}
    assert (r.limits["min"], r.limits["max"]) == (lo, hi)
    # as printed in a spec file (rounded): 2.97, 3.63 for ± 10 %
    spec.parse(_about_data(p, round(lo, 6), round(hi, 6)))


@pytest.mark.parametrize("p", TOLERANCES)
def test_a_max_one_step_above_the_reach_is_refused(p) -> None:
    lo, hi = 3.3 * (1 - p), 3.3 * (1 + p)
    past = hi + spec.parse(_spec()).row("vout").step(hi)
    msg = _refused(_about_data(p, lo, past), "row 'vout'", f"window {lo:g} … {past:g} V",
                   f"max {past:g} above {hi:g}", f"allowed reach is {lo:g} … {hi:g} V")
    assert "min" not in msg.split("tolerance:")[1].split("(")[0], msg    # only the side that reaches too far


@pytest.mark.parametrize("p", TOLERANCES)
def test_a_min_one_step_below_the_reach_is_refused(p) -> None:
    lo, hi = 3.3 * (1 - p), 3.3 * (1 + p)
    past = lo - spec.parse(_spec()).row("vout").step(lo)
    msg = _refused(_about_data(p, past, hi), "row 'vout'", f"window {past:g} … {hi:g} V",
                   f"min {past:g} below {lo:g}", f"allowed reach is {lo:g} … {hi:g} V")
    assert "max" not in msg.split("tolerance:")[1].split("(")[0], msg


def test_the_cp2x_row_that_prompted_it_is_refused() -> None:
    """A window of 1.0 … 10.0 V holds 3.3 V, but reaches far beyond ± 10 %."""
    _refused(_about_data(0.10, 1.0, 10.0), "row 'vout'", "window 1 … 10 V", "min 1 below 2.97",
             "max 10 above 3.63")


def test_a_window_that_does_not_hold_the_figure_is_still_refused() -> None:
    _refused(_about_data(0.10, 3.31, 3.5), "row 'vout'", "does not hold the figure's 3.3")
    data = _about_data(0.10, 3.0, 3.5)
    _row(data, "vout")["max"] = None
    _refused(data, "row 'vout'", "does not hold")


def test_a_missing_about_is_refused() -> None:
    data = _spec()
    del _row(data, "vout")["about"]
    _refused(data, "row 'vout'", ABOUT_FIGURE, "no tolerance", "about: {tolerance: P")


@pytest.mark.parametrize("rid", ["ripple", "range"])
def test_about_on_a_row_whose_figure_is_not_about_is_refused(rid) -> None:
    data = _spec()
    _row(data, rid)["about"] = {"tolerance": 0.10, "why": "x"}
    _refused(data, f"row {rid!r}", "'about' on a row whose figure is not \"about X\"")


@pytest.mark.parametrize("about, words", [
    ({"tolerance": 0.10, "why": ""}, ["no why", "''"]),
    ({"tolerance": 0.10, "why": "   "}, ["no why"]),
    ({"tolerance": 0.10, "why": None}, ["no why"]),
    ({"tolerance": 0.10}, ["must be {tolerance: P, why"]),
    ({"why": "x"}, ["must be {tolerance: P, why"]),
    ({"tolerance": 0.10, "why": "x", "reach": 1}, ["must be"]),
    (None, ["must be"]),
    (0.10, ["must be"]),
    ({"tolerance": 0, "why": "x"}, ["tolerance 0 ", "between 0 and 1"]),
    ({"tolerance": 1, "why": "x"}, ["tolerance 1 "]),
    ({"tolerance": 10, "why": "x"}, ["tolerance 10 "]),
    ({"tolerance": "10 %", "why": "x"}, ["tolerance '10 %'"]),
    ({"tolerance": True, "why": "x"}, ["tolerance True"]),
], ids=lambda x: repr(x))
def test_a_garbled_about_is_refused_naming_the_row(about, words) -> None:
    data = _spec()
    _row(data, "vout")["about"] = about
    _refused(data, "row 'vout'", *words)


# ----------------------------------------------------------------------------- the blocks' own files

@pytest.mark.parametrize("block", sorted(SPECS))
def test_the_spec_files_state_a_resolution_on_every_row(block) -> None:
    t = spec.load(SPECS[block])
    assert t.rows and all(r.resolution == {"digits": 4} for r in t.rows)
    data = yaml.safe_load(SPECS[block].read_text(encoding="utf-8"))
    assert all("resolution" in r for r in data["rows"])
    for rid in [r["id"] for r in data["rows"]][:3]:
        bad = copy.deepcopy(data)
        del _row(bad, rid)["resolution"]
        _refused(bad, f"row {rid!r}", "no resolution")


def test_every_about_figure_states_its_tolerance() -> None:
    """Of both blocks, only cp2x's VOUT is "about": its row states ± 10 % and its window reaches exactly that."""
    about = {(b, r.id) for b, p in SPECS.items() for r in spec.load(p).rows
             if r.required and spec.figure_limits(r.required, r.unit).kind == "about"}
    assert about == {("cp2x", "vout_100u")}
    stated = {(b, r.id) for b, p in SPECS.items() for r in spec.load(p).rows if r.about is not None}
    assert stated == about
    r = spec.load(SPECS["cp2x"]).row("vout_100u")
    assert r.about["tolerance"] == 0.10 and "2·VDD" in r.about["why"]
    assert (r.limits["min"], r.limits["max"]) == pytest.approx((3.3 * 0.9, 3.3 * 1.1), rel=1e-12)
