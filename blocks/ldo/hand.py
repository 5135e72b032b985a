"""LDO hand analysis: device data from short ngspice runs, closed-form design, report.

Run from the repository root:

    .venv/bin/python -m blocks.ldo.hand            # extract (cached under build/ldo/hand/), analyse,
                                                   # write docs/ldo/hand_analysis.md
    .venv/bin/python -m blocks.ldo.hand --jobs 2 --out docs/ldo/hand_analysis.md

Two design points: design point 1 is the specification's reading (40 nA per reference and amplifier branch, with
the amplifier and follower currents its own search needs); blocks/ldo/final.py then searches branch
currents, pair, mirror load and compensation on its device data, and the point it picks is analysed again
in full (every deck rerun under build/ldo/hand/final/). The report shows the final point first.

The formulas are in blocks/ldo/formulas.py (pure, unit-tested); the decks in blocks/ldo/extract.py.
The design choices this analysis starts from are the fields of `Design`; every number in the report
is either one of them (listed as a choice or an assumption), kit data read from the kit's files, an
ngspice result, or a formula of those.
"""
from __future__ import annotations

import argparse
import itertools
import math
import os
import re
import sys
import time
from dataclasses import dataclass, field, replace
from pathlib import Path
from typing import Callable

import numpy as np

from blocks.ldo import extract as ex
from blocks.ldo import formulas as F
from joltkit.pdk import sky130

REPO = Path(__file__).resolve().parents[2]
REPORT = REPO / "docs" / "ldo" / "hand_analysis.md"
PAPER = "A Low-Quiescent Current Low-Dropout Regulator with Wide Input Range"  # the architecture's reference document
PAPER_ALPHA = 17.2  # PAPER, section III.A, eq. (6): comparison only


@dataclass(frozen=True)
class Design:
    """Choices (C) and assumptions (A) the analysis starts from; all else is computed."""

    vout: float = 1.8                      # C: specification
    vin_min: float = 2.7                   # C: specification
    vin_max: float = 5.5                   # C: specification
    i_load_max: float = 20e-3              # C: specification
    i_load_min_pm: float = 1e-6            # C: specification (phase-margin row)
    dropout: float = 0.2                   # C: specification
    t_min: float = -40.0
    t_max: float = 125.0
    temps: tuple[float, ...] = (-40.0, -15.0, 0.0, 27.0, 50.0, 75.0, 100.0, 125.0)
    corner_temps: tuple[float, ...] = (-40.0, 27.0, 125.0)
    corners: tuple[str, ...] = ("tt", "ss", "ff", "sf", "fs")
    i_branch: float = 40e-9                # C: specification, static bias per branch at 27 C (PTAT in the cell)
    n_ratio: int = 8                       # C: specification, 1:8 pair
    i_div: float = 100e-9                  # C: current in the divider's lower resistor at 27 C
    res_w: float = 0.69                    # C: res_xhigh_po width (um) for the cell and divider
    res_space: float = 1.0                 # A: body-to-body spacing of a resistor snake (um), to confirm in layout
    pass_l: float = 0.5                    # C: pass pfet length (um), the device minimum
    pass_finger: float = 10.0              # C: pass finger width (um)
    pass_unit_w: float = 100.0             # C: width of the characterised unit (um), 10 fingers
    pass_pitch: float = 1.6                # A: finger pitch incl. source/drain contacts (um), to confirm in layout
    vg_min: float = 0.1                    # A: lowest pass-gate voltage the driver holds at DC (V)
    w_margin: float = 0.10                 # C: width margin over the worst corner for wiring resistance
    c_out: float = 1e-6                    # C: specification
    esr: float = 10e-3                     # A: ESR of the 1 uF ceramic output capacitor (ohm)
    c_wire: float = 20e-15                 # A: stage-1 output node: drain junctions + wiring (F)
    pm_min: float = 55.0                   # C: specification
    pm_design: float = 60.0                # C: design target, 5 deg above the specification
    pm_loads: tuple[float, ...] = (1e-6, 1e-5, 1e-4, 1e-3, 20e-3)  # C: load sweep for the margin check
    iq_design: float = 4.0e-6              # C: design Iq target at 125 C (specification: 5 uA)
    mc_seeds: tuple[int, ...] = tuple(range(1, 41))
    pair_ref: tuple[float, float] = (4.0, 4.0)  # C: reference pair geometry for the offset MC (W, L um)
    t_det: float = 1e-6                    # C: helper detection delay the transient design allows
    t_edge: float = 1e-6                   # C: load-step edge time
    undershoot_design: float = 0.070       # C: undershoot target, 30 mV under the specification's 100 mV
    helper_bias: float = 40e-9             # C: static bias of each transient helper (detector)
    bias_branches: int = 2                 # C: branches of the 40 nA bias generator
    i_bias: float = 40e-9                  # C: specification, bias generator branches and class-A static gate drive
    point: str = "1"                       # C: "1" = the specification's 40 nA reading; "final" = the final design point
    pair_fixed: tuple[float, float] | None = None  # C: input pair (W, L um) fixed by the final-point search
    load_shape: tuple[float, float] = (2.0, 8.0)   # C: nfet mirror load (W, L um)
    follower_shape: tuple[float, float] = (10.0, 1.0)  # C: pfet gate-driver follower (W, L um)
    amp_fixed: tuple[float, float] | None = None   # C: (I1 per side, I2) fixed by the final-point search
    amp_currents: tuple[float, ...] = (40e-9, 100e-9, 200e-9, 500e-9, 1e-6, 2e-6)  # C: currents characterised
    res_spread: float = 0.0                # filled from kit data (not a choice)

    @property
    def final(self) -> bool:
        """The final design point: first stage characterised whole (pair + mirror load, MC at I1),
        mirror pole in the loop, amplifier currents and pair fixed by the search."""
        return self.point == "final"


TEMP_27 = 27.0


# ============================================================================ kit data from files

def _eval_kit_expr(expr: str, params: dict[str, float]) -> float:
    """Evaluate a kit parameter expression: numbers, + - * / ( ) and known parameter names only."""
    def sub(m: re.Match) -> str:
        name = m.group(0)
        if name not in params:
            raise ValueError(f"unknown parameter {name!r} in kit expression {expr!r}")
        return repr(params[name])
    text = re.sub(r"(?<![0-9.])[A-Za-z_][A-Za-z0-9_]*", sub, expr.strip().strip("{}"))
    if not re.fullmatch(r"[0-9eE.+\-*/() ]+", text):
        raise ValueError(f"unexpected kit expression {expr!r}")
    return float(eval(text, {"__builtins__": {}}, {}))  # arithmetic only, checked above


def kit_res_card() -> dict[str, float]:
    """res_xhigh_po facts from the combined library's files: sheet resistance per corner and the model
    card's body temperature coefficients (which its behavioural body does not apply)."""
    comb = sky130.kit_path("libs.tech", "combined", "continuous")
    out: dict[str, float] = {}
    for tag in ("nom", "high", "low"):
        text = (comb / f"parameters_res_{tag}.spice").read_text()
        m = re.search(r"\.param\s+sw_sky130_fd_pr__res_xhigh_po_rs\s*=\s*(\{[^}]*\})", text)
        if not m:
            raise ValueError(f"res_xhigh_po sheet parameter not found in parameters_res_{tag}.spice")
        out[f"rs_{tag}"] = _eval_kit_expr(m.group(1), {"corner_factor": 1.0})
    models = (comb / "models_resistors.spice").read_text()
    block = re.search(r"\.subckt\s+sky130_fd_pr__res_xhigh_po\s.*?\.ends", models, re.S)
    if not block:
        raise ValueError("sky130_fd_pr__res_xhigh_po not found in models_resistors.spice")
    m = re.search(r"\.model\s+resbody\s+r\s+tc1\s*=\s*(\{[^}]*\})\s+tc2\s*=\s*(\S+)\s+tnom\s*=\s*(\S+)", block.group(0))
    if not m:
        raise ValueError("resbody model card not found in sky130_fd_pr__res_xhigh_po")
    out["tc1"] = _eval_kit_expr(m.group(1), {"sw_sky130_fd_pr__res_xhigh_po_rs": out["rs_nom"]})
    out["tc2"] = float(m.group(2))
    out["tnom"] = float(m.group(3))
    return out


# ============================================================================ the book of numbers

@dataclass
class Q:
    key: str
    label: str
    value: float
    unit: str
    formula: str
    conditions: str


@dataclass
class Book:
    """Every reported number, by key (the anchors that spec.yaml's `hand.ref` entries point to)."""

    items: dict[str, Q] = field(default_factory=dict)
    tables: dict[str, tuple[list[str], list[list[str]]]] = field(default_factory=dict)
    notes: dict[str, list[str]] = field(default_factory=dict)

    def add(self, key: str, label: str, value: float, unit: str, formula: str, conditions: str = "") -> float:
        if key in self.items:
            raise KeyError(f"duplicate quantity {key}")
        self.items[key] = Q(key, label, float(value), unit, formula, conditions)
        return float(value)

    def __getitem__(self, key: str) -> float:
        return self.items[key].value


# ============================================================================ extraction phases

def _progress(msg: str) -> None:
    print(msg, flush=True)


def phase1_jobs(d: Design) -> list[ex.Job]:
    jobs = [ex.pnp_job(d.temps, d.i_branch, d.n_ratio), ex.res_job(d.corner_temps),
            ex.small_job(), ex.pair_mc_job(d.mc_seeds, d.i_branch, geometry=d.pair_ref, name="pair_offset_ref"),
            ex.mim_job()]
    nf = round(d.pass_unit_w / d.pass_finger)
    jobs += [ex.pass_unit_job(c, d.corner_temps, d.pass_unit_w, d.pass_l, nf, d.vout + d.dropout, d.vout, d.vg_min)
             for c in d.corners]
    return jobs


@dataclass
class Phase1:
    temps: tuple[float, ...]
    vbe1: list[float]        # unit device at PTAT current
    vben: list[float]        # n units at the same PTAT current
    vbe1_fixed: list[float]  # unit device at fixed i_branch
    vben_fixed: list[float]
    beta: list[float]        # unit at fixed i_branch
    res: dict
    pass_unit: dict[str, list[float]]
    small: dict
    pair_ref_vos: list[float]
    mim: dict


def read_phase1(d: Design, r: dict[str, ex.JobResult]) -> Phase1:
    p = r["pnp_vbe"].values
    t = d.temps
    vbe1f = ex.by_temp(p, "vbe1", t)
    ib = ex.by_temp(p, "ib1", t)
    beta = [(d.i_branch - i) / i for i in ib]
    return Phase1(t, ex.by_temp(p, "vbe1p", t), ex.by_temp(p, "vbenp", t), vbe1f, ex.by_temp(p, "vben", t), beta,
                  r["res_xhigh_po"].values, {c: ex.by_temp(r[f"pass_unit_{c}"].values, "id", d.corner_temps)
                                             for c in d.corners},
                  r["small_devices"].values, [s["vos"] for s in r["pair_offset_ref"].values["samples"]],
                  r["mim"].values)


# ============================================================================ analysis

@dataclass
class State:
    """What later phases need from earlier ones."""

    design: Design
    book: Book
    div: F.Divider | None = None
    res: ex.Resistors | None = None
    r_per_um: float = 0.0
    r_fixed: float = 0.0
    rz_per_um: float = 0.0
    rz_fixed: float = 0.0
    pass_w: float = 0.0
    pass_nf: int = 0
    worst_dropout: tuple[str, float] = ("tt", 27.0)
    pair: tuple[float, float] = (4.0, 4.0)
    card: dict = field(default_factory=dict)
    c_pair: float = 0.0
    loop_choice: dict = field(default_factory=dict)
    pass_ops: dict = field(default_factory=dict)
    ops: list = field(default_factory=list)
    p1: "State | None" = None


def analyse_reference(s: State, p1: Phase1) -> None:
    d, b = s.design, s.book
    k27 = p1.temps.index(TEMP_27)
    vt27 = F.thermal_voltage(TEMP_27)
    # --- dVBE ideal vs simulated
    rows = []
    for k, t in enumerate(p1.temps):
        ideal = F.delta_vbe_ideal(t, d.n_ratio)
        sim_fixed = p1.vbe1_fixed[k] - p1.vben_fixed[k]
        sim_ptat = p1.vbe1[k] - p1.vben[k]
        rows.append([f"{t:g}", _v(ideal, 4), _v(sim_fixed, 4), _v(sim_ptat, 4),
                     f"{100 * (sim_fixed / ideal - 1):+.2f} %", _v(p1.vbe1_fixed[k], 4), _v(p1.vbe1[k], 4),
                     f"{p1.beta[k]:.1f}"])
    ib = _si(d.i_branch, "A")
    b.tables["dvbe"] = (["T (°C)", "VT ln 8", f"ΔVBE sim, {ib}", "ΔVBE sim, PTAT I", "sim/ideal − 1",
                         f"VBE1 at {ib}", "VBE1 at PTAT I", f"β of the unit at {ib}"], rows)
    dv27 = p1.vbe1[k27] - p1.vben[k27]
    b.add("dvbe_ideal_27", "ΔVBE = VT ln 8", F.delta_vbe_ideal(TEMP_27, d.n_ratio), "V", "k T ln(8) / q", "27 °C")
    b.add("dvbe_sim_27", "ΔVBE simulated, 1 : 8 units", dv27, "V", "VBE(1 unit) − VBE(8 units), same emitter current",
          f"pnp_05v5 W3p40L3p40, {ib} each, tt, 27 °C")
    b.add("dvbe_err_max", "largest |ΔVBE sim / VT ln 8 − 1|",
          max(abs((p1.vbe1_fixed[k] - p1.vben_fixed[k]) / F.delta_vbe_ideal(t, d.n_ratio) - 1)
              for k, t in enumerate(p1.temps)), "", "over the temperature table", f"{ib}, tt")
    b.add("beta_min", f"lowest pnp β at {ib}", min(p1.beta), "", "(I_E − I_B)/I_B", "tt, −40 to 125 °C")
    # --- R1
    r1 = b.add("R1", "R1", F.r1_for_current(dv27, d.i_branch), "Ω", "R1 = ΔVBE(27 °C) / I_branch",
               f"I_branch = {_si(d.i_branch, 'A')} at 27 °C, ΔVBE simulated")
    # --- zero TC
    lo, hi = 0, len(p1.temps) - 1
    dvl, dvh = p1.vbe1[lo] - p1.vben[lo], p1.vbe1[hi] - p1.vben[hi]
    k = b.add("K", "K = (R2 + 2 Rth)/R1, zero average TC", F.zero_tc_k(p1.vbe1[lo], p1.vbe1[hi], dvl, dvh), "",
              "K = (VBE(−40) − VBE(125)) / (ΔVBE(125) − ΔVBE(−40))", "VBE of the unit at its PTAT branch current")
    b.add("alpha", "α = K ΔVBE / VT (ours)", F.alpha(k, dv27, vt27), "", "VREF = VBE + α VT", "27 °C")
    b.add("alpha_paper", f"α of {PAPER}, section III.A, eq. (6) (comparison only)", PAPER_ALPHA, "", "2 (R2/R1) ln N, quoted",
          "their process, their VBE")
    b.add("dvbe_dt", "dVBE/dT of the unit at 27 °C", _slope(p1.temps, p1.vbe1, k27), "V/K",
          "central difference of the table", "PTAT branch current")
    b.add("vref_eq", "VREF_eq = VBE + K ΔVBE", p1.vbe1[k27] + k * dv27, "V", "27 °C", "")
    # --- divider
    div = F.design_divider(d.vout, p1.vbe1[k27], dv27, r1, k, d.i_div)
    s.div = div
    b.add("R2", "R2 (each arm)", div.r2, "Ω", "R2 = K R1 − 2 Rth", "")
    b.add("R2_over_R1", "R2/R1", div.r2 / r1, "", "", "")
    b.add("Rt", "Rt (VOUT to FB)", div.rt, "Ω", "Rt = (G − 1) Rb, G = VOUT / VREF_eq", "")
    b.add("Rb", "Rb (FB to ground)", div.rb, "Ω", "Rb = VFB / I_div", f"I_div = {_si(d.i_div, 'A')}")
    b.add("Rth", "Rth = Rt ∥ Rb", div.rth, "Ω", "", "")
    b.add("vfb", "VFB (cell input)", div.vfb, "V", "VFB = VREF_eq / (1 + 2 I (G − 1)/(G I_div))", "27 °C")
    b.add("paper_form_ratio", "(R2 + 2 Rth)/(2 R1) — the paper's R2/R1", k / 2, "",
          "the paper's shared R2 carries 2 I", "for comparison with α = 2 (R2/R1) ln N")
    # --- resistor data
    res = p1.res
    kt27 = d.corner_temps.index(TEMP_27)
    g = lambda i, kt=kt27: res[f"g{i}__t{kt}"]
    geoms = ex.RES_GEOMS
    idx = {gm: i for i, gm in enumerate(geoms)}
    ra, rb_ = 1 / g(idx[(d.res_w, 10.0)]), 1 / g(idx[(d.res_w, 100.0)])
    s.r_per_um = (rb_ - ra) / 90.0
    s.r_fixed = ra - 10.0 * s.r_per_um
    ra_n, rb_n = 1 / g(idx[(0.69, 10.0)]), 1 / g(idx[(0.69, 100.0)])
    s.rz_per_um = (rb_n - ra_n) / 90.0      # the node-1 resistor is drawn 0.69 um wide at every point
    s.rz_fixed = ra_n - 10.0 * s.rz_per_um
    slope_w = (1 / g(idx[(1.41, 100.0)]) - 1 / g(idx[(1.41, 10.0)])) / 90.0
    rs, dw = F.sheet_from_widths(s.rz_per_um, 0.69, slope_w, 1.41)
    b.add("res_sheet", "res_xhigh_po sheet resistance (simulated)", rs, "Ω/□", "dR/dL = Rs/(w − Δw) at w = 0.69 and 1.41 µm", "tt, 27 °C")
    b.add("res_dw", "res_xhigh_po width loss Δw", dw, "µm", "same fit", "")
    b.add("res_per_um", f"R per µm at w = {d.res_w:g} µm", s.r_per_um, "Ω/µm", "(R(L=100) − R(L=10))/90 µm", "tt, 27 °C")
    b.add("res_0p35_l10", "res_xhigh_po w = 0.35 µm, L = 10 µm", 1 / g(idx[(0.35, 10.0)]), "Ω", "1 V / I", "tt, 27 °C")
    tc_rows = []
    worst_tc = 0.0
    for i, gm in enumerate(geoms):
        r27 = 1 / g(i)
        vals = [1 / res[f"g{i}__t{kt}"] for kt in range(len(d.corner_temps))]
        dev = max(abs(v / r27 - 1) for v in vals)
        worst_tc = max(worst_tc, dev)
        tc_rows.append([f"{gm[0]:g} × {gm[1]:g}"] + [_si(v, "Ω", 5) for v in vals] + [f"{dev * 1e6:.0f} ppm"])
    b.tables["res_tc"] = (["w × L (µm)"] + [f"R at {t:g} °C" for t in d.corner_temps] + ["largest change from 27 °C"], tc_rows)
    b.add("res_tc_sim", "largest res_xhigh_po change −40…125 °C (combined lib)", worst_tc, "",
          "max |R(T)/R(27) − 1|", "all five geometries")
    card = kit_res_card()
    s.card = card
    b.add("res_tc1_card", "model card tc1 (body)", card["tc1"], "1/K", "−1.47e-3 − 5e-7 Rs, Rs from parameters_res_nom", "tnom 25 °C")
    b.add("res_tc2_card", "model card tc2 (body)", card["tc2"], "1/K²", "", "")
    b.add("res_card_ratio_m40", "R(−40)/R(25) with the card TC", 1 + card["tc1"] * -65 + card["tc2"] * 65 ** 2, "", "1 + tc1 ΔT + tc2 ΔT²", "")
    b.add("res_card_ratio_125", "R(125)/R(25) with the card TC", 1 + card["tc1"] * 100 + card["tc2"] * 100 ** 2, "", "1 + tc1 ΔT + tc2 ΔT²", "")
    b.add("res_spread", "res_xhigh_po sheet corner spread", (card["rs_high"] - card["rs_nom"]) / card["rs_nom"], "",
          "(Rs_high − Rs_nom)/Rs_nom from parameters_res_high/nom", "kit corner files (hl/hh); not among the MOS corners")
    lengths = {n: F.res_length(v, s.r_per_um, s.r_fixed) for n, v in
               (("l1", r1), ("l2", div.r2), ("lt", div.rt), ("lb", div.rb))}
    s.res = ex.Resistors(d.res_w, **lengths)
    for n, v in lengths.items():
        b.add(f"len_{n}", f"drawn length {n[1:].upper()}", v, "µm", "(R − R_fixed)/(R per µm)", f"w = {d.res_w:g} µm")
    # --- MiM
    c30, c10 = p1.mim["c0"], p1.mim["c1"]
    ca = (c30 * 40 - c10 * 120) / (900 * 40 - 100 * 120)
    cp = (c10 - 100 * ca) / 40
    b.add("mim_area", "MiM cap_mim_m3_1 area capacitance", ca * 1e15, "fF/µm²", "fit C = Ca A + Cp P to 30×30 and 10×10 µm", "tt, 1 MHz")
    b.add("mim_perim", "MiM perimeter capacitance", cp * 1e15, "fF/µm", "same fit", "")
    b.add("mim_30", "MiM 30 × 30 µm", c30, "F", "AC current at 1 MHz", "")


def analyse_pass_unit(s: State, p1: Phase1) -> None:
    d, b = s.design, s.book
    rows, worst = [], (None, None, math.inf)
    for c in d.corners:
        ids = p1.pass_unit[c]
        rows.append([c] + [_si(i, "A") for i in ids])
        for t, i in zip(d.corner_temps, ids):
            if i < worst[2]:
                worst = (c, t, i)
    b.tables["pass_unit"] = (["corner"] + [f"I_D at {t:g} °C" for t in d.corner_temps], rows)
    c, t, i = worst
    s.worst_dropout = (c, t)
    b.add("pass_unit_worst", f"unit ({d.pass_unit_w:g} µm) current at the dropout point, worst", i, "A",
          f"VIN = {d.vout + d.dropout:g} V, VOUT = {d.vout:g} V, VG = {d.vg_min:g} V", f"{c}, {t:g} °C")
    w, nf = F.pass_width(d.i_load_max, i, d.pass_unit_w, d.w_margin, d.pass_finger)
    s.pass_w, s.pass_nf = w, nf
    b.add("pass_w", "pass pfet_g5v0d10v5 width", w, "µm", "W_unit I_max / I_unit (1 + margin), whole fingers",
          f"L = {d.pass_l:g} µm, margin {d.w_margin:.0%}, {nf} fingers of {d.pass_finger:g} µm")
    b.add("pass_nf", "pass fingers", nf, "", "", "")


def _si(v: float, unit: str = "", digits: int = 3) -> str:
    from joltkit.sim.ngspice import si
    return si(v, unit, digits)


def _v(v: float, digits: int = 4) -> str:
    return _si(v, "V", digits)


def _slope(x, y, k) -> float:
    return (y[k + 1] - y[k - 1]) / (x[k + 1] - x[k - 1])


# ============================================================================ phase 2 and 3

def pair_reference(s: State, p1: Phase1) -> None:
    """Offset coefficient of the pfet pair and the hand cell/feedback gains that turn offset into VOUT."""
    d, b, dv = s.design, s.book, s.div
    _, sig = F.sample_sigma(p1.pair_ref_vos)
    wl_ref = d.pair_ref[0] * d.pair_ref[1]
    b.add("pair_sigma_ref", "σ(Vos) of the pfet pair at the reference size", sig, "V",
          f"sample σ of {len(p1.pair_ref_vos)} seeded mismatch runs",
          f"W = {d.pair_ref[0]:g}, L = {d.pair_ref[1]:g} µm, {_si(d.i_branch, 'A')} each, tt_mm, 27 °C")
    b.add("pair_avt", "pair offset coefficient A = σ √(WL)", sig * math.sqrt(wl_ref), "V·µm", "", "")
    b.add("pair_cgg_area", "pair gate capacitance per area at 40 nA", ex.small_value(p1.small, "pair", "cgg", 0) / wl_ref,
          "F/µm²", "cgg / (W L) of the reference device", "tt, 27 °C")
    re = F.thermal_voltage(TEMP_27) / d.i_branch
    g_cell = F.cell_input_conductance(dv.r1, dv.r2, re)
    b.add("re", "small-signal emitter resistance re", re, "Ω", "VT / I_branch", "27 °C")
    b.add("h_cell_hand", "cell gain (V(Y) − V(X)) / V(FB), hand", F.cell_gain(dv.r1, dv.r2, re), "",
          "R1 R2 / ((R2 + re)(R2 + R1 + re))", "")
    b.add("g_cell_hand", "cell input conductance, hand", g_cell, "S", "1/(R2 + re) + 1/(R2 + R1 + re)", "")
    b.add("beta_hand", "feedback ratio v(FB)/v(OUT), hand", F.feedback_ratio(dv.rt, dv.rb, g_cell), "",
          "(1/Rt) / (1/Rt + 1/Rb + g_cell)", "")
    b.add("s_vos_hand", "VOUT per volt of amplifier offset, hand", 1 / (b["beta_hand"] * b["h_cell_hand"]), "V/V",
          "1 / (β h_cell)", "")


def phase2_jobs(s: State) -> list[ex.Job]:
    d = s.design
    card = s.card
    vals = {"r1": s.div.r1, "r2": s.div.r2, "rt": s.div.rt, "rb": s.div.rb}
    jobs = [ex.bandgap_job("bandgap_kit", d.temps, s.res, d.n_ratio),
            ex.bandgap_job("bandgap_card_tc", d.temps, None, d.n_ratio, values=vals,
                           tc_model=(card["tc1"], card["tc2"], card["tnom"])),
            ex.bandgap_mc_job(s.res, d.n_ratio, d.mc_seeds)]
    jobs += [ex.pass_op_job(c, d.corner_temps, s.pass_w, d.pass_l, s.pass_nf, d.vout, d.vout + d.dropout,
                            d.vg_min, d.i_load_max, loads=d.pm_loads, vins=(d.vin_min, d.vin_max))
             for c in d.corners]
    return jobs


@dataclass
class OpPoint:
    corner: str
    temp: float
    vin: float
    load: float
    vg: float
    vsg: float
    gm: float
    gds: float
    cgg: float

    def where(self) -> str:
        return f"{self.corner} {self.temp:g} °C VIN {self.vin:g} V"


def read_pass_ops(s: State, r: dict[str, ex.JobResult]) -> list[OpPoint]:
    d = s.design
    ops = []
    for c in d.corners:
        v = r[f"pass_op_{c}"].values
        for kt, t in enumerate(d.corner_temps):
            for kv, vin in enumerate((d.vin_min, d.vin_max)):
                for kl, il in enumerate(d.pm_loads):
                    sfx = f"__t{kt}v{kv}l{kl}"
                    op = OpPoint(c, t, vin, il, v["vg" + sfx], v["vsg" + sfx], v["gm" + sfx], v["gds" + sfx], v["cgg" + sfx])
                    if abs(v["vout" + sfx] - d.vout) > 5e-3 or op.gm <= 0:
                        raise RuntimeError(f"gate servo did not settle: {op.where()} {il} A "
                                           f"(log in {r[f'pass_op_{c}'].folder})")
                    ops.append(op)
    return ops


def analyse_bandgap(s: State, r: dict[str, ex.JobResult]) -> None:
    d, b = s.design, s.book
    kit, card = r["bandgap_kit"].values, r["bandgap_card_tc"].values
    vk = ex.by_temp(kit, "vout", d.temps)
    vc = ex.by_temp(card, "vout", d.temps)
    fk = ex.by_temp(kit, "vfb", d.temps)
    iq = ex.by_temp(kit, "iq1", d.temps)
    rows = [[f"{t:g}", _si(a, "V", 5), _si(f, "V", 5), _si(i, "A"), _si(c, "V", 5)]
            for t, a, f, i, c in zip(d.temps, vk, fk, iq, vc)]
    b.tables["vref_t"] = (["T (°C)", "VOUT, kit res (combined lib)", "VFB, kit res", "Q1 branch current",
                           "VOUT, card TC on the resistors"], rows)
    span = d.t_max - d.t_min
    k27 = d.temps.index(TEMP_27)
    b.add("vout_27_sim", "VOUT at 27 °C, ideal amplifier", vk[k27], "V", "bandgap core + divider, kit models", "tt")
    b.add("vout_drift_kit", "VOUT spread over temperature (signed-off model)", max(vk) - min(vk), "V",
          "max − min over the table", "combined-lib res_xhigh_po (no TC), tt")
    b.add("tc_box_kit", "VOUT temperature coefficient (box)", (max(vk) - min(vk)) / vk[k27] / span * 1e6, "ppm/K",
          "(max − min) / VOUT(27) / 165 K", "combined lib")
    b.add("vout_drift_card", "VOUT spread over temperature with the card TC", max(vc) - min(vc), "V",
          "same, resistors with tc1, tc2 of the model card", "ideal resistors, same values at 25 °C")
    b.add("tc_box_card", "VOUT temperature coefficient (box), card TC", (max(vc) - min(vc)) / vc[k27] / span * 1e6,
          "ppm/K", "", "")
    b.add("vout_shift_card_125", "VOUT(125) card TC − VOUT(125) kit", vc[-1] - vk[-1], "V", "", "")
    b.add("vout_shift_card_m40", "VOUT(−40) card TC − VOUT(−40) kit", vc[0] - vk[0], "V", "", "")
    b.add("s_vos_sim", "VOUT per volt of amplifier offset, simulated", (kit["vout_vos"] - kit["vout_27"]) / 1e-3, "V/V",
          "ΔVOUT / 1 mV offset at the amplifier input", "tt, 27 °C")
    mc = [x["vout"] for x in r["bandgap_mc"].values["samples"]]
    m, sg = F.sample_sigma(mc)
    b.add("vout_mc_cell_mean", "VOUT mean, cell + divider mismatch", m, "V", f"{len(mc)} seeded runs",
          "tt_mm, 27 °C, ideal amplifier")
    b.add("sigma_vout_cell", "σ(VOUT) from pnp + resistor mismatch", sg, "V", "sample σ", "tt_mm, 27 °C")
    b.add("vout_res_corner", "VOUT shift from the res_xhigh_po sheet corner",
          (d.vout / b["vref_eq"]) * F.thermal_voltage(TEMP_27) * math.log(1 + b["res_spread"]), "V",
          "G VT ln(1 + spread): the branch current scales 1/R, dVBE and the ratios do not", "hand")


def analyse_pass(s: State, ops: list[OpPoint], r: dict[str, ex.JobResult]) -> None:
    d, b = s.design, s.book
    rows = []
    worst = 0.0
    for c in d.corners:
        v = r[f"pass_op_{c}"].values
        drops = ex.by_temp(v, "vdrop", d.corner_temps)
        worst = max(worst, max(drops))
        rows.append([c] + [_si(x, "V") for x in drops])
    b.tables["dropout"] = (["corner"] + [f"VIN − VOUT at {t:g} °C" for t in d.corner_temps], rows)
    b.add("dropout_worst", "dropout at 20 mA, chosen width, worst", worst, "V",
          f"VIN = {d.vout + d.dropout:g} V, gate at {d.vg_min:g} V", "all corners and temperatures")
    heavy = [o for o in ops if o.load == d.i_load_max]
    light = [o for o in ops if o.load == d.i_load_min_pm]
    b.add("cgg_heavy_max", "pass gate capacitance at 20 mA, largest", max(o.cgg for o in heavy), "F",
          "BSIM4 cgg at the op", "VOUT 1.8 V, all corners/temps/VIN")
    b.add("cgg_light_min", "pass gate capacitance at 1 µA, smallest", min(o.cgg for o in light), "F", "", "")
    b.add("gm_heavy_max", "pass gm at 20 mA, largest", max(o.gm for o in heavy), "S", "", "")
    b.add("gm_light_min", "pass gm at 1 µA, smallest", min(o.gm for o in light), "S", "", "")
    b.add("gds_heavy_max", "pass gds at 20 mA, largest", max(o.gds for o in heavy), "S", "", "")
    dvg = []
    for c in d.corners:
        for t in d.corner_temps:
            for vin in (d.vin_min, d.vin_max):
                pts = {o.load: o for o in ops if o.corner == c and o.temp == t and o.vin == vin}
                dvg.append(pts[d.i_load_min_pm].vg - pts[d.i_load_max].vg)
    b.add("dvg_max", "gate swing 1 µA → 20 mA, largest", max(dvg), "V", "VG(1 µA) − VG(20 mA)", "all points")
    rows = []
    for c, t in (("tt", TEMP_27), s.worst_dropout):
        for vin in (d.vin_min, d.vin_max):
            for o in ops:
                if o.corner == c and o.temp == t and o.vin == vin:
                    rows.append([c, f"{t:g}", f"{vin:g}", _si(o.load, "A"), _v(o.vsg, 3), _si(o.gm, "S"),
                                 _si(o.gds, "S"), _si(o.cgg, "F")])
    b.tables["pass_ops"] = (["corner", "T (°C)", "VIN (V)", "load", "VSG", "gm", "gds", "cgg"], rows)


def gate_charge(ops: list[OpPoint], corner: str, temp: float, vin: float, i_from: float,
                i_to: float) -> tuple[float, float, float]:
    """Charge to move the pass gate between the gate voltages of two loads: trapezoid of cgg over VG."""
    pts = sorted((o for o in ops if o.corner == corner and o.temp == temp and o.vin == vin), key=lambda o: o.vg)
    v_from = next(o.vg for o in pts if o.load == i_from)
    v_to = next(o.vg for o in pts if o.load == i_to)
    lo, hi = sorted([v_from, v_to])
    sel = [o for o in pts if lo - 1e-9 <= o.vg <= hi + 1e-9]
    q = sum((b_.vg - a.vg) * (a.cgg + b_.cgg) / 2 for a, b_ in zip(sel, sel[1:]))
    return q, v_from, v_to


def helper_sizing(s: State, ops: list[OpPoint]) -> list[ex.Job]:
    """Transient helper current from the gate charge and the undershoot target; the step transients."""
    d, b = s.design, s.book
    di = d.i_load_max - d.i_load_min_pm
    t_allow = F.ramp_time_allowed(d.undershoot_design, di, d.c_out, d.esr, d.t_det)
    b.add("t_ramp_allowed", "longest gate ramp for the undershoot target", t_allow, "s",
          "2 ((ΔV − ΔI ESR) C / ΔI − t_det)", f"ΔV = {_si(d.undershoot_design, 'V')}, t_det = {_si(d.t_det, 's')}")
    i_boost = 0.0
    steps = []
    for c, t in (("tt", TEMP_27), s.worst_dropout):
        q, vg_l, vg_h = gate_charge(ops, c, t, d.vin_min, d.i_load_min_pm, d.i_load_max)
        b.add(f"qg_{_tag(c, t)}", f"gate charge 1 µA → 20 mA ({c}, {t:g} °C)", q, "C", "∫ cgg dVG over the op table",
              f"VIN = {d.vin_min:g} V")
        i_boost = max(i_boost, q / t_allow)
        steps.append((c, t, vg_l, vg_h))
    i_boost = _round125(i_boost)
    s.loop_choice["steps"] = steps
    s.loop_choice["i_boost"] = i_boost
    b.add("i_boost", "transient helper current (pull-down and pull-up)", i_boost, "A",
          "Q_g / t_ramp_allowed, rounded up 1-2-5", "flows only during a step")
    jobs = []
    for c, t, vg_l, vg_h in steps:
        for kind, ig, tdet in (("static", d.i_bias, 0.0), ("helper", i_boost, d.t_det)):
            jobs.append(ex.load_step_job(f"under_{kind}_{_tag(c, t)}", c, s.pass_w, d.pass_l, s.pass_nf, d.vin_min,
                                         d.vout, d.c_out, d.esr, d.i_load_min_pm, d.i_load_max, vg_l, ig, tdet,
                                         d.t_edge, temp=t))
            jobs.append(ex.load_step_job(f"over_{kind}_{_tag(c, t)}", c, s.pass_w, d.pass_l, s.pass_nf, d.vin_min,
                                         d.vout, d.c_out, d.esr, d.i_load_max, d.i_load_min_pm, vg_h, ig, tdet,
                                         d.t_edge, temp=t))
    return jobs


def _tag(c: str, t: float) -> str:
    return f"{c}_{t:g}".replace("-", "m").replace(".", "p")


def _round125(x: float) -> float:
    e = math.floor(math.log10(x))
    for m in (1, 2, 5, 10):
        if m * 10 ** e >= x * (1 - 1e-9):
            return m * 10 ** e
    return 10 ** (e + 1)


# ============================================================================ loop

@dataclass(frozen=True)
class Candidate:
    i1: float       # error-amplifier current per side
    i2: float       # gate-driver (follower) static current
    rz: float
    cz: float

    def network(self) -> str:
        if math.isinf(self.rz):
            return "none"
        if math.isinf(self.cz):
            return f"Rz {_si(self.rz, 'Ω')}"
        if self.rz == 0:
            return f"Cz {_si(self.cz, 'F')}"
        return f"Rz {_si(self.rz, 'Ω')} + Cz {_si(self.cz, 'F')}"

    def label(self) -> str:
        return f"I1 {_si(self.i1, 'A')}/side, I2 {_si(self.i2, 'A')}, node-1 network: {self.network()}"


STATIC = Candidate(40e-9, 40e-9, math.inf, 0.0)


def iq_budget(s: State, c: Candidate, temp: float) -> list[tuple[str, float, str]]:
    """Ground current by branch at DC. Bias-derived currents are taken PTAT (as the 40 nA generator)."""
    d = s.design
    k = (temp + F.ZERO_C) / (TEMP_27 + F.ZERO_C)
    return [
        ("bias generator", d.bias_branches * d.i_bias * k, f"{d.bias_branches} × {_si(d.i_bias, 'A')} (PTAT)"),
        ("bandgap cell (Q1 and Q2 arms)", 2 * d.i_branch * k, f"2 × I_branch = 2 × {_si(d.i_branch, 'A')}, PTAT"),
        ("divider (Rb)", s.div.vfb / s.div.rb, "VFB / Rb; the cell current is counted above"),
        ("error amplifier tail", 2 * c.i1 * k, f"2 × I1 = 2 × {_si(c.i1, 'A')}"),
        ("gate driver (follower)", c.i2 * k, f"I2 = {_si(c.i2, 'A')}"),
        ("transient helpers (detector bias)", 2 * d.helper_bias * k,
         f"2 × {_si(d.helper_bias, 'A')}; helper output current is 0 at DC"),
    ]


def iq_total(s: State, c: Candidate, temp: float) -> float:
    return sum(x[1] for x in iq_budget(s, c, temp))


def cell_from_ac(freqs: np.ndarray, h: np.ndarray):
    lf = np.log10(freqs)

    def cell(f):
        x = np.log10(np.clip(np.asarray(f, dtype=float), freqs[0], freqs[-1]))
        return np.interp(x, lf, h.real) + 1j * np.interp(x, lf, h.imag)
    return cell


@dataclass(frozen=True)
class Stage:
    """Error amplifier (gm1 into r1 || c1) and gate driver (a2, g2) small-signal data."""

    gm1: float
    r1: float
    c1: float
    a2: float
    g2: float
    p_mirror: float = math.inf


def stage_from(small: dict, i1: float, i2: float, c_wire: float, currents=ex.SMALL_CURRENTS,
               names: tuple[str, str, str] = ("pair", "load", "follower"), mirror: bool = False) -> Stage:
    """Stage-1 and driver small-signal data from a `small_job` result at currents i1 (per side) and i2.
    With `mirror`, the mirror-load diode node (gm of the load over 2 cgg + c_wire) adds its pole."""
    cur = list(currents)
    k1, k2 = cur.index(i1), cur.index(i2)
    pn, ln, fn = names
    gm2 = ex.small_value(small, fn, "gm", k2)
    gds2 = ex.small_value(small, fn, "gds", k2)
    pm = (F.mirror_pole(ex.small_value(small, ln, "gm", k1), 2 * ex.small_value(small, ln, "cgg", k1) + c_wire)
          if mirror else math.inf)
    return Stage(gm1=ex.small_value(small, pn, "gm", k1),
                 r1=1 / (ex.small_value(small, pn, "gds", k1) + ex.small_value(small, ln, "gds", k1)),
                 c1=ex.small_value(small, fn, "cgg", k2) + c_wire,
                 a2=gm2 / (gm2 + 2 * gds2), g2=gm2 + gds2, p_mirror=pm)


def loop_for(s: State, cell, beta: float, g_div: float, st: Stage, ops: list[OpPoint], rz: float, cz: float) -> F.Loop:
    """One Loop whose pass-device fields are column arrays over `ops` (gain() returns ops x freqs)."""
    d = s.design
    col = lambda xs: np.array(xs, dtype=float)[:, None]
    return F.Loop(beta=beta, cell=cell, gm1=st.gm1, r1=st.r1, c1=st.c1, a2=st.a2, g2=st.g2,
                  c_gate=col([o.cgg for o in ops]), gm_p=col([o.gm for o in ops]),
                  g_out=col([o.load / d.vout + o.gds + g_div for o in ops]), c_out=d.c_out, esr=d.esr, rz=rz, cz=cz,
                  p_mirror=st.p_mirror)


def stage_of(s: State, small: dict, i1: float, i2: float) -> Stage:
    """The first stage and driver of this design point (the final point adds the mirror pole)."""
    d = s.design
    if d.final:
        return stage_from(small, i1, i2, d.c_wire, currents=d.amp_currents, mirror=True)
    return stage_from(small, i1, i2, d.c_wire)


def node1_networks() -> list[tuple[float, float]]:
    """Node-1 networks searched: none, Rz, Rz + Cz (lag), Cz."""
    rzs = [float(x) for x in np.logspace(5.5, math.log10(50e6), 6)]
    czs = [1e-12, 2e-12, 5e-12, 10e-12]
    return ([(math.inf, 0.0)] + [(rz, math.inf) for rz in rzs] + [(rz, cz) for rz in rzs for cz in czs] +
            [(0.0, cz) for cz in czs])


def candidates(s: State) -> list[Candidate]:
    d = s.design
    nets = node1_networks()
    if d.amp_fixed is not None:
        out = [Candidate(d.amp_fixed[0], d.amp_fixed[1], rz, cz) for rz, cz in nets]
    else:
        currents = [i for i in ex.SMALL_CURRENTS if i <= 1e-6]
        out = [Candidate(i1, i2, rz, cz) for i1 in currents for i2 in currents for rz, cz in nets]
    return [c for c in out if iq_total(s, c, d.t_max) <= d.iq_design]


def best_candidate(s: State, cell, beta: float, g_div: float, small: dict, ops: list[OpPoint], f: np.ndarray,
                   cands: list[Candidate]) -> tuple[Candidate | None, dict]:
    """The candidate with the largest DC forward gain whose worst PM over `ops` reaches the design target."""
    d = s.design
    best, best_key, info = None, None, {}
    for c in cands:
        st = stage_of(s, small, c.i1, c.i2)
        lp = loop_for(s, cell, beta, g_div, st, ops, c.rz, c.cz)
        fwd = lp.forward_gain
        key = (round(float(fwd), 9), -iq_total(s, c, d.t_max))
        if best_key is not None and key <= best_key:
            continue
        fc, pm = F.margins(f, lp.gain(f))
        worst = np.nanmin(np.where(np.isnan(pm), -999.0, pm))
        if worst >= d.pm_design:
            best, best_key, info = c, key, {"fwd": float(fwd), "pm": pm, "fc": fc}
    return best, info


def cell_hand(s: State, c_pair: float):
    re = F.thermal_voltage(TEMP_27) / s.design.i_branch
    return lambda f: F.cell_transfer(f, s.div.r1, s.div.r2, re, c_pair, c_pair)


# The stack-up rule of the VOUT error. The vout row is judged by the benches at every corner / temperature /
# VIN / load op point, each value ± 3σ of the mismatch Monte Carlo (blocks/ldo/benches/__main__.py, figures():
# "for e in fig['vout']: value ± 3σ"). So the systematic terms (nominal offset, temperature, resistor corner,
# load, line) occur together at one operating point and add with their signs lined up at the worst one, and the
# mismatch adds linearly at 3σ: the terms stack as a worst-case linear sum, never root-sum-square (RSS holds for
# independent random terms only; line, load and temperature are conditions, and the benches' worst point has all
# of them at once). Load, line and temperature count in full: each is measured from the nominal (27 °C, the
# amplifier balanced), which the design does not put in the middle of the load, VIN or temperature range (the
# amplifier's balance point is set by its devices, not by the gate voltage at mid-load, and that gate range moves
# with corner and temperature; VOUT(27) sits near the top of the bandgap's curvature), and the added rows
# load_reg, line_reg and vout_tc judge the whole change, so only full counts make "every share met" imply
# "the vout row met".
STACK_RULE = ("worst-case linear sum of the systematic terms at one op point (nominal, temperature box, resistor "
              "corner, load, line, each in full) plus the mismatch at 3σ, as the benches judge the vout row: every "
              "op point ± 3σ")


def vout_error_terms(s: State, sigma_out: float, load_reg: float, line_v: float) -> list[tuple[str, float, str]]:
    """Worst-case VOUT error terms (V) against the ±3 % row, stacked by STACK_RULE (a linear sum, each term
    in full: no term is assumed centred on its range)."""
    b = s.book
    return [
        ("nominal offset at 27 °C", abs(b["vout_27_sim"] - s.design.vout), "|VOUT(27) − 1.8 V|, ideal amplifier"),
        ("temperature (box)", b["vout_drift_kit"], "max − min over −40…125 °C, signed-off resistor model"),
        ("resistor sheet corner", abs(b["vout_res_corner"]), "G VT ln(1 + spread)"),
        ("load regulation", load_reg, "ΔVG / gain, 1 µA → 20 mA"),
        ("line regulation", line_v, "2.7 → 5.5 V"),
        ("mismatch 3σ", 3 * sigma_out, "cell + first stage"),
    ]


def choose_pair(s: State, ops: list[OpPoint], small_ref: dict) -> None:
    """Pick the pair area that minimises the worst-case VOUT error: a larger pair lowers the offset term
    but its gate capacitance on the cell nodes lowers the loop bandwidth the phase margin allows, so
    the DC gain and with it the load regulation get worse."""
    d, b = s.design, s.book
    sub = [o for o in ops if (o.corner, o.temp) in {("tt", TEMP_27), ("sf", d.t_min), ("sf", d.t_max),
                                                      ("fs", d.t_min), ("fs", d.t_max)}]
    f = F.freq_grid(1e-3, 1e9, 25)
    a_vt, cga = b["pair_avt"], b["pair_cgg_area"]
    s_vos, sig_cell = b["s_vos_sim"], b["sigma_vout_cell"]
    beta = b["beta_hand"]
    g_div = 1 / (s.div.rt + 1 / (1 / s.div.rb + b["g_cell_hand"]))
    cands = candidates(s)
    rows, best = [], None
    for side in (4, 8, 12, 16, 24, 32, 48, 64):
        wl = side * side
        c_pair = cga * wl
        cand, info = best_candidate(s, cell_hand(s, c_pair), beta, g_div, small_ref, sub, f, cands)
        sig = F.root_sum_square([sig_cell, s_vos * a_vt / math.sqrt(wl)])
        if cand is None:
            rows.append([f"{wl:g}", _si(c_pair, "F"), _si(sig, "V"), "no candidate", "—", "—"])
            continue
        load_reg = b["dvg_max"] / info["fwd"]
        err = sum(x[1] for x in vout_error_terms(s, sig, load_reg, 0.0))
        rows.append([f"{wl:g}", _si(c_pair, "F"), _si(sig, "V"), f"{info['fwd']:.3g}", _si(load_reg, "V"),
                     f"{100 * err / d.vout:.2f} %"])
        if best is None or err < best[0]:
            best = (err, side, wl)
    b.tables["pair_tradeoff"] = (["pair W·L (µm²)", "input C per side", "σ(VOUT)", "best DC gain VOUT→gate",
                                  "load regulation", "worst-case VOUT error (no line term)"], rows)
    if best is None:
        raise RuntimeError("no pair size gives a loop with the design phase margin")
    _, side, wl = best
    length = min(float(side), 20.0)  # 20 um is the longest pfet_g5v0d10v5 model bin
    width = math.ceil(wl / length)
    s.pair = (float(width), length)
    b.add("pair_wl", "pair W·L chosen (minimum worst-case error)", width * length, "µm²", "table 'pair area'",
          f"W = {width:g} µm, L = {length:g} µm")


def analyse_mismatch(s: State, r: dict[str, ex.JobResult], small: dict) -> None:
    d, b = s.design, s.book
    pv = [x["vos"] for x in r["pair_offset_design"].values["samples"]]
    _, sp = F.sample_sigma(pv)
    if d.final:
        i1 = d.amp_fixed[0]
        b.add("pair_sigma_design", "σ(Vos) of the first stage (pair + mirror load)", sp, "V",
              f"sample σ of {len(pv)} seeded runs, servo-balanced stage",
              f"pair W = {s.pair[0]:g}, L = {s.pair[1]:g} µm; load W = {d.load_shape[0]:g}, L = {d.load_shape[1]:g} µm; "
              f"{_si(i1, 'A')} per side, tt_mm")
        note = "first-stage MC includes the mirror load"
        s.c_pair = ex.small_value(small, "pair", "cgg", list(d.amp_currents).index(i1))
        c_note = f"{_si(i1, 'A')} (I1), tt, 27 °C; put on X and on Y in the cell AC run"
    else:
        b.add("pair_sigma_design", "σ(Vos) of the chosen pair", sp, "V", "sample σ of seeded runs",
              f"W = {s.pair[0]:g}, L = {s.pair[1]:g} µm, 40 nA, tt_mm")
        note = "mirror-load mismatch not yet included (schematic bench)"
        s.c_pair = ex.small_value(small, "pair", "cgg", 0)
        c_note = "40 nA, tt, 27 °C; put on X and on Y in the cell AC run"
    b.add("sigma_vout_pair", "σ(VOUT) from the amplifier offset", sp * b["s_vos_sim"], "V", "σ(Vos) S_vos", "")
    tot = b.add("sigma_vout", "σ(VOUT) total mismatch", F.root_sum_square([b["sigma_vout_cell"], b["sigma_vout_pair"]]),
                "V", "√(σ_cell² + σ_pair²)", note)
    b.add("vout_3sigma_pct", "VOUT mismatch 3σ / VOUT", 3 * tot / d.vout, "", "", "")
    b.add("c_pair", "error-amplifier input capacitance per side (chosen pair)", s.c_pair, "F", "cgg, simulated", c_note)
    b.add("c_pair_scaled", "same, scaled from the reference device", b["pair_cgg_area"] * s.pair[0] * s.pair[1], "F",
          "cgg/area × W L", "used for the pair-area choice")


def analyse_loop(s: State, ops: list[OpPoint], small: dict, cell_vals: dict, freqs: list[float]) -> None:
    d, b = s.design, s.book
    fr = np.array(freqs)
    h = np.array([cell_vals[f"hre_{k}"] + 1j * cell_vals[f"him_{k}"] for k in range(len(fr))])
    cell = cell_from_ac(fr, h)
    h0 = h[0].real
    k3 = int(np.argmax(np.abs(h) < abs(h0) / math.sqrt(2)))
    b.add("h_cell_sim", "cell gain at 1 Hz, simulated", h0, "", "AC of the cell with the pair capacitance on X, Y",
          "tt, 27 °C")
    b.add("cell_f3db", "cell −3 dB frequency, simulated", fr[k3], "Hz", "first grid point below |h0|/√2",
          "10 points/decade")
    ch = cell_hand(s, s.c_pair)(np.array([fr[k3]]))[0]
    b.add("cell_hand_at_f3db", "|hand cell transfer| / h0 at that frequency", abs(ch) / b["h_cell_hand"], "",
          "cell_transfer() with the pair capacitance only (no pnp junction capacitance)", "≈ 0.71 if hand and sim agree")
    g_cell = cell_vals["gin"]
    b.add("g_cell_sim", "cell input conductance, simulated", g_cell, "S", "Re(i)/v at 1 Hz", "")
    beta = F.feedback_ratio(s.div.rt, s.div.rb, g_cell)
    b.add("beta_sim", "feedback ratio with the simulated cell load", beta, "", "(1/Rt)/(1/Rt + 1/Rb + g_cell)", "")
    g_div = 1 / (s.div.rt + 1 / (1 / s.div.rb + g_cell))
    f = F.freq_grid(1e-3, 1e9, 50)

    def table(c: Candidate, loads) -> tuple[list[list[str]], np.ndarray, np.ndarray, F.Loop]:
        st = stage_of(s, small, c.i1, c.i2)
        lp = loop_for(s, cell, beta, g_div, st, ops, c.rz, c.cz)
        fc, pm = F.margins(f, lp.gain(f))
        rows = []
        for load in loads:
            sel = [i for i, o in enumerate(ops) if o.load == load]
            j = min(sel, key=lambda i: pm[i] if not math.isnan(pm[i]) else -999)
            rows.append([_si(load, "A"), f"{pm[j]:.1f}°", _si(fc[j], "Hz"), ops[j].where()])
        return rows, fc, pm, lp

    cands = candidates(s)
    b.add("n_candidates", "compensation candidates within the Iq target", len(cands), "", "", "")
    if not d.final:
        analyse_static(s, ops, table, cell, beta, g_div, small, f, cands)
    choice, info = best_candidate(s, cell, beta, g_div, small, ops, f, cands)
    analyse_design_loop(s, ops, table, cell, beta, g_div, small, choice, info)


def analyse_static(s: State, ops, table, cell, beta, g_div, small, f, cands) -> None:
    """The specification's reading: every amplifier branch at 40 nA (design point 1 only)."""
    d, b = s.design, s.book
    rows, fc_s, pm_s, lp_s = table(STATIC, d.pm_loads)
    b.tables["pm_static"] = (["load", "worst PM", "crossover", "at"], rows)
    for load, tag in ((d.i_load_min_pm, "light"), (d.i_load_max, "heavy")):
        sel = [i for i, o in enumerate(ops) if o.load == load]
        j = min(sel, key=lambda i: pm_s[i] if not math.isnan(pm_s[i]) else -999)
        b.add(f"pm_static_{tag}", f"phase margin, all 40 nA, no compensation, {_si(load, 'A')} (worst)", pm_s[j], "°",
              "loop model, |T| = 1 crossing", ops[j].where())
    b.add("fwd_static", "DC gain VOUT → gate, all 40 nA", lp_s.forward_gain, "V/V", "β h gm1 r1 a2", "")
    b.add("pole_stage1_static", "stage-1 pole, all 40 nA", 1 / (2 * math.pi * lp_s.r1_dc * lp_s.c1), "Hz",
          "1/(2π r1 c1)", "")
    b.add("pole_gate_static", "pass-gate pole at 20 mA, 40 nA driver (largest cgg)", lp_s.g2 / (2 * math.pi * b["cgg_heavy_max"]),
          "Hz", "g2 / (2π cgg)", "")
    # --- best loop with every branch at 40 nA, over every op point
    c40, info40 = best_candidate(s, cell, beta, g_div, small, ops, f, [c for c in cands if c.i1 == 40e-9 and c.i2 == 40e-9])
    if c40 is not None:
        b.add("fwd_best40", "largest DC gain VOUT → gate with PM ≥ target, all branches 40 nA", info40["fwd"], "V/V",
              "search", c40.label())
        b.add("load_reg_static", "load regulation of that loop", b["dvg_max"] / info40["fwd"], "V", "ΔVG / gain", "")
        s.loop_choice["best40"] = c40


def analyse_design_loop(s: State, ops, table, cell, beta, g_div, small, choice, info) -> None:
    d, b = s.design, s.book
    if choice is None:
        raise RuntimeError("no compensation candidate reaches the design phase margin")
    s.loop_choice["choice"] = choice
    b.add("fwd_design", "DC gain VOUT → gate, design", info["fwd"], "V/V", "β h gm1 r1 a2", choice.label())
    b.add("i1_design", "error-amplifier current per side, design", choice.i1, "A", "search result", "")
    b.add("i2_design", "gate-driver static current, design", choice.i2, "A", "search result", "")
    if math.isfinite(choice.rz) and choice.rz > 0:
        b.add("rz_design", "node-1 network resistor", choice.rz, "Ω", "search result", "")
    if 0 < choice.cz < math.inf:
        b.add("cz_design", "node-1 network capacitor", choice.cz, "F", "search result", "")
    rows, fc_c, pm_c, lp_c = table(choice, d.pm_loads)
    s.loop_choice["lp"] = lp_c
    b.tables["pm_design"] = (["load", "worst PM", "crossover", "at"], rows)
    for load, tag in ((d.i_load_min_pm, "light"), (d.i_load_max, "heavy")):
        sel = [i for i, o in enumerate(ops) if o.load == load]
        j = min(sel, key=lambda i: pm_c[i])
        b.add(f"pm_design_{tag}", f"phase margin, design, {_si(load, 'A')} (worst)", pm_c[j], "°", "loop model", ops[j].where())
        b.add(f"fc_design_{tag}", f"crossover at that point, design, {_si(load, 'A')}", fc_c[j], "Hz", "", "")
    b.add("pm_design_min", "phase margin, design, worst over every load and point", float(np.nanmin(pm_c)), "°", "", "")
    # poles at tt 27 C, VIN min
    rows = []
    for load in (d.i_load_min_pm, d.i_load_max):
        o = [o for o in ops if o.corner == "tt" and o.temp == TEMP_27 and o.vin == d.vin_min and o.load == load]
        for c, name in ((choice, "design"),) if d.final else ((choice, "design"), (STATIC, "all 40 nA")):
            lp = loop_for(s, cell, beta, g_div, stage_of(s, small, c.i1, c.i2) if c is choice
                          else stage_from(small, c.i1, c.i2, d.c_wire), o, c.rz, c.cz)
            p = lp.poles_hz()
            zl = (1 / (2 * math.pi * c.rz * c.cz) if math.isfinite(c.rz) and c.rz > 0 and 0 < c.cz < math.inf else None)
            pl = (1 / (2 * math.pi * c.cz * (c.rz + lp.r1)) if zl else None)
            rows.append([f"{_si(load, 'A')}, {name}", f"{float(np.ravel(lp.dc_gain)[0]):.3g}"] +
                        [_si(float(np.ravel(v)[0]), "Hz") for v in p.values()] +
                        [_si(b["cell_f3db"], "Hz"), f"{_si(pl, 'Hz')} / {_si(zl, 'Hz')}" if zl else "—",
                         _si(lp.esr_zero_hz(), "Hz")])
    b.tables["poles"] = (["load, loop", "DC loop gain"] + list(p) + ["cell −3 dB", "lag pole / zero", "ESR zero"], rows)
    # --- regulation and PSRR
    b.add("load_reg", "load regulation 1 µA → 20 mA (design)", b["dvg_max"] / info["fwd"], "V",
          "ΔVG / (DC gain VOUT → gate)", "largest gate swing over corners")
    line = lp_c.gm_p * 0 + np.array([[o.gds] for o in ops]) / lp_c.g_out / (1 + lp_c.dc_gain)
    b.add("line_reg", "line sensitivity ΔVOUT/ΔVIN at DC (gate follows VIN)", float(np.max(line)), "V/V",
          "gds_p / g_out / (1 + T0)", "worst op point")
    b.add("line_reg_v", "VOUT change over VIN 2.7 → 5.5 V", b["line_reg"] * (d.vin_max - d.vin_min), "V", "", "")
    line_gnd = np.array([[o.gds + o.gm] for o in ops]) / lp_c.g_out / (1 + lp_c.dc_gain)
    b.add("line_reg_v_gnd", "same with the gate referred to ground instead of VIN", float(np.max(line_gnd)) *
          (d.vin_max - d.vin_min), "V", "(gds_p + gm_p) / g_out / (1 + T0) × 2.8 V",
          "why the driver must reference the pass gate to VIN")
    f1k = np.array([1e3])
    gds = np.array([[o.gds] for o in ops])
    gm = np.array([[o.gm] for o in ops])
    p_gnd = F.supply_rejection_db(f1k, lp_c, gds, gm, 0.0)
    p_trk = F.supply_rejection_db(f1k, lp_c, gds, gm, 1.0)
    jg = int(np.argmin(p_gnd))
    b.add("psrr_1k_gnd", "PSRR at 1 kHz, gate held to ground", float(p_gnd.min()), "dB",
          "−20 log |(gds + gm) Z_out / (1 + T)|", ops[jg].where() + f", {_si(ops[jg].load, 'A')}")
    jt = int(np.argmin(p_trk))
    b.add("psrr_1k_track", "PSRR at 1 kHz, gate follows VIN", float(p_trk.min()), "dB", "−20 log |gds Z_out / (1 + T)|",
          ops[jt].where() + f", {_si(ops[jt].load, 'A')}")
    lo, hi = np.zeros(len(ops)), np.ones(len(ops))
    for _ in range(40):
        mid = (lo + hi) / 2
        okk = F.supply_rejection_db(f1k, lp_c, gds, gm, mid[:, None]).ravel() >= 40
        hi = np.where(okk, mid, hi)
        lo = np.where(okk, lo, mid)
    feasible = p_trk.ravel() >= 40
    b.add("psrr_tracking_needed", "gate-to-VIN tracking needed for 40 dB at 1 kHz", float(hi.max()) if feasible.all() else math.nan,
          "", "bisection on the PSRR formula", "worst op point")
    # --- Iq
    rows = []
    for (name, i27, how), (_, i125, _) in zip(iq_budget(s, choice, TEMP_27), iq_budget(s, choice, d.t_max)):
        rows.append([name, _si(i27, "A"), _si(i125, "A"), how])
    rows.append(["total", _si(iq_total(s, choice, TEMP_27), "A"), _si(iq_total(s, choice, d.t_max), "A"),
                 "flat over load: no branch depends on the load at DC"])
    b.tables["iq"] = (["branch", "27 °C", "125 °C", "how"], rows)
    b.add("iq_27", "Iq, design, 27 °C", iq_total(s, choice, TEMP_27), "A", "sum of branches", "")
    b.add("iq_125", "Iq, design, 125 °C", iq_total(s, choice, d.t_max), "A", "sum of branches", "")
    if not d.final:
        b.add("iq_static_125", "Iq with every amplifier branch at 40 nA, 125 °C", iq_total(s, STATIC, d.t_max), "A", "", "")
    # --- VOUT error budget
    terms = vout_error_terms(s, b["sigma_vout"], b["load_reg"], b["line_reg_v"])
    b.tables["vout_budget"] = (["term", "worst case", "% of 1.8 V", "from"],
                               [[n, _si(v, "V"), f"{100 * v / d.vout:.2f} %", h] for n, v, h in terms] +
                               [["sum", _si(sum(v for _, v, _ in terms), "V"),
                                 f"{100 * sum(v for _, v, _ in terms) / d.vout:.2f} %", "worst-case linear sum, every term in full"]])
    b.add("vout_err_total", "worst-case VOUT error, linear sum", sum(v for _, v, _ in terms) / d.vout, "",
          "table 'VOUT budget' / VOUT", "the stack-up rule of the vout row (benches: every op point ± 3σ)")


def analyse_steps(s: State, r: dict[str, ex.JobResult]) -> None:
    d, b = s.design, s.book
    rows = []
    for c, t, vg_l, vg_h in s.loop_choice["steps"]:
        tag = f"{c}_{t:g}".replace("-", "m").replace(".", "p")
        vals = {k: r[f"{k}_{tag}"].values["dv"] for k in ("under_static", "under_helper", "over_static", "over_helper")}
        rows.append([c, f"{t:g}", _si(vals["under_static"], "V"), _si(vals["under_helper"], "V"),
                     _si(vals["over_static"], "V"), _si(vals["over_helper"], "V")])
        for k, v in vals.items():
            b.add(f"{k}_{tag}", f"{k.replace('_', ' ')} ({c}, {t:g} °C)", v, "V", "open-loop gate-current transient",
                  f"VIN {d.vin_min:g} V, 1 µF + {_si(d.esr, 'Ω')}")
    b.tables["steps"] = (["corner", "T (°C)", "undershoot, 40 nA gate current", f"undershoot, {_si(s.loop_choice['i_boost'], 'A')} helper after {_si(d.t_det, 's')}",
                          "overshoot, 40 nA", "overshoot, helper"], rows)
    tags = [f"{c}_{t:g}".replace("-", "m").replace(".", "p") for c, t, *_ in s.loop_choice["steps"]]
    b.add("undershoot_static", "undershoot, 40 nA gate current, worst", max(b[f"under_static_{t}"] for t in tags), "V", "", "")
    b.add("undershoot_design", "undershoot with the helper, worst", max(b[f"under_helper_{t}"] for t in tags), "V", "", "")
    b.add("overshoot_static", "overshoot on release, 40 nA, worst", max(b[f"over_static_{t}"] for t in tags), "V", "", "")
    b.add("overshoot_design", "overshoot on release with the helper, worst", max(b[f"over_helper_{t}"] for t in tags), "V", "", "")
    q = max(b.items[k].value for k in b.items if k.startswith("qg_"))
    b.add("slew_static", "pass-gate slew at 40 nA", d.i_bias / b["cgg_heavy_max"], "V/s", "I / cgg(20 mA)", "")
    b.add("slew_helper", "pass-gate slew with the helper", s.loop_choice["i_boost"] / b["cgg_heavy_max"], "V/s", "", "")
    b.add("t_gate_static", "gate transit 1 µA → 20 mA at 40 nA", q / d.i_bias, "s", "Q_g / I", "")
    b.add("undershoot_hand_static", "undershoot estimate at 40 nA (closed form)",
          F.undershoot_estimate(d.i_load_max, d.c_out, d.esr, 0.0, q / d.i_bias), "V", "ΔI (t_det + t_ramp/2)/C + ΔI ESR",
          "not physical beyond VOUT: the output collapses first")
    b.add("undershoot_hand_design", "undershoot estimate with the helper (closed form)",
          F.undershoot_estimate(d.i_load_max, d.c_out, d.esr, d.t_det, q / s.loop_choice["i_boost"]), "V", "same", "")
    # overshoot recovery at no load: only the divider and cell discharge C_out
    i_floor = s.div.vfb / s.div.rb + 2 * d.i_branch
    b.add("overshoot_recovery", "time to discharge a 36 mV overshoot at zero load", d.c_out * 0.036 / i_floor, "s",
          "C ΔV / (I_div + 2 I)", "no load current; 36 mV = 2 % of VOUT")
    b.add("t_charge_min", "shortest start-up: C_out charged at the full load current", d.c_out * d.vout / d.i_load_max,
          "s", "C_out VOUT / I_max", "no load")


def analyse_requirements(s: State, load_share: float, mismatch_share: float) -> None:
    """What the loop and the pair would need to meet the shares of the specification's ±3 % that the final
    point's allocation gives the load regulation and the mismatch (final.allocate), from the same model."""
    d, b = s.design, s.book
    allow = b.add("load_reg_allow", "load-regulation share of the ±3 %", load_share, "V",
                  "alloc_load_reg (table 'Allocation of the specification's ±3 %')", "allocation of the final point")
    fwd_need = b.add("fwd_needed", "DC gain VOUT → gate for that share", b["dvg_max"] / allow, "V/V",
                     "ΔVG / share", "")
    fc_need = b.add("fc_needed", "crossover at 20 mA that gain implies", fwd_need * b["gm_heavy_max"] / (2 * math.pi * d.c_out),
                    "Hz", "gain gm_p / (2π C_out)", "output pole dominant")
    p_need = b.add("poles_needed", "non-dominant poles for 60° with two equal poles", fc_need / math.tan(math.radians(15)),
                   "Hz", "fc / tan 15°", "")
    b.add("cell_current_needed", "cell branch current for a cell pole there",
          d.i_branch * p_need / b["cell_f3db"], "A", "I_branch × p_needed / cell f−3dB (pole ∝ 1/R ∝ I)",
          "same pair capacitance")
    b.add("cout_needed", "output capacitor giving that gain at today's crossover",
          d.c_out * fwd_need / b["fwd_design"], "F", "C_out × gain_needed / gain_design", "all else as designed")
    b.add("gain_ratio_needed", "loop-gain increase needed at 20 mA", fwd_need / b["fwd_design"], "", "", "")
    sig_allow = mismatch_share / 3
    room = sig_allow ** 2 - b["sigma_vout_cell"] ** 2
    wl = (b["pair_avt"] * b["s_vos_sim"]) ** 2 / room if room > 0 else math.nan
    b.add("pair_wl_needed", f"pair W·L for a {100 * mismatch_share / d.vout:.2f} % 3σ VOUT spread (the mismatch share)",
          wl, "µm²", "(A / σ_allowed)², σ_allowed = √((share/3)² − σ_cell²) / S_vos",
          "alloc_mismatch_3s" + ("" if room > 0 else "; n/a: the cell's own σ already exceeds share/3"))
    b.add("c_pair_needed", "its input capacitance per side", b["pair_cgg_area"] * wl, "F", "", "")


def analyse_area(s: State) -> None:
    d, b = s.design, s.book
    pitch = d.res_w + d.res_space
    pitch_rz = 0.69 + d.res_space
    l_cell = s.res.l1 + 2 * s.res.l2
    l_div = s.res.lt + s.res.lb
    choice = s.loop_choice["choice"]
    l_rz = F.res_length(choice.rz, s.rz_per_um, s.rz_fixed) if math.isfinite(choice.rz) and choice.rz > 0 else 0.0
    if d.final:
        (wl_, ll_), (fw, fl) = d.load_shape, d.follower_shape
        amp = (1.5 * 2 * (s.pair[0] * s.pair[1] + wl_ * ll_), f"1.5 × two pair devices {s.pair[0]:g} × {s.pair[1]:g} µm "
               f"+ two mirror devices {wl_:g} × {ll_:g} µm (A: ×1.5 for tail, follower {fw:g} × {fl:g} µm, spacing)")
    else:
        amp = (3 * 2 * s.pair[0] * s.pair[1], f"3 × two {s.pair[0]:g} × {s.pair[1]:g} µm pair devices (A: ×3 for load, tail, spacing)")
    mim = b["mim_area"] * 1e-15  # F/um^2
    cz = choice.cz if 0 < choice.cz < math.inf else 0.0
    rows = [
        ("pass device", s.pass_nf * d.pass_pitch * (d.pass_finger + 4.0), f"{s.pass_nf} fingers × {d.pass_pitch:g} µm × ({d.pass_finger:g} + 4) µm (A: S/D and ring allowance)"),
        ("pnp 1 + 8 units", 9 * 10.0 * 10.0, "9 × 10 × 10 µm (A: unit pitch incl. ring)"),
        ("cell resistors R1 + 2 R2", l_cell * pitch, f"{l_cell:.0f} µm × {pitch:g} µm pitch"),
        ("divider Rt + Rb", l_div * pitch, f"{l_div:.0f} µm × {pitch:g} µm pitch"),
        ("error amplifier", *amp),
        ("node-1 network", l_rz * pitch_rz + cz / mim, f"Rz {l_rz:.0f} µm of 0.69 µm resistor + Cz {_si(cz, 'F')} of MiM"),
        ("transient helpers", 2 * (1e-12 / mim) + 2 * 400.0, "2 × (1 pF coupling MiM + 400 µm² devices) (A)"),
        ("bias generator", 2 * 400.0, "2 × 400 µm² (A)"),
    ]
    tot = sum(a for _, a, _ in rows) * 1.5
    b.tables["area"] = (["block", "area", "how"], [[n, f"{a / 1e6:.4f} mm²", h] for n, a, h in rows] +
                        [["total × 1.5 routing", f"{tot / 1e6:.4f} mm²", "sum × 1.5 (A)"]])
    b.add("area_total", "area estimate incl. routing", tot * 1e-12, "m²", "Σ blocks × 1.5", "")
    b.add("area_resistors", "resistor area", ((l_cell + l_div) * pitch + l_rz * pitch_rz) * 1e-12, "m²", "", "")


# ============================================================================ orchestration

def analyse_point(d: Design, root: Path | None = None, workers: int | None = None,
                  progress: Callable[[str], None] = _progress) -> State:
    """Extract and analyse one design point; returns its state (book of numbers, tables, runs)."""
    s = State(d, Book())
    t0 = time.monotonic()
    progress("phase 1: pnp VBE(T), res_xhigh_po, pass unit at the dropout point, small devices, pair offset, MiM")
    r1 = ex.run_jobs(phase1_jobs(d), root, workers, progress)
    p1 = read_phase1(d, r1)
    analyse_reference(s, p1)
    analyse_pass_unit(s, p1)
    pair_reference(s, p1)
    progress("phase 2: bandgap over temperature (kit and card-TC resistors), cell mismatch MC, pass op points")
    r2 = ex.run_jobs(phase2_jobs(s), root, workers, progress)
    ops = read_pass_ops(s, r2)
    s.ops = ops
    analyse_bandgap(s, r2)
    analyse_pass(s, ops, r2)
    if d.pair_fixed is None:
        progress("pair area: offset against loop bandwidth")
        choose_pair(s, ops, p1.small)
    else:
        s.pair = d.pair_fixed
        s.book.add("pair_wl", "pair W·L (from the final-point search)", s.pair[0] * s.pair[1], "µm²",
                   "table 'final-point search'", f"W = {s.pair[0]:g} µm, L = {s.pair[1]:g} µm")
    progress("phase 3: chosen pair (offset MC, small-signal), load-step transients")
    if d.final:
        jobs3 = [ex.stage1_mc_job(d.mc_seeds, d.amp_fixed[0], s.pair, d.load_shape, name="pair_offset_design"),
                 ex.small_job({"pair": ("p", s.pair[0], s.pair[1], 1), "load": ("n", *d.load_shape, 1),
                               "follower": ("p", *d.follower_shape, 1)}, currents=d.amp_currents,
                              name="small_design")]
    else:
        jobs3 = [ex.pair_mc_job(d.mc_seeds, d.i_branch, geometry=s.pair, name="pair_offset_design"),
                 ex.small_job({"pair": ("p", s.pair[0], s.pair[1], 1), "load": ex.SMALL_DEVICES["load"],
                               "follower": ex.SMALL_DEVICES["follower"]}, name="small_design")]
    jobs3 += helper_sizing(s, ops)
    r3 = ex.run_jobs(jobs3, root, workers, progress)
    small = r3["small_design"].values
    analyse_mismatch(s, r3, small)
    progress("phase 4: cell AC with the chosen pair's capacitance")
    cell_job, freqs = ex.cell_ac_job(s.res, d.n_ratio, s.div.vfb, s.c_pair)
    r4 = ex.run_jobs([cell_job], root, workers, progress)
    progress("loop: compensation search over every op point")
    analyse_loop(s, ops, small, r4["cell_ac"].values, freqs)
    analyse_steps(s, r3)
    analyse_area(s)
    s.loop_choice["runs"] = {**r1, **r2, **r3, **r4}
    s.loop_choice["seconds"] = time.monotonic() - t0
    return s


FINAL_IQ_TARGET = 4.5e-6  # C: Iq design target of the final point at 125 °C (10 % under the specification's 5 uA)


def run(design: Design | None = None, workers: int | None = None, out: Path | None = REPORT,
        root: Path | None = None, progress: Callable[[str], None] = _progress,
        command: str | None = None) -> State:
    """Design point 1 (the specification's 40 nA reading), the search for the final point on its data, the final
    point analysed in full, and (unless out is None) the report. Returns the final point's state; design
    point 1's state is its `p1` attribute."""
    from blocks.ldo import final
    root = Path(root or ex.build_root())
    t_start = time.monotonic()
    provenance = run_provenance(command or f".venv/bin/python -m blocks.ldo.hand --jobs {workers}")
    progress("== design point 1: the specification's 40 nA reading")
    s1 = analyse_point(design or Design(), root, workers, progress)
    progress("== final design point: search on design point 1's data")
    r = ex.run_jobs(final.search_jobs(s1), root, workers, progress)
    s1.loop_choice["search_runs"] = r
    t0 = time.monotonic()
    search = final.search(s1, r, FINAL_IQ_TARGET, progress)
    search_s = time.monotonic() - t0
    d2 = final.design_for(s1.design, search[0]["target"], FINAL_IQ_TARGET)
    progress("== final design point: every deck at its own currents and sizes")
    s2 = analyse_point(d2, root / "final", workers, progress)
    final.record(s2, s1, search, r, search_s)  # ends with final.allocate: the shares of the ±3 %
    s2.p1 = s1
    for s in (s1, s2):  # what the load and mismatch shares would take, at either point
        analyse_requirements(s, s2.book["alloc_load_reg"], s2.book["alloc_mismatch_3s"])
    provenance["seconds"] = time.monotonic() - t_start
    if out is not None:
        from blocks.ldo import report
        out = Path(out)
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(report.render(s2, provenance), encoding="utf-8")
        progress(f"wrote {out}")
    return s2


# the files whose code makes the report (a run records whether they differ from the commit it ran at)
REPORT_SOURCES = ("blocks/ldo/hand.py", "blocks/ldo/final.py", "blocks/ldo/report.py", "blocks/ldo/formulas.py",
                  "blocks/ldo/extract.py", "blocks/ldo/spec.yaml")


def run_provenance(command: str) -> dict:
    """Which run makes the report: the command, the commit (git rev-parse --short HEAD at the start), the
    sources of REPORT_SOURCES that differ from that commit, and the date (UTC)."""
    import datetime
    import subprocess

    def git(*args: str) -> str:
        try:
            return subprocess.run(["git", *args], cwd=REPO, capture_output=True, text=True, check=True).stdout
        except (OSError, subprocess.CalledProcessError):
            return ""
    dirty = git("status", "--porcelain", "--", *REPORT_SOURCES)  # lines "XY path"
    return {"command": command, "commit": git("rev-parse", "--short", "HEAD").strip() or "unknown",
            "changed": [line[3:].strip() for line in dirty.splitlines() if len(line) > 3],
            "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d")}


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m blocks.ldo.hand", description=__doc__.splitlines()[0])
    ap.add_argument("--jobs", type=int, default=None, help="parallel ngspice runs (default: min(2, cores))")
    ap.add_argument("--out", type=Path, default=REPORT, help="report path (default docs/ldo/hand_analysis.md)")
    args = ap.parse_args(argv)
    t0 = time.monotonic()
    cmd = ".venv/bin/python -m blocks.ldo.hand" + "".join(f" {x}" for x in (argv if argv is not None else sys.argv[1:]))
    if os.environ.get("MAKELEVEL"):
        cmd = f"make ldo-hand JOBS={args.jobs} (runs {cmd})"
    run(workers=args.jobs, out=args.out, command=cmd)
    print(f"done in {time.monotonic() - t0:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
