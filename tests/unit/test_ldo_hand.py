"""LDO hand-analysis formulas against closed forms (no tools)."""
from __future__ import annotations

import math

import numpy as np
import pytest

from blocks.ldo import formulas as F
from blocks.ldo import hand

K_Q = 1.380649e-23 / 1.602176634e-19


def test_thermal_voltage_and_delta_vbe() -> None:
    assert F.thermal_voltage(27.0) == pytest.approx(25.865e-3, rel=1e-4)
    assert F.thermal_voltage(-273.15) == 0.0
    for t in (-40.0, 27.0, 125.0):
        assert F.delta_vbe_ideal(t, 8) == pytest.approx(K_Q * (t + 273.15) * math.log(8), rel=1e-12)
    assert F.delta_vbe_ideal(27.0, 1) == 0.0
    assert F.ptat_current(40e-9, 125.0) == pytest.approx(40e-9 * 398.15 / 300.15)


def test_r1_and_zero_tc_on_a_linear_vbe() -> None:
    # VBE falling 2 mV/K, ideal dVBE: the zero-TC multiplier is the ratio of the slopes.
    vbe = lambda t: 1.2 - 2e-3 * (t + 273.15) + 0.6
    dv = lambda t: F.delta_vbe_ideal(t, 8)
    k = F.zero_tc_k(vbe(-40), vbe(125), dv(-40), dv(125))
    assert k == pytest.approx(2e-3 / (K_Q * math.log(8)), rel=1e-9)
    vref = [vbe(t) + k * dv(t) for t in (-40, 0, 27, 125)]
    assert max(vref) - min(vref) == pytest.approx(0, abs=1e-12)  # linear VBE: flat everywhere
    assert F.alpha(k, dv(27), F.thermal_voltage(27)) == pytest.approx(k * math.log(8))
    assert F.r1_for_current(54.77e-3, 40e-9) == pytest.approx(1.36925e6)


@pytest.mark.parametrize("i_div", [60e-9, 100e-9, 400e-9])
def test_divider_design_round_trip(i_div: float) -> None:
    vbe, dvbe, r1, k = 0.5953, 0.05477, 1.369e6, 11.8
    d = F.design_divider(1.8, vbe, dvbe, r1, k, i_div)
    assert F.vout_of(vbe, dvbe, d) == pytest.approx(1.8, rel=1e-12)
    assert (d.r2 + 2 * d.rth) / r1 == pytest.approx(k, rel=1e-12)
    assert d.vfb / d.rb == pytest.approx(i_div, rel=1e-12)
    assert d.rth == pytest.approx(d.rt * d.rb / (d.rt + d.rb))
    # the divider ratio with the cell's 2I load gives VOUT: (VOUT - VFB)/Rt = VFB/Rb + 2I
    i = dvbe / r1
    assert (1.8 - d.vfb) / d.rt == pytest.approx(d.vfb / d.rb + 2 * i, rel=1e-12)


def test_divider_design_refuses_impossible() -> None:
    with pytest.raises(ValueError, match="too small"):
        F.design_divider(1.8, 0.5953, 0.05477, 1.369e6, 11.8, 5e-9)
    with pytest.raises(ValueError, match="must exceed"):
        F.design_divider(1.0, 0.5953, 0.05477, 1.369e6, 11.8, 100e-9)


def test_geometry_helpers() -> None:
    assert F.res_length(1.0e6, 3000.0, 100.0) == pytest.approx((1e6 - 100) / 3000)
    rs, dw = F.sheet_from_widths(2000 / (0.69 - 0.056), 0.69, 2000 / (1.41 - 0.056), 1.41)
    assert rs == pytest.approx(2000) and dw == pytest.approx(0.056)
    w, nf = F.pass_width(20e-3, 1.0e-3, 100.0, 0.10, 10.0)
    assert (w, nf) == (2200.0, 220)
    w, nf = F.pass_width(20e-3, 1.062e-3, 100.0, 0.10, 10.0)
    assert nf == math.ceil(100 * 20 / 1.062 * 1.1 / 10) and w == nf * 10


def test_cell_gain_closed_forms() -> None:
    r1, r2, re = 1.37e6, 10e6, 0.647e6
    h = F.cell_gain(r1, r2, re)
    assert h == pytest.approx((r2 + r1 + re) ** -1 * r1 * r2 / (r2 + re))
    # the same from the two dividers of the arms
    assert h == pytest.approx((r1 + re) / (r2 + r1 + re) - re / (r2 + re))
    assert F.cell_transfer(np.array([1e-6]), r1, r2, re, 1e-12, 1e-12)[0].real == pytest.approx(h, rel=1e-9)
    # at very high frequency both nodes are shorted: no differential signal
    assert abs(F.cell_transfer(np.array([1e12]), r1, r2, re, 1e-12, 1e-12)[0]) < 1e-4 * h
    g = F.cell_input_conductance(r1, r2, re)
    assert g == pytest.approx(1 / (r2 + re) + 1 / (r2 + r1 + re))
    assert F.feedback_ratio(1e6, 2e6, 0.0) == pytest.approx(2 / 3)
    assert F.feedback_ratio(1e6, 2e6, 1e-6) < 2 / 3


def test_phase_margin_matches_two_pole_closed_form() -> None:
    f = F.freq_grid(1e-2, 1e9, 400)
    for t0, p1, p2 in ((1e4, 10.0, 1e5), (300.0, 1e3, 1e5), (50.0, 2e3, 2e4)):
        t = t0 / ((1 + 1j * f / p1) * (1 + 1j * f / p2))
        fc, pm = F.crossover_and_margin(f, t)
        fc0, pm0 = F.two_pole_margin(t0, p1, p2)
        assert fc == pytest.approx(fc0, rel=2e-3)
        assert pm == pytest.approx(pm0, abs=0.1)
        fcv, pmv = F.margins(f, np.vstack([t, t]))
        assert fcv[1] == pytest.approx(fc) and pmv[0] == pytest.approx(pm)
    # never crossing gives nan
    assert all(math.isnan(x) for x in F.crossover_and_margin(f, 0.5 / (1 + 1j * f)))


def _loop(**kw) -> F.Loop:
    base = dict(beta=0.5, cell=F.one_pole(0.1, 1e12), gm1=1e-6, r1=1e8, c1=1e-18, a2=1.0, g2=1.0, c_gate=1e-18,
                gm_p=0.1, g_out=0.011, c_out=1e-6, esr=0.0)
    base.update(kw)
    return F.Loop(**base)


def test_loop_single_pole_and_dc_gain() -> None:
    lp = _loop()
    f = F.freq_grid(1e-3, 1e9, 200)
    t = lp.gain(f)
    assert abs(t[0]) == pytest.approx(lp.dc_gain, rel=1e-6)
    assert lp.forward_gain == pytest.approx(0.5 * 0.1 * 1e-6 * 1e8)
    assert lp.dc_gain == pytest.approx(lp.forward_gain * 0.1 / 0.011)
    fc, pm = F.crossover_and_margin(f, t)
    # one pole at g_out/(2 pi C): fc = T0 p_out for T0 >> 1 and PM -> 90 deg
    p_out = 0.011 / (2 * math.pi * 1e-6)
    assert fc == pytest.approx(math.sqrt(lp.dc_gain ** 2 - 1) * p_out, rel=2e-3)
    assert pm == pytest.approx(180 - math.degrees(math.atan(fc / p_out)), abs=0.05)


def test_loop_second_pole_matches_closed_form() -> None:
    # gate pole at g2/(2 pi c_gate) = 1 MHz and the output pole: a two-pole loop
    lp = _loop(g2=2 * math.pi * 1e6 * 1e-12, c_gate=1e-12)
    f = F.freq_grid(1e-3, 1e9, 400)
    fc, pm = F.crossover_and_margin(f, lp.gain(f))
    poles = lp.poles_hz()
    fc0, pm0 = F.two_pole_margin(lp.dc_gain, poles["output (g_out, c_out)"], poles["pass gate (g2, c_gate)"])
    assert fc == pytest.approx(fc0, rel=3e-3) and pm == pytest.approx(pm0, abs=0.2)
    # an ESR zero adds phase at the crossover
    _, pm_esr = F.crossover_and_margin(f, _loop(g2=lp.g2, c_gate=1e-12, esr=0.2).gain(f))
    assert pm_esr > pm
    assert _loop(esr=0.1).esr_zero_hz() == pytest.approx(1 / (2 * math.pi * 0.1e-6))


def test_stage1_network() -> None:
    f = np.array([1e-9, 1e9])
    plain = _loop(r1=1e8, c1=1e-15)
    res = _loop(r1=1e8, c1=1e-15, rz=1e7, cz=math.inf)
    lag = _loop(r1=1e8, c1=1e-15, rz=1e7, cz=1e-12)
    assert abs(plain.z1(f)[0]) == pytest.approx(1e8, rel=1e-6)
    assert abs(res.z1(f)[0]) == pytest.approx(1 / (1e-8 + 1e-7), rel=1e-6)
    assert res.r1_dc == pytest.approx(1 / (1e-8 + 1e-7))
    assert abs(lag.z1(f)[0]) == pytest.approx(1e8, rel=1e-3) and lag.r1_dc == 1e8  # lag: full DC gain
    # above the lag zero 1/(2 pi Rz Cz) = 16 kHz the network leaves r1 || Rz
    assert abs(lag.z1(np.array([1e6]))[0]) == pytest.approx(1 / (1e-8 + 1e-7), rel=0.02)


def test_undershoot_estimate_and_inverse() -> None:
    dv = F.undershoot_estimate(20e-3, 1e-6, 0.01, 1e-6, 5e-6)
    assert dv == pytest.approx(20e-3 * (1e-6 + 2.5e-6) / 1e-6 + 20e-3 * 0.01)
    assert F.ramp_time_allowed(dv, 20e-3, 1e-6, 0.01, 1e-6) == pytest.approx(5e-6)
    assert F.slew_time(1e-12, 1e-6) == pytest.approx(1e-6)


def test_psrr_formula_limits() -> None:
    lp = _loop()
    f = np.array([1e3])
    track = F.supply_rejection_db(f, lp, 1e-3, 0.1, 1.0)[0]
    gnd = F.supply_rejection_db(f, lp, 1e-3, 0.1, 0.0)[0]
    assert gnd < track
    y = 0.011 + 2j * math.pi * 1e3 * 1e-6
    expect = -20 * math.log10(abs(1e-3 / y / (1 + lp.gain(f)[0])))
    assert track == pytest.approx(expect)


def test_stats_helpers() -> None:
    m, s = F.sample_sigma([1.0, 2.0, 3.0, 4.0])
    assert m == 2.5 and s == pytest.approx(math.sqrt(5 / 3))
    assert F.root_sum_square([3.0, 4.0]) == 5.0


def test_hand_helpers() -> None:
    assert hand._eval_kit_expr("{-1.47e-3-5e-7*rs}", {"rs": 2000.0}) == pytest.approx(-2.47e-3)
    assert hand._eval_kit_expr("{2000.0+corner_factor*300.0}", {"corner_factor": 1.0}) == 2300.0
    with pytest.raises(ValueError, match="unknown parameter"):
        hand._eval_kit_expr("{a+b}", {"a": 1.0})
    with pytest.raises(ValueError, match="unexpected"):
        hand._eval_kit_expr("{1;2}", {})
    assert [hand._round125(x) for x in (0.3e-6, 1e-6, 1.01e-6, 2.3e-6, 7e-6)] == pytest.approx(
        [0.5e-6, 1e-6, 2e-6, 5e-6, 10e-6])


# ----------------------------------------------------------------------------- final design point

def test_mirror_pole_pole_and_zero() -> None:
    lp = _loop(p_mirror=1e5)
    f = np.array([1e-6, 1e5, 1e12])
    m = lp.mirror(f)
    assert m[0] == pytest.approx(1.0)  # DC: the mirror passes the whole signal
    assert m[1] == pytest.approx((1 + 1 / (1 + 1j)) / 2)
    assert abs(m[2]) == pytest.approx(0.5, rel=1e-6)  # above the pole only the direct half is left
    # (1 + 1/(1+s/p))/2 = (1 + s/2p)/(1 + s/p): a zero at 2 p
    s = 1j * 3e5 / 1e5
    assert lp.mirror(np.array([3e5]))[0] == pytest.approx((1 + s / 2) / (1 + s))
    assert lp.dc_gain == pytest.approx(_loop().dc_gain)
    assert np.all(_loop().mirror(f) == 1)
    assert "mirror (zero at 2×)" in lp.poles_hz() and "mirror (zero at 2×)" not in _loop().poles_hz()
    assert F.mirror_pole(2 * math.pi * 1e-6, 1e-12) == pytest.approx(1e6)


def test_cell_scaling_and_node_resistance() -> None:
    r1, r2, re = 1.37e6, 10e6, 0.647e6
    assert F.node_resistance_y(r1, r2, re) == pytest.approx(r2 * (r1 + re) / (r2 + r1 + re))
    a = F.scaled_cell(r1, r2, re, 40e-9, 400e-9)
    assert a == pytest.approx((r1 / 10, r2 / 10, re / 10))
    # scaling every resistance by 1/k leaves the cell's gain and moves its pole up by k
    assert F.cell_gain(*a) == pytest.approx(F.cell_gain(r1, r2, re))
    f = np.array([1e5])
    assert F.cell_transfer(f * 10, *a, 1e-12, 1e-12)[0] == pytest.approx(F.cell_transfer(f, r1, r2, re, 1e-12, 1e-12)[0])


def test_mismatch_helpers() -> None:
    assert F.pelgrom_sigma(0.018, 324.0) == pytest.approx(0.001)
    assert F.stage_offset_sigma(3e-3, 4e-3, 1e-6, 1e-6) == pytest.approx(5e-3)
    assert F.stage_offset_sigma(1e-3, 1e-3, 0.0, 1e-6) == pytest.approx(1e-3)
    s0sq, c = F.split_variance(math.sqrt(1e-6 + 2e-6 * 1), 1.0, math.sqrt(1e-6 + 2e-6 * 10), 10.0)
    assert s0sq == pytest.approx(1e-6) and c == pytest.approx(2e-6)
    s0sq, c = F.split_variance(2e-3, 1.0, 1.9e-3, 10.0)  # sampling noise: negative slope clipped
    assert c == 0.0 and s0sq == pytest.approx(4e-6)


def test_offset_pole_optimum_against_a_scan() -> None:
    for a, b in ((1.16, 3.5e-6), (0.5, 1e-4), (2.0, 1e-7)):
        wl, e = F.offset_pole_optimum(a, b)
        assert a / math.sqrt(wl) + b * wl == pytest.approx(e, rel=1e-12)
        grid = np.logspace(0, 8, 20001)
        vals = a / np.sqrt(grid) + b * grid
        assert e == pytest.approx(vals.min(), rel=1e-6)
        assert wl == pytest.approx(grid[np.argmin(vals)], rel=2e-3)
        assert a / math.sqrt(wl) == pytest.approx(2 * b * wl, rel=1e-9)  # the offset term is twice the other


def test_worst_margin_matches_margins() -> None:
    f = F.freq_grid(1e-1, 1e8, 12)
    rows = []
    for t0, p1, p2, z in ((1e3, 1.0, 1e5, 1e9), (50.0, 1e3, 3e4, 1e6), (300.0, 10.0, 2e5, 5e4)):
        rows.append(t0 * (1 + 1j * f / z) / ((1 + 1j * f / p1) * (1 + 1j * f / p2)))
    t = np.vstack(rows)
    _, pm = F.margins(f, t)
    assert F.worst_margin(f, t) == pytest.approx(float(pm.min()), abs=1e-9)
    assert F.worst_margin(f, np.vstack([t[0], 0.5 / (1 + 1j * f)])) == -999.0


def test_final_search_helpers() -> None:
    from blocks.ldo import final
    r1, r2, re, c = 1.37e6, 10e6, 0.647e6, 300e-15
    f3 = 150e3
    cx = final.fit_extra_cap(f3, r1, r2, re, c)
    h = abs(F.cell_transfer(np.array([f3]), r1, r2, re, c + cx, c + cx)[0]) / F.cell_gain(r1, r2, re)
    assert cx > 0 and h == pytest.approx(1 / math.sqrt(2), rel=1e-6)
    assert final.fit_extra_cap(1e12, r1, r2, re, c) == 0.0  # already below at that frequency
    assert final.res_area_factor(0.69, 0.056) == pytest.approx(1.0)
    assert final.res_area_factor(1.41, 0.056) == pytest.approx(1.41 * 1.354 / (0.69 * 0.634))
    assert final.res_width(40e-9) == 0.69 and final.res_width(300e-9) == 1.41
    assert F.floor_to(0.04757, 0.005) == pytest.approx(0.045)  # limits are rounded down, never up
    assert F.floor_to(0.045, 0.005) == pytest.approx(0.045)
    p = lambda psrr, err: final.Point(1e-7, 1, (1, 1), (1, 1), (1, 1), 1e-7, 1e-7, 1.0, 1.0, 1, 60, 0, 0, psrr, 0,
                                      err, 0, 0.69)
    assert final._better(p(41, 0.06), None)
    assert final._better(p(41, 0.06), p(39, 0.04))  # meeting the PSRR row first
    assert final._better(p(41, 0.05), p(41, 0.06)) and not final._better(p(39, 0.05), p(41, 0.06))


def test_vout_error_terms_stack_in_full() -> None:
    """The budget's terms are those the allocation splits, each in full (no half counts): a worst-case linear sum
    of the op point's systematic terms and the 3σ mismatch, as the benches judge the vout row."""
    from blocks.ldo import final
    s = hand.State(hand.Design(), hand.Book())
    for k, v in (("vout_27_sim", 1.801), ("vout_drift_kit", 0.006), ("vout_res_corner", -0.005)):
        s.book.add(k, k, v, "", "")
    terms = hand.vout_error_terms(s, 0.01, 0.05, 0.02)
    assert [n for n, _, _ in terms] == list(final.TERM_ROWS)
    assert [v for _, v, _ in terms] == pytest.approx([0.001, 0.006, 0.005, 0.05, 0.02, 0.03])
    assert F.worst_case_sum([v for _, v, _ in terms]) == pytest.approx(0.112)
    assert "linear" in hand.STACK_RULE and "3σ" in hand.STACK_RULE


def test_report_row_checks() -> None:
    from blocks.ldo import report
    assert report.meets({"min": None, "max": 0.2}, None, 0.19) is True
    assert report.meets({"min": None, "max": 0.2}, None, 0.21) is False
    assert report.meets({"min": 1.71, "max": 1.89}, 1.72, 1.88) is True
    assert report.meets({"min": 1.71, "max": 1.89}, 1.70, 1.88) is False
    assert report.meets({"min": 40, "max": None}, None, None) is None
    book = hand.Book()
    for k, v in (("vout_err_total", 0.05), ("sigma_vout", 0.01), ("vout_27_sim", 1.8)):
        book.add(k, k, v, "", "")
    key, lo, hi, _ = report.row_value("vout", book, 1.8)
    assert key == "vout_err_total" and (lo, hi) == pytest.approx((1.71, 1.89))
    assert report.row_value("vout_mismatch", book, 1.8)[1:3] == pytest.approx((1.77, 1.83))
    assert report.row_value("startup_time", book, 1.8) is None
