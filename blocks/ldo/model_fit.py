"""Fit the Verilog-A view blocks/ldo/joltkit_ldo.va to the transistor-level LDO, and compare the two.

    .venv/bin/python -m blocks.ldo.model_fit [--jobs 2]     # -> build/ldo/views/{transistor,model,compare}.json

1. Transistor level: the block's LVS netlist (exported from blocks/ldo/circuit.py as it is now) in the
   benches of blocks/ldo/benches/decks.py at tt, 27 °C: `dc` at VIN 2.7 and 5.5 V (VOUT and ground current
   at 0, 1 µA, 20 mA), `dropout` (20 mA, the bench's slow VIN ramp 2.7 -> 1.5 V; the 2 % point is
   referred to VOUT at 2.5 V on the same ramp, as in the bench, for both views), `load_step` (1 µA -> 20 mA in 1 µs,
   stopped 20 µs after the release) and the PSRR bench `psrr` below (1 kHz, VIN 3.3 V, 1 µA and 20 mA).
   Results are cached in transistor.json under the netlist's digest: a changed circuit is simulated again.
2. Fit (`fit`): ground-current terms from the DC points (linear least squares), the driver's current limit
   against VIN from the dropout sweep's points below the 2 % line (least squares), the line terms from
   the DC line regulation and the PSRR at 1 µA (two linear equations), then rounds of corrections from
   runs of the model itself in the same decks (model-only, no kit library, well under a second each):
   reference on VOUT, line terms, loop gain on load regulation (the loop's zero is the circuit's Rz Cz),
   loop time constant on the load-step
   undershoot (secant in log), pass output conductance on the PSRR at 20 mA (secant), the limit's
   position in VIN on the dropout.
3. Compare (`compare`): the model in the same benches (kit library loaded as for the transistor level,
   `pre_osdi` added), each figure against the transistor level's with its tolerance (TOL).
"""
from __future__ import annotations

import argparse
import json
import math
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from blocks.ldo import check as C
from blocks.ldo import circuit
from blocks.ldo.benches import decks as D
from joltkit.sim import ngspice as ng
from joltkit.sim.ngspice import Deck, Point
from joltkit.views import osdi as O

HERE = Path(__file__).resolve().parent
VA = HERE / "joltkit_ldo.va"
MODULE = "joltkit_ldo_va"
PINS = ("VIN", "VOUT", "VSS")
PORTS = ("VIN", "VOUT", "VSS", "pg")   # model state node named pg so benches that print x1.pg find a node
VIN_LO, VIN_HI, VIN_PSRR = 2.7, 5.5, 3.3
F_PSRR = 1e3
DROPOUT_RAMP = dict(vmin=1.5, vmax=2.7)  # the bench's slow VIN ramp (decks.dropout), down to 1.5 V
STEP = {"t_pre": 100e-6, "t_hi": 200e-6, "t_stop": 320e-6}
# Tolerances of the model against the transistor level (absolute, in the figure's unit).
TOL = {
    "vout_0": 0.005, "vout_1u": 0.005, "vout_20m": 0.005,   # V
    "load_reg": 0.002,                                      # V, 1 µA -> 20 mA
    "line_reg_1u": 0.003,                                   # V, VIN 2.7 -> 5.5 V at 1 µA
    "dropout": 0.03,                                        # V
    "iq_1u": 0.2e-6, "iq_1u_5p5": 0.2e-6, "iq_20m": 0.2e-6,  # A
    "psrr_1u": 3.0, "psrr_20m": 3.0,                         # dB
    "undershoot": 0.015,                                    # V
    # not fitted: the model's predictions
    "vout_20m_5p5": 0.005,                                  # V, VIN 5.5 V, 20 mA
    "iq_0": 0.2e-6, "iq_20m_5p5": 0.2e-6,                   # A
}
# tanh(Vd / VSAT): the pass device's drain characteristic; the dropout sweep holds only points with
# Vd > 0.7 V (the pass device saturated, the limit set by its gate swing), so VSAT is not identifiable
# from it and is set to about the pass device's overdrive at 20 mA (VSG 1.38 V less |VT| about 1 V)
VSAT = 0.2
# the resistor unit of the divider (circuit.UNIT_P, 1.41 x 13.64 µm res_xhigh_po): about 20.18 kOhm
R_UNIT_P = 20.18e3
# the node-1 network's units: circuit.UNIT_B (0.35 x 50 µm res_xhigh_po) about 368 kOhm, a 29 x 29 µm MiM
# about 1.70 pF; the model's loop zero tz = Rz Cz. Without it a single-pole loop fitted to the pnp-follower
# circuit's undershoot (tau 0.44 ms) rang with a damping of about 0.02 and had not settled at the dc bench's
# 20 mA point (VOUT still moving 62 mV in the last 100 µs at VIN 5.5 V)
R_UNIT_B, C_UNIT_Z = 368e3, 1.70e-12


def build_root() -> Path:
    return circuit.build_dir() / "views"


# ----------------------------------------------------------------------------- the PSRR bench

def psrr(netlist: Path, iload: float, f: float = F_PSRR, state: Path | None = None) -> callable:
    """VIN with 1 V AC on its DC value, the bench's load, 1 µF + 10 mΩ: PSRR = −20 log10 |vout / vin| at f.
    `state`: the `.nodeset` file of the block's start at the point (the transistor level; none for the model)."""
    def template(pt: Point) -> Deck:
        head = D._head(netlist, pt.supply, iload, vin_spec=f"VIN vin 0 DC {pt.supply:g} AC 1", state=state)
        ctl = [f"ac lin 1 {f:g} {f:g}"]
        return Deck(head, "\n".join(ctl), {"psrr": "-vdb(vout)"})
    return template


# ----------------------------------------------------------------------------- benches -> figures

@dataclass(frozen=True)
class Job:
    name: str
    template: object
    point: Point


# each job's start state (corner, °C, VIN, load): the transistor level takes its op from the block's own start
# there, as the benches do (blocks.ldo.benches.run_start); the model's runs take none
JOB_STATES = {"dc_lo": (VIN_LO, 1e-6), "dc_hi": (VIN_HI, 1e-6), "dropout": (VIN_LO, 20e-3), "step": (VIN_LO, 1e-6),
              "psrr_1u": (VIN_PSRR, 1e-6), "psrr_20m": (VIN_PSRR, 20e-3)}


def jobs(net: Path, states: dict | None = None) -> list[Job]:
    """The jobs on `net`; `states`: job name -> `.nodeset` file of its start state (start_states()), or None."""
    s = states or {}
    return [Job("dc_lo", D.dc(net, s.get("dc_lo")), Point("tt", 27, VIN_LO)),
            Job("dc_hi", D.dc(net, s.get("dc_hi")), Point("tt", 27, VIN_HI)),
            Job("dropout", D.dropout(net, s.get("dropout"), iload=20e-3, sink=False, **DROPOUT_RAMP),
                Point("tt", 27, VIN_LO)),
            Job("step", D.load_step(net, s.get("step"), **STEP), Point("tt", 27, VIN_LO)),
            Job("psrr_1u", psrr(net, 1e-6, state=s.get("psrr_1u")), Point("tt", 27, VIN_PSRR)),
            Job("psrr_20m", psrr(net, 20e-3, state=s.get("psrr_20m")), Point("tt", 27, VIN_PSRR))]


def start_states(net: Path, root: Path, workers: int | None = None) -> dict:
    """Job name -> the `.nodeset` file of the block's own start at its point (blocks.ldo.benches.run_start);
    ValueError naming the start when one did not settle within the rails."""
    from concurrent.futures import ThreadPoolExecutor

    from blocks.ldo.benches.__main__ import StateKey, run_start
    keys = {k: StateKey("tt", 27.0, v, i) for k, (v, i) in JOB_STATES.items()}
    uniq = sorted(set(keys.values()), key=lambda k: k.label)
    with ThreadPoolExecutor(max_workers=workers or ng.default_workers()) as pool:
        res = dict(zip(uniq, pool.map(lambda k: run_start(k, net, root / k.folder), uniq)))
    bad = [r["error"] for r in res.values() if "error" in r]
    if bad:
        raise ValueError(f"transistor level: {bad[0]}")
    return {name: Path(res[k]["state"]) for name, k in keys.items()}


def figures(values: dict, folder: dict) -> dict:
    """Figures from each job's measures (`values[name]`) and data files (`folder[name]`)."""
    lo, hi = values["dc_lo"], values["dc_hi"]
    fig = {k: lo[k] for k in ("vout_0", "vout_1u", "vout_20m", "iq_0", "iq_1u", "iq_20m")}
    fig["vout_1u_5p5"], fig["vout_20m_5p5"] = hi["vout_1u"], hi["vout_20m"]
    fig["iq_1u_5p5"], fig["iq_20m_5p5"] = hi["iq_1u"], hi["iq_20m"]
    fig["il_20m"], fig["il_20m_5p5"] = lo["il_20m"], hi["il_20m"]
    fig["load_reg"] = lo["vout_1u"] - lo["vout_20m"]
    fig["line_reg_1u"] = hi["vout_1u"] - lo["vout_1u"]
    if "dropout" in folder:
        d = np.loadtxt(Path(folder["dropout"]) / "dropout.dat")
        # wrdata columns: t, VIN, t, VOUT, ...; the ramp part only (after the hold at vmax), by rising VIN
        ramp = d[:, 0] > D.DROP_HOLD
        o = np.argsort(d[ramp, 1], kind="stable")
        vin, vout = d[ramp, 1][o], d[ramp, 3][o]
        # as the bench: the 2 % point referred to VOUT on the same ramp at DROP_REF_VIN
        fig["dropout_vref"] = float(np.interp(D.DROP_REF_VIN, vin, vout))
        fig["dropout"] = C.dropout_voltage(vin, vout, fig["dropout_vref"])
        fig["dropout_curve"] = [[float(a), float(b)] for a, b in zip(vin[::5], vout[::5])]
    if "step" in folder:
        t = np.loadtxt(Path(folder["step"]) / "tran.dat")
        e = C.step_extremes(t[:, 0], t[:, 1], STEP["t_pre"], STEP["t_pre"] + STEP["t_hi"])
        fig["undershoot"] = e["undershoot"]
    for k in ("psrr_1u", "psrr_20m"):
        if k in values:
            fig[k] = values[k]["psrr"]
    return fig


def run_jobs(js: list[Job], root: Path, workers: int | None = None, osdi: Path | None = None,
             light: bool = False, progress=print) -> dict:
    """Run every job (transistor level, or the model with `osdi`); returns the figures.
    `light`: model-only decks without the kit library (the fit's inner runs)."""
    values, folder = {}, {}
    if light:
        for j in js:
            f = root / j.name
            values[j.name] = O.run_light(j.template(j.point), f, osdi, j.point.temp).values
            folder[j.name] = f
        return figures(values, folder)
    from concurrent.futures import ThreadPoolExecutor

    def one(j: Job):
        t = O.with_osdi(j.template, osdi) if osdi else j.template
        r = ng.run_points(t, [j.point], root / j.name, 1, timeout=900, progress=progress)[0]
        return r.values, next((root / j.name).glob("000_*"))

    with ThreadPoolExecutor(max_workers=workers or ng.default_workers()) as pool:
        # longest first: the step transient dominates
        order = sorted(js, key=lambda j: j.name != "step")
        futs = {j.name: pool.submit(one, j) for j in order}
        for name, fu in futs.items():
            values[name], folder[name] = fu.result()
    return figures(values, folder)


def transistor(root: Path | None = None, workers: int | None = None, progress=print) -> dict:
    """Transistor-level figures of the circuit as it is now (cached under the netlist digest)."""
    root = Path(root or build_root())
    root.mkdir(parents=True, exist_ok=True)
    net = circuit.write(sch=root / f"{circuit.NAME}.sch", outdir=root)
    # the result belongs to this netlist, these bench templates and these jobs' settings
    key = O.file_digest(net, Path(D.__file__)) + O.text_digest(repr((DROPOUT_RAMP, D.DROP_HOLD, D.DROP_REF_VIN, STEP, VIN_LO, VIN_HI, VIN_PSRR, F_PSRR)))
    cache = root / "transistor.json"
    if cache.is_file():
        doc = json.loads(cache.read_text())
        if doc.get("digest") == key:
            return doc["figures"]
    t0 = time.monotonic()
    states = start_states(net, root / "tl" / "start", workers)
    fig = run_jobs(jobs(net, states), root / "tl", workers, progress=progress)
    cache.write_text(json.dumps({"digest": key, "seconds": time.monotonic() - t0, "figures": fig}, indent=1))
    return fig


# ----------------------------------------------------------------------------- the fit

def _limit_fit(curve: list, vnom: float, rload: float, rdiv: float) -> dict:
    """ilo, glim, vlim, w of the driver's current limit ilim(VIN) = ilo + glim w ln(1 + exp((VIN - vlim)/w))
    from the dropout points (VOUT below 98 % of vnom), where the pass device carries all it can:
    Ip = VOUT / rload + VOUT / rdiv (the load and the block's divider)."""
    from scipy.optimize import least_squares
    c = np.asarray(curve)
    sel = c[:, 1] < 0.98 * vnom
    if sel.sum() < 4:
        raise ValueError(f"dropout sweep has {int(sel.sum())} points below 98 % of VOUT; need >= 4")
    vin = c[sel, 0]
    ip = c[sel, 1] / rload + c[sel, 1] / rdiv

    def f(q):
        ilo, glim, vlim, w = q
        return ilo + glim * w * np.logaddexp(0.0, (vin - vlim) / w)

    q0 = [ip.min(), max((ip.max() - ip.min()) / max(np.ptp(vin), 0.05), 1e-3), float(np.median(vin)), 0.05]
    r = least_squares(lambda q: (f(q) - ip) / ip.max(), q0,
                      bounds=([0.0, 0.0, 0.0, 0.005], [1.0, 10.0, 10.0, 1.0]))
    return dict(zip(("ilo", "glim", "vlim", "w"), (float(v) for v in r.x)))


# the figures the least-squares fit holds, and the parameters it moves (others are closed-form)
FIT_KEYS = ("vout_1u", "line_reg_1u", "psrr_1u", "psrr_20m", "load_reg", "undershoot", "vout_20m", "dropout")


def fit(tl: dict, root: Path | None = None, rounds: int = 20, progress=print) -> dict:
    """Model parameters from the transistor-level figures `tl` (see the module doc)."""
    root = Path(root or build_root())
    osdi = O.compile_va(VA, root)
    d = circuit.Design()
    rdiv = (d.n_rt + d.n_rb) * R_UNIT_P
    rload = D.VOUT_NOM / 20e-3
    # closed-form start: reference and line term from the 1 µA points, gain from load regulation
    p = {"vin0": VIN_LO, "v0": tl["vout_1u"], "kline": tl["line_reg_1u"] / (VIN_HI - VIN_LO), "kl2": 0.0,
         "rdiv": rdiv, "lam": 0.0, "ud": 1e-7, "iscale": 20e-3, "vsat": VSAT}
    # the 2 % point is referred to VOUT on the ramp at DROP_REF_VIN, as in the dropout bench
    vnom = tl["dropout_vref"]
    p.update(_limit_fit(tl["dropout_curve"], vnom, rload, rdiv))
    # load regulation of a loop of DC gain a0 on a current demand iscale * s: dVOUT/dI = 1 / (a0 iscale)
    p["a0"] = 1.0 / max(tl["load_reg"] / 20e-3, 1e-3) / p["iscale"]
    p["tau"] = 1e-5
    p["tz"] = d.n_rzs * R_UNIT_B * d.n_cz * C_UNIT_Z   # the lag zero at heavy load (Rzs; the tracking part is small there)
    # ground current: i(VSS) = iq0 + iqv (VIN - vin0) + iqi Ip + VOUT / rdiv, with Ip = load + VOUT / rdiv
    rows, rhs = [], []
    for vin, key, il in ((VIN_LO, "1u", 1e-6), (VIN_LO, "20m", tl["il_20m"]),
                         (VIN_HI, "1u_5p5", 1e-6), (VIN_HI, "20m_5p5", tl["il_20m_5p5"])):
        vout = tl[f"vout_{key}"]
        rows.append([1.0, vin - VIN_LO, il + vout / rdiv])
        rhs.append(tl[f"iq_{key}"] - vout / rdiv)
    (p["iq0"], p["iqv"], p["iqi"]), *_ = np.linalg.lstsq(np.array(rows), np.array(rhs), rcond=None)
    p["iq0"] = max(p["iq0"], 0.0)
    # the line terms: DC line regulation is the mean slope of vt over 2.7..5.5 V, PSRR at 1 µA (where the
    # pass device's conductance adds nearly nothing) about its slope at VIN_PSRR: two linear equations
    a_psrr1 = 10 ** (-tl["psrr_1u"] / 20)
    p["kline"], p["kl2"] = _line_terms(tl["line_reg_1u"], a_psrr1, 0.0, 0.0)
    # corrections from the model's own runs (model-only decks, well under a second each): each figure has
    # one parameter that moves it most; secant steps on it, all together, for `rounds` rounds
    log: list = []
    prev: dict = {}
    a0_side: dict = {}   # the last a0 that gave load regulation above ("low" gain) / below ("high") the target
    best = None
    for it in range(rounds):
        m = model_figures(p, root / "fit" / f"r{it}", light=True, osdi=osdi)
        log.append({"params": {k: p[k] for k in FIT_PARAMS}, "figures": {k: m[k] for k in FIT_KEYS}})
        if progress:
            progress(f"fit {it}: " + ", ".join(f"{k} {m[k]:.4g}/{tl[k]:.4g}" for k in FIT_KEYS))
        # the rounds are coupled (gain, time constant and pass conductance near the driver's limit) and can
        # swing around the target: the round with the smallest worst error relative to its tolerance is kept
        err = max(abs(m[k] - tl[k]) / TOL[k] for k in FIT_KEYS)
        if best is None or err < best[0]:
            best = (err, dict(p))
        if all(abs(m[k] - tl[k]) <= 0.2 * TOL[k] for k in FIT_KEYS):
            break
        p["v0"] += tl["vout_1u"] - m["vout_1u"]
        dk, dk2 = _line_terms(tl["line_reg_1u"] - m["line_reg_1u"],
                              a_psrr1 - 10 ** (-m["psrr_1u"] / 20), 0.0, 0.0)
        p["kline"] += dk
        p["kl2"] += dk2
        # gain from load regulation: damped steps until the error changes sign, then bisection (geometric) between
        # the last gain that gave too much load regulation and the last that gave too little. With plain clipped
        # steps the fit of the pnp-follower circuit settled into a two-round cycle (load_reg −25 / +128 mV
        # against 11 mV: ×0.45 then ×2.24 of the clip limits, product 1)
        used_a0 = log[-1]["params"]["a0"]
        a0_side["low" if m["load_reg"] > tl["load_reg"] else "high"] = used_a0
        if "low" in a0_side and "high" in a0_side:
            p["a0"] = math.sqrt(a0_side["low"] * a0_side["high"])
        else:
            p["a0"] *= _clip(m["load_reg"] / tl["load_reg"]) ** 0.5   # damped: a full step overshot near the limit
        # the smooth limit rounds the knee: shift the limit along VIN by the dropout's error
        if math.isfinite(m["dropout"]) and math.isfinite(tl["dropout"]):
            p["vlim"] += max(-0.2, min(0.2, tl["dropout"] - m["dropout"]))
        # undershoot and PSRR at 20 mA: secant in log(tau) and in lam, from the previous round if any
        p["tau"] = math.exp(_secant(prev.get("tau"), (math.log(p["tau"]), math.log(m["undershoot"])),
                                    math.log(tl["undershoot"]), 0.5, 1.5))
        want, got = 10 ** (-tl["psrr_20m"] / 20), 10 ** (-m["psrr_20m"] / 20)
        lam_new = _secant(prev.get("lam"), (p["lam"], got), want, 1.0 / max(p["lam"], 1e-3) * got, 0.05)
        used = log[-1]["params"]   # the values this round's runs were made with
        prev = {"tau": (math.log(used["tau"]), math.log(m["undershoot"])), "lam": (used["lam"], got)}
        p["lam"] = max(0.0, lam_new)
    p = best[1] if best is not None else p
    return {"params": {k: float(v) for k, v in p.items()}, "log": log, "best_round_error": best[0] if best else None}


FIT_PARAMS = ("v0", "kline", "kl2", "a0", "tau", "lam", "vlim")


def _clip(r: float, lo: float = 0.2, hi: float = 5.0) -> float:
    return max(lo, min(hi, r)) if math.isfinite(r) else 1.0


def _line_terms(dv_line: float, slope_psrr: float, k0: float, k20: float) -> tuple[float, float]:
    """kline, kl2 with kline (VIN_HI - VIN_LO) + kl2 (VIN_HI - VIN_LO)² = dv_line and
    kline + 2 kl2 (VIN_PSRR - VIN_LO) = slope_psrr (plus k0, k20)."""
    a = np.array([[VIN_HI - VIN_LO, (VIN_HI - VIN_LO) ** 2], [1.0, 2 * (VIN_PSRR - VIN_LO)]])
    k, k2 = np.linalg.solve(a, [dv_line, slope_psrr])
    return float(k + k0), float(k2 + k20)


def _secant(prev, cur, target: float, slope0: float, max_step: float) -> float:
    """Next x for y(x) = target from the current (x, y) and the previous point (else slope0); the step is
    limited to max_step."""
    x1, y1 = cur
    slope = slope0
    if prev is not None:
        x0, y0 = prev
        if abs(x1 - x0) > 1e-12 and abs(y1 - y0) > 1e-15:
            slope = (y1 - y0) / (x1 - x0)
    if slope == 0 or not math.isfinite(slope):
        return x1
    step = (target - y1) / slope
    return x1 + max(-max_step, min(max_step, step))


def model_figures(params: dict, root: Path, light: bool = False, osdi: Path | None = None,
                  workers: int | None = None, progress=None, skip: tuple = ()) -> dict:
    root = Path(root)
    osdi = osdi or O.compile_va(VA, root)
    net = O.wrapper_netlist(root / "joltkit_ldo_model.spice", circuit.NAME, PINS, MODULE, PORTS, params)
    return run_jobs([j for j in jobs(net) if j.name not in skip], root, workers, osdi=osdi, light=light,
                    progress=progress)


def compare(tl: dict, model: dict) -> list[dict]:
    """Each figure of TOL: transistor, model, difference, tolerance, within, and whether the fit aimed at
    it (`fitted`: a target of the fit's corrections or closed-form steps) or it is a prediction."""
    out = []
    for k, tol in TOL.items():
        a, b = tl[k], model[k]
        ok = math.isfinite(a) and math.isfinite(b) and abs(b - a) <= tol
        out.append({"figure": k, "transistor": a, "model": b, "diff": b - a, "tol": tol, "ok": bool(ok),
                    "fitted": k in FITTED})
    return out


# figures the fit aims at (FIT_KEYS, and the ground current's least squares over four DC points)
FITTED = set(FIT_KEYS) | {"iq_1u", "iq_1u_5p5", "iq_20m"}


def format_compare(rows: list[dict]) -> str:
    unit = lambda k: "dB" if k.startswith("psrr") else ("A" if k.startswith("iq") else "V")
    lines = [f"{'figure':<14}{'transistor':>14}{'model':>14}{'diff':>14}{'tol':>12}  ok   (fit target or prediction)"]
    for r in rows:
        u = unit(r["figure"])
        f = (lambda v: f"{v:.2f} dB") if u == "dB" else (lambda v: ng.si(v, u, 4))
        lines.append(f"{r['figure']:<14}{f(r['transistor']):>14}{f(r['model']):>14}{f(r['diff']):>14}"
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
    m = model_figures(f["params"], root / "model", workers=a.jobs, progress=None)
    rows = compare(tl, m)
    (root / "compare.json").write_text(json.dumps({"rows": rows, "params": f["params"]}, indent=1))
    print(format_compare(rows))
    print(f"{time.monotonic() - t0:.0f} s -> {root / 'compare.json'}")
    return 0 if all(r["ok"] for r in rows) else 1


if __name__ == "__main__":
    raise SystemExit(main())
