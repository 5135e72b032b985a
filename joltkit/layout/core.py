"""Geometry helpers. Coordinates at the API are micrometres and must lie on the 5 nm grid."""
from __future__ import annotations

import math
import os
import tempfile
from pathlib import Path
from typing import Iterable, NamedTuple

import klayout.db as db

from joltkit.pdk import sky130

_G = round(sky130.GRID_UM / sky130.DBU_UM)  # grid in database units


class Box(NamedTuple):
    """Axis-aligned box in um: (x1, y1) lower left, (x2, y2) upper right."""

    x1: float
    y1: float
    x2: float
    y2: float

    @property
    def w(self) -> float:
        return self.x2 - self.x1

    @property
    def h(self) -> float:
        return self.y2 - self.y1

    @property
    def cx(self) -> float:
        return (self.x1 + self.x2) / 2

    @property
    def cy(self) -> float:
        return (self.y1 + self.y2) / 2

    def grow(self, dx: float, dy: float | None = None) -> "Box":
        dy = dx if dy is None else dy
        return Box(self.x1 - dx, self.y1 - dy, self.x2 + dx, self.y2 + dy)


def snap(value_um: float) -> float:
    """Nearest grid point (um)."""
    return round(value_um / sky130.GRID_UM) * sky130.GRID_UM


def on_grid(value_um: float) -> bool:
    return abs(value_um / sky130.GRID_UM - round(value_um / sky130.GRID_UM)) < 1e-6


def _dbu(value_um: float, what: str = "coordinate") -> int:
    if not math.isfinite(value_um):
        raise ValueError(f"{what} {value_um!r} is not a finite number")
    if not on_grid(value_um):
        raise ValueError(f"{what} {value_um} um is off the {sky130.GRID_UM} um grid")
    return round(value_um / sky130.DBU_UM)


def new_layout() -> db.Layout:
    ly = db.Layout()
    ly.dbu = sky130.DBU_UM
    return ly


def _layer(cell: db.Cell, name: str) -> int:
    return cell.layout().layer(*sky130.layer(name))


def _dbox(box: Box, what: str) -> db.Box:
    x1, y1, x2, y2 = (_dbu(v, what) for v in box)
    if x2 <= x1 or y2 <= y1:
        raise ValueError(f"{what} {tuple(box)} has non-positive width or height")
    return db.Box(x1, y1, x2, y2)


def rect(cell: db.Cell, layer: str, box: Box | tuple) -> db.Box:
    """Draw a rectangle on a named layer; returns it in dbu."""
    b = _dbox(Box(*box), f"{layer} rectangle")
    cell.shapes(_layer(cell, layer)).insert(b)
    return b


def region(cell: db.Cell, layer: str, recursive: bool = True) -> db.Region:
    li = cell.layout().find_layer(*sky130.layer(layer))
    if li is None:
        return db.Region()
    it = cell.begin_shapes_rec(li) if recursive else db.RecursiveShapeIterator(cell.layout(), cell, li)
    if not recursive:
        it.max_depth = 0
    return db.Region(it)


def bbox_of(cell: db.Cell, layers: Iterable[str]) -> Box:
    """Bounding box (um) of a cell's shapes on the given layers."""
    r = db.Region()
    for name in layers:
        r += region(cell, name)
    if r.is_empty():
        raise ValueError(f"cell {cell.name} has no shapes on {list(layers)}")
    b = r.bbox()
    d = sky130.DBU_UM
    return Box(round(b.left * d, 4), round(b.bottom * d, 4), round(b.right * d, 4), round(b.top * d, 4))


def cut_array(box: Box, cut: str, enclosure: float | tuple[float, float]) -> list[Box]:
    """Cuts of type `cut` filling `box` (um), keeping `enclosure` (one value, or (x, y)) inside its edges.

    n = floor((L - 2*enc + space) / (size + space)) along each axis; the array is centred on the grid.
    """
    rule = sky130.CUTS[cut]
    size, space = round(rule.size / sky130.DBU_UM), round(rule.space / sky130.DBU_UM)
    ex, ey = enclosure if isinstance(enclosure, tuple) else (enclosure, enclosure)
    x1, y1, x2, y2 = (_dbu(v, "cut box") for v in box)
    out = []
    axes = []
    for (lo, hi), e in (((x1, x2), ex), ((y1, y2), ey)):
        enc = round(e / sky130.DBU_UM)
        avail = hi - lo - 2 * enc
        n = (avail + space) // (size + space)
        if n < 1:
            raise ValueError(f"box {tuple(box)} too small for one {cut} ({rule.size} um + {enclosure} um enclosure)")
        span = n * size + (n - 1) * space
        start = lo + (hi - lo - span) // 2
        start -= start % _G
        axes.append([start + i * (size + space) for i in range(n)])
    d = sky130.DBU_UM
    for x in axes[0]:
        for y in axes[1]:
            out.append(Box(round(x * d, 4), round(y * d, 4), round((x + size) * d, 4), round((y + size) * d, 4)))
    return out


def via_stack(cell: db.Cell, bottom: str, top: str, box: Box | tuple) -> None:
    """Connect conductor `bottom` to `top` (li1..met4) over `box` (um): cuts and pads on every layer between.

    Each layer gets a pad of `box`; cuts keep the larger ("one direction") enclosure on all sides, so the
    pad must be at least cut + 2*enc wide. Pads on the bottom and top layers are drawn too.
    """
    stack = sky130.METAL_STACK
    if bottom not in stack or top not in stack or stack.index(bottom) >= stack.index(top):
        raise ValueError(f"via stack {bottom}->{top}: need two layers of {stack}, bottom first")
    box = Box(*box)
    lo, hi = stack.index(bottom), stack.index(top)
    for i in range(lo, hi + 1):
        rect(cell, stack[i], box)
    for i in range(lo, hi):
        cut = sky130.CUT_ABOVE[stack[i]]
        rule = sky130.CUTS[cut]
        enc = max(rule.enc_below[1], rule.enc_above[1], rule.enc_below[0], rule.enc_above[0])
        for c in cut_array(box, cut, enc):
            rect(cell, cut, c)


def route(cell: db.Cell, layer: str, points: list[tuple[float, float]], width: float) -> None:
    """A Manhattan wire through `points` (um): straight or L-shaped segments, square ends extended by w/2."""
    if len(points) < 2:
        raise ValueError("a route needs at least two points")
    if width <= 0:
        raise ValueError(f"route width {width} must be positive")
    wmin = sky130.RULES.get(f"{layer}.width")
    if wmin is not None and width < wmin - 1e-9:
        raise ValueError(f"route width {width} um below {layer} minimum {wmin} um")
    h = width / 2
    if not on_grid(h):
        raise ValueError(f"route width {width} um: half width must be on the {sky130.GRID_UM} um grid")
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        if xa != xb and ya != yb:
            raise ValueError(f"route segment {(xa, ya)}->{(xb, yb)} is not horizontal or vertical")
        rect(cell, layer, Box(min(xa, xb) - h, min(ya, yb) - h, max(xa, xb) + h, max(ya, yb) + h))


def pin(cell: db.Cell, layer: str, box: Box | tuple, name: str) -> None:
    """A pin: the drawn shape, the same shape on the pin purpose, and a label on the label purpose."""
    if not name or any(c.isspace() for c in name):
        raise ValueError(f"pin name {name!r} must be non-empty without spaces")
    box = Box(*box)
    rect(cell, layer, box)
    if f"{layer}_pin" in sky130.LAYERS:
        rect(cell, f"{layer}_pin", box)
    label = f"{layer}_label"
    if label not in sky130.LAYERS:
        raise ValueError(f"no label purpose known for layer {layer}")
    cx, cy = snap(box.cx), snap(box.cy)
    cell.shapes(_layer(cell, label)).insert(db.Text(name, db.Trans(db.Vector(_dbu(cx), _dbu(cy)))))


def place(parent: db.Cell, child: db.Cell, x: float, y: float, rot90: int = 0, mirror_x: bool = False) -> db.Instance:
    """Place `child` in `parent` with its origin at (x, y) um."""
    t = db.Trans(rot90 % 4, mirror_x, _dbu(x), _dbu(y))
    return parent.insert(db.CellInstArray(child.cell_index(), t))


def write_gds(layout: db.Layout, cell: db.Cell, path: Path) -> Path:
    """Write `cell` and its hierarchy as GDS, byte-for-byte repeatable (no timestamps); atomic."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    opt = db.SaveLayoutOptions()
    opt.format = "GDS2"
    opt.gds2_write_timestamps = False
    opt.gds2_libname = "joltkit"
    opt.select_cell(cell.cell_index())
    fd, tmp = tempfile.mkstemp(suffix=".gds", dir=path.parent)
    os.close(fd)
    try:
        layout.write(tmp, opt)
        os.replace(tmp, path)
    finally:
        if os.path.exists(tmp):
            os.unlink(tmp)
    return path


def cell_box(cell: db.Cell) -> Box:
    """Bounding box (um) of everything in a cell."""
    b = cell.bbox()
    d = sky130.DBU_UM
    return Box(round(b.left * d, 4), round(b.bottom * d, 4), round(b.right * d, 4), round(b.top * d, 4))


def place_at(parent: db.Cell, child: db.Cell, x: float = 0.0, y: float = 0.0, anchor: str = "ll") -> Box:
    """Place `child` so that its bounding-box corner `anchor` (ll, lr, ul, ur, or c for centre) lands on
    (x, y); returns the placed bounding box (um)."""
    b = cell_box(child)
    ax = {"l": b.x1, "r": b.x2, "c": b.cx}
    ay = {"l": b.y1, "u": b.y2, "c": b.cy}
    if anchor == "c":
        ox, oy = snap(x - b.cx), snap(y - b.cy)
    elif len(anchor) == 2 and anchor[0] in "lu" and anchor[1] in "lr":
        ox, oy = snap(x - ax[anchor[1]]), snap(y - ay[anchor[0]])
    else:
        raise ValueError(f"anchor {anchor!r}: allowed ll, lr, ul, ur, c")
    place(parent, child, ox, oy)
    return Box(b.x1 + ox, b.y1 + oy, b.x2 + ox, b.y2 + oy)


def abut(parent: db.Cell, child: db.Cell, neighbour: Box, side: str = "right", gap: float = 0.0,
         align: str = "bottom") -> Box:
    """Place `child` beside the placed box `neighbour` on `side` (right, left, above, below), `gap` um
    away, aligned on `align` (bottom/top/centre for right/left; left/right/centre for above/below)."""
    b = cell_box(child)
    if side in ("right", "left"):
        x = neighbour.x2 + gap if side == "right" else neighbour.x1 - gap - b.w
        y = {"bottom": neighbour.y1, "top": neighbour.y2 - b.h, "centre": neighbour.cy - b.h / 2}.get(align)
    elif side in ("above", "below"):
        y = neighbour.y2 + gap if side == "above" else neighbour.y1 - gap - b.h
        x = {"left": neighbour.x1, "right": neighbour.x2 - b.w, "centre": neighbour.cx - b.w / 2}.get(align)
    else:
        raise ValueError(f"side {side!r}: allowed right, left, above, below")
    if x is None or y is None:
        raise ValueError(f"align {align!r} does not go with side {side!r}")
    return place_at(parent, child, snap(x), snap(y), "ll")
