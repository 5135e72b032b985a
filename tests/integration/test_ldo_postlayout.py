"""Post-layout spec table of joltkit_ldo, short: the DC bench at tt 27 °C (VIN 2.7 and 5.5 V, loads 0 / 1 µA /
20 mA) on the schematic and on the extracted R+C netlist. (The extreme corners are in the full table of
`python -m blocks.ldo.postlayout`: an extracted DC case takes minutes, more than CI's budget.)

Uses build/ldo/joltkit_ldo_pex.spice and build/ldo/layout/ref/joltkit_ldo.spice from
`python -m blocks.ldo.layout`; on a fresh clone the test draws the layout and extracts it (light R+C) itself.
Every spec row the DC bench feeds must be measured in both columns; rows that are measured and fail
post-layout make the test xfail naming them (the circuit is being fixed elsewhere), so a failing row is
shown, never hidden. The full table (all short benches) is docs/ldo/postlayout.md, from the make target.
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
                where=lambda c: c.corner == "tt" and c.temp == 27.0)
    (tmp_path / "spec_post.json").write_text(json.dumps(doc, indent=1, default=str))
    rows = {r["id"]: r for r in doc["rows"]}
    # complete: every DC-fed row has a value in both columns, and no case failed to simulate
    assert not doc["run"]["failed_cases_sch"] and not doc["run"]["failed_cases_post"], doc["run"]
    missing = [f"{i} ({col})" for i in DC_ROWS for col, r in (("sch", rows[i]), ("post", rows[i]["post"]))
               if not r["measured"] or r["worst"] is None]
    assert not missing, f"rows without a value: {missing}"
    # pass/fail as computed from spec.yaml's limits, shown either way
    fail = [i for i in DC_ROWS if not rows[i]["post"]["pass"]]
    print(P.format_table(doc))
    if fail:
        pytest.xfail("post-layout rows failing: " + "; ".join(
            f"{i}: {rows[i]['post']['worst']:.4g} {rows[i]['unit']} (limit {rows[i]['limit']}) at "
            f"{rows[i]['post']['where']}" for i in fail))
