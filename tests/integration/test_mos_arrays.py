"""Mirrors and differential pairs: gallery cells clean, centroids of the drawn gates coincide, dummies at
the row ends, and planted faults on a mirror caught by the check meant for each."""
import pytest

from joltkit.gallery import GALLERY
from joltkit.primitives import BUILDERS, current_mirror, diff_pair
from joltkit.primitives.mos_array import DUMMY
from joltkit.verify import mutate
from joltkit.verify.drc_klayout import run_klayout_drc
from joltkit.verify.layout_checks import check_guard_rings
from joltkit.verify.lvs import run_lvs, run_netgen
from joltkit.verify.magic import extract
from joltkit.verify.signoff import signoff_cell

pytestmark = pytest.mark.tools
ARRAYS = [e for e in GALLERY if e["builder"] in ("current_mirror", "diff_pair")]


@pytest.mark.parametrize("entry", ARRAYS, ids=[f"{e['builder']}-{e['size']}" for e in ARRAYS])
def test_gallery_array(entry, build):
    prim = BUILDERS[entry["builder"]](**entry["params"])
    units = prim.params["unit_gates"]
    groups = {g for g, *_ in units if g != DUMMY}
    cents = {}
    for g in groups:
        pts = [(x, y) for gg, _, _, x, y in units if gg == g]
        cents[g] = (sum(p[0] for p in pts) / len(pts), sum(p[1] for p in pts) / len(pts))
    ref = next(iter(cents.values()))
    for g, c in cents.items():  # drawn gate centroids coincide within the 5 nm grid
        assert abs(c[0] - ref[0]) <= 0.005 and abs(c[1] - ref[1]) <= 0.005, (g, c, ref)
    nd = entry["params"]["n_dummy"]
    for row in {r for _, r, *_ in units}:
        mine = sorted((x, g) for g, r, _, x, _ in units if r == row)
        assert [g for _, g in mine[:nd]] == [DUMMY] * nd and [g for _, g in mine[-nd:]] == [DUMMY] * nd
        assert DUMMY not in [g for _, g in mine[nd:-nd]]
    rec = signoff_cell(prim, build / "primitives")
    assert (rec["klayout_drc"], rec["magic_drc"], rec["lvs"], rec["guard_rings"]) == (0, 0, "match", "ok"), rec


def _mirror():
    return current_mirror("nfet", 2.0, 2.0, (1, 2), 1, 1, 1)


def test_mirror_fault_missized_in_layout(build):
    good = _mirror()
    wide = current_mirror("nfet", 2.5, 2.0, (1, 2), 1, 1, 1)  # layout drawn at w=2.5, schematic w=2
    gds, _ = wide.write(build / "m_d")
    _, ref = good.write(build / "m_ref")
    lay = extract(gds, wide.name, build / "m_d")
    text = lay.read_text().replace(wide.name, good.name)
    lay.write_text(text)
    lvs = run_netgen(lay, ref, good.name, build / "m_d")
    assert lvs.match_unique and lvs.property_errors and lvs.verdict == "property errors"


def test_mirror_fault_short(build):
    p = _mirror()
    a, b = mutate.pin_box(p.cell, "met3", "REF"), mutate.pin_box(p.cell, "met3", "OUT")
    p.cell.shapes(p.layout.layer(70, 20)).insert(type(a)(min(a.left, b.left), a.bottom, max(a.right, b.right),
                                                         a.bottom + 400))
    gds, spice = p.write(build / "m_b")
    lvs = run_lvs(gds, p.name, spice, build / "m_b")
    assert not lvs.clean


def test_mirror_fault_open(build):
    p = _mirror()
    s = mutate.pin_box(p.cell, "met3", "OUT")
    mutate.cut_gap(p.cell, "met3", s, s.center().x, gap=2 * s.width())  # sever the OUT pin from its bus
    gds, spice = p.write(build / "m_c")
    lvs = run_lvs(gds, p.name, spice, build / "m_c")
    assert not lvs.clean


def test_mirror_fault_spacing(build):
    p = _mirror()
    a, b = mutate.pin_box(p.cell, "met3", "REF"), mutate.pin_box(p.cell, "met3", "OUT")
    # a met3 stub from the OUT bus to 0.1 um from the REF bus (met3.2 asks 0.3 um)
    lo, hi = sorted((a, b), key=lambda x: x.left)
    stub = type(a)(lo.right + 100, b.bottom, hi.left, b.bottom + 300) if hi is b else \
        type(a)(lo.right, b.bottom, hi.left - 100, b.bottom + 300)
    p.cell.shapes(p.layout.layer(70, 20)).insert(stub)
    gds, _ = p.write(build / "m_a")
    kl = run_klayout_drc(gds, p.name, build / "m_a")
    assert kl.per_rule.get("m3.2", 0) >= 1, kl.per_rule


def test_mirror_fault_ring_removed(build):
    p = _mirror()
    mutate.delete_layer(p.cell, "tap")
    ring = check_guard_rings(p.cell)
    assert ring.nmos_outside >= 1


@pytest.mark.parametrize("units, rows", [(2, 2), (4, 2), (8, 4)])
def test_diff_pair_drains_symmetric(units, rows):
    """Equal met2 length and via count on DA and DB (and on GA and GB)."""
    st = diff_pair("nfet", 8.0, 1.0, units, rows, 1).params["routing"]
    assert st["DA"] == st["DB"] and st["DA"]["vias"] == units
    assert st["GA"]["vias"] == st["GB"]["vias"] == units


def test_same_sources_same_gds_bytes(tmp_path, monkeypatch):
    """Two builds from scratch (fresh Magic device runs each) give byte-identical GDS and netlists."""
    outs = []
    for k in (1, 2):
        monkeypatch.setenv("JOLTKIT_BUILD", str(tmp_path / f"b{k}"))
        gds, spice = diff_pair("pfet", 4.0, 1.0, 2, 2, 1).write(tmp_path / f"out{k}")
        outs.append((gds.read_bytes(), spice.read_text()))
    assert outs[0] == outs[1]
