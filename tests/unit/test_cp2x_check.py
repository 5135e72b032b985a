"""The charge pump's checker on synthetic bench records (no ngspice): row values, the physical range of every
row, the steady-state check of every measuring window, the range rows (vin, fclk, duty) measured at both
ends, and the reconciliation with UNMET.yaml."""
import json
import math

import pytest

from blocks.cp2x import check
from blocks.cp2x.design import DESIGN
from joltkit.spec import unmet

ROWS = check.load_spec()
AREA = {"area": 0.045}


def rec(bench, corner="tt", temp=27.0, vdd=1.8, f=20e6, duty=None, **m):
    r = {"bench": bench, "corner": corner, "temp": temp, "vdd": vdd, "f": f, "measures": m}
    if duty is not None:
        r["duty"] = duty
    if bench == "load_step":
        r["t_step"] = check.T_STEP
    return r


def good_startup(**over):
    m = dict(vout=3.3, vprev=3.299, vlast=3.3, vmax=3.31, vmin=3.29, idd=210e-6, tcross=0.5e-6, gap1=0.7e-9,
             gap2=0.6e-9, mrg1=0.5e-9, mrg2=0.45e-9, mrg3=0.5e-9, mrg4=0.46e-9)
    m.update(over)
    return m


def good_step(**over):
    m = dict(vlow=3.5, vlow_prev=3.4995, vlow_last=3.5, vhigh=3.27, vhigh_prev=3.2702, vhigh_last=3.27, vdip=3.26,
             tband=check.T_STEP + 0.2e-6)
    m.update(over)
    return m


def raw_records(start_over=None, step_over=None, noload_over=None, ends=True):
    """Raw bench records of a small form; the *_over dicts change the ss 1.71 V point's measures."""
    out = []
    for corner, vdd in (("tt", 1.8), ("ss", 1.71), ("ff", 1.89)):
        pick = lambda o: (o or {}) if corner == "ss" else {}  # noqa: E731
        out.append(rec("startup_100u", corner, vdd=vdd, **good_startup(**pick(start_over))))
        out.append(rec("noload", corner, vdd=vdd, **{**dict(vout=2 * vdd - 0.02, vprev=2 * vdd - 0.021,
                                                         vlast=2 * vdd - 0.02, idd=15e-6, qsw=2e-14),
                                                      **pick(noload_over)}))
        out.append(rec("load_step", corner, vdd=vdd, **good_step(**pick(step_over))))
    if ends:
        out.append(rec("startup_100u", "ss", vdd=1.71, f=18e6, **good_startup(vout=3.1)))
        out.append(rec("startup_100u", "ff", vdd=1.89, f=22e6, **good_startup(vout=3.52)))
        out.append(rec("startup_100u", "ss", vdd=1.71, duty=0.45, **good_startup(vout=3.2)))
        out.append(rec("startup_100u", "ff", vdd=1.89, duty=0.55, **good_startup(vout=3.45)))
    return out


def records(**start_over):
    return [check.derive(r) for r in raw_records(start_over)]


def by_id(rows):
    return {r["id"]: r for r in rows}


def evaluate(recs, extra=AREA):
    return by_id(check.evaluate(ROWS, recs, extra=extra))


# ------------------------------------------------------------------------------------------- derive

def test_derive_startup():
    d = check.derive(rec("startup_100u", **good_startup()))
    assert d["ripple"] == pytest.approx(0.02)
    assert d["efficiency"] == pytest.approx(100 * 3.3 * 100e-6 / (1.8 * 210e-6))
    assert d["t_start"] == pytest.approx(0.4e-6)
    assert d["t_gap"] == pytest.approx(0.6e-9) and d["t_margin"] == pytest.approx(0.45e-9)
    assert d["duty"] == pytest.approx(50.0) and d["drift"] == pytest.approx(1e-3)
    assert check.derive(rec("startup_100u", duty=0.45, **good_startup()))["duty"] == pytest.approx(45.0)


def test_derive_load_step_and_failed_measure():
    d = check.derive(rec("load_step", **good_step(vdip=3.2)))
    assert d["rout"] == pytest.approx(0.23 / 90e-6)
    assert d["t_settle"] == pytest.approx(0.2e-6)
    assert d["drift_low"] == pytest.approx(0.5e-3) and d["drift_high"] == pytest.approx(-0.2e-3)
    assert d["drift"] == pytest.approx(0.5e-3) and "10 µA window" in d["drift_window"]
    # the step time comes from the record (a longer deck steps later)
    d = check.derive({**rec("load_step", **good_step(tband=5.3e-6)), "t_step": 5e-6})
    assert d["t_settle"] == pytest.approx(0.3e-6)
    d = check.derive(rec("noload", vout=3.5, idd="nan", qsw=None))
    assert math.isnan(d["idd"]) and math.isnan(d["qsw"]) and math.isnan(d["drift"])  # no halves: NaN
    with pytest.raises(ValueError, match="unknown bench"):
        check.derive(rec("nosuch"))


def test_derive_efficiency_sign_and_zero_current():
    assert check.derive(rec("startup_100u", **good_startup(idd=-210e-6)))["efficiency"] < 0
    assert math.isinf(check.derive(rec("startup_100u", **good_startup(idd=0.0)))["efficiency"])
    assert math.isnan(check.derive(rec("startup_100u", **good_startup(idd="nan")))["efficiency"])


# ------------------------------------------------------------------------------------------- the good case

def test_all_rows_pass_and_json_shape():
    rows = check.evaluate(ROWS, records(), extra=AREA)
    bad = [(r["id"], r["where"]) for r in rows if not r["pass"]]
    assert bad == []
    doc = check.spec_json("joltkit_cp2x", rows, form="short")
    json.dumps(doc)  # serialisable
    assert doc["block"] == "joltkit_cp2x" and doc["pass"] is True
    for r in doc["rows"]:
        assert {"parameter", "unit", "required", "limit", "worst", "where", "margin", "pass"} <= set(r)
    r = by_id(rows)
    assert r["vout_100u"]["worst"] == pytest.approx(3.52) and "22 MHz" in r["vout_100u"]["where"]
    assert r["vin"]["worst"] == [1.71, 1.89] and r["fclk"]["worst"] == [18e6, 22e6]
    assert r["duty"]["worst"] == [pytest.approx(45.0), pytest.approx(55.0)]
    assert "regulating at both ends" in r["duty"]["where"]
    assert r["ripple"]["margin"] == pytest.approx(0.03)
    assert r["rout"]["worst"] == pytest.approx(0.23 / 90e-6)


def test_a_bad_value_fails_its_row_with_negative_margin():
    rows = evaluate(records(vmax=3.35, vmin=3.29))
    assert not rows["ripple"]["pass"]
    assert rows["ripple"]["margin"] == pytest.approx(-0.01)
    assert rows["ripple"]["where"].startswith("ss, 27 °C, VDD 1.71 V")


def test_nominal_clock_only_rows_ignore_the_clock_edges():
    recs = records()
    recs[-3] = {**recs[-3], "efficiency": 10.0}  # the 22 MHz case must not count for efficiency
    assert recs[-3]["f"] == 22e6
    assert evaluate(recs)["efficiency"]["pass"]
    recs = records()
    recs[-1] = {**recs[-1], "efficiency": 10.0}  # a duty case (20 MHz) does count
    assert recs[-1]["duty"] == pytest.approx(55.0)
    row = evaluate(recs)["efficiency"]
    assert not row["pass"] and "duty 55 %" in row["where"]


def test_failed_measure_missing_data_and_area():
    rows = evaluate(records(gap1=float("nan")))
    assert not rows["t_nonoverlap"]["pass"] and "no value" in rows["t_nonoverlap"]["where"]
    assert "ss, 27 °C, VDD 1.71 V" in rows["t_nonoverlap"]["where"]
    rows = evaluate([r for r in records() if r["bench"] != "load_step"])
    assert not rows["rout"]["pass"] and rows["rout"]["where"] == "no data"
    rows = evaluate(records(), extra={})
    assert not rows["area"]["pass"] and "no value" in rows["area"]["where"]


def test_both_sided_row_reports_the_nearer_limit():
    v = evaluate(records())["vout_100u"]
    assert v["margin"] == pytest.approx(min(3.1 - 2.97, 3.63 - 3.52))
    assert check._margin(3.0, {"min": 2.97, "max": None}) == pytest.approx(0.03)
    assert check._margin(4.0, {"min": None, "max": 3.63}) == pytest.approx(-0.37)


def test_format_rows_marks_failures():
    text = check.format_rows(check.evaluate(ROWS, records(vmax=3.4), extra=AREA))
    assert "FAIL" in text and "ripple" in text


# ------------------------------------------------------------------------------------------- physical ranges

def _step_rows(**step_over):
    return evaluate([check.derive(r) for r in raw_records(step_over=step_over)])


def test_negative_rout_fails_naming_the_case_and_zero_passes():
    rows = _step_rows(vlow=3.26, vhigh=3.27)  # VOUT higher at 100 µA than at 10 µA: -111 Ω
    r = rows["rout"]
    assert not r["pass"] and r["worst"] == pytest.approx(-0.01 / 90e-6)
    assert r["where"].startswith("non-physical") and "ss, 27 °C, VDD 1.71 V, 20 MHz (load_step)" in r["where"]
    assert _step_rows(vlow=3.27, vhigh=3.27)["rout"]["pass"]  # 0 Ω: the edge of the physical range


def test_rout_just_past_its_limit_fails_and_just_inside_passes():
    lim = ROWS.row("rout").limits["max"]
    assert not _step_rows(vlow=3.27 + 90e-6 * (lim + 1), vhigh=3.27)["rout"]["pass"]
    assert _step_rows(vlow=3.27 + 90e-6 * (lim - 1), vhigh=3.27)["rout"]["pass"]


def test_efficiency_over_100_percent_fails_and_just_under_passes():
    # efficiency = 100 * VOUT * 100 µA / (VDD * IDD): IDD for 100.1 % and 99.9 % at 3.3 V, 1.71 V
    idd = lambda eta: 100 * 3.3 * 100e-6 / (1.71 * eta)  # noqa: E731
    r = evaluate(records(idd=idd(100.1)))["efficiency"]
    assert not r["pass"] and "non-physical" in r["where"] and "outside 0 .. 100" in r["where"]
    assert "ss, 27 °C, VDD 1.71 V" in r["where"]
    assert evaluate(records(idd=idd(99.9)))["efficiency"]["pass"]
    r = evaluate(records(idd=-210e-6))["efficiency"]  # current into VDD: negative efficiency
    assert not r["pass"] and "non-physical" in r["where"]
    r = evaluate(records(idd=0.0))["efficiency"]
    assert not r["pass"] and "non-physical" in r["where"] and "ss, 27 °C" in r["where"]


def test_efficiency_just_under_its_limit_fails():
    idd = lambda eta: 100 * 3.3 * 100e-6 / (1.71 * eta)  # noqa: E731
    lim = ROWS.row("efficiency").limits["min"]
    assert not evaluate(records(idd=idd(lim - 0.01)))["efficiency"]["pass"]
    assert evaluate(records(idd=idd(lim + 0.01)))["efficiency"]["pass"]


@pytest.mark.parametrize("row_id, over, good", [
    ("ripple", {"vmax": 3.289, "vmin": 3.29}, {"vmax": 3.29, "vmin": 3.29}),       # -1 mV ripple: swapped
    ("startup", {"tcross": check.T_RAMP - 1e-9}, {"tcross": check.T_RAMP}),          # VOUT there before VDD
    ("t_nonoverlap", {"gap1": 20.1e-9, "gap2": 20.1e-9}, None),                      # another edge caught
    ("t_nonoverlap", {"gap1": -20.1e-9}, None),
    ("t_gate_margin", {"mrg2": 20.1e-9, "mrg1": 20.1e-9, "mrg3": 20.1e-9, "mrg4": 20.1e-9}, None),
    ("t_gate_margin", {"mrg2": -20.1e-9}, None),
])
def test_non_physical_startup_values_fail_naming_the_case(row_id, over, good):
    r = evaluate(records(**over))[row_id]
    assert not r["pass"] and r["where"].startswith("non-physical"), r
    assert "ss, 27 °C, VDD 1.71 V, 20 MHz (startup_100u)" in r["where"]
    if good:
        assert evaluate(records(**good))[row_id]["pass"]


def test_a_real_overlap_is_physical_and_fails_the_limit_not_the_range():
    r = evaluate(records(gap1=-0.1e-9))["t_nonoverlap"]
    assert not r["pass"] and r["worst"] == pytest.approx(-0.1e-9) and not r["where"].startswith("non-physical")


def test_non_physical_noload_and_settling_values():
    rows = evaluate([check.derive(r) for r in raw_records(noload_over={"idd": -1e-9, "qsw": -1e-18})])
    assert not rows["idd_noload"]["pass"] and "non-physical" in rows["idd_noload"]["where"]
    assert not rows["shoot_through"]["pass"] and "non-physical" in rows["shoot_through"]["where"]
    rows = evaluate([check.derive(r) for r in raw_records(noload_over={"idd": 0.0, "qsw": 0.0})])
    assert rows["idd_noload"]["pass"] and rows["shoot_through"]["pass"]
    r = _step_rows(tband=check.T_STEP - 1e-9)["load_step_settle"]
    assert not r["pass"] and "non-physical" in r["where"] and "(load_step)" in r["where"]
    assert _step_rows(tband=check.T_STEP)["load_step_settle"]["pass"]


def test_missing_measure_fails_naming_the_case():
    raw = raw_records()
    del raw[1]["measures"]["idd"]  # tt noload
    rows = evaluate([check.derive(r) for r in raw])
    assert not rows["idd_noload"]["pass"]
    assert rows["idd_noload"]["where"].startswith("no value") and "tt, 27 °C, VDD 1.8 V" in rows["idd_noload"]["where"]
    raw = raw_records()
    raw[5]["measures"]["vhigh"] = None  # ss load_step
    r = evaluate([check.derive(r) for r in raw])["rout"]
    assert not r["pass"] and "no value" in r["where"] and "ss, 27 °C, VDD 1.71 V, 20 MHz (load_step)" in r["where"]


@pytest.mark.parametrize("row_id, over, named", [
    ("t_nonoverlap", {"gap2": math.nan}, "gap2"),        # Python's min(gap1, nan) is gap1: the hole mended
    ("t_nonoverlap", {"gap1": math.nan}, "gap1"),
    ("t_nonoverlap", {"gap1": math.nan, "gap2": None}, "gap1, gap2"),
    ("t_gate_margin", {"mrg3": math.nan}, "mrg3"),
    ("t_gate_margin", {"mrg1": math.nan}, "mrg1"),
    ("t_gate_margin", {"mrg4": None}, "mrg4"),
])
def test_a_failed_gap_or_margin_in_any_place_fails_its_row_naming_the_measure(row_id, over, named):
    qty = check.ROW_MEASURES[row_id][1]
    d = check.derive(rec("startup_100u", **good_startup(**over)))
    assert math.isnan(d[qty]) and d[f"{qty}_missing"] == named
    assert f"{qty}_missing" not in check.derive(rec("startup_100u", **good_startup()))
    r = evaluate(records(**over))[row_id]
    assert not r["pass"] and r["worst"] is None and r["margin"] is None
    assert r["where"] == (f"no value (NaN: the measurement did not happen) [{named} missing] at "
                          f"ss, 27 °C, VDD 1.71 V, 20 MHz (startup_100u)"), r["where"]


def test_area_non_physical_and_past_limit():
    assert not evaluate(records(), extra={"area": -0.01})["area"]["pass"]
    assert "non-physical" in evaluate(records(), extra={"area": -0.01})["area"]["where"]
    lim = ROWS.row("area").limits["max"]
    assert not evaluate(records(), extra={"area": lim * 1.001})["area"]["pass"]
    assert evaluate(records(), extra={"area": lim * 0.999})["area"]["pass"]


def test_every_row_has_a_physical_range_that_holds_its_limits():
    for r in ROWS.rows:
        assert r.physical["min"] is not None or r.physical["max"] is not None, r.id
    assert ROWS.row("efficiency").physical == {"min": 0.0, "max": 100.0}
    assert ROWS.row("rout").physical["min"] == 0.0


# ------------------------------------------------------------------------------------------- steady state

@pytest.mark.parametrize("sign", [1, -1])
def test_unsettled_10u_window_fails_rout_and_settling(sign):
    d = sign * (check.DRIFT_MAX + 0.1e-3)
    rows = _step_rows(vlow_prev=3.5 - d, vlow_last=3.5)
    for rid in ("rout", "load_step_settle"):
        assert not rows[rid]["pass"], rows[rid]
        assert rows[rid]["where"].startswith(f"not settled: VOUT moved {d * 1e3:.1f} mV between the two halves of "
                                             "the 10 µA window before the step at ss, 27 °C, VDD 1.71 V")
    d = sign * (check.DRIFT_MAX - 0.1e-3)
    rows = _step_rows(vlow_prev=3.5 - d, vlow_last=3.5)
    assert rows["rout"]["pass"] and rows["load_step_settle"]["pass"]


@pytest.mark.parametrize("sign", [1, -1])
def test_unsettled_100u_window_fails_rout(sign):
    d = sign * (check.DRIFT_MAX + 0.1e-3)
    r = _step_rows(vhigh_prev=3.27 - d, vhigh_last=3.27)["rout"]
    assert not r["pass"] and "100 µA window at the end" in r["where"] and r["where"].startswith("not settled")
    d = sign * (check.DRIFT_MAX - 0.1e-3)
    assert _step_rows(vhigh_prev=3.27 - d, vhigh_last=3.27)["rout"]["pass"]


def test_load_step_without_window_halves_is_not_settled():
    r = _step_rows(vlow_prev=None, vlow_last=None)["rout"]
    assert not r["pass"] and "not measured" in r["where"]


def test_unsettled_startup_and_noload_windows_fail():
    rows = evaluate(records(vprev=3.3 - check.DRIFT_MAX - 0.1e-3, vlast=3.3))
    assert not rows["vout_100u"]["pass"] and rows["vout_100u"]["where"].startswith("not settled")
    rows = evaluate([check.derive(r) for r in raw_records(noload_over={"vprev": 3.4 - check.DRIFT_MAX - 0.1e-3,
                                                                      "vlast": 3.4})])
    assert not rows["idd_noload"]["pass"] and rows["idd_noload"]["where"].startswith("not settled")


# ------------------------------------------------------------------------------------------- range rows

def _without(pred):
    return [check.derive(r) for r in raw_records() if not pred(r)]


@pytest.mark.parametrize("row_id, pred, text", [
    ("fclk", lambda r: r["f"] == 18e6, "no case at the low end (fCLK 18 MHz) ran"),
    ("fclk", lambda r: r["f"] == 22e6, "no case at the high end (fCLK 22 MHz) ran"),
    ("duty", lambda r: r.get("duty") == 0.45, "no case at the low end (duty 45 %) ran"),
    ("duty", lambda r: r.get("duty") == 0.55, "no case at the high end (duty 55 %) ran"),
    ("vin", lambda r: r["vdd"] == 1.71 and r["bench"] == "startup_100u", "no case at the low end (VDD 1.71 V) ran"),
    ("vin", lambda r: r["vdd"] == 1.89 and r["bench"] == "startup_100u", "no case at the high end (VDD 1.89 V) ran"),
])
def test_a_range_end_not_run_fails(row_id, pred, text):
    r = evaluate(_without(pred))[row_id]
    assert not r["pass"] and text in r["where"], r


def test_vin_counts_only_cases_that_show_regulation():
    # noload and load_step at 1.71 V do not show VOUT at 100 µA: without startup_100u there, the end is not run
    recs = [r for r in records() if not (r["vdd"] == 1.71 and r["bench"] == "startup_100u")]
    assert any(r["vdd"] == 1.71 for r in recs)
    assert "no case at the low end (VDD 1.71 V) ran" in evaluate(recs)["vin"]["where"]


def _end(pred, **over):
    raw = raw_records()
    for r in raw:
        if pred(r):
            r["measures"].update(over)
    return evaluate([check.derive(r) for r in raw])


VOUT_MIN = ROWS.row("vout_100u").limits["min"]
VOUT_MAX = ROWS.row("vout_100u").limits["max"]


@pytest.mark.parametrize("row_id, pred, end", [
    ("duty", lambda r: r.get("duty") == 0.45, "low end (duty 45 %)"),
    ("duty", lambda r: r.get("duty") == 0.55, "high end (duty 55 %)"),
    ("fclk", lambda r: r["f"] == 18e6, "low end (fCLK 18 MHz)"),
    ("fclk", lambda r: r["f"] == 22e6, "high end (fCLK 22 MHz)"),
    ("vin", lambda r: r["vdd"] == 1.71 and r["bench"] == "startup_100u" and r["f"] == 20e6 and "duty" not in r,
     "low end (VDD 1.71 V)"),
    ("vin", lambda r: r["vdd"] == 1.89 and r["bench"] == "startup_100u" and r["f"] == 20e6 and "duty" not in r,
     "high end (VDD 1.89 V)"),
])
def test_a_range_end_not_regulating_fails(row_id, pred, end):
    for vout in (VOUT_MIN - 1e-3, VOUT_MAX + 1e-3):  # just past either side of the VOUT row
        r = _end(pred, vout=vout, vprev=vout, vlast=vout)[row_id]
        assert not r["pass"] and f"not regulating at the {end}" in r["where"] and f"VOUT {vout:.4g} V" in r["where"], r
    r = _end(pred, vprev=3.3 - check.DRIFT_MAX - 0.1e-3, vlast=3.3)[row_id]  # not settled there
    assert not r["pass"] and f"not regulating at the {end}: not settled" in r["where"], r
    r = _end(pred, vout=float("nan"))[row_id]
    assert not r["pass"] and "VOUT not measured" in r["where"]
    for vout in (VOUT_MIN + 1e-3, VOUT_MAX - 1e-3):  # just inside: the end regulates
        r = _end(pred, vout=vout, vprev=vout, vlast=vout)[row_id]
        assert r["pass"], r


def test_duty_constants_are_the_spec_rows_ends():
    lim = ROWS.row("duty").limits
    assert (check.DUTY_MIN * 100, check.DUTY * 100, check.DUTY_MAX * 100) == \
        (pytest.approx(lim["min"]), pytest.approx(lim["typ"]), pytest.approx(lim["max"]))
    f = ROWS.row("fclk").limits
    assert (DESIGN.f_min, DESIGN.f_max) == (pytest.approx(f["min"]), pytest.approx(f["max"]))


# ------------------------------------------------------------------------------------------- UNMET.yaml

def _entry(row, form="short", view="schematic", worst=3540.0):
    return unmet.parse({"rows": [{"block": "cp2x", "view": view, "row": row, "required": "(added row)",
                                  "limit": "≤ 3500 Ω", "runs": {form: {"worst": worst, "where": "sf",
                                                                       "commit": "abc1234", "date": "2026-12-18"}}}]})[0]


def test_reconcile_with_the_list():
    bad = check.evaluate(ROWS, [check.derive(r) for r in raw_records(step_over={"vlow": 3.6})], extra=AREA)
    assert [r["id"] for r in bad if not r["pass"]] == ["rout"]
    assert not check.reconcile(bad, "schematic", "short", []).ok            # failing, not listed
    worst = next(r["worst"] for r in bad if r["id"] == "rout")
    rec = check.reconcile(bad, "schematic", "short", [_entry("rout", worst=worst)])
    assert rec.ok and "rout" in rec.text()
    # the listed figure one resolution step off, either way: worse or better than listed
    step = check.load_spec().row("rout").step(worst)
    assert check.reconcile(bad, "schematic", "short", [_entry("rout", worst=worst - 1.01 * step)]).worse
    assert check.reconcile(bad, "schematic", "short", [_entry("rout", worst=worst + 1.01 * step)]).better
    good = check.evaluate(ROWS, records(), extra=AREA)
    assert not check.reconcile(good, "schematic", "short", [_entry("rout")]).ok   # listed, passes: stale
    assert check.reconcile(good, "schematic", "short", [_entry("rout", form="full")]).ok  # other form: not judged
    assert not check.reconcile(bad, "schematic", "short", [_entry("rout", view="post-layout")]).ok
    assert check.reconcile(good, "schematic", "short", []).ok


def test_layout_rows_from_a_record():
    rec = {"klayout_drc": 0, "magic_drc": 0, "lvs": "match", "lvs_clean": True, "device_units": "ok",
           "guard_rings": "ok", "guard_rings_checked": {"clean": True}}
    rows = check.layout_rows(rec)
    assert [r["id"] for r in rows] == list(unmet.LAYOUT_ROWS) and all(r["pass"] for r in rows)
    rows = {r["id"]: r for r in check.layout_rows({**rec, "device_units": "nfet W=1: layout 4, reference 0"})}
    assert not rows["device_units"]["pass"] and rows["device_units"]["worst"] == 1
    assert rows["device_units"]["differences"] == ["nfet W=1: layout 4, reference 0"]
    rows = {r["id"]: r for r in check.layout_rows({k: v for k, v in rec.items() if k != "guard_rings"})}
    assert not rows["guard_rings"]["pass"] and rows["guard_rings"]["worst"] == "not run"


@pytest.mark.parametrize("row_id, field, bad, good", [
    ("vin", "vdd", -0.01, 0.0),      # a negative supply: sign error
    ("fclk", "f", -1.0, 0.0),
    ("duty", "duty", 100.01, 100.0),  # percent
    ("duty", "duty", -0.01, 0.0),
])
def test_range_rows_fail_on_a_non_physical_case_value(row_id, field, bad, good):
    recs = records()
    recs.append({**recs[0], field: bad})
    r = evaluate(recs)[row_id]
    assert not r["pass"] and r["where"].startswith("non-physical"), r
    row = ROWS.row(row_id)
    assert row.non_physical(good) is None and row.non_physical(bad) is not None


@pytest.mark.parametrize("row_id, bench", [("vout_100u", "startup_100u"), ("vout_noload", "noload")])
def test_negative_vout_is_non_physical(row_id, bench):
    recs = records()
    i = next(i for i, r in enumerate(recs) if r["bench"] == bench)
    recs[i] = {**recs[i], "vout": -0.001}
    r = evaluate(recs)[row_id]
    assert not r["pass"] and r["where"].startswith("non-physical")
    assert ROWS.row(row_id).non_physical(0.0) is None
