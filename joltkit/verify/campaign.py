"""Seeded fault campaign: mutants of signed-off cells, each run through the checks the original passed.

`python -m joltkit.verify.campaign --seed N --count M [--block-count B [--blocks REGEX]] --jobs J
[--cells REGEX] [--out DIR]`

From every cell of a cell source (the primitive gallery: `count` mutants; the blocks joltkit_cp2x and
joltkit_ldo: `block_count` mutants, each block drawn once per run, joltkit/verify/block_faults.py), the
campaign draws mutants of twelve kinds:

- layout (joltkit.verify.mutate.LAYOUT_MUTATIONS): spacing, narrow, via_delete, bridge, device (finger
  removed, MOS W trimmed, MiM plate trimmed), tap_delete, pin_label, well_shrink;
- reference netlist (NETLIST_MUTATIONS): wl (W or L changed), mult (m/nf/mult changed), res_drop (one
  resistor unit dropped), pnp_ratio (one PNP moved to the other emitter).

Each mutant is written and checked like the original: Magic extraction + netgen LVS and the device-unit
check (finger_check.py: MOS fingers and m/mult units, which netgen's kit setup does not compare) always; for layout mutants also both DRC engines, the MOS and bipolar guard-ring
checks and the tap-ring check (layout_checks_taps.py). Netlist mutants leave the layout as it was, so its
DRC and ring verdicts are the baseline's. A mutant is `caught` when any check fails. An uncaught mutant is `harmless` only
with a computed reason (a deleted cut whose net count did not change, with the number of redundant cuts
that still join the same two shapes); otherwise it is a `finding` (a survivor). The originals are checked first
(baseline); a cell whose baseline is not clean gets no mutants.

The campaign is a score, not a gate (CI is gated by the fixed list of named faults tests/faults/list.yaml, run
by tests/integration/test_fault_list.py): its command line ends with one score line that names the seed
(score_line), after the survivors, each said to be listed in UNMET.yaml as a fault or not (survivor_lines). Exit
status (exit_status): 0 when every mutant ran, whatever it scored; 1 when a mutant ended in an error (a check
that could not run or could not decide, such as a spec check left unresolved), when a baseline was not clean or
could not run, or when UNMET.yaml could not be read to hold the survivors to; 2 when the run could not start.

Writes <out>/summary.json (default build/faults) and, with --docs, docs/faults.md.
"""
from __future__ import annotations

import argparse
import json
import os
import random
import re
import shutil
import sys
import time
import traceback
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

from joltkit import provenance, tools
from joltkit.verify import mutate

DOCS = Path(__file__).resolve().parents[2] / "docs" / "faults.md"


# ----------------------------------------------------------------------------------------- cell sources
@dataclass(frozen=True)
class CellRef:
    """A cell the campaign can rebuild in any worker process: source name + index into that source."""

    source: str
    index: int
    label: str


def _gallery_cells() -> list[tuple[str, Callable]]:
    from joltkit.gallery import GALLERY
    from joltkit.primitives import BUILDERS

    out = []
    for e in GALLERY:
        out.append((f"{e['builder']} {e.get('size', '')} {e['params']}",
                    (lambda e=e: BUILDERS[e["builder"]](**e["params"]))))
    return out


# name -> function listing (label, factory) pairs; a factory returns an object with name, layout, cell, pins,
# netlist and write(folder) -> (gds, spice), as joltkit.primitives.Primitive does. Blocks add themselves here.
def _block_cells() -> list[tuple[str, Callable]]:
    from joltkit.verify import block_faults
    return block_faults.cells()


SOURCES: dict[str, Callable[[], list[tuple[str, Callable]]]] = {"gallery": _gallery_cells, "blocks": _block_cells}
# sources drawn once per run before their mutants (fn(out) called in the main process, before the workers start)
PREPARE: dict[str, Callable[[Path, list[str]], dict]] = {}


def _prepare_blocks(out: Path, labels: list[str]) -> dict:
    from joltkit.verify import block_faults
    return block_faults.prepare(out, tuple(labels))


PREPARE["blocks"] = _prepare_blocks
# source -> {check name: fn(prim, folder) -> (failed, detail)}: checks a source adds to every mutant of its
# cells, e.g. a block's post-layout short benches (run on the mutant's extraction in `folder`).
EXTRA_CHECKS: dict[str, dict[str, Callable[[object, Path], tuple[bool, object]]]] = {}


def cell_refs(sources: list[str], only: str | None = None) -> list[CellRef]:
    refs = []
    for s in sources:
        if s not in SOURCES:
            raise ValueError(f"cell source {s!r}: known {', '.join(SOURCES)}")
        for i, (label, _) in enumerate(SOURCES[s]()):
            if not only or re.search(only, label):
                refs.append(CellRef(s, i, label))
    return refs


def build(ref: CellRef):
    return SOURCES[ref.source]()[ref.index][1]()


# -------------------------------------------------------------------------------------- netlist mutants
_PARAM = re.compile(r"\b(W|L)=([0-9.eE+-]+)", re.I)
_MULT = re.compile(r"\b(m|nf|mult)=(\d+)", re.I)


def _device_lines(lines: list[str]) -> list[int]:
    return [i for i, ln in enumerate(lines) if ln[:1].upper() == "X"]


def _fmt(v: float) -> str:
    return f"{v:.4f}".rstrip("0").rstrip(".")


def nl_wl(text: str, rng: random.Random) -> tuple[str, str]:
    """One device's W or L scaled (snapped to the 5 nm grid)."""
    lines = text.splitlines()
    cands = [(i, m) for i in _device_lines(lines) for m in _PARAM.finditer(lines[i])]
    if not cands:
        raise mutate.NotApplicable("no W= or L= in the netlist")
    i, m = rng.choice(cands)
    old = float(m.group(2))
    for f in rng.sample((0.5, 0.8, 1.25, 1.5, 2.0), 5):
        new = round(old * f / 0.005) * 0.005
        if abs(new - old) > 1e-9 and new > 0:
            break
    lines[i] = lines[i][:m.start()] + f"{m.group(1)}={_fmt(new)}" + lines[i][m.end():]
    return "\n".join(lines) + "\n", f"{lines[i].split()[0]}: {m.group(1)} {_fmt(old)} -> {_fmt(new)}"


def nl_mult(text: str, rng: random.Random) -> tuple[str, str]:
    """One device's multiplier or finger count changed by one (never below 1)."""
    lines = text.splitlines()
    cands = [(i, m) for i in _device_lines(lines) for m in _MULT.finditer(lines[i])]
    if not cands:
        raise mutate.NotApplicable("no m=, nf= or mult= in the netlist")
    i, m = rng.choice(cands)
    old = int(m.group(2))
    new = old + 1 if old == 1 or rng.random() < 0.5 else old - 1
    lines[i] = lines[i][:m.start()] + f"{m.group(1)}={new}" + lines[i][m.end():]
    return "\n".join(lines) + "\n", f"{lines[i].split()[0]}: {m.group(1)} {old} -> {new}"


def nl_res_drop(text: str, rng: random.Random) -> tuple[str, str]:
    """One resistor unit (a res_xhigh_po instance) deleted."""
    lines = text.splitlines()
    cands = [i for i in _device_lines(lines) if "res_" in lines[i]]
    if not cands:
        raise mutate.NotApplicable("no resistor units")
    i = rng.choice(cands)
    name = lines[i].split()[0]
    del lines[i]
    return "\n".join(lines) + "\n", f"resistor unit {name} dropped"


def nl_pnp_ratio(text: str, rng: random.Random) -> tuple[str, str]:
    """One PNP moved from its emitter net to the other one (1:8 becomes 2:7 or 0:9)."""
    lines = text.splitlines()
    cands = [i for i in _device_lines(lines) if "pnp_" in lines[i]]
    emitters = sorted({lines[i].split()[3] for i in cands})
    if len(emitters) < 2:
        raise mutate.NotApplicable("no PNP array with two emitter nets")
    i = rng.choice(cands)
    f = lines[i].split()
    old = f[3]
    f[3] = rng.choice([e for e in emitters if e != old])
    lines[i] = " ".join(f)
    return "\n".join(lines) + "\n", f"{f[0]}: emitter {old} -> {f[3]}"


NETLIST_MUTATIONS: dict[str, Callable[[str, random.Random], tuple[str, str]]] = {
    "wl": nl_wl, "mult": nl_mult, "res_drop": nl_res_drop, "pnp_ratio": nl_pnp_ratio}
KINDS = list(mutate.LAYOUT_MUTATIONS) + list(NETLIST_MUTATIONS)


def _netlist_mutant(prim, kind: str, rng: random.Random) -> tuple[str, str]:
    """A netlist mutant of `prim`'s reference; a block mutates its own subcircuit only (mutate_netlist)."""
    fn = NETLIST_MUTATIONS[kind]
    return prim.mutate_netlist(fn, rng) if hasattr(prim, "mutate_netlist") else fn(prim.netlist, rng)


# --------------------------------------------------------------------------------------------- checks
CHECKS = ("klayout_drc", "magic_drc", "lvs", "units", "mos_rings", "bjt_ring", "tap_rings")
# the check(s) each kind is meant for (the CI subsets hold that some mutant of a kind is caught by one of them)
MEANT = {
    "spacing": {"klayout_drc", "magic_drc"}, "narrow": {"klayout_drc", "magic_drc"},
    "well_shrink": {"klayout_drc", "magic_drc"}, "via_delete": {"lvs"}, "bridge": {"lvs"},
    "device": {"lvs", "units"}, "tap_delete": {"mos_rings", "bjt_ring", "tap_rings"}, "pin_label": {"lvs"},
    "wl": {"lvs"}, "mult": {"lvs", "units"}, "res_drop": {"lvs"}, "pnp_ratio": {"lvs"},
}


def run_checks(prim, folder: Path, netlist_text: str | None = None, layout_too: bool = True,
               extra: dict[str, Callable] | None = None) -> dict:
    """Write `prim` (with `netlist_text` as its reference, if given) and run the checks; per check a dict
    {failed: bool, detail}. Tool failures propagate as ToolError."""
    from joltkit.verify.drc_klayout import run_klayout_drc
    from joltkit.verify.finger_check import check_fingers
    from joltkit.verify.layout_checks import check_guard_rings
    from joltkit.verify.layout_checks_bjt import check_bjt_guard_ring
    from joltkit.verify.layout_checks_taps import check_tap_rings
    from joltkit.verify.lvs import run_lvs
    from joltkit.verify.magic import run_magic_drc

    gds, spice = prim.write(folder)
    if netlist_text is not None:
        spice.write_text(netlist_text)
    res: dict[str, dict] = {}
    lvs = run_lvs(gds, prim.name, spice, folder / "lvs")
    res["lvs"] = {"failed": not lvs.clean, "detail": lvs.verdict + ("; " + "; ".join(lvs.messages[-3:])
                                                                   if not lvs.clean else "")}
    units = check_fingers(folder / "lvs" / f"{prim.name}.ext.spice", spice, prim.name,
                          top_only=getattr(prim, "units_top_only", False))
    known = set(getattr(prim, "units_known", None) or ())  # a block's baseline differences (see _baseline)
    diffs = [d for d in units.differences if d not in known]
    res["units"] = {"failed": bool(diffs), "detail": diffs[:3], "all": units.differences}
    if layout_too:
        kl = run_klayout_drc(gds, prim.name, folder / "drc")
        res["klayout_drc"] = {"failed": not kl.clean, "detail": kl.per_rule}
        mg = run_magic_drc(gds, prim.name, folder / "drc")
        res["magic_drc"] = {"failed": not mg.clean, "detail": mg.per_rule}
        own = getattr(prim, "ring_cell", prim.cell)  # a block: its own devices (kit cells have row taps)
        ring = check_guard_rings(own)
        res["mos_rings"] = {"failed": not ring.clean, "detail": ring.locations[:3]}
        bjt = check_bjt_guard_ring(own)
        res["bjt_ring"] = {"failed": not bjt.clean, "detail": bjt.locations[:3]}
        taps = check_tap_rings(own)
        res["tap_rings"] = {"failed": not taps.clean, "detail": taps.locations[:3]}
    for name, fn in (extra or {}).items():
        failed, detail = fn(prim, folder)
        res[name] = {"failed": bool(failed), "detail": detail}
    return res


# ------------------------------------------------------------------------------------------- planning
@dataclass(frozen=True)
class Plan:
    id: str
    ref: CellRef
    kind: str
    seed: int


def applicable(refs: list[CellRef]) -> dict[str, list[CellRef]]:
    """For each kind, the cells it can act on (found by trying it once on a copy of each cell)."""
    table: dict[str, list[CellRef]] = {k: [] for k in KINDS}
    for ref in refs:
        prim = build(ref)
        for kind in KINDS:
            try:
                if kind in NETLIST_MUTATIONS:
                    _netlist_mutant(prim, kind, random.Random(0))
                elif hasattr(prim, "mutate_layout"):
                    pass  # a block offers every layout kind; trying each on a whole block would cost minutes
                else:
                    ly = prim.layout.dup()
                    mutate.LAYOUT_MUTATIONS[kind](ly.cell(prim.cell.name), random.Random(0))
                table[kind].append(ref)
            except mutate.NotApplicable:
                pass
    return table


def make_plan(refs: list[CellRef], seed: int, count: int, kinds: list[str] | None = None) -> list[Plan]:
    """`count` mutants, kinds taken in turn (so every kind is represented), cells drawn at random among
    those a kind applies to; every choice from Random(seed)."""
    kinds = kinds or KINDS
    table = applicable(refs)
    usable = [k for k in kinds if table[k]]
    if not usable:
        raise ValueError("no mutation kind applies to the chosen cells")
    rng = random.Random(seed)
    plans = []
    for n in range(count):
        kind = usable[n % len(usable)]
        ref = rng.choice(table[kind])
        plans.append(Plan(f"m{n:04d}_{kind}", ref, kind, rng.randrange(2 ** 31)))
    return plans


def make_block_plan(refs: list[CellRef], seed: int, count: int, kinds: list[str] | None = None) -> list[Plan]:
    """`count` block mutants: kinds taken in turn and, per kind, the blocks it applies to taken in turn (so
    each block gets each of its kinds about equally often); seeds from Random(seed). Ids b0000_<kind>..."""
    kinds = kinds or KINDS
    table = applicable(refs)
    usable = [k for k in kinds if table[k]]
    if not usable:
        raise ValueError("no mutation kind applies to the chosen blocks")
    rng = random.Random(seed)
    plans = []
    for n in range(count):
        kind = usable[n % len(usable)]
        ref = table[kind][(n // len(usable)) % len(table[kind])]
        plans.append(Plan(f"b{n:04d}_{kind}", ref, kind, rng.randrange(2 ** 31)))
    return plans


# --------------------------------------------------------------------------------------------- workers
def _baseline(ref: CellRef, out: str) -> dict:
    folder = Path(out) / "baseline" / f"{ref.source}{ref.index:03d}"
    shutil.rmtree(folder, ignore_errors=True)
    prim = build(ref)
    t0 = time.monotonic()
    try:
        res = run_checks(prim, folder, extra=EXTRA_CHECKS.get(ref.source))
    except tools.ToolError as err:
        return {"ref": ref.__dict__, "cell": prim.name, "clean": False, "error": str(err)}
    failed = [k for k, v in res.items() if v["failed"]]
    known = []
    if getattr(prim, "units_baseline", False) and "units" in failed:
        # a block whose schematic and layout already differ in finger split (netgen passes them): the
        # differences are recorded, reported, and a mutant is caught by `units` only if it changes them
        known = res["units"]["all"]
        failed.remove("units")
    (folder / "units_known.json").write_text(json.dumps(known))
    return {"ref": ref.__dict__, "cell": prim.name, "clean": not failed, "failed": failed,
            "details": {k: res[k]["detail"] for k in failed}, "units_known": known,
            "seconds": round(time.monotonic() - t0, 2)}


def _load_known(prim, ref: CellRef, out: str) -> None:
    if getattr(prim, "units_baseline", False):
        f = Path(out) / "baseline" / f"{ref.source}{ref.index:03d}" / "units_known.json"
        prim.units_known = json.loads(f.read_text())


def _mutant(plan: Plan, out: str) -> dict:
    folder = Path(out) / "mutants" / plan.id
    shutil.rmtree(folder, ignore_errors=True)
    t0 = time.monotonic()
    rec = {"id": plan.id, "kind": plan.kind, "seed": plan.seed, "ref": plan.ref.__dict__}
    try:
        prim = build(plan.ref)
        _load_known(prim, plan.ref, out)
        rec["cell"] = prim.name
        rng = random.Random(plan.seed)
        if plan.kind in NETLIST_MUTATIONS:
            text, desc = _netlist_mutant(prim, plan.kind, rng)
            rec.update(variant=plan.kind, description=desc, net_count=None, facts={})
            res = run_checks(prim, folder, netlist_text=text, layout_too=False,
                             extra=EXTRA_CHECKS.get(plan.ref.source))
        else:
            for attempt in range(6):  # a seed whose random picks find no target: the next derived seed
                try:
                    m = prim.mutate_layout(plan.kind, rng) if hasattr(prim, "mutate_layout") else \
                        mutate.LAYOUT_MUTATIONS[plan.kind](prim.cell, rng)
                    break
                except mutate.NotApplicable:
                    if attempt == 5:
                        raise
                    prim, rng = build(plan.ref), random.Random(plan.seed + attempt + 1)
                    _load_known(prim, plan.ref, out)
            rec.update(variant=m.variant, description=m.description, net_count=m.net_count, facts=m.facts)
            res = run_checks(prim, folder, extra=EXTRA_CHECKS.get(plan.ref.source))
    except tools.ToolError as err:
        rec.update(status="error", error=str(err), seconds=round(time.monotonic() - t0, 2))
        return rec
    except Exception as err:  # a crash in the generator itself is reported, not hidden
        rec.update(status="error", error=f"{type(err).__name__}: {err}",
                   trace=traceback.format_exc(limit=4), seconds=round(time.monotonic() - t0, 2))
        return rec
    caught_by = [k for k in [*CHECKS, *(k for k in res if k not in CHECKS)] if res.get(k, {}).get("failed")]
    rec["checks"] = {k: v["failed"] for k, v in res.items()}
    rec["caught_by"] = caught_by
    rec["details"] = {k: res[k]["detail"] for k in caught_by}
    if caught_by:
        rec["status"] = "caught"
    else:
        reason = harmless_reason(rec)
        rec["status"] = "harmless" if reason else "finding"
        if reason:
            rec["reason"] = reason
    rec["seconds"] = round(time.monotonic() - t0, 2)
    return rec


def harmless_reason(rec: dict) -> str | None:
    """Why an uncaught mutant cannot change the circuit, from computed facts; None if there is no such reason.

    A deleted cut is harmless when (a) the conductor net count is unchanged and other cuts of the same layer
    still join the same two conductor shapes (a redundant cut), or (b) every device terminal piece (gate and
    resistor-head poly, source/drain/tap diffusion, MiM plates) and every pin label stays in the same net as
    before: the cut only cut off a stub that carries no terminal (mutate.terminal_partition)."""
    if rec["kind"] == "via_delete":
        n0, n1 = rec["net_count"]
        f = rec["facts"]
        k = f.get("redundant_neighbours", 0)
        if n0 == n1 and k > 0:
            return f"redundant cut: {k} other {f['cut']} still join the same two shapes; " \
                   f"conductor nets {n0} before and after"
        if f.get("terminal_nets_unchanged"):
            return f"dangling stub: conductor nets {n0} -> {n1}, but all {f['terminals']} device terminals " \
                   f"and pin labels stay on the nets they were on"
    return None


# -------------------------------------------------------------------------------------- spec check (LDO)
def _spec_one(rec_id: str, netlist: str, folder: str) -> tuple[str, dict, str | None]:
    """(id, spec rows, error): the rows of one netlist, or no rows and the error that stopped its run."""
    from joltkit.verify import spec_faults
    try:
        return rec_id, spec_faults.rows(Path(netlist), Path(folder)), None
    except Exception as err:  # a bench that could not run leaves every row unresolved, named by the error
        return rec_id, {}, f"{type(err).__name__}: {err}"


def add_spec_checks(summary: dict, out: Path, jobs: int, say=print) -> dict:
    """The specification check (joltkit/verify/spec_faults.py) on every LDO netlist mutant of `summary`:
    the mutant's reference netlist as written in <out>/mutants/<id>/ is simulated on spec_faults.CASES
    beside the nominal one, and each mutant is judged (apply_spec_verdicts). Updates the records and tables
    in place; returns the summary."""
    from joltkit.verify import spec_faults
    out = Path(out)
    todo = [r for r in summary["mutants"] if r.get("cell") == "joltkit_ldo" and r["kind"] in NETLIST_MUTATIONS
            and r["status"] != "error"]
    if not todo:
        return summary
    nominal_net = out / "blocks" / "joltkit_ldo" / "joltkit_ldo_ref.spice"
    say(f"spec check: nominal LDO and {len(todo)} netlist mutants on {len(spec_faults.CASES)} dc cases", flush=True)
    t0 = time.monotonic()
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        futs = [pool.submit(_spec_one, "nominal", str(nominal_net), str(out / "spec" / "nominal"))]
        futs += [pool.submit(_spec_one, r["id"], str(out / "mutants" / r["id"] / "joltkit_ldo.spice"),
                             str(out / "spec" / r["id"])) for r in todo]
        got, errors = {}, {}
        for f in futs:
            rid, rows, err = f.result()
            got[rid] = rows
            if err:
                errors[rid] = err
    apply_spec_verdicts(summary, todo, got.pop("nominal"), got, errors)
    summary["spec"]["seconds"] = round(time.monotonic() - t0, 1)
    return summary


def apply_spec_verdicts(summary: dict, todo: list[dict], nominal: dict, got: dict[str, dict],
                        errors: dict[str, str] | None = None) -> dict:
    """Judge each record of `todo` (spec_faults.judge: caught, passed or unresolved) against `nominal` and
    update it in place; `got` holds each record's spec rows, `errors` the runs that raised (by id, "nominal"
    for the nominal netlist's run).

    - caught: `spec` joins caught_by and the record is caught (its failing rows in details["spec"]);
    - passed: nothing changes (checks["spec"] is False);
    - unresolved: never a catch. A record no other check caught becomes an error naming the unresolved rows and
      their where (a check that could not decide is neither a catch nor a survivor); a record another check
      caught stays caught and keeps the rows in `spec_unresolved`.
    Sets summary["spec"] (cases, count, nominal rows, verdict counts) and rebuilds the block tables."""
    from joltkit.verify import spec_faults
    errors = errors or {}
    for r in todo:
        verdict, detail = spec_faults.judge(nominal, got.get(r["id"], {}))
        r["checks"]["spec"] = verdict == "caught"
        r["spec_verdict"] = verdict
        r.setdefault("spec", detail)
        if verdict == "caught":
            r["caught_by"].append("spec")
            r["details"]["spec"] = {k: v for k, v in detail.items() if v["outcome"] == "caught"}
            if r["status"] != "caught":
                r["status"] = "caught"
                r.pop("reason", None)
        elif verdict == "unresolved":
            why = spec_faults.unresolved_text(detail)
            run_error = "; ".join(f"{k} run: {errors[k]}" for k in ("nominal", r["id"]) if k in errors)
            if run_error:
                why += f" ({run_error})"
            if r["status"] == "caught":
                r["spec_unresolved"] = why
            else:
                r["status"] = "error"
                r["error"] = f"spec check unresolved: {why}"
                r.pop("reason", None)
    summary["spec"] = {"cases": [c.label for c in spec_faults.CASES], "mutants": len(todo),
                       "nominal": {k: {"worst": v.get("worst"), "pass": v.get("pass")} for k, v in nominal.items()},
                       "verdicts": {v: sum(r.get("spec_verdict") == v for r in todo) for v in spec_faults.VERDICTS},
                       **({"nominal_error": errors["nominal"]} if "nominal" in errors else {})}
    by_cell: dict[str, list[dict]] = {}
    for r in summary["mutants"]:
        if r["ref"]["source"] == "blocks":
            by_cell.setdefault(r["ref"]["label"], []).append(r)
    summary["block_tables"] = {k: tabulate(v) for k, v in sorted(by_cell.items())}
    return summary


# ----------------------------------------------------------------------------------------------- report
def tabulate(records: list[dict]) -> list[dict]:
    rows = []
    for kind in KINDS:
        rs = [r for r in records if r["kind"] == kind]
        if not rs:
            continue
        by: dict[str, int] = {}
        only: dict[str, int] = {}  # mutants that this check alone caught
        for r in rs:
            for c in r.get("caught_by", []):
                by[c] = by.get(c, 0) + 1
            if len(r.get("caught_by", [])) == 1:
                only[r["caught_by"][0]] = only.get(r["caught_by"][0], 0) + 1
        caught = sum(r["status"] == "caught" for r in rs)
        harmless = sum(r["status"] == "harmless" for r in rs)
        rows.append({"kind": kind, "mutants": len(rs), "caught": caught, "harmless": harmless,
                     "findings": sum(r["status"] == "finding" for r in rs),
                     "errors": sum(r["status"] == "error" for r in rs),
                     "catch_rate": round(caught / max(1, len(rs) - harmless), 4), "caught_by": by,
                     "only_by": only})
    return rows


def _md_table(rows: list[dict]) -> list[str]:
    lines = ["| kind | mutants | caught | harmless | findings | errors | catch rate | caught by | caught only by |",
             "|---|---:|---:|---:|---:|---:|---:|---|---|"]
    for r in rows:
        by = ", ".join(f"{k} {v}" for k, v in sorted(r["caught_by"].items(), key=lambda kv: -kv[1]))
        lines.append(f"| {r['kind']} | {r['mutants']} | {r['caught']} | {r['harmless']} | {r['findings']} | "
                     f"{r['errors']} | {100 * r['catch_rate']:.0f} % | {by} | "
                     f"{', '.join(f'{k} {v}' for k, v in sorted(r.get('only_by', {}).items()))} |")
    return lines


def _uncaught(records: list[dict]) -> list[str]:
    out = []
    for r in records:
        if r["status"] in ("harmless", "finding", "error"):
            why = r.get("reason") or r.get("error") or "no check flags it"
            out.append(f"- {r['id']} ({r.get('cell', '?')}): {r['status']}: {r.get('description', '')} -- {why}")
    return out


BLOCK_NOTES = [
    "Each block is drawn once per run (blocks/cp2x/layout.build, blocks/ldo/layout.layout) into "
    "build/faults/blocks/<name>/ with its LVS reference; every mutant is a copy read back from that GDS, "
    "mutated with a seed from the plan (joltkit/verify/block_faults.py). The mutants run through the "
    "block sign-off's checks (KLayout full deck, Magic drc(full), netgen LVS; for cp2x the hd cells against "
    "the kit's netlists) and the campaign's own (units, ring checks on the block's own shapes).",
    "",
    "- cp2x keeps the kit's hd cells as subcells: a mutation is applied to a flattened copy and carried "
    "back to the top cell as a per-layer difference; one that would change a kit cell is refused and the next "
    "derived seed is drawn. device, tap_delete and well_shrink see the block's own shapes only; pin_label "
    "moves the block's pin labels only (VDD VOUT VSS CLK; VIN VOUT VSS), not net-name labels.",
    "- Netlist mutants change the block's own subcircuit in the reference (never the kit's hd subcircuits, "
    "nor the LDO's list of primitive dummies); the layout stays the signed-off one, so LVS or units must "
    "see the difference. With --spec the LDO's netlist mutants are also simulated (joltkit/verify/spec_faults.py: "
    "the LDO's own benches, figures and spec rows, on the dc cases listed below) and `spec` catches a mutant "
    "only when a row the nominal netlist passes on those cases is measured for the mutant and its worst value "
    "over the resolved points is past the limit; a row the mutant leaves unresolved (not measured, or an "
    "unresolved case or non-physical value with no resolved point past the limit) catches nothing, and a "
    "mutant no other check catches is then an error, not a catch. It shows which schematic faults the "
    "specification alone would have caught had the layout followed the schematic. The cp2x netlist mutants "
    "get no spec check (its benches are transients of tens of seconds per case at 18 MHz). A resistor "
    "multiplier is invisible to the spec check: with the kit's combined library in ngspice-45 neither `m=2` "
    "nor `mult=2` on a res_xhigh_po_1p41 instance changes its current (measured: 49.54 uA at 1 V, L=13.64, "
    "for m=1, m=2 and mult=2), so such a mutant simulates exactly as the nominal netlist; units catches it "
    "against the layout. The LDO's own netlist uses m=1 mult=1 on every resistor, so its benches are not "
    "affected.",
    "- Post-layout benches are not run for block mutants (too costly for what they would add): a mutant "
    "would need its own R+C extraction (LDO 2 min) and bench set "
    "(cp2x short form, LDO short form: tens of minutes each), and the blocks' own post-layout columns do "
    "not all pass yet (README status), so a failing row could not be told from the baseline's.",
    "- units on a block compares the block's own devices (its top subcircuit) and is judged against the "
    "block's baseline: the drawn blocks already differ from their schematics in finger split, which netgen "
    "passes (summed W). Those baseline differences are listed below (a finding for the block owners), and a "
    "mutant is caught by units only if it changes them.",
]


def command(s: dict) -> str:
    """The command of the campaign run `s` (its summary), as `--docs` writes it on docs/faults.md."""
    return (f"python -m joltkit.verify.campaign --seed {s['seed']} --count {s['count']} "
            f"--jobs {s['jobs']}{' --cells ' + repr(s['cells']) if s.get('cells') else ''}"
            f"{' --block-count ' + str(s.get('block_count')) if s.get('block_count') else ''}"
            f"{' --spec' if s.get('spec') else ''} --docs")


def header_lines(s: dict, page_commit: str | None = None, page_date: str | None = None) -> list[str]:
    """The page's title and head: the campaign's command, its run (the commit of the sources it drew, its date;
    'not recorded' where the summary holds none) and the page's own commit and date where they differ."""
    return ["# Fault campaign", "",
            f"Generated by `{command(s)}` ({len(s['baseline'])} cells, {s['seconds']:.0f} s; run: "
            f"{provenance.run_name(s, netlist=False)}). Records: build/faults/summary.json. "
            + provenance.page_line([s], page_commit, page_date), ""]


def role_line(seed: int) -> str:
    """The page's sentence on what the campaign is for (a score printed with its seed; CI's gate is elsewhere)."""
    return (f"This campaign is a score, not a gate: its mutants are drawn at random from its seed (seed {seed} on "
            "this page), and its run ends with one score line that names the seed (`make faults SEED=N` runs "
            "another seed). CI is gated by a fixed list of named faults instead, tests/faults/list.yaml, run by "
            "tests/integration/test_fault_list.py. A mutant whose check could not run or could not decide (a tool "
            "error, a spec check left unresolved) is an error, neither caught nor a survivor, and the run exits "
            "non-zero. A survivor (a mutant no check catches) that is not a proven-harmless cut goes into "
            "UNMET.yaml as an uncaught fault (view `fault`); the score line says of each survivor whether "
            "UNMET.yaml lists it.")


def write_docs(summary: dict, path: Path = DOCS) -> Path:
    s = summary
    lines = header_lines(s, *provenance.page_stamp()) + [role_line(s["seed"]), "",
             "Catch rate = caught / (mutants - harmless). A check is counted for every mutant it flags. Checks: "
             "klayout_drc, magic_drc (full decks), lvs (Magic + netgen), units (device units and MOS fingers, "
             "joltkit/verify/finger_check.py), mos_rings, bjt_ring, tap_rings (layout_checks*.py). "
             "A cell source (a block) joins through `SOURCES` and `EXTRA_CHECKS` in joltkit/verify/campaign.py.",
             "",
             "Two checks exist because earlier runs of this campaign found mutants that nothing caught: "
             "tap_rings (a guard ring opened in a lone ring cell or a resistor array is DRC- and LVS-clean) "
             "and units (a reference `nf` changed at equal total W, and a resistor `mult`, which the kit's "
             "netgen setup deletes before comparing, both pass netgen).",
             ""]
    gallery = [r for r in s["mutants"] if r["ref"]["source"] != "blocks"]
    if gallery:
        lines += ["## Primitives (gallery)", ""] + _md_table(s["table"])
        unc = _uncaught(gallery)
        if unc:
            lines += ["", "Uncaught mutants:", ""] + unc
    if s.get("block_tables"):
        lines += ["", "## Blocks", "", *BLOCK_NOTES, ""]
        if s.get("spec"):
            sp = s["spec"]
            nom = ", ".join(f"{k} {v['worst']:.4g}" for k, v in sp["nominal"].items()
                            if v["pass"] and k in ("vout", "iq", "load_reg") and isinstance(v["worst"], (int, float)))
            lines += [f"Spec check cases: {'; '.join(sp['cases'])}; nominal worst values (passing): {nom}; "
                      f"{sp['mutants']} LDO netlist mutants in {sp['seconds']:.0f} s.", ""]
        drawn = s.get("blocks_drawn_seconds") or {}
        for b in s["baseline"]:
            if b["ref"]["source"] != "blocks":
                continue
            name = b["cell"]
            recs = [r for r in s["mutants"] if r.get("cell") == name]
            secs = [r["seconds"] for r in recs]
            lines += [f"### {name}", "",
                      f"Drawn once in {drawn.get(name, '?')} s; baseline "
                      f"{'clean' if b['clean'] else 'NOT clean (' + ', '.join(b.get('failed') or [b.get('error', '?')]) + '), its mutants skipped'} "
                      f"({b.get('seconds', '?')} s of checks); {len(recs)} mutants, "
                      f"{(sum(secs) / len(secs)) if secs else 0:.0f} s each on average.", ""]
            if b.get("units_known"):
                lines += ["Baseline unit differences (schematic against layout; netgen passes them):", ""]
                lines += [f"- {d}" for d in b["units_known"]] + [""]
            lines += _md_table(s["block_tables"].get(name, []))
            specd = [r for r in recs if "spec" in r.get("checks", {})]
            if specd:
                unres = sum(_spec_verdict(r) == "unresolved" for r in specd)
                lines += ["", f"Spec check on the {len(specd)} netlist mutants "
                          f"({sum(r['checks']['spec'] for r in specd)} caught by spec"
                          f"{f', {unres} unresolved' if unres else ''}):", ""]
                for r in specd:
                    d = r.get("spec", {})
                    vals = "; ".join(f"{k} {v['mutant']:.4g}" + _spec_mark(v)
                                     for k, v in d.items() if k in ("vout", "iq", "load_reg")
                                     and isinstance(v.get("mutant"), (int, float)))
                    verdict = _spec_verdict(r)
                    said = {"caught": "caught", "passed": "passes the spec rows"}.get(
                        verdict, "unresolved: " + (r.get("spec_unresolved")
                                          or r.get("error", "").removeprefix("spec check unresolved: ")))
                    lines.append(f"- {r['id']}: {r.get('description', '')}: {said} ({vals or 'not measured'})")
            unc = _uncaught(recs)
            lines += ["", "Uncaught mutants:", ""] + (unc or ["- none"]) + [""]
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(".md.tmp")
    tmp.write_text("\n".join(lines) + "\n")
    tmp.replace(path)
    return path


def _spec_verdict(r: dict) -> str:
    """A record's spec verdict (caught, passed, unresolved); a summary written before the verdict was recorded
    holds only checks["spec"]."""
    return r.get("spec_verdict") or ("caught" if r.get("checks", {}).get("spec") else "passed")


def _spec_mark(v: dict) -> str:
    """The mark after a row's mutant value on the page: FAIL past the limit, unresolved, or nothing."""
    outcome = v.get("outcome")
    if outcome is None:  # a summary written before the row outcome was recorded
        return "" if v.get("mutant_pass") else " FAIL"
    return {"caught": " FAIL", "unresolved": " unresolved"}.get(outcome, "")


def _revision() -> str:
    """The sources the run drew (git describe --always --dirty), or '' outside a git tree."""
    import subprocess
    try:
        return subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True,
                              cwd=Path(__file__).parent, timeout=30).stdout.strip()
    except (OSError, subprocess.SubprocessError):
        return ""


def run_campaign(seed: int = 1, count: int = 48, jobs: int | None = None, cells: str | None = None,
                 sources: list[str] | None = None, out: Path | None = None, kinds: list[str] | None = None,
                 progress: bool = True, block_count: int = 0, blocks: str | None = None, spec: bool = False) -> dict:
    """Plan, run the baselines, run the mutants in parallel; write and return the summary.

    `count` mutants over the cells of `sources` (default the gallery) whose label matches `cells`, plus
    `block_count` mutants over the blocks whose name matches `blocks` (make_block_plan); each block is drawn
    once (PREPARE) before any of its mutants runs."""
    if not isinstance(seed, int) or seed < 0:
        raise ValueError(f"seed={seed!r}: allowed an integer >= 0")
    if not isinstance(count, int) or count < 0:
        raise ValueError(f"count={count!r}: allowed an integer >= 0")
    if not isinstance(block_count, int) or block_count < 0:
        raise ValueError(f"block_count={block_count!r}: allowed an integer >= 0")
    if count + block_count < 1:
        raise ValueError("count + block_count must be >= 1")
    for k in kinds or []:
        if k not in KINDS:
            raise ValueError(f"kind {k!r}: allowed {', '.join(KINDS)}")
    out = Path(out or tools.build_dir() / "faults").resolve()
    out.mkdir(parents=True, exist_ok=True)
    date = provenance.now()  # the run's date, named beside its sources' commit on docs/faults.md
    summary_path = out / "summary.json"
    summary_path.unlink(missing_ok=True)
    tools.check_requirements()
    jobs = jobs or min(2, os.cpu_count() or 1)
    t0 = time.monotonic()
    say = print if progress else (lambda *a, **k: None)
    plans: list[Plan] = []
    if count:
        refs = cell_refs([x for x in (sources or ["gallery"]) if x != "blocks"], cells)
        if not refs:
            raise ValueError(f"cells={cells!r} matches no cell")
        plans += make_plan(refs, seed, count, kinds)
    prepared = {}
    if block_count:
        brefs = [r for r in cell_refs(["blocks"], blocks)]
        if not brefs:
            raise ValueError(f"blocks={blocks!r} matches no block")
        say(f"drawing {len(brefs)} block(s) once: {', '.join(r.label for r in brefs)}", flush=True)
        prepared = PREPARE["blocks"](out, [r.label for r in brefs])
        plans += make_block_plan(brefs, seed, block_count, kinds)
    used = sorted({p.ref for p in plans}, key=lambda r: (r.source, r.index))
    say(f"fault campaign: seed {seed}, {len(plans)} mutants over {len(used)} cells, {jobs} jobs", flush=True)
    records: list[dict] = []
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        base = {pool.submit(_baseline, r, str(out)): r for r in used}
        baseline = [f.result() for f in as_completed(base)]
        bad = {(b["ref"]["source"], b["ref"]["index"]) for b in baseline if not b["clean"]}
        for b in baseline:
            if not b["clean"]:
                say(f"baseline NOT clean, its mutants skipped: {b['cell']}: {b.get('failed') or b.get('error')}")
        todo = [p for p in plans if (p.ref.source, p.ref.index) not in bad]
        futs = {pool.submit(_mutant, p, str(out)): p for p in todo}
        for n, fut in enumerate(as_completed(futs), 1):
            rec = fut.result()
            records.append(rec)
            say(f"[{n}/{len(todo)}] {rec['id']} {rec.get('cell', '')}: {rec['status']}"
                f"{' by ' + ','.join(rec['caught_by']) if rec.get('caught_by') else ''} ({rec['seconds']:.1f} s)",
                flush=True)
    records.sort(key=lambda r: r["id"])
    by_cell: dict[str, list[dict]] = {}
    for r in records:
        if r["ref"]["source"] == "blocks":
            by_cell.setdefault(r["ref"]["label"], []).append(r)
    summary = {"seed": seed, "count": count, "jobs": jobs, "cells": cells, "kinds": kinds or KINDS,
               "block_count": block_count, "blocks": blocks, "out": str(out), "revision": _revision(), "date": date,
               "blocks_drawn_seconds": prepared,
               "block_tables": {k: tabulate(v) for k, v in sorted(by_cell.items())},
               "baseline": sorted(baseline, key=lambda b: (b["ref"]["source"], b["ref"]["index"])),
               "skipped": len(plans) - len(todo),
               "table": tabulate([r for r in records if r["ref"]["source"] != "blocks"]), "mutants": records,
               "seconds": round(time.monotonic() - t0, 1)}
    if spec:
        add_spec_checks(summary, out, jobs, say)
        summary["seconds"] = round(time.monotonic() - t0, 1)
    tmp = summary_path.with_suffix(".json.tmp")
    tmp.write_text(json.dumps(summary, indent=1, default=str))
    tmp.replace(summary_path)
    return summary


def print_table(summary: dict) -> None:
    """The tables per cell source and block, the records that ended in an error, and the run's time (the
    survivors and the score line follow: survivor_lines, score_line)."""
    for name, rows in [("primitives", summary["table"]), *summary.get("block_tables", {}).items()]:
        if rows:
            _print_rows(name, rows)
    for r in summary["mutants"]:
        if r["status"] == "error":
            print(f"ERROR: {r['id']} {r.get('cell', '')}: {r.get('description', '')} {r.get('error', '')}")
    print(f"{summary['seconds']:.0f} s")


def _n(count: int, word: str) -> str:
    return f"{count} {word}{'' if count == 1 else 's'}"


def score_line(summary: dict) -> str:
    """The run's one-line score, naming its seed: caught of the non-harmless mutants (caught, survivors and
    errors), the harmless ones by reason, survivors (status finding), errors (a check that could not run or
    decide), and mutants skipped because their cell's baseline was not clean."""
    recs = summary["mutants"]
    caught = sum(r["status"] == "caught" for r in recs)
    harmless = [r for r in recs if r["status"] == "harmless"]
    survivors = sum(r["status"] == "finding" for r in recs)
    errors = sum(r["status"] == "error" for r in recs)
    counted = len(recs) - len(harmless)
    rate = f"{100 * caught / counted:.1f} %" if counted else "no rate: none counted"
    why: dict[str, int] = {}
    for r in harmless:
        k = str(r.get("reason") or "no reason").split(":")[0]
        why[k] = why.get(k, 0) + 1
    reasons = (" (" + ", ".join(k if len(why) == 1 else f"{v} {k}" for k, v in sorted(why.items())) + ")"
               if why else "")
    line = (f"fault campaign seed {summary['seed']}: {caught} of {counted} non-harmless mutants caught ({rate}); "
            f"{len(harmless)} harmless{reasons}; {_n(survivors, 'survivor')}; {_n(errors, 'error')}")
    bad = [b for b in summary.get("baseline", []) if not b.get("clean")]
    if summary.get("skipped") or bad:
        line += (f"; {summary.get('skipped', 0)} skipped (baseline not clean: "
                 f"{', '.join(b.get('cell', '?') for b in bad)})")
    return line


# A survivor of a known kind and the UNMET.yaml entry (status not built, view `fault`) that lists it: the entry's
# row -> a test on the record. A survivor also matches a fault entry whose row name appears in its description.
UNMET_FAULTS: dict[str, Callable[[dict], bool]] = {
    # the licon that joins a precision-resistor head to its li1 pad deleted in a gallery resistor array (all
    # poly of a jk_res_ cell is resistor poly): Magic reads the head as contacted whether or not a licon is
    # drawn, so no check sees the open (tests/faults/res_head_licon_open.py plants it)
    "res_head_licon_open": lambda r: r.get("kind") == "via_delete" and str(r.get("cell", "")).startswith("jk_res_")
    and (r.get("facts") or {}).get("cut") == "licon" and "(poly to li1)" in str(r.get("description", "")),
}


def unmet_fault_entry(rec: dict, entries) -> object | None:
    """The UNMET.yaml fault entry (not built, view `fault`) that lists the survivor `rec`, or None: by
    UNMET_FAULTS, or by the entry's row name in the record's description."""
    for e in entries:
        if e.built or e.view != "fault":
            continue
        test = UNMET_FAULTS.get(e.row)
        if (test and test(rec)) or e.row in str(rec.get("description", "")):
            return e
    return None


def survivor_lines(summary: dict, entries) -> list[str]:
    """One line per survivor (status finding): its id, cell and description, and the UNMET.yaml fault entry
    that lists it or `not in UNMET.yaml`; then UNMET.yaml's fault entries, so the two lists stand side by
    side. `entries`: joltkit.spec.unmet.load()'s entries."""
    found = [r for r in summary["mutants"] if r["status"] == "finding"]
    if not found:
        return []
    faults = [e for e in entries if not e.built and e.view == "fault"]
    out = ["survivors (no check catches them; each must be listed in UNMET.yaml as a fault):"]
    for r in found:
        e = unmet_fault_entry(r, faults)
        where = f"UNMET.yaml: {e.block} / fault / {e.row}" if e else "not in UNMET.yaml"
        out.append(f"  {r['id']} {r.get('cell', '')}: {r.get('description', '')} -- {where}")
    out.append("UNMET.yaml fault entries: " + ("; ".join(f"{e.block} / fault / {e.row}" for e in faults)
                                               if faults else "none"))
    return out


def exit_status(summary: dict) -> int:
    """0 when every mutant ran and every baseline was clean (caught, harmless and survivors are a score, not
    a failure); 1 when a mutant ended in an error (a check that could not run or decide) or a baseline was
    not clean or could not run (its mutants skipped)."""
    if any(r["status"] == "error" for r in summary["mutants"]):
        return 1
    if summary.get("skipped") or any(not b.get("clean") for b in summary.get("baseline", [])):
        return 1
    return 0


def _print_rows(name: str, rows: list[dict]) -> None:
    print(name)
    print(f"{'kind':12s} {'mutants':>7s} {'caught':>6s} {'harmless':>8s} {'finding':>7s} {'error':>5s} {'rate':>6s}  caught by")
    for r in rows:
        by = ", ".join(f"{k} {v}" for k, v in sorted(r["caught_by"].items(), key=lambda kv: -kv[1]))
        print(f"{r['kind']:12s} {r['mutants']:7d} {r['caught']:6d} {r['harmless']:8d} {r['findings']:7d} "
              f"{r['errors']:5d} {100 * r['catch_rate']:5.0f}%  {by}")


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--seed", type=int, default=1)
    ap.add_argument("--count", type=int, default=240)
    ap.add_argument("--jobs", type=int, default=None)
    ap.add_argument("--cells", default=None, help="regular expression on the cell labels")
    ap.add_argument("--source", action="append", default=None, help=f"cell source ({', '.join(SOURCES)})")
    ap.add_argument("--kind", action="append", default=None, help=f"only these kinds ({', '.join(KINDS)})")
    ap.add_argument("--block-count", type=int, default=0, help="mutants over the blocks (cp2x, LDO)")
    ap.add_argument("--blocks", default=None, help="regular expression on the block names")
    ap.add_argument("--spec", action="store_true", help="also the LDO spec check on its netlist mutants")
    ap.add_argument("--out", type=Path, default=None)
    ap.add_argument("--docs", action="store_true", help=f"also write {DOCS.relative_to(DOCS.parents[1])}")
    args = ap.parse_args(argv)
    try:
        summary = run_campaign(args.seed, args.count, args.jobs, args.cells, args.source, args.out, args.kind,
                               block_count=args.block_count, blocks=args.blocks, spec=args.spec)
    except (tools.ToolError, ValueError) as err:
        print(f"error: {err}", file=sys.stderr)
        return 2
    print_table(summary)
    if args.docs:
        print(f"wrote {write_docs(summary)}")
    status = exit_status(summary)
    if any(r["status"] == "finding" for r in summary["mutants"]):
        from joltkit.spec import unmet
        try:
            entries = unmet.load()
        except (OSError, unmet.UnmetError) as err:  # the survivors cannot be held to the list: not a pass
            print(f"error: UNMET.yaml could not be read, so the survivors cannot be held to it: {err}")
            entries, status = [], 1
        for line in survivor_lines(summary, entries):
            print(line)
    print(score_line(summary))
    return status


if __name__ == "__main__":
    sys.exit(main())
