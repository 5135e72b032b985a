"""joltkit.spec.unmet: the one list of unmet figures, its rules, and a spec check reconciled with it: a listed
row of the run's form that is worse or better than listed by more than the row's resolution, unmeasured, or
whose unresolved cases or differences changed, disagrees with the list."""
import json
import math

import pytest
import yaml

from blocks.ldo import check as LC
from joltkit.spec import table as spec_table
from joltkit.spec import unmet as U

SPEC = spec_table.load(LC.SPEC)          # the LDO's rows: their limits and resolutions


def _run(worst=0.247, where="fs 125C 20 mA", **kw):
    return {"worst": worst, "where": where, "commit": "abc1234", "date": "2026-12-18"} | kw


def _entry(runs=None, **kw):
    e = dict(block="ldo", view="schematic", row="dropout", required="≤ 200 mV at 20 mA", limit="≤ 0.2 V",
             runs=runs if runs is not None else {"short": _run()})
    return e | kw


def _layout(diffs, **kw):
    return _entry(view="layout", row="device_units", required="(layout check)", limit="clean",
                  runs={"signoff": {"differences": diffs, "commit": "abc1234", "date": "2026-12-18"}}) | kw


def _file(tmp_path, *entries):
    p = tmp_path / "UNMET.yaml"
    p.write_text(yaml.safe_dump({"rows": list(entries)}, allow_unicode=True))
    return p


def _row(rid="dropout", worst=0.247, ok=False, where="fs 125C 20 mA", **kw):
    return {"id": rid, "pass": ok, "worst": worst, "where": where} | kw


def _rc(entries, rows, form="short", view="schematic"):
    return U.reconcile(U.parse({"rows": entries}), "ldo", view, form, rows, SPEC)


def test_the_committed_list_loads_and_prints():
    entries = U.load()
    assert all(e.view in (U.VIEWS if e.built else U.NOT_BUILT_VIEWS) for e in entries)
    assert all(e.runs for e in entries if e.built)
    text = U.format_table(entries)
    assert (f"{len([e for e in entries if e.built])} figure(s) not yet met" in text) if entries else "nothing unmet" in text


# ----------------------------------------------------------------------------- the list's rules

def test_rules_of_the_list(tmp_path):
    assert U.load(_file(tmp_path)) == []
    e = U.load(_file(tmp_path, _entry()))[0]
    assert e.worst == 0.247 and e.forms == ("short",) and e.commit == "abc1234" and "fs 125C" in e.where
    assert U.load(_file(tmp_path, _entry(runs={"short": _run(worst=None)})))[0].worst is None   # no resolved point
    with pytest.raises(U.UnmetError, match="view 'spice'"):
        U.load(_file(tmp_path, _entry(view="spice")))
    with pytest.raises(U.UnmetError, match="listed twice"):
        U.load(_file(tmp_path, _entry(), _entry(runs={"full": _run(0.3)})))
    with pytest.raises(U.UnmetError, match="missing"):
        U.load(tmp_path / "nothere.yaml")


@pytest.mark.parametrize("garble, words", [
    (lambda e: e.pop("runs"), ["dropout", "lacks runs"]),
    (lambda e: e.update(runs={}), ["lacks runs"]),
    (lambda e: e.update(runs=["short"]), ["runs must be a mapping"]),
    (lambda e: e["runs"]["short"].pop("commit"), ["runs.short lacks commit"]),
    (lambda e: e["runs"]["short"].pop("date"), ["runs.short lacks date"]),
    (lambda e: e["runs"]["short"].pop("worst"), ["runs.short lacks worst"]),
    (lambda e: e["runs"]["short"].update(worst="0.25 V"), ["worst '0.25 V' is not a number"]),
    (lambda e: e["runs"]["short"].update(worst=math.nan), ["is not a number"]),
    (lambda e: e["runs"]["short"].update(unresolved="tt 27C"), ["unresolved must be a list"]),
    (lambda e: e["runs"]["short"].update(count=3), ["field(s) count not read"]),
    (lambda e: e.update(form="short"), ["field(s) form not read"]),
    (lambda e: e.update(worst=0.247), ["field(s) worst not read"]),
    (lambda e: e.update(runs="short"), ["runs must be a mapping"]),
])
def test_a_garbled_entry_is_refused_naming_it(tmp_path, garble, words):
    e = _entry()
    garble(e)
    with pytest.raises(U.UnmetError) as err:
        U.load(_file(tmp_path, e))
    for w in words:
        assert w in str(err.value), str(err.value)


@pytest.mark.parametrize("text", ["rows: [", "- just a list", "rows: {a: 1}", "42"])
def test_invalid_yaml_or_not_a_mapping_is_refused(tmp_path, text):
    p = tmp_path / "UNMET.yaml"
    p.write_text(text)
    with pytest.raises(U.UnmetError, match="not valid YAML|top level must be a mapping"):
        U.load(p)
    assert U.main(["--file", str(p)]) == 2


def test_a_layout_entry_lists_its_differences(tmp_path):
    e = U.load(_file(tmp_path, _layout(["nfet L=0.5 W=1: layout 4 units, reference 5"])))[0]
    assert e.runs["signoff"].differences == ("nfet L=0.5 W=1: layout 4 units, reference 5",)
    for bad in ([], "one; two", [""]):
        with pytest.raises(U.UnmetError, match="differences"):
            U.load(_file(tmp_path, _layout(bad)))


# ----------------------------------------------------------------------------- the reconciliation

def test_a_listed_failure_as_listed_is_consistent():
    rc = _rc([_entry()], [_row(), _row("iq", 4.7e-6, True)])
    assert rc.ok and rc.listed_failing and "consistent" in rc.text()


def test_a_failing_row_that_is_not_listed_fails():
    rc = _rc([], [_row()])
    assert not rc.ok and rc.unlisted[0].startswith("dropout") and "not listed" in rc.text()
    for other in (_entry(view="post-layout"), _entry(block="cp2x")):
        assert not _rc([other], [_row()]).ok


def test_a_failing_row_in_a_form_its_entry_does_not_list_fails():
    rc = _rc([_entry()], [_row()], form="full")
    assert not rc.ok and "which its entry does not list" in rc.unlisted[0] and "runs.full" in rc.unlisted[0]


def test_a_listed_row_that_passes_in_its_form_is_stale():
    rc = _rc([_entry()], [_row(worst=0.19, ok=True)])
    assert not rc.ok and rc.stale[0].startswith("dropout") and "remove them" in rc.text()
    # passing in a run of a form the entry does not list is not judged
    rc = _rc([_entry()], [_row(worst=0.19, ok=True)], form="dc-tt27")
    assert rc.ok and rc.not_judged[0].startswith("dropout")


def test_a_listed_row_the_run_did_not_measure_fails_naming_it():
    rc = _rc([_entry()], [_row("iq", 4.7e-6, True)])
    assert not rc.ok and rc.unmeasured[0].startswith("dropout") and "not in this run's rows" in rc.unmeasured[0]
    # a form that never runs the row: not judged
    rc = _rc([_entry()], [_row("iq", 4.7e-6, True)], form="dc-tt27")
    assert rc.ok and "dropout (not run)" in rc.not_judged
    # the row ran, but no point resolved (the bench crashed at each): not measured, named
    rc = _rc([_entry()], [_row(worst=None, where="not measured (1 unresolved point(s): fs 125C)",
                               unresolved_cases=["fs 125C 2.7V"])])
    assert not rc.ok and any("fs 125C 2.7V" in x for x in rc.unmeasured)


def _step(rid, v):
    return SPEC.row(rid).step(v)


# (row, listed worst, direction in which the figure gets worse): a ≤ row, a ≥ row and both sides of a window
EDGES = [("dropout", 0.20813841374025177, +1), ("psrr", 37.03445185391764, -1),
         ("vout_mismatch", 1.8427929571977388, +1), ("vout_mismatch", 1.7712, -1)]


@pytest.mark.parametrize("rid, listed, worse", EDGES, ids=[f"{r}-{'hi' if s > 0 else 'lo'}" for r, _, s in EDGES])
@pytest.mark.parametrize("steps, verdict", [(1.01, "worse"), (0.99, "as listed"), (-0.99, "as listed"),
                                            (-1.01, "better")])
def test_a_figure_moved_by_one_resolution_step(rid, listed, worse, steps, verdict):
    """Just past one step of the row's resolution the entry disagrees (worse, or better: update it); just
    inside it holds."""
    fresh = listed + worse * steps * _step(rid, listed)
    rc = _rc([_entry(row=rid, runs={"short": _run(listed)})], [_row(rid, fresh)])
    if verdict == "as listed":
        assert rc.ok and rc.listed_failing, rc.text()
    elif verdict == "worse":
        assert not rc.ok and rc.worse and not rc.better and "worse than listed" in rc.text(), rc.text()
    else:
        assert not rc.ok and rc.better and not rc.worse and "update the entry" in rc.text(), rc.text()


def test_each_form_is_held_against_its_own_figure():
    e = _entry(runs={"short": _run(0.174), "full": _run(0.247)})
    assert _rc([e], [_row(worst=0.247)], form="full").ok
    assert not _rc([e], [_row(worst=0.247)], form="short").ok       # the full form's figure in a short run
    assert _rc([e], [_row(worst=0.174)], form="short").ok


def test_a_range_row_moved_at_one_end():
    """vin's figure is the covered [lo, hi]: one end moved past a step disagrees."""
    listed = [2.8, 5.5]
    e = _entry(row="vin", limit="2.7 … 5.5 V", runs={"short": _run(listed)})
    assert _rc([e], [_row("vin", list(listed))]).ok
    rc = _rc([e], [_row("vin", [2.8 + 1.01 * _step("vin", 2.8), 5.5])])
    assert not rc.ok and rc.worse
    rc = _rc([e], [_row("vin", [2.8 - 1.01 * _step("vin", 2.8), 5.5])])
    assert not rc.ok and rc.better


def test_unresolved_cases_new_or_gone():
    e = _entry(runs={"short": _run(unresolved=["tt -40C 2.7V"])})
    assert _rc([e], [_row(unresolved_cases=["tt -40C 2.7V"])]).ok
    rc = _rc([e], [_row(unresolved_cases=["tt -40C 2.7V", "sf -40C 2.7V"])])
    assert not rc.ok and "sf -40C 2.7V" in rc.unmeasured[0]
    rc = _rc([e], [_row(unresolved_cases=[])])
    assert not rc.ok and "resolved now" in rc.changed[0]


def test_a_partial_run_judges_no_numbers():
    rc = _rc([_entry()], [_row(worst=0.5)], form="short (partial)")
    assert rc.ok and rc.listed_failing
    assert not _rc([], [_row()], form="short (partial)").ok


def test_a_figure_entry_needs_the_spec_for_its_resolution():
    with pytest.raises(U.UnmetError, match="resolution"):
        U.reconcile(U.parse({"rows": [_entry()]}), "ldo", "schematic", "short", [_row(worst=0.3)])


D1, D2 = "nfet L=0.5 W=1: layout 4 units, reference 5", "pfet L=2 W=16: layout 1 units, reference 0"


@pytest.mark.parametrize("fresh, verdict", [([D1], "as listed"), ([D1, D2], "new"), ([], "gone"),
                                            ([D1.replace("4 units", "3 units")], "changed")])
def test_a_layout_check_is_held_difference_by_difference(fresh, verdict):
    rows = [{"id": "device_units", "pass": not fresh, "worst": len(fresh), "where": "x", "differences": fresh}]
    rc = _rc([_layout([D1])], rows, form="signoff", view="layout")
    if verdict == "as listed":
        assert rc.ok, rc.text()
    elif verdict == "gone":
        assert not rc.ok and rc.stale
    else:
        assert not rc.ok and "new difference" in rc.text(), rc.text()
        if verdict == "changed":
            assert "gone now" in rc.text()


def test_not_built_items_are_never_reconciled():
    e = [_todo(view="layout", row="lvs")]
    rc = _rc(e, [{"id": "lvs", "pass": True, "worst": 0, "where": ""}], form="signoff", view="layout")
    assert rc.ok and not rc.stale and not rc.listed_failing and not rc.not_judged
    rc = _rc(e, [{"id": "lvs", "pass": False, "worst": 1, "where": "x", "differences": ["verdict mismatch"]}],
             form="signoff", view="layout")
    assert not rc.ok and rc.unlisted[0].startswith("lvs")


# ----------------------------------------------------------------------------- writing a form's figures

def test_record_writes_and_removes_a_form(tmp_path):
    doc = {"rows": [_entry(runs={"short": _run(), "full": _run(0.3)}), _todo()]}
    rows = [_row(worst=0.25, where="fs 125C", unresolved_cases=["x"]), _row("psrr", 37.0, required="≥ 40 dB",
                                                                            limit="≥ 40", unit="dB")]
    out = U.record(doc, "ldo", "schematic", "short", rows, "def5678", "2026-12-19")
    e = {x.row: x for x in U.parse(out) if x.built}
    assert e["dropout"].runs["short"].worst == 0.25 and e["dropout"].runs["short"].unresolved == ("x",)
    assert e["dropout"].runs["full"].worst == 0.3 and e["psrr"].runs["short"].commit == "def5678"
    assert e["psrr"].limit == "≥ 40 dB"
    # the new figures reconcile with the run that wrote them
    assert U.reconcile(U.parse(out), "ldo", "schematic", "short", rows, SPEC).ok
    out = U.record(out, "ldo", "schematic", "full", [_row(worst=0.1, ok=True)], "def5678", "2026-12-19")
    out = U.record(out, "ldo", "schematic", "short", [_row(worst=0.1, ok=True)], "def5678", "2026-12-19")
    assert [x.row for x in U.parse(out) if x.built] == ["psrr"]        # no run left: the entry goes
    with pytest.raises(U.UnmetError, match="partial"):
        U.record(doc, "ldo", "schematic", "short (partial)", rows, "x", "y")


def test_record_command(tmp_path, capsys):
    p = _file(tmp_path, _entry())
    rows = tmp_path / "spec.json"
    rows.write_text(json.dumps({"rows": [{**_row(worst=0.25), "post": {**_row(worst=0.26)}}]}))
    base = ["record", str(rows), "--block", "ldo", "--view", "post-layout", "--form", "short", "--commit", "abc",
            "--date", "2026-12-19", "--file", str(p)]
    assert U.main(base + ["--column", "post"]) == 0
    e = {x.key: x for x in U.load(p)}
    assert e[("ldo", "post-layout", "dropout")].runs["short"].worst == 0.26
    assert "# The one list" in p.read_text()                       # the header stays
    rows.write_text(json.dumps({"rows": []}))
    assert U.main(base) == 2 and "no rows" in capsys.readouterr().err


def test_require_empty(tmp_path, capsys):
    assert U.main(["--file", str(_file(tmp_path))]) == 0
    assert U.main(["--file", str(_file(tmp_path)), "--require-empty"]) == 0
    assert U.main(["--file", str(_file(tmp_path, _entry())), "--require-empty"]) == 1
    out = capsys.readouterr().out
    assert "refused" in out and "dropout" in out and "fs 125C 20 mA" in out
    assert U.main(["--file", str(tmp_path / "none.yaml")]) == 2


def test_headline_is_the_worst_run_in_both_orders():
    """The entry's shown worst is the run with the least margin, whichever order the runs are listed in."""
    for runs in ({"short": _run(0.21), "full": _run(0.25)}, {"full": _run(0.25), "short": _run(0.21)}):
        e = U.parse({"rows": [_entry(runs=runs)]})[0]
        assert e.worst == 0.25 and e.where.startswith("full form")
    for runs in ({"short": _run(39.0), "full": _run(37.0)}, {"full": _run(37.0), "short": _run(39.0)}):
        e = U.parse({"rows": [_entry(row="psrr", limit="≥ 40 dB", runs=runs)]})[0]
        assert e.worst == 37.0
    assert U.limit_bounds("1.782 … 1.818 V") == (1.782, 1.818) and U.limit_bounds("clean") is None


# ----------------------------------------------------------------------------- items not built

def _todo(**kw):
    e = dict(block="ldo", status="not built", view="circuit", row="bias_branch_40na",
             required="40 nA per bias branch", missing="the amplifier tail is 520 nA", commit="abc1234")
    return e | kw


def test_a_not_built_item_loads_and_counts(tmp_path):
    e = U.load(_file(tmp_path, _entry(), _todo()))
    assert [x.built for x in e] == [True, False]
    assert e[1].missing == "the amplifier tail is 520 nA" and e[1].where == e[1].missing and e[1].worst is None
    assert e[1].commit == "abc1234"
    assert U.not_built(e) == [e[1]] and U.not_built(e, "cp2x") == []
    assert U.entries_for(e, "ldo") == e and U.entries_for(e, "ldo", "circuit") == []


@pytest.mark.parametrize("bad, words", [
    ({"missing": ""}, ["bias_branch_40na", "lacks missing"]),
    ({"required": None}, ["lacks required"]),
    ({"view": "schematic"}, ["view 'schematic'", "not-built"]),
    ({"status": "planned"}, ["status 'planned'"]),
    ({"worst": 0.5}, ["field(s) worst not read"]),
    ({"runs": {}}, ["field(s) runs not read"]),
])
def test_not_built_rules(tmp_path, bad, words):
    with pytest.raises(U.UnmetError) as err:
        U.load(_file(tmp_path, _todo(**bad)))
    for w in words:
        assert w in str(err.value), str(err.value)


def test_the_same_id_as_a_figure_and_as_an_item_is_two_entries():
    e = U.parse({"rows": [_layout([D1], row="lvs"), _todo(view="layout", row="lvs")]})
    assert len(e) == 2
    with pytest.raises(U.UnmetError, match="listed twice"):
        U.parse({"rows": [_todo(), _todo(missing="other words")]})


def test_table_shows_both_kinds_within_120_columns():
    long = "x" * 400
    e = U.parse({"rows": [_entry(runs={"short": _run(where=long), "full": _run(0.3)}), _todo(missing=long),
                          _layout([D1, D2])]})
    text = U.format_table(e)
    assert "2 figure(s) not yet met, 1 item(s) of the specification not built" in text
    assert "Failing figures" in text and "Not built" in text and "40 nA per bias branch: xxx" in text
    assert "2 diff." in text and "nfet L=0.5" in text
    assert sum(ln.startswith("ldo") and "dropout" in ln for ln in text.splitlines()) == 2   # a line per form
    assert max(len(ln) for ln in text.splitlines()) <= U.WIDTH
    assert "…" in text
    assert U.format_table([]).startswith("UNMET.yaml: nothing unmet")


def test_require_empty_refuses_an_item_not_built_alone(tmp_path, capsys):
    assert U.main(["--file", str(_file(tmp_path, _todo())), "--require-empty"]) == 1
    assert "bias_branch_40na" in capsys.readouterr().out


def test_the_printed_list_and_its_refusal_fit_120_columns(capsys):
    """`make unmet` and the refusal `make release` prints first, on the committed list."""
    assert U.main(["--require-empty"]) == (1 if U.load() else 0)
    lines = capsys.readouterr().out.splitlines()
    assert lines and max(len(ln) for ln in lines) <= U.WIDTH, max(lines, key=len)
