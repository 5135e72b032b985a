"""Run the LDO benches and write build/ldo/measured.json (read by blocks.ldo.check and blocks.ldo.page).

    .venv/bin/python -m blocks.ldo.benches [--full | --form short|full|loop|loop-ci] [--jobs N] [--only dc,loop,...]
        [--out FILE]

Every bench is a list of cases (bench, corner, temperature, VIN, options); all cases of a run go into one
pool of `--jobs` ngspice processes (progress: one line per finished case, with the count and elapsed time).
A case whose simulation fails is recorded as an *unresolved* figure of the rows it feeds, so the check fails
those rows rather than leaving them out.

Operating points. Every case but start-up takes its op from the state the block reaches by itself: first a
start run per point (corner, temperature, VIN, load) the cases need (decks.start: every node at 0 V, VIN
ramps up in 1 ms, the block settles for 0.4 s; VOUT must move less than START_SETTLED over the last 20 ms),
whose every node becomes the `.nodeset` of the cases at that point. Each case's op writes every node
(`wrnodev`), and a node beyond the rails (joltkit.sim.opstate.off_rails) or a VOUT more than OP_STATE_TOL from
the start state's flags the case's figures (op_problem): a failing measurement naming the case and the node.
A start that fails, sits beyond the rails or has not settled fails every case that needs it.

Benches (decks in decks.py; figures -> spec rows):
  dc       op at loads 0, 1 µA, 20 mA                      -> vout, iq, load_reg, line_reg, vin, iout, temp
  dropout  VOUT against VIN ramped 2.7 -> 1.7 V in 50 ms, an ideal 20 mA current sink switched in from the start
           state (20 mA resistor) -> dropout (VIN − VOUT where VOUT is 2 % below VOUT at 2.7 V held), dropout_ripple
           (VOUT's peak-to-peak less a straight line per 0.5 ms window, VIN 2.7 V down to VOUT + 200 mV: a limit
           cycle), ignd_dropout
  loop     Middlebrook loop gain at 1 µA, 100 µA, 2 mA and 20 mA, COUT's ESR 10 mΩ (and 100 mΩ: bench_conditions
           esr_max) -> pm, gm (gain margin); at 20 mA and VIN 2.1..2.6 V (near_dropout_vins) -> pm_near_dropout, gm
  psrr     AC on VIN, 10 Hz..1 MHz, at 1 µA and 20 mA      -> psrr (value at 1 kHz)
  step     load 1 µA -> 20 mA -> 1 µA and 0 -> 20 mA -> 0 (step_lows), 1 µs edges, VIN 2.7 and 5.5 V (step_vins),
           from the start state at the light load -> undershoot, release_overshoot
  line     VIN 2.7 -> 5.5 -> 2.7 V, 1 µs edges, 1 µA and 20 mA: overshoot, undershoot, settling (±1 %)
           (no spec row: reported on the page; line_reg is the DC figure)
  iqvin    ground current and VOUT against VIN ramped 5.5 -> 1 V in 2 ms at 0 and 20 mA -> iq (VIN 2.7..5.5), ignd_dropout
           (VIN 1.8..2.0)
  temp     one op per temperature -40..125 °C, 1 µA, 3.3 V -> vout_tc (tt), vout; VREF (the cell node fb)
  startup  VIN 0 -> VIN in 10 µs, 200 µs and 1 ms (spec.yaml bench_conditions.startup_ramps) at 0, 1 µA
           and 20 mA from all nodes at 0 V, run 1.2 ms past the ramp; the self-biased reference must start
           (pb below VIN by > 0.5 V, nb > 0.3 V at the end) -> startup_time (time to stay within 2 %: from
           t = 0 for the rows' 10 µs step, from the ramp's end for the slower ramps; a run not within 2 % at
           its end gives its whole length), startup_overshoot (0 A, every ramp)
  mc       mismatch Monte Carlo (tt_mm, 27 °C, 3.3 V, 1 µA), fixed seeds 1..N via ngspice.monte_carlo,
           split in chunks across the pool -> vout_mismatch (mean ± 3σ); vout gets each op value ± 3σ

Forms (corner = MOS corner of the combined library; ll/hh are its resistor corners with tt FETs: the
reference's ΔVBE/R ratio and the pnp saturation current follow them, so the full run includes them for the
DC, dropout and temperature benches):
  --full   tt ss ff sf fs × -40/27/125 °C; dc at VIN 2.7 and 5.5 V (and ll, hh), dropout (and ll, hh);
           loop at 1 µA, 100 µA, 2 mA and 20 mA × VIN 2.7/5.5 V (ESR 10 mΩ), and at the loop matrix's points
           (LOOP_MATRIX) the same at ESR 100 mΩ and the near-dropout cases; psrr at 1 µA and 20 mA × VIN
           2.7/5.5 V; line and iqvin at 1 µA (0 A) and 20 mA; load step from 0 and 1 µA at 2.7 and 5.5 V;
           start-up 0 → 2.7/5.5 V in 10 µs, 200 µs and 1 ms at 0, 1 µA and 20 mA; temp at tt, ll, hh; MC 200
           seeds. 726 cases, after 222 start runs. `--merge` completes an earlier full run bench by bench (the
           netlist hash must match).
  --form loop     the loop matrix: tt 27 °C, sf -40 °C, fs 125 °C, ss 125 °C, ff -40 °C × VIN 2.7/5.5 V × the
           four loads × ESR 10 and 100 mΩ, and the near-dropout cases there. 110 cases, after 70 start runs.
  --form loop-ci  the loop at the extremes (LOOP_CI): 11 cases, after 10 start runs.
  short    (default; tests/integration/test_ldo_short.py): tt 27 °C and the extremes SHORT_EXTREMES
           (reason in SHORT_REASON, from the full run's worst cases): dc and dropout at all three points,
           loop at each point (tt at 2.7 V and the four loads, the extremes at the VINs and loads of
           SHORT_LOOP_VIN), sf -40 °C 2.7 V 20 mA at ESR 100 mΩ and near dropout at 2.2 V, one case each of psrr
           (both loads), line, iqvin and temp at tt 27 °C, the load step there from 1 µA at 2.7 V and from 0 A at
           5.5 V, start-up there (10 µs to 5.5 V at 0 A and 200 µs to 2.7 V at 1 µA), MC 30 seeds. 35 cases,
           after 26 start runs.
"""
from __future__ import annotations

import argparse
import json
import math
import os
import re
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

import numpy as np

from blocks.ldo import check as C
from blocks.ldo import circuit
from blocks.ldo.benches import decks as D
from joltkit import provenance, records, tools
from joltkit.sim import ngspice as ng
from joltkit.sim import opstate
from joltkit.spec import table as spec_table

BENCHES = ("dc", "dropout", "loop", "psrr", "step", "line", "iqvin", "temp", "startup", "mc")
# Corners, temperatures, supplies, loads and frequencies of the cases: blocks/ldo/spec.yaml (decks.SPEC), its
# bench_conditions and the rows' `at`; spec_disagreements() holds these and the case lists against it.
SPEC = D.SPEC
TEMPS = SPEC.bench_condition("temp_sweep")          # °C: the temp bench's op points (vout_tc)
MOS = SPEC.bench_condition("corners")
RES_CORNERS = SPEC.bench_condition("rc_corners")    # combined-library sections: tt FETs, low / high resistors
FULL_TEMPS = SPEC.bench_condition("temperatures")
VINS = (D.VIN_MIN, D.VIN_MAX)                       # V: the vin row's ends
T_TYP = SPEC.row("temp").limits["typ"]           # °C: the typical point's temperature (27)
AC_LOADS = SPEC.row("pm").points("iout")            # A: the loop bench's loads (1 µA, 100 µA, 2 mA, 20 mA)
PSRR_LOADS = SPEC.row("psrr").points("iout")        # A: psrr, line and iqvin loads (the psrr row's 1 µA, 20 mA)
LOOP_ENDS = (min(AC_LOADS), max(AC_LOADS))          # A: the pm row's required loads (1 µA, 20 mA): the short form's
ESRS = (D.ESR, D.ESR_MAX)                           # Ω: the loop bench's ESRs (the rows' 10 mΩ and the largest)
NEAR_DROPOUT_VINS = SPEC.bench_condition("near_dropout_vins")   # V: loop cases between dropout and 2.7 V
NEAR_DROPOUT_IOUT = SPEC.row("pm_near_dropout").cond("iout")   # A: their load (20 mA)
STEP_LOWS = SPEC.bench_condition("step_lows")       # A: the load step's light loads (0, 1 µA)
STEP_VINS = SPEC.bench_condition("step_vins")       # V: the load step's VINs (2.7, 5.5)
DROP_MAX = SPEC.row("dropout").limits["max"]        # V: the dropout row's limit: the ripple is judged above VOUT + it
RIPPLE_WINDOW = SPEC.row("dropout_ripple").cond("window")   # s: the ripple's detrending window (0.5 ms)
PSRR_F = SPEC.row("psrr").cond("f")                 # Hz: the psrr row's frequency (1 kHz)
STARTUP_VINS = SPEC.row("startup_time").points("vin")
STARTUP_LOADS = SPEC.row("startup_time").points("iout")
STARTUP_RAMP = SPEC.row("startup_time").cond("ramp")  # s: the rows' VIN step (10 µs)
STARTUP_RAMPS = SPEC.bench_condition("startup_ramps")  # s: every VIN ramp of the start-up bench (the rows' and slower)
STARTUP_ALL_LOADS = SPEC.bench_condition("startup_loads")  # A: its loads (the rows' and the light load)
STARTUP_AFTER = 1.2e-3                              # s: each start-up run goes on this long after its ramp
MC_NODES = "op_nodes_s"                             # the Monte Carlo's op of seed N: every node in op_nodes_sN
IQ_VIN = SPEC.row("iq").points("vin")               # V: the iq row's VIN range on the iqvin ramp (2.7 .. 5.5)
IGND_VIN = SPEC.row("ignd_dropout").points("vin")   # V: the ignd_dropout row's VIN range (1.8 .. 2.0)
TC_CORNER = SPEC.row("vout_tc").cond("corner")      # the vout_tc row's corner (tt)
MC_CORNER = SPEC.row("vout_mismatch").cond("corner").removesuffix("_mm")  # tt (ngspice.monte_carlo adds _mm)
MC_TEMP, MC_VIN, MC_IOUT = (SPEC.row("vout_mismatch").cond(k) for k in ("temp", "vin", "iout"))
MC_SEEDS = {"short": 30, "full": 200}
FORMS = ("short", "full", "loop", "loop-ci")
# The loop matrix (`--form loop`; the full form's ESR-max and near-dropout loop cases run here too): tt 27 °C
# and the four (corner, temperature) ends where the loop moves most (sf/ff at -40 °C: the slowest and the
# fastest pass gate when cold; fs/ss at 125 °C: the weakest pass device and the largest leakage), each at VIN
# 2.7/5.5 V × the pm row's four loads × both ESRs, and the near-dropout cases at 20 mA.
LOOP_MATRIX = (("tt", T_TYP), ("sf", FULL_TEMPS[0]), ("fs", FULL_TEMPS[-1]), ("ss", FULL_TEMPS[-1]),
               ("ff", FULL_TEMPS[0]))
# The loop-only CI form (`--form loop-ci`): the loop at the extremes, 11 cases (sf and ff -40 °C at both VINs
# and the required loads, fs 125 °C at 2.7 V 20 mA, sf -40 °C 2.7 V 20 mA at the largest ESR, and one point
# near dropout).
LOOP_CI = ([("sf", FULL_TEMPS[0], v, il, D.ESR) for v in VINS for il in LOOP_ENDS]
           + [("ff", FULL_TEMPS[0], v, il, D.ESR) for v in VINS for il in LOOP_ENDS]
           + [("fs", FULL_TEMPS[-1], D.VIN_MIN, D.I_MAX, D.ESR), ("sf", FULL_TEMPS[0], D.VIN_MIN, D.I_MAX, D.ESR_MAX),
              ("sf", FULL_TEMPS[0], NEAR_DROPOUT_VINS[1], NEAR_DROPOUT_IOUT, D.ESR)])
MC_CHUNK = 10
# The short form's extreme corners (besides tt 27 °C) with the VIN of their loop cases, from the full run of
# 16 Dec 2026 17:47 UTC (371 cases, tt ss ff sf fs × -40/27/125 °C and ll hh; pnp-follower circuit of 210733e):
#   sf -40 °C: the worst phase margin (35.5° at 2.7 V 1 µA; every -40 °C 2.7 V 1 µA point is within 1.5° of it)
#              and at 20 mA (48.6° at 5.5 V), the lowest PSRR (42.0 dB at 2.7 V 20 mA);
#   fs 125 °C: the worst dropout (0.247 V), load-step undershoot (378 mV) and the lowest VOUT (−3σ);
#   ll 125 °C: the highest ground current (4.70 µA at 5.5 V 20 mA, resistor-low corner).
# Not covered here (named in the full table): release overshoot 170 mV at ss 125 °C, start-up overshoot 241 mV at
# sf 125 °C, and the non-physical op solutions at fs/tt/hh -40 °C (m and ns at 26..28 kV; flagged, unresolved).
SHORT_EXTREMES = (("sf", -40.0), ("fs", 125.0), ("ll", 125.0))
SHORT_LOOP_VIN = {("sf", -40.0): ((D.VIN_MIN, LOOP_ENDS), (D.VIN_MAX, (D.I_MAX,))),
                  ("fs", 125.0): ((D.VIN_MIN, (D.I_MAX,)),), ("ll", 125.0): ((D.VIN_MAX, (D.I_MAX,)),)}
SHORT_REASON = ("sf -40 °C: worst phase margin (1 µA and 20 mA) and PSRR of the full run; fs 125 °C: worst dropout, "
                "undershoot and lowest VOUT; ll 125 °C: highest ground current (4.70 µA at 5.5 V 20 mA)")

# a DC point from a settled transient: VOUT moves at most this much over the last 100 µs of its hold
DC_SETTLED = 1e-3
FALSE_OP = "op solution with VOUT near VIN (> 2.5 V): non-physical (internal nodes far outside the rails), not a measurement"


@dataclass(frozen=True)
class Case:
    """One simulation: bench, corner (MOS or resistor section), temperature, VIN and bench options."""

    bench: str
    corner: str
    temp: float
    vin: float
    opts: tuple = ()

    def __post_init__(self) -> None:
        if self.bench not in BENCHES:
            raise ValueError(f"bench {self.bench!r} not in {BENCHES}")
        if self.corner not in MOS + RES_CORNERS:
            raise ValueError(f"corner {self.corner!r} not in {MOS + RES_CORNERS}")
        if not -55.0 <= self.temp <= 150.0:
            raise ValueError(f"temp = {self.temp!r} °C outside -55 .. 150")
        if not 0.0 < self.vin <= 6.0:
            raise ValueError(f"vin = {self.vin!r} V outside (0, 6]")

    @property
    def o(self) -> dict:
        return dict(self.opts)

    @property
    def point(self) -> str:
        return f"{self.corner} {self.temp:g}C {self.vin:g}V"

    @property
    def label(self) -> str:
        extra = " ".join(f"{k}={_fmt_opt(v)}" for k, v in self.opts)
        return f"{self.bench} {self.point}" + (f" {extra}" if extra else "")

    @property
    def folder(self) -> str:
        return re.sub(r"[^A-Za-z0-9_.=-]+", "_", self.label.replace("-", "m"))


def _fmt_opt(v) -> str:
    return ng.si(v).replace(" ", "") if isinstance(v, float) else str(v)


def _c(bench, corner, temp, vin, **opts) -> Case:
    return Case(bench, corner, float(temp), float(vin), tuple(sorted(opts.items())))


def _loop(corner, temp, vin, iload, esr=D.ESR) -> Case:
    """A loop case; `esr` is an option only where it is not the rows' (the labels of the rows' cases stay)."""
    return _c("loop", corner, temp, vin, iload=iload, **({} if esr == D.ESR else {"esr": esr}))


def _esr(case: Case) -> float:
    return case.o.get("esr", D.ESR)


def near_dropout(case: Case) -> bool:
    """A loop case between the dropout point and the vin row's 2.7 V (judged by pm_near_dropout)."""
    return case.bench == "loop" and case.vin < D.VIN_MIN


# ----------------------------------------------------------------------------- case lists

def _loop_matrix(points) -> list[Case]:
    """The loop cases of the loop matrix at `points` ((corner, temperature) pairs): VIN 2.7/5.5 V × the pm
    row's four loads × both ESRs, and the near-dropout VINs at 20 mA (ESR of the rows)."""
    out = [_loop(c, t, v, il, esr) for c, t in points for esr in ESRS for v in VINS for il in AC_LOADS]
    return out + [_loop(c, t, v, NEAR_DROPOUT_IOUT) for c, t in points for v in NEAR_DROPOUT_VINS]


def cases(form: str = "short", only=BENCHES) -> list[Case]:
    """The cases of a form (FORMS: `short`, `full`, the loop matrix `loop`, the loop-only CI form `loop-ci`),
    restricted to the benches in `only`."""
    if form not in FORMS:
        raise ValueError(f"form {form!r} not in {FORMS}")
    if form == "loop":
        return [x for x in _loop_matrix(LOOP_MATRIX) if x.bench in only]
    if form == "loop-ci":
        return [x for x in (_loop(*p) for p in LOOP_CI) if x.bench in only]
    if form == "full":
        grid = [(c, t) for c in MOS for t in FULL_TEMPS]
        rgrid = grid + [(c, t) for c in RES_CORNERS for t in FULL_TEMPS]
    else:
        grid = [("tt", T_TYP)] + list(SHORT_EXTREMES)
        rgrid = grid
    out: list[Case] = []
    if form == "full":
        for c, t in rgrid:
            out += [_c("dc", c, t, v) for v in VINS]
            out.append(_c("dropout", c, t, D.VIN_MIN))
        for c, t in grid:
            out += [_loop(c, t, v, il) for il in AC_LOADS for v in VINS]
            for il in PSRR_LOADS:
                out += [_c("psrr", c, t, v, iload=il) for v in VINS]
                out.append(_c("line", c, t, D.LINE_VIN[0], iload=il))
                out.append(_c("iqvin", c, t, D.VIN_MAX, iload=il if il > D.I_LIGHT else 0.0))
            out += [_c("step", c, t, v, ilo=lo) for v in STEP_VINS for lo in STEP_LOWS]
            loads = sorted(set(STARTUP_LOADS) | set(STARTUP_ALL_LOADS))   # the rows' loads and the light one
            out += [_c("startup", c, t, v, iload=il, ramp=r) for v in STARTUP_VINS for r in STARTUP_RAMPS
                    for il in loads]
        # the largest ESR and the near-dropout VINs at the loop matrix's points (its 10 mΩ cases are above)
        out += [x for x in _loop_matrix(LOOP_MATRIX) if _esr(x) != D.ESR or near_dropout(x)]
        temps_corners = (TC_CORNER,) + RES_CORNERS
    else:
        # CI budget (≤ 5 min on 2 cores): DC and dropout at all three points, the loop at each extreme's
        # worse VIN and the required loads (tt 27 °C at all four: each is one start run and one AC case),
        # one case at the largest ESR and one near dropout (sf -40 °C, the worst margin), one case of every
        # other bench at tt 27 °C, the load step from 1 µA at 2.7 V and from 0 A at 5.5 V
        for c, t in grid:
            out += [_c("dc", c, t, v) for v in VINS]
            out.append(_c("dropout", c, t, D.VIN_MIN))
        out += [_loop("tt", T_TYP, D.VIN_MIN, il) for il in AC_LOADS]
        out += [_c("psrr", "tt", T_TYP, D.VIN_MIN, iload=il) for il in PSRR_LOADS]
        for c, t in SHORT_EXTREMES:
            for v, loads in SHORT_LOOP_VIN.get((c, t), ((D.VIN_MIN, LOOP_ENDS),)):
                out += [_loop(c, t, v, il) for il in loads]
        out.append(_loop("sf", FULL_TEMPS[0], D.VIN_MIN, D.I_MAX, D.ESR_MAX))
        out.append(_loop("sf", FULL_TEMPS[0], NEAR_DROPOUT_VINS[1], NEAR_DROPOUT_IOUT))
        out.append(_c("step", "tt", T_TYP, D.STEP_VIN, ilo=D.STEP_LOADS[0]))
        out.append(_c("step", "tt", T_TYP, STEP_VINS[-1], ilo=STEP_LOWS[0]))
        out.append(_c("line", "tt", T_TYP, D.LINE_VIN[0], iload=D.I_MAX))
        out.append(_c("iqvin", "tt", T_TYP, D.VIN_MAX, iload=D.I_MAX))
        out.append(_c("startup", "tt", T_TYP, STARTUP_VINS[-1], iload=0.0, ramp=STARTUP_RAMP))
        # a 200 µs ramp at light load: VOUT was 1.985-2.395 V 1.35 ms after it at 740b474 (overshoot decaying)
        out.append(_c("startup", "tt", T_TYP, STARTUP_VINS[0], iload=D.I_LIGHT, ramp=STARTUP_RAMPS[1]))
        temps_corners = (TC_CORNER,)
    out += [_c("temp", c, T_TYP, D.TC_VIN) for c in temps_corners]
    n = MC_SEEDS[form]
    for first in range(1, n + 1, MC_CHUNK):
        out.append(_c("mc", MC_CORNER, MC_TEMP, MC_VIN, seeds=f"{first}-{min(n, first + MC_CHUNK - 1)}"))
    return [x for x in out if x.bench in only]


# ----------------------------------------------------------------------------- held against the spec

def spec_disagreements(spec: "spec_table.SpecTable | None" = None) -> list[str]:
    """Every number and name the LDO's benches, checker and hand analysis run with that spec.yaml (`spec`,
    default blocks/ldo/spec.yaml) does not give, as "NAME = CODE but spec.yaml WHERE = SPEC" strings (empty
    when all agree): the decks' and benches' constants and function defaults, the corners, temperatures,
    supplies, loads, ramps and frequency the full and short case lists run, the checker's 2 % criteria, and
    the hand analysis's copies of the specification's figures. Read at call time, so a changed constant is named."""
    import inspect

    from blocks.ldo import final, hand
    from joltkit.spec.conditions import compare

    t = spec if spec is not None else spec_table.load(C.SPEC)
    bc, row = t.bench_condition, t.row
    lim = lambda r, k: row(r).limits[k]                                     # noqa: E731
    pts = lambda r, k: row(r).points(k)                                        # noqa: E731
    at = lambda r, k: row(r).cond(k)                                           # noqa: E731
    dflt = lambda f, p: inspect.signature(f).parameters[p].default             # noqa: E731
    vin_ends = (lim("vin", "min"), lim("vin", "max"))
    hd = hand.Design()
    checks = [
        # what every deck shares
        ("decks.C_OUT", D.C_OUT, bc("cout"), "bench_conditions.cout"),
        ("decks.ESR", D.ESR, bc("esr"), "bench_conditions.esr"),
        ("decks.ESR_MAX", D.ESR_MAX, bc("esr_max"), "bench_conditions.esr_max"),
        ("ESRS", ESRS, (bc("esr"), bc("esr_max")), "(bench_conditions.esr, esr_max)"),
        ("decks.VOUT_NOM", D.VOUT_NOM, lim("vout", "typ"), "vout.typ"),
        ("(decks.VIN_MIN, decks.VIN_MAX)", (D.VIN_MIN, D.VIN_MAX), vin_ends, "(vin.min, vin.max)"),
        ("decks.LOADS", tuple(D.LOADS.values()), (0.0, min(pts("pm", "iout")), lim("iout", "max")),
         "(0, min of pm.at.iout, iout.max)"),
        ("decks.I_LIGHT", D.I_LIGHT, min(pts("pm", "iout")), "min of pm.at.iout"),
        ("decks.I_MAX", D.I_MAX, lim("iout", "max"), "iout.max"),
        # the step, line, dropout and temperature decks
        ("decks.EDGE", D.EDGE, at("undershoot", "edge"), "undershoot.at.edge"),
        ("decks.EDGE", D.EDGE, at("release_overshoot", "edge"), "release_overshoot.at.edge"),
        ("decks.STEP_LOADS", D.STEP_LOADS, pts("undershoot", "iout"), "undershoot.at.iout"),
        ("decks.STEP_LOADS reversed", D.STEP_LOADS[::-1], pts("release_overshoot", "iout"),
         "release_overshoot.at.iout"),
        ("decks.STEP_VIN", D.STEP_VIN, at("undershoot", "vin"), "undershoot.at.vin"),
        ("decks.STEP_VIN", D.STEP_VIN, at("release_overshoot", "vin"), "release_overshoot.at.vin"),
        ("decks.DROP_IOUT", D.DROP_IOUT, at("dropout", "iout"), "dropout.at.iout"),
        ("decks.LINE_VIN", D.LINE_VIN, pts("line_reg", "vin"), "line_reg.at.vin"),
        ("decks.TC_IOUT", D.TC_IOUT, at("vout_tc", "iout"), "vout_tc.at.iout"),
        ("decks.TC_VIN", D.TC_VIN, at("vout_tc", "vin"), "vout_tc.at.vin"),
        ("decks.dropout(iload=)", dflt(D.dropout, "iload"), at("dropout", "iout"), "dropout.at.iout"),
        ("decks.dropout(vmax=)", dflt(D.dropout, "vmax"), lim("vin", "min"), "vin.min"),
        ("decks.load_step(i_lo=, i_hi=)", (dflt(D.load_step, "i_lo"), dflt(D.load_step, "i_hi")),
         pts("undershoot", "iout"), "undershoot.at.iout"),
        ("decks.load_step(edge=)", dflt(D.load_step, "edge"), at("undershoot", "edge"), "undershoot.at.edge"),
        ("decks.line_step(v_lo=, v_hi=)", (dflt(D.line_step, "v_lo"), dflt(D.line_step, "v_hi")),
         pts("line_reg", "vin"), "line_reg.at.vin"),
        ("decks.iq_vin(vmax=)", dflt(D.iq_vin, "vmax"), max(pts("iq", "vin")), "max of iq.at.vin"),
        ("decks.temp_op(iload=)", dflt(D.temp_op, "iload"), at("vout_tc", "iout"), "vout_tc.at.iout"),
        # the benches' grid and conditions
        ("MOS", MOS, bc("corners"), "bench_conditions.corners"),
        ("RES_CORNERS", RES_CORNERS, bc("rc_corners"), "bench_conditions.rc_corners"),
        ("FULL_TEMPS", FULL_TEMPS, bc("temperatures"), "bench_conditions.temperatures"),
        ("TEMPS", TEMPS, bc("temp_sweep"), "bench_conditions.temp_sweep"),
        ("VINS", VINS, vin_ends, "(vin.min, vin.max)"),
        ("T_TYP", T_TYP, lim("temp", "typ"), "temp.typ"),
        ("AC_LOADS", AC_LOADS, pts("pm", "iout"), "pm.at.iout"),
        ("AC_LOADS", AC_LOADS, pts("gm", "iout"), "gm.at.iout"),
        ("LOOP_ENDS", LOOP_ENDS, (min(pts("pm", "iout")), max(pts("pm", "iout"))), "(min, max) of pm.at.iout"),
        ("PSRR_LOADS", PSRR_LOADS, pts("psrr", "iout"), "psrr.at.iout"),
        ("NEAR_DROPOUT_VINS", NEAR_DROPOUT_VINS, bc("near_dropout_vins"), "bench_conditions.near_dropout_vins"),
        ("NEAR_DROPOUT_VINS", NEAR_DROPOUT_VINS, pts("pm_near_dropout", "vin"), "pm_near_dropout.at.vin"),
        ("NEAR_DROPOUT_IOUT", NEAR_DROPOUT_IOUT, at("pm_near_dropout", "iout"), "pm_near_dropout.at.iout"),
        ("NEAR_DROPOUT_IOUT", NEAR_DROPOUT_IOUT, lim("iout", "max"), "iout.max"),
        ("near_dropout_vins above the dropout limit and below vin.min",
         [v for v in bc("near_dropout_vins") if not lim("vout", "typ") + lim("dropout", "max") <= v < lim("vin", "min")],
         [], "(vout.typ + dropout.max .. vin.min)"),
        ("STEP_LOWS", STEP_LOWS, bc("step_lows"), "bench_conditions.step_lows"),
        ("STEP_VINS", STEP_VINS, bc("step_vins"), "bench_conditions.step_vins"),
        ("the rows' step light load missing from STEP_LOWS", {pts("undershoot", "iout")[0]} - set(STEP_LOWS), set(),
         "undershoot.at.iout"),
        ("the rows' step VIN missing from STEP_VINS", {at("undershoot", "vin")} - set(STEP_VINS), set(),
         "undershoot.at.vin"),
        ("STEP_VINS outside the vin row", [v for v in STEP_VINS if not vin_ends[0] <= v <= vin_ends[1]], [],
         "(vin.min, vin.max)"),
        ("DROP_MAX", DROP_MAX, lim("dropout", "max"), "dropout.max"),
        ("RIPPLE_WINDOW", RIPPLE_WINDOW, at("dropout_ripple", "window"), "dropout_ripple.at.window"),
        ("decks.DROP_IOUT", D.DROP_IOUT, at("dropout_ripple", "iout"), "dropout_ripple.at.iout"),
        ("decks.dropout(vmax=)", dflt(D.dropout, "vmax"), at("dropout_ripple", "vin"), "dropout_ripple.at.vin"),
        ("LOOP_MATRIX outside the grid", [p for p in LOOP_MATRIX if p[0] not in bc("corners")
                                          or p[1] not in bc("temperatures")], [],
         "bench_conditions.corners x temperatures"),
        ("PSRR_F", PSRR_F, at("psrr", "f"), "psrr.at.f"),
        ("STARTUP_VINS", STARTUP_VINS, pts("startup_time", "vin"), "startup_time.at.vin"),
        ("STARTUP_LOADS", STARTUP_LOADS, pts("startup_time", "iout"), "startup_time.at.iout"),
        ("STARTUP_RAMP", STARTUP_RAMP, at("startup_time", "ramp"), "startup_time.at.ramp"),
        ("IQ_VIN", IQ_VIN, pts("iq", "vin"), "iq.at.vin"),
        ("IGND_VIN", IGND_VIN, pts("ignd_dropout", "vin"), "ignd_dropout.at.vin"),
        ("TC_CORNER", TC_CORNER, at("vout_tc", "corner"), "vout_tc.at.corner"),
        ("(MC_CORNER + '_mm', MC_TEMP, MC_VIN, MC_IOUT)", (MC_CORNER + "_mm", MC_TEMP, MC_VIN, MC_IOUT),
         tuple(at("vout_mismatch", k) for k in ("corner", "temp", "vin", "iout")), "vout_mismatch.at"),
        # the spec's own grid against its rows
        ("bench_conditions.temperatures (ends)", (bc("temperatures")[0], bc("temperatures")[-1]),
         (lim("temp", "min"), lim("temp", "max")), "(temp.min, temp.max)"),
        ("bench_conditions.temp_sweep (ends)", (bc("temp_sweep")[0], bc("temp_sweep")[-1]),
         pts("vout_tc", "temp"), "vout_tc.at.temp"),
        # the checker's criteria (blocks/ldo/check.py)
        ("check.dropout_voltage(drop=)", dflt(C.dropout_voltage, "drop"), at("dropout", "band"), "dropout.at.band"),
        ("check.startup_figures(tol=)", dflt(C.startup_figures, "tol"), at("startup_time", "band"),
         "startup_time.at.band"),
        # the hand analysis's copies of the specification's figures (blocks/ldo/hand.py, final.py)
        ("hand.Design.vout", hd.vout, lim("vout", "typ"), "vout.typ"),
        ("(hand.Design.vin_min, vin_max)", (hd.vin_min, hd.vin_max), vin_ends, "(vin.min, vin.max)"),
        ("hand.Design.i_load_max", hd.i_load_max, lim("iout", "max"), "iout.max"),
        ("hand.Design.i_load_min_pm", hd.i_load_min_pm, min(pts("pm", "iout")), "min of pm.at.iout"),
        ("hand.Design.dropout", hd.dropout, lim("dropout", "max"), "dropout.max"),
        ("(hand.Design.t_min, t_max)", (hd.t_min, hd.t_max), (lim("temp", "min"), lim("temp", "max")),
         "(temp.min, temp.max)"),
        ("hand.Design.temps", hd.temps, bc("temp_sweep"), "bench_conditions.temp_sweep"),
        ("hand.Design.corner_temps", hd.corner_temps, bc("temperatures"), "bench_conditions.temperatures"),
        ("hand.Design.corners", hd.corners, bc("corners"), "bench_conditions.corners"),
        ("hand.Design.c_out", hd.c_out, bc("cout"), "bench_conditions.cout"),
        ("hand.Design.esr", hd.esr, bc("esr"), "bench_conditions.esr"),
        ("hand.Design.pm_min", hd.pm_min, lim("pm", "min"), "pm.min"),
        ("hand.Design.pm_loads (ends)", (hd.pm_loads[0], hd.pm_loads[-1]), (min(pts("pm", "iout")),
                                                                              max(pts("pm", "iout"))),
         "(min, max) of pm.at.iout"),
        ("hand.Design.t_edge", hd.t_edge, at("undershoot", "edge"), "undershoot.at.edge"),
        ("final.IQ_LIMIT", final.IQ_LIMIT, lim("iq", "max"), "iq.max"),
        ("final.PM_FLOOR", final.PM_FLOOR, lim("pm", "min"), "pm.min"),
        ("final.PSRR_LIMIT", final.PSRR_LIMIT, lim("psrr", "min"), "psrr.min"),
    ]
    # what the case lists run (a case list that cannot be built is itself a disagreement)
    try:
        full, short, lm, lci = cases("full"), cases("short"), cases("loop"), cases("loop-ci")
    except ValueError as err:
        return compare(checks) + [f"cases(): {err}"]
    reg = lambda cs: [c for c in cs if c.bench == "loop" and not near_dropout(c)]   # noqa: E731
    nd = lambda cs: [c for c in cs if near_dropout(c)]                             # noqa: E731
    esr_set = {bc("esr"), bc("esr_max")}
    of = lambda cs, bench, f: {f(c) for c in cs if c.bench == bench}         # noqa: E731
    fast = [c for c in full if c.bench == "startup" and c.o["ramp"] <= STARTUP_RAMP]
    checks += [
        ("corners of cases('full')", {c.corner for c in full}, set(bc("corners")) | set(bc("rc_corners")),
         "bench_conditions.corners + rc_corners"),
        ("temperatures of cases('full') (but temp, mc)",
         {c.temp for c in full if c.bench not in ("temp", "mc")}, set(bc("temperatures")),
         "bench_conditions.temperatures"),
        ("dc VIN of cases('full')", of(full, "dc", lambda c: c.vin), set(vin_ends), "(vin.min, vin.max)"),
        ("dropout VIN of cases('full')", of(full, "dropout", lambda c: c.vin), {lim("vin", "min")}, "vin.min"),
        ("loop loads of cases('full')", {c.o["iload"] for c in reg(full)}, set(pts("pm", "iout")),
         "pm.at.iout"),
        ("loop (corner, temp, VIN, load) of cases('full') at the rows' ESR",
         {(c.corner, c.temp, c.vin, c.o["iload"]) for c in reg(full) if _esr(c) == bc("esr")},
         {(m, t, v, i) for m in bc("corners") for t in bc("temperatures") for v in pts("pm", "vin")
          for i in pts("pm", "iout")}, "bench_conditions.corners x temperatures x pm.at.vin x pm.at.iout"),
        ("loop VIN of cases('full')", {c.vin for c in reg(full)}, set(pts("pm", "vin")), "pm.at.vin"),
        ("loop ESRs of cases('full')", {_esr(c) for c in full if c.bench == "loop"}, esr_set,
         "(bench_conditions.esr, esr_max)"),
        ("near-dropout (VIN, load) of cases('full')", {(c.vin, c.o["iload"]) for c in nd(full)},
         {(v, at("pm_near_dropout", "iout")) for v in bc("near_dropout_vins")},
         "bench_conditions.near_dropout_vins x pm_near_dropout.at.iout"),
        ("loop (VIN, load, ESR) of cases('loop')", {(c.vin, c.o["iload"], _esr(c)) for c in reg(lm)},
         {(v, i, e) for v in pts("pm", "vin") for i in pts("pm", "iout") for e in esr_set},
         "pm.at.vin x pm.at.iout x (bench_conditions.esr, esr_max)"),
        ("near-dropout (VIN, load) of cases('loop')", {(c.vin, c.o["iload"]) for c in nd(lm)},
         {(v, at("pm_near_dropout", "iout")) for v in bc("near_dropout_vins")},
         "bench_conditions.near_dropout_vins x pm_near_dropout.at.iout"),
        ("benches of cases('loop') and cases('loop-ci')", {c.bench for c in lm + lci}, {"loop"}, "stb_loop"),
        ("(corner, temp) of cases('loop') and cases('loop-ci') outside the grid",
         {(c.corner, c.temp) for c in lm + lci} - {(m, t) for m in bc("corners") for t in bc("temperatures")},
         set(), "bench_conditions.corners x temperatures"),
        ("loop (VIN, load, ESR) of cases('loop-ci') outside pm's", {(c.vin, c.o["iload"], _esr(c)) for c in reg(lci)}
         - {(v, i, e) for v in pts("pm", "vin") for i in pts("pm", "iout") for e in esr_set}, set(),
         "pm.at.vin x pm.at.iout x (bench_conditions.esr, esr_max)"),
        ("near-dropout (VIN, load) of cases('loop-ci') and cases('short') outside pm_near_dropout's",
         {(c.vin, c.o["iload"], _esr(c)) for c in nd(lci) + nd(short)}
         - {(v, at("pm_near_dropout", "iout"), at("pm_near_dropout", "esr")) for v in bc("near_dropout_vins")},
         set(), "bench_conditions.near_dropout_vins x pm_near_dropout.at.iout, esr"),
        ("psrr loads of cases('full')", of(full, "psrr", lambda c: c.o["iload"]), set(pts("psrr", "iout")),
         "psrr.at.iout"),
        ("psrr VIN of cases('full')", of(full, "psrr", lambda c: c.vin), set(pts("psrr", "vin")), "psrr.at.vin"),
        ("step (VIN, light load) of cases('full')", of(full, "step", lambda c: (c.vin, c.o["ilo"])),
         {(v, lo) for v in bc("step_vins") for lo in bc("step_lows")},
         "bench_conditions.step_vins x step_lows"),
        ("step (VIN, light load) of cases('short') outside the spec's", of(short, "step", lambda c: (c.vin, c.o["ilo"]))
         - {(v, lo) for v in bc("step_vins") for lo in bc("step_lows")}, set(),
         "bench_conditions.step_vins x step_lows"),
        ("line VIN of cases('full')", of(full, "line", lambda c: c.vin), {min(pts("line_reg", "vin"))},
         "min of line_reg.at.vin"),
        ("iqvin VIN of cases('full')", of(full, "iqvin", lambda c: c.vin), {max(pts("iq", "vin"))},
         "max of iq.at.vin"),
        ("startup (VIN, load) of the fast ramps of cases('full')", {(c.vin, c.o["iload"]) for c in fast},
         {(v, i) for v in pts("startup_time", "vin")
          for i in set(pts("startup_time", "iout")) | set(bc("startup_loads"))},
         "startup_time.at.vin x (startup_time.at.iout + bench_conditions.startup_loads)"),
        ("startup ramps of cases('full') (the fast ones)", {c.o["ramp"] for c in fast},
         {at("startup_time", "ramp")}, "startup_time.at.ramp"),
        ("startup ramps of cases('full')", {c.o["ramp"] for c in full if c.bench == "startup"},
         set(bc("startup_ramps")), "bench_conditions.startup_ramps"),
        ("STARTUP_RAMPS", STARTUP_RAMPS, bc("startup_ramps"), "bench_conditions.startup_ramps"),
        ("STARTUP_ALL_LOADS", STARTUP_ALL_LOADS, bc("startup_loads"), "bench_conditions.startup_loads"),
        ("the rows' start-up ramp missing from bench_conditions.startup_ramps",
         {at("startup_time", "ramp")} - set(bc("startup_ramps")), set(), "startup_time.at.ramp"),
        ("temp VIN of cases('full')", of(full, "temp", lambda c: c.vin), {at("vout_tc", "vin")}, "vout_tc.at.vin"),
        ("vout_tc's corner missing from the temp cases of cases('full')",
         {at("vout_tc", "corner")} - of(full, "temp", lambda c: c.corner), set(), "vout_tc.at.corner"),
        ("mc (corner_mm, temp, VIN) of cases('full')", of(full, "mc", lambda c: (c.corner + "_mm", c.temp, c.vin)),
         {tuple(at("vout_mismatch", k) for k in ("corner", "temp", "vin"))}, "vout_mismatch.at"),
        ("corners of cases('short') outside the spec's", {c.corner for c in short}
         - set(bc("corners")) - set(bc("rc_corners")), set(), "bench_conditions.corners + rc_corners"),
        ("temperatures of cases('short') outside the grid", {c.temp for c in short} - set(bc("temperatures")),
         set(), "bench_conditions.temperatures"),
        ("loop (VIN, load) of cases('short') outside pm's", {(c.vin, c.o["iload"]) for c in reg(short)}
         - {(v, i) for v in pts("pm", "vin") for i in pts("pm", "iout")}, set(), "pm.at.vin x pm.at.iout"),
        ("loop ESRs of cases('short') outside the spec's", {_esr(c) for c in short if c.bench == "loop"} - esr_set,
         set(), "(bench_conditions.esr, esr_max)"),
        ("dc VIN of cases('short')", of(short, "dc", lambda c: c.vin), set(vin_ends), "(vin.min, vin.max)"),
    ]
    return compare(checks)


# ----------------------------------------------------------------------------- running

def _template(case: Case, net: Path, probe: Path, state: Path | None) -> Callable:
    """The deck template of `case`; `state`: the `.nodeset` file of its start state (none for start-up)."""
    o = case.o
    b = case.bench
    if b != "startup" and state is None:
        raise ValueError(f"{case.label}: no start state to take the op from")
    if b == "dc":
        return D.dc(net, state)
    if b == "dropout":
        return D.dropout(net, state)
    if b == "loop":
        return D.loop(probe, state, o["iload"], esr=_esr(case))
    if b == "psrr":
        return D.psrr(net, state, o["iload"])
    if b == "step":
        return D.load_step(net, state, i_lo=o["ilo"])
    if b == "line":
        return D.line_step(net, state, o["iload"])
    if b == "iqvin":
        return D.iq_vin(net, state, o["iload"])
    if b == "temp":
        return D.temp_op(net, state)
    if b == "startup":
        return D.startup(net, o["ramp"], iload=o["iload"], t_stop=o["ramp"] + STARTUP_AFTER)
    raise ValueError(f"no template for bench {b!r}")


# ----------------------------------------------------------------------------- start states

@dataclass(frozen=True)
class StateKey:
    """A point whose start state a case takes its op from: corner, temperature, VIN and load."""

    corner: str
    temp: float
    vin: float
    iload: float

    @property
    def label(self) -> str:
        return f"{self.corner} {self.temp:g}C {self.vin:g}V {ng.si(self.iload, 'A') if self.iload else '0 A'}"

    @property
    def folder(self) -> str:
        return re.sub(r"[^A-Za-z0-9_.=-]+", "_", self.label.replace("-", "m").replace("µ", "u"))


def state_keys(case: Case) -> list[StateKey]:
    """The start states `case` needs: the corner, temperature, VIN and load of its op (one per temperature for
    the temp bench, the un-mismatched corner for the Monte Carlo); none for the start-up bench."""
    b, o, c, t, v = case.bench, case.o, case.corner, case.temp, case.vin
    if b == "startup":
        return []
    if b == "dc":
        return [StateKey(c, t, v, D.LOADS["1u"])]
    if b == "dropout":
        return [StateKey(c, t, v, D.DROP_IOUT)]
    if b == "step":
        return [StateKey(c, t, v, float(o["ilo"]))]   # at the step's light load (0 or 1 µA)
    if b == "temp":
        return [StateKey(c, float(x), v, D.TC_IOUT) for x in TEMPS]
    if b == "mc":
        return [StateKey(c, t, v, MC_IOUT)]
    return [StateKey(c, t, v, float(o["iload"]))]   # loop, psrr, line, iqvin: at their own load


# a start that fails its screen is run again with VIN ramped in this time (run_start)
START_RETRY_RAMP = 10e-3
# a start state is settled when VOUT moved at most this much over the start run's last D.START_WINDOW
START_SETTLED = 0.2e-3
# an op taken from a start state must land within this much of the state's VOUT (same point, same circuit)
OP_STATE_TOL = 2e-3


def start_problem(key: StateKey, move: float, s: dict | None) -> str | None:
    """Why a start run's end state is no state to take ops from, or None: a node beyond the rails (every node,
    opstate.off_rails; no node summary is a problem too), or VOUT moving more than START_SETTLED over the
    run's last D.START_WINDOW (a NaN move is not settled)."""
    why = opstate.off_rails(s, key.vin)
    if why:
        return f"start {key.label}: {why}"
    if not move <= START_SETTLED:
        return (f"start {key.label}: VOUT still moving {move * 1e3:.2f} mV in the last {D.START_WINDOW * 1e3:g} ms "
                f"of {D.START_SETTLE * 1e3:g} ms (not settled)")
    return None


def run_start(key: StateKey, net: Path, folder: Path, timeout: float = 1800) -> dict:
    """Run the start of `key` and check it: {"state": path of its `.nodeset` file, "vout": VOUT at the end,
    "op": summary of every node} or {"error": why} (simulation failed, a node beyond the rails, not settled).

    A start whose end state fails start_problem() is run once more (in folder/fine) with VIN ramped in
    START_RETRY_RAMP and its time step at most decks.START_STEP_FINE over the whole run: on the 1 ms ramp
    ngspice's transient can land on a non-physical solution of the kit's res_xhigh_po model or ring on its own
    time step. At sf 125 °C 2.7 V 20 mA a 2 ms step 1.09 ms after the ramp's end landed there (ns5 at 14.5 kV); at
    ff −40 °C 5.5 V 0 A (an inner node of RS5 at 55 kV), sf −40 °C 5.5 V 100 µA (an inner node of RZS at
    −5.9e11 V) and sf 125 °C 2.7 V 0 A (RS5, 6.1e11 V) the 1 ms ramp landed there even with the fine step, and the
    10 ms ramp settled at 1.8028, 1.7956 and 1.8052 V. The record keeps the first try's finding ("first_try");
    when the second run fails too, both are named."""
    first = _start_once(key, net, folder, timeout, D.START_STEP_MAX if key.vin >= D.VIN_MIN
                        else D.START_STEP_MAX_NEAR_DROPOUT)
    if "error" not in first or first.get("tool_failed"):
        first.pop("tool_failed", None)
        return first
    fine = _start_once(key, net, folder / "fine", timeout, D.START_STEP_FINE, START_RETRY_RAMP)
    fine.pop("tool_failed", None)
    if "error" in fine:
        return {**fine, "error": f"{first['error']}; again with VIN ramped in {START_RETRY_RAMP * 1e3:g} ms and "
                                 f"a time step of at most {D.START_STEP_FINE * 1e3:g} ms: {fine['error']}"}
    return {**fine, "first_try": first["error"]}


def _start_once(key: StateKey, net: Path, folder: Path, timeout: float, step: float,
                t_ramp: float = D.START_RAMP) -> dict:
    """One start run of `key`, VIN ramped in `t_ramp`, its time step at most `step` (see run_start)."""
    folder.mkdir(parents=True, exist_ok=True)
    mos = key.corner if key.corner in MOS else "tt"
    d = D.start(net, key.iload, t_ramp=t_ramp, step_max=step)(ng.Point(mos, key.temp, key.vin))
    deck = ng.write_deck(folder, d.body, mos, key.temp, d.supplies, d.control, d.measures,
                         title=f"start {key.label}")
    _lib_section(deck, key.corner)
    try:
        r = ng.run(deck, timeout, expect=("vout_end", "vout_prev"))
        nodes = opstate.read(folder / D.START_NODES)
    except (tools.ToolError, ValueError, OSError) as e:
        return {"error": f"start {key.label}: {_no_machine_path(str(e))[:200]}", "tool_failed": True}
    s = opstate.summary(nodes)
    out = {"vout": r.values["vout_end"], "move": abs(r.values["vout_end"] - r.values["vout_prev"]), "op": s,
           "seconds": r.seconds}
    why = start_problem(key, out["move"], s)
    if why:
        return {**out, "error": why}
    ns = folder / "start_state.ns"
    ns.write_text(f"* every node of the start of joltkit_ldo at {key.label}, settled ({D.START_SETTLE:g} s)\n"
                  + opstate.nodeset_text(nodes))
    return {**out, "state": str(ns)}


def _lib_section(deck: Path, corner: str) -> None:
    """Point the deck's `.lib ... tt` at a resistor-corner section (ll, hh) of the same library."""
    if corner in RES_CORNERS:
        text = deck.read_text()
        text, n = re.subn(r"^(\.lib \S+) tt$", rf"\1 {corner}", text, count=1, flags=re.M)
        if n != 1:
            raise ValueError(f"{deck}: no '.lib ... tt' line to switch to {corner}")
        deck.write_text(text)


def run_case(case: Case, net: Path, probe: Path, folder: Path, states: dict | None = None,
             timeout: float = 1800) -> dict:
    """Write and run one case from its start states (`states`: StateKey -> run_start() result); returns
    {"values": {...}, "folder": str, "op": summary of every node of its op (opstate.summary) with the start
    state's VOUT} (the temp bench: lists "op" per temperature; the Monte Carlo: "op" in each sample).
    Raises StateError when the op's node file is missing or garbled (the screen cannot run)."""
    folder.mkdir(parents=True, exist_ok=True)
    mos = case.corner if case.corner in MOS else "tt"
    keys = state_keys(case)
    st = [(states or {}).get(k) for k in keys]
    bad = [(k, s) for k, s in zip(keys, st) if not s or "state" not in s]
    if bad:
        k, s = bad[0]
        raise ValueError((s or {}).get("error") or f"start {k.label}: not run")

    def op_of(f: Path, s: dict) -> dict:
        return {**opstate.summary(opstate.read(f)), "state_vout": s["vout"]}

    if case.bench == "mc":
        lo, hi = (int(x) for x in case.o["seeds"].split("-"))
        body = D._head(net, case.vin, MC_IOUT, state=Path(st[0]["state"]))
        seeds = list(range(lo, hi + 1))
        vals = ng.monte_carlo(folder, body, {"vout": "v(vout)", "vfb": "v(x1.fb)", "iq": "i(VSSM)"},
                              seeds, analysis=f"op\nwrnodev {MC_NODES}$run", corner=mos, temp=case.temp,
                              timeout=timeout)
        for s, v in zip(seeds, vals):
            v["op"] = opstate.summary(opstate.read(folder / f"{MC_NODES}{s}"))
        return {"values": {}, "samples": vals, "folder": str(folder)}
    if case.bench == "temp":  # one op deck per temperature, each from its own start state
        values, ops, secs = {}, [], 0.0
        for i, (t, s) in enumerate(zip(TEMPS, st)):
            sub = folder / f"t{i}"
            d = D.temp_op(net, Path(s["state"]))(ng.Point(mos, t, case.vin))
            deck = ng.write_deck(sub, d.body, mos, t, d.supplies, d.control, d.measures, title=f"{case.label} {t:g}C")
            _lib_section(deck, case.corner)
            r = ng.run(deck, timeout, allow_failed=True, expect=list(d.measures))
            values.update({f"{k}_t{i}": x for k, x in r.values.items()})
            ops.append(op_of(sub / D.OP_NODES, s))
            secs += r.seconds
        return {"values": values, "folder": str(folder), "seconds": secs, "op": ops}
    d = _template(case, net, probe, Path(st[0]["state"]) if st else None)(ng.Point(mos, case.temp, case.vin))
    deck = ng.write_deck(folder, d.body, mos, case.temp, d.supplies, d.control, d.measures, title=case.label)
    _lib_section(deck, case.corner)
    r = ng.run(deck, timeout, allow_failed=True, expect=list(d.measures))
    out = {"values": r.values, "folder": str(folder), "seconds": r.seconds}
    if st:
        out["op"] = op_of(folder / D.OP_NODES, st[0])
    elif case.bench == "startup":   # every node at the run's end, for the same screen
        out["op"] = opstate.summary(opstate.read(folder / D.END_NODES))
    return out


def run_all(todo: list[Case], net: Path, probe: Path, root: Path, jobs: int | None,
            progress: Callable[[str], None] = print, log: Path | None = None,
            starts: dict | None = None) -> dict[Case, dict]:
    """Every case in one pool of `jobs` workers, after the start states they need (run_start, in the same
    pool); failures are returned as {"error": text}, a case whose start failed carries the start's error.
    Each finished case is appended to `log` (JSON lines) as it ends; `starts` (a dict) receives each start's
    result by its label."""
    results: dict[Case, dict] = {}
    lock = threading.Lock()
    t_start = time.monotonic()
    # first every start state the cases need (the block's own start at each point), then the cases
    keys = sorted({k for c in todo for k in state_keys(c)}, key=lambda k: k.label)
    states: dict[StateKey, dict] = {}

    def one_start(key: StateKey) -> None:
        t0 = time.monotonic()
        res = run_start(key, net, root / "start" / key.folder)
        with lock:
            states[key] = res
            progress(f"[start {len(states)}/{len(keys)}] {key.label} {'FAILED: ' + res['error'] if 'error' in res else 'settled'}"
                     f" {time.monotonic() - t0:.0f} s (elapsed {time.monotonic() - t_start:.0f} s)")

    if keys:
        with ThreadPoolExecutor(max_workers=jobs or ng.default_workers()) as pool:
            list(pool.map(one_start, keys))
    if starts is not None:
        starts.update({k.label: v for k, v in states.items()})
    # the benches most rows depend on first (a long full run stopped early still has them), transients last
    order = {"dc": 0, "dropout": 1, "mc": 2, "temp": 3, "loop": 4, "psrr": 5, "step": 6, "iqvin": 7,
             "line": 8, "startup": 9}
    todo = sorted(todo, key=lambda c: order[c.bench])

    def one(case: Case) -> None:
        t0 = time.monotonic()
        try:
            res = run_case(case, net, probe, root / case.bench / case.folder, states)
            status = "done"
        except (tools.ToolError, ValueError, OSError) as e:
            res, status = {"error": str(e)}, "FAILED"
        with lock:
            results[case] = res
            if log is not None:  # one line per finished case: an interrupted run can be collected
                with open(log, "a") as fh:
                    fh.write(json.dumps(_case_json(case, res), default=_json_default) + "\n")
            progress(f"[{len(results)}/{len(todo)}] {case.label} {status} {time.monotonic() - t0:.0f} s "
                     f"(elapsed {time.monotonic() - t_start:.0f} s)")

    with ThreadPoolExecutor(max_workers=jobs or ng.default_workers()) as pool:
        list(pool.map(one, todo))
    return results


# ----------------------------------------------------------------------------- figures

def _add(fig: dict, row: str, value: float, where: str, suspect: str | None = None) -> None:
    e = {"value": float(value), "where": where}
    if suspect:
        e["suspect"] = suspect
    fig.setdefault(row, []).append(e)


def _false_op(vout: float, vin: float) -> str | None:
    """A VOUT near VIN (above min(VIN − 0.1 V, 2.5 V)): the pass device fully on, not a regulating point."""
    return FALSE_OP if vout > min(vin - 0.1, 2.5) else None


def op_vout_problem(values: dict, vin: float) -> str | None:
    """Why a small-signal case's op VOUT (its `vout_op` measure) is no regulating point, or None: the measure
    missing or NaN (not measured: the case is unresolved, never read as 0 V and so as regulating), or a false
    op (_false_op)."""
    raw = values.get("vout_op")
    try:
        vo = float(raw)
    except (TypeError, ValueError):
        vo = math.nan
    if math.isnan(vo):
        how = "missing" if raw is None else f"{raw!r}: the measurement did not happen"
        return f"op VOUT not measured (measure vout_op {how}): the case's op is unknown, not a measurement"
    return _false_op(vo, vin)


def op_problem(op: dict | None, vin: float, state_tol: float = OP_STATE_TOL) -> str | None:
    """Why the op a case measured from is not the block's point, or None: a node beyond the rails (every node
    of the op, opstate.off_rails; a missing summary is a problem too), or a VOUT more than `state_tol` from
    its start state's (the op left the state the block reached by itself)."""
    why = opstate.off_rails(op, vin)
    if why:
        return why
    sv, v = op.get("state_vout"), op.get("vout")
    if sv is not None and (v is None or not abs(v - sv) <= state_tol):
        return (f"op VOUT {v if v is None else f'{v:.4f}'} V is more than {state_tol * 1e3:g} mV from its "
                f"start state's {sv:.4f} V: the op left the state the block reached by itself")
    return None


def dropout_state_tol(op: dict | None, lo_lim: float, hi_lim: float) -> float:
    """How far the dropout case's op may be from its start state: the start runs under the 20 mA resistor and
    the case switches to the 20 mA current sink, which moves VOUT only where the block regulates (within
    OP_STATE_TOL there: 0.3 mV measured); a start that does not regulate (VOUT outside the vout row's window,
    a block in dropout at 2.7 V) draws another current through the resistor than the sink, and VOUT moves with
    it, so only the rails screen that op (its dropout figure then fails by its own value)."""
    sv = (op or {}).get("state_vout")
    return OP_STATE_TOL if sv is None or lo_lim <= sv <= hi_lim else math.inf


ROWS_OF = {"dc": ("vout", "iq", "load_reg", "line_reg", "vin", "iout", "temp"),
           "dropout": ("dropout", "dropout_ripple", "ignd_dropout"), "loop": ("pm", "gm"), "psrr": ("psrr",),
           "step": ("undershoot", "release_overshoot"), "line": (), "iqvin": ("iq", "ignd_dropout"),
           "temp": ("vout_tc", "vout", "iq"), "startup": ("startup_time", "startup_overshoot"),
           "mc": ("vout_mismatch", "vout")}


def rows_of(case: "Case") -> tuple[str, ...]:
    """The spec rows a case feeds: a case that fails (to simulate, or in its post-processing) flags every one
    of them unresolved; a case's figures may go to no other row (figures() checks)."""
    if case.bench == "temp" and case.corner != TC_CORNER:
        return ("vout", "iq")  # vout_tc's condition is tt
    if case.bench == "startup":
        return ("startup_time", "startup_overshoot") if case.o["iload"] == 0.0 else ("startup_time",)
    if near_dropout(case):
        return ("pm_near_dropout", "gm")   # below the vin row's 2.7 V: its own margin row, not pm's
    return ROWS_OF[case.bench]


def _dat(res: dict, name: str) -> np.ndarray:
    return np.loadtxt(Path(res["folder"]) / name, ndmin=2)


def _case_figures(case: Case, res: dict, fig: dict, by_dc: dict, lo_lim: float, hi_lim: float) -> dict:
    """The figures of one finished case into `fig` (its rows only); returns the case's raw record."""
    v = res.get("values", {})
    b, p = case.bench, case.point
    rec: dict = {"bench": b, "corner": case.corner, "temp": case.temp, "vin": case.vin,
                 "opts": case.o, "folder": res["folder"]}
    if b == "dc":
        opp = op_problem(res.get("op"), case.vin)
        bad = {k: opp or _false_op(v[f"vout_{k}"], case.vin) for k in ("0", "1u", "20m")}
        for k in ("0", "20m"):  # these points are settled transients; a missing or NaN move is not settled
            dv = v.get(f"dv_{k}", math.nan)
            if not bad[k] and not dv <= DC_SETTLED:
                bad[k] = f"VOUT still moving {dv * 1e3:.2f} mV in the last 100 µs of the {k} A settle"
        for k, lab in (("0", "0 A"), ("1u", "1 µA"), ("20m", "20 mA")):
            il = D.LOADS[k]
            x = v[f"vout_{k}"]
            _add(fig, "vout", x, f"{p} {lab}", bad[k])
            _add(fig, "iq", v[f"iq_{k}"], f"{p} {lab}", bad[k])
            # the range rows hold a condition value only where VOUT regulates (within the vout limits)
            reg = None if lo_lim <= x <= hi_lim and not bad[k] else \
                f"VOUT {x:.4g} V outside {lo_lim:g}..{hi_lim:g} V: not in regulation"
            _add(fig, "vin", case.vin, f"{p} {lab}", reg)
            _add(fig, "iout", il, f"{p} {lab}", reg)
            _add(fig, "temp", case.temp, f"{p} {lab}", reg)
        _add(fig, "load_reg", abs(v["vout_1u"] - v["vout_20m"]), f"{p} 1 µA→20 mA", bad["1u"] or bad["20m"])
        by_dc[(case.corner, case.temp, case.vin)] = (v, bad)
        rec.update(v)
    elif b == "dropout":
        d = _dat(res, "dropout.dat")
        t_all, vin_t, vout_t = d[:, 0], d[:, 1], d[:, 3]
        # reference: VOUT regulated at the row's 20 mA (current sink) and VIN 2.7 V, held from the op at the same
        # corner and temperature (the end of the hold). The ramp must be quasi-static for this to be a DC figure:
        # `python -m blocks.ldo.variants --ramps` measures the figure against the ramp's time (decks.DROP_T_RAMP).
        # A falling ramp that pulled VOUT down (a line transient) would move the 2 % point up in VIN against this
        # reference: a larger dropout, not a flattered one.
        v_reg = float(vout_t[t_all <= D.DROP_HOLD][-1])
        ramp = t_all > D.DROP_HOLD
        o = np.argsort(vin_t[ramp], kind="stable")
        vin, vout, ignd = vin_t[ramp][o], vout_t[ramp][o], d[ramp, 5][o]
        v_ramp_ref = float(np.interp(D.DROP_REF_VIN, vin, vout))
        do = C.dropout_voltage(vin, vout, v_reg)
        # limit cycle: VOUT's ripple over the regulated part of the ramp (VIN down to VOUT + the dropout limit),
        # less a straight line over each RIPPLE_WINDOW (in time order)
        reg = ramp & (vin_t >= v_reg + DROP_MAX)
        rip, t_rip = C.ramp_ripple(t_all[reg], vout_t[reg], RIPPLE_WINDOW)
        vin_rip = float(np.interp(t_rip, t_all, vin_t))
        rec.update(dropout=do, vout_2p7=v_reg, vout_ref=v_reg, vout_ramp_2p5=v_ramp_ref, ripple=rip,
                   ripple_vin=vin_rip)
        where = f"{case.corner} {case.temp:g}C 20 mA sink (VOUT −2 % of VOUT at 2.7 V, {v_reg:.4f} V)"
        bad_op = op_problem(res.get("op"), case.vin, dropout_state_tol(res.get("op"), lo_lim, hi_lim))
        _add(fig, "dropout", do if not math.isnan(do) else math.nan, where,
             bad_op or (None if not math.isnan(do) else "VOUT never fell 2 % below VOUT(2.7 V) in 1.7..2.7 V, "
                                                        "or never regulated"))
        _add(fig, "dropout_ripple", rip, f"{case.corner} {case.temp:g}C 20 mA VIN 2.7 → {v_reg + DROP_MAX:.3f} V "
             f"(worst {ng.si(RIPPLE_WINDOW, 's')} window from VIN {vin_rip:.3f} V)", bad_op)
        sel = (vin >= IGND_VIN[0]) & (vin <= IGND_VIN[-1])
        _add(fig, "ignd_dropout", float(ignd[sel].max()), f"{case.corner} {case.temp:g}C 20 mA VIN 1.8–2.0 V",
             bad_op)
    elif b == "loop":
        d = _dat(res, "loop.dat")
        tl = d[:, 1] + 1j * d[:, 3]
        pm, fc, t0 = C.phase_margin(d[:, 0], tl)
        gm, f180, bound = C.gain_margin(d[:, 0], tl)
        lab = ng.si(case.o["iload"], "A") + ("" if _esr(case) == D.ESR else f", ESR {ng.si(_esr(case), 'Ω')}")
        rec.update(pm=pm, fc=fc, t0=t0, gm=gm, f180=f180, gm_bound=bound, esr=_esr(case))
        why = op_problem(res.get("op"), case.vin) or op_vout_problem(v, case.vin) or C.loop_gain_problem(tl)
        if near_dropout(case) and not why:   # below 2.7 V: the margin counts only where the block regulates
            vo = v.get("vout_op", math.nan)
            if not lo_lim <= vo <= hi_lim:
                why = f"VOUT {vo:.4g} V at its op outside {lo_lim:g}..{hi_lim:g} V: not in regulation"
        row = "pm_near_dropout" if near_dropout(case) else "pm"
        _add(fig, row, pm, f"{p} {lab} (fc {ng.si(fc, 'Hz')}, T0 {t0:.0f})",
             why or (None if not math.isnan(pm) else "no unity-gain crossing"))
        gm_where = (f"{p} {lab} (phase lag under 180° up to {ng.si(d[-1, 0], 'Hz')}: lower bound −20·log10|T| there)"
                    if bound else f"{p} {lab} (phase lag 180° at {ng.si(f180, 'Hz')})")
        _add(fig, "gm", gm, gm_where,
             why or (None if not math.isnan(gm) else
                     f"loop unstable or undecided (PM {pm:.1f}°, fc {ng.si(fc, 'Hz')}): no gain margin"))
    elif b == "psrr":
        d = _dat(res, "psrr.dat")
        f, h = d[:, 0], d[:, 1] + 1j * d[:, 3]
        ps = C.psrr_at(f, h, PSRR_F)
        rec.update(psrr_1k=ps, psrr_min=float(np.min(C.psrr_db(h))), vout_op=v.get("vout_op"))
        _add(fig, "psrr", ps, f"{p} {ng.si(case.o['iload'], 'A')} 1 kHz",
             op_problem(res.get("op"), case.vin) or op_vout_problem(v, case.vin))
    elif b == "step":
        d = _dat(res, "tran.dat")
        e = C.step_extremes(d[:, 0], d[:, 1], D.T_PRE, D.T_PRE + D.EDGE + D.T_HI)
        rec.update(e)
        bad_op = op_problem(res.get("op"), case.vin) or _false_op(float(d[0, 1]), case.vin)
        lo = ng.si(case.o["ilo"], "A") if case.o["ilo"] else "0 A"
        hi = ng.si(D.STEP_LOADS[1], "A")
        _add(fig, "undershoot", e["undershoot"], f"{p} {lo}→{hi}, 1 µs", bad_op)
        _add(fig, "release_overshoot", e["overshoot"], f"{p} {hi}→{lo}, 1 µs", bad_op)
    elif b == "line":
        d = _dat(res, "line.dat")
        rec.update(C.line_step_figures(d[:, 0], d[:, 3], D.T_PRE, D.T_PRE + D.EDGE + D.T_HI, D.EDGE))
        rec["op_problem"] = op_problem(res.get("op"), case.vin)   # no row: the page shows it beside the figures
    elif b == "iqvin":
        d = _dat(res, "iqv.dat")
        d = d[d[:, 0] > D.DROP_HOLD]
        o = np.argsort(d[:, 1], kind="stable")
        vin, vout, ignd = d[o, 1], d[o, 3], d[o, 5]
        lab = ng.si(case.o["iload"], "A")
        sel = (vin >= IQ_VIN[0] - 1e-9) & (vin <= IQ_VIN[-1] + 1e-9)
        i_max = int(np.argmax(np.where(sel, ignd, -np.inf)))
        rec.update(iq_max_reg=float(ignd[i_max]), vin_at_max=float(vin[i_max]))
        # a ramp that starts from a non-physical op (VOUT near VIN) stays on it: both rows unresolved
        bad_start = op_problem(res.get("op"), case.vin) or _false_op(float(vout[sel].max()), IQ_VIN[0])
        _add(fig, "iq", float(ignd[i_max]), f"{case.corner} {case.temp:g}C {lab} VIN {vin[i_max]:.2f} V (ramp)",
             bad_start)
        seld = (vin >= IGND_VIN[0] - 1e-9) & (vin <= IGND_VIN[-1] + 1e-9)
        _add(fig, "ignd_dropout", float(ignd[seld].max()), f"{case.corner} {case.temp:g}C {lab} VIN 1.8–2.0 V (ramp)",
             bad_start)
    elif b == "temp":
        vs = [v[f"vout_t{i}"] for i in range(len(TEMPS))]
        vf = [v[f"vfb_t{i}"] for i in range(len(TEMPS))]
        iq = [v[f"iq_t{i}"] for i in range(len(TEMPS))]
        ops = res.get("op")
        if not isinstance(ops, list) or len(ops) != len(TEMPS):
            ops = [None] * len(TEMPS)   # no op screen per temperature: every point flagged
        why = [op_problem(o, case.vin) or _false_op(x, D.TC_VIN) for o, x in zip(ops, vs)]
        rec.update(temps=list(TEMPS), vout=vs, vref=vf, iq=iq, op_problem=why)
        for t, x, q, w in zip(TEMPS, vs, iq, why):
            _add(fig, "vout", x, f"{case.corner} {t:g}C 3.3V 1 µA", w)
            _add(fig, "iq", q, f"{case.corner} {t:g}C 3.3V 1 µA", w)
        if case.corner == TC_CORNER:  # the row's condition
            ok = [x for x, w in zip(vs, why) if not w]
            bad_t = [f"{t:g}" for t, w in zip(TEMPS, why) if w]
            if ok:
                _add(fig, "vout_tc", C.box_tc(ok, TEMPS[0], TEMPS[-1]), "tt 3.3V 1 µA, -40..125 °C box"
                     + (f" over the valid points (op flagged at {', '.join(bad_t)} °C)" if bad_t else ""),
                     next((w for w in why if w), None))
    elif b == "startup":
        d = _dat(res, "start.dat")
        t, vin_w, vout, pb, nb = d[:, 0], d[:, 1], d[:, 3], d[:, 5], d[:, 7]
        ramp, il = case.o["ramp"], case.o["iload"]
        s = C.startup_figures(t, vout, pb, nb, case.vin, D.VOUT_NOM)
        rec.update(s)
        where = f"{p} 0→VIN in {ng.si(ramp, 's')}, {ng.si(il, 'A') if il else '0 A'}"
        # an end state beyond the rails is no measurement (the rows flag the case); a reference not yet running
        # at the run's end is a measured start-up longer than the run, a failing figure naming the case
        fail = opstate.off_rails(res.get("op"), case.vin)
        if not s["bias_started"]:
            where += (f" (the self-biased reference not running at the run's end, VOUT {s['vout_end']:.3f} V: "
                      "start-up longer than the run)")
        # the time counts from t = 0 for the rows' 10 µs step and from the ramp's end for the slower ramps
        # (VOUT must be in the band within the limit after VIN has arrived; 0 when it is there before the ramp
        # ends); a run whose VOUT is not within 2 % at its end (STARTUP_AFTER after the ramp) gives its whole
        # length, past the limit
        t0 = 0.0 if ramp <= STARTUP_RAMP else ramp
        settled = not math.isnan(s["t_settle"])
        rec["t_after_ramp"] = max(0.0, (s["t_settle"] if settled else float(t[-1])) - t0)   # 0: within 2 % before
        # landing (the page's start-up table): VOUT inside the vout row's window from some time after the
        # ramp's end to the end of the run; None when it is outside at the end
        land = C.settle_time(t, vout, (lo_lim + hi_lim) / 2, (hi_lim - lo_lim) / 2, t0=ramp)
        rec["t_land"] = None if math.isnan(land) else land
        rec["end_problem"] = opstate.off_rails(res.get("op"), case.vin)
        _add(fig, "startup_time", rec["t_after_ramp"],
             (where + (" (from the ramp's end)" if t0 else "")) if settled
             else where + f" (not within 2 % by {ng.si(t[-1], 's')})", fail)
        if il == 0.0:
            _add(fig, "startup_overshoot", s["overshoot"], where, fail)
    elif b == "mc":
        rec["samples"] = res["samples"]
    return rec


def _no_machine_path(text: str) -> str:
    """`text` with every absolute path that runs through a build/ folder shown from build/ on (the run's
    folder on this machine says nothing to a reader of a record or a page)."""
    return re.sub(r"(?<![\w.])/[^\s:;,()]*?/(build/)", r"\1", text)


def figures(results: dict[Case, dict], vout_limits: tuple[float, float]) -> tuple[dict, dict]:
    """(figures by spec row, raw per case) from the results of run_all."""
    fig: dict = {}
    raw: dict = {}
    lo_lim, hi_lim = vout_limits
    by_dc: dict = {}
    for case, res in sorted(results.items(), key=lambda kv: kv[0].label):
        if "error" in res:
            for row in rows_of(case):
                _add(fig, row, math.nan, case.label, f"simulation failed: {_no_machine_path(res['error'])[:200]}")
            raw[case.label] = {"error": res["error"]}
            continue
        own: dict = {}
        try:
            rec = _case_figures(case, res, own, by_dc, lo_lim, hi_lim)
        except (KeyError, OSError, ValueError, IndexError) as err:  # a measure or waveform missing
            for row in rows_of(case):
                _add(fig, row, math.nan, case.label,
                     f"post-processing failed: {type(err).__name__}: {_no_machine_path(str(err))[:160]}")
            raw[case.label] = {"error": f"post-processing: {err}"}
            continue
        stray = sorted(set(own) - set(rows_of(case)))
        if stray:
            raise AssertionError(f"{case.label}: figures for rows {stray} that rows_of() does not name")
        for row, entries in own.items():
            fig.setdefault(row, []).extend(entries)
        raw[case.label] = rec
    # line regulation from the dc pairs (same corner and temperature, VIN 2.7 and 5.5 V)
    for (c, t, vin), (v, bad) in by_dc.items():
        if vin == VINS[0] and (c, t, VINS[1]) in by_dc:
            vh, bh = by_dc[(c, t, VINS[1])]
            for k in ("0", "1u", "20m"):
                _add(fig, "line_reg", abs(vh[f"vout_{k}"] - v[f"vout_{k}"]), f"{c} {t:g}C {k} 2.7→5.5 V",
                     bad[k] or bh[k])
    # Monte Carlo: every chunk's samples together
    samples = [s for case, res in results.items() if case.bench == "mc" and "samples" in res
               for s in res["samples"]]
    if samples:
        vall = np.array([s["vout"] for s in samples])
        # every seed's op screened on every node (opstate.off_rails; a seed without its screen is left out)
        ok = np.array([not _false_op(x, MC_VIN) and not math.isnan(x) and not opstate.off_rails(s.get("op"), MC_VIN)
                       for x, s in zip(vall, samples)])
        vv = vall[ok]
        bad_n = int((~ok).sum())
        if vv.size >= 2:
            st = C.mc_stats(vv)
            raw["mc tt 27C 3.3V"] = {**st, "vout": vv.tolist(), "vref": [s["vfb"] for s, k in zip(samples, ok) if k],
                                     "n_nonphysical": bad_n, "n_total": int(vall.size)}
            where = (f"tt_mm 27C 3.3V 1 µA, {st['n']} seeds: mean {st['mean']:.4f} V, σ {ng.si(st['sigma'], 'V')}"
                     + (f" ({bad_n} of {vall.size} seeds left out: non-physical op)" if bad_n else ""))
            _add(fig, "vout_mismatch", st["lo3"], where + " (mean − 3σ)")
            _add(fig, "vout_mismatch", st["hi3"], where + " (mean + 3σ)")
            # the vout row's condition includes mismatch at 3σ: every corner op value ± 3σ
            for e in list(fig.get("vout", [])):
                if not e.get("suspect"):
                    for sgn, lab in ((1, "+"), (-1, "−")):
                        _add(fig, "vout", e["value"] + sgn * 3 * st["sigma"], e["where"] + f" {lab}3σ mismatch")
        if bad_n:
            _add(fig, "vout_mismatch", math.nan, f"tt_mm 27C 3.3V: {bad_n} of {vall.size} seeds",
                 FALSE_OP)
    return fig, raw


def _case_json(case: Case, res: dict) -> dict:
    return {"bench": case.bench, "corner": case.corner, "temp": case.temp, "vin": case.vin,
            "opts": [list(x) for x in case.opts], "result": res}


def _case_from_json(e: dict) -> tuple[Case, dict]:
    return Case(e["bench"], e["corner"], e["temp"], e["vin"], tuple(tuple(x) for x in e["opts"])), e["result"]


def run(form: str = "short", only=BENCHES, jobs: int | None = None, root: Path | None = None,
        design: "circuit.Design | None" = None, progress: Callable[[str], None] = print,
        merge: dict | None = None, todo: list[Case] | None = None, netlist: Path | None = None) -> dict:
    """Build the netlist (of `design`, default the circuit's), run the form's cases, return measured data.

    `merge`: a previous run's measured data whose cases are kept where this run has no case of the same
    label (to complete a long full run bench by bench); the figures are recomputed over all cases.
    `todo`: run these cases instead of the form's (the planted-fault tests run one or two).
    `netlist`: an LVS netlist of the block already written (a variant with devices the Design's fields do not
    draw, blocks.ldo.variants); `design` is then not used."""
    root = Path(root) if root else circuit.build_dir()
    root.mkdir(parents=True, exist_ok=True)
    if netlist is not None:
        lvs_net = Path(netlist)
    else:
        lvs_net = circuit.write(design, sch=root / f"{circuit.NAME}.sch", outdir=root)  # never the committed one
    net_hash = records.netlist_sha256(lvs_net)
    # simulate the kit's simulation form of the same netlist (mult= beside m=: per-unit mismatch)
    net = D.sim_netlist(lvs_net, root / "joltkit_ldo_sim.spice")
    probe = D.probe_netlist(net, root / "joltkit_ldo_probe.spice")
    if merge and merge.get("netlist_sha256") != net_hash:
        raise ValueError(f"--merge: the earlier run measured netlist {merge.get('netlist_sha256')}, the circuit "
                         f"on disk is {net_hash}: cases of two circuits cannot be merged")
    todo = list(todo) if todo is not None else cases(form, only)
    rev = _rev()  # at the start: the netlist above is this tree's circuit
    date = provenance.now()  # the run's date (UTC), named with its commit on every page that shows its figures
    t0 = time.monotonic()
    cpu0 = _child_cpu()
    progress(f"{form} form: {len(todo)} cases on {jobs or ng.default_workers()} jobs")
    log = root / "benches" / form / "cases.jsonl"
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text("")
    (log.parent / "run.json").write_text(json.dumps({"netlist_sha256": net_hash, "circuit_rev": rev,
                                                     "date": date, "form": form, "cases": len(todo)}))
    starts: dict = {}
    results = run_all(todo, net, probe, root / "benches" / form, jobs, progress, log, starts)
    cpu = _child_cpu() - cpu0
    seconds = time.monotonic() - t0
    if merge:
        for e in merge.get("cases", []):
            c, r = _case_from_json(e)
            results.setdefault(c, r)
        cpu += merge.get("cpu_seconds", 0.0)
        seconds += merge.get("seconds", 0.0)
        date += f" (with cases kept from the run of {merge.get('date') or 'a date not recorded'})"
    lim = C.row_limits("vout")
    fig, raw = figures(results, lim)
    progress(f"{len(results)} cases, {seconds:.0f} s wall, {cpu:.0f} s ngspice CPU "
             f"(≈ {cpu / 2:.0f} s on 2 idle cores)")
    return {"form": form, "netlist_sha256": net_hash, "circuit_rev": rev, "date": date,
            "benches": sorted({c.bench for c in results}), "seconds": seconds,
            "cpu_seconds": cpu,
            "cases": [_case_json(c, r) for c, r in sorted(results.items(), key=lambda kv: kv[0].label)],
            "short_extremes": [list(x) for x in SHORT_EXTREMES], "short_reason": SHORT_REASON,
            "starts": {k: {x: v[x] for x in ("vout", "move", "op", "error", "first_try") if x in v}
                       for k, v in starts.items()},
            "figures": fig, "raw": raw}


def refigure(data: dict) -> dict:
    """`data` (a measured.json) with figures and raw recomputed from its cases by this post-processing
    (the waveform files in the case folders must still exist)."""
    results = dict(_case_from_json(e) for e in data.get("cases", []))
    if not results or any("folder" in r and not Path(r["folder"]).is_dir() for r in results.values()):
        return data  # no cases, or their waveform folders are gone: keep the figures stored with the run
    fig, raw = figures(results, C.row_limits("vout"))
    return {**data, "figures": fig, "raw": raw}


def collect(log: Path, form: str) -> dict:
    """measured data from the finished cases of an interrupted run (its cases.jsonl); marked `partial`."""
    results = dict(_case_from_json(json.loads(ln)) for ln in Path(log).read_text().splitlines() if ln.strip())
    fig, raw = figures(results, C.row_limits("vout"))
    meta_file = Path(log).parent / "run.json"   # written when the run started
    meta = json.loads(meta_file.read_text()) if meta_file.is_file() else {}
    return {"form": form, "partial": f"{len(results)} of {len(cases(form))} cases of the form finished",
            "netlist_sha256": meta.get("netlist_sha256", "unknown"),
            "circuit_rev": meta.get("circuit_rev", "unknown"),
            **({"date": meta["date"]} if meta.get("date") else {}),  # the interrupted run's start, if recorded
            "benches": sorted({c.bench for c in results}), "seconds": math.nan,
            "cpu_seconds": math.nan, "short_extremes": [list(x) for x in SHORT_EXTREMES],
            "short_reason": SHORT_REASON,
            "cases": [_case_json(c, r) for c, r in sorted(results.items(), key=lambda kv: kv[0].label)],
            "figures": fig, "raw": raw}


def failed_cases(prev: dict, form_cases: list[Case]) -> tuple[list[Case], dict]:
    """(the cases of `form_cases` that failed or are missing in the earlier run `prev`, `prev` without them):
    what --rerun-failed runs again and what it keeps."""
    done = {}
    for e in prev.get("cases", []):
        c, r = _case_from_json(e)
        done[c] = r
    todo = [c for c in form_cases if c not in done or "error" in done[c]]
    redo = set(todo)
    kept = {**prev, "cases": [e for e in prev.get("cases", []) if _case_from_json(e)[0] not in redo]}
    return todo, kept


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="run the LDO benches")
    ap.add_argument("--full", action="store_true", help="the full corner run (default: the short form); "
                                                         "the same as --form full")
    ap.add_argument("--form", choices=FORMS, default=None,
                    help="the form to run: short (default), full, loop (the loop matrix), loop-ci (the loop at "
                         "the extremes)")
    ap.add_argument("--jobs", type=int, default=None, help=f"parallel ngspice runs (default {ng.default_workers()};"
                                                         f" this machine has {os.cpu_count()} cores)")
    ap.add_argument("--only", default=",".join(BENCHES))
    ap.add_argument("--out", type=Path, default=None)
    ap.add_argument("--collect", type=Path, default=None, metavar="CASES_JSONL",
                    help="no simulation: build the output from the cases.jsonl of an interrupted run")
    ap.add_argument("--merge", action="store_true",
                    help="keep the cases of the existing output file that this run does not repeat")
    ap.add_argument("--rerun-failed", action="store_true",
                    help="run again only the cases of the form that failed (or are missing) in the existing output "
                         "file, keeping its other cases (as --merge)")
    a = ap.parse_args(argv)
    only = tuple(x.strip() for x in a.only.split(",") if x.strip())
    bad = [x for x in only if x not in BENCHES]
    if bad:
        raise SystemExit(f"unknown bench(es) {bad}; allowed: {', '.join(BENCHES)}")
    if a.full and a.form not in (None, "full"):
        raise SystemExit(f"--full and --form {a.form} name two forms")
    form = "full" if a.full else (a.form or "short")
    path = a.out or circuit.build_dir() / "measured.json"
    if a.collect:
        out = collect(a.collect, form)
        path.write_text(json.dumps(out, indent=1, ensure_ascii=False, default=_json_default))
        print(f"wrote {path} from {len(out['cases'])} finished cases of {a.collect}")
        return 0
    if a.rerun_failed and not path.is_file():
        raise SystemExit(f"--rerun-failed: no {path} to take the cases from")
    prev = json.loads(path.read_text()) if (a.merge or a.rerun_failed) and path.is_file() else None
    if prev and prev.get("form") != form:
        raise SystemExit(f"--merge: {path} holds a {prev.get('form')} run, this is {form}")
    todo = None
    if a.rerun_failed:
        todo, prev = failed_cases(prev, cases(form, only))
        print(f"--rerun-failed: {len(todo)} case(s) to run again: {', '.join(c.label for c in todo) or 'none'}")
    out = run(form, only, a.jobs, merge=prev, todo=todo)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(out, indent=1, ensure_ascii=False, default=_json_default))
    print(f"wrote {path} ({out['seconds']:.0f} s)")
    return 0


def _rev() -> str:
    """Commit of the tree, marked when blocks/ldo/circuit.py differs from it (the netlist hash is exact)."""
    import subprocess
    top = Path(__file__).resolve().parents[3]
    try:
        rev = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                             cwd=top).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--", "blocks/ldo/circuit.py"],
                               capture_output=True, text=True, cwd=top).stdout.strip()
    except OSError:
        return "?"
    return rev + (" + uncommitted blocks/ldo/circuit.py" if dirty else "")


def _child_cpu() -> float:
    """CPU seconds (user + system) of the finished child processes (ngspice, xschem) of this process."""
    import resource
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def _json_default(x):
    if isinstance(x, (np.floating, np.integer)):
        return x.item()
    if isinstance(x, np.bool_):
        return bool(x)
    raise TypeError(f"not JSON serialisable: {type(x)}")


if __name__ == "__main__":
    raise SystemExit(main())
