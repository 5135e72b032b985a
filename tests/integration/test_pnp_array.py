"""The PNP centroid array: each gallery size is clean in both DRC engines, LVS and the BJT guard-ring
check; the drawn emitters are where pnp_plan puts them; the five planted faults are each caught by the
check meant for them."""
import klayout.db as db
import pytest

from joltkit.gallery import load_gallery

from joltkit.layout import region
from joltkit.pdk import sky130
from joltkit.primitives.pnp_array import pnp_array, pnp_plan
from joltkit.verify import mutate
from joltkit.verify.drc_klayout import run_klayout_drc
from joltkit.verify.layout_checks_bjt import check_bjt_guard_ring, pnp_emitters
from joltkit.verify.lvs import run_lvs, run_netgen
from joltkit.verify.magic import extract, run_magic_drc
from joltkit.verify.signoff import signoff_cell

pytestmark = pytest.mark.tools

# Proposed gallery entries (tests/cases/gallery.yaml, builder "pnp_array"):
GALLERY = [e for e in load_gallery() if e["builder"] in ('pnp_array',)]  # tests/cases/gallery.yaml


@pytest.mark.parametrize("entry", GALLERY, ids=[f"{e['size']}-{e['params']}" for e in GALLERY])
def test_gallery_cell_clean(entry, build):
    prim = pnp_array(**entry["params"])
    assert check_bjt_guard_ring(prim.cell).clean
    rec = signoff_cell(prim, build / "primitives")
    assert rec["klayout_drc"] == 0, rec["klayout_drc_rules"]
    assert rec["magic_drc"] == 0, rec["magic_drc_rules"]
    assert rec["lvs"] == "match", rec["lvs_report"]
    assert rec["clean"]


def _um(b: db.Box) -> tuple[float, float]:
    return round(b.center().x * sky130.DBU_UM, 4), round(b.center().y * sky130.DBU_UM, 4)


@pytest.mark.parametrize("nx, ny, dummies", [(3, 3, True), (5, 3, False)])
def test_drawn_emitters_follow_the_plan(nx, ny, dummies, build):
    """Every emitter lies at its plan position (5 nm); via2 (met3 escape) only over E1; met1-met2 vias
    over every active unit and over no dummy; so E1 and EN share the centroid in the layout too."""
    prim = pnp_array(nx, ny, dummies)
    plan = pnp_plan(nx, ny, dummies)
    drawn = sorted(_um(p.bbox()) for p in pnp_emitters(prim.cell).each())
    assert len(drawn) == len(plan)
    for (x, y), u in zip(drawn, sorted(plan, key=lambda u: (u.x, u.y))):
        assert abs(x - u.x) <= 0.005 and abs(y - u.y) <= 0.005
    em = {(u.x, u.y): u for u in plan}
    via2 = region(prim.cell, "via2")
    via = region(prim.cell, "via")
    for p in pnp_emitters(prim.cell).each():
        u = em[min(em, key=lambda k: abs(k[0] - _um(p.bbox())[0]) + abs(k[1] - _um(p.bbox())[1]))]
        over = db.Region(p)
        assert (not (via2 & over).is_empty()) == (u.role == "E1"), u
        assert (not (via & over).is_empty()) == (u.role != "dummy"), u
    cx = [_um(p.bbox()) for p in pnp_emitters(prim.cell).each()]
    active = [xy for xy in cx if em[xy].role != "dummy" and em[xy].role != "E1"]
    assert abs(sum(x for x, _ in active) / len(active)) <= 0.005
    assert abs(sum(y for _, y in active) / len(active)) <= 0.005


def _fresh():
    return pnp_array(3, 3, False)


def _li(cell, name):
    return cell.layout().layer(*sky130.layer(name))


def _shape_at(cell, layer, x_um, y_um):
    pt = db.Point(round(x_um / sky130.DBU_UM), round(y_um / sky130.DBU_UM))
    for s in cell.shapes(_li(cell, layer)).each():
        if s.bbox().contains(pt):
            return s
    raise AssertionError(f"nothing on {layer} at ({x_um}, {y_um})")


def _pin_rect(cell, layer, name):
    """The pin-purpose rectangle under label `name` (dbu)."""
    pt = next(s.text.trans.disp for s in cell.shapes(_li(cell, f"{layer}_label")).each()
              if s.is_text() and s.text.string == name)
    return next(s.box for s in cell.shapes(_li(cell, f"{layer}_pin")).each()
                if s.is_box() and s.box.contains(db.Point(pt.x, pt.y)))


def test_fault_a_spacing_cut_named_by_drc(build):
    """The B pin stub on met2 moved 0.07 um clear of its own wire: met2 spacing (m2.2 / met2.2, 0.14)."""
    p = _fresh()
    b = _pin_rect(p.cell, "met2", "B")  # the stub alone: pin_box finds the longer escape wire first
    mutate.move_box(p.cell, "met2", b, 0, -(b.height() + 70))
    gds, _ = p.write(build / "fault_a")
    kl = run_klayout_drc(gds, p.name, build / "fault_a")
    mg = run_magic_drc(gds, p.name, build / "fault_a")
    assert kl.per_rule.get("m2.2", 0) >= 1, kl.per_rule
    assert mg.per_rule.get("met2.2", 0) >= 1, mg.per_rule


def test_fault_b_e1_shorted_to_e8_caught_by_lvs(build):
    """A met2 bridge from E1's via-stack pad (centre) to the E8 loop's top bar."""
    p = _fresh()
    plan = pnp_plan(3, 3, False)
    top = next(u for u in plan if u.col == 1 and u.row == 2)
    a, b = _shape_at(p.cell, "met2", 0.0, 0.0).bbox(), _shape_at(p.cell, "met2", top.x, top.y).bbox()
    mutate.add_bridge(p.cell, "met2", a, b)
    gds, spice = p.write(build / "fault_b")
    lvs = run_lvs(gds, p.name, spice, build / "fault_b")
    assert not lvs.clean and lvs.pin_mismatch, lvs.messages
    assert run_klayout_drc(gds, p.name, build / "fault_b").clean  # only LVS can see it


def test_fault_c_base_opened_caught_by_lvs(build):
    """The B escape cut on met2 between the array and the guard ring: the base mesh loses its pin."""
    p = _fresh()
    b = _pin_rect(p.cell, "met2", "B")
    mutate.cut_gap(p.cell, "met2", b, b.right + 600)  # 0.6 um inside the ring's outer edge, before the array
    gds, spice = p.write(build / "fault_c")
    lvs = run_lvs(gds, p.name, spice, build / "fault_c")
    assert not lvs.clean and lvs.pin_mismatch and lvs.verdict != "property errors", lvs.messages


def test_fault_d_missized_e8_is_property_error(build):
    """One E8 unit's emitter diffusion deleted in the layout: the x8 device is drawn as x7. netgen merges
    the parallel units of this fixed-layout device and reports 'M circuit1: 7 circuit2: 8'."""
    p = _fresh()
    u = next(u for u in pnp_plan(3, 3, False) if u.role == "E8")
    _shape_at(p.cell, "diff", u.x, u.y).delete()
    gds, spice = p.write(build / "fault_d")
    lvs = run_lvs(gds, p.name, spice, build / "fault_d")
    assert lvs.match_unique and lvs.property_errors and lvs.verdict == "property errors", lvs.messages
    assert "M circuit1: 7   circuit2: 8" in lvs.report.read_text()


def test_fault_d2_reference_claims_x9_is_property_error(build):
    """The same check from the other side: a clean layout against a reference that claims 9 E8 units."""
    p = _fresh()
    gds, spice = p.write(build / "fault_d2")
    wrong = build / "fault_d2" / "schematic_x9.spice"
    lines = spice.read_text().splitlines()
    extra = [ln.replace("XQ9 ", "XQ10 ") for ln in lines if ln.startswith("XQ9 ")]
    wrong.write_text("\n".join(lines[:-1] + extra + lines[-1:]) + "\n")
    lay = extract(gds, p.name, build / "fault_d2")
    lvs = run_netgen(lay, wrong, p.name, build / "fault_d2")
    assert lvs.match_unique and lvs.property_errors and lvs.verdict == "property errors"
    assert "M circuit1: 8   circuit2: 9" in lvs.report.read_text()


def test_fault_e_guard_ring_removed(build):
    """The guard ring's tap deleted (the units' own collector rings stay): the BJT ring check fails, with
    every emitter but one reported. Neither DRC engine flags it (each unit keeps its collector ring)."""
    p = _fresh()
    arr = region(p.cell, "nwell").bbox().enlarged(1000, 1000)  # well inside the guard ring
    taps = [s for s in p.cell.shapes(_li(p.cell, "tap")).each() if not s.bbox().inside(arr)]
    assert len(taps) == 4
    for s in taps:
        s.delete()
    ring = check_bjt_guard_ring(p.cell)
    assert not ring.clean and ring.emitters == 9 and ring.outside == 8, ring
    gds, _ = p.write(build / "fault_e")
    assert run_magic_drc(gds, p.name, build / "fault_e").clean  # recorded: Magic does not see it
