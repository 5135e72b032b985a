"""Every row of both blocks' spec.yaml, on each side it has, just inside its limit (passes) and just past it
(fails, for its named reason), at the kind of row the block's check treats it as:

- worst over cases: the value among cases well inside, where the worst must be this case (and alone, as a
  single value);
- mean ± 3σ (the LDO's Monte Carlo row): seeded samples whose mean ± 3σ lands on the value, through the
  benches' own figures() and mc_stats;
- range coverage (VIN, load, temperature; VDD, fCLK, duty): regulating points reaching one step beyond the
  limit pass, stopping one step short fail naming the end;
- layout area: a layout record of the same netlist (LDO) or the area figure (cp2x).

The cases come from joltkit.spec.gates (step: one unit in the last printed digit or 0.1 % of the limit,
whichever is smaller), so a new spec row gets them with no new test code. No ngspice."""
from __future__ import annotations

import json
import math
import statistics

import numpy as np
import pytest

from blocks.cp2x import check as CP
from blocks.cp2x.design import DESIGN
from blocks.ldo import check as LDO
from blocks.ldo.benches import __main__ as LDO_B
from joltkit.spec import gates
from joltkit.spec import table as spec_table

LDO_SPEC = spec_table.load(LDO.SPEC)
CP_SPEC = CP.load_spec()
CP_COVERAGE = tuple(r for r, (_, _, how) in CP.ROW_MEASURES.items() if how == "range")
CASES = gates.cases(LDO_SPEC, LDO.RANGE_ROWS) + gates.cases(CP_SPEC, CP_COVERAGE)
TAG = "the gate case"
CP_TAG = "ss, -40 °C"   # cp2x's where() of the case's record


def _inside_far(row: spec_table.Row) -> list[float]:
    """Two values well inside the row's limits (the other cases of a worst-over-cases set)."""
    lim = row.limits
    lo, hi = lim["min"], lim["max"]
    if lo is not None and hi is not None:
        vals = [lo + 0.4 * (hi - lo), lo + 0.6 * (hi - lo)]
    else:
        edge = lo if lo is not None else hi
        inward = 1.0 if lo is not None else -1.0
        size = abs(edge) or 1.0
        vals = [edge + inward * 0.1 * size, edge + inward * 0.2 * size]
    assert all(row.non_physical(v) is None for v in vals), (row.id, vals)
    return vals


def _past_reason_ok(case: gates.GateCase, r: dict) -> bool:
    """A past case fails for its reason: a limit row by a negative margin at this very case, a range row
    naming the end that no regulating point reached."""
    return r["pass"] is False and r["margin"] is not None and r["margin"] < 0 and TAG in r["where"]


# ----------------------------------------------------------------------------------------------- LDO

def _ldo_eval(figs: dict, row: str) -> dict:
    return {x["id"]: x for x in LDO.evaluate(LDO_SPEC, figs)}[row]


def _mc_samples(mean: float, sigma: float, n: int = 30) -> list[float]:
    """n values whose sample mean and sample σ (n − 1) are `mean` and `sigma` (normal quantiles, rescaled)."""
    z = np.array([statistics.NormalDist().inv_cdf((i + 0.5) / n) for i in range(n)])
    z = (z - z.mean()) / z.std(ddof=1)
    return list(mean + sigma * z)


def _ldo_mc(case: gates.GateCase) -> dict:
    """Samples whose mean ± 3σ is the case's value on its side (the other side well inside), through the
    benches' figures() as a real Monte Carlo result would go."""
    lim = LDO_SPEC.row(case.row).limits
    sigma = (lim["max"] - lim["min"]) / 12.0        # ±3σ spans half the window: the other side stays inside
    mean = case.value - 3 * sigma if case.side == "max" else case.value + 3 * sigma
    op = {"nodes": 774, "max": ["vin", 3.3], "min": ["vss", 0.0], "vout": 1.8}   # every seed's op screened
    samples = [{"vout": v, "vfb": 1.2, "iq": 4e-6, "op": op} for v in _mc_samples(mean, sigma)]
    mc = LDO_B.Case("mc", "tt", 27.0, 3.3, (("seeds", "1-30"),))
    fig, _ = LDO_B.figures({mc: {"samples": samples, "folder": "."}}, (lim["min"], lim["max"]))
    for e in fig[case.row]:
        e["where"] += f" ({TAG})"
    return _ldo_eval(fig, case.row)


def _ldo_range(case: gates.GateCase) -> dict:
    lim = LDO_SPEC.row(case.row).limits
    other = lim["max"] if case.side == "min" else lim["min"]
    pts = [case.value, (lim["min"] + lim["max"]) / 2, other]
    return _ldo_eval({case.row: [{"value": v, "where": f"at {v:g}"} for v in pts]}, case.row)


def _ldo_area(case: gates.GateCase, tmp_path) -> dict:
    area_um2 = case.value * 1e6
    rec = tmp_path / "signoff.json"
    rec.write_text(json.dumps({"netlist_sha256": "n1", "area_um2": area_um2, "area_mm2": round(case.value, 5)}))
    lay, why = LDO.layout_figures(rec, "n1")
    assert not why and lay, why
    for e in lay[case.row]:
        e["where"] += f" ({TAG})"
    return _ldo_eval(lay, case.row)


def ldo_result(case: gates.GateCase, tmp_path) -> list[tuple[str, dict]]:
    """[(kind, result row)] of the LDO's check for a case (a worst-over-cases row also as a single value)."""
    row = LDO_SPEC.row(case.row)
    if case.row in LDO.RANGE_ROWS:
        return [("range coverage", _ldo_range(case))]
    if case.row in LDO.LAYOUT_ROWS:
        return [("layout area", _ldo_area(case, tmp_path))]
    if row.bench == "mc_mismatch":
        return [("mean ± 3σ", _ldo_mc(case))]
    tagged = {"value": case.value, "where": TAG}
    far = [{"value": v, "where": f"far inside {i}"} for i, v in enumerate(_inside_far(row))]
    return [("worst over cases", _ldo_eval({case.row: [far[0], tagged, far[1]]}, case.row)),
            ("single value", _ldo_eval({case.row: [tagged]}, case.row))]


# ---------------------------------------------------------------------------------------------- cp2x

def _cp_rec(bench: str, corner: str, **q) -> dict:
    rec = {"bench": bench, "corner": corner, "temp": 27.0, "vdd": 1.8, "f": DESIGN.f_clk, "duty": 50.0,
           "drift": 0.0, "drift_window": "window", "vout": 3.3}
    rec.update(q)
    return rec


def _cp_eval(row: spec_table.Row, recs: list[dict], extra: dict | None = None) -> dict:
    return CP.evaluate_row(row, recs, extra=extra or {}, f_nominal=DESIGN.f_clk,
                           vout_limits=CP._limit(CP_SPEC.row("vout_100u")))


def cp2x_result(case: gates.GateCase, tmp_path) -> list[tuple[str, dict]]:
    row = CP_SPEC.row(case.row)
    bench, qty, how = CP.ROW_MEASURES[case.row]
    if bench == "estimate":
        return [("layout area", _cp_eval(row, [], {qty: case.value, f"{qty}_where": f"layout ({CP_TAG})"}))]
    if how == "range":
        lim = row.limits
        other = lim["max"] if case.side == "min" else lim["min"]
        recs = [_cp_rec(bench, "ss", **{qty: case.value}), _cp_rec(bench, "ff", **{qty: other})]
        return [("range coverage", _cp_eval(row, recs))]
    # the case's corner and temperature name it in `where` (CP_TAG); the others sit well inside
    far = [_cp_rec(bench, c, **{qty: v}) for c, v in zip(("tt", "ff"), _inside_far(row))]
    tagged = _cp_rec(bench, "ss", temp=-40.0, **{qty: case.value})
    return [("worst over cases", _cp_eval(row, [far[0], tagged, far[1]])),
            ("single value", _cp_eval(row, [tagged]))]


# ----------------------------------------------------------------------------------------------- tests

@pytest.mark.parametrize("case", CASES, ids=lambda c: c.id)
def test_gate_just_inside_passes_and_just_past_fails(case, tmp_path):
    results = (ldo_result if case.block == "ldo" else cp2x_result)(case, tmp_path)
    for kind, r in results:
        what = f"{case} [{kind}]: {r['where']}"
        if case.expect_pass:
            assert r["pass"] is True, what
            if r["margin"] is not None:
                assert r["margin"] >= 0, what
            continue
        assert r["pass"] is False, what
        if kind == "range coverage":
            # the uncovered end is named: the LDO by its value, cp2x by the side of the range
            end = "low" if case.side == "min" else "high"
            named = (f"no regulating point at {case.limit:g}" in r["where"] if case.block == "ldo"
                     else f"no case at the {end} end" in r["where"])
            assert named, what
        else:
            tag = CP_TAG if case.block == "cp2x" else TAG
            assert r["margin"] is not None and r["margin"] < 0 and tag in r["where"], what
            # by about one step: a gate off by a factor or a sign would show here
            assert -r["margin"] == pytest.approx(case.step, rel=1e-3, abs=1e-12 * abs(case.limit)), what
            if kind == "mean ± 3σ":
                assert ("mean + 3σ" if case.side == "max" else "mean − 3σ") in r["where"], what


def test_every_row_and_side_of_both_specs_has_its_cases():
    ids = [c.id for c in CASES]
    assert len(ids) == len(set(ids))
    for spec in (LDO_SPEC, CP_SPEC):
        for r in spec.rows:
            for side in gates.SIDES:
                want = r.limits[side] is not None
                have = {c.position for c in CASES if c.block == spec.block and c.row == r.id and c.side == side}
                assert have == (set(gates.POSITIONS) if want else set()), (spec.block, r.id, side, have)
    assert "ldo-undershoot-max-past" in ids and "cp2x-rout-max-past" in ids


def test_every_kind_of_row_is_exercised(tmp_path):
    kinds = {}
    for c in CASES:
        for kind, _ in (ldo_result if c.block == "ldo" else cp2x_result)(c, tmp_path):
            kinds.setdefault(kind, set()).add(c.block)
    assert kinds == {"worst over cases": {"ldo", "cp2x"}, "single value": {"ldo", "cp2x"},
                     "mean ± 3σ": {"ldo"}, "range coverage": {"ldo", "cp2x"}, "layout area": {"ldo", "cp2x"}}


@pytest.mark.parametrize("value, unit, ulp, step", [
    (0.2, "V", 1e-4, 1e-4),            # '200.0 mV': the fourth digit (0.1 % would be 2e-4)
    (1.7568, "V", 1e-4, 1e-4),         # written to 1e-4, finer than the table's 1.757 V
    (3500.0, "Ω", 1.0, 1.0),           # '3.500 kΩ'
    (18e6, "Hz", 1e4, 1e4),            # '18.00 MHz'
    (125.0, "°C", 0.1, 0.1),           # 0.1 % = 0.125 is coarser
    (-40.0, "°C", 0.01, 0.01),
    (5e-6, "A", 1e-9, 1e-9),
    (0.1e-12, "C", 1e-16, 1e-16),
])
def test_step_is_the_last_printed_digit_or_a_thousandth(value, unit, ulp, step):
    assert gates.last_digit(value) == pytest.approx(ulp)
    assert gates.step(value, unit) == pytest.approx(step)
    assert gates.step(value, unit) <= gates.REL_STEP * abs(value) * (1 + 1e-12)


def test_a_zero_limit_steps_by_a_thousandth_of_the_row_scale():
    assert gates.step(0.0, "A", scale=0.02) == pytest.approx(2e-5)
    with pytest.raises(ValueError, match="needs a non-zero scale"):
        gates.step(0.0, "A")
    with pytest.raises(ValueError, match="no last digit"):
        gates.last_digit(float("nan"))


def test_a_new_row_gets_its_cases_without_new_code():
    base = {"block": "nokit_block", "required": [],
            "rows": [{"id": "gain", "parameter": "gain", "conditions": "x", "unit": "dB", "bench": "ac",
                      "resolution": {"digits": 4}, "min": 60, "max": 90, "derived": "for the test"},
                     {"id": "vrange", "parameter": "range", "conditions": "x", "unit": "V", "bench": "dc",
                      "resolution": {"digits": 4}, "min": 1.0, "max": 2.0, "derived": "for the test"}]}
    table = spec_table.parse(base)
    cs = {c.id: c for c in gates.cases(table, coverage=["vrange"])}
    assert set(cs) == {f"nokit_block-{r}-{s}-{p}" for r in ("gain", "vrange") for s in gates.SIDES
                       for p in gates.POSITIONS}
    assert cs["nokit_block-gain-max-past"].value == pytest.approx(90.01)
    assert cs["nokit_block-gain-min-past"].value == pytest.approx(59.99)
    # a range row's past case stops short of its end; its inside case reaches beyond it
    assert cs["nokit_block-vrange-min-past"].value > 1.0 > cs["nokit_block-vrange-min-inside"].value
    assert cs["nokit_block-vrange-max-past"].value < 2.0 < cs["nokit_block-vrange-max-inside"].value
    with pytest.raises(ValueError, match="not rows of the nokit_block spec"):
        gates.cases(table, coverage=["nope"])


def test_a_check_that_ignores_its_limit_is_caught(monkeypatch, tmp_path):
    """The gate cases can fail: a margin that forgets the limit's side lets a past case through, and the
    generated cases see it."""
    monkeypatch.setattr(LDO, "margin", lambda row, value: abs(value))
    past = next(c for c in CASES if c.id == "ldo-undershoot-max-past")
    (_, r), _ = ldo_result(past, tmp_path)
    assert r["pass"] is True     # the broken check passes it ...
    assert not (r["pass"] is False and r["margin"] < 0)   # ... which the gate test above rejects
