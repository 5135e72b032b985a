"""DELIBERATE TEST BUG: a planted fault for the tests, never part of the product. Nothing in joltkit imports it.

A spacing cut just past its rule: the metal under a pin label is given a bump toward the next shape on the
same layer in one direction, so that the gap between them becomes the layer's spacing rule minus one 5 nm
grid step (joltkit.pdk.sky130.RULES "<layer>.space"). The check that must catch it: DRC, the KLayout full
deck naming the layer's spacing rule (li.3, m1.2, m2.2, m3.2, m4.2) and Magic's drc(full) with a nonzero
count; nothing else is changed (the bump touches only the pin's own metal).

The site: a ray from the label's point in direction `side` (left, right, up, down) leaves the label's
polygon at its edge and meets the next shape of the layer (another polygon, or the same one across an
opening, as across a ring) at distance d. The bump spans from that edge to d - (rule - 0.005 um), 1 um
long across the ray (clipped to the polygon's extent), centred on the label.

    python tests/faults/gds_spacing.py IN.gds OUT.gds LAYER PIN SIDE

If the label, its polygon or a shape in that direction is not there, or the gap is already below the rule,
it raises FaultNotFound naming what it looked for and writes nothing (exit status 2).
"""
from __future__ import annotations

import shutil
import sys
from pathlib import Path

import klayout.db as db

from joltkit.layout import write_gds
from joltkit.pdk import sky130

GRID = 5          # nm: one grid step
LENGTH = 1000     # nm: the bump's length across the ray
DIRS = {"left": (-1, 0), "right": (1, 0), "down": (0, -1), "up": (0, 1)}


class FaultNotFound(RuntimeError):
    """The site this fault damages is not where the script looks for it: the cell's code moved."""


def _top(ly: db.Layout, path: Path) -> db.Cell:
    tops = ly.top_cells()
    if len(tops) != 1:
        raise FaultNotFound(f"{path}: {len(tops)} top cells, expected one")
    return tops[0]


def label_point(cell: db.Cell, layer: str, pin: str) -> db.Point:
    ly = cell.layout()
    li = ly.find_layer(*sky130.layer(f"{layer}_label"))
    pts = [] if li is None else [s.text.trans.disp for s in cell.shapes(li).each()
                                 if s.is_text() and s.text.string == pin]
    if len(pts) != 1:
        raise FaultNotFound(f"{cell.name}: {len(pts)} {layer} labels {pin!r}, expected one")
    return db.Point(pts[0].x, pts[0].y)


def metal(cell: db.Cell, layer: str) -> db.Region:
    ly = cell.layout()
    r = db.Region()
    for name in (layer, f"{layer}_pin"):
        li = ly.find_layer(*sky130.layer(name)) if name in sky130.LAYERS else None
        if li is not None:
            r += db.Region(cell.begin_shapes_rec(li))
    return r.merged()


def own_polygon(region: db.Region, p: db.Point, what: str) -> db.Polygon:
    polys = [q for q in region.each() if q.inside(p) or q.bbox().contains(p) and
             not (db.Region(q) & db.Region(db.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1))).is_empty()]
    if len(polys) != 1:
        raise FaultNotFound(f"{what}: the label sits on {len(polys)} polygons, expected one")
    return polys[0]


def _run(region: db.Region, p: db.Point, d: tuple[int, int], reach: int) -> list[tuple[int, int]]:
    """The stretches [a, b) along the ray from p (in nm from p) that are inside metal, up to `reach`."""
    dx, dy = d
    x2, y2 = p.x + dx * reach, p.y + dy * reach
    line = db.Box(min(p.x, x2), min(p.y, y2), max(p.x, x2), max(p.y, y2)).enlarged(1, 1)
    hits = (region & db.Region(line)).merged()
    out = []
    for q in hits.each():
        b = q.bbox()
        lo, hi = ((b.left - p.x, b.right - p.x) if dx > 0 else (p.x - b.right, p.x - b.left)) if dx else \
            ((b.bottom - p.y, b.top - p.y) if dy > 0 else (p.y - b.top, p.y - b.bottom))
        out.append((max(lo, 0), hi))
    return sorted(out)


def apply(path: Path, layer: str, pin: str, side: str) -> str:
    """Damage the GDS at `path` in place; what was drawn."""
    if side not in DIRS:
        raise ValueError(f"side {side!r}: allowed {', '.join(DIRS)}")
    rule = round(sky130.RULES[f"{layer}.space"] * 1000)
    path = Path(path)
    ly = db.Layout()
    ly.read(str(path))
    top = _top(ly, path)
    p = label_point(top, layer, pin)
    reg = metal(top, layer)
    what = f"{top.name}: {layer} under {pin!r}"
    own = own_polygon(reg, p, what)
    d = DIRS[side]
    reach = max(top.bbox().width(), top.bbox().height()) * 2
    runs = _run(reg, p, d, reach)
    if not runs or runs[0][0] > 1:
        raise FaultNotFound(f"{what}: the ray {side} does not start inside the pin's metal")
    edge = runs[0][1]
    if len(runs) < 2:
        raise FaultNotFound(f"{what}: no {layer} shape {side} of the pin")
    nxt = runs[1][0]
    gap = nxt - edge
    if gap < rule:
        raise FaultNotFound(f"{what}: the gap {side} is {gap} nm, already below the {rule} nm rule")
    reach_to = nxt - (rule - GRID)
    ob = own.bbox()
    if d[0]:
        y1, y2 = max(p.y - LENGTH // 2, ob.bottom), min(p.y + LENGTH // 2, ob.top)
        xa, xb = p.x + d[0] * edge, p.x + d[0] * reach_to
        bump = db.Box(min(xa, xb), y1, max(xa, xb), y2)
    else:
        x1, x2 = max(p.x - LENGTH // 2, ob.left), min(p.x + LENGTH // 2, ob.right)
        ya, yb = p.y + d[1] * edge, p.y + d[1] * reach_to
        bump = db.Box(x1, min(ya, yb), x2, max(ya, yb))
    others = reg - db.Region(own)
    if not (others & db.Region(bump)).is_empty():
        raise FaultNotFound(f"{what}: the bump {bump} would overlap another shape")
    if (reg + db.Region(bump)).merged().space_check(rule).is_empty():
        raise RuntimeError(f"{what}: the bump {bump} leaves no gap below {rule} nm")
    top.shapes(ly.layer(*sky130.layer(layer))).insert(bump)
    write_gds(ly, top, path)
    return (f"{top.name}: {layer} bump {bump.to_dtype(0.001)} um on {pin!r}, gap {side} {gap} nm -> "
            f"{rule - GRID} nm (rule {rule} nm)")


def main(argv: list[str] | None = None) -> int:
    a = list(sys.argv[1:] if argv is None else argv)
    if len(a) != 5:
        print(__doc__.split("\n\n")[-2].strip(), file=sys.stderr)
        return 1
    shutil.copyfile(a[0], a[1])
    try:
        print(apply(Path(a[1]), a[2], a[3], a[4]))
    except FaultNotFound as err:
        Path(a[1]).unlink()
        print(f"gds_spacing: NOT APPLIED, nothing written: {err}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
