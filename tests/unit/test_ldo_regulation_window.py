"""The range rows' "in regulation" window is the vout row's limits (±3 %), read from spec.yaml (no tools).

The vin, iout and temp rows take a DC point's condition as covered only where VOUT regulates, i.e. lies within
the vout row. A point at 1.745 V (inside the old ±5 % window, 1 mV under the specification's 1.746 V) must not
count; 1.747 V must.
"""
from __future__ import annotations

import math

import pytest

from blocks.ldo import check as C
from blocks.ldo.benches import __main__ as B


def _dc(vin: float, vout: float) -> tuple:
    case = B.Case("dc", "tt", 27.0, vin)
    v = {"dv_0": 1e-5, "dv_20m": 1e-5}
    for k in ("0", "1u", "20m"):
        v[f"vout_{k}"] = vout
        v[f"iq_{k}"] = 4e-6
    op = {"nodes": 774, "max": ["vin", vin], "min": ["vss", 0.0], "vout": vout, "state_vout": vout}
    return case, {"values": v, "folder": "unused", "op": op}


def _range_entries(vout: float) -> dict:
    results = dict([_dc(2.7, vout), _dc(5.5, vout)])
    fig, _ = B.figures(results, C.row_limits("vout"))
    return {r: fig[r] for r in ("vin", "iout", "temp")}


def test_the_window_is_the_vout_rows_limits():
    assert C.row_limits("vout") == pytest.approx((1.746, 1.854))


@pytest.mark.parametrize("vout", [1.745, 1.855])
def test_a_point_just_outside_the_vout_row_does_not_regulate(vout):
    for row, entries in _range_entries(vout).items():
        assert entries and all("not in regulation" in (e.get("suspect") or "") for e in entries), row
        assert "1.746..1.854" in entries[0]["suspect"]


@pytest.mark.parametrize("vout", [1.747, 1.853])
def test_a_point_just_inside_regulates(vout):
    for row, entries in _range_entries(vout).items():
        assert entries and not any(e.get("suspect") for e in entries), row


def test_the_range_rows_judge_coverage_only_with_regulating_points():
    spec = C.spec_table.load(C.SPEC)
    for vout, ok in ((1.747, True), (1.745, False)):
        fig = _range_entries(vout)
        rows = {r["id"]: r for r in C.evaluate(spec, fig)}
        assert rows["vin"]["pass"] is ok and (ok or "unresolved" in rows["vin"]["where"] or
                                             "not measured" in rows["vin"]["where"]), rows["vin"]
        assert not math.isnan(C.row_limits("vout")[0])
