"""A thin layer over klayout.db: shapes on named layers, via stacks, routes, pins, placement, GDS out."""
from joltkit.layout.core import (Box, bbox_of, cut_array, new_layout, on_grid, pin, place, rect, region,
                                 route, snap, via_stack, write_gds)

__all__ = ["Box", "bbox_of", "cut_array", "new_layout", "on_grid", "pin", "place", "rect", "region", "route",
           "snap", "via_stack", "write_gds"]
