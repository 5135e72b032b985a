"""Matched arrays of single-finger 5 V MOS units: the engine under current mirrors and differential pairs.

Units are placed on a grid of `rows` x `cols`, each group's units on positions that pair up under a 180°
rotation about the array centre, so every group's centroid is the centre (common centroid). Each row gets
`n_dummy` dummy units at both ends (all terminals on the source net). Sources and drains are gathered on
horizontal met2 tracks that run across the row over the S/D stripes (a via where a stripe belongs to the
track's net); gates either share one met1 bar over the top gate contacts ("common") or, for two gate nets,
go up from the top contacts (first net) and down from the bottom contacts (second net) to a met2 track
above / below the row ("split"). Every track ends on a vertical met3 bus, one per net, left of the guard
ring; the buses join the rows and carry the pins at their top ends::

      buses (met3)   ring      row (dummies D at both ends)
      |  |  |  |   +---------------------------------------+
      |  |  |  |===|== gate track (split: first gate net) =|
      |  |  |  |   |  D  u  u  u  u  u  u  D               |   u: unit, w x l, nf = 1
      |  |  |  |===|== drain tracks, then the source track |   track pitch 0.5 um (met2)
      |  |  |  |===|== gate track (split: second gate net) |
      |  |  |  |   +---------------------------------------+
      <-0.7 um->

Pure placement (`centroid_pattern`, `unit_positions`) is separate from drawing so it can be tested alone.
"""
from __future__ import annotations

from dataclasses import dataclass
from typing import Literal

import klayout.db as db

from joltkit.devices import DEVICES, device_cell
from joltkit.layout import Box, bbox_of, region, rect, pin, snap, via_stack, new_layout
from joltkit.pdk import sky130
from joltkit.primitives.base import Primitive, check_size, fmt
from joltkit.primitives.guard_ring import draw_guard_ring, ring_box_around

R = sky130.RULES
DUMMY = "dummy"
MosType = Literal["nfet", "pfet"]
_DEVICE = {"nfet": "nfet_g5v0d10v5", "pfet": "pfet_g5v0d10v5"}


def centroid_pattern(counts: dict[str, int], rows: int) -> list[list[str]]:
    """Assign group names to a rows x cols grid so that every group's centroid is the grid centre.

    Positions pair up under 180° rotation; each group takes whole pairs (a pair's midpoint is the centre),
    nearest the centre first and interleaved in proportion to the groups' sizes. A group with an odd count
    needs the centre position itself, which exists only when rows x cols is odd, and only one group can
    have it. Raises ValueError for counts that have no such arrangement.
    """
    if isinstance(rows, bool) or not isinstance(rows, int) or rows < 1:
        raise ValueError(f"rows={rows!r} must be an integer >= 1")
    for g, n in counts.items():
        if isinstance(n, bool) or not isinstance(n, int) or n < 1:
            raise ValueError(f"unit count of {g}={n!r} must be an integer >= 1")
    total = sum(counts.values())
    if total % rows:
        raise ValueError(f"{total} units do not fill {rows} rows evenly; allowed rows divide {total}")
    cols = total // rows
    odd = [g for g, n in counts.items() if n % 2]
    has_centre = (rows * cols) % 2 == 1
    if len(odd) > (1 if has_centre else 0):
        raise ValueError(
            f"counts {counts} have no common-centroid arrangement in {rows} row(s): groups {odd} have odd "
            f"counts; allowed: all counts even{', or exactly one odd' if has_centre else ''} "
            f"(scale the units per ratio step, or change rows)")
    grid = [["" for _ in range(cols)] for _ in range(rows)]
    cy, cx = (rows - 1) / 2, (cols - 1) / 2
    pairs = []
    for r in range(rows):
        for c in range(cols):
            m = (rows - 1 - r, cols - 1 - c)
            if (r, c) < m:
                pairs.append(((r, c), m))
    pairs.sort(key=lambda p: ((p[0][0] - cy) ** 2 + (p[0][1] - cx) ** 2, p[0]))
    if has_centre:
        grid[rows // 2][cols // 2] = odd[0]
    need = {g: n // 2 for g, n in counts.items()}
    full = dict(need)
    for a, b in pairs:
        # the group furthest behind its share so far takes the next pair (interleaves the groups)
        g = max((g for g in need if need[g] > 0), key=lambda g: (need[g] / full[g], -list(counts).index(g)))
        need[g] -= 1
        grid[a[0]][a[1]] = grid[b[0]][b[1]] = g
    return grid


def with_dummies(grid: list[list[str]], n_dummy: int) -> list[list[str]]:
    """Each row with `n_dummy` dummy units added at both ends."""
    if isinstance(n_dummy, bool) or not isinstance(n_dummy, int) or n_dummy < 0:
        raise ValueError(f"n_dummy={n_dummy!r} must be an integer >= 0 (dummies at each end of each row)")
    return [[DUMMY] * n_dummy + row + [DUMMY] * n_dummy for row in grid]


def centroid(grid: list[list[str]], group: str, pitch_x: float = 1.0, pitch_y: float = 1.0) -> tuple[float, float]:
    pts = [(c * pitch_x, r * pitch_y) for r, row in enumerate(grid) for c, g in enumerate(row) if g == group]
    if not pts:
        raise ValueError(f"group {group!r} not in the grid")
    return sum(p[0] for p in pts) / len(pts), sum(p[1] for p in pts) / len(pts)


@dataclass(frozen=True)
class Nets:
    """How a group's unit connects: drain net and gate net (source is always `source`)."""

    drain: dict[str, str]
    gate: dict[str, str]
    source: str = "S"
    body: str = "B"


@dataclass
class _Unit:
    row: int
    col: int
    group: str
    dx: float  # placement offset of the device cell
    dy: float
    stripes: list[Box]  # S/D met1 stripes in place, left to right (left = source)
    pad_top: Box
    pad_bot: Box


def _check_size(mos: str, w: float, l: float) -> str:
    if mos not in _DEVICE:
        raise ValueError(f"mos={mos!r}: allowed 'nfet' or 'pfet'")
    device = _DEVICE[mos]
    kind = DEVICES[device]
    for key, v in (("w", w), ("l", l)):
        lo, hi = kind.numeric[key]
        check_size(key, v, lo, hi, sky130.DEVICE_GRID_UM)
    return device


def _boxes(cell: db.Cell, layer: str) -> list[Box]:
    d = sky130.DBU_UM
    return [Box(round(p.bbox().left * d, 4), round(p.bbox().bottom * d, 4), round(p.bbox().right * d, 4),
                round(p.bbox().top * d, 4)) for p in region(cell, layer).merged().each()]


def _shift(b: Box, dx: float, dy: float) -> Box:
    return Box(round(b.x1 + dx, 4), round(b.y1 + dy, 4), round(b.x2 + dx, 4), round(b.y2 + dy, 4))


def draw_mos_array(name: str, mos: MosType, w: float, l: float, grid: list[list[str]], nets: Nets,
                   gate_mode: Literal["common", "split"], pins: list[str]) -> Primitive:
    """Draw `grid` (group names per row, DUMMY for dummies) of single-finger units, route it, ring it."""
    device = _check_size(mos, w, l)
    groups = sorted({g for row in grid for g in row if g != DUMMY})
    drains = list(dict.fromkeys(nets.drain[g] for g in groups))
    gates = list(dict.fromkeys(nets.gate[g] for g in groups))
    if gate_mode == "common":
        if len(gates) != 1 or gates[0] not in drains:
            raise ValueError("common gate mode needs one gate net that is also a drain net (diode-connected)")
        tracks = [gates[0]] + [d for d in drains if d != gates[0]] + [nets.source]
    elif gate_mode == "split":
        if len(gates) != 2:
            raise ValueError("split gate mode needs exactly two gate nets")
        tracks = drains + [nets.source]
    else:
        raise ValueError(f"gate_mode={gate_mode!r}: allowed 'common' or 'split'")
    tp, tw = R["mos_array.track_pitch"], R["mos_array.track_width"]
    # every S/D track sits on the stripes: W must hold len(tracks) tracks
    w_min = snap(tw + (len(tracks) - 1) * tp)
    if w < w_min:
        raise ValueError(f"w={w} um too narrow for {len(tracks)} source/drain tracks; allowed w >= {w_min} um")

    ly = new_layout()
    top = ly.create_cell(name)
    unit = device_cell(ly, device, {"w": w, "l": l, "nf": 1, "guard": 0})
    diff = bbox_of(unit, ["diff"])
    m1 = _boxes(unit, "met1")
    stripes0 = sorted((b for b in m1 if b.y1 < diff.y2 and b.y2 > diff.y1), key=lambda b: b.x1)
    pad_t0 = next(b for b in m1 if b.y1 >= diff.y2)
    pad_b0 = next(b for b in m1 if b.y2 <= diff.y1)
    core = bbox_of(unit, ["poly", "li1", "met1", "licon", "diff"])
    pitch_x = snap(diff.w + R["mos_array.diff_gap"])
    # rows: device core, plus a gate-track channel above and below in split mode
    chan = snap(tw + 2 * R["met2.space"] + R["mos_array.gate_track_gap"]) if gate_mode == "split" else 0.0
    pitch_y = snap(core.h + 2 * chan + R["mos_array.diff_gap"])

    units: list[_Unit] = []
    for r, row in enumerate(grid):
        for c, g in enumerate(row):
            dx, dy = snap(c * pitch_x - diff.x1), snap(r * pitch_y - core.y1 + chan)
            top.insert(db.CellInstArray(unit.cell_index(), db.Trans(db.Vector(round(dx / sky130.DBU_UM),
                                                                             round(dy / sky130.DBU_UM)))))
            units.append(_Unit(r, c, g, dx, dy, [_shift(s, dx, dy) for s in stripes0], _shift(pad_t0, dx, dy),
                               _shift(pad_b0, dx, dy)))

    via = sky130.CUTS["via"]
    vpad = snap(via.size + 2 * max(via.enc_below[1], via.enc_above[1]))
    track_y: dict[tuple[int, str], float] = {}  # (row, net) -> track centre y
    for r in range(len(grid)):
        ru = [u for u in units if u.row == r]
        s_top = min(u.stripes[0].y2 for u in ru)
        for k, net in enumerate(tracks):
            track_y[(r, net)] = snap(s_top - tw / 2 - k * tp)
        if gate_mode == "split":
            track_y[(r, gates[0])] = snap(max(u.pad_top.y2 for u in ru) + R["met2.space"] + tw / 2 + R["mos_array.gate_track_gap"])
            track_y[(r, gates[1])] = snap(min(u.pad_bot.y1 for u in ru) - R["met2.space"] - tw / 2 - R["mos_array.gate_track_gap"])

    stats: dict[str, dict[str, float]] = {}  # per net: met2 wire length (um) and via1 count

    def via_on(x: float, y: float, net: str) -> None:
        x1, y1 = snap(x - vpad / 2), snap(y - vpad / 2)
        via_stack(top, "met1", "met2", Box(x1, y1, x1 + vpad, y1 + vpad))
        stats.setdefault(net, {"met2_um": 0.0, "vias": 0})["vias"] += 1

    def wire(box: Box, net: str) -> None:
        rect(top, "met2", box)
        stats.setdefault(net, {"met2_um": 0.0, "vias": 0})["met2_um"] += round(max(box.w, box.h), 4)

    for u in units:
        r = u.row
        s_net = nets.source
        d_net = s_net if u.group == DUMMY else nets.drain[u.group]
        via_on(u.stripes[0].cx, track_y[(r, s_net)], s_net)
        via_on(u.stripes[1].cx, track_y[(r, d_net)], d_net)
        if u.group == DUMMY:
            # gate to the source stripe: the stripe runs up to the top gate contact, which reaches left to it
            st, pt = u.stripes[0], u.pad_top
            rect(top, "met1", Box(st.x1, st.y1, st.x2, pt.y2))  # the stripe itself, run up to the contact
            rect(top, "met1", Box(st.x1, pt.y1, pt.x2, pt.y2))
        elif gate_mode == "split":
            g = nets.gate[u.group]
            pad, up = (u.pad_top, True) if g == gates[0] else (u.pad_bot, False)
            vy = snap(pad.y1 + vpad / 2) if up else snap(pad.y2 - vpad / 2)
            via_on(pad.cx, vy, g)
            ty = track_y[(r, g)]
            x1 = snap(pad.cx - tw / 2)
            wire(Box(x1, min(vy, ty), x1 + tw, max(vy, ty)), g)
    if gate_mode == "common":
        gnet = gates[0]
        for r in range(len(grid)):
            act = [u for u in units if u.row == r and u.group != DUMMY]
            bar = Box(min(u.pad_top.x1 for u in act), min(u.pad_top.y1 for u in act),
                      max(u.pad_top.x2 for u in act), max(u.pad_top.y2 for u in act))
            rect(top, "met1", bar)
            # diode connection: gate bar down to the gate net's drain track (the top track)
            ref = next(u for u in act if nets.drain[u.group] == gnet)
            vy = snap(bar.y1 + vpad / 2)
            via_on(ref.pad_top.cx, vy, gnet)
            x1 = snap(ref.pad_top.cx - tw / 2)
            wire(Box(x1, track_y[(r, gnet)], x1 + tw, vy), gnet)

    # implants (and the nfet's hvntm) as one block over all units: no slivers between neighbours
    for layer in (("nsdm", "hvntm") if mos == "nfet" else ("psdm",)):
        rect(top, layer, bbox_of(top, [layer]))

    # guard ring around all units
    kind = "p" if mos == "nfet" else "n"
    inner = ring_box_around(top)
    outer = draw_guard_ring(top, kind, inner)

    # tracks and buses: one met3 bus per net, left of the ring, joining that net's tracks in every row
    bus_nets = list(dict.fromkeys([*tracks, *(gates if gate_mode == "split" else [])]))
    bw = R["mos_array.bus_width"]
    x_right = max(u.stripes[-1].x2 for u in units)
    y_top = snap(max(y for y in track_y.values()) + R["mos_array.bus_overhang"])
    y_top = max(y_top, snap(outer.y2 + R["mos_array.bus_overhang"] / 2))
    # every track starts at the outermost bus, so matched nets get equal wire length whatever their bus
    x_left = snap(outer.x1 - R["mos_array.bus_clear"] - (len(bus_nets) - 1) * R["mos_array.bus_pitch"] - bw / 2)
    for k, net in enumerate(bus_nets):
        bx = snap(outer.x1 - R["mos_array.bus_clear"] - k * R["mos_array.bus_pitch"])
        ys = [y for (r, n), y in track_y.items() if n == net]
        for y in ys:
            wire(Box(x_left, snap(y - tw / 2), x_right, snap(y - tw / 2) + tw), net)
            via_stack(top, "met2", "met3", Box(snap(bx - bw / 2), snap(y - bw / 2), snap(bx - bw / 2) + bw,
                                               snap(y - bw / 2) + bw))
        rect(top, "met3", Box(snap(bx - bw / 2), snap(min(ys) - bw / 2), snap(bx - bw / 2) + bw, y_top))
        pin(top, "met3", Box(snap(bx - bw / 2), y_top - R["pin.length"], snap(bx - bw / 2) + bw, y_top), net)
    dm = snap((R["tap.ring_width"] - R["ring.met1_width"]) / 2)
    pin(top, "met1", Box(outer.x2 - R["tap.ring_width"] + dm, snap(inner.cy) - R["pin.length"] / 2,
                         outer.x2 - dm, snap(inner.cy) + R["pin.length"] / 2), nets.body)
    top.flatten(True)

    model = DEVICES[device].gencell
    lines = []
    for g in groups:
        n = sum(row.count(g) for row in grid)
        lines.append(f"XM{g} {nets.drain[g]} {nets.gate[g]} {nets.source} {nets.body} {model} "
                     f"L={l:g} W={w:g} nf=1 m={n}")
    nd = sum(row.count(DUMMY) for row in grid)
    if nd:
        s = nets.source
        lines.append(f"XMDUMMY {s} {s} {s} {nets.body} {model} L={l:g} W={w:g} nf=1 m={nd}")
    # where each unit's gate landed (from the drawn cell: poly over diffusion), for centroid checks
    gates_drawn = [p.bbox().center() for p in (region(top, "poly") & region(top, "diff")).merged().each()]
    d = sky130.DBU_UM
    placed = []
    for u in units:
        cx, cy = u.stripes[0].x2 / 2 + u.stripes[1].x1 / 2, u.stripes[0].cy
        near = min(gates_drawn, key=lambda q: (q.x * d - cx) ** 2 + (q.y * d - cy) ** 2)
        placed.append((u.group, u.row, u.col, round(near.x * d, 4), round(near.y * d, 4)))
    return Primitive(name, ly, top, pins, lines, {"unit_gates": placed, "routing": stats})


def array_name(prefix: str, mos: str, w: float, l: float, counts: dict[str, int], rows: int, n_dummy: int) -> str:
    ratio = "_".join(str(n) for n in counts.values())
    return f"jk_{prefix}_{mos}_w{fmt(w)}_l{fmt(l)}_r{ratio}_rows{rows}_d{n_dummy}"
