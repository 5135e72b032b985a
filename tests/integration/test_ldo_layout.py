"""The LDO laid out whole (blocks.ldo.layout): DRC 0/0 in both engines, LVS clean against the xschem
netlist, area within the specification; and the planted layout faults, each caught by its own check.

The layout is drawn and routed once per session (conftest ldo_layout, about 1.5 min); each fault works on a
fresh copy of it in this module's own folder.
"""
from __future__ import annotations


import klayout.db as db
import pytest

from blocks.ldo import layout as L
from joltkit.layout import write_gds
from joltkit.pdk import sky130
from joltkit.verify import mutate
from joltkit.verify.drc_klayout import run_klayout_drc
from joltkit.verify.layout_checks import check_guard_rings
from joltkit.verify.lvs import run_lvs
from joltkit.verify.magic import run_magic_drc
from joltkit.spec import unmet
from joltkit.verify.signoff import exact_area_um2, layout_rows

pytestmark = pytest.mark.tools

NAME = L.NAME


@pytest.fixture(scope="module")
def built(ldo_layout, tmp_path_factory):
    """The session's LDO layout (tests/conftest.py ldo_layout, drawn once), read only; this module writes its
    checks and fault copies into a folder of its own."""
    _, gds, ref, info = ldo_layout
    return tmp_path_factory.mktemp("ldo_layout_checks"), gds, ref, info


def _copy(built, tag: str):
    """A fresh copy of the routed layout: (folder, layout, top cell)."""
    out, gds, ref, info = built
    folder = out / tag
    folder.mkdir()
    ly = db.Layout()
    ly.read(str(gds))
    return folder, ly, ly.cell(NAME)


def _dbox(b) -> db.Box:
    return db.Box(*(round(v / sky130.DBU_UM) for v in b))


def test_drc_lvs_area(built):
    """The block's sign-off path (the shared check_layout: both DRC engines, LVS, device units, rings), held
    against UNMET.yaml's layout rows: a finding not listed, or a listed check now clean, fails."""
    out, gds, ref, info = built
    rec = L.signoff(gds, ref, out / "layout", pex=False)
    assert rec["klayout_drc"] == 0, rec["klayout_drc_rules"]
    assert rec["magic_drc"] == 0, rec["magic_drc_rules"]
    assert rec["lvs_match_unique"] and not rec["lvs_property_errors"] and not rec["lvs_pin_mismatch"], rec["lvs_report"]
    assert rec["guard_rings_checked"]["pnp_emitters"] > 0 and rec["device_units_checked"]["reference"]
    rc = unmet.reconcile(unmet.load(), "ldo", "layout", "signoff", layout_rows(rec, gds.name))
    print(rc.text())
    assert rc.ok, rc.text()
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(NAME)
    # the record's exact area is the GDS's bounding box, judged against the spec's area row (area_check)
    assert info["area_um2"] == exact_area_um2(top)
    ok, text = L.area_check(info)
    assert ok, text
    assert check_guard_rings(top).clean
    # pins on an upper metal at the block's edge
    labels = {s.text.string: s for li in ly.layer_indexes() for s in top.shapes(li).each() if s.is_text()}
    for p in ("VIN", "VOUT", "VSS"):
        assert p in labels, f"no {p} label"
    assert info["routing"]["unrouted"] == [] and info["routing"]["access_failed"] == []


def test_fault_guard_ring_removed(built):
    """The pair's guard ring (a sensitive group) deleted: the ring check names the PMOS left outside."""
    folder, ly, top = _copy(built, "ring")
    box = _dbox(built[3]["blocks_at"]["b_pair"])
    tap = ly.layer(*sky130.layer("tap"))
    removed = 0
    for s in list(top.shapes(tap).each_overlapping(box)):
        top.shapes(tap).erase(s)
        removed += 1
    assert removed
    ring = check_guard_rings(top)
    assert not ring.clean and ring.pmos_outside > 0, ring


def test_fault_pass_device_tenth_width(built):
    """The pass device's diffusion cut to a tenth of its height (W / 10): LVS property error."""
    folder, ly, top = _copy(built, "tenth")
    box = _dbox(built[3]["blocks_at"]["b_pass"])
    diff = ly.layer(*sky130.layer("diff"))
    cut = db.Region()
    for s in top.shapes(diff).each_overlapping(box):
        b = s.bbox()
        cut.insert(db.Box(b.left, b.bottom, b.right, b.bottom + b.height() // 10))
    for s in list(top.shapes(diff).each_overlapping(box)):
        top.shapes(diff).erase(s)
    top.shapes(diff).insert(cut)
    gds = write_gds(ly, top, folder / f"{NAME}.gds")
    lvs = run_lvs(gds, NAME, built[2], folder / "lvs")
    assert lvs.property_errors and not lvs.clean, lvs.report


def test_fault_short(built):
    """VIN and VOUT spines bridged in met4: LVS fails."""
    folder, ly, top = _copy(built, "short")
    w = built[3]["wide"]
    a, b = w["VOUT"], w["VIN"]
    y = (a[1] + a[3]) / 2
    top.shapes(ly.layer(*sky130.layer("met4"))).insert(_dbox((a[0], y, b[2], y + 1.0)))
    gds = write_gds(ly, top, folder / f"{NAME}.gds")
    lvs = run_lvs(gds, NAME, built[2], folder / "lvs")
    assert not lvs.clean and (not lvs.match_unique or lvs.pin_mismatch), lvs.report


def test_fault_open(built):
    """A point-to-point net's routed wire cut in the middle (mutate.cut_gap): LVS fails. (A VSS cut would
    not do: the substrate joins every P+ ring in the extraction.)"""
    folder, ly, top = _copy(built, "open")
    info = built[3]
    two = [n for n, k in info["terminals"].items() if k == 2]
    assert two, "no two-pin net to open"
    net, run = None, None
    for n in two:
        for path in info["paths"][n]:
            same = [i for i in range(1, len(path) - 1) if path[i - 1][0] == path[i][0] == path[i + 1][0]]
            if same:
                net, run = n, path[same[len(same) // 2]]
                break
        if net:
            break
    assert net, f"no straight run on {two}"
    layer = ("met3", "met4")[run[0]]
    x, y = run[1], run[2]
    # a 0.8 um slice across the 0.4 um wire; neighbouring tracks (0.7 um away) stay whole
    mutate.cut_gap(top, layer, _dbox((x - 0.2, y - 0.2, x + 0.2, y + 0.2)), round(x / sky130.DBU_UM), gap=800)
    gds = write_gds(ly, top, folder / f"{NAME}.gds")
    lvs = run_lvs(gds, NAME, built[2], folder / "lvs")
    assert not lvs.clean, f"net {net} cut at ({x}, {y}) on {layer}: {lvs.report}"


def test_fault_spacing_cut(built):
    """The VOUT spine moved to 0.2 um from the VIN spine (mutate.move_box): KLayout names the wide-met4
    spacing rule m4.5ab (both spines are wider than 3 um)."""
    folder, ly, top = _copy(built, "spacing")
    w = built[3]["wide"]
    a, b = w["VOUT"], w["VIN"]
    gap = b[0] - a[2]
    mutate.move_box(top, "met4", _dbox(a), round((gap - 0.2) / sky130.DBU_UM), 0)
    gds = write_gds(ly, top, folder / f"{NAME}.gds")
    kl = run_klayout_drc(gds, NAME, folder / "drc")
    assert kl.total > 0
    assert "m4.5ab" in kl.per_rule, kl.per_rule
