"""Post-layout specification of joltkit_ldo: the short benches on the schematic and on the extracted (R+C)
netlist, side by side; writes build/ldo/spec_post.json.

    .venv/bin/python -m blocks.ldo.postlayout [--pex build/ldo/joltkit_ldo_pex.spice] [--gds build/ldo/joltkit_ldo.gds]
        [--sch build/ldo/layout/ref/joltkit_ldo.spice] [--jobs N] [--only dc,dropout,...] [--md docs/ldo/postlayout.md]

The cases are the benches' short form (blocks.ldo.benches.cases("short"): tt 27 °C and the two extremes
SHORT_EXTREMES), run through the benches' own deck templates, pool and figure extraction; the rows are held
against spec.yaml by blocks.ldo.check.evaluate. Nothing here edits those modules: the only difference between
the two columns is the netlist included by the decks.

The schematic column uses the netlist the layout was LVS-matched against (layout/ref/joltkit_ldo.spice,
written by `python -m blocks.ldo.layout`) in the kit's simulation form (decks.sim_netlist, as the benches),
so both columns describe the same circuit.

Post-layout pairs: each case of the post-layout column runs on the extraction in the Magic style spec.yaml's
`post_layout_pairs` gives its corner (plan(); joltkit.spec.pairs). --pex is the ngspice() extraction that
`python -m blocks.ldo.layout` writes; every other style the plan needs is extracted once from --gds (same light
R+C options, extract_pex) into <root>/pex/<style>/, and a corner without a pair is refused, naming it.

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
from joltkit import provenance, records
from joltkit.spec import pairs as spec_pairs
from joltkit.spec import table as spec_table
from joltkit.spec import unmet

NAME = "joltkit_ldo"
BUILD = Path("build/ldo")
PEX = BUILD / f"{NAME}_pex.spice"
GDS = BUILD / f"{NAME}.gds"
PINS = ["VIN", "VOUT", "VSS"]
SCH = BUILD / "layout" / "ref" / f"{NAME}.spice"
OUT = BUILD / "spec_post.json"
# CI's subset (tests/integration/test_ldo_postlayout.py): the DC bench at tt 27 °C on the nominal extraction, a
# form of its own that UNMET.yaml entries name (runs.dc-tt27) like the make target's "short"
CI_FORM = "dc-tt27"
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


def plan(only=B.BENCHES, where=None, spec: Path = C.SPEC) -> list[tuple[B.Case, str]]:
    """The post-layout cases (the short form's cases of `only`, kept by `where(case) -> bool`), each with the
    extraction style spec.yaml's post_layout_pairs gives its corner; SpecError naming a corner without one."""
    todo = [c for c in B.cases("short", only) if where is None or where(c)]
    if not todo:
        raise ValueError(f"no short-form case of benches {only} is selected")
    prs = spec_pairs.load(spec)
    return [(c, spec_pairs.style_for(prs, c.corner)) for c in todo]


def extract_pex(gds: Path, folder: Path, style: str) -> Path:
    """The light R+C extraction (joltkit.verify.magic.PEX_LIGHT, see docs/ldo/postlayout.md) of the layout in
    `style`, ports in the schematic's order; the one `python -m blocks.ldo.layout` signs off (ngspice())."""
    from joltkit.verify.magic import PEX_LIGHT, extract, pex_env
    return extract(gds, NAME, folder, mode="pex", pins=PINS, pex=pex_env(**PEX_LIGHT), style=style)


def pex_netlists(styles, pex: Path, gds: Path, root: Path, progress=print) -> dict[str, tuple[Path, Path, int]]:
    """style -> (netlist, loop-probe netlist, pass fingers moved) for every style in `styles`: `pex` (must be
    the ngspice() extraction, its first line says so) for ngspice(), each other style extracted once from
    `gds` into root/<style tag>/ (once per style, whatever the number of cases); probes in root."""
    from joltkit.verify.magic import NOMINAL_STYLE, netlist_style, style_tag
    out = {}
    for style in sorted(set(styles)):
        tag = style_tag(style)
        if style == NOMINAL_STYLE:
            net = Path(pex)
            if netlist_style(net) != NOMINAL_STYLE:
                raise ValueError(f"{net}: extraction style {netlist_style(net)} (not {NOMINAL_STYLE}): run "
                                 "`python -m blocks.ldo.layout` again")
        else:
            if not Path(gds).is_file():
                raise FileNotFoundError(f"{gds} missing (style {style} is extracted from it): run "
                                        "`python -m blocks.ldo.layout` first")
            t = time.monotonic()
            net = extract_pex(gds, root / tag, style)
            progress(f"extracted {style}: {net} ({time.monotonic() - t:.0f} s)")
        probe, fingers = pex_probe(net, root / f"{NAME}_{tag}_probe.spice")
        out[style] = (net, probe, fingers)
    return out


def measure(net: Path, probe: Path, root: Path, only=B.BENCHES, jobs: int | None = None,
            progress=print, where=None, styles: dict | None = None) -> dict:
    """The short-form cases of `only` on `net` (probe: its loop-gain variant); figures and timing.
    `where(case) -> bool` keeps a subset of those cases (the CI test's). `styles` (the post-layout column):
    style -> (netlist, probe, ...) from pex_netlists(), and each case runs on its corner's paired style
    (plan()) instead of `net`; the styles the netlists carry are held against spec.yaml's pairs."""
    todo = plan(only, where)
    if styles is None:
        groups = [(net, probe, [c for c, _ in todo])]
    else:
        from joltkit.verify.magic import netlist_style
        missing = sorted({s for _, s in todo} - set(styles))
        if missing:
            raise ValueError(f"no extracted netlist of style(s) {', '.join(missing)}")
        ran = [(c.corner, netlist_style(styles[s][0]) or "none") for c, s in todo]
        spec_pairs.check_plan(ran, spec_pairs.load(C.SPEC), "LDO post-layout cases")
        groups = [(styles[s][0], styles[s][1], [c for c, x in todo if x == s]) for s in sorted({s for _, s in todo})]
    root.mkdir(parents=True, exist_ok=True)
    t0 = time.monotonic()
    cpu0 = B._child_cpu()
    results: dict = {}
    for g_net, g_probe, g_cases in groups:  # one pool per netlist (one style), in turn
        results.update(B.run_all(g_cases, g_net, g_probe, root, jobs, progress, root / "cases.jsonl"))
    todo = [c for c, _ in todo]
    fig, raw = B.figures(results, C.row_limits("vout"))
    failed = [c.label for c, r in results.items() if "error" in r]
    return {"figures": fig, "cases": len(results), "failed_cases": failed,
            "corners": sorted({(c.corner, c.temp) for c in todo}),
            "pairs": sorted({(c.corner, s) for c, s in plan(only, where)}) if styles is not None else [],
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


def rejudge(record: Path, root: Path, layout: Path = BUILD / "layout" / "signoff.json") -> dict:
    """A finished run's spec_post.json (`record`) judged again against today's spec.yaml, without simulating:
    both columns' figures recomputed from the run's case folders under `root` (root/<sch|pex>/cases.jsonl and
    the waveforms beside them) by today's post-processing. The run's own commit, date, command, form and run
    details are kept; `judged` names the commit and date of this judgement. ValueError when a case of the
    run did not finish there (a partial run is judged by --collect, never as a whole form)."""
    old = json.loads(Path(record).read_text())
    only = tuple(old.get("run", {}).get("benches") or B.BENCHES)
    m_sch, m_pex = collect(root, "sch", only), collect(root, "pex", only)
    for col, m in (("schematic", m_sch), ("post-layout", m_pex)):
        gone = [x for x in m["failed_cases"] if x.endswith("(not finished)")]
        if gone:
            raise ValueError(f"{root}: {len(gone)} case(s) of the {col} column did not finish there "
                             f"({gone[0]}, ...): not a whole run to judge again")
    table = spec_table.load(C.SPEC)
    doc = side_by_side(C.evaluate(table, with_area(m_sch["figures"], layout)),
                       C.evaluate(table, with_area(m_pex["figures"], layout)))
    for k in (records.KEY, "commit", "date", "command", "form", "run"):
        if k in old:
            doc[k] = old[k]
    doc["judged"] = {**provenance.stamp(), "how": "figures recomputed from the run's case folders and held "
                                                   "against spec.yaml at this commit (no simulation)"}
    return doc


def with_area(figures: dict, signoff: Path = BUILD / "layout" / "signoff.json") -> dict:
    """Figures plus the area row: the layout's bounding box from the layout sign-off record (the benches
    measure no area; without the record the row stays not measured). Both columns take it: the area is a
    figure of the layout the schematic column's netlist was LVS-matched against."""
    out = dict(figures)
    if Path(signoff).is_file():
        from joltkit.verify.result import area_figure  # the exact area_um2, never the rounded area_mm2
        a, where = area_figure(json.loads(Path(signoff).read_text()))
        out["area"] = [{"value": a, "where": f"{where} ({provenance.display_path(signoff)})"}]
    return out


def reconcile(doc: dict, unmet_file: Path = unmet.UNMET) -> list[unmet.Reconciled]:
    """Both columns of spec_post.json held against UNMET.yaml (views schematic and post-layout, the doc's form)."""
    entries = unmet.load(unmet_file)
    table = spec_table.load(C.SPEC)
    pick = lambda r: {**{k: r[k] for k in ("pass", "worst", "where")},              # noqa: E731
                      "unresolved_cases": list(r.get("unresolved_cases", []))}
    sch = [{"id": r["id"], **pick(r)} for r in doc["rows"]]
    post = [{"id": r["id"], **pick(r["post"])} for r in doc["rows"]]
    return [unmet.reconcile(entries, table.block, "schematic", doc["form"], sch, table),
            unmet.reconcile(entries, table.block, "post-layout", doc["form"], post, table)]


def side_by_side(sch_rows: list[dict], post_rows: list[dict]) -> dict:
    """spec_post.json: the schematic rows in spec.json's form, each with a "post" column of the same keys."""
    doc = C.spec_json(sch_rows)
    post = {r["id"]: r for r in C.spec_json(post_rows)["rows"]}
    for r in doc["rows"]:
        p = post[r["id"]]
        r["post"] = {k: p[k] for k in ("worst", "where", "margin", "pass", "measured")} | \
            {"unresolved_cases": list(p.get("unresolved_cases", []))}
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
        progress=print, where=None, form: str | None = None, layout: Path = BUILD / "layout" / "signoff.json",
        gds: Path = GDS) -> dict:
    """Both columns; `form` names the run for UNMET.yaml (default: "short" for the whole short form, else
    "short subset"); `layout`: the layout record giving the area to both columns. `pex`: the ngspice()
    extraction; the post-layout pairs' other styles are extracted from `gds` (only when the cases need them)."""
    pex, sch = Path(pex).resolve(), Path(sch).resolve()
    for p in (pex, sch):
        if not p.is_file():
            raise FileNotFoundError(f"{p} missing: run `python -m blocks.ldo.layout` first")
    run_stamp = provenance.stamp()  # the commit and date this run starts at, for every page showing its figures
    root = Path(root or BUILD / "postlayout").resolve()
    digest = records.netlist_sha256(sch)  # the LVS reference the layout matched: the block's netlist
    # the schematic column simulates the kit's simulation form of the LVS reference (mult= beside m=, as the
    # benches do): with m= alone an N-unit device drew one mismatch sample for all N units, and the 30-seed
    # Monte Carlo of this column came out about twice as wide as the benches' (mean − 3σ 1.69 V)
    sch = D.sim_netlist(sch, root / "sch" / f"{NAME}_sim.spice")
    sch_probe = D.probe_netlist(sch, root / "sch" / f"{NAME}_probe.spice")
    t_ext = time.monotonic()
    nets = pex_netlists({s for _, s in plan(only, where)}, pex, gds, root / "pex", progress)
    t_ext = time.monotonic() - t_ext
    fingers = {s: f for s, (_, _, f) in nets.items()}
    progress(f"pex probe: pass fingers moved to VOUTP: {fingers}")
    table = spec_table.load(C.SPEC)
    m_sch = measure(sch, sch_probe, root / "sch", only, jobs, progress, where)
    m_pex = measure(pex, pex, root / "pex", only, jobs, progress, where, styles=nets)  # (nets per case's style)
    doc = side_by_side(C.evaluate(table, with_area(m_sch["figures"], layout)),
                       C.evaluate(table, with_area(m_pex["figures"], layout)))
    doc[records.KEY] = digest
    doc.update(run_stamp)
    doc["form"] = form or ("short" if where is None and tuple(only) == B.BENCHES else "short subset")
    doc["run"] = {"benches": list(only), "corners": [list(x) for x in m_pex["corners"]],
                  "pex": str(pex), "schematic": str(sch), "pass_fingers_in_probe": fingers,
                  "pairs": [list(x) for x in m_pex["pairs"]], "pex_netlists": {s: str(n) for s, (n, _, _) in nets.items()},
                  "extraction_seconds": round(t_ext, 1),
                  **{f"{k}_{col}": m[k] for col, m in (("sch", m_sch), ("post", m_pex))
                     for k in ("cases", "failed_cases", "seconds", "cpu_seconds")}}
    return doc


def command(only=B.BENCHES, collect: Path | None = None, md: Path | None = Path("docs/ldo/postlayout.md")) -> str:
    """The command of a run of these benches (or of one collected from an interrupted run) that writes
    `md` (none: only build/ldo/spec_post.json)."""
    args: list = []
    if tuple(only) != tuple(B.BENCHES):
        args += ["--only", ",".join(only)]
    if collect is not None:
        args += ["--collect", Path(collect)]
    return provenance.command("blocks.ldo.postlayout", args + (["--md", Path(md)] if md is not None else []))


def header_lines(doc: dict, page_commit: str | None = None, page_date: str | None = None) -> list[str]:
    """The page's title and head: the command of the run (as its record names it), the run (commit, netlist
    digest, date), what it ran, and the page's own commit and date where they differ."""
    r = doc["run"]
    cmd = provenance.run_command(doc, command(r.get("benches", B.BENCHES)))
    return ["# joltkit_ldo: post-layout specification", "",
            f"Generated by {cmd} (do not edit by hand) from one run: {provenance.run_name(doc)}. Short-form benches "
            f"({', '.join(r['benches'])}) at " + ", ".join(f"{c} {t:g} °C" for c, t in r["corners"]) +
            " (the corners of each bench as in blocks.ldo.benches' short form), on the schematic netlist the "
            "layout was LVS-matched against and on the extracted R+C netlist"
            + (", each corner in the Magic extraction style spec.yaml pairs it with: "
               + ", ".join(f"{c} {s}" for c, s in r["pairs"]) if r.get("pairs") else "") + ". "
            + (f"Judged again at commit {doc['judged'].get('commit') or provenance.NOT_RECORDED} on "
               f"{doc['judged'].get('date') or provenance.NOT_RECORDED}: {doc['judged'].get('how', '')}. "
               if doc.get("judged") else "")
            + provenance.page_line([doc], page_commit, page_date), ""]


def markdown(doc: dict, pex_note: str = "", page_commit: str | None = None, page_date: str | None = None) -> str:
    r = doc["run"]
    fail_post, nm_post = failing(doc, "post")
    fail_sch, nm_sch = failing(doc, "sch")
    lines = header_lines(doc, page_commit, page_date)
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
    ap.add_argument("--pex", type=Path, default=PEX, help="the ngspice() extraction (python -m blocks.ldo.layout)")
    ap.add_argument("--gds", type=Path, default=GDS, help="the layout the other styles are extracted from")
    ap.add_argument("--sch", type=Path, default=SCH)
    ap.add_argument("--jobs", type=int, default=None)
    ap.add_argument("--only", default=",".join(B.BENCHES))
    ap.add_argument("--out", type=Path, default=OUT)
    ap.add_argument("--md", type=Path, default=None, help="also write the table as Markdown (docs/ldo/postlayout.md)")
    ap.add_argument("--collect", type=Path, default=None, metavar="ROOT",
                    help="no simulation: the table from the finished cases of an interrupted run under ROOT")
    ap.add_argument("--rejudge", type=Path, default=None, metavar="ROOT",
                    help="no simulation: judge the finished run of --out (its spec_post.json, cases under ROOT) "
                         "against today's spec.yaml")
    ap.add_argument("--note", default="", help=f"text or file for the page's '{KEEP}' section (default: keep the "
                                                 "page's own)")
    a = ap.parse_args(argv)
    only = tuple(x.strip() for x in a.only.split(",") if x.strip())
    bad = [x for x in only if x not in B.BENCHES]
    if bad:
        raise SystemExit(f"unknown bench(es) {bad}; allowed: {', '.join(B.BENCHES)}")
    if a.rejudge:
        doc = rejudge(a.out, a.rejudge)
    elif a.collect:
        m_sch, m_pex = collect(a.collect, "sch", only), collect(a.collect, "pex", only)
        table = spec_table.load(C.SPEC)
        doc = side_by_side(C.evaluate(table, with_area(m_sch["figures"])), C.evaluate(table, with_area(m_pex["figures"])))
        doc[records.KEY] = records.netlist_sha256(a.sch)
        # the interrupted run's own commit and date are not known here: said so, not guessed
        doc.update({"commit": provenance.NOT_RECORDED, "date": provenance.NOT_RECORDED,
                    "command": command(only, a.collect, a.md)})
        doc["form"] = "short (partial)"  # judges no listed row stale: the missing cases could be the failing ones
        doc["run"] = {"benches": list(only), "corners": [list(x) for x in m_pex["corners"]],
                      "pex": str(a.pex), "schematic": str(a.sch), "partial": True,
                      **{f"{k}_{col}": m[k] for col, m in (("sch", m_sch), ("post", m_pex))
                         for k in ("cases", "failed_cases", "seconds", "cpu_seconds")}}
    else:
        doc = run(a.pex, a.sch, only, a.jobs, gds=a.gds)
        doc["command"] = command(only, None, a.md)
    a.out.parent.mkdir(parents=True, exist_ok=True)
    a.out.write_text(json.dumps(doc, indent=1, ensure_ascii=False, default=B._json_default))
    print(format_table(doc))
    if a.md:
        a.md.parent.mkdir(parents=True, exist_ok=True)
        # the page's hand-written extraction section (from KEEP to the end) survives a regeneration
        old = a.md.read_text() if a.md.is_file() else ""
        kept = old[old.index(KEEP):] if KEEP in old else ""
        note = Path(a.note).read_text() if a.note and Path(a.note).is_file() else a.note
        a.md.write_text(markdown(doc, "", *provenance.page_stamp()) + "\n" + (note or kept))
    fail_post, nm_post = failing(doc, "post")
    print(f"wrote {a.out}; post-layout failing: {', '.join(fail_post) or 'none'}; "
          f"not measured: {', '.join(nm_post) or 'none'}")
    rcs = reconcile(doc)
    for rc in rcs:
        print(rc.text())
    return 0 if all(rc.ok for rc in rcs) else unmet.EXIT_DISAGREES


if __name__ == "__main__":
    sys.exit(main())
