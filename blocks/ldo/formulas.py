"""Closed-form relations of the LDO hand analysis. Pure functions: no ngspice, no files.

Units are SI throughout (V, A, ohm, F, Hz, s, m^2 where named); temperatures in degC at the interface.
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from typing import Callable, Sequence

import numpy as np

K_BOLTZMANN = 1.380649e-23  # J/K (exact, SI 2019)
Q_ELECTRON = 1.602176634e-19  # C (exact, SI 2019)
ZERO_C = 273.15


def thermal_voltage(t_c: float) -> float:
    """VT = kT/q at t_c degC."""
    return K_BOLTZMANN * (t_c + ZERO_C) / Q_ELECTRON


def delta_vbe_ideal(t_c: float, n: float) -> float:
    """Ideal VBE difference of two junctions at current densities n:1: VT ln n."""
    return thermal_voltage(t_c) * math.log(n)


def ptat_current(i0: float, t_c: float, t0_c: float = 27.0) -> float:
    """A current proportional to absolute temperature, i0 at t0_c."""
    return i0 * (t_c + ZERO_C) / (t0_c + ZERO_C)


def r1_for_current(dvbe: float, i_branch: float) -> float:
    """R1 that carries i_branch with the pair's VBE difference across it: R1 = dVBE / I."""
    return dvbe / i_branch


def zero_tc_k(vbe_lo: float, vbe_hi: float, dvbe_lo: float, dvbe_hi: float) -> float:
    """Multiplier K of dVBE in VREF = VBE + K dVBE that gives VREF(T_lo) = VREF(T_hi).

    This is zero average temperature coefficient over the range (the box-method optimum for the
    first-order term): K = (VBE_lo - VBE_hi) / (dVBE_hi - dVBE_lo).
    """
    return (vbe_lo - vbe_hi) / (dvbe_hi - dvbe_lo)


def alpha(k: float, dvbe: float, vt: float) -> float:
    """The paper's alpha: the PTAT part of VREF in units of VT, alpha = K dVBE / VT.

    With dVBE = VT ln N this is K ln N; for the paper's shared-R2 cell K = 2 R2/R1.
    """
    return k * dvbe / vt


@dataclass(frozen=True)
class Divider:
    """Cell arm resistors and output divider. FB = VBE1 + (R2/R1) dVBE; VOUT = FB (1 + Rt/Rb) + 2 I Rt."""

    r1: float
    r2: float
    rt: float
    rb: float
    vfb: float

    @property
    def rth(self) -> float:
        return self.rt * self.rb / (self.rt + self.rb)


def design_divider(vout: float, vbe: float, dvbe: float, r1: float, k: float, i_div: float) -> Divider:
    """Resistors for VOUT with zero-TC multiplier K, given the current i_div in Rb at 27 C.

    The cell draws 2I = 2 dVBE/R1 from FB. Writing VREF_eq = VBE + K dVBE and G = VOUT/VREF_eq:
    VOUT = G [VBE + (R2 + 2 Rth)/R1 dVBE], so K = (R2 + 2 Rth)/R1 and the PTAT load current on the
    divider becomes part of the PTAT term. With Rb = VFB/i_div and Rth = Rb (G-1)/G:
    VFB = VREF_eq / (1 + 2 I (G-1) / (G i_div)).
    """
    i = dvbe / r1
    vref_eq = vbe + k * dvbe
    g = vout / vref_eq
    if g <= 1:
        raise ValueError(f"VOUT {vout} V must exceed VREF_eq {vref_eq:.4f} V")
    vfb = vref_eq / (1 + 2 * i * (g - 1) / (g * i_div))
    rb = vfb / i_div
    rt = (g - 1) * rb
    rth = rt * rb / (rt + rb)
    r2 = k * r1 - 2 * rth
    if r2 <= 0:
        raise ValueError(f"i_div {i_div:g} A is too small: R2 = {r2:g} ohm (Rth {rth:g} ohm too large)")
    return Divider(r1, r2, rt, rb, vfb)


def vout_of(vbe: float, dvbe: float, d: Divider) -> float:
    """Forward: VOUT from the branch VBE and dVBE for given resistors (balanced cell, I = dVBE/R1)."""
    i = dvbe / d.r1
    vfb = vbe + d.r2 * i
    return vfb * (1 + d.rt / d.rb) + 2 * i * d.rt


def res_length(r: float, r_per_um: float, r_fixed: float) -> float:
    """Drawn length (um) of a resistor R = r_fixed + r_per_um * L."""
    return (r - r_fixed) / r_per_um


def sheet_from_widths(slope_a: float, w_a: float, slope_b: float, w_b: float) -> tuple[float, float]:
    """Sheet resistance and width loss from dR/dL at two drawn widths: dR/dL = Rs / (w - dw)."""
    dw = (slope_b * w_b - slope_a * w_a) / (slope_b - slope_a)
    return slope_a * (w_a - dw), dw


def pass_width(i_target: float, i_unit: float, w_unit: float, margin: float, finger: float) -> tuple[float, int]:
    """Width for i_target given i_unit at w_unit (linear in W), times (1+margin), whole fingers."""
    w = w_unit * i_target / i_unit * (1 + margin)
    nf = math.ceil(w / finger - 1e-9)
    return nf * finger, nf


# ----------------------------------------------------------------------------- small signal

def cell_gain(r1: float, r2: float, re: float) -> float:
    """Low-frequency (V(Y) - V(X)) / V(FB) of the cell: R1 R2 / ((R2 + re)(R2 + R1 + re)).

    re is each transistor's small-signal emitter resistance (about VT/I; the 1-unit and the n-unit
    device carry the same current at balance).
    """
    return r1 * r2 / ((r2 + re) * (r2 + r1 + re))


def cell_input_conductance(r1: float, r2: float, re: float) -> float:
    """Small-signal conductance the cell presents at FB: 1/(R2 + re) + 1/(R2 + R1 + re)."""
    return 1 / (r2 + re) + 1 / (r2 + r1 + re)


def feedback_ratio(rt: float, rb: float, g_cell: float) -> float:
    """v(FB)/v(OUT) of the divider loaded by the cell: (1/Rt) / (1/Rt + 1/Rb + g_cell)."""
    return (1 / rt) / (1 / rt + 1 / rb + g_cell)


def cell_transfer(f: np.ndarray, r1: float, r2: float, re: float, c_x: float, c_y: float) -> np.ndarray:
    """(V(Y) - V(X)) / V(FB) of the cell with capacitances c_x, c_y on X and Y (closed form).

    X: FB -R2- X, X to ground through re || c_x.  Y: FB -R2- Y, Y to ground through (R1 + re) || c_y.
    At f = 0 this is `cell_gain`.
    """
    s = 2j * np.pi * np.asarray(f, dtype=float)
    zx = 1 / (1 / re + s * c_x)
    zy = 1 / (1 / (r1 + re) + s * c_y)
    return zy / (r2 + zy) - zx / (r2 + zx)


def one_pole(h0: float, pole_hz: float):
    """A cell model h0 / (1 + j f / pole) as a callable of frequency."""
    return lambda f: h0 / (1 + 1j * np.asarray(f, dtype=float) / pole_hz)


@dataclass(frozen=True)
class Loop:
    """Small-signal loop gain of the regulator, opened at the output.

    v(FB) = beta v(OUT) -> cell(f) -> stage 1: gm1 into Z1 -> gate driver: gain a2 with output
    conductance g2 into c_gate -> pass: gm_p into the output node (g_out || (esr + 1/(s c_out))).
    Z1 = r1 || 1/(s c1) || (rz + 1/(s cz)): rz = inf means no lag branch; cz = inf makes it a plain
    resistor rz; rz = 0 a plain capacitor cz.
    """

    beta: float
    cell: Callable[[np.ndarray], np.ndarray]
    gm1: float
    r1: float
    c1: float
    a2: float
    g2: float
    c_gate: float
    gm_p: float
    g_out: float
    c_out: float
    esr: float
    rz: float = math.inf
    cz: float = 0.0
    p_mirror: float = math.inf

    def mirror(self, f: np.ndarray) -> np.ndarray:
        """Current-mirror path of a mirror-loaded pair: half the signal passes the mirror's pole
        p_mirror (Hz), giving (1 + 1/(1 + s/p_m))/2 (a pole at p_m and a zero at 2 p_m); 1 at DC."""
        if math.isinf(self.p_mirror):
            return np.ones_like(np.asarray(f, dtype=float), dtype=complex)
        s = 1j * np.asarray(f, dtype=float) / self.p_mirror
        return (1 + 1 / (1 + s)) / 2

    def z1(self, f: np.ndarray) -> np.ndarray:
        s = 2j * np.pi * np.asarray(f, dtype=float)
        y = 1 / self.r1 + s * self.c1
        if math.isfinite(self.rz):
            if math.isinf(self.cz):
                y = y + 1 / self.rz
            elif self.cz > 0:
                y = y + 1 / (self.rz + 1 / (s * self.cz))
        return 1 / y

    def gain(self, f: np.ndarray) -> np.ndarray:
        s = 2j * np.pi * np.asarray(f, dtype=float)
        drv = self.a2 / (1 + s * self.c_gate / self.g2)
        y_out = self.g_out + 1 / (self.esr + 1 / (s * self.c_out))
        return self.beta * self.cell(f) * self.gm1 * self.mirror(f) * self.z1(f) * drv * self.gm_p / y_out

    @property
    def h_cell(self) -> float:
        return float(np.real(self.cell(np.array([0.0]))[0]))

    @property
    def r1_dc(self) -> float:
        if math.isfinite(self.rz) and math.isinf(self.cz):
            return 1 / (1 / self.r1 + 1 / self.rz)
        return self.r1

    @property
    def forward_gain(self) -> float:
        """DC gain from VOUT to the pass gate: beta h_cell gm1 r1_dc a2."""
        return self.beta * self.h_cell * self.gm1 * self.r1_dc * self.a2

    @property
    def dc_gain(self) -> float:
        return self.forward_gain * self.gm_p / self.g_out

    def poles_hz(self) -> dict[str, float]:
        poles = {"stage 1 (r1, c1)": 1 / (2 * np.pi * self.r1_dc * self.c1),
                 "pass gate (g2, c_gate)": self.g2 / (2 * np.pi * self.c_gate),
                 "output (g_out, c_out)": self.g_out / (2 * np.pi * self.c_out)}
        if math.isfinite(self.p_mirror):
            poles["mirror (zero at 2×)"] = self.p_mirror
        return poles

    def esr_zero_hz(self) -> float:
        return 1 / (2 * np.pi * self.esr * self.c_out) if self.esr > 0 else math.inf


def crossover_and_margin(f: np.ndarray, t: np.ndarray) -> tuple[float, float]:
    """(unity-gain frequency, phase margin in degrees) of loop gain samples t(f) on an increasing grid.

    The phase is unwrapped from the lowest frequency, where a stable regulator's loop has 0 degrees
    (negative feedback already taken out). Returns (nan, nan) if |t| never crosses 1 downward;
    log-interpolates between the two samples around the crossing.
    """
    mag = np.abs(t)
    ph = np.degrees(np.unwrap(np.angle(t)))
    idx = np.nonzero((mag[:-1] >= 1) & (mag[1:] < 1))[0]
    if len(idx) == 0:
        return math.nan, math.nan
    i = idx[0]
    lm0, lm1 = math.log10(mag[i]), math.log10(mag[i + 1])
    x = lm0 / (lm0 - lm1)
    lf = math.log10(f[i]) + x * (math.log10(f[i + 1]) - math.log10(f[i]))
    phase = ph[i] + x * (ph[i + 1] - ph[i])
    return 10 ** lf, 180.0 + phase


def margins(f: np.ndarray, t: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    """Row-wise `crossover_and_margin` of a 2-D array of loop gains t[row, f] (vectorised)."""
    t = np.atleast_2d(t)
    mag = np.abs(t)
    ph = np.degrees(np.unwrap(np.angle(t), axis=1))
    cross = (mag[:, :-1] >= 1) & (mag[:, 1:] < 1)
    has = cross.any(axis=1)
    i = np.argmax(cross, axis=1)
    rows = np.arange(t.shape[0])
    lm0 = np.log10(np.maximum(mag[rows, i], 1e-300))
    lm1 = np.log10(np.maximum(mag[rows, i + 1], 1e-300))
    with np.errstate(invalid="ignore", divide="ignore"):
        x = lm0 / (lm0 - lm1)
    lf = np.log10(f[i]) + x * (np.log10(f[i + 1]) - np.log10(f[i]))
    pm = 180.0 + ph[rows, i] + x * (ph[rows, i + 1] - ph[rows, i])
    fc = np.where(has, 10 ** lf, np.nan)
    return fc, np.where(has, pm, np.nan)


def worst_margin(f: np.ndarray, t: np.ndarray) -> float:
    """Smallest phase margin (deg) over the rows of t[row, f]; -999 for a row that never crosses |T| = 1.

    Same crossing rule as `margins`, but the phase is accumulated from the angle of successive ratios
    t[k+1]/t[k] (valid while the phase moves less than 180° between samples), which is much cheaper than
    `np.unwrap` inside a search."""
    t = np.atleast_2d(t)
    mag = np.abs(t)
    cross = (mag[:, :-1] >= 1) & (mag[:, 1:] < 1)
    if not cross.any(axis=1).all():
        return -999.0
    i = np.argmax(cross, axis=1)
    rows = np.arange(t.shape[0])
    steps = np.angle(t[:, 1:] / t[:, :-1])
    ph0 = np.angle(t[:, 0])
    csum = np.cumsum(steps, axis=1)
    ph_i = ph0 + np.where(i > 0, csum[rows, np.maximum(i - 1, 0)], 0.0)
    ph_j = ph0 + csum[rows, i]
    lm0 = np.log10(mag[rows, i])
    lm1 = np.log10(mag[rows, i + 1])
    x = lm0 / (lm0 - lm1)
    pm = 180.0 + np.degrees(ph_i + x * (ph_j - ph_i))
    return float(pm.min())


def freq_grid(f_lo: float = 1e-3, f_hi: float = 1e9, per_decade: int = 200) -> np.ndarray:
    return np.logspace(math.log10(f_lo), math.log10(f_hi), int(per_decade * math.log10(f_hi / f_lo)) + 1)


def two_pole_margin(t0: float, p1: float, p2: float) -> tuple[float, float]:
    """Closed form for T0/((1+s/p1)(1+s/p2)) (Hz): unity-gain frequency and phase margin (deg)."""
    # |T|^2 = 1: (1 + x/p1^2)(1 + x/p2^2) = t0^2 with x = f^2
    a = 1 / (p1 * p1 * p2 * p2)
    b = 1 / (p1 * p1) + 1 / (p2 * p2)
    c = 1 - t0 * t0
    x = (-b + math.sqrt(b * b - 4 * a * c)) / (2 * a)
    fc = math.sqrt(x)
    return fc, 180 - math.degrees(math.atan(fc / p1) + math.atan(fc / p2))


def mirror_pole(gm_load: float, c_node: float) -> float:
    """Pole (Hz) of a current mirror's diode node: gm of the diode device over its node capacitance."""
    return gm_load / (2 * math.pi * c_node)


def node_resistance_y(r1: float, r2: float, re: float) -> float:
    """Small-signal resistance at the cell's node Y: R2 (to the driven FB node) || (R1 + re)."""
    return 1 / (1 / r2 + 1 / (r1 + re))


def scaled_cell(r1: float, r2: float, re: float, i_from: float, i_to: float) -> tuple[float, float, float]:
    """Cell resistances for a branch current i_to from those at i_from: R1 = dVBE/I, R2 ∝ R1 at a fixed
    zero-TC ratio, re = VT/I -- all scale as 1/I (dVBE taken as unchanged)."""
    k = i_from / i_to
    return r1 * k, r2 * k, re * k


# ----------------------------------------------------------------------------- mismatch

def pelgrom_sigma(a: float, wl: float) -> float:
    """sigma = A / sqrt(W L) (A in V·um, W L in um^2)."""
    return a / math.sqrt(wl)


def stage_offset_sigma(sigma_pair: float, sigma_load: float, gm_load: float, gm_pair: float) -> float:
    """Input-referred sigma of a mirror-loaded pair: the load's VT mismatch enters times gm_load/gm_pair."""
    return math.hypot(sigma_pair, sigma_load * gm_load / gm_pair)


def split_variance(s_lo: float, x_lo: float, s_hi: float, x_hi: float) -> tuple[float, float]:
    """Split sigma^2 = s0^2 + c x into its constant part s0^2 and slope c from two points (x_lo, s_lo),
    (x_hi, s_hi). Used for the cell: pnp mismatch (constant) + resistor mismatch (∝ 1/area ∝ I/w^2).
    A negative part (sampling noise) is clipped to zero."""
    c = (s_hi ** 2 - s_lo ** 2) / (x_hi - x_lo)
    c = max(c, 0.0)
    s0sq = max(s_lo ** 2 - c * x_lo, 0.0)
    return s0sq, c


def offset_pole_optimum(a: float, b: float) -> tuple[float, float]:
    """Minimise e(WL) = a / sqrt(WL) + b WL over the input-pair area WL (um^2).

    a: VOUT error per unit 1/sqrt(area) from the pair offset (3 S_vos A); b: VOUT error per um^2 of pair
    area from the loop gain the cell pole (loaded by the pair's gate capacitance) still allows. With
    u = sqrt(WL): de/du = -a/u^2 + 2 b u = 0 gives u^3 = a / (2 b) and e_min = 1.5 a / u.
    Returns (WL_opt, e_min)."""
    u = (a / (2 * b)) ** (1 / 3)
    return u * u, 1.5 * a / u


# ----------------------------------------------------------------------------- transient and supply

def undershoot_estimate(di: float, c_out: float, esr: float, t_det: float, t_ramp: float) -> float:
    """VOUT dip for a load step di when the pass current stays put for t_det and then ramps linearly
    to the new load over t_ramp: dV = di (t_det + t_ramp/2) / C + di ESR."""
    return di * (t_det + t_ramp / 2) / c_out + di * esr


def ramp_time_allowed(dv: float, di: float, c_out: float, esr: float, t_det: float) -> float:
    """Inverse of undershoot_estimate: the longest ramp that keeps the dip within dv."""
    return 2 * ((dv - di * esr) * c_out / di - t_det)


def slew_time(charge: float, current: float) -> float:
    return charge / current


def supply_rejection_db(f: np.ndarray, loop: Loop, gds_p: float, gm_p: float, gate_tracking: float) -> np.ndarray:
    """PSRR = -20 log |v(out)/v(in)| for a pass pfet whose gate follows VIN with gain gate_tracking.

    Open loop the supply injects (gds_p + (1 - gate_tracking) gm_p) v_in into the output node; the
    loop divides the resulting output by (1 + T).
    """
    s = 2j * np.pi * np.asarray(f, dtype=float)
    y_out = loop.g_out + 1 / (loop.esr + 1 / (s * loop.c_out))
    vo = (gds_p + (1 - gate_tracking) * gm_p) / y_out / (1 + loop.gain(f))
    return -20 * np.log10(np.abs(vo))


def root_sum_square(values: Sequence[float]) -> float:
    return math.sqrt(sum(v * v for v in values))


def sample_sigma(values: Sequence[float]) -> tuple[float, float]:
    """Mean and sample standard deviation (n-1)."""
    x = np.asarray(values, dtype=float)
    return float(x.mean()), float(x.std(ddof=1))


# ----------------------------------------------------------------------------- tolerance allocation

def worst_case_sum(terms: Sequence[float]) -> float:
    """Worst-case linear stack of error terms (magnitudes): Σ |t|. The terms that occur together at one
    operating point (line, load, temperature, corners) line up their signs at the worst point, and a 3σ
    mismatch term judged as "value ± 3σ" adds on top; root-sum-square would hold for independent random
    terms only."""
    return float(sum(abs(t) for t in terms))


def allocate_proportional(terms: Sequence[float], budget: float) -> list[float]:
    """Shares of a linear budget proportional to the terms: share_i = |t_i| × budget / Σ |t|. The shares
    sum to the budget exactly; each is its term scaled by the same factor (down when the terms exceed the
    budget, up when they leave room). ValueError for a negative budget or terms that sum to zero."""
    total = worst_case_sum(terms)
    if budget < 0 or not total > 0:
        raise ValueError(f"cannot allocate a budget of {budget!r} to terms summing to {total!r}")
    return [abs(t) * budget / total for t in terms]


def floor_to(x: float, step: float) -> float:
    """x rounded down to a multiple of step (never up; a value within float noise of a multiple keeps it)."""
    if step <= 0:
        raise ValueError(f"step must be > 0, got {step!r}")
    n = math.floor(x / step + 1e-9)
    return round(n * step, 12)
