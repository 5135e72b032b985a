"""joltkit's layout primitives; each returns a Primitive (layout cell + reference netlist)."""
from typing import Callable

from joltkit.primitives.base import Primitive
from joltkit.primitives.diffpair import diff_pair
from joltkit.primitives.guard_ring import draw_guard_ring, guard_ring, mos_in_ring
from joltkit.primitives.mim_array import mim_array
from joltkit.primitives.mirror import current_mirror
from joltkit.primitives.pnp_array import pnp_array
from joltkit.primitives.res_array import res_array

# name -> builder, for the gallery (tests/cases/gallery.yaml) and scripts
BUILDERS: dict[str, Callable[..., Primitive]] = {
    "guard_ring": guard_ring,
    "mos_in_ring": mos_in_ring,
    "current_mirror": current_mirror,
    "diff_pair": diff_pair,
    "pnp_array": pnp_array,
    "res_array": res_array,
    "mim_array": mim_array,
}

__all__ = ["BUILDERS", "Primitive", "current_mirror", "diff_pair", "draw_guard_ring", "guard_ring", "mim_array", "mos_in_ring", "pnp_array", "res_array"]
