"""Charge-pump hand analysis: device data from short ngspice runs, closed-form design, report.

Run from the repository root:

    .venv/bin/python -m blocks.cp2x.hand          # extract (cached under build/cp2x/hand/), analyse,
                                                  # write docs/cp2x/hand_analysis.md
    .venv/bin/python -m blocks.cp2x.hand --jobs 2 --out docs/cp2x/hand_analysis.md

Formulas: blocks/cp2x/formulas.py (pure, unit-tested); decks: blocks/cp2x/extract.py; the sizes being
checked: blocks/cp2x/design.py (the same object the schematic is drawn from). `Targets` holds the
analysis's own choices and assumptions; every other number is kit data, an ngspice result, or a formula
of those, named beside it in the report.
"""
from __future__ import annotations

import argparse
import json
import math
import re
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from blocks.cp2x import circuit
from blocks.cp2x import extract as ex
from blocks.cp2x import formulas as F
from blocks.cp2x.design import DESIGN, Design
from joltkit import provenance
from joltkit.pdk import sky130
from joltkit.primitives.mim_array import mim_unit_positions

REPO = Path(__file__).resolve().parents[2]
REPORT = REPO / "docs" / "cp2x" / "hand_analysis.md"
CORNERS = ("tt", "ss", "ff", "sf", "fs")


@dataclass(frozen=True)
class Targets:
    """Choices (C) and assumptions (A) of the analysis; the sizes themselves are in design.Design."""

    vout_target: float = 3.30        # C: VOUT at 100 uA, tt, 27 C, VDD 1.8 V (the specification's "about 3.3 V")
    vout_tol: float = 0.10           # C: +-10 % band for "about" (2 VIN alone moves +-5 % with VIN)
    ripple_limit: float = 0.050      # C: specification
    ripple_design: float = 0.035     # C: design ripple at the worst condition (70 % of the limit)
    c_wire_node: float = 30e-15      # A: wiring on each pump node A/B (F), to confirm by PEX
    c_wire_gate: float = 10e-15      # A: wiring on each boost node GA/GB (F), to confirm by PEX
    settle: float = 0.02             # C: start-up "within 2 % of final"
    step_band: float = 0.01          # C: load-step settling band, fraction of VOUT
    ring_margin: float = 4.0         # A: guard ring + spacing added to each side sum of a MOS (um)
    finger_pitch: float = 1.6        # A: finger pitch incl. S/D contacts (um)
    spine_pitch: float = 1.0         # A: MiM array spine pitch per net (um)
    route_factor: float = 1.25       # A: placement and routing overhead on the summed areas
    freqs: tuple[float, ...] = (5e6, 10e6, 20e6, 40e6)  # C: frequency trade table


TARGETS = Targets()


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
    items: dict[str, Q] = field(default_factory=dict)
    tables: dict[str, tuple[list[str], list[list[str]]]] = field(default_factory=dict)

    def add(self, key: str, label: str, value: float, unit: str, formula: str = "", conditions: str = "") -> float:
        if key in self.items:
            raise KeyError(f"duplicate quantity {key}")
        self.items[key] = Q(key, label, float(value), unit, formula, conditions)
        return float(value)

    def __getitem__(self, key: str) -> float:
        return self.items[key].value


@dataclass
class Cond:
    corner: str
    temp: float
    vdd: float


@dataclass
class CondResult:
    cond: Cond
    r1: float
    r2: float
    t1: float
    t2: float
    rout: float
    vout0: float
    vout: float
    ripple: float
    iq: float
    eta: float
    eta_limit: float
    gap: float
    margin: float
    edge: float
    edge_k: float
    t_start: float
    t_settle: float
    vgs_n: float
    vsg_p: float


@dataclass
class State:
    design: Design
    targets: Targets
    book: Book = field(default_factory=Book)
    temps: tuple[float, ...] = ex.TEMPS
    vdds: tuple[float, ...] = ()
    results: list[CondResult] = field(default_factory=list)
    switch: dict = field(default_factory=dict)
    clock: dict = field(default_factory=dict)
    topology: dict = field(default_factory=dict)
    freq: list = field(default_factory=list)
    seconds: float = 0.0
    run: dict = field(default_factory=dict)   # {"command", "commit", "date"} of the run (joltkit.provenance)
    pex: dict = field(default_factory=dict)   # extraction style -> PEX netlist path read for section 11
    pex_totals: dict = field(default_factory=dict)  # extraction style -> the wiring's no-load current (A)
    reached: dict = field(default_factory=dict)     # view -> the published run's commit, date, command, digest
    reached_other: tuple = ()                       # (view, its digest, this design's) when the run is another's


# ============================================================================ kit data from files

def hd_cell_sizes(cells: list[str]) -> dict[str, tuple[float, float]]:
    """Cell -> (width, height) um from the kit's hd LEF."""
    lef = sky130.kit_path("libs.ref", "sky130_fd_sc_hd", "lef", "sky130_fd_sc_hd.lef").read_text()
    out = {}
    for c in cells:
        m = re.search(rf"^MACRO {re.escape(c)}\s*$.*?^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", lef, re.M | re.S)
        if not m:
            raise ValueError(f"{c} not in the hd LEF")
        out[c] = (float(m.group(1)), float(m.group(2)))
    return out


def kit_met3_caps() -> tuple[float, float]:
    """met3-to-substrate area (aF/um^2) and perimeter (aF/um) capacitance: the first (nominal) entries
    of Magic's sky130A.tech extraction section."""
    tech = sky130.kit_path("libs.tech", "magic", "sky130A.tech").read_text()
    a = re.search(r"^\s*defaultareacap\s+allm3\s+metal3\s+([\d.]+)\s*$", tech, re.M)
    p = re.search(r"^\s*defaultperimeter\s+allm3\s+metal3\s+([\d.]+)\s*$", tech, re.M)
    if not (a and p):
        raise ValueError("metal3 area/perimeter capacitance not found in sky130A.tech")
    return float(a.group(1)), float(p.group(1))


def bottom_plate_cap(side: float, units: int) -> float:
    """met3 bottom plate of `units` square MiM units of `side` um to substrate (F): the plate is capm plus
    the mim_array primitive's met3 margins (UNIT_MET3)."""
    from joltkit.primitives.mim_array import UNIT_MET3
    area_c, perim_c = kit_met3_caps()
    w = side + UNIT_MET3[0] + UNIT_MET3[1]
    h = side + UNIT_MET3[2] + UNIT_MET3[3]
    return units * (area_c * w * h + perim_c * 2 * (w + h)) * 1e-18


# ============================================================================ analysis

def _si(v: float, unit: str) -> str:
    from joltkit.sim.ngspice import si
    return si(v, unit, 4)


def node_caps(s: State, v: dict) -> tuple[float, float]:
    """Pump-node and boost-node parasitics (F) at tt, 27 C (op-point data + wiring assumption)."""
    k = ex.suffix(s.temps.index(27.0))
    c_a = v[f"cgg_p{k}"] + v[f"cjs_n{k}"] + v[f"cjs_p{k}"] + s.targets.c_wire_node
    c_g = v[f"cgg_n{k}"] + v[f"cgg_a{k}"] + v[f"cjs_a{k}"] + s.targets.c_wire_gate
    return c_a, c_g


def analyse_devices(s: State, sw: dict, mim: dict) -> dict:
    d, t, b = s.design, s.targets, s.book
    c_unit = b.add("c_unit", "cap_mim_m3_1 30 × 30 µm", mim["c0"], "F", "AC current at 1 MHz", "tt")
    c_unit_aux = b.add("c_unit_aux", "cap_mim_m3_1 15 × 15 µm", mim["c1"], "F", "AC current at 1 MHz", "tt")
    b.add("mim_density", "MiM capacitance per area", F.mim_density(mim["c0"], 30, 30), "fF/µm²",
          "C(30 × 30) / 900 µm²", "tt")
    b.add("mim_density_10", "MiM per area, 10 × 10 µm plate", F.mim_density(mim["c2"], 10, 10), "fF/µm²",
          "C(10 × 10) / 100 µm²", "edge effect of small plates")
    if d.fly_stacked:
        c_unit2 = b.add("c_unit2", f"cap_mim_m3_2 {d.fly2_w:g} × {d.fly2_l:g} µm (a stacked unit's second plate)",
                        mim["m0"], "F", "AC current at 1 MHz", "tt")
        c_unit_fly = b.add("c_unit_fly", "stacked 30 × 30 µm unit (cap_mim_m3_1 + cap_mim_m3_2)", c_unit + c_unit2,
                           "F", "c_unit + c_unit2", "")
    else:
        c_unit_fly = c_unit
    c_fly = b.add("c_fly", "flying capacitor C1 = C2", d.fly_units * c_unit_fly, "F",
                  f"{d.fly_units} × {'c_unit_fly' if d.fly_stacked else 'c_unit'}", "")
    c_out = b.add("c_out", "output capacitor CO", d.out_units * c_unit, "F", f"{d.out_units} × c_unit", "")
    c_aux = b.add("c_aux", "gate-boost capacitor CG1 = CG2", d.aux_units * c_unit_aux, "F",
                  f"{d.aux_units} × c_unit_aux", "")
    tt = sw["tt"]
    c_a, c_g = node_caps(s, tt)
    k = ex.suffix(s.temps.index(27.0))
    b.add("cgg_mp", f"gate capacitance of MP (W = {d.wp:g} µm, on)", tt[f"cgg_p{k}"], "F", "op point", "tt, 27 °C")
    b.add("cgg_mn", f"gate capacitance of MN (W = {d.wn:g} µm, on)", tt[f"cgg_n{k}"], "F", "op point", "tt, 27 °C")
    b.add("c_node", "parasitic on pump node A (B)", c_a, "F",
          "cgg(MP2) + C_js(MN1) + C_js(MP1) + c_wire_node", "junction areas from the kit template")
    b.add("c_gnode", "parasitic on boost node GA (GB)", c_g, "F", "cgg(MN1) + cgg(MA2) + C_js(MA1) + c_wire_gate", "")
    kf = b.add("k_fly", "pump-node swing / VDD", F.boost_ratio(c_fly, c_a), "", "C_fly / (C_fly + C_node)", "")
    kg = b.add("k_gate", "boost-node swing / VDD", F.boost_ratio(c_aux, c_g), "", "C_aux / (C_aux + C_gnode)", "")
    area_c, perim_c = kit_met3_caps()
    b.add("met3_areacap", "met3 to substrate, area", area_c, "aF/µm²", "Magic sky130A.tech, nominal", "kit file")
    b.add("met3_perimcap", "met3 to substrate, perimeter", perim_c, "aF/µm", "Magic sky130A.tech, nominal", "kit file")
    c_bot = b.add("c_bot_fly", "bottom-plate parasitic of a flying capacitor", bottom_plate_cap(d.unit_main, d.fly_units),
                  "F", "units × (areacap · A + perimcap · P), met3 plate of the mim_array unit", "")
    c_bot_g = b.add("c_bot_aux", "bottom-plate parasitic of a boost capacitor", bottom_plate_cap(d.unit_aux, d.aux_units),
                    "F", "as above", "")
    plate = F.series(c_fly, c_a) + c_bot
    gate = F.series(c_aux, c_g) + c_bot_g
    b.add("load_plate", "load each plate driver moves", plate, "F",
          "C_fly in series with C_node, + c_bot_fly", "the top node floats while its plate moves")
    b.add("load_gate", "load each boost driver moves", gate, "F", "C_aux in series with C_gnode, + c_bot_aux", "")
    # Ron tables
    rows = []
    for c in CORNERS:
        for kt, temp in enumerate(s.temps):
            rn = [sw[c][f"rn{ex.suffix(kt, kg=g)}"] for g in range(len(ex.VGS_TABLE))]
            rp = [sw[c][f"rp{ex.suffix(kt, kg=g)}"] for g in range(len(ex.VGS_TABLE))]
            rows.append([c, f"{temp:g}"] + [f"{x:.0f} / {y:.0f}" for x, y in zip(rn, rp)] +
                        [f"{sw[c]['rbuf_pd' + ex.suffix(kt)]:.0f} / {sw[c]['rbuf_pu' + ex.suffix(kt)]:.0f}"])
    b.tables["ron"] = (["corner", "T (°C)"] + [f"VGS {g:g} V: MN / MP (Ω)" for g in ex.VGS_TABLE] +
                       [f"{d.cell_plate_drv} down / up (Ω)"], rows)
    return {"c_unit": c_unit, "c_unit_fly": c_unit_fly, "c_unit_aux": c_unit_aux, "c_fly": c_fly, "c_out": c_out,
            "c_aux": c_aux,
            "kf": kf, "kg": kg, "loads": ex.Loads(plate, gate), "c_gnode": c_g,
            "c_mp": tt[f"cgg_p{k}"] + tt[f"cjs_p{k}"]}


def condition(s: State, dev: dict, c: str, kt: int, kv: int, f: float | None = None,
              c_fly: float | None = None, c_out: float | None = None, p_scale: float = 1.0,
              kg: float | None = None) -> CondResult:
    """Rout, VOUT, ripple, efficiency, timing at one corner / temperature / VDD (from the tables).
    `p_scale` multiplies MP's on-resistance (Design.wp / W for another width W) and `kg` replaces the
    boost-node swing ratio (another CG): the trade table of section 10."""
    d, t = s.design, s.targets
    f = f or d.f_clk
    c_fly = c_fly or dev["c_fly"]
    c_out = c_out or dev["c_out"]
    vdd = s.vdds[kv]
    sw, ck = s.switch[c], s.clock[c]
    g = lambda name: ex.by_condition(ck, name, kt, kv)
    vgs_n = (dev["kg"] if kg is None else kg) * vdd
    rn = F.interp(vgs_n, ex.VGS_TABLE, [sw[f"rn{ex.suffix(kt, kg=k)}"] for k in range(len(ex.VGS_TABLE))])
    r1 = rn + sw[f"rbuf_pd{ex.suffix(kt)}"]
    gap = g("gap")
    t1 = (0.5 / f) - (0.5 / d.f_clk - g("kwin"))  # the gate window is a half period less fixed delays
    t2 = 0.5 / f - gap
    vout0 = vdd * (1 + dev["kf"])
    x = 0.3
    rout = vsg_p = r2 = 0.0
    for _ in range(6):  # VSG of MP depends on the droop it causes
        vsg_p = dev["kf"] * vdd - x / 2
        rp = p_scale * F.interp(vsg_p, ex.VGS_TABLE, [sw[f"rp{ex.suffix(kt, kg=k)}"] for k in range(len(ex.VGS_TABLE))])
        r2 = rp + sw[f"rbuf_pu{ex.suffix(kt)}"]
        rout = F.rout_doubler(f, c_fly, r1, t1, r2, t2)
        x = d.i_load * rout
    vout = vout0 - d.i_load * rout
    iq = g("idd") * f / d.f_clk  # switching current scales with f
    ripple = F.ripple_pp(d.i_load, f, c_fly, c_out, r2, t2)
    eta = F.efficiency(vout, vdd, d.i_load, iq)
    return CondResult(Cond(c, s.temps[kt], vdd), r1, r2, t1, t2, rout, vout0, vout, ripple, iq, eta,
                      F.efficiency_limit(vout, vdd), gap, min(g("margin_end"), g("margin_start")), g("edge"),
                      g("edge_k"), F.startup_time(rout, c_out, c_fly, t.settle),
                      rout * (c_out + c_fly) * math.log(max(1.0, 0.9 * d.i_load * rout / (t.step_band * vout))),
                      vgs_n, vsg_p)


def analyse(s: State, dev: dict) -> None:
    d, t, b = s.design, s.targets, s.book
    s.results = [condition(s, dev, c, kt, kv) for c in CORNERS for kt in range(len(s.temps))
                 for kv in range(len(s.vdds))]
    res = s.results
    kv_nom = s.vdds.index(d.vdd)
    typ = next(r for r in res if r.cond.corner == "tt" and r.cond.temp == 27.0 and r.cond.vdd == d.vdd)
    where = lambda r: f"{r.cond.corner}, {r.cond.temp:g} °C, VDD {r.cond.vdd:g} V"
    # --- output resistance and capacitor sizing
    b.add("r1_tt", "charge path R1 = Ron(MN) + plate driver pull-down", typ.r1, "Ω",
          "Ron(MN) at VGS = k_gate · VDD, from the Ron table", where(typ))
    b.add("r2_tt", "delivery path R2 = Ron(MP) + plate driver pull-up", typ.r2, "Ω",
          "Ron(MP) at VSG = k_fly · VDD − droop/2", where(typ))
    b.add("t1_tt", "charge time t1 (gate window)", typ.t1, "s", "measured K window of the clock path", where(typ))
    b.add("t2_tt", "delivery time t2", typ.t2, "s", "T/2 − non-overlap gap", where(typ))
    b.add("rout_ssl", "Rout slow-switching limit 1/(2 f C_fly)", F.rout_ssl(d.f_clk, dev["c_fly"]), "Ω", "", "")
    b.add("rout_fsl_tt", "Rout fast-switching limit", F.rout_fsl(d.f_clk, typ.r1, typ.t1, typ.r2, typ.t2), "Ω",
          "(R1/t1 + R2/t2)/(2 f)", where(typ))
    b.add("rout_tt", "Rout (exact two-phase formula)", typ.rout, "Ω", "(1 − ab)/(2 f C (1 − a)(1 − b))", where(typ))
    b.add("vout0_tt", "VOUT at no load", typ.vout0, "V", "VDD (1 + k_fly)", where(typ))
    b.add("vout_tt", "VOUT at 100 µA", typ.vout, "V", "VDD (1 + k_fly) − I Rout", where(typ))
    rout_need = (typ.vout0 - t.vout_target) / d.i_load
    b.add("rout_needed", "Rout for VOUT = 3.3 V at 100 µA", rout_need, "Ω", "(VOUT0 − 3.3 V)/I", where(typ))
    c_need = F.c_fly_for_rout(d.f_clk, rout_need, typ.r1, typ.t1, typ.r2, typ.t2)
    b.add("c_fly_needed", "flying capacitance for that Rout", c_need, "F", "rout_doubler(C) = Rout_needed", where(typ))
    b.add("fly_units_needed", f"{'stacked ' if d.fly_stacked else ''}30 × 30 µm units per flying capacitor",
          c_need / dev["c_unit_fly"], "", "c_fly_needed / the unit's capacitance (chosen: Design.fly_units)", "")
    # --- the corners
    lo = min(res, key=lambda r: r.vout)
    hi = max(res, key=lambda r: r.vout)
    b.add("vout_min", "lowest VOUT at 100 µA", lo.vout, "V", "over corners × temperatures × VDD", where(lo))
    b.add("vout_max", "highest VOUT at 100 µA", hi.vout, "V", "", where(hi))
    b.add("vout_band_lo", "VOUT band, low end (3.3 V − 10 %)", t.vout_target * (1 - t.vout_tol), "V", "", "")
    b.add("vout_band_hi", "VOUT band, high end (3.3 V + 10 %)", t.vout_target * (1 + t.vout_tol), "V", "", "")
    lo0 = min(res, key=lambda r: r.vout0)
    b.add("vout0_min", "lowest VOUT at no load", lo0.vout0, "V", "VDD (1 + k_fly)", where(lo0))
    b.add("vout0_max", "highest VOUT at no load", max(r.vout0 for r in res), "V", "", f"VDD {max(s.vdds):g} V")
    rmax = max(res, key=lambda r: r.rout)
    b.add("rout_max", "highest Rout", rmax.rout, "Ω", "", where(rmax))
    b.add("rout_min", "lowest Rout", min(r.rout for r in res), "Ω", "", "")
    # --- ripple
    rip = max(res, key=lambda r: r.ripple)
    b.add("ripple_max", "largest ripple (exponential-delivery model)", rip.ripple, "V",
          "ripple_pp(I, f, C_fly, C_out, R2, t2)", where(rip))
    b.add("ripple_bound", "impulse bound I/(2 f C_out)", F.ripple_impulse(d.i_load, d.f_clk, dev["c_out"]), "V",
          "all of a half period's charge at once", "")
    rmin_r2 = min(res, key=lambda r: r.r2)
    c_out_need = F.c_out_for_ripple(t.ripple_design, d.i_load, d.f_clk, dev["c_fly"], rmin_r2.r2, rmin_r2.t2)
    b.add("c_out_needed", f"C_out for {t.ripple_design * 1e3:g} mV at the lowest R2", c_out_need, "F",
          "c_out_for_ripple", where(rmin_r2))
    b.add("out_units_needed", "30 × 30 µm units for C_out", c_out_need / dev["c_unit"], "",
          "c_out_needed / c_unit (chosen: Design.out_units, even)", "")
    # --- efficiency
    b.add("eta_limit_tt", "efficiency limit VOUT/(2 VDD)", typ.eta_limit * 100, "%", "", where(typ))
    b.add("iq_tt", "no-load supply current (clock path and plates)", typ.iq, "A",
          "clock-path run with the plate and boost loads", where(typ))
    b.add("eta_tt", "efficiency at 100 µA", typ.eta * 100, "%", "VOUT I / (VDD (2 I + I_q))", where(typ))
    e_lo = min(res, key=lambda r: r.eta)
    b.add("eta_min", "lowest efficiency at 100 µA", e_lo.eta * 100, "%", "", where(e_lo))
    q_hi = max(res, key=lambda r: r.iq)
    b.add("iq_max", "highest no-load supply current", q_hi.iq, "A", "", where(q_hi))
    b.add("q_cycle", "charge delivered per cycle at 100 µA", d.i_load / d.f_clk, "C", "I / f", "")
    # --- timing
    g_lo = min(res, key=lambda r: r.gap)
    g_hi = max(res, key=lambda r: r.gap)
    e_hi = max(res, key=lambda r: r.edge)
    ek_hi = max(res, key=lambda r: r.edge_k)
    m_lo = min(res, key=lambda r: r.margin)
    b.add("gap_min", "shortest non-overlap gap (both plates high)", g_lo.gap, "s",
          f"t(CB falls) − t(CA rises): {d.cell_feedback} + {d.cell_phase} + {d.cell_plate_logic} + {d.cell_plate_drv}", where(g_lo))
    b.add("gap_max", "longest non-overlap gap", g_hi.gap, "s", "", where(g_hi))
    b.add("edge_max", "slowest plate edge (10–90 %) = the switches' delay", e_hi.edge, "s",
          "the pump nodes follow the plates; the switches turn over within this edge", where(e_hi))
    b.add("edge_k_max", "slowest boost edge (90–10 %)", ek_hi.edge_k, "s", "", where(ek_hi))
    b.add("margin_min", "smallest gate-window margin", m_lo.margin, "s",
          "min(CA rise − KA fall, KB rise − CB fall): one delay gate less the and2/buf_2 path", where(m_lo))
    b.add("gap_over_edge", "non-overlap gap / plate edge, worst", min(r.gap / r.edge for r in res), "",
          "must exceed 1: the falling plate starts after the rising one has finished", "")
    b.add("margin_over_edge", "gate margin / boost edge, worst", min(r.margin / r.edge_k for r in res), "",
          "must exceed 1", "")
    b.add("dead_fraction", "dead time share of a half period, worst", g_hi.gap / (0.5 / d.f_clk), "", "", where(g_hi))
    # --- start-up and load step
    st = max(res, key=lambda r: r.t_start)
    b.add("t_start_max", "start-up time to 2 % (100 µA)", st.t_start, "s", "Rout (C_out + C_fly) ln 50", where(st))
    se = max(res, key=lambda r: r.t_settle)
    b.add("t_settle_max", "load-step settling (10 → 100 µA, 1 % band)", se.t_settle, "s",
          "Rout (C_out + C_fly) ln(90 µA Rout / (1 % VOUT))", where(se))
    # --- clock-path delays
    rows = []
    names = [e[0] for e in ex.CLOCK_EDGES] + ["edge", "edge_k"]
    for c in CORNERS:
        for kt, temp in enumerate(s.temps):
            for kv, v in enumerate(s.vdds):
                rows.append([c, f"{temp:g}", f"{v:g}"] +
                            [f"{ex.by_condition(s.clock[c], n, kt, kv) * 1e12:.0f}" for n in names])
    b.tables["delays"] = (["corner", "T (°C)", "VDD"] + names, rows)
    # --- corner table
    rows = []
    for r in res:
        rows.append([r.cond.corner, f"{r.cond.temp:g}", f"{r.cond.vdd:g}", f"{r.vgs_n:.2f}", f"{r.vsg_p:.2f}",
                     f"{r.r1:.0f}", f"{r.r2:.0f}", f"{r.rout:.0f}", f"{r.vout0:.3f}", f"{r.vout:.3f}",
                     f"{r.ripple * 1e3:.1f}", _si(r.iq, "A"), f"{r.eta * 100:.1f}", f"{r.gap * 1e9:.2f}",
                     f"{r.margin * 1e9:.2f}", f"{r.edge * 1e12:.0f}"])
    b.tables["corners"] = (["corner", "T (°C)", "VDD", "VGS MN", "VSG MP", "R1 (Ω)", "R2 (Ω)", "Rout (Ω)",
                            "VOUT0", "VOUT 100 µA", "ripple (mV)", "I_q", "η (%)", "gap (ns)", "margin (ns)",
                            "plate edge (ps)"], rows)
    # --- frequency trade (tt, 27 C, VDD nominal)
    kt = s.temps.index(27.0)
    rows = []
    area_unit = area_per_unit(d.unit_main, d, t)
    for fq in t.freqs:
        c_need_f = F.c_fly_for_rout(fq, rout_need, typ.r1, typ.t1 + 0.5 / fq - 0.5 / d.f_clk, typ.r2,
                                    typ.t2 + 0.5 / fq - 0.5 / d.f_clk)
        nf_ = F.even_units(F.units_for(c_need_f, dev["c_unit"]))
        cf = nf_ * dev["c_unit"]
        c_o = F.c_out_for_ripple(t.ripple_design, d.i_load, fq, cf, rmin_r2.r2, rmin_r2.t2 + 0.5 / fq - 0.5 / d.f_clk)
        no_ = F.even_units(F.units_for(c_o, dev["c_unit"]))
        r = condition(s, dev, "tt", kt, kv_nom, f=fq, c_fly=cf, c_out=no_ * dev["c_unit"])
        s.freq.append((fq, nf_, no_, (2 * nf_ + no_) * area_unit * 1e-12, r.iq, r.eta))
        rows.append([_si(fq, "Hz"), str(nf_), str(no_), f"{(2 * nf_ + no_) * area_unit * 1e-6:.4f}",
                     _si(r.iq, "A"), f"{r.vout:.3f}", f"{r.ripple * 1e3:.1f}", f"{r.eta * 100:.1f}"])
    b.tables["freq"] = (["f_CLK", "units / C_fly", "units C_out", "MiM array area (mm²)", "I_q", "VOUT 100 µA",
                         "ripple (mV)", "η (%)"], rows)


def analyse_topology(s: State) -> None:
    """The plain cross-coupled doubler with and without a both-low dead time against this block, same
    capacitors, switches and plate drivers, tt, 27 C, VDD nominal."""
    d, b, tp = s.design, s.book, s.topology
    eta = lambda tag: F.efficiency(tp[tag + "_load"]["vout"], d.vdd, d.i_load,
                                   tp[tag + "_load"]["idd"] - 2 * d.i_load)
    rows = []
    names = {"plain_dead": "plain cross-coupled, both-low dead time",
             "plain_nodead": "plain cross-coupled, no dead time",
             "four_phase": "this block: boosted MN gates, both-high dead time"}
    for tag, label in names.items():
        ld, nl = tp[tag + "_load"], tp[tag + "_noload"]
        rows.append([label, f"{ld['vout']:.3f}", _si(ld["idd"], "A"), f"{eta(tag) * 100:.1f}", f"{nl['vout']:.3f}",
                     _si(nl["idd"], "A")])
        b.add(f"eta_{tag}", f"efficiency at 100 µA, {label}", eta(tag) * 100, "%", "simulated: VOUT I/(VDD IDD)",
              "tt, 27 °C, VDD 1.8 V")
        b.add(f"idd0_{tag}", f"no-load supply current, {label}", nl["idd"], "A", "simulated", "tt, 27 °C, VDD 1.8 V")
    b.add("vout_sim_tt", "VOUT at 100 µA, this block simulated", tp["four_phase_load"]["vout"], "V",
          "schematic netlist (no junction areas, no plate parasitics)", "tt, 27 °C, VDD 1.8 V")
    b.tables["topology"] = (["topology (same C, switches, drivers)", "VOUT 100 µA", "IDD 100 µA", "η (%)",
                             "VOUT no load", "IDD no load"], rows)


def area_per_unit(unit: float, d: Design, t: Targets) -> float:
    """um^2 per MiM unit in the array, from the primitive's own placement pitch."""
    units = mim_unit_positions(unit, unit, (2, 2), dummies=False)
    xs = sorted({u.x for u in units})
    ys = sorted({u.y for u in units})
    return (xs[1] - xs[0]) * (ys[1] - ys[0])


def array_area(unit: float, counts: tuple[int, ...], t: Targets) -> tuple[float, float, float]:
    """(width, height, area) um of a mim_array without dummies, from the primitive's unit positions."""
    units = mim_unit_positions(unit, unit, counts, dummies=False)
    xs = sorted({u.x for u in units})
    ys = sorted({u.y for u in units})
    px = xs[1] - xs[0] if len(xs) > 1 else unit + 3.1
    py = ys[1] - ys[0] if len(ys) > 1 else unit + 5.0
    nets = 2 * len(counts)
    w = len(xs) * px + nets * t.spine_pitch
    h = len(ys) * py
    return w, h, w * h


def area_parts(d: Design, t: Targets) -> dict:
    """Block area by part (m²) and the array sizes (um), from the primitives' geometry and the kit LEF."""
    # C1, C2 and CO as three arrays of their own, as the layout draws them
    parts = [array_area(d.unit_main, (n,), t) for n in (d.fly_units, d.fly_units, d.out_units)]
    w1, h1 = sum(p[0] for p in parts), max(p[1] for p in parts)
    a1 = sum(p[2] for p in parts)
    w2, h2, a2 = array_area(d.unit_aux, (d.aux_units,), t)   # CG1 and CG2: two arrays of their own
    a2 *= 2
    mos = [(d.wn, d.nfn, 2), (d.wp, d.nfp, 2), (d.wa, d.nfa, 2)]
    a_mos = sum(n * (w / nf + t.ring_margin) * (nf * t.finger_pitch + t.ring_margin) for w, nf, n in mos)
    cells = circuit.hd_cells(d)
    sizes = hd_cell_sizes(list(cells))
    a_hd = sum(n * sizes[c][0] * sizes[c][1] for c, n in cells.items())
    total = (a1 + a2 + a_mos + a_hd) * t.route_factor
    return {"mim_main": a1 * 1e-12, "mim_aux": a2 * 1e-12, "mos": a_mos * 1e-12, "hd": a_hd * 1e-12,
            "total": total * 1e-12, "main_wh": (w1, h1), "aux_wh": (w2, h2), "cells": cells, "sizes": sizes}


def analyse_area(s: State) -> None:
    d, t, b = s.design, s.targets, s.book
    p = area_parts(d, t)
    (w1, h1), (w2, h2) = p["main_wh"], p["aux_wh"]
    b.add("area_mim_main", f"MiM arrays C1, C2, CO ({w1:.0f} × {h1:.0f} µm side by side)", p["mim_main"], "m²",
          "mim_unit_positions pitch × grid + spines", f"counts {d.fly_units}, {d.fly_units}, {d.out_units}")
    b.add("area_mim_aux", f"MiM arrays CG1, CG2 ({w2:.0f} × {h2:.0f} µm each)", p["mim_aux"], "m²", "", "")
    b.add("area_mos", "six 5 V switches in guard rings", p["mos"], "m²",
          "(finger + ring) × (nf · pitch + ring) each", "ring_margin, finger_pitch assumed")
    cells, sizes = p["cells"], p["sizes"]
    b.add("area_hd", f"{sum(cells.values())} hd cells (kit LEF sizes)", p["hd"], "m²", "Σ width × 2.72 µm", "")
    b.add("area_total", "block area estimate", p["total"], "m²", "Σ × route_factor", f"route_factor {t.route_factor:g}")
    b.tables["hd"] = (["cell", "count", "W × H (µm)"], [[c, str(n), f"{sizes[c][0]:g} × {sizes[c][1]:g}"]
                                                         for c, n in cells.items()])


SLOW_POINTS = (("sf", -40.0, "min"), ("ss", 125.0, "min"))   # corner, °C, VDD end: the highest Rout
TRADE_WP = (16.0, 20.0, 24.0, 28.0, 32.0)                    # MP widths of the trade table (um)
TRADE_AUX = (1, 2)                                           # CG units of the trade table
TRADE_FLY_MORE = 1                                           # the trade table's flying capacitors: the design's, and this many units more


def _slow(s: State) -> list[tuple[str, int, int]]:
    out = []
    for c, temp, end in SLOW_POINTS:
        kv = 0 if end == "min" else len(s.vdds) - 1
        out.append((c, s.temps.index(temp), kv))
    return out


def slowest(results: list[CondResult]) -> CondResult:
    """The result with the highest Rout (ValueError on none)."""
    if not results:
        raise ValueError("no results to take the highest Rout of")
    return max(results, key=lambda r: r.rout)


def analyse_slow(s: State, dev: dict) -> None:
    """What sets Rout at the slow points: the flying capacitors' 1/(2 f C), the switches (a, b of the
    two-phase formula at the weakest gate drive) and the dead time's share of the half period."""
    d, b = s.design, s.book
    rows = []
    ssl = F.rout_ssl(d.f_clk, dev["c_fly"])
    results = [condition(s, dev, c, kt, kv) for c, kt, kv in _slow(s)]
    for r in results:
        a = math.exp(-r.t1 / (r.r1 * dev["c_fly"]))
        bb = math.exp(-r.t2 / (r.r2 * dev["c_fly"]))
        rows.append([r.cond.corner, f"{r.cond.temp:g}", f"{r.cond.vdd:g}", f"{ssl:.0f}", f"{r.vgs_n:.2f}",
                     f"{r.r1:.0f}", f"{a:.3f}", f"{r.vsg_p:.2f}", f"{r.r2:.0f}", f"{bb:.3f}",
                     f"{r.gap / (0.5 / d.f_clk) * 100:.1f}", f"{r.rout:.0f}", f"{r.rout / ssl:.3f}"])
    worst = slowest(results)
    b.add("rout_slow", "Rout at the slowest point", worst.rout, "Ω", "(1 − ab)/(2 f C (1 − a)(1 − b))",
          f"{worst.cond.corner}, {worst.cond.temp:g} °C, VDD {worst.cond.vdd:g} V")
    b.add("rout_slow_over_ssl", "its share above 1/(2 f C_fly)", worst.rout / ssl, "",
          "Rout / rout_ssl: (1 − ab)/((1 − a)(1 − b))", "")
    b.tables["slow"] = (["corner", "T (°C)", "VDD", "1/(2 f C) (Ω)", "VGS MN", "R1 (Ω)", "a", "VSG MP", "R2 (Ω)",
                         "b", "dead time (% of T/2)", "Rout (Ω)", "Rout / (1/(2 f C))"], rows)


def analyse_trade(s: State, dev: dict) -> None:
    """Rout at the slow points against the supply current the same change adds at no load (C·VDD·f at
    1.89 V, 20 MHz, per change of switched capacitance): MP width, CG units, flying-capacitor units."""
    d, b = s.design, s.book
    vmax = max(s.vdds)
    cost = lambda dc: dc * vmax * d.f_clk
    rows = []
    for nfly in (d.fly_units, d.fly_units + TRADE_FLY_MORE):
        c_fly = nfly * dev["c_unit_fly"]
        for aux in TRADE_AUX:
            kg = F.boost_ratio(aux * dev["c_unit_aux"], dev["c_gnode"])
            for wp in TRADE_WP:
                routs = [condition(s, dev, c, kt, kv, c_fly=c_fly, p_scale=d.wp / wp, kg=kg).rout
                         for c, kt, kv in _slow(s)]
                # switched capacitance against the design: MP gate + junction on each pump node, the bottom
                # plates of C1/C2 and of CG1/CG2 (both sides)
                dc = 2 * (dev["c_mp"] * (wp / d.wp - 1)
                          + bottom_plate_cap(d.unit_main, nfly) - bottom_plate_cap(d.unit_main, d.fly_units)
                          + bottom_plate_cap(d.unit_aux, aux) - bottom_plate_cap(d.unit_aux, d.aux_units))
                row = [str(nfly), str(aux), f"{wp:g}"] + [f"{r:.0f}" for r in routs] + [_si(cost(dc), "A")]
                rows.append(row)
    b.tables["trade"] = (["C_fly units", "CG units", "MP W (µm)"]
                         + [f"Rout {c}, {s.temps[kt]:g} °C, {s.vdds[kv]:g} V (Ω)" for c, kt, kv in _slow(s)]
                         + [f"Δ no-load current ({vmax:g} V)"], rows)
    i_bot = 2 * b["c_bot_fly"] * vmax * d.f_clk
    b.add("i_bot_fly", "no-load current of C1/C2's bottom plates", i_bot, "A", "2 · c_bot_fly · VDD · f",
          f"VDD {vmax:g} V (nominal extraction)")


def analyse_pex(s: State) -> None:
    """Section 11: the extracted wiring's share of the no-load current (pex_budget), per extraction read."""
    from blocks.cp2x import pex_budget
    d, b = s.design, s.book
    vmax = max(s.vdds)
    rows = []
    assumed = {"bottom plates": 2 * b["c_bot_fly"], "pump nodes": 2 * s.targets.c_wire_node,
               "boost nodes": 2 * (s.targets.c_wire_gate + b["c_bot_aux"]), "clock path": 0.0}
    totals = {}
    for style, path in s.pex.items():
        shares = pex_budget.budget(pex_budget.pair_caps(Path(path).read_text()), vmax, d.f_clk)
        for sh in shares:
            rows.append([style, sh.group, _si(sh.c_equiv, "F"), _si(assumed[sh.group], "F"), _si(sh.current, "A")])
        totals[style] = sum(sh.current for sh in shares)
        rows.append([style, "**all wiring**", _si(sum(sh.c_equiv for sh in shares), "F"),
                     _si(sum(assumed.values()), "F"), f"**{_si(totals[style], 'A')}**"])
    b.tables["pex"] = (["extraction", "nets", "C charged once a period", "hand's assumption (section 1)",
                        f"C·V·f at {vmax:g} V, {d.f_clk / 1e6:g} MHz"], rows)
    s.pex_totals = totals


RECORDS = REPO / "docs" / "cp2x" / "records"   # the published run (python -m blocks.publish)
REACHED_ROWS = ("rout", "idd_noload", "efficiency", "t_nonoverlap", "ripple")


def analyse_reached(s: State, records: Path = RECORDS) -> None:
    """Section 12: the rows the trade moves, as the published run measured them (schematic full form and
    post-layout short form), with that run's commit and date; nothing when the records are not there."""
    from blocks.cp2x import check
    cols = {"schematic": records / "bench_full.json", "post-layout": records / "post" / "bench_short.json"}
    if not all(p.is_file() for p in cols.values()):
        return
    import tempfile

    from joltkit.records import netlist_sha256
    with tempfile.TemporaryDirectory() as tmp:   # this design's schematic netlist, as the benches simulate it
        digest = netlist_sha256(circuit.export(circuit.SCH, Path(tmp)))
    if circuit.devices(s.design) != circuit.devices(DESIGN):
        digest = None                             # the page of another design than the drawn schematic
    table = check.load_spec()
    got = {}
    for view, p in cols.items():
        data = json.loads(p.read_text())
        if data.get("netlist_sha256") != digest:
            s.reached_other = (view, data.get("netlist_sha256"), digest)
            return
        rows = {r["id"]: r for r in check.evaluate(table, [check.derive(r, s.design) for r in data["records"]],
                                                   s.design)}
        got[view] = (data, rows)
    out = []
    for rid in REACHED_ROWS:
        row = table.row(rid)
        lo, hi = row.limits.get("min"), row.limits.get("max")
        lim = (f"{_si_row(lo, row.unit)} … {_si_row(hi, row.unit)}" if lo is not None and hi is not None
               else f"≤ {_si_row(hi, row.unit)}" if hi is not None else f"≥ {_si_row(lo, row.unit)}")
        cells = [rid, lim]
        for view in cols:
            r = got[view][1][rid]
            cells.append(f"{_si_row(r['worst'], row.unit)} ({'pass' if r['pass'] else 'FAIL'}; {r['where']})")
        out.append(cells)
    s.reached = {view: {"commit": d.get("commit"), "date": d.get("date"), "command": d.get("command"),
                        "netlist_sha256": d.get("netlist_sha256"), "decks": len(d["records"])}
                 for view, (d, _) in got.items()}
    s.book.tables["reached"] = (["row", "limit", "schematic, full form", "post-layout, short form (paired)"], out)


def _si_row(v: float, unit: str) -> str:
    if unit == "%":
        return f"{v:.2f} %"
    return _si(v, unit)


# ============================================================================ driver

def default_pex() -> dict[str, Path]:
    """The extractions `python -m blocks.cp2x` leaves in build/cp2x: the sign-off one (ngspice()) and the
    post-layout pairs' other styles, those that exist."""
    root = circuit.build_dir()
    cand = {"ngspice()": root / "joltkit_cp2x_pex.spice"}
    cand.update({f"ngspice({t})": root / "post" / f"pex_{t}" / "joltkit_cp2x_pex.spice" for t in ("lrhc", "hrhc")})
    return {k: v for k, v in cand.items() if v.is_file()}


def run(d: Design = DESIGN, t: Targets = TARGETS, workers: int | None = None, out: Path | None = REPORT,
        progress=print, command: str | None = None, pex: dict[str, Path] | None = None) -> State:
    t0 = time.monotonic()
    s = State(d, t, vdds=(d.vdd_min, d.vdd, d.vdd_max))
    s.pex = dict(pex or {})
    for style, path in s.pex.items():
        if not Path(path).is_file():
            raise FileNotFoundError(f"extraction {style}: {path} is missing")
    s.run = provenance.stamp(command or provenance.command("blocks.cp2x.hand"))
    vout_nom = t.vout_target
    topo = [ex.plain_doubler_job(d, dt, il) for dt in (True, False) for il in (d.i_load, 0.0)]
    topo += [ex.block_job(d, il) for il in (d.i_load, 0.0)]
    jobs = [ex.mim_job(sizes2=[(d.fly2_w, d.fly2_l)] if d.fly_stacked else [])]
    jobs += [ex.switch_job(c, d, d.vdd, vout_nom) for c in CORNERS] + topo
    r1 = ex.run_jobs(jobs, workers=workers, progress=progress)
    s.topology = {j.name: r1[j.name].values for j in topo}
    s.switch = {c: r1[f"switch_{c}"].values for c in CORNERS}
    dev = analyse_devices(s, s.switch, r1["mim"].values)
    r2 = ex.run_jobs([ex.clock_job(c, d, dev["loads"], s.vdds) for c in CORNERS], workers=workers,
                     progress=progress)
    s.clock = {c: r2[f"clock_{c}"].values for c in CORNERS}
    analyse(s, dev)
    analyse_topology(s)
    analyse_area(s)
    analyse_slow(s, dev)
    analyse_trade(s, dev)
    analyse_pex(s)
    analyse_reached(s)
    s.seconds = time.monotonic() - t0
    if out is not None:
        from blocks.cp2x import report
        out = Path(out)
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(report.render(s), encoding="utf-8")
        progress(f"wrote {out}")
    return s


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m blocks.cp2x.hand", description=__doc__.splitlines()[0])
    ap.add_argument("--jobs", type=int, default=None, help="parallel ngspice runs (default: min(2, cores))")
    ap.add_argument("--out", type=Path, default=REPORT, help="report path (default docs/cp2x/hand_analysis.md)")
    ap.add_argument("--pex", action="append", default=None, metavar="STYLE=PATH",
                    help="an extraction for section 11 (repeatable); default: those python -m blocks.cp2x left "
                         "in build/cp2x (section 11 says when there is none)")
    args = ap.parse_args(argv)
    t0 = time.monotonic()
    if args.pex is None:
        pex = default_pex()
    else:
        pex = {}
        for item in args.pex:
            style, sep, path = item.partition("=")
            if not sep or not path:
                ap.error(f"--pex {item!r}: give STYLE=PATH")
            pex[style] = Path(path)
    run(workers=args.jobs, out=args.out, pex=pex,
        command=provenance.command("blocks.cp2x.hand", argv if argv is not None else sys.argv[1:]))
    print(f"done in {time.monotonic() - t0:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
