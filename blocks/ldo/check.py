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


def limit_text(row: spec_table.Row) -> str:
    lim = row.effective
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
                "limit": limit_text(r)}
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


def format_rows(rows: Sequence[Mapping]) -> str:
    out = [f"{'row':<18} {'limit':<16} {'worst':<14} {'margin':<14} {'verdict':<13} where"]
    for r in rows:
        verdict = ("not measured" if not r["measured"] else "pass" if r["pass"]
                   else "FAIL (unresolved)" if r.get("unresolved") and r["margin"] is not None and r["margin"] >= 0
                   else "FAIL")
        out.append(f"{r['id']:<18} {r['limit'] + ' ' + r['unit']:<16} {_fmt(r['worst'], r['unit']):<14} "
                   f"{_fmt(r['margin'], r['unit']):<14} {verdict:<13} {r['where']}")
    return "\n".join(out)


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
    a.out.write_text(json.dumps({"block": "joltkit_ldo", "rows": [
        {k: r[k] for k in ("parameter", "unit", "brief", "limit", "worst", "where", "margin", "pass")}
        | {"id": r["id"], "measured": r["measured"]} for r in rows]}, indent=1, ensure_ascii=False))
    failed = [r["id"] for r in rows if not r["pass"]]
    print(f"wrote {a.out}; {len(rows) - len(failed)}/{len(rows)} rows pass"
          + (f"; failing or not measured: {', '.join(failed)}" if failed else ""))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
