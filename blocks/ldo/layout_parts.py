"""Pieces of the LDO layout: the device list read from the circuit, the blocks drawn from joltkit's
primitives (plus the pass device, drawn here for its 20 mA current), and pin access stacks.

Every block is a Block: a flat cell in the LDO's layout plus its terminals (net, layer, metal box, label
point). Labels of the primitives are removed when a block is copied in (only VIN VOUT VSS are labelled at
the top), so that Magic names nets from the three ports alone.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass, field

import klayout.db as db

from joltkit.devices import device_cell
from joltkit.layout import Box, bbox_of, cut_array, rect, region, snap, via_stack
from joltkit.pdk import sky130
from joltkit.primitives import Primitive
from joltkit.primitives.guard_ring import draw_guard_ring, ring_box_around

R = sky130.RULES
D = sky130.DBU_UM


# ----------------------------------------------------------------------------------------------- netlist
@dataclass
class Dev:
    name: str            # instance name without the leading X
    nets: list[str]
    model: str
    params: dict[str, float]

    @property
    def prefix(self) -> str:
        """String / array name: XR2A_12 -> R2A, XCZ_0 -> CZ, XQ2_3 -> Q2; MOS keep their full name."""
        return self.name.rsplit("_", 1)[0] if "_" in self.name and not self.name.startswith("M") else self.name


def parse_netlist(text: str, top: str = "joltkit_ldo") -> tuple[list[str], list[Dev]]:
    """Ports and devices of `.subckt top` in an xschem LVS netlist (continuation lines joined)."""
    lines = []
    for ln in text.splitlines():
        if ln.startswith("+") and lines:
            lines[-1] += " " + ln[1:]
        else:
            lines.append(ln)
    ports: list[str] = []
    devs: list[Dev] = []
    inside = False
    for ln in lines:
        tok = ln.split()
        if not tok:
            continue
        if tok[0].lower() == ".subckt" and tok[1] == top:
            ports, inside = tok[2:], True
            continue
        if tok[0].lower().startswith(".ends"):
            inside = False
            continue
        if not inside or not tok[0].upper().startswith("X"):
            continue
        pos = [t for t in tok[1:] if "=" not in t]
        kv = {k.lower(): float(v) for k, v in (t.split("=", 1) for t in tok[1:] if "=" in t)
              if re.fullmatch(r"[-+0-9.eE]+", v)}
        devs.append(Dev(tok[0][1:], pos[:-1], pos[-1].removeprefix("sky130_fd_pr__"), kv))
    if not ports:
        raise ValueError(f"no .subckt {top} in the netlist")
    return ports, devs


# ------------------------------------------------------------------------------------------------ blocks
@dataclass
class Term:
    net: str
    layer: str
    box: Box            # the pin's metal (um, in the block's frame until placed)
    at: tuple[float, float]  # label point


@dataclass
class Block:
    name: str
    cell: db.Cell
    terms: list[Term]
    kind: str                  # "mos", "pair", "mirror", "pnp", "res", "mim", "pass"
    ref_extra: list[str] = field(default_factory=list)  # dummy devices the layout adds (reference netlist)
    wide: dict[str, Box] = field(default_factory=dict)  # wide-net metal (net -> met4 box) of the pass device
    box: Box | None = None     # placed bounding box


def _boxes(cell: db.Cell, layer: str) -> list[Box]:
    return [Box(*(round(v * D, 4) for v in (p.bbox().left, p.bbox().bottom, p.bbox().right, p.bbox().top)))
            for p in region(cell, layer).merged().each()]


def _labels(cell: db.Cell) -> dict[str, tuple[str, tuple[float, float]]]:
    out = {}
    ly = cell.layout()
    for name in sky130.LAYERS:
        if not name.endswith("_label"):
            continue
        li = ly.find_layer(*sky130.layer(name))
        if li is None:
            continue
        for s in cell.shapes(li).each():
            if s.is_text():
                out[s.text.string] = (name.removesuffix("_label"), (s.text.x * D, s.text.y * D))
    return out


def _strip_labels(cell: db.Cell) -> None:
    ly = cell.layout()
    for name in sky130.LAYERS:
        if name.endswith("_label") or name.endswith("_pin"):
            li = ly.find_layer(*sky130.layer(name))
            if li is not None:
                cell.shapes(li).clear()


def _metal_under(cell: db.Cell, layer: str, at: tuple[float, float]) -> Box:
    """The merged metal polygon under a label, as the part of it on the label's row or column: the
    longest straight run through the point (a track, a bus, a ring side)."""
    x, y = round(at[0] / D), round(at[1] / D)
    reg = region(cell, layer).merged()
    poly = next((p for p in reg.each() if p.inside(db.Point(x, y))), None)
    if poly is None:
        raise ValueError(f"label at {at} on {layer} in {cell.name} sits on no metal")
    pr = db.Region(poly)
    big = 10 ** 7
    hor = (pr & db.Region(db.Box(-big, y - 1, big, y + 1))).merged()
    ver = (pr & db.Region(db.Box(x - 1, -big, x + 1, big))).merged()
    hb = next(p.bbox() for p in hor.each() if p.bbox().left <= x <= p.bbox().right)
    vb = next(p.bbox() for p in ver.each() if p.bbox().bottom <= y <= p.bbox().top)
    # the thickness across the run: from the polygon's extent at the label point
    if hb.width() >= vb.height():
        col = (pr & db.Region(db.Box(x - 1, -big, x + 1, big))).merged()
        cb = next(p.bbox() for p in col.each() if p.bbox().bottom <= y <= p.bbox().top)
        b = db.Box(hb.left, cb.bottom, hb.right, cb.top)
    else:
        row = (pr & db.Region(db.Box(-big, y - 1, big, y + 1))).merged()
        rb = next(p.bbox() for p in row.each() if p.bbox().left <= x <= p.bbox().right)
        b = db.Box(rb.left, vb.bottom, rb.right, vb.top)
    return Box(round(b.left * D, 4), round(b.bottom * D, 4), round(b.right * D, 4), round(b.top * D, 4))


def from_primitive(ly: db.Layout, prim: Primitive, netmap: dict[str, str], kind: str, tag: str,
                   extra: list[str] | None = None, rotate: bool = False) -> Block:
    """Copy a primitive into `ly` as cell `tag`; its pins become terminals on the nets `netmap` names
    (pins missing from netmap are left unconnected, which is an error caught by the caller). `rotate`:
    turned by 90 degrees (a tall block laid on its side)."""
    cell = ly.create_cell(tag)
    cell.copy_tree(prim.cell)
    cell.flatten(True)
    if rotate:
        cell.transform(db.Trans(db.Trans.R90))
    labels = _labels(cell)
    terms = []
    for p in prim.pins:
        if p not in netmap:
            raise ValueError(f"{tag}: pin {p} of {prim.name} has no net")
        layer, at = labels[p]
        terms.append(Term(netmap[p], layer, _metal_under(cell, layer, at), at))
    _strip_labels(cell)
    return Block(tag, cell, terms, kind, extra or [])


def dummy_lines(prim: Primitive, netmap: dict[str, str], tag: str) -> list[str]:
    """The primitive's dummy devices as reference-netlist lines on the LDO's nets."""
    out = []
    for ln in prim.devices:
        tok = ln.split()
        if not (tok[0].upper().startswith("XD") or "DUMMY" in tok[0].upper()):
            continue
        nets = []
        for t in tok[1:]:
            if "=" in t or t.startswith("sky130"):
                break
            nets.append(netmap[t])
        rest = tok[1 + len(nets):]
        out.append(" ".join([f"{tok[0]}_{tag}", *nets, *rest]))
    return out


# --------------------------------------------------------------------------------------- the pass device
def pass_device(ly: db.Layout, tag: str, w_total: float, l: float, nf: int, nets: dict[str, str],
                j_met3: float, j_met4: float, i_max: float) -> Block:
    """The pass pfet: nf fingers of w_total/nf in `rows` rows of Magic's device, each row with gate bars
    over its top AND bottom contacts, tied by met1 gate spines at both ends (the gate is driven from both
    sides); sources on a lower met2+met3 plate, drains on an upper one, each row's plates running right
    onto two met4 spines (VOUT inner, VIN outer) that run up to the block's top edge. One N+ ring (body =
    source net) around all rows, strapped to the VIN spine.

    Widths: plates and spines carry i_max; met3 plate height >= i_max / rows / j_met3, spine width >=
    i_max / j_met4 (kit DC current densities, mA/um).
    """
    max_nf = 64
    rows = next(r for r in range(1, nf + 1) if nf % r == 0 and nf // r <= max_nf and nf // r <= 60)
    fpr = nf // rows
    wf = round(w_total / nf, 4)
    cell = ly.create_cell(tag)
    dev = device_cell(ly, "pfet_g5v0d10v5", {"w": wf, "l": l, "nf": fpr, "guard": 0})
    diff = bbox_of(dev, ["diff"])
    core = bbox_of(dev, ["poly", "li1", "met1", "licon", "diff"])
    m1 = _boxes(dev, "met1")
    stripes = sorted((b for b in m1 if b.y1 < diff.y2 and b.y2 > diff.y1), key=lambda b: b.x1)
    ptop = [b for b in m1 if b.y1 >= diff.y2]
    pbot = [b for b in m1 if b.y2 <= diff.y1]
    if len(stripes) != fpr + 1 or not ptop:
        raise RuntimeError(f"pass device: {len(stripes)} stripes / {len(ptop)} gate pads from Magic")
    via, via2, via3 = sky130.CUTS["via"], sky130.CUTS["via2"], sky130.CUTS["via3"]
    # wide-metal spacing (met2.3b 0.28, met3.3d 0.4 um) between the S and D plates, with margin
    plate_gap = 1.0
    plate_h = snap(max(math.ceil(i_max / rows / j_met3 * 100) / 100, 1.0))
    h_avail = snap((min(s.h for s in stripes) - plate_gap) / 2)
    if plate_h > h_avail:
        raise ValueError(f"pass device: finger width {wf} um leaves {h_avail} um per plate, {plate_h} um needed")
    plate_h = h_avail  # use the room there is
    spine_w = snap(math.ceil(i_max / j_met4 * 10) / 10 + 1.0)
    gsp_w = 0.5  # met1 gate spine width
    # the left gate spine keeps the wide-met2/met3 spacing (0.28 / 0.4 um) plus an access pad from the plates
    left = snap(core.x1 - R["met1.space"] - 1.2 - gsp_w)
    right = snap(core.x2 + R["met1.space"] + 0.2)
    # one row: device, gate bars over its top and bottom contacts, gate spines at both ends, plates;
    # each row in its own N+ ring (P-diff within 15 um of an N-tap, LU.3); rings share their stripes
    row = ly.create_cell(f"{tag}_row")
    row.insert(db.CellInstArray(dev.cell_index(), db.Trans()))
    st = stripes
    for pads in (ptop, pbot):
        if pads:
            rect(row, "met1", Box(left, min(p.y1 for p in pads), right + gsp_w, max(p.y2 for p in pads)))
    rect(row, "met1", Box(left, core.y1, left + gsp_w, core.y2))
    rect(row, "met1", Box(right, core.y1, right + gsp_w, core.y2))
    ys1, ys2 = max(s.y1 for s in st), min(s.y2 for s in st)
    zones = {"S": (ys1, snap(ys1 + plate_h)), "D": (snap(ys2 - plate_h), ys2)}
    row_plates = {}
    for role, first in (("S", 0), ("D", 1)):
        z1, z2 = zones[role]
        for s in st[first::2]:
            # Magic's stripe (0.23 um) is narrower than a via with its met1 enclosure: widen it here
            half = snap(max(s.w, via.size + 2 * via.enc_below[0] + 0.02) / 2)
            wide = Box(snap(s.cx - half), z1, snap(s.cx - half) + 2 * half, z2)
            rect(row, "met1", wide)
            for c in cut_array(wide, "via", (via.enc_below[0], via.enc_below[1])):
                rect(row, "via", c)
        half = snap(max(st[0].w, via.size + 2 * via.enc_below[0] + 0.02) / 2)
        pl = Box(snap(st[0].cx - half), z1, snap(st[-1].cx + half), z2)
        rect(row, "met2", pl)
        for c in cut_array(pl, "via2", via2.enc_below[1]):
            rect(row, "via2", c)
        row_plates[role] = pl
    inner = ring_box_around(row)
    outer = draw_guard_ring(row, "n", inner)
    t = R["tap.ring_width"]
    # rings 0.7 um apart: N+ implants (0.125 um beyond the taps) keep nsdm.1's 0.38 um; N-wells merge
    pitch = snap(outer.h + 0.7)
    plates = {"S": [], "D": []}
    gates = []
    for r in range(rows):
        oy = snap(r * pitch)
        cell.insert(db.CellInstArray(row.cell_index(), db.Trans(db.Vector(0, round(oy / D)))))
        for role in ("S", "D"):
            pl = row_plates[role]
            plates[role].append(Box(pl.x1, pl.y1 + oy, pl.x2, pl.y2 + oy))
        for gx in (left,):  # the left spines carry the terminals; bars tie the right ones
            gates.append(Box(gx, snap(core.y1 + oy), gx + gsp_w, snap(core.y2 + oy)))
    top_y = snap(outer.y2 + (rows - 1) * pitch)
    well = outer.grow(R["nwell.enc_ntap_hv"])
    for r in range(rows - 1):  # N-well and hvi across the gaps between the rings: one well
        y1 = snap(well.y2 - R["nwell.enc_ntap_hv"] + r * pitch)
        gap_box = Box(well.x1, y1, well.x2, snap(y1 + 0.7 + 2 * R["nwell.enc_ntap_hv"]))
        rect(cell, "nwell", gap_box)
        rect(cell, "hvi", gap_box)
    all_outer = Box(outer.x1, outer.y1, outer.x2, top_y)
    # spines right of the rings: VOUT (drains) then VIN (sources)
    xo = snap(all_outer.x2 + R["nwell.enc_ntap_hv"] + 1.0)
    xi = snap(xo + spine_w + 1.5)
    y_bot = snap(all_outer.y1 - 3.0)
    y_top = snap(all_outer.y2 + R["nwell.enc_ntap_hv"] + 1.0)
    sp_out = Box(xo, y_bot + 2.0, snap(xo + spine_w), y_top)
    sp_in = Box(xi, y_bot, snap(xi + spine_w), y_top)
    rect(cell, "met4", sp_out)
    rect(cell, "met4", sp_in)
    for role, spine in (("D", sp_out), ("S", sp_in)):
        for pl in plates[role]:
            rect(cell, "met3", Box(pl.x1, pl.y1, spine.x2, pl.y2))
            for c in cut_array(Box(spine.x1, pl.y1, spine.x2, pl.y2), "via3", via3.enc_below[1]):
                rect(cell, "via3", c)
    # body: the rings (met1) strapped under the VIN spine's foot
    rect(cell, "met1", Box(all_outer.x2 - t, y_bot, sp_in.x2, snap(y_bot + 1.5)))
    rect(cell, "met1", Box(all_outer.x2 - t, y_bot, all_outer.x2, all_outer.y1 + 0.5))
    via_stack(cell, "met1", "met4", Box(sp_in.x1, y_bot, sp_in.x2, snap(y_bot + 1.5)))
    cell.flatten(True)
    terms = [Term(nets["G"], "met1", g, (g.cx, g.cy)) for g in gates]
    return Block(tag, cell, terms, "pass", wide={nets["D"]: sp_out, nets["S"]: sp_in})
