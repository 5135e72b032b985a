"""The primitive gallery: every primitive instance joltkit signs off on its own (tests/cases/gallery.yaml).

`python -m joltkit.gallery [--jobs N] [--only SUBSTRING]` writes build/primitives/<cell>/<cell>.{gds,spice},
the DRC/LVS reports beside them, and build/primitives/summary.json.
"""
from __future__ import annotations

import argparse
import json
import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

import yaml

from joltkit import provenance, tools
from joltkit.primitives import BUILDERS

GALLERY_FILE = Path(__file__).resolve().parent.parent / "tests" / "cases" / "gallery.yaml"


def load_gallery(path: Path = GALLERY_FILE) -> list[dict]:
    """Gallery entries {builder, size, params}; unknown builders are refused by name."""
    entries = yaml.safe_load(Path(path).read_text()) or []
    for e in entries:
        if e.get("builder") not in BUILDERS:
            raise ValueError(f"{path}: unknown builder {e.get('builder')!r}; known: {', '.join(BUILDERS)}")
    return entries


GALLERY = load_gallery()


def _one(index: int, outdir: str) -> dict:
    from joltkit.verify.signoff import signoff_cell

    entry = GALLERY[index]
    t0 = time.monotonic()
    prim = BUILDERS[entry["builder"]](**entry["params"])
    draw = time.monotonic() - t0
    rec = signoff_cell(prim, Path(outdir))
    rec["builder"], rec["size"] = entry["builder"], entry.get("size", "")
    rec["seconds"]["draw"] = round(draw, 2)
    return rec


def build_gallery(outdir: Path | None = None, jobs: int | None = None, only: str | None = None,
                  command: str | None = None) -> list[dict]:
    """Sign off every gallery cell in parallel; write summary.json (with the run's commit, date and, when
    given, its command: joltkit.provenance); return the records in gallery order."""
    outdir = Path(outdir or tools.build_dir() / "primitives").resolve()
    outdir.mkdir(parents=True, exist_ok=True)
    summary = outdir / "summary.json"
    summary.unlink(missing_ok=True)  # a run that stops half-way must not leave the last run's verdicts
    tools.check_requirements()
    picks = [i for i, e in enumerate(GALLERY) if not only or only in f"{e['builder']} {e['params']}"]
    jobs = jobs or min(2, os.cpu_count() or 1)
    records: dict[int, dict] = {}
    t0 = time.monotonic()
    run_stamp = provenance.stamp(command)
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        futs = {pool.submit(_one, i, str(outdir)): i for i in picks}
        for n, fut in enumerate(as_completed(futs), 1):
            rec = fut.result()
            records[futs[fut]] = rec
            print(f"[{n}/{len(picks)}] {rec['cell']}: klayout {rec['klayout_drc']}, magic {rec['magic_drc']}, "
                  f"lvs {rec['lvs']} ({rec['seconds']['total']:.1f} s)", flush=True)
    ordered = [records[i] for i in picks]
    tmp = summary.with_suffix(".json.tmp")
    tmp.write_text(json.dumps({**run_stamp, "cells": ordered, "seconds": round(time.monotonic() - t0, 1)},
                              indent=1))
    tmp.replace(summary)
    return ordered


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--jobs", type=int, default=None)
    ap.add_argument("--only", default=None, help="only cells whose builder/params text contains this")
    ap.add_argument("--out", type=Path, default=None)
    args = ap.parse_args(argv)
    try:
        recs = build_gallery(args.out, args.jobs, args.only,
                             provenance.command("joltkit.gallery", argv if argv is not None else sys.argv[1:]))
    except tools.ToolError as err:
        print(f"error: {err}", file=sys.stderr)
        return 2
    bad = [r["cell"] for r in recs if not r["clean"]]
    if bad:
        print(f"not clean: {', '.join(bad)}", file=sys.stderr)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
