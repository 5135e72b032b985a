"""The charge pump's spec checker: bench records -> row values -> build/cp2x/spec.json.

Pure post-processing (no ngspice): `derive` turns one bench record's raw measures into row quantities,
`evaluate` reduces them over every corner / temperature / VDD / clock per spec row and compares with the
row's limits in force, `spec_json` gives the document::

    {"block": "joltkit_cp2x", "rows": [{"parameter", "unit", "required", "limit", "worst", "where", "margin",
                                        "pass", ...}]}

`margin` is in the row's unit, positive when the worst value is inside its limit. A row with no data fails.

    .venv/bin/python -m blocks.cp2x.check build/cp2x/bench_short.json   # re-check saved records (area from the
                                                                       # layout.json beside them if of one netlist)
"""
from __future__ import annotations

import argparse
import json
import math
import sys
from pathlib import Path
from typing import Iterable, Mapping, Sequence

from blocks.cp2x.design import DESIGN, Design
from joltkit.sim.measures import strict_min
from joltkit.spec import table as spec
from joltkit.spec import unmet

SPEC = Path(__file__).resolve().parent / "spec.yaml"

# bench constants shared with benches.py (kept here so the checker stays free of ngspice imports), read from
# spec.yaml's rows (`at` and limits); benches.spec_disagreements holds them against it
_SPEC = spec.load(SPEC)
T_RAMP = _SPEC.row("startup").cond("ramp")          # s: VDD 0 -> VDD (100 ns)
# load_step: 10 uA until T_STEP, then 100 uA. 3 us (was 1 us): start-up takes up to 633 ns on the schematic
# (sf, -40 °C, 1.71 V) and longer on the extracted netlist, and the 10 uA window ending at 1 us still held
# VOUT on its way up, so Rout came out low (until d7241c2). Both windows are now drift-checked (DRIFT_MAX).
# A deck longer than this (benches.run_cases t_stop) steps at its t_stop; every record carries its t_step.
T_STEP = _SPEC.row("rout").cond("t_step")           # s: 3 us
I_LOW = min(_SPEC.row("rout").points("iout"))       # A: 10 uA
# CLK duty (high time / period at VDD/2): the pin's stated 45 to 55 % (spec row `duty`); every deck runs at
# DUTY except the duty-range cases (benches.cases), which run at the two ends.
DUTY = _SPEC.row("duty").limits["typ"] / 100     # 0.5
DUTY_MIN, DUTY_MAX = (_SPEC.row("duty").limits[k] / 100 for k in ("min", "max"))   # 0.45, 0.55

# row id -> (bench, quantity from `derive`, how to reduce): "min" / "max" compare one side, "both" takes
# the value nearest either limit, "range" checks that the values cover [min, max].
ROW_MEASURES: dict[str, tuple[str | None, str, str]] = {
    "vin": ("startup_100u", "vdd", "range"),
    "vout_100u": ("startup_100u", "vout", "both"),
    "ripple": ("startup_100u", "ripple", "max"),
    "fclk": ("startup_100u", "f", "range"),
    "duty": ("startup_100u", "duty", "range"),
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
# about 3.6 mV between the halves of its window. load_step has two windows (10 uA before the step, 100 uA
# at the end), each checked; a record without the halves (an older bench) is not settled either.
DRIFT_MAX = _SPEC.row("rout").cond("drift")         # V: 5 mV (the rout row's conditions)
SETTLING_BENCHES = ("startup_100u", "noload", "load_step")
# the range rows: what a case must show at an end of the range for the row to count that end as met
RANGE_ROWS = {"vin": ("VDD", "V", 1.0), "fclk": ("fCLK", "MHz", 1e-6), "duty": ("duty", "%", 1.0)}
# rows measured at the nominal clock only (the others also take the 18 / 22 MHz cases)
NOMINAL_CLOCK_ONLY = {"t_nonoverlap", "t_gate_margin", "efficiency", "startup"}


def load_spec(path: Path | None = None) -> spec.SpecTable:
    return spec.load(path or SPEC)


def _nan(v) -> float:
    try:
        return float(v)
    except (TypeError, ValueError):
        return math.nan


def _drift(g, prev: str, last: str) -> float:
    """VOUT's move between the halves of a window (last - prev); NaN when a half was not measured."""
    return g(last) - g(prev)


def derive(record: Mapping, d: Design = DESIGN) -> dict:
    """Row quantities of one bench record {bench, corner, temp, vdd, f[, duty, t_step], measures}; NaN where
    a measure failed or is missing. `duty` comes out in percent. `drift` (settling benches): VOUT's move
    between the two halves of the window a row is measured in (load_step: the larger of its two windows,
    named in `drift_window`); NaN when the halves were not measured."""
    m = {k: _nan(v) for k, v in record.get("measures", {}).items()}
    g = lambda k: m.get(k, math.nan)
    out = {k: record[k] for k in ("bench", "corner", "temp", "vdd", "f")}
    out["duty"] = round(100 * float(record.get("duty", DUTY)), 9)  # (100 * 0.55 is 55.00000000000001)
    b = record["bench"]
    if b in ("startup_100u", "noload"):
        out["drift"] = _drift(g, "vprev", "vlast")
        out["drift_window"] = "the two halves of the last window"
    if b == "startup_100u":
        vout, idd = g("vout"), g("idd")
        out["vout"] = vout
        out["ripple"] = g("vmax") - g("vmin")
        if math.isnan(idd) or math.isnan(vout):
            out["efficiency"] = math.nan
        elif idd == 0:
            out["efficiency"] = math.copysign(math.inf, vout)  # non-physical: names the case
        else:
            out["efficiency"] = 100 * vout * d.i_load / (record["vdd"] * idd)
        out["t_start"] = g("tcross") - T_RAMP
        # NaN-strict (Python's min drops a NaN after the first place): a failed gap or margin fails its row,
        # and `<qty>_missing` names the measure(s) that failed for evaluate_row's message
        for qty, names in (("t_gap", ("gap1", "gap2")), ("t_margin", ("mrg1", "mrg2", "mrg3", "mrg4"))):
            out[qty], which = strict_min({k: g(k) for k in names})
            if math.isnan(out[qty]):
                out[f"{qty}_missing"] = which
    elif b == "noload":
        out["vout"] = g("vout")
        out["idd"] = g("idd")
        out["qsw"] = g("qsw")
    elif b == "load_step":
        t_step = float(record.get("t_step", T_STEP))
        out["t_step"] = t_step
        out["rout"] = (g("vlow") - g("vhigh")) / (d.i_load - I_LOW)
        out["t_settle"] = g("tband") - t_step
        out["vdip"] = g("vdip")
        windows = [(_drift(g, "vlow_prev", "vlow_last"), f"the two halves of the {I_LOW * 1e6:g} µA window "
                                                          f"before the step"),
                   (_drift(g, "vhigh_prev", "vhigh_last"), f"the two halves of the {d.i_load * 1e6:g} µA window "
                                                            f"at the end")]
        out["drift_low"], out["drift_high"] = windows[0][0], windows[1][0]
        out["drift"], out["drift_window"] = max(windows, key=lambda w: math.inf if math.isnan(w[0]) else abs(w[0]))
    elif b not in ("startup_100u", "noload"):
        raise ValueError(f"unknown bench {b!r}")
    return out


def where(rec: Mapping) -> str:
    duty = rec.get("duty")
    dt = f", duty {duty:g} %" if duty is not None and abs(duty - 100 * DUTY) > 1e-9 else ""
    return f"{rec['corner']}, {rec['temp']:g} °C, VDD {rec['vdd']:g} V, {rec['f'] / 1e6:g} MHz{dt} ({rec['bench']})"


def _limit(row: spec.Row) -> dict:
    lim = row.limits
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


def settled(rec: Mapping) -> bool:
    """The record's window(s) settled (a bench without a settling check: True)."""
    if rec["bench"] not in SETTLING_BENCHES:
        return True
    dr = rec.get("drift", math.nan)
    return dr is not None and not math.isnan(dr) and abs(dr) <= DRIFT_MAX


def unsettled_text(rec: Mapping) -> str:
    dr = rec.get("drift", math.nan)
    win = rec.get("drift_window", "the two halves of the last window")
    if dr is None or math.isnan(dr):
        return f"{win} not measured (no steady-state check) at {where(rec)}"
    return f"VOUT moved {dr * 1e3:.1f} mV between {win} at {where(rec)}"


def regulation_problem(rec: Mapping, vout_lim: Mapping) -> str | None:
    """Why a startup_100u case does not show the block regulating (VOUT at 100 µA within the vout_100u
    limits and settled); None when it does."""
    v = rec.get("vout")
    if v is None or (isinstance(v, float) and (math.isnan(v) or math.isinf(v))):
        return f"VOUT not measured at {where(rec)}"
    if not settled(rec):
        return "not settled: " + unsettled_text(rec)
    lo, hi = vout_lim.get("min"), vout_lim.get("max")
    if (lo is not None and v < lo) or (hi is not None and v > hi):
        return (f"VOUT {v:.4g} V outside {'' if lo is None else f'{lo:g}'} … {'' if hi is None else f'{hi:g}'} V "
                f"at {where(rec)}")
    return None


def _range_row(row: spec.Row, base: dict, recs: Sequence[Mapping], qty: str, lim: Mapping,
               vout_lim: Mapping) -> dict:
    """A range row (vin, fclk, duty): met when cases at both ends of the range ran and every one of them
    shows the block regulating (regulation_problem); otherwise the row fails naming the end."""
    label, unit, scale = RANGE_ROWS.get(row.id, (row.id, row.unit, 1.0))
    if not recs:
        return {**base, "worst": None, "where": "no data", "margin": None, "pass": False, "n": 0}
    bad = [(why, r) for r in recs if (why := row.non_physical(r.get(qty)))]
    if bad:
        return {**base, "worst": None, "where": f"{bad[0][0]} at {where(bad[0][1])}"
                + (f" ({len(bad)} of {len(recs)} decks)" if len(bad) > 1 else ""),
                "margin": None, "pass": False, "n": len(recs)}
    vals = sorted({float(r[qty]) for r in recs})
    lo, hi = vals[0], vals[-1]
    tol = 1e-6 * max(abs(x) for x in (lim["min"], lim["max"], 1.0) if x is not None)
    problems, counts = [], []
    for side, end in (("low", lim["min"]), ("high", lim["max"])):
        if end is None:
            continue
        at = [r for r in recs if (r[qty] <= end + tol if side == "low" else r[qty] >= end - tol)]
        name = f"the {side} end ({label} {end * scale:g} {unit})"
        if not at:
            problems.append(f"no case at {name} ran")
            continue
        nreg = [(why, r) for r in at if (why := regulation_problem(r, vout_lim))]
        if nreg:
            problems.append(f"not regulating at {name}: {nreg[0][0]}"
                            + (f" ({len(nreg)} of {len(at)} decks there)" if len(nreg) > 1 else ""))
        counts.append(f"{len(at)} at the {side} end")
    need_lo = lim["min"] if lim["min"] is not None else lo
    need_hi = lim["max"] if lim["max"] is not None else hi
    if problems:
        return {**base, "worst": [lo, hi], "where": "; ".join(problems), "margin": None, "pass": False,
                "n": len(recs)}
    return {**base, "worst": [lo, hi], "where": f"covered {lo * scale:g} … {hi * scale:g} {unit} in {len(recs)} "
                                                f"decks, regulating at both ends ({', '.join(counts)})",
            "margin": min(need_lo - lo, hi - need_hi), "pass": True, "n": len(recs)}


def evaluate_row(row: spec.Row, records: Sequence[Mapping], extra: Mapping[str, float] | None = None,
                 f_nominal: float = DESIGN.f_clk, vout_limits: Mapping | None = None) -> dict:
    """Worst value, where, margin and pass of one row over `records` (derived). A row fails, naming the
    case, on any missing, NaN, infinite or non-physical value (the row's `physical` range) and on a deck
    whose measuring window had not settled. Range rows (vin, fclk, duty) need cases at both ends that
    regulate (`vout_limits`: the vout_100u row's limits, read from the spec when not given)."""
    bench, qty, how = ROW_MEASURES[row.id]
    lim = _limit(row)
    base = {"id": row.id, "parameter": row.parameter, "unit": row.unit,
            "required": row.required if row.required is not None else f"(added) {row.derived}",
            "limit": lim, "bench": row.bench, "conditions": row.conditions}
    if bench == "estimate":
        value = (extra or {}).get(qty)
        src = (extra or {}).get(f"{qty}_where", "estimate from the primitives' geometry (no layout yet)")
        why = row.non_physical(value)
        if why:
            return {**base, "worst": None, "where": f"{why} ({src})", "margin": None, "pass": False, "n": 1}
        margin = _margin(float(value), lim)
        return {**base, "worst": float(value), "where": src, "margin": margin, "pass": bool(margin >= 0), "n": 1}
    recs = [r for r in records if bench is None or r["bench"] == bench]
    if how == "range":
        if vout_limits is None:
            vout_limits = _limit(load_spec().row("vout_100u"))
        return _range_row(row, base, recs, qty, lim, vout_limits)
    if row.id in NOMINAL_CLOCK_ONLY:
        recs = [r for r in recs if abs(r["f"] - f_nominal) < 1e-3 * f_nominal]
    vals = [(r.get(qty), r) for r in recs]
    if not vals:
        return {**base, "worst": None, "where": "no data", "margin": None, "pass": False, "n": 0}
    bad = [(why, v, r) for v, r in vals if (why := row.non_physical(v))]
    if bad:
        why, v, r = bad[0]
        if r.get(f"{qty}_missing"):   # derive named the measure(s) behind a NaN
            why = f"{why} [{r[f'{qty}_missing']} missing]"
        finite = isinstance(v, (int, float)) and math.isfinite(v)
        return {**base, "worst": float(v) if finite else None,
                "where": f"{why} at {where(r)}" + (f" ({len(bad)} of {len(vals)} decks)" if len(bad) > 1 else ""),
                "margin": None, "pass": False, "n": len(vals), "unresolved_cases": sorted(where(x) for _, _, x in bad)}
    moving = [r for _, r in vals if not settled(r)]
    if moving:
        r = max(moving, key=lambda x: abs(x.get("drift", math.nan)) if not math.isnan(x.get("drift", math.nan))
                else math.inf)
        return {**base, "worst": None, "where": f"not settled: {unsettled_text(r)} "
                                                f"({len(moving)} of {len(vals)} decks)",
                "margin": None, "pass": False, "n": len(vals), "unresolved_cases": sorted(where(x) for x in moving)}
    vals = [(float(v), r) for v, r in vals]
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
    vout = _limit(table.row("vout_100u"))
    return [evaluate_row(r, records, extra, d.f_clk, vout) for r in table.rows]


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
    at the top needs every row in both columns and a clean layout (every check of
    joltkit.verify.signoff.LAYOUT_CHECKS: both DRC engines at 0, LVS, device units, guard rings)."""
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


def reconcile(rows: Sequence[Mapping], view: str, form: str,
              entries: Sequence[unmet.Entry] | None = None) -> unmet.Reconciled:
    """The check's rows for `view` (schematic | post-layout | layout) in `form`, held against UNMET.yaml's
    cp2x entries (spec.yaml's `block`); `.ok` is the check's verdict, `.text()` what it prints."""
    entries = unmet.load() if entries is None else entries
    table = load_spec()
    return unmet.reconcile(entries, table.block, view, form, rows, table)


def layout_rows(rec: Mapping) -> list[dict]:
    """The layout record's checks (joltkit.verify.signoff.LAYOUT_CHECKS) as rows for `reconcile` (view
    layout, form signoff): each passes when the record has it clean; a failing one lists its differences."""
    from joltkit.verify.signoff import layout_rows as rows
    return [{**r, "where": str(rec.get("gds", "")) + (f": {r['where']}" if not r["pass"] else "")}
            for r in rows(dict(rec))]


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m blocks.cp2x.check", description=__doc__.splitlines()[0])
    ap.add_argument("records", type=Path, help="bench_<form>.json written by blocks.cp2x.benches")
    ap.add_argument("--out", type=Path, help="spec.json to write (default: beside the records)")
    ap.add_argument("--view", choices=("schematic", "post-layout"), default=None,
                    help="the column the records belong to (default: as the records say, else schematic)")
    args = ap.parse_args(argv)
    data = json.loads(args.records.read_text())
    lay_path = next((p / "layout.json" for p in (args.records.parent, args.records.parent.parent)
                     if (p / "layout.json").is_file()), args.records.parent / "layout.json")
    lay = json.loads(lay_path.read_text()) if lay_path.is_file() else None
    if lay and lay.get("netlist_sha256") and lay.get("netlist_sha256") == data.get("netlist_sha256"):
        from joltkit.verify.result import area_figure  # the exact area_um2, never the rounded area_mm2
        area, area_where = area_figure(lay)
        extra = {"area": area, "area_where": f"{area_where} ({lay_path.name})"}
    else:
        extra = {"area": area_estimate()}
    rows = evaluate(load_spec(), [derive(r) for r in data["records"]], extra=extra)
    out = args.out or args.records.parent / "spec.json"
    view = args.view or data.get("view", "schematic")
    rec = reconcile(rows, view, data.get("form") or "short")
    out.write_text(json.dumps(spec_json("joltkit_cp2x", rows, form=data.get("form"), view=view,
                                        netlist_sha256=data.get("netlist_sha256"), unmet_ok=rec.ok,
                                        unmet=rec.text()), indent=1, ensure_ascii=False))
    print(format_rows(rows))
    print(rec.text())
    return 0 if rec.ok else 1


if __name__ == "__main__":
    sys.exit(main())
