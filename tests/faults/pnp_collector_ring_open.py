"""DELIBERATE TEST BUG: a planted fault for the tests, never part of the product. Nothing in joltkit imports it.

One PNP unit's collector ring opened: in a copy of a PNP array's GDS (jk_pnp_3x3), 1.02 um (three licon
pitches) of the outer bottom side of the bottom-left unit's collector ring is removed on tap, with the
licons on that stretch. The collector rings are drawn as one grid of rings (a tap polygon with one opening
per unit) inside the array's outer guard ring, so the grid still has eight openings and is still one net:
LVS, both DRC engines and the bipolar ring check (the outer ring still encloses every PNP) pass it. This is
the fault campaign's survivor m0029_tap_delete (seed 20261219), made here by geometry rather than by a
random draw. The check that must catch it: the tap-ring check (joltkit.verify.layout_checks_taps), which
finds a grid of rings whose outline is no rectangle.

The site: the merged tap polygon with the most openings (the collector grid); its opening with the lowest,
then leftmost corner; the stretch starts one licon pitch right of that opening's left edge and runs from the
grid's outer bottom edge up to the opening.

    python tests/faults/pnp_collector_ring_open.py IN.gds OUT.gds

If there is no tap polygon with two or more openings, or the stretch cuts no tap, it raises FaultNotFound
and writes nothing (exit status 2).
"""
from __future__ import annotations

import shutil
import sys
from pathlib import Path

import klayout.db as db

from joltkit.layout import write_gds
from joltkit.pdk import sky130

PITCH = round((sky130.RULES["licon.size"] + sky130.RULES["licon.space"]) / sky130.DBU_UM)


class FaultNotFound(RuntimeError):
    """The site this fault damages is not where the script looks for it: the cell's code moved."""


def apply(path: Path) -> str:
    """Damage the GDS at `path` in place; what was cut."""
    path = Path(path)
    ly = db.Layout()
    ly.read(str(path))
    tops = ly.top_cells()
    if len(tops) != 1:
        raise FaultNotFound(f"{path}: {len(tops)} top cells, expected one")
    top = tops[0]
    top.flatten(True)
    tap_li = ly.layer(*sky130.layer("tap"))
    taps = db.Region(top.shapes(tap_li)).merged()
    grids = sorted((p for p in taps.each() if p.holes() >= 2), key=lambda p: -p.holes())
    if not grids:
        raise FaultNotFound(f"{top.name}: no tap polygon with two or more openings (a grid of rings)")
    grid = grids[0]
    holes = [db.Polygon(list(grid.each_point_hole(h))).bbox() for h in range(grid.holes())]
    hole = min(holes, key=lambda b: (b.bottom, b.left))
    x = hole.left + PITCH
    slot = db.Box(x, grid.bbox().bottom - 1, x + 3 * PITCH, hole.bottom + 1)
    cut = db.Region(slot) & db.Region(grid)
    if cut.is_empty():
        raise FaultNotFound(f"{top.name}: the stretch {slot.to_dtype(sky130.DBU_UM)} um cuts no tap")
    lic = ly.layer(*sky130.layer("licon"))
    lost = [s for s in top.shapes(lic).each() if not (db.Region(s.bbox()) & cut).is_empty()]
    for s in lost:
        top.shapes(lic).erase(s)
    kept = db.Region(top.shapes(tap_li)) - cut
    top.shapes(tap_li).clear()
    top.shapes(tap_li).insert(kept)
    write_gds(ly, top, path)
    return (f"{top.name}: {cut.bbox().to_dtype(sky130.DBU_UM)} um of the collector grid "
            f"{grid.bbox().to_dtype(sky130.DBU_UM)}'s bottom side removed with {len(lost)} licons")


def main(argv: list[str] | None = None) -> int:
    a = list(sys.argv[1:] if argv is None else argv)
    if len(a) != 2:
        print("usage: pnp_collector_ring_open.py IN.gds OUT.gds", file=sys.stderr)
        return 1
    shutil.copyfile(a[0], a[1])
    try:
        print(apply(Path(a[1])))
    except FaultNotFound as err:
        Path(a[1]).unlink()
        print(f"pnp_collector_ring_open: NOT APPLIED, nothing written: {err}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
