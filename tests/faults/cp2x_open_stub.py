"""DELIBERATE TEST BUG: a planted fault for the tests, never part of the product. Nothing in joltkit imports it.

It opens one pin of the charge pump's clock path: in a copy of joltkit_cp2x's GDS (blocks.cp2x.layout.build()
written out), the met2 stub that joins the A input of the nor2b cell xPH2 to the met3 track of net CLKB is
cut through by a gap of GAP_UM (more than met2.space), half way between the cell's pin pad and the track. The
pin keeps its pad and the lower part of the stub but reaches nothing: CLKB loses one of its two pins and the
cut-off piece is a net of its own in the extraction.

The check that must catch it: LVS (joltkit.verify.lvs.run_lvs, Magic extraction and netgen, against the
reference of blocks.cp2x.layout.reference_netlist). Its verdict must be "mismatch" (no unique match: the
layout has one net more than the schematic and CLKB one pin fewer) or a pin mismatch, parsed from netgen's
report, not a tool crash.

    python tests/faults/cp2x_open_stub.py IN.gds OUT.gds   # copies IN to OUT, damages OUT's top cell

How the stub is found (by label and geometry, no randomness): the cell is the GDS's only top cell
(joltkit_cp2x; the sky130_fd_sc_hd cells stay as subcells and are not touched). The CLKB track is the top
cell's own met3 (70/20) shape under the met3 label (70/5) "CLKB"; the stubs are the top cell's own met2 (69/20)
shapes joined to it by a via2 (69/44) inside the track. CLKB has two pins (xCKB.Y, the leftmost stub, and
xPH2.A), so exactly two stubs are expected; the one cut is the other one, not the leftmost. Each stub must
run down from the track to a via (68/44) pad at its lower end. If the label, the track, the two stubs or the
pad are not there (the layout moved), the script raises FaultNotFound naming what it looked for and writes
nothing (exit status 2).
"""
from __future__ import annotations

import argparse
import shutil
import sys
from pathlib import Path

import klayout.db as db

MET2 = (69, 20)
MET2_PIN = (69, 16)
MET3 = (70, 20)
MET3_LABEL = (70, 5)
VIA = (68, 44)     # met1 -> met2 (the pin pad's via stack)
VIA2 = (69, 44)    # met2 -> met3 (the stub's column under its track)
NET = "CLKB"
GAP_UM = 0.30      # the cut's height (met2.space is 0.14 um)


class FaultNotFound(RuntimeError):
    """The stub this fault cuts is not where the script looks for it: the layout moved."""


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


def find_stub(cell: db.Cell) -> tuple[db.Polygon, db.Box, db.Polygon]:
    """(the stub cut, the gap box, the track) for xPH2.A on CLKB; FaultNotFound names what is missing."""
    dbu = cell.layout().dbu
    track = labelled_track(cell, NET)
    tb = track.bbox()
    cuts = _region(cell, VIA2).interacting(db.Region(track))
    stubs = sorted(_region(cell, MET2).merged().interacting(cuts).each(), key=lambda p: p.bbox().left)
    if len(stubs) != 2:
        raise FaultNotFound(f"cell {cell.name!r}: {len(stubs)} met2 stubs reach the {NET} track {_um(tb, dbu)} "
                            f"through via2, expected two (xCKB.Y and xPH2.A)")
    stub = stubs[1]  # not the leftmost: xPH2.A
    sb = stub.bbox()
    if not stub.is_box() or sb.top != tb.top or sb.bottom >= tb.bottom:
        raise FaultNotFound(f"cell {cell.name!r}: the second {NET} stub {_um(sb, dbu)} is not a straight met2 run down "
                            f"from the track {_um(tb, dbu)}")
    pads = _region(cell, VIA, True).interacting(db.Region(stub))
    pad = pads.bbox()
    if pads.is_empty() or pad.top > sb.bottom + 2 * sb.width():
        raise FaultNotFound(f"cell {cell.name!r}: no via pad at the lower end of the {NET} stub {_um(sb, dbu)}")
    gap = round(GAP_UM / dbu)
    y = (pad.top + tb.bottom) // 2 // 5 * 5   # half way between the pad and the track, on the 5 nm grid
    slot = db.Box(sb.left, y - gap // 2, sb.right, y + gap // 2)
    if slot.bottom <= pad.top or slot.top >= tb.bottom:
        raise FaultNotFound(f"cell {cell.name!r}: the {NET} stub {_um(sb, dbu)} is too short for a {GAP_UM} um gap "
                            f"between its pad and the track")
    return stub, slot, track


def apply(path: Path, **args) -> str:
    """Damage the GDS at `path` in place (a copy in the caller's run folder); one line on what changed."""
    if args:
        raise TypeError(f"cp2x_open_stub takes no arguments, got {', '.join(args)}")
    path = Path(path)
    if not path.is_file():
        raise FaultNotFound(f"{path}: no GDS")
    ly = db.Layout()
    ly.read(str(path))
    cell = top_cell(ly, path)
    stub, slot, track = find_stub(cell)
    dbu = ly.dbu
    for ld in (MET2, MET2_PIN):   # the pin purpose conducts in extraction too; only the shapes the gap crosses
        li = ly.find_layer(*ld)
        if li is None:
            continue
        shapes = cell.shapes(li)
        for s in [s for s in shapes.each() if s.bbox().overlaps(slot)]:
            rest = db.Region(s.polygon) - db.Region(slot)
            shapes.erase(s)
            shapes.insert(rest)
    # the cut must leave two pieces: the track's (via2) and the pad's (via), joined by nothing
    pieces = (db.Region(stub) - db.Region(slot)).merged()
    after = _region(cell, MET2, True).merged()
    upper = after.interacting(_region(cell, VIA2).interacting(db.Region(track)))
    if pieces.count() != 2 or not upper.interacting(_region(cell, VIA, True).interacting(pieces)).is_empty():
        raise RuntimeError(f"{cell.name}: the cut {_um(slot, dbu)} did not part the {NET} stub {_um(stub.bbox(), dbu)}")
    opt = db.SaveLayoutOptions()
    opt.format = "GDS2"
    opt.gds2_write_timestamps = False
    ly.write(str(path), opt)
    return (f"{path.name}: {cell.name}: met2 stub {_um(stub.bbox(), dbu)} um of {NET} (xPH2.A, the stub right of "
            f"xCKB.Y's) cut by the gap {_um(slot, dbu)} um between its pin pad and the track")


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
        print(f"cp2x_open_stub: {apply(a.out_gds)}; wrote {a.out_gds}")
    except FaultNotFound as err:
        a.out_gds.unlink()
        print(f"cp2x_open_stub: NOT APPLIED, nothing written: {err}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
