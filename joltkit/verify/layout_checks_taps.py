"""Layout intent the DRC decks and the device-ring checks do not state: every tap is drawn either as a
plain bar (a rectangle) or as a closed ring.

An opened guard ring (a ring with a stretch of tap missing) is a C, U or L shape: DRC-clean, LVS-clean
(the ring is still one net), and the MOS/bipolar ring checks see it only when it guards a MOS or PNP. A
lone ring cell or a resistor array's ring would pass everything else; this check catches them.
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


def check_tap_rings(cell: db.Cell) -> TapRingCheck:
    taps = region(cell, "tap").merged()
    bad = [p for p in taps.each() if p.holes() == 0 and not p.is_box()]
    dbu = cell.layout().dbu
    locs = [f"open tap ring (neither a bar nor closed) at {p.bbox().to_dtype(dbu)}" for p in bad]
    return TapRingCheck(cell.name, taps.count(), len(bad), locs)
