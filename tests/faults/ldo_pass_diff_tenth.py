"""DELIBERATE TEST BUG: a planted fault for the tests, never part of the product. Nothing in joltkit imports it.

A key device mis-sized in the layout: in a copy of the LDO's GDS, every diffusion shape of the pass device
block (the layout record's blocks_at["b_pass"]) is cut to a tenth of its height from its bottom edge, so
each finger of the pass device is drawn at W / 10. The check that must catch it: LVS (Magic extraction +
netgen), which matches the circuits uniquely and reports a property error (W) on the pass device.

    python tests/faults/ldo_pass_diff_tenth.py IN.gds OUT.gds INFO.json

If the record has no b_pass block or no diffusion overlaps it, it raises FaultNotFound and writes nothing
(exit status 2).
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
    """Damage the GDS at `path` in place; what was cut."""
    path = Path(path)
    ly, top = _open(path)
    box = _dbox(_need(info, "blocks_at", "b_pass"))
    diff = ly.layer(*sky130.layer("diff"))
    shapes = list(top.shapes(diff).each_overlapping(box))
    if not shapes:
        raise FaultNotFound(f"{CELL}: no diffusion overlaps b_pass {box.to_dtype(0.001)} um")
    cut = db.Region()
    for s in shapes:
        b = s.bbox()
        cut.insert(db.Box(b.left, b.bottom, b.right, b.bottom + b.height() // 10))
    for s in shapes:
        top.shapes(diff).erase(s)
    top.shapes(diff).insert(cut)
    write_gds(ly, top, path)
    return f"{CELL}: {len(shapes)} diffusion shapes of b_pass cut to a tenth of their height"


def main(argv: list[str] | None = None) -> int:
    a = list(sys.argv[1:] if argv is None else argv)
    if len(a) != 3:
        print("usage: ldo_pass_diff_tenth.py IN.gds OUT.gds INFO.json (the layout's record)", file=sys.stderr)
        return 1
    shutil.copyfile(a[0], a[1])
    try:
        print(apply(Path(a[1]), info=json.loads(Path(a[2]).read_text())))
    except FaultNotFound as err:
        Path(a[1]).unlink()
        print(f"ldo_pass_diff_tenth.py: NOT APPLIED, nothing written: {err}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
