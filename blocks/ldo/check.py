"""Hold the LDO benches' measured figures against blocks/ldo/spec.yaml; write build/ldo/spec.json.

    .venv/bin/python -m blocks.ldo.check [--measured build/ldo/measured.json] [--out build/ldo/spec.json]

`measured.json` is written by `python -m blocks.ldo.benches`: {"figures": {row_id: [{"value": v,
"where": "tt 27C 2.7V 20mA"}, ...]}}. For each spec row the worst value is the one with the least margin
to the row's limits. A row without any measured value is printed as
"not measured" and counts as a failure (`pass: false`, `measured: false`): nothing unmeasured passes.
The result is reconciled with UNMET.yaml (joltkit.spec.unmet; view schematic, the measured run's form).
Exit status: 0 when it is consistent with the list (every failing row listed, no listed row of this form
passing), 3 (unmet.EXIT_DISAGREES) otherwise, 2 when measured.json is missing (nothing judged). A block is signed off only when no row fails (blocks.signoff).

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

from joltkit import records
from joltkit.provenance import display_path
from joltkit.sim.ngspice import si
from joltkit.spec import table as spec_table
from joltkit.spec import unmet

HERE = Path(__file__).parent
SPEC = HERE / "spec.yaml"


# ----------------------------------------------------------------------------- post-processing

def loop_gain_problem(t: Sequence[complex]) -> str | None:
    """Why the loop gain `t` gives no phase margin at all: at its first (lowest) frequency it must be
    positive, Re T > 0 (negative feedback with its sign removed: the phase there lies within ±90° even when
    the dominant pole sits below the sweep), and above 1 in magnitude (a loop that regulates). A negative
    T(0) is positive feedback or a swapped probe: a 'margin' read off its phase would be 180° off."""
    t0 = complex(np.asarray(t, dtype=complex)[0])
    if not (math.isfinite(t0.real) and math.isfinite(t0.imag)):
        return f"T(0) = {t0} is not finite"
    if t0.real <= 0.0:
        return f"T(0) = {t0.real:.4g} {t0.imag:+.4g}j: not positive at DC (positive feedback or a swapped probe)"
    if abs(t0) <= 1.0:
        return f"|T(0)| = {abs(t0):.4g}: not above 1 (no loop gain to regulate with)"
    return None


def wrap_degrees(x: float) -> float:
    """An angle in degrees folded into (−180°, 180°]."""
    y = math.fmod(x + 180.0, 360.0)
    y = y + 360.0 if y <= 0.0 else y
    return y - 180.0


def phase_margin(f: Sequence[float], t: Sequence[complex]) -> tuple[float, float, float]:
    """(phase margin in degrees, crossover frequency, T(0)) of the loop gain `t`.

    `t` is the return ratio with the negative-feedback sign removed (positive and real at DC for a stable
    regulator); the phase is unwrapped from the first point. The crossover is found by log-linear
    interpolation of |T| where it first falls through 1. The margin is 180° + phase at the crossover,
    folded into (−180°, 180°]. NaN margin if T(0) is not positive and above 1 (loop_gain_problem says
    which), or if |T| never crosses 1. The third value is |T| at the first frequency, with the sign of Re T.
    """
    f = np.asarray(f, dtype=float)
    t = np.asarray(t, dtype=complex)
    mag = np.abs(t)
    t0 = float(math.copysign(mag[0], t[0].real))
    if loop_gain_problem(t) is not None:
        return math.nan, math.nan, t0
    ph = np.unwrap(np.angle(t)) * 180.0 / np.pi
    below = np.nonzero(mag < 1.0)[0]
    if below.size == 0:
        return math.nan, math.nan, t0
    i = int(below[0])
    lm0, lm1 = math.log10(mag[i - 1]), math.log10(mag[i])
    a = lm0 / (lm0 - lm1)  # fraction of the way from i-1 to i where log|T| = 0
    lf = math.log10(f[i - 1]) + a * (math.log10(f[i]) - math.log10(f[i - 1]))
    phase = ph[i - 1] + a * (ph[i] - ph[i - 1])
    return wrap_degrees(180.0 + float(phase)), 10.0 ** lf, t0


def gain_margin(f: Sequence[float], t: Sequence[complex]) -> tuple[float, float, bool]:
    """(gain margin in dB, its frequency, whether it is only a lower bound) of the loop gain `t` (as
    phase_margin: the return ratio with the negative-feedback sign removed, phase unwrapped from the first
    point).

    The margin is −20·log10|T| at the first frequency above the unity-gain crossover where the phase lag
    reaches 180° (the unwrapped phase falls through −180°: the return ratio's phase passes through ±180°),
    interpolated in log f between the swept points as the crossover is. When the phase lag never reaches
    180° up to the top of the sweep, the margin is −20·log10|T(fstop)| at the last frequency, a lower bound
    (third value True): never infinity. NaN (frequency NaN) when the loop is unstable or undecided: T(0) not
    positive and above 1 (loop_gain_problem), no unity-gain crossing, a phase margin not above 0 (the phase
    lag reached 180° at or below the crossover), or a non-finite or non-positive input."""
    f = np.asarray(f, dtype=float)
    t = np.asarray(t, dtype=complex)
    if f.ndim != 1 or f.shape != t.shape or f.size < 2 or not np.all(np.isfinite(f)) or np.any(f <= 0) \
            or np.any(np.diff(f) <= 0) or not np.all(np.isfinite(t)) or np.any(t == 0):
        return math.nan, math.nan, False
    pm, fc, _ = phase_margin(f, t)
    if math.isnan(pm) or not pm > 0.0:
        return math.nan, math.nan, False
    ph = np.unwrap(np.angle(t)) * 180.0 / np.pi
    lmag = np.log10(np.abs(t))
    lf = np.log10(f)
    past = np.nonzero((f > fc) & (ph <= -180.0))[0]
    if past.size == 0:
        return float(-20.0 * lmag[-1]), float(f[-1]), True
    i = int(past[0])
    a = (-180.0 - ph[i - 1]) / (ph[i] - ph[i - 1])   # fraction of the way from i-1 to i where the phase is −180°
    return float(-20.0 * (lmag[i - 1] + a * (lmag[i] - lmag[i - 1]))), \
        float(10.0 ** (lf[i - 1] + a * (lf[i] - lf[i - 1]))), False


def ramp_ripple(t: Sequence[float], v: Sequence[float], window: float) -> tuple[float, float]:
    """(peak-to-peak ripple, start of its window) of `v` over `t`: the run cut into consecutive windows of
    `window` seconds, a straight line fitted to `v` in each (taking out the ramp's slow trend), and the largest
    peak-to-peak of what is left over all windows. A limit cycle shows as a ripple far above a quasi-static
    ramp's. ValueError when the input is garbled (lengths differ, not finite, time not rising) or no window
    holds 3 points."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if t.ndim != 1 or t.shape != v.shape or not np.all(np.isfinite(t)) or not np.all(np.isfinite(v)):
        raise ValueError(f"ramp ripple: need finite t and v of one length, got {t.shape} and {v.shape}")
    if not window > 0 or np.any(np.diff(t) <= 0):
        raise ValueError(f"ramp ripple: need window > 0 and rising t, got window {window!r}")
    worst, at = -1.0, math.nan
    n = int(math.floor((t[-1] - t[0]) / window + 1e-9)) if t.size else 0
    for k in range(n):
        a = t[0] + k * window
        sel = (t >= a) & (t <= a + window)
        if sel.sum() < 3:
            continue
        tt, vv = t[sel] - a, v[sel]
        res = vv - np.polyval(np.polyfit(tt, vv, 1), tt)
        pp = float(res.max() - res.min())
        if pp > worst:
            worst, at = pp, float(a)
    if worst < 0:
        raise ValueError(f"ramp ripple: no {window:g} s window of the run holds 3 points")
    return worst, at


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
    """Start-up from 0 V: overshoot of VOUT, time from t = 0 to stay within ±tol·vout_nom, and whether the
    self-biased reference and the loop started.

    The overshoot is the peak above the level VOUT settles to: the lower of VOUT at the end of the run and
    vout_nom (where VOUT regulates below nominal, its final value; where the run ends with VOUT still above
    nominal, an overshoot still decaying, the nominal). So it is ≥ 0 by construction and never a peak
    measured from a level above the one reached.

    The bias generator runs when its pfet gate pb sits more than 0.5 V below VIN and its nfet gate nb above
    0.3 V at the end (a stalled generator leaves pb at VIN and nb at 0); `started` also needs VOUT within
    ±tol at the end."""
    t = np.asarray(t, float)
    vout = np.asarray(vout, float)
    bias = bool(vin - float(pb[-1]) > 0.5 and float(nb[-1]) > 0.3)
    end_ok = bool(abs(float(vout[-1]) - vout_nom) <= tol * vout_nom)
    ref = min(float(vout[-1]), vout_nom)
    return {"overshoot": float(vout.max() - ref), "t_settle": settle_time(t, vout, vout_nom, tol * vout_nom),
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
    lim = spec_table.load(spec).row(row_id).limits
    return (-math.inf if lim["min"] is None else lim["min"], math.inf if lim["max"] is None else lim["max"])


# ----------------------------------------------------------------------------- the check

def margin(row: spec_table.Row, value: float) -> float:
    """Distance of `value` inside the limits in force (negative outside); in the row's unit."""
    lim = row.limits
    ms = []
    if lim["min"] is not None:
        ms.append(value - lim["min"])
    if lim["max"] is not None:
        ms.append(lim["max"] - value)
    return min(ms) if ms else math.inf


def limit_text(row: spec_table.Row) -> str:
    """The row's limits as text."""
    lim = row.limits
    lo, hi = lim["min"], lim["max"]
    if lo is not None and hi is not None:
        return f"{lo:g} … {hi:g}"
    if hi is not None:
        return f"≤ {hi:g}"
    if lo is not None:
        return f"≥ {lo:g}"
    return "—"


# rows whose figure is the range of conditions over which the block regulated (the benches add the condition
# value of every regulating point, and a point that does not regulate as unresolved)
RANGE_ROWS = ("vin", "iout", "temp")
# rows measured on the layout, not by a schematic bench (the area): the schematic check takes them from the
# layout record of the same netlist when there is one, and otherwise leaves them to the layout's columns
LAYOUT_ROWS = ("area",)


def _is_nan(v) -> bool:
    return v is None or (isinstance(v, float) and math.isnan(v))


def evaluate(table: spec_table.SpecTable, figures: Mapping[str, Iterable[Mapping]]) -> list[dict]:
    """One result row per spec row: worst measured value (least margin), where, margin, pass.

    A row fails when it has no entry ("not measured"), and also when any entry is
    - unresolved (`"suspect": "<reason>"`: a simulation that failed, or an op point that converged to a
      non-physical solution; left out of the worst value),
    - NaN or missing (a measurement that did not happen), or
    - outside the row's physical range (spec.yaml `physical`: a sign, edge or formula error);
    each such entry is named in `where` (the first one, and the count). A range row (RANGE_ROWS) passes
    only when regulating points at both ends of its limits ran: its worst value is the covered [lo, hi].
    """
    rows = []
    for r in table.rows:
        entries = list(figures.get(r.id, []))
        suspect = [x for x in entries if x.get("suspect")]
        nan = [x for x in entries if not x.get("suspect") and _is_nan(x.get("value"))]
        vals = [x for x in entries if not x.get("suspect") and not _is_nan(x.get("value"))]
        wrong = [(x, r.non_physical(x["value"])) for x in vals]
        wrong = [(x, why) for x, why in wrong if why]
        vals = [x for x in vals if not r.non_physical(x["value"])]
        base = {"id": r.id, "parameter": r.parameter, "unit": r.unit, "required": r.required,
                "limit": limit_text(r)}
        bad = [f"{len(suspect)} unresolved point(s): {suspect[0]['where']} ({suspect[0]['suspect']})"] if suspect else []
        bad += [f"{len(nan)} point(s) without a value: {nan[0].get('where', '?')}"] if nan else []
        bad += [f"{len(wrong)} non-physical value(s): {wrong[0][0].get('where', '?')}: {wrong[0][1]}"] if wrong else []
        # the cases that did not resolve, each named (UNMET.yaml lists them per form: a new one disagrees)
        cases = sorted({str(x.get("where", "?")) for x in suspect + nan + [x for x, _ in wrong]})
        base["unresolved_cases"] = cases
        if not vals:
            where = "not measured" + (f" ({'; '.join(bad)})" if bad else "")
            rows.append({**base, "worst": None, "where": where, "margin": None, "pass": False,
                         "measured": False, "n": 0, "unresolved": len(suspect) + len(nan) + len(wrong)})
            continue
        if r.id in RANGE_ROWS:
            worst, m, where = _range(r, [float(x["value"]) for x in vals])
        else:
            w = min(vals, key=lambda x: margin(r, float(x["value"])))
            worst, m, where = float(w["value"]), margin(r, float(w["value"])), w.get("where", "")
        if bad:
            where += "; + " + "; ".join(bad)
        rows.append({**base, "worst": worst, "where": where,
                     "margin": None if math.isinf(m) else m, "pass": bool(m >= 0 and not bad),
                     "measured": True, "n": len(vals), "unresolved": len(suspect) + len(nan) + len(wrong)})
    return rows


def _range(row: spec_table.Row, values: Sequence[float]) -> tuple[list[float], float, str]:
    """([lo, hi] covered by regulating points, margin, where) of a range row: the margin is how far the
    covered range reaches past the limits (negative: an end of the range was not run, or did not regulate)."""
    lim = row.limits
    lo, hi = min(values), max(values)
    need_lo = lim["min"] if lim["min"] is not None else lo
    need_hi = lim["max"] if lim["max"] is not None else hi
    tol = 1e-9 * max(abs(need_lo), abs(need_hi), 1.0)
    m = min(need_lo - lo, hi - need_hi)
    m = 0.0 if abs(m) <= tol else m
    missing = [f"{e:g}" for e, ok in ((need_lo, lo <= need_lo + tol), (need_hi, hi >= need_hi - tol)) if not ok]
    where = f"regulating points cover {lo:g} … {hi:g} {row.unit} ({len(values)} points)"
    if missing:
        where += f"; no regulating point at {' and '.join(missing)} {row.unit}"
    return [lo, hi], m, where


def _fmt(v, unit):
    if v is None:
        return "—"
    if isinstance(v, (list, tuple)):
        return " … ".join(_fmt(x, unit) for x in v)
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
    """The table as text, one line per spec row: id, parameter, required figure, limit, worst, margin,
    verdict, where."""
    out = [f"{'row':<18} {'parameter':<34} {'required':<26} {'limit':<26} {'worst':<12} {'margin':<12} "
           f"{'verdict':<20} where"]
    for r in rows:
        lim = r["limit"] + " " + r["unit"]
        req = (r["required"] or "(added row)")
        req = req if len(req) <= 25 else req[:24] + "…"
        par = r["parameter"] if len(r["parameter"]) <= 33 else r["parameter"][:32] + "…"
        out.append(f"{r['id']:<18} {par:<34} {req:<26} {lim:<26} {_fmt(r['worst'], r['unit']):<12} "
                   f"{_fmt(r['margin'], r['unit']):<12} {verdict(r):<20} {r['where']}")
    return "\n".join(out)


def spec_json(rows: Sequence[Mapping], **info) -> dict:
    """build/ldo/spec.json: {"block", "rows": [{parameter, unit, required, limit, worst, where, margin, pass},
    ...]}, one entry per spec row in spec.yaml's order (the form every block's spec.json has); each row also
    carries its id and whether it was measured; `info` (the netlist digest, the form, the reconciliation with
    UNMET.yaml) goes to the top level."""
    keys = ("parameter", "unit", "required", "limit", "worst", "where", "margin", "pass")
    return {"block": "joltkit_ldo", **info,
            "rows": [{k: r[k] for k in keys} | {"id": r["id"], "measured": r["measured"],
                                                 "unresolved_cases": list(r.get("unresolved_cases", []))}
                     for r in rows]}


def layout_figures(layout: Path, netlist_sha256: str | None) -> tuple[dict, str]:
    """The area row's figure from the layout sign-off record of the same netlist: ({"area": [...]}, note), or
    ({}, why not) when there is no record or it belongs to another netlist. The figure is the record's exact
    area (area_um2, joltkit.verify.result.area_figure), never its rounded area_mm2; a record without it
    gives the entry no value (the row then fails as not measured, naming why)."""
    from joltkit.verify.result import area_figure
    shown = display_path(layout)  # build/ldo/layout/signoff.json, never the machine's folder
    if not Path(layout).is_file():
        return {}, f"no layout record {shown} (make ldo-layout)"
    rec = json.loads(Path(layout).read_text())
    if rec.get(records.KEY) != netlist_sha256 or netlist_sha256 is None:
        return {}, f"{shown} is of netlist {rec.get(records.KEY)}, the benches of {netlist_sha256}: not used"
    value, where = area_figure(rec)
    return {"area": [{"value": value, "where": f"{where} ({shown})"}]}, "" if value is not None else where


def reconcile(rows: Sequence[Mapping], view: str, form: str, unmet_file: Path = unmet.UNMET,
              spec: Path = SPEC) -> unmet.Reconciled:
    """The check's rows held against UNMET.yaml for (ldo, view) in `form`. A layout row (LAYOUT_ROWS) that
    the schematic check could not take from a layout record is left to the layout's columns, not judged."""
    judged = [r for r in rows if not (view == "schematic" and r["id"] in LAYOUT_ROWS and not r["measured"])]
    table = spec_table.load(spec)
    return unmet.reconcile(unmet.load(unmet_file), table.block, view, form, judged, table)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="LDO spec check, reconciled with UNMET.yaml")
    ap.add_argument("--measured", type=Path, default=Path("build/ldo/measured.json"))
    ap.add_argument("--out", type=Path, default=Path("build/ldo/spec.json"))
    ap.add_argument("--spec", type=Path, default=SPEC)
    ap.add_argument("--layout", type=Path, default=Path("build/ldo/layout/signoff.json"),
                    help="layout sign-off record for the area row (used when its netlist digest matches)")
    ap.add_argument("--unmet", type=Path, default=unmet.UNMET)
    a = ap.parse_args(argv)
    table = spec_table.load(a.spec)
    if not a.measured.is_file():
        print(f"error: no {a.measured}; `python -m blocks.ldo.benches` writes it. Nothing was judged.",
              file=sys.stderr)
        return 2
    data = json.loads(a.measured.read_text())
    sha = data.get(records.KEY)
    # a partial run (collected from an interrupted one) judges no listed row stale: its missing cases could
    # be the failing ones
    form = str(data.get("form", "none")) + (" (partial)" if data.get("partial") else "")
    lay, why = layout_figures(a.layout, sha)
    rows = evaluate(table, {**data.get("figures", {}), **lay})
    print(format_rows(rows))
    if why:
        print(f"area: {why}; the row is left to the layout's columns")
    rec = reconcile(rows, "schematic", form, a.unmet, a.spec)
    print(rec.text())
    a.out.parent.mkdir(parents=True, exist_ok=True)
    a.out.write_text(json.dumps(spec_json(rows, **{records.KEY: sha, "form": form, "view": "schematic",
                                                    "unmet_consistent": rec.ok}), indent=1, ensure_ascii=False))
    failed = [r["id"] for r in rows if not r["pass"]]
    print(f"wrote {a.out}; {len(rows) - len(failed)}/{len(rows)} rows pass"
          + (f"; failing or not measured: {', '.join(failed)}" if failed else "")
          + f"; UNMET.yaml {'consistent' if rec.ok else 'NOT consistent'}")
    return 0 if rec.ok else unmet.EXIT_DISAGREES


if __name__ == "__main__":
    sys.exit(main())
