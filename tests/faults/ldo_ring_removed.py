"""DELIBERATE TEST BUG: a planted fault for the tests, never part of the product. Nothing in joltkit imports it.

The specification's third named fault: a guard ring removed. In a copy of the LDO's GDS, every tap shape
overlapping the error amplifier's input pair block (the layout record's blocks_at["b_pair"], a sensitive
group drawn inside an N+ ring) is deleted. The check that must catch it: the guard-ring check
(joltkit.verify.layout_checks.check_guard_rings), which must count PMOS diffusion outside a closed N+ ring.

    python tests/faults/ldo_ring_removed.py IN.gds OUT.gds INFO.json

If the record has no b_pair block or no tap overlaps it, it raises FaultNotFound and writes nothing (exit
status 2).
"""
from __future__ import annotations

import json
import shutil
import sys
from pathlib import Path

import klayout.db as db

from joltkit.layout import write_gds
from joltkit.pdk import sky130

CELL = "joltkit_ldo"


class FaultNotFound(RuntimeError):
    """The site this fault damages is not where the script looks for it: the layout's code moved."""


def _open(path: Path) -> tuple[db.Layout, db.Cell]:
    ly = db.Layout()
    ly.read(str(path))
    top = ly.cell(CELL)
    if top is None:
        raise FaultNotFound(f"{path}: no cell {CELL}")
    return ly, top


def _dbox(b) -> db.Box:
    return db.Box(*(round(v / sky130.DBU_UM) for v in b))


def _need(info: dict, *keys):
    d = info
    for k in keys:
        if not isinstance(d, dict) or k not in d:
            raise FaultNotFound(f"the layout's record has no {'/'.join(keys)}")
        d = d[k]
    return d


def apply(path: Path, info: dict) -> str:
    """Damage the GDS at `path` in place; what was deleted."""
    path = Path(path)
    ly, top = _open(path)
    box = _dbox(_need(info, "blocks_at", "b_pair"))
    tap = ly.layer(*sky130.layer("tap"))
    gone = list(top.shapes(tap).each_overlapping(box))
    if not gone:
        raise FaultNotFound(f"{CELL}: no tap overlaps b_pair {box.to_dtype(0.001)} um")
    for s in gone:
        top.shapes(tap).erase(s)
    write_gds(ly, top, path)
    return f"{CELL}: {len(gone)} tap shapes over b_pair {box.to_dtype(0.001)} um deleted"


def main(argv: list[str] | None = None) -> int:
    a = list(sys.argv[1:] if argv is None else argv)
    if len(a) != 3:
        print("usage: ldo_ring_removed.py IN.gds OUT.gds INFO.json (the layout's record)", file=sys.stderr)
        return 1
    shutil.copyfile(a[0], a[1])
    try:
        print(apply(Path(a[1]), info=json.loads(Path(a[2]).read_text())))
    except FaultNotFound as err:
        Path(a[1]).unlink()
        print(f"ldo_ring_removed.py: NOT APPLIED, nothing written: {err}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
