"""The planted fault tests/faults/res_head_licon_open.py (a deliberate test bug: it deletes the only licon
joining one res_xhigh_po head to li1, the fault campaign's survivor m0014_via_delete at seed 20261218) on the
gallery cell jk_res_w0p35_l5_s2-2_p1_d1, run through the sign-off checks (joltkit.verify.signoff.check_layout:
KLayout and Magic DRC, Magic extraction + netgen LVS, device units, rings) and held against UNMET.yaml.

While UNMET.yaml lists the not-built item fault/res_head_licon_open, the mutant must pass every check (the
list says no check catches it, and that must stay true); once the entry has left the list, some check must
fail on the mutant. So the entry can only leave the list together with a check that catches the open.
"""
import importlib.util
import json
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as db
import pytest

from joltkit.gallery import GALLERY
from joltkit.primitives import BUILDERS
from joltkit.spec import unmet
from joltkit.verify import mutate
from joltkit.verify.signoff import check_layout, layout_findings

pytestmark = pytest.mark.tools

SCRIPT = Path(__file__).resolve().parents[1] / "faults" / "res_head_licon_open.py"
CELL = "jk_res_w0p35_l5_s2-2_p1_d1"
PARAMS = {"width": 0.35, "length": 5.0, "series": [2, 2]}
ROW = "res_head_licon_open"
LICON = (66, 44)


def _script():
    spec = importlib.util.spec_from_file_location("res_head_licon_open", SCRIPT)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def _listed() -> list:
    # unmet.UNMET read at call time (load()'s default is bound at import), so a run can point it elsewhere
    return [e for e in unmet.not_built(unmet.load(unmet.UNMET)) if e.view == "fault" and e.row == ROW]


def _layer_counts(gds: Path) -> dict[tuple[int, int], int]:
    ly = db.Layout()
    ly.read(str(gds))
    cell = ly.cell(CELL)
    return {(i.layer, i.datatype): cell.shapes(li).size() for li, i in
            ((li, ly.get_info(li)) for li in ly.layer_indexes())}


def _net_count(gds: Path) -> int:
    ly = db.Layout()
    ly.read(str(gds))
    return mutate.net_count(ly.cell(CELL))


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """The cell written undamaged and with the fault applied by the script (as a command), both checked."""
    root = tmp_path_factory.mktemp("res_head_licon_open")
    entry = [e for e in GALLERY if e["builder"] == "res_array" and e["params"] == PARAMS]
    assert len(entry) == 1, f"gallery entry res_array {PARAMS} not found: the campaign's cell moved"
    prim = BUILDERS["res_array"](**entry[0]["params"])
    assert prim.name == CELL
    good_gds, good_spice = prim.write(root / "good")
    bad_gds, bad_spice = root / "bad" / f"{CELL}.gds", root / "bad" / f"{CELL}.spice"
    r = subprocess.run([sys.executable, str(SCRIPT), str(good_gds), str(bad_gds), CELL],
                       capture_output=True, text=True, timeout=120)
    assert r.returncode == 0, r.stderr
    bad_spice.write_text(good_spice.read_text())
    with ThreadPoolExecutor(2) as pool:
        good = pool.submit(check_layout, good_gds, CELL, good_spice, root / "good" / "check", drc_threads=1)
        bad = pool.submit(check_layout, bad_gds, CELL, bad_spice, root / "bad" / "check", drc_threads=1)
        good, bad = good.result(), bad.result()
    return {"root": root, "good_gds": good_gds, "bad_gds": bad_gds, "good": good, "bad": bad,
            "script_out": r.stdout}


def test_script_cuts_one_head_licon(runs):
    before, after = _layer_counts(runs["good_gds"]), _layer_counts(runs["bad_gds"])
    assert after[LICON] == before[LICON] - 1, (before[LICON], after[LICON])
    assert {k: v for k, v in after.items() if k != LICON} == {k: v for k, v in before.items() if k != LICON}
    # the cut is a real open: KLayout's conductor connectivity (which honours the drawn licon) gains a net
    assert (_net_count(runs["good_gds"]), _net_count(runs["bad_gds"])) == (7, 8)
    assert "(0.32,-4.5;0.51,-2.5)" in runs["script_out"], runs["script_out"]


def test_script_fails_loudly_when_the_licon_is_absent(runs, tmp_path):
    out = tmp_path / "again.gds"
    r = subprocess.run([sys.executable, str(SCRIPT), str(runs["bad_gds"]), str(out), CELL],
                       capture_output=True, text=True, timeout=120)
    assert r.returncode != 0 and not out.exists(), (r.returncode, r.stdout)
    assert "expected exactly one licon" in r.stderr and "unit 3" in r.stderr, r.stderr


def test_undamaged_cell_clean(runs):
    assert layout_findings(runs["good"]) == {}, runs["good"]


def test_mutant_held_against_unmet(runs):
    bad = runs["bad"]
    said = {k: bad[k] for k in ("klayout_drc", "magic_drc", "lvs", "lvs_match_unique", "device_units", "guard_rings")}
    findings = layout_findings(bad)
    if _listed():
        print(f"\nUNMET.yaml lists fault/{ROW}: the mutant passes every sign-off check, as listed: {json.dumps(said)}")
        assert findings == {}, (f"a check now catches fault/{ROW} ({findings}): build its test into the check's "
                                f"own suite and remove the entry from UNMET.yaml")
    else:
        assert findings, (f"UNMET.yaml holds no not-built entry fault/{ROW}, yet no sign-off check catches the "
                          f"deleted res_xhigh_po head licon: {json.dumps(said)}")
