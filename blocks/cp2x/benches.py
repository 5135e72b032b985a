"""Benches of joltkit_cp2x: ngspice decks from templates keyed by bench, corner, temperature, VDD and clock.

Every deck includes the block's netlist as exported (build/cp2x/joltkit_cp2x.spice, or the one given) and the
hd cells' SPICE from the kit, ramps VDD from 0 V in 100 ns with the clock running (so every bench starts
up from rest; no initial conditions are forced), and drives CLK with a 0/1 pulse scaled by VDD. Ideal
sources and loads live here only. Benches:

* ``startup_100u`` — 100 uA load from the start (a current sink that fades out below 0.2 V), 2 us:
  start-up time to 2 % of the final VOUT, then VOUT, ripple, supply current / efficiency, and the
  non-overlap spans over the last 0.5 us (a whole number of clock periods).
* ``noload`` — no load, 2 us: VOUT, supply current, and the charge through the four switches per
  cycle (shoot-through: with no load nothing should flow through them).
* ``load_step`` — 10 uA until 3.0 us (T_STEP; a deck run longer steps at its own t_stop), then 100 uA in
  10 ns, 1 us more: VOUT averaged over the 0.5 us before the step and the last 0.5 us (Rout), each window's
  two halves compared (steady state, check.DRIFT_MAX), and the settling time into a 1 % band.

Forms: ``full`` = corners tt ss ff sf fs x -40/27/125 C x VDD 1.71/1.89 V plus the typical point, at the
nominal 20 MHz; ``short`` = the typical point and the two extreme points chosen from the full run (SHORT,
with the reason), plus three single hot decks (SHORT_HOT: the no-load current and the efficiency peak at
125 °C). Both add ``startup_100u`` at the clock tolerance's ends on the extreme points, and at the CLK
duty's ends (45 and 55 %; the short form one end on each extreme point, the full form both on both).

    .venv/bin/python -m blocks.cp2x.benches --form short     # -> build/cp2x/spec.json, exit 1 on a failed row
    .venv/bin/python -m blocks.cp2x.benches --form full --jobs 2
"""
from __future__ import annotations

import argparse
import json
import math
import re
import sys
import time
from dataclasses import asdict, dataclass
from pathlib import Path
from typing import Callable, Mapping, Sequence

from blocks.cp2x import check, circuit
from blocks.cp2x.design import DESIGN, Design
from joltkit import provenance
from joltkit import records as records_mod
from joltkit.pdk import sky130
from joltkit.sim import jobs
from joltkit.sim import ngspice as ng
from joltkit.spec import table as spec_table

BENCHES = ("startup_100u", "noload", "load_step")
# Corners, temperatures, VDD, clock, loads, edges and bands: spec.yaml (bench_conditions and the rows' `at`;
# VDD, clock and load through design.DESIGN, the shared bench constants through check); spec_disagreements()
# holds them and the case lists against it.
SPEC = check.load_spec()
CORNERS = SPEC.bench_condition("corners")
TEMPS = SPEC.bench_condition("temperatures")
T_RAMP, T_STEP, I_LOW = check.T_RAMP, check.T_STEP, check.I_LOW  # VDD ramp; load_step: 10 -> 100 uA at T_STEP
DUTY, DUTY_MIN, DUTY_MAX = check.DUTY, check.DUTY_MIN, check.DUTY_MAX  # CLK high time / period
# startup_100u, noload. 2 us (was 1.5): with the 16 um switches (design.py) the schematic's slowest point
# (sf, -40 °C, 1.71 V, 18 MHz) still moved 8.8 mV between the last two windows at 1.5 us (VOUT 3.017 V at
# 1.0 us, 3.029 V at 1.2 us, 3.032 V at 1.4 us); the steady-state check (check.DRIFT_MAX) is unchanged.
T_STOP = 2.0e-6
WINDOW = SPEC.row("rout").cond("window")   # averaging window at the end (0.5 us: whole periods at 18, 20, 22 MHz)
# load_step: 1 us at 100 uA after the step (settling into 1 % takes up to about 0.3 us; the last WINDOW is
# the 100 uA window, drift-checked like the 10 uA window that ends at the step)
T_AFTER_STEP = SPEC.row("rout").cond("hold")
T_STOP_STEP = T_STEP + T_AFTER_STEP
T_EDGE_LOAD = SPEC.row("load_step_settle").cond("edge")   # 10 ns
CLK_EDGE = 100e-12
START_SETTLE = SPEC.row("startup").cond("band")           # start-up: within 2 % of the final VOUT
STEP_BAND = SPEC.row("load_step_settle").cond("band")     # load step: within 1 % of the final VOUT

# The short form: the typical point and the two extremes of the full run, with the reason for each
# (from build/cp2x/bench_full.json; docs/cp2x/datasheet.md lists every point).
SHORT: tuple[tuple[str, float, float, str], ...] = (
    ("tt", 27.0, DESIGN.vdd, "typical"),
    ("sf", -40.0, DESIGN.vdd_min, "low extreme of the full run: lowest VOUT at 100 uA, highest Rout, slowest "
                                  "start-up and load-step settling, longest non-overlap; run at 18 MHz and at 45 % "
                                  "duty as well"),
    ("fs", -40.0, DESIGN.vdd_max, "high extreme of the full run: highest VOUT at 100 uA and largest ripple (the two "
                                  "required rows nearest their limits on this side); run at 22 MHz and at 55 % duty "
                                  "as well"),
)


# Hot decks of the short form: one bench each, where the extracted netlist's rows peak at 125 °C (from
# the post-layout hot survey of commit ec4eaa7, every 125 °C corner at the VDD end that matters;
# docs/cp2x/README.md "Hot corners"). The cold extremes above do not cover them: the clock path's
# current and the efficiency move the other way with temperature.
SHORT_HOT: tuple[tuple[str, str, float, float, str], ...] = (
    ("noload", "ff", 125.0, DESIGN.vdd_max, "highest no-load supply current post-layout (37.1 µA; ss 36.2, fs 36.6, "
                                  "sf 36.3, tt 36.5 µA at 125 °C, 1.89 V): hot leakage on top of the fast "
                                  "corner's switching current"),
    ("noload", "ss", 125.0, DESIGN.vdd_max, "where the clock path conducts through most (slow edges, low thresholds): "
                                  "the old dlygate4sd3_1 window cells drew 2.2 µA each here and took the "
                                  "extracted netlist to 41.8 µA (now 36.2 µA)"),
    ("startup_100u", "ss", 125.0, DESIGN.vdd_min, "lowest efficiency at 125 °C post-layout (76.7 %; tt 77.5, sf 77.1, "
                                        "fs 77.6 %): weakest switches and drivers at the low supply"),
    ("load_step", "ss", 125.0, DESIGN.vdd_min, "highest Rout after extraction (above sf, -40 °C at every design "
                                     "point of the Rout / no-load trade, docs/cp2x/README.md): both switches "
                                     "weak when hot, and the wiring's resistance in series"),
)


@dataclass(frozen=True)
class Case:
    """One deck: a bench at a corner, temperature, VDD and clock frequency."""

    bench: str
    corner: str
    temp: float
    vdd: float
    f: float
    duty: float = DUTY  # CLK high time / period

    @property
    def _duty_text(self) -> str:
        return "" if abs(self.duty - DUTY) < 1e-9 else f" duty{self.duty * 100:g}%"

    @property
    def label(self) -> str:
        return f"{self.bench} {self.corner} {self.temp:g}C {self.vdd:g}V {self.f / 1e6:g}MHz{self._duty_text}"

    @property
    def folder(self) -> str:
        return self.label.replace(" ", "_").replace("-", "m").replace("%", "pct")

    @property
    def where(self) -> str:
        dt = "" if abs(self.duty - DUTY) < 1e-9 else f", duty {self.duty * 100:g} %"
        return f"{self.corner}, {self.temp:g} °C, VDD {self.vdd:g} V, {self.f / 1e6:g} MHz{dt} ({self.bench})"


# ----------------------------------------------------------------------------- points and forms

def full_points(d: Design = DESIGN) -> list[tuple[str, float, float]]:
    pts = [("tt", 27.0, d.vdd)]
    pts += [(c, t, v) for c in CORNERS for t in TEMPS for v in (d.vdd_min, d.vdd_max)]
    return pts


def short_points() -> list[tuple[str, float, float]]:
    return [(c, t, v) for c, t, v, _ in SHORT]


def duty_cases(form: str, d: Design = DESIGN) -> list[Case]:
    """startup_100u at the CLK duty's ends (DUTY_MIN, DUTY_MAX) at f_clk: the short form 45 % on the low
    extreme and 55 % on the high one (as the clock tolerance's ends; the pump is symmetric, so 45 % and
    55 % differ only in which flying capacitor gets the shorter phase), the full form both on both."""
    (c1, t1, v1, _), (c2, t2, v2, _) = SHORT[1], SHORT[2]
    if form == "short":
        return [Case("startup_100u", c1, t1, v1, d.f_clk, DUTY_MIN), Case("startup_100u", c2, t2, v2, d.f_clk, DUTY_MAX)]
    return [Case("startup_100u", c, t, v, d.f_clk, du) for c, t, v in ((c1, t1, v1), (c2, t2, v2))
            for du in (DUTY_MIN, DUTY_MAX)]


def cases(form: str, d: Design = DESIGN) -> list[Case]:
    """Every deck of a form: each bench at each point at f_clk, plus startup_100u at f_min on the low
    extreme and at f_max on the high extreme (the clock tolerance) and at the duty's ends (duty_cases);
    the short form adds SHORT_HOT."""
    if form not in ("short", "full"):
        raise ValueError(f"form {form!r}: allowed 'short' or 'full'")
    pts = short_points() if form == "short" else full_points(d)
    out = [Case(b, c, t, v, d.f_clk) for (c, t, v) in pts for b in BENCHES]
    (c1, t1, v1, _), (c2, t2, v2, _) = SHORT[1], SHORT[2]
    out += [Case("startup_100u", c1, t1, v1, d.f_min), Case("startup_100u", c2, t2, v2, d.f_max)]
    out += duty_cases(form, d)
    if form == "short":
        out += [Case(b, c, t, v, d.f_clk) for b, c, t, v, _ in SHORT_HOT]
    return out


def spec_disagreements(spec: "spec_table.SpecTable | None" = None) -> list[str]:
    """Every number and name the charge pump's benches, checker, design and hand analysis run with that
    spec.yaml (`spec`, default blocks/cp2x/spec.yaml) does not give, as "NAME = CODE but spec.yaml WHERE =
    SPEC" strings (empty when all agree): VDD, clock, duty and load of design.DESIGN, the benches' and the
    checker's constants, the corners, temperatures, VDD, clock frequencies and duties the full and short case
    lists run, and the hand analysis's copies of the limits. Read at call time, so a changed one is named."""
    from blocks.cp2x import design as design_mod
    from blocks.cp2x import hand
    from joltkit.spec.conditions import compare

    t = spec if spec is not None else check.load_spec()
    d = design_mod.DESIGN
    bc, row = t.bench_condition, t.row
    lim = lambda r, k: row(r).limits[k]                                     # noqa: E731
    ends = lambda r: (lim(r, "min"), lim(r, "max"))                            # noqa: E731
    pts = lambda r, k: row(r).points(k)                                        # noqa: E731
    at = lambda r, k: row(r).cond(k)                                           # noqa: E731
    duty = tuple(lim("duty", k) / 100 for k in ("min", "typ", "max"))
    tg = hand.TARGETS
    checks = [
        # VDD, clock and load (design.py)
        ("DESIGN.vdd", d.vdd, lim("vin", "typ"), "vin.typ"),
        ("(DESIGN.vdd_min, DESIGN.vdd_max)", (d.vdd_min, d.vdd_max), ends("vin"), "(vin.min, vin.max)"),
        ("DESIGN.f_clk", d.f_clk, lim("fclk", "typ"), "fclk.typ"),
        ("(DESIGN.f_min, DESIGN.f_max)", (d.f_min, d.f_max), ends("fclk"), "(fclk.min, fclk.max)"),
        ("DESIGN.i_load", d.i_load, at("vout_100u", "iout"), "vout_100u.at.iout"),
        ("DESIGN.i_load", d.i_load, max(pts("rout", "iout")), "max of rout.at.iout"),
        ("DESIGN.i_load", d.i_load, max(pts("load_step_settle", "iout")), "max of load_step_settle.at.iout"),
        # the checker's constants (check.py) and the benches' copies of them
        ("(check.DUTY_MIN, check.DUTY, check.DUTY_MAX)", (check.DUTY_MIN, check.DUTY, check.DUTY_MAX), duty,
         "(duty.min, duty.typ, duty.max) / 100"),
        ("(DUTY_MIN, DUTY, DUTY_MAX)", (DUTY_MIN, DUTY, DUTY_MAX), duty, "(duty.min, duty.typ, duty.max) / 100"),
        ("check.T_RAMP", check.T_RAMP, at("startup", "ramp"), "startup.at.ramp"),
        ("T_RAMP", T_RAMP, at("startup", "ramp"), "startup.at.ramp"),
        ("check.T_STEP", check.T_STEP, at("rout", "t_step"), "rout.at.t_step"),
        ("T_STEP", T_STEP, at("rout", "t_step"), "rout.at.t_step"),
        ("check.I_LOW", check.I_LOW, min(pts("rout", "iout")), "min of rout.at.iout"),
        ("I_LOW", I_LOW, min(pts("load_step_settle", "iout")), "min of load_step_settle.at.iout"),
        ("check.DRIFT_MAX", check.DRIFT_MAX, at("rout", "drift"), "rout.at.drift"),
        # the benches' constants
        ("CORNERS", CORNERS, bc("corners"), "bench_conditions.corners"),
        ("TEMPS", TEMPS, bc("temperatures"), "bench_conditions.temperatures"),
        ("WINDOW", WINDOW, at("rout", "window"), "rout.at.window"),
        ("T_AFTER_STEP", T_AFTER_STEP, at("rout", "hold"), "rout.at.hold"),
        ("T_EDGE_LOAD", T_EDGE_LOAD, at("load_step_settle", "edge"), "load_step_settle.at.edge"),
        ("START_SETTLE", START_SETTLE, at("startup", "band"), "startup.at.band"),
        ("STEP_BAND", STEP_BAND, at("load_step_settle", "band"), "load_step_settle.at.band"),
        # the hand analysis's copies (hand.TARGETS): the limits and bands it sizes for
        ("hand.TARGETS.ripple_limit", tg.ripple_limit, lim("ripple", "max"), "ripple.max"),
        ("hand.TARGETS.vout_target", tg.vout_target, lim("vout_100u", "typ"), "vout_100u.typ"),
        ("hand.TARGETS.vout_target x (1 -+ vout_tol)",
         (tg.vout_target * (1 - tg.vout_tol), tg.vout_target * (1 + tg.vout_tol)), ends("vout_100u"),
         "(vout_100u.min, vout_100u.max)"),
        ("hand.TARGETS.settle", tg.settle, at("startup", "band"), "startup.at.band"),
        ("hand.TARGETS.step_band", tg.step_band, at("load_step_settle", "band"), "load_step_settle.at.band"),
    ]
    # what the case lists run (a case list that cannot be built is itself a disagreement)
    try:
        full, short = cases("full", d), cases("short", d)
    except ValueError as err:
        return compare(checks) + [f"cases(): {err}"]
    # the corner grid: the noload decks (every point of the full form, at f_clk), but the typical point
    grid = [c for c in full if c.bench == "noload" and (c.corner, c.temp, c.vdd) != ("tt", 27.0, d.vdd)]
    f_ends = [c for c in full + short if abs(c.f - d.f_clk) > 1e-6 * d.f_clk]
    duty_ends = [c for c in short if abs(c.duty - DUTY) > 1e-9]
    checks += [
        ("corners of cases('full')", {c.corner for c in grid}, set(bc("corners")), "bench_conditions.corners"),
        ("temperatures of cases('full')", {c.temp for c in grid}, set(bc("temperatures")),
         "bench_conditions.temperatures"),
        ("VDD of cases('full')", {c.vdd for c in full}, set(pts("vin", "vdd")), "vin.at.vdd"),
        ("fCLK of cases('full')", {c.f for c in full}, set(pts("fclk", "fclk")), "fclk.at.fclk"),
        ("fCLK of the clock-tolerance cases", {c.f for c in f_ends}, set(pts("vout_100u", "fclk")),
         "vout_100u.at.fclk"),
        ("duty of cases('full')", {round(100 * c.duty, 9) for c in full},
         {lim("duty", k) for k in ("min", "typ", "max")}, "(duty.min, duty.typ, duty.max)"),
        ("(duty %, corner, temperature, VDD, fCLK) of the duty cases of cases('short')",
         [(round(100 * c.duty, 9), c.corner, c.temp, c.vdd, c.f) for c in duty_ends],
         [(du, co, at("duty", "temp"), v, at("duty", "fclk"))
          for du, co, v in zip(pts("duty", "duty"), pts("duty", "corner"), pts("duty", "vdd"))], "duty.at"),
        ("corners of cases('short') outside the spec's", {c.corner for c in short} - set(bc("corners")), set(),
         "bench_conditions.corners"),
        ("temperatures of cases('short') outside the grid", {c.temp for c in short} - set(bc("temperatures")),
         set(), "bench_conditions.temperatures"),
        ("VDD of cases('short') outside the vin row's", {c.vdd for c in short} - set(pts("vin", "vdd")), set(),
         "vin.at.vdd"),
    ]
    return compare(checks)


# ----------------------------------------------------------------------------- deck templates

def window_periods(f: float, window: float = WINDOW) -> tuple[int, float]:
    """Whole clock periods in `window` and their length (s)."""
    n = max(1, round(window * f))
    return n, n / f


def clock_edge_after(t: float, f: float) -> float:
    """First rising CLK edge at or after t (edges at T/2 + k T)."""
    period = 1.0 / f
    k = math.ceil((t - period / 2) / period - 1e-9)
    return period / 2 + k * period


def switch_vector(name: str, kind: str) -> str:
    return f"@m.xdut.x{name.lower()}.msky130_fd_pr__{kind}_g5v0d10v5[id]"


def switch_vectors(netlist: Path, d: Design = DESIGN) -> list[str]:
    """Drain-current vectors of the four switches MN1 MN2 MP1 MP2: by instance name in the schematic's
    netlist; in an extracted (flat) netlist, every 5 V finger as wide as a switch finger (the keepers
    MA1/MA2 are ten times narrower)."""
    text = Path(netlist).read_text() if Path(netlist).is_file() else ""
    if not text or re.search(r"^XMN1\s", text, re.M):  # (a deck written before its netlist: the schematic's)
        return [switch_vector(nm, kind) for nm, kind in circuit.SWITCHES.items()]
    w_min = min(d.wn / d.nfn, d.wp / d.nfp) * 0.99
    out = []
    for m in re.finditer(r"^(X\S+)\s.*?sky130_fd_pr__(nfet|pfet)_g5v0d10v5\s.*?\bw=([0-9.eE+-]+)", text, re.M):
        if float(m.group(3)) >= w_min:
            out.append(f"@m.xdut.{m.group(1).lower()}.msky130_fd_pr__{m.group(2)}_g5v0d10v5[id]")
    expect = d.nfn * 2 + d.nfp * 2
    if len(out) != expect:
        raise ValueError(f"{netlist}: found {len(out)} switch fingers, expected {expect}")
    return out


def _common(case: Case, netlist: Path, load: str | None) -> str:
    period = 1.0 / case.f
    lines = [f".include {sky130.paths()['hd_spice']}", f".include {Path(netlist).resolve()}",
             f"VDD VDD 0 PWL(0 0 {T_RAMP:g} {case.vdd:g})", "VSS VSS 0 0",
             # high for duty x period between the 50 % points of its 100 ps edges; rising edges at T/2 + k T
             f"VCLK CLKU 0 PULSE(0 1 {period / 2:g} {CLK_EDGE:g} {CLK_EDGE:g} {case.duty * period - CLK_EDGE:g} "
             f"{period:g})",
             "BCLK CLK 0 V=v(VDD)*v(CLKU)",
             f"XDUT VDD VOUT VSS CLK {circuit.NAME}"]
    if load:
        lines.append(f"BIL VOUT 0 I=({load})*min(1, max(v(VOUT), 0)/0.2)")
    return "\n".join(lines)


def _tran(t_stop: float) -> str:
    return f"option method=gear\ntran 0.5n {t_stop:g} 0 0.25n"


def step_time(t_stop: float = T_STOP) -> float:
    """load_step's step: T_STEP, or a longer deck's t_stop (a netlist that starts up slower gets as long
    at 10 uA as its other decks get to settle)."""
    return max(T_STEP, t_stop)


def deck_length(bench: str, t_stop: float = T_STOP) -> float:
    return step_time(t_stop) + T_AFTER_STEP if bench == "load_step" else t_stop


def deck(case: Case, netlist: Path, d: Design = DESIGN, t_stop: float = T_STOP) -> ng.Deck:
    """The deck of one case (module doc). Raw measures only; check.derive turns them into row values.
    (No `meas` result may be named like a node: `meas tran vout ...` would replace the VOUT vector.)"""
    period = 1.0 / case.f
    if case.bench == "startup_100u":
        n, win = window_periods(case.f)
        T_STOP = t_stop  # noqa: N806 (the deck's own end; steady state: the window's two halves agree)
        t0 = T_STOP - win
        tw = clock_edge_after(t0, case.f)
        half = tw + case.duty * period  # CLK's falling edge
        vh = case.vdd / 2
        ctl = [_tran(T_STOP),
               f"meas tran vavg avg v(VOUT) from={t0:g} to={T_STOP:g}",
               f"meas tran vprev avg v(VOUT) from={t0:g} to={t0 + (n // 2) / case.f:g}",
               f"meas tran vlast avg v(VOUT) from={t0 + (n // 2) / case.f:g} to={T_STOP:g}",
               f"meas tran vmax max v(VOUT) from={t0:g} to={T_STOP:g}",
               f"meas tran vmin min v(VOUT) from={t0:g} to={T_STOP:g}",
               f"meas tran idd avg i(VDD) from={t0:g} to={T_STOP:g}",
               f"let vthr = {1 - START_SETTLE:g}*vavg",
               f"meas tran tcross when v(VOUT)=$&vthr rise=1",
               f"meas tran gap1 trig v(xdut.ca) val={vh:g} td={tw:g} rise=1 targ v(xdut.cb) val={vh:g} td={tw:g} fall=1",
               f"meas tran gap2 trig v(xdut.cb) val={vh:g} td={half:g} rise=1 targ v(xdut.ca) val={vh:g} td={half:g} fall=1",
               f"meas tran mrg1 trig v(xdut.ka) val={vh:g} td={tw:g} fall=1 targ v(xdut.ca) val={vh:g} td={tw:g} rise=1",
               f"meas tran mrg2 trig v(xdut.cb) val={vh:g} td={tw:g} fall=1 targ v(xdut.kb) val={vh:g} td={tw:g} rise=1",
               f"meas tran mrg3 trig v(xdut.kb) val={vh:g} td={half:g} fall=1 targ v(xdut.cb) val={vh:g} td={half:g} rise=1",
               f"meas tran mrg4 trig v(xdut.ca) val={vh:g} td={half:g} fall=1 targ v(xdut.ka) val={vh:g} td={half:g} rise=1",
               # waveforms for the datasheet's plots (written beside the deck)
               "set wr_singlescale", "set wr_vecnames",
               "wrdata wave.txt v(VOUT) v(VDD) v(xdut.ca) v(xdut.cb) v(xdut.a) v(xdut.b)"]
        ms = {"vout": "vavg", "vprev": "vprev", "vlast": "vlast", "vmax": "vmax", "vmin": "vmin", "idd": "-idd",
              "tcross": "tcross",
              "gap1": "gap1", "gap2": "gap2", "mrg1": "mrg1", "mrg2": "mrg2", "mrg3": "mrg3", "mrg4": "mrg4"}
        return ng.Deck(_common(case, netlist, f"{d.i_load:g}"), "\n".join(ctl), ms)
    if case.bench == "noload":
        n, win = window_periods(case.f)
        T_STOP = t_stop  # noqa: N806
        t0 = T_STOP - win
        vecs = switch_vectors(netlist, d)
        ctl = [f"save all {' '.join(vecs)}", _tran(T_STOP),
               f"meas tran vavg avg v(VOUT) from={t0:g} to={T_STOP:g}",
               f"meas tran vprev avg v(VOUT) from={t0:g} to={t0 + (n // 2) / case.f:g}",
               f"meas tran vlast avg v(VOUT) from={t0 + (n // 2) / case.f:g} to={T_STOP:g}",
               f"meas tran idd avg i(VDD) from={t0:g} to={T_STOP:g}",
               "let isw = " + " + ".join(f"abs({v})" for v in vecs),
               f"meas tran qsw integ isw from={t0:g} to={T_STOP:g}"]
        ms = {"vout": "vavg", "vprev": "vprev", "vlast": "vlast", "idd": "-idd", "qsw": f"qsw/{n}"}
        return ng.Deck(_common(case, netlist, None), "\n".join(ctl), ms)
    if case.bench == "load_step":
        n, win = window_periods(case.f)
        t_step = step_time(t_stop)
        t_end = t_step + T_AFTER_STEP
        mid = (n // 2) / case.f
        load = f"{I_LOW:g} + {d.i_load - I_LOW:g}*min(1, max(time - {t_step:g}, 0)/{T_EDGE_LOAD:g})"
        ctl = [_tran(t_end),
               f"meas tran vlow avg v(VOUT) from={t_step - win:g} to={t_step:g}",
               f"meas tran vlow_prev avg v(VOUT) from={t_step - win:g} to={t_step - win + mid:g}",
               f"meas tran vlow_last avg v(VOUT) from={t_step - win + mid:g} to={t_step:g}",
               f"meas tran vhigh avg v(VOUT) from={t_end - win:g} to={t_end:g}",
               f"meas tran vhigh_prev avg v(VOUT) from={t_end - win:g} to={t_end - win + mid:g}",
               f"meas tran vhigh_last avg v(VOUT) from={t_end - win + mid:g} to={t_end:g}",
               f"meas tran vdip min v(VOUT) from={t_step:g} to={t_end:g}",
               f"let vband = (1 + {STEP_BAND:g})*vhigh",
               f"meas tran tband when v(VOUT)=$&vband fall=1 td={t_step:g}"]
        ms = {"vlow": "vlow", "vlow_prev": "vlow_prev", "vlow_last": "vlow_last", "vhigh": "vhigh",
              "vhigh_prev": "vhigh_prev", "vhigh_last": "vhigh_last", "vdip": "vdip", "tband": "tband"}
        return ng.Deck(_common(case, netlist, load), "\n".join(ctl), ms)
    raise ValueError(f"unknown bench {case.bench!r}; allowed: {', '.join(BENCHES)}")


# ----------------------------------------------------------------------------- running

def netlist_for(netlist: Path | Mapping[str, Path], corner: str) -> Path:
    """The netlist a case at `corner` simulates: `netlist` itself, or (post-layout: each corner on the
    extraction of its paired style, blocks.cp2x.postlayout) the mapping's entry, ValueError naming a corner
    it lacks."""
    if not isinstance(netlist, Mapping):
        return Path(netlist)
    if corner not in netlist:
        raise ValueError(f"no netlist for corner {corner!r} (given for {', '.join(sorted(netlist))})")
    return Path(netlist[corner])


def run_cases(all_cases: Sequence[Case], netlist: Path | Mapping[str, Path], build: Path, d: Design = DESIGN,
              workers: int | None = None, progress: Callable[[str], None] | None = print,
              t_stop: float = T_STOP) -> list[dict]:
    """Run every case in its own folder under `build`, in parallel; one record per case (case fields,
    raw measures, seconds), in order. A failed run raises after all have ended. `t_stop`: end of the
    startup_100u and noload decks (longer for a netlist that starts up slower, e.g. the extracted one).
    `netlist`: one netlist, or one per corner (netlist_for); a record of an extracted netlist names its
    Magic extraction style (`style`, read from the netlist)."""
    if not T_STOP <= t_stop <= 10e-6:
        raise ValueError(f"t_stop={t_stop!r} s: allowed {T_STOP:g} .. 1e-05 s")
    from joltkit.verify.magic import netlist_style
    build = Path(build)
    decks, nets = [], [netlist_for(netlist, c.corner) for c in all_cases]
    for c, net in zip(all_cases, nets):
        dk = deck(c, net, d, t_stop)
        decks.append(ng.write_deck(build / c.folder, dk.body, c.corner, c.temp, None, dk.control, dk.measures,
                                   title=c.label))

    def one(i: int) -> dict:
        c = all_cases[i]
        length = deck_length(c.bench, t_stop)
        res = ng.run(decks[i], timeout=900 * length / T_STOP * 2, allow_failed=True)  # (a loaded machine: room)
        rec = {**asdict(c), "measures": res.values, "seconds": res.seconds, "deck": str(decks[i]),
               "failed": list(res.failed), "t_stop": t_stop}
        style = netlist_style(nets[i])
        if style is not None:
            rec.update(netlist=str(nets[i]), style=style)
        if c.bench == "load_step":
            rec["t_step"] = step_time(t_stop)
        return rec

    def label(i: int, rec: dict | None) -> str:
        status = "failed" if rec is None else "done" + (
            f" (failed measures: {', '.join(rec['failed'])})" if rec["failed"] else "")
        return f"{all_cases[i].label} {status}"

    return jobs.run_pool(list(range(len(all_cases))), one, workers, progress, label)


_RC = re.compile(r"^([RC])\S*\s+(\S+)\s+(\S+)\s+(.*)$")


def simulated_sha256(netlist: Path | Mapping[str, Path]) -> str | dict[str, str]:
    """Digest of the netlist a bench simulated, blind to the order and numbering of two-terminal R and C
    elements (Magic writes an extraction's coupling capacitors in a different order from one build to the
    next); any changed value, node or device line changes it. Netlists per corner: one digest per corner."""
    import hashlib
    if isinstance(netlist, Mapping):
        return {k: simulated_sha256(v) for k, v in sorted(netlist.items())}
    lines = []
    for ln in Path(netlist).read_text().splitlines():
        m = _RC.match(ln.strip())
        if m:
            kind, a, b, rest = m.groups()
            lines.append(f"{kind} {' '.join(sorted((a, b)))} {rest}")
        else:
            lines.append(ln.strip())
    return hashlib.sha256("\n".join(sorted(lines)).encode()).hexdigest()[:16]


def run_form(form: str, netlist: Path | Mapping[str, Path], out_dir: Path, d: Design = DESIGN,
             workers: int | None = None,
             spec_path: Path | None = None, progress=print, extra: dict | None = None,
             t_stop: float = T_STOP, view: str = "schematic", schematic: Path | None = None,
             unmet_entries=None, command: str | None = None) -> tuple[list[dict], list[dict], int]:
    """Run a form, write <out_dir>/bench_<form>.json (records) and spec.json; returns (records, rows, exit).
    `netlist`: one netlist, or one per corner (post-layout: blocks.cp2x.postlayout.netlists);
    `view`: the column the netlist stands for (schematic, or post-layout for an extracted netlist);
    `schematic`: the block's LVS netlist, whose digest every record carries (default: `netlist`, the
    schematic itself). The exit status is the reconciliation of the rows with UNMET.yaml (`unmet_entries`:
    a list of joltkit.spec.unmet entries instead of the file): 0 when the failing rows are exactly those
    listed for cp2x and this view (none listed as failing in this form passes), else 1. The records carry the
    run's commit and date (joltkit.provenance) and `command`, the command line that ran it, when given."""
    t0 = time.monotonic()
    run_stamp = provenance.stamp(command)  # commit and date of this run, named on the pages that show its figures
    if isinstance(netlist, Mapping) and schematic is None:
        raise ValueError("netlists per corner (post-layout) need the schematic netlist they were drawn from")
    digest = records_mod.netlist_sha256(schematic or netlist)
    simulated = simulated_sha256(netlist)
    records = run_cases(cases(form, d), netlist, Path(out_dir) / "benches" / form, d, workers, progress, t_stop)
    seconds = time.monotonic() - t0
    if simulated_sha256(netlist) != simulated or records_mod.netlist_sha256(schematic or netlist) != digest:
        raise RuntimeError(f"{netlist} (or its schematic) was rewritten while its benches ran: the records "
                           f"would mix two netlists; nothing written, run again")
    (Path(out_dir) / f"bench_{form}.json").write_text(json.dumps(
        {"form": form, "view": view, "netlist_sha256": digest,
         "netlist": {k: str(v) for k, v in netlist.items()} if isinstance(netlist, Mapping) else str(netlist),
         "simulated_sha256": simulated, "seconds": seconds,
         "t_stop": t_stop, "t_step": step_time(t_stop), **run_stamp, "records": records}, indent=1))
    rows = check.evaluate(check.load_spec(spec_path), [check.derive(r, d) for r in records], d,
                          extra=extra or {"area": check.area_estimate(d)})
    rec = check.reconcile(rows, view, form, unmet_entries)
    doc = check.spec_json(circuit.NAME, rows, form=form, view=view, seconds=seconds, netlist_sha256=digest,
                          unmet_ok=rec.ok, unmet=rec.text())
    (Path(out_dir) / "spec.json").write_text(json.dumps(doc, indent=1, ensure_ascii=False))
    if progress:
        progress(check.format_rows(rows))
        progress(f"{form} form ({view}): {len(records)} decks in {seconds:.0f} s -> {Path(out_dir) / 'spec.json'}")
        progress(rec.text())
    return records, rows, 0 if rec.ok else 1


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m blocks.cp2x.benches", description=__doc__.splitlines()[0])
    ap.add_argument("--form", choices=("short", "full"), default="short")
    ap.add_argument("--jobs", type=int, default=None, help="parallel ngspice runs (default: min(2, cores))")
    ap.add_argument("--netlist", type=Path, help="netlist to simulate (default: export the schematic)")
    args = ap.parse_args(argv)
    out = circuit.build_dir()
    netlist = args.netlist or circuit.export()
    out.mkdir(parents=True, exist_ok=True)
    _, _, code = run_form(args.form, netlist, out, DESIGN, args.jobs,
                          command=provenance.command("blocks.cp2x.benches", argv if argv is not None else sys.argv[1:]))
    return code


if __name__ == "__main__":
    sys.exit(main())
