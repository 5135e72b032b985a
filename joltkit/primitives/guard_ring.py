"""Guard rings: P+ tap rings in substrate (around NMOS) and N+ tap rings in N-well (around PMOS).

Ring geometry around an enclosed box B (all widths from the rule table)::

        <------------- B.w + 2t ------------->
        +------------------------------------+  ^      t  = tap.ring_width (0.29 um)
        | tap + licon + li1 + mcon + met1    |  | t    li1 ring 0.17 um, met1 ring 0.29 um,
        |   +----------------------------+   |  v      both centred on the tap stripe
        |   |                            |   |
        |   |   enclosed box B           |   |         implant (psdm / nsdm) = tap grown 0.125 um
        |   |   (device area)            |   |         n ring: nwell and hvi cover ring + B,
        |   |                            |   |                 0.33 um beyond the tap
        |   +----------------------------+   |         p ring: hvi 0.185 um beyond the tap
        +------------------------------------+

Port: B, the ring (met1), i.e. substrate (p ring) or the N-well (n ring).
"""
from __future__ import annotations

from typing import Literal

import klayout.db as db

from joltkit.devices import DEVICES, device_cell
from joltkit.layout import Box, bbox_of, cut_array, new_layout, on_grid, pin, rect, region, snap, via_stack
from joltkit.pdk import sky130
from joltkit.primitives.base import Primitive, check_size, fmt

RingKind = Literal["p", "n"]
R = sky130.RULES


def _check_kind(kind: str) -> None:
    if kind not in ("p", "n"):
        raise ValueError(f"guard ring kind {kind!r}: allowed 'p' (P+ tap in substrate) or 'n' (N+ tap in N-well)")


def _stripes(inner: Box, t: float) -> list[Box]:
    """Four stripes of width t around `inner`: left and right full height, bottom and top between them."""
    o = inner.grow(t)
    return [Box(o.x1, o.y1, inner.x1, o.y2), Box(inner.x2, o.y1, o.x2, o.y2),
            Box(inner.x1, o.y1, inner.x2, inner.y1), Box(inner.x1, inner.y2, inner.x2, o.y2)]


def draw_guard_ring(cell: db.Cell, kind: RingKind, inner: Box, hv: bool = True) -> Box:
    """Draw a guard ring of `kind` around `inner` (um) into `cell`; returns the ring's outer box.

    hv: cover ring and box with hvi (5 V devices inside); False for low-voltage contents such as the
    pnp_05v5 array, whose 1.27 um well spacing is legal only outside hvi.
    """
    _check_kind(kind)
    inner = Box(*inner)
    for v in inner:
        if not on_grid(v):
            raise ValueError(f"guard ring box coordinate {v} um is off the {sky130.GRID_UM} um grid")
    if inner.w <= 0 or inner.h <= 0:
        raise ValueError(f"guard ring box {tuple(inner)}: width and height must be positive")
    t = R["tap.ring_width"]
    outer = inner.grow(t)
    lic = sky130.CUTS["licon"]
    mcon = sky130.CUTS["mcon"]
    vertical = [True, True, False, False]
    for s, vert in zip(_stripes(inner, t), vertical):
        rect(cell, "tap", s)
        # li1 and met1 stripes centred on the tap stripe
        # (horizontal ones run the full outer width so that the corners close)
        for layer, width in (("li1", R["ring.li1_width"]), ("met1", R["ring.met1_width"])):
            d = snap((t - width) / 2)
            rect(cell, layer, Box(s.x1 + d, s.y1 + d, s.x2 - d, s.y2 - d) if vert
                 else Box(outer.x1 + d, s.y1 + d, outer.x2 - d, s.y2 - d))
        # cuts: centred across the stripe; along it, the stripe's ends keep one cut space from the corners
        across = (t - lic.size) / 2
        # vertical stripes: the end cuts keep li1's 0.08 um end enclosure inside the li1 corner
        along = lic.space if not vert else snap((t - R["ring.li1_width"]) / 2 + R["li1.enc_licon"])
        for c in cut_array(s, "licon", (across, along) if vert else (along, across)):
            rect(cell, "licon", c)
        across_m = (t - mcon.size) / 2
        along_m = mcon.space if not vert else across_m
        for c in cut_array(s, "mcon", (across_m, along_m) if vert else (along_m, across_m)):
            rect(cell, "mcon", c)
    imp = "psdm" if kind == "p" else "nsdm"
    e = R["implant.enc_tap"]
    ring = db.Region(db.Box(*(round(v / sky130.DBU_UM) for v in outer.grow(e)))) - \
        db.Region(db.Box(*(round(v / sky130.DBU_UM) for v in inner.grow(-e))))
    cell.shapes(cell.layout().layer(*sky130.layer(imp))).insert(ring)
    if kind == "n":
        well = outer.grow(R["nwell.enc_ntap_hv"])
        rect(cell, "nwell", well)
        if hv:
            rect(cell, "hvi", well.grow(R["hvi.enc_nwell"]))
    elif hv:
        rect(cell, "hvi", outer.grow(R["hvi.enc_ptap_ring"]))
    return outer


def ring_box_around(cell: db.Cell) -> Box:
    """The box a guard ring must enclose around the MOS devices in `cell`: the diffusion grown by
    tap.ring_to_diff and the poly / li1 / met1 / licon grown by tap.ring_to_conductor, whichever is larger."""
    diff = bbox_of(cell, ["diff"])
    core = bbox_of(cell, ["poly", "li1", "met1", "licon"])
    d, c = R["tap.ring_to_diff"], R["tap.ring_to_conductor"]
    return Box(snap(min(diff.x1 - d, core.x1 - c)), snap(min(diff.y1 - d, core.y1 - c)),
               snap(max(diff.x2 + d, core.x2 + c)), snap(max(diff.y2 + d, core.y2 + c)))


def ring_name(kind: RingKind, width: float, height: float) -> str:
    return f"jk_{kind}ring_{fmt(width)}x{fmt(height)}"


def guard_ring(kind: RingKind = "p", width: float = 5.0, height: float = 5.0) -> Primitive:
    """A lone guard ring enclosing a `width` x `height` um box, with its body pin B on met1."""
    _check_kind(kind)
    for nm, v in (("width", width), ("height", height)):
        check_size(nm, v, R["ring.min_opening"], R["ring.max_opening"], sky130.GRID_UM, "guard ring opening")
    name = ring_name(kind, width, height)
    ly = new_layout()
    cell = ly.create_cell(name)
    inner = Box(0, 0, width, height)
    outer = draw_guard_ring(cell, kind, inner)
    t = R["tap.ring_width"]
    d = snap((t - R["ring.met1_width"]) / 2)
    pin(cell, "met1", Box(outer.x1 + d, snap(inner.cy) - R["pin.length"] / 2, inner.x1 - d, snap(inner.cy) + R["pin.length"] / 2), "B")
    return Primitive(name, ly, cell, ["B"], [], dict(kind=kind, width=width, height=height))


MosType = Literal["nfet", "pfet"]
_MOS_DEVICE = {"nfet": "nfet_g5v0d10v5", "pfet": "pfet_g5v0d10v5"}


def mos_in_ring(mos: MosType = "nfet", w: float = 5.0, l: float = 1.0, nf: int = 2) -> Primitive:
    """One 5 V MOSFET (Magic's generator, no ring of its own) inside the guard ring of its type.

    Fingers' gates are tied by a met1 bar over their top contacts; sources and drains are gathered on
    two met2 bars (S low, D high) through via stacks on the S/D met1 stripes::

            +-- ring (B) ------------------------+
            |  G ======================= met1   |   G: met1 bar over the gate contacts
            |   | D |   | S |   | D |            |   D: met2 bar, 0.16 um below the stripe tops
            |   | S |   | D |   | S |            |   S: met2 bar, 0.16 um above the stripe bottoms
            +------------------------------------+   stripes: S D S D ... left to right

    Ports: D G S B. With nf >= 2 each bar crosses stripes of the other role, so both fit on one stripe:
    w >= 0.8 um. With nf = 1 the S and D pads sit on stripes of their own: any w of the device.
    """
    if mos not in _MOS_DEVICE:
        raise ValueError(f"mos={mos!r}: allowed 'nfet' or 'pfet'")
    if isinstance(nf, bool) or not isinstance(nf, int) or nf < 1:
        raise ValueError(f"nf={nf!r} must be an integer >= 1")
    device = _MOS_DEVICE[mos]
    w_lo, w_hi = DEVICES[device].numeric["w"]
    l_lo, l_hi = DEVICES[device].numeric["l"]
    # nf >= 2: two met2 bars on each S/D stripe (w >= 0.8 um); nf = 1: one pad per stripe
    check_size("w", w, w_lo if nf == 1 else max(0.8, w_lo), w_hi, sky130.DEVICE_GRID_UM, "routed device")
    check_size("l", l, l_lo, l_hi, sky130.DEVICE_GRID_UM)
    name = f"jk_{mos}_ring_w{fmt(w)}_l{fmt(l)}_nf{nf}"
    ly = new_layout()
    cell = ly.create_cell(name)
    dev = device_cell(ly, device, {"w": w, "l": l, "nf": nf, "guard": 0})
    cell.insert(db.CellInstArray(dev.cell_index(), db.Trans()))
    diff = bbox_of(dev, ["diff"])
    d = sky130.DBU_UM
    m1 = [Box(*(round(v * d, 4) for v in (p.bbox().left, p.bbox().bottom, p.bbox().right, p.bbox().top)))
          for p in region(dev, "met1").merged().each()]
    stripes = sorted((b for b in m1 if b.y1 < diff.y2 and b.y2 > diff.y1), key=lambda b: b.x1)
    gates_top = [b for b in m1 if b.y1 >= diff.y2]
    if len(stripes) != nf + 1 or len(gates_top) != nf:
        raise RuntimeError(f"{device}: expected {nf + 1} S/D stripes and {nf} top gate contacts from Magic, "
                           f"found {len(stripes)} and {len(gates_top)}")
    # gate bar across the top gate contacts
    g = Box(min(b.x1 for b in gates_top), min(b.y1 for b in gates_top),
            max(b.x2 for b in gates_top), max(b.y2 for b in gates_top))
    rect(cell, "met1", g)
    cut = sky130.CUTS["via"]
    pad = snap(cut.size + 2 * max(cut.enc_below[1], cut.enc_above[1]))  # 0.32 um via pad
    ys1, ys2 = max(s.y1 for s in stripes), min(s.y2 for s in stripes)
    bars = {}
    for role, first, yc in (("S", 0, ys1 + pad / 2), ("D", 1, ys2 - pad / 2)):
        mine = stripes[first::2]
        for s in mine:
            via_stack(cell, "met1", "met2", Box(snap(s.cx - pad / 2), snap(yc - pad / 2),
                                               snap(s.cx - pad / 2) + pad, snap(yc - pad / 2) + pad))
        x1, x2 = snap(mine[0].cx - pad / 2), snap(mine[-1].cx - pad / 2) + pad
        bars[role] = Box(x1, snap(yc - pad / 2), x2, snap(yc - pad / 2) + pad)
    for role, b in bars.items():
        pin(cell, "met2", b, role)
    pin(cell, "met1", g, "G")
    kind: RingKind = "p" if mos == "nfet" else "n"
    inner = ring_box_around(dev)
    outer = draw_guard_ring(cell, kind, inner)
    t = R["tap.ring_width"]
    dm = snap((t - R["ring.met1_width"]) / 2)
    pin(cell, "met1", Box(outer.x1 + dm, snap(inner.cy) - R["pin.length"] / 2, inner.x1 - dm, snap(inner.cy) + R["pin.length"] / 2), "B")
    cell.flatten(True)
    model = DEVICES[device].gencell
    line = f"XM1 D G S B {model} L={fmt(l).replace('p', '.')} W={w * nf:.4g} nf={nf} m=1"
    return Primitive(name, ly, cell, ["D", "G", "S", "B"], [line], dict(mos=mos, w=w, l=l, nf=nf))
