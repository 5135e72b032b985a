"""Block mutants without tools (joltkit/verify/block_faults.py): a mutation of a hierarchical block lands in
the top cell and never in a kit subcell, one that would change a kit cell is refused, netlist mutants touch
the block's own subcircuit only, and the unit check can be held to the top subcircuit."""
from __future__ import annotations

import random

import klayout.db as db
import pytest

from joltkit.pdk import sky130
from joltkit.verify import campaign, mutate
from joltkit.verify.block_faults import DUMMY_MARK, BlockCell
from joltkit.verify.finger_check import check_fingers, subckt_body


def _um(v: float) -> int:
    return round(v / sky130.DBU_UM)


def _block(child_long_wire: bool) -> BlockCell:
    ly = db.Layout()
    ly.dbu = sky130.DBU_UM
    m1 = ly.layer(*sky130.layer("met1"))
    top, kit = ly.create_cell("blk"), ly.create_cell("kit_cell")
    if child_long_wire:  # the only wire long enough to neck is the kit cell's
        kit.shapes(m1).insert(db.Box(0, 0, _um(10), _um(0.5)))
        top.shapes(m1).insert(db.Box(_um(20), 0, _um(20.5), _um(0.5)))
    else:  # two wires of the block facing each other 0.3 um apart, the kit cell far away
        kit.shapes(m1).insert(db.Box(0, 0, _um(1), _um(1)))
        top.shapes(m1).insert(db.Box(_um(20), 0, _um(30), _um(1)))
        top.shapes(m1).insert(db.Box(_um(20), _um(1.3), _um(30), _um(2.3)))
    kit.shapes(ly.layer(*sky130.layer("met1_label"))).insert(db.Text("A", db.Trans(_um(0.5), _um(0.2))))
    top.insert(db.CellInstArray(kit.cell_index(), db.Trans()))
    return BlockCell("blk", ly, top, ["A"], ".subckt blk A\n.ends\n")


def _met1(cell: db.Cell, rec: bool) -> db.Region:
    li = cell.layout().layer(*sky130.layer("met1"))
    return (db.Region(cell.begin_shapes_rec(li)) if rec else db.Region(cell.shapes(li))).merged()


@pytest.mark.parametrize("seed", range(8))
def test_block_mutation_lands_in_top_cell(seed):
    b = _block(child_long_wire=False)
    kit = b.layout.cell("kit_cell")
    kit_before, top_before = _met1(kit, False), _met1(b.cell, False)
    space = _um(sky130.RULES["met1.space"])
    assert _met1(b.cell, True).space_check(space).count() == 0
    m = b.mutate_layout("spacing", random.Random(seed))
    assert m.kind == "spacing"
    assert (_met1(kit, False) ^ kit_before).is_empty()        # the kit cell is untouched
    assert not (_met1(b.cell, False) ^ top_before).is_empty()  # the block's own shapes changed
    assert _met1(b.cell, True).space_check(space).count() > 0  # and the violation is in the written block
    assert any(True for _ in b.cell.each_child_cell())          # the hierarchy is kept


def test_mutation_of_a_kit_cell_is_refused():
    b = _block(child_long_wire=True)
    kit = b.layout.cell("kit_cell")
    kit_before, top_before = _met1(kit, False), _met1(b.cell, False)
    with pytest.raises(mutate.NotApplicable, match="kit cell"):
        b.mutate_layout("narrow", random.Random(0))
    assert (_met1(kit, False) ^ kit_before).is_empty() and (_met1(b.cell, False) ^ top_before).is_empty()


KIT = """.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
"""
TOP = f""".subckt blk IN OUT VDD VSS
XM1 OUT IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=4 nf=2 m=1
XR1 OUT VDD VSS sky130_fd_pr__res_xhigh_po_0p35 L=5 mult=1
XU1 IN VSS VSS VDD VDD OUT sky130_fd_sc_hd__inv_1
{DUMMY_MARK} (all terminals on one net each)
XD1 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 m=1
XD2 VSS VSS VSS sky130_fd_pr__res_xhigh_po_0p35 L=5 mult=1
.ends
"""


@pytest.mark.parametrize("kind", ["wl", "mult", "res_drop"])
@pytest.mark.parametrize("seed", range(10))
def test_block_netlist_mutant_touches_own_devices_only(kind, seed):
    b = BlockCell("blk", db.Layout(), None, [], KIT + TOP)
    new, desc = campaign._netlist_mutant(b, kind, random.Random(seed))
    old_l, new_l = (KIT + TOP).splitlines(), new.splitlines()
    assert new != KIT + TOP
    kit_n = len(KIT.splitlines())
    assert new_l[:kit_n] == old_l[:kit_n]                          # the kit's subcircuit as it was
    mark = next(i for i, ln in enumerate(new_l) if ln.startswith(DUMMY_MARK))
    assert new_l[mark:] == old_l[-len(new_l) + mark:]              # the dummy list and .ends as they were
    changed = [ln for ln in old_l if ln not in new_l]
    assert len(changed) == 1 and changed[0].split()[0] in {"XM1", "XR1"}, (desc, changed)


def test_units_top_only(tmp_path):
    lay, ref = tmp_path / "lay.spice", tmp_path / "ref.spice"
    # the kit cell's devices written differently (as Magic and the kit do), the block's own the same
    lay.write_text(KIT.replace("w=0.65", "w=0.65 ad=0.1") + TOP)
    ref.write_text(KIT.replace("w=0.65", "w=650000u") + TOP)
    assert not check_fingers(lay, ref, "blk").clean
    assert check_fingers(lay, ref, "blk", top_only=True).clean
    ref.write_text(KIT + TOP.replace("W=4 nf=2", "W=4 nf=1"))
    bad = check_fingers(lay, ref, "blk", top_only=True)
    assert not bad.clean and any("nfet_g5v0d10v5" in d for d in bad.differences)
    with pytest.raises(ValueError, match="no .subckt"):
        subckt_body(KIT, "blk")


def test_spec_judge_counts_rows_the_nominal_passes():
    """The verdicts in full: tests/unit/test_spec_faults_judge.py."""
    from joltkit.verify.spec_faults import judge

    def r(worst, margin, ok):
        return {"worst": worst, "margin": margin, "pass": ok, "measured": True, "unresolved_cases": []}
    nominal = {"vout": r(1.79, 0.036, True), "iq": r(4e-6, 1e-6, True), "load_reg": r(0.05, -0.0251, False),
               "vin": r(2.7, 0.0, True)}
    same = {k: dict(v) for k, v in nominal.items()}
    assert judge(nominal, same)[0] == "passed"
    # a row that already fails nominally, or an operating-condition row, cannot catch a mutant
    assert judge(nominal, {**same, "load_reg": r(0.5, -0.4751, False), "vin": r(2.7, -0.1, False)})[0] == "passed"
    verdict, detail = judge(nominal, {**same, "vout": {**r(1.6, -0.146, False), "where": "tt"}})
    assert verdict == "caught" and detail["vout"]["mutant"] == 1.6 and not detail["vout"]["mutant_pass"]
    # not measured: the check could not decide, which is no catch
    assert judge(nominal, {k: v for k, v in same.items() if k != "iq"})[0] == "unresolved"
