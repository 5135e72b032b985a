"""DELIBERATE TEST BUG: a planted fault for the tests, never part of the product. Nothing in joltkit imports it.

A guard ring opened: a 1 um stretch of one side of a tap ring is removed on every layer the ring is drawn
in (tap, licon, li1, mcon, met1), at the middle of that side. The ring is still one net (it is joined
around the other way), so LVS and both DRC engines pass it; the check that must catch it is the tap-ring
check (joltkit.verify.layout_checks_taps.check_tap_rings), which finds a tap that is neither a bar nor a
closed ring.

The site: the merged tap of the top cell must hold exactly one closed ring (a polygon with one hole);
`side` picks which of its four sides is cut (left, right, bottom, top), between the ring's outer and inner
edges.

    python tests/faults/gds_ring_open.py IN.gds OUT.gds SIDE

If there is no single closed tap ring, it raises FaultNotFound naming what it found and writes nothing
(exit status 2).
"""
from __future__ import annotations

import shutil
import sys
from pathlib import Path

import klayout.db as db

from joltkit.layout import write_gds
from joltkit.pdk import sky130

LAYERS = ("tap", "licon", "li1", "mcon", "met1")
STRETCH = 1000  # nm


class FaultNotFound(RuntimeError):
    """The site this fault damages is not where the script looks for it: the cell's code moved."""


def apply(path: Path, side: str) -> str:
    """Damage the GDS at `path` in place; what was cut."""
    if side not in ("left", "right", "bottom", "top"):
        raise ValueError(f"side {side!r}: left, right, bottom or top")
    path = Path(path)
    ly = db.Layout()
    ly.read(str(path))
    tops = ly.top_cells()
    if len(tops) != 1:
        raise FaultNotFound(f"{path}: {len(tops)} top cells, expected one")
    top = tops[0]
    top.flatten(True)
    tap = db.Region(top.shapes(ly.layer(*sky130.layer("tap")))).merged()
    rings = [q for q in tap.each() if q.holes() == 1]
    if len(rings) != 1:
        raise FaultNotFound(f"{top.name}: {len(rings)} closed tap rings, expected one")
    ring = rings[0]
    o = ring.bbox()
    hole = db.Polygon(list(ring.each_point_hole(0))).bbox()
    h, m = STRETCH // 2, 100  # the stretch's half length; how far the slot reaches into the opening
    cx, cy = (hole.left + hole.right) // 2, (hole.bottom + hole.top) // 2
    slot = {"left": db.Box(o.left - 1000, cy - h, hole.left + m, cy + h),
            "right": db.Box(hole.right - m, cy - h, o.right + 1000, cy + h),
            "bottom": db.Box(cx - h, o.bottom - 1000, cx + h, hole.bottom + m),
            "top": db.Box(cx - h, hole.top - m, cx + h, o.top + 1000)}[side]
    cut = db.Region(slot)
    removed = []
    for name in LAYERS:
        li = ly.find_layer(*sky130.layer(name))
        if li is None:
            continue
        before = db.Region(top.shapes(li))
        kept = before - cut
        if kept.area() != before.area():
            removed.append(name)
        top.shapes(li).clear()
        top.shapes(li).insert(kept)
    if "tap" not in removed:
        raise FaultNotFound(f"{top.name}: the cut {slot} crosses no tap")
    write_gds(ly, top, path)
    return f"{top.name}: ring's {side} side cut {slot.to_dtype(0.001)} um on {', '.join(removed)}"


def main(argv: list[str] | None = None) -> int:
    a = list(sys.argv[1:] if argv is None else argv)
    if len(a) != 3:
        print("usage: gds_ring_open.py IN.gds OUT.gds SIDE", file=sys.stderr)
        return 1
    shutil.copyfile(a[0], a[1])
    try:
        print(apply(Path(a[1]), a[2]))
    except FaultNotFound as err:
        Path(a[1]).unlink()
        print(f"gds_ring_open: NOT APPLIED, nothing written: {err}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
