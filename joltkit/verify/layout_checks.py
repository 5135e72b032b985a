"""Checks of layout intent that the DRC decks do not state: every MOS sits inside a closed guard ring of
its own type (P+ tap ring around NMOS, N+ tap ring in N-well around PMOS)."""
from __future__ import annotations

from dataclasses import dataclass, field

import klayout.db as db

from joltkit.layout import region


@dataclass
class RingCheck:
    cell: str
    nmos_outside: int  # NMOS diffusion polygons not enclosed by a closed P+ tap ring
    pmos_outside: int  # PMOS diffusion polygons not enclosed by a closed N+ tap ring
    locations: list[str] = field(default_factory=list)

    @property
    def clean(self) -> bool:
        return self.nmos_outside == 0 and self.pmos_outside == 0


def _ring_interiors(taps: db.Region) -> db.Region:
    """The areas that closed tap rings enclose (the holes of the merged tap polygons)."""
    return taps.merged().holes()


def check_guard_rings(cell: db.Cell) -> RingCheck:
    gate = region(cell, "poly") & region(cell, "diff")
    mos_diff = region(cell, "diff").interacting(gate)
    ndiff = mos_diff.interacting(region(cell, "nsdm")).not_interacting(region(cell, "nwell"))
    pdiff = mos_diff.interacting(region(cell, "psdm")) & region(cell, "nwell")
    tap = region(cell, "tap")
    p_inside = _ring_interiors(tap & region(cell, "psdm"))
    n_inside = _ring_interiors((tap & region(cell, "nsdm")) & region(cell, "nwell"))
    bad_n = ndiff.merged().not_inside(p_inside)
    bad_p = pdiff.merged().not_inside(n_inside)
    dbu = cell.layout().dbu
    locs = [f"NMOS at {p.bbox().to_dtype(dbu)}" for p in bad_n.each()] + \
           [f"PMOS at {p.bbox().to_dtype(dbu)}" for p in bad_p.each()]
    return RingCheck(cell.name, bad_n.count(), bad_p.count(), locs)
