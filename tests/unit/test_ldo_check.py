"""blocks.ldo.check: post-processing and the spec check, without ngspice."""
import json
import math

import numpy as np
import pytest

from blocks.ldo import check as C
from joltkit.spec import table as spec_table
from joltkit.spec import unmet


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


@pytest.mark.parametrize("order", [1, -1], ids=["in-order", "reversed"])
def test_worst_value_is_the_least_margin_to_the_specifications_limits(spec, order):
    figs = {"vout": [{"value": 1.80, "where": "tt"}, {"value": 1.748, "where": "ss"},
                     {"value": 1.85, "where": "ff"}][::order],
            "dropout": [{"value": 0.25, "where": "sf 125C"}]}
    rows = {r["id"]: r for r in C.evaluate(spec, figs)}
    # ±3 %: 1.746 … 1.854; 1.748 is the closest to a limit (2 mV), 1.85 the next (4 mV)
    assert rows["vout"]["worst"] == 1.748 and rows["vout"]["where"] == "ss"
    assert rows["vout"]["margin"] == pytest.approx(0.002) and rows["vout"]["pass"]
    assert rows["vout"]["limit"] == "1.746 … 1.854"
    assert not rows["dropout"]["pass"] and rows["dropout"]["margin"] == pytest.approx(-0.05)
    figs["vout"].append({"value": 1.7459, "where": "fs 125C"})
    r = {x["id"]: x for x in C.evaluate(spec, figs)}["vout"]
    assert not r["pass"] and r["where"] == "fs 125C" and r["margin"] == pytest.approx(-0.0001)


def test_nan_values_count_as_not_measured(spec):
    rows = {r["id"]: r for r in C.evaluate(spec, {"pm": [{"value": float("nan"), "where": "x"}]})}
    assert rows["pm"]["where"].startswith("not measured") and not rows["pm"]["pass"] and "x" in rows["pm"]["where"]


def test_a_nan_among_good_values_fails_the_row_naming_the_case(spec):
    good = [{"value": 60.0, "where": "tt 27C 2.7V 1 µA"}]
    assert {r["id"]: r for r in C.evaluate(spec, {"pm": good})}["pm"]["pass"]
    figs = {"pm": good + [{"value": float("nan"), "where": "sf -40C 5.5V 20 mA"}]}
    r = {x["id"]: x for x in C.evaluate(spec, figs)}["pm"]
    assert not r["pass"] and r["worst"] == 60.0 and "sf -40C 5.5V 20 mA" in r["where"]
    r = {x["id"]: x for x in C.evaluate(spec, {"pm": good + [{"value": None, "where": "ss 125C"}]})}["pm"]
    assert not r["pass"] and "ss 125C" in r["where"]


@pytest.mark.parametrize("row, edge, bad", [("undershoot", 0.0, -1e-4), ("release_overshoot", 0.0, -1e-4),
                                            ("startup_overshoot", 0.0, -1e-4), ("startup_time", 0.0, -1e-9),
                                            ("dropout", 0.0, -1e-4), ("iq", 0.0, -1e-9), ("pm", 180.0, 180.01),
                                            ("line_reg", 0.0, -1e-6), ("area", 0.0, -1e-6)])
def test_a_non_physical_value_fails_its_row(spec, row, edge, bad):
    # the physical edge itself is a measurement (it passes where the limit allows); just past it fails, named
    at_edge = {x["id"]: x for x in C.evaluate(spec, {row: [{"value": edge, "where": "edge"}]})}[row]
    assert at_edge["measured"] and at_edge["pass"] and "non-physical" not in at_edge["where"]
    lim = spec.row(row).limits
    good = 0.5 * lim["max"] if lim["max"] is not None else 60.0
    r = {x["id"]: x for x in C.evaluate(spec, {row: [{"value": good, "where": "ok"},
                                                     {"value": bad, "where": "tt 27C step"}]})}[row]
    assert not r["pass"] and "non-physical" in r["where"] and "tt 27C step" in r["where"]


@pytest.mark.parametrize("row, lo, hi", [("vin", 2.7, 5.5), ("iout", 0.0, 0.02), ("temp", -40.0, 125.0)])
def test_range_rows_need_regulating_points_at_both_ends(spec, row, lo, hi):
    pt = lambda v, bad=None: {"value": v, "where": f"at {v}"} | ({"suspect": bad} if bad else {})  # noqa: E731
    ok = {x["id"]: x for x in C.evaluate(spec, {row: [pt(lo), pt((lo + hi) / 2), pt(hi)]})}[row]
    assert ok["pass"] and ok["worst"] == [lo, hi]
    for figs, missing in (([pt(lo), pt((lo + hi) / 2)], hi),                      # the top end never ran
                          ([pt(hi)], lo),                                         # the bottom end never ran
                          ([pt(lo), pt(hi - 1e-3 * (hi - lo))], hi)):             # just short of the end
        r = {x["id"]: x for x in C.evaluate(spec, {row: figs})}[row]
        assert not r["pass"] and f"no regulating point at {missing:g}" in r["where"], r
    # an end that ran but did not regulate
    r = {x["id"]: x for x in C.evaluate(spec, {row: [pt(lo), pt(hi, "VOUT 1.2 V: not in regulation")]})}[row]
    assert not r["pass"] and "not in regulation" in r["where"]


def test_phase_margin_refuses_a_loop_gain_that_is_negative_or_below_one_at_dc():
    f = np.logspace(0, 8, 801)
    good = _two_pole(f)
    assert C.loop_gain_problem(good) is None
    pm, _, t0 = C.phase_margin(f, -good)          # positive feedback / a swapped probe: T(0) < 0
    assert math.isnan(pm) and t0 < 0 and "not positive" in C.loop_gain_problem(-good)
    below = _two_pole(f, t0=0.99, p1=1e3)          # |T(0)| just under 1: no loop to regulate with
    assert math.isnan(C.phase_margin(f, below)[0]) and "not above 1" in C.loop_gain_problem(below)
    above = _two_pole(f, t0=1.2, p1=1e3)           # just above 1: a margin
    assert C.loop_gain_problem(above) is None and 0 < C.phase_margin(f, above)[0] <= 180
    # a dominant pole below the sweep start: T at the first point is rotated but still positive
    low = _two_pole(f, t0=641, p1=0.6)
    assert C.loop_gain_problem(low) is None and not math.isnan(C.phase_margin(f, low)[0])


def test_phase_margin_is_folded_into_minus_180_to_180():
    assert C.wrap_degrees(180.0) == 180.0 and C.wrap_degrees(-180.0) == 180.0
    assert C.wrap_degrees(190.0) == pytest.approx(-170.0) and C.wrap_degrees(-190.0) == pytest.approx(170.0)
    assert C.wrap_degrees(35.5) == 35.5 and C.wrap_degrees(35.5 + 720) == pytest.approx(35.5)
    # three poles before the crossover: the phase there is below −180°, a negative margin (not 360° − x)
    f = np.logspace(0, 8, 801)
    s = 1j * f
    t = 1e5 / ((1 + s / 10) * (1 + s / 1e3) * (1 + s / 2e3))
    assert -180 < C.phase_margin(f, t)[0] < 0


def _unmet(tmp_path, rows=()):
    import yaml
    u = tmp_path / "UNMET.yaml"
    run = {"short": {"worst": None, "where": "w", "commit": "c", "date": "d"}}
    u.write_text(yaml.safe_dump({"rows": [dict(block="ldo", view="schematic", required="b", limit="l", runs=run,
                                               row=r) for r in rows]}))
    return u


def test_main_writes_spec_json_and_fails_on_unmeasured(tmp_path, capsys):
    m = tmp_path / "measured.json"
    m.write_text(json.dumps({"form": "short", "figures": {"iq": [{"value": 4e-6, "where": "tt 27C"}]}}))
    out = tmp_path / "spec.json"
    args = ["--measured", str(m), "--out", str(out), "--layout", str(tmp_path / "none.json")]
    assert C.main(args + ["--unmet", str(_unmet(tmp_path))]) == unmet.EXIT_DISAGREES   # unmeasured, not listed
    data = json.loads(out.read_text())
    assert data["block"] == "joltkit_ldo" and data["unmet_consistent"] is False
    keys = {"parameter", "unit", "required", "limit", "worst", "where", "margin", "pass"}
    assert all(keys <= set(r) for r in data["rows"])
    iq = next(r for r in data["rows"] if r["id"] == "iq")
    assert iq["pass"] is True and iq["worst"] == 4e-6
    printed = capsys.readouterr().out
    assert "not measured" in printed and len([ln for ln in printed.splitlines() if ln.startswith("iq ")]) == 1
    assert "failing and not listed" in printed
    # every failing row listed (the area is a layout row, left to the layout's columns here): consistent
    failing = [r["id"] for r in data["rows"] if not r["pass"] and r["id"] != "area"]
    assert C.main(args + ["--unmet", str(_unmet(tmp_path, failing))]) == 0
    # a listed row that passes in the same form: the list went stale
    assert C.main(args + ["--unmet", str(_unmet(tmp_path, failing + ["iq"]))]) == unmet.EXIT_DISAGREES
    assert "listed but passing now" in capsys.readouterr().out


def test_suspect_points_fail_the_row_but_not_the_worst(spec):
    figs = {"iq": [{"value": 4e-6, "where": "tt"},
                   {"value": 8e-3, "where": "tt 125C", "suspect": "false op"}]}
    r = {x["id"]: x for x in C.evaluate(spec, figs)}["iq"]
    assert r["worst"] == 4e-6 and r["pass"] is False and "false op" in r["where"]
    assert "FAIL (unresolved)" in C.format_rows([r])


def test_psrr_of_a_first_order_transfer():
    # h = 0.01 (1 + s/1 kHz): 40 dB at DC, 37 dB at 1 kHz (|h| = 0.01·√2)
    f = np.logspace(1, 6, 101)
    h = 0.01 * (1 + 1j * f / 1e3)
    assert C.psrr_db(h)[0] == pytest.approx(40.0, abs=1e-3)
    assert C.psrr_at(f, h, 1e3) == pytest.approx(40.0 - 20 * math.log10(math.sqrt(2)), abs=1e-6)
    with pytest.raises(ValueError, match="outside the sweep"):
        C.psrr_at(f, h, 5.0)
    with pytest.raises(ValueError, match="zero magnitude"):
        C.psrr_db(np.zeros(3))


def test_line_step_figures():
    t = np.linspace(0, 700e-6, 7001)
    v = np.full_like(t, 1.80)
    v[t >= 101e-6] = 1.805                              # 5 mV line regulation
    v[(t >= 100e-6) & (t < 110e-6)] = 1.83               # 30 mV bump on the rise, gone 9 µs after the edge
    v[(t >= 401e-6) & (t < 405e-6)] = 1.79               # 15 mV dip on the fall
    v[t >= 405e-6] = 1.80
    e = C.line_step_figures(t, v, 100e-6, 401e-6, 1e-6)
    assert e["line_overshoot"] == pytest.approx(0.03)
    assert e["line_undershoot"] == pytest.approx(0.015)
    assert e["v_high"] == pytest.approx(1.805) and e["v_end"] == pytest.approx(1.80)
    assert e["settle_rise"] == pytest.approx(9e-6, abs=2e-7)     # back within ±1 % (18 mV) at 110 µs
    assert e["settle_fall"] == 0.0                               # 15 mV stays within ±18 mV
    with pytest.raises(ValueError):
        C.line_step_figures(t, v, 500e-6, 401e-6, 1e-6)


def test_box_tc_and_mc_stats():
    assert C.box_tc([1.80, 1.801, 1.7991], -40, 125, v_ref=1.8) == pytest.approx(0.0019 / 1.8 / 165 * 1e6)
    with pytest.raises(ValueError):
        C.box_tc([1.8], -40, 125)
    s = C.mc_stats([1.0, 2.0, 3.0])
    assert s["mean"] == 2.0 and s["sigma"] == pytest.approx(1.0) and s["lo3"] == pytest.approx(-1.0)
    assert s["n"] == 3 and s["hi3"] == pytest.approx(5.0)
    with pytest.raises(ValueError, match="NaN"):
        C.mc_stats([1.0, float("nan")])


def test_startup_figures_detect_a_stalled_reference():
    t = np.linspace(0, 2e-3, 2001)
    vout = np.clip(t / 1e-4, 0, 1) * 1.8
    vout[(t > 1e-4) & (t < 1.5e-4)] = 1.84               # 40 mV overshoot
    run = C.startup_figures(t, vout, pb=np.full_like(t, 4.4), nb=np.full_like(t, 0.6), vin=5.5, vout_nom=1.8)
    assert run["started"] and run["bias_started"] and run["overshoot"] == pytest.approx(0.04)
    assert run["t_settle"] == pytest.approx(1.5e-4, abs=2e-6)
    # the reference never ran: pb at VIN, nb at 0 -> not started even if VOUT happened to be right
    stalled = C.startup_figures(t, vout, pb=np.full_like(t, 5.5), nb=np.zeros_like(t), vin=5.5, vout_nom=1.8)
    assert not stalled["started"] and not stalled["bias_started"]
    # the overshoot is taken from the level VOUT settles to: its final value where it regulates below
    # nominal, the nominal where the run ends with VOUT still above it; never negative
    v_low = np.clip(t / 1e-4, 0, 1) * 1.79
    v_low[(t > 1e-4) & (t < 1.5e-4)] = 1.81
    assert C.startup_figures(t, v_low, np.full_like(t, 4.4), np.full_like(t, 0.6), 5.5, 1.8)["overshoot"] == \
        pytest.approx(0.02)
    v_high = np.clip(t / 1e-4, 0, 1) * 1.83
    v_high[(t > 1e-4) & (t < 1.5e-4)] = 1.9
    assert C.startup_figures(t, v_high, np.full_like(t, 4.4), np.full_like(t, 0.6), 5.5, 1.8)["overshoot"] == \
        pytest.approx(0.1)
    low = C.startup_figures(t, 0.5 * vout, pb=np.full_like(t, 4.4), nb=np.full_like(t, 0.6), vin=5.5, vout_nom=1.8)
    assert low["bias_started"] and not low["started"] and math.isnan(low["t_settle"])


def test_format_rows_names_parameter_and_limit(spec):
    rows = C.evaluate(spec, {"vout": [{"value": 1.80, "where": "tt"}]})
    text = C.format_rows(rows)
    vout = next(ln for ln in text.splitlines() if ln.startswith("vout "))
    assert "output voltage, total error" in vout and "1.746 … 1.854 V" in vout and "pass" in vout
    assert "FAIL (not measured)" in text
    doc = C.spec_json(rows)
    assert set(doc) == {"block", "rows"} and len(doc["rows"]) == len(spec.rows)


def test_bench_case_lists():
    from blocks.ldo.benches.__main__ import BENCHES, FULL_TEMPS, MOS, SHORT_EXTREMES, VINS, Case, cases
    short, full = cases("short"), cases("full")
    assert {c.bench for c in short} == set(BENCHES) == {c.bench for c in full}
    for form in (short, full):
        assert len({c.label for c in form}) == len(form)          # every case has its own folder
    dc = {(c.corner, c.temp, c.vin) for c in full if c.bench == "dc"}
    assert {(m, t, v) for m in MOS for t in FULL_TEMPS for v in VINS} <= dc
    assert {("ll", 27.0, 2.7), ("hh", 125.0, 5.5)} <= dc        # resistor corners
    pts = {(c.corner, c.temp) for c in short}
    assert ("tt", 27.0) in pts and set(SHORT_EXTREMES) <= pts
    starts = [c for c in full if c.bench == "startup"]
    assert {c.o["ramp"] for c in starts} == {10e-6, 200e-6, 1e-3} and {c.o["iload"] for c in starts} == {0.0, 1e-6, 20e-3}
    assert len(starts) == len(MOS) * len(FULL_TEMPS) * len(VINS) * 3 * 3    # every ramp × load at every corner
    seeds = sorted(int(x) for c in full if c.bench == "mc" for x in c.o["seeds"].split("-"))
    assert seeds[0] == 1 and seeds[-1] == 200
    with pytest.raises(ValueError, match="corner"):
        Case("dc", "xx", 27.0, 2.7)
    with pytest.raises(ValueError, match="vin"):
        Case("dc", "tt", 27.0, 7.0)
    with pytest.raises(ValueError, match="form"):
        cases("long")


def test_sim_netlist_adds_mult_to_mos_lines_only(tmp_path):
    from blocks.ldo.benches import decks as D
    lvs = tmp_path / "lvs.spice"
    lvs.write_text(".subckt joltkit_ldo VIN VOUT VSS\n"
                   "XMA1 da x tail tail sky130_fd_pr__pfet_g5v0d10v5 L=4 W=16 nf=1 m=16\n"
                   "XMB1 nb nb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=8 W=2 nf=1 m=1\n"
                   "XRB_0 rb_1 rsb VSS sky130_fd_pr__res_xhigh_po_0p35 L=50.0 mult=1 m=1\n"
                   ".ends\n")
    out = D.sim_netlist(lvs, tmp_path / "sim.spice").read_text().splitlines()
    assert out[1].endswith("m=16 mult=16")
    assert out[2].endswith("m=1 mult=1")
    assert out[3].endswith("mult=1 m=1")          # resistor line as it was
    assert out[0] == ".subckt joltkit_ldo VIN VOUT VSS"


def test_sim_netlist_refuses_a_netlist_without_mos(tmp_path):
    from blocks.ldo.benches import decks as D
    lvs = tmp_path / "lvs.spice"
    lvs.write_text(".subckt x a b\nR1 a b 1k\n.ends\n")
    with pytest.raises(ValueError, match="no MOS line"):
        D.sim_netlist(lvs, tmp_path / "sim.spice")
    assert not (tmp_path / "sim.spice").exists()


def test_every_failed_case_flags_every_row_it_feeds(tmp_path):
    """A case that crashed in ngspice, and a case whose measures or waveforms are missing, flag each row of
    rows_of(case) unresolved, named by the case; every spec row but the layout's area is fed by some bench."""
    from blocks.ldo.benches.__main__ import cases, figures, rows_of
    from joltkit.spec import table as T
    full = cases("full")
    for results, reason in (({c: {"error": "ngspice: boom"} for c in full}, "simulation failed"),
                            ({c: {"values": {}, "folder": str(tmp_path / "gone")} for c in full},
                             "post-processing failed")):
        fig, _ = figures(results, C.row_limits("vout"))
        for c in full:
            for row in rows_of(c):
                assert any(e["where"] == c.label and reason in e.get("suspect", "") for e in fig.get(row, [])), \
                    (c.label, row)
        rows = {r["id"]: r for r in C.evaluate(T.load(C.SPEC), fig)}
        assert not any(r["pass"] for r in rows.values())
    fed = {row for c in full for row in rows_of(c)}
    assert fed == {r.id for r in T.load(C.SPEC).rows} - set(C.LAYOUT_ROWS)
    # the short form's crashed temp, iqvin and startup cases flag all their rows
    short = {c.bench: c for c in cases("short") if c.bench != "startup" or c.o["iload"] == 0.0}
    assert set(rows_of(short["temp"])) == {"vout_tc", "vout", "iq"}
    assert set(rows_of(short["iqvin"])) == {"iq", "ignd_dropout"}
    assert set(rows_of(short["startup"])) == {"startup_time", "startup_overshoot"}


def test_an_infinite_value_is_non_physical(spec):
    # a division by zero or a measure that never triggered: named, never a worst value
    r = {x["id"]: x for x in C.evaluate(spec, {"undershoot": [{"value": 0.05, "where": "tt"},
                                                              {"value": math.inf, "where": "ss 125C step"}]})}
    assert not r["undershoot"]["pass"] and "ss 125C step" in r["undershoot"]["where"]
    assert "never triggered" in r["undershoot"]["where"] and r["undershoot"]["worst"] == 0.05
