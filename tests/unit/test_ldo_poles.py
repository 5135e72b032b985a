"""The LDO pole hand analysis's pure formulas (blocks.ldo.poles) against closed forms (no tools)."""
from __future__ import annotations

import math
from dataclasses import replace

import numpy as np
import pytest

from blocks.ldo import poles as P

TWO_PI = 2 * math.pi


def test_rational_two_poles_one_zero_against_its_closed_form() -> None:
    r = P.Rational(100.0, (P.pole_hz(1e4),), (P.pole_hz(10.0), P.pole_hz(1e5)))
    f = np.array([1.0, 10.0, 1e3, 1e4, 1e6])
    s = 1j * TWO_PI * f
    want = 100 * (1 + s / (TWO_PI * 1e4)) / ((1 + s / (TWO_PI * 10)) * (1 + s / (TWO_PI * 1e5)))
    assert np.allclose(r(f), want, rtol=1e-12)
    # multiplication adds the roots and multiplies the constants
    q = r * P.Rational(2.0, (), (P.pole_hz(3.0),))
    assert q.k == 200.0 and len(q.poles) == 3 and len(q.zeros) == 1


def test_margins_of_a_two_pole_one_zero_loop() -> None:
    # T0 = 1000, poles 10 Hz and 100 kHz, zero 10 kHz: |T| ≈ 1000·10/f·(f/10k) flattening -> crossover near
    # 1e4·(1 + ...): solve |T| = 1 directly on the closed form and compare.
    t0, p1, p2, z = 1000.0, 10.0, 1e5, 1e4
    r = P.Rational(t0, (P.pole_hz(z),), (P.pole_hz(p1), P.pole_hz(p2)))
    pm, fc, tlo = P.margins(r)
    mag = lambda f: t0 * math.hypot(1, f / z) / (math.hypot(1, f / p1) * math.hypot(1, f / p2))
    assert mag(fc) == pytest.approx(1.0, rel=1e-9)
    want_pm = 180 + math.degrees(math.atan(fc / z) - math.atan(fc / p1) - math.atan(fc / p2))
    assert pm == pytest.approx(want_pm, abs=1e-6)
    assert tlo == pytest.approx(t0, rel=1e-3)


def test_margins_single_pole_is_90_degrees_at_t0_times_pole() -> None:
    r = P.Rational(500.0, (), (P.pole_hz(2.0),))
    pm, fc, _ = P.margins(r)
    assert fc == pytest.approx(2.0 * math.sqrt(500.0 ** 2 - 1), rel=1e-9)
    assert pm == pytest.approx(90.0 + math.degrees(math.atan(1 / math.sqrt(500.0 ** 2 - 1))), abs=1e-6)


def test_margins_three_poles_past_180_and_the_undecided_cases() -> None:
    # three equal poles at 1 kHz, T0 = 100: the phase passes −180° before the crossover: negative margin
    r = P.Rational(100.0, (), (P.pole_hz(1e3),) * 3)
    pm, fc, _ = P.margins(r)
    x = math.sqrt(100.0 ** (2 / 3) - 1)          # |T| = 100/(1+x²)^1.5 = 1
    assert fc == pytest.approx(1e3 * x, rel=1e-9)
    assert pm == pytest.approx(180 - 3 * math.degrees(math.atan(x)), abs=1e-6) and pm < 0
    for bad in (P.Rational(0.5, (), (P.pole_hz(1.0),)), P.Rational(-100.0, (), (P.pole_hz(1.0),)),
                P.Rational(100.0, (P.pole_hz(1.0),), (P.pole_hz(10.0),))):   # |T| never falls through 1
        pm, fc, _ = P.margins(bad)
        assert math.isnan(pm) and math.isnan(fc)


def test_quadratic_roots_real_and_complex() -> None:
    a, b = 2 * math.pi * 10, 2 * math.pi * 1e6     # (1 + s/a)(1 + s/b)
    r = P.quadratic_roots(1.0, 1 / a + 1 / b, 1 / (a * b))
    assert r[0] == pytest.approx(-a, rel=1e-12) and r[1] == pytest.approx(-b, rel=1e-12)
    c = P.quadratic_roots(1.0, 0.1, 1.0)            # ζ = 0.05: a complex pair of magnitude 1
    assert abs(c[0]) == pytest.approx(1.0) and abs(c[0].imag) > 0.9 and c[0] == pytest.approx(c[1].conjugate())
    assert P.quadratic_roots(2.0, 4.0, 0.0) == (complex(-0.5),)


def test_agrees_and_a_planted_factor_of_two() -> None:
    assert P.agrees(1.0e4, 1.0e4, 65.0, 66.0) == []
    for f in (2.0, 0.5):   # a hand crossover off by 2 either way fails
        why = P.agrees(1.0e4 * f, 1.0e4, 65.0, 65.0)
        assert len(why) == 1 and "fc" in why[0]
    why = P.agrees(1.0e4, 1.0e4, 65.0 + P.PM_TOL + 0.5, 65.0)
    assert len(why) == 1 and "PM" in why[0]
    why = P.agrees(1.0e4, 1.0e4, 65.0 - P.PM_TOL - 0.5, 65.0)
    assert len(why) == 1 and "PM" in why[0]
    for bad in ((math.nan, 1e4, 60, 60), (1e4, math.nan, 60, 60), (1e4, 1e4, math.nan, 60), (0.0, 1e4, 60, 60)):
        assert P.agrees(*bad), bad
    # the bounds catch a factor of 2 by construction
    assert P.FC_RATIO[0] > 0.5 and P.FC_RATIO[1] < 2.0


def test_least_and_greatest_on_unequal_rows_in_both_orders() -> None:
    a, b = {"pm": 60.0, "fc": 2e4, "i": 1}, {"pm": 80.0, "fc": 4e2, "i": 2}
    for rows in ([a, b], [b, a]):
        assert P.least(rows, "pm") is a
        assert P.greatest(rows, "pm") is b
        assert P.least(rows, "fc") is b
        assert P.greatest(rows, "fc") is a
    n = {"pm": math.nan, "fc": math.nan}
    assert P.least([n, a], "pm") is a and P.greatest([a, n], "fc") is a
    with pytest.raises(ValueError):
        P.least([n], "pm")
    with pytest.raises(ValueError):
        P.greatest([], "fc")


def _loop(**kw) -> P.Loop:
    base = dict(r_load=90.0, gm_pass=0.09, gds_pass=5e-3, r_div=2e6, cout=1e-6, esr=0.01,
                k_div=0.4, a_x=0.08, a_y=0.2, r_x=8e4, c_x=1.2e-12, r_y=2.2e5, c_y=1.2e-12,
                gm_pair=5.8e-6, gm_mirror=5.3e-6, c_da=6.7e-12,
                r_n1=45e6, c_n1=0.4e-12, cz=24e-12, r_zs=0.74e6, r_tri=0.17e6,
                gm_d=1.2e-5, gmb_d=4.8e-6, cgs_d=0.2e-12, rs=0.37e6, r_m=2.9e6, c_m=0.13e-12,
                gm_q=4e-6, gpi_q=3.2e-7, cpi_q=1.3e-13, g_pg=3e-8, c_pg=3.4e-12,
                gm_h=2e-7, k_h=5.0, c_h=1e-12, c_hg=33e-15, r_h=8e6, gm_hm=2.4e-7, c_hd=0.1e-12)
    base.update(kw)
    return P.Loop(**base)


def test_stage_dc_values_are_the_closed_forms() -> None:
    p = _loop()
    assert P.output(p).k == pytest.approx(P.par(90.0, 200.0, 2e6))
    assert P.feedback(p).k == pytest.approx(0.4 * (0.08 - 0.2))
    assert P.node_n1(p).k == pytest.approx(45e6)
    g = 1 / 0.37e6
    assert P.driver(p).k == pytest.approx(1.2e-5 * g / (g + 1.2e-5 + 4.8e-6))
    t = P.main_path(p)
    assert t.k > 0   # negative feedback: T positive at DC
    want = (0.4 * 0.12 * 5.8e-6 * 45e6 * P.driver(p).k * P.gate_from_m(p).k * 0.09 * P.output(p).k)
    assert t.k == pytest.approx(want, rel=1e-12)
    # the follower at DC: v(pg)/i(m) = R_m·(gm+gpi)/(gm+gpi+g_pg + ...): close to R_m when the pg load is light
    assert P.gate_from_m(p).k == pytest.approx(p.r_m, rel=0.05)


def test_lag_network_roots_match_the_simple_forms_when_separated() -> None:
    p = _loop()
    t = P.table(p)
    assert t["z_lag"] == pytest.approx(1 / (TWO_PI * (0.74e6 + 0.17e6) * 24e-12), rel=1e-12)
    assert t["p_lag"] == pytest.approx(t["p_lag_formula"], rel=0.05)
    assert t["p_n1"] == pytest.approx(t["p_n1_formula"], rel=0.05)
    # R_z falls with load: the zero moves up, the lag pole stays near 1/(2π R_n1 Cz)
    q = P.table(replace(p, r_tri=400e6))
    assert q["z_lag"] < t["z_lag"] and q["r_z"] > t["r_z"]


def test_pg_node_resistance_and_the_m_pg_poles() -> None:
    p = _loop()
    assert p.r_pg == pytest.approx(1 / (4e-6 + 3.2e-7) + 2.9e6 / (4e-6 / 3.2e-7 + 1))
    t = P.table(p)
    # without the follower's coupling the two roots would be 1/(2π R_m C_m) and 1/(2π R_pg C_pg); with it
    # they stay within a factor of 2 here
    assert 0.25 < t["p_m"] / t["p_m_formula"] < 4 and 0.25 < t["p_pg"] / t["p_pg_formula"] < 4
    assert {t["p_m"], t["p_pg"]} == {P.root_hz(x) for x in P.gate_from_m(p).poles}


def test_name_roots_pairs_each_root_with_its_estimate_in_both_orders() -> None:
    for roots in ((1e5, 4e5), (4e5, 1e5)):
        assert P.name_roots(roots, 4.5e5, 1.2e5) == (4e5, 1e5)
        assert P.name_roots(roots, 1.2e5, 4.5e5) == (1e5, 4e5)


def test_helper_path_is_zero_at_dc_and_adds_phase_lead() -> None:
    p = _loop()
    h = P.helper_path(p)
    assert abs(h(np.array([1e-3]))[0]) < 1e-6 * P.main_path(p).k
    pm_all, fc_all, _ = P.margins(P.loop_gain(p))
    pm_main, fc_main, _ = P.margins(P.loop_gain(p, with_helper=False))
    assert pm_all > pm_main
    no_h = replace(p, gm_h=0.0)
    pm0, fc0, _ = P.margins(P.loop_gain(no_h))
    assert pm0 == pytest.approx(pm_main) and fc0 == pytest.approx(fc_main)


def _op_values(k: float = 1.0) -> dict:
    v = {"xma0_id": 586e-9, "xma1_id": 293e-9 * k, "xma2_id": 293e-9}
    return v


def test_op_consistency_holds_the_multiplier_and_fails_on_missing_or_nan() -> None:
    assert P.op_consistency(_op_values()) is None
    assert "do not add up" in P.op_consistency(_op_values(1.5))
    v = _op_values()
    v["xma2_id"] = math.nan
    assert P.op_consistency(v)
    assert "missing" in P.op_consistency({"xma0_id": 1e-6})


NET = """.subckt joltkit_ldo VIN VOUT VSS
XRT_0 VOUT rt_1 VSS sky130_fd_pr__res_xhigh_po_1p41 L=13.64 mult=1 m=1
XRT_1 rt_1 fb VSS sky130_fd_pr__res_xhigh_po_1p41 L=13.64 mult=1 m=1
XRUP_0 rup_1 VIN VSS sky130_fd_pr__res_xhigh_po_0p35 L=50.0 mult=1 m=1
XCZ_0 n1 nz sky130_fd_pr__cap_mim_m3_1 W=29 L=29 m=1
XCZ_1 n1 nz sky130_fd_pr__cap_mim_m3_1 W=29 L=29 m=1
XQF_0 VSS m pg sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1
.ends
"""


def test_netlist_strings_and_instances() -> None:
    kinds = P.unit_kinds(NET)
    assert kinds == {"RT": ("1p41", 13.64), "RUP": ("0p35", 50.0)}
    assert P.instances(NET, "XCZ") == ("xcz_0", "xcz_1")
    with pytest.raises(ValueError):
        P.instances(NET, "XCH")
    with pytest.raises(ValueError):
        P.unit_kinds(".subckt x a b\n.ends\n")
    with pytest.raises(ValueError):
        P.unit_kinds(NET + "XRT_2 a b VSS sky130_fd_pr__res_xhigh_po_0p35 L=50 mult=1 m=1\n")


def test_bench_of_picks_the_tt_loop_cases_at_the_rows_esr() -> None:
    raw = {"a": {"bench": "loop", "corner": "tt", "temp": 27.0, "vin": 2.7, "opts": {"iload": 1e-6},
                 "pm": 80.0, "fc": 400.0, "t0": 400.0},
           "b": {"bench": "loop", "corner": "tt", "temp": 27.0, "vin": 2.7, "opts": {"iload": 1e-6, "esr": 0.1},
                 "pm": 70.0, "fc": 500.0, "t0": 400.0},
           "c": {"bench": "dc", "corner": "tt", "temp": 27.0, "vin": 2.7, "opts": {}}}
    assert P.bench_of({"raw": raw}) == {(2.7, 1e-6): {"pm": 80.0, "fc": 400.0, "t0": 400.0}}


def test_cz_counts_the_stacked_units_too() -> None:
    """Cz of stacked units: each cap_mim_m3_2 XCZS_k sits beside its cap_mim_m3_1 XCZ_k (both count); a
    stacked set that does not pair one to one is refused."""
    assert P.cz_units(NET) == ("xcz_0", "xcz_1")
    stacked = NET.replace(".ends", "XCZS_0 nz n1 sky130_fd_pr__cap_mim_m3_2 W=27.565 L=28.33 m=1\n"
                                   "XCZS_1 nz n1 sky130_fd_pr__cap_mim_m3_2 W=27.565 L=28.33 m=1\n.ends")
    assert P.cz_units(stacked) == ("xcz_0", "xcz_1", "xczs_0", "xczs_1")
    with pytest.raises(ValueError, match="stacked"):
        P.cz_units(NET.replace(".ends", "XCZS_0 nz n1 sky130_fd_pr__cap_mim_m3_2 W=27.565 L=28.33 m=1\n.ends"))
