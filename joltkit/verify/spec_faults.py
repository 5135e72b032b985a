"""The specification check for the LDO's netlist mutants (fault campaign, joltkit/verify/campaign.py).

A netlist mutant of joltkit_ldo (a device's W/L or multiplier changed, a resistor unit dropped, a PNP moved
to the other emitter) is simulated with the LDO's own bench machinery (blocks.ldo.benches: the kit's
simulation form of the netlist, the same cases, figures and spec rows as `make ldo-benches` and the
LDO's specification faults on the fixed fault list, tests/faults/list.yaml), on the cases in CASES only. `judge` gives one of
three verdicts. The check catches a mutant only when a performance row (ROWS) that the nominal netlist passes
on those cases is measured for the mutant and its worst value, taken over the resolved points, is past the
row's limit. A row the mutant leaves unresolved (not measured: a simulation that failed, an op point the LDO's
figures flag as non-physical; or within its limit at the resolved points but with an unresolved case) catches
nothing: without a row past its limit the verdict is "unresolved", a check that could not decide (the campaign
records it as an error unless another check caught the mutant). A row that already fails on the nominal
netlist cannot catch anything and is left out (its outcome in the detail is "ignored").
"""
from __future__ import annotations

import math
from pathlib import Path

from blocks.ldo import check as C
from blocks.ldo.benches import decks as D
from blocks.ldo.benches.__main__ import Case, figures, run_all
from joltkit.spec import table as spec_table

# dc bench at tt 27 °C 2.7 V and two extremes: VOUT, load regulation and Iq (about 10 s per case)
CASES = (Case("dc", "tt", 27.0, 2.7), Case("dc", "ss", -40.0, 2.7), Case("dc", "ff", 125.0, 5.5))
# the performance rows these cases measure (vin, iout and temp are the operating conditions, not figures)
ROWS = ("vout", "iq", "load_reg")
# what judge returns for a mutant
VERDICTS = ("caught", "passed", "unresolved")


def rows(netlist: Path, folder: Path, cases=CASES) -> dict[str, dict]:
    """Spec rows (blocks.ldo.check.evaluate) of `netlist` (LVS form, .subckt joltkit_ldo VIN VOUT VSS)
    on `cases`; only rows with a measured value or a reason are returned."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    net = D.sim_netlist(Path(netlist), folder / "joltkit_ldo_sim.spice")
    probe = D.probe_netlist(net, folder / "joltkit_ldo_probe.spice")
    results = run_all(list(cases), net, probe, folder / "benches", jobs=1, progress=lambda *a, **k: None)
    fig, _ = figures(results, C.row_limits("vout"))
    out = {}
    for r in C.evaluate(spec_table.load(C.SPEC), fig):
        if r.get("measured") or "unresolved" in str(r.get("where", "")):
            out[r["id"]] = r
    return out


def _finite(v):
    """A worst value as recorded: None for a non-finite float (JSON has no NaN/inf)."""
    return None if isinstance(v, float) and not math.isfinite(v) else v


def row_outcome(nominal_row: dict, mutant_row: dict | None) -> str:
    """One row's outcome for a mutant: "ignored" (the nominal netlist does not pass the row, so it can catch
    nothing), "caught" (the row is measured for the mutant and its worst value over resolved points is past the
    limit: margin < 0), "unresolved" (the row is not measured for the mutant, or it is within the limit at
    every resolved point but has an unresolved case, a point without a value or a non-physical value, or no
    margin to judge), "passed" (measured, within the limit, every case resolved)."""
    if not nominal_row.get("pass"):
        return "ignored"
    m = mutant_row or {}
    if not m.get("measured"):
        return "unresolved"
    mg = m.get("margin")
    if isinstance(mg, (int, float)) and not isinstance(mg, bool) and math.isfinite(mg) and mg < 0:
        return "caught"
    if m.get("pass") and not m.get("unresolved_cases") and not m.get("unresolved"):
        return "passed"
    return "unresolved"


def judge(nominal: dict[str, dict], mutant: dict[str, dict]) -> tuple[str, dict]:
    """(verdict, detail) of the spec check on one mutant; verdict one of VERDICTS:

    - "caught": some row of ROWS that the nominal netlist passes is measured for the mutant and its worst value,
      taken over resolved points, is past the limit (margin < 0);
    - "unresolved": no row caught it, and some such row is left unresolved for the mutant (not measured: a
      simulation that failed, an op point the figures flag as non-physical; or within the limit at its resolved
      points with an unresolved case) -- or no row of ROWS passes on the nominal netlist, so nothing could be
      judged. It is neither a catch nor a pass: the check could not decide;
    - "passed": every such row is measured, within its limit and resolved for the mutant.

    Detail: per row of ROWS the nominal has, the nominal and mutant worst values and verdicts, the mutant's
    margin, where and unresolved cases, and the row's outcome (row_outcome)."""
    detail = {}
    for rid, n in nominal.items():
        if rid not in ROWS:
            continue
        m = mutant.get(rid)
        detail[rid] = {"nominal": _finite(n.get("worst")), "nominal_pass": bool(n.get("pass")),
                       "mutant": _finite(m.get("worst")) if m else None, "mutant_pass": bool(m and m.get("pass")),
                       "margin": _finite((m or {}).get("margin")), "measured": bool(m and m.get("measured")),
                       "where": (m or {}).get("where") if m else "not measured (no figure)",
                       "unresolved_cases": list((m or {}).get("unresolved_cases") or []),
                       "outcome": row_outcome(n, m)}
    outcomes = {d["outcome"] for d in detail.values()}
    if "caught" in outcomes:
        return "caught", detail
    if "unresolved" in outcomes or not outcomes - {"ignored"}:
        return "unresolved", detail
    return "passed", detail


def unresolved_text(detail: dict) -> str:
    """The rows a verdict "unresolved" rests on, each with its where (for a record's error text)."""
    rows = [f"{rid} ({d.get('where') or 'not measured'})" for rid, d in detail.items()
            if d.get("outcome") == "unresolved"]
    if not rows:
        return "no row of " + ", ".join(ROWS) + " passes on the nominal netlist: nothing to judge the mutant by"
    return "; ".join(rows)
