"""Resistor and MiM arrays: every proposed gallery size is clean in both DRC engines (full KLayout deck
with floating metal, Magic drc(full)) and LVS-matches its reference netlist with properties; the drawn
units sit where the pure position functions say; a mis-sized reference is caught as a property error."""
import time

import pytest

from joltkit.gallery import load_gallery

from joltkit.layout import region
from joltkit.primitives.mim_array import mim_array, mim_unit_positions
from joltkit.primitives.res_array import res_array, res_unit_positions
from joltkit.verify.lvs import run_netgen
from joltkit.verify.magic import extract
from joltkit.verify.signoff import signoff_cell

pytestmark = pytest.mark.tools

BUILDERS = {"res_array": res_array, "mim_array": mim_array}

# Proposed gallery entries for tests/cases/gallery.yaml (builder + params).
GALLERY = [e for e in load_gallery() if e["builder"] in ('res_array', 'mim_array')]  # tests/cases/gallery.yaml


def _centres(cell, layer):
    d = cell.layout().dbu
    return sorted((round(p.bbox().center().x * d, 3), round(p.bbox().center().y * d, 3))
                  for p in region(cell, layer).merged().each())


def _drawn_matches_positions(entry, prim):
    p = entry["params"]
    if entry["builder"] == "res_array":
        pos = res_unit_positions(p["width"], p["series"], p.get("parallel", 1), p.get("dummies", 1))
        layer = "poly"
    else:
        pos = mim_unit_positions(p["w"], p["l"], p["counts"], p.get("rows"), p.get("dummies", True))
        layer = "capm"
    want = sorted((round(u.x, 3), round(u.y, 3)) for u in pos)
    got = _centres(prim.cell, layer)
    assert len(got) == len(want)
    assert all(abs(a - c) <= 0.001 and abs(b - e) <= 0.001 for (a, b), (c, e) in zip(got, want)), (got, want)


@pytest.mark.parametrize("entry", GALLERY, ids=[f"{e['builder']}-{e['size']}-{e['params']}" for e in GALLERY])
def test_gallery_cell_clean(entry, build):
    t0 = time.monotonic()
    prim = BUILDERS[entry["builder"]](**entry["params"])
    draw = time.monotonic() - t0
    _drawn_matches_positions(entry, prim)
    rec = signoff_cell(prim, build / "primitives")
    s = rec["seconds"]
    print(f"{rec['cell']}: draw {draw:.2f} s, klayout {s['klayout_drc']} s, magic {s['magic_drc']} s, "
          f"lvs {s['lvs']} s, total {s['total']} s")
    assert rec["klayout_drc"] == 0, rec["klayout_drc_rules"]
    assert rec["magic_drc"] == 0, rec["magic_drc_rules"]
    assert rec["lvs"] == "match", rec["lvs_report"]
    assert rec["clean"]


@pytest.mark.parametrize("builder, params, old, new", [
    (res_array, {"width": 0.35, "length": 5.0, "series": [2, 2]}, " L=5 ", " L=6 "),
    (mim_array, {"w": 2.0, "l": 2.0, "counts": [1, 2]}, " W=2 ", " W=3 "),
])
def test_missized_reference_is_property_error(builder, params, old, new, build):
    prim = builder(**params)
    gds, spice = prim.write(build / "fault")
    wrong = build / "fault" / "wrong.spice"
    text = spice.read_text()
    assert old in text
    wrong.write_text(text.replace(old, new))
    lvs = run_netgen(extract(gds, prim.name, build / "fault"), wrong, prim.name, build / "fault")
    assert lvs.verdict == "property errors", lvs.messages


STACKED = [{"w": 30.0, "l": 30.0, "counts": [3], "rows": 3, "dummies": False},   # the charge pump's C1/C2
           {"w": 15.0, "l": 15.0, "counts": [1], "dummies": False},              # its CG1/CG2
           {"w": 10.0, "l": 10.0, "counts": [2, 4]},                             # ratioed, with dummies
           {"w": 3.0, "l": 3.0, "counts": [2, 2]}]                               # the smallest allowed


@pytest.mark.parametrize("params", STACKED, ids=[str(p) for p in STACKED])
def test_stacked_mim_array_clean_with_both_devices(params, build):
    """mim_array(stacked=True): both DRC engines 0, LVS a unique match with properties against a reference that
    holds one cap_mim_m3_1 and one cap_mim_m3_2 per unit, and Magic extracts both kinds, one each per unit."""
    prim = mim_array(**params, stacked=True)
    entry = {"builder": "mim_array", "params": params}
    _drawn_matches_positions(entry, prim)
    rec = signoff_cell(prim, build / "primitives_stacked")
    assert rec["klayout_drc"] == 0, rec["klayout_drc_rules"]
    assert rec["magic_drc"] == 0, rec["magic_drc_rules"]
    assert rec["lvs"] == "match", rec["lvs_report"]
    assert rec["clean"]
    units = sum(params["counts"]) + (0 if params.get("dummies", True) is False else
                                     len(mim_unit_positions(params["w"], params["l"], params["counts"],
                                                            params.get("rows"))) - sum(params["counts"]))
    text = extract(*prim.write(build / "stacked_x")[:1], prim.name, build / "stacked_x").read_text()
    assert len([ln for ln in text.splitlines() if " sky130_fd_pr__cap_mim_m3_1 " in ln]) == units
    assert len([ln for ln in text.splitlines() if " sky130_fd_pr__cap_mim_m3_2 " in ln]) == units


def test_stacked_reference_missized_second_plate_is_property_error(build):
    prim = mim_array(w=10.0, l=10.0, counts=[2, 2], dummies=False, stacked=True)
    gds, spice = prim.write(build / "fault_stacked")
    text = spice.read_text()
    w2 = next(ln for ln in text.splitlines() if "cap_mim_m3_2" in ln).split("W=")[1].split()[0]
    wrong = build / "fault_stacked" / "wrong.spice"
    wrong.write_text(text.replace(f" W={w2} ", f" W={float(w2) + 0.5:g} "))
    assert wrong.read_text() != text
    lvs = run_netgen(extract(gds, prim.name, build / "fault_stacked"), wrong, prim.name, build / "fault_stacked")
    assert lvs.verdict == "property errors", lvs.messages
