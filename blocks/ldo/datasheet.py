"""The LDO's datasheet from its records: features, pins, layout picture, the specification table
(min / typ / max over the corners and mismatch samples that ran, the specification's figure, the verdict, the
post-layout column where it ran) with the reference paper's Table I beside it, the application circuit,
area, the conditions of every figure, and the typical-performance plots of docs/ldo (drawn by
`python -m blocks.ldo.page`).

    .venv/bin/python -m blocks.ldo.datasheet [--measured build/ldo/measured.json] [--out build/ldo/datasheet.md]
    .venv/bin/python -m blocks.ldo.datasheet --published   # docs/ldo/records/ -> docs/ldo/datasheet.md

Reads (never reruns), from build/ldo/ (or with --published from their committed copies in docs/ldo/records/,
`make publish`): measured.json (`make ldo-benches`), spec_post.json if present (`make ldo-post`),
layout/signoff.json (`make ldo-layout`), views/views.md if present (`make views`); and blocks/ldo/spec.yaml and
the paper's Table I as data (blocks/ldo/paper_table1.yaml). Writes build/ldo/datasheet.md (with --published:
docs/ldo/datasheet.md). The page is a function of those files alone, with no date or commit of its own, so the
committed records give the committed page at every commit (tests/unit/test_published_datasheets.py). The
page's head names each record's run (command, commit, netlist digest, date: joltkit.provenance) and what on the
page comes from which; UNMET.yaml's figures stand beside this page's own, each labelled with its run.
The rows are `blocks.ldo.check.evaluate` over the measured figures, so the verdicts are those of
`make ldo-check`; a failing row prints FAIL. Exit 2 when measured.json is missing (naming the target that
writes it). Generated; never edit the output.
"""
from __future__ import annotations

import argparse
import json
import math
import re
import sys
from pathlib import Path
from typing import Mapping, Sequence

import yaml

from blocks.ldo import check as C
from blocks.ldo import own_bench
from blocks.ldo.benches import decks as D
from joltkit import provenance as P
from joltkit import records, tools
from joltkit.sim.ngspice import si
from joltkit.spec import markdown
from joltkit.spec import table as spec_table
from joltkit.spec import unmet

HERE = Path(__file__).parent
REPO = HERE.parent.parent
DOCS = REPO / "docs" / "ldo"
OUT = DOCS / "datasheet.md"
# the records the page reads, relative to build/ldo (a run) or to PUBLISHED (their committed copies: make publish)
PUBLISHED = DOCS / "records"
RECORDS = ("measured.json", "spec_post.json", "layout/signoff.json", "views/views.md")
# records a publish may go without: the post-layout run of the present netlist (its column then reads "not run",
# and UNMET.yaml lists the run as not built)
OPTIONAL_RECORDS = ("spec_post.json",)
PAPER = HERE / "paper_table1.yaml"

PIN_TEXT = {
    "VIN": "supply input, 2.7 to 5.5 V; the pass device's source",
    "VOUT": "regulated output, 1.8 V; the external output capacitor goes here (see the application circuit)",
    "VSS": "ground and substrate; the ground current returns here",
}
PINS = (("VIN", "inout, power"), ("VOUT", "output, power"), ("VSS", "inout, ground"))

# the typical-performance plots of docs/ldo (blocks.ldo.page draws them; each PNG's title holds its conditions)
PLOTS = (("loop_gain.png", "Loop gain (Middlebrook injection at the pass drain)",
          f"tt 27 °C, each load of the pm row ({', '.join(si(x, 'A') for x in D.SPEC.row('pm').points('iout'))}) "
          "and VIN 2.7 V and up that ran, COUT 1 µF + 10 mΩ; the dashed line is the −125° phase of a 55° margin"),
         ("psrr.png", "PSRR against frequency", "tt 27 °C, loads 1 µA and 20 mA; the dashed line is the 40 dB limit"),
         ("load_step.png", "Load step", "tt 27 °C, VIN 2.7 V, 1 µA → 20 mA → 1 µA with 1 µs edges, COUT 1 µF + 10 mΩ"),
         ("line_step.png", "Line step", "tt 27 °C, VIN 2.7 → 5.5 → 2.7 V with 1 µs edges, COUT 1 µF + 10 mΩ"),
         ("startup.png", "Start-up from 0 V", "tt 27 °C, VIN ramp 0 → VIN in 10 µs, every node starting at 0 V"),
         ("iq_vin.png", "Ground current and VOUT against VIN", "tt 27 °C, VIN ramped 5.5 → 1 V in 2 ms"),
         ("temperature.png", "VOUT and the reference against temperature", "VIN 3.3 V, 1 µA, each corner that ran"),
         ("mc_vout.png", "Mismatch Monte Carlo of VOUT", "tt_mm 27 °C, VIN 3.3 V, 1 µA, fixed seeds"))

_table = markdown.table


# ----------------------------------------------------------------------------- pure parts

class PaperError(ValueError):
    """paper_table1.yaml breaks its form; the message names the entry."""


def load_paper(path: Path = PAPER, spec_ids: Sequence[str] | None = None) -> dict:
    """The paper's Table I as data: {citation, title, section, table, process, kind, rows: [{parameter,
    figure, row, ours}]}; PaperError for a missing key, an empty figure, (given spec_ids) a row naming no spec
    row, or a citation by file: the paper is cited by its title and the section holding the table, never by
    the name or path of a copy (a `ref`/`file` key, or a title or section that reads like a file name)."""
    data = yaml.safe_load(Path(path).read_text(encoding="utf-8"))
    for key in ("ref", "file", "path"):
        if key in data:
            raise PaperError(f"{path}: {key!r} cites the paper by file; give its title and section instead")
    for key in ("citation", "title", "section", "table", "process", "rows"):
        if not data.get(key):
            raise PaperError(f"{path}: missing {key!r}")
    for key in ("title", "section"):
        if re.search(r"[/\\]|\.txt\b|\.pdf\b", str(data[key])):
            raise PaperError(f"{path}: {key} {data[key]!r} reads like a file name; cite the title and section")
    for i, r in enumerate(data["rows"]):
        if not r.get("parameter") or not str(r.get("figure") or "").strip():
            raise PaperError(f"{path}: entry {i + 1} needs a parameter and its figure")
        if r.get("row") is None and not r.get("ours"):
            raise PaperError(f"{path}: {r['parameter']!r} has neither a spec row nor an 'ours' figure")
        if spec_ids is not None and r.get("row") is not None and r["row"] not in spec_ids:
            raise PaperError(f"{path}: {r['parameter']!r} names spec row {r['row']!r}, not in the spec")
    return data


def paper_by_row(paper: Mapping) -> dict[str, list[dict]]:
    """{spec row id: [Table I entries beside it]}."""
    out: dict[str, list[dict]] = {}
    for r in paper["rows"]:
        if r.get("row"):
            out.setdefault(r["row"], []).append(r)
    return out


def _valid(entries: Sequence[Mapping]) -> list[Mapping]:
    return [e for e in entries if not e.get("suspect") and e.get("value") is not None
            and not (isinstance(e["value"], float) and math.isnan(e["value"]))]


def _is_typ(where: str) -> bool:
    """A typical point: tt (or tt_mm) at 27 °C without a mismatch offset, or tt with no temperature named."""
    w = where.split()
    if not w or w[0] not in ("tt", "tt_mm") or "mismatch" in where:
        return False
    temps = [t for t in w[1:3] if re.fullmatch(r"-?\d+(\.\d+)?C", t)]
    return not temps or temps[0] == "27C"


def row_stats(entries: Sequence[Mapping]) -> dict:
    """min, max over every resolved entry (corners and ±3σ mismatch alike), the typical entries' range,
    the count, the unresolved count and the corners (first word + temperature of each `where`)."""
    vals = _valid(entries)
    typ = [float(e["value"]) for e in vals if _is_typ(str(e.get("where", "")))]
    corners = []
    for e in vals:
        w = str(e.get("where", "")).split()
        c = " ".join(w[:2]) if len(w) > 1 and re.fullmatch(r"-?\d+(\.\d+)?C", w[1]) else (w[0] if w else "?")
        if c not in corners:
            corners.append(c)
    x = [float(e["value"]) for e in vals]
    return {"n": len(vals), "unresolved": len(entries) - len(vals),
            "min": min(x) if x else None, "max": max(x) if x else None,
            "typ": (min(typ), max(typ)) if typ else None, "corners": corners,
            "mismatch": any("mismatch" in str(e.get("where", "")) or str(e.get("where", "")).startswith("tt_mm")
                            for e in vals)}


def fmt(v, unit: str) -> str:
    if v is None or (isinstance(v, float) and math.isnan(v)):
        return "—"
    return C._fmt(v, unit)


def fmt_typ(typ, unit: str) -> str:
    if typ is None:
        return "—"
    lo, hi = typ
    return fmt(lo, unit) if fmt(lo, unit) == fmt(hi, unit) else f"{fmt(lo, unit)} … {fmt(hi, unit)}"


def limit_cell(row: spec_table.Row) -> str:
    lim = row.limits
    lo, hi = lim["min"], lim["max"]
    f = lambda v: spec_table.format_value(v, row.unit)  # noqa: E731
    txt = f"{f(lo)} … {f(hi)}" if lo is not None and hi is not None else (f"≥ {f(lo)}" if lo is not None
                                                                       else f"≤ {f(hi)}")
    return txt


def verdict_cell(r: Mapping) -> str:
    """'pass' or the check's failing verdict in bold (FAIL, FAIL (not measured), FAIL (unresolved))."""
    v = C.verdict(r)
    return v if v == "pass" else f"**{v}**"


def spec_table_rows(table: spec_table.SpecTable, results: Sequence[Mapping], figures: Mapping,
                    paper: Mapping, post: Mapping[str, Mapping] | None = None) -> list[list[str]]:
    """One Markdown row per spec row: id, parameter, required figure, limit in force, min, typ, max, worst (where),
    verdict, post-layout, and the paper's Table I figure(s) beside it (from `paper`, never typed here)."""
    beside = paper_by_row(paper)
    out = []
    for r in results:
        row = table.row(r["id"])
        s = row_stats(figures.get(r["id"], []))
        p = (post or {}).get(r["id"])
        pl = "not run" if p is None else \
            f"{fmt(p.get('worst'), row.unit)} {'pass' if p.get('pass') else '**FAIL**'}"
        pap = "; ".join(f"{e['parameter']}: {e['figure']}" for e in beside.get(r["id"], [])) or "—"
        out.append([r["id"], r["parameter"], r["required"] or "(added)", limit_cell(row),
                    fmt(s["min"], row.unit), fmt_typ(s["typ"], row.unit), fmt(s["max"], row.unit),
                    f"{fmt(r['worst'], row.unit)} ({r['where']})", verdict_cell(r), pl, pap])
    return out


def conditions_rows(table: spec_table.SpecTable, results: Sequence[Mapping], figures: Mapping) -> list[list[str]]:
    """Per row: the spec's conditions, what this run covered (corners, points, mismatch), and the bench."""
    out = []
    for r in results:
        row = table.row(r["id"])
        s = row_stats(figures.get(r["id"], []))
        ran = (f"{s['n']} point{'s' if s['n'] != 1 else ''}: {', '.join(s['corners'])}" + (" (incl. ±3σ mismatch)" if s["mismatch"] else "")
               if s["n"] else r["where"])
        if s["unresolved"]:
            ran += f"; {s['unresolved']} unresolved"
        out.append([r["id"], row.conditions, ran, row.bench])
    return out


def status_line(results: Sequence[Mapping], post: Mapping[str, Mapping] | None) -> str:
    failing = [r["id"] for r in results if not r["pass"]]
    n = len(results)
    if failing:
        head = (f"**Status: NOT SIGNED OFF.** {n - len(failing)} of {n} specification rows pass at schematic "
                f"level; failing: {', '.join(failing)}. The failing rows are reported as measured, not "
                "waived.")
    else:
        head = f"Schematic level: all {n} rows pass."
    if post is None:
        return head + " Post-layout column: not run (`make ldo-post` writes build/ldo/spec_post.json)" + \
            ("; the block is not signed off without it." if not failing else ".")
    pf = [k for k, p in post.items() if not p.get("pass")]
    tail = (f" Post-layout: {len(post) - len(pf)} of {len(post)} pass" + (f"; failing: {', '.join(pf)}." if pf else "."))
    if not failing and not pf:
        return head + tail + " Every row passes in both columns."
    return head + tail


def compare_rows(paper: Mapping, results: Sequence[Mapping], ours_extra: Mapping[str, str],
                 table: spec_table.SpecTable, figures: Mapping) -> list[list[str]]:
    """Table I row, its figure (paper, from the YAML), ours (the span over the run for a range row, else the
    worst case, with the verdict; or the named extra figure), and where ours was taken."""
    res = {r["id"]: r for r in results}
    out = []
    for e in paper["rows"]:
        if e.get("row"):
            r = res.get(e["row"])
            unit = table.row(e["row"]).unit
            lim = table.row(e["row"]).limits
            s = row_stats(figures.get(e["row"], []))
            if r is None:
                ours = "—"
            elif lim["min"] is not None and lim["max"] is not None and s["n"]:
                # a range row: the span the run covered, not one worst point
                ours = f"{fmt(s['min'], unit)} … {fmt(s['max'], unit)} over the run ({C.verdict(r)})"
            else:
                ours = f"{fmt(r['worst'], unit)} worst ({C.verdict(r)})"
            where = "—" if r is None else f"row {e['row']} (worst point: {r['where']})"
            if e["row"] == "line_reg" and r is not None and r["worst"] is not None:
                span = table.row("vin").limits
                ours += f"; = {r['worst'] / (span['max'] - span['min']) * 1e3:.2f} mV/V over {span['max'] - span['min']:g} V"
        else:
            ours, where = ours_extra.get(e["ours"], "—"), e["ours"]
        out.append([e["parameter"], e["figure"], ours, where])
    return out


# ----------------------------------------------------------------------------- from the records

def loop_esrs(measured: Mapping) -> list[float]:
    """The ESRs the run's loop cases ran at, the rows' first (a run before the loop took an ESR option: the
    rows' alone)."""
    raw = measured.get("raw", {})
    return sorted({D.ESR} | {r.get("esr", D.ESR) for r in raw.values() if r.get("bench") == "loop"},
                  key=lambda e: (e != D.ESR, e))


def extras(measured: Mapping, lay: Mapping | None) -> dict[str, str]:
    """Our figures for the Table I rows without a spec row, from the raw bench results."""
    raw = measured.get("raw", {})
    esrs = loop_esrs(measured)
    out = {"technology": "SkyWater SKY130 (open_pdks sky130A), 5 V MOS (g5v0d10v5) and the kit's pnp and resistors",
           "cout": f"{si(D.C_OUT, 'F')} external, ESR {si(D.ESR, 'Ω')} (the only ESR simulated)" if len(esrs) < 2 else
           f"{si(D.C_OUT, 'F')} external, ESR {si(D.ESR, 'Ω')} (the loop also at {', '.join(si(e, 'Ω') for e in esrs[1:])})"}
    # the rows' loop cases (ESR 10 mΩ, VIN 2.7 V and up; the near-dropout and largest-ESR cases are the rows' own)
    loops = [r for r in raw.values() if r.get("bench") == "loop" and r.get("corner") == "tt" and r.get("temp") == 27.0
             and r.get("t0") and r.get("esr", D.ESR) == D.ESR and r.get("vin", 0.0) >= D.VIN_MIN]
    if loops:
        out["loop_gain"] = "|T| at the lowest swept frequency: " + "; ".join(f"{20 * math.log10(r['t0']):.1f} dB @ {si(r['opts']['iload'], 'A')}, "
                                     f"VIN {r['vin']:g} V (tt 27 °C, PM {r['pm']:.1f}°)" for r in loops)
    lines = [r for r in raw.values() if r.get("bench") == "line" and r.get("corner") == "tt" and r.get("temp") == 27.0]
    if lines:
        out["line_transient"] = "; ".join(f"+{si(r['line_overshoot'], 'V')} / −{si(r['line_undershoot'], 'V')} "
                                          f"@ VIN 2.7 ↔ 5.5 V in 1 µs, {si(r['opts']['iload'], 'A')} (tt 27 °C)"
                                          for r in lines)
    return out


POST_CMD = "python -m blocks.ldo.postlayout"
LAYOUT_CMD = "python -m blocks.ldo.layout"


def page_command(measured: Path | None = None, post: Path | None = None, layout: Path | None = None) -> str:
    """The command that writes this page (the records it was given, where not the defaults)."""
    if measured is not None and Path(measured).resolve().parent == PUBLISHED.resolve() and \
            all(p is None or PUBLISHED.resolve() in Path(p).resolve().parents for p in (post, layout)):
        return "python -m blocks.ldo.datasheet --published"
    return P.page_command("blocks.ldo.datasheet", (
        ("--measured", measured, "measured.json"), ("--post", post, "spec_post.json"),
        ("--layout", layout, "signoff.json")))


def bench_command(measured: Mapping) -> str:
    """The command the benches' record names, else the one its form stands for."""
    if measured.get("command"):
        return str(measured["command"])
    return P.command("blocks.ldo.benches", ["--full"] if measured.get("form") == "full" else [])


def header_lines(measured: Mapping, lay: Mapping | None, post_doc: Mapping | None, measured_path: Path,
                 layout_path: Path | None = None, post_path: Path | None = None, n_unmet: int = 0,
                 page_commit: str | None = None, page_date: str | None = None) -> list[str]:
    """The page's head: the command that wrote it, each run it read (command, commit, netlist digest, date)
    and what on the page comes from which, and the page's own commit and date."""
    cmd = page_command(measured_path, post_path, layout_path)
    lines = ["# joltkit_ldo datasheet (generated)", "",
             f"Generated by `{cmd}`; **do not edit**. `make publish` writes docs/ldo/datasheet.md from the "
             "committed copies of a run's records (docs/ldo/records), `make signoff` and `make views` write "
             "build/ldo/datasheet.md from the run in build/. The runs it read:", "",
             f"- the specification table (min / typ / max / worst and verdicts), the features, the conditions, "
             f"the comparison with the reference paper: `{P.display_path(measured_path)}`, "
             f"{measured.get('form', '?')} form of the benches on the schematic "
             f"({len(measured.get('cases', []))} cases), made by `{bench_command(measured)}`: "
             f"{P.run_name(measured)}."]
    if post_doc is not None:
        lines.append(f"- the post-layout column: `{P.display_path(post_path or 'build/ldo/spec_post.json')}`, "
                     f"{post_doc.get('form', '?')} form on the extracted netlist, made by "
                     f"{P.run_command(post_doc, POST_CMD)}: {P.run_name(post_doc)}.")
    if lay is not None:
        lines.append(f"- the layout and the area row: `{P.display_path(layout_path or 'build/ldo/layout/signoff.json')}`, "
                     f"made by {P.run_command(lay, LAYOUT_CMD)}: {P.run_name(lay)}.")
    if n_unmet:
        lines.append("- the rows not yet met: UNMET.yaml, each *worst* there from the run its *form* and *commit* "
                     "columns name (not necessarily the runs above; the table's last column is the runs above).")
    stamp = (P.page_line([measured] + [r for r in (post_doc, lay) if r is not None], page_commit, page_date) + " "
             if page_date else "")
    lines += ["- the limits and conditions: `blocks/ldo/spec.yaml`; the paper's figures: "
              "`blocks/ldo/paper_table1.yaml`.", "",
              stamp + "Every number is from those records; the verdicts are `blocks.ldo.check`'s.", ""]
    return lines


def unmet_rows(listed: Sequence, results: Sequence[Mapping], post: Mapping[str, Mapping] | None,
               table: spec_table.SpecTable) -> list[list[str]]:
    """UNMET.yaml's entries of the block, each beside the same row's worst in this page's runs (schematic:
    the benches' run; post-layout: the post-layout record), so a figure of an earlier run is never read as
    this run's."""
    res = {r["id"]: r for r in results}
    out = []
    for e in listed:
        unit = table.row(e.row).unit if e.row in res else ""
        here = "—"
        if e.view == "schematic" and e.row in res:
            here = fmt(res[e.row]["worst"], unit)
        elif e.view == "post-layout" and post and e.row in post:
            here = fmt(post[e.row].get("worst"), unit)
        where = e.where + (f"; mechanism: {e.mechanism}" if e.mechanism else "")
        out.append([e.view, e.row, e.limit, unmet._val(e.worst), where, e.form, e.commit, here])
    return out


def _sha_of_page(page: Path) -> str | None:
    m = re.search(r"netlist sha256 ([0-9a-f]+)", page.read_text(encoding="utf-8")) if page.is_file() else None
    return m.group(1) if m else None


def render(measured: Mapping, paper: Mapping, lay: Mapping | None = None, post_doc: Mapping | None = None,
           views_md: str | None = None, docs: Path = DOCS, measured_path: Path = Path("build/ldo/measured.json"),
           layout_path: Path | None = None, post_path: Path | None = None,
           page_commit: str | None = None, page_date: str | None = None) -> str:
    table = spec_table.load(C.SPEC)
    figures = dict(measured["figures"])
    sha = measured.get(records.KEY)
    # records of another netlist than the benches' are not shown as this circuit's (named instead)
    stale = records.stale_records({"build/ldo/layout/signoff.json": lay, "build/ldo/spec_post.json": post_doc}, sha)
    if any(x.startswith("build/ldo/layout/") for x in stale):
        lay = None
    if any(x.startswith("build/ldo/spec_post") for x in stale):
        post_doc = None
    listed = unmet.entries_for(unmet.load(), table.block)
    if lay and not figures.get("area"):
        from joltkit.verify.result import area_figure  # the exact area_um2, never the rounded area_mm2
        area, where = area_figure(lay)
        figures["area"] = [{"value": area, "where": where}]
    results = C.evaluate(table, figures)
    post = {r["id"]: r["post"] for r in post_doc["rows"] if r.get("post")} if post_doc else None
    ok = all(r["pass"] for r in results)
    area_row = next(r for r in results if r["id"] == "area")
    res = {r["id"]: r for r in results}

    def feat(rid, text):
        r = res[rid]
        return f"- {text}: {fmt(r['worst'], r['unit'])} worst case — {'pass' if r['pass'] else '**FAIL**'} " \
               f"(limit {limit_cell(table.row(rid))})"

    features = [
        "- Input 2.7 to 5.5 V, output 1.8 V, load 0 to 20 mA, −40 to 125 °C (the spec's ranges).",
        feat("vout", "Output voltage over line, load, temperature, corners and ±3σ mismatch"),
        feat("iq", "Quiescent current at DC, any load"),
        feat("psrr", "PSRR at 1 kHz"),
        feat("dropout", "Dropout at 20 mA"),
        feat("pm", "Phase margin"),
        feat("undershoot", "Load-step undershoot (1 µA → 20 mA in 1 µs)"),
        f"- Needs an external {si(D.C_OUT, 'F')} output capacitor (ESR {si(D.ESR, 'Ω')} simulated); "
        "self-biased reference inside the loop (architecture after the reference paper).",
        feat("area", "Area"),
    ]
    lay_lines = ["No layout record (build/ldo/layout/signoff.json, `make ldo-layout`) was found: area not measured."]
    if lay:
        lay_lines = [f"- `build/ldo/joltkit_ldo.gds`, top cell `joltkit_ldo`, "
                     + (f"{lay['bbox_um'][0]:.1f} × {lay['bbox_um'][1]:.1f} µm = " if lay.get("bbox_um") else "")
                     + f"{lay.get('area_mm2')} mm² (bounding box), drawn by `blocks/ldo/layout.py` from the primitives.",
                     f"- KLayout DRC: **{lay.get('klayout_drc')}**; Magic drc(full): **{lay.get('magic_drc')}**; "
                     f"netgen LVS: **{lay.get('lvs')}**; device units (finger splits, multipliers): "
                     f"{lay.get('device_units', 'not checked')}; guard rings: {lay.get('guard_rings', '—')}.",
                     f"- Area row: {fmt(area_row['worst'], 'mm²')} against {limit_cell(table.row('area'))} — "
                     f"{C.verdict(area_row)}."]
    page_sha = _sha_of_page(docs / "README.md")
    plot_note = ("The plots are those of [README.md](README.md), drawn by `python -m blocks.ldo.page` "
                 + (f"from a run of the same netlist (netlist sha256 {sha}); README.md's head names that run "
                    "(command, commit, date)." if page_sha == sha else
                    f"from netlist sha256 {page_sha or '?'}, **not the run of the table above ({sha})**; "
                    "regenerate with `make ldo-page`."))
    plot_lines = []
    for name, title, cond in PLOTS:
        if (docs / name).is_file():
            plot_lines += [f"### {title}", "", f"![{title}]({name})", "", f"*Conditions: {cond}.*", ""]
    if not plot_lines:
        plot_lines = ["No plots in docs/ldo: run `make ldo-page`.", ""]
    short = ""
    if measured.get("form") == "short":
        short = (f"Short form: tt 27 °C plus the extremes "
                 f"{', '.join(f'{c} {t:g} °C' for c, t in measured.get('short_extremes', []))} "
                 f"({measured.get('short_reason', '')}). The full corner set is `make ldo-benches-full`.")
    app = "\n".join([
        "```",
        " VIN 2.7 .. 5.5 V o----+",
        "                       |",
        "                  +----+------+",
        "                  |    VIN    |",
        "                  |joltkit_ldo|",
        "                  |      VOUT +----+------------o VOUT 1.8 V, 0 .. 20 mA to the load",
        "                  |    VSS    |    |",
        "                  +----+------+   COUT " + si(D.C_OUT, "F") + " (external)",
        "                       |           |",
        "                       |          ESR " + si(D.ESR, "Ω"),
        "                       |           |",
        " GND o-----------------+-----------+",
        "```",
    ])
    mc = measured.get("raw", {}).get("mc tt 27C 3.3V")
    mc_line = (f"Mismatch: {mc['n']} fixed-seed Monte Carlo samples at tt_mm 27 °C, VIN 3.3 V, 1 µA: mean "
               f"{mc['mean']:.4f} V, σ {si(mc['sigma'], 'V')}; the vout row adds ±3σ of this spread to every corner "
               "point (rows marked 'incl. ±3σ mismatch' below)." if mc else
               "No mismatch Monte Carlo in this run.")
    pcite = " ".join(str(paper["citation"]).split())
    return "\n".join([
        *header_lines(measured, lay, post_doc, measured_path, layout_path, post_path, len(listed), page_commit,
                      page_date),
        status_line(results, post),
        "",
        *([f"**Not yet met** ({len(listed)} rows of UNMET.yaml, the project's one list; no release while it holds "
           "a row). *worst* is UNMET.yaml's figure, from the run its *form* and *commit* name; the last column is "
           f"the same row in this page's runs (schematic: {P.run_name(measured)}"
           + (f"; post-layout: {P.run_name(post_doc)}" if post_doc else "") + "):", "",
           _table(["view", "row", "limit", "worst", "where", "form", "commit", "this page's runs"],
                  unmet_rows(listed, results, post, table)), ""] if listed
          else ["UNMET.yaml holds no row of this block.", ""]),
        *([f"Records left out as stale: {'; '.join(stale)}.", ""] if stale else []),
        "1.8 V micropower low-dropout regulator for SKY130, 2.7 to 5.5 V in, 0 to 20 mA (design and measurements: "
        "[README.md](README.md); hand analysis: [hand_analysis.md](hand_analysis.md)).",
        "",
        f"## Features (as measured in the benches' run, {P.run_name(measured)}; failing figures marked)",
        "",
        *features,
        "",
        "## Pins",
        "",
        _table(["pin", "direction", "description"], [[p, d, PIN_TEXT[p]] for p, d in PINS]),
        "",
        "![layout](layout.png)" if (docs / "layout.png").is_file() else "(no docs/ldo/layout.png)",
        "",
        "*Layout of joltkit_ldo (docs/ldo/layout.png, drawn by `make ldo-layout`).*",
        "",
        "## Specification",
        "",
        short,
        "",
        "*min / max*: over every resolved point of the run (corners, temperatures, VIN, loads and, for vout, "
        "the ±3σ mismatch offsets); *typ*: the tt 27 °C points (a range where several loads or VIN ran); "
        "*worst*: the point with the least margin, and where; all from the benches' run "
        f"({P.run_name(measured)}), the post-layout column from its own run (named above). The last column is "
        f"the reference paper's Table I (*{paper['title']}*, section {paper['section']}; {paper['process']}, "
        f"{paper.get('kind', '')}; a different process, output and load class — context, not a limit).",
        "",
        _table(["row", "parameter", "required", "limit in force", "min", "typ (tt 27 °C)", "max", "worst (where)",
                "verdict", "post-layout", "paper, Table I"],
               spec_table_rows(table, results, figures, paper, post)),
        "",
        mc_line,
        "",
        "### Conditions of every figure",
        "",
        _table(["row", "conditions (spec.yaml)", "covered by this run", "bench"],
               conditions_rows(table, results, figures)),
        "",
        "## Application circuit",
        "",
        app,
        "",
        f"- COUT: {si(D.C_OUT, 'F')} external (not on chip), the value every bench uses and the specification names.",
        (f"- ESR: every bench uses {si(D.ESR, 'Ω')} in series with COUT (`blocks/ldo/benches/decks.py`); "
         "no other ESR has been simulated, so no ESR range is characterised — keep the capacitor's ESR near "
         f"{si(D.ESR, 'Ω')} (a ceramic part) until a sweep is run." if len(loop_esrs(measured)) < 2 else
         f"- ESR: every bench uses {si(D.ESR, 'Ω')} in series with COUT (`blocks/ldo/benches/decks.py`); the loop "
         f"bench also runs at {', '.join(si(e, 'Ω') for e in loop_esrs(measured)[1:])} (the pm, pm_near_dropout "
         "and gm rows judge both); no ESR between or above has been simulated."),
        "- The benches drive VIN from an ideal source (no input capacitor) and load VOUT with a resistor "
        + ("(1.8 V / IOUT)." if not any(r.get("bench") == "dropout" and "ripple" in r
                                        for r in measured.get("raw", {}).values())
           else "(1.8 V / IOUT), but for the dropout ramp, which loads it with an ideal 20 mA current sink."),
        "",
        own_bench.section(2),
        "## Layout and area",
        "",
        *lay_lines,
        "",
        "## Comparison with the reference paper",
        "",
        f"{pcite}: {paper['table']}, in section {paper['section']}; process {paper['process']}. The paper's "
        "figures are copied as data into `blocks/ldo/paper_table1.yaml`; ours are this run's worst cases (for a "
        f"range row, the span the run covered), with the spec verdict ({P.run_name(measured)}).",
        "",
        _table(["Table I parameter", "paper (its conditions)", "joltkit_ldo (this run)", "ours from"],
               compare_rows(paper, results, extras(measured, lay), table, figures)),
        "",
        "## Typical performance",
        "",
        plot_note,
        "",
        *plot_lines,
        *(["*The views section below is `make views`' own record (build/ldo/views/): its transistor-level column "
           "comes from the views' runs, which may be of a later netlist than the benches above.*", "", views_md, ""]
          if views_md else []),
    ]) + "\n"


def main(argv: list[str] | None = None) -> int:
    build = tools.build_dir() / "ldo"
    ap = argparse.ArgumentParser(prog="python -m blocks.ldo.datasheet", description=__doc__.splitlines()[0])
    ap.add_argument("--published", action="store_true",
                    help=f"read the committed records {PUBLISHED.relative_to(REPO)}/ and write "
                         f"{OUT.relative_to(REPO)} (make publish); default: build/ldo's records -> "
                         "build/ldo/datasheet.md")
    ap.add_argument("--measured", type=Path, default=None, help="default: <records>/measured.json")
    ap.add_argument("--post", type=Path, default=None, help="default: <records>/spec_post.json")
    ap.add_argument("--layout", type=Path, default=None, help="default: <records>/layout/signoff.json")
    ap.add_argument("--views", type=Path, default=None, help="default: <records>/views/views.md")
    ap.add_argument("--paper", type=Path, default=PAPER)
    ap.add_argument("--out", type=Path, default=None)
    a = ap.parse_args(argv)
    root = PUBLISHED if a.published else build
    a.measured, a.post, a.layout, a.views = (given or root / rel for given, rel in
                                             zip((a.measured, a.post, a.layout, a.views), RECORDS))
    a.out = a.out or (OUT if a.published else build / "datasheet.md")
    if not a.measured.is_file():
        print(f"error: no {a.measured}; `make ldo-benches` writes it (then `make ldo-layout` for the area and "
              "`make ldo-post` for the post-layout column). Nothing was written.", file=sys.stderr)
        return 2
    text = page_text(a.measured, a.post, a.layout, a.views, a.out, a.paper)
    a.out.parent.mkdir(parents=True, exist_ok=True)
    a.out.write_text(text, encoding="utf-8")
    print(a.out)
    return 0


def page_text(measured_path: Path, post_path: Path, layout_path: Path, views_path: Path, out: Path,
              paper_path: Path = PAPER) -> str:
    """The page as it is written at `out` from these records (an optional one may be missing). A function of
    the files alone, with no date or commit of its own: the same records give the same page at any commit.
    Links go from `out`'s folder to the plots and pages of docs/ldo."""
    measured = json.loads(Path(measured_path).read_text())
    paper = load_paper(paper_path, [r.id for r in spec_table.load(C.SPEC).rows])
    lay = json.loads(Path(layout_path).read_text()) if Path(layout_path).is_file() else None
    post = json.loads(Path(post_path).read_text()) if Path(post_path).is_file() else None
    views = Path(views_path).read_text() if Path(views_path).is_file() else None
    text = render(measured, paper, lay, post, views, docs=DOCS, measured_path=Path(measured_path),
                  layout_path=Path(layout_path), post_path=Path(post_path))
    return markdown.relink(text, DOCS, Path(out).parent)


def published_page() -> str:
    """What `--published` writes to docs/ldo/datasheet.md from the committed records (every one required but
    OPTIONAL_RECORDS)."""
    missing = [str(PUBLISHED / r) for r in RECORDS if r not in OPTIONAL_RECORDS and not (PUBLISHED / r).is_file()]
    if missing:
        raise FileNotFoundError(f"committed records missing: {', '.join(missing)} (make publish writes them)")
    return page_text(*(PUBLISHED / r for r in RECORDS), OUT)


if __name__ == "__main__":
    sys.exit(main())
