"""Layout gates on the real tools, one case just inside and one just past each limit.

- DRC: two met1 squares drawn at the met1 spacing rule (passes in both engines) and one grid step under it
  (fails in both, at the gate, naming each engine). KLayout's deck reports the one too-narrow gap as ONE
  edge pair (m1.2); Magic's drc(full) marks it with TWO error boxes, a strip along each of the two facing
  edges (met1.2), and the count joltkit records for Magic is its number of boxes: 2 for this one gap.
- LVS: netgen on the pin-mismatch inputs of tests/cases/lvs/ ("Netlists match uniquely", then the top
  cell's pins fail): verdict "pin mismatch"; the same layout netlist against itself: "match". The committed
  reports in tests/fixtures/lvs/ are what netgen writes for them.
"""
from __future__ import annotations

from pathlib import Path

import pytest

from joltkit.layout import Box, new_layout, rect, via_stack, write_gds
from joltkit.pdk import sky130
from joltkit.verify.drc_klayout import run_klayout_drc
from joltkit.verify.lvs import run_netgen
from joltkit.verify.magic import run_magic_drc
from joltkit.verify.signoff import layout_findings

pytestmark = pytest.mark.tools

TESTS = Path(__file__).resolve().parents[1]
SPACE = sky130.RULES["met1.space"]
GRID = sky130.GRID_UM
# a record with every layout check clean; each case sets one check (layout_findings needs them all)
CLEAN = {"klayout_drc": 0, "magic_drc": 0, "lvs": "match", "lvs_clean": True, "device_units": "ok",
         "guard_rings": "ok", "guard_rings_checked": {"checks": ["mos", "bjt", "taps"]}}


def met1_gap_gds(gap: float, folder: Path, name: str) -> Path:
    """Two 1 x 1 um met1 squares `gap` um apart side by side. Each is tied to met2 by a via stack on an arm
    away from the gap: the KLayout deck's floating-metal rule (m1.x) wants every met1 shape to touch a via,
    and arms outside the gap's height leave Magic's tiles along the two facing edges whole (a via inside a
    square would split them, and Magic would report one box per tile)."""
    pad = 2 * sky130.CUTS["via"].enc_below[1] + sky130.CUTS["via"].size  # via stack pad: cut + 2 x enclosure
    ly = new_layout()
    top = ly.create_cell(name)
    x2 = round(1 + gap, 3)
    rect(top, "met1", Box(0, 0, 1, 1))
    rect(top, "met1", Box(x2, 0, x2 + 1, 1))
    via_stack(top, "met1", "met2", Box(0, 1, pad, 1 + pad))                  # on top of the left square
    via_stack(top, "met1", "met2", Box(round(x2 + 1 - pad, 3), -pad, x2 + 1, 0))  # under the right one
    return write_gds(ly, top, folder / f"{name}.gds")


# (id, gap): at the rule, and one manufacturing-grid step under it
GAPS = [("inside", SPACE), ("past", round(SPACE - GRID, 3))]


@pytest.fixture(scope="module")
def drc_runs(tmp_path_factory):
    out = tmp_path_factory.mktemp("met1_gap")
    runs = {}
    for side, gap in GAPS:
        gds = met1_gap_gds(gap, out, f"jk_met1_gap_{side}")
        top = gds.stem
        runs[side] = (run_klayout_drc(gds, top, out / "drc"), run_magic_drc(gds, top, out / "drc"))
    return runs


@pytest.mark.parametrize("side", ["inside", "past"], ids=["drc-klayout-0-inside", "drc-klayout-1-past"])
def test_klayout_drc_met1_gap(drc_runs, side):
    kl = drc_runs[side][0]
    f = layout_findings({**CLEAN, "klayout_drc": kl.total, "klayout_drc_rules": kl.per_rule})
    if side == "inside":
        assert kl.total == 0 and kl.per_rule == {}, kl.per_rule
        assert f == {}, f
    else:
        assert kl.total == 1 and kl.per_rule == {"m1.2": 1}, kl.per_rule  # one edge pair for one gap
        assert list(f) == ["klayout_drc"] and f["klayout_drc"].startswith("1 errors") and "m1.2" in f["klayout_drc"]


@pytest.mark.parametrize("side", ["inside", "past"], ids=["drc-magic-0-inside", "drc-magic-2-past"])
def test_magic_drc_met1_gap(drc_runs, side):
    mg = drc_runs[side][1]
    f = layout_findings({**CLEAN, "magic_drc": mg.total, "magic_drc_rules": mg.per_rule})
    if side == "inside":
        assert mg.total == 0 and mg.per_rule == {}, mg.per_rule
        assert f == {}, f
    else:
        # Magic: one box along each of the two facing edges of the one gap
        assert mg.total == 2 and mg.per_rule == {"met1.2": 2}, mg.per_rule
        assert list(f) == ["magic_drc"] and f["magic_drc"].startswith("2 errors") and "met1.2" in f["magic_drc"]


@pytest.mark.parametrize("ref, fixture, verdict", [
    ("pin_case_layout.spice", None, "match"),
    ("pin_case_ref_extra.spice", "pin_extra.log", "pin mismatch"),
    ("pin_case_ref_renamed.spice", "pin_renamed.log", "pin mismatch"),
], ids=["lvs-match", "lvs-pin-mismatch-extra", "lvs-pin-mismatch-renamed"])
def test_netgen_pin_cases(tmp_path, ref, fixture, verdict):
    cases = TESTS / "cases" / "lvs"
    ref_path = tmp_path / ref  # a copy: netgen refuses to compare a file with itself
    ref_path.write_text((cases / ref).read_text())
    lvs = run_netgen(cases / "pin_case_layout.spice", ref_path, "jk_pin_case", tmp_path / "lvs")
    assert lvs.verdict == verdict, lvs.messages
    f = layout_findings({**CLEAN, "lvs": lvs.verdict, "lvs_clean": lvs.clean})
    if verdict == "match":
        assert lvs.clean and f == {}, f
    else:
        assert lvs.match_unique and lvs.pin_mismatch and not lvs.property_errors, lvs.messages
        assert f == {"lvs": "pin mismatch"}, f
        assert lvs.report.read_text() == (TESTS / "fixtures" / "lvs" / fixture).read_text()
