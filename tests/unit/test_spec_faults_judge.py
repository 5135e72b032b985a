"""The fault campaign's spec check judges a mutant by the right reason (joltkit/verify/spec_faults.py judge; no
simulation): it catches a mutant only when a row the nominal netlist passes is measured for the mutant and its
worst value over the resolved points is past the limit (margin < 0). A row the mutant leaves unresolved (not
measured, an unresolved case or a non-physical value with no resolved point past the limit) is its own
verdict, "unresolved", never a catch. The rows have the fields blocks/ldo/check.py evaluate writes."""
import pytest

from joltkit.verify import spec_faults as S


def row(rid="vout", worst=1.80, margin=0.05, measured=True, passed=None, cases=(), where="tt 27C 2.7V 1 µA"):
    """An evaluate row: `passed` defaults to what evaluate gives (margin >= 0 and no unresolved case)."""
    if passed is None:
        passed = measured and margin is not None and margin >= 0 and not cases
    return {"id": rid, "worst": worst if measured else None, "margin": margin if measured else None,
            "measured": measured, "pass": passed, "where": where, "unresolved_cases": list(cases),
            "unresolved": len(cases), "n": 3 if measured else 0}


NOMINAL = {"vout": row("vout"), "iq": row("iq", 4.1e-6, 0.9e-6), "load_reg": row("load_reg", 0.0136, 0.0113)}


def judge(**mutant_rows):
    """The verdict and detail of a mutant whose rows are the nominal ones except those given."""
    return S.judge(NOMINAL, {**NOMINAL, **mutant_rows})


def test_verdicts_are_three():
    assert S.VERDICTS == ("caught", "passed", "unresolved")


def test_a_row_past_its_limit_at_a_resolved_point_catches():
    verdict, detail = judge(vout=row("vout", 1.169, -0.577, where="ss -40C 2.7V 1 µA"))
    assert verdict == "caught"
    assert detail["vout"]["outcome"] == "caught" and detail["vout"]["mutant"] == 1.169
    assert detail["iq"]["outcome"] == "passed" and detail["load_reg"]["outcome"] == "passed"


def test_a_row_past_its_limit_with_other_cases_unresolved_still_catches():
    # the worst resolved point is past the limit: the unresolved cases do not take the catch away
    verdict, detail = judge(vout=row("vout", 1.2, -0.546, cases=["ff 125C 5.5V 20 mA"]))
    assert verdict == "caught" and detail["vout"]["unresolved_cases"] == ["ff 125C 5.5V 20 mA"]


def test_a_row_not_measured_with_unresolved_cases_is_unresolved_not_caught():
    where = "not measured (3 unresolved point(s): tt 27C 2.7V 1 µA (op point non-physical))"
    verdict, detail = judge(vout=row("vout", measured=False, cases=["tt 27C 2.7V 1 µA"], where=where))
    assert verdict == "unresolved"
    assert detail["vout"]["outcome"] == "unresolved" and not detail["vout"]["measured"]
    assert "vout (not measured (3 unresolved point(s)" in S.unresolved_text(detail)


def test_a_row_missing_from_the_mutant_is_unresolved():
    # spec_faults.rows returns no row that has neither a value nor a reason: a bench that did not run
    mutant = {k: v for k, v in NOMINAL.items() if k != "iq"}
    verdict, detail = S.judge(NOMINAL, mutant)
    assert verdict == "unresolved" and detail["iq"]["outcome"] == "unresolved"
    assert "iq (not measured" in S.unresolved_text(detail)


def test_a_row_measured_and_within_its_limit_but_with_an_unresolved_case_is_unresolved():
    # evaluate fails such a row (pass False) for its unresolved case; its resolved points are within the limit
    verdict, detail = judge(iq=row("iq", 4.2e-6, 0.8e-6, cases=["ss -40C 2.7V 20 mA"],
                                   where="tt 27C 2.7V 20 mA; + 1 unresolved point(s): ss -40C 2.7V 20 mA"))
    assert verdict == "unresolved" and detail["iq"]["outcome"] == "unresolved"
    # the same with the row's pass flag set: the unresolved case alone keeps it from passing
    verdict, _ = judge(iq=row("iq", 4.2e-6, 0.8e-6, passed=True, cases=["ss -40C 2.7V 20 mA"]))
    assert verdict == "unresolved"


def test_a_row_the_nominal_fails_is_ignored():
    nominal = {**NOMINAL, "load_reg": row("load_reg", 0.03, -0.0051)}
    # the mutant fails it worse: still no catch, since the nominal already fails it
    mutant = {**NOMINAL, "load_reg": row("load_reg", 0.05, -0.0251)}
    verdict, detail = S.judge(nominal, mutant)
    assert verdict == "passed" and detail["load_reg"]["outcome"] == "ignored"
    # nor does it leave the mutant unresolved when the mutant does not measure it
    verdict, detail = S.judge(nominal, {**NOMINAL, "load_reg": row("load_reg", measured=False)})
    assert verdict == "passed" and detail["load_reg"]["outcome"] == "ignored"


def test_rows_outside_the_checked_rows_are_left_out():
    nominal = {**NOMINAL, "dropout": row("dropout", 0.1, 0.1)}
    verdict, detail = S.judge(nominal, {**NOMINAL, "dropout": row("dropout", 0.3, -0.1)})
    assert verdict == "passed" and "dropout" not in detail


@pytest.mark.parametrize("margin,verdict", [(-1e-9, "caught"), (0.0, "passed"), (1e-9, "passed")])
def test_the_limit_itself_passes_and_just_past_it_catches(margin, verdict):
    assert judge(vout=row("vout", 1.746 + margin, margin))[0] == verdict


def test_over_several_rows_one_past_the_others_passing_catches():
    verdict, detail = judge(iq=row("iq", 5.3e-6, -0.3e-6))
    assert verdict == "caught"
    assert [k for k, d in detail.items() if d["outcome"] == "caught"] == ["iq"]


def test_over_several_rows_one_unresolved_the_others_passing_is_unresolved():
    verdict, detail = judge(load_reg=row("load_reg", measured=False, cases=["ff 125C 5.5V 20 mA"],
                                         where="not measured (1 unresolved point(s): ff 125C 5.5V 20 mA)"))
    assert verdict == "unresolved"
    assert sorted(d["outcome"] for d in detail.values()) == ["passed", "passed", "unresolved"]
    assert S.unresolved_text(detail).startswith("load_reg (not measured (1 unresolved point(s)")


def test_every_row_passing_passes():
    verdict, detail = S.judge(NOMINAL, NOMINAL)
    assert verdict == "passed" and {d["outcome"] for d in detail.values()} == {"passed"}


def test_no_row_to_judge_by_is_unresolved():
    # a nominal run that measured nothing (or failed every row) cannot judge any mutant
    assert S.judge({}, NOMINAL)[0] == "unresolved"
    nominal = {k: row(k, measured=False) for k in S.ROWS}
    verdict, detail = S.judge(nominal, NOMINAL)
    assert verdict == "unresolved" and "nothing to judge the mutant by" in S.unresolved_text(detail)


def test_a_non_finite_worst_is_recorded_as_none():
    verdict, detail = judge(vout=row("vout", float("nan"), margin=float("nan"), passed=False,
                                     cases=["tt 27C 2.7V 1 µA"]))
    assert verdict == "unresolved" and detail["vout"]["mutant"] is None and detail["vout"]["margin"] is None
