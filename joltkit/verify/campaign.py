"""Seeded fault campaign: mutants of signed-off cells, each run through the checks the original passed.

`python -m joltkit.verify.campaign --seed N --count M --jobs J [--cells SUBSTRING] [--out DIR]`

From every cell of a cell source (the primitive gallery now; a block registers its own source in SOURCES),
the campaign draws mutants of twelve kinds:

- layout (joltkit.verify.mutate.LAYOUT_MUTATIONS): spacing, narrow, via_delete, bridge, device (finger
  removed, MOS W trimmed, MiM plate trimmed), tap_delete, pin_label, well_shrink;
- reference netlist (NETLIST_MUTATIONS): wl (W or L changed), mult (m/nf/mult changed), res_drop (one
  resistor unit dropped), pnp_ratio (one PNP moved to the other emitter).

Each mutant is written and checked like the original: Magic extraction + netgen LVS and the device-unit
check (finger_check.py: MOS fingers and m/mult units, which netgen's kit setup does not compare) always; for layout mutants also both DRC engines, the MOS and bipolar guard-ring
checks and the tap-ring check (layout_checks_taps.py). Netlist mutants leave the layout as it was, so its
DRC and ring verdicts are the baseline's. A mutant is `caught` when any check fails. An uncaught mutant is `harmless` only
with a computed reason (a deleted cut whose net count did not change, with the number of redundant cuts
that still join the same two shapes); otherwise it is a `finding`. The originals are checked first
(baseline); a cell whose baseline is not clean gets no mutants.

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

from joltkit import tools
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
SOURCES: dict[str, Callable[[], list[tuple[str, Callable]]]] = {"gallery": _gallery_cells}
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


# --------------------------------------------------------------------------------------------- checks
CHECKS = ("klayout_drc", "magic_drc", "lvs", "units", "mos_rings", "bjt_ring", "tap_rings")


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
    units = check_fingers(folder / "lvs" / f"{prim.name}.ext.spice", spice, prim.name)
    res["units"] = {"failed": not units.clean, "detail": units.differences[:3]}
    if layout_too:
        kl = run_klayout_drc(gds, prim.name, folder / "drc")
        res["klayout_drc"] = {"failed": not kl.clean, "detail": kl.per_rule}
        mg = run_magic_drc(gds, prim.name, folder / "drc")
        res["magic_drc"] = {"failed": not mg.clean, "detail": mg.per_rule}
        ring = check_guard_rings(prim.cell)
        res["mos_rings"] = {"failed": not ring.clean, "detail": ring.locations[:3]}
        bjt = check_bjt_guard_ring(prim.cell)
        res["bjt_ring"] = {"failed": not bjt.clean, "detail": bjt.locations[:3]}
        taps = check_tap_rings(prim.cell)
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
                    NETLIST_MUTATIONS[kind](prim.netlist, random.Random(0))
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
    return {"ref": ref.__dict__, "cell": prim.name, "clean": not failed, "failed": failed,
            "details": {k: res[k]["detail"] for k in failed}, "seconds": round(time.monotonic() - t0, 2)}


def _mutant(plan: Plan, out: str) -> dict:
    folder = Path(out) / "mutants" / plan.id
    shutil.rmtree(folder, ignore_errors=True)
    t0 = time.monotonic()
    rec = {"id": plan.id, "kind": plan.kind, "seed": plan.seed, "ref": plan.ref.__dict__}
    try:
        prim = build(plan.ref)
        rec["cell"] = prim.name
        rng = random.Random(plan.seed)
        if plan.kind in NETLIST_MUTATIONS:
            text, desc = NETLIST_MUTATIONS[plan.kind](prim.netlist, rng)
            rec.update(variant=plan.kind, description=desc, net_count=None, facts={})
            res = run_checks(prim, folder, netlist_text=text, layout_too=False,
                             extra=EXTRA_CHECKS.get(plan.ref.source))
        else:
            for attempt in range(6):  # a seed whose random picks find no target: the next derived seed
                try:
                    m = mutate.LAYOUT_MUTATIONS[plan.kind](prim.cell, rng)
                    break
                except mutate.NotApplicable:
                    if attempt == 5:
                        raise
                    prim, rng = build(plan.ref), random.Random(plan.seed + attempt + 1)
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


def write_docs(summary: dict, path: Path = DOCS) -> Path:
    s = summary
    lines = ["# Fault campaign", "",
             f"Generated by `python -m joltkit.verify.campaign --seed {s['seed']} --count {s['count']} "
             f"--jobs {s['jobs']}{' --cells ' + repr(s['cells']) if s['cells'] else ''} --docs` "
             f"({len(s['baseline'])} cells, {s['seconds']:.0f} s). Records: build/faults/summary.json.", "",
             "Catch rate = caught / (mutants - harmless). A check is counted for every mutant it flags. Checks: "
             "klayout_drc, magic_drc (full decks), lvs (Magic + netgen), units (device units and MOS fingers, "
             "joltkit/verify/finger_check.py), mos_rings, bjt_ring, tap_rings (layout_checks*.py). "
             "A cell source (a block) joins through `SOURCES` and `EXTRA_CHECKS` in joltkit/verify/campaign.py.",
             "",
             "Two checks exist because earlier runs of this campaign found mutants that nothing caught: "
             "tap_rings (a guard ring opened in a lone ring cell or a resistor array is DRC- and LVS-clean) "
             "and units (a reference `nf` changed at equal total W, and a resistor `mult`, which the kit's "
             "netgen setup deletes before comparing, both pass netgen).",
             "",
             "| kind | mutants | caught | harmless | findings | errors | catch rate | caught by | caught only by |",
             "|---|---:|---:|---:|---:|---:|---:|---|---|"]
    for r in s["table"]:
        by = ", ".join(f"{k} {v}" for k, v in sorted(r["caught_by"].items(), key=lambda kv: -kv[1]))
        lines.append(f"| {r['kind']} | {r['mutants']} | {r['caught']} | {r['harmless']} | {r['findings']} | "
                     f"{r['errors']} | {100 * r['catch_rate']:.0f} % | {by} | "
                     f"{', '.join(f'{k} {v}' for k, v in sorted(r.get('only_by', {}).items()))} |")
    uncaught = [r for r in s["mutants"] if r["status"] in ("harmless", "finding", "error")]
    if uncaught:
        lines += ["", "Uncaught mutants:", ""]
        for r in uncaught:
            why = r.get("reason") or r.get("error") or "no check flags it"
            lines.append(f"- {r['id']} ({r.get('cell', '?')}): {r['status']}: {r.get('description', '')} -- {why}")
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(".md.tmp")
    tmp.write_text("\n".join(lines) + "\n")
    tmp.replace(path)
    return path


def run_campaign(seed: int = 1, count: int = 48, jobs: int | None = None, cells: str | None = None,
                 sources: list[str] | None = None, out: Path | None = None, kinds: list[str] | None = None,
                 progress: bool = True) -> dict:
    """Plan, run the baselines, run the mutants in parallel; write and return the summary."""
    if not isinstance(seed, int) or seed < 0:
        raise ValueError(f"seed={seed!r}: allowed an integer >= 0")
    if not isinstance(count, int) or count < 1:
        raise ValueError(f"count={count!r}: allowed an integer >= 1")
    for k in kinds or []:
        if k not in KINDS:
            raise ValueError(f"kind {k!r}: allowed {', '.join(KINDS)}")
    out = Path(out or tools.build_dir() / "faults").resolve()
    out.mkdir(parents=True, exist_ok=True)
    summary_path = out / "summary.json"
    summary_path.unlink(missing_ok=True)
    tools.check_requirements()
    jobs = jobs or min(2, os.cpu_count() or 1)
    t0 = time.monotonic()
    refs = cell_refs(sources or list(SOURCES), cells)
    if not refs:
        raise ValueError(f"cells={cells!r} matches no cell")
    plans = make_plan(refs, seed, count, kinds)
    used = sorted({p.ref for p in plans}, key=lambda r: (r.source, r.index))
    say = print if progress else (lambda *a, **k: None)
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
    summary = {"seed": seed, "count": count, "jobs": jobs, "cells": cells, "kinds": kinds or KINDS,
               "baseline": sorted(baseline, key=lambda b: (b["ref"]["source"], b["ref"]["index"])),
               "skipped": len(plans) - len(todo), "table": tabulate(records), "mutants": records,
               "seconds": round(time.monotonic() - t0, 1)}
    tmp = summary_path.with_suffix(".json.tmp")
    tmp.write_text(json.dumps(summary, indent=1, default=str))
    tmp.replace(summary_path)
    return summary


def print_table(summary: dict) -> None:
    print(f"{'kind':12s} {'mutants':>7s} {'caught':>6s} {'harmless':>8s} {'finding':>7s} {'error':>5s} {'rate':>6s}  caught by")
    for r in summary["table"]:
        by = ", ".join(f"{k} {v}" for k, v in sorted(r["caught_by"].items(), key=lambda kv: -kv[1]))
        print(f"{r['kind']:12s} {r['mutants']:7d} {r['caught']:6d} {r['harmless']:8d} {r['findings']:7d} "
              f"{r['errors']:5d} {100 * r['catch_rate']:5.0f}%  {by}")
    for r in summary["mutants"]:
        if r["status"] in ("finding", "error"):
            print(f"{r['status'].upper()}: {r['id']} {r.get('cell', '')}: {r.get('description', '')} "
                  f"{r.get('error', '')}")
    print(f"{summary['seconds']:.0f} s")


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--seed", type=int, default=1)
    ap.add_argument("--count", type=int, default=240)
    ap.add_argument("--jobs", type=int, default=None)
    ap.add_argument("--cells", default=None, help="regular expression on the cell labels")
    ap.add_argument("--source", action="append", default=None, help=f"cell source ({', '.join(SOURCES)})")
    ap.add_argument("--kind", action="append", default=None, help=f"only these kinds ({', '.join(KINDS)})")
    ap.add_argument("--out", type=Path, default=None)
    ap.add_argument("--docs", action="store_true", help=f"also write {DOCS.relative_to(DOCS.parents[1])}")
    args = ap.parse_args(argv)
    try:
        summary = run_campaign(args.seed, args.count, args.jobs, args.cells, args.source, args.out, args.kind)
    except (tools.ToolError, ValueError) as err:
        print(f"error: {err}", file=sys.stderr)
        return 2
    print_table(summary)
    if args.docs:
        print(f"wrote {write_docs(summary)}")
    bad = [r for r in summary["mutants"] if r["status"] in ("finding", "error")]
    return 1 if bad or summary["skipped"] else 0


if __name__ == "__main__":
    sys.exit(main())
