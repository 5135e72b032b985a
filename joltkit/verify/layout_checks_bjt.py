"""Layout intent for bipolar arrays that the DRC decks do not state: all vertical PNPs of a cell sit inside
ONE closed, contacted P+ tap ring (the array's guard ring).

Each pnp_05v5 unit already carries its own collector tap ring, so "every device inside some ring" would
pass with the guard ring gone; the check asks instead for a single ring hole that holds every emitter.
A lone unit inside its own collector ring passes (its collector ring is its guard ring). A cell with several
arrays (the LDO: the 1:8 reference array and the pass-gate follower's 3x3) passes when every emitter is in
the ring hole that holds the most emitters or in another hole shared with at least one more emitter; an
array whose guard ring is gone leaves its units alone in their collector rings and is named.

PNP emitter: P+ diffusion (diff with psdm) inside an N-well, not crossed by poly (not a PMOS).
P+ ring: tap with psdm outside N-wells, merged; its holes are the enclosed areas; it must carry licon.
"""
from __future__ import annotations

from dataclasses import dataclass, field

import klayout.db as db

from joltkit.layout import region


@dataclass
class BjtRingCheck:
    cell: str
    emitters: int  # PNP emitters found
    outside: int  # emitters neither in the ring hole that holds the most nor in a hole shared with another
    locations: list[str] = field(default_factory=list)

    @property
    def clean(self) -> bool:
        return self.outside == 0


def pnp_emitters(cell: db.Cell) -> db.Region:
    """P+ diffusions in N-well without a gate: vertical PNP emitters."""
    nwell = region(cell, "nwell")
    pdiff = (region(cell, "diff") & region(cell, "psdm")).merged()
    return pdiff.inside(nwell).not_interacting(region(cell, "poly"))


def check_bjt_guard_ring(cell: db.Cell) -> BjtRingCheck:
    """Every PNP emitter of `cell` (flat or not) must sit in a closed, contacted P+ tap ring shared with other
    emitters (one ring for one array; see the module doc for several)."""
    emitters = pnp_emitters(cell)
    n = emitters.count()
    if n == 0:
        return BjtRingCheck(cell.name, 0, 0)
    ptap = ((region(cell, "tap") & region(cell, "psdm")) - region(cell, "nwell")).merged()
    rings = ptap.interacting(region(cell, "licon"))
    best, best_in = None, db.Region()
    shared = db.Region()  # emitters in a hole with at least one other emitter (an array's guard ring)
    for poly in rings.each():
        for k in range(poly.holes()):
            hole = db.Region(db.Polygon(list(poly.each_point_hole(k))))
            inside = emitters.inside(hole)
            if inside.count() > best_in.count():
                best, best_in = hole, inside
            if inside.count() >= 2:
                shared += inside
    missing = emitters - best_in - shared if best is not None else emitters
    dbu = cell.layout().dbu
    locs = [f"PNP emitter at {p.bbox().to_dtype(dbu)} outside the ring that holds the others"
            for p in missing.each()]
    return BjtRingCheck(cell.name, n, missing.count(), locs)
