"""DELIBERATE TEST BUG: a planted fault for the tests, never part of the product. Nothing in joltkit imports it.

A net shorted in the layout: a straight bar of metal joins the metal under pin label `a` to the metal under
pin label `b` on the same layer. The check that must catch it: LVS (Magic extraction + netgen), which cannot
match the layout uniquely to the reference netlist (two of its nets are one) or finds the pins mismatched.

The site: from the label `a`, rays go in the four directions; the shortest one whose first shape after a's
own metal is b's metal (the polygon under label b) carries the bar, 0.3 um wide and centred on the label's
line.

    python tests/faults/gds_bridge.py IN.gds OUT.gds LAYER A B

If a label, its polygon, or a straight free path from a to b is not there, it raises FaultNotFound naming
what it looked for and writes nothing (exit status 2).
"""
from __future__ import annotations

import shutil
import sys
from pathlib import Path

import klayout.db as db

from joltkit.layout import write_gds
from joltkit.pdk import sky130

WIDTH = 300  # nm
DIRS = {"left": (-1, 0), "right": (1, 0), "down": (0, -1), "up": (0, 1)}


class FaultNotFound(RuntimeError):
    """The site this fault damages is not where the script looks for it: the cell's code moved."""


def _top(ly: db.Layout, path: Path) -> db.Cell:
    tops = ly.top_cells()
    if len(tops) != 1:
        raise FaultNotFound(f"{path}: {len(tops)} top cells, expected one")
    return tops[0]


def label_point(cell: db.Cell, layer: str, pin: str) -> db.Point:
    li = cell.layout().find_layer(*sky130.layer(f"{layer}_label"))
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


def polygon_at(region: db.Region, p: db.Point, what: str) -> db.Polygon:
    probe = db.Region(db.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1))
    polys = [q for q in region.each() if not (db.Region(q) & probe).is_empty()]
    if len(polys) != 1:
        raise FaultNotFound(f"{what}: the label sits on {len(polys)} polygons, expected one")
    return polys[0]


def apply(path: Path, layer: str, a: str, b: str) -> str:
    """Damage the GDS at `path` in place; what was drawn."""
    path = Path(path)
    ly = db.Layout()
    ly.read(str(path))
    top = _top(ly, path)
    reg = metal(top, layer)
    pa, pb = label_point(top, layer, a), label_point(top, layer, b)
    own_a = db.Region(polygon_at(reg, pa, f"{top.name}: {layer} under {a!r}"))
    own_b = db.Region(polygon_at(reg, pb, f"{top.name}: {layer} under {b!r}"))
    if not (own_a & own_b).is_empty():
        raise FaultNotFound(f"{top.name}: {a!r} and {b!r} are on one {layer} polygon already")
    others = reg - own_a - own_b
    half = WIDTH // 2
    reach = max(top.bbox().width(), top.bbox().height()) * 2
    best = None
    for side, (dx, dy) in DIRS.items():
        end = db.Point(pa.x + dx * reach, pa.y + dy * reach)
        ray = db.Box(min(pa.x, end.x), min(pa.y, end.y), max(pa.x, end.x), max(pa.y, end.y)).enlarged(
            half if dy else 0, half if dx else 0)
        hit_b = (own_b & db.Region(ray))
        if hit_b.is_empty():
            continue
        hb = hit_b.bbox()
        # the bar: from a's label to the near side of b's polygon along the ray
        if dx:
            x2 = hb.left if dx > 0 else hb.right
            bar = db.Box(min(pa.x, x2), pa.y - half, max(pa.x, x2), pa.y + half)
        else:
            y2 = hb.bottom if dy > 0 else hb.top
            bar = db.Box(pa.x - half, min(pa.y, y2), pa.x + half, max(pa.y, y2))
        if not (others & db.Region(bar)).is_empty():
            continue  # another shape lies between a and b on this line
        length = bar.width() if dx else bar.height()
        if best is None or length < best[0]:
            best = (length, side, bar)
    if best is None:
        raise FaultNotFound(f"{top.name}: no straight free {layer} path from {a!r} to {b!r}")
    _, side, bar = best
    top.shapes(ly.layer(*sky130.layer(layer))).insert(bar)
    write_gds(ly, top, path)
    return f"{top.name}: {layer} bar {bar.to_dtype(0.001)} um from {a!r} {side} to {b!r}"


def main(argv: list[str] | None = None) -> int:
    a = list(sys.argv[1:] if argv is None else argv)
    if len(a) != 5:
        print("usage: gds_bridge.py IN.gds OUT.gds LAYER A B", file=sys.stderr)
        return 1
    shutil.copyfile(a[0], a[1])
    try:
        print(apply(Path(a[1]), a[2], a[3], a[4]))
    except FaultNotFound as err:
        Path(a[1]).unlink()
        print(f"gds_bridge: NOT APPLIED, nothing written: {err}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
