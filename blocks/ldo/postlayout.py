"""Post-layout specification of joltkit_ldo: the short benches on the schematic and on the extracted (R+C)
netlist, side by side; writes build/ldo/spec_post.json.

    .venv/bin/python -m blocks.ldo.postlayout [--pex build/ldo/joltkit_ldo_pex.spice]
        [--sch build/ldo/layout/ref/joltkit_ldo.spice] [--jobs N] [--only dc,dropout,...] [--md docs/ldo/postlayout.md]

The cases are the benches' short form (blocks.ldo.benches.cases("short"): tt 27 °C and the two extremes
SHORT_EXTREMES), run through the benches' own deck templates, pool and figure extraction; the rows are held
against spec.yaml by blocks.ldo.check.evaluate. Nothing here edits those modules: the only difference between
the two columns is the netlist included by the decks.

The schematic column uses the netlist the layout was LVS-matched against (layout/ref/joltkit_ldo.spice,
written by `python -m blocks.ldo.layout`) in the kit's simulation form (decks.sim_netlist, as the benches),
so both columns describe the same circuit.

Loop-gain probe on the extracted netlist: the benches break the loop at the pass device's drain
(decks.probe_netlist renames XMP's drain). The extracted pass device is many fingers, each on its own node of
VOUT's resistor network; pex_probe() moves every pass finger's VOUT terminal to one node VOUTP, which the
probe source joins to the VOUT pin. So in the loop bench only, the metal between the pass fingers and the pin
is not in the loop (the divider's and the load's share of VOUT's network is); DC, dropout, PSRR and the
transients use the netlist as extracted.
"""
from __future__ import annotations

import argparse
import json
import math
import re
import sys
import time
from pathlib import Path

from blocks.ldo import check as C
from blocks.ldo.benches import __main__ as B
from blocks.ldo.benches import decks as D
from joltkit import records
from joltkit.spec import table as spec_table
from joltkit.spec import unmet

NAME = "joltkit_ldo"
BUILD = Path("build/ldo")
PEX = BUILD / f"{NAME}_pex.spice"
SCH = BUILD / "layout" / "ref" / f"{NAME}.spice"
OUT = BUILD / "spec_post.json"
KEEP = "## Extraction used"
# pass-device fingers in the extracted netlist: pfet_g5v0d10v5 with the gate on net pg (pg or pg.<n>)
_PASS_MODEL = "sky130_fd_pr__pfet_g5v0d10v5"


def pex_probe(netlist: Path, out: Path) -> tuple[Path, int]:
    """The extracted block with the pass fingers' VOUT terminals on a new pin VOUTP (see the module doc).

    Returns (path, number of pass fingers moved); ValueError if the header or no pass finger is found."""
    text = Path(netlist).read_text()
    text, n1 = re.subn(rf"^\.subckt {NAME} VIN VOUT VSS\s*$", f".subckt {NAME}_probe VIN VOUT VSS VOUTP",
                       text, flags=re.M)
    vout = re.compile(r"^VOUT(\.[a-z]?\d+)*$")
    moved = 0
    lines = []
    for ln in text.splitlines():
        f = ln.split()
        # X<n> d g s b model ...: a pass finger has its gate on pg and one of d/s on VOUT
        if len(f) > 5 and f[0].startswith("X") and f[5] == _PASS_MODEL and re.match(r"^pg(\.|$)", f[2]):
            hit = [i for i in (1, 3) if vout.match(f[i])]
            if len(hit) == 1:
                f[hit[0]] = "VOUTP"
                moved += 1
                ln = " ".join(f)
        lines.append(ln)
    if n1 != 1 or moved == 0:
        raise ValueError(f"{netlist}: subckt header found {n1} times, pass fingers on VOUT: {moved}")
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    return out, moved


def measure(net: Path, probe: Path, root: Path, only=B.BENCHES, jobs: int | None = None,
            progress=print, where=None) -> dict:
    """The short-form cases of `only` on `net` (probe: its loop-gain variant); figures and timing.
    `where(case) -> bool` keeps a subset of those cases (the CI test's)."""
    todo = [c for c in B.cases("short", only) if where is None or where(c)]
    if not todo:
        raise ValueError(f"no short-form case of benches {only} is selected")
    root.mkdir(parents=True, exist_ok=True)
    t0 = time.monotonic()
    cpu0 = B._child_cpu()
    results = B.run_all(todo, net, probe, root, jobs, progress, root / "cases.jsonl")
    fig, raw = B.figures(results, C.row_limits("vout"))
    failed = [c.label for c, r in results.items() if "error" in r]
    return {"figures": fig, "cases": len(results), "failed_cases": failed,
            "corners": sorted({(c.corner, c.temp) for c in todo}),
            "seconds": time.monotonic() - t0, "cpu_seconds": B._child_cpu() - cpu0}


def collect(root: Path, column: str, only=B.BENCHES) -> dict:
    """measure()'s result from the finished cases of an interrupted run (root/<column>/cases.jsonl); the
    short-form cases without a line there are listed as not finished (their rows are then not measured)."""
    lines = (Path(root) / column / "cases.jsonl").read_text().splitlines()
    results = dict(B._case_from_json(json.loads(ln)) for ln in lines if ln.strip())
    fig, _ = B.figures(results, C.row_limits("vout"))
    todo = B.cases("short", only)
    return {"figures": fig, "cases": len(results), "seconds": math.nan, "cpu_seconds": math.nan,
            "failed_cases": [c.label for c, r in results.items() if "error" in r]
            + [f"{c.label} (not finished)" for c in todo if c not in results],
            "corners": sorted({(c.corner, c.temp) for c in results})}  # what ran, not what the code lists now


def with_area(figures: dict, signoff: Path = BUILD / "layout" / "signoff.json") -> dict:
    """Figures plus the area row: the layout's bounding box from the layout sign-off record (the benches
    measure no area; without the record the row stays not measured). Both columns take it: the area is a
    figure of the layout the schematic column's netlist was LVS-matched against."""
    out = dict(figures)
    if Path(signoff).is_file():
        from joltkit.verify.result import area_figure  # the exact area_um2, never the rounded area_mm2
        a, where = area_figure(json.loads(Path(signoff).read_text()))
        out["area"] = [{"value": a, "where": f"{where} ({signoff})"}]
    return out


def reconcile(doc: dict, unmet_file: Path = unmet.UNMET) -> list[unmet.Reconciled]:
    """Both columns of spec_post.json held against UNMET.yaml (views schematic and post-layout, the doc's form)."""
    entries = unmet.load(unmet_file)
    block = spec_table.load(C.SPEC).block
    sch = [{k: r[k] for k in ("id", "pass", "worst", "where")} for r in doc["rows"]]
    post = [{"id": r["id"], **{k: r["post"][k] for k in ("pass", "worst", "where")}} for r in doc["rows"]]
    return [unmet.reconcile(entries, block, "schematic", doc["form"], sch),
            unmet.reconcile(entries, block, "post-layout", doc["form"], post)]


def side_by_side(sch_rows: list[dict], post_rows: list[dict]) -> dict:
    """spec_post.json: the schematic rows in spec.json's form, each with a "post" column of the same keys."""
    doc = C.spec_json(sch_rows)
    post = {r["id"]: r for r in C.spec_json(post_rows)["rows"]}
    for r in doc["rows"]:
        p = post[r["id"]]
        r["post"] = {k: p[k] for k in ("worst", "where", "margin", "pass", "measured")}
    return doc


def format_table(doc: dict) -> str:
    """Markdown table: row, limit, schematic worst/verdict, post-layout worst/verdict, post-layout where."""
    out = ["| row | limit | schematic | | post-layout | | post-layout worst case |",
           "|---|---|---|---|---|---|---|"]
    for r in doc["rows"]:
        p = r["post"]
        out.append(f"| {r['id']} | {r['limit']} {r['unit']} | {C._fmt(r['worst'], r['unit'])} | "
                   f"{_verdict(r)} | {C._fmt(p['worst'], r['unit'])} | {_verdict(p)} | {p['where']} |")
    return "\n".join(out)


def _verdict(r: dict) -> str:
    return "pass" if r["pass"] else ("FAIL (not measured)" if not r["measured"] else "FAIL")


def failing(doc: dict, column: str = "post") -> tuple[list[str], list[str]]:
    """(rows measured but failing, rows not measured) of `column` ('post' or 'sch')."""
    rows = [r["post"] if column == "post" else r for r in doc["rows"]]
    ids = [r["id"] for r in doc["rows"]]
    return ([i for i, r in zip(ids, rows) if r["measured"] and not r["pass"]],
            [i for i, r in zip(ids, rows) if not r["measured"]])


def run(pex: Path = PEX, sch: Path = SCH, only=B.BENCHES, jobs: int | None = None, root: Path | None = None,
        progress=print, where=None, form: str | None = None, layout: Path = BUILD / "layout" / "signoff.json") -> dict:
    """Both columns; `form` names the run for UNMET.yaml (default: "short" for the whole short form, else
    "short subset"); `layout`: the layout record giving the area to both columns."""
    pex, sch = Path(pex).resolve(), Path(sch).resolve()
    for p in (pex, sch):
        if not p.is_file():
            raise FileNotFoundError(f"{p} missing: run `python -m blocks.ldo.layout` first")
    root = Path(root or BUILD / "postlayout").resolve()
    digest = records.netlist_sha256(sch)  # the LVS reference the layout matched: the block's netlist
    # the schematic column simulates the kit's simulation form of the LVS reference (mult= beside m=, as the
    # benches do): with m= alone an N-unit device drew one mismatch sample for all N units, and the 30-seed
    # Monte Carlo of this column came out about twice as wide as the benches' (mean − 3σ 1.69 V)
    sch = D.sim_netlist(sch, root / "sch" / f"{NAME}_sim.spice")
    sch_probe = D.probe_netlist(sch, root / "sch" / f"{NAME}_probe.spice")
    pex_probe_path, fingers = pex_probe(pex, root / "pex" / f"{NAME}_probe.spice")
    progress(f"pex probe: {fingers} pass fingers moved to VOUTP")
    table = spec_table.load(C.SPEC)
    m_sch = measure(sch, sch_probe, root / "sch", only, jobs, progress, where)
    m_pex = measure(pex, pex_probe_path, root / "pex", only, jobs, progress, where)
    doc = side_by_side(C.evaluate(table, with_area(m_sch["figures"], layout)),
                       C.evaluate(table, with_area(m_pex["figures"], layout)))
    doc[records.KEY] = digest
    doc["form"] = form or ("short" if where is None and tuple(only) == B.BENCHES else "short subset")
    doc["run"] = {"benches": list(only), "corners": [list(x) for x in m_pex["corners"]],
                  "pex": str(pex), "schematic": str(sch), "pass_fingers_in_probe": fingers,
                  **{f"{k}_{col}": m[k] for col, m in (("sch", m_sch), ("post", m_pex))
                     for k in ("cases", "failed_cases", "seconds", "cpu_seconds")}}
    return doc


def markdown(doc: dict, pex_note: str = "") -> str:
    r = doc["run"]
    fail_post, nm_post = failing(doc, "post")
    fail_sch, nm_sch = failing(doc, "sch")
    lines = ["# joltkit_ldo: post-layout specification", "",
             "Generated by `python -m blocks.ldo.postlayout` (do not edit by hand). Short-form benches "
             f"({', '.join(r['benches'])}) at " + ", ".join(f"{c} {t:g} °C" for c, t in r["corners"]) +
             " (the corners of each bench as in blocks.ldo.benches' short form), on the schematic netlist the "
             "layout was LVS-matched against and on the extracted R+C netlist.", ""]
    if pex_note:
        lines += [pex_note, ""]
    lines += [format_table(doc), "",
              f"Schematic: {r['cases_sch']} cases, {r['seconds_sch']:.0f} s wall, {r['cpu_seconds_sch']:.0f} s "
              f"ngspice CPU; failed cases: {', '.join(r['failed_cases_sch']) or 'none'}.",
              f"Post-layout: {r['cases_post']} cases, {r['seconds_post']:.0f} s wall, "
              f"{r['cpu_seconds_post']:.0f} s ngspice CPU; failed cases: {', '.join(r['failed_cases_post']) or 'none'}.",
              "",
              f"Failing rows, schematic: {', '.join(fail_sch) or 'none'}; not measured: {', '.join(nm_sch) or 'none'}.",
              f"Failing rows, post-layout: {', '.join(fail_post) or 'none'}; not measured: "
              f"{', '.join(nm_post) or 'none'}.", ""]
    return "\n".join(lines)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--pex", type=Path, default=PEX)
    ap.add_argument("--sch", type=Path, default=SCH)
    ap.add_argument("--jobs", type=int, default=None)
    ap.add_argument("--only", default=",".join(B.BENCHES))
    ap.add_argument("--out", type=Path, default=OUT)
    ap.add_argument("--md", type=Path, default=None, help="also write the table as Markdown (docs/ldo/postlayout.md)")
    ap.add_argument("--collect", type=Path, default=None, metavar="ROOT",
                    help="no simulation: the table from the finished cases of an interrupted run under ROOT")
    ap.add_argument("--note", default="", help=f"text or file for the page's '{KEEP}' section (default: keep the "
                                                 "page's own)")
    a = ap.parse_args(argv)
    only = tuple(x.strip() for x in a.only.split(",") if x.strip())
    bad = [x for x in only if x not in B.BENCHES]
    if bad:
        raise SystemExit(f"unknown bench(es) {bad}; allowed: {', '.join(B.BENCHES)}")
    if a.collect:
        m_sch, m_pex = collect(a.collect, "sch", only), collect(a.collect, "pex", only)
        table = spec_table.load(C.SPEC)
        doc = side_by_side(C.evaluate(table, with_area(m_sch["figures"])), C.evaluate(table, with_area(m_pex["figures"])))
        doc[records.KEY] = records.netlist_sha256(a.sch)
        doc["form"] = "short (partial)"  # judges no listed row stale: the missing cases could be the failing ones
        doc["run"] = {"benches": list(only), "corners": [list(x) for x in m_pex["corners"]],
                      "pex": str(a.pex), "schematic": str(a.sch), "partial": True,
                      **{f"{k}_{col}": m[k] for col, m in (("sch", m_sch), ("post", m_pex))
                         for k in ("cases", "failed_cases", "seconds", "cpu_seconds")}}
    else:
        doc = run(a.pex, a.sch, only, a.jobs)
    a.out.parent.mkdir(parents=True, exist_ok=True)
    a.out.write_text(json.dumps(doc, indent=1, ensure_ascii=False, default=B._json_default))
    print(format_table(doc))
    if a.md:
        a.md.parent.mkdir(parents=True, exist_ok=True)
        # the page's hand-written extraction section (from KEEP to the end) survives a regeneration
        old = a.md.read_text() if a.md.is_file() else ""
        kept = old[old.index(KEEP):] if KEEP in old else ""
        note = Path(a.note).read_text() if a.note and Path(a.note).is_file() else a.note
        a.md.write_text(markdown(doc) + "\n" + (note or kept))
    fail_post, nm_post = failing(doc, "post")
    print(f"wrote {a.out}; post-layout failing: {', '.join(fail_post) or 'none'}; "
          f"not measured: {', '.join(nm_post) or 'none'}")
    rcs = reconcile(doc)
    for rc in rcs:
        print(rc.text())
    return 0 if all(rc.ok for rc in rcs) else 1


if __name__ == "__main__":
    sys.exit(main())
