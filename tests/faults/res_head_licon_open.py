"""DELIBERATE TEST BUG: a planted fault for the tests, never part of the product. Nothing in joltkit imports it.

It opens a precision resistor at one end: it deletes the licon that joins one head of a res_xhigh_po unit to
its li1 pad. That licon is the only cut between that head and li1, so the resistor's terminal is cut off
from everything it is wired to (joltkit.verify.mutate.net_count: 7 -> 8 conductor nets on the gallery cell
jk_res_w0p35_l5_s2-2_p1_d1). This is the fault campaign's survivor m0014_via_delete (seed 20261218), made
here by geometry rather than by a random draw.

The check that must catch it: none does yet. Magic+netgen LVS cannot: Magic's GDS input (sky130A.tech,
cifinput style sky130, `templayer xpolyterm RPM,URPM / and POLY / and-not POLYRES / grow 80 / and POLY`,
`layer xpc xpolyterm`) reads every poly head inside RPM/URPM outside the POLYRES body as the contact type xpc
whether or not a licon is drawn there, and xpc joins poly to li1, so the extracted resistor keeps its
terminal. Both DRC engines, the device-unit check and the ring checks see no error either. Until a check
catches it (a precision-resistor head contact check: each head of (poly AND (rpm OR urpm)) NOT 66/13 holds a
licon of at least 2.0 um under li1; or a connectivity comparison that honours the drawn licon, such as
KLayout's), UNMET.yaml lists it as the not-built item fault/res_head_licon_open, and
tests/integration/test_fault_res_head_contact.py holds the sign-off checks against that entry.

    python tests/faults/res_head_licon_open.py IN.gds OUT.gds [CELL] [--unit N] [--end bottom|top]

CELL: the (flat) cell to damage (default: the GDS's only top cell). The head is picked by geometry: the
resistor units are the poly stripes that cross a 66/13 body, counted left to right from 0 (dummies
included); `--end` picks the head below (bottom) or above (top) the body. The default, unit 3 bottom, is the
campaign's cut on jk_res_w0p35_l5_s2-2_p1_d1: licon (0.32,-4.5;0.51,-2.5) um, the B_N end of B's second unit.
If that head, its single licon or the li1 over it is not there (the cell's code moved), the script raises
FaultNotFound naming what it looked for and writes nothing (exit status 2).
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

import klayout.db as db

# GDS layers as Magic's sky130A cifinput names them (sky130A.tech `calma` lines)
POLY = (66, 20)
POLYRES = (66, 13)   # the resistor body marker: poly under it is the resistor, not its head
LICON = (66, 44)     # CONT
LI1 = (67, 20)       # LI
RPM = (86, 20)
URPM = (79, 20)
UM = 1000            # dbu per um (sky130: 1 nm)


class FaultNotFound(RuntimeError):
    """The shape this fault cuts is not where the script looks for it: the cell's code moved."""


def _region(cell: db.Cell, ld: tuple[int, int], recursive: bool = False) -> db.Region:
    li = cell.layout().find_layer(*ld)
    if li is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(li)) if recursive else db.Region(cell.shapes(li))


def _um(box: db.Box) -> str:
    return str(box.to_dtype(1 / UM))


def find_head_licon(cell: db.Cell, unit: int = 3, end: str = "bottom") -> tuple[db.Shape, db.Box, db.Box]:
    """(licon shape, its box, the head's box) of the head `end` of resistor unit `unit` (poly stripes crossing
    a 66/13 body, left to right). FaultNotFound names what is missing."""
    if end not in ("bottom", "top"):
        raise ValueError(f"end={end!r}: bottom or top")
    what = f"cell {cell.name!r}: the {end} head of res_xhigh_po unit {unit}"
    poly = _region(cell, POLY, True).merged()
    body = _region(cell, POLYRES, True) & poly
    marker = _region(cell, RPM, True) + _region(cell, URPM, True)
    stripes = sorted(poly.interacting(body).each(), key=lambda p: (p.bbox().center().x, p.bbox().center().y))
    if not 0 <= unit < len(stripes):
        raise FaultNotFound(f"{what}: the cell has {len(stripes)} poly stripes crossing a {POLYRES[0]}/"
                            f"{POLYRES[1]} resistor body, no unit {unit}")
    stripe = db.Region(stripes[unit])
    ubody = (body & stripe).bbox()
    # a head as Magic's cifinput reads it (xpolyterm): poly inside RPM/URPM, outside the body
    heads = [h for h in ((stripe & marker) - body).merged().each()
             if (h.bbox().top <= ubody.bottom if end == "bottom" else h.bbox().bottom >= ubody.top)]
    if len(heads) != 1:
        raise FaultNotFound(f"{what}: expected one head (poly in rpm/urpm {'below' if end == 'bottom' else 'above'}"
                            f" the body {_um(ubody)}), found {len(heads)}")
    head = db.Region(heads[0])
    li = cell.layout().find_layer(*LICON)
    in_cell = [] if li is None else [s for s in cell.shapes(li).each() if not (db.Region(s.bbox()) & head).is_empty()]
    anywhere = _region(cell, LICON, True).interacting(head)
    if anywhere.count() != len(in_cell):
        raise FaultNotFound(f"{what} {_um(head.bbox())}: {anywhere.count()} licon over it, {len(in_cell)} of them "
                            f"drawn in the cell itself; flatten the cell first")
    if len(in_cell) != 1:
        raise FaultNotFound(f"{what} {_um(head.bbox())}: expected exactly one licon (the only cut to li1), "
                            f"found {len(in_cell)}")
    shape = in_cell[0]
    box = shape.bbox()
    if not (db.Region(box) - _region(cell, LI1, True)).is_empty():
        raise FaultNotFound(f"{what}: its licon {_um(box)} is not covered by li1, so it joins the head to nothing")
    return shape, box, head.bbox()


def apply(in_gds: Path | str, out_gds: Path | str | None = None, cell_name: str | None = None, unit: int = 3,
          end: str = "bottom") -> dict:
    """Read `in_gds`, delete the head licon (find_head_licon) from `cell_name`, write `out_gds` (default: over
    `in_gds`, a copy the caller made; the cell and its hierarchy, no timestamps). Returns what was cut and the
    licon counts before and after."""
    in_gds = Path(in_gds)
    out_gds = in_gds if out_gds is None else Path(out_gds)
    ly = db.Layout()
    ly.read(str(in_gds))
    if cell_name is None:
        tops = ly.top_cells()
        if len(tops) != 1:
            raise FaultNotFound(f"{in_gds}: {len(tops)} top cells ({', '.join(c.name for c in tops)}); name one")
        cell = tops[0]
    else:
        cell = ly.cell(cell_name)
        if cell is None:
            raise FaultNotFound(f"{in_gds}: no cell {cell_name!r}")
    li = ly.find_layer(*LICON)
    if li is None:
        raise FaultNotFound(f"{in_gds}: no licon layer {LICON[0]}/{LICON[1]} at all")
    shape, box, head = find_head_licon(cell, unit, end)
    before = cell.shapes(li).size()
    cell.shapes(li).erase(shape)
    after = cell.shapes(li).size()
    if after != before - 1 or not _region(cell, LICON, True).interacting(db.Region(head)).is_empty():
        raise RuntimeError(f"{cell.name}: deleting licon {_um(box)} left {after} of {before} licons and the head "
                           f"{_um(head)} still contacted")
    out_gds.parent.mkdir(parents=True, exist_ok=True)
    opt = db.SaveLayoutOptions()
    opt.format = "GDS2"
    opt.gds2_write_timestamps = False
    opt.select_cell(cell.cell_index())
    ly.write(str(out_gds), opt)
    return {"cell": cell.name, "unit": unit, "end": end, "licon_um": _um(box), "head_um": _um(head),
            "licons_before": before, "licons_after": after}


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("in_gds", type=Path)
    ap.add_argument("out_gds", type=Path)
    ap.add_argument("cell", nargs="?", default=None)
    ap.add_argument("--unit", type=int, default=3)
    ap.add_argument("--end", choices=("bottom", "top"), default="bottom")
    a = ap.parse_args(argv)
    if a.in_gds.resolve() == a.out_gds.resolve():
        ap.error("OUT.gds must differ from IN.gds")
    try:
        r = apply(a.in_gds, a.out_gds, a.cell, a.unit, a.end)
    except FaultNotFound as err:
        print(f"res_head_licon_open: NOT APPLIED, nothing written: {err}", file=sys.stderr)
        return 2
    print(f"res_head_licon_open: {r['cell']}: licon {r['licon_um']} um deleted from the {r['end']} head "
          f"{r['head_um']} of unit {r['unit']} ({r['licons_before']} -> {r['licons_after']} licons); "
          f"wrote {a.out_gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
