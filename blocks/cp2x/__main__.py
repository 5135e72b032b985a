"""`python -m blocks.cp2x` (`make cp2x`): joltkit_cp2x from schematic to post-layout spec check.

    .venv/bin/python -m blocks.cp2x            # everything below, short bench form
    .venv/bin/python -m blocks.cp2x --full     # the schematic benches over the full corner set (about 9 min, 5 jobs)
    .venv/bin/python -m blocks.cp2x --netlist-only
    .venv/bin/python -m blocks.cp2x --no-post  # skip the post-layout benches (sign-off still runs)
    .venv/bin/python -m blocks.cp2x --full --reuse-post  # full schematic form, post-layout column from the last run
                                               # (refused when the layout was extracted anew: Magic's R+C output
                                               # is not reproducible to the last digit of every capacitor)
    .venv/bin/python -m blocks.cp2x --post-only [--full]  # post-layout benches on the current extraction, with the
                                                          # saved schematic column (bench_short.json / bench_full.json)

Writes build/cp2x/joltkit_cp2x.spice (schematic, xschem LVS export), joltkit_cp2x.gds (top cell
joltkit_cp2x), joltkit_cp2x_pex.spice (Magic R+C, style ngspice()), layout.json (DRC both engines, LVS, PEX) and
spec.json (every row: schematic worst case, and `post_layout` from the short form on the PEX netlists: each corner
on the extraction style spec.yaml's post_layout_pairs gives it, post/pex_<style>/ besides ngspice()); every
record carries `netlist_sha256` of build/cp2x/joltkit_cp2x.spice. The schematic column, the post-layout
column and the layout checks are each reconciled with UNMET.yaml (joltkit.spec.unmet) and printed; exit
status 3 (unmet.EXIT_DISAGREES) when any of them is not consistent with the list (a failing row it does not
hold, or a listed row that passes in a run of its form), 0 otherwise; any other non-zero status: it could not
run (a refused record, a crash, a missing tool).
"""
from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

from blocks.cp2x import benches, check, circuit, layout, postlayout
from blocks.cp2x.design import DESIGN
from joltkit import provenance
from joltkit.records import netlist_sha256
from joltkit.spec import unmet
from joltkit.verify.magic import NOMINAL_STYLE


# The extracted netlist starts up slower (its plates carry the layout's capacitance: at sf, -40 °C, 1.71 V VOUT
# was still rising at 1.5 us); its startup_100u and noload decks run to 3 us, its load_step steps at 3 us
# (benches.step_time), and every measuring window's two halves must agree within check.DRIFT_MAX.
POST_T_STOP = 3.0e-6


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m blocks.cp2x", description=__doc__.splitlines()[0])
    ap.add_argument("--full", action="store_true", help="schematic benches over the full corner set")
    ap.add_argument("--netlist-only", action="store_true", help="only export the schematic netlist")
    ap.add_argument("--no-post", action="store_true", help="skip the post-layout benches")
    ap.add_argument("--post-only", action="store_true",
                    help="reuse build/cp2x/layout.json and the schematic's bench_short.json (bench_full.json with "
                         "--full); run the post-layout benches")
    ap.add_argument("--reuse-post", action="store_true",
                    help="take the post-layout column from build/cp2x/post/bench_short.json (it must be of this "
                         "netlist and this layout) instead of running it again, e.g. after --full")
    ap.add_argument("--jobs", type=int, default=None, help="parallel ngspice runs (default: min(2, cores))")
    args = ap.parse_args(argv)
    cmd = provenance.command("blocks.cp2x", argv if argv is not None else sys.argv[1:])  # recorded with the runs
    out = circuit.build_dir()
    if args.post_only:
        rec = json.loads((out / "layout.json").read_text())
        data = json.loads((out / ("bench_full.json" if args.full else "bench_short.json")).read_text())
        sch = Path(rec.get("schematic") or out / f"{circuit.NAME}.spice")
        if data.get("netlist_sha256") != rec.get("netlist_sha256") or rec.get("netlist_sha256") != netlist_sha256(sch):
            print(f"--post-only refused: layout.json ({rec.get('netlist_sha256')}), {data.get('form')} bench records "
                  f"({data.get('netlist_sha256')}) and {sch} ({netlist_sha256(sch) if sch.is_file() else 'missing'}) "
                  f"are not of one netlist; run `python -m blocks.cp2x` whole")
            return 1
        extra = _area(rec)
        rows = check.evaluate(check.load_spec(), [check.derive(r, DESIGN) for r in data["records"]], DESIGN,
                              extra=extra)
        post = _post(out, rec, extra, sch, args.jobs, cmd)
        return _write(out, rows, post, rec, data.get("form", "short"), rec["netlist_sha256"])
    netlist = circuit.export()
    print(f"netlist: {netlist}")
    if args.netlist_only:
        return 0
    rec = layout.signoff(out, DESIGN, netlist, drc_threads=args.jobs, command=cmd)
    print(f"layout: {rec['gds']} {rec['size_um'][0]:.1f} x {rec['size_um'][1]:.1f} um ({rec['area_mm2']:.4f} mm²); "
          f"KLayout DRC {rec['klayout_drc']}, Magic DRC {rec['magic_drc']}, LVS {rec['lvs']}, device units "
          f"{rec['device_units']}, guard rings {rec['guard_rings']}; PEX {rec['pex']} "
          f"({rec['pex_resistors']} R, {rec['pex_capacitors']} C)")
    extra = _area(rec)
    form = "full" if args.full else "short"
    _, rows, _ = benches.run_form(form, netlist, out, DESIGN, args.jobs, extra=extra, command=cmd)
    post = []
    if args.reuse_post:
        post = _reuse_post(out, rec, extra)
        if post is None:
            return 1
    elif not args.no_post:
        post = _post(out, rec, extra, netlist, args.jobs, cmd)
    return _write(out, rows, post, rec, form, rec["netlist_sha256"])


def _post(out: Path, rec: dict, extra: dict, schematic: Path, jobs: int | None,
          command: str | None = None) -> list[dict]:
    """The post-layout short form: each corner on the extraction of the style spec.yaml pairs it with
    (blocks.cp2x.postlayout; the styles besides the sign-off's ngspice() extracted once each), the styles
    the decks ran on held against the pairs."""
    nets = postlayout.netlists(rec, out / "post")
    records, post, _ = benches.run_form(postlayout.FORM, nets, out / "post", DESIGN, jobs, extra=extra,
                                        t_stop=POST_T_STOP, view="post-layout", schematic=schematic,
                                        command=command)
    postlayout.check_records(records)
    return post


def _reuse_post(out: Path, rec: dict, extra: dict) -> list[dict] | None:
    """Rows of the saved post-layout records, when they belong to this schematic netlist and to this
    extraction (the sign-off PEX file for the ngspice() corners, written before the records; every corner's
    netlist unchanged since; the styles the spec's pairs); None (and a message) otherwise."""
    path = out / "post" / "bench_short.json"
    if not path.is_file():
        print(f"--reuse-post: {path} missing")
        return None
    data = json.loads(path.read_text())
    pex = Path(rec["pex"])
    nets = data.get("netlist")
    nominal = [c for c, s in postlayout.corner_styles(postlayout.plan()).items() if s == NOMINAL_STYLE]
    if data.get("netlist_sha256") != rec["netlist_sha256"] or not isinstance(nets, dict) or \
            any(Path(nets.get(c, "")) != pex for c in nominal):
        print(f"--reuse-post refused: {path} is of netlist {data.get('netlist_sha256')} ({nets}), "
              f"the layout record of {rec['netlist_sha256']} ({pex})")
        return None
    missing = [v for v in nets.values() if not Path(v).is_file()]
    if missing or data.get("simulated_sha256") != benches.simulated_sha256({k: Path(v) for k, v in nets.items()}):
        print(f"--reuse-post refused: {path} was simulated on other extractions than {nets} (rebuilt since"
              + (f"; missing: {', '.join(missing)})" if missing else ")"))
        return None
    try:
        postlayout.check_records(data["records"])
    except ValueError as err:
        print(f"--reuse-post refused: {err}")
        return None
    print(f"post-layout column from {path} ({len(data['records'])} decks, not rerun)")
    return check.evaluate(check.load_spec(), [check.derive(r, DESIGN) for r in data["records"]], DESIGN,
                          extra=extra)


def _area(rec: dict) -> dict:
    from joltkit.verify.result import area_figure  # the exact area_um2, never the rounded area_mm2
    area, where = area_figure(rec)
    return {"area": area, "area_where": where}


def _write(out, rows, post, rec, form: str, digest: str) -> int:
    """spec.json with both columns and the layout record; prints and returns the reconciliation of the
    schematic column (in `form`), the post-layout column (short form; not judged when not run) and the
    layout checks (form signoff) with UNMET.yaml: 0 when all three are consistent with it."""
    doc = check.merge_post_layout(rows, post, rec)
    entries = unmet.load()
    recs = [check.reconcile(rows, "schematic", form, entries),
            check.reconcile(check.layout_rows(rec), "layout", "signoff", entries)]
    if post:
        recs.append(check.reconcile(post, "post-layout", "short", entries))
    doc["form"] = form
    doc["netlist_sha256"] = digest
    doc["unmet_ok"] = all(r.ok for r in recs)
    doc["unmet"] = "\n".join(r.text() for r in recs)
    (out / "spec.json").write_text(json.dumps(doc, indent=1, ensure_ascii=False))
    print(f"spec.json: schematic {'pass' if doc['pass_schematic'] else 'FAIL'}, post-layout "
          f"{'pass' if doc['pass_post_layout'] else ('not run' if not post else 'FAIL')}, layout "
          f"{'clean' if rec['clean'] else 'NOT CLEAN: ' + '; '.join(f'{k}: {v}' for k, v in rec.get('findings', {}).items())}"
          f" -> {out / 'spec.json'}")
    print(doc["unmet"])
    if not post:
        print("UNMET.yaml against cp2x post-layout: not judged (post-layout benches not run)")
    return 0 if doc["unmet_ok"] else unmet.EXIT_DISAGREES


if __name__ == "__main__":
    sys.exit(main())
