"""DELIBERATE TEST BUG: a planted fault for the tests, never part of the product. Nothing in joltkit imports it.

It shorts two nets of the charge pump's own routing: in a copy of joltkit_cp2x's GDS (blocks.cp2x.layout.build()
written out), a met3 bridge (met3.width wide) joins the channel's met3 track of X1 to the track of X2 below it,
the two nor2b outputs of the non-overlap latch (one per clock phase). The bridge stands in the 0.3 um gap
between the two tracks, at the middle of the x span they share, and touches no other met3.

The check that must catch it: LVS (joltkit.verify.lvs.run_lvs, Magic extraction and netgen, against the
reference of blocks.cp2x.layout.reference_netlist). Its verdict must be "mismatch" (no unique match: the layout
has one net fewer than the schematic, X1 and X2 merged) or a pin mismatch, parsed from netgen's report, not a
tool crash.

    python tests/faults/cp2x_short.py IN.gds OUT.gds   # copies IN to OUT, damages OUT's top cell

How the site is found (by label and geometry, no randomness): the cell is the GDS's only top cell
(joltkit_cp2x; the sky130_fd_sc_hd cells stay as subcells and are not touched). Each track is the top cell's
own met3 (70/20) shape under its met3 label (70/5), "X1" and "X2"; they must be horizontal neighbours (X2
below X1, their x spans overlapping by at least 1 um), and the bridge, grown by met3.space, must meet no met3
of the layout (its subcells included) but the two tracks. If a label, a track or that clearance is not there
(the layout moved), the script raises FaultNotFound naming what it looked for and writes nothing (exit
status 2).
"""
from __future__ import annotations

import argparse
import shutil
import sys
from pathlib import Path

import klayout.db as db

from joltkit.pdk import sky130

MET3 = sky130.layer("met3")
MET3_LABEL = sky130.layer("met3_label")
UPPER, LOWER = "X1", "X2"
WIDTH_UM = sky130.RULES["met3.width"]
SPACE_UM = sky130.RULES["met3.space"]


class FaultNotFound(RuntimeError):
    """The tracks this fault joins are not where the script looks for them: the layout moved."""


def _region(cell: db.Cell, ld: tuple[int, int], recursive: bool = False) -> db.Region:
    li = cell.layout().find_layer(*ld)
    if li is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(li)) if recursive else db.Region(cell.shapes(li))


def _um(box: db.Box, dbu: float) -> str:
    return str(box.to_dtype(dbu))


def top_cell(ly: db.Layout, path: Path) -> db.Cell:
    tops = ly.top_cells()
    if len(tops) != 1:
        raise FaultNotFound(f"{path}: {len(tops)} top cells ({', '.join(c.name for c in tops)}), expected one")
    return tops[0]


def labelled_track(cell: db.Cell, net: str) -> db.Polygon:
    """The top cell's own met3 polygon (merged) under the met3 label `net`."""
    li = cell.layout().find_layer(*MET3_LABEL)
    labels = [] if li is None else [s.text for s in cell.shapes(li).each() if s.is_text() and s.text.string == net]
    if len(labels) != 1:
        raise FaultNotFound(f"cell {cell.name!r}: {len(labels)} met3 labels {net!r} {MET3_LABEL}, expected one")
    at = db.Point(labels[0].trans.disp.x, labels[0].trans.disp.y)
    hits = [p for p in _region(cell, MET3).merged().each() if p.inside(at)]
    if len(hits) != 1:
        raise FaultNotFound(f"cell {cell.name!r}: the met3 label {net!r} sits on {len(hits)} met3 shapes, expected one")
    return hits[0]


def find_bridge(cell: db.Cell) -> tuple[db.Box, db.Box, db.Box]:
    """(bridge, upper track box, lower track box); FaultNotFound names what is missing."""
    dbu = cell.layout().dbu
    up, lo = labelled_track(cell, UPPER), labelled_track(cell, LOWER)
    a, b = up.bbox(), lo.bbox()
    if not (up.is_box() and lo.is_box()):
        raise FaultNotFound(f"cell {cell.name!r}: the {UPPER} / {LOWER} tracks are not plain rectangles")
    x1, x2 = max(a.left, b.left), min(a.right, b.right)
    if b.top >= a.bottom or x2 - x1 < round(1.0 / dbu):
        raise FaultNotFound(f"cell {cell.name!r}: track {LOWER} {_um(b, dbu)} is not below track {UPPER} "
                            f"{_um(a, dbu)} with a common x span of 1 um or more")
    w = round(WIDTH_UM / dbu)
    x = (x1 + x2) // 2 // 5 * 5
    bridge = db.Box(x - w // 2, b.top, x - w // 2 + w, a.bottom)   # the gap between the facing edges
    others = _region(cell, MET3, True).merged() - db.Region(up) - db.Region(lo)
    near = others.interacting(db.Region(bridge).sized(round(SPACE_UM / dbu)))
    if not near.is_empty():
        raise FaultNotFound(f"cell {cell.name!r}: a bridge {_um(bridge, dbu)} between {UPPER} and {LOWER} would come "
                            f"within met3.space of other met3 {_um(near.bbox(), dbu)}")
    return bridge, a, b


def apply(path: Path, **args) -> str:
    """Damage the GDS at `path` in place (a copy in the caller's run folder); one line on what changed."""
    if args:
        raise TypeError(f"cp2x_short takes no arguments, got {', '.join(args)}")
    path = Path(path)
    if not path.is_file():
        raise FaultNotFound(f"{path}: no GDS")
    ly = db.Layout()
    ly.read(str(path))
    cell = top_cell(ly, path)
    bridge, a, b = find_bridge(cell)
    cell.shapes(ly.layer(*MET3)).insert(bridge)
    joined = _region(cell, MET3).merged().interacting(db.Region(bridge))
    if joined.count() != 1 or not (db.Region(a) - joined).is_empty() or not (db.Region(b) - joined).is_empty():
        raise RuntimeError(f"{cell.name}: the bridge {_um(bridge, ly.dbu)} did not join {UPPER} and {LOWER}")
    opt = db.SaveLayoutOptions()
    opt.format = "GDS2"
    opt.gds2_write_timestamps = False
    ly.write(str(path), opt)
    return (f"{path.name}: {cell.name}: met3 bridge {_um(bridge, ly.dbu)} um joins track {UPPER} {_um(a, ly.dbu)} "
            f"to track {LOWER} {_um(b, ly.dbu)} (a short)")


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("in_gds", type=Path)
    ap.add_argument("out_gds", type=Path)
    a = ap.parse_args(argv)
    if a.in_gds.resolve() == a.out_gds.resolve():
        ap.error("OUT must differ from IN")
    a.out_gds.parent.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(a.in_gds, a.out_gds)
    try:
        print(f"cp2x_short: {apply(a.out_gds)}; wrote {a.out_gds}")
    except FaultNotFound as err:
        a.out_gds.unlink()
        print(f"cp2x_short: NOT APPLIED, nothing written: {err}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
