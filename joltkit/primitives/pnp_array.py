"""PNP arrays for bandgaps: pnp_05v5 units in a centroid grid, one unit (E1) in the centre and the rest
(the x N device, EN) around it, with an optional ring of dummy units and a P+ guard ring.

Every unit is Magic's fixed cell sky130_fd_pr__pnp_05v5_W3p40L3p40 (6.70 um square, emitter 3.40 um
square). Units sit on a 6.44 um pitch (Magic's own array step) so that the collector taps of neighbours
abut into one shared P+ grid; the base N-wells are then 1.27 um apart (nwell.2a, the minimum).

Geometry of the default (3 x 3, dummies=True), one letter per unit, units p = 6.44 um apart::

                  E1 (met3, north; crosses the top dummy)
        +---------------|---------------+  <- P+ guard ring (SUB, met1); its tap sits 0.20 um beyond
        |   D     D     D     D     D   |     the units' edge, tied to their collector taps by li1
        |   D    [8-----8-----8]    D   |     bridges at every edge unit
    B --|---D     |    (1)    |     D   |  [8--8]: EN met2 loop through the EN emitter centres;
        |   D    [8-----8-----8]    D   |  (1): E1, via stack to met3;  D: dummy (E and B on B)
        |   D     D     D     D     D   |  every base ring carries met1, neighbours' rings are
        +---------------|---------------+  strapped in met1 (the B mesh)
                  EN (met2, south; crosses the bottom dummy)
    B: met2 west, from the outermost unit of the centre row.
    SUB pin: met1 on the east side of the ring.  Pins reach 0.50 um beyond the ring.

    unit (column i, row j), 0-based over the drawn grid of nx x ny (+2 each way with dummies), centre at
    ((i - (cols-1)/2) * p, (j - (rows-1)/2) * p); the E1 unit is the middle one, the dummies (if any)
    fill the outermost row and column on all four sides.

Ports (subckt order): E1 EN B SUB, where EN is ``E{nx*ny-1}`` (E8 for 3 x 3, E24 for 5 x 5).
  E1   emitter of the unit device (met3 pin, north edge)
  EN   the nx*ny-1 emitters of the ratio device in parallel (met2 pin, south edge)
  B    shared base: every unit's N-well (met2 pin, west edge); dummies have emitter and base on B
  SUB  collector = substrate = guard ring and the units' collector taps (met1 pin on the east ring side)

Reference netlist: one line per drawn unit, in C B E order, e.g.
  XQ1 SUB B E1 sky130_fd_pr__pnp_05v5_W3p40L3p40   (centre)
  XQ2..XQ9 SUB B E8 sky130_fd_pr__pnp_05v5_W3p40L3p40
  XD1..XD16 SUB B B sky130_fd_pr__pnp_05v5_W3p40L3p40   (dummies)
netgen merges parallel units of this fixed-layout device and compares their count (M), so a missing or
extra unit is a property error, not a device-count mismatch.
"""
from __future__ import annotations

from dataclasses import dataclass

import klayout.db as db

from joltkit.devices import DEVICES, device_cell
from joltkit.layout import Box, bbox_of, cut_array, new_layout, pin, place, rect, region, route, snap, via_stack
from joltkit.pdk import sky130
from joltkit.primitives.base import Primitive
from joltkit.primitives.guard_ring import draw_guard_ring

R = sky130.RULES
DEVICE = "pnp_05v5"
MODEL = DEVICES[DEVICE].gencell  # sky130_fd_pr__pnp_05v5_W3p40L3p40, pins C B E
# Unit step of Magic's pnp_05v5_W3p40L3p40 arrays (its xstep/ystep): neighbouring collector taps abut.
# Checked against the generated cell in pnp_array().
PITCH = 6.44
GRID_MIN, GRID_MAX = 3, 9


@dataclass(frozen=True)
class Unit:
    """One unit of the grid: column, row (0-based, dummies included), centre (um) and role."""

    col: int
    row: int
    x: float
    y: float
    role: str  # "E1", "E<N>" or "dummy"


def _check_params(nx: object, ny: object, dummies: object) -> None:
    for nm, v in (("nx", nx), ("ny", ny)):
        if isinstance(v, bool) or not isinstance(v, int):
            raise ValueError(f"pnp_array {nm}={v!r} must be an odd integer in [{GRID_MIN}, {GRID_MAX}]")
        if not GRID_MIN <= v <= GRID_MAX:
            raise ValueError(f"pnp_array {nm}={v} out of range; allowed odd {nm} in [{GRID_MIN}, {GRID_MAX}]")
        if v % 2 == 0:
            raise ValueError(f"pnp_array {nm}={v} is even: no unit sits at the centre; allowed odd {nm} "
                             f"in [{GRID_MIN}, {GRID_MAX}]")
    if not isinstance(dummies, bool):
        raise ValueError(f"pnp_array dummies={dummies!r} must be True or False")


def ratio_pin(nx: int, ny: int) -> str:
    """Name of the ratio device's emitter pin: E8 for 3 x 3."""
    return f"E{nx * ny - 1}"


def pnp_plan(nx: int = 3, ny: int = 3, dummies: bool = True) -> list[Unit]:
    """Every drawn unit with its position and role (pure: no layout). The array centre is (0, 0)."""
    _check_params(nx, ny, dummies)
    d = 1 if dummies else 0
    cols, rows = nx + 2 * d, ny + 2 * d
    en = ratio_pin(nx, ny)
    out = []
    for j in range(rows):
        for i in range(cols):
            x = snap((i - (cols - 1) / 2) * PITCH)
            y = snap((j - (rows - 1) / 2) * PITCH)
            if d and (i in (0, cols - 1) or j in (0, rows - 1)):
                role = "dummy"
            elif 2 * i == cols - 1 and 2 * j == rows - 1:
                role = "E1"
            else:
                role = en
            out.append(Unit(i, j, x, y, role))
    return out


def pnp_name(nx: int, ny: int, dummies: bool) -> str:
    return f"jk_pnp_{nx}x{ny}{'_dum' if dummies else ''}"


def _unit_cell(ly: db.Layout) -> db.Cell:
    """Magic's unit, without its Emitter/Base/Collector labels and pin shapes (ours are the pins)."""
    cell = device_cell(ly, DEVICE, {"nx": 1, "ny": 1})
    for name in ("li1_label", "li1_pin", "met1_label"):
        li = ly.find_layer(*sky130.layer(name))
        if li is not None:
            cell.shapes(li).clear()
    return cell


def _to_um(b: db.Box) -> Box:
    d = sky130.DBU_UM
    return Box(round(b.left * d, 4), round(b.bottom * d, 4), round(b.right * d, 4), round(b.top * d, 4))


def _unit_geometry(unit: db.Cell) -> dict[str, Box]:
    """Boxes (um, unit-cell coordinates) read from Magic's cell: emitter met1 pad, base ring (outer and
    inner edge), collector tap outer edge, whole cell."""
    tap, nwell = region(unit, "tap"), region(unit, "nwell")
    ntap = (tap & nwell).merged()
    ptap = (tap - nwell).merged()
    if ntap.count() != 1 or ptap.count() != 1 or ntap.holes().count() != 1:
        raise RuntimeError(f"{MODEL}: expected one base ring and one collector ring in Magic's cell")
    g = dict(emitter=bbox_of(unit, ["met1"]), base_out=_to_um(ntap.bbox()),
             base_in=_to_um(ntap.holes().bbox()), coll=_to_um(ptap.bbox()),
             cell=_to_um(unit.bbox()))
    if abs(g["coll"].w - PITCH) > 1e-6:
        raise RuntimeError(f"{MODEL}: collector tap is {g['coll'].w} um wide, pitch {PITCH} um assumes abutment")
    nw = _to_um(nwell.bbox())
    if PITCH - nw.w < R["nwell.space"] - 1e-6:
        raise RuntimeError(f"{MODEL}: base wells {PITCH - nw.w:.3f} um apart at pitch {PITCH}; nwell.2a asks "
                           f"{R['nwell.space']}")
    return g


def _stripes(outer: Box, inner: Box) -> list[Box]:
    return [Box(outer.x1, outer.y1, inner.x1, outer.y2), Box(inner.x2, outer.y1, outer.x2, outer.y2),
            Box(inner.x1, outer.y1, inner.x2, inner.y1), Box(inner.x1, inner.y2, inner.x2, outer.y2)]


def _base_ring_metal(cell: db.Cell, outer: Box, inner: Box) -> None:
    """met1 over a unit's base ring, with mcons down to its li1 (cuts keep one space from the corners)."""
    mcon = sky130.CUTS["mcon"]
    for k, s in enumerate(_stripes(outer, inner)):
        rect(cell, "met1", s)
        t = min(s.w, s.h)
        across = snap((t - mcon.size) / 2)
        along = across if k < 2 else mcon.space
        for c in cut_array(s, "mcon", (across, along) if k < 2 else (along, across)):
            rect(cell, "mcon", c)


def pnp_array(nx: int = 3, ny: int = 3, dummies: bool = True) -> Primitive:
    """An nx x ny centroid array of pnp_05v5 units: E1 in the centre, EN = E{nx*ny-1} around it, shared
    base B, collector on the substrate SUB (guard ring), with a ring of dummy units when `dummies`.

    nx, ny: odd integers in [3, 9] (3 x 3 is the 1:8 array). Pins E1 EN B SUB; see the module docstring
    for the sketch. Units' positions and roles: pnp_plan(nx, ny, dummies).
    """
    plan = pnp_plan(nx, ny, dummies)
    name = pnp_name(nx, ny, dummies)
    en = ratio_pin(nx, ny)
    ly = new_layout()
    cell = ly.create_cell(name)
    unit = _unit_cell(ly)
    g = _unit_geometry(unit)
    c0 = (g["cell"].cx, g["cell"].cy)
    if abs(g["emitter"].cx - c0[0]) > 1e-6 or abs(g["emitter"].cy - c0[1]) > 1e-6:
        raise RuntimeError(f"{MODEL}: emitter not centred in Magic's cell")

    def rel(b: Box, u: Unit) -> Box:  # a unit-cell box moved to unit u
        return Box(round(b.x1 - c0[0] + u.x, 4), round(b.y1 - c0[1] + u.y, 4),
                   round(b.x2 - c0[0] + u.x, 4), round(b.y2 - c0[1] + u.y, 4))

    w = R["pnp_array.route_width"]
    pad = R["pnp_array.via_pad"]
    sw = R["pnp_array.strap_width"]
    byp = {(u.col, u.row): u for u in plan}
    cols, rows = max(u.col for u in plan) + 1, max(u.row for u in plan) + 1
    for u in plan:
        place(cell, unit, snap(u.x - c0[0]), snap(u.y - c0[1]))
        bo, bi = rel(g["base_out"], u), rel(g["base_in"], u)
        _base_ring_metal(cell, bo, bi)
        # base straps to the right and upper neighbours (met1 across the shared collector tap)
        if (u.col + 1, u.row) in byp:
            nb = rel(g["base_out"], byp[(u.col + 1, u.row)])
            rect(cell, "met1", Box(bi.x2, snap(u.y - sw / 2), nb.x1 + (bo.x2 - bi.x2), snap(u.y + sw / 2)))
        if (u.col, u.row + 1) in byp:
            nb = rel(g["base_out"], byp[(u.col, u.row + 1)])
            rect(cell, "met1", Box(snap(u.x - sw / 2), bi.y2, snap(u.x + sw / 2), nb.y1 + (bo.y2 - bi.y2)))
        e = rel(g["emitter"], u)
        vb = Box(snap(u.x - pad / 2), snap(u.y - pad / 2), snap(u.x + pad / 2), snap(u.y + pad / 2))
        if u.role == "dummy":  # emitter to base: met1 straps from the emitter pad to the base ring, 4 sides
            rect(cell, "met1", Box(bi.x1, snap(u.y - sw / 2), e.x1, snap(u.y + sw / 2)))
            rect(cell, "met1", Box(e.x2, snap(u.y - sw / 2), bi.x2, snap(u.y + sw / 2)))
            rect(cell, "met1", Box(snap(u.x - sw / 2), bi.y1, snap(u.x + sw / 2), e.y1))
            rect(cell, "met1", Box(snap(u.x - sw / 2), e.y2, snap(u.x + sw / 2), bi.y2))
        elif u.role == "E1":
            via_stack(cell, "met1", "met3", vb)
        else:
            via_stack(cell, "met1", "met2", vb)

    # EN loop on met2: a bar along every active row through the emitter centres (the centre row in two
    # halves, stopping short of E1), closed by bars on the first and last active columns.
    act = [u for u in plan if u.role != "dummy"]
    xs, ys = sorted({u.x for u in act}), sorted({u.y for u in act})
    centre = next(u for u in plan if u.role == "E1")
    step = xs[1] - xs[0]
    for y in ys:
        if abs(y - centre.y) < 1e-6:
            route(cell, "met2", [(xs[0], y), (snap(centre.x - step), y)], w)
            route(cell, "met2", [(snap(centre.x + step), y), (xs[-1], y)], w)
        else:
            route(cell, "met2", [(xs[0], y), (xs[-1], y)], w)
    for x in (xs[0], xs[-1]):
        route(cell, "met2", [(x, ys[0]), (x, ys[-1])], w)

    # guard ring around everything, tied to the outer collector taps by li1 bridges at every edge unit
    arr = Box(min(u.x for u in plan) - g["cell"].w / 2, min(u.y for u in plan) - g["cell"].h / 2,
              max(u.x for u in plan) + g["cell"].w / 2, max(u.y for u in plan) + g["cell"].h / 2)
    arr = Box(*(round(v, 4) for v in arr))
    gap = R["pnp_array.ring_gap"]
    margin = g["coll"].x1 - g["cell"].x1  # unit edge to its collector tap
    if gap + margin < R["difftap.space"] - 1e-6:
        raise RuntimeError(f"ring gap {gap} + {margin} um below difftap.3 {R['difftap.space']} um")
    inner = arr.grow(gap)
    outer = draw_guard_ring(cell, "p", inner, hv=False)  # LV wells: no hvi
    for s in _stripes(inner, arr):  # psdm fills the gap: no sliver between the ring's and the units' psdm
        rect(cell, "psdm", s)
    t = R["tap.ring_width"]
    dli = snap((t - R["ring.li1_width"]) / 2)  # guard li1 inset from the tap edge
    ov = R["li1.width"]  # a bridge runs this far into the unit's collector li1 (0.495 um wide)
    lo, hi = snap(-sw / 2), snap(sw / 2)
    for u in plan:
        c = rel(g["coll"], u)
        if u.col == 0:
            rect(cell, "li1", Box(outer.x1 + dli, u.y + lo, c.x1 + ov, u.y + hi))
        if u.col == cols - 1:
            rect(cell, "li1", Box(c.x2 - ov, u.y + lo, outer.x2 - dli, u.y + hi))
        if u.row == 0:
            rect(cell, "li1", Box(u.x + lo, outer.y1 + dli, u.x + hi, c.y1 + ov))
        if u.row == rows - 1:
            rect(cell, "li1", Box(u.x + lo, c.y2 - ov, u.x + hi, outer.y2 - dli))

    # escapes and pins: E1 north on met3, EN south on met2, B west on met2, SUB on the east ring side
    pl = R["pnp_array.pin_length"]
    top, bot = snap(outer.y2 + pl), snap(outer.y1 - pl)
    h = w / 2
    route(cell, "met3", [(centre.x, centre.y), (centre.x, top - h)], w)
    pin(cell, "met3", Box(centre.x - h, top - pl, centre.x + h, top), "E1")
    route(cell, "met2", [(centre.x, ys[0]), (centre.x, bot + h)], w)
    pin(cell, "met2", Box(centre.x - h, bot, centre.x + h, bot + pl), en)
    west = byp[(0, (rows - 1) // 2)]
    bw = rel(g["base_out"], west)
    bwi = rel(g["base_in"], west)
    seg = Box(bw.x1, snap(west.y - pad / 2), bwi.x1, snap(west.y + pad / 2))  # on the west base stripe
    via_stack(cell, "met1", "met2", seg)
    left = snap(outer.x1 - pl)
    route(cell, "met2", [(seg.x2 - h, west.y), (left + h, west.y)], w)
    pin(cell, "met2", Box(left, west.y - h, left + pl, west.y + h), "B")
    dm = snap((t - R["ring.met1_width"]) / 2)
    pin(cell, "met1", Box(inner.x2 + dm, snap(inner.cy) - h, outer.x2 - dm, snap(inner.cy) + h), "SUB")
    cell.flatten(True)

    pins = ["E1", en, "B", "SUB"]
    lines = []
    nq = nd = 0
    for u in sorted(plan, key=lambda u: (u.role != "E1", u.role == "dummy", u.row, u.col)):
        if u.role == "dummy":
            nd += 1
            lines.append(f"XD{nd} SUB B B {MODEL}")
        else:
            nq += 1
            lines.append(f"XQ{nq} SUB B {u.role} {MODEL}")
    return Primitive(name, ly, cell, pins, lines, dict(nx=nx, ny=ny, dummies=dummies))

