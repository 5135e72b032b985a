"""Post-layout spec table of joltkit_ldo, short: the DC bench at tt 27 °C (VIN 2.7 and 5.5 V, loads 0 / 1 µA /
20 mA) on the schematic and on the extracted R+C netlist. (The extreme corners are in the full table of
`python -m blocks.ldo.postlayout`: an extracted DC case takes minutes, more than CI's budget.)

Uses build/ldo/joltkit_ldo_pex.spice and build/ldo/layout/ref/joltkit_ldo.spice from
`python -m blocks.ldo.layout`; on a fresh clone the test draws the layout and extracts it (light R+C) itself.
Every spec row the DC bench feeds must be measured in both columns, and a DC row that fails in either
column must be listed in UNMET.yaml for that view (a new failure fails this test). Listed rows come from the
make target's whole short form, so this subset judges none of them stale. The full table (all short
benches) is docs/ldo/postlayout.md, from the make target.
"""
from __future__ import annotations

import json

import pytest

from blocks.ldo import postlayout as P

pytestmark = pytest.mark.tools

# the rows blocks.ldo.benches.figures derives from the dc bench alone
DC_ROWS = ("vout", "iq", "load_reg", "line_reg", "vin", "iout", "temp")


def _build_pex() -> None:
    """The layout and its light R+C extraction into build/ldo, as `python -m blocks.ldo.layout` writes them."""
    from blocks.ldo import layout as L
    from joltkit.verify.magic import PEX_LIGHT, extract, pex_env

    gds, _, _ = L.write(out=P.BUILD)
    net = extract(gds, L.NAME, P.BUILD / "layout" / "pex", mode="pex", pins=["VIN", "VOUT", "VSS"],
                  pex=pex_env(**PEX_LIGHT))
    P.PEX.write_text(net.read_text())


def test_ldo_postlayout_dc(tmp_path):
    if not (P.PEX.is_file() and P.SCH.is_file()):
        _build_pex()
    for p in (P.PEX, P.SCH):
        assert p.is_file(), f"{p} missing after drawing and extracting the layout"
    doc = P.run(P.PEX, P.SCH, only=("dc",), jobs=2, root=tmp_path,
                where=lambda c: c.corner == "tt" and c.temp == 27.0, form="dc tt 27C")
    (tmp_path / "spec_post.json").write_text(json.dumps(doc, indent=1, default=str))
    rows = {r["id"]: r for r in doc["rows"]}
    # complete: every DC-fed row has a value in both columns, and no case failed to simulate
    assert not doc["run"]["failed_cases_sch"] and not doc["run"]["failed_cases_post"], doc["run"]
    missing = [f"{i} ({col})" for i in DC_ROWS for col, r in (("sch", rows[i]), ("post", rows[i]["post"]))
               if not r["measured"] or r["worst"] is None]
    assert not missing, f"rows without a value: {missing}"
    print(P.format_table(doc))
    # pass/fail as computed from spec.yaml's limits, held against UNMET.yaml (the DC rows this run measures)
    dc_only = {**doc, "rows": [r for r in doc["rows"] if r["id"] in DC_ROWS]}
    rcs = P.reconcile(dc_only)
    for rc in rcs:
        print(rc.text())
    assert all(rc.ok for rc in rcs), "\n".join(rc.text() for rc in rcs)
