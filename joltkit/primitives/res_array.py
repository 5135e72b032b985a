"""Unit-resistor arrays of res_xhigh_po: several resistors built from one unit, interleaved in one row so
their ratios match, with dummies at both ends and a P+ guard ring.

Every resistor is `parallel` strings in parallel between its ends, each string `series[i]` units in
series, so R_i = series[i] / parallel * R_unit (R_unit: one res_xhigh_po of width `width`, body length `length`).
Resistors are named A, B, C, ... in the order given.

Geometry (one row of units, all drawn by Magic's res_xhigh_po generator; units are poly stripes standing
upright, their contact heads at both ends)::

       <------------ n_slots * pitch  (pitch = width + 0.48, poly.9) ------------->
    +-- ring (B, P+ tap, met1) -----------------------------------------------------+
    |  top channel: met2 tracks (one per node), 0.46 um pitch; dummy stubs -> ring   |
    |   |D|  |B|  |A|  |B|  |B|  |A|  |B|  |D|      <- top heads (met1 pads)        |
    |   | |  | |  | |  | |  | |  | |  | |  | |                                      |
    |   | |  | |  | |  | |  | |  | |  | |  | |      <- unit bodies, `length` um      |
    |   |D|  |B|  |A|  |B|  |B|  |A|  |B|  |D|      <- bottom heads                  |
    |  bottom channel: met2 tracks; P pins; dummy stubs -> ring                      |
    +-------------------------------------------------------------------------------+
    pins A_P, A_N, ... : met2 tracks run out through the left side of the ring, 0.5 um past it

Placement (`res_unit_positions`): slot k of n at x = (k - (n-1)/2) * pitch, y = 0 (the centre of every
unit's poly body), so the array is centred on the origin. The first and last `dummies` slots are dummies;
the active slots between them hold a pattern that is mirror-symmetric about x = 0 (each resistor's
centroid is exactly the array centre). A resistor with an odd unit count takes the centre slot, so at most
one resistor may have an odd count. Each resistor's units are taken left to right: string b is its units
[b*series, (b+1)*series), unit k of a string lies between nodes k and k+1. Units alternate orientation
along a string (k even: node k at the bottom, k odd: node k at the top), so each string zig-zags between
the two channels. Strings meet only at the ends and at taps (a tap ties node k of every string).

Ports (subckt order): for each resistor X: X_P (node 0: one end of every string), X_N (node series[X]: the other end),
then X_T<k> for each tap asked (node k of every string, k units from X_P); last B, the ring = the substrate, which
is also every unit's body terminal. Dummies have both ends tied to B in met1 (they appear in the reference
netlist as `XD<i> B B B ...`).
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from typing import Mapping, Sequence

import klayout.db as db

from joltkit.devices import DEVICES, device_cell
from joltkit.layout import Box, bbox_of, new_layout, on_grid, pin, rect, region, snap, via_stack
from joltkit.pdk import sky130
from joltkit.primitives.base import Primitive, check_size, fmt
from joltkit.primitives.guard_ring import draw_guard_ring

R = sky130.RULES
WIDTHS = {0.35: "res_xhigh_po_0p35", 0.69: "res_xhigh_po_0p69", 1.41: "res_xhigh_po_1p41"}
NAMES = "ABCDEF"  # resistor names (the ring's pin is B; resistor B's pins are B_P, B_N, ...)
DUMMY = "dummy"
MAX_SLOTS = 128
LENGTH_RANGE = (1.0, 100.0)  # below 1 um Magic flags its own unit (uhrpoly width, P+ poly.1a)


@dataclass(frozen=True)
class ResUnit:
    """One slot of the row: `role` is a resistor name or 'dummy'; (x, y) the centre of its poly body (um);
    for a resistor unit, `branch` (its string) and `segment` (its place along the string, 0 at X_P)."""

    slot: int
    role: str
    x: float
    y: float
    segment: int = -1
    branch: int = -1


def res_names(n: int) -> list[str]:
    return list(NAMES[:n])


def _is_int(v) -> bool:
    return isinstance(v, int) and not isinstance(v, bool)


def _check(width: float, length: float, series: Sequence[int], parallel: int, dummies: int,
           taps: Mapping[str, Sequence[int]] | None) -> tuple[list[int], dict[str, list[int]]]:
    if isinstance(width, bool) or width not in WIDTHS:
        raise ValueError(f"width={width!r}: allowed {', '.join(str(w) for w in WIDTHS)} um (res_xhigh_po)")
    if isinstance(length, bool) or not isinstance(length, (int, float)) or \
            not LENGTH_RANGE[0] <= length <= LENGTH_RANGE[1]:
        raise ValueError(f"length={length!r}: allowed {LENGTH_RANGE[0]} .. {LENGTH_RANGE[1]} um")
    check_size("length", length, *LENGTH_RANGE, sky130.DEVICE_GRID_UM, "res_xhigh_po")
    if isinstance(series, (str, bytes)) or not isinstance(series, Sequence) or not 1 <= len(series) <= len(NAMES):
        raise ValueError(f"series={series!r}: give 1..{len(NAMES)} unit counts (units in series per string), "
                         f"one per resistor")
    for s in series:
        if not _is_int(s) or s < 1:
            raise ValueError(f"series={list(series)}: each count must be an integer >= 1 (got {s!r})")
    if not _is_int(parallel) or not 1 <= parallel <= 16:
        raise ValueError(f"parallel={parallel!r}: allowed an integer 1..16")
    if not _is_int(dummies) or not 0 <= dummies <= 8:
        raise ValueError(f"dummies={dummies!r}: allowed an integer 0..8 (dummies at each end)")
    counts = [s * parallel for s in series]
    odd = [n for n, c in zip(res_names(len(series)), counts) if c % 2]
    if len(odd) > 1:
        raise ValueError(f"series={list(series)} with parallel={parallel}: resistors {', '.join(odd)} all have an "
                         f"odd unit count; a one-row common-centroid pattern allows at most one odd count "
                         f"(make the counts even or use parallel=2)")
    slots = sum(counts) + 2 * dummies
    if slots > MAX_SLOTS:
        raise ValueError(f"{slots} units (series={list(series)}, parallel={parallel}, dummies={dummies}) "
                         f"exceed the {MAX_SLOTS} allowed in one row")
    names = res_names(len(series))
    tap_map: dict[str, list[int]] = {}
    for name, ks in (taps or {}).items():
        if name not in names:
            raise ValueError(f"taps: unknown resistor {name!r}; resistors here: {', '.join(names)}")
        s = series[names.index(name)]
        ks = [ks] if _is_int(ks) else list(ks)
        for k in ks:
            if not _is_int(k) or not 1 <= k <= s - 1:
                raise ValueError(f"taps: {name} node {k!r} out of range; allowed 1..{s - 1} "
                                 f"(between the {s} units of each string)")
        if len(set(ks)) != len(ks):
            raise ValueError(f"taps: {name} lists node(s) twice: {ks}")
        tap_map[name] = sorted(ks)
    return counts, tap_map


def res_pattern(counts: Sequence[int], dummies: int = 1) -> list[str]:
    """Slot roles left to right: dummies, a mirror-symmetric interleave of the resistors, dummies.

    counts[i] units of resistor NAMES[i]; at most one odd count (it takes the centre slot).
    """
    names = res_names(len(counts))
    odd = [n for n, c in zip(names, counts) if c % 2]
    if len(odd) > 1:
        raise ValueError(f"counts {list(counts)}: resistors {', '.join(odd)} have odd unit counts; at most one may")
    halves = [c // 2 for c in counts]
    h = sum(halves)
    # spread each resistor's half-units evenly over the half row (ideal positions (j + 1/2) * h / n)
    keyed = sorted(((j + 0.5) * h / n, i) for i, n in enumerate(halves) for j in range(n))
    left = [names[i] for _, i in keyed]
    centre = odd[:1]
    return [DUMMY] * dummies + left + centre + left[::-1] + [DUMMY] * dummies


def res_pitch(width: float) -> float:
    """Centre-to-centre distance of neighbouring units (um): width + poly.9 spacing."""
    if width not in WIDTHS:
        raise ValueError(f"width={width!r}: allowed {', '.join(str(w) for w in WIDTHS)} um")
    return round(width + R["poly.res_space"], 4)


def res_unit_positions(width: float = 0.35, series: Sequence[int] = (2, 4), parallel: int = 1,
                       dummies: int = 1) -> list[ResUnit]:
    """Every slot of the row with its role and the centre of its poly body (um); pure (no tools)."""
    counts, _ = _check(width, 10.0, series, parallel, dummies, None)
    roles = res_pattern(counts, dummies)
    pitch = res_pitch(width)
    n = len(roles)
    seen: dict[str, int] = {}
    out = []
    for k, role in enumerate(roles):
        x = round((k - (n - 1) / 2) * pitch, 4)
        if role == DUMMY:
            out.append(ResUnit(k, role, x, 0.0))
        else:
            j = seen.get(role, 0)
            seen[role] = j + 1
            s = series[res_names(len(series)).index(role)]
            out.append(ResUnit(k, role, x, 0.0, j % s, j // s))
    return out


def res_array_name(width: float, length: float, series: Sequence[int], parallel: int, dummies: int,
                   taps: Mapping[str, Sequence[int]]) -> str:
    name = f"jk_res_w{fmt(width)}_l{fmt(length)}_s{'-'.join(str(s) for s in series)}_p{parallel}_d{dummies}"
    for r in sorted(taps):
        name += f"_t{r}{'-'.join(str(k) for k in taps[r])}"
    return name


def _node_name(res: str, branch: int, k: int, s: int, taps: list[int]) -> str:
    if k == 0:
        return f"{res}_P"
    if k == s:
        return f"{res}_N"
    if k in taps:
        return f"{res}_T{k}"
    return f"{res}_s{branch}n{k}"


def _unit_nodes(u: ResUnit, series: list[int], taps: dict[str, list[int]]) -> tuple[str, str]:
    """(bottom net, top net) of a unit."""
    if u.role == DUMMY:
        return "B", "B"
    names = res_names(len(series))
    s = series[names.index(u.role)]
    t = taps.get(u.role, [])
    lo, hi = _node_name(u.role, u.branch, u.segment, s, t), _node_name(u.role, u.branch, u.segment + 1, s, t)
    return (lo, hi) if u.segment % 2 == 0 else (hi, lo)


def _pins(series: list[int], taps: dict[str, list[int]]) -> list[str]:
    pins = []
    for name in res_names(len(series)):
        pins += [f"{name}_P", f"{name}_N"] + [f"{name}_T{k}" for k in taps.get(name, [])]
    return pins + ["B"]


def _boxes(cell: db.Cell, layer: str) -> list[Box]:
    d = sky130.DBU_UM
    return [Box(*(round(v * d, 4) for v in (p.bbox().left, p.bbox().bottom, p.bbox().right, p.bbox().top)))
            for p in region(cell, layer).merged().each()]


def _assign_tracks(spans: list[tuple[str, float, float]]) -> dict[str, int]:
    """Left-edge track assignment: spans (net, x_lo, x_hi) that do not overlap share a track."""
    ends: list[float] = []
    out = {}
    for net, lo, hi in sorted(spans, key=lambda s: (s[1], s[0])):
        for t, end in enumerate(ends):
            if lo > end:
                ends[t] = hi
                out[net] = t
                break
        else:
            out[net] = len(ends)
            ends.append(hi)
    return out


def res_array(width: float = 0.35, length: float = 10.0, series: Sequence[int] = (2, 4), parallel: int = 1,
              dummies: int = 1, taps: Mapping[str, Sequence[int]] | None = None) -> Primitive:
    """Matched resistors A, B, C, ... (`parallel` strings of `series[i]` units each) from one
    res_xhigh_po unit of `width` (0.35 / 0.69 / 1.41 um) and body `length` um, interleaved in one row with
    `dummies` dummy units at each end, inside a P+ guard ring (pin B). `taps` = {"A": [1, 2]} brings out the
    nodes 1 and 2 units along A's strings as pins A_T1, A_T2. See the module docstring for the sketch and
    the port order.

    R_X = series_X / parallel * R_unit. R_unit (combined sky130 lib, tt): 0.35 x 40 um 295 kOhm, 0.35 x 5 um
    36.6 kOhm, 0.69 x 20 um 63.1 kOhm, 1.41 x 10 um 14.8 kOhm; so series=(8, 24) of 0.35 x 40 um units is
    2.4 MOhm and 7.1 MOhm side by side in a block of 32 x 49 um.
    """
    counts, tap_map = _check(width, length, series, parallel, dummies, taps)
    series = list(series)
    name = res_array_name(width, length, series, parallel, dummies, tap_map)
    device = WIDTHS[width]
    ly = new_layout()
    cell = ly.create_cell(name)
    unit = device_cell(ly, device, {"l": float(length), "guard": 0})
    poly = bbox_of(unit, ["poly"])
    m1 = sorted(_boxes(unit, "met1"), key=lambda b: b.y1)
    if len(m1) != 2:
        raise RuntimeError(f"{device}: expected two met1 head pads from Magic, found {len(m1)}")
    units = res_unit_positions(width, series, parallel, dummies)
    via = sky130.CUTS["via"]
    pad = snap(via.size + 2 * max(via.enc_below[1], via.enc_above[1]))  # 0.32 um met1/met2 via pad
    hp = pad / 2
    pitch_t = pad + R["met2.space"]
    # unit placement: poly body centre onto the position
    for u in units:
        dx, dy = snap(u.x - poly.cx), snap(u.y - poly.cy)
        cell.insert(db.CellInstArray(unit.cell_index(),
                                     db.Trans(round(dx / sky130.DBU_UM), round(dy / sky130.DBU_UM))))
    oy = snap(-poly.cy)  # offset of the unit's own coordinates
    pad_lo = Box(m1[0].x1, m1[0].y1 + oy, m1[0].x2, m1[0].y2 + oy)
    pad_hi = Box(m1[1].x1, m1[1].y1 + oy, m1[1].x2, m1[1].y2 + oy)
    x_first, x_last = units[0].x, units[-1].x
    inner_x1 = snap(x_first - width / 2 - R["poly.res_space"])
    inner_x2 = snap(x_last + width / 2 + R["poly.res_space"])
    pins = _pins(series, tap_map)
    # nets per channel
    chan: dict[str, dict[str, list[float]]] = {"bot": {}, "top": {}}
    for u in units:
        lo, hi = _unit_nodes(u, series, tap_map)
        if u.role == DUMMY:
            continue
        chan["bot"].setdefault(lo, []).append(u.x)
        chan["top"].setdefault(hi, []).append(u.x)
    ring_t = R["tap.ring_width"]
    pin_len = R["res_array.pin_length"]
    track_y: dict[str, dict[str, float]] = {}
    extents = {}
    for side in ("bot", "top"):
        spans = [(net, -math.inf if net in pins else min(xs), max(xs)) for net, xs in chan[side].items()]
        tracks = _assign_tracks(spans)
        ntr = max(tracks.values()) + 1
        sign = 1 if side == "top" else -1
        edge = pad_hi.y2 if side == "top" else pad_lo.y1
        first = edge + sign * (R["met1.space"] + hp)
        track_y[side] = {net: snap(first + sign * t * pitch_t) for net, t in tracks.items()}
        extents[side] = snap(first + sign * ((ntr - 1) * pitch_t + hp + R["met1.space"]))
    inner = Box(inner_x1, extents["bot"], inner_x2, extents["top"])
    outer = draw_guard_ring(cell, "p", inner)
    # one psdm over units and ring (as Magic's nx arrays draw it): separate unit implants would leave
    # slivers narrower than the implant spacing between neighbours and towards the ring
    rect(cell, "psdm", outer.grow(R["implant.enc_tap"]))
    # one urpm over all units: wide units' markers would otherwise sit closer than urpm.2 (0.84 um)
    marker = bbox_of(unit, ["urpm"])
    rect(cell, "urpm", Box(snap(units[0].x - poly.cx + marker.x1), snap(marker.y1 + oy),
                           snap(units[-1].x - poly.cx + marker.x2), snap(marker.y2 + oy)))
    # stubs and vias
    for u in units:
        lo, hi = _unit_nodes(u, series, tap_map)
        x1, x2 = snap(u.x - hp), snap(u.x + hp)
        if u.role == DUMMY:  # tie both heads to the ring (met1)
            rect(cell, "met1", Box(x1, inner.y1, x2, pad_lo.y1 + R["met1.width"]))
            rect(cell, "met1", Box(x1, pad_hi.y2 - R["met1.width"], x2, inner.y2))
            continue
        yb, yt = track_y["bot"][lo], track_y["top"][hi]
        rect(cell, "met1", Box(x1, yb - hp, x2, pad_lo.y1 + R["met1.width"]))
        via_stack(cell, "met1", "met2", Box(x1, yb - hp, x2, yb + hp))
        rect(cell, "met1", Box(x1, pad_hi.y2 - R["met1.width"], x2, yt + hp))
        via_stack(cell, "met1", "met2", Box(x1, yt - hp, x2, yt + hp))
    # tracks
    for side in ("bot", "top"):
        for net, xs in chan[side].items():
            y = track_y[side][net]
            xl = min(xs) - hp
            if net in pins:
                xl = snap(outer.x1 - pin_len)
                pin(cell, "met2", Box(xl, y - hp, snap(outer.x1 - pin_len / 2), y + hp), net)
            rect(cell, "met2", Box(snap(xl), y - hp, snap(max(xs) + hp), y + hp))
    dm = snap((ring_t - R["ring.met1_width"]) / 2)
    pin(cell, "met1", Box(outer.x1 + dm, snap(inner.cy) - hp, inner.x1 - dm, snap(inner.cy) + hp), "B")
    cell.flatten(True)
    model = DEVICES[device].gencell
    lval = fmt(length).replace("p", ".")
    lines = []
    for u in units:
        lo, hi = _unit_nodes(u, series, tap_map)
        ref = f"XD{u.slot}" if u.role == DUMMY else f"XR{u.role}{u.branch}_{u.segment}"
        lines.append(f"{ref} {lo} {hi} B {model} L={lval} mult=1")
    return Primitive(name, ly, cell, pins, lines,
                     dict(width=width, length=length, series=series, parallel=parallel, dummies=dummies,
                          taps={k: list(v) for k, v in tap_map.items()}))
