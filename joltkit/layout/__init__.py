"""A thin layer over klayout.db: shapes on named layers, via stacks, routes, pins, placement, GDS out."""
from joltkit.layout.core import (Box, abut, bbox_of, cell_box, cut_array, new_layout, on_grid, pin, place, rect, region,
                                 route, place_at, snap, via_stack, write_gds)

__all__ = ["Box", "abut", "bbox_of", "cell_box", "place_at", "cut_array", "new_layout", "on_grid", "pin", "place", "rect", "region", "route",
           "snap", "via_stack", "write_gds"]
