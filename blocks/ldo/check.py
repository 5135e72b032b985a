"""Hold the LDO benches' measured figures against blocks/ldo/spec.yaml; write build/ldo/spec.json.

    .venv/bin/python -m blocks.ldo.check [--measured build/ldo/measured.json] [--out build/ldo/spec.json]

`measured.json` is written by `python -m blocks.ldo.benches`: {"figures": {row_id: [{"value": v,
"where": "tt 27C 2.7V 20mA"}, ...]}}. For each spec row the worst value is the one with the least margin
to the limit in force (the revision's where revised). A row without any measured value is printed as
"not measured" and counts as a failure (`pass: false`, `measured: false`): nothing unmeasured passes.
Exit status: 0 when every row passes, 1 otherwise.

The post-processing helpers (phase margin, dropout, step over/undershoot, settling, start-up time) are
pure functions of arrays, tested without ngspice in tests/unit/test_ldo_check.py.
"""
from __future__ import annotations

import argparse
import json
import math
import sys
from pathlib import Path
from typing import Iterable, Mapping, Sequence

import numpy as np

from joltkit.sim.ngspice import si
from joltkit.spec import table as spec_table

HERE = Path(__file__).parent
SPEC = HERE / "spec.yaml"


# ----------------------------------------------------------------------------- post-processing

def phase_margin(f: Sequence[float], t: Sequence[complex]) -> tuple[float, float, float]:
    """(phase margin in degrees, crossover frequency, |T| at the first frequency) of the loop gain `t`.

    `t` is the return ratio with the negative-feedback sign removed (positive and real at DC for a stable
    regulator); the phase is unwrapped from the first point. The crossover is found by log-linear
    interpolation of |T| where it first falls through 1. NaN margin if |T| never crosses 1 (or starts below).
    """
    f = np.asarray(f, dtype=float)
    t = np.asarray(t, dtype=complex)
    mag = np.abs(t)
    ph = np.unwrap(np.angle(t)) * 180.0 / np.pi
    below = np.nonzero(mag < 1.0)[0]
    if mag[0] < 1.0 or below.size == 0:
        return math.nan, math.nan, float(mag[0])
    i = int(below[0])
    lm0, lm1 = math.log10(mag[i - 1]), math.log10(mag[i])
    a = lm0 / (lm0 - lm1)  # fraction of the way from i-1 to i where log|T| = 0
    lf = math.log10(f[i - 1]) + a * (math.log10(f[i]) - math.log10(f[i - 1]))
    phase = ph[i - 1] + a * (ph[i] - ph[i - 1])
    return 180.0 + float(phase), 10.0 ** lf, float(mag[0])


def middlebrook(tv: complex | np.ndarray, ti: complex | np.ndarray):
    """Loop gain from the voltage- and current-injection ratios: T = (Tv Ti − 1) / (Tv + Ti + 2)."""
    return (tv * ti - 1.0) / (tv + ti + 2.0)


def dropout_voltage(vin: Sequence[float], vout: Sequence[float], vout_nom: float,
                    drop: float = 0.02) -> float:
    """VIN − VOUT at the highest VIN where VOUT has fallen by `drop` (fraction) below `vout_nom`.

    `vin` ascending. The crossing of VOUT = (1 − drop) vout_nom is interpolated linearly; NaN when VOUT
    never falls that far in the sweep (the sweep did not reach dropout) or is always below it.
    """
    vin = np.asarray(vin, float)
    vout = np.asarray(vout, float)
    target = (1.0 - drop) * vout_nom
    ok = vout >= target
    if ok.all() or not ok.any():
        return math.nan
    # last index below the target, followed by a point at or above it
    idx = [i for i in range(len(vin) - 1) if not ok[i] and ok[i + 1]]
    if not idx:
        return math.nan
    i = idx[-1]
    a = (target - vout[i]) / (vout[i + 1] - vout[i])
    v_in = vin[i] + a * (vin[i + 1] - vin[i])
    return float(v_in - target)


def step_extremes(t: Sequence[float], v: Sequence[float], t_step: float, t_release: float,
                  v_ref: float | None = None) -> dict[str, float]:
    """Undershoot after a load step at t_step and overshoot after the release at t_release.

    The reference is the value just before each edge (or `v_ref`); undershoot = ref − min over
    [t_step, t_release), overshoot = max after t_release − ref before it. Both ≥ 0 when the wave moves the
    expected way.
    """
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    pre1 = v[t < t_step][-1] if v_ref is None else v_ref
    pre2 = v[t < t_release][-1] if v_ref is None else v_ref
    w1 = (t >= t_step) & (t < t_release)
    w2 = t >= t_release
    return {"undershoot": float(pre1 - v[w1].min()), "overshoot": float(v[w2].max() - pre2),
            "v_before_step": float(pre1), "v_before_release": float(pre2)}


def settle_time(t: Sequence[float], v: Sequence[float], target: float, tol: float, t0: float = 0.0) -> float:
    """Time after t0 from which v stays within target ± tol to the end; NaN if it never settles."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    out = np.abs(v - target) > tol
    out &= t >= t0
    if not out.any():
        return 0.0
    last = int(np.nonzero(out)[0][-1])
    if last == len(t) - 1:
        return math.nan
    return float(t[last + 1] - t0)


def psrr_db(h: Sequence[complex]) -> np.ndarray:
    """PSRR in dB of the small-signal VOUT/VIN transfer `h`: −20 log10 |h| (positive = rejection)."""
    h = np.abs(np.asarray(h, dtype=complex))
    if np.any(h <= 0):
        raise ValueError("VOUT/VIN transfer has a zero magnitude: PSRR is unbounded (check the deck)")
    return -20.0 * np.log10(h)


def psrr_at(f: Sequence[float], h: Sequence[complex], f0: float) -> float:
    """PSRR (dB) at `f0`, interpolated in log f between the swept points; ValueError outside the sweep."""
    f = np.asarray(f, float)
    if not f[0] <= f0 <= f[-1]:
        raise ValueError(f"f0 = {f0!r} Hz outside the sweep {f[0]:g} .. {f[-1]:g} Hz")
    return float(np.interp(math.log10(f0), np.log10(f), psrr_db(h)))


def line_step_figures(t: Sequence[float], v: Sequence[float], t_rise: float, t_fall: float, edge: float,
                      tol: float = 0.01) -> dict[str, float]:
    """Line step VIN low -> high at t_rise and back at t_fall (each edge `edge` long).

    overshoot = max VOUT after the rise − VOUT just before it; undershoot = VOUT just before the fall − min
    after it (both ≥ 0 when VOUT moves with VIN, as a real LDO's does); settling times to within ±tol × the
    final value of each half (value just before the next edge / at the end), counted from the end of the edge.
    """
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if not t[0] < t_rise < t_fall < t[-1]:
        raise ValueError(f"edges {t_rise!r}, {t_fall!r} s not inside the run {t[0]:g} .. {t[-1]:g} s")
    pre_r = float(v[t < t_rise][-1])
    pre_f = float(v[t < t_fall][-1])
    end = float(v[-1])
    up = (t >= t_rise) & (t < t_fall)
    dn = t >= t_fall
    s_up = settle_time(t[t < t_fall], v[t < t_fall], pre_f, tol * abs(pre_f), t_rise + edge)
    s_dn = settle_time(t, v, end, tol * abs(end), t_fall + edge)
    return {"line_overshoot": float(v[up].max() - pre_r), "line_undershoot": float(pre_f - v[dn].min()),
            "line_dip_on_rise": float(pre_r - v[up].min()), "line_bump_on_fall": float(v[dn].max() - pre_f),
            "settle_rise": s_up, "settle_fall": s_dn, "v_low": pre_r, "v_high": pre_f, "v_end": end}


def box_tc(values: Sequence[float], t_lo: float, t_hi: float, v_ref: float | None = None) -> float:
    """Box-method temperature coefficient in ppm/K: (max − min) / (v_ref · (t_hi − t_lo)) · 1e6, with v_ref
    the mean of `values` unless given."""
    x = np.asarray(values, float)
    if x.size < 2 or not t_hi > t_lo:
        raise ValueError(f"need ≥ 2 values and t_hi > t_lo, got {x.size} values, {t_lo!r} .. {t_hi!r}")
    ref = float(np.mean(x)) if v_ref is None else float(v_ref)
    return float((x.max() - x.min()) / ref / (t_hi - t_lo) * 1e6)


def startup_figures(t: Sequence[float], vout: Sequence[float], pb: Sequence[float], nb: Sequence[float],
                    vin: float, vout_nom: float, tol: float = 0.02) -> dict:
    """Start-up from 0 V: overshoot of VOUT above vout_nom, time from t = 0 to stay within ±tol·vout_nom,
    and whether the self-biased reference and the loop started.

    The bias generator runs when its pfet gate pb sits more than 0.5 V below VIN and its nfet gate nb above
    0.3 V at the end (a stalled generator leaves pb at VIN and nb at 0); `started` also needs VOUT within
    ±tol at the end."""
    t = np.asarray(t, float)
    vout = np.asarray(vout, float)
    bias = bool(vin - float(pb[-1]) > 0.5 and float(nb[-1]) > 0.3)
    end_ok = bool(abs(float(vout[-1]) - vout_nom) <= tol * vout_nom)
    return {"overshoot": float(vout.max() - vout_nom), "t_settle": settle_time(t, vout, vout_nom, tol * vout_nom),
            "bias_started": bias, "started": bias and end_ok, "vout_end": float(vout[-1])}


def mc_stats(values: Sequence[float]) -> dict:
    """Mean, sample σ (n − 1) and mean ± 3σ of Monte Carlo samples (ValueError under 2 samples or NaN)."""
    x = np.asarray(values, float)
    if x.size < 2 or np.isnan(x).any():
        raise ValueError(f"need ≥ 2 finite samples, got {x.size} ({int(np.isnan(x).sum())} NaN)")
    m, s = float(x.mean()), float(x.std(ddof=1))
    return {"n": int(x.size), "mean": m, "sigma": s, "lo3": m - 3 * s, "hi3": m + 3 * s,
            "min": float(x.min()), "max": float(x.max())}


def row_limits(row_id: str, spec: Path = SPEC) -> tuple[float, float]:
    """(min, max) in force for a row, −inf/+inf where open."""
    lim = spec_table.load(spec).row(row_id).effective
    return (-math.inf if lim["min"] is None else lim["min"], math.inf if lim["max"] is None else lim["max"])


# ----------------------------------------------------------------------------- the check

def margin(row: spec_table.Row, value: float) -> float:
    """Distance of `value` inside the limits in force (negative outside); in the row's unit."""
    lim = row.effective
    ms = []
    if lim["min"] is not None:
        ms.append(value - lim["min"])
    if lim["max"] is not None:
        ms.append(lim["max"] - value)
    return min(ms) if ms else math.inf


def limit_text(row: spec_table.Row, original: bool = False) -> str:
    """The limits in force as text (`original`: the row's own limits, before any revision)."""
    lim = row.limits if original else row.effective
    lo, hi = lim["min"], lim["max"]
    if lo is not None and hi is not None:
        return f"{lo:g} … {hi:g}"
    if hi is not None:
        return f"≤ {hi:g}"
    if lo is not None:
        return f"≥ {lo:g}"
    return "—"


def evaluate(table: spec_table.SpecTable, figures: Mapping[str, Iterable[Mapping]]) -> list[dict]:
    """One result row per spec row: worst measured value (least margin), where, margin, pass.

    An entry with `"suspect": "<reason>"` (a simulation result that is not a valid measurement, e.g. an
    op point that converged to a non-physical solution) is left out of the worst value but makes the row
    fail, and the count is added to `where`: an unresolved point never lets a row pass.
    """
    rows = []
    for r in table.rows:
        entries = list(figures.get(r.id, []))
        suspect = [x for x in entries if x.get("suspect")]
        vals = [x for x in entries if not x.get("suspect") and x.get("value") is not None
                and not (isinstance(x["value"], float) and math.isnan(x["value"]))]
        base = {"id": r.id, "parameter": r.parameter, "unit": r.unit, "brief": r.brief,
                "limit": limit_text(r), "revised": r.revision is not None,
                "limit_before_revision": limit_text(r, original=True) if r.revision is not None else None}
        if not vals:
            where = "not measured" + (f" ({len(suspect)} unresolved points)" if suspect else "")
            rows.append({**base, "worst": None, "where": where, "margin": None, "pass": False,
                         "measured": False})
            continue
        worst = min(vals, key=lambda x: margin(r, float(x["value"])))
        m = margin(r, float(worst["value"]))
        where = worst.get("where", "")
        if suspect:
            where += f"; + {len(suspect)} unresolved point(s): {suspect[0]['where']} ({suspect[0]['suspect']})"
        rows.append({**base, "worst": float(worst["value"]), "where": where,
                     "margin": None if math.isinf(m) else m, "pass": bool(m >= 0 and not suspect),
                     "measured": True, "n": len(vals), "unresolved": len(suspect)})
    return rows


def _fmt(v, unit):
    if v is None:
        return "—"
    if unit in ("V", "A", "s"):
        return si(v, unit)
    return f"{v:.4g} {unit}"


def verdict(r: Mapping) -> str:
    if not r["measured"]:
        return "FAIL (not measured)"
    if r["pass"]:
        return "pass"
    if r.get("unresolved") and r["margin"] is not None and r["margin"] >= 0:
        return "FAIL (unresolved)"
    return "FAIL"


def format_rows(rows: Sequence[Mapping]) -> str:
    """The table as text, one line per spec row: id, parameter, brief figure, limit in force (marked
    'rev.' where revised, with the brief's limit), worst, margin, verdict, where."""
    out = [f"{'row':<18} {'parameter':<34} {'brief':<26} {'limit':<26} {'worst':<12} {'margin':<12} "
           f"{'verdict':<20} where"]
    for r in rows:
        lim = r["limit"] + " " + r["unit"]
        if r.get("revised"):
            lim = f"{lim} (rev.; was {r['limit_before_revision']})"
        brief = (r["brief"] or "(added row)")
        brief = brief if len(brief) <= 25 else brief[:24] + "…"
        par = r["parameter"] if len(r["parameter"]) <= 33 else r["parameter"][:32] + "…"
        out.append(f"{r['id']:<18} {par:<34} {brief:<26} {lim:<26} {_fmt(r['worst'], r['unit']):<12} "
                   f"{_fmt(r['margin'], r['unit']):<12} {verdict(r):<20} {r['where']}")
    return "\n".join(out)


def spec_json(rows: Sequence[Mapping]) -> dict:
    """build/ldo/spec.json in the form of issue 5: {"block", "rows": [{parameter, unit, brief, limit, worst,
    where, margin, pass}, ...]}; each row also carries its id and whether it was measured."""
    keys = ("parameter", "unit", "brief", "limit", "worst", "where", "margin", "pass")
    return {"block": "joltkit_ldo",
            "rows": [{k: r[k] for k in keys} | {"id": r["id"], "measured": r["measured"]} for r in rows]}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="LDO spec check")
    ap.add_argument("--measured", type=Path, default=Path("build/ldo/measured.json"))
    ap.add_argument("--out", type=Path, default=Path("build/ldo/spec.json"))
    ap.add_argument("--spec", type=Path, default=SPEC)
    a = ap.parse_args(argv)
    table = spec_table.load(a.spec)
    figures = json.loads(a.measured.read_text())["figures"] if a.measured.is_file() else {}
    if not a.measured.is_file():
        print(f"no {a.measured}: every row is 'not measured' (run python -m blocks.ldo.benches)")
    rows = evaluate(table, figures)
    print(format_rows(rows))
    a.out.parent.mkdir(parents=True, exist_ok=True)
    a.out.write_text(json.dumps(spec_json(rows), indent=1, ensure_ascii=False))
    failed = [r["id"] for r in rows if not r["pass"]]
    print(f"wrote {a.out}; {len(rows) - len(failed)}/{len(rows)} rows pass"
          + (f"; failing or not measured: {', '.join(failed)}" if failed else ""))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
