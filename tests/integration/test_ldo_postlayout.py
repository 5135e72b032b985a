"""Post-layout spec table of joltkit_ldo, short: the DC bench at tt 27 °C (VIN 2.7 and 5.5 V, loads 0 / 1 µA /
20 mA) on the schematic and on the extracted R+C netlist. (The extreme corners are in the full table of
`python -m blocks.ldo.postlayout`: an extracted DC case takes minutes, more than CI's budget.)

The layout is the session's (tests/conftest.py `ldo_layout`, drawn once in its own folder); its light R+C
extraction in the nominal style (blocks.ldo.postlayout.extract_pex, as `python -m blocks.ldo.layout` signs
off) and the runs go into this module's folders: nothing is read from or written to build/ldo.
Every spec row the DC bench feeds must be measured in both columns, and a DC row that fails in either
column must be listed in UNMET.yaml for that view and this form (blocks.ldo.postlayout.CI_FORM), at its
listed figure: a new failure, a figure moved past the row's resolution or a listed row of this form passing
fails this test. The full table (all short benches) is docs/ldo/postlayout.md, from the make target.
"""
from __future__ import annotations

import json
from pathlib import Path

import pytest

from blocks.ldo import postlayout as P

pytestmark = pytest.mark.tools

# the rows blocks.ldo.benches.figures derives from the dc bench alone
DC_ROWS = ("vout", "iq", "load_reg", "line_reg", "vin", "iout", "temp")


@pytest.fixture(scope="module")
def pex(ldo_layout, tmp_path_factory) -> tuple[Path, Path, Path]:
    """(ngspice() extraction, LVS reference netlist, GDS) of the session's layout."""
    from joltkit.verify.magic import NOMINAL_STYLE

    out, gds, _, _ = ldo_layout
    net = P.extract_pex(gds, tmp_path_factory.mktemp("ldo_pex"), NOMINAL_STYLE)
    sch = out / "layout" / "ref" / f"{P.NAME}.spice"
    for f in (net, sch):
        assert f.is_file(), f"{f} missing after drawing and extracting the layout"
    return net, sch, gds


def test_ldo_postlayout_dc(pex, tmp_path):
    net, sch, gds = pex
    # no layout sign-off record in this run: the area row stays not measured (it is not a DC row)
    doc = P.run(net, sch, only=("dc",), jobs=2, root=tmp_path / "run", gds=gds,
                layout=tmp_path / "no_layout_signoff.json",
                where=lambda c: c.corner == "tt" and c.temp == 27.0, form=P.CI_FORM)
    (tmp_path / "spec_post.json").write_text(json.dumps(doc, indent=1, default=str))
    rows = {r["id"]: r for r in doc["rows"]}
    # complete: every DC-fed row has a value in both columns, and no case failed to simulate
    assert not doc["run"]["failed_cases_sch"] and not doc["run"]["failed_cases_post"], doc["run"]
    missing = [f"{i} ({col})" for i in DC_ROWS for col, r in (("sch", rows[i]), ("post", rows[i]["post"]))
               if not r["measured"] or r["worst"] is None]
    assert not missing, f"rows without a value: {missing}"
    print(P.format_table(doc))
    # the temperature range row: this subset runs at 27 °C alone, so its coverage is 27 … 27 °C by
    # construction (judged by the whole short form, `make ldo-post`); here its points must all regulate
    for r in (rows["temp"], rows["temp"]["post"]):
        assert r["worst"] == [27.0, 27.0] and "unresolved" not in r["where"], r
    # pass/fail as computed from spec.yaml's limits, held against UNMET.yaml (the DC rows this run measures
    # and can judge)
    dc_only = {**doc, "rows": [r for r in doc["rows"] if r["id"] in DC_ROWS and r["id"] != "temp"]}
    rcs = P.reconcile(dc_only)
    for rc in rcs:
        print(rc.text())
    assert all(rc.ok for rc in rcs), "\n".join(rc.text() for rc in rcs)
