"""The LDO laid out whole (blocks.ldo.layout): DRC 0/0 in both engines, LVS clean against the xschem
netlist, area within the specification. Its planted faults are on the fixed fault list (tests/faults/list.yaml,
run by tests/integration/test_fault_list.py on the same session layout).

The layout is drawn and routed once per session (conftest ldo_layout, about 1.5 min).
"""
from __future__ import annotations

import klayout.db as db
import pytest

from blocks.ldo import layout as L
from joltkit.spec import unmet
from joltkit.verify.layout_checks import check_guard_rings
from joltkit.verify.signoff import exact_area_um2, layout_rows

pytestmark = pytest.mark.tools

NAME = L.NAME


@pytest.fixture(scope="module")
def built(ldo_layout, tmp_path_factory):
    """The session's LDO layout (tests/conftest.py ldo_layout, drawn once), read only; this module writes its
    checks into a folder of its own."""
    _, gds, ref, info = ldo_layout
    return tmp_path_factory.mktemp("ldo_layout_checks"), gds, ref, info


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
