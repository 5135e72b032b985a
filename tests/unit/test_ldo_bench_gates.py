"""The LDO benches' own gates, each just inside and just past its threshold (no ngspice): a DC point from a
settled transient, the non-physical op detector, and the start-up verdicts (reference running, VOUT within
±2 % at the end). A point these gates flag is unresolved, so the rows it feeds fail naming it."""
from __future__ import annotations

import math

import numpy as np
import pytest

from blocks.ldo import check as C
from blocks.ldo.benches import __main__ as B

EPS = 1e-6
VOUT_LIMITS = C.row_limits("vout")   # the vout row's window, the range rows' "in regulation"


def _dc_figures(**over) -> dict:
    v = {"vout_0": 1.80, "vout_1u": 1.80, "vout_20m": 1.79, "iq_0": 4e-6, "iq_1u": 4e-6, "iq_20m": 4.1e-6,
         "vpg_0": 2.0, "vpg_1u": 2.0, "vpg_20m": 1.3, "dv_0": 0.0, "dv_20m": 0.0}
    op = over.pop("op", GOOD_OP)
    v.update(over)
    fig: dict = {}
    res = {"values": v, "folder": "."} | ({"op": op} if op is not None else {})
    B._case_figures(B.Case("dc", "tt", 27.0, 2.7), res, fig, {}, *VOUT_LIMITS)
    return fig


GOOD_OP = {"nodes": 774, "max": ["vin", 2.7], "min": ["vss", 0.0], "vout": 1.80, "state_vout": 1.80}


def _suspect(fig: dict, row: str, where_part: str) -> str | None:
    return next(e.get("suspect") for e in fig[row] if where_part in e["where"])


@pytest.mark.parametrize("k, lab", [("0", "0 A"), ("20m", "20 mA")])
def test_dc_point_settled_just_inside_and_moving_just_past(k, lab):
    assert _suspect(_dc_figures(**{f"dv_{k}": B.DC_SETTLED - EPS}), "vout", lab) is None
    why = _suspect(_dc_figures(**{f"dv_{k}": B.DC_SETTLED + EPS}), "vout", lab)
    assert why and "still moving" in why
    why = _suspect(_dc_figures(**{f"dv_{k}": math.nan}), "vout", lab)   # a move not measured is not settled
    assert why and "still moving" in why
    # the flagged point fails its rows, naming it
    r = {x["id"]: x for x in C.evaluate(C.spec_table.load(C.SPEC),
                                        _dc_figures(**{f"dv_{k}": B.DC_SETTLED + EPS}))}["vout"]
    assert not r["pass"] and "unresolved" in r["where"] and "still moving" in r["where"]


def test_false_op_just_above_its_threshold_and_not_below():
    # VOUT above min(VIN − 0.1 V, 2.5 V) is the pass device fully on: flagged
    assert B._false_op(2.5 - EPS, 5.5) is None and B._false_op(2.5 + EPS, 5.5) == B.FALSE_OP
    assert B._false_op(2.4 - EPS, 2.5) is None and B._false_op(2.4 + EPS, 2.5) == B.FALSE_OP



@pytest.mark.parametrize("op, words", [
    ({**GOOD_OP, "max": ["x1.rup_2", 2.7 + 1.0 + EPS]}, "node x1.rup_2 "),
    ({**GOOD_OP, "min": ["x1.xrt_31.x0.t1", -1.0 - EPS]}, "node x1.xrt_31.x0.t1 "),
    ({**GOOD_OP, "vout": 1.80 + B.OP_STATE_TOL + EPS}, "from its start state"),
    (None, "could not run"),
])
def test_every_dc_point_of_a_flagged_op_fails_naming_why(op, words):
    fig = _dc_figures(op=op)
    for lab in ("0 A", "1 µA", "20 mA"):
        why = _suspect(fig, "vout", lab)
        assert why and words in why, (lab, why)
    assert _suspect(_dc_figures(op={**GOOD_OP, "max": ["x1.rup_2", 2.7 + 1.0 - EPS]}), "vout", "1 µA") is None


def _startup(pb_end: float, nb_end: float, vout_end: float, vin: float = 5.5) -> dict:
    t = np.linspace(0, 1e-3, 101)
    vout = np.full_like(t, vout_end)
    vout[:10] = np.linspace(0, vout_end, 10)
    return C.startup_figures(t, vout, np.full_like(t, pb_end), np.full_like(t, nb_end), vin, 1.8)


def test_startup_reference_running_just_inside_and_stalled_just_past():
    # pb more than 0.5 V below VIN and nb above 0.3 V at the end: the self-biased reference runs
    assert _startup(5.5 - 0.5 - EPS, 0.6, 1.8)["bias_started"]
    assert not _startup(5.5 - 0.5 + EPS, 0.6, 1.8)["bias_started"]
    assert _startup(4.4, 0.3 + EPS, 1.8)["bias_started"]
    assert not _startup(4.4, 0.3 - EPS, 1.8)["bias_started"]


@pytest.mark.parametrize("sign", [1, -1])
def test_startup_end_within_2_percent_just_inside_and_just_past(sign):
    band = 0.02 * 1.8
    inside = _startup(4.4, 0.6, 1.8 + sign * (band - EPS))
    assert inside["started"] and not math.isnan(inside["t_settle"])
    past = _startup(4.4, 0.6, 1.8 + sign * (band + EPS))
    assert past["bias_started"] and not past["started"] and math.isnan(past["t_settle"])


def _startup_case(tmp_path, pb_end: float, nb_end: float, op: dict | None):
    """A start-up case's figures from a written start.dat (wrdata pairs: t, VIN, t, VOUT, t, pb, t, nb, t, pg, t, n1)."""
    t = np.linspace(0, 1.21e-3, 200)
    vout = np.minimum(t / 1e-3, 1.0) * 1.142
    cols = [t, np.full_like(t, 2.7), t, vout, t, np.full_like(t, pb_end), t, np.full_like(t, nb_end), t, t * 0, t, t * 0]
    np.savetxt(tmp_path / "start.dat", np.column_stack(cols))
    case = B.Case("startup", "sf", 125.0, 2.7, (("iload", 0.0), ("ramp", 10e-6)))
    fig: dict = {}
    res = {"values": {}, "folder": str(tmp_path)} | ({"op": op} if op is not None else {})
    rec = B._case_figures(case, res, fig, {}, *VOUT_LIMITS)
    return fig, rec


def test_a_reference_not_running_at_the_end_is_a_measured_failure_naming_the_case(tmp_path):
    good = {"nodes": 774, "max": ["vin", 2.7], "min": ["vss", 0.0], "vout": 1.142}
    fig, rec = _startup_case(tmp_path, 2.7, 0.0, good)          # pb at VIN, nb at 0: not running
    e, = fig["startup_time"]
    assert "suspect" not in e and e["value"] > 1e-3 and "reference not running" in e["where"]
    r = {x["id"]: x for x in C.evaluate(C.spec_table.load(C.SPEC), fig)}["startup_time"]
    assert not r["pass"] and "unresolved" not in r["where"] and "sf 125C" in r["where"]
    # an end state beyond the rails stays no measurement (flagged)
    fig, _ = _startup_case(tmp_path, 2.7, 0.0, {**good, "min": ["x1.rup_4", -6e11]})
    assert "node x1.rup_4 " in fig["startup_time"][0]["suspect"]
    # no end-state screen: flagged, never a pass
    fig, _ = _startup_case(tmp_path, 1.6, 0.6, None)
    assert "could not run" in fig["startup_time"][0]["suspect"]


# ------------------------------------------------------------------ the small-signal cases' op VOUT (vout_op)

def test_op_vout_missing_or_nan_is_a_problem_naming_the_measure_never_0_v():
    # a missing vout_op was read as 0.0 V, below the false-op threshold: "not a false op", the case passed
    for values, words in (({}, "vout_op missing"), ({"vout_op": None}, "vout_op missing"),
                          ({"vout_op": math.nan}, "vout_op nan"), ({"vout_op": "x"}, "vout_op 'x'")):
        why = B.op_vout_problem(values, 3.3)
        assert why and words in why and "not measured" in why, (values, why)
    assert B.op_vout_problem({"vout_op": 1.80}, 3.3) is None
    assert B.op_vout_problem({"vout_op": 2.5 + EPS}, 3.3) == B.FALSE_OP        # the false-op screen still applies
    assert B.op_vout_problem({"vout_op": 0.0}, 3.3) is None                   # a measured 0 V is a value, not a gap


def _small_signal_case(tmp_path, bench: str, values: dict) -> dict:
    """A psrr or loop case's figures from a written .dat (wrdata pairs: f, Re, f, Im) and `values`."""
    f = np.logspace(0, 7, 71)
    h = np.full_like(f, 0.01, dtype=complex) if bench == "psrr" else 1000.0 / (1 + 1j * f / 1e3)
    np.savetxt(tmp_path / f"{bench}.dat", np.column_stack([f, h.real, f, h.imag]))
    fig: dict = {}
    res = {"values": values, "folder": str(tmp_path), "op": {**GOOD_OP, "max": ["vin", 3.3]}}
    B._case_figures(B.Case(bench, "tt", 27.0, 3.3, (("iload", 1e-6),)), res, fig, {}, *VOUT_LIMITS)
    return fig


@pytest.mark.parametrize("bench, rows", [("psrr", ("psrr",)), ("loop", ("pm", "gm"))])
def test_a_case_without_its_op_vout_is_unresolved_naming_vout_op(tmp_path, bench, rows):
    good = _small_signal_case(tmp_path, bench, {"vout_op": 1.80})
    assert all("suspect" not in e for row in rows for e in good[row]), good
    for values in ({}, {"vout_op": math.nan}):
        fig = _small_signal_case(tmp_path, bench, values)
        for row in rows:
            e, = fig[row]
            assert "vout_op" in e.get("suspect", ""), (row, e)
        r = {x["id"]: x for x in C.evaluate(C.spec_table.load(C.SPEC), fig)}[rows[0]]
        assert not r["pass"] and "unresolved" in r["where"] and "vout_op" in r["where"], r["where"]
