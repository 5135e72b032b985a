"""DELIBERATE TEST BUG: a planted fault for the tests, never part of the product. Nothing in joltkit imports it.

It cuts a spacing just past its rule: in a copy of joltkit_cp2x's GDS (blocks.cp2x.layout.build() written out),
the channel's met3 track of K1 (the gate-window net of phase 1) is widened by one grid step (0.005 um) along
its whole length toward the track of K2 below it, so the gap between the two tracks, met3.space (0.3 um,
joltkit.pdk.sky130.RULES["met3.space"]) as drawn, becomes met3.space - 0.005 um. The wider track touches
nothing and keeps met3.space from every other met3: the one error is that gap.

The check that must catch it: DRC. KLayout's full deck (joltkit.verify.drc_klayout.run_klayout_drc) must
report the met3 spacing rule (m3.2) and Magic's drc(full) (joltkit.verify.magic.run_magic_drc) a nonzero count
naming met3 spacing; LVS is unaffected (no net changes).

    python tests/faults/cp2x_spacing.py IN.gds OUT.gds   # copies IN to OUT, damages OUT's top cell

How the site is found (by label and geometry, no randomness): the cell is the GDS's only top cell
(joltkit_cp2x; the sky130_fd_sc_hd cells stay as subcells and are not touched). Each track is the top cell's
own met3 (70/20) shape under its met3 label (70/5), "K1" and "K2"; K1's must be one rectangle drawn as one
box shape, K2's must lie below it at exactly met3.space with an overlapping x span, and the strip added to K1,
grown by met3.space, must meet no met3 of the layout (its subcells included) but K1 and K2. If a label, a
track, that gap or that clearance is not there (the layout moved), the script raises FaultNotFound naming
what it looked for and writes nothing (exit status 2).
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
WIDENED, NEIGHBOUR = "K1", "K2"
SPACE_UM = sky130.RULES["met3.space"]
STEP_UM = 0.005       # one grid step: the gap becomes SPACE_UM - STEP_UM


class FaultNotFound(RuntimeError):
    """The tracks this fault narrows the gap between are not where the script looks for them: the layout moved."""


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


def find_site(cell: db.Cell) -> tuple[db.Shape, db.Box, db.Box]:
    """(K1's box shape, K1 widened, K2's box); FaultNotFound names what is missing."""
    dbu = cell.layout().dbu
    space, step = round(SPACE_UM / dbu), round(STEP_UM / dbu)
    k1, k2 = labelled_track(cell, WIDENED), labelled_track(cell, NEIGHBOUR)
    a, b = k1.bbox(), k2.bbox()
    if not k1.is_box():
        raise FaultNotFound(f"cell {cell.name!r}: track {WIDENED} {_um(a, dbu)} is not a plain rectangle")
    shapes = [s for s in cell.shapes(cell.layout().find_layer(*MET3)).each() if s.is_box() and s.box == a]
    if len(shapes) != 1:
        raise FaultNotFound(f"cell {cell.name!r}: track {WIDENED} {_um(a, dbu)} is not drawn as one box shape")
    if a.bottom - b.top != space or min(a.right, b.right) <= max(a.left, b.left):
        raise FaultNotFound(f"cell {cell.name!r}: track {NEIGHBOUR} {_um(b, dbu)} is not below track {WIDENED} "
                            f"{_um(a, dbu)} at met3.space {SPACE_UM} um over a common x span")
    wide = db.Box(a.left, a.bottom - step, a.right, a.top)
    strip = db.Region(db.Box(a.left, a.bottom - step, a.right, a.bottom))
    others = _region(cell, MET3, True).merged() - db.Region(k1) - db.Region(k2)
    near = others.interacting(strip.sized(space))
    if not near.is_empty():
        raise FaultNotFound(f"cell {cell.name!r}: widening {WIDENED} to {_um(wide, dbu)} would come within met3.space "
                            f"of other met3 {_um(near.bbox(), dbu)}")
    return shapes[0], wide, b


def apply(path: Path, **args) -> str:
    """Damage the GDS at `path` in place (a copy in the caller's run folder); one line on what changed."""
    if args:
        raise TypeError(f"cp2x_spacing takes no arguments, got {', '.join(args)}")
    path = Path(path)
    if not path.is_file():
        raise FaultNotFound(f"{path}: no GDS")
    ly = db.Layout()
    ly.read(str(path))
    cell = top_cell(ly, path)
    shape, wide, b = find_site(cell)
    was = shape.box
    shape.box = wide
    gap = wide.bottom - b.top
    if gap != round((SPACE_UM - STEP_UM) / ly.dbu):
        raise RuntimeError(f"{cell.name}: the gap {WIDENED}-{NEIGHBOUR} is {gap * ly.dbu:.3f} um after widening")
    opt = db.SaveLayoutOptions()
    opt.format = "GDS2"
    opt.gds2_write_timestamps = False
    ly.write(str(path), opt)
    return (f"{path.name}: {cell.name}: met3 track {WIDENED} {_um(was, ly.dbu)} widened to {_um(wide, ly.dbu)} um "
            f"toward {NEIGHBOUR} {_um(b, ly.dbu)}: gap {gap * ly.dbu:.3f} um against met3.space {SPACE_UM} um")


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
        print(f"cp2x_spacing: {apply(a.out_gds)}; wrote {a.out_gds}")
    except FaultNotFound as err:
        a.out_gds.unlink()
        print(f"cp2x_spacing: NOT APPLIED, nothing written: {err}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
