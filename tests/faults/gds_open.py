"""DELIBERATE TEST BUG: a planted fault for the tests, never part of the product. Nothing in joltkit imports it.

A net opened in the layout: the metal under pin label `pin` is cut through, across its whole width, at
`offset` um from the label along `axis` (y: a horizontal cut above, or below when negative; x: a vertical
cut right, or left when negative). The gap is the layer's spacing rule or 0.3 um, whichever is larger, so
the two ends left break no spacing rule. The part of the net on the other side of the cut loses the pin.
The check that must catch it: LVS (Magic extraction + netgen), which then finds no unique match or a pin
mismatch.

The site: the polygon of `layer` (drawing and pin purpose, as extraction merges them) under the label; only
that polygon is cut, and the cut must split it in two or more pieces clear of the label. The cell is
flattened first when the polygon is not all in the top cell's own shapes (extraction sees the same circuit).

    python tests/faults/gds_open.py IN.gds OUT.gds LAYER PIN OFFSET_UM [AXIS]

If the label, the polygon under it, or a cut that splits it is not there, it raises FaultNotFound
naming what it looked for and writes nothing (exit status 2).
"""
from __future__ import annotations

import shutil
import sys
from pathlib import Path

import klayout.db as db

from joltkit.layout import write_gds
from joltkit.pdk import sky130


class FaultNotFound(RuntimeError):
    """The site this fault damages is not where the script looks for it: the cell's code moved."""


def _top(ly: db.Layout, path: Path) -> db.Cell:
    tops = ly.top_cells()
    if len(tops) != 1:
        raise FaultNotFound(f"{path}: {len(tops)} top cells, expected one")
    return tops[0]


def _layers(ly: db.Layout, layer: str) -> list[int]:
    out = []
    for name in (layer, f"{layer}_pin"):
        if name in sky130.LAYERS:
            out.append(ly.layer(*sky130.layer(name)))
    return out


def apply(path: Path, layer: str, pin: str, offset: float, axis: str = "y") -> str:
    """Damage the GDS at `path` in place; what was cut."""
    path = Path(path)
    ly = db.Layout()
    ly.read(str(path))
    top = _top(ly, path)
    lab = ly.find_layer(*sky130.layer(f"{layer}_label"))
    pts = [] if lab is None else [s.text.trans.disp for s in top.shapes(lab).each()
                                  if s.is_text() and s.text.string == pin]
    if len(pts) != 1:
        raise FaultNotFound(f"{top.name}: {len(pts)} {layer} labels {pin!r}, expected one")
    p = db.Point(pts[0].x, pts[0].y)
    lis = _layers(ly, layer)
    full = db.Region()
    for li in lis:
        full += db.Region(top.begin_shapes_rec(li))
    full.merge()
    probe = db.Region(db.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1))
    polys = [q for q in full.each() if not (db.Region(q) & probe).is_empty()]
    what = f"{top.name}: the {layer} under {pin!r}"
    if len(polys) != 1:
        raise FaultNotFound(f"{what}: {len(polys)} polygons under the label, expected one")
    own = db.Region(polys[0])
    box = polys[0].bbox()
    gap = max(300, round(sky130.RULES.get(f"{layer}.space", 0.3) * 1000))
    at = round(offset * 1000)
    if axis == "y":
        c = p.y + at
        slot = db.Box(box.left - 1, c - gap // 2, box.right + 1, c + gap // 2)
    else:
        c = p.x + at
        slot = db.Box(c - gap // 2, box.bottom - 1, c + gap // 2, box.top + 1)
    cut = own & db.Region(slot)
    left = (own - cut).merged()
    if cut.is_empty() or left.count() < 2 or slot.contains(p):
        raise FaultNotFound(f"{what} {box.to_dtype(0.001)} um: a cut across {axis} at {offset} um from the label "
                            f"does not split it clear of the label ({left.count()} piece(s))")
    mine = db.Region()
    for li in lis:
        mine += db.Region(top.shapes(li))
    if (own - mine).area() > 0:
        top.flatten(True)
    for li in lis:
        kept = db.Region(top.shapes(li)) - cut
        top.shapes(li).clear()
        top.shapes(li).insert(kept)
    write_gds(ly, top, path)
    return f"{what} {box.to_dtype(0.001)} um cut by {cut.bbox().to_dtype(0.001)} um into {left.count()} pieces"


def main(argv: list[str] | None = None) -> int:
    a = list(sys.argv[1:] if argv is None else argv)
    if len(a) not in (5, 6):
        print("usage: gds_open.py IN.gds OUT.gds LAYER PIN OFFSET_UM [x|y]", file=sys.stderr)
        return 1
    shutil.copyfile(a[0], a[1])
    try:
        print(apply(Path(a[1]), a[2], a[3], float(a[4]), *a[5:]))
    except FaultNotFound as err:
        Path(a[1]).unlink()
        print(f"gds_open: NOT APPLIED, nothing written: {err}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
