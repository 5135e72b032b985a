"""joltkit's layout primitives; each returns a Primitive (layout cell + reference netlist)."""
from typing import Callable

from joltkit.primitives.base import Primitive
from joltkit.primitives.guard_ring import draw_guard_ring, guard_ring, mos_in_ring

# name -> builder, for the gallery (tests/cases/gallery.yaml) and scripts
BUILDERS: dict[str, Callable[..., Primitive]] = {
    "guard_ring": guard_ring,
    "mos_in_ring": mos_in_ring,
}

__all__ = ["BUILDERS", "Primitive", "draw_guard_ring", "guard_ring", "mos_in_ring"]
