"""Fit the Verilog-A view blocks/cp2x/joltkit_cp2x.va to the transistor-level pump, and compare the two.

    .venv/bin/python -m blocks.cp2x.model_fit [--jobs 2]    # -> build/cp2x/views/{transistor,model,compare}.json

1. Transistor level: the block's LVS netlist (exported from blocks/cp2x/joltkit_cp2x.sch as it is now) in
   the benches of blocks/cp2x/benches.py at tt, 27 °C, VDD 1.8 V, 20 MHz: `startup_100u` (VOUT, ripple and
   supply current at 100 µA), `load_step` (VOUT at 10 µA and at 100 µA), `noload` (VOUT and supply
   current without load). Cached in transistor.json under the netlist's digest.
2. Fit: start from the design's flying and output MiM capacitors and the output resistance, then least
   squares with runs of the model in the same decks (model-only decks, well under a second each) over the
   switch resistance, output and flying capacitors, VOUT leak and clock-path current, on the compared
   figures, each residual in units of its tolerance.
3. Compare: the model in the same benches, each figure against the transistor level's within TOL.
"""
from __future__ import annotations

import argparse
import json
import math
import os
import re
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from blocks.cp2x import benches as B
from blocks.cp2x import circuit
from blocks.cp2x.design import DESIGN
from joltkit.sim import ngspice as ng
from joltkit.views import osdi as O

HERE = Path(__file__).resolve().parent
VA = HERE / "joltkit_cp2x.va"
MODULE = "joltkit_cp2x_va"
PINS = tuple(p for p, _ in circuit.PINS)
# cap_mim_m3_1 30 x 30 µm simulates as 1.82 pF (TOOLCHAIN.md); the design's units are MIM_UNIT_MAIN wide
C_UNIT_30 = 1.82e-12
# Tolerances of the model against the transistor level (absolute).
TOL = {"vout_10u": 0.020, "vout_100u": 0.020, "vout_0": 0.020,   # V
       "ripple": 0.004,                                          # V peak-to-peak
       "idd_100u": 10e-6, "idd_0": 3e-6,                         # A
       # not fitted: predictions (VOUT at 100 µA from the load-step bench, after a 10 -> 100 µA step;
       # VOUT, ripple and supply current at 100 µA with VDD at its low end, 1.71 V)
       "vout_100u_step": 0.020, "vout_100u_vddmin": 0.020, "ripple_vddmin": 0.004, "idd_100u_vddmin": 10e-6}


def build_root() -> Path:
    return circuit.build_dir() / "views"


def cases(predict: bool = True) -> list[tuple[str, B.Case]]:
    """(key, case): the three benches at VDD 1.8 V, and with `predict` startup_100u at the low VDD
    (1.71 V), which the fit does not use: the model's prediction of VOUT and ripple there."""
    out = [(b, B.Case(b, "tt", 27.0, DESIGN.vdd, DESIGN.f_clk)) for b in ("startup_100u", "load_step", "noload")]
    if predict:
        out.append(("startup_100u_vddmin", B.Case("startup_100u", "tt", 27.0, DESIGN.vdd_min, DESIGN.f_clk)))
    return out


def figures(rec: dict) -> dict:
    s, st, n = rec["startup_100u"], rec["load_step"], rec["noload"]
    fig = {"vout_100u": s["vout"], "ripple": s["vmax"] - s["vmin"], "idd_100u": s["idd"],
           "vout_10u": st["vlow"], "vout_100u_step": st["vhigh"],
           "rout": (st["vlow"] - st["vhigh"]) / (DESIGN.i_load - B.I_LOW),
           "vout_0": n["vout"], "idd_0": n["idd"]}
    if "startup_100u_vddmin" in rec:
        lo = rec["startup_100u_vddmin"]
        fig.update({"vout_100u_vddmin": lo["vout"], "ripple_vddmin": lo["vmax"] - lo["vmin"],
                    "idd_100u_vddmin": lo["idd"]})
    return fig


def model_deck(dk: ng.Deck) -> ng.Deck:
    """The bench deck without what reads the block's internal nodes (`xdut.<node>`: the clock path's
    non-overlap spans, the switch currents, waveform dumps), which the model does not have, nor the lines
    and measures built on those; every other line is kept."""
    keep, gone = [], set()
    for line in dk.control.splitlines():
        words = set(re.findall(r"[a-z_][a-z0-9_]*", line.lower()))
        if "xdut." in line.lower() or words & gone:
            m = re.match(r"^\s*(?:meas\s+\w+|let)\s+(\w+)", line, re.I)
            if m:
                gone.add(m.group(1).lower())
            elif line.strip().lower().split()[0] not in ("save", "wrdata", "print"):
                raise ValueError(f"cannot drop bench line {line!r}: not a save, wrdata, print, let or meas")
            continue
        keep.append(line)
    measures = {k: v for k, v in dk.measures.items()
                if not set(re.findall(r"[a-z_][a-z0-9_]*", v.lower())) & gone}
    return ng.Deck(dk.body, "\n".join(keep), measures, dk.supplies)


def run(netlist: Path, root: Path, osdi: Path | None = None, light: bool = False,
        workers: int | None = None, deck_netlist: Path | None = None, predict: bool = True) -> dict:
    """Figures of `netlist` (transistor level, or the model wrapper with `osdi`) in the three benches.
    `deck_netlist`: write each deck for this (transistor-level) netlist, then include `netlist` in its place
    (the bench may read the transistor-level netlist to choose what it probes).
    `light`: model-only decks without the kit MOS library (the fit's inner runs)."""
    root = Path(root)
    # ngspice's OpenMP threads wait passively: two busy-waiting parallel runs thrash a 2-core machine
    os.environ.setdefault("OMP_WAIT_POLICY", "PASSIVE")

    def one(c: B.Case) -> dict:
        dk = B.deck(c, deck_netlist or netlist)
        if deck_netlist:
            old, new = str(Path(deck_netlist).resolve()), str(Path(netlist).resolve())
            if old not in dk.body:
                raise ValueError(f"bench deck does not include {old}")
            dk = ng.Deck(dk.body.replace(old, new), dk.control, dk.measures, dk.supplies)
        # only the measures the figures use (a measure of the settling can fail on a model that never
        # enters the band, and is not compared)
        dk = ng.Deck(dk.body, dk.control, {k: v for k, v in dk.measures.items() if k in need[c.bench]}, dk.supplies)
        if osdi:
            dk = model_deck(dk)
        if light:
            return O.run_light(dk, root / c.folder, osdi, c.temp, timeout=600).values
        if osdi:
            dk = ng.Deck(dk.body, f"pre_osdi {Path(osdi).resolve()}\n{dk.control}", dk.measures)
        deck = ng.write_deck(root / c.folder, dk.body, c.corner, c.temp, None, dk.control, dk.measures,
                             title=c.label)
        return ng.run(deck, timeout=900).values

    cs = cases(predict)
    need = {"startup_100u": ("vout", "vmax", "vmin", "idd"), "load_step": ("vlow", "vhigh"), "noload": ("vout", "idd")}
    with ThreadPoolExecutor(max_workers=workers or ng.default_workers()) as pool:
        vals = list(pool.map(one, [c for _, c in cs]))
    return figures({k: v for (k, _), v in zip(cs, vals)})


def transistor(root: Path | None = None, workers: int | None = None) -> dict:
    root = Path(root or build_root())
    root.mkdir(parents=True, exist_ok=True)
    net = circuit.export(outdir=root)
    # the result belongs to this netlist, these bench templates and these cases
    key = O.file_digest(net, Path(B.__file__)) + O.text_digest(repr(cases()))
    cache = root / "transistor.json"
    if cache.is_file():
        doc = json.loads(cache.read_text())
        if doc.get("digest") == key:
            return doc["figures"]
    t0 = time.monotonic()
    fig = run(net, root / "tl", workers=workers)
    cache.write_text(json.dumps({"digest": key, "seconds": time.monotonic() - t0, "figures": fig}, indent=1))
    return fig


def model_figures(params: dict, root: Path, osdi: Path | None = None, light: bool = False,
                  workers: int | None = None, tl_netlist: Path | None = None, predict: bool = True) -> dict:
    """The model with `params` in the benches (decks written for the transistor-level netlist
    `tl_netlist`, default build/cp2x/views/joltkit_cp2x.spice as `transistor` exports it)."""
    root = Path(root)
    osdi = osdi or O.compile_va(VA, root)
    net = O.wrapper_netlist(root / "joltkit_cp2x_model.spice", circuit.NAME, PINS, MODULE, PINS, params)
    tl_netlist = Path(tl_netlist or build_root() / f"{circuit.NAME}.spice")
    if not tl_netlist.is_file():
        raise ValueError(f"transistor-level netlist {tl_netlist} missing: run transistor() first")
    return run(net, root, osdi, light, workers, deck_netlist=tl_netlist, predict=predict)


def fit(tl: dict, root: Path | None = None, max_evals: int = 40, progress=print) -> dict:
    root = Path(root or build_root())
    osdi = O.compile_va(VA, root)
    d = DESIGN
    unit = C_UNIT_30 * (d.unit_main / 30.0) ** 2
    vdd = d.vdd
    # start: flying caps from the design; switch resistance from the output resistance beyond the
    # slow-switching limit 1/(2 f cf) (two caps, one transfer each per period), split over the two switches
    # in series in each transfer; output cap from the design; the rest from the no-load point
    # a stacked unit adds its cap_mim_m3_2 plate (about the same capacitance per area)
    cf = d.fly_units * unit * (1 + (d.fly2_w * d.fly2_l / d.unit_main ** 2 if d.fly_stacked else 0))
    r_ssl = 1.0 / (2 * d.f_clk * cf)
    p = {"cf": cf, "cout": d.out_units * unit, "rsw": max(50.0, (tl["rout"] - r_ssl) / 4), "rdrv": 20.0,
         "vw": 0.05 * vdd, "vdd0": vdd, "goff": 1e-12,
         "gleak": max(0.0, (2 * vdd - tl["vout_0"]) / tl["rout"] / tl["vout_0"]), "iq0": max(tl["idd_0"], 0.0)}
    # least squares over log(rsw), log(cout), gleak, iq0 and log(cf) (within 4x of the design's) on the compared figures, each residual in units
    # of its tolerance; the model runs take well under a second each
    from scipy.optimize import least_squares
    keys = ("vout_10u", "vout_100u", "ripple", "vout_0", "idd_0", "idd_100u")
    log: list = []

    def params(x) -> dict:
        return {**p, "rsw": math.exp(x[0]), "cout": math.exp(x[1]), "gleak": x[2] * 1e-9, "iq0": x[3] * 1e-6,
                "cf": math.exp(x[4])}

    def resid(x):
        q = params(x)
        m = model_figures(q, root / "fit" / f"e{len(log)}", osdi, light=True, tl_netlist=root / f"{circuit.NAME}.spice",
                          predict=False)
        log.append({"params": q, "figures": {k: m[k] for k in keys}})
        if progress:
            progress(f"fit {len(log)}: " + ", ".join(f"{k} {m[k]:.4g}/{tl[k]:.4g}" for k in keys))
        return [(m[k] - tl[k]) / TOL[k] for k in keys]

    x0 = [math.log(p["rsw"]), math.log(p["cout"]), p["gleak"] * 1e9, p["iq0"] * 1e6, math.log(p["cf"])]
    r = least_squares(resid, x0, bounds=([math.log(1.0), math.log(1e-13), 0.0, 0.0, math.log(cf / 4)],
                                         [math.log(1e5), math.log(1e-9), 1e4, 1e3, math.log(cf * 4)]),
                      diff_step=0.02, max_nfev=max_evals, xtol=1e-3, ftol=1e-3)
    p = params(r.x)
    return {"params": {k: float(v) for k, v in p.items()}, "log": log}


def compare(tl: dict, model: dict) -> list[dict]:
    out = []
    for k, tol in TOL.items():
        a, b = tl[k], model[k]
        ok = math.isfinite(a) and math.isfinite(b) and abs(b - a) <= tol
        out.append({"figure": k, "transistor": a, "model": b, "diff": b - a, "tol": tol, "ok": bool(ok),
                    "fitted": k in FITTED})
    return out


# figures the least squares aims at; the others are predictions
FITTED = {"vout_10u", "vout_100u", "ripple", "vout_0", "idd_0", "idd_100u"}


def format_compare(rows: list[dict]) -> str:
    lines = [f"{'figure':<16}{'transistor':>14}{'model':>14}{'diff':>14}{'tol':>12}  ok   (fit target or prediction)"]
    for r in rows:
        u = "A" if r["figure"].startswith("idd") else "V"
        f = lambda v: ng.si(v, u, 4)
        lines.append(f"{r['figure']:<16}{f(r['transistor']):>14}{f(r['model']):>14}{f(r['diff']):>14}"
                     f"{f(r['tol']):>12}  {'yes' if r['ok'] else 'NO ':<4} {'fit' if r['fitted'] else 'prediction'}")
    return "\n".join(lines)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--jobs", type=int, default=None)
    ap.add_argument("--out", type=Path, default=None)
    a = ap.parse_args(argv)
    root = Path(a.out or build_root())
    t0 = time.monotonic()
    tl = transistor(root, a.jobs)
    f = fit(tl, root)
    (root / "model.json").write_text(json.dumps(f, indent=1))
    m = model_figures(f["params"], root / "model", workers=a.jobs, tl_netlist=root / f"{circuit.NAME}.spice")
    rows = compare(tl, m)
    (root / "compare.json").write_text(json.dumps({"rows": rows, "params": f["params"]}, indent=1))
    print(format_compare(rows))
    print(f"{time.monotonic() - t0:.0f} s -> {root / 'compare.json'}")
    return 0 if all(r["ok"] for r in rows) else 1


if __name__ == "__main__":
    raise SystemExit(main())
