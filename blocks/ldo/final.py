"""The final LDO design point: a search over the static branch currents, the input pair, the mirror load and
the compensation, built on the device data of design point 1 (the specification's 40 nA reading) plus a few more
kit-model runs. The point it picks is then analysed in full by `hand.analyse_point`, with every deck rerun
at its own currents and sizes.

What the search varies (all static currents at 27 °C; bias-derived ones are PTAT):
- the bandgap cell's branch current I_c and the divider current I_div = ratio × I_c (the cell's resistances
  scale as 1/I_c, so its poles move up in proportion);
- the pfet input pair (W, L) and the nfet mirror load (W, L): offset (Pelgrom coefficients from seeded MC)
  against the gate capacitance the pair hangs on the cell's nodes;
- the first-stage current I1 per side and the follower current I2, the node-1 network (as design point 1).

The cell's small-signal model is the closed form `formulas.cell_transfer`, with one extra capacitance on X
and Y fitted so that it reproduces the simulated −3 dB frequency of design point 1's cell (it stands for
the pnp junctions, which the closed form leaves out).
"""
from __future__ import annotations

import math
from dataclasses import dataclass, replace
from pathlib import Path
from typing import Callable

import numpy as np

from blocks.ldo import extract as ex
from blocks.ldo import formulas as F

SEARCH_CURRENTS = (200e-9, 500e-9, 1e-6, 1.5e-6, 2e-6)  # I1 and I2 grid
CELL_CURRENTS = (40e-9, 100e-9, 150e-9, 200e-9, 300e-9, 400e-9, 600e-9)
DIV_RATIOS = (1.0, 2.5)
PAIR_SHAPES = ((32.0, 4.0), (64.0, 4.0), (144.0, 4.0), (256.0, 4.0), (400.0, 4.0), (576.0, 4.0), (784.0, 4.0))
LOAD_SHAPES = ((5.0, 20.0), (10.0, 20.0), (20.0, 20.0))
FOLLOWER_SHAPES = ((10.0, 1.0), (4.0, 1.0))
CELL_MC_HI = 400e-9     # second cell current of the cell mismatch MC (splits pnp from resistor mismatch)
A_REF_LOAD = (10.0, 20.0)  # nfet reference for the load's Pelgrom coefficient
IQ_LIMIT = 5.0e-6       # the specification's row: the search reports its best within this as well as the design target
PSRR_LIMIT = 40.0       # dB at 1 kHz, the specification's row: a point below it is not taken


def shape_devices() -> dict[str, tuple]:
    devs = {}
    for k, (w, length) in enumerate(PAIR_SHAPES):
        devs[f"p{k}"] = ("p", w, length, 1)
    for k, (w, length) in enumerate(LOAD_SHAPES):
        devs[f"n{k}"] = ("n", w, length, 1)
    for k, (w, length) in enumerate(FOLLOWER_SHAPES):
        devs[f"f{k}"] = ("p", w, length, 1)
    return devs


def res_width(i_c: float) -> float:
    """Resistor width rule: 0.69 um at the specification's currents, 1.41 um from 100 nA up (keeps the resistor
    area, hence its mismatch, from shrinking as the resistances fall with I_c)."""
    return 0.69 if i_c < 100e-9 else 1.41


def res_area_factor(w: float, dw: float, w_ref: float = 0.69) -> float:
    """Area per ohm at width w relative to w_ref: L w with L = R (w − Δw)/Rs."""
    return (w * (w - dw)) / (w_ref * (w_ref - dw))


def search_jobs(s1) -> list[ex.Job]:
    """Extra device data for the search: shapes at the search currents, the load's Pelgrom reference,
    and the cell's mismatch at a second branch current."""
    d = s1.design
    k = d.i_branch / CELL_MC_HI
    res = ex.Resistors(s1.res.w, *(F.res_length(r * k, s1.r_per_um, s1.r_fixed)
                                   for r in (s1.div.r1, s1.div.r2, s1.div.rt, s1.div.rb)))
    mc = ex.bandgap_mc_job(res, d.n_ratio, d.mc_seeds)
    return [ex.small_job(shape_devices(), currents=SEARCH_CURRENTS, name="search_shapes"),
            ex.nfet_pair_mc_job(d.mc_seeds, 500e-9, A_REF_LOAD, name="search_nfet_offset"),
            replace(mc, name="search_cell_mc_hi")]


@dataclass(frozen=True)
class Point:
    i_c: float
    ratio: float
    pair: tuple[float, float]
    load: tuple[float, float]
    follower: tuple[float, float]
    i1: float
    i2: float
    rz: float
    cz: float
    fwd: float
    pm: float
    load_reg: float
    line_v: float
    psrr: float
    sigma: float
    err: float
    iq125: float
    res_w: float

    def label(self) -> str:
        return (f"I_c {_si(self.i_c, 'A')}, I_div {self.ratio:g} I_c, pair {self.pair[0]:g}/{self.pair[1]:g}, "
                f"load {self.load[0]:g}/{self.load[1]:g}, follower {self.follower[0]:g}/{self.follower[1]:g}, "
                f"I1 {_si(self.i1, 'A')}, I2 {_si(self.i2, 'A')}, {_net(self.rz, self.cz)}")


def _si(v, unit=""):
    from joltkit.sim.ngspice import si
    return si(v, unit, 3)


def _net(rz: float, cz: float) -> str:
    if math.isinf(rz):
        return "no network"
    if math.isinf(cz):
        return f"Rz {_si(rz, 'Ω')}"
    if rz == 0:
        return f"Cz {_si(cz, 'F')}"
    return f"Rz {_si(rz, 'Ω')} + Cz {_si(cz, 'F')}"


def fit_extra_cap(f3: float, r1: float, r2: float, re: float, c_pair: float) -> float:
    """Capacitance added to X and Y so that the closed-form cell has its −3 dB point at f3 (bisection)."""
    h0 = F.cell_gain(r1, r2, re)
    mag = lambda cx: abs(F.cell_transfer(np.array([f3]), r1, r2, re, c_pair + cx, c_pair + cx)[0]) / h0
    lo, hi = 0.0, 100 * c_pair + 1e-12
    if mag(lo) <= 1 / math.sqrt(2):
        return 0.0
    for _ in range(60):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if mag(mid) > 1 / math.sqrt(2) else (lo, mid)
    return (lo + hi) / 2


def search(s1, r: dict, iq_target: float, progress: Callable[[str], None] = print):
    """Evaluate the design space on design point 1's data; returns (best within iq_target, best within the
    specification's 5 uA, per-I_c table rows, constants used)."""
    from blocks.ldo import hand as H
    d, b = s1.design, s1.book
    small = r["search_shapes"].values
    cur = list(SEARCH_CURRENTS)
    sv = lambda dev, q, i: ex.small_value(small, dev, q, cur.index(i))
    devs = {v[1:3]: k for k, v in shape_devices().items()}
    # --- mismatch data
    _, a_ref_sig = F.sample_sigma([x["vos"] for x in r["search_nfet_offset"].values["samples"]])
    a_n = a_ref_sig * math.sqrt(A_REF_LOAD[0] * A_REF_LOAD[1])
    _, sig_hi = F.sample_sigma([x["vout"] for x in r["search_cell_mc_hi"].values["samples"]])
    s0sq, c_res = F.split_variance(b["sigma_vout_cell"], 1.0, sig_hi, CELL_MC_HI / d.i_branch)
    a_p = b["pair_avt"]
    # --- cell constants from point 1
    dv27, k_tc = b["dvbe_sim_27"], b["K"]
    vbe27 = b["vref_eq"] - k_tc * dv27
    vt = F.thermal_voltage(H.TEMP_27)
    c_extra = fit_extra_cap(b["cell_f3db"], s1.div.r1, s1.div.r2, vt / d.i_branch, s1.c_pair)
    consts = {"a_n": a_n, "a_p": a_p, "sigma_pnp": math.sqrt(s0sq), "c_res": c_res, "c_extra": c_extra,
              "sig_cell_hi": sig_hi}
    # --- fixed error terms (point 1's reference: nominal, temperature box, resistor corner), in full as
    #     hand.STACK_RULE stacks them
    fixed = (abs(b["vout_27_sim"] - d.vout) + b["vout_drift_kit"] + abs(b["vout_res_corner"]))
    consts["fixed"] = fixed
    # --- op points: every corner, VIN and load at the temperature extremes
    #     (the final point is then checked at every op point of section 3, 27 °C included)
    ops = [o for o in s1.ops if o.temp in (d.t_min, d.t_max)]
    ops.sort(key=lambda o: -o.load)  # heavy loads first: most candidates fail there
    n_heavy = sum(1 for o in ops if o.load == d.i_load_max)
    col = lambda xs: np.array(xs, dtype=float)[:, None]
    cgg, gmp, gds = col([o.cgg for o in ops]), col([o.gm for o in ops]), col([o.gds for o in ops])
    gload = col([o.load / d.vout + o.gds for o in ops])
    f = F.freq_grid(1e-1, 1e8, 12)
    f1k = np.array([1e3])
    nets = H.node1_networks()
    k125 = (d.t_max + F.ZERO_C) / (H.TEMP_27 + F.ZERO_C)
    fixed_iq = (d.bias_branches * d.i_bias + 2 * d.helper_bias) * k125
    best: dict[str, Point | None] = {"target": None, "limit": None}
    rows = []
    n_eval = 0
    for i_c in CELL_CURRENTS:
        best_ic: Point | None = None
        w = res_width(i_c)
        sig_cell = math.sqrt(s0sq + c_res * (i_c / d.i_branch) / res_area_factor(w, b["res_dw"]))
        for ratio in DIV_RATIOS:
            r1 = dv27 / i_c
            try:
                div = F.design_divider(d.vout, vbe27, dv27, r1, k_tc, ratio * i_c)
            except ValueError:
                continue
            re = vt / i_c
            h = F.cell_gain(r1, div.r2, re)
            g_cell = F.cell_input_conductance(r1, div.r2, re)
            beta = F.feedback_ratio(div.rt, div.rb, g_cell)
            s_vos = 1 / (beta * h)
            g_div = 1 / (div.rt + 1 / (1 / div.rb + g_cell))
            iq_ref = fixed_iq + 2 * i_c * k125 + div.vfb / div.rb
            if iq_ref >= IQ_LIMIT:
                continue
            for pair in PAIR_SHAPES:
                pd = devs[pair]
                for i1 in cur:
                    if iq_ref + 2 * i1 * k125 >= IQ_LIMIT:
                        continue
                    c_pair = sv(pd, "cgg", i1)
                    cell_h = F.cell_transfer(f, r1, div.r2, re, c_pair + c_extra, c_pair + c_extra)
                    gm1 = sv(pd, "gm", i1)
                    sig_p = F.pelgrom_sigma(a_p, pair[0] * pair[1])
                    for load in LOAD_SHAPES:
                        ld = devs[load]
                        sig_in = F.stage_offset_sigma(sig_p, F.pelgrom_sigma(a_n, load[0] * load[1]), sv(ld, "gm", i1), gm1)
                        sigma = math.hypot(sig_cell, s_vos * sig_in)
                        r1n = 1 / (sv(pd, "gds", i1) + sv(ld, "gds", i1))
                        p_m = F.mirror_pole(sv(ld, "gm", i1), 2 * sv(ld, "cgg", i1) + d.c_wire)
                        s_m = 1j * f / p_m
                        mir = (1 + 1 / (1 + s_m)) / 2
                        for fol in FOLLOWER_SHAPES:
                            fd = devs[fol]
                            for i2 in cur:
                                iq = iq_ref + (2 * i1 + i2) * k125
                                if iq > IQ_LIMIT:
                                    continue
                                gm2, gds2 = sv(fd, "gm", i2), sv(fd, "gds", i2)
                                a2, g2 = gm2 / (gm2 + 2 * gds2), gm2 + gds2
                                c1 = sv(fd, "cgg", i2) + d.c_wire
                                s = 2j * np.pi * f
                                drv = a2 / (1 + s * cgg / g2)
                                y_out = gload + g_div + 1 / (d.esr + 1 / (s * d.c_out))
                                common = beta * cell_h * gm1 * mir * drv * gmp / y_out
                                # nets in order of falling DC gain: the first that holds the margin wins
                                scored = []
                                for rz, cz in nets:
                                    r1dc = 1 / (1 / r1n + 1 / rz) if (math.isfinite(rz) and math.isinf(cz)) else r1n
                                    scored.append((beta * h * gm1 * r1dc * a2, rz, cz))
                                scored.sort(key=lambda x: -x[0])
                                # prune: even the largest gain cannot beat a best point that meets the PSRR row
                                lb = (fixed + b["dvg_max"] / scored[0][0] + 3 * sigma) / d.vout
                                if all(q is not None and q.psrr >= PSRR_LIMIT and lb >= q.err
                                       for q in (best["limit"], best_ic)):
                                    continue
                                for fwd, rz, cz in scored:
                                    y1 = 1 / r1n + s * c1
                                    if math.isfinite(rz):
                                        y1 = y1 + (1 / rz if math.isinf(cz) else (1 / (rz + 1 / (s * cz)) if cz > 0 else 0))
                                    n_eval += 1
                                    if F.worst_margin(f, common[:n_heavy] / y1) < d.pm_design:
                                        continue
                                    t = common / y1
                                    worst = F.worst_margin(f, t)
                                    if worst < d.pm_design:
                                        continue
                                    t0 = fwd * gmp / (gload + g_div)
                                    line_v = float(np.max(gds / (gload + g_div) / (1 + t0))) * (d.vin_max - d.vin_min)
                                    t1k = t[:, np.searchsorted(f, 1e3)][:, None]
                                    y1k = gload + g_div + 1 / (d.esr + 1 / (2j * np.pi * 1e3 * d.c_out))
                                    psrr = float(np.min(-20 * np.log10(np.abs(gds / y1k / (1 + t1k)))))
                                    load_reg = b["dvg_max"] / fwd
                                    err = (fixed + load_reg + line_v + 3 * sigma) / d.vout  # hand.STACK_RULE
                                    p = Point(i_c, ratio, pair, load, fol, i1, i2, rz, cz, fwd, worst, load_reg, line_v,
                                              psrr, sigma, err, iq, w)
                                    for key, lim in (("target", iq_target), ("limit", IQ_LIMIT)):
                                        if iq <= lim and _better(p, best[key]):
                                            best[key] = p
                                    if iq <= iq_target and _better(p, best_ic):
                                        best_ic = p
                                    break
        rows.append((i_c, best_ic))
        progress(f"  search I_c {_si(i_c, 'A')}: " + (f"{100 * best_ic.err:.2f} %, PSRR {best_ic.psrr:.1f} dB"
                                                      if best_ic else "no point"))
    consts["n_eval"] = n_eval
    return best, rows, consts


def _better(p: Point, q: Point | None) -> bool:
    """Meeting the specification's PSRR (40 dB at 1 kHz, gate tracking VIN) first, then the smallest VOUT error."""
    if q is None:
        return True
    kp, kq = (p.psrr < PSRR_LIMIT, p.err), (q.psrr < PSRR_LIMIT, q.err)
    return kp < kq


def design_for(d1, p: Point, iq_target: float):
    """Design point 1's choices with the search's point put in."""
    return replace(d1, point="final", i_branch=p.i_c, i_div=p.ratio * p.i_c, res_w=p.res_w, pair_fixed=p.pair,
                   load_shape=p.load, follower_shape=p.follower, amp_fixed=(p.i1, p.i2), amp_currents=SEARCH_CURRENTS,
                   iq_design=iq_target)


PM_FLOOR = 55.0  # the specification's phase margin: the idealised floor lets the cell pole use all of 180 − 90 − 55


def record(s2, s1, search_out, r: dict, seconds: float) -> None:
    """Put the search, the idealised floor and the deviations from 40 nA into the final point's book."""
    from blocks.ldo import hand as H
    best, rows, consts = search_out
    b, b1, d1, d2 = s2.book, s1.book, s1.design, s2.design
    tgt, lim = best["target"], best["limit"]
    # --- the search
    b.tables["search_ic"] = (
        ["I_c (cell branch)", "best point at that I_c (Iq ≤ target)", "DC gain VOUT → gate", "load reg.", "σ(VOUT)",
         "PSRR 1 kHz (gate tracks VIN)", "worst-case VOUT error", "Iq 125 °C"],
        [[_si(ic, "A"), p.label(), f"{p.fwd:.3g}", _si(p.load_reg, "V"), _si(p.sigma, "V"), f"{p.psrr:.1f} dB",
          f"{100 * p.err:.2f} %", _si(p.iq125, "A")] if p else [_si(ic, "A"), "no point", "", "", "", "", "", ""]
         for ic, p in rows])
    b.add("search_n_eval", "loop evaluations in the search", consts["n_eval"], "", "PM over 100 op points each", "")
    b.add("search_a_n", "nfet (mirror load) offset coefficient A = σ √(WL)", consts["a_n"], "V·µm",
          f"sample σ of {len(d1.mc_seeds)} seeded runs × √(WL)",
          f"nfet_g5v0d10v5 W = {A_REF_LOAD[0]:g}, L = {A_REF_LOAD[1]:g} µm, 500 nA, tt_mm")
    b.add("search_sigma_cell_hi", f"σ(VOUT) of the cell at {_si(CELL_MC_HI, 'A')} per branch", consts["sig_cell_hi"], "V",
          "sample σ, resistors scaled by 1/I, w = 0.69 µm", "tt_mm, 27 °C, ideal amplifier")
    b.add("search_sigma_pnp", "cell σ(VOUT) part that does not scale with resistor area (pnp)", consts["sigma_pnp"], "V",
          "split_variance of the 40 nA and the high-current cell MC", "σ² = σ_pnp² + c I/(area factor)")
    b.add("search_c_extra", "capacitance added on X and Y to match the simulated cell pole", consts["c_extra"], "F",
          "fit_extra_cap at design point 1's cell −3 dB", "stands for the pnp junctions")
    for key, p, what in (("target", tgt, f"Iq ≤ {_si(d2.iq_design, 'A')} at 125 °C (design target)"),
                         ("limit", lim, f"Iq ≤ {_si(IQ_LIMIT, 'A')} at 125 °C (the specification's row)")):
        b.add(f"search_err_{key}", f"smallest worst-case VOUT error found, {what}", p.err, "",
              "worst-case linear sum as in 'VOUT budget' (search model)", p.label())
        b.add(f"search_psrr_{key}", f"its PSRR at 1 kHz (gate tracks VIN)", p.psrr, "dB", "search model", "")
        b.add(f"search_iq_{key}", "its Iq at 125 °C", p.iq125, "A", "iq_budget", "")
    # --- the idealised floor: all spare current in the cell, the cell pole alone using the phase budget,
    #     no amplifier, driver or load mismatch, resistor mismatch made negligible by area
    k125 = (d1.t_max + F.ZERO_C) / (H.TEMP_27 + F.ZERO_C)
    fixed_iq = (d1.bias_branches * d1.i_bias + 2 * d1.helper_bias) * k125
    i_max = (IQ_LIMIT - fixed_iq) / (2 * k125)
    re40 = F.thermal_voltage(H.TEMP_27) / d1.i_branch
    r1c, r2c, rec = F.scaled_cell(s1.div.r1, s1.div.r2, re40, d1.i_branch, i_max)
    r_y = F.node_resistance_y(r1c, r2c, rec)
    small = r["search_shapes"].values
    cur = list(SEARCH_CURRENTS)
    c_area = min(ex.small_value(small, f"p{k}", "cgg", cur.index(500e-9)) / (w * length)
                 for k, (w, length) in enumerate(PAIR_SHAPES))
    g_unit = b1["gm_heavy_max"] / (2 * math.pi * d1.c_out)
    k_c = 1 / math.tan(math.radians(180 - 90 - PM_FLOOR))
    a = 3 * b1["s_vos_sim"] * b1["pair_avt"]
    bb = b1["dvg_max"] * g_unit * k_c * 2 * math.pi * r_y * c_area
    wl_opt, e_min = F.offset_pole_optimum(a, bb)
    floor = consts["fixed"] + 3 * consts["sigma_pnp"] + e_min
    b.add("floor_i_cell", "cell branch current with every other branch at zero (Iq = 5 µA at 125 °C)", i_max, "A",
          "(5 µA − bias − helpers) / (2 × PTAT factor)", "divider current also taken as zero")
    b.add("floor_r_y", "cell node-Y resistance at that current", r_y, "Ω", "R2 ∥ (R1 + re), all ∝ 1/I", "")
    b.add("floor_c_area", "smallest pair gate capacitance per area among the searched shapes", c_area, "F/µm²",
          "cgg / (W L) at 500 nA", "")
    b.add("floor_pair_wl", "pair area at the optimum of offset against cell pole", wl_opt, "µm²",
          "offset_pole_optimum: (a / 2b)^(2/3)", "")
    b.add("floor_e_pair", "VOUT error at that optimum (3σ pair offset + the load regulation)", e_min, "V",
          "1.5 a^(2/3) (2b)^(1/3), a = 3 S_vos A, b = ΔVG (gm_p/2πC) k 2π R_Y C/WL",
          f"k = 1/tan({180 - 90 - PM_FLOOR:g}°): the cell pole alone uses the {PM_FLOOR:g}° row's whole phase budget")
    b.add("vout_err_floor", "idealised floor of the worst-case VOUT error", floor / d2.vout, "",
          "(nominal + temperature box + resistor corner + 3σ_pnp + e_min) / VOUT",
          "no amplifier or driver current, no amplifier phase, no load or resistor mismatch: not reachable")
    # --- where the branches leave the specification's 40 nA (27 °C values; bias-derived branches are PTAT)
    c2 = s2.loop_choice["choice"]
    b.tables["deviation"] = (["branch", "the specification's reading", "final point", "× 40 nA", "why (numbers in this report)"], [
        ["bandgap cell arm (each of 2)", "40 nA", _si(d2.i_branch, "A"), f"{d2.i_branch / 40e-9:.1f}",
         f"the cell's node poles scale with its current: {_si(b1['cell_f3db'], 'Hz')} at 40 nA "
         f"([`p1_cell_f3db`](#p1_cell_f3db)), {_si(b['cell_f3db'], 'Hz')} now ([`cell_f3db`](#cell_f3db)); "
         "table 'final-point search' shows the VOUT error against I_c"],
        ["divider (Rb)", f"{_si(d1.i_div, 'A')} (not a 40 nA branch)", _si(d2.i_div, "A"), f"{d2.i_div / 40e-9:.1f}",
         f"kept at {d2.i_div / d2.i_branch:g} × I_c so that R2 = K R1 − 2 Rth stays positive and β is unchanged"],
        ["error amplifier (each side)", "40 nA", _si(c2.i1, "A"), f"{c2.i1 / 40e-9:.1f}",
         f"at 40 nA the stage-1 pole is {_si(b1['pole_stage1_static'], 'Hz')} "
         f"([`p1_pole_stage1_static`](#p1_pole_stage1_static)) and the phase margin at 20 mA "
         f"{b1['pm_static_heavy']:.1f}° ([`p1_pm_static_heavy`](#p1_pm_static_heavy))"],
        ["gate-driver follower", "40 nA", _si(c2.i2, "A"), f"{c2.i2 / 40e-9:.1f}",
         f"the pass gate ({_si(b['cgg_heavy_max'], 'F')}) pole at 40 nA is {_si(b1['pole_gate_static'], 'Hz')} "
         f"([`p1_pole_gate_static`](#p1_pole_gate_static)); a 40 nA class-A drive leaves "
         f"{_si(b1['undershoot_static'], 'V')} undershoot ([`p1_undershoot_static`](#p1_undershoot_static))"],
        ["bias generator (each of 2)", "40 nA", _si(d2.i_bias, "A"), f"{d2.i_bias / 40e-9:.1f}", "unchanged"],
        ["transient-helper detectors (each of 2)", "40 nA", _si(d2.helper_bias, "A"), f"{d2.helper_bias / 40e-9:.1f}",
         f"unchanged; their output current {_si(b['i_boost'], 'A')} flows only during a load step (zero at DC)"],
    ])
    allocate(s2)
    s2.loop_choice["search"] = {"best": best, "rows": rows, "consts": consts, "seconds": seconds}


SPEC = Path(__file__).resolve().parent / "spec.yaml"
ALLOC_STEP_V = 0.1e-3   # printable step of the added rows' limits in volts: a share is rounded DOWN to it
ALLOC_STEP_TC = 1.0     # the same for the temperature coefficient, ppm/K
# The error terms of hand.vout_error_terms, each with the added row its share becomes a limit of.
TERM_ROWS = {
    "nominal offset at 27 °C": "vout_mismatch",   # the Monte Carlo mean sits at VOUT(27): inside that row's window
    "temperature (box)": "vout_tc",
    "resistor sheet corner": None,                # no added row: only the vout row's benches (ll, hh) see it
    "load regulation": "load_reg",
    "line regulation": "line_reg",
    "mismatch 3σ": "vout_mismatch",
}


def vout_tolerance(spec_path: Path = SPEC) -> tuple[float, float]:
    """(nominal, tolerance as a fraction) of the vout row as spec.yaml holds it (1.8 V, 0.03): the smaller side
    of its window about its typical value. The specification's limits, never a figure of this analysis."""
    from joltkit.spec import table as spec_table
    lim = spec_table.load(spec_path).row("vout").limits
    typ = lim["typ"]
    return typ, min(lim["max"] - typ, typ - lim["min"]) / typ


def allocation_limits(shares: dict[str, float], vout: float, span: float) -> dict[str, float]:
    """The added rows' limits from the shares (V) of the VOUT tolerance, each rounded DOWN to its printable
    step: load_reg and line_reg max (V), vout_tc max (ppm/K of VOUT over `span` kelvin), the vout_mismatch
    half-window about VOUT (V: the nominal's and the mismatch's shares together), and the resistor corner's
    share (V, no row)."""
    return {
        "load_reg": F.floor_to(shares["load regulation"], ALLOC_STEP_V),
        "line_reg": F.floor_to(shares["line regulation"], ALLOC_STEP_V),
        "vout_tc": F.floor_to(shares["temperature (box)"] / (vout * span) * 1e6, ALLOC_STEP_TC),
        "vout_mismatch": F.floor_to(shares["nominal offset at 27 °C"] + shares["mismatch 3σ"], ALLOC_STEP_V),
        "res_corner": F.floor_to(shares["resistor sheet corner"], ALLOC_STEP_V),
    }


def limits_sum(lim: dict[str, float], vout: float, span: float) -> float:
    """What the limits let the vout row's error reach, stacked as hand.STACK_RULE stacks the terms (V): the
    box a vout_tc limit allows is tc × VOUT × span."""
    return (lim["vout_mismatch"] + lim["vout_tc"] * 1e-6 * vout * span + lim["res_corner"] + lim["load_reg"]
            + lim["line_reg"])


def allocate(s2) -> None:
    """The specification's VOUT tolerance (spec.yaml's vout row, ±3 %) split into shares, one per error term
    of the final point's budget, stacked by hand.STACK_RULE (a worst-case linear sum). Rule: each share is
    the final point's own term scaled by one factor, tolerance / the final point's worst-case sum
    (formulas.allocate_proportional); the added rows' limits are those shares rounded DOWN to a printable
    step. Where the final point's term exceeds its share the row fails: nothing is loosened. Then the gate
    tracking the line share would ask of the driver."""
    from blocks.ldo import hand as H
    b, d = s2.book, s2.design
    vnom, tol = vout_tolerance()
    if abs(vnom - d.vout) > 1e-12:
        raise ValueError(f"spec.yaml's vout row is about {vnom} V, the design's VOUT is {d.vout} V")
    b.add("vout_tol", "VOUT tolerance of the specification (the vout row)", tol, "",
          "spec.yaml vout row: min(max − typ, typ − min) / typ", f"±{_si(tol * d.vout, 'V')} about {vnom:g} V")
    terms = _terms(s2)
    names = [n for n, _, _ in terms]
    if set(names) != set(TERM_ROWS):
        raise ValueError(f"error terms {names} are not the allocation's {list(TERM_ROWS)}")
    total = F.worst_case_sum([v for _, v, _ in terms])
    scale = b.add("alloc_scale", "allocation factor: the tolerance over the final point's worst-case sum",
                  tol * d.vout / total, "", "vout_tol × VOUT / (vout_err_total × VOUT)",
                  "every share is the final point's term × this factor")
    shares = dict(zip(names, F.allocate_proportional([v for _, v, _ in terms], tol * d.vout)))
    span = d.t_max - d.t_min
    lim = allocation_limits(shares, d.vout, span)
    a_load = b.add("alloc_load_reg", "load-regulation limit (load_reg row)", lim["load_reg"], "V",
                   "load share rounded down to 0.1 mV", "1 µA → 20 mA")
    a_line = b.add("alloc_line", "line-regulation limit (line_reg row)", lim["line_reg"], "V",
                   "line share rounded down to 0.1 mV", "2.7 → 5.5 V")
    a_tc = b.add("alloc_tc", "VOUT temperature-coefficient limit (vout_tc row)", lim["vout_tc"], "ppm/K",
                 "temperature share / (1.8 V × 165 K), rounded down to 1 ppm/K", "box method, −40…125 °C")
    a_mm = b.add("alloc_mismatch", "half-window of the vout_mismatch row about 1.8 V (MC mean offset + 3σ)",
                 lim["vout_mismatch"], "V", "nominal + mismatch shares, rounded down to 0.1 mV",
                 "the Monte Carlo mean sits at VOUT(27), so the row's window holds both")
    b.add("alloc_mismatch_3s", "mismatch share at 3σ", F.floor_to(shares["mismatch 3σ"], ALLOC_STEP_V), "V",
          "mismatch share rounded down to 0.1 mV", "used by 'what the specification's accuracy would take'")
    a_res = b.add("alloc_res_corner", "resistor-corner share (no added row; the vout row's benches see it)",
                  lim["res_corner"], "V", "resistor-corner share rounded down to 0.1 mV", "")
    used = b.add("alloc_sum", "sum of what the limits allow, stacked as the vout row is judged",
                 limits_sum(lim, d.vout, span) / d.vout, "",
                 "(alloc_mismatch + alloc_tc × 1.8 V × 165 K + alloc_res_corner + alloc_load_reg + alloc_line) / VOUT",
                 "worst-case linear sum; must not exceed vout_tol")
    if used > tol + 1e-12:
        raise RuntimeError(f"the shares sum to {used:.5f} of VOUT, over the specification's {tol:.5f}")
    # the final point against each share
    fp = {n: v for n, v, _ in terms}
    v27_off, three_sig = fp["nominal offset at 27 °C"], fp["mismatch 3σ"]
    checks = [  # (term(s), final point's figure, text, limit text, row, misses)
        ("nominal offset at 27 °C + mismatch 3σ", f"{_si(v27_off, 'V')} + {_si(three_sig, 'V')}",
         f"1.8 V ± {_si(a_mm, 'V')}", "vout_mismatch", v27_off + three_sig > a_mm),
        ("temperature (box)", f"{b['tc_box_kit']:.1f} ppm/K ({_si(fp['temperature (box)'], 'V')})",
         f"{a_tc:g} ppm/K ({_si(a_tc * 1e-6 * d.vout * span, 'V')})", "vout_tc", b["tc_box_kit"] > a_tc),
        ("resistor sheet corner", _si(fp["resistor sheet corner"], "V"), _si(a_res, "V"), None,
         fp["resistor sheet corner"] > a_res),
        ("load regulation", _si(fp["load regulation"], "V"), _si(a_load, "V"), "load_reg", fp["load regulation"] > a_load),
        ("line regulation", _si(fp["line regulation"], "V"), _si(a_line, "V"), "line_reg", fp["line regulation"] > a_line),
    ]
    s2.loop_choice["alloc_misses"] = [f"{term} ({row or 'no added row'})" for term, _, _, row, miss in checks if miss]
    pct = lambda v: f"{100 * v / d.vout:.2f} %"
    rows = [[n, f"{_si(v, 'V')} ({pct(v)})", f"{_si(shares[n], 'V')} ({pct(shares[n])})", TERM_ROWS[n] or "— (vout only)"]
            for n, v, _ in terms]
    rows.append(["sum (worst-case linear)", f"{_si(total, 'V')} ({pct(total)})",
                 f"{_si(sum(shares.values()), 'V')} ({pct(sum(shares.values()))})", f"vout: ±{100 * tol:g} %"])
    b.tables["allocation"] = (["term", "final point", f"share of ±{100 * tol:g} % (term × {scale:.4f})", "row"], rows)
    b.tables["allocation_rows"] = (["term(s)", "final point", "limit (share rounded down)", "row", "final point vs limit"],
                                   [[n, f, lt, r or "— (vout only)", "misses" if m else "meets"] for n, f, lt, r, m in checks] +
                                   [["sum", f"{100 * b['vout_err_total']:.2f} %", f"{100 * used:.2f} %",
                                     f"vout ±{100 * tol:g} %", "misses" if b["vout_err_total"] > tol else "meets"]])
    # gate-to-VIN tracking the line share needs (DC), by bisection on the line formula
    lp, ops = s2.loop_choice["lp"], s2.ops
    gds = np.array([[o.gds] for o in ops])
    gm = np.array([[o.gm] for o in ops])
    span_v = d.vin_max - d.vin_min
    line = lambda t: float(np.max((gds + (1 - t) * gm) / lp.g_out / (1 + lp.dc_gain))) * span_v
    lo, hi = 0.0, 1.0
    if line(1.0) <= a_line:
        for _ in range(50):
            mid = (lo + hi) / 2
            lo, hi = (lo, mid) if line(mid) <= a_line else (mid, hi)
        b.add("line_tracking_needed", "gate-to-VIN tracking needed at DC for the line share", hi, "",
              "bisection on (gds + (1 − t) gm) / g_out / (1 + T0) × 2.8 V ≤ alloc_line", "worst op point")
    else:
        b.add("line_tracking_needed", "gate-to-VIN tracking needed at DC for the line share", math.nan, "",
              "bisection on (gds + (1 − t) gm) / g_out / (1 + T0) × 2.8 V ≤ alloc_line",
              f"n/a: a gate following VIN exactly still gives {_si(line(1.0), 'V')} (line_reg_v), over alloc_line: "
              "the loop gain must rise")


def _terms(s2):
    from blocks.ldo import hand as H
    b = s2.book
    return H.vout_error_terms(s2, b["sigma_vout"], b["load_reg"], b["line_reg_v"])
