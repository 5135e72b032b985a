"""joltkit_cp2x's layout, drawn whole from joltkit primitives and the kit's sky130_fd_sc_hd cells.

Pins (top-level met2 labels): VDD, VOUT, VSS, CLK — the schematic's pins (circuit.PINS).

Floorplan (two tiers around one routing channel)::

      +-----------+ +-----------+  +--------------------------+
      |  C1 (6 x  | |  C2 (6 x  |  |  CO (mim_array, 16 units) |   top tier: MiM arrays, pins (met3
      |  30 um)   | |  30 um)   |  |                           |   spine ends) at their bottom edge
      +|||--------+ +|||--------+  +|||------------------------+
       |||  met3 stubs down                                           channel: one horizontal met2 track
  ===========================================================         per net (power and pump nets wide);
  ===========================================================         every pin reaches its track with a
       |||      ||| ||| |||          |||||||||||||||||               vertical met3 stub and a via2 stack
   [ hd row: tap, inv, nor2b, delay cells,   MN1 MN2 MA1 MA2 MP1 MP2   +|||-+ +|||-+
     nor2, and2, buf_12, buf_2 ]             (mos_in_ring, 5 V,         | CG1 | | CG2 |  bottom tier: the hd row
                                              p rings to VSS,            +-----+ +-----+  under C1's pins, the six
                                              n ring to VOUT)                             switches in guard rings,
                                                                                          the gate-boost MiM arrays
                                                                                          (mirrored, pins up)

* The hd cells are instanced from the kit's GDS ($PDK_ROOT/.../sky130_fd_sc_hd.gds) at build time and
  keep their own names and labels, so Magic extracts them as subcircuits that netgen compares with the
  kit's own netlists. Gaps that pin spacing needs are filled with the kit's fill_1 cells; tapvpwrvgnd_1
  cells tie the row's well and substrate (at most TAP_PITCH apart).
* Each hd pin gets an mcon + via + via2 stack on one of the cell's pin squares (or lower/higher on the
  same li1 shape, clear of the rails), and a met3 stub straight up to the channel; pin stubs keep the met3
  bus pitch from each other (cells are spread with fill where a cell's own pins are closer).
* The primitives are copied in flat and without their labels (the block's nets are named by the top-level
  pins only); the hd cells stay as subcells.

Every stub has its own x (checked: ``StubClash`` when two stubs closer than the pitch share a y span).

    .venv/bin/python -m blocks.cp2x.layout            # build/cp2x/joltkit_cp2x.gds
    .venv/bin/python -m blocks.cp2x.layout --signoff  # plus both DRCs, LVS, PEX -> build/cp2x/layout.json
"""
from __future__ import annotations

import argparse
import itertools
import json
import math
import re
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from blocks.cp2x import circuit
from blocks.cp2x.design import DESIGN, Design
from joltkit import provenance
from joltkit.layout import Box, cell_box, new_layout, pin, rect, snap, via_stack, write_gds
from joltkit.pdk import sky130
from joltkit.primitives import mim_array, mos_in_ring
from joltkit.primitives.base import Primitive

R = sky130.RULES
NAME = circuit.NAME
PINS = [p for p, _ in circuit.PINS]
HD = circuit.HD_PREFIX

# ---- layout choices, built on the rule table
PAD = R["mos_array.track_width"]        # 0.32 um: via pad (0.15 via + 2 x 0.085) = met2 stub width
PITCH = round(PAD + R["met2.space"], 4)  # 0.46 um: stub pitch (one hd site)
TRACK_W = R["mos_array.bus_width"]      # 0.37 um: signal track (met3), holds a via2 with 0.085 enclosure
TRACK_W_WIDE = 1.50                     # supply, output and pump-node tracks (low R for the ~20 mA plate edges)
TRACK_SPACE = R["met3.space"]           # between met3 tracks
CHANNEL_CLEAR = 1.0                     # tier edge to the nearest track
BLOCK_GAP = 3 * R["nwell.space_hv"]     # between blocks: keeps hv wells, hvi and the hd row's LV well apart
TAP_PITCH = 10.0                        # hd row: a tapvpwrvgnd_1 at least every 10 um (well / substrate ties)
MIN_CUT = {"mcon": sky130.CUTS["mcon"].size}
WIDE_NETS = {"VDD", "VSS", "VOUT", "A", "B", "CA", "CB"}


FLY_ROWS = 3                            # rows of each flying-capacitor array (6 units: 3 x 2, CO's height or less)
# Channel track order. Nets that move together (a MiM's two plates: A/CA, B/CB, GA/KA, GB/KB) share a group;
# the groups are kept apart by the static wide nets (VDD, VSS, VOUT) and by GROUP_SPACE, so that no two
# anti-phase pump nets run side by side along the channel: a coupling C between a top plate and a net of
# the other phase moves C x 1.8 V through the switches at every edge (the first layout's A B CA CB order
# gave B-CA 17 fF, CA-CB 24 fF, A-B 17 fF from the tracks alone; docs/cp2x/README.md "Post-layout").
TRACK_GROUPS = (("A", "CA"), ("VDD",), ("B", "CB"), ("VSS",), ("GA", "KA"), ("VOUT",), ("GB", "KB"))
GROUP_SPACE = 1.0                       # between track groups (met3.space 0.3 within a group)


def _group(net: str | None) -> int:
    for i, g in enumerate(TRACK_GROUPS):
        if net in g:
            return i
    return len(TRACK_GROUPS)  # the clock-path nets: one group below the pump nets


def track_order(nets: list[str]) -> list[str]:
    """Channel tracks from the top: TRACK_GROUPS in their order, then the other nets sorted, with the
    CLK pin's track last: it runs the channel's whole length from the pin, and next to KB (the last
    group) it coupled 6.1 fF into a boost net of the other phase."""
    first = [n for g in TRACK_GROUPS for n in g if n in nets]
    return first + sorted((n for n in nets if n not in first), key=lambda n: (n == "CLK", n))


class StubClash(RuntimeError):
    """Two stubs closer than the pitch over a common y span: a placement bug."""


@dataclass
class Port:
    """A pin of a block that has a met3 pad at (x, y) and needs a stub to its net's track."""

    net: str
    x: float
    y: float
    tier: str  # "top" (stub goes down) or "bottom" (stub goes up)
    width: float = PAD


@dataclass
class Built:
    layout: db.Layout
    cell: db.Cell
    ports: list[Port]
    tracks: dict[str, Box]
    hd_instances: list[tuple[str, str, float]]  # (instance, cell, x)
    reference: str = ""
    params: dict = field(default_factory=dict)

    def write(self, folder: Path) -> Path:
        return write_gds(self.layout, self.cell, Path(folder) / f"{NAME}.gds")


# ----------------------------------------------------------------------------- helpers

def _um(b: db.Box) -> Box:
    d = sky130.DBU_UM
    return Box(round(b.left * d, 4), round(b.bottom * d, 4), round(b.right * d, 4), round(b.top * d, 4))


def _shapes(cell: db.Cell, layer: str) -> list[Box]:
    li = cell.layout().find_layer(*sky130.layer(layer))
    if li is None:
        return []
    reg = db.Region(cell.begin_shapes_rec(li)).merged()
    return [_um(p.bbox()) for p in reg.each()]


def _strip_labels(prim: Primitive) -> None:
    """Remove the primitive's texts and pin-purpose shapes (the block names its nets at the top only)."""
    ly = prim.layout
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        if info.datatype in (5, 16):
            prim.cell.shapes(li).clear()


def _copy_flat(ly: db.Layout, top: db.Cell, prim: Primitive, x: float, y: float, mirror: bool = False) -> Box:
    """Copy `prim` (labels stripped) into `top`, flattened, with its bounding box's lower left at (x, y)
    (mirrored about the x axis first when `mirror`); returns the placed box."""
    _strip_labels(prim)
    b = cell_box(prim.cell)
    tmp = ly.create_cell(prim.name)
    tmp.copy_tree(prim.cell)
    if mirror:  # y -> -y; the box's lower left becomes (x1, -y2)
        ox, oy = snap(x - b.x1), snap(y + b.y2)
        t = db.Trans(0, True, round(ox / sky130.DBU_UM), round(oy / sky130.DBU_UM))
        placed = Box(b.x1 + ox, -b.y2 + oy, b.x2 + ox, -b.y1 + oy)
    else:
        ox, oy = snap(x - b.x1), snap(y - b.y1)
        t = db.Trans(0, False, round(ox / sky130.DBU_UM), round(oy / sky130.DBU_UM))
        placed = Box(b.x1 + ox, b.y1 + oy, b.x2 + ox, b.y2 + oy)
    inst = top.insert(db.CellInstArray(tmp.cell_index(), t))
    inst.flatten()
    ly.delete_cell(tmp.cell_index())
    return placed


def _xf(p: tuple[float, float], ox: float, oy: float, mirror: bool) -> tuple[float, float]:
    return (round(p[0] + ox, 4), round((-p[1] if mirror else p[1]) + oy, 4))


# ----------------------------------------------------------------------------- MiM arrays

def _mim_ports(prim: Primitive, nets: dict[str, str]) -> list[tuple[str, Box]]:
    """(net, pin box) of a mim_array primitive, from its met3 pin shapes and labels (before stripping)."""
    ly = prim.layout
    texts = []
    li = ly.find_layer(*sky130.layer("met3_label"))
    for s in prim.cell.shapes(li).each():
        if s.is_text():
            texts.append((s.text.string, s.text.x * sky130.DBU_UM, s.text.y * sky130.DBU_UM))
    pins = _shapes(prim.cell, "met3_pin")
    out = []
    for name, x, y in texts:
        box = next(b for b in pins if b.x1 <= x <= b.x2 and b.y1 <= y <= b.y2)
        out.append((nets[name], box))
    return out


def place_mim(ly, top, prim: Primitive, nets: dict[str, str], x: float, y: float, mirror: bool,
              tier: str) -> tuple[Box, list[Port]]:
    ports = _mim_ports(prim, nets)
    b = cell_box(prim.cell)
    placed = _copy_flat(ly, top, prim, x, y, mirror)
    ox = placed.x1 - b.x1
    oy = (placed.y1 + b.y2) if mirror else (placed.y1 - b.y1)
    out = []
    for net, pb in ports:
        cx, cy = _xf((pb.cx, pb.cy), ox, oy, mirror)
        hw = pb.w / 2
        box = Box(snap(cx - hw), snap(cy - hw), snap(cx - hw) + pb.w, snap(cy - hw) + pb.w)
        via_stack(top, "met2", "met3", box)  # the spine's end down to a met2 stub
        out.append(Port(net, cx, cy, tier))
    return placed, out


# ----------------------------------------------------------------------------- switches

def mos_prim(kind: str, w_total: float, nf: int, l: float) -> Primitive:
    w = w_total / nf
    if not math.isclose(snap(w), w):
        raise ValueError(f"{kind}: finger width {w} um (W {w_total} / nf {nf}) is off the {sky130.GRID_UM} um grid")
    return mos_in_ring(kind, w=w, l=l, nf=nf)


def place_mos(ly, top, prim: Primitive, nets: dict[str, str], x: float, y: float) -> tuple[Box, list[Port]]:
    """One switch in its ring, and its four ports (met2: the S and D bars, via stacks on G and the ring).

    Pad x positions (left to right): B on the ring's left stripe, S over the first stripe, D over the
    second stripe (the drain bar), G past the drain by one pitch on the gate bar's right end, raised
    clear of the S/D stripes."""
    cell = prim.cell
    m2 = sorted(_shapes(cell, "met2"), key=lambda b: b.y1)
    s_bar, d_bar = m2[0], m2[-1]
    m1 = _shapes(cell, "met1")
    ring = max(m1, key=lambda b: b.w * b.h)  # the ring's met1 (merged loop) has the largest bbox
    stripes = [b for b in m1 if b is not ring and b.y1 < d_bar.y2 and b.y2 > s_bar.y1 and b.h > 0.5]
    gate = max((b for b in m1 if b is not ring and b.y1 >= max(s.y2 for s in stripes)), key=lambda b: b.y1)
    t = R["tap.ring_width"]
    ring_x = snap(ring.x1 + R["ring.met1_width"] / 2)
    hp = PAD / 2
    pads = {  # S and D start on their met2 bars; B and G get a met1 -> met2 via stack
        "B": ("met1", Box(snap(ring_x - hp), snap(ring.cy - hp), snap(ring_x - hp) + PAD, snap(ring.cy - hp) + PAD)),
        "S": (None, Box(snap(stripes[0].cx - hp), s_bar.y1, snap(stripes[0].cx - hp) + PAD, s_bar.y2)),
        "D": (None, Box(snap(d_bar.cx - hp), d_bar.y1, snap(d_bar.cx - hp) + PAD, d_bar.y2)),
    }
    gx = snap(d_bar.cx + PITCH - hp)
    if gx + PAD / 2 > gate.x2 + PAD:
        raise RuntimeError(f"{prim.name}: gate bar ends at {gate.x2} um, too short for a pad at {gx}")
    pads["G"] = ("met1", Box(gx, gate.y1, gx + PAD, snap(gate.y1 + PAD)))
    # the gate pad must clear the S/D stripes (met1.space) and the ring's inner edge
    top_stripe = max(s.y2 for s in stripes)
    if gate.y1 - top_stripe < R["met1.space"] or ring.y2 - t - (gate.y1 + PAD) < R["met1.space"] - 1e-9:
        raise RuntimeError(f"{prim.name}: no room for the gate pad between the stripes and the ring")
    b = cell_box(cell)
    placed = _copy_flat(ly, top, prim, x, y)
    ox, oy = placed.x1 - b.x1, placed.y1 - b.y1
    ports = []
    for role, (layer, pb) in pads.items():
        moved = Box(snap(pb.x1 + ox), snap(pb.y1 + oy), snap(pb.x2 + ox), snap(pb.y2 + oy))
        if layer:
            via_stack(top, layer, "met2", moved)
        ports.append(Port(nets[role], moved.cx, moved.cy, "bottom"))
    return placed, ports


# ----------------------------------------------------------------------------- hd row

class HdLib:
    """The kit's sky130_fd_sc_hd GDS, read once; cells copied into a target layout on demand."""

    def __init__(self) -> None:
        self.src = db.Layout()
        self.src.read(str(sky130.paths()["hd_gds"]))
        self.copied: dict[str, db.Cell] = {}

    def cell(self, ly: db.Layout, name: str) -> db.Cell:
        full = name if name.startswith(HD) else HD + name
        if full not in self.copied:
            src = self.src.cell(full)
            if src is None:
                raise ValueError(f"hd cell {full} is not in the kit's GDS")
            c = ly.create_cell(full)
            c.copy_tree(src)
            self.copied[full] = c
        return self.copied[full]

    def width(self, name: str) -> float:
        full = name if name.startswith(HD) else HD + name
        return _um(self.rails(full[len(HD):]).bbox()).w  # the met1 rails span the cell's width exactly

    def pin_squares(self, name: str) -> dict[str, list[Box]]:
        """Label name -> the li1 pin squares (67/16) it marks."""
        c = self.src.cell(HD + name)
        lab = self.src.find_layer(*sky130.layer("li1_label"))
        squares = _shapes(c, "li1_pin")
        out: dict[str, list[Box]] = {}
        for s in c.shapes(lab).each():
            if s.is_text():
                x, y = s.text.x * sky130.DBU_UM, s.text.y * sky130.DBU_UM
                for b in squares:
                    if b.x1 - 1e-6 <= x <= b.x2 + 1e-6 and b.y1 - 1e-6 <= y <= b.y2 + 1e-6:
                        out.setdefault(s.text.string, [])
                        if b not in out[s.text.string]:
                            out[s.text.string].append(b)
        return out

    def li1(self, name: str) -> db.Region:
        c = self.src.cell(HD + name)
        return db.Region(c.begin_shapes_rec(self.src.find_layer(*sky130.layer("li1")))).merged()

    def rails(self, name: str) -> db.Region:
        c = self.src.cell(HD + name)
        return db.Region(c.begin_shapes_rec(self.src.find_layer(*sky130.layer("met1")))).merged()


def _pad_spots(lib: HdLib, cell: str, label: str, step: float = 0.05) -> list[tuple[float, float]]:
    """Candidate pad centres for one pin of an hd cell (cell coordinates), on a `step` grid over the li1
    shape that holds the pin's squares: the mcon lies inside that shape and the met1 pad (PAD square)
    keeps met1.space from the rails."""
    squares = lib.pin_squares(cell)[label]
    li1 = lib.li1(cell)
    rails = lib.rails(cell)
    cut = MIN_CUT["mcon"]
    dbu = sky130.DBU_UM
    space = round(R["met1.space"] / dbu)
    spots = set()
    for poly in li1.each():
        pr = db.Region(poly)
        if not any(not (pr & db.Region(db.Box(*(round(v / dbu) for v in sq)))).is_empty() for sq in squares):
            continue
        bb = _um(poly.bbox())
        nx, ny = int(bb.w / step) + 1, int(bb.h / step) + 1
        for i in range(nx):
            for j in range(ny):
                cx, cy = snap(bb.x1 + i * step), snap(bb.y1 + j * step)
                mc = db.Region(db.Box(*(round(v / dbu) for v in (cx - cut / 2, cy - cut / 2, cx + cut / 2, cy + cut / 2))))
                if not (mc - pr).is_empty():
                    continue
                pad = db.Region(db.Box(*(round(v / dbu) for v in (cx - PAD / 2, cy - PAD / 2, cx + PAD / 2, cy + PAD / 2))))
                if not (pad.sized(space - 1) & rails).is_empty():
                    continue
                spots.add((cx, cy))
    return sorted(spots)


def _assign(spots: dict[str, list[tuple[float, float]]], ox: float, last: float,
            forbidden) -> dict[str, tuple[float, float]] | None:
    """One spot per pin (absolute x = ox + spot x), every x at least PITCH from the others and from
    `last`, none inside a forbidden span; tries every pin order, keeps the one ending leftmost."""
    best = None
    for order in itertools.permutations(spots):
        chosen, ls = {}, last
        for lab in order:
            cand = [p for p in spots[lab] if p[0] + ox - ls >= PITCH - 1e-9
                    and all(not (lo - PITCH < p[0] + ox < hi + PITCH) for lo, hi in forbidden)]
            if not cand:
                break
            p = min(cand, key=lambda q: (q[0], abs(q[1] - 1.36)))
            chosen[lab] = (round(p[0] + ox, 4), p[1])
            ls = p[0] + ox
        else:
            end = max(c[0] for c in chosen.values())
            if best is None or end < best[0]:
                best = (end, chosen)
    return best[1] if best else None


def hd_row_plan(d: Design, lib: HdLib, x0: float, forbidden: list[tuple[float, float]] = ()) -> list[dict]:
    """Left-to-right placement of the hd cells (kit cells, fill and taps) with one pad spot per signal pin.

    Each cell is pushed right by whole sites until every pin has a spot whose x keeps PITCH from the
    previous stub (and from the `forbidden` x spans of the other tier's stubs); taps every TAP_PITCH."""
    site = lib.width("fill_1")
    devs = [dv for dv in circuit.devices(d) if dv.kind == "hd"]
    plan: list[dict] = []
    x = x0
    # two power stubs (VGND, VPWR) over the first tap and a fill site
    plan.append({"cell": "tapvpwrvgnd_1", "x": x, "name": None,
                 "power": [("VSS", snap(x0 + site / 2)), ("VDD", snap(x0 + site / 2 + PITCH))]})
    last_tap = x
    x += site
    plan.append({"cell": "fill_1", "x": x, "name": None})
    x += site
    last_stub = snap(x0 + site / 2 + PITCH)
    spot_cache: dict[tuple[str, str], list] = {}
    for dv in devs:
        cname = dv.cell[len(HD):]
        w = lib.width(cname)
        if x + w - last_tap > TAP_PITCH:
            plan.append({"cell": "tapvpwrvgnd_1", "x": x, "name": None})
            last_tap = x
            x += site
        spots = {}
        for lab in dv.nets:
            if (cname, lab) not in spot_cache:
                spot_cache[(cname, lab)] = _pad_spots(lib, cname, lab)
            spots[lab] = spot_cache[(cname, lab)]
            if not spots[lab]:
                raise RuntimeError(f"hd cell {cname}: no pad spot for pin {lab}")
        for shift in range(41):
            chosen = _assign(spots, x + shift * site, last_stub, forbidden)
            if chosen:
                break
        else:
            raise RuntimeError(f"hd cell {cname} at x={x}: cannot place its pins at pitch {PITCH} (last stub {last_stub}, forbidden {forbidden})")
        for k in range(shift):
            plan.append({"cell": "fill_1", "x": x + k * site, "name": None})
        x += shift * site
        plan.append({"cell": cname, "x": x, "name": dv.name,
                     "pins": {lab: (chosen[lab], dv.nets[lab]) for lab in chosen}})
        last_stub = max(c[0] for c in chosen.values())
        x += w
    while x < last_stub + PAD / 2:
        plan.append({"cell": "fill_1", "x": x, "name": None})
        x += site
    plan.append({"cell": "tapvpwrvgnd_1", "x": x, "name": None})
    return plan


def place_hd_row(ly, top, lib: HdLib, plan: list[dict], y: float) -> tuple[Box, list[Port], list]:
    ports, insts = [], []
    x_lo, x_hi = math.inf, -math.inf
    for it in plan:
        c = lib.cell(ly, it["cell"])
        top.insert(db.CellInstArray(c.cell_index(), db.Trans(round(it["x"] / sky130.DBU_UM), round(y / sky130.DBU_UM))))
        x_lo, x_hi = min(x_lo, it["x"]), max(x_hi, it["x"] + lib.width(it["cell"]))
        if it["name"]:
            insts.append((it["name"], HD + it["cell"], it["x"]))
            for lab, ((px, py), net) in it["pins"].items():
                cx, cy = px, round(py + y, 4)
                cut = MIN_CUT["mcon"]
                rect(top, "mcon", Box(snap(cx - cut / 2), snap(cy - cut / 2), snap(cx - cut / 2) + cut, snap(cy - cut / 2) + cut))
                via_stack(top, "met1", "met2", Box(snap(cx - PAD / 2), snap(cy - PAD / 2), snap(cx - PAD / 2) + PAD,
                                                  snap(cy - PAD / 2) + PAD))
                ports.append(Port(net, cx, cy, "bottom"))
        for net, px in it.get("power", []):
            ry = y if net == "VSS" else y + 2.72
            via_stack(top, "met1", "met2", Box(snap(px - PAD / 2), snap(ry - PAD / 2), snap(px - PAD / 2) + PAD,
                                              snap(ry - PAD / 2) + PAD))
            ports.append(Port(net, px, ry, "bottom"))
    return Box(x_lo, y - 0.24, x_hi, y + 2.96), ports, insts


# ----------------------------------------------------------------------------- the block

def build(d: Design = DESIGN) -> Built:
    """The whole block (module doc)."""
    ly = new_layout()
    top = ly.create_cell(NAME)
    # top tier
    # C1 and C2 as two arrays of their own (not one interleaved array): inside a common-centroid C1/C2
    # array the met2 buses and met4 stubs of one capacitor run beside the other's plates, which coupled
    # B to CA by 45 fF and CB to A by 9 fF (anti-phase nets; docs/cp2x/README.md "Post-layout").
    c1 = mim_array(w=d.unit_main, l=d.unit_main, counts=(d.fly_units,), rows=FLY_ROWS, dummies=False,
                   stacked=d.fly_stacked)
    c2 = mim_array(w=d.unit_main, l=d.unit_main, counts=(d.fly_units,), rows=FLY_ROWS, dummies=False,
                   stacked=d.fly_stacked)
    if d.fly_stacked:
        w2, l2 = c1.params["plate2"]
        if (w2, l2) != (d.fly2_w, d.fly2_l):
            raise ValueError(f"the stacked unit's cap_mim_m3_2 is drawn {w2:g} x {l2:g} um, the design says "
                             f"{d.fly2_w:g} x {d.fly2_l:g} um (Design.fly2_w, fly2_l)")
    co = mim_array(w=d.unit_main, l=d.unit_main, counts=(d.out_units,), dummies=False)
    # CG1 and CG2 as two arrays of their own, for the reason C1 and C2 are: in one interleaved 2 + 2 array
    # the boost nets of the two phases ran side by side (KA-GB 6.5 fF, KA-KB 4.8 fF, GA-KB 1.4 fF, GA-GB
    # 1.2 fF in the second layout), and an anti-phase coupling is charged twice per edge from VDD.
    cg1 = mim_array(w=d.unit_aux, l=d.unit_aux, counts=(d.aux_units,), dummies=False)
    cg2 = mim_array(w=d.unit_aux, l=d.unit_aux, counts=(d.aux_units,), dummies=False)
    y_top = 0.0
    b1, p1 = place_mim(ly, top, c1, {"A_TOP": "A", "A_BOT": "CA"}, 0.0, y_top, False, "top")
    b2, p2 = place_mim(ly, top, c2, {"A_TOP": "B", "A_BOT": "CB"}, b1.x2 + BLOCK_GAP, y_top, False, "top")
    bco, pco = place_mim(ly, top, co, {"A_TOP": "VOUT", "A_BOT": "VSS"}, b2.x2 + BLOCK_GAP, y_top, False, "top")
    ports = p1 + p2 + pco
    forbidden = [(min(p.x for p in grp) - PAD, max(p.x for p in grp) + PAD) for grp in (p1, p2, pco)]
    # bottom tier, top-aligned at y_bt (computed after the channel height is known): place at 0, move later
    ntracks = {}
    # nets and their widths decide the channel height; collect the nets first from the schematic
    nets_all = sorted({n for dv in circuit.devices(d) for n in dv.nets.values()} | {"VDD", "VSS", "VOUT"})
    for n in nets_all:
        ntracks[n] = TRACK_W_WIDE if n in WIDE_NETS else TRACK_W
    order = track_order(nets_all)
    ch_top = y_top - CHANNEL_CLEAR
    tracks: dict[str, tuple[float, float]] = {}
    yc = ch_top
    for n, nxt in zip(order, order[1:] + [None]):
        tracks[n] = (snap(yc - ntracks[n]), snap(yc))
        yc = snap(yc - ntracks[n] - (GROUP_SPACE if _group(n) != _group(nxt) else TRACK_SPACE))
    ch_bot = yc + TRACK_SPACE
    y_bt = snap(ch_bot - CHANNEL_CLEAR)  # bottom tier's top edge
    # bottom tier, left to right: the hd row, the six switches, CG1 and CG2 (mirrored: pins on top). The
    # plate and boost drivers sit at the left, under C1/C2's pins (their spines end at the arrays' lower
    # left corners), so the driven nets' tracks are short: with the row at the right end CA ran 228 µm,
    # KA 236 µm, CB and KB 165 µm of channel (met3 to substrate about 0.09-0.1 fF/µm, all charged from VDD
    # every cycle; docs/cp2x/README.md "Hot corners").
    switches = [("MN1", "nfet", d.wn, d.nfn), ("MN2", "nfet", d.wn, d.nfn), ("MA1", "nfet", d.wa, d.nfa),
                ("MA2", "nfet", d.wa, d.nfa), ("MP1", "pfet", d.wp, d.nfp), ("MP2", "pfet", d.wp, d.nfp)]
    devs = {dv.name: dv for dv in circuit.devices(d)}
    lib = HdLib()
    x = _skip(0.0, 2 * PITCH + PAD, forbidden, 3.0)  # the row's first tap carries the VSS / VDD stubs
    plan = hd_row_plan(d, lib, snap(x), forbidden)
    brow, prow, insts = place_hd_row(ly, top, lib, plan, snap(y_bt - 2.96))
    ports += prow
    x = brow.x2 + BLOCK_GAP
    for name, kind, w, nf in switches:
        prim = mos_prim(kind, w, nf, d.l)
        bb = cell_box(prim.cell)
        x = _skip(x, bb.w, forbidden, 3.0)
        placed, pp = place_mos(ly, top, prim, devs[name].nets, x, snap(y_bt - bb.h))
        ports += pp
        x = placed.x2 + BLOCK_GAP
    for cg, nets in ((cg1, {"A_TOP": "GA", "A_BOT": "KA"}), (cg2, {"A_TOP": "GB", "A_BOT": "KB"})):
        cg_box = cell_box(cg.cell)
        x = _skip(x, cg_box.w, forbidden, 3.0)
        bcg, pcg = place_mim(ly, top, cg, nets, x, snap(y_bt - cg_box.h), True, "bottom")
        ports += pcg
        x = bcg.x2 + BLOCK_GAP
    # stubs and tracks
    check_stubs(ports, tracks)
    x_lo = min(p.x for p in ports) - 2.0
    track_boxes = {}
    for n, (y1, y2) in tracks.items():
        mine = [p for p in ports if p.net == n]
        if not mine:
            continue
        xs = [p.x for p in mine]
        end = PAD / 2 + R["met3.width"] / 2  # the end stubs' via2 keep the track's 0.065 enclosure
        x1 = snap(x_lo) if n in PINS else snap(min(xs) - end)
        x2 = snap(max(xs) + end)
        track_boxes[n] = Box(x1, y1, x2, y2)
        rect(top, "met3", track_boxes[n])
        if n not in PINS:  # a plain label (no pin shape): names the net for LVS reports and post-layout probes
            top.shapes(ly.layer(*sky130.layer("met3_label"))).insert(
                db.Text(n, db.Trans(round(snap(track_boxes[n].cx) / sky130.DBU_UM), round(snap(track_boxes[n].cy) / sky130.DBU_UM))))
        if n in PINS:
            pin(top, "met3", Box(x1, y1, snap(x1 + max(R["pin.length"], PAD)), y2), n)
    for p in ports:
        y1, y2 = tracks[p.net]
        hw = PAD / 2
        x1, x2 = snap(p.x - hw), snap(p.x - hw) + PAD
        if p.tier == "top":
            rect(top, "met2", Box(x1, y1, x2, snap(p.y)))
        else:
            rect(top, "met2", Box(x1, snap(p.y), x2, y2))
        _via2_column(top, x1, x2, y1, y2)
    return Built(ly, top, ports, track_boxes, insts,
                 params=dict(fly=(d.fly_units, d.unit_main), out=(d.out_units, d.unit_main),
                             aux=(d.aux_units, d.unit_aux), switches=switches))


def _via2_column(top: db.Cell, x1: float, x2: float, y1: float, y2: float) -> None:
    """via2 cuts down the middle of a met2 stub (x1..x2) where it crosses its met3 track (y1..y2): the stub
    encloses them by (PAD - size) / 2 across (>= 0.04) and the track by its own edge distance (>= 0.065)."""
    c = sky130.CUTS["via2"]
    enc = max(c.enc_above)
    n = max(1, int((y2 - y1 - 2 * enc + c.space) // (c.size + c.space)))
    span = n * c.size + (n - 1) * c.space
    cy = snap((y1 + y2 - span) / 2)
    cx = snap((x1 + x2 - c.size) / 2)
    if cx - x1 < c.enc_below[0] - 1e-9 or cy - y1 < enc - 1e-9:
        raise ValueError(f"via2 column in {(x1, y1, x2, y2)}: enclosure too small")
    for k in range(n):
        y = snap(cy + k * (c.size + c.space))
        rect(top, "via2", Box(cx, y, snap(cx + c.size), snap(y + c.size)))


def _skip(x: float, w: float, forbidden, margin: float) -> float:
    """Smallest x' >= x so that [x', x'+w] keeps `margin` from every forbidden span."""
    moved = True
    while moved:
        moved = False
        for lo, hi in forbidden:
            if x < hi + margin and x + w > lo - margin:
                x = snap(hi + margin)
                moved = True
    return snap(x)


def check_stubs(ports: list[Port], tracks: dict[str, tuple[float, float]]) -> None:
    spans = []
    for p in ports:
        y1, y2 = tracks[p.net]
        lo, hi = (y1, p.y) if p.tier == "top" else (p.y, y2)
        spans.append((p, lo, hi))
    spans.sort(key=lambda s: s[0].x)
    for i, (p, lo, hi) in enumerate(spans):
        for q, lo2, hi2 in spans[i + 1:]:
            if q.x - p.x >= PITCH - 1e-9:
                break
            if lo < hi2 and lo2 < hi and p.net != q.net:
                raise StubClash(f"stubs {p.net} at x={p.x} and {q.net} at x={q.x} are closer than the pitch")


# ----------------------------------------------------------------------------- reference netlist

def reference_netlist(schematic_spice: Path, out: Path, d: Design = DESIGN) -> Path:
    """LVS reference: the kit's own subcircuits of the hd cells used (read from the kit's SPICE at build
    time, not stored here) followed by the schematic's exported netlist."""
    kit = Path(sky130.paths()["hd_spice"]).read_text()
    parts = [f"* LVS reference for {NAME}: hd cells from {sky130.paths()['hd_spice']}, then the schematic"]
    for cell in sorted(circuit.hd_cells(d)):
        m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s.*?^\.ends", kit, re.M | re.S)
        if not m:
            raise ValueError(f"{cell} not found in the kit's hd SPICE")
        parts.append(m.group(0))
    parts.append(Path(schematic_spice).read_text())
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(parts) + "\n")
    return out


def area_mm2(built: Built) -> float:
    b = cell_box(built.cell)
    return b.w * b.h * 1e-6


# Nets extracted without a resistance network: every net on a MiM plate. extresist (Magic 8.3.629) adds each
# coupling capacitor of a net it builds a network for to that net's capacitance to the substrate as well,
# while ext2spice keeps the coupling capacitor (Magic's tracker, RTimothyEdwards/magic#550; docs/cp2x/README.md
# "MiM plate parasitics":
# one 30 um unit extracts 82.1 / 97.2 fF plate-to-substrate with it, 3.1 / 18.2 fF without, the tech file's
# met3 plate 17.08 fF). A plate's coupling is its own MiM's met4/met3 overlap (about 79 fF per unit), so the
# error is large exactly there; the plates' resistance is milliohms (0.025 ohm per unit extracted), so
# leaving them without a network loses nothing. Every other named net keeps its resistance network.
PLATE_NETS = frozenset({"A", "B", "CA", "CB", "GA", "GB", "KA", "KB", "VOUT"})


def resistance_nets(d: Design = DESIGN) -> list[str]:
    """Named nets that get a resistance network in the PEX: all of the block's nets but the MiM plates."""
    return sorted(n for n in circuit.nets(d) if n not in PLATE_NETS)


# kit standard cells: their wells and substrate are tied by the row's tapvpwrvgnd_1 cells (which Magic's
# latch-up rules check), not by guard rings; the ring checks leave their instances out (and say how many)
RING_EXCLUDE = (HD,)


def signoff(out: Path | None = None, d: Design = DESIGN, schematic: Path | None = None,
            drc_threads: int | None = None, command: str | None = None) -> dict:
    """Build the layout into `out` (default build/cp2x) and check it through joltkit.verify.signoff.
    check_layout (KLayout's full deck, Magic drc(full), netgen LVS with the hd cells against the kit's
    netlists, the device-unit check on the block's own devices, the MOS/PNP/tap ring checks with the hd
    cells left out), then Magic R+C extraction -> <out>/joltkit_cp2x_pex.spice. Returns the record (also
    written to <out>/layout.json) with `netlist_sha256` of the schematic netlist; `clean` when
    layout_findings finds nothing (`findings` lists what is not clean); also the run's commit and date
    (joltkit.provenance) and `command`, the command line that ran it, when given."""
    from joltkit.records import netlist_sha256
    from joltkit.verify.magic import extract, pex_env
    from joltkit.verify.signoff import check_layout, exact_area_um2, layout_findings
    out = Path(out or circuit.build_dir())
    t0 = time.monotonic()
    run_stamp = provenance.stamp(command)  # commit and date of this run, named on the pages that read its record
    b = build(d)
    gds = b.write(out)
    box = cell_box(b.cell)
    t = {"build": time.monotonic() - t0}
    sch = Path(schematic) if schematic else circuit.export()
    ref = reference_netlist(sch, out / "lvs" / f"{NAME}_ref.spice", d)
    checks = check_layout(gds, NAME, ref, out, ring_exclude=RING_EXCLUDE, units_top_only=True,
                          drc_threads=drc_threads)
    t.update(checks.pop("seconds"))
    t1 = time.monotonic()
    pex = extract(gds, NAME, out, mode="pex", pins=PINS, pex=pex_env(nets=resistance_nets(d)))
    t["pex"] = time.monotonic() - t1
    lines = pex.read_text().splitlines()
    rec = {"gds": str(gds), "pex": str(pex), "reference": str(ref), "schematic": str(sch),
           "netlist_sha256": netlist_sha256(sch),
           "size_um": [round(box.w, 3), round(box.h, 3)], "area_mm2": round(box.w * box.h * 1e-6, 5),
           "area_um2": exact_area_um2(b.cell),  # the exact value the area gates judge (area_mm2: display)
           **checks,
           "pex_resistors": sum(ln.startswith("R") for ln in lines),
           "pex_capacitors": sum(ln.startswith("C") for ln in lines),
           "hd_instances": [list(x) for x in b.hd_instances],
           "seconds": {k: round(v, 2) for k, v in t.items()}, **run_stamp}
    rec["findings"] = layout_findings(rec)
    rec["clean"] = not rec["findings"]
    (out / "layout.json").write_text(json.dumps(rec, indent=1))
    return rec


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m blocks.cp2x.layout", description=__doc__.splitlines()[0])
    ap.add_argument("--out", type=Path, default=None)
    ap.add_argument("--signoff", action="store_true", help="also DRC (both engines), LVS and PEX")
    args = ap.parse_args(argv)
    t0 = time.monotonic()
    out = args.out or circuit.build_dir()
    if args.signoff:
        rec = signoff(out, command=provenance.command("blocks.cp2x.layout", argv if argv is not None else sys.argv[1:]))
        print(json.dumps({k: v for k, v in rec.items() if k != "hd_instances"}, indent=1))
        return 0 if rec["clean"] else 1
    b = build()
    gds = b.write(out)
    box = cell_box(b.cell)
    print(f"{gds}: {box.w:.1f} x {box.h:.1f} um = {area_mm2(b):.4f} mm2, {len(b.ports)} stubs, "
          f"{len(b.tracks)} tracks, {time.monotonic() - t0:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
