"""DELIBERATE TEST BUG: a planted fault for the tests, never part of the product. Nothing in joltkit imports it.

It draws a key device at the wrong size: in a copy of joltkit_cp2x's GDS (blocks.cp2x.layout.build() written
out), the diffusion of the charge switch MN1 (nfet_g5v0d10v5, W 16 um as nf = 2 fingers of 8 um, from VDD to
the pump node A) is cut to half its width: the part of the diffusion rectangle above its middle (y) is
removed, so each finger's gate crosses 4 um of diffusion and the device is W 8 um. The source and drain licons
that stood on the removed part, or that the new edge would enclose by less than 0.06 um, are removed with it
(so that the damage is the device's size, not a contact rule); the gates, the metal and every net stay as
they are.

The check that must catch it: LVS (joltkit.verify.lvs.run_lvs, Magic extraction and netgen, against the
reference of blocks.cp2x.layout.reference_netlist). Its verdict must be "property errors" with a unique match:
the topology is unchanged, so netgen matches every device and net, and then reports the width of the
sky130_fd_pr__nfet_g5v0d10v5 that is MN1 (8 um in the layout against 16 um in the schematic).

    python tests/faults/cp2x_missize.py IN.gds OUT.gds   # copies IN to OUT, damages OUT's top cell

How the device is found (by label and connectivity, no randomness): the cell is the GDS's only top cell
(joltkit_cp2x; the sky130_fd_sc_hd cells stay as subcells and are not touched). MN1 is the one n-type
transistor whose source is net A: from the top cell's own met3 (70/20) track under the met3 label (70/5) "A",
through the via2 (69/44) in it, the met2 (69/20) they land on, the vias (68/44) under that met2 and the met1
(68/20) those reach, to the top cell's own diffusion (65/20) under nsdm (93/44) that this met1 lies over. (The
other devices on A are MP1, whose source it also is, a p-type diffusion under psdm, and MP2, whose gate it
is, away from its diffusion; C1's top plate carries no diffusion.) That diffusion must be a single rectangle
crossed by two poly (66/20) fingers that overhang it equally at both ends, as mos_in_ring draws them (a
diffusion already cut is refused). If the label, the track, one such diffusion or its two fingers are not
there (the layout moved, or the fault is applied twice), the script raises FaultNotFound naming what it
looked for and writes nothing (exit status 2).
"""
from __future__ import annotations

import argparse
import shutil
import sys
from pathlib import Path

import klayout.db as db

from joltkit.pdk import sky130

L = {n: sky130.layer(n) for n in ("diff", "nsdm", "poly", "licon", "met1", "via", "met2", "via2", "met3",
                                  "met3_label")}
NET = "A"          # MN1's source (circuit.devices: MN1 VDD GA A VSS)
FINGERS = 2        # blocks.cp2x.design: nfn
ENC_UM = 0.06      # diffusion's enclosure of a licon kept at the new edge (licon.5a 0.04 um; licon.5c 0.06 um)


class FaultNotFound(RuntimeError):
    """The device this fault shrinks is not where the script looks for it: the layout moved."""


def _region(cell: db.Cell, name: str, recursive: bool = False) -> db.Region:
    li = cell.layout().find_layer(*L[name])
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
    li = cell.layout().find_layer(*L["met3_label"])
    labels = [] if li is None else [s.text for s in cell.shapes(li).each() if s.is_text() and s.text.string == net]
    if len(labels) != 1:
        raise FaultNotFound(f"cell {cell.name!r}: {len(labels)} met3 labels {net!r} {L['met3_label']}, expected one")
    at = db.Point(labels[0].trans.disp.x, labels[0].trans.disp.y)
    hits = [p for p in _region(cell, "met3").merged().each() if p.inside(at)]
    if len(hits) != 1:
        raise FaultNotFound(f"cell {cell.name!r}: the met3 label {net!r} sits on {len(hits)} met3 shapes, expected one")
    return hits[0]


def find_device(cell: db.Cell) -> tuple[db.Shape, db.Box]:
    """(MN1's diffusion box shape, the half kept); FaultNotFound names what is missing."""
    dbu = cell.layout().dbu
    track = db.Region(labelled_track(cell, NET))
    m2 = _region(cell, "met2", True).merged().interacting(_region(cell, "via2", True).interacting(track))
    m1 = _region(cell, "met1", True).merged().interacting(_region(cell, "via", True).interacting(m2))
    ndiff = _region(cell, "diff").merged().interacting(_region(cell, "nsdm", True))
    hits = list(ndiff.interacting(m1).each())
    if len(hits) != 1:
        raise FaultNotFound(f"cell {cell.name!r}: {len(hits)} n-type diffusions of the top cell under the met1 of net "
                            f"{NET} (met3 label {NET!r} -> via2 -> met2 -> via -> met1), expected one (MN1's source)")
    d = hits[0].bbox()
    shapes = [s for s in cell.shapes(cell.layout().find_layer(*L["diff"])).each() if s.is_box() and s.box == d]
    if not hits[0].is_box() or len(shapes) != 1:
        raise FaultNotFound(f"cell {cell.name!r}: MN1's diffusion {_um(d, dbu)} is not one box shape")
    gates = _region(cell, "poly", True).merged().interacting(db.Region(d))
    crossing = [g for g in gates.each() if g.bbox().bottom < d.bottom and g.bbox().top > d.top]
    if len(crossing) != FINGERS or gates.count() != FINGERS:
        raise FaultNotFound(f"cell {cell.name!r}: MN1's diffusion {_um(d, dbu)} is crossed by {len(crossing)} poly "
                            f"fingers ({gates.count()} poly shapes on it), expected {FINGERS}")
    ends = {(g.bbox().top - d.top, d.bottom - g.bbox().bottom) for g in crossing}
    if any(top != bottom for top, bottom in ends):
        raise FaultNotFound(f"cell {cell.name!r}: the poly fingers overhang MN1's diffusion {_um(d, dbu)} by "
                            f"{sorted(ends)} dbu (top, bottom), expected equal ends (as mos_in_ring draws them)")
    mid = (d.bottom + d.top) // 2 // 5 * 5
    return shapes[0], db.Box(d.left, d.bottom, d.right, mid)


def apply(path: Path, **args) -> str:
    """Damage the GDS at `path` in place (a copy in the caller's run folder); one line on what changed."""
    if args:
        raise TypeError(f"cp2x_missize takes no arguments, got {', '.join(args)}")
    path = Path(path)
    if not path.is_file():
        raise FaultNotFound(f"{path}: no GDS")
    ly = db.Layout()
    ly.read(str(path))
    cell = top_cell(ly, path)
    shape, kept = find_device(cell)
    was = shape.box
    # the diffusion contacts that would no longer be enclosed: on the removed part or within ENC_UM of the new edge
    edge = kept.top - round(ENC_UM / ly.dbu)
    poly = _region(cell, "poly", True)
    licons = cell.shapes(ly.find_layer(*L["licon"]))
    gone = [s for s in licons.each() if s.bbox().overlaps(was) and s.bbox().top > edge
            and db.Region(s.bbox()).interacting(poly).is_empty()]
    shape.box = kept
    for s in gone:
        licons.erase(s)
    opt = db.SaveLayoutOptions()
    opt.format = "GDS2"
    opt.gds2_write_timestamps = False
    ly.write(str(path), opt)
    dbu = ly.dbu
    return (f"{path.name}: {cell.name}: MN1's diffusion {_um(was, dbu)} cut to {_um(kept, dbu)} um (each of its "
            f"{FINGERS} fingers {was.height() * dbu:g} -> {kept.height() * dbu:g} um wide), {len(gone)} licons "
            f"on the removed part or at its new edge deleted")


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
        print(f"cp2x_missize: {apply(a.out_gds)}; wrote {a.out_gds}")
    except FaultNotFound as err:
        a.out_gds.unlink()
        print(f"cp2x_missize: NOT APPLIED, nothing written: {err}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
