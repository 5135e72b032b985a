"""The loop and dropout benches' post-processing and gates (no ngspice): the gain margin (blocks.ldo.check.gain_margin)
on synthetic loop gains with a known margin just inside and just past the gm row's 10 dB, its lower bound and its
unresolved cases; the dropout ramp's ripple (check.ramp_ripple) and the dropout_ripple row; the near-dropout loop
cases' regulation window; the worst value of the new rows on unequal inputs in both orders; and the case lists of
the forms (loop matrix, loop-only CI form, the load steps from 0 A and the loop at the largest ESR)."""
from __future__ import annotations

import math

import numpy as np
import pytest

from blocks.ldo import check as C
from blocks.ldo.benches import __main__ as B
from blocks.ldo.benches import decks as D
from joltkit.spec import table as T

EPS = 1e-6
SPEC = T.load(C.SPEC)
VOUT_LIMITS = C.row_limits("vout")
GM_MIN = SPEC.row("gm").limits["min"]                       # 10 dB
PMND_MIN = SPEC.row("pm_near_dropout").limits["min"]        # 30°
RIPPLE_MAX = SPEC.row("dropout_ripple").limits["max"]       # 10 mV
POLES = (10.0, 20e3, 150e3)                                 # Hz: a 3-pole loop with a gain margin near 10 dB


def _f(ppd: int = 20, fstop: float = D.LOOP_FSTOP) -> np.ndarray:
    return np.logspace(0.0, math.log10(fstop), int(round(ppd * math.log10(fstop))) + 1)


def _t(f, a0: float, poles=POLES) -> np.ndarray:
    s = 1j * np.asarray(f, float)
    out = np.full(s.shape, a0, dtype=complex)
    for p in poles:
        out = out / (1.0 + s / p)
    return out


def _exact_gm(a0: float, poles=POLES) -> float:
    """−20·log10|T| where the 3-pole phase is exactly −180° (bisection on the phase, no sampling)."""
    lo, hi = poles[1], 1e9
    for _ in range(200):
        mid = math.sqrt(lo * hi)
        ph = -sum(math.degrees(math.atan(mid / p)) for p in poles)
        lo, hi = (mid, hi) if ph > -180.0 else (lo, mid)
    return -20.0 * math.log10(abs(_t([lo], a0, poles)[0]))


def _a0_for(gm_db: float, poles=POLES) -> float:
    """The DC gain that gives the 3-pole loop a gain margin of gm_db (the crossing frequency does not move with it)."""
    return 10.0 ** ((_exact_gm(1.0, poles) - gm_db) / 20.0)


def _gm_row(entries) -> dict:
    return {r["id"]: r for r in C.evaluate(SPEC, {"gm": entries})}["gm"]


# ----------------------------------------------------------------------------- the gain margin

@pytest.mark.parametrize("ppd", [20, 200])
def test_gain_margin_of_a_three_pole_loop_is_its_known_value(ppd):
    a0 = _a0_for(12.0)
    gm, f180, bound = C.gain_margin(_f(ppd), _t(_f(ppd), a0))
    assert not bound and gm == pytest.approx(12.0, abs=0.02 if ppd == 20 else 0.002)
    assert POLES[1] < f180 < POLES[2] * 3


@pytest.mark.parametrize("gm_db, passes", [(GM_MIN + 0.01, True), (GM_MIN - 0.01, False)])
def test_gain_margin_just_inside_and_just_past_the_row(gm_db, passes):
    f = _f(200)
    gm, _, bound = C.gain_margin(f, _t(f, _a0_for(gm_db)))
    assert not bound and gm == pytest.approx(gm_db, abs=0.003)
    r = _gm_row([{"value": gm, "where": "tt 27C 2.7V 20.0 mA"}])
    assert r["pass"] is passes


def test_gain_margin_without_a_180_degree_crossing_is_a_lower_bound_at_the_sweep_top():
    f = _f()
    t = _t(f, 1000.0, poles=(10.0, 1e5))          # two poles: the phase lag never reaches 180°
    gm, fx, bound = C.gain_margin(f, t)
    assert bound and fx == f[-1] and math.isfinite(gm)
    assert gm == pytest.approx(-20.0 * math.log10(abs(t[-1])))


def test_a_loop_that_is_unstable_just_past_zero_margin_has_no_gain_margin():
    f = _f(200)
    # the DC gain at which the phase margin is 0: bisection on phase_margin itself
    lo, hi = 1.0, 1e9
    for _ in range(200):
        mid = math.sqrt(lo * hi)
        lo, hi = (mid, hi) if C.phase_margin(f, _t(f, mid))[0] > 0 else (lo, mid)
    inside = C.gain_margin(f, _t(f, lo * (1 - 1e-3)))
    past = C.gain_margin(f, _t(f, hi * (1 + 1e-3)))
    assert math.isfinite(inside[0]) and 0.0 < inside[0] < 0.1
    assert math.isnan(past[0]) and math.isnan(past[1]) and not past[2]


@pytest.mark.parametrize("garble", [
    lambda f, t: (f, np.where(np.arange(t.size) == 40, np.nan, t)),     # a NaN point
    lambda f, t: (f[:-1], t),                                           # lengths differ
    lambda f, t: (f, -t),                                               # positive feedback (T(0) < 0)
    lambda f, t: (f, t / 1e6),                                          # no loop gain (|T(0)| < 1)
    lambda f, t: (f[::-1], t[::-1]),                                    # frequency not rising
    lambda f, t: (f[:1], t[:1]),                                        # one point
], ids=["nan", "lengths", "negative", "no-gain", "falling-f", "one-point"])
def test_a_garbled_loop_gain_gives_no_margin(garble):
    f = _f()
    gm, fx, bound = C.gain_margin(*garble(f, _t(f, _a0_for(20.0))))
    assert math.isnan(gm) and math.isnan(fx) and not bound


def test_gm_worst_is_the_least_in_both_orders():
    for vals in ((12.0, 11.0), (11.0, 12.0)):
        r = _gm_row([{"value": v, "where": f"p{v:g}"} for v in vals])
        assert r["worst"] == 11.0 and "p11" in r["where"]


def test_one_loop_point_just_past_fails_the_row_and_the_rest_pass():
    ok = [{"value": 20.0 + i, "where": f"tt 27C 2.7V pt{i}"} for i in range(5)]
    assert _gm_row(ok)["pass"]
    r = _gm_row(ok[:2] + [{"value": GM_MIN - 0.01, "where": "sf -40C 5.5V 20.0 mA"}] + ok[2:])
    assert not r["pass"] and "sf -40C 5.5V" in r["where"]
    r = _gm_row(ok[:2] + [{"value": GM_MIN + 0.01, "where": "sf -40C 5.5V 20.0 mA"}] + ok[2:])
    assert r["pass"]


# ----------------------------------------------------------------------------- loop cases through the figures

def _op(vin: float, vout: float = 1.79) -> dict:
    return {"nodes": 774, "max": ["vin", vin], "min": ["vss", 0.0], "vout": vout, "state_vout": vout}


def _loop_case(tmp_path, case: B.Case, t: np.ndarray, f: np.ndarray, vout: float = 1.79) -> dict:
    np.savetxt(tmp_path / "loop.dat", np.column_stack([f, t.real, f, t.imag]))
    fig: dict = {}
    res = {"values": {"vout_op": vout}, "folder": str(tmp_path), "op": _op(case.vin, vout)}
    B._case_figures(case, res, fig, {}, *VOUT_LIMITS)
    assert set(fig) <= set(B.rows_of(case))
    return fig


def test_a_loop_case_feeds_pm_and_gm_and_a_near_dropout_case_its_own_row(tmp_path):
    f = _f()
    t = _t(f, _a0_for(15.0))
    fig = _loop_case(tmp_path, B._loop("sf", -40, 2.7, 0.02, D.ESR_MAX), t, f)
    assert set(fig) == {"pm", "gm"} and "ESR 100 mΩ" in fig["gm"][0]["where"]
    assert fig["gm"][0]["value"] == pytest.approx(15.0, abs=0.05) and "suspect" not in fig["gm"][0]
    fig = _loop_case(tmp_path, B._loop("sf", -40, 2.2, 0.02), t, f)
    assert set(fig) == {"pm_near_dropout", "gm"}
    assert B.rows_of(B._loop("sf", -40, 2.2, 0.02)) == ("pm_near_dropout", "gm")


def test_a_bound_gain_margin_says_so_and_an_unstable_loop_is_unresolved(tmp_path):
    f = _f()
    fig = _loop_case(tmp_path, B._loop("tt", 27, 2.7, 1e-6), _t(f, 1000.0, poles=(10.0, 1e5)), f)
    e, = fig["gm"]
    assert "lower bound" in e["where"] and "suspect" not in e and math.isfinite(e["value"])
    fig = _loop_case(tmp_path, B._loop("tt", 27, 2.7, 1e-6), _t(f, 1e7), f)   # far past zero phase margin
    e, = fig["gm"]
    assert "unstable or undecided" in e["suspect"]
    assert not _gm_row(fig["gm"])["pass"]


@pytest.mark.parametrize("vout, ok", [(VOUT_LIMITS[0] + EPS, True), (VOUT_LIMITS[0] - EPS, False),
                                      (VOUT_LIMITS[1] - EPS, True), (VOUT_LIMITS[1] + EPS, False)])
def test_a_near_dropout_point_out_of_regulation_fails_naming_why(tmp_path, vout, ok):
    f = _f()
    fig = _loop_case(tmp_path, B._loop("fs", 125, 2.1, 0.02), _t(f, _a0_for(20.0)), f, vout=vout)
    for row in ("pm_near_dropout", "gm"):
        e, = fig[row]
        assert ("suspect" not in e) is ok, (row, e)
        if not ok:
            assert "not in regulation" in e["suspect"] and "fs 125C 2.1V" in e["where"]
    r = {x["id"]: x for x in C.evaluate(SPEC, fig)}["pm_near_dropout"]
    if not ok:
        assert not r["pass"] and "not in regulation" in r["where"]


def test_pm_near_dropout_just_inside_and_past_and_its_worst_in_both_orders():
    row = lambda es: {r["id"]: r for r in C.evaluate(SPEC, {"pm_near_dropout": es})}["pm_near_dropout"]  # noqa: E731
    assert row([{"value": PMND_MIN + 0.01, "where": "a"}])["pass"]
    assert not row([{"value": PMND_MIN - 0.01, "where": "a"}])["pass"]
    for vals in ((45.0, 35.0), (35.0, 45.0)):
        r = row([{"value": v, "where": f"p{v:g}"} for v in vals])
        assert r["worst"] == 35.0 and "p35" in r["where"]


# ----------------------------------------------------------------------------- the ripple on the dropout ramp

def _ramp(burst_at: float | None = None, burst_pp: float = 0.0, n: int = 2001, t_end: float = 5.05e-3):
    t = np.linspace(0.0, t_end, n)
    vout = 1.79 - 2.0 * t + 1e-4 * np.sin(2 * np.pi * t / 1e-3)      # a slope and a slow wobble (no ripple)
    if burst_at is not None:
        sel = (t >= burst_at) & (t < burst_at + 40e-6)
        vout = vout + np.where(sel, burst_pp / 2 * np.sin(2 * np.pi * (t - burst_at) / 10e-6), 0.0)
    return t, vout


def test_ramp_ripple_takes_out_the_trend_and_finds_a_burst():
    t, v = _ramp()
    rip, _ = C.ramp_ripple(t, v, 50e-6)
    assert rip < 5e-6          # the slow wobble left over a 50 µs line: about 1 µV
    t, v = _ramp(burst_at=2.0e-3, burst_pp=0.02)
    rip, at = C.ramp_ripple(t, v, 50e-6)
    assert rip == pytest.approx(0.02, rel=0.1) and 1.9e-3 <= at <= 2.05e-3


def test_ramp_ripple_worst_window_in_both_orders():
    t, v = _ramp()
    for first, second in ((0.004, 0.002), (0.002, 0.004)):
        a = (t >= 1.0e-3) & (t < 1.04e-3)
        b = (t >= 3.0e-3) & (t < 3.04e-3)
        w = v + np.where(a, first / 2 * np.sin(2 * np.pi * t / 10e-6), 0.0) \
            + np.where(b, second / 2 * np.sin(2 * np.pi * t / 10e-6), 0.0)
        rip, at = C.ramp_ripple(t, w, 50e-6)
        assert rip == pytest.approx(0.004, rel=0.1)
        assert (at < 2e-3) is (first > second)


@pytest.mark.parametrize("garble", [
    lambda t, v: (t, np.where(np.arange(v.size) == 10, np.nan, v)),
    lambda t, v: (t[:-1], v),
    lambda t, v: (t[::-1], v),
    lambda t, v: (t[:2], v[:2]),
    lambda t, v: (t, v, 0.0),
], ids=["nan", "lengths", "time-falling", "too-short", "no-window"])
def test_a_garbled_ramp_has_no_ripple(garble):
    t, v = _ramp()
    args = garble(t, v)
    with pytest.raises(ValueError):
        C.ramp_ripple(*args) if len(args) == 3 else C.ramp_ripple(*args, 50e-6)


def _dropout_dat(tmp_path, burst_vin: float | None = None, burst_pp: float = 0.0, v_reg: float = 1.79):
    """A dropout.dat (wrdata pairs: t, VIN, t, VOUT, t, ground current, t, pass gate) of a block that regulates
    v_reg down to VIN = v_reg + 0.15 V and follows VIN below, with a burst of ripple around `burst_vin`."""
    t = np.linspace(0.0, D.DROP_HOLD + D.DROP_T_RAMP, 100101)   # 0.5 µs steps: the 10 µs burst resolved
    vin = np.where(t <= D.DROP_HOLD, 2.7, 2.7 - (t - D.DROP_HOLD) / D.DROP_T_RAMP * 1.0)
    vout = np.minimum(v_reg, vin - 0.15)
    if burst_vin is not None:
        t0 = D.DROP_HOLD + (2.7 - burst_vin) / 1.0 * D.DROP_T_RAMP
        sel = (t >= t0 - 20e-6) & (t < t0 + 20e-6)
        vout = vout + np.where(sel, burst_pp / 2 * np.sin(2 * np.pi * (t - t0) / 10e-6), 0.0)
    np.savetxt(tmp_path / "dropout.dat", np.column_stack([t, vin, t, vout, t, np.full_like(t, 3e-6), t, vin * 0]))
    fig: dict = {}
    res = {"values": {"vout_hold": v_reg}, "folder": str(tmp_path), "op": _op(2.7, v_reg)}
    rec = B._case_figures(B._c("dropout", "fs", 125, 2.7), res, fig, {}, *VOUT_LIMITS)
    return fig, rec


def test_the_dropout_case_judges_against_vout_regulated_at_2p7_v(tmp_path):
    fig, rec = _dropout_dat(tmp_path)
    assert set(fig) == {"dropout", "dropout_ripple", "ignd_dropout"} == set(B.rows_of(B._c("dropout", "fs", 125, 2.7)))
    assert rec["vout_ref"] == pytest.approx(1.79)
    # VOUT = VIN − 0.15 V below the knee: the 2 % point is at VIN = 0.98·1.79 + 0.15
    assert fig["dropout"][0]["value"] == pytest.approx(0.15, abs=2e-3)
    assert fig["dropout_ripple"][0]["value"] < 1e-4


@pytest.mark.parametrize("pp, passes", [(RIPPLE_MAX - 0.2e-3, True), (RIPPLE_MAX + 0.2e-3, False)])
def test_ripple_just_inside_and_past_the_row(tmp_path, pp, passes):
    fig, _ = _dropout_dat(tmp_path, burst_vin=2.3, burst_pp=pp)
    e, = fig["dropout_ripple"]
    assert e["value"] == pytest.approx(pp, rel=0.03)
    r = {x["id"]: x for x in C.evaluate(SPEC, fig)}["dropout_ripple"]
    assert r["pass"] is passes


def test_ripple_counts_only_above_vout_plus_the_dropout_limit(tmp_path):
    floor = 1.79 + SPEC.row("dropout").limits["max"]
    above, _ = _dropout_dat(tmp_path, burst_vin=floor + 0.01, burst_pp=0.05)
    below, _ = _dropout_dat(tmp_path, burst_vin=floor - 0.01, burst_pp=0.05)
    assert above["dropout_ripple"][0]["value"] > RIPPLE_MAX
    assert below["dropout_ripple"][0]["value"] < 1e-3


def test_one_corner_with_a_limit_cycle_fails_the_ripple_row_and_the_rest_pass():
    ok = [{"value": 2e-4, "where": f"{c} 20 mA"} for c in ("tt 27C", "ss 125C", "ff -40C")]
    row = lambda es: {r["id"]: r for r in C.evaluate(SPEC, {"dropout_ripple": es})}["dropout_ripple"]  # noqa: E731
    assert row(ok)["pass"]
    r = row(ok[:1] + [{"value": RIPPLE_MAX + EPS, "where": "sf -40C 20 mA"}] + ok[1:])
    assert not r["pass"] and "sf -40C" in r["where"]
    for vals in ((3e-3, 1e-3), (1e-3, 3e-3)):
        r = row([{"value": v, "where": f"p{v:g}"} for v in vals])
        assert r["worst"] == 3e-3 and "p0.003" in r["where"]


def test_a_dropout_case_without_its_waveform_flags_every_row(tmp_path):
    case = B._c("dropout", "fs", 125, 2.7)
    fig, _ = B.figures({case: {"values": {}, "folder": str(tmp_path / "gone"), "op": _op(2.7)}}, VOUT_LIMITS)
    for row in ("dropout", "dropout_ripple", "ignd_dropout"):
        assert "post-processing failed" in fig[row][0]["suspect"]
        assert not {r["id"]: r for r in C.evaluate(SPEC, fig)}[row]["pass"]


# ----------------------------------------------------------------------------- decks, start states, forms

def test_the_dropout_deck_loads_vout_with_a_sink_from_its_state_and_the_loop_deck_takes_its_esr(tmp_path):
    state = tmp_path / "s.ns"
    deck = D.dropout(tmp_path / "net.spice", state)(D.Point("fs", 125.0, 2.7))
    assert "ISINK vout 0 DC 0.02" in deck.body and "RLOAD" not in deck.body
    with pytest.raises(ValueError, match="needs a start state"):
        D._head(tmp_path / "net.spice", 2.7, 0.02, sink=True)
    deck = D.loop(tmp_path / "probe.spice", state, 0.02, esr=D.ESR_MAX)(D.Point("sf", -40.0, 2.7))
    assert f"RESR co 0 {D.ESR_MAX:g}" in deck.body
    assert f"RESR co 0 {D.ESR:g}" in D.loop(tmp_path / "p.spice", state, 0.02)(D.Point("sf", -40.0, 2.7)).body


def test_each_case_starts_from_a_state_at_its_own_load_and_vin():
    assert B.state_keys(B._c("step", "tt", 27, 5.5, ilo=0.0)) == [B.StateKey("tt", 27.0, 5.5, 0.0)]
    assert B.state_keys(B._c("step", "tt", 27, 2.7, ilo=1e-6)) == [B.StateKey("tt", 27.0, 2.7, 1e-6)]
    assert B.state_keys(B._c("dropout", "fs", 125, 2.7)) == [B.StateKey("fs", 125.0, 2.7, D.DROP_IOUT)]
    assert B.state_keys(B._loop("sf", -40, 2.2, 0.02)) == [B.StateKey("sf", -40.0, 2.2, 0.02)]
    assert B.state_keys(B._loop("sf", -40, 2.7, 2e-3, D.ESR_MAX)) == [B.StateKey("sf", -40.0, 2.7, 2e-3)]


def test_the_step_cases_name_their_light_load(tmp_path):
    t = np.linspace(0, D.T_STOP, 2001)
    v = 1.79 - 0.05 * ((t > D.T_PRE) & (t < D.T_PRE + 5e-6))
    np.savetxt(tmp_path / "tran.dat", np.column_stack([t, v, t, v * 0]))
    fig: dict = {}
    B._case_figures(B._c("step", "fs", 125, 5.5, ilo=0.0), {"values": {}, "folder": str(tmp_path),
                                                            "op": _op(5.5)}, fig, {}, *VOUT_LIMITS)
    assert fig["undershoot"][0]["where"] == "fs 125C 5.5V 0 A→20.0 mA, 1 µs"
    assert fig["release_overshoot"][0]["where"] == "fs 125C 5.5V 20.0 mA→0 A, 1 µs"


def test_the_forms_and_their_loop_cases():
    loop = B.cases("loop")
    regular = [c for c in loop if not B.near_dropout(c)]
    assert {(c.corner, c.temp) for c in loop} == set(B.LOOP_MATRIX)
    assert len(regular) == len(B.LOOP_MATRIX) * 2 * 4 * 2 == 80
    assert len([c for c in loop if B.near_dropout(c)]) == len(B.LOOP_MATRIX) * len(B.NEAR_DROPOUT_VINS)
    ci = B.cases("loop-ci")
    assert {c.bench for c in ci} == {"loop"} and 8 <= len(ci) <= 12
    assert any(B.near_dropout(c) for c in ci) and any(B._esr(c) == D.ESR_MAX for c in ci)
    full = B.cases("full")
    assert {c.o["iload"] for c in full if c.bench == "loop" and not B.near_dropout(c)} == set(B.AC_LOADS)
    assert {c.o["iload"] for c in full if c.bench == "psrr"} == set(B.PSRR_LOADS)
    assert {(c.vin, c.o["ilo"]) for c in full if c.bench == "step"} == {(v, lo) for v in B.STEP_VINS
                                                                        for lo in B.STEP_LOWS}
    short = B.cases("short")
    assert len(short) <= 36 and any(B.near_dropout(c) for c in short)
    with pytest.raises(ValueError, match="form 'medium'"):
        B.cases("medium")


def test_full_and_form_flags_cannot_name_two_forms():
    with pytest.raises(SystemExit, match="two forms"):
        B.main(["--full", "--form", "loop", "--collect", "nothing.jsonl"])


@pytest.mark.parametrize("vin, step", [(D.VIN_MIN, D.START_STEP_MAX), (D.VIN_MIN - 0.1, D.START_STEP_MAX_NEAR_DROPOUT)])
def test_a_start_below_2p7_v_runs_with_the_finer_step(tmp_path, monkeypatch, vin, step):
    """The start run's largest time step: the benches' below the vin row's 2.7 V (near-dropout loop cases), the
    usual one from 2.7 V up; the deck is written before ngspice runs (here it fails, so the start fails, named)."""
    from joltkit import tools

    def no_ngspice(*a, **k):
        raise tools.ToolError("ngspice", "not run in this test")
    monkeypatch.setattr(B.ng, "run", no_ngspice)
    key = B.StateKey("sf", -40.0, vin, 0.02)
    net = tmp_path / "net.spice"
    net.write_text("* empty\n")
    res = B.run_start(key, net, tmp_path / "start")
    assert "ngspice: not run" in res["error"]
    deck = (tmp_path / "start" / "deck.spice").read_text()
    assert f"tran {D.START_RAMP / 100:g} {D.START_SETTLE:g} 0 {step:g} uic" in deck


def test_the_model_fit_keeps_the_resistor_load_on_its_dropout_ramp(tmp_path):
    deck = D.dropout(tmp_path / "net.spice", tmp_path / "s.ns", sink=False)(D.Point("tt", 27.0, 2.7))
    assert "RLOAD vout 0 90" in deck.body and "ISINK" not in deck.body
