"""Closed-form relations of the charge-pump hand analysis (blocks/cp2x/formulas.py); no tools."""
import math

import pytest

from blocks.cp2x import formulas as F

F_CLK, C = 20e6, 10e-12


def test_rout_tends_to_ssl_with_fast_switches():
    r = F.rout_doubler(F_CLK, C, r1=1e-3, t1=24e-9, r2=1e-3, t2=24e-9)
    assert r == pytest.approx(F.rout_ssl(F_CLK, C), rel=1e-6)
    assert F.rout_ssl(F_CLK, C) == pytest.approx(2500.0)


def test_rout_tends_to_fsl_with_slow_switches():
    # R C >> t: the capacitor hardly moves, the switches' resistance sets Rout
    r1, r2, t = 1e6, 2e6, 25e-9
    r = F.rout_doubler(F_CLK, 1e-6, r1, t, r2, t)
    assert r == pytest.approx(F.rout_fsl(F_CLK, r1, t, r2, t), rel=1e-3)
    assert F.rout_fsl(F_CLK, r1, t, r2, t) == pytest.approx(r1 + r2)


def test_rout_exceeds_both_limits_and_falls_with_c():
    args = (300.0, 23e-9, 1000.0, 24e-9)
    r = F.rout_doubler(F_CLK, C, *args)
    assert r > F.rout_ssl(F_CLK, C) and r > F.rout_fsl(F_CLK, *args)
    assert F.rout_doubler(F_CLK, 2 * C, *args) < r


def test_c_fly_for_rout_inverts_rout():
    args = (300.0, 23e-9, 1000.0, 24e-9)
    c = F.c_fly_for_rout(F_CLK, 2800.0, *args)
    assert F.rout_doubler(F_CLK, c, *args) == pytest.approx(2800.0, rel=1e-6)
    with pytest.raises(ValueError, match="switches"):
        F.c_fly_for_rout(F_CLK, 100.0, *args)


def test_rout_rejects_non_positive():
    with pytest.raises(ValueError):
        F.rout_doubler(0, C, 1, 1, 1, 1)


def test_vout_and_efficiency():
    assert F.vout_loaded(1.8, 100e-6, 3000) == pytest.approx(3.3)
    assert F.efficiency_limit(3.3, 1.8) == pytest.approx(3.3 / 3.6)
    assert F.efficiency(3.3, 1.8, 100e-6, 0.0) == pytest.approx(F.efficiency_limit(3.3, 1.8))
    assert F.efficiency(3.3, 1.8, 100e-6, 20e-6) == pytest.approx(3.3 * 100 / (1.8 * 220))


def test_ripple_model_below_impulse_bound_and_inverse():
    i, r2, t2 = 100e-6, 1000.0, 24e-9
    rp = F.ripple_pp(i, F_CLK, 10e-12, 30e-12, r2, t2)
    assert 0 < rp < F.ripple_impulse(i, F_CLK, 30e-12)
    assert F.ripple_pp(i, F_CLK, 10e-12, 60e-12, r2, t2) < rp
    c = F.c_out_for_ripple(0.03, i, F_CLK, 10e-12, r2, t2)
    assert F.ripple_pp(i, F_CLK, 10e-12, c, r2, t2) == pytest.approx(0.03, rel=1e-6)


def test_ripple_with_a_nearly_constant_current_is_the_dead_time_sag():
    # R2 C >> t2: the switch carries about I all through t2, VOUT sags only while no switch conducts
    i, t2 = 100e-6, 24e-9
    sag = i * (0.5 / F_CLK - t2) / 30e-12
    assert F.ripple_pp(i, F_CLK, 10e-12, 30e-12, 1e9, t2) == pytest.approx(sag, rel=1e-3)


def test_small_helpers():
    assert F.series(2.0, 2.0) == pytest.approx(1.0)
    assert F.boost_ratio(9.0, 1.0) == pytest.approx(0.9)
    assert F.switching_current(1e-12, 1.8, 20e6) == pytest.approx(36e-6)
    assert F.units_for(5.31e-12, 1e-12) == 6 and F.units_for(5e-12, 1e-12) == 5
    assert F.even_units(5) == 6 and F.even_units(6) == 6
    assert F.mim_density(1.8e-12, 30, 30) == pytest.approx(2.0)
    assert F.interp(1.65, (1.6, 1.7), (300.0, 260.0)) == pytest.approx(280.0)
    assert F.interp(1.0, (1.6, 1.7), (300.0, 260.0)) == 300.0
    assert F.startup_time(2000, 30e-12, 10e-12, 0.02) == pytest.approx(2000 * 40e-12 * math.log(50))
