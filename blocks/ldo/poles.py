"""Hand analysis of the LDO loop's poles and zeros as built: every pole and zero from closed-form expressions of
the small-signal parameters ngspice reports at the block's own operating point.

    .venv/bin/python -m blocks.ldo.poles [--jobs N] [--vin 2.7 [5.5]] [--out docs/ldo/poles.md]

At each point (tt, 27 °C, VIN, load: the loop bench's four loads) the op is taken from the block's own start
state as every bench takes it (blocks.ldo.benches.__main__.run_start: a start run, then `.nodeset` from its
end), with the loop bench's load resistor, COUT and ESR (decks._head). The op deck prints, for each device
that sets a pole, ngspice's operating-point vectors (`@m.x1.<inst>.msky130_fd_pr__<p|n>fet_g5v0d10v5[gm]`,
`[gds]`, `[gmbs]`, `[cgg]`, `[cgs]`, `[cgd]`, `[cdd]`, `[cgso]`, `[cgdo]`, `[capbd]`; the pnp units
`@q.x1.<inst>.qsky130_fd_pr__pnp_05v5_w3p40l3p40[gm|gpi|go|cpi|cmu]`; the MiM units
`@c.x1.<inst>.c1[capacitance]`). ngspice's values include the instance multiplier `m` (the pair's two drain
currents add up to the tail's: op_consistency() holds it at every point). One res_xhigh_po unit of each
(width, length) the block uses sits beside the block in the deck, 10 mV across it: its current gives the
unit's resistance.

Nothing of the loop is simulated in AC: the loop gain is the product of the stage transfer functions below,
each written as a constant times its zeros over its poles (the roots of each node's closed-form admittance):

* output: R_out = R_load ∥ 1/gds(XMP) ∥ (Rt + Rb ∥ cell input), pole 1/(2π (R_out + ESR) COUT), ESR zero
  1/(2π ESR COUT).
* divider and cell (from op parameters, not from a simulation of the cell): FB = VOUT · Rp/(Rt + Rp),
  Rp = Rb ∥ (R2 + r_e1) ∥ (R2 + R1 + r_e8) with r_e = 1/(gm + gpi + go) of the base-grounded pnp (Q1 one
  unit, Q2 n_q2 units); X = FB · r_e1/(R2 + r_e1), Y = FB · (R1 + r_e8)/(R2 + R1 + r_e8); each with a pole of
  its node resistance and the pair's gate capacitance (approximation: the pair's gate charge to the tail and
  body, both on the common-mode tail node, counted to ground).
* pair: i(n1) = gm_pair · (X − Y) · (1 + M)/2, M the mirror's pole gm(XMA3)/C(da) (the mirror doublet).
* node n1: R_n1 = 1/(gds(XMA2) + gds(XMA4)) (5-transistor amplifier, ideal tail: approximation), C_n1 =
  the drain capacitance of XMA2, XMA4 and MD1's and MD5's gates (Cgd with the Miller factor 1 + A_d of the
  driver, Cgs reduced by the source's follow 1 − k_s), in parallel with the lag network Cz in series with
  R_z = Rzs + R_triode, R_triode = 1/gds(XMZ1) at its op (vds = 0, the n_ztri units together). The node's
  admittance 1/R_n1 + sC_n1 + sCz/(1 + sCzR_z) gives the zero 1/(2π R_z Cz) and two poles (roots of its
  quadratic), near 1/(2π (R_n1 + R_z) Cz) (the lag pole) and 1/(2π (R_n1 ∥ R_z) C_n1).
* driver MD1 with degeneration Rs (body at VSS): i_d/v_n1 = (gm/Rs − s·gmb·Cgs)/(1/Rs + gm + gmb + sCgs).
* node m and the pass gate pg, solved together (two nodes, the pnp follower QF between them: base current
  (gpi + sCpi)(m − pg), emitter current (gm + gpi + sCpi)(pg − m), n_qf units): node m has R_m = Rup ∥ MD1's
  degenerated output resistance and C_m = MD1's drain capacitance (Cgd with the factor 1 + 1/A_d) and the
  follower's Cmu; node pg has the output conductances of MD4, ME4, MH4, MK2 and the pnp's go, and C_pg = the
  pass gate (Cgs + Cgb + Cgd·(1 + gm(XMP)·|Z_out|), the Miller factor at the pg pole found without it:
  approximation) with the drains there and XMZR's gate. The two poles are the roots of the pair's
  determinant; the follower's output resistance 1/(gm + gpi) + R_m/(β + 1) is reported beside them.
* pass device: i = −gm(XMP) · v(pg).
* slew helper (a second path from VOUT to pg, in parallel): VOUT through CH onto hg (RH to the diode hb,
  MH2's gate capacitance), MH2's gm, the pfet mirror MH3 : MH4 (its pole gm(MH3)/C(hd)), into pg.

Left out (approximations, each named in docs/ldo/poles.md): the resistor strings' capacitance to the
substrate, the pnp's node yq behind R1, the MD1 Cgd feed-forward zero and XMP's Cgd feed-forward zero
(GHz), the dropout comparator's path ns/ns5 → MC1/MC2 → ME3/ME4 → pg (its two inputs follow n1 alike: a
common-mode signal), and the replica XMZR → zg → XMZ1 path (XMZ1 has no DC drain voltage, so a change of its
gate does not move nz).

Crossover and margin: |T| = 1 found by bisection in log f on the product (margins()), the phase taken
continuously from 0.01 Hz. The comparison with the loop bench is `agrees()`: fc within FC_RATIO and PM within
PM_TOL degrees (tests/integration/test_ldo_poles_bench.py).
"""
from __future__ import annotations

import argparse
import cmath
import math
import re
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable, Mapping, Sequence

import numpy as np

TWO_PI = 2.0 * math.pi
FC_RATIO = (0.67, 1.5)    # hand fc / bench fc must lie in this range (a factor of 2 either way fails)
PM_TOL = 12.0             # degrees: hand PM within this of the bench's
F_LO, F_HI = 1e-2, 1e9    # Hz: the range the crossover is searched in (the phase is taken from F_LO)


# ----------------------------------------------------------------------------- rational functions

@dataclass(frozen=True)
class Rational:
    """k · Π(1 − s/z) / Π(1 − s/p): `k` the value at s = 0, zeros and poles as roots in s (rad/s, complex)."""

    k: float
    zeros: tuple = ()
    poles: tuple = ()

    def __call__(self, f: np.ndarray | float) -> np.ndarray:
        s = 1j * TWO_PI * np.asarray(f, dtype=float)
        out = np.full(s.shape, complex(self.k))
        for z in self.zeros:
            out = out * (1.0 - s / z)
        for p in self.poles:
            out = out / (1.0 - s / p)
        return out

    def __mul__(self, other: "Rational") -> "Rational":
        return Rational(self.k * other.k, self.zeros + other.zeros, self.poles + other.poles)


def pole_hz(f: float) -> complex:
    """The root in s of a real left-half-plane pole (or zero) at f Hz."""
    if not f > 0:
        raise ValueError(f"a pole or zero frequency must be > 0, got {f!r}")
    return complex(-TWO_PI * f)


def root_hz(r: complex) -> float:
    """|r| / 2π: the frequency of a root (its natural frequency for a complex one)."""
    return abs(r) / TWO_PI


def linear_roots(a0: float, a1: float) -> tuple:
    """Root of a0 + a1·s (none when a1 = 0)."""
    if a1 == 0:
        return ()
    return (complex(-a0 / a1),)


def quadratic_roots(a0: float, a1: float, a2: float) -> tuple:
    """Roots of a0 + a1·s + a2·s², the smaller magnitude first (a linear root when a2 = 0)."""
    if a2 == 0:
        return linear_roots(a0, a1)
    d = cmath.sqrt(a1 * a1 - 4 * a0 * a2)
    # the numerically stable pair (no cancellation for well-separated roots)
    q = -0.5 * (a1 + (d if (a1 * d.conjugate()).real >= 0 else -d))
    r = (q / a2, a0 / q)
    return tuple(sorted(r, key=abs))


def par(*rs: float) -> float:
    """Resistors in parallel (an infinite one drops out)."""
    g = sum(0.0 if math.isinf(r) else 1.0 / r for r in rs)
    return math.inf if g == 0 else 1.0 / g


# ----------------------------------------------------------------------------- margins

def margins(t: Callable[[np.ndarray], np.ndarray], f_lo: float = F_LO, f_hi: float = F_HI,
            ppd: int = 200) -> tuple[float, float, float]:
    """(phase margin °, crossover Hz, T at f_lo) of the loop gain `t` (a function of f in Hz; positive real
    at DC for negative feedback). The phase is unwrapped along a log sweep from f_lo; the first fall of |T|
    through 1 is refined by bisection in log f. NaN margin and crossover when T(f_lo) is not above 1 and
    positive, or |T| never falls through 1 up to f_hi."""
    f = np.logspace(math.log10(f_lo), math.log10(f_hi), int(ppd * math.log10(f_hi / f_lo)) + 1)
    tv = np.asarray(t(f), dtype=complex)
    t0 = float(math.copysign(abs(tv[0]), tv[0].real))
    if not np.all(np.isfinite(tv)) or not (tv[0].real > 0 and abs(tv[0]) > 1):
        return math.nan, math.nan, t0
    below = np.nonzero(np.abs(tv) < 1.0)[0]
    if below.size == 0:
        return math.nan, math.nan, t0
    i = int(below[0])
    lo, hi = math.log10(f[i - 1]), math.log10(f[i])
    for _ in range(60):
        mid = 0.5 * (lo + hi)
        if abs(complex(t(np.array([10.0 ** mid]))[0])) >= 1.0:
            lo = mid
        else:
            hi = mid
    fc = 10.0 ** (0.5 * (lo + hi))
    ph = np.unwrap(np.angle(tv[:i]))
    last = float(np.angle(complex(t(np.array([fc]))[0])))
    # continue the unwrapped phase from the last swept point below the crossover to fc
    phase = ph[-1] + ((last - ph[-1] + math.pi) % (2 * math.pi) - math.pi)
    return math.degrees(phase) + 180.0, fc, t0


def agrees(hand_fc: float, bench_fc: float, hand_pm: float, bench_pm: float,
           fc_ratio: tuple[float, float] = FC_RATIO, pm_tol: float = PM_TOL) -> list[str]:
    """Why the hand's crossover and margin disagree with the bench's (empty when both are within bounds).
    A NaN or non-positive value on either side is a disagreement (a check that cannot run fails)."""
    why = []
    vals = (hand_fc, bench_fc, hand_pm, bench_pm)
    if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in vals) or not (hand_fc > 0 and bench_fc > 0):
        return [f"not comparable: hand fc {hand_fc!r} Hz, PM {hand_pm!r}°; bench fc {bench_fc!r} Hz, PM {bench_pm!r}°"]
    r = hand_fc / bench_fc
    if not fc_ratio[0] <= r <= fc_ratio[1]:
        why.append(f"fc {hand_fc:.4g} Hz against the bench's {bench_fc:.4g} Hz: ratio {r:.3f} outside "
                   f"{fc_ratio[0]:g}…{fc_ratio[1]:g}")
    if not abs(hand_pm - bench_pm) <= pm_tol:
        why.append(f"PM {hand_pm:.1f}° against the bench's {bench_pm:.1f}°: {hand_pm - bench_pm:+.1f}° beyond "
                   f"±{pm_tol:g}°")
    return why


def least(rows: Sequence[Mapping], key: str) -> Mapping:
    """The row with the smallest finite `key` (the first of equal ones); ValueError when none is finite."""
    ok = [r for r in rows if isinstance(r.get(key), (int, float)) and math.isfinite(r[key])]
    if not ok:
        raise ValueError(f"no row with a finite {key!r}")
    return min(ok, key=lambda r: r[key])


def greatest(rows: Sequence[Mapping], key: str) -> Mapping:
    """The row with the largest finite `key` (the first of equal ones); ValueError when none is finite."""
    ok = [r for r in rows if isinstance(r.get(key), (int, float)) and math.isfinite(r[key])]
    if not ok:
        raise ValueError(f"no row with a finite {key!r}")
    return max(ok, key=lambda r: r[key])


# ----------------------------------------------------------------------------- the loop's small-signal model

@dataclass(frozen=True)
class Loop:
    """The small-signal values of the loop at one op point (SI units: Ω, S, F)."""

    # output node
    r_load: float
    gm_pass: float
    gds_pass: float
    r_div: float          # Rt + Rb ∥ cell input: the divider's resistance at VOUT
    cout: float
    esr: float
    # divider and cell
    k_div: float          # FB / VOUT
    a_x: float            # X / FB
    a_y: float            # Y / FB
    r_x: float
    c_x: float
    r_y: float
    c_y: float
    # pair and mirror
    gm_pair: float
    gm_mirror: float
    c_da: float
    # node n1 and the lag network
    r_n1: float
    c_n1: float
    cz: float
    r_zs: float
    r_tri: float
    # driver MD1 and node m
    gm_d: float
    gmb_d: float
    cgs_d: float
    rs: float
    r_m: float
    c_m: float
    # follower (all units) and node pg
    gm_q: float
    gpi_q: float
    cpi_q: float
    g_pg: float
    c_pg: float           # including the pass device's Cgd with its Miller factor
    # slew helper
    gm_h: float
    k_h: float            # MH4 : MH3 (gm ratio)
    c_h: float
    c_hg: float
    r_h: float            # RH plus 1/gm of the diode hb
    gm_hm: float
    c_hd: float

    @property
    def r_z(self) -> float:
        return self.r_zs + self.r_tri

    @property
    def r_out(self) -> float:
        return par(self.r_load, 1.0 / self.gds_pass, self.r_div)

    @property
    def beta(self) -> float:
        return self.gm_q / self.gpi_q

    @property
    def r_pg(self) -> float:
        """The follower's output resistance: 1/(gm + gpi) + R_m/(β + 1)."""
        return 1.0 / (self.gm_q + self.gpi_q) + self.r_m / (self.beta + 1.0)


def output(p: Loop) -> Rational:
    """Z_out: R_out ∥ (ESR + 1/sCOUT) = R_out (1 + s ESR C) / (1 + s (R_out + ESR) C)."""
    ro = p.r_out
    return Rational(ro, linear_roots(1.0, p.esr * p.cout), linear_roots(1.0, (ro + p.esr) * p.cout))


def feedback(p: Loop) -> Rational:
    """(X − Y)/VOUT = k_div (a_x/(1 + sτx) − a_y/(1 + sτy)): negative at DC (Y moves more than X)."""
    tx, ty = p.r_x * p.c_x, p.r_y * p.c_y
    num0, num1 = p.a_x - p.a_y, p.a_x * ty - p.a_y * tx
    return Rational(p.k_div * num0, linear_roots(num0, num1), linear_roots(1.0, tx) + linear_roots(1.0, ty))


def pair(p: Loop) -> Rational:
    """i(n1)/(X − Y) = gm_pair (1 + M)/2, M = 1/(1 + s C_da/gm_mirror): zero at twice the mirror pole."""
    tm = p.c_da / p.gm_mirror
    return Rational(p.gm_pair, linear_roots(2.0, tm), linear_roots(1.0, tm))


def node_n1(p: Loop) -> Rational:
    """Z(n1) = 1/(1/R_n1 + sC_n1 + sCz/(1 + sCzR_z)) = R_n1 (1 + sCzR_z) / (1 + s(C_n1R_n1 + Cz(R_n1 + R_z))
    + s² C_n1 Cz R_z R_n1)."""
    rz, rn = p.r_z, p.r_n1
    a1 = p.c_n1 * rn + p.cz * (rn + rz)
    a2 = p.c_n1 * p.cz * rz * rn
    return Rational(rn, linear_roots(1.0, p.cz * rz), quadratic_roots(1.0, a1, a2))


def driver(p: Loop) -> Rational:
    """i_d/v(n1) of MD1 over Rs: (gm G − s gmb Cgs)/(G + gm + gmb + s Cgs), G = 1/Rs."""
    g = 1.0 / p.rs
    den0 = g + p.gm_d + p.gmb_d
    return Rational(p.gm_d * g / den0, linear_roots(p.gm_d * g, -p.gmb_d * p.cgs_d), linear_roots(den0, p.cgs_d))


def _det(p: Loop) -> tuple[float, float, float]:
    """Coefficients (s⁰, s¹, s²) of the m/pg determinant (Y_m + y_b)(Y_pg + y_e) − y_b y_e."""
    gm_, cm = 1.0 / p.r_m + p.gpi_q, p.c_m + p.cpi_q            # Y_m + y_b
    gp, cp = p.g_pg + p.gm_q + p.gpi_q, p.c_pg + p.cpi_q         # Y_pg + y_e
    gb, cb = p.gpi_q, p.cpi_q                                    # y_b
    ge = p.gm_q + p.gpi_q                                        # y_e = ge + s cb
    return gm_ * gp - gb * ge, gm_ * cp + cm * gp - (gb * cb + cb * ge), cm * cp - cb * cb


def gate_from_m(p: Loop) -> Rational:
    """v(pg)/i(into m) = y_e / det: the follower's zero (gm + gpi)/Cpi and the two poles of m and pg."""
    a0, a1, a2 = _det(p)
    ge = p.gm_q + p.gpi_q
    return Rational(ge / a0, linear_roots(ge, p.cpi_q), quadratic_roots(a0, a1, a2))


def gate_from_pg(p: Loop) -> Rational:
    """v(pg)/i(into pg) = (Y_m + y_b) / det (the helper's injection)."""
    a0, a1, a2 = _det(p)
    g, c = 1.0 / p.r_m + p.gpi_q, p.c_m + p.cpi_q
    return Rational(g / a0, linear_roots(g, c), quadratic_roots(a0, a1, a2))


def helper(p: Loop) -> Rational:
    """i(into pg)/VOUT of the slew helper: k_h gm_h · sC_h R/(1 + s(C_h + C_hg)R) · 1/(1 + s C_hd/gm_hm).
    Its s in the numerator is a zero at the origin, written as k·s: returned with k = 1 per rad/s below and
    the s factor applied by helper_path()."""
    r = p.r_h
    return Rational(p.k_h * p.gm_h * p.c_h * r, (), linear_roots(1.0, (p.c_h + p.c_hg) * r)
                    + linear_roots(1.0, p.c_hd / p.gm_hm))


def main_path(p: Loop) -> Rational:
    """T of the main path (amplifier, driver, follower, pass): T = −v(returned)/v(VOUT) with
    v(n1) = (X−Y)/VOUT · pair · Z(n1) · VOUT, i(into m) = −driver · v(n1), v(pg) = v(pg)/i(m) · i(into m),
    v(returned) = Z_out · (−gm_pass) · v(pg): T = −feedback · pair · Z(n1) · driver · v(pg)/i(m) · gm_pass · Z_out,
    positive at DC (feedback is negative there)."""
    r = feedback(p) * pair(p) * node_n1(p) * driver(p) * gate_from_m(p) * output(p)
    return Rational(-r.k * p.gm_pass, r.zeros, r.poles)


def helper_path(p: Loop) -> Callable[[np.ndarray], np.ndarray]:
    """T of the slew helper's path: s · helper · v(pg)/i(pg) · gm_pass · Z_out (VOUT up pulls pg up)."""
    r = helper(p) * gate_from_pg(p) * output(p)

    def t(f):
        return 1j * TWO_PI * np.asarray(f, dtype=float) * r(f) * p.gm_pass
    return t


def loop_gain(p: Loop, with_helper: bool = True) -> Callable[[np.ndarray], np.ndarray]:
    """T(f) of the loop: the main path's product of poles and zeros, plus the helper's path."""
    m = main_path(p)
    h = helper_path(p)
    return (lambda f: m(f) + h(f)) if with_helper else (lambda f: m(f))


def name_roots(roots: Sequence[float], f_a: float, f_b: float) -> tuple[float, float]:
    """The two roots (Hz) as (the one belonging to estimate f_a, the one belonging to f_b): the pairing whose
    log distances from the estimates add up to less."""
    r0, r1 = roots
    d = lambda x, y: abs(math.log(x / y))
    return (r0, r1) if d(r0, f_a) + d(r1, f_b) <= d(r1, f_a) + d(r0, f_b) else (r1, r0)


def table(p: Loop) -> dict:
    """Every pole and zero (Hz) with its simple closed form beside the root, and the DC gains."""
    n1 = node_n1(p)
    mp = gate_from_m(p)
    fb = feedback(p)
    out = output(p)
    drv = driver(p)
    pr = pair(p)
    rz = p.r_z
    f_m, f_pg = 1.0 / (TWO_PI * p.r_m * p.c_m), 1.0 / (TWO_PI * p.r_pg * p.c_pg)
    return {
        "r_out": p.r_out, "p_out": root_hz(out.poles[0]), "z_esr": root_hz(out.zeros[0]),
        "k_div": p.k_div, "a_xy": p.a_x - p.a_y, "fb_poles": [root_hz(x) for x in fb.poles],
        "fb_zero": [(root_hz(z), z.real > 0) for z in fb.zeros],
        "gm_pair": p.gm_pair, "p_mirror": root_hz(pr.poles[0]), "z_mirror": root_hz(pr.zeros[0]),
        "r_n1": p.r_n1, "c_n1": p.c_n1, "cz": p.cz, "r_zs": p.r_zs, "r_tri": p.r_tri, "r_z": rz,
        "z_lag": root_hz(n1.zeros[0]), "p_lag": root_hz(n1.poles[0]), "p_n1": root_hz(n1.poles[1]),
        "p_lag_formula": 1.0 / (TWO_PI * (p.r_n1 + rz) * p.cz), "z_lag_formula": 1.0 / (TWO_PI * rz * p.cz),
        "p_n1_formula": 1.0 / (TWO_PI * par(p.r_n1, rz) * p.c_n1),
        "a_amp": abs(fb.k * pr.k * n1.k),   # |n1 / VOUT| at DC
        "g_drv": drv.k, "p_drv": root_hz(drv.poles[0]), "z_drv_rhp": root_hz(drv.zeros[0]),
        "r_m": p.r_m, "c_m": p.c_m, "a_m": drv.k * p.r_m,
        **dict(zip(("p_m", "p_pg"), name_roots([root_hz(x) for x in mp.poles], f_m, f_pg))),
        "m_pg_complex": abs(mp.poles[0].imag) > 0,
        "p_m_formula": f_m, "p_pg_formula": f_pg,
        "z_follower": root_hz(mp.zeros[0]), "beta": p.beta, "r_pg": p.r_pg, "c_pg": p.c_pg,
        "gm_pass": p.gm_pass,
    }


def analyse(p: Loop) -> dict:
    """The table with T0, fc and PM of the whole loop (and of the main path alone)."""
    t = table(p)
    pm, fc, t0 = margins(loop_gain(p))
    pm_m, fc_m, _ = margins(loop_gain(p, with_helper=False))
    return {**t, "t0": main_path(p).k, "t_lo": t0, "fc": fc, "pm": pm, "fc_main": fc_m, "pm_main": pm_m}


# ----------------------------------------------------------------------------- op parameters -> Loop

MOS_PARAMS = ("gm", "gds", "gmbs", "id", "cgg", "cgs", "cgd", "cdd", "cgso", "cgdo", "capbd")
PNP_PARAMS = ("gm", "gpi", "go", "cpi", "cmu", "ic")
# the block's MOS devices whose op parameters the analysis reads (instance, p or n)
MOS = {"xmp": "p", "xma0": "p", "xma1": "p", "xma2": "p", "xma3": "n", "xma4": "n", "xmd1": "n", "xmd5": "n",
       "xmz1": "n", "xmz0": "n", "xmzr": "p", "xmd4": "p", "xme4": "n", "xmh4": "p", "xmk2": "n", "xmh1": "n",
       "xmh2": "n", "xmh3": "p"}
PG_DRAINS = ("xmd4", "xme4", "xmh4", "xmk2")   # the small devices with their drain on pg


def c_gate(v: Mapping[str, float], d: str) -> float:
    """Total gate capacitance: intrinsic cgg plus both overlaps."""
    return v[f"{d}_cgg"] + v[f"{d}_cgso"] + v[f"{d}_cgdo"]


def c_gd(v: Mapping[str, float], d: str) -> float:
    """Gate-drain capacitance: overlap less the intrinsic ∂Qg/∂Vd."""
    return v[f"{d}_cgdo"] - v[f"{d}_cgd"]


def c_gs(v: Mapping[str, float], d: str) -> float:
    """Gate-source capacitance: overlap less the intrinsic ∂Qg/∂Vs."""
    return v[f"{d}_cgso"] - v[f"{d}_cgs"]


def c_drain(v: Mapping[str, float], d: str) -> float:
    """Drain capacitance besides Cgd: intrinsic ∂Qd/∂Vd and the drain junction."""
    return v[f"{d}_cdd"] + v[f"{d}_capbd"]


def pnp_sum(v: Mapping[str, float], units: Sequence[str], param: str) -> float:
    return sum(v[f"{u}_{param}"] for u in units)


def op_consistency(v: Mapping[str, float]) -> str | None:
    """None when ngspice's values include the multiplier m as assumed (the pair's drain currents add up to the
    tail's within 2 %); otherwise why not. Also fails on a NaN or a missing value."""
    try:
        tail, a, b = v["xma0_id"], v["xma1_id"], v["xma2_id"]
    except KeyError as e:
        return f"op value {e} missing"
    if not all(math.isfinite(x) for x in (tail, a, b)) or not tail:
        return f"op currents not finite: tail {tail!r}, pair {a!r}, {b!r}"
    if not abs(abs(a) + abs(b) - abs(tail)) <= 0.02 * abs(tail):
        return (f"pair drain currents {abs(a):.4g} + {abs(b):.4g} A do not add up to the tail's {abs(tail):.4g} A: "
                "the op values do not include the multiplier as read")
    return None


@dataclass(frozen=True)
class Block:
    """What the analysis needs of the block's netlist: resistance of each string, MiM units, pnp units."""

    strings: dict         # name (RT, RUP, ...) -> total resistance Ω
    cz_units: tuple       # instance names of Cz's units
    ch_units: tuple
    qf_units: tuple
    q1_units: tuple
    q2_units: tuple


def loop_from_op(v: Mapping[str, float], blk: Block, iload: float, vout_nom: float, cout: float,
                 esr: float) -> Loop:
    """The Loop at one op from ngspice's values `v` (names <instance>_<param>, cz_<unit>, ...)."""
    why = op_consistency(v)
    if why:
        raise ValueError(why)
    bad = [k for k, x in v.items() if not math.isfinite(x)]
    if bad:
        raise ValueError(f"op values not finite: {', '.join(sorted(bad)[:5])}")
    s = blk.strings
    # cell: base-grounded pnp emitters
    g_e1 = sum(v[f"{u}_gm"] + v[f"{u}_gpi"] + v[f"{u}_go"] for u in blk.q1_units)
    g_e8 = sum(v[f"{u}_gm"] + v[f"{u}_gpi"] + v[f"{u}_go"] for u in blk.q2_units)
    re1, re8 = 1.0 / g_e1, 1.0 / g_e8
    r2 = s["R2B"]
    r1 = s["R1"]
    r_cell = par(s["R2A"] + re1, r2 + r1 + re8)
    rp = par(s["RBD"], r_cell)
    k_div = rp / (s["RT"] + rp)
    a_x = re1 / (s["R2A"] + re1)
    a_y = (r1 + re8) / (r2 + r1 + re8)
    r_fb = par(s["RT"], s["RBD"])
    r_x = par(re1, s["R2A"] + par(r_fb, r2 + r1 + re8))
    r_y = par(r1 + re8, r2 + par(r_fb, s["R2A"] + re1))
    c_x = c_gate(v, "xma1") + pnp_sum(v, blk.q1_units, "cpi") + pnp_sum(v, blk.q1_units, "cmu")
    c_y = c_gate(v, "xma2")
    # driver and node m
    rs = s["RS"]
    gm_d, gmb_d, gds_d = v["xmd1_gm"], v["xmd1_gmbs"], v["xmd1_gds"]
    ks = gm_d / (1.0 / rs + gm_d + gmb_d)                       # source follows the gate by ks
    gd0 = gm_d / rs / (1.0 / rs + gm_d + gmb_d)                 # driver transconductance at DC
    r_md1 = (1.0 + (gm_d + gmb_d) * rs) / gds_d + rs            # degenerated output resistance
    r_m = par(s["RUP"], r_md1)
    a_d = gd0 * r_m                                             # |m / n1| at DC (the follower's input ≫ R_m)
    c_m = (c_gd(v, "xmd1") * (1.0 + 1.0 / a_d) + c_drain(v, "xmd1")
           + pnp_sum(v, blk.qf_units, "cmu"))
    # node n1
    rs5 = s["RS5"]
    gm5, gmb5 = v["xmd5_gm"], v["xmd5_gmbs"]
    ks5 = gm5 / (1.0 / rs5 + gm5 + gmb5)
    cgb_d = c_gate(v, "xmd1") - c_gd(v, "xmd1") - c_gs(v, "xmd1")
    cgb_5 = c_gate(v, "xmd5") - c_gd(v, "xmd5") - c_gs(v, "xmd5")
    c_n1 = (c_gd(v, "xma2") + c_drain(v, "xma2") + c_gd(v, "xma4") + c_drain(v, "xma4")
            + c_gd(v, "xmd1") * (1.0 + a_d) + c_gs(v, "xmd1") * (1.0 - ks) + cgb_d
            + c_gd(v, "xmd5") + c_gs(v, "xmd5") * (1.0 - ks5) + cgb_5)
    cz = sum(v[f"{u}_c"] for u in blk.cz_units)
    # follower and pg
    gm_q = pnp_sum(v, blk.qf_units, "gm")
    gpi_q = pnp_sum(v, blk.qf_units, "gpi")
    cpi_q = pnp_sum(v, blk.qf_units, "cpi")
    g_pg = pnp_sum(v, blk.qf_units, "go") + sum(v[f"{d}_gds"] for d in PG_DRAINS)
    c_pg_small = sum(c_gd(v, d) + c_drain(v, d) for d in PG_DRAINS) + c_gate(v, "xmzr")
    gm_p, gds_p = v["xmp_gm"], v["xmp_gds"]
    c_gd_p = c_gd(v, "xmp")
    c_pg0 = c_gate(v, "xmp") + c_pg_small                       # Miller factor 1
    r_load = vout_nom / iload if iload > 0 else math.inf
    r_out = par(r_load, 1.0 / gds_p, s["RT"] + rp)
    r_pg = 1.0 / (gm_q + gpi_q) + r_m / (gm_q / gpi_q + 1.0)
    w = 1.0 / (r_pg * c_pg0)                                    # the pg pole without the Miller term
    z_out = abs(1.0 / (1.0 / r_out + 1.0 / (esr + 1.0 / (1j * w * cout))))
    c_pg = c_pg0 + c_gd_p * gm_p * z_out
    # helper
    c_hd = c_gate(v, "xmh3") + c_gate(v, "xmh4") + c_gd(v, "xmh2") + c_drain(v, "xmh2") + c_drain(v, "xmh3")
    return Loop(
        r_load=r_load, gm_pass=gm_p, gds_pass=gds_p, r_div=s["RT"] + rp, cout=cout, esr=esr,
        k_div=k_div, a_x=a_x, a_y=a_y, r_x=r_x, c_x=c_x, r_y=r_y, c_y=c_y,
        gm_pair=0.5 * (v["xma1_gm"] + v["xma2_gm"]), gm_mirror=v["xma3_gm"] + v["xma3_gds"],
        c_da=c_gate(v, "xma3") + c_gate(v, "xma4") + c_gd(v, "xma1") + c_drain(v, "xma1") + c_drain(v, "xma3"),
        r_n1=1.0 / (v["xma2_gds"] + v["xma4_gds"]), c_n1=c_n1, cz=cz, r_zs=s["RZS"],
        r_tri=1.0 / v["xmz1_gds"],
        gm_d=gm_d, gmb_d=gmb_d, cgs_d=c_gs(v, "xmd1"), rs=rs, r_m=r_m, c_m=c_m,
        gm_q=gm_q, gpi_q=gpi_q, cpi_q=cpi_q, g_pg=g_pg, c_pg=c_pg,
        gm_h=v["xmh2_gm"], k_h=v["xmh4_gm"] / v["xmh3_gm"], c_h=sum(v[f"{u}_c"] for u in blk.ch_units),
        c_hg=c_gate(v, "xmh2"), r_h=s["RH"] + 1.0 / v["xmh1_gm"], gm_hm=v["xmh3_gm"], c_hd=c_hd)


# ----------------------------------------------------------------------------- the netlist and the op decks

_RES_LINE = re.compile(r"^(X(\S+)_\d+)\s+\S+\s+\S+\s+\S+\s+sky130_fd_pr__res_xhigh_po_(\w+)\s+L=(\S+)", re.I | re.M)
_INST = re.compile(r"^(X\S+)\s", re.M)


def unit_kinds(net_text: str) -> dict[str, tuple[str, float]]:
    """String name (RT, RUP, ...) -> (width code, length) of its units, from the netlist; ValueError when a
    string mixes units."""
    out: dict[str, tuple[str, float]] = {}
    for m in _RES_LINE.finditer(net_text):
        name, kind = m.group(2).upper(), (m.group(3).lower(), float(m.group(4)))
        if out.setdefault(name, kind) != kind:
            raise ValueError(f"string {name} mixes res_xhigh_po units {out[name]} and {kind}")
    if not out:
        raise ValueError("no res_xhigh_po unit in the netlist")
    return out


def instances(net_text: str, prefix: str) -> tuple:
    """The lower-case instance names `<prefix>_<k>` of the netlist, in order (ValueError when there is none)."""
    pat = re.compile(rf"^{re.escape(prefix)}_\d+$", re.I)
    found = tuple(m.group(1).lower() for m in _INST.finditer(net_text) if pat.match(m.group(1)))
    if not found:
        raise ValueError(f"no instance {prefix}_<k> in the netlist")
    return found


def cz_units(net_text: str) -> tuple:
    """Cz's units: every cap_mim_m3_1 unit XCZ_<k> and, when Cz is drawn of stacked units, every
    cap_mim_m3_2 XCZS_<k> on them (the two in parallel between the same nets)."""
    m31 = instances(net_text, "XCZ")
    pat = re.compile(r"^XCZS_\d+$", re.I)
    m32 = tuple(m.group(1).lower() for m in _INST.finditer(net_text) if pat.match(m.group(1)))
    if m32 and len(m32) != len(m31):
        raise ValueError(f"Cz: {len(m31)} cap_mim_m3_1 units but {len(m32)} stacked cap_mim_m3_2 units")
    return m31 + m32


def measures(net_text: str) -> tuple[dict, dict, str]:
    """(measures name -> ngspice expression, reference units kind -> source name, deck lines of the
    reference units) for the op deck of the netlist `net_text`."""
    ms: dict[str, str] = {}
    for d, t in MOS.items():
        for p in MOS_PARAMS:
            ms[f"{d}_{p}"] = f"@m.x1.{d}.msky130_fd_pr__{t}fet_g5v0d10v5[{p}]"
    for pre in ("XQF", "XQ1", "XQ2"):
        units = instances(net_text, pre) if pre != "XQ1" else ("xq1",)
        for u in units:
            for p in PNP_PARAMS:
                ms[f"{u}_{p}"] = f"@q.x1.{u}.qsky130_fd_pr__pnp_05v5_w3p40l3p40[{p}]"
    for u in cz_units(net_text) + instances(net_text, "XCH"):
        ms[f"{u}_c"] = f"@c.x1.{u}.c1[capacitance]"
    kinds = sorted(set(unit_kinds(net_text).values()))
    refs, lines = {}, []
    for k, (w, length) in enumerate(kinds):
        refs[(w, length)] = f"VRREF{k}"
        lines += [f"VRREF{k} rref{k} 0 DC {REF_V:g}",
                  f"XRREF{k} rref{k} 0 0 sky130_fd_pr__res_xhigh_po_{w} L={length:g}"]
        ms[f"rref{k}_i"] = f"-i(VRREF{k})"
    ms["vout"] = "v(vout)"
    return ms, refs, "\n".join(lines)


REF_V = 0.01   # V across each reference resistor unit


def block_of(net_text: str, values: Mapping[str, float]) -> Block:
    """Block facts from the netlist and the reference units' currents in `values`."""
    kinds = unit_kinds(net_text)
    ordered = sorted(set(kinds.values()))
    unit_r = {k: REF_V / values[f"rref{i}_i"] for i, k in enumerate(ordered)}
    counts: dict[str, int] = {}
    for m in _RES_LINE.finditer(net_text):
        counts[m.group(2).upper()] = counts.get(m.group(2).upper(), 0) + 1
    strings = {n: counts[n] * unit_r[kinds[n]] for n in kinds}
    return Block(strings, cz_units(net_text), instances(net_text, "XCH"), instances(net_text, "XQF"),
                 ("xq1",), instances(net_text, "XQ2"))


@dataclass
class PointResult:
    vin: float
    iload: float
    values: dict = field(default_factory=dict)
    loop: Loop | None = None
    result: dict = field(default_factory=dict)
    error: str | None = None
    seconds: float = 0.0


def run_point(net: Path, state: dict, vin: float, iload: float, folder: Path, corner: str = "tt",
              temp: float = 27.0, timeout: float = 600) -> PointResult:
    """The op at (vin, iload) from the start state `state` (run_start's result), its op parameters and the
    analysis. An op that leaves the start state or sits beyond the rails is an error, as in the benches."""
    from blocks.ldo.benches import __main__ as B
    from blocks.ldo.benches import decks as D
    from joltkit import tools
    from joltkit.sim import ngspice as ng
    from joltkit.sim import opstate

    out = PointResult(vin, iload)
    if "state" not in state:
        out.error = state.get("error", "no start state")
        return out
    text = Path(net).read_text()
    ms, _, ref_lines = measures(text)
    body = D._head(net, vin, iload, state=Path(state["state"])) + "\n" + ref_lines
    deck = ng.write_deck(folder, body, corner, temp, control=D.op_lines(), measures=ms,
                         title=f"poles {corner} {temp:g}C {vin:g}V {ng.si(iload, 'A')}")
    try:
        r = ng.run(deck, timeout, expect=list(ms))
        op = {**opstate.summary(opstate.read(folder / D.OP_NODES)), "state_vout": state["vout"]}
    except (tools.ToolError, ValueError, OSError) as e:
        out.error = str(e)[:300]
        return out
    out.seconds = r.seconds
    why = B.op_problem(op, vin)
    if why:
        out.error = why
        return out
    out.values = dict(r.values)
    try:
        blk = block_of(text, out.values)
        out.loop = loop_from_op(out.values, blk, iload, D.VOUT_NOM, D.C_OUT, D.ESR)
        out.result = {**analyse(out.loop), "vout": out.values["vout"], "strings": blk.strings,
                      "i_zrep": abs(out.values["xmzr_id"]), "i_pass": abs(out.values["xmp_id"])}
    except (ValueError, KeyError, ZeroDivisionError) as e:
        out.error = f"analysis: {e}"
    return out


def run(vins: Sequence[float] = (2.7,), loads: Sequence[float] | None = None, root: Path | None = None,
        jobs: int = 2, net: Path | None = None, starts: Mapping | None = None,
        progress: Callable[[str], None] = print) -> list[PointResult]:
    """The analysis at tt 27 °C at each (VIN, load). `net`: the block's simulation netlist (default: written
    from blocks.ldo.circuit under `root`); `starts`: StateKey -> run_start() result to take the op from
    (default: the start runs are made here, in the pool of `jobs`)."""
    from blocks.ldo import circuit
    from blocks.ldo.benches import __main__ as B
    from blocks.ldo.benches import decks as D

    root = Path(root) if root else circuit.build_dir() / "poles"
    root.mkdir(parents=True, exist_ok=True)
    loads = tuple(loads) if loads is not None else tuple(B.AC_LOADS)
    if net is None:
        lvs = circuit.write(circuit.Design(), sch=root / f"{circuit.NAME}.sch", outdir=root)
        net = D.sim_netlist(lvs, root / "joltkit_ldo_sim.spice")
    keys = [B.StateKey("tt", B.T_TYP, float(v), float(il)) for v in vins for il in loads]
    states = dict(starts or {})
    todo = [k for k in keys if k not in states]
    t0 = time.monotonic()

    def start(k):
        res = B.run_start(k, Path(net), root / "start" / k.folder)
        progress(f"[start] {k.label} {'FAILED: ' + res['error'] if 'error' in res else 'settled'} "
                 f"({time.monotonic() - t0:.0f} s)")
        return k, res

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        states.update(dict(pool.map(start, todo)))

    def one(k):
        res = run_point(Path(net), states[k], k.vin, k.iload, root / "op" / k.folder)
        progress(f"[op] {k.label} {'FAILED: ' + res.error if res.error else 'done'} ({time.monotonic() - t0:.0f} s)")
        return res

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(one, keys))


# ----------------------------------------------------------------------------- the page

def _f(x: float) -> str:
    from joltkit.sim.ngspice import si
    return "—" if x is None or not math.isfinite(x) else si(x, "Hz")


def _r(x: float) -> str:
    from joltkit.sim.ngspice import si
    return "—" if x is None or not math.isfinite(x) else si(x, "Ω")


def page(results: Sequence[PointResult], prov: dict, bench: Mapping | None = None) -> str:
    """docs/ldo/poles.md from the results; `bench`: (vin, iload) -> {"pm", "fc", "t0"} of the loop bench at
    the same points, shown beside the hand's where given."""
    from blocks.ldo.benches import decks as D
    from joltkit.sim.ngspice import si

    L = ["# LDO loop: poles and zeros as built (hand analysis)", "",
         "Generated by `" + prov["command"] + f"` at commit {prov['commit']} on {prov['date']}; do not edit.", "",
         "Closed-form poles and zeros of the loop of `joltkit_ldo` at tt 27 °C, each from the small-signal "
         "parameters ngspice reports at the block's op (taken from the block's own start state, as the benches "
         "take it: a start run, then `.nodeset` from its end), with the loop bench's load resistor, COUT "
         f"{si(D.C_OUT, 'F')} and ESR {si(D.ESR, 'Ω')}. No AC simulation of the loop: T(f) is the product of the "
         "stages' poles and zeros (plus the slew helper's parallel path), its crossover fc is where |T| = 1 "
         "and PM = 180° + ∠T(fc). Module: blocks/ldo/poles.py (its docstring gives every expression).", ""]
    ok = [r for r in results if not r.error]
    for r in results:
        if r.error:
            L += [f"**{r.vin:g} V {si(r.iload, 'A')}: no result** — {r.error}", ""]
    for vin in sorted({r.vin for r in ok}):
        rows = [r for r in ok if r.vin == vin]
        L += [f"## VIN {vin:g} V", "", "### Poles and zeros against load", ""]
        head = ["", *[si(r.iload, "A") for r in rows]]
        t = [r.result for r in rows]

        def line(name, vals):
            return "| " + " | ".join([name, *vals]) + " |"
        L += ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
        L += [line("pass current \\|id(XMP)\\|", [si(x["i_pass"], "A") for x in t]),
              line("replica current (XMZR)", [si(x["i_zrep"], "A") for x in t]),
              line("R_triode = 1/gds(XMZ1)", [_r(x["r_tri"]) for x in t]),
              line("R_z = Rzs + R_triode", [_r(x["r_z"]) for x in t]),
              line("R_out (load ∥ rds ∥ divider)", [_r(x["r_out"]) for x in t]),
              line("output pole 1/(2π R_out COUT)", [_f(x["p_out"]) for x in t]),
              line("ESR zero", [_f(x["z_esr"]) for x in t]),
              line("\\|n1/VOUT\\| at DC (divider, cell, pair, R_n1)", [f"{x['a_amp']:.4g}" for x in t]),
              line("R_n1", [_r(x["r_n1"]) for x in t]),
              line("C_n1 (parasitic)", [si(x["c_n1"], "F") for x in t]),
              line("Cz", [si(x["cz"], "F") for x in t]),
              line("lag pole (root; ≈ 1/(2π(R_n1+R_z)Cz))", [f"{_f(x['p_lag'])} ({_f(x['p_lag_formula'])})" for x in t]),
              line("lag zero 1/(2π R_z Cz)", [_f(x["z_lag"]) for x in t]),
              line("n1 pole (root; ≈ 1/(2π(R_n1∥R_z)C_n1))", [f"{_f(x['p_n1'])} ({_f(x['p_n1_formula'])})" for x in t]),
              line("driver gain \\|m/n1\\| at DC", [f"{x['a_m']:.3g}" for x in t]),
              line("R_m, C_m", [f"{_r(x['r_m'])}, {si(x['c_m'], 'F')}" for x in t]),
              line("follower β, R_pg = 1/(gm+gpi) + R_m/(β+1)", [f"{x['beta']:.3g}, {_r(x['r_pg'])}" for x in t]),
              line("C_pg (incl. Miller)", [si(x["c_pg"], "F") for x in t]),
              line("m pole (root; ≈ 1/(2π R_m C_m))", [f"{_f(x['p_m'])} ({_f(x['p_m_formula'])})" for x in t]),
              line("pg pole (root; ≈ 1/(2π R_pg C_pg))", [f"{_f(x['p_pg'])} ({_f(x['p_pg_formula'])})" for x in t]),
              line("mirror pole / zero", [f"{_f(x['p_mirror'])} / {_f(x['z_mirror'])}" for x in t]),
              line("cell X, Y poles", [" , ".join(_f(y) for y in x["fb_poles"]) for x in t]),
              line("driver source pole", [_f(x["p_drv"]) for x in t]),
              line("gm(XMP)", [si(x["gm_pass"], "S") for x in t]),
              line("**T0 (DC)**", [f"{x['t0']:.4g}" for x in t]),
              line("**fc (hand)**", [_f(x["fc"]) for x in t]),
              line("**PM (hand)**", [f"{x['pm']:.1f}°" for x in t]),
              line("fc, PM of the main path alone (no slew helper)", [f"{_f(x['fc_main'])}, {x['pm_main']:.1f}°" for x in t])]
        if bench:
            b = [bench.get((vin, r.iload)) for r in rows]
            L += [line("fc (loop bench)", [_f(x["fc"]) if x else "not run" for x in b]),
                  line("PM (loop bench)", [f"{x['pm']:.1f}°" if x else "not run" for x in b]),
                  line("\\|T\\| at 1 Hz: hand / bench",
                       [f"{abs(r.loop and loop_gain(r.loop)(np.array([1.0]))[0]):.4g} / {x['t0']:.4g}" if x else "—"
                        for r, x in zip(rows, b)]),
                  line("fc hand / bench, PM hand − bench",
                       [f"{r.result['fc'] / x['fc']:.3f}, {r.result['pm'] - x['pm']:+.1f}°" if x else "—"
                        for r, x in zip(rows, b)])]
        low = least([{"pm": x["pm"], "i": r.iload} for r, x in zip(rows, t)], "pm")
        high = greatest([{"fc": x["fc"], "i": r.iload} for r, x in zip(rows, t)], "fc")
        L += ["", f"Least hand PM at VIN {vin:g} V: {low['pm']:.1f}° at {si(low['i'], 'A')}; highest hand crossover "
              f"{_f(high['fc'])} at {si(high['i'], 'A')}.", ""]
    L += ["## How the numbers are made, and what is approximate", "",
          "* Device values: ngspice's operating-point vectors of each device (gm, gds, gmbs and the BSIM4 charge "
          "derivatives cgg, cgs, cgd, cdd with the overlaps cgso, cgdo and the drain junction capbd; the pnp's gm, "
          "gpi, go, cpi, cmu). Gate-drain C = cgdo − cgd, gate-source C = cgso − cgs, gate total = cgg + cgso + "
          "cgdo. The values include the instance multiplier (held at every point: the pair's drain currents add "
          "up to the tail's). Resistor units: one reference unit of each kind in the deck, 10 mV across it.",
          "* The amplifier's DC gain from VOUT to n1 is taken from op parameters (divider, the cell's two pnp "
          "emitter resistances and resistors, the pair's gm and R_n1), not from a simulation of the cell.",
          "* Exact for the model written (roots of each node's closed form): the output node, node n1 with the lag "
          "network, the driver, the m/pg pair of nodes. Approximations: R_n1 = 1/(gds(XMA2) + gds(XMA4)) (ideal "
          "tail); the pair's gate capacitance counted to ground; the Miller factor of the pass device's Cgd, "
          "1 + gm·|Z_out|, taken at the pg pole and held constant; MD1's Cgd split into Miller terms at n1 "
          "(1 + A_d) and m (1 + 1/A_d) with the DC gain A_d; the resistor strings' capacitance to the substrate "
          "left out (femtofarads per unit); the pnp node yq behind R1 left out (a pole-zero pair near 7 MHz); the "
          "dropout comparator's path to pg left out (its inputs ns and ns5 follow n1 alike); the replica's path "
          "pg → zg → XMZ1 left out (XMZ1 has no DC drain voltage, so its gate does not move nz).",
          "* The slew helper (CH, MH2, MH3 : MH4) is a second path from VOUT to pg in parallel with the main "
          "one; T is the sum of the two paths' products. The row \"main path alone\" gives fc and PM without it.",
          ""]
    return "\n".join(L)


def bench_of(measured: Mapping) -> dict:
    """(vin, iload) -> {"pm", "fc", "t0"} of the loop cases (tt, 27 °C, the rows' ESR) of a bench run's data."""
    out = {}
    for e in measured.get("raw", {}).values():
        if e.get("bench") == "loop" and e.get("corner") == "tt" and e.get("temp") == 27.0 and \
                "esr" not in (e.get("opts") or {}):
            out[(float(e["vin"]), float(e["opts"]["iload"]))] = {k: e.get(k, math.nan) for k in ("pm", "fc", "t0")}
    return out


def main(argv=None) -> int:
    from joltkit import provenance

    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--vin", type=float, nargs="+", default=[2.7])
    ap.add_argument("--out", type=Path, default=None, help="the page (e.g. docs/ldo/poles.md)")
    ap.add_argument("--root", type=Path, default=None, help="run folder (default build/ldo/poles)")
    ap.add_argument("--bench", action="store_true", help="run the loop bench at the same points and show it")
    a = ap.parse_args(argv)
    args = ["--jobs", a.jobs, "--vin", *a.vin] + (["--bench"] if a.bench else []) + \
        (["--out", a.out] if a.out else [])
    prov = provenance.stamp(provenance.command("blocks.ldo.poles", args))
    t0 = time.monotonic()
    bench = None
    starts = None
    net = None
    root = a.root
    if a.bench:
        from blocks.ldo import circuit
        from blocks.ldo.benches import __main__ as B
        root = Path(root) if root else circuit.build_dir() / "poles"
        todo = [B._loop("tt", B.T_TYP, v, il) for v in a.vin for il in B.AC_LOADS]
        data = B.run("short", todo=todo, root=root / "bench", jobs=a.jobs)
        bench = bench_of(data)
        starts = bench_starts(root / "bench", data)
        net = root / "bench" / "joltkit_ldo_sim.spice"
    res = run(a.vin, root=root, jobs=a.jobs, net=net, starts=starts)
    for r in res:
        x = r.result
        print(f"{r.vin:g} V {r.iload:g} A: " + (r.error or f"T0 {x['t0']:.4g} fc {x['fc']:.4g} Hz PM {x['pm']:.1f}° "
                                              f"R_z {x['r_z']:.4g} Ω"))
    prov["seconds"] = time.monotonic() - t0
    if a.out:
        a.out.write_text(page(res, prov, bench))
        print(f"wrote {a.out}")
    return 0 if all(not r.error for r in res) else 1


def bench_starts(bench_root: Path, data: Mapping) -> dict:
    """StateKey -> {"state", "vout"} of the start runs a loop-bench run (benches.run(root=bench_root)) left on
    disk, for run(starts=...): the hand takes its ops from the same start states as the bench."""
    from blocks.ldo.benches import __main__ as B

    out = {}
    for e in data.get("cases", []):
        c, _ = B._case_from_json(e)
        for k in B.state_keys(c):
            s = data.get("starts", {}).get(k.label, {})
            ns = Path(bench_root) / "benches" / data["form"] / "start" / k.folder / "start_state.ns"
            if "error" in s or not ns.is_file() or "vout" not in s:
                out[k] = {"error": s.get("error") or f"start {k.label}: no state file"}
            else:
                out[k] = {"state": str(ns), "vout": s["vout"]}
    return out


if __name__ == "__main__":
    raise SystemExit(main())
