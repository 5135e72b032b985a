"""Closed-form relations of the charge-pump hand analysis. Pure functions: no ngspice, no files.

SI units throughout (V, A, ohm, F, Hz, s); areas in um^2 where named.

The doubler: two flying capacitors C in anti-phase. Each is charged from VDD through R1 for t1 and, stacked
on VDD, discharged into VOUT through R2 for t2, once per clock period T = 1/f; the two together deliver
the load current I. With a = exp(-t1/(R1 C)) and b = exp(-t2/(R2 C)), the steady state of one capacitor
(VOUT held constant) gives the charge per period q = C x (1-a)(1-b)/(1-ab), x = 2 VDD - VOUT, so

    I = 2 f q   ->   Rout = x / I = (1 - a b) / (2 f C (1 - a)(1 - b))

which tends to 1/(2 f C) (slow switching limit, SSL) for fast switches and to R1 t/t1 + R2 t/t2 with
t = 1/(2f) (fast switching limit, FSL: R1 + R2 at t1 = t2 = T/2) for slow ones.
"""
from __future__ import annotations

import math
from typing import Sequence


def rout_doubler(f: float, c: float, r1: float, t1: float, r2: float, t2: float) -> float:
    """Output resistance of the two-phase interleaved doubler (module doc)."""
    if min(f, c, r1, t1, r2, t2) <= 0:
        raise ValueError("f, c, r1, t1, r2, t2 must be positive")
    a = math.exp(-t1 / (r1 * c))
    b = math.exp(-t2 / (r2 * c))
    return (1 - a * b) / (2 * f * c * (1 - a) * (1 - b))


def rout_ssl(f: float, c: float) -> float:
    """Slow-switching-limit output resistance of the interleaved doubler: 1 / (2 f C)."""
    return 1.0 / (2 * f * c)


def rout_fsl(f: float, r1: float, t1: float, r2: float, t2: float) -> float:
    """Fast-switching-limit output resistance: (R1/t1 + R2/t2) / (2 f)."""
    return (r1 / t1 + r2 / t2) / (2 * f)


def vout_loaded(vdd: float, i: float, rout: float) -> float:
    """VOUT = 2 VDD - I Rout."""
    return 2 * vdd - i * rout


def c_fly_for_rout(f: float, rout: float, r1: float, t1: float, r2: float, t2: float,
                   lo: float = 1e-14, hi: float = 1e-8) -> float:
    """Smallest flying capacitance giving `rout` (bisection on rout_doubler, which falls with C).

    Raises ValueError when even `hi` cannot reach it (the switches alone exceed the target)."""
    if rout_doubler(f, hi, r1, t1, r2, t2) > rout:
        raise ValueError(f"Rout {rout:g} ohm is below the switches' own limit {rout_fsl(f, r1, t1, r2, t2):g} ohm")
    for _ in range(200):
        mid = math.sqrt(lo * hi)
        if rout_doubler(f, mid, r1, t1, r2, t2) > rout:
            lo = mid
        else:
            hi = mid
        if hi / lo < 1 + 1e-9:
            break
    return hi


def ripple_pp(i: float, f: float, c_fly: float, c_out: float, r2: float, t2: float) -> float:
    """Peak-to-peak VOUT ripple with the output switch's current decaying exponentially.

    In each half period the delivering capacitor C_fly drives C_out through R2 for t2: the current falls
    as exp(-t/tau), tau = R2 C_fly C_out / (C_fly + C_out), and carries q = I/(2 f), so
    I_pk = q / (tau (1 - e^(-t2/tau))). VOUT rises while that current exceeds I, up to
    t* = min(tau ln(I_pk/I), t2), by [tau I_pk (1 - e^(-t*/tau)) - I t*] / C_out, and sags by as much over
    the rest of the period. If the current never exceeds I the charge sags out of C_out: I/(2 f C_out).
    """
    q = i / (2 * f)
    tau = r2 * c_fly * c_out / (c_fly + c_out)
    i_pk = q / (tau * (1 - math.exp(-t2 / tau)))
    if i_pk <= i:
        return q / c_out
    t_star = min(tau * math.log(i_pk / i), t2)
    return (tau * i_pk * (1 - math.exp(-t_star / tau)) - i * t_star) / c_out


def ripple_impulse(i: float, f: float, c_out: float) -> float:
    """Upper bound: the half-period's charge delivered at once into C_out, I / (2 f C_out)."""
    return i / (2 * f * c_out)


def c_out_for_ripple(target: float, i: float, f: float, c_fly: float, r2: float, t2: float,
                     lo: float = 1e-13, hi: float = 1e-8) -> float:
    """Smallest C_out whose ripple_pp is at most `target` (bisection; ripple falls with C_out)."""
    if ripple_pp(i, f, c_fly, hi, r2, t2) > target:
        raise ValueError(f"ripple {target:g} V not reachable with C_out <= {hi:g} F")
    for _ in range(200):
        mid = math.sqrt(lo * hi)
        if ripple_pp(i, f, c_fly, mid, r2, t2) > target:
            lo = mid
        else:
            hi = mid
        if hi / lo < 1 + 1e-9:
            break
    return hi


def efficiency_limit(vout: float, vdd: float) -> float:
    """An ideal doubler draws 2 I from VDD for I out: eta <= VOUT / (2 VDD)."""
    return vout / (2 * vdd)


def efficiency(vout: float, vdd: float, i: float, i_q: float) -> float:
    """eta = VOUT I / (VDD (2 I + I_q)), I_q the supply current the load does not cause."""
    return vout * i / (vdd * (2 * i + i_q))


def switching_current(c: float, v: float, f: float) -> float:
    """Average supply current of a capacitance c swung by v once up and once down per period: c v f."""
    return c * v * f


def series(*caps: float) -> float:
    return 1.0 / sum(1.0 / c for c in caps)


def boost_ratio(c_boost: float, c_node: float) -> float:
    """Fraction of the bottom-plate swing that reaches a floating top node loaded by c_node."""
    return c_boost / (c_boost + c_node)


def startup_time(rout: float, c_out: float, c_fly: float, settle: float = 0.02) -> float:
    """Time for VOUT to come within `settle` (fraction) of its final value from 0 V, first order:
    tau = Rout (C_out + C_fly), t = tau ln(1/settle) (the flying capacitors charge with C_out)."""
    return rout * (c_out + c_fly) * math.log(1 / settle)


def units_for(c: float, c_unit: float) -> int:
    """Whole units of c_unit reaching at least c."""
    return max(1, math.ceil(c / c_unit - 1e-9))


def even_units(n: int) -> int:
    """Next even count (the MiM array's point-symmetric placement wants even counts)."""
    return n + (n % 2)


def mim_density(c: float, w: float, l: float) -> float:
    """Capacitance per area of a w x l um plate, in fF/um^2."""
    return c / (w * l) * 1e15


def interp(x: float, xs: Sequence[float], ys: Sequence[float]) -> float:
    """Linear interpolation in a table with increasing xs (clamped at the ends)."""
    if x <= xs[0]:
        return ys[0]
    for k in range(1, len(xs)):
        if x <= xs[k]:
            t = (x - xs[k - 1]) / (xs[k] - xs[k - 1])
            return ys[k - 1] + t * (ys[k] - ys[k - 1])
    return ys[-1]
