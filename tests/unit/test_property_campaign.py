"""The fault campaign's parts that need no tools, over many seeds: netlist mutants change exactly what they
say, the device-unit check sees what netgen's kit setup ignores, an opened ring is always flagged, and
'harmless' needs a computed reason."""
from __future__ import annotations

import random
import re

import pytest
from hypothesis import given, settings
from hypothesis import strategies as st

from joltkit.primitives import guard_ring
from joltkit.verify import campaign, mutate
from joltkit.verify.finger_check import device_units
from joltkit.verify.layout_checks_taps import check_tap_rings

MOS = """.subckt dp GA GB DA DB S B
XMA DA GA S B sky130_fd_pr__nfet_g5v0d10v5 L=1 W=2 nf=1 m=2
XMB DB GB S B sky130_fd_pr__nfet_g5v0d10v5 L=1 W=10 nf=2 m=1
.ends dp
"""
RES = """.subckt r A B SUB
XR1 A n1 SUB sky130_fd_pr__res_xhigh_po_0p35 L=5 mult=1
XR2 n1 B SUB sky130_fd_pr__res_xhigh_po_0p35 L=5 mult=1
.ends r
"""
PNP = ".subckt q E1 E8 B SUB\n" + "XQ1 SUB B E1 sky130_fd_pr__pnp_05v5_W3p40L3p40\n" + \
      "".join(f"XQ{i} SUB B E8 sky130_fd_pr__pnp_05v5_W3p40L3p40\n" for i in range(2, 10)) + ".ends q\n"
seeds = st.integers(0, 2 ** 31 - 1)


@settings(max_examples=200, deadline=None)
@given(seeds, st.sampled_from([("wl", MOS), ("wl", RES), ("mult", MOS), ("mult", RES), ("res_drop", RES),
                               ("pnp_ratio", PNP)]))
def test_netlist_mutant_changes_one_device(seed, case):
    kind, text = case
    new, desc = campaign.NETLIST_MUTATIONS[kind](text, random.Random(seed))
    old_l, new_l = text.splitlines(), new.splitlines()
    if kind == "res_drop":
        assert len(new_l) == len(old_l) - 1 and set(new_l) < set(old_l)
    else:
        changed = [(a, b) for a, b in zip(old_l, new_l) if a != b]
        assert len(old_l) == len(new_l) and len(changed) == 1, (desc, changed)
    # every one of these changes the device units the layout would have to match, or the connectivity
    if kind == "pnp_ratio":
        assert sorted(ln.split()[3] for ln in new_l if ln.startswith("XQ")) != \
            sorted(ln.split()[3] for ln in old_l if ln.startswith("XQ"))
    else:
        assert device_units(new) != device_units(text), desc


def test_not_applicable_is_said():
    with pytest.raises(mutate.NotApplicable):
        campaign.nl_pnp_ratio(MOS, random.Random(0))
    with pytest.raises(mutate.NotApplicable):
        campaign.nl_res_drop(MOS, random.Random(0))


def test_units_see_what_netgen_merges():
    layout = "X0 D G S B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1\nX1 S G D B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1\n"
    assert device_units(layout) == device_units("XM1 D G S B sky130_fd_pr__nfet_g5v0d10v5 L=1 W=10 nf=2 m=1")
    # same total width, other fingers: netgen matches it, the unit count does not
    assert device_units(layout) != device_units("XM1 D G S B sky130_fd_pr__nfet_g5v0d10v5 L=1 W=10 nf=1 m=1")
    # mult is deleted by the kit's netgen setup; ngspice uses it
    one = "XR1 A B S sky130_fd_pr__res_xhigh_po_0p35 l=5"
    assert device_units(one) != device_units("XR1 A B S sky130_fd_pr__res_xhigh_po_0p35 L=5 mult=2")
    assert device_units(one) == device_units("XR1 A B S sky130_fd_pr__res_xhigh_po_0p35 L=5 mult=1")


@settings(max_examples=40, deadline=None)
@given(seeds, st.sampled_from(["p", "n"]), st.integers(200, 1000), st.integers(200, 1000))
def test_opened_ring_always_flagged(seed, kind, w, h):
    prim = guard_ring(kind, w * 0.01, h * 0.01)
    assert check_tap_rings(prim.cell).clean
    m = mutate.tap_segment_delete(prim.cell, random.Random(seed))
    assert not m.facts["ring_closed_after"]
    assert not check_tap_rings(prim.cell).clean, m.description


@settings(max_examples=40, deadline=None)
@given(seeds)
def test_cut_deleted_from_a_ring_is_harmless_with_reason(seed):
    prim = guard_ring("p", 5.0, 5.0)
    m = mutate.delete_cut(prim.cell, random.Random(seed))
    rec = {"kind": m.kind, "net_count": m.net_count, "facts": m.facts}
    assert m.net_count == (1, 1) and m.facts["redundant_neighbours"] > 0
    assert re.match(r"redundant cut: \d+ other", campaign.harmless_reason(rec))


def test_no_reason_no_harmless():
    opened = {"kind": "via_delete", "net_count": (4, 5),
              "facts": {"cut": "via", "redundant_neighbours": 0, "terminals": 9, "terminal_nets_unchanged": False}}
    assert campaign.harmless_reason(opened) is None
    for kind in campaign.KINDS:
        if kind != "via_delete":
            assert campaign.harmless_reason({"kind": kind, "net_count": (4, 4), "facts": {}}) is None


def test_plan_spreads_kinds_and_repeats():
    refs = campaign.cell_refs(["gallery"], r"^guard_ring")
    plans = campaign.make_plan(refs, 3, 10)
    assert plans == campaign.make_plan(refs, 3, 10)
    # guard rings alone offer via_delete, tap_delete and, for the N ring, well_shrink
    assert {p.kind for p in plans} == {"via_delete", "tap_delete", "well_shrink"}
