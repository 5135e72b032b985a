"""Every layout gate with a case just inside and one just past its limit, each failing case failing for its
named reason (no tools: tool reports are read from tests/fixtures/, netgen is a fake that hands over a
fixture, ring and finger cells are drawn here with klayout.db).

- DRC counts (KLayout full deck, Magic drc(full)): 0 passes, 1 fails naming the engine, from the reports
  of one met1 gap at the rule and one grid step under it (tests/integration/test_layout_gates_tools.py
  draws the same cells on the real tools).
- LVS verdicts through run_netgen's real parse: match; match with a property error; match with a pin
  mismatch; no match; a missing report; a truncated report.
- guard rings (MOS, PNP, tap rings) and the device-unit (finger) check, one grid / one DBU past.
- area of both blocks: the spec's limit - 1 um2 passes, + 1 um2 fails, on the exact area_um2.
"""
from __future__ import annotations

import json
import stat
from pathlib import Path

import pytest

from joltkit import tools
from joltkit.layout import Box, new_layout, rect
from joltkit.pdk import sky130
from joltkit.verify.drc_klayout import parse_lyrdb
from joltkit.verify.finger_check import check_fingers
from joltkit.verify.layout_checks import check_guard_rings
from joltkit.verify.layout_checks_bjt import check_bjt_guard_ring
from joltkit.verify.layout_checks_taps import check_tap_rings
from joltkit.verify.lvs import parse_netgen_report, run_netgen
from joltkit.verify.magic import parse_magic_drc
from joltkit.verify.result import area_figure
from joltkit.verify.signoff import LAYOUT_CHECKS, exact_area_um2, layout_clean, layout_findings, layout_rows

TESTS = Path(__file__).resolve().parents[1]
FIXTURES = TESTS / "fixtures"
GRID = sky130.GRID_UM
DBU = sky130.DBU_UM
# a layout record with every check clean; each case changes one check
CLEAN = {"klayout_drc": 0, "klayout_drc_rules": {}, "magic_drc": 0, "magic_drc_rules": {}, "lvs": "match",
         "lvs_clean": True, "device_units": "ok", "guard_rings": "ok",
         "guard_rings_checked": {"checks": ["mos", "bjt", "taps"]}}


def test_clean_record_passes_every_gate():
    assert set(CLEAN) >= set(LAYOUT_CHECKS)
    assert layout_findings(CLEAN) == {} and layout_clean(CLEAN)
    assert all(r["pass"] for r in layout_rows(CLEAN))


# ----------------------------------------------------------------------------------------------- DRC

def _drc_gate(key: str, counts: dict[str, int]) -> tuple[dict, dict]:
    """(findings, layout row of `key`) of a clean record whose `key` engine reported `counts`."""
    rec = {**CLEAN, key: sum(counts.values()), f"{key}_rules": counts}
    row = next(r for r in layout_rows(rec) if r["id"] == key)
    return layout_findings(rec), row


@pytest.mark.parametrize("side", ["inside", "past"], ids=["drc-klayout-0-inside", "drc-klayout-1-past"])
def test_klayout_drc_count(side):
    """KLayout's report of the met1 gap at the rule (0 items) and one grid step under it (1 item, m1.2)."""
    counts, examples = parse_lyrdb(FIXTURES / "drc" / f"met1_gap_{side}.lyrdb")
    f, row = _drc_gate("klayout_drc", counts)
    if side == "inside":
        assert counts == {} and f == {} and row["pass"], (counts, f)
    else:
        assert counts == {"m1.2": 1} and sum(counts.values()) == 1, counts
        assert "edge-pair" in examples["m1.2"][0]
        assert list(f) == ["klayout_drc"] and f["klayout_drc"] == "1 errors {'m1.2': 1}", f
        assert not row["pass"] and row["worst"] == 1


@pytest.mark.parametrize("text, counts", [
    ("JK_DRC_RAWCOUNT 0\nJK_DRC_TOTAL 0\nJK_DONE\n", {}),
    ("JK_DRC_RAWCOUNT 1\nJK_DRC_RULE 1 Metal1 spacing < 0.14um (met1.2)\nJK_DRC_TOTAL 1\nJK_DONE\n", {"met1.2": 1}),
], ids=["drc-magic-0-inside", "drc-magic-1-past"])
def test_magic_drc_count(text, counts):
    """Magic's drc(full) output with no box and with exactly one box: 0 passes, 1 fails naming Magic."""
    parsed = parse_magic_drc(text)
    assert parsed == counts and sum(parsed.values()) == (1 if counts else 0)
    f, row = _drc_gate("magic_drc", parsed)
    if not counts:
        assert f == {} and row["pass"]
    else:
        assert list(f) == ["magic_drc"] and f["magic_drc"] == "1 errors {'met1.2': 1}", f
        assert not row["pass"] and row["worst"] == 1


@pytest.mark.parametrize("side, total", [("inside", 0), ("past", 2)],
                         ids=["drc-magic-met1-gap-inside", "drc-magic-met1-gap-past"])
def test_magic_drc_met1_gap_reports(side, total):
    """Magic on the met1 gap cells: 0 at the rule; one grid step under it Magic marks the one gap with two
    boxes (a strip along each facing edge), so it counts 2 where KLayout counts 1 edge pair."""
    counts = parse_magic_drc((FIXTURES / "drc" / f"met1_gap_{side}.magic.txt").read_text())
    assert sum(counts.values()) == total and (counts == {"met1.2": 2} if total else counts == {})
    f, _ = _drc_gate("magic_drc", counts)
    assert (f == {}) if side == "inside" else (list(f) == ["magic_drc"] and "met1.2" in f["magic_drc"])


def test_drc_count_missing_is_not_run():
    rec = {k: v for k, v in CLEAN.items() if k != "magic_drc"}
    assert layout_findings(rec) == {"magic_drc": "not run"}


# ----------------------------------------------------------------------------------------------- LVS

# a stand-in netgen: copies $FAKE_REPORT to the report path netgen is given last (writes none when unset)
FAKE_NETGEN = r"""#!/bin/sh
last=""
for a in "$@"; do last="$a"; done
if [ -n "$FAKE_REPORT" ]; then /bin/cat "$FAKE_REPORT" > "$last"; fi
echo "fake netgen"
exit 0
"""
PFET = "jk_pfet_ring_w5_l1_nf2"  # the cell of the gallery's netgen reports
PFET_PINS = ".subckt jk_pfet_ring_w5_l1_nf2 D G S B\n.ends\n"


@pytest.fixture
def fake_netgen(tmp_path, monkeypatch):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    exe = bin_dir / "netgen"
    exe.write_text(FAKE_NETGEN)
    exe.chmod(exe.stat().st_mode | stat.S_IXUSR)
    (tmp_path / "pdk" / "sky130A").mkdir(parents=True)
    monkeypatch.setenv("PATH", str(bin_dir))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    monkeypatch.delenv("FAKE_REPORT", raising=False)
    assert Path(tools.shutil.which("netgen")) == exe
    return tmp_path


def _netgen(work: Path, report: Path | None, top: str, lay_text: str, ref_text: str, monkeypatch):
    """run_netgen on netlists of `lay_text` / `ref_text`, the fake netgen handing over `report`."""
    if report is not None:
        monkeypatch.setenv("FAKE_REPORT", str(report))
    lay, ref = work / "lay.spice", work / "ref.spice"
    lay.write_text(lay_text)
    ref.write_text(ref_text)
    return run_netgen(lay, ref, top, work / "lvs")


CASES_LVS = TESTS / "cases" / "lvs"
PIN_LAY = (CASES_LVS / "pin_case_layout.spice").read_text()


# (fixture, top, layout netlist, reference netlist, verdict, match_unique, property_errors, pin_mismatch)
LVS = [
    ("match.log", PFET, PFET_PINS, PFET_PINS, "match", True, False, False),
    ("property_error.log", PFET, PFET_PINS, PFET_PINS, "property errors", True, True, False),
    ("pin_extra.log", "jk_pin_case", PIN_LAY, (CASES_LVS / "pin_case_ref_extra.spice").read_text(),
     "pin mismatch", True, False, True),
    ("pin_renamed.log", "jk_pin_case", PIN_LAY, (CASES_LVS / "pin_case_ref_renamed.spice").read_text(),
     "pin mismatch", True, False, True),
    ("short.log", PFET, PFET_PINS, PFET_PINS, "mismatch", False, False, True),
    ("open.log", PFET, PFET_PINS, PFET_PINS, "mismatch", False, False, True),
]


@pytest.mark.parametrize("fixture, top, lay, ref, verdict, unique, prop, pins", LVS,
                         ids=["lvs-match", "lvs-property-error", "lvs-pin-mismatch-extra",
                              "lvs-pin-mismatch-renamed", "lvs-no-match-short", "lvs-no-match-open"])
def test_lvs_verdict(fake_netgen, monkeypatch, fixture, top, lay, ref, verdict, unique, prop, pins):
    lvs = _netgen(fake_netgen, FIXTURES / "lvs" / fixture, top, lay, ref, monkeypatch)
    assert (lvs.match_unique, lvs.property_errors, lvs.pin_mismatch) == (unique, prop, pins), lvs.messages
    assert lvs.verdict == verdict
    f = layout_findings({**CLEAN, "lvs": lvs.verdict, "lvs_clean": lvs.clean})
    row = next(r for r in layout_rows({**CLEAN, "lvs": lvs.verdict, "lvs_clean": lvs.clean}) if r["id"] == "lvs")
    if verdict == "match":
        assert lvs.clean and f == {} and row["pass"]
    else:
        assert not lvs.clean and f == {"lvs": verdict} and not row["pass"] and row["worst"] == verdict


@pytest.mark.parametrize("fixture", ["pin_extra.log", "pin_renamed.log"],
                         ids=["lvs-pin-mismatch-extra-report", "lvs-pin-mismatch-renamed-report"])
def test_pin_mismatch_is_in_netgens_report(fixture):
    """The pin fixtures fail on netgen's report alone (run_netgen's own comparison of the pin names is a
    second check): a unique netlist match, then the top cell's pins fail."""
    f = parse_netgen_report((FIXTURES / "lvs" / fixture).read_text(), "jk_pin_case")
    assert f["has_final"] and f["match_unique"] and f["pin_mismatch"] and not f["property_errors"]
    assert "Final result: Top level cell failed pin matching." in f["messages"]


def test_lvs_report_missing(fake_netgen, monkeypatch):
    with pytest.raises(tools.ToolError, match="netgen: wrote no LVS report") as info:
        _netgen(fake_netgen, None, PFET, PFET_PINS, PFET_PINS, monkeypatch)
    assert info.value.log is not None and Path(info.value.log).is_file()


def test_lvs_report_truncated(fake_netgen, monkeypatch):
    """match.log cut just before its "Final result" line (a netgen killed while writing)."""
    text = (FIXTURES / "lvs" / "match.log").read_text()
    cut = fake_netgen / "truncated.log"
    cut.write_text(text[:text.index("Final result:")])
    assert "Netlists match uniquely." in cut.read_text()
    with pytest.raises(tools.ToolError, match="LVS report has no 'Final result' line") as info:
        _netgen(fake_netgen, cut, PFET, PFET_PINS, PFET_PINS, monkeypatch)
    assert info.value.log == fake_netgen / "lvs" / f"{PFET}.lvs.log"


# ----------------------------------------------------------------------------------------- guard rings

RING_W = sky130.RULES["tap.ring_width"]


def _ring(cell, layers: tuple[str, ...], box: Box, gap: float = 0.0) -> None:
    """A rectangular ring of RING_W stripes on `layers`; `gap` > 0 cuts that much out of its right stripe."""
    x1, y1, x2, y2 = box
    for layer in layers:
        rect(cell, layer, Box(x1, y1, x2, y1 + RING_W))
        rect(cell, layer, Box(x1, y2 - RING_W, x2, y2))
        rect(cell, layer, Box(x1, y1, x1 + RING_W, y2))
        if gap:
            ym = round((y1 + y2) / 2, 3)
            rect(cell, layer, Box(x2 - RING_W, y1, x2, ym))
            rect(cell, layer, Box(x2 - RING_W, round(ym + gap, 3), x2, y2))
        else:
            rect(cell, layer, Box(x2 - RING_W, y1, x2, y2))


RING = Box(0, 0, 4, 3)
INNER_RIGHT = RING.x2 - RING_W  # the ring's inner edge on the right


def _mos_cell(mos: str, gap: float = 0.0, diff_x2: float = 3.0):
    """A MOS (diffusion crossed by poly) in its guard ring: nfet in a P+ ring, pfet in an N+ ring in N-well."""
    ly = new_layout()
    c = ly.create_cell(f"jk_{mos}_ring")
    implant = "nsdm" if mos == "nfet" else "psdm"
    ring_implant = "psdm" if mos == "nfet" else "nsdm"
    rect(c, "diff", Box(1, 1, diff_x2, 2))
    rect(c, implant, Box(0.9, 0.9, diff_x2, 2.1))
    rect(c, "poly", Box(1.8, 0.7, 2.2, 2.3))
    if mos == "pfet":
        rect(c, "nwell", Box(-0.5, -0.5, 4.5, 3.5))
    _ring(c, ("tap", ring_implant), RING, gap)
    return ly, c


MOS_CASES = [(m, c) for m in ("nfet", "pfet")
             for c in ("closed-inside", "gap-past", "diff-at-ring-inside", "diff-into-ring-past")]


@pytest.mark.parametrize("mos, case", MOS_CASES, ids=[f"ring-{m}-{c}" for m, c in MOS_CASES])
def test_mos_guard_ring(mos, case):
    """The rule: every MOS diffusion lies in the hole of a closed tap ring of its kind. A ring with a gap of
    one grid step has no hole; a diffusion that reaches one grid step into the ring is not inside it (a
    diffusion up to the ring's inner edge is)."""
    gap = GRID if case == "gap-past" else 0.0
    diff_x2 = {"diff-at-ring-inside": INNER_RIGHT, "diff-into-ring-past": round(INNER_RIGHT + GRID, 3)}.get(case, 3.0)
    ly, c = _mos_cell(mos, gap, diff_x2)
    r = check_guard_rings(c)
    kind = "NMOS" if mos == "nfet" else "PMOS"
    if case.endswith("inside"):
        assert r.clean and r.locations == [], r.locations
    else:
        assert not r.clean and r.locations == [f"{kind} at (1,1;{diff_x2:g},2)"], r.locations
        rec = {**CLEAN, "guard_rings": "; ".join(r.locations)}
        assert layout_findings(rec) == {"guard_rings": f"{kind} at (1,1;{diff_x2:g},2)"}


@pytest.mark.parametrize("gap", [0.0, GRID], ids=["tap-ring-closed-inside", "tap-ring-gap-past"])
def test_tap_ring(gap):
    """The rule: a tap is a bar or a closed ring; a ring opened by one grid step is neither, named with its
    bounding box."""
    ly = new_layout()
    c = ly.create_cell("jk_lone_ring")
    _ring(c, ("tap", "psdm"), RING, gap)
    t = check_tap_rings(c)
    if not gap:
        assert t.clean and t.taps == 1
    else:
        assert not t.clean and t.locations == ["open tap ring (neither a bar nor closed) at (0,0;4,3)"]


def _grid_of_rings(notch: float = 0.0, bar_cut: float = 0.0):
    """Two tap rings sharing their middle side (a 7 x 3 um outline, two 3.05 x 2.4 um openings, 0.3 um
    sides), as the PNP array's collector rings are drawn; `notch`: how deep a 1 um stretch of the bottom side
    is cut from outside (0.3: through); `bar_cut`: how much of a 1 um stretch of the shared side is cut."""
    import klayout.db as db
    u = round(1 / sky130.DBU_UM)
    ly = new_layout()
    c = ly.create_cell("jk_ring_grid")
    r = db.Region(db.Box(0, 0, 7 * u, 3 * u))
    r -= db.Region(db.Box(round(0.3 * u), round(0.3 * u), round(3.35 * u), round(2.7 * u)))
    r -= db.Region(db.Box(round(3.65 * u), round(0.3 * u), round(6.7 * u), round(2.7 * u)))
    if notch:
        r -= db.Region(db.Box(u, -1, 2 * u, round(notch * u)))
    if bar_cut:
        r -= db.Region(db.Box(round(3.35 * u), u, round((3.35 + bar_cut) * u), 2 * u))
    c.shapes(ly.layer(*sky130.layer("tap"))).insert(r)
    return ly, c


@pytest.mark.parametrize("case, notch, bar_cut, why", [
    ("grid-closed-inside", 0.0, 0.0, None),
    ("grid-outline-notch-past", GRID, 0.0, "rings whose outline is no rectangle"),
    ("grid-outer-side-opened", 0.3, 0.0, "rings whose outline is no rectangle"),
    ("grid-shared-side-notch-past", 0.0, GRID, "rings with an opening that is no rectangle"),
    ("grid-shared-side-opened", 0.0, 0.3, "rings with an opening that is no rectangle"),  # the openings join
])
def test_tap_grid_of_rings(case, notch, bar_cut, why):
    """A grid of rings is closed rings only with a rectangle outline and rectangle openings: one grid step
    of notch in either is an open ring, named; an outer side opened through leaves the other opening (the
    hole-count rule alone passed it)."""
    ly, c = _grid_of_rings(notch, bar_cut)  # the layout held while its cell is checked
    t = check_tap_rings(c)
    if why is None:
        assert t.clean and t.taps == 1, t.locations
    else:
        assert not t.clean and t.locations == [f"open tap ring ({why}) at (0,0;7,3)"], t.locations


def _pnp_cell(gap: float = 0.0, licons: int = 1, second_x: float = 2.2):
    """Two PNP emitters (P+ diffusion in N-well islands, no poly) in one P+ tap ring carrying `licons`
    contacts; the second emitter at x = `second_x`."""
    ly = new_layout()
    c = ly.create_cell("jk_pnp_ring")
    for x in (0.8, second_x):
        rect(c, "nwell", Box(x - 0.3, 0.8, x + 1.0, 2.2))
        rect(c, "diff", Box(x, 1.1, x + 0.7, 1.9))
        rect(c, "psdm", Box(x - 0.1, 1.0, x + 0.8, 2.0))
    _ring(c, ("tap", "psdm"), RING, gap)
    size = sky130.CUTS["licon"].size
    for k in range(licons):
        x = round(1.0 + k * 0.5, 3)
        rect(c, "licon", Box(x, 0.06, round(x + size, 3), round(0.06 + size, 3)))
    return ly, c


@pytest.mark.parametrize("case", ["closed-contacted-inside", "gap-past", "no-licon-past"],
                         ids=["pnp-ring-closed-inside", "pnp-ring-gap-past", "pnp-ring-no-licon-past"])
def test_pnp_guard_ring(case):
    """The rule: all PNP emitters share one closed P+ ring that carries licon. One grid step of gap, or a
    ring with no contact, leaves both emitters outside, each named."""
    ly, c = _pnp_cell(gap=GRID if case == "gap-past" else 0.0, licons=0 if case == "no-licon-past" else 1)
    r = check_bjt_guard_ring(c)
    assert r.emitters == 2
    if case.endswith("inside"):
        assert r.clean and r.locations == []
    else:
        assert not r.clean and r.outside == 2
        assert r.locations == [f"PNP emitter at ({x:g},1.1;{x + 0.7:g},1.9) outside the ring that holds the others"
                               for x in (0.8, 2.2)]


# ------------------------------------------------------------------------------------- device units

def _finger_netlists(tmp_path: Path, lay: str, ref: str) -> tuple[Path, Path]:
    """A layout (Magic-extracted style) and a reference netlist of one 5 V pfet each, instance args given."""
    out = []
    for tag, args in (("lay", lay), ("ref", ref)):
        p = tmp_path / f"{tag}.spice"
        p.write_text(f".subckt jk_units D G S B\nX0 D G S B sky130_fd_pr__pfet_g5v0d10v5 {args}\n.ends\n")
        out.append(p)
    return out[0], out[1]


W_PAST = f"{5 + DBU:.3f}"  # one database unit wider than 5 um: the smallest step a layout can draw
L_PAST = f"{1 + DBU:.3f}"


@pytest.mark.parametrize("lay, ref, diff", [
    ("w=5 l=1 nf=2", "w=5 l=1 nf=2", []),
    (f"w={W_PAST} l=1 nf=1", "w=5 l=1 nf=1",
     [f"sky130_fd_pr__pfet_g5v0d10v5 L=1.0 W=5.0: layout 0 units, reference 1",
      f"sky130_fd_pr__pfet_g5v0d10v5 L=1.0 W={float(W_PAST)}: layout 1 units, reference 0"]),
    (f"w=5 l={L_PAST} nf=1", "w=5 l=1 nf=1",
     [f"sky130_fd_pr__pfet_g5v0d10v5 L=1.0 W=5.0: layout 0 units, reference 1",
      f"sky130_fd_pr__pfet_g5v0d10v5 L={float(L_PAST)} W=5.0: layout 1 units, reference 0"]),
    ("w=5 l=1 m=1", "w=5 l=1 m=2", ["sky130_fd_pr__pfet_g5v0d10v5 L=1.0 W=5.0: layout 1 units, reference 2"]),
    ("w=5 l=1 mult=3", "w=5 l=1 mult=2", ["sky130_fd_pr__pfet_g5v0d10v5 L=1.0 W=5.0: layout 3 units, reference 2"]),
    ("w=10 l=1 nf=2", "w=10 l=1 nf=1",
     ["sky130_fd_pr__pfet_g5v0d10v5 L=1.0 W=10.0: layout 0 units, reference 1",
      "sky130_fd_pr__pfet_g5v0d10v5 L=1.0 W=5.0: layout 2 units, reference 0"]),
], ids=["units-equal-inside", "units-width-1dbu-past", "units-length-1dbu-past", "units-m-1-past",
        "units-mult-1-past", "units-finger-split-past"])
def test_device_units(tmp_path, lay, ref, diff):
    """The rule: per model, L and finger W, the layout draws as many units (m * mult * nf fingers) as the
    reference asks. One database unit of width or length, or one unit more or less, fails naming the device
    size and both counts."""
    chk = check_fingers(*_finger_netlists(tmp_path, lay, ref), "jk_units")
    assert chk.differences == diff
    f = layout_findings({**CLEAN, "device_units": "ok" if chk.clean else "; ".join(chk.differences)})
    if diff:
        assert f == {"device_units": "; ".join(diff)}
        row = next(r for r in layout_rows({**CLEAN, "device_units": "; ".join(diff)}) if r["id"] == "device_units")
        assert not row["pass"] and row["worst"] == len(diff)
    else:
        assert chk.clean and f == {}


# ----------------------------------------------------------------------------------------------- area

def test_exact_area_from_dbu_box():
    """area_um2 comes from the integer DBU box: a box one grid step wider than 300 x 400 um is 2 um2 over
    120000 um2, where the display value rounded to 5 decimals of mm2 shows 0.12 (10 um2 steps)."""
    ly = new_layout()
    c = ly.create_cell("jk_area")
    rect(c, "met1", Box(0, 0, round(300 + GRID, 3), 400))
    assert exact_area_um2(c) == 120002.0
    assert round(exact_area_um2(c) * 1e-6, 5) == 0.12
    ly.dbu = 0.0015
    with pytest.raises(ValueError, match="database unit 0.0015 um"):
        exact_area_um2(c)


def test_area_figure_needs_the_exact_area():
    assert area_figure({"area_mm2": 0.05, "size_um": [1, 2]})[0] is None
    assert "no exact area (area_um2)" in area_figure({"area_mm2": 0.05})[1]
    assert area_figure({"area_um2": 50000.0, "area_mm2": 0.05})[0] == 0.05


def _limit_mm2(block: str) -> float:
    from joltkit.spec import table
    return table.load(TESTS.parent / "blocks" / block / "spec.yaml").row("area").limits["max"]


def _area_record(limit_mm2: float, delta_um2: float) -> dict:
    """A layout record whose exact area is the limit + delta_um2, with the rounded display value beside it
    (which stays on the limit for +-1 um2: the gate must not read it)."""
    a = limit_mm2 * 1e6 + delta_um2
    rec = {"area_um2": a, "area_mm2": round(a * 1e-6, 5), "size_um": [a / 400.0, 400.0],
           "bbox_um": [a / 400.0, 400.0], "netlist_sha256": "0" * 64}
    assert rec["area_mm2"] == round(limit_mm2, 5)
    return rec


SIDES = [(-1.0, "inside"), (1.0, "past")]


@pytest.mark.parametrize("delta, side", SIDES, ids=["area-ldo-max-inside", "area-ldo-max-past"])
def test_area_ldo(tmp_path, delta, side):
    """Through blocks.ldo.check.layout_figures (the signoff.json of the same netlist) -> evaluate."""
    from blocks.ldo import check as C
    from joltkit import records
    from joltkit.spec import table
    lim = _limit_mm2("ldo")
    rec = _area_record(lim, delta)
    rec[records.KEY] = rec.pop("netlist_sha256")
    path = tmp_path / "signoff.json"
    path.write_text(json.dumps(rec))
    figures, why = C.layout_figures(path, rec[records.KEY])
    assert why == ""
    row = next(r for r in C.evaluate(table.load(C.SPEC), figures) if r["id"] == "area")
    assert row["worst"] == pytest.approx((lim * 1e6 + delta) * 1e-6, rel=1e-12)
    assert "= " + f"{lim * 1e6 + delta:.10g} µm²" in row["where"]
    assert row["pass"] is (side == "inside")
    assert row["margin"] == pytest.approx(-delta * 1e-6, rel=1e-6)


@pytest.mark.parametrize("delta, side", SIDES, ids=["area-ldo-layout-flow-max-inside", "area-ldo-layout-flow-max-past"])
def test_area_ldo_layout_flow(delta, side):
    """blocks.ldo.layout's own verdict, against the spec's limit."""
    from blocks.ldo import layout as L
    lim = _limit_mm2("ldo")
    assert L.area_limit_mm2() == lim
    ok, text = L.area_check(_area_record(lim, delta))
    assert ok is (side == "inside")
    assert text.endswith(f"= {lim * 1e6 + delta:.10g} µm²") and ("FAIL" in text) is (side == "past"), text


@pytest.mark.parametrize("delta, side", SIDES, ids=["area-ldo-postlayout-max-inside", "area-ldo-postlayout-max-past"])
def test_area_ldo_postlayout(tmp_path, delta, side):
    from blocks.ldo import check as C
    from blocks.ldo import postlayout
    from joltkit.spec import table
    lim = _limit_mm2("ldo")
    path = tmp_path / "signoff.json"
    path.write_text(json.dumps(_area_record(lim, delta)))
    row = next(r for r in C.evaluate(table.load(C.SPEC), postlayout.with_area({}, path)) if r["id"] == "area")
    assert row["pass"] is (side == "inside") and "µm²" in row["where"]


def test_area_ldo_record_without_exact_area(tmp_path):
    """A record from before area_um2 existed is not judged on its rounded area_mm2: no value, named."""
    from blocks.ldo import check as C
    from joltkit import records
    from joltkit.spec import table
    path = tmp_path / "signoff.json"
    path.write_text(json.dumps({records.KEY: "x", "area_mm2": 0.1, "bbox_um": [250, 400]}))
    figures, why = C.layout_figures(path, "x")
    assert "area_um2" in why
    row = next(r for r in C.evaluate(table.load(C.SPEC), figures) if r["id"] == "area")
    assert not row["pass"] and "area_um2" in row["where"]


def _cp2x_extras(rec: dict) -> dict:
    """The cp2x area figure as __main__._area and datasheet._extra build it (check.main's own lines:
    test_area_cp2x_check_main)."""
    from blocks.cp2x import __main__ as M
    from blocks.cp2x import datasheet
    return {"__main__": M._area(rec), "datasheet": datasheet._extra(rec)}


@pytest.mark.parametrize("delta, side", SIDES, ids=["area-cp2x-max-inside", "area-cp2x-max-past"])
def test_area_cp2x(delta, side):
    """Through evaluate_row(row, [], extra=...) with the extra of __main__._area and datasheet._extra."""
    from blocks.cp2x import check
    row = check.load_spec().row("area")
    lim = _limit_mm2("cp2x")
    assert row.limits["max"] == lim
    rec = _area_record(lim, delta)
    for path, extra in _cp2x_extras(rec).items():
        r = check.evaluate_row(row, [], extra=extra)
        assert r["pass"] is (side == "inside"), (path, r)
        assert r["worst"] == pytest.approx((lim * 1e6 + delta) * 1e-6, rel=1e-12), path
        assert r["where"].endswith(f"= {lim * 1e6 + delta:.10g} µm²"), (path, r["where"])


@pytest.mark.parametrize("delta, side", SIDES, ids=["area-cp2x-check-main-max-inside", "area-cp2x-check-main-max-past"])
def test_area_cp2x_check_main(tmp_path, delta, side):
    """blocks.cp2x.check's command (its area lines: layout.json of the same netlist beside the records)."""
    from blocks.cp2x import check
    lim = _limit_mm2("cp2x")
    rec = _area_record(lim, delta)
    (tmp_path / "layout.json").write_text(json.dumps(rec))
    bench = tmp_path / "bench_short.json"
    bench.write_text(json.dumps({"records": [], "netlist_sha256": rec["netlist_sha256"], "form": "short"}))
    check.main([str(bench), "--out", str(tmp_path / "spec.json")])  # exit status: UNMET.yaml, not this row
    row = next(r for r in json.loads((tmp_path / "spec.json").read_text())["rows"] if r["parameter"] == "block area")
    assert row["pass"] is (side == "inside"), row
    assert row["where"] == f"layout bounding box {rec['size_um'][0]:.1f} x 400.0 µm = {lim * 1e6 + delta:.10g} µm² (layout.json)"


def test_a_new_unit_difference_behind_a_listed_one_disagrees():
    """A layout whose device-unit check is listed in UNMET.yaml with one difference gains a second: the
    reconciliation names the new one (a count would have hidden it); the listed one alone is as listed."""
    from joltkit.spec import unmet
    d1 = "sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1: layout 4 units, reference 5"
    d2 = "sky130_fd_pr__pfet_g5v0d10v5 L=2 W=16: layout 1 units, reference 0"
    listed = unmet.parse({"rows": [{"block": "ldo", "view": "layout", "row": "device_units", "required": "x",
                                    "limit": "clean", "runs": {"signoff": {"differences": [d1], "commit": "c",
                                                                           "date": "d"}}}]})
    for diffs, ok in (([d1], True), ([d1, d2], False), ([d2, d1], False)):
        rec = {**CLEAN, "device_units": "; ".join(diffs), "device_units_differences": diffs}
        rows = layout_rows(rec)
        assert next(r for r in rows if r["id"] == "device_units")["differences"] == diffs
        rc = unmet.reconcile(listed, "ldo", "layout", "signoff", rows)
        assert rc.ok == ok, rc.text()
        if not ok:
            assert f"new difference: {d2}" in rc.text()
