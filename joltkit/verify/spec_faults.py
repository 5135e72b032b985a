"""The specification check for the LDO's netlist mutants (fault campaign, joltkit/verify/campaign.py).

A netlist mutant of joltkit_ldo (a device's W/L or multiplier changed, a resistor unit dropped, a PNP moved
to the other emitter) is simulated with the LDO's own bench machinery (blocks.ldo.benches: the kit's
simulation form of the netlist, the same cases, figures and spec rows as `make ldo-benches` and the
planted faults of tests/integration/test_ldo_faults.py), on the cases in CASES only. The check fails when a
performance row (ROWS) that the nominal netlist passes on those cases fails for the mutant (a row whose
op point the LDO's figures flag as non-physical fails, as in `make ldo-check`); a row that already fails on
the nominal netlist cannot catch anything and is left out (named in the detail).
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


def judge(nominal: dict[str, dict], mutant: dict[str, dict]) -> tuple[bool, dict]:
    """(failed, detail): failed when a row the nominal netlist passes fails (or is not measured) for the
    mutant. Detail: per row the nominal and mutant worst values and verdicts."""
    detail, failed = {}, False
    for rid, n in nominal.items():
        if rid not in ROWS:
            continue
        m = mutant.get(rid)
        mw = m.get("worst") if m else None
        detail[rid] = {"nominal": n.get("worst"), "nominal_pass": bool(n.get("pass")),
                       "mutant": mw if mw is None or not isinstance(mw, float) or math.isfinite(mw) else None,
                       "mutant_pass": bool(m and m.get("pass")), "where": (m or {}).get("where")}
        if n.get("pass") and not (m and m.get("pass")):
            failed = True
    return failed, detail
