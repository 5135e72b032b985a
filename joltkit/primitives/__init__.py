"""joltkit's layout primitives; each returns a Primitive (layout cell + reference netlist)."""
from joltkit.primitives.base import Primitive
from joltkit.primitives.guard_ring import draw_guard_ring, guard_ring, mos_in_ring

__all__ = ["Primitive", "draw_guard_ring", "guard_ring", "mos_in_ring"]
