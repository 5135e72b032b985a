"""The charge pump's checker on synthetic bench records (no ngspice)."""
import json
import math

import pytest

from blocks.cp2x import check
from blocks.cp2x.design import DESIGN

ROWS = check.load_spec()


def rec(bench, corner="tt", temp=27.0, vdd=1.8, f=20e6, **m):
    return {"bench": bench, "corner": corner, "temp": temp, "vdd": vdd, "f": f, "measures": m}


def good_startup(**over):
    m = dict(vout=3.3, vmax=3.31, vmin=3.29, idd=210e-6, tcross=0.5e-6, gap1=0.7e-9, gap2=0.6e-9,
             mrg1=0.5e-9, mrg2=0.45e-9, mrg3=0.5e-9, mrg4=0.46e-9)
    m.update(over)
    return m


def records(**start_over):
    out = []
    for corner, vdd in (("tt", 1.8), ("ss", 1.71), ("ff", 1.89)):
        out.append(rec("startup_100u", corner, vdd=vdd, **good_startup(**(start_over if corner == "ss" else {}))))
        out.append(rec("noload", corner, vdd=vdd, vout=2 * vdd - 0.02, idd=15e-6, qsw=2e-14))
        out.append(rec("load_step", corner, vdd=vdd, vlow=3.5, vhigh=3.27, vdip=3.26, tband=1.2e-6))
    out.append(rec("startup_100u", "ss", vdd=1.71, f=18e6, **good_startup(vout=3.1)))
    out.append(rec("startup_100u", "ff", vdd=1.89, f=22e6, **good_startup(vout=3.52)))
    return [check.derive(r) for r in out]


def by_id(rows):
    return {r["id"]: r for r in rows}


def test_derive_startup():
    d = check.derive(rec("startup_100u", **good_startup()))
    assert d["ripple"] == pytest.approx(0.02)
    assert d["efficiency"] == pytest.approx(100 * 3.3 * 100e-6 / (1.8 * 210e-6))
    assert d["t_start"] == pytest.approx(0.4e-6)
    assert d["t_gap"] == pytest.approx(0.6e-9) and d["t_margin"] == pytest.approx(0.45e-9)


def test_derive_load_step_and_failed_measure():
    d = check.derive(rec("load_step", vlow=3.5, vhigh=3.27, vdip=3.2, tband=1.2e-6))
    assert d["rout"] == pytest.approx(0.23 / 90e-6)
    assert d["t_settle"] == pytest.approx(0.2e-6)
    d = check.derive(rec("noload", vout=3.5, idd="nan", qsw=None))
    assert math.isnan(d["idd"]) and math.isnan(d["qsw"])
    with pytest.raises(ValueError, match="unknown bench"):
        check.derive(rec("nosuch"))


def test_all_rows_pass_and_json_shape():
    rows = check.evaluate(ROWS, records(), extra={"area": 0.045})
    bad = [r["id"] for r in rows if not r["pass"]]
    assert bad == []
    doc = check.spec_json("joltkit_cp2x", rows, form="short")
    json.dumps(doc)  # serialisable
    assert doc["block"] == "joltkit_cp2x" and doc["pass"] is True
    for r in doc["rows"]:
        assert {"parameter", "unit", "brief", "limit", "worst", "where", "margin", "pass"} <= set(r)
    r = by_id(rows)
    assert r["vout_100u"]["worst"] == pytest.approx(3.52) and "22 MHz" in r["vout_100u"]["where"]
    assert r["vin"]["worst"] == [1.71, 1.89] and r["fclk"]["worst"] == [18e6, 22e6]
    assert r["ripple"]["margin"] == pytest.approx(0.03)


def test_a_bad_value_fails_its_row_with_negative_margin():
    rows = by_id(check.evaluate(ROWS, records(vmax=3.35, vmin=3.29), extra={"area": 0.045}))
    assert not rows["ripple"]["pass"]
    assert rows["ripple"]["margin"] == pytest.approx(-0.01)
    assert rows["ripple"]["where"].startswith("ss, 27 °C, VDD 1.71 V")


def test_nominal_clock_only_rows_ignore_the_clock_edges():
    recs = records()
    recs[-1] = {**recs[-1], "efficiency": 10.0}  # a 22 MHz case must not count for efficiency
    rows = by_id(check.evaluate(ROWS, recs, extra={"area": 0.045}))
    assert rows["efficiency"]["pass"]


def test_failed_measure_missing_data_and_missing_range_fail():
    recs = records(gap1=float("nan"))
    rows = by_id(check.evaluate(ROWS, recs, extra={"area": 0.045}))
    assert not rows["t_nonoverlap"]["pass"] and "measure failed" in rows["t_nonoverlap"]["where"]
    rows = by_id(check.evaluate(ROWS, [r for r in records() if r["bench"] != "load_step"], extra={"area": 0.045}))
    assert not rows["rout"]["pass"] and rows["rout"]["where"] == "no data"
    only_nominal = [r for r in records() if r["f"] == DESIGN.f_clk and r["vdd"] != 1.89]
    rows = by_id(check.evaluate(ROWS, only_nominal, extra={"area": 0.045}))
    assert not rows["fclk"]["pass"] and not rows["vin"]["pass"]
    rows = by_id(check.evaluate(ROWS, records(), extra={}))
    assert not rows["area"]["pass"]


def test_both_sided_row_reports_the_nearer_limit():
    rows = by_id(check.evaluate(ROWS, records(), extra={"area": 0.045}))
    v = rows["vout_100u"]
    assert v["margin"] == pytest.approx(min(3.1 - 2.97, 3.63 - 3.52))
    assert check._margin(3.0, {"min": 2.97, "max": None}) == pytest.approx(0.03)
    assert check._margin(4.0, {"min": None, "max": 3.63}) == pytest.approx(-0.37)


def test_format_rows_marks_failures():
    text = check.format_rows(check.evaluate(ROWS, records(vmax=3.4), extra={"area": 0.045}))
    assert "FAIL" in text and "ripple" in text
