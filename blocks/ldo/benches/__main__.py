"""Run the LDO benches and write build/ldo/measured.json (read by blocks.ldo.check).

    .venv/bin/python -m blocks.ldo.benches [--jobs 2] [--only dc,dropout,loop,temp,step,startup]

Short set (this round's; the full corner run of issue 5 is not implemented yet):
  dc       tt 27 °C, ss 125 °C, ff -40 °C at VIN 2.7 and 5.5 V; loads 0, 1 µA, 20 mA (resistor loads)
  dropout  tt 27 °C and sf 125 °C (the hand analysis's worst pass-device corner), 20 mA, VIN swept 1.6..2.7 V
  loop     tt 27 °C at VIN 2.7 / 5.5 V, and ff -40 °C 5.5 V (hand's worst at 20 mA); 1 µA and 20 mA
  temp     tt, VIN 3.3 V, 1 µA; one op point per temperature -40..125 °C
  step     tt 27 °C, VIN 2.7 V: 1 µA -> 20 mA -> 1 µA, 1 µs edges, 1 µF + 10 mΩ
  startup  tt 27 °C: VIN 0 -> 2.7 V and 0 -> 5.5 V in 10 µs, and 0 -> 5.5 V in 1 ms; no load
"""
from __future__ import annotations

import argparse
import json
import math
import time
from pathlib import Path

import numpy as np

from blocks.ldo import check as C
from blocks.ldo import circuit
from blocks.ldo.benches import decks as D
from joltkit.sim import ngspice as ng

TEMPS = (-40.0, -15.0, 0.0, 27.0, 50.0, 75.0, 100.0, 125.0)
BENCHES = ("dc", "dropout", "loop", "temp", "step", "startup")


FALSE_OP = "op solution with VOUT near VIN (> 2.5 V): non-physical (internal nodes far outside the rails), not a measurement"


def _add(fig: dict, row: str, value: float, where: str, suspect: str | None = None) -> None:
    e = {"value": float(value), "where": where}
    if suspect:
        e["suspect"] = suspect
    fig.setdefault(row, []).append(e)


def _false_op(vout: float, vin: float) -> str | None:
    """ngspice's op sometimes converges to a solution with the pass device fully on and internal nodes at
    1e5 V (seen at ff -40 °C 5.5 V, ss 125 °C 5.5 V, tt 0/125 °C 3.3 V); a VIN ramp at the same points
    regulates. Such points are flagged, never used as a measurement."""
    return FALSE_OP if vout > min(vin - 0.1, 2.5) else None


def _dat(folder: Path, name: str) -> np.ndarray:
    return np.loadtxt(next(folder.glob(f"*/{name}")) if not (folder / name).is_file() else folder / name)


def run(only=BENCHES, workers=None, root: Path | None = None) -> dict:
    root = Path(root) if root else circuit.build_dir()
    net = circuit.write(sch=root / "joltkit_ldo.sch", outdir=root)  # never the committed schematic
    probe = D.probe_netlist(net, root / "joltkit_ldo_probe.spice")
    bench = root / "benches"
    fig: dict = {}
    raw: dict = {}

    if "dc" in only:
        pts = [ng.Point(c, t, v) for c, t in (("tt", 27), ("ss", 125), ("ff", -40)) for v in (2.7, 5.5)]
        res = ng.run_points(D.dc(net), pts, bench / "dc", workers)
        by = {}
        for p, r in zip(pts, res):
            raw[f"dc {p.label}"] = r.values
            by[(p.corner, p.temp, p.supply)] = r.values
            bad = {key: _false_op(r.values[f"vout_{key}"], p.supply) for key in ("0", "1u", "20m")}
            for key, lab in (("0", "0 A"), ("1u", "1 µA"), ("20m", "20 mA")):
                _add(fig, "vout", r.values[f"vout_{key}"], f"{p.label} {lab}", bad[key])
                _add(fig, "iq", r.values[f"iq_{key}"], f"{p.label} {lab}", bad[key])
            _add(fig, "load_reg", abs(r.values["vout_1u"] - r.values["vout_20m"]), f"{p.label} 1 µA→20 mA",
                 bad["1u"] or bad["20m"])
        for (c, t, v), vals in by.items():
            if v == 2.7 and (c, t, 5.5) in by:
                for key in ("0", "1u", "20m"):
                    hi, lo = by[(c, t, 5.5)][f"vout_{key}"], vals[f"vout_{key}"]
                    _add(fig, "line_reg", abs(hi - lo), f"{c} {t:g}C {key} 2.7→5.5 V",
                         _false_op(hi, 5.5) or _false_op(lo, 2.7))

    if "dropout" in only:
        pts = [ng.Point("tt", 27, 2.7), ng.Point("sf", 125, 2.7)]
        ng.run_points(D.dropout(net), pts, bench / "dropout", workers)
        for i, p in enumerate(pts):
            d = np.loadtxt(next((bench / "dropout").glob(f"{i:03d}_*/dropout.dat")))
            vin, vout, ignd = d[:, 0], d[:, 1], d[:, 3]
            vnom = float(vout[-1])
            do = C.dropout_voltage(vin, vout, vnom)
            raw[f"dropout {p.label}"] = {"dropout": do, "vout_2p7": vnom}
            if not math.isnan(do):
                _add(fig, "dropout", do, f"{p.label.rsplit(' ', 1)[0]} 20 mA (VOUT −2 % of VOUT(2.7 V))")
            sel = (vin >= 1.8) & (vin <= 2.0)
            _add(fig, "ignd_dropout", float(ignd[sel].max()), f"{p.label.rsplit(' ', 1)[0]} 20 mA VIN 1.8–2.0 V")

    if "loop" in only:
        for il, lab in ((1e-6, "1u"), (20e-3, "20m")):
            pts = [ng.Point("tt", 27, 2.7), ng.Point("tt", 27, 5.5), ng.Point("ff", -40, 5.5)]
            folder = bench / f"loop_{lab}"
            ng.run_points(D.loop(probe, il), pts, folder, workers)
            for i, p in enumerate(pts):
                d = np.loadtxt(next(folder.glob(f"{i:03d}_*/loop.dat")))
                pm, fc, t0 = C.phase_margin(d[:, 0], d[:, 1] + 1j * d[:, 3])
                raw[f"loop {lab} {p.label}"] = {"pm": pm, "fc": fc, "t0": t0}
                _add(fig, "pm", pm, f"{p.label} {lab} (fc {ng.si(fc, 'Hz')}, T0 {t0:.0f})")

    if "temp" in only:
        res = ng.run_points(D.temp_op(net, TEMPS), [ng.Point("tt", 27, 3.3)], bench / "temp", workers)
        v = [res[0].values[f"vout_t{i}"] for i in range(len(TEMPS))]
        raw["temp tt 3.3V"] = {"temps": TEMPS, "vout": v, "iq": [res[0].values[f"iq_t{i}"] for i in range(len(TEMPS))]}
        for t, x, iq in zip(TEMPS, v, raw["temp tt 3.3V"]["iq"]):
            _add(fig, "vout", x, f"tt {t:g}C 3.3V 1 µA", _false_op(x, 3.3))
            _add(fig, "iq", iq, f"tt {t:g}C 3.3V 1 µA", _false_op(x, 3.3))
        ok = [x for x in v if not _false_op(x, 3.3)]
        v27 = v[TEMPS.index(27.0)]
        bad_t = [f"{t:g}" for t, x in zip(TEMPS, v) if _false_op(x, 3.3)]
        _add(fig, "vout_tc", (max(ok) - min(ok)) / v27 / (TEMPS[-1] - TEMPS[0]) * 1e6,
             "tt 3.3V 1 µA, -40..125 °C box" + (f" over the valid points (false op at {', '.join(bad_t)} °C)"
                                               if bad_t else ""), FALSE_OP if bad_t else None)

    if "step" in only:
        ng.run_points(D.load_step(net), [ng.Point("tt", 27, 2.7)], bench / "step", workers)
        d = np.loadtxt(next((bench / "step").glob("000_*/tran.dat")))
        e = C.step_extremes(d[:, 0], d[:, 1], 100e-6, 300e-6)
        raw["step tt 27C 2.7V"] = e
        _add(fig, "undershoot", e["undershoot"], "tt 27C 2.7V 1 µA→20 mA, 1 µs")
        _add(fig, "release_overshoot", e["overshoot"], "tt 27C 2.7V 20 mA→1 µA, 1 µs")

    if "startup" in only:
        cases = [(2.7, 10e-6, 2e-3), (5.5, 10e-6, 2e-3), (5.5, 1e-3, 4e-3)]
        for j, (vin, tr, ts) in enumerate(cases):
            folder = bench / f"startup_{j}"
            ng.run_points(D.startup(net, tr, t_stop=ts), [ng.Point("tt", 27, vin)], folder, workers)
            d = np.loadtxt(next(folder.glob("000_*/start.dat")))
            t, vout, pb = d[:, 0], d[:, 3], d[:, 5]
            where = f"tt 27C 0→{vin:g} V in {ng.si(tr, 's')}, 0 A"
            over = float(vout.max() - D.VOUT_NOM)
            st = C.settle_time(t, vout, D.VOUT_NOM, 0.02 * D.VOUT_NOM)
            started = bool(vin - pb[-1] > 0.5)  # bias pfet gate below VIN: the reference runs
            raw[f"startup {where}"] = {"overshoot": over, "t_settle": st, "bias_started": started,
                                       "vout_end": float(vout[-1])}
            _add(fig, "startup_overshoot", max(over, 0.0), where)
            # never within ±2 % by the end of the run: record the run length, marked in `where`
            _add(fig, "startup_time", st if not math.isnan(st) else t[-1],
                 where if not math.isnan(st) else where + f" (not within 2 % by {ng.si(t[-1], 's')})")
    return {"figures": fig, "raw": raw}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="run the LDO benches")
    ap.add_argument("--jobs", type=int, default=None)
    ap.add_argument("--only", default=",".join(BENCHES))
    ap.add_argument("--out", type=Path, default=None)
    a = ap.parse_args(argv)
    t0 = time.monotonic()
    only = tuple(x.strip() for x in a.only.split(",") if x.strip())
    out = run(only, a.jobs)
    path = a.out or circuit.build_dir() / "measured.json"
    path.write_text(json.dumps(out, indent=1, ensure_ascii=False, default=float))
    print(f"wrote {path} ({time.monotonic() - t0:.0f} s)")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
