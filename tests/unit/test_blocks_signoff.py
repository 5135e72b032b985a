"""blocks.signoff reads the block flows' JSON and signs a block off only on complete, current, clean
evidence: every spec row measured and passing in both columns, a layout record with every check run and
clean, one netlist digest across the records, and no row of the block in UNMET.yaml."""
import json

import pytest
import yaml

from blocks import signoff
from joltkit.spec import table as spec_table

SHA = "0123456789abcdef"
RINGS = {"verdict": "ok", "clean": True, "checks": ["mos", "bjt", "taps"]}
LAY = {"klayout_drc": 0, "magic_drc": 0, "lvs": "match", "lvs_clean": True, "guard_rings": "ok",
       "guard_rings_checked": RINGS, "device_units": "ok", "area_mm2": 0.05, "netlist_sha256": SHA}


def _write(path, doc):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(doc))


def _rows(block, post_key, drop=(), sch_pass=True, post=True):
    ids = [r.id for r in spec_table.load(signoff.HERE / block / "spec.yaml").rows]
    out = []
    for i in ids:
        if i in drop:
            continue
        r = {"id": i, "required": "b", "limit": {"min": None, "max": 1.0}, "unit": "V", "worst": 0.5, "where": "tt",
             "pass": sch_pass, "measured": True}
        r[post_key] = {"worst": 0.6, "where": "tt", "pass": True, "measured": True} if post else None
        out.append(r)
    return out


def _tree(tmp_path, ldo_lay=None, ldo_rows=None, cp_sha=SHA, unmet_rows=()):
    _write(tmp_path / "ldo" / "layout" / "signoff.json", LAY if ldo_lay is None else ldo_lay)
    _write(tmp_path / "ldo" / "spec_post.json",
           {"netlist_sha256": SHA, "rows": _rows("ldo", "post") if ldo_rows is None else ldo_rows})
    _write(tmp_path / "cp2x" / "layout.json", LAY)
    _write(tmp_path / "cp2x" / "spec.json", {"netlist_sha256": cp_sha, "rows": _rows("cp2x", "post_layout")})
    u = tmp_path / "UNMET.yaml"
    u.write_text(yaml.safe_dump({"rows": list(unmet_rows)}))
    return u


def test_all_clean_signs_off(tmp_path):
    u = _tree(tmp_path)
    text, ok = signoff.report(tmp_path, u)
    assert ok, text
    assert text.count("SIGNED OFF") == 2


def test_missing_files_fail_naming_the_command(tmp_path):
    u = tmp_path / "UNMET.yaml"
    u.write_text("rows: []\n")
    text, ok = signoff.report(tmp_path, u)
    assert not ok
    assert "MISSING (run python -m blocks.ldo.layout)" in text and "MISSING (run python -m blocks.cp2x)" in text


@pytest.mark.parametrize("case, expect", [
    ({"ldo_rows": _rows("ldo", "post", drop=("psrr",))}, "row psrr: missing from the spec record"),
    ({"ldo_rows": _rows("ldo", "post", post=False)}, "not measured in the post-layout column"),
    ({"ldo_rows": _rows("ldo", "post", sch_pass=False)}, "fails in the schematic column"),
    ({"ldo_lay": {k: v for k, v in LAY.items() if k != "guard_rings_checked"}}, "no ring check recorded"),
    ({"ldo_lay": {k: v for k, v in LAY.items() if k not in ("guard_rings", "guard_rings_checked")}},
     "layout guard_rings: not run"),
    ({"ldo_lay": {k: v for k, v in LAY.items() if k != "device_units"}}, "layout device_units: not run"),
    ({"ldo_lay": LAY | {"device_units": "nfet L=2 W=8: layout 4 units, reference 1"}}, "layout device_units: nfet"),
    ({"ldo_lay": LAY | {"klayout_drc": 1}}, "layout klayout_drc: 1 errors"),
    ({"ldo_lay": LAY | {"lvs": "property errors", "lvs_clean": False}}, "layout lvs: property errors"),
    ({"ldo_lay": LAY | {"netlist_sha256": "ffffffffffffffff"}}, "stale, refused"),
    ({"ldo_lay": {k: v for k, v in LAY.items() if k != "netlist_sha256"}}, "carries no netlist_sha256"),
    ({"cp_sha": "ffffffffffffffff"}, "cp2x/spec.json: made from netlist ffffffffffffffff"),
    ({"unmet_rows": [dict(block="cp2x", view="schematic", row="rout", required="b", limit="l",
                          runs={"short": {"worst": 3540.0, "where": "w", "commit": "c", "date": "d"}})]}, "UNMET.yaml holds 1 row(s) of cp2x"),
])
def test_each_gap_refuses_the_sign_off_naming_it(tmp_path, case, expect):
    u = _tree(tmp_path, **case)
    text, ok = signoff.report(tmp_path, u)
    assert not ok and expect in " ".join(text.split()), text   # a long message is wrapped at the width
    assert "NOT signed off" in text


def test_a_record_of_another_netlist_than_the_current_one_is_stale(tmp_path):
    u = _tree(tmp_path)
    (tmp_path / "ldo" / "joltkit_ldo.spice").write_text(".subckt joltkit_ldo VIN VOUT VSS\nR1 VIN VOUT 1k\n.ends\n")
    text, ok = signoff.report(tmp_path, u)
    folded = " ".join(text.split())  # a long message is wrapped at the width, where depends on tmp_path's length
    assert not ok and "the block's netlist is" in folded and "ldo/layout/signoff.json" in folded, text
