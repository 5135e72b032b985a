"""The fault campaign is a score printed with its seed, not a gate (joltkit/verify/campaign.py; no tools): its
command line ends with one score line naming the seed, after its survivors, each said to be listed in
UNMET.yaml as a fault or not; it exits 0 when every mutant ran, whatever the score, and 1 when a mutant ended
in an error or a baseline was not clean. The spec check's verdicts land in the records by the right reason
(apply_spec_verdicts). `make faults SEED=N` passes its seed (make -n: nothing runs)."""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from joltkit.spec import unmet
from joltkit.verify import campaign
from joltkit.verify import spec_faults as S

REPO = Path(__file__).resolve().parents[2]
REF = {"source": "gallery", "index": 0, "label": "res_array small"}
HEAD_CUT = ("licon at (0.32,-4.5;0.51,-2.5) deleted (poly to li1); 0 other licon join the same two shapes")
UNMET_DOC = {"rows": [
    {"block": "ldo", "status": "not built", "view": "fault", "row": "res_head_licon_open",
     "required": "CI: planted faults", "missing": "a resistor head licon deleted; no check sees it",
     "commit": "41b714d"},
    {"block": "cp2x", "status": "not built", "view": "views", "row": "lef_test", "required": "views: LEF",
     "missing": "no test reads back a block LEF", "commit": "a2cd4c1"}]}


def rec(i, status, kind="wl", cell="jk_res_w0p35_l5_s2-2_p1_d1", desc="XR1: L 5 -> 10", **more):
    r = {"id": f"m{i:04d}_{kind}", "kind": kind, "ref": REF, "cell": cell, "status": status, "description": desc,
         "caught_by": ["lvs"] if status == "caught" else [], "checks": {}, "details": {}, "seconds": 1.0}
    return r | more


def summary(records, seed=9, baseline_clean=True, skipped=0):
    return {"seed": seed, "mutants": records, "skipped": skipped, "seconds": 12.0, "table": [],
            "block_tables": {}, "baseline": [{"ref": REF, "cell": "jk_res_w0p35_l5_s2-2_p1_d1",
                                              "clean": baseline_clean}]}


REDUNDANT = "redundant cut: 3 other licon still join the same two shapes; conductor nets 7 before and after"
STUB = "dangling stub: conductor nets 4 -> 5, but all 8 device terminals and pin labels stay on the nets"


# ------------------------------------------------------------------------------------------- score line
def test_score_line_names_the_seed_and_counts():
    recs = [rec(i, "caught") for i in range(9)] + [
        rec(9, "harmless", "via_delete", reason=REDUNDANT), rec(10, "harmless", "via_delete", reason=REDUNDANT),
        rec(11, "finding", "via_delete", desc=HEAD_CUT)]
    assert campaign.score_line(summary(recs, seed=9)) == (
        "fault campaign seed 9: 9 of 10 non-harmless mutants caught (90.0 %); 2 harmless (redundant cut); "
        "1 survivor; 0 errors")


def test_score_line_counts_errors_and_harmless_reasons_and_skipped():
    recs = [rec(0, "caught"), rec(1, "error", error="spec check unresolved: vout (not measured)"),
            rec(2, "harmless", "via_delete", reason=REDUNDANT), rec(3, "harmless", "via_delete", reason=STUB),
            rec(4, "finding"), rec(5, "finding")]
    line = campaign.score_line(summary(recs, seed=3, baseline_clean=False, skipped=4))
    assert line == ("fault campaign seed 3: 1 of 4 non-harmless mutants caught (25.0 %); 2 harmless "
                    "(1 dangling stub, 1 redundant cut); 2 survivors; 1 error; 4 skipped (baseline not clean: "
                    "jk_res_w0p35_l5_s2-2_p1_d1)")


def test_score_line_with_nothing_counted_has_no_rate():
    line = campaign.score_line(summary([rec(0, "harmless", "via_delete", reason=REDUNDANT)], seed=0))
    assert line.startswith("fault campaign seed 0: 0 of 0 non-harmless mutants caught (no rate: none counted)")


# ------------------------------------------------------------------------------------------ exit status
def test_exit_status_is_zero_when_every_mutant_ran_whatever_the_score():
    recs = [rec(0, "caught"), rec(1, "finding"), rec(2, "harmless", "via_delete", reason=REDUNDANT)]
    assert campaign.exit_status(summary(recs)) == 0


@pytest.mark.parametrize("case", ["error", "baseline", "skipped"])
def test_exit_status_is_one_when_a_check_could_not_run(case):
    recs = [rec(0, "caught"), rec(1, "error" if case == "error" else "caught", error="ToolError: magic")]
    s = summary(recs, baseline_clean=case != "baseline", skipped=3 if case == "skipped" else 0)
    assert campaign.exit_status(s) == 1


# ------------------------------------------------------------------------------- survivors and UNMET.yaml
def test_a_resistor_head_licon_survivor_is_matched_to_its_entry():
    entries = unmet.parse(UNMET_DOC)
    head = rec(14, "finding", "via_delete", desc=HEAD_CUT, facts={"cut": "licon"})
    assert campaign.unmet_fault_entry(head, entries).row == "res_head_licon_open"
    # the same cut in a cell whose poly is not all resistor poly, or another cut, is not that entry
    assert campaign.unmet_fault_entry({**head, "cell": "jk_nfet_ring_w1_l0p5_nf1"}, entries) is None
    mcon = {**head, "description": HEAD_CUT.replace("(poly to li1)", "(li1 to met1)"), "facts": {"cut": "mcon"}}
    assert campaign.unmet_fault_entry(mcon, entries) is None
    # an entry of another view never matches, even by its row name
    assert campaign.unmet_fault_entry(rec(1, "finding", desc="lef_test"), entries) is None


def test_a_survivor_naming_an_entry_row_is_matched():
    entries = unmet.parse(UNMET_DOC)
    r = rec(3, "finding", desc="res_head_licon_open planted by geometry")
    assert campaign.unmet_fault_entry(r, entries).row == "res_head_licon_open"


def test_survivor_lines_say_which_are_listed_and_show_the_entries():
    entries = unmet.parse(UNMET_DOC)
    recs = [rec(0, "caught"), rec(14, "finding", "via_delete", desc=HEAD_CUT, facts={"cut": "licon"}),
            rec(20, "finding", "wl", desc="XM1: W 2 -> 1")]
    lines = campaign.survivor_lines(summary(recs), entries)
    assert lines[0].startswith("survivors (no check catches them; each must be listed in UNMET.yaml")
    assert lines[1].startswith("  m0014_via_delete jk_res_w0p35_l5_s2-2_p1_d1: licon at")
    assert lines[1].endswith("-- UNMET.yaml: ldo / fault / res_head_licon_open")
    assert lines[2] == "  m0020_wl jk_res_w0p35_l5_s2-2_p1_d1: XM1: W 2 -> 1 -- not in UNMET.yaml"
    assert lines[3] == "UNMET.yaml fault entries: ldo / fault / res_head_licon_open"
    assert len(lines) == 4
    assert campaign.survivor_lines(summary([rec(0, "caught")]), entries) == []
    assert campaign.survivor_lines(summary(recs), [])[-1] == "UNMET.yaml fault entries: none"


def test_the_repositorys_unmet_list_loads_for_the_survivors():
    # the list main() reads; its fault entries are not-built items
    faults = [e for e in unmet.load() if not e.built and e.view == "fault"]
    assert all(e.row for e in faults)


# ---------------------------------------------------------------------------------------------- main()
def _main(monkeypatch, capsys, s, argv=()):
    monkeypatch.setattr(campaign, "run_campaign", lambda *a, **k: s)
    status = campaign.main(["--seed", str(s["seed"]), *argv])
    return status, capsys.readouterr().out.splitlines()


def test_main_ends_with_the_score_line_and_exits_zero_with_survivors(monkeypatch, capsys):
    monkeypatch.setattr(unmet, "load", lambda *a, **k: unmet.parse(UNMET_DOC))
    recs = [rec(0, "caught"), rec(14, "finding", "via_delete", desc=HEAD_CUT, facts={"cut": "licon"})]
    status, out = _main(monkeypatch, capsys, summary(recs, seed=5))
    assert status == 0
    assert out[-1] == ("fault campaign seed 5: 1 of 2 non-harmless mutants caught (50.0 %); 0 harmless; "
                       "1 survivor; 0 errors")
    assert out[-3].endswith("-- UNMET.yaml: ldo / fault / res_head_licon_open")


def test_main_exits_one_on_an_error(monkeypatch, capsys):
    recs = [rec(0, "caught"), rec(1, "error", error="spec check unresolved: vout (not measured)")]
    status, out = _main(monkeypatch, capsys, summary(recs, seed=2))
    assert status == 1
    assert any(line.startswith("ERROR: m0001_wl") and "spec check unresolved" in line for line in out)
    assert out[-1].startswith("fault campaign seed 2: 1 of 2 non-harmless mutants caught") and "1 error" in out[-1]


def test_main_fails_when_unmet_cannot_be_read_to_hold_the_survivors_to(monkeypatch, capsys):
    def broken(*a, **k):
        raise unmet.UnmetError("UNMET.yaml: not valid YAML")

    monkeypatch.setattr(unmet, "load", broken)
    status, out = _main(monkeypatch, capsys, summary([rec(0, "finding")], seed=4))
    assert status == 1
    assert any("UNMET.yaml could not be read" in line for line in out)
    assert out[-1].startswith("fault campaign seed 4:")


# ----------------------------------------------------------------------------- spec verdicts in records
def _row(rid, worst, margin, measured=True, cases=()):
    return {"id": rid, "worst": worst, "margin": margin, "measured": measured,
            "pass": measured and margin >= 0 and not cases, "where": "tt 27C 2.7V 1 µA" if measured else
            "not measured (1 unresolved point(s): tt 27C 2.7V 1 µA (non-physical op point))",
            "unresolved_cases": list(cases)}


NOMINAL = {"vout": _row("vout", 1.78, 0.034), "iq": _row("iq", 4.1e-6, 0.9e-6),
           "load_reg": _row("load_reg", 0.0136, 0.0113)}
UNRESOLVED = {**NOMINAL, "vout": _row("vout", None, None, measured=False, cases=["tt 27C 2.7V 1 µA"])}


def _ldo(i, status, kind="res_drop"):
    r = rec(i, status, kind, cell="joltkit_ldo", desc=f"resistor unit XR{i} dropped")
    r["ref"] = {"source": "blocks", "index": 1, "label": "joltkit_ldo"}
    r["checks"] = {"lvs": status == "caught"}
    return r


def test_spec_verdicts_land_in_the_records():
    past, passing, lost, lost_but_caught = _ldo(0, "finding"), _ldo(1, "finding"), _ldo(2, "finding"), \
        _ldo(3, "caught")
    s = summary([past, passing, lost, lost_but_caught])
    got = {past["id"]: {**NOMINAL, "vout": _row("vout", 1.169, -0.577)}, passing["id"]: NOMINAL,
           lost["id"]: UNRESOLVED, lost_but_caught["id"]: UNRESOLVED}
    campaign.apply_spec_verdicts(s, [past, passing, lost, lost_but_caught], NOMINAL, got)
    # caught for the right reason: a measured row past its limit
    assert past["status"] == "caught" and past["caught_by"] == ["spec"] and past["spec_verdict"] == "caught"
    assert list(past["details"]["spec"]) == ["vout"] and past["checks"]["spec"] is True
    # passing the rows leaves a survivor a survivor
    assert passing["status"] == "finding" and passing["checks"]["spec"] is False and not passing["caught_by"]
    # an unresolved row is no catch: an otherwise uncaught mutant is an error naming the row and its where
    assert lost["status"] == "error" and "spec" not in lost["caught_by"] and lost["checks"]["spec"] is False
    assert lost["error"].startswith("spec check unresolved: vout (not measured (1 unresolved point(s)")
    # caught by another check: stays caught, the unresolved rows recorded beside it
    assert lost_but_caught["status"] == "caught" and lost_but_caught["caught_by"] == ["lvs"]
    assert lost_but_caught["spec_unresolved"].startswith("vout (not measured")
    assert s["spec"]["verdicts"] == {"caught": 1, "passed": 1, "unresolved": 2}
    assert s["block_tables"]["joltkit_ldo"][0]["errors"] == 1
    assert campaign.exit_status(s) == 1


def test_a_spec_run_that_raised_is_unresolved_and_named():
    r = _ldo(0, "finding")
    s = summary([r])
    campaign.apply_spec_verdicts(s, [r], NOMINAL, {r["id"]: {}}, {r["id"]: "ToolError: ngspice timed out"})
    assert r["status"] == "error" and "ngspice timed out" in r["error"]
    # a nominal run that raised leaves nothing to judge by
    r2 = _ldo(1, "finding")
    s2 = summary([r2])
    campaign.apply_spec_verdicts(s2, [r2], {}, {r2["id"]: NOMINAL}, {"nominal": "ToolError: ngspice"})
    assert r2["status"] == "error" and "nothing to judge" in r2["error"] and s2["spec"]["nominal_error"]


def test_spec_one_turns_a_raise_into_an_error(monkeypatch):
    def boom(netlist, folder):
        raise RuntimeError("no netlist")

    monkeypatch.setattr(S, "rows", boom)
    assert campaign._spec_one("b0001_wl", "x.spice", "y") == ("b0001_wl", {}, "RuntimeError: no netlist")


# ------------------------------------------------------------------------------------------- Makefile
@pytest.mark.parametrize("args,seed", [((), "1"), (("SEED=7",), "7")])
def test_make_faults_passes_its_seed(tmp_path, args, seed):
    if not shutil.which("make"):
        pytest.fail("make is not on PATH: the Makefile's faults target cannot be read")
    shutil.copy(REPO / "Makefile", tmp_path / "Makefile")
    res = subprocess.run(["make", "-n", "faults", "PY=py", "STAMP=", *args], cwd=tmp_path, capture_output=True,
                         text=True, timeout=60)
    assert res.returncode == 0, res.stderr
    line = next(x for x in res.stdout.splitlines() if "joltkit.verify.campaign" in x)
    assert f" --seed {seed} " in line and "--docs" in line


def test_make_help_calls_faults_a_score_not_a_gate():
    text = (REPO / "Makefile").read_text()
    help_line = next(x for x in text.splitlines() if x.startswith("faults:"))
    assert "a score and not a gate" in help_line and "SEED" in help_line
    assert "\nSEED   ?= 1\n" in text


def test_the_page_says_what_the_campaign_is_for():
    page = (REPO / "docs" / "faults.md").read_text()
    seed = int(re.search(r"--seed (\d+) ", page).group(1))  # the run the page was written from
    assert campaign.role_line(seed) in page
    assert "tests/faults/list.yaml" in page and "tests/integration/test_fault_list.py" in page
    note = next(x for x in campaign.BLOCK_NOTES if x.startswith("- Netlist mutants"))
    assert note in page


def test_the_page_lists_each_spec_verdict(tmp_path):
    past, lost, lost_but_caught = _ldo(0, "finding"), _ldo(1, "finding"), _ldo(2, "caught")
    s = summary([past, lost, lost_but_caught])
    s["baseline"] = [{"ref": past["ref"], "cell": "joltkit_ldo", "clean": True, "seconds": 1.0}]
    s.update(count=0, jobs=2, block_count=3, spec=True, revision="3f4727d", date="2026-12-19 00:00 UTC", cells=None)
    got = {past["id"]: {**NOMINAL, "vout": _row("vout", 1.169, -0.577)}, lost["id"]: UNRESOLVED,
           lost_but_caught["id"]: UNRESOLVED}
    campaign.apply_spec_verdicts(s, [past, lost, lost_but_caught], NOMINAL, got)
    s["spec"]["seconds"] = 3.0
    page = campaign.write_docs(s, tmp_path / "faults.md").read_text()
    assert campaign.role_line(9) in page
    assert "Spec check on the 3 netlist mutants (1 caught by spec, 2 unresolved):" in page
    assert "- m0000_res_drop: resistor unit XR0 dropped: caught (vout 1.169 FAIL; iq 4.1e-06; load_reg 0.0136)" in page
    assert "- m0001_res_drop: resistor unit XR1 dropped: unresolved: vout (not measured (1 unresolved point(s)" in page
    assert "- m0002_res_drop: resistor unit XR2 dropped: unresolved: vout (not measured" in page
    assert "- m0001_res_drop (joltkit_ldo): error: resistor unit XR1 dropped -- spec check unresolved: vout" in page
