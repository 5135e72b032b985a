"""blocks.ldo.check: post-processing and the spec check, without ngspice."""
import json
import math

import numpy as np
import pytest

from blocks.ldo import check as C
from joltkit.spec import table as spec_table


def _two_pole(f, t0=1000.0, p1=10.0, p2=1e5):
    s = 1j * f
    return t0 / ((1 + s / p1) * (1 + s / p2))


def test_phase_margin_two_pole():
    f = np.logspace(0, 8, 801)
    pm, fc, t0 = C.phase_margin(f, _two_pole(f))
    # |T| = 1 where f^2 (1 + f^2/p2^2) = (t0 p1)^2, i.e. fc ≈ 7.86 kHz; PM = 90° − atan(fc/p2)
    fc_exact = math.sqrt((-1 + math.sqrt(1 + 4 * (1e4 / 1e5) ** 2)) / 2) * 1e5
    assert fc == pytest.approx(fc_exact, rel=2e-3)
    assert pm == pytest.approx(90.0 - math.degrees(math.atan(fc_exact / 1e5)), abs=0.2)
    assert t0 == pytest.approx(1000.0 / math.sqrt(1.01))  # |T| at the first frequency, 1 Hz


def test_phase_margin_never_crosses_is_nan():
    f = np.logspace(0, 3, 31)
    pm, fc, _ = C.phase_margin(f, _two_pole(f, t0=1e9, p1=1e6, p2=1e7))
    assert math.isnan(pm) and math.isnan(fc)
    pm, _, _ = C.phase_margin(f, 0.5 * np.ones_like(f))
    assert math.isnan(pm)


def test_middlebrook_combination_recovers_return_ratio():
    # one loop: transconductance a from v_o, impedances zp (driving side) and zo (loop input side)
    a, zp, zo = 3e-3, 2e5 + 1e4j, 5e3 - 2e3j
    tv = zp * a + zp / zo
    ti = a * zo + zo / zp
    assert C.middlebrook(tv, ti) == pytest.approx(a * zp * zo / (zp + zo))


def test_dropout_voltage_interpolates():
    vin = np.linspace(1.6, 2.7, 111)
    vout = np.minimum(vin - 0.15, 1.8)  # 150 mV dropout, flat 1.8 V above
    assert C.dropout_voltage(vin, vout, 1.8) == pytest.approx(0.15, abs=1e-6)
    assert math.isnan(C.dropout_voltage(vin, np.full_like(vin, 1.8), 1.8))   # never falls
    assert math.isnan(C.dropout_voltage(vin, np.full_like(vin, 1.0), 1.8))   # never regulates


def test_step_extremes_and_settling():
    t = np.linspace(0, 4e-4, 4001)
    v = np.full_like(t, 1.8)
    v[(t >= 1e-4) & (t < 1.2e-4)] = 1.73      # 70 mV dip after the step
    v[(t >= 3e-4) & (t < 3.1e-4)] = 1.83      # 30 mV bump after the release
    e = C.step_extremes(t, v, 1e-4, 3e-4)
    assert e["undershoot"] == pytest.approx(0.07)
    assert e["overshoot"] == pytest.approx(0.03)
    assert C.settle_time(t, v, 1.8, 0.01, t0=3e-4) == pytest.approx(1e-5, abs=2e-7)
    v2 = v.copy()
    v2[-1] = 1.9
    assert math.isnan(C.settle_time(t, v2, 1.8, 0.01))


@pytest.fixture
def spec():
    return spec_table.load(C.SPEC)


def test_unmeasured_rows_never_pass(spec):
    rows = C.evaluate(spec, {})
    assert len(rows) == len(spec.rows)
    assert all(r["pass"] is False and r["where"] == "not measured" and not r["measured"] for r in rows)


def test_worst_value_uses_the_revised_limit(spec):
    figs = {"vout": [{"value": 1.80, "where": "tt"}, {"value": 1.72, "where": "ss"},
                     {"value": 1.85, "where": "ff"}],
            "dropout": [{"value": 0.25, "where": "sf 125C"}]}
    rows = {r["id"]: r for r in C.evaluate(spec, figs)}
    # ±5 % (revised): 1.71..1.89; 1.72 is closest to a limit
    assert rows["vout"]["worst"] == 1.72 and rows["vout"]["where"] == "ss"
    assert rows["vout"]["margin"] == pytest.approx(0.01) and rows["vout"]["pass"]
    assert rows["vout"]["limit"] == "1.71 … 1.89"
    assert not rows["dropout"]["pass"] and rows["dropout"]["margin"] == pytest.approx(-0.05)


def test_nan_values_count_as_not_measured(spec):
    rows = {r["id"]: r for r in C.evaluate(spec, {"pm": [{"value": float("nan"), "where": "x"}]})}
    assert rows["pm"]["where"] == "not measured" and not rows["pm"]["pass"]


def test_main_writes_spec_json_and_fails_on_unmeasured(tmp_path, capsys):
    m = tmp_path / "measured.json"
    m.write_text(json.dumps({"figures": {"iq": [{"value": 4e-6, "where": "tt 27C"}]}}))
    out = tmp_path / "spec.json"
    assert C.main(["--measured", str(m), "--out", str(out)]) == 1
    data = json.loads(out.read_text())
    assert data["block"] == "joltkit_ldo"
    keys = {"parameter", "unit", "brief", "limit", "worst", "where", "margin", "pass"}
    assert all(keys <= set(r) for r in data["rows"])
    iq = next(r for r in data["rows"] if r["id"] == "iq")
    assert iq["pass"] is True and iq["worst"] == 4e-6
    printed = capsys.readouterr().out
    assert "not measured" in printed and len([ln for ln in printed.splitlines() if ln.startswith("iq ")]) == 1


def test_suspect_points_fail_the_row_but_not_the_worst(spec):
    figs = {"iq": [{"value": 4e-6, "where": "tt"},
                   {"value": 8e-3, "where": "tt 125C", "suspect": "false op"}]}
    r = {x["id"]: x for x in C.evaluate(spec, figs)}["iq"]
    assert r["worst"] == 4e-6 and r["pass"] is False and "false op" in r["where"]
    assert "FAIL (unresolved)" in C.format_rows([r])
