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
