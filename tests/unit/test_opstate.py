"""The op screen on every node (joltkit.sim.opstate) and the LDO benches' use of it (op_problem), without ngspice.

tests/cases/ldo_op/ holds `wrnodev` files ngspice-45 wrote after a plain `op` (no .nodeset) of joltkit_ldo at
points where it landed on non-physical solutions of the kit's res_xhigh_po model, one per family, and one
regulating point: the screen must flag each family naming a node beyond the rails, pass the regulating
point, and the old screen (mean |v| over the block's named nets above VIN) is shown to miss the Rup-string
family.
"""
from __future__ import annotations

import math
from pathlib import Path

import pytest

from blocks.ldo.benches import __main__ as B
from joltkit.sim import opstate

CASES = Path(__file__).resolve().parents[1] / "cases" / "ldo_op"
# family -> (VIN of the recorded point, a node the screen may name (prefix), VOUT of that op)
FAMILIES = {
    "rup_string": (2.7, "x1.rup_", 2.7),                    # Rup string inner nets at ±1.4e15 V, m below VSS
    "rup_inner_model_node": (5.5, "x1.xrup_", 5.5),         # the same string, a model-internal node at 2 kV
    "ns_27kV": (5.5, "x1.xrs_0.", 5.5),                     # the Rs unit's node at 27.77 kV (ns family)
    "divider_strings": (5.5, "x1.xrt_", 5.92),              # the divider string at −3.1 kV
}
# the block's named nets the old screen averaged |v| over (the nets of the op guesses up to cbc7d64)
OLD_NETS = ("vout", "fb", "x", "y", "yq", "tail", "da", "n1", "nz", "nb", "pb", "rsb", "su", "k", "k_1", "k_2",
            "k_3", "hb", "hg", "hd", "pg", "m", "ns", "ns5", "ct", "e2")
EPS = 1e-6


def _old_screen_flags(nodes: dict, vin: float) -> bool:
    vals = [abs(nodes[n if n == "vout" else f"x1.{n}"]) for n in OLD_NETS]
    return sum(vals) / len(vals) > vin


@pytest.mark.parametrize("family", sorted(FAMILIES))
def test_each_family_is_flagged_naming_a_node_beyond_the_rails(family):
    vin, prefix, vout = FAMILIES[family]
    nodes = opstate.read(CASES / f"{family}.ic")
    s = opstate.summary(nodes)
    assert s["nodes"] > 700 and s["vout"] == pytest.approx(vout, abs=0.01)
    why = opstate.off_rails(s, vin)
    assert why and why.startswith("non-physical op: node ") and f"({-opstate.MARGIN:g} … {vin + 1:g} V" in why
    named = why.split()[3]
    assert named.startswith(prefix), why
    assert abs(nodes[named]) > 1e3        # kilovolts: not a diode drop past a rail


def test_the_regulating_point_passes():
    s = opstate.summary(opstate.read(CASES / "regulating.ic"))
    assert 1.746 <= s["vout"] <= 1.854
    assert opstate.off_rails(s, 2.7) is None


def test_the_old_screen_missed_the_rup_string_family_and_this_one_does_not():
    nodes = opstate.read(CASES / "rup_string.ic")
    assert not _old_screen_flags(nodes, 2.7)            # the miss the issue names
    assert opstate.off_rails(opstate.summary(nodes), 2.7)
    # and the old screen flagged the ns family, so the comparison is not vacuous
    assert _old_screen_flags(opstate.read(CASES / "ns_27kV.ic"), 5.5)


def _nodes(**extra) -> dict:
    base = {"vout": 1.8, "x1.fb": 0.95, "x1.pg": 2.0, "x1.pb": 1.6, "x1.ns": 0.17}
    return {**base, **extra}


@pytest.mark.parametrize("vin", [2.7, 5.5])
def test_just_past_each_rail_fails_and_just_inside_passes(vin):
    hi, lo = vin + opstate.MARGIN, -opstate.MARGIN
    assert opstate.off_rails(opstate.summary(_nodes(**{"x1.a": hi - EPS})), vin) is None
    why = opstate.off_rails(opstate.summary(_nodes(**{"x1.a": hi + EPS})), vin)
    assert why and "node x1.a " in why
    assert opstate.off_rails(opstate.summary(_nodes(**{"x1.b": lo + EPS})), vin) is None
    why = opstate.off_rails(opstate.summary(_nodes(**{"x1.b": lo - EPS})), vin)
    assert why and "node x1.b " in why


@pytest.mark.parametrize("order", [1, -1])
def test_one_bad_node_among_many_good_ones_is_found_in_either_order(order):
    good = {f"x1.s_{i}": 0.01 * i for i in range(300)}
    for bad, v in (("x1.s_17", 6.5 + 1e-3), ("x1.s_230", -1.0 - 1e-3)):
        nodes = dict(list({**good, bad: v}.items())[::order])
        why = opstate.off_rails(opstate.summary(nodes), 5.5)
        assert why and f"node {bad} " in why


@pytest.mark.parametrize("order", [1, -1])
def test_summary_keeps_max_and_min_apart_on_unequal_inputs_in_both_orders(order):
    nodes = dict(list({"x1.a": -0.5, "x1.b": 3.0, "x1.c": 1.0}.items())[::order])
    s = opstate.summary(nodes)
    assert s["max"] == ["x1.b", 3.0] and s["min"] == ["x1.a", -0.5]
    # the side furthest beyond is named, both ways round
    assert "node x1.hi " in opstate.off_rails(opstate.summary({**nodes, "x1.hi": 50.0, "x1.lo": -5.0}), 2.7)
    assert "node x1.lo " in opstate.off_rails(opstate.summary({**nodes, "x1.hi": 5.0, "x1.lo": -50.0}), 2.7)


@pytest.mark.parametrize("text, words", [
    (None, "no such file"),
    ("", "no node"),
    ("* only comments\n", "no node"),
    (".ic v(vout) = 1.8\n.ic v(x1.pg) 2.0\n", "not a `.ic"),
    (".ic v(vout) = 1.8\nsome ngspice message\n", "not a `.ic"),
    (".ic v(vout) = 1.8x\n", "not a number"),
    (".ic v(vout) = nan\n", "not finite"),
    (".ic v(vout) = 1.8\n.ic v(vout) = 1.7\n", "twice"),
])
def test_a_missing_or_garbled_node_file_is_refused(tmp_path, text, words):
    f = tmp_path / "op_nodes.ic"
    if text is not None:
        f.write_text(text)
    with pytest.raises(opstate.StateError, match=words):
        opstate.read(f)


@pytest.mark.parametrize("s", [None, {}, {"nodes": 0}, {"nodes": 3, "max": ["a", 1.0]}])
def test_a_missing_summary_is_never_a_pass(s):
    assert "could not run" in opstate.off_rails(s, 3.3)


def test_nodeset_text_leaves_driven_nodes_out_and_keeps_every_other():
    text = opstate.nodeset_text({"vin": 3.3, "vss": 0.0, "vout": 1.8, "x1.xrb_0.x0.t1": 0.0672669})
    assert text.splitlines() == [".nodeset v(vout)=1.8", ".nodeset v(x1.xrb_0.x0.t1)=0.0672669"]
    with pytest.raises(opstate.StateError):
        opstate.nodeset_text({"vin": 3.3})


def test_op_problem_holds_the_op_to_its_start_state_just_past_the_tolerance_each_side():
    s = {**opstate.summary(_nodes()), "state_vout": 1.8}
    tol = B.OP_STATE_TOL
    for dv, bad in ((tol - EPS, False), (tol + EPS, True), (-tol + EPS, False), (-tol - EPS, True)):
        why = B.op_problem({**s, "vout": 1.8 + dv}, 2.7)
        assert bool(why) == bad, (dv, why)
        if bad:
            assert "from its start state" in why
    assert "could not run" in B.op_problem(None, 2.7)
    assert B.op_problem({**s, "max": ["x1.q", 1e4]}, 2.7).startswith("non-physical op: node x1.q ")
    assert not math.isnan(tol)


KEY = B.StateKey("tt", 27.0, 2.7, 1e-6)
GOOD = {"nodes": 774, "max": ["vin", 2.7], "min": ["vss", 0.0], "vout": 1.8}


def test_a_start_is_settled_just_inside_and_not_just_past():
    assert B.start_problem(KEY, B.START_SETTLED - 1e-9, GOOD) is None
    why = B.start_problem(KEY, B.START_SETTLED + 1e-9, GOOD)
    assert why and why.startswith("start tt 27C 2.7V") and "not settled" in why
    assert "not settled" in B.start_problem(KEY, math.nan, GOOD)


def test_a_start_beyond_the_rails_or_without_its_nodes_is_no_state():
    assert "node x1.rup_4 " in B.start_problem(KEY, 0.0, {**GOOD, "min": ["x1.rup_4", -6.08e11]})
    assert "could not run" in B.start_problem(KEY, 0.0, None)


@pytest.mark.parametrize("state", [None, {"error": "start tt 27C 2.7V 1.00 µA: VOUT still moving 1.00 mV"}])
def test_a_case_whose_start_failed_fails_naming_it_before_any_simulation(tmp_path, state):
    case = B.Case("dc", "tt", 27.0, 2.7)
    states = {} if state is None else {B.state_keys(case)[0]: state}
    with pytest.raises(ValueError, match="start tt 27C 2.7V"):
        B.run_case(case, tmp_path / "no.spice", tmp_path / "no_probe.spice", tmp_path / "case", states)
    assert not (tmp_path / "case" / "deck.spice").exists()


def test_every_bench_but_start_up_needs_a_start_state():
    for c in B.cases("full"):
        keys = B.state_keys(c)
        assert bool(keys) == (c.bench != "startup"), c.label
        if c.bench == "temp":
            assert [k.temp for k in keys] == list(B.TEMPS)
        for k in keys:
            assert (k.corner, k.vin) == (c.corner, c.vin)


def test_wire_nodes_of_extracted_nets_are_left_out_of_the_nodeset_and_model_nodes_kept():
    nodes = {"x1.vin.n123": 2.7, "x1.vout.t36": 1.8, "x1.x12.x0.t1": 0.7, "x1.xrb_0.x0.t2": 0.08, "x1.rup_2": 2.0,
             "x1.x": 0.65, "x1.n1": 0.95, "vout": 1.8}
    lines = opstate.nodeset_text(nodes).splitlines()
    assert [ln.split("(")[1].split(")")[0] for ln in lines] == ["x1.x12.x0.t1", "x1.xrb_0.x0.t2", "x1.rup_2", "x1.x",
                                                                 "x1.n1", "vout"]
    assert opstate.wire_node("x1.vin.n1") and opstate.wire_node("X1.VOUT.T2")
    assert not any(opstate.wire_node(n) for n in ("x1.x0.t1", "x1.n1", "x1.t1", "x1.rup_2.t", "vout"))
    # the screen still reads every node, wire nodes included
    assert "node x1.vin.n123 " in opstate.off_rails(opstate.summary({**nodes, "x1.vin.n123": 1e4}), 2.7)
