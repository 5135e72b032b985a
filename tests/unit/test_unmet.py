"""joltkit.spec.unmet: the one list of unmet figures, its rules, and a spec check reconciled with it."""
import pytest
import yaml

from joltkit.spec import unmet as U


def _entry(**kw):
    e = dict(block="ldo", view="schematic", row="dropout", form="short", required="≤ 200 mV at 20 mA",
             limit="≤ 0.2 V", worst=0.247, where="fs 125C 20 mA", commit="abc1234")
    return e | kw


def _file(tmp_path, *entries):
    p = tmp_path / "UNMET.yaml"
    p.write_text(yaml.safe_dump({"rows": list(entries)}, allow_unicode=True))
    return p


def test_the_committed_list_loads_and_prints():
    entries = U.load()
    assert all(e.view in (U.VIEWS if e.built else U.NOT_BUILT_VIEWS) for e in entries)
    text = U.format_table(entries)
    assert (f"{len([e for e in entries if e.built])} figure(s) not yet met" in text) if entries else "nothing unmet" in text


def test_rules_of_the_list(tmp_path):
    assert U.load(_file(tmp_path)) == []
    assert U.load(_file(tmp_path, _entry()))[0].worst == 0.247
    with pytest.raises(U.UnmetError, match="lacks commit"):
        U.load(_file(tmp_path, {k: v for k, v in _entry().items() if k != "commit"}))
    with pytest.raises(U.UnmetError, match="view 'spice'"):
        U.load(_file(tmp_path, _entry(view="spice")))
    with pytest.raises(U.UnmetError, match="listed twice"):
        U.load(_file(tmp_path, _entry(), _entry(worst=0.3)))
    with pytest.raises(U.UnmetError, match="missing"):
        U.load(tmp_path / "nothere.yaml")
    assert U.load(_file(tmp_path, _entry(worst=None)))[0].worst is None   # not measured is a value too


ROWS = [{"id": "dropout", "pass": False, "worst": 0.247, "where": "fs 125C"},
        {"id": "iq", "pass": True, "worst": 4.7e-6, "where": "ll 125C"}]


def test_a_listed_failure_is_consistent():
    rc = U.reconcile(U.parse({"rows": [_entry()]}), "ldo", "schematic", "short", ROWS)
    assert rc.ok and rc.listed_failing and "consistent" in rc.text()


def test_a_failing_row_that_is_not_listed_fails():
    rc = U.reconcile([], "ldo", "schematic", "short", ROWS)
    assert not rc.ok and rc.unlisted[0].startswith("dropout") and "not listed" in rc.text()
    # listed for another view or block: still not listed here
    for other in (_entry(view="post-layout"), _entry(block="cp2x")):
        assert not U.reconcile(U.parse({"rows": [other]}), "ldo", "schematic", "short", ROWS).ok


def test_a_listed_row_that_passes_in_its_form_is_stale():
    e = U.parse({"rows": [_entry(), _entry(row="iq", worst=5.1e-6)]})
    rc = U.reconcile(e, "ldo", "schematic", "short", ROWS)
    assert not rc.ok and rc.stale and rc.stale[0].startswith("iq") and "remove them" in rc.text()
    # passing in a run of another form (a CI subset) is not judged: that run may miss the listed point
    rc = U.reconcile(e, "ldo", "schematic", "dc tt 27C", ROWS)
    assert rc.ok and any(x.startswith("iq") for x in rc.not_judged)
    # a listed row the run did not measure at all is reported, not judged
    rc = U.reconcile(U.parse({"rows": [_entry(row="pm")]}), "ldo", "schematic", "short", ROWS[:1])
    assert not rc.ok   # dropout fails unlisted
    rc = U.reconcile(U.parse({"rows": [_entry(), _entry(row="pm")]}), "ldo", "schematic", "short", ROWS)
    assert rc.ok and "pm (not run)" in rc.not_judged


def test_entry_from_a_check_row_round_trips():
    row = {"id": "rout", "required": None, "limit": {"min": None, "max": 3500.0}, "unit": "Ω", "worst": 3540.0,
           "where": "sf, -40 °C", "pass": False}
    e = U.entry_from_row("cp2x", "schematic", "short", row, "abc")
    assert e["limit"] == "≤ 3500 Ω" and e["required"] == "(added row)"
    assert U.parse({"rows": [e]})[0].key == ("cp2x", "schematic", "rout")


def test_require_empty(tmp_path, capsys):
    assert U.main(["--file", str(_file(tmp_path))]) == 0
    assert U.main(["--file", str(_file(tmp_path)), "--require-empty"]) == 0
    assert U.main(["--file", str(_file(tmp_path, _entry())), "--require-empty"]) == 1
    out = capsys.readouterr().out
    assert "refused" in out and "dropout" in out and "fs 125C 20 mA" in out
    assert U.main(["--file", str(tmp_path / "none.yaml")]) == 2


def test_an_entry_measured_in_several_forms_is_judged_by_each():
    e = U.parse({"rows": [_entry(row="iq", form=["short", "full"])]})
    assert e[0].forms == ("short", "full")
    for form in ("short", "full"):
        assert not U.reconcile(e, "ldo", "schematic", form, ROWS[1:]).ok      # passes now: stale in either
    assert U.reconcile(e, "ldo", "schematic", "dc tt 27C", ROWS[1:]).ok
    with pytest.raises(U.UnmetError, match="lacks form"):
        U.parse({"rows": [_entry(form=[])]})


# ----------------------------------------------------------------------------- items not built

def _todo(**kw):
    e = dict(block="ldo", status="not built", view="circuit", row="bias_branch_40na",
             required="40 nA per bias branch", missing="the amplifier tail is 520 nA", commit="abc1234")
    return e | kw


def test_a_not_built_item_loads_and_counts(tmp_path):
    e = U.load(_file(tmp_path, _entry(), _todo()))
    assert [x.built for x in e] == [True, False]
    assert e[1].missing == "the amplifier tail is 520 nA" and e[1].where == e[1].missing and e[1].worst is None
    assert U.not_built(e) == [e[1]] and U.not_built(e, "cp2x") == []
    # a block's entries (sign-off) hold both kinds; a view's (reconciliation) the failing figures only
    assert U.entries_for(e, "ldo") == e and U.entries_for(e, "ldo", "circuit") == []


@pytest.mark.parametrize("bad, words", [
    ({"missing": ""}, ["bias_branch_40na", "lacks missing"]),
    ({"required": None}, ["lacks required"]),
    ({"view": "schematic"}, ["view 'schematic'", "not-built"]),
    ({"status": "planned"}, ["status 'planned'"]),
    ({"worst": 0.5}, ["field(s) worst not read"]),
])
def test_not_built_rules(tmp_path, bad, words):
    with pytest.raises(U.UnmetError) as err:
        U.load(_file(tmp_path, _todo(**bad)))
    for w in words:
        assert w in str(err.value), str(err.value)


def test_a_figure_entry_with_a_not_built_field_is_refused(tmp_path):
    with pytest.raises(U.UnmetError, match="field.*missing not read"):
        U.load(_file(tmp_path, _entry(missing="x")))


def test_not_built_items_are_never_reconciled():
    """An item not built under the same id as a check's row is neither stale nor listed for that check."""
    e = U.parse({"rows": [_todo(view="layout", row="lvs")]})
    rc = U.reconcile(e, "ldo", "layout", "signoff", [{"id": "lvs", "pass": True, "worst": 0, "where": ""}])
    assert rc.ok and not rc.stale and not rc.listed_failing and not rc.not_judged
    rc = U.reconcile(e, "ldo", "layout", "signoff", [{"id": "lvs", "pass": False, "worst": 1, "where": "x"}])
    assert not rc.ok and rc.unlisted[0].startswith("lvs")


def test_the_same_id_as_a_figure_and_as_an_item_is_two_entries():
    e = U.parse({"rows": [_entry(view="layout", row="lvs"), _todo(view="layout", row="lvs")]})
    assert len(e) == 2
    with pytest.raises(U.UnmetError, match="listed twice"):
        U.parse({"rows": [_todo(), _todo(missing="other words")]})


def test_table_shows_both_kinds_within_120_columns(tmp_path, capsys):
    long = "x" * 400
    e = U.parse({"rows": [_entry(where=long), _todo(missing=long)]})
    text = U.format_table(e)
    assert "1 figure(s) not yet met, 1 item(s) of the specification not built" in text
    assert "Failing figures" in text and "Not built" in text and "40 nA per bias branch: the amplifier" not in text
    assert "40 nA per bias branch: xxx" in text
    assert max(len(ln) for ln in text.splitlines()) <= U.WIDTH
    assert "…" in text   # the cut text says it is cut
    assert U.format_table([]).startswith("UNMET.yaml: nothing unmet")


def test_require_empty_refuses_an_item_not_built_alone(tmp_path, capsys):
    assert U.main(["--file", str(_file(tmp_path, _todo())), "--require-empty"]) == 1
    assert "bias_branch_40na" in capsys.readouterr().out


def test_the_printed_list_and_its_refusal_fit_120_columns(capsys):
    """`make unmet` and the refusal `make release` prints first, on the committed list."""
    assert U.main(["--require-empty"]) == (1 if U.load() else 0)
    lines = capsys.readouterr().out.splitlines()
    assert lines and max(len(ln) for ln in lines) <= U.WIDTH, max(lines, key=len)
