"""The charge pump's datasheet from its bench records: pins, sizes, the spec table with worst cases (schematic
and post-layout columns), the layout's sign-off, every point, and plots.

    .venv/bin/python -m blocks.cp2x.datasheet        # build/cp2x/bench_full.json (+ post/, layout.json)
                                                     # -> build/cp2x/datasheet.md and its PNGs beside it
    .venv/bin/python -m blocks.cp2x.datasheet --records build/cp2x/bench_short.json
    .venv/bin/python -m blocks.cp2x.datasheet --published   # docs/cp2x/records/ -> docs/cp2x/datasheet.md

With --published the records are their committed copies in docs/cp2x/records/ (`make publish`) and the plots
are not drawn (they need the run's waveforms): the page links the PNGs `make publish` drew into docs/cp2x/.
The page is a function of those files alone, with no date or commit of its own, so the committed records give
the committed page at every commit (tests/unit/test_published_datasheets.py). Generated; never edit the
output. Its head names each record's run (command, commit, netlist digest, date: joltkit.provenance) and what
on the page comes from which.
"""
from __future__ import annotations

import argparse
import json
import os
import sys
from collections import defaultdict
from pathlib import Path
from typing import Mapping

from blocks.cp2x import benches, check, circuit
from blocks.cp2x.design import DESIGN
from joltkit import provenance
from joltkit import records as records_mod
from joltkit.sim.ngspice import si
from joltkit.spec import markdown, unmet

REPO = Path(__file__).resolve().parents[2]
DOCS = REPO / "docs" / "cp2x"
OUT = DOCS / "datasheet.md"
# the records the page reads, relative to build/cp2x (a run) or to PUBLISHED (their committed copies)
PUBLISHED = DOCS / "records"
RECORDS = ("bench_full.json", "post/bench_short.json", "layout.json")
PLOTS = {"corners": "cp2x_corners.png", "startup": "cp2x_startup.png"}

PIN_TEXT = {
    "VDD": "supply, 1.8 V ± 5 %; also the hd cells' VPWR/VPB",
    "VOUT": "output, about 3.3 V at 100 µA (unregulated: 2·VDD − IOUT·Rout); CO is on chip",
    "VSS": "ground and substrate; the hd cells' VGND/VNB",
    "CLK": "clock input, 0/VDD square wave, 20 MHz ± 10 %, duty 45–55 %",
}


_table = markdown.table


def _v(v, unit):
    return check._fmt(v, unit)


def _extra(lay: dict | None) -> dict:
    if lay:
        from joltkit.verify.result import area_figure  # the exact area_um2, never the rounded area_mm2
        area, where = area_figure(lay)
        return {"area": area, "area_where": where}
    return {"area": check.area_estimate(DESIGN)}


def _nominal_duty(rec: dict) -> bool:
    return abs(rec.get("duty", 100 * check.DUTY) - 100 * check.DUTY) < 1e-9


def check_digests(data: dict, post: dict | None, lay: dict | None, netlist: Path | None) -> list[str]:
    """Records of another netlist than the block's current schematic netlist (or of each other when it is
    not built): one message each (joltkit.records.stale_records); the page is not written from them."""
    current = records_mod.netlist_sha256(netlist) if netlist and Path(netlist).is_file() else None
    return records_mod.stale_records({"bench records": data, "post-layout records": post, "layout.json": lay},
                                     current)


def plot_corners(derived: list[dict], out: Path, post: list[dict] | None = None) -> Path:
    """Four panels over every 20 MHz point: VOUT at 100 µA, ripple, efficiency, no-load supply current,
    with the spec limits; post-layout points (when given) as black crosses."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    d = DESIGN
    table = {r.id: r.limits for r in check.load_spec().rows}
    panels = [("startup_100u", "vout", 1.0, "VOUT at 100 µA (V)", "vout_100u"),
              ("startup_100u", "ripple", 1e3, "ripple (mV)", "ripple"),
              ("startup_100u", "efficiency", 1.0, "efficiency (%)", "efficiency"),
              ("noload", "idd", 1e6, "IDD at no load (µA)", "idd_noload")]
    derived = [r for r in derived if _nominal_duty(r)]
    post = [r for r in post or [] if _nominal_duty(r)]
    pts = sorted({(r["corner"], r["temp"], r["vdd"]) for r in derived if abs(r["f"] - d.f_clk) < 1})
    pts.sort(key=lambda p: (p[0] != "tt", p))
    idx = {p: i for i, p in enumerate(pts)}
    colours = {-40.0: "tab:blue", 27.0: "tab:green", 125.0: "tab:red"}
    fig, axes = plt.subplots(4, 1, figsize=(10, 11), sharex=True)
    for ax, (bench, qty, scale, label, row) in zip(axes, panels):
        for r in derived:
            if r["bench"] == bench and abs(r["f"] - d.f_clk) < 1 and (r["corner"], r["temp"], r["vdd"]) in idx:
                ax.plot(idx[(r["corner"], r["temp"], r["vdd"])], r[qty] * scale, "o", color=colours.get(r["temp"], "k"),
                        ms=5)
        for r in post or []:
            if r["bench"] == bench and abs(r["f"] - d.f_clk) < 1 and (r["corner"], r["temp"], r["vdd"]) in idx:
                ax.plot(idx[(r["corner"], r["temp"], r["vdd"])], r[qty] * scale, "kx", ms=8, mew=2)
        lim = table[row]
        for k in ("min", "max"):
            if lim[k] is not None:
                ax.axhline(lim[k] * (scale if row not in ("efficiency",) else 1), color="grey", ls="--", lw=1)
        ax.set_ylabel(label)
        ax.grid(alpha=0.3)
    axes[-1].set_xticks(range(len(pts)))
    axes[-1].set_xticklabels([f"{c} {t:g}°C {v:g}V" for c, t, v in pts], rotation=90, fontsize=7)
    axes[0].set_title("joltkit_cp2x over corners (20 MHz): dots schematic (blue −40 °C, green 27 °C, red 125 °C), "
                      "crosses post-layout; dashed: spec limits", fontsize=9)
    fig.tight_layout()
    fig.savefig(out, dpi=90)
    plt.close(fig)
    return out


def plot_wave(wave_file: Path, out: Path, title: str) -> Path | None:
    """Start-up and steady state of the typical point from the startup_100u deck's wave.txt."""
    if not Path(wave_file).is_file():
        return None
    import numpy as np
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    head = Path(wave_file).read_text().splitlines()[0].split()
    data = np.loadtxt(wave_file, skiprows=1)
    col = {n.lower(): i for i, n in enumerate(head)}
    t = data[:, 0] * 1e9
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(10, 6.5))
    for n in ("v(vout)", "v(vdd)"):
        a1.plot(t, data[:, col[n]], label=n)
    a1.set_xlabel("time (ns)"); a1.set_ylabel("V"); a1.legend(); a1.grid(alpha=0.3); a1.set_title(title, fontsize=9)
    sel = t > t[-1] - 150
    for n in ("v(xdut.a)", "v(xdut.b)", "v(xdut.ca)", "v(xdut.cb)"):
        a2.plot(t[sel], data[sel, col[n]], label=n)
    a2.set_xlabel("time (ns)"); a2.set_ylabel("V"); a2.legend(fontsize=8, ncol=4); a2.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out, dpi=90)
    plt.close(fig)
    return out


LAYOUT_UNRECORDED = ("`python -m blocks.cp2x` or `python -m blocks.cp2x.layout --signoff` (the record does not say "
                     "which)")


def bench_command(rec: Mapping, post: bool = False) -> str:
    """The command a bench record names (in backquotes), else the one its form and column stand for, saying
    that its options were not recorded (they are not made up)."""
    if rec.get("command"):
        return f"`{rec['command']}`"
    if post:
        return "`python -m blocks.cp2x` (the post-layout short form; options not recorded)"
    return "`python -m blocks.cp2x" + (" --full" if rec.get("form") == "full" else "") + "` (options not recorded)"


def page_command(records: Path | None = None, post: Path | None = None, layout: Path | None = None) -> str:
    """The command that writes this page from these records (the defaults left out)."""
    if records is not None and Path(records).resolve().parent == PUBLISHED.resolve() and \
            all(p is None or PUBLISHED.resolve() in Path(p).resolve().parents for p in (post, layout)):
        return "python -m blocks.cp2x.datasheet --published"
    return provenance.page_command("blocks.cp2x.datasheet", (
        ("--records", records, "bench_full.json"), ("--post", post, "bench_short.json"),
        ("--layout", layout, "layout.json")))


def header_lines(data: Mapping, post: Mapping | None = None, lay: Mapping | None = None,
                 records_path: Path | None = None, post_path: Path | None = None, layout_path: Path | None = None,
                 page_commit: str | None = None, page_date: str | None = None) -> list[str]:
    """The page's title and head: the command that wrote it, each run it read (command, commit, netlist
    digest, date) and what on the page comes from which, and the page's own commit and date."""
    rp = provenance.display_path(records_path or f"build/cp2x/bench_{data.get('form', 'full')}.json")
    lines = ["# joltkit_cp2x datasheet (generated)", "",
             f"Generated by `{page_command(records_path, post_path, layout_path)}`; **do not edit**. The runs it read:",
             "",
             f"- the schematic column, every point, the clock, duty and load-step tables and the plots' dots and "
             f"waveform: `{rp}`, {data.get('form', '?')} form on the schematic ({len(data.get('records', []))} "
             f"decks, {data.get('seconds', 0):.0f} s), made by {bench_command(data)}: {provenance.run_name(data)}."]
    if post:
        pp = provenance.display_path(post_path or "build/cp2x/post/bench_short.json")
        lines.append(f"- the post-layout column and the plots' crosses: `{pp}`, {post.get('form', '?')} form on "
                     f"the extracted netlists ({len(post.get('records', []))} decks, {post.get('seconds', 0):.0f} s), "
                     f"made by {bench_command(post, post=True)}: {provenance.run_name(post)}.")
    if lay:
        lp = provenance.display_path(layout_path or "build/cp2x/layout.json")
        lines.append(f"- the layout, its sign-off and the area row: `{lp}`, made by "
                     f"{provenance.run_command(lay) if lay.get('command') else LAYOUT_UNRECORDED}: "
                     f"{provenance.run_name(lay)}.")
    lines += ["- the rows not yet met: UNMET.yaml, each figure from the run its *form* and *commit* columns name.",
              "",
              (provenance.page_line([data] + [r for r in (post, lay) if r], page_commit, page_date) + " "
               if page_date else "") + "Every number is from those records.", ""]
    return lines


def render(data: dict, post: dict | None = None, lay: dict | None = None, plots: dict | None = None,
           records_path: Path | None = None, post_path: Path | None = None, layout_path: Path | None = None,
           page_commit: str | None = None, page_date: str | None = None) -> str:
    d = DESIGN
    derived = [check.derive(r, d) for r in data["records"]]
    rows = check.evaluate(check.load_spec(), derived, d, extra=_extra(lay))
    post_rows = {}
    if post:
        post_rows = {r["id"]: r for r in check.evaluate(check.load_spec(), [check.derive(r, d) for r in post["records"]],
                                                        d, extra=_extra(lay))}
    spec_rows = []
    for r in rows:
        lim = r["limit"]
        lt = " … ".join(_v(lim[k], r["unit"]) if lim[k] is not None else "" for k in ("min", "max"))
        q = post_rows.get(r["id"])
        pl = "—" if q is None else f"{_v(q['worst'], r['unit'])} {'pass' if q['pass'] else '**FAIL**'} ({q['where']})"
        spec_rows.append([r["id"], r["parameter"], r["required"] if not r["required"].startswith("(added)") else "(added)",
                          lt, _v(r["worst"], r["unit"]), _v(r["margin"], r["unit"]),
                          "pass" if r["pass"] else "**FAIL**", r["where"], pl])
    by_point = defaultdict(dict)
    for rec in derived:
        if abs(rec["f"] - d.f_clk) > 1 or not _nominal_duty(rec):
            continue
        by_point[(rec["corner"], rec["temp"], rec["vdd"])].update(
            {f"{rec['bench']}:{k}": v for k, v in rec.items() if isinstance(v, float)})
    point_rows = []
    for (c, t, v), m in sorted(by_point.items(), key=lambda x: (x[0][0] != "tt", x[0])):
        g = lambda k, scale=1.0, fmt="{:.3f}": fmt.format(m[k] * scale) if k in m else "—"
        point_rows.append([c, f"{t:g}", f"{v:g}", g("startup_100u:vout"), g("startup_100u:ripple", 1e3, "{:.1f}"),
                           g("startup_100u:efficiency", 1, "{:.1f}"), g("noload:vout"), g("noload:idd", 1e6, "{:.1f}"),
                           g("noload:qsw", 1e15, "{:.1f}"), g("load_step:rout", 1, "{:.0f}"),
                           g("startup_100u:t_start", 1e9, "{:.0f}"), g("load_step:t_settle", 1e9, "{:.0f}"),
                           g("startup_100u:t_gap", 1e9, "{:.2f}"), g("startup_100u:t_margin", 1e9, "{:.2f}")])
    edge_rows = [[rec["corner"], f"{rec['temp']:g}", f"{rec['vdd']:g}", si(rec["f"], "Hz"), f"{rec['duty']:g} %",
                  f"{rec['vout']:.3f}", f"{rec['ripple'] * 1e3:.1f}", f"{rec['efficiency']:.1f}",
                  f"{rec['t_start'] * 1e9:.0f}", f"{rec['t_gap'] * 1e9:.2f}", f"{rec['t_margin'] * 1e9:.2f}",
                  "yes" if check.settled(rec) else "**no**"] for rec in derived
                 if rec["bench"] == "startup_100u" and (abs(rec["f"] - d.f_clk) > 1 or not _nominal_duty(rec))]
    step_rows = [[rec["corner"], f"{rec['temp']:g}", f"{rec['vdd']:g}",
                  f"{rec['rout']:.0f}", f"{rec['drift_low'] * 1e3:+.2f}", f"{rec['drift_high'] * 1e3:+.2f}",
                  "yes" if check.settled(rec) else "**no**"] for rec in derived if rec["bench"] == "load_step"]
    listed = unmet.entries_for(unmet.load(), check.load_spec().block) if unmet.UNMET.is_file() else []
    unmet_rows = [[e.view, e.row, e.limit, e.worst if not isinstance(e.worst, float) else f"{e.worst:.4g}", e.where,
                   e.form, e.commit] for e in listed]
    devs = circuit.devices(d)
    dev_rows = [[x.name, x.cell, ", ".join(f"{k}={v}" for k, v in x.nets.items()),
                 " ".join(f"{k}={x.props[k]}" for k in ("W", "L", "nf", "MF") if k in x.props)] for x in devs]
    short = "\n".join([f"- {c} {t:g} °C {v:g} V — {why}" for c, t, v, why in benches.SHORT] +
                      [f"- {b} only: {c} {t:g} °C {v:g} V — {why}" for b, c, t, v, why in benches.SHORT_HOT])
    ok = all(r["pass"] for r in rows)
    ok_post = bool(post_rows) and all(r["pass"] for r in post_rows.values())
    lay_lines = ["No layout record (build/cp2x/layout.json) was found when this page was generated."]
    if lay:
        lay_lines = [
            f"- `build/cp2x/joltkit_cp2x.gds`, top cell `joltkit_cp2x`, {lay['size_um'][0]:.1f} × {lay['size_um'][1]:.1f} µm "
            f"= {lay['area_mm2']:.4f} mm², drawn by `blocks/cp2x/layout.py` from mim_array, mos_in_ring and "
            f"{len(lay['hd_instances'])} sky130_fd_sc_hd cells instanced from the kit's GDS (plus the kit's fill and tap cells).",
            f"- KLayout full deck (feol, beol, offgrid, floating_met): **{lay['klayout_drc']}**; "
            f"Magic drc(full): **{lay['magic_drc']}**.",
            f"- netgen LVS against the xschem export plus the kit's own hd subcircuits: **{lay['lvs']}** "
            f"(unique match {lay['lvs_match_unique']}, property errors {lay['lvs_property_errors']}, pin mismatch "
            f"{lay['lvs_pin_mismatch']}; devices {lay['lvs_devices'][0]}/{lay['lvs_devices'][1]}, nets "
            f"{lay['lvs_nets'][0]}/{lay['lvs_nets'][1]}).",
            f"- Device units (finger count and width per model, the block's own devices against the schematic): "
            f"**{lay.get('device_units', 'not run')}**; guard rings (MOS, PNP, taps; the hd cells, tied by the "
            f"row's tap cells, left out): **{lay.get('guard_rings', 'not run')}**. Layout clean: "
            f"**{'yes' if lay.get('clean') else 'no'}**"
            + (" (" + "; ".join(f"{k}: {v}" for k, v in (lay.get('findings') or {}).items()) + ")"
               if lay.get('findings') else "") + ".",
            "- Magic R+C extraction (no resistor network on the MiM plate nets, see README \"MiM plate "
            f"parasitics\"): `build/cp2x/joltkit_cp2x_pex.spice`, {lay['pex_resistors']} R, "
            f"{lay['pex_capacitors']} C.",
        ]
    post_text = ("The post-layout column is the short form run on the extracted netlist "
                 f"({len(post['records'])} decks, {post.get('seconds', 0):.0f} s; {provenance.run_name(post)}): "
                 f"{'every row passes' if ok_post else 'SOME ROWS FAIL'}." if post else
                 "No post-layout records (build/cp2x/post/bench_short.json) were found.")
    # a plot given by its absolute path is linked relative to docs/cp2x (main() relinks the page to where it
    # is written); one given by name is linked by name
    plot_lines = [f"![{k}]({Path(os.path.relpath(v, DOCS)).as_posix() if Path(v).is_absolute() else Path(v).name})"
                  for k, v in (plots or {}).items() if v]
    return "\n".join([
        *header_lines(data, post, lay, records_path, post_path, layout_path, page_commit, page_date),
        "Cross-coupled 2× charge pump: 1.8 V in, about 3.3 V out at 100 µA, four-phase clock of sky130_fd_sc_hd "
        "cells from the CLK pin (design and reasons: [README.md](README.md); numbers behind the sizes: "
        "[hand_analysis.md](hand_analysis.md)).",
        "",
        "## Pins",
        "",
        _table(["pin", "direction", "description"], [[p, dr, PIN_TEXT[p]] for p, dr in circuit.PINS]),
        "",
        f"## Specification (schematic: {'every row passes' if ok else 'SOME ROWS FAIL'}; post-layout: "
        f"{'every row passes' if ok_post else ('not run' if not post else 'SOME ROWS FAIL')})",
        "",
        post_text,
        "",
        _table(["row", "parameter", "required", "limit", "worst (schematic)", "margin", "pass", "where",
                "post-layout worst, verdict (where)"], spec_rows),
        "",
        "Range rows (vin, fclk, duty) are met only where `startup_100u` cases at both ends of the range ran "
        "and VOUT at 100 µA was inside the vout_100u row and settled in each; every row fails on a missing, NaN "
        "or non-physical value (each row's `physical` range in spec.yaml), naming the case, and on a measuring "
        "window whose two halves differ by more than "
        f"{check.DRIFT_MAX * 1e3:g} mV (not settled). Rout is measured from a 10 µA window that ends at the "
        f"step ({check.T_STEP * 1e6:g} µs on the schematic, after start-up) and a 100 µA window that ends "
        f"{benches.T_AFTER_STEP * 1e6:g} µs later; both are checked.",
        "",
        "### Unmet figures (UNMET.yaml, cp2x)",
        "",
        (_table(["view", "row", "limit", "worst", "where", "form", "commit"], unmet_rows) if unmet_rows
         else "None listed."),
        "",
        "## Layout and sign-off",
        "",
        *lay_lines,
        "",
        "## Plots",
        "",
        *plot_lines,
        "",
        f"*Dots and the waveform: the schematic run ({provenance.run_name(data)})"
        + (f"; crosses: the post-layout run ({provenance.run_name(post)})" if post else "") + ".*",
        "",
        f"## Every point (20 MHz; schematic: {provenance.run_name(data)})",
        "",
        _table(["corner", "T (°C)", "VDD", "VOUT 100 µA", "ripple (mV)", "η (%)", "VOUT no load", "IDD no load (µA)",
                "shoot-through (fC/cycle)", "Rout (Ω)", "start-up (ns)", "settle (ns)", "non-overlap (ns)",
                "gate margin (ns)"], point_rows),
        "",
        "## Clock tolerance and duty (18 and 22 MHz, 45 and 55 % on the extreme points; schematic run as above)",
        "",
        _table(["corner", "T (°C)", "VDD", "f", "duty", "VOUT 100 µA", "ripple (mV)", "η (%)", "start-up (ns)",
                "non-overlap (ns)", "gate margin (ns)", "settled"], edge_rows),
        "",
        "## Load step (Rout): drift between the halves of each window (schematic run as above)",
        "",
        _table(["corner", "T (°C)", "VDD", "Rout (Ω)", "10 µA window drift (mV)", "100 µA window drift (mV)",
                "settled"], step_rows),
        "",
        "The short form (CI on the schematic; `make cp2x` on the schematic and the extracted netlist) runs the "
        "typical point, the two extremes and three hot decks:",
        "",
        short,
        "",
        "## Devices",
        "",
        _table(["instance", "cell", "connections", "size"], dev_rows),
        "",
    ])


def draw_plots(data: dict, post: dict | None, folder: Path, wave: Path | None = None) -> dict:
    """The page's PNGs drawn into `folder` from a run's records (and, for the start-up plot, the waveform of
    its typical startup_100u deck, found beside the deck the record names): {plot: path or None}."""
    d = DESIGN
    derived = [check.derive(r, d) for r in data["records"]]
    post_derived = [check.derive(r, d) for r in post["records"]] if post else None
    plots = {"corners": plot_corners(derived, folder / PLOTS["corners"], post_derived)}
    wave = wave or next((Path(r["deck"]).parent / "wave.txt" for r in data["records"]
                         if r["bench"] == "startup_100u" and r["corner"] == "tt" and r["temp"] == 27.0
                         and abs(r["f"] - d.f_clk) < 1 and r["vdd"] == d.vdd), None)
    if wave is not None:
        plots["startup"] = plot_wave(wave, folder / PLOTS["startup"],
                                     "typical point (tt, 27 °C, 1.8 V, 20 MHz, 100 µA), schematic: start-up, then "
                                     "the last 150 ns (pump nodes A/B, plates CA/CB)")
    return plots


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m blocks.cp2x.datasheet", description=__doc__.splitlines()[0])
    ap.add_argument("--published", action="store_true",
                    help="read the committed records docs/cp2x/records/ and write docs/cp2x/datasheet.md, linking "
                         "the committed PNGs (make publish)")
    ap.add_argument("--records", type=Path, default=None, help="default: <records>/bench_full.json")
    ap.add_argument("--post", type=Path, default=None, help="default: <records>/post/bench_short.json")
    ap.add_argument("--layout", type=Path, default=None, help="default: <records>/layout.json")
    ap.add_argument("--wave", type=Path, default=None, help="wave.txt of a typical startup_100u deck")
    ap.add_argument("--out", type=Path, default=None)
    ap.add_argument("--netlist", type=Path, default=None,
                    help="the schematic netlist every record must belong to (netlist_sha256; default: "
                         "build/cp2x's, none with --published: the records must agree with each other)")
    args = ap.parse_args(argv)
    root = PUBLISHED if args.published else circuit.build_dir()
    args.records, args.post, args.layout = (given or root / rel for given, rel in
                                            zip((args.records, args.post, args.layout), RECORDS))
    args.out = args.out or (OUT if args.published else circuit.build_dir() / "datasheet.md")
    if args.netlist is None and not args.published:
        args.netlist = circuit.build_dir() / f"{circuit.NAME}.spice"
    if not args.records.is_file():
        print(f"error: no {args.records}; `python -m blocks.cp2x --full` writes it. Nothing was written.",
              file=sys.stderr)
        return 2
    data = json.loads(args.records.read_text())
    post = json.loads(args.post.read_text()) if args.post.is_file() else None
    lay = json.loads(args.layout.read_text()) if args.layout.is_file() else None
    stale = check_digests(data, post, lay, args.netlist)
    if stale:
        print("refused: " + "; ".join(stale), file=sys.stderr)
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    if args.published:   # the PNGs make publish drew from the run these records are copies of
        plots = {k: DOCS / name for k, name in PLOTS.items() if (DOCS / name).is_file()}
    else:
        plots = draw_plots(data, post, args.out.parent.resolve(), args.wave)
    args.out.write_text(page_text(data, post, lay, plots, args.records, args.post, args.layout, args.out),
                        encoding="utf-8")
    print(args.out)
    return 0


def page_text(data: dict, post: dict | None, lay: dict | None, plots: dict, records_path: Path,
              post_path: Path, layout_path: Path, out: Path) -> str:
    """The page as it is written at `out`: a function of the records alone, with no date or commit of its own
    (the same records give the same page at any commit); links go from `out`'s folder to docs/cp2x's pages."""
    text = render(data, post, lay, plots, records_path, post_path if post else None, layout_path if lay else None)
    return markdown.relink(text, DOCS, Path(out).parent)


def published_page() -> str:
    """What `--published` writes to docs/cp2x/datasheet.md from the committed records (every one required)."""
    missing = [str(PUBLISHED / r) for r in RECORDS if not (PUBLISHED / r).is_file()]
    if missing:
        raise FileNotFoundError(f"committed records missing: {', '.join(missing)} (make publish writes them)")
    data, post, lay = (json.loads((PUBLISHED / r).read_text()) for r in RECORDS)
    plots = {k: DOCS / name for k, name in PLOTS.items() if (DOCS / name).is_file()}
    return page_text(data, post, lay, plots, *(PUBLISHED / r for r in RECORDS), OUT)


if __name__ == "__main__":
    sys.exit(main())
