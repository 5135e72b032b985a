"""The charge pump's spec checker: bench records -> row values -> build/cp2x/spec.json.

Pure post-processing (no ngspice): `derive` turns one bench record's raw measures into row quantities,
`evaluate` reduces them over every corner / temperature / VDD / clock per spec row and compares with the
row's limits in force, `spec_json` gives the document::

    {"block": "joltkit_cp2x", "rows": [{"parameter", "unit", "brief", "limit", "worst", "where", "margin",
                                        "pass", ...}]}

`margin` is in the row's unit, positive when the worst value is inside its limit. A row with no data fails.

    .venv/bin/python -m blocks.cp2x.check build/cp2x/bench_short.json   # re-check saved records
"""
from __future__ import annotations

import argparse
import json
import math
import sys
from pathlib import Path
from typing import Iterable, Mapping, Sequence

from blocks.cp2x.design import DESIGN, Design
from joltkit.spec import table as spec

SPEC = Path(__file__).resolve().parent / "spec.yaml"

# bench constants shared with benches.py (kept here so the checker stays free of ngspice imports)
T_RAMP = 100e-9
T_STEP = 1.0e-6
I_LOW = 10e-6

# row id -> (bench, quantity from `derive`, how to reduce): "min" / "max" compare one side, "both" takes
# the value nearest either limit, "range" checks that the values cover [min, max].
ROW_MEASURES: dict[str, tuple[str | None, str, str]] = {
    "vin": (None, "vdd", "range"),
    "vout_100u": ("startup_100u", "vout", "both"),
    "ripple": ("startup_100u", "ripple", "max"),
    "fclk": ("startup_100u", "f", "range"),
    "t_nonoverlap": ("startup_100u", "t_gap", "both"),
    "t_gate_margin": ("startup_100u", "t_margin", "min"),
    "efficiency": ("startup_100u", "efficiency", "min"),
    "vout_noload": ("noload", "vout", "both"),
    "rout": ("load_step", "rout", "max"),
    "load_step_settle": ("load_step", "t_settle", "max"),
    "startup": ("startup_100u", "t_start", "max"),
    "idd_noload": ("noload", "idd", "max"),
    "shoot_through": ("noload", "qsw", "max"),
    "area": ("estimate", "area", "max"),
}
# steady state: VOUT's averages over the two halves of the measuring window (whole clock periods each) may
# differ by at most this much; a deck that ends while VOUT still moves fails every row measured from it
# ("not settled"). 5 mV is 0.15 % of VOUT; the schematic's slowest point (sf, -40 °C, 1.71 V, 18 MHz) moves
# about 3.6 mV between the halves of its window.
DRIFT_MAX = 5e-3
SETTLING_BENCHES = ("startup_100u", "noload")
# rows measured at the nominal clock only (the others also take the 18 / 22 MHz cases)
NOMINAL_CLOCK_ONLY = {"t_nonoverlap", "t_gate_margin", "efficiency", "startup"}


def load_spec(path: Path | None = None) -> spec.SpecTable:
    return spec.load(path or SPEC)


def _nan(v) -> float:
    try:
        return float(v)
    except (TypeError, ValueError):
        return math.nan


def derive(record: Mapping, d: Design = DESIGN) -> dict:
    """Row quantities of one bench record {bench, corner, temp, vdd, f, measures}; NaN where a measure
    failed."""
    m = {k: _nan(v) for k, v in record.get("measures", {}).items()}
    g = lambda k: m.get(k, math.nan)
    out = {k: record[k] for k in ("bench", "corner", "temp", "vdd", "f")}
    b = record["bench"]
    if b in SETTLING_BENCHES:
        out["drift"] = g("vlast") - g("vprev") if "vlast" in m else 0.0  # (records from before the halves: 0)
    if b == "startup_100u":
        out["vout"] = g("vout")
        out["ripple"] = g("vmax") - g("vmin")
        idd = g("idd")
        out["efficiency"] = 100 * g("vout") * d.i_load / (record["vdd"] * idd) if idd > 0 else math.nan
        out["t_start"] = g("tcross") - T_RAMP
        out["t_gap"] = min(g("gap1"), g("gap2"))
        out["t_margin"] = min(g("mrg1"), g("mrg2"), g("mrg3"), g("mrg4"))
    elif b == "noload":
        out["vout"] = g("vout")
        out["idd"] = g("idd")
        out["qsw"] = g("qsw")
    elif b == "load_step":
        out["rout"] = (g("vlow") - g("vhigh")) / (d.i_load - I_LOW)
        out["t_settle"] = g("tband") - T_STEP
        out["vdip"] = g("vdip")
    else:
        raise ValueError(f"unknown bench {b!r}")
    return out


def where(rec: Mapping) -> str:
    return f"{rec['corner']}, {rec['temp']:g} °C, VDD {rec['vdd']:g} V, {rec['f'] / 1e6:g} MHz ({rec['bench']})"


def _limit(row: spec.Row) -> dict:
    lim = row.effective
    return {"min": lim["min"], "max": lim["max"]}


def _margin(value: float, lim: Mapping) -> float:
    """Distance inside the limits (negative outside); NaN stays NaN."""
    if math.isnan(value):
        return math.nan
    sides = []
    if lim["min"] is not None:
        sides.append(value - lim["min"])
    if lim["max"] is not None:
        sides.append(lim["max"] - value)
    return min(sides) if sides else math.inf


def evaluate_row(row: spec.Row, records: Sequence[Mapping], extra: Mapping[str, float] | None = None,
                 f_nominal: float = DESIGN.f_clk) -> dict:
    """Worst value, where, margin and pass of one row over `records` (derived)."""
    bench, qty, how = ROW_MEASURES[row.id]
    lim = _limit(row)
    base = {"id": row.id, "parameter": row.parameter, "unit": row.unit,
            "brief": row.brief if row.brief is not None else f"(added) {row.derived}",
            "limit": lim, "bench": row.bench, "conditions": row.conditions}
    if bench == "estimate":
        value = (extra or {}).get(qty, math.nan)
        margin = _margin(value, lim)
        src = (extra or {}).get(f"{qty}_where", "estimate from the primitives' geometry (no layout yet)")
        return {**base, "worst": value, "where": src,
                "margin": margin, "pass": bool(margin >= 0) if not math.isnan(margin) else False, "n": 1}
    recs = [r for r in records if bench is None or r["bench"] == bench]
    if row.id in NOMINAL_CLOCK_ONLY:
        recs = [r for r in recs if abs(r["f"] - f_nominal) < 1e-3 * f_nominal]
    if how == "range":
        vals = sorted({r[qty] for r in recs})
        if not vals:
            return {**base, "worst": None, "where": "no data", "margin": None, "pass": False, "n": 0}
        lo, hi = vals[0], vals[-1]
        need_lo = lim["min"] if lim["min"] is not None else lo
        need_hi = lim["max"] if lim["max"] is not None else hi
        margin = min(need_lo - lo, hi - need_hi)
        tol = 1e-9 * max(abs(need_lo), abs(need_hi), 1.0)
        return {**base, "worst": [lo, hi], "where": f"covered {lo:g} … {hi:g} in {len(recs)} decks",
                "margin": margin, "pass": bool(margin >= -tol), "n": len(recs)}
    vals = [(r.get(qty, math.nan), r) for r in recs]
    if not vals:
        return {**base, "worst": None, "where": "no data", "margin": None, "pass": False, "n": 0}
    bad = [(v, r) for v, r in vals if v is None or math.isnan(v)]
    if bad:
        v, r = bad[0]
        return {**base, "worst": None, "where": f"measure failed: {where(r)}", "margin": None, "pass": False,
                "n": len(vals)}
    moving = [r for _, r in vals if r["bench"] in SETTLING_BENCHES and not abs(r.get("drift", 0.0)) <= DRIFT_MAX]
    if moving:
        r = max(moving, key=lambda x: abs(x.get("drift", math.nan)) if not math.isnan(x.get("drift", math.nan))
                else math.inf)
        return {**base, "worst": None, "where": f"not settled: VOUT moved {r.get('drift', math.nan) * 1e3:.1f} mV "
                                                f"between the last two windows at {where(r)} "
                                                f"({len(moving)} of {len(vals)} decks)",
                "margin": None, "pass": False, "n": len(vals)}
    if how == "min":
        v, r = min(vals, key=lambda x: x[0])
    elif how == "max":
        v, r = max(vals, key=lambda x: x[0])
    else:
        v, r = min(vals, key=lambda x: _margin(x[0], lim))
    margin = _margin(v, lim)
    return {**base, "worst": v, "where": where(r), "margin": margin, "pass": bool(margin >= 0), "n": len(vals)}


def evaluate(table: spec.SpecTable, records: Sequence[Mapping], d: Design = DESIGN,
             extra: Mapping[str, float] | None = None) -> list[dict]:
    """Every row of `table` (derived records); rows without a measure mapping raise KeyError."""
    missing = [r.id for r in table.rows if r.id not in ROW_MEASURES]
    if missing:
        raise KeyError(f"no measure for spec rows: {', '.join(missing)}")
    return [evaluate_row(r, records, extra, d.f_clk) for r in table.rows]


def spec_json(block: str, rows: Sequence[Mapping], **info) -> dict:
    clean = []
    for r in rows:
        c = dict(r)
        for k in ("worst", "margin"):
            if isinstance(c.get(k), float) and (math.isnan(c[k]) or math.isinf(c[k])):
                c[k] = None
        clean.append(c)
    return {"block": block, **info, "pass": all(r["pass"] for r in rows), "rows": clean}


def merge_post_layout(rows: Sequence[Mapping], post: Sequence[Mapping], layout: Mapping | None = None) -> dict:
    """spec.json with a post-layout column: each schematic row gets `post_layout` {worst, where, margin,
    pass} from the extracted netlist's benches (None where the row has no post-layout measure); `pass`
    at the top needs every row in both columns and a clean layout (DRC 0 in both engines, LVS clean)."""
    by_id = {r["id"]: r for r in post}
    out = []
    for r in rows:
        c = dict(r)
        q = by_id.get(r["id"])
        c["post_layout"] = None if q is None else {k: q[k] for k in ("worst", "where", "margin", "pass")}
        out.append(c)
    doc = spec_json("joltkit_cp2x", out)
    ok_post = all(q["pass"] for q in post) if post else False
    doc["pass_schematic"] = all(r["pass"] for r in rows)
    doc["pass_post_layout"] = ok_post
    if layout is not None:
        doc["layout"] = dict(layout)
    doc["pass"] = doc["pass_schematic"] and ok_post and bool(layout and layout.get("clean"))
    for c in doc["rows"]:
        pl = c.get("post_layout")
        if pl:
            for k in ("worst", "margin"):
                if isinstance(pl.get(k), float) and (math.isnan(pl[k]) or math.isinf(pl[k])):
                    pl[k] = None
    return doc


def _fmt(v, unit: str) -> str:
    if v is None:
        return "—"
    if isinstance(v, list):
        return " … ".join(_fmt(x, unit) for x in v)
    if unit == "C":
        from joltkit.sim.ngspice import si
        return si(v, unit, 4)
    return spec.format_value(v, unit) if unit not in ("%", "mm²") else f"{v:.4g} {unit}"


def format_rows(rows: Iterable[Mapping]) -> str:
    head = ["row", "worst", "limit", "margin", "pass", "where"]
    out = []
    for r in rows:
        lim = r["limit"]
        lt = " … ".join(x for x in (_fmt(lim["min"], r["unit"]) if lim["min"] is not None else "",
                                      _fmt(lim["max"], r["unit"]) if lim["max"] is not None else "") if x)
        if lim["min"] is not None and lim["max"] is None:
            lt = "≥ " + lt
        elif lim["max"] is not None and lim["min"] is None:
            lt = "≤ " + lt
        out.append([r["id"], _fmt(r["worst"], r["unit"]), lt, _fmt(r["margin"], r["unit"]),
                    "pass" if r["pass"] else "FAIL", r["where"]])
    widths = [max(len(str(x)) for x in col) for col in zip(head, *out)]
    line = lambda cells: "  ".join(str(c).ljust(w) for c, w in zip(cells, widths)).rstrip()
    return "\n".join([line(head), line("-" * w for w in widths)] + [line(o) for o in out])


def area_estimate(d: Design = DESIGN) -> float:
    """Block area (mm²) estimated from the primitives' geometry and the kit's hd cell sizes (hand.py)."""
    from blocks.cp2x import hand
    return hand.area_parts(d, hand.TARGETS)["total"] * 1e6


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m blocks.cp2x.check", description=__doc__.splitlines()[0])
    ap.add_argument("records", type=Path, help="bench_<form>.json written by blocks.cp2x.benches")
    ap.add_argument("--out", type=Path, help="spec.json to write (default: beside the records)")
    args = ap.parse_args(argv)
    data = json.loads(args.records.read_text())
    rows = evaluate(load_spec(), [derive(r) for r in data["records"]], extra={"area": area_estimate()})
    out = args.out or args.records.parent / "spec.json"
    out.write_text(json.dumps(spec_json("joltkit_cp2x", rows, form=data.get("form")), indent=1, ensure_ascii=False))
    print(format_rows(rows))
    return 0 if all(r["pass"] for r in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
