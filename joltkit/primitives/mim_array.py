"""Common-centroid MiM capacitor arrays: ratioed capacitors built from one cap_mim_m3_1 unit (drawn by
Magic's generator), placed point-symmetrically in a grid with a ring of dummy units around it.

Capacitor X (named A, B, C, ... in the order of `counts`) has counts[i] units in parallel:
C_X = counts[i] * C_unit, C_unit about 2 fF/um^2 * w * l.

Geometry (w x l um capm per unit; met3 bottom plate 0.2 um around capm, 1.66 um on the right where
Magic puts its bottom-plate contact strip)::

         spines (met3, one per net, outside the array)
         |  |  |  |  |
         |  |  |  |  |   +------+   +------+   +------+   +------+     row R+1: dummies (D)
         |  |  |  |  |   |  D   |   |  D   |   |  D   |   |  D   |
         |  |  |  |  |   +-t--b-+   +-t--b-+   +-t--b-+   +-t--b-+
         o--|--|--|--|-----o--o-------o--o-------o--o-------o--o--   channel: met2 buses
         |  |  |  |  |   +------+   +------+   +------+   +------+
         |  |  |  |  |   |  D   |   |  A   |   |  B   |   |  D   |     active rows: point-symmetric
         |  |  |  |  |   +-t--b-+   +-t--b-+   +-t--b-+   +-t--b-+     pattern, e.g. A B / B A
         |--o--|--o--|-------o--|-------|--o-------o--o--  ...
       pins at the spine bottoms: A_TOP A_BOT B_TOP B_BOT ... DUM

    t: top-plate stub (met4, down from the top plate, via3 + via2 onto its bus)
    b: bottom-plate stub (met3, down from the bottom plate, via2 onto its bus)

Every row has a channel below it holding one met2 bus per net in that row (all channels as tall as
the fullest one, so the grid pitch is uniform). Buses run left to the spines; no wire passes over or
under another unit's plates: stubs stay inside their own unit's column, buses inside the channels.
Isolated met3 (top-stub pads, spines) keeps capm.2b's 1.2 um from every bottom plate.

Placement (`mim_unit_positions`): the units' capm centres lie on a uniform grid of pitch (px, py)
centred on the origin. The active grid (rows x cols) holds a pattern symmetric under a 180 degree
rotation about the origin, so every capacitor's centroid is exactly (0, 0); with an odd unit count a
capacitor takes the centre cell (rows and cols both odd), so at most one count may be odd, and with an
even total none may. With `dummies`, one ring of dummy units surrounds the active grid: row -1 and
row `rows`, column -1 and column `cols`.

Ports (subckt order): for each capacitor X: X_TOP (capm / met4 plate), X_BOT (met3 plate); then DUM
(both plates of every dummy) when dummies are drawn.
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from typing import Sequence

import klayout.db as db

from joltkit.devices import DEVICES, device_cell
from joltkit.layout import Box, bbox_of, new_layout, on_grid, pin, rect, region, snap, via_stack
from joltkit.pdk import sky130
from joltkit.primitives.base import Primitive, check_size, fmt

R = sky130.RULES
DEVICE = "cap_mim_m3_1"
NAMES = "ABCDEF"
DUMMY = "dummy"
SIZE_RANGE = (2.0, 30.0)  # Magic's cap_mim_m3_1 w / l limits (um)
MAX_UNITS = 256
# met3 bottom plate of Magic's unit beyond its capm (left, right, bottom, top), um; checked on every build
UNIT_MET3 = (0.2, 1.66, 0.2, 0.2)
# A stacked unit (mim_array(stacked=True)): a cap_mim_m3_2 on top of each cap_mim_m3_1, in parallel with it:
# capm2 on the met4 top plate, met5 over it tied to the met3 bottom plate through the unit's contact strip.
# The m3_1's top-plate contact (via3 on capm) keeps only a strip at capm's left edge, because capm2 may not
# lie over via3 (Magic's cap2m.8); the bottom-plate strip's met4 is widened to hold via4.
DEVICE2 = "sky130_fd_pr__cap_mim_m3_2"
STACK_CONTACT = 1.3       # um of capm, from its left edge, that keeps its via3 contact
STACK_VIA3_SPACE = 0.1    # via3 to capm2 (cap2m.8: 0.08)
STACK_ENC_M4 = 0.14       # met4 around capm2 (cap2m.3)
VIA4, VIA4_SPACE, VIA4_IN_CAPM2, VIA4_IN_M4, VIA4_IN_M5 = 0.8, 0.8, 0.2, 0.19, 0.31
STACK_MIN = 3.0           # um: the smallest unit side whose capm2 and met5 keep their widths (cap2m.1, m5.1)


@dataclass(frozen=True)
class MimUnit:
    """One grid cell: `row`, `col` (-1 / rows / cols for the dummy ring), `role` (capacitor name or
    'dummy') and the centre (x, y) of its capm in um."""

    row: int
    col: int
    role: str
    x: float
    y: float


def cap_names(n: int) -> list[str]:
    return list(NAMES[:n])


def _is_int(v) -> bool:
    return isinstance(v, int) and not isinstance(v, bool)


def _parity_ok(counts: Sequence[int], rows: int, cols: int) -> bool:
    odd = sum(c % 2 for c in counts)
    return odd == 0 if rows * cols % 2 == 0 else odd == 1


def _check(w: float, l: float, counts: Sequence[int], rows: int | None, dummies: bool) -> tuple[int, int]:
    for nm, v in (("w", w), ("l", l)):
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not SIZE_RANGE[0] <= v <= SIZE_RANGE[1]:
            raise ValueError(f"{nm}={v!r}: allowed {SIZE_RANGE[0]} .. {SIZE_RANGE[1]} um (cap_mim_m3_1)")
        check_size(nm, v, *SIZE_RANGE, sky130.DEVICE_GRID_UM, "cap_mim_m3_1")
    if isinstance(counts, (str, bytes)) or not isinstance(counts, Sequence) or not 1 <= len(counts) <= len(NAMES):
        raise ValueError(f"counts={counts!r}: give 1..{len(NAMES)} unit counts, one per capacitor")
    for c in counts:
        if not _is_int(c) or c < 1:
            raise ValueError(f"counts={list(counts)}: each count must be an integer >= 1 (got {c!r})")
    if not isinstance(dummies, bool):
        raise ValueError(f"dummies={dummies!r}: allowed True (a ring of dummy units) or False")
    total = sum(counts)
    if total > MAX_UNITS:
        raise ValueError(f"counts={list(counts)}: {total} units exceed the {MAX_UNITS} allowed")
    odd = [n for n, c in zip(cap_names(len(counts)), counts) if c % 2]
    if rows is None:
        options = [r for r in range(1, total + 1) if total % r == 0 and r <= total // r
                   and _parity_ok(counts, r, total // r)]
        if not options:
            raise ValueError(f"counts={list(counts)}: capacitors {', '.join(odd)} have odd unit counts; a "
                             f"point-symmetric (common-centroid) grid allows one odd count when the total is "
                             f"odd and none when it is even (e.g. double every count)")
        rows = min(options, key=lambda r: (abs(math.log(total / r / r)), -r))
    if not _is_int(rows) or rows < 1:
        raise ValueError(f"rows={rows!r}: allowed a positive integer dividing the unit total {total}")
    if total % rows:
        raise ValueError(f"rows={rows}: the unit total {total} (counts={list(counts)}) is not a multiple of it")
    cols = total // rows
    if not _parity_ok(counts, rows, cols):
        why = "an odd count needs an odd x odd grid, and only one count may be odd" if odd else \
            "an odd x odd grid needs exactly one odd count"
        raise ValueError(f"counts={list(counts)} in rows={rows} x cols={cols}: no common-centroid arrangement "
                         f"({why})")
    return rows, cols


def mim_pattern(counts: Sequence[int], rows: int, cols: int) -> list[list[str]]:
    """Active grid roles, row 0 at the bottom; symmetric under a 180 degree rotation."""
    names = cap_names(len(counts))
    if rows * cols != sum(counts) or not _parity_ok(counts, rows, cols):
        raise ValueError(f"counts={list(counts)} do not fill a common-centroid {rows} x {cols} grid")
    # one cell of each rotation pair (centre outwards); each takes the capacitor furthest behind its share,
    # less a penalty for every same-capacitor neighbour already placed, so capacitors interleave in both
    # directions; the partner cell gets the same capacitor
    reps = sorted(((r, c) for r in range(rows) for c in range(cols) if (r, c) < (rows - 1 - r, cols - 1 - c)),
                  key=lambda rc: ((2 * rc[0] - rows + 1) ** 2 + (2 * rc[1] - cols + 1) ** 2, rc))
    halves = [n // 2 for n in counts]
    h = len(reps)
    grid = [[""] * cols for _ in range(rows)]
    if rows * cols % 2:
        grid[rows // 2][cols // 2] = next(n for n, k in zip(names, counts) if k % 2)
    placed = [0] * len(counts)

    def same_neighbours(name: str, r: int, c: int) -> int:
        cells = ((r, c), (rows - 1 - r, cols - 1 - c))
        return sum(grid[y][x] == name for r0, c0 in cells for y, x in ((r0 - 1, c0), (r0 + 1, c0), (r0, c0 - 1),
                                                                         (r0, c0 + 1))
                   if 0 <= y < rows and 0 <= x < cols)

    for k, (r, c) in enumerate(reps):
        best = max((i for i in range(len(counts)) if placed[i] < halves[i]),
                   key=lambda i: ((k + 1) * halves[i] / h - placed[i] - 0.5 * same_neighbours(names[i], r, c), -i))
        placed[best] += 1
        grid[r][c] = grid[rows - 1 - r][cols - 1 - c] = names[best]
    return grid


def _via_pad() -> float:
    """Square pad (um) that holds a via2 and a via3 with their largest enclosures."""
    v2, v3 = sky130.CUTS["via2"], sky130.CUTS["via3"]
    return snap(max(v2.size + 2 * max(*v2.enc_below, *v2.enc_above),
                    v3.size + 2 * max(*v3.enc_below, *v3.enc_above)) + 0.02)


def _row_nets(roles: Sequence[str]) -> list[str]:
    """Buses a row needs, in a fixed order."""
    out = []
    for role in sorted(set(roles), key=lambda r: (r == DUMMY, r)):
        out += ["DUM"] if role == DUMMY else [f"{role}_TOP", f"{role}_BOT"]
    return out


def _layout_grid(counts: Sequence[int], rows: int, cols: int, dummies: bool) -> list[list[str]]:
    grid = mim_pattern(counts, rows, cols)
    if not dummies:
        return grid
    full = [[DUMMY] * (cols + 2)]
    for row in grid:
        full.append([DUMMY] + row + [DUMMY])
    return full + [[DUMMY] * (cols + 2)]


def _pitches(w: float, l: float, nbus: int) -> tuple[float, float, float]:
    """(px, py, channel) um: unit pitch in x and y, and the channel height between capm edges."""
    left, right, bot, top = UNIT_MET3
    pad = _via_pad()
    gap_x = R["capm.bottom_space"]  # met3 to met3 between neighbouring units
    clear = R["capm.bottom_space"] + R["capm.enc_met3"]  # isolated met3 pad to capm
    bus_pitch = pad + R["met2.space"]
    channel = 2 * clear + pad + (nbus - 1) * bus_pitch
    px = math.ceil((w + left + right + gap_x) / 0.01 - 1e-6) * 0.01
    py = math.ceil((l + channel) / 0.01 - 1e-6) * 0.01
    return round(px, 4), round(py, 4), round(py - l, 4)


def mim_unit_positions(w: float = 5.0, l: float = 5.0, counts: Sequence[int] = (2, 2), rows: int | None = None,
                       dummies: bool = True) -> list[MimUnit]:
    """Every unit (active and dummy) with its role and capm centre (um); pure (no tools)."""
    rows, cols = _check(w, l, counts, rows, dummies)
    grid = _layout_grid(counts, rows, cols, dummies)
    nbus = max(len(_row_nets(row)) for row in grid)
    px, py, _ = _pitches(w, l, nbus)
    off = 1 if dummies else 0
    nr, nc = len(grid), len(grid[0])
    out = []
    for i, row in enumerate(grid):
        for j, role in enumerate(row):
            out.append(MimUnit(i - off, j - off, role, round((j - (nc - 1) / 2) * px, 4),
                               round((i - (nr - 1) / 2) * py, 4)))
    return out


def mim_array_name(w: float, l: float, counts: Sequence[int], rows: int, dummies: bool, stacked: bool = False) -> str:
    return (f"jk_mim_w{fmt(w)}_l{fmt(l)}_c{'-'.join(str(c) for c in counts)}_r{rows}_d{int(dummies)}"
            + ("_s" if stacked else ""))


def _stack_unit(ly: db.Layout, unit: db.Cell) -> tuple[db.Cell, float, float]:
    """A copy of Magic's cap_mim_m3_1 unit with a cap_mim_m3_2 on top (module constants); returns the cell and
    the capm2 width and height (um), the m3_2 device's W and L."""
    d = sky130.DBU_UM
    cell = ly.create_cell(unit.name + "_stacked")
    cell.copy_tree(unit)
    capm = bbox_of(cell, ["capm"])
    m4 = [Box(*(round(v * d, 4) for v in (p.bbox().left, p.bbox().bottom, p.bbox().right, p.bbox().top)))
          for p in region(cell, "met4").merged().each()]
    plate = next(b for b in m4 if b.x1 < capm.cx < b.x2 and b.y1 < capm.cy < b.y2)
    strip = next(b for b in m4 if b.x1 > capm.x2)
    via3 = ly.layer(*sky130.LAYERS["via3"])
    kept = -math.inf
    for sh in list(cell.shapes(via3).each()):
        bx = sh.bbox()
        x1, x2 = bx.left * d, bx.right * d
        if x1 >= capm.x2:            # the bottom-plate strip's contact
            continue
        if x2 <= capm.x1 + STACK_CONTACT + 1e-9:
            kept = max(kept, x2)
        else:
            cell.shapes(via3).erase(sh)
    c2 = Box(snap(max(kept + STACK_VIA3_SPACE, plate.x1 + STACK_ENC_M4)), snap(plate.y1 + STACK_ENC_M4),
             snap(plate.x2 - STACK_ENC_M4), snap(plate.y2 - STACK_ENC_M4))
    lay = lambda name: ly.layer(*sky130.LAYERS[name])
    ins = lambda name, b: cell.shapes(lay(name)).insert(db.Box(round(b.x1 / d), round(b.y1 / d), round(b.x2 / d),
                                                                 round(b.y2 / d)))
    ins("capm2", c2)
    pitch = VIA4 + VIA4_SPACE
    nx = int((c2.x2 - c2.x1 - 2 * VIA4_IN_CAPM2 - VIA4) // pitch) + 1
    ny = int((c2.y2 - c2.y1 - 2 * VIA4_IN_CAPM2 - VIA4) // pitch) + 1
    x0 = snap(c2.cx - ((nx - 1) * pitch + VIA4) / 2)
    y0 = snap(c2.cy - ((ny - 1) * pitch + VIA4) / 2)
    cuts = [Box(snap(x0 + i * pitch), snap(y0 + j * pitch), snap(x0 + i * pitch + VIA4), snap(y0 + j * pitch + VIA4))
            for i in range(nx) for j in range(ny)]
    # the strip: met4 wide enough for via4, a column of via4 up to met5
    sw = Box(strip.x1, strip.y1, snap(strip.x1 + VIA4 + 2 * VIA4_IN_M4), strip.y2)
    ins("met4", sw)
    sx = snap(sw.x1 + VIA4_IN_M4)
    ns = int((sw.y2 - sw.y1 - 2 * VIA4_IN_M4 - VIA4) // pitch) + 1
    sy0 = snap(sw.cy - ((ns - 1) * pitch + VIA4) / 2)
    cuts += [Box(sx, snap(sy0 + j * pitch), snap(sx + VIA4), snap(sy0 + j * pitch + VIA4)) for j in range(ns)]
    for b in cuts:
        ins("via4", b)
    m5 = Box(snap(min(b.x1 for b in cuts) - VIA4_IN_M5), snap(min(b.y1 for b in cuts) - VIA4_IN_M5),
             snap(max(b.x2 for b in cuts) + VIA4_IN_M5), snap(max(b.y2 for b in cuts) + VIA4_IN_M5))
    ins("met5", m5)
    return cell, round(c2.x2 - c2.x1, 4), round(c2.y2 - c2.y1, 4)


def mim_array(w: float = 5.0, l: float = 5.0, counts: Sequence[int] = (2, 2), rows: int | None = None,
              dummies: bool = True, stacked: bool = False) -> Primitive:
    """Capacitors A, B, C, ... of counts[i] parallel cap_mim_m3_1 units (w x l um each) in a common-centroid
    grid of `rows` active rows (None: the most nearly square grid that allows one), with a ring of dummy
    units (plates tied to pin DUM) when `dummies`. Ratios: counts (2, 2) is 1:1, (2, 4) 1:2, (2, 8) 1:4,
    (1, 2) 1:2 in a 1 x 3 row, (1, 4) 1:4 in a 1 x 5 row. `stacked`: each unit also carries a
    cap_mim_m3_2 in parallel (DEVICE2, about 0.92 of the unit's capacitance on the same met3 bottom plate;
    the constants above). See the module docstring for the sketch and pins.
    """
    rows, cols = _check(w, l, counts, rows, dummies)
    if not isinstance(stacked, bool):
        raise ValueError(f"stacked={stacked!r}: allowed True (cap_mim_m3_2 on every unit) or False")
    if stacked and min(w, l) < STACK_MIN:
        raise ValueError(f"stacked=True with w={w!r}, l={l!r}: a stacked unit needs w and l >= {STACK_MIN} um "
                         f"(capm2 and met5 widths)")
    counts = list(counts)
    name = mim_array_name(w, l, counts, rows, dummies, stacked)
    ly = new_layout()
    cell = ly.create_cell(name)
    unit = device_cell(ly, DEVICE, {"w": float(w), "l": float(l)})
    capm = bbox_of(unit, ["capm"])
    met3 = bbox_of(unit, ["met3"])
    got = (round(capm.x1 - met3.x1, 4), round(met3.x2 - capm.x2, 4), round(capm.y1 - met3.y1, 4),
           round(met3.y2 - capm.y2, 4))
    if got != UNIT_MET3:
        raise RuntimeError(f"{DEVICE}: Magic's bottom plate extends {got} um beyond capm, expected {UNIT_MET3}")
    d = sky130.DBU_UM
    m4 = [Box(*(round(v * d, 4) for v in (p.bbox().left, p.bbox().bottom, p.bbox().right, p.bbox().top)))
          for p in region(unit, "met4").merged().each()]
    top_plate = next(b for b in m4 if b.x1 < capm.cx < b.x2 and b.y1 < capm.cy < b.y2)
    w2 = l2 = None
    if stacked:
        unit, w2, l2 = _stack_unit(ly, unit)
    grid = _layout_grid(counts, rows, cols, dummies)
    units = mim_unit_positions(w, l, counts, rows, dummies)
    nbus = max(len(_row_nets(row)) for row in grid)
    px, py, channel = _pitches(w, l, nbus)
    pad = _via_pad()
    hp = pad / 2
    pad3 = max(pad, math.ceil(R["met3.area"] / pad / 0.01 - 1e-6) * 0.01 + 0.01)  # met3 pad length
    clear = R["capm.bottom_space"] + R["capm.enc_met3"]
    bus_pitch = pad + R["met2.space"]
    names = cap_names(len(counts))
    pins = [f"{n}_{k}" for n in names for k in ("TOP", "BOT")] + (["DUM"] if dummies else [])
    all_nets = pins
    # spines: left of the array, one per net, isolated met3 kept `clear` from the first column's capm
    x_left_capm = min(u.x for u in units) - w / 2
    spine_x = {net: snap(x_left_capm - clear - pad - (len(all_nets) - 1 - i) * (pad + R["met3.space"]))
               for i, net in enumerate(all_nets)}
    bus_top: dict[str, float] = {}
    y_lo, y_hi = math.inf, -math.inf
    nr = len(grid)
    for i in range(nr):
        row_units = [u for u in units if round(u.y, 4) == round((i - (nr - 1) / 2) * py, 4)]
        yc = row_units[0].y
        nets = _row_nets([u.role for u in row_units])
        # bus k of this row: below the row's capm, the first `clear` + pad/2 under it
        bus_y = {net: snap(yc - l / 2 - clear - hp - k * bus_pitch) for k, net in enumerate(nets)}
        reach: dict[str, float] = {}
        for u in row_units:
            dx, dy = snap(u.x - capm.cx), snap(u.y - capm.cy)
            cell.insert(db.CellInstArray(unit.cell_index(), db.Trans(round(dx / d), round(dy / d))))
            top_net, bot_net = ("DUM", "DUM") if u.role == DUMMY else (f"{u.role}_TOP", f"{u.role}_BOT")
            # top-plate stub: met4 from the top plate's left edge down to its bus, then met4 -> met2
            xt = snap(top_plate.x1 + dx)
            yt = bus_y[top_net]
            rect(cell, "met4", Box(xt, yt - hp, xt + pad, snap(top_plate.y1 + dy) + pad))
            via_stack(cell, "met2", "met4", Box(xt, yt - hp, xt + pad, yt + hp))
            rect(cell, "met3", Box(xt, yt - hp, xt + pad3, yt + hp))  # isolated pad: met3 area (m3.6)
            # bottom-plate stub: met3 under the contact strip (right edge) down to its bus, then met3 -> met2
            xb = snap(met3.x2 + dx - pad)
            yb = bus_y[bot_net]
            rect(cell, "met3", Box(xb, yb - hp, xb + pad, snap(met3.y1 + dy) + pad))
            via_stack(cell, "met2", "met3", Box(xb, yb - hp, xb + pad, yb + hp))
            for net, x in ((top_net, xt + pad), (bot_net, xb + pad)):
                reach[net] = max(reach.get(net, -math.inf), x)
        for net, y in bus_y.items():
            xs = spine_x[net]
            rect(cell, "met2", Box(xs, y - hp, reach[net], y + hp))
            via_stack(cell, "met2", "met3", Box(xs, y - hp, xs + pad, y + hp))
            bus_top[net] = max(bus_top.get(net, -math.inf), y + hp)
            y_lo, y_hi = min(y_lo, y - hp), max(y_hi, y + hp)
    # spines and pins: each spine from below the lowest bus of all to its own highest bus
    pin_y1 = snap(y_lo - R["met3.space"] - pad)
    for net in all_nets:
        xs = spine_x[net]
        top_y = bus_top[net]
        rect(cell, "met3", Box(xs, pin_y1, xs + pad, top_y))
        pin(cell, "met3", Box(xs, pin_y1, xs + pad, pin_y1 + pad), net)
    cell.flatten(True)
    model = DEVICES[DEVICE].gencell
    wv, lv = fmt(w).replace("p", "."), fmt(l).replace("p", ".")
    lines = []
    for u in units:
        top_net, bot_net = ("DUM", "DUM") if u.role == DUMMY else (f"{u.role}_TOP", f"{u.role}_BOT")
        tag = f"D_{u.row + 1}_{u.col + 1}" if u.role == DUMMY else f"C{u.role}_{u.row}_{u.col}"
        lines.append(f"X{tag} {top_net} {bot_net} {model} W={wv} L={lv} m=1")
        if stacked:  # the m3_2's top plate (met5) is tied to the bottom plate: c0 on BOT, c1 (met4) on TOP
            lines.append(f"X{tag}_S {bot_net} {top_net} {DEVICE2} W={w2:g} L={l2:g} m=1")
    return Primitive(name, ly, cell, pins, lines, dict(w=w, l=l, counts=counts, rows=rows, dummies=dummies,
                                                       stacked=stacked, plate2=(w2, l2) if stacked else None))
