"""The LDO `joltkit_ldo` laid out whole from joltkit's primitives, and its sign-off.

    .venv/bin/python -m blocks.ldo.layout       # writes build/ldo/joltkit_ldo.gds, runs DRC (KLayout,
                                                # Magic), LVS (netgen), guard-ring check, R+C PEX; prints
                                                # a DRC/LVS/area table with stage times

The device list and sizes come from blocks.ldo.circuit (Design + build(), exported by xschem), so the
layout follows the circuit. Blocks (one guard ring each):

* PNP 1:8 3x3 centroid (pnp_array, dummy ring) and the cell's ratioed resistors R2A/R2B/R1 interleaved in
  one res_array: bottom-left row, the corner furthest from the pass device.
* divider RT/RBD interleaved in one res_array; the 0.35 um resistor strings one res_array each.
* amplifier pair XMA1/XMA2: diff_pair (common centroid, dummies, ring, body = tail); its nfet load
  XMA3/XMA4: current_mirror (units of half the width, dummies).
* MiM capacitors: mim_array per capacitor; a capacitor whose units each have a cap_mim_m3_2 partner in the
  netlist (XCZS_i on XCZ_i: c0 on the unit's bottom net, c1 on its top net) is one stacked mim_array, and a
  partner whose W/L or nets differ from what the array draws (its params' plate2) is refused, named.
* every other MOS: mos_in_ring with the circuit's finger width (a device with more than MAX_NF fingers is
  split into parallel rings; a ring taller than wide, a wide single finger, is laid on its side).
* pass device: drawn here (layout_parts.pass_device): rows of fingers, gate driven from both ends, met2+met3
  plates and met4 spines sized for I_MAX with the kit's current densities (read from the kit's tech LEF).

Routing: every pin is lifted to met4 and a maze router joins the nets on met3 / met4 over the blocks
(layout_route); a pin node left with a single way out keeps it for its own net (_reserve_exits). VIN and VOUT are the pass device's met4 spines, pinned at the block's top edge; VSS is a
met3 bus along the bottom edge, pinned at its left end.

The reference netlist for LVS is the xschem netlist plus the dummy devices the primitives draw (their
terminals all on one net each), listed under a comment: netgen keeps such devices, so the schematic must
carry them to compare.
"""
from __future__ import annotations

import argparse
import math
import re
import sys
import time
from pathlib import Path

import klayout.db as db

from blocks.ldo import circuit
from blocks.ldo.layout_parts import Block, Dev, Term, dummy_lines, from_primitive, parse_netlist, pass_device
from blocks.ldo.layout_route import PITCH, WIRE, Grid, _box_c, draw_paths, route_net, stack_up, _cut_pads
from joltkit import provenance
from joltkit.layout import Box, cell_box, new_layout, pin, place, rect, region, snap, write_gds
from joltkit.pdk import sky130
from joltkit.primitives import current_mirror, diff_pair, mim_array, mos_in_ring, pnp_array, res_array
from joltkit.schematic import export_netlist
from joltkit.verify.result import area_figure
from joltkit.verify.signoff import exact_area_um2

NAME = "joltkit_ldo"
I_MAX = 20.0          # mA on VIN, VOUT, VSS
MAX_NF = 7            # fingers per mos_in_ring before a device is split into parallel rings
GAP = 3.2             # block to block (um): > hv N-well spacing 2.0 um (nwell.2b); 3.0 and 3.35 left the
                      # helper MiM's hg foot without a stack column after the pnp follower array was added
# blocks drawn together (matched): resistor strings interleaved in one array
RES_GROUPS = [("R2A", "R2B", "R1"), ("RT", "RBD")]


def build_dir() -> Path:
    return circuit.build_dir()


def area_limit_mm2() -> float:
    """The area limit in force (mm²): blocks/ldo/spec.yaml row `area`, max (no copy of it here)."""
    from joltkit.spec import table
    return table.load(Path(__file__).with_name("spec.yaml")).row("area").limits["max"]


def area_check(info: dict, limit_mm2: float | None = None) -> tuple[bool, str]:
    """(passes, text) of the layout's area against the spec's limit: judged on the exact `area_um2` of the
    record (joltkit.verify.result.area_figure), never on the rounded `area_mm2`."""
    lim = area_limit_mm2() if limit_mm2 is None else limit_mm2
    a, where = area_figure(info)
    ok = a is not None and a <= lim
    shown = "no value" if a is None else f"{a:.6f} mm2"
    return ok, f"area {shown} (limit {lim:g} mm2){'' if ok else ' FAIL'}: {where}"


def current_density() -> dict[str, float]:
    """DC current limits from the kit's tech LEF (mA/um for metals, mA per cut for vias), Tj = 90 C."""
    lef = sky130.kit_path("libs.ref", "sky130_fd_sc_hd", "techlef", "sky130_fd_sc_hd__nom.tlef")
    out, layer = {}, None
    for ln in lef.read_text().splitlines():
        m = re.match(r"\s*LAYER\s+(\S+)", ln)
        if m:
            layer = m.group(1)
        m = re.match(r"\s*DCCURRENTDENSITY\s+AVERAGE\s+([0-9.]+)", ln)
        if m and layer:
            out[layer] = float(m.group(1))
    for need in ("met3", "met4", "via2", "via3"):
        if need not in out:
            raise RuntimeError(f"no DC current density for {need} in {lef}")
    return out


# ------------------------------------------------------------------------------------- netlist -> blocks
def reference(d: circuit.Design | None, folder: Path) -> tuple[Path, str]:
    """Export the circuit's LVS netlist (xschem) into `folder`; returns its path and text."""
    folder.mkdir(parents=True, exist_ok=True)
    sch = folder / f"{NAME}.sch"
    circuit.build(d).write(sch)
    net = export_netlist(sch, folder)
    return net, net.read_text()


def _string_ends(units: list[Dev]) -> tuple[str, str]:
    count: dict[str, int] = {}
    for u in units:
        for n in u.nets[:2]:
            count[n] = count.get(n, 0) + 1
    ends = [n for n, c in count.items() if c == 1]
    if len(ends) != 2:
        raise ValueError(f"resistor string {units[0].prefix}: not a simple series string (ends {ends})")
    return ends[0], ends[1]


MIM1, MIM2 = "cap_mim_m3_1", "cap_mim_m3_2"


def stacked_partners(devs: list[Dev]) -> dict[str, Dev]:
    """m3_1 unit name -> its cap_mim_m3_2 partner: XCZS_i stacks on XCZ_i (blocks.ldo.circuit's Builder.mim
    names them so). A cap_mim_m3_2 with no such cap_mim_m3_1 unit is refused, named."""
    units = {dv.name: dv for dv in devs if dv.model == MIM1}
    out: dict[str, Dev] = {}
    for dv in devs:
        if dv.model != MIM2:
            continue
        pre, _, idx = dv.name.rpartition("_")
        base = f"{pre.removesuffix('S')}_{idx}" if pre.endswith("S") else None
        if base is None or base not in units:
            raise ValueError(f"X{dv.name}: a cap_mim_m3_2 with no cap_mim_m3_1 unit to stack on "
                             f"(expected X{base or dv.name + ' named <cap>S_<i>'}); the layout draws a "
                             "cap_mim_m3_2 only on top of its unit")
        if base in out:
            raise ValueError(f"X{dv.name}: X{base} already carries X{out[base].name}")
        out[base] = dv
    return out


def make_blocks(ly: db.Layout, devs: list[Dev]) -> list[Block]:
    blocks: list[Block] = []
    used: set[str] = set()
    mos = {dv.name: dv for dv in devs if dv.model.endswith("fet_g5v0d10v5")}

    # --- PNP 1:N centroid
    pnps = [dv for dv in devs if dv.model.startswith("pnp_05v5")]
    # --- pnp emitter follower (base not at the collector): 9 units in parallel drawn as a 3x3 array without
    #     dummies, both emitter pins on one net
    fol = [dv for dv in pnps if dv.nets[1] != dv.nets[0]]
    if fol:
        if len(fol) != 9 or len({tuple(dv.nets) for dv in fol}) != 1:
            raise ValueError(f"pnp follower: {len(fol)} units on {sorted({tuple(dv.nets) for dv in fol})}; "
                             "the layout draws 9 parallel units (one 3x3 array)")
        col, base, em = fol[0].nets
        p = pnp_array(3, 3, False)
        nm = {"E1": em, p.pins[1]: em, "B": base, "SUB": col}
        blocks.append(from_primitive(ly, p, nm, "pnp", "b_pnp_follower"))
        used |= {dv.name for dv in fol}
        pnps = [dv for dv in pnps if dv not in fol]
    if pnps:
        em: dict[str, list[Dev]] = {}
        for dv in pnps:
            em.setdefault(dv.nets[2], []).append(dv)
        (e1, g1), (en, gn) = sorted(em.items(), key=lambda kv: len(kv[1]))
        if len(g1) != 1 or len(gn) + 1 != 9:
            raise ValueError(f"PNP units {len(g1)} : {len(gn)}: the 3x3 centroid needs 1 : 8")
        col, base = pnps[0].nets[0], pnps[0].nets[1]
        p = pnp_array(3, 3, True)
        nm = {"E1": e1, p.pins[1]: en, "B": base, "SUB": col}
        blocks.append(from_primitive(ly, p, nm, "pnp", "b_pnp", dummy_lines(p, nm, "pnp")))
        used |= {dv.name for dv in pnps}

    # --- resistor strings
    strings: dict[str, list[Dev]] = {}
    for dv in devs:
        if dv.model.startswith("res_xhigh_po"):
            strings.setdefault(dv.prefix, []).append(dv)
    groups = [g for g in RES_GROUPS if all(s in strings for s in g)]
    grouped = {s for g in groups for s in g}
    groups += [(s,) for s in strings if s not in grouped]
    for g in groups:
        units = [strings[s] for s in g]
        w = float(units[0][0].model.rsplit("_", 1)[1].replace("p", "."))
        length = units[0][0].params["l"]
        body = {u.nets[2] for us in units for u in us}
        if len(body) != 1 or any(u.params["l"] != length or u.model != units[0][0].model for us in units for u in us):
            raise ValueError(f"resistor group {g}: units differ in size or body net")
        p = res_array(w, length, [len(us) for us in units], 1, 1)
        nm = {"B": body.pop()}
        for letter, us in zip("ABCDEF", units):
            a, b = _string_ends(us)
            nm[f"{letter}_P"], nm[f"{letter}_N"] = a, b
        tag = "b_res_" + "_".join(g).lower()
        blocks.append(from_primitive(ly, p, nm, "res", tag, dummy_lines(p, nm, tag)))
        used |= {u.name for us in units for u in us}

    # --- MiM capacitors (a capacitor whose units each have a cap_mim_m3_2 partner: one stacked array)
    caps: dict[str, list[Dev]] = {}
    for dv in devs:
        if dv.model == MIM1:
            caps.setdefault(dv.prefix, []).append(dv)
    partners = stacked_partners(devs)
    for c, us in caps.items():
        w, l = us[0].params["w"], us[0].params["l"]
        paired = [u for u in us if u.name in partners]
        if paired and len(paired) != len(us):
            raise ValueError(f"capacitor {c}: {len(paired)} of {len(us)} units have a cap_mim_m3_2 partner "
                             f"(units without: {[u.name for u in us if u.name not in partners]}); the layout "
                             "draws a capacitor's units all stacked or all plain")
        stacked = bool(paired)
        p = mim_array(w, l, [len(us)], dummies=False, stacked=stacked)
        top_net, bot_net = us[0].nets[0], us[0].nets[1]
        if stacked:
            w2, l2 = p.params["plate2"]
            for u in us:
                s = partners[u.name]
                if (s.params.get("w"), s.params.get("l")) != (w2, l2):
                    raise ValueError(f"X{s.name}: cap_mim_m3_2 W={s.params.get('w'):g} L={s.params.get('l'):g}, "
                                     f"the stacked unit of {c} ({w:g} x {l:g} um) draws W={w2:g} L={l2:g}")
                if s.nets != [u.nets[1], u.nets[0]]:
                    raise ValueError(f"X{s.name}: cap_mim_m3_2 on {s.nets} (c0 c1), the stacked unit of X{u.name} "
                                     f"draws it on {[u.nets[1], u.nets[0]]} (c0 = the bottom net, c1 = the top net)")
            used |= {partners[u.name].name for u in us}
        nm = {"A_TOP": top_net, "A_BOT": bot_net}
        blocks.append(from_primitive(ly, p, nm, "mim", f"b_cap_{c.lower()}"))
        used |= {u.name for u in us}

    # --- differential pair: two pfets of equal size and m >= 2 on one source that is also their body
    pf = [dv for dv in mos.values() if dv.model.startswith("pfet") and dv.params.get("m", 1) >= 2]
    for a in pf:
        b = next((b for b in pf if b is not a and b.params == a.params and b.nets[2] == a.nets[2]
                  and b.nets[1] != a.nets[1]
                  and a.nets[3] == a.nets[2] and b.nets[3] == b.nets[2]), None)
        if b and a.name not in used and b.name not in used:
            m = int(a.params["m"])
            p = diff_pair("pfet", a.params["w"], a.params["l"], units=m, rows=1, n_dummy=1)  # one row: LU.3
            nm = {"GA": a.nets[1], "GB": b.nets[1], "DA": a.nets[0], "DB": b.nets[0], "S": a.nets[2], "B": a.nets[3]}
            blocks.append(from_primitive(ly, p, nm, "pair", "b_pair", dummy_lines(p, nm, "pair")))
            used |= {a.name, b.name}
    # --- nfet mirror: a diode and an output of equal size on one gate and source
    nf_ = [dv for dv in mos.values() if dv.model.startswith("nfet") and dv.name not in used]
    for a in nf_:
        if a.nets[0] != a.nets[1] or a.params.get("m", 1) != 1 or a.params["w"] < 8:
            continue
        b = next((b for b in nf_ if b is not a and b.params == a.params and b.nets[1] == a.nets[0]
                  and b.nets[2] == a.nets[2] and b.nets[0] != a.nets[0]), None)
        if b and b.name not in used and a.name not in used:
            p = current_mirror("nfet", snap(a.params["w"] / 2), a.params["l"], (1, 1), units=2, rows=2, n_dummy=1)
            nm = {"REF": a.nets[0], "OUT": b.nets[0], "S": a.nets[2], "B": a.nets[3]}
            blocks.append(from_primitive(ly, p, nm, "mirror", "b_nmirror", dummy_lines(p, nm, "nmirror")))
            used |= {a.name, b.name}

    # --- pass device: the widest pfet
    pmax = max((dv for dv in mos.values() if dv.model.startswith("pfet")), key=lambda dv: dv.params["w"])
    j = current_density()
    blocks.append(pass_device(ly, "b_pass", pmax.params["w"], pmax.params["l"], int(pmax.params.get("nf", 1)),
                              {"D": pmax.nets[0], "G": pmax.nets[1], "S": pmax.nets[2]}, j["met3"], j["met4"], I_MAX))
    used.add(pmax.name)

    # --- every other MOS in its own ring (fingers = nf x m, split above MAX_NF)
    for dv in mos.values():
        if dv.name in used:
            continue
        kind = "nfet" if dv.model.startswith("nfet") else "pfet"
        nf = int(dv.params.get("nf", 1))
        m = int(dv.params.get("m", 1))
        wf = dv.params["w"] / nf
        total = nf * m
        parts = math.ceil(total / MAX_NF)
        sizes = [total // parts + (1 if i < total % parts else 0) for i in range(parts)]
        for i, n in enumerate(sizes):
            p = mos_in_ring(kind, wf, dv.params["l"], n)
            nm = dict(zip(["D", "G", "S", "B"], dv.nets))
            # a ring taller than wide (a wide single finger) lies on its side in the shelf-packed rows
            pb = cell_box(p.cell)
            blocks.append(from_primitive(ly, p, nm, "mos", f"b_{dv.name.lower()}_{i}", rotate=pb.h > pb.w))
        used.add(dv.name)
    missing = [dv.name for dv in devs if dv.name not in used]
    if missing:
        raise ValueError(f"devices not placed: {missing}")
    return blocks


# ------------------------------------------------------------------------------------------- floorplan
def floorplan(top: db.Cell, blocks: list[Block]) -> Box:
    """Rows from the bottom: PNP + cell resistors; divider + the other resistors; pair, mirror, caps;
    the MOS rings shelf-packed; the pass device alone at the right, top-aligned (far from the PNP)."""
    by = {b.name: b for b in blocks}
    pas = by["b_pass"]
    row0 = [b for b in blocks if b.kind == "pnp"] + [b for b in blocks if b.name == "b_res_r2a_r2b_r1"]
    row1 = [b for b in blocks if b.kind == "res" and b not in row0]
    row2 = [b for b in blocks if b.kind in ("pair", "mirror", "mim")]
    rest = [b for b in blocks if b.kind == "mos"]
    rest.sort(key=lambda b: -cell_box(b.cell).h)
    width = max(sum(cell_box(b.cell).w + GAP for b in r) for r in (row0, row1, row2) if r)
    rows = [row0, row1, row2]
    cur: list[Block] = []
    for b in rest:
        if cur and sum(cell_box(c.cell).w + GAP for c in cur) + cell_box(b.cell).w > width:
            rows.append(cur)
            cur = []
        cur.append(b)
    if cur:
        rows.append(cur)
    y = 8.0  # room for the VSS bus below and the pins that face it
    for r in rows:
        x = 0.0
        h = max(cell_box(b.cell).h for b in r)
        for b in r:
            cb = cell_box(b.cell)
            ox, oy = snap(x - cb.x1), snap(y - cb.y1)
            place(top, b.cell, ox, oy)
            b.box = Box(cb.x1 + ox, cb.y1 + oy, cb.x2 + ox, cb.y2 + oy)
            x += cb.w + GAP
        y = snap(y + h + GAP)
    y_top = y - GAP
    cb = cell_box(pas.cell)
    ox, oy = snap(width + 2 * GAP - cb.x1), snap(max(y_top, cb.h + 6.0) - cb.y2)
    place(top, pas.cell, ox, oy)
    pas.box = Box(cb.x1 + ox, cb.y1 + oy, cb.x2 + ox, cb.y2 + oy)
    return Box(0, 0, pas.box.x2, max(y_top, pas.box.y2))


def _shift(b: Box, dx: float, dy: float) -> Box:
    return Box(round(b.x1 + dx, 4), round(b.y1 + dy, 4), round(b.x2 + dx, 4), round(b.y2 + dy, 4))


# ---------------------------------------------------------------------------------------------- routing
def _layer_regions(top: db.Cell) -> dict[str, db.Region]:
    return {n: region(top, n).merged() for n in ("met1", "met2", "met3", "met4")}


def _dbox(b: Box, grow: float = 0.0) -> db.Box:
    return db.Box(round((b.x1 - grow) / sky130.DBU_UM), round((b.y1 - grow) / sky130.DBU_UM),
                  round((b.x2 + grow) / sky130.DBU_UM), round((b.y2 + grow) / sky130.DBU_UM))


def _stack_boxes(layer: str, x: float, y: float, horizontal: bool) -> dict[str, Box]:
    """The pads stack_up draws (for clearance checks), per layer."""
    from blocks.ldo.layout_route import CUT, STACK
    out: dict[str, Box] = {}
    i0 = STACK.index(layer)
    for i in range(i0, len(STACK) - 1):
        lo, hi = STACK[i], STACK[i + 1]
        bw, bh, aw, ah = _cut_pads(CUT[lo], horizontal)
        side = max(aw, ah, math.ceil(math.sqrt(sky130.RULES["met3.area"]) / 0.01) * 0.01)
        for name, box in ((lo, _box_c(x, y, bw, bh)), (hi, _box_c(x, y, side, side) if hi == "met3" else _box_c(x, y, aw, ah))):
            if name in out:
                o = out[name]
                box = Box(min(o.x1, box.x1), min(o.y1, box.y1), max(o.x2, box.x2), max(o.y2, box.y2))
            out[name] = box
    return out


_WIDE_CACHE: dict[int, tuple[int, db.Region]] = {}


def _wide(reg: db.Region) -> db.Region:
    """The parts of `reg` wider than WIDE in both directions (an opening by WIDE / 2)."""
    key = id(reg)
    hit = _WIDE_CACHE.get(key)
    if hit and hit[0] == reg.count():
        return hit[1]
    h = round(WIDE / 2 / sky130.DBU_UM)
    out = reg.sized(-h).sized(h) & reg
    _WIDE_CACHE[key] = (reg.count(), out)
    return out


SPACE = {"met1": 0.14, "met2": 0.14, "met3": 0.3, "met4": 0.3}
# met3 / met4 wider than 3 um keep 0.4 um (m3.3cd, m4.5ab); met2 wider than 3 um 0.28 (m2.3ab)
WIDE, WIDE_SPACE = 3.0, 0.4
WIDE_SPACE_M2 = 0.28
SHORT_PIN = 2.0  # um: a pin no longer than this on either side has few places for its stack (access's `avoid`)


def _take(top: db.Cell, grid: Grid, regs: dict[str, db.Region], t: Term, k: int, novia: set, horizontal: bool,
          x: float, y: float, i: int, j: int, pads: dict[str, Box], jogs: list[Box]) -> tuple[int, int, int]:
    """Draw terminal t's stack at (x, y) and its jogs onto node (i, j); book them in regs and the grid."""
    stack_up(top, t.layer, x, y, horizontal)
    for jg in jogs:
        rect(top, "met4", jg)
    for lname, b in list(pads.items()) + [("met4", jg) for jg in jogs]:
        regs[lname] = regs[lname] + db.Region(_dbox(b))
    touched = grid.mark_pin(0, [pads["met3"]], k, SPACE["met3"])
    touched |= grid.mark_pin(1, [pads["met4"], *jogs], k, SPACE["met4"])
    grid.owner[1, j, i] = k
    novia.update(touched)
    return (1, j, i)


def access(top: db.Cell, grid: Grid, regs: dict[str, db.Region], t: Term, k: int, novia: set,
           keepout: db.Region | None = None, ring_sides: bool = False,
           avoid: db.Region | None = None) -> tuple[int, int, int]:
    """Lift terminal t to met4 at a free spot of its metal and jog onto a grid node; returns the node.
    `avoid`: short pins still to be accessed (SHORT_PIN); a stack whose met4 comes within met4 spacing of
    one of them (other than t's own) is taken only when no other spot is free, since such a pin's stack
    has no other place to go (seen: a MiM foot's jog toward its neighbour foot, 0.7 um away, left the
    neighbour no met4 room)."""
    M = t.box
    horizontal = M.w >= M.h
    own = db.Region(_dbox(M))
    cands = []
    # stack positions along the metal: grid columns (rows) inside it, else its centre; each with the
    # nodes around it, nearest first
    if horizontal:
        y = snap(M.cy)
        i_lo = math.ceil((M.x1 + 0.3 - grid.x0) / PITCH)
        i_hi = math.floor((M.x2 - 0.3 - grid.x0) / PITCH)
        xs = [snap(grid.x0 + i * PITCH) for i in range(i_lo, i_hi + 1)] or [snap(M.cx)]
        # a thin bar (a gate bar) may take its stack slightly off its centre line
        dys = (0.0,) if M.h >= 0.3 else (0.0, 0.05, 0.1, -0.05, -0.1)
        # at most 60 columns per offset: a long bar (a gate bar of many fingers) still reaches its
        # off-centre rows when a strap under it blocks every centred stack
        pos = [(x, snap(y + dy)) for dy in dys for x in sorted(xs, key=lambda x: abs(x - t.at[0]))[:60]]
    else:
        x = snap(M.cx)
        j_lo = math.ceil((M.y1 + 0.3 - grid.y0) / PITCH)
        j_hi = math.floor((M.y2 - 0.3 - grid.y0) / PITCH)
        ys = [snap(grid.y0 + j * PITCH) for j in range(j_lo, j_hi + 1)] or [snap(M.cy)]
        # a thin bar (the gate bar of a ring laid on its side) likewise
        dxs = (0.0,) if M.w >= 0.3 else (0.0, 0.05, 0.1, -0.05, -0.1)
        pos = [(snap(x + dx), y) for dx in dxs for y in sorted(ys, key=lambda y: abs(y - t.at[1]))[:60]]
    # last, the two ends of the metal (its own pad just inside): a short bar whose middle is next to another
    # pin's stack (a single-finger gate bar beside its drain)
    pb = _stack_boxes(t.layer, 0.0, 0.0, horizontal)[t.layer]
    if horizontal:
        ends = [(snap(M.x1 + pb.w / 2), snap(M.cy)), (snap(M.x2 - pb.w / 2), snap(M.cy))]
    else:
        ends = [(snap(M.cx), snap(M.y1 + pb.h / 2)), (snap(M.cx), snap(M.y2 - pb.h / 2))]
    pos += [e for e in ends if e not in pos]
    for x, y in pos:
        i0, j0 = int(round((x - grid.x0) / PITCH)), int(round((y - grid.y0) / PITCH))
        near = [(i0 + di, j0 + dj) for di in (-1, 0, 1, -2, 2) for dj in (-1, 0, 1, -2, 2)]
        near.sort(key=lambda q: abs(grid.x0 + q[0] * PITCH - x) + abs(grid.y0 + q[1] * PITCH - y))
        cands += [(x, y, i, j) for i, j in near]
    others = avoid.not_interacting(own) if avoid is not None else db.Region()
    fallback = None
    for x, y, i, j in cands:
        if not (0 <= i < grid.nx and 0 <= j < grid.ny) or grid.owner[1, j, i] != -1:
            continue
        nx_, ny_ = grid.xy(i, j)
        pads = _stack_boxes(t.layer, x, y, horizontal)
        h = WIRE / 2
        jogs = [Box(min(x, nx_) - h, y - h, max(x, nx_) + h, y + h),      # along x at the stack's y,
                Box(nx_ - h, min(y, ny_) - h, nx_ + h, max(y, ny_) + h)]  # then along y to the node
        ok = True
        for lname, b in list(pads.items()) + [("met4", jg) for jg in jogs]:
            if keepout is not None and lname in ("met3", "met4") and \
                    not keepout.interacting(db.Region(_dbox(b))).is_empty():
                ok = False
                break
            near = regs[lname].interacting(db.Region(_dbox(b, SPACE[lname] - 0.001)))
            if lname != "met1":
                ws = WIDE_SPACE_M2 if lname == "met2" else WIDE_SPACE
                wide = _wide(regs[lname]).interacting(db.Region(_dbox(b, ws - 0.001)))
                if lname == t.layer:
                    wide = wide.not_interacting(own)
                if not wide.is_empty():
                    ok = False
                    break
            if lname == t.layer:
                near = near - own.interacting(own)  # its own metal is fine
                near = near.not_interacting(own)
            if not near.is_empty():
                ok = False
                break
        if not ok:
            continue
        if not others.is_empty() and any(not others.interacting(db.Region(_dbox(b, SPACE["met4"] - 0.001))).is_empty()
                                         for b in (pads["met4"], *jogs)):
            fallback = fallback or (x, y, i, j, pads, jogs)
            continue
        return _take(top, grid, regs, t, k, novia, horizontal, x, y, i, j, pads, jogs)
    if fallback is not None:
        return _take(top, grid, regs, t, k, novia, horizontal, *fallback)
    if not ring_sides:
        # a guard-ring pin: try the ring's other sides
        pt = db.Point(round(t.at[0] / sky130.DBU_UM), round(t.at[1] / sky130.DBU_UM))
        poly = next((p for p in regs[t.layer].each() if p.inside(pt) and p.holes() > 0), None)
        if poly is not None:
            o = poly.bbox()
            hbb = db.Polygon(list(poly.each_point_hole(0))).bbox()
            d = sky130.DBU_UM
            sides = [Box(o.left * d, o.bottom * d, hbb.left * d, o.top * d), Box(hbb.right * d, o.bottom * d, o.right * d, o.top * d),
                     Box(hbb.left * d, o.bottom * d, hbb.right * d, hbb.bottom * d), Box(hbb.left * d, hbb.top * d, hbb.right * d, o.top * d)]
            for sd in sides:
                sd = Box(*(round(v, 4) for v in sd))
                try:
                    return access(top, grid, regs, Term(t.net, t.layer, sd, (sd.cx, sd.cy)), k, novia, keepout, True,
                                  avoid)
                except RuntimeError:
                    continue
    raise RuntimeError(f"no access to a {t.layer} pin of net {t.net} at {t.at} (box {tuple(M)})")


def _reserve_exits(grid: Grid, groups: dict[str, list[list[tuple[int, int, int]]]], index: dict[str, int],
                   novia: set) -> None:
    """A terminal node left with a single free neighbour (its pads' spacing blocks the others) keeps that
    neighbour for its own net, and so on along the escape while it stays single: a net routed earlier could
    otherwise take the only way out (seen: XMK1's drain node in the top MOS row, walled in by another net's
    path below it once the stacked MiM arrays narrowed the rows)."""
    own = grid.owner
    for n, gs in groups.items():
        k = index[n]
        for g in gs:
            if len(g) != 1:
                continue
            cur, seen = g[0], {g[0]}
            while True:
                l, j, i = cur
                nxt = [m for m in ((l, j, i + 1), (l, j, i - 1), (l, j + 1, i), (l, j - 1, i), (1 - l, j, i))
                       if 0 <= m[1] < grid.ny and 0 <= m[2] < grid.nx and m not in seen
                       and not (m[0] != l and cur in novia) and own[m] in (-1, k)]
                if len(nxt) != 1 or own[nxt[0]] == k:
                    break
                cur = nxt[0]
                own[cur] = k
                seen.add(cur)


def route_all(top: db.Cell, blocks: list[Block], outline: Box, ports: list[str]) -> dict:
    """Access every terminal, draw the wide nets, route every net; returns routing statistics."""
    regs = _layer_regions(top)
    x0, y0 = snap(outline.x1 - 1.4), snap(outline.y1 - 1.4)
    grid = Grid(x0, y0, int((outline.w + 2.8) / PITCH) + 1, int((outline.h + 2.8) / PITCH) + 1)
    # obstacles: every met3 / met4 shape of the blocks, and a keep-out around the MiM plates
    # keep capm.2b's 1.2 um (+ the bottom plate's 0.14) from every MiM plate
    clear = sky130.RULES["capm.bottom_space"] + sky130.RULES["capm.enc_met3"]
    keepout = db.Region()
    for p in region(top, "capm").merged().each():
        bb = p.bbox()
        box = Box(bb.left * 1e-3, bb.bottom * 1e-3, bb.right * 1e-3, bb.top * 1e-3)
        grid.mark(0, box, -2, clear)
        grid.mark(1, box, -2, clear)
        keepout += db.Region(_dbox(box, clear))
    for li, name in ((0, "met3"), (1, "met4")):
        for p in regs[name].each():
            bb = p.bbox()
            grid.mark(li, Box(bb.left * 1e-3, bb.bottom * 1e-3, bb.right * 1e-3, bb.top * 1e-3), -2, SPACE[name])
        for p in _wide(regs[name]).each():
            bb = p.bbox()
            grid.mark(li, Box(bb.left * 1e-3, bb.bottom * 1e-3, bb.right * 1e-3, bb.top * 1e-3), -2, WIDE_SPACE)
    nets = sorted({t.net for b in blocks for t in b.terms} | set(ports) | {n for b in blocks for n in b.wide})
    index = {n: i for i, n in enumerate(nets)}
    groups: dict[str, list[list[tuple[int, int, int]]]] = {n: [] for n in nets}
    # wide nets: the pass device's spines (met4) and the VSS bus (met3, bottom edge)
    for b in blocks:
        for n, sp in b.wide.items():
            nodes = []
            for i in range(grid.nx):
                for j in range(grid.ny):
                    x, y = grid.xy(i, j)
                    if sp.x1 + 0.2 <= x <= sp.x2 - 0.2 and sp.y1 + 0.2 <= y <= sp.y2 - 0.2:
                        grid.owner[1, j, i] = index[n]
                        nodes.append((1, j, i))
            groups[n].append(nodes)
    jd = current_density()
    vss_w = snap(math.ceil(I_MAX / jd["met3"] * 10) / 10 + 0.5)
    vss = Box(outline.x1, 1.0, outline.x2, snap(1.0 + vss_w))
    rect(top, "met3", vss)
    vnodes = []
    for i in range(grid.nx):
        for j in range(grid.ny):
            x, y = grid.xy(i, j)
            if vss.x1 + 0.2 <= x <= vss.x2 - 0.2 and vss.y1 + 0.2 <= y <= vss.y2 - 0.2:
                grid.owner[0, j, i] = index["VSS"]
                vnodes.append((0, j, i))
    grid.mark(0, vss, -2, WIDE_SPACE)
    for (l, j, i) in vnodes:
        grid.owner[l, j, i] = index["VSS"]
    groups["VSS"].append(vnodes)
    regs["met3"] = regs["met3"] + db.Region(_dbox(vss))
    # pin access: the pass device's pins first (wide), then the MiM arrays' (two short spine feet 0.7 um apart),
    # then the rest. MiM-first was tried when the helper MiM's hg foot found no stack column with the pnp
    # follower added; it did not fix that (GAP 3.2 did) but is the order this layout was signed off with
    failed = []
    novia: set = set()
    pending = {id(t): t.box for b in blocks for t in b.terms if max(t.box.w, t.box.h) <= SHORT_PIN}
    for b in sorted(blocks, key=lambda b: (b.kind != "pass", b.kind != "mim")):
        for t in b.terms:
            avoid = db.Region()
            for pb in pending.values():
                avoid.insert(_dbox(pb))
            try:
                groups[t.net].append([access(top, grid, regs, t, index[t.net], novia,
                                             None if b.kind == "mim" else keepout, avoid=avoid)])
            except RuntimeError as e:
                failed.append(str(e))
            pending.pop(id(t), None)
    _reserve_exits(grid, groups, index, novia)
    stats = {"nets": 0, "unrouted": [], "access_failed": failed, "paths": {}, "terminals": {}}
    order = sorted(nets, key=lambda n: (n in ("VSS", "VIN", "VOUT"), len(groups[n])))
    for n in order:
        g = [x for x in groups[n] if x]
        if len(g) < 2:
            continue
        paths = route_net(grid, index[n], g, novia=novia)
        if paths is None:
            stats["unrouted"].append(n)
            continue
        draw_paths(top, grid, paths)
        stats["nets"] += 1
        stats["paths"][n] = [[(l, *grid.xy(i, j)) for (l, j, i) in path] for path in paths]
        stats["terminals"][n] = len(g)
        if n not in ports:  # name the net where its first wire starts (Magic's extraction keeps the name)
            l, j, i = paths[0][0]
            x, y = grid.xy(i, j)
            lab = ("met3_label", "met4_label")[l]
            top.shapes(top.layout().layer(*sky130.layer(lab))).insert(
                db.Text(n, db.Trans(db.Vector(round(x / sky130.DBU_UM), round(y / sky130.DBU_UM)))))
    return {**stats, "vss_bus": vss}


def _close_notches(top: db.Cell) -> None:
    """Fill what access jogs and routed paths can enclose on met3/met4: a hole below the layer's minimum hole
    area (seen: a 0.3 x 0.525 um hole between a jog and a path on met4, m4.7, whose corners also broke m4.1
    diagonally), and slivers and notches narrower than the minimum space. Holes are inside one polygon (one
    net) and the closing by just under half the minimum space fills only gaps that would already break that
    spacing, so neither can join two nets that are legally apart."""
    for name in ("met3", "met4"):
        li = top.layout().find_layer(*sky130.layer(name))
        if li is None:
            continue
        half = round((sky130.RULES[f"{name}.space"] / 2 - 0.01) / sky130.DBU_UM)
        reg = db.Region(top.shapes(li)).merged()
        small = 1.5 * sky130.RULES[f"{name}.hole_area"] / sky130.DBU_UM ** 2  # with margin, in dbu^2
        reg = (reg + reg.holes().with_area(0, round(small), False)).merged()
        top.shapes(li).clear()
        top.shapes(li).insert(reg.sized(half).sized(-half))


# ------------------------------------------------------------------------------------------------ build
def layout(d: circuit.Design | None = None, folder: Path | None = None) -> tuple[db.Layout, db.Cell, str, dict]:
    """Draw the LDO; returns (layout, top cell, reference netlist text, info)."""
    folder = Path(folder) if folder else build_dir() / "layout"
    t0 = time.monotonic()
    _, ref_text = reference(d, folder / "ref")
    ports, devs = parse_netlist(ref_text, NAME)
    ly = new_layout()
    top = ly.create_cell(NAME)
    blocks = make_blocks(ly, devs)
    t_blocks = time.monotonic() - t0
    outline = floorplan(top, blocks)
    for b in blocks:  # terminals into top coordinates
        dx, dy = b.box.x1 - cell_box(b.cell).x1, b.box.y1 - cell_box(b.cell).y1
        b.terms = [Term(t.net, t.layer, _shift(t.box, dx, dy), (t.at[0] + dx, t.at[1] + dy)) for t in b.terms]
        b.wide = {n: _shift(w, dx, dy) for n, w in b.wide.items()}
    top.flatten(True)
    t1 = time.monotonic()
    stats = route_all(top, blocks, outline, ports)
    t_route = time.monotonic() - t1
    _close_notches(top)
    # pins: VIN / VOUT at the top of the pass device's spines (met4), VSS at the bus's left end (met3)
    pas = next(b for b in blocks if b.kind == "pass")
    for n, sp in pas.wide.items():
        pin(top, "met4", Box(sp.x1, snap(sp.y2 - 2.0), sp.x2, sp.y2), n)
    v = stats["vss_bus"]
    pin(top, "met3", Box(v.x1, v.y1, snap(v.x1 + 3.0), v.y2), "VSS")
    extra = [ln for b in blocks for ln in b.ref_extra]
    ref = ref_text.replace(".ends", "* dummy devices drawn by the primitives (all terminals on one net each)\n"
                           + "\n".join(extra) + "\n.ends", 1) if extra else ref_text
    bb = cell_box(top)
    info = {"blocks": len(blocks),
            "routing": {k: v for k, v in stats.items() if k not in ("vss_bus", "paths", "terminals")},
            "paths": stats["paths"], "terminals": stats["terminals"],
            "bbox_um": (round(bb.w, 2), round(bb.h, 2)), "area_mm2": round(bb.w * bb.h * 1e-6, 5),
            "area_um2": exact_area_um2(top),  # the exact value the area gates judge (area_mm2: display)
            "seconds": {"blocks": round(t_blocks, 1), "route": round(t_route, 1)},
            "blocks_at": {b.name: tuple(b.box) for b in blocks},
            "wide": {n: tuple(w) for n, w in pas.wide.items()}, "vss_bus": tuple(v),
            "current_density": {k: current_density()[k] for k in ("met3", "met4", "via2", "via3")}}
    return ly, top, ref, info


def write(d: circuit.Design | None = None, out: Path | None = None) -> tuple[Path, Path, dict]:
    out = Path(out) if out else build_dir()
    ly, top, ref, info = layout(d, out / "layout")
    gds = write_gds(ly, top, out / f"{NAME}.gds")
    ref_path = out / "layout" / f"{NAME}.ref.spice"
    ref_path.write_text(ref)
    return gds, ref_path, info


def signoff(gds: Path, ref: Path, out: Path, pex: bool = True) -> dict:
    """The shared layout check (joltkit.verify.signoff.check_layout: both DRC engines, LVS, device units,
    rings) and the light R+C extraction; the record carries the digest of the circuit's LVS netlist."""
    from joltkit import records
    from joltkit.verify.signoff import check_layout
    rec = check_layout(gds, NAME, ref, out)
    # the circuit's own LVS netlist (xschem's export) lies beside the reference `write` made from it
    rec[records.KEY] = records.netlist_sha256(Path(ref).parent / "ref" / f"{NAME}.spice")
    if pex:
        t = time.monotonic()
        from blocks.ldo.postlayout import extract_pex  # light R+C: see docs/ldo/postlayout.md
        from joltkit.verify.magic import NOMINAL_STYLE  # the other post-layout styles: blocks.ldo.postlayout
        p = extract_pex(gds, out / "pex", NOMINAL_STYLE)
        final = out.parent / f"{NAME}_pex.spice"
        final.write_text(p.read_text())
        rec["pex"] = str(final)
        rec["seconds"]["pex"] = round(time.monotonic() - t, 1)
    return rec


def op_point(netlist: Path, folder: Path, vin: float = 3.3, iload: float = 1e-3, corner: str = "tt",
             temp: float = 27.0) -> float:
    """VOUT (V) of `.subckt joltkit_ldo VIN VOUT VSS` from `netlist` at one operating point (ideal supply
    and load current around the block, as a bench does)."""
    from blocks.ldo.benches.decks import _head  # the LDO benches' DUT wiring, load and start guesses
    from joltkit.sim import ngspice
    deck = ngspice.write_deck(folder, _head(Path(netlist), vin, iload), corner=corner, temp=temp,
                              control="op", measures={"vout": "v(vout)"})
    res = ngspice.run(deck, timeout=1800, allow_failed=True)
    return res.values.get("vout", math.nan)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--no-pex", action="store_true")
    ap.add_argument("--no-signoff", action="store_true")
    ap.add_argument("--op", action="store_true",
                    help="also simulate one op point (tt 27 C, 3.3 V, 1 mA) on the schematic and PEX netlists")
    a = ap.parse_args(argv)
    t0 = time.monotonic()
    run_stamp = provenance.stamp()  # commit and date of this run, named on the pages that read its record
    out = build_dir()
    gds, ref, info = write(out=out)
    print(f"wrote {gds}  blocks {info['blocks']}  bbox {info['bbox_um'][0]} x {info['bbox_um'][1]} um "
          f"= {info['area_mm2']} mm2  routing {info['routing']}")
    if a.no_signoff:
        return 0
    rec = signoff(gds, ref, out / "layout", pex=not a.no_pex)
    rec["seconds"] = {**info["seconds"], **rec["seconds"]}
    rec.update({k: v for k, v in info.items() if k != "seconds"})
    rec.update(run_stamp, command=provenance.command("blocks.ldo.layout", argv or sys.argv[1:]))
    import json
    (out / "layout" / "signoff.json").write_text(json.dumps(rec, indent=1, default=str))
    print(f"{'check':<14}{'result':<40}{'time':>8}")
    rows = [("draw blocks", f"{info['blocks']} blocks", rec["seconds"].get("blocks")),
            ("place+route", f"{info['routing']['nets']} nets, unrouted {info['routing']['unrouted']}", rec["seconds"].get("route")),
            ("KLayout DRC", f"{rec['klayout_drc']} {rec['klayout_drc_rules'] or ''}", rec["seconds"].get("klayout_drc")),
            ("Magic DRC", f"{rec['magic_drc']} {rec['magic_drc_rules'] or ''}", rec["seconds"].get("magic_drc")),
            ("LVS", rec["lvs"], rec["seconds"].get("lvs")),
            ("guard rings", rec["guard_rings"], None),
            ("device units", rec["device_units"], None),
            ("area", area_check(info)[1], None),
            ("PEX", rec.get("pex", "not run"), rec["seconds"].get("pex"))]
    for n, r, s in rows:
        print(f"{n:<14}{str(r)[:200]:<40}{'' if s is None else f'{s:.1f} s':>8}")
    if a.op and "pex" in rec:
        from joltkit.sim.ngspice import si
        for tag, net in (("sch", out / "layout" / "ref" / f"{NAME}.spice"), ("PEX", Path(rec["pex"]))):
            t = time.monotonic()
            v = op_point(net, out / "layout" / f"op_{tag}")
            rec[f"vout_{tag}"] = v
            print(f"{'VOUT ' + tag:<14}{si(v, 'V', 5):<40}{time.monotonic() - t:>6.1f} s")
        (out / "layout" / "signoff.json").write_text(json.dumps(rec, indent=1, default=str))
    print(f"total {time.monotonic() - t0:.1f} s")
    # held against UNMET.yaml (view layout): a finding not listed, or a listed check now clean, fails
    from joltkit.spec import unmet
    from joltkit.verify.signoff import layout_rows
    rc = unmet.reconcile(unmet.load(), "ldo", "layout", "signoff", layout_rows(rec, str(gds.name)))
    print(rc.text())
    return 0 if rc.ok and area_check(info)[0] else unmet.EXIT_DISAGREES


if __name__ == "__main__":
    sys.exit(main())
