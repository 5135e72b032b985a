"""The fixed fault list's shape and verdicts (tests/fault_list.py, tests/faults/list.yaml), without tools: the
committed list holds every required kind on every design and the specification's three; a list with a field
unknown, missing or garbled, a patch missing or not marked as a deliberate test bug, or a design short of a
kind is refused by name; each verdict counts a catch only for its reason (just past and just inside); the
netlist patches damage only their site and refuse, writing nothing, when the site is not there."""
from __future__ import annotations

import copy
import math
from pathlib import Path

import klayout.db as db
import pytest
import yaml

import fault_list as F

DOC = yaml.safe_load(F.LIST.read_text())


def _parse(doc):
    return F.parse(doc, F.FAULTS_DIR)


# ------------------------------------------------------------------------------------ the committed list
def test_committed_list_covers_every_design_and_kind():
    designs, faults, na = F.load()
    assert {"ldo", "cp2x"} <= set(designs)
    families = {"guard_ring", "mos_in_ring", "current_mirror", "diff_pair", "pnp_array", "res_array", "mim_array"}
    assert families <= {d.gallery.split()[0] for d in designs.values() if d.kind == "gallery"}
    for d in designs:
        for k in F.REQUIRED_KINDS:
            assert any(f.design == d and f.kind == k and not f.listed for f in faults) or (d, k) in na, (d, k)
    # blocks carry all four kinds (no block may name one not applicable)
    assert not [k for k in na if designs[k[0]].kind == "block"]
    ids = [f.id for f in faults]
    assert len(ids) == len(set(ids))
    for f in faults:
        assert f.id.startswith(f"{f.design}-{f.name}-{f.check}."), f.id


def test_committed_list_holds_the_specification_faults():
    _, faults, _ = F.load()
    got = {(f.design, f.check, f.expected, f.patch) for f in faults if f.kind == "spec"}
    assert ("ldo", "spec", "dropout", "ldo_pass_tenth.py") in got
    assert ("ldo", "spec", "vout", "ldo_pnp_ratio_one.py") in got
    assert ("ldo", "rings", "pmos_outside", "ldo_ring_removed.py") in got


def test_every_patch_says_it_is_a_deliberate_test_bug():
    for script in sorted(F.FAULTS_DIR.glob("*.py")):
        assert F.first_line(script).startswith(F.FIRST_LINE), script.name
        text = script.read_text()
        assert "class FaultNotFound" in text and "def apply(" in text, script.name


def test_listed_misses_name_an_unmet_entry():
    from joltkit.spec import unmet
    _, faults, _ = F.load()
    listed = [f for f in faults if f.listed]
    assert listed
    have = {f"{e.block}/{e.view}/{e.row}" for e in unmet.not_built(unmet.load())}
    for f in listed:
        assert f.listed in have, f.listed


def test_missing_list_fails(tmp_path):
    with pytest.raises(F.ListError, match="not there"):
        F.load(tmp_path / "list.yaml")


# ----------------------------------------------------------------------------------- refused lists
def _fault(doc, name):
    return next(f for f in doc["faults"] if f["name"] == name)


def _edit(fn):
    doc = copy.deepcopy(DOC)
    fn(doc)
    return doc


@pytest.mark.parametrize("edit, match", [
    (lambda d: d.pop("not_applicable"), "exactly designs, faults and not_applicable"),
    (lambda d: _fault(d, "out_to_ref").update(colour="red"), "unknown"),
    (lambda d: _fault(d, "out_to_ref").pop("check"), "no 'check'"),
    (lambda d: _fault(d, "out_to_ref").update(check="erc"), "check 'erc'"),
    (lambda d: _fault(d, "out_to_ref").update(expect="short"), "lvs expect 'short'"),
    (lambda d: _fault(d, "out_spacing").update(expect={"rules": "m3.2"}), "drc expect"),
    (lambda d: _fault(d, "pass_tenth").update(expect={"row": "dropout", "case": ["dropout", "tt"]}), "spec case"),
    (lambda d: _fault(d, "pass_tenth").update(expect={"row": "dropout", "case": ["dropout", "tt", "27"]}),
     "spec case"),
    (lambda d: _fault(d, "ring_removed").update(expect="nmos_inside"), "rings expect"),
    (lambda d: _fault(d, "out_to_ref").update(target="schematic"), "target 'schematic'"),
    (lambda d: _fault(d, "out_to_ref").update(patch="no_such_patch.py"), "is not in"),
    (lambda d: _fault(d, "out_to_ref").update(design="opamp"), "design 'opamp'"),
    (lambda d: _fault(d, "out_to_ref").update(kind="stuck"), "kind 'stuck'"),
    (lambda d: _fault(d, "out_to_ref").update(check="spec"), "spec check runs a block's bench"),
    (lambda d: _fault(d, "res_head_licon_open").update(listed="ldo/layout/res_head"), "listed"),
    (lambda d: d["faults"].append(dict(_fault(d, "out_to_ref"))), "twice"),
    (lambda d: d["faults"].remove(_fault(d, "ref_cut")), "current_mirror: no open fault"),
    (lambda d: d["not_applicable"].pop(0), "guard_ring: no missize fault"),
    (lambda d: d["not_applicable"].append({"design": "diff_pair", "kind": "short", "why": "no reason at all"}),
     "also named not applicable"),
    (lambda d: d["not_applicable"].append({"design": "mim_array", "kind": "short", "why": "na"}), "does not say"),
    (lambda d: d["faults"].remove(_fault(d, "pnp_ratio_one")), "ldo/spec.vout is not on the list"),
    (lambda d: d["faults"].remove(_fault(d, "pass_tenth")), "ldo/spec.dropout is not on the list"),
    (lambda d: d["faults"].remove(_fault(d, "ring_removed")), "ldo/rings.pmos_outside is not on the list"),
    (lambda d: d["designs"]["pnp_array"].pop("cell"), "no 'cell'"),
])
def test_garbled_list_refused(edit, match):
    with pytest.raises(F.ListError, match=match):
        _parse(_edit(edit))


def test_a_patch_not_marked_as_a_test_bug_is_refused(tmp_path):
    for p in F.FAULTS_DIR.iterdir():
        (tmp_path / p.name).write_bytes(p.read_bytes())
    text = (tmp_path / "gds_bridge.py").read_text().replace(F.FIRST_LINE, "A helpful tool", 1)
    (tmp_path / "gds_bridge.py").write_text(text)
    with pytest.raises(F.ListError, match="first line"):
        F.parse(copy.deepcopy(DOC), tmp_path)


# ------------------------------------------------------------------------------------------ verdicts
LVS_CLEAN = {"match_unique": True, "property_errors": False, "pin_mismatch": False}


@pytest.mark.parametrize("expect, lvs, caught", [
    ("property_error", {**LVS_CLEAN, "property_errors": True}, True),
    ("property_error", {**LVS_CLEAN, "property_errors": True, "match_unique": False}, False),  # wrong reason
    ("property_error", {**LVS_CLEAN, "pin_mismatch": True}, False),
    ("property_error", LVS_CLEAN, False),
    ("mismatch", {**LVS_CLEAN, "match_unique": False}, True),
    ("mismatch", {**LVS_CLEAN, "pin_mismatch": True}, True),
    ("mismatch", {**LVS_CLEAN, "property_errors": True}, False),  # a property error is not a short or an open
    ("mismatch", LVS_CLEAN, False),
])
def test_lvs_verdict(expect, lvs, caught):
    v = F.judge_lvs(expect, lvs)
    assert v.decided and v.caught is caught, v


def test_lvs_verdict_without_a_result_is_undecided():
    v = F.judge_lvs("mismatch", {"match_unique": None, "property_errors": False, "pin_mismatch": False})
    assert not v.decided and not v.caught
    assert not F.judge_lvs("mismatch", {}).decided


@pytest.mark.parametrize("rules, magic, caught", [
    ({"m3.2": 1}, 1, True),
    ({"m3.2": 1, "m3.1": 2}, 4, True),
    ({"m3.1": 2}, 4, False),     # another rule: the cut was not the reason
    ({"m3.2": 1}, 0, False),     # one engine only
    ({}, 0, False),
])
def test_drc_verdict(rules, magic, caught):
    v = F.judge_drc("m3.2", rules, magic)
    assert v.decided and v.caught is caught, v


def test_drc_verdict_without_an_engine_is_undecided():
    assert not F.judge_drc("m3.2", None, 3).decided
    assert not F.judge_drc("m3.2", {"m3.2": 1}, None).decided


def _row(**kw):
    return {"id": "dropout", "measured": True, "worst": 0.2, "margin": 0.0, "limit": "≤ 0.2", "where": "tt",
            "unresolved_cases": [], **kw}


@pytest.mark.parametrize("row, caught, decided", [
    (_row(worst=0.200000001, margin=-1e-9), True, True),    # just past
    (_row(worst=0.2, margin=0.0), False, True),               # on the limit
    (_row(worst=0.199999999, margin=1e-9), False, True),      # just inside
    (_row(measured=False, worst=None, margin=None, where="not measured (1 unresolved point(s): ...)",
          unresolved_cases=["dc tt 27C 2.7V"]), False, False),
    (_row(worst=math.nan, margin=math.nan), False, False),
    (_row(worst=1.1, margin=None), False, False),
    (_row(worst=True, margin=-1.0), False, False),
    # the charge pump's rows: no `measured`, a worst value only when resolved
    ({"worst": 0.0809, "margin": -0.0309, "where": "tt"}, True, True),
    ({"worst": 0.0499, "margin": 0.0001, "where": "tt"}, False, True),
    ({"worst": None, "margin": None, "where": "not settled: tt", "unresolved_cases": ["tt"]}, False, False),
    ({"worst": 0.07, "margin": None, "where": "tt", "unresolved_cases": ["tt"]}, False, False),
])
def test_spec_verdict_counts_only_a_resolved_point_past_the_limit(row, caught, decided):
    v = F.judge_spec(row, "dropout")
    assert (v.caught, v.decided) == (caught, decided), v


def test_spec_verdict_without_the_row_is_undecided():
    v = F.judge_spec(None, "vout")
    assert not v.decided and not v.caught and "vout" in v.text


@pytest.mark.parametrize("expect, n, p, caught", [
    ("pmos_outside", 0, 1, True), ("pmos_outside", 1, 0, False), ("nmos_outside", 1, 0, True),
    ("nmos_outside", 0, 3, False), ("pmos_outside", 0, 0, False)])
def test_ring_verdicts(expect, n, p, caught):
    assert F.judge_rings(expect, n, p).caught is caught


def test_tap_ring_verdict():
    assert F.judge_tap_rings(1).caught and not F.judge_tap_rings(0).caught


# --------------------------------------------------------------------------------- netlist patches
NETLIST = """* test netlist
.subckt joltkit_ldo VIN VOUT VSS
XQ1 VSS VSS x sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1
""" + "".join(f"XQ2_{k} VSS VSS yq sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1\n" for k in range(8)) + """\
XMP VOUT pg VIN VIN sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2600.0 nf=260 m=1
XMOUT OUT REF S B sky130_fd_pr__nfet_g5v0d10v5 L=2 W=2 nf=1 m=2
.ends joltkit_ldo
"""


def _patch(name: str, tmp_path: Path, text: str = NETLIST, **args):
    f = tmp_path / "n.spice"
    f.write_text(text)
    mod = F.module(F.FAULTS_DIR / name)
    return mod, f, mod.apply(f, **args)


def _changed(before: str, after: str) -> list[tuple[str, str]]:
    a, b = before.splitlines(), after.splitlines()
    return [(x, y) for x, y in zip(a, b) if x != y]


def test_pass_tenth_changes_only_the_pass_device(tmp_path):
    _, f, what = _patch("ldo_pass_tenth.py", tmp_path)
    diff = _changed(NETLIST, f.read_text())
    assert diff == [("XMP VOUT pg VIN VIN sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2600.0 nf=260 m=1",
                     "XMP VOUT pg VIN VIN sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=260 nf=26 m=1")], diff
    assert "2600.0 -> 260" in what


def test_pnp_ratio_one_leaves_one_unit_on_each_emitter(tmp_path):
    _, f, _ = _patch("ldo_pnp_ratio_one.py", tmp_path)
    text = f.read_text()
    assert [ln.split()[0] for ln in text.splitlines() if "pnp_05v5" in ln] == ["XQ1", "XQ2_0"]
    assert "XMP VOUT" in text


def test_resize_changes_one_parameter(tmp_path):
    _, f, what = _patch("netlist_resize.py", tmp_path, device="XMOUT", param="W", value=2.5)
    assert _changed(NETLIST, f.read_text()) == [
        ("XMOUT OUT REF S B sky130_fd_pr__nfet_g5v0d10v5 L=2 W=2 nf=1 m=2",
         "XMOUT OUT REF S B sky130_fd_pr__nfet_g5v0d10v5 L=2 W=2.5 nf=1 m=2")]
    _, f, what = _patch("netlist_resize.py", tmp_path, device="XQ1", model="sky130_fd_pr__pnp_05v5_W0p68L0p68")
    assert "W0p68L0p68" in f.read_text().splitlines()[2]


@pytest.mark.parametrize("name, text, args", [
    ("ldo_pass_tenth.py", NETLIST.replace("XMP VOUT pg", "XMP2 VOUT pg"), {}),
    ("ldo_pass_tenth.py", NETLIST.replace(" nf=260", ""), {}),
    ("ldo_pnp_ratio_one.py", NETLIST.replace("XQ2_7 VSS VSS yq", "XQ2_7 VSS VSS x"), {}),
    ("ldo_pnp_ratio_one.py", NETLIST.replace("XQ2_7 VSS VSS yq sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1\n", ""), {}),
    ("netlist_resize.py", NETLIST, {"device": "XMNONE", "param": "W", "value": 2.5}),
    ("netlist_resize.py", NETLIST, {"device": "XMOUT", "param": "W", "value": 2.0}),
    ("netlist_resize.py", NETLIST, {"device": "XMOUT", "param": "AD", "value": 2.0}),
])
def test_a_netlist_patch_whose_site_is_gone_refuses_and_writes_nothing(tmp_path, name, text, args):
    f = tmp_path / "n.spice"
    f.write_text(text)
    mod = F.module(F.FAULTS_DIR / name)
    with pytest.raises(mod.FaultNotFound):
        mod.apply(f, **args)
    assert f.read_text() == text


# ------------------------------------------------------------------------------------- GDS patches
def _gds(tmp_path: Path, shapes: dict[str, list[tuple[int, int, int, int]]], labels: dict[str, tuple]) -> Path:
    """A one-cell GDS: boxes per layer (dbu), labels {text: (layer, x, y)}."""
    from joltkit.layout import new_layout, write_gds
    from joltkit.pdk import sky130
    ly = new_layout()
    top = ly.create_cell("t")
    for layer, boxes in shapes.items():
        for b in boxes:
            top.shapes(ly.layer(*sky130.layer(layer))).insert(db.Box(*b))
    for text, (layer, x, y) in labels.items():
        top.shapes(ly.layer(*sky130.layer(f"{layer}_label"))).insert(db.Text(text, db.Trans(x, y)))
    return write_gds(ly, top, tmp_path / "t.gds")


def _boxes(gds: Path, layer: str) -> list[db.Box]:
    from joltkit.pdk import sky130
    ly = db.Layout()
    ly.read(str(gds))
    return sorted((s.bbox() for s in ly.top_cells()[0].shapes(ly.layer(*sky130.layer(layer))).each()),
                  key=lambda b: (b.left, b.bottom))


TWO_STRAPS = {"met3": [(0, 0, 400, 5000), (700, 0, 1100, 5000)]}


def test_spacing_bump_leaves_one_grid_step_under_the_rule(tmp_path):
    gds = _gds(tmp_path, TWO_STRAPS, {"A": ("met3", 200, 4000), "B": ("met3", 900, 4000)})
    F.module(F.FAULTS_DIR / "gds_spacing.py").apply(gds, layer="met3", pin="A", side="right")
    bump = [b for b in _boxes(gds, "met3") if b.width() < 400]
    assert len(bump) == 1 and bump[0].left == 400 and 700 - bump[0].right == 295, bump


def test_bridge_joins_the_two_pins_and_open_splits_one(tmp_path):
    gds = _gds(tmp_path, TWO_STRAPS, {"A": ("met3", 200, 4000), "B": ("met3", 900, 4000)})
    F.module(F.FAULTS_DIR / "gds_bridge.py").apply(gds, layer="met3", a="A", b="B")
    from joltkit.pdk import sky130
    ly = db.Layout()
    ly.read(str(gds))
    assert db.Region(ly.top_cells()[0].shapes(ly.layer(*sky130.layer("met3")))).merged().count() == 1
    gds = _gds(tmp_path, TWO_STRAPS, {"A": ("met3", 200, 4000), "B": ("met3", 900, 4000)})
    F.module(F.FAULTS_DIR / "gds_open.py").apply(gds, layer="met3", pin="A", offset=-1.0)
    ly = db.Layout()
    ly.read(str(gds))
    assert db.Region(ly.top_cells()[0].shapes(ly.layer(*sky130.layer("met3")))).merged().count() == 3


@pytest.mark.parametrize("name, args", [
    ("gds_spacing.py", {"layer": "met3", "pin": "C", "side": "right"}),     # no such label
    ("gds_spacing.py", {"layer": "met3", "pin": "B", "side": "right"}),     # nothing to the right
    ("gds_bridge.py", {"layer": "met3", "a": "A", "b": "C"}),
    ("gds_open.py", {"layer": "met3", "pin": "A", "offset": 9.0}),          # past the strap's end
    ("gds_open.py", {"layer": "met2", "pin": "A", "offset": -1.0}),         # no met2 label
    ("gds_ring_open.py", {"side": "left"}),                                 # no tap ring
])
def test_a_gds_patch_whose_site_is_gone_refuses_and_writes_nothing(tmp_path, name, args):
    gds = _gds(tmp_path, TWO_STRAPS, {"A": ("met3", 200, 4000), "B": ("met3", 900, 4000)})
    before = gds.read_bytes()
    mod = F.module(F.FAULTS_DIR / name)
    with pytest.raises(mod.FaultNotFound):
        mod.apply(gds, **args)
    assert gds.read_bytes() == before
