"""Pin access and a gridded maze router on met3 (horizontal) / met4 (vertical) for the LDO's top level.

Grid: pitch 0.7 um, wires 0.4 um wide on both layers, so neighbouring tracks keep 0.3 um (met3.space,
met4.space); a via3 (0.2 um cut, pads 0.4 x 0.4) fits on any node. A node is blocked for a net when a
shape of another net (any met3 / met4 already drawn, grown by space + half a wire) covers it.

Pin access: every terminal gets a via stack from its layer up to met4 at a point of its metal (minimum
cuts with the one-direction enclosure along the metal), then a short met4 jog onto the nearest grid node.
"""
from __future__ import annotations

import heapq
import math
from dataclasses import dataclass, field

import klayout.db as db
import numpy as np

from joltkit.layout import Box, rect, snap
from joltkit.pdk import sky130

R = sky130.RULES
D = sky130.DBU_UM
PITCH = 0.7
WIRE = 0.4
STACK = ["met1", "met2", "met3", "met4"]
CUT = {"met1": "via", "met2": "via2", "met3": "via3"}


def _cut_pads(cut: str, horizontal: bool) -> tuple[float, float, float, float]:
    """(below_w, below_h, above_w, above_h) of the smallest pads around one cut, the larger enclosure
    along the metal's direction."""
    c = sky130.CUTS[cut]
    s = c.size
    out = []
    for enc in (c.enc_below, c.enc_above):
        a, b = enc  # all sides, one direction pair
        along, across = s + 2 * b, s + 2 * a
        out += [along, across] if horizontal else [across, along]
    return tuple(snap(v + 0.005) if not _on(v) else v for v in out)  # type: ignore[return-value]


def _on(v: float) -> bool:
    return abs(v / 0.005 - round(v / 0.005)) < 1e-6


def _box_c(x: float, y: float, w: float, h: float) -> Box:
    # centred box on the grid; w, h rounded up to 2 grid steps so the centre stays on grid
    w = math.ceil(w / 0.01 - 1e-6) * 0.01
    h = math.ceil(h / 0.01 - 1e-6) * 0.01
    return Box(snap(x - w / 2), snap(y - h / 2), snap(x - w / 2) + round(w, 4), snap(y - h / 2) + round(h, 4))


def stack_up(cell: db.Cell, layer: str, x: float, y: float, horizontal: bool) -> None:
    """Cuts and pads from `layer` up to met4 at (x, y)."""
    i0 = STACK.index(layer) if layer in STACK else None
    if layer == "li1" or i0 is None:
        raise ValueError(f"pin layer {layer}: allowed {STACK}")
    area3 = R["met3.area"]
    for i in range(i0, len(STACK) - 1):
        lo, hi = STACK[i], STACK[i + 1]
        cut = CUT[lo]
        s = sky130.CUTS[cut].size
        bw, bh, aw, ah = _cut_pads(cut, horizontal)
        rect(cell, cut, _box_c(x, y, s, s))
        rect(cell, lo, _box_c(x, y, bw, bh))
        if hi == "met3":
            # isolated met3 pad: keep the minimum area (m3.6), long along the metal
            side = max(aw, ah, math.ceil(math.sqrt(area3) / 0.01) * 0.01)
            rect(cell, hi, _box_c(x, y, side, side))
        else:
            rect(cell, hi, _box_c(x, y, aw, ah))
    rect(cell, "met4", _box_c(x, y, WIRE, WIRE))


@dataclass
class Grid:
    x0: float
    y0: float
    nx: int
    ny: int
    owner: np.ndarray = field(init=False)  # (2, ny, nx): -1 free, -2 blocked, k net index

    def __post_init__(self):
        self.owner = np.full((2, self.ny, self.nx), -1, dtype=np.int32)

    def node(self, x: float, y: float) -> tuple[int, int]:
        return int(round((x - self.x0) / PITCH)), int(round((y - self.y0) / PITCH))

    def xy(self, i: int, j: int) -> tuple[float, float]:
        return snap(self.x0 + i * PITCH), snap(self.y0 + j * PITCH)

    def mark(self, layer: int, box: Box, value: int, grow: float) -> None:
        """Mark nodes whose wire square comes within `grow` of `box`."""
        g = grow + WIRE / 2
        i1 = max(0, math.ceil((box.x1 - g - self.x0) / PITCH - 1e-9))
        i2 = min(self.nx - 1, math.floor((box.x2 + g - self.x0) / PITCH + 1e-9))
        j1 = max(0, math.ceil((box.y1 - g - self.y0) / PITCH - 1e-9))
        j2 = min(self.ny - 1, math.floor((box.y2 + g - self.y0) / PITCH + 1e-9))
        if i1 > i2 or j1 > j2:
            return
        sub = self.owner[layer, j1:j2 + 1, i1:i2 + 1]
        if value == -2:
            sub[sub != -2] = -2
        else:  # a net's own metal: free nodes become its, other nets' nodes blocked
            sub[(sub >= 0) & (sub != value)] = -2
            sub[sub == -1] = value

    def mark_pin(self, layer: int, shapes: list[Box], k: int, space: float) -> set:
        """A pin's pads: nodes whose wire overlaps them become net k's (no via there: returned), nodes
        closer than `space` without overlapping are blocked for every net (same-net notches too)."""
        touched = set()
        for b in shapes:
            i1 = max(0, math.ceil((b.x1 - WIRE / 2 - self.x0) / PITCH + 1e-9))
            i2 = min(self.nx - 1, math.floor((b.x2 + WIRE / 2 - self.x0) / PITCH - 1e-9))
            j1 = max(0, math.ceil((b.y1 - WIRE / 2 - self.y0) / PITCH + 1e-9))
            j2 = min(self.ny - 1, math.floor((b.y2 + WIRE / 2 - self.y0) / PITCH - 1e-9))
            for j in range(j1, j2 + 1):
                for i in range(i1, i2 + 1):
                    if self.owner[layer, j, i] == -1 or self.owner[layer, j, i] == k:
                        self.owner[layer, j, i] = k
                        touched.add((layer, j, i))
                    else:
                        self.owner[layer, j, i] = -2
        for b in shapes:
            g = space + WIRE / 2  # a node exactly `space` away is legal
            i1 = max(0, math.ceil((b.x1 - g - self.x0) / PITCH + 1e-6))
            i2 = min(self.nx - 1, math.floor((b.x2 + g - self.x0) / PITCH - 1e-6))
            j1 = max(0, math.ceil((b.y1 - g - self.y0) / PITCH + 1e-6))
            j2 = min(self.ny - 1, math.floor((b.y2 + g - self.y0) / PITCH - 1e-6))
            for j in range(j1, j2 + 1):
                for i in range(i1, i2 + 1):
                    if (layer, j, i) not in touched:
                        self.owner[layer, j, i] = -2
        return touched


def route_net(grid: Grid, k: int, groups: list[list[tuple[int, int, int]]], window: int = 60,
              novia: set | None = None) -> list[list[tuple[int, int, int]]] | None:
    """Connect the terminal node groups of net k; returns the paths (lists of (layer, j, i)) or None."""
    own = grid.owner
    if novia is None:
        novia = set()
    tree = set(groups[0])
    todo = [set(g) for g in groups[1:]]
    paths = []
    while todo:
        targets = set().union(*todo)
        pts = list(tree) + list(targets)
        jl = max(0, min(p[1] for p in pts) - window)
        jh = min(grid.ny - 1, max(p[1] for p in pts) + window)
        il = max(0, min(p[2] for p in pts) - window)
        ih = min(grid.nx - 1, max(p[2] for p in pts) + window)
        # A*: the grid distance to the targets' bounding box never overestimates (every step costs >= 1)
        tj1, tj2 = min(p[1] for p in targets), max(p[1] for p in targets)
        ti1, ti2 = min(p[2] for p in targets), max(p[2] for p in targets)

        def h(j: int, i: int) -> int:
            return max(tj1 - j, 0, j - tj2) + max(ti1 - i, 0, i - ti2)

        dist = {}
        prev = {}
        heap = []
        for n in tree:
            dist[n] = 0
            heap.append((h(n[1], n[2]), 0, n))
        heapq.heapify(heap)
        hit = None
        while heap:
            _, dcur, n = heapq.heappop(heap)
            if dist.get(n, 1e18) < dcur:
                continue
            if n in targets:
                hit = n
                break
            l, j, i = n
            steps = []
            if l == 0:  # met3: horizontal preferred
                steps = [((0, j, i + 1), 1), ((0, j, i - 1), 1), ((0, j + 1, i), 4), ((0, j - 1, i), 4), ((1, j, i), 3)]
            else:
                steps = [((1, j + 1, i), 1), ((1, j - 1, i), 1), ((1, j, i + 1), 4), ((1, j, i - 1), 4), ((0, j, i), 3)]
            for m, c in steps:
                ml, mj, mi = m
                if not (jl <= mj <= jh and il <= mi <= ih):
                    continue
                if ml != l and n in novia:
                    continue
                o = own[ml, mj, mi]
                if o != -1 and o != k:
                    continue
                nd = dcur + c
                if nd < dist.get(m, 1e18):
                    dist[m] = nd
                    prev[m] = n
                    heapq.heappush(heap, (nd + h(mj, mi), nd, m))
        if hit is None:
            if window < max(grid.nx, grid.ny):  # widen the search window; keep what is routed so far
                rest = route_net(grid, k, [list(tree)] + [list(g) for g in todo], window * 3, novia)
                return None if rest is None else paths + rest
            return None
        path = [hit]
        while path[-1] not in tree:
            path.append(prev[path[-1]])
        path.reverse()
        paths.append(path)
        for n in path:
            tree.add(n)
            own[n] = k
        g = next(g for g in todo if hit in g)
        todo.remove(g)
        tree |= g
    return paths


def draw_paths(cell: db.Cell, grid: Grid, paths: list[list[tuple[int, int, int]]]) -> None:
    names = ["met3", "met4"]
    h = WIRE / 2
    for path in paths:
        for a, b in zip(path, path[1:]):
            (la, ja, ia), (lb, jb, ib) = a, b
            xa, ya = grid.xy(ia, ja)
            xb, yb = grid.xy(ib, jb)
            if la != lb:
                rect(cell, "via3", _box_c(xa, ya, 0.2, 0.2))
                rect(cell, "met3", _box_c(xa, ya, WIRE, WIRE))
                rect(cell, "met4", _box_c(xa, ya, WIRE, WIRE))
                continue
            rect(cell, names[la], Box(min(xa, xb) - h, min(ya, yb) - h, max(xa, xb) + h, max(ya, yb) + h))
