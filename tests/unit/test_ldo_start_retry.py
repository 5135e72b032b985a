"""A start run whose end state fails the screen (a node beyond the rails, VOUT not settled) runs once more with
VIN ramped in START_RETRY_RAMP and the finer time step decks.START_STEP_FINE over the whole run; the record keeps the first try's finding. A start
the simulator could not run at all (a tool error) is not run again; a finer run that fails too fails the
start, naming both findings. No ngspice here: the runs are stand-ins."""
from pathlib import Path

import pytest

from blocks.ldo.benches import __main__ as B
from blocks.ldo.benches import decks as D
from joltkit import tools

KEY = B.StateKey("ff", -40.0, 5.5, 0.0)
GOOD = {"vout": 1.79, "move": 1e-5, "op": {}, "state": "s.ns", "seconds": 1.0}


def _fake(results):
    calls = []

    def once(key, net, folder, timeout, step, t_ramp=D.START_RAMP):
        calls.append((Path(folder).name, step, t_ramp))
        return dict(results[len(calls) - 1])
    return once, calls


@pytest.mark.parametrize("first", [
    {"vout": 1.79, "move": 0.0, "op": {}, "error": "start ff -40C 5.5V 0 A: non-physical op: node x1.rs5_1 at 55 kV"},
    {"vout": 1.79, "move": 3e-4, "op": {}, "error": "start ff -40C 5.5V 0 A: VOUT still moving 0.30 mV"}])
def test_a_screened_out_start_runs_again_finer_and_keeps_the_first_finding(monkeypatch, tmp_path, first):
    once, calls = _fake([first, GOOD])
    monkeypatch.setattr(B, "_start_once", once)
    res = B.run_start(KEY, tmp_path / "net", tmp_path / "start")
    assert "error" not in res and res["state"] == "s.ns"
    assert res["first_try"] == first["error"]
    assert calls == [("start", D.START_STEP_MAX, D.START_RAMP), ("fine", D.START_STEP_FINE, B.START_RETRY_RAMP)]
    assert B.START_RETRY_RAMP == 10e-3


def test_both_tries_failing_fails_the_start_naming_both(monkeypatch, tmp_path):
    bad1 = {"error": "start ff -40C 5.5V 0 A: non-physical op: node A"}
    bad2 = {"error": "start ff -40C 5.5V 0 A: non-physical op: node B"}
    once, calls = _fake([bad1, bad2])
    monkeypatch.setattr(B, "_start_once", once)
    res = B.run_start(KEY, tmp_path / "net", tmp_path / "start")
    assert "state" not in res and "node A" in res["error"] and "node B" in res["error"]
    assert len(calls) == 2


def test_a_good_first_start_and_a_tool_failure_run_once(monkeypatch, tmp_path):
    once, calls = _fake([GOOD])
    monkeypatch.setattr(B, "_start_once", once)
    assert B.run_start(KEY, tmp_path / "net", tmp_path / "a")["state"] == "s.ns" and len(calls) == 1

    def no_ngspice(*a, **k):
        raise tools.ToolError("ngspice", "not run in this test")
    monkeypatch.undo()
    monkeypatch.setattr(B.ng, "run", no_ngspice)
    net = tmp_path / "net.spice"
    net.write_text("* empty\n")
    res = B.run_start(KEY, net, tmp_path / "b")
    assert "ngspice: not run" in res["error"] and "first_try" not in res
    assert not (tmp_path / "b" / "fine").exists()


def test_rerun_failed_takes_the_failed_and_missing_cases_and_keeps_the_rest():
    a, b, c = (B._c("loop", "tt", 27, 2.7, iload=x) for x in (1e-6, 1e-4, 2e-3))
    prev = {"form": "loop", "cases": [B._case_json(a, {"values": {}}), B._case_json(b, {"error": "start failed"})]}
    todo, kept = B.failed_cases(prev, [a, b, c])
    assert todo == [b, c]
    assert [B._case_from_json(e)[0] for e in kept["cases"]] == [a] and kept["form"] == "loop"
    todo, kept = B.failed_cases({"cases": []}, [a])
    assert todo == [a] and kept["cases"] == []


def test_dropout_op_is_held_to_its_start_only_where_the_start_regulates():
    """The dropout case switches from the start's 20 mA resistor to the 20 mA sink: where the start regulates
    the op must stay within OP_STATE_TOL of it (just inside passes, just past is flagged); where the start is
    out of the vout window (a block in dropout at 2.7 V) the load change moves VOUT and only the rails screen."""
    import math
    lo, hi = 1.746, 1.854
    op = lambda sv, v: {"nodes": 10, "max": ["vin", 2.7], "min": ["x", 0.0], "vout": v, "state_vout": sv}  # noqa: E731
    tol = B.dropout_state_tol(op(1.79, 1.79), lo, hi)
    assert tol == B.OP_STATE_TOL
    assert B.op_problem(op(1.79, 1.79 + B.OP_STATE_TOL * 0.99), 2.7, tol) is None
    assert "left the state" in B.op_problem(op(1.79, 1.79 + B.OP_STATE_TOL * 1.01), 2.7, tol)
    for sv in (lo - 1e-4, hi + 1e-4):
        assert B.dropout_state_tol(op(sv, sv - 0.07), lo, hi) == math.inf
        assert B.op_problem(op(sv, sv - 0.07), 2.7, B.dropout_state_tol(op(sv, sv - 0.07), lo, hi)) is None
    assert B.dropout_state_tol(op(lo, lo), lo, hi) == B.OP_STATE_TOL == B.dropout_state_tol(op(hi, hi), lo, hi)
