"""Every gallery cell is clean in both DRC engines, LVS and the ring check; the five planted faults are
each caught by the check meant for them."""
import pytest

from joltkit.gallery import GALLERY
from joltkit.primitives import BUILDERS, mos_in_ring
from joltkit.verify import mutate
from joltkit.verify.drc_klayout import run_klayout_drc
from joltkit.verify.layout_checks import check_guard_rings
from joltkit.verify.lvs import run_lvs, run_netgen
from joltkit.verify.magic import extract, run_magic_drc
from joltkit.verify.signoff import signoff_cell

pytestmark = pytest.mark.tools


RINGS = [e for e in GALLERY if e["builder"] in ("guard_ring", "mos_in_ring")]


@pytest.mark.parametrize("entry", RINGS, ids=[f"{e['builder']}-{e['size']}-{e['params']}" for e in RINGS])
def test_gallery_cell_clean(entry, build):
    rec = signoff_cell(BUILDERS[entry["builder"]](**entry["params"]), build / "primitives")
    assert rec["klayout_drc"] == 0, rec["klayout_drc_rules"]
    assert rec["magic_drc"] == 0, rec["magic_drc_rules"]
    assert rec["lvs"] == "match", rec["lvs_report"]
    assert rec["guard_rings"] == "ok"
    assert rec["clean"]


def _fresh():
    return mos_in_ring("pfet", 5.0, 1.0, 2)


def test_fault_a_spacing_cut_named_by_drc(build):
    p = _fresh()
    s, d = mutate.pin_box(p.cell, "met2", "S"), mutate.pin_box(p.cell, "met2", "D")
    mutate.move_box(p.cell, "met2", d, 0, -(d.bottom - s.top - 70))  # leave 0.07 um, met2.2 asks 0.14
    gds, _ = p.write(build / "fault_a")
    kl = run_klayout_drc(gds, p.name, build / "fault_a")
    mg = run_magic_drc(gds, p.name, build / "fault_a")
    assert kl.per_rule.get("m2.2", 0) >= 1, kl.per_rule
    assert mg.per_rule.get("met2.2", 0) >= 1, mg.per_rule


def test_fault_b_short_caught_by_lvs(build):
    p = _fresh()
    s, d = mutate.pin_box(p.cell, "met2", "S"), mutate.pin_box(p.cell, "met2", "D")
    mutate.add_bridge(p.cell, "met2", d, s)
    gds, spice = p.write(build / "fault_b")
    lvs = run_lvs(gds, p.name, spice, build / "fault_b")
    assert not lvs.clean and lvs.pin_mismatch, lvs.messages
    # the layout itself stays DRC-clean: it is LVS that must catch a short
    assert run_klayout_drc(gds, p.name, build / "fault_b").clean


def test_fault_c_open_caught_by_lvs(build):
    p = _fresh()
    s = mutate.pin_box(p.cell, "met2", "S")
    mutate.cut_gap(p.cell, "met2", s, s.left + s.width() // 4)
    gds, spice = p.write(build / "fault_c")
    lvs = run_lvs(gds, p.name, spice, build / "fault_c")
    assert not lvs.match_unique, lvs.messages
    assert lvs.device_counts == (2, 1)  # the split source keeps the fingers from merging


def test_fault_d_missized_device_is_property_error(build):
    p = _fresh()
    gds, spice = p.write(build / "fault_d")
    wrong = build / "fault_d" / "schematic_w4.spice"
    wrong.write_text(spice.read_text().replace("W=10 ", "W=8 "))
    assert wrong.read_text() != spice.read_text()
    lay = extract(gds, p.name, build / "fault_d")
    lvs = run_netgen(lay, wrong, p.name, build / "fault_d")
    assert lvs.match_unique and lvs.property_errors and not lvs.clean
    assert lvs.verdict == "property errors"


@pytest.mark.parametrize("mos", ["nfet", "pfet"])
def test_fault_e_guard_ring_removed(mos, build):
    p = mos_in_ring(mos, 5.0, 1.0, 2)
    assert check_guard_rings(p.cell).clean
    mutate.delete_layer(p.cell, "tap")
    ring = check_guard_rings(p.cell)
    assert not ring.clean and (ring.nmos_outside if mos == "nfet" else ring.pmos_outside) == 1
    # Magic's full style sees it too (tap / latch-up rules); the KLayout deck has no such rule
    gds, _ = p.write(build / "fault_e")
    assert not run_magic_drc(gds, p.name, build / "fault_e").clean
