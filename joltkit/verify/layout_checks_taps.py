"""Layout intent the DRC decks and the device-ring checks do not state: every tap is drawn either as a
plain bar (a rectangle) or as closed rings: a rectangle outline with rectangular openings (one ring, or a
grid of rings sharing their sides, as the PNP array's collector rings).

An opened guard ring (a ring with a stretch of tap missing) is a C, U or L shape: DRC-clean, LVS-clean
(the ring is still one net), and the MOS/bipolar ring checks see it only when it guards a MOS or PNP. A
lone ring cell or a resistor array's ring would pass everything else; this check catches them. In a grid of
rings an opened outer side leaves the other openings, so the polygon still has holes: its outline is then
no rectangle (a notch where the side was cut), and a bar cut between two openings joins them into one
opening that is no rectangle. (The fault campaign's survivor m0029_tap_delete, seed 20261219: 1.02 um of
the bottom side of one unit's collector ring in jk_pnp_3x3 removed, passed the hole-count rule alone.)
"""
from __future__ import annotations

from dataclasses import dataclass, field

import klayout.db as db

from joltkit.layout import region


@dataclass
class TapRingCheck:
    cell: str
    taps: int  # merged tap polygons
    open_rings: int  # taps that are neither a rectangle nor a closed ring
    locations: list[str] = field(default_factory=list)

    @property
    def clean(self) -> bool:
        return self.open_rings == 0


def _ring_problem(p: db.Polygon) -> str | None:
    """Why merged tap polygon `p` is neither a bar nor closed rings; None when it is one of them."""
    if p.holes() == 0:
        return None if p.is_box() else "neither a bar nor closed"
    if not db.Polygon(list(p.each_point_hull())).is_box():
        return "rings whose outline is no rectangle"
    if any(not db.Polygon(list(p.each_point_hole(h))).is_box() for h in range(p.holes())):
        return "rings with an opening that is no rectangle"
    return None


def check_tap_rings(cell: db.Cell) -> TapRingCheck:
    taps = region(cell, "tap").merged()
    bad = [(p, why) for p in taps.each() if (why := _ring_problem(p))]
    dbu = cell.layout().dbu
    locs = [f"open tap ring ({why}) at {p.bbox().to_dtype(dbu)}" for p, why in bad]
    return TapRingCheck(cell.name, taps.count(), len(bad), locs)
