"""`python -m joltkit.signoff`: build and check everything joltkit signs off, print one table.

Exits 3 (joltkit.spec.unmet.EXIT_DISAGREES: UNMET.yaml lists no primitive) if any cell falls short (DRC in
either engine, LVS, guard rings), 2 if a tool or the PDK is missing.
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from joltkit import tools
from joltkit.gallery import build_gallery
from joltkit.spec import unmet


def format_table(records: list[dict]) -> str:
    """A fixed-width table of sign-off records."""
    head = ("cell", "KLayout DRC", "Magic DRC", "LVS", "guard rings", "time")
    rows = [(r["cell"], str(r["klayout_drc"]), str(r["magic_drc"]), r["lvs"],
             "ok" if r["guard_rings"] == "ok" else "FAIL", f"{r['seconds']['total']:.1f} s") for r in records]
    widths = [max(len(str(x)) for x in col) for col in zip(head, *rows)]
    line = lambda cells: "  ".join(str(c).ljust(w) for c, w in zip(cells, widths))  # noqa: E731
    out = [line(head), line("-" * w for w in widths)]
    out += [line(r) + ("" if rec["clean"] else "   <-- FAIL") for r, rec in zip(rows, records)]
    n_bad = sum(not r["clean"] for r in records)
    out.append(f"{len(records)} cells, {len(records) - n_bad} clean, {n_bad} failing")
    return "\n".join(out)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description="joltkit sign-off")
    ap.add_argument("--jobs", type=int, default=None)
    ap.add_argument("--out", type=Path, default=None)
    args = ap.parse_args(argv)
    try:
        records = build_gallery(args.out, args.jobs)
    except tools.ToolError as err:
        print(f"error: {err}", file=sys.stderr)
        return 2
    print()
    print("Primitives (build/primitives/summary.json)")
    print(format_table(records))
    # Blocks (LDO, charge pump) join this table as they are built.
    return 0 if all(r["clean"] for r in records) else unmet.EXIT_DISAGREES


if __name__ == "__main__":
    sys.exit(main())
