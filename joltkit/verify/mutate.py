"""Layout mutations for planted-fault tests: each returns a description of what it changed.

They act on a flat primitive cell in place (callers work on a fresh Primitive).
"""
from __future__ import annotations

import klayout.db as db

from joltkit.pdk import sky130


def _li(cell: db.Cell, name: str) -> int:
    return cell.layout().layer(*sky130.layer(name))


def pin_box(cell: db.Cell, layer: str, name: str) -> db.Box:
    """The drawn shape on `layer` under the label `name` (the pin's metal), in dbu."""
    labels = [s.text for s in cell.shapes(_li(cell, f"{layer}_label")).each() if s.is_text() and s.text.string == name]
    if not labels:
        raise ValueError(f"no {layer} label {name!r} in {cell.name}")
    pt = labels[0].trans.disp
    for s in cell.shapes(_li(cell, layer)).each():
        if s.is_box() and s.box.contains(db.Point(pt.x, pt.y)):
            return s.box
    raise ValueError(f"label {name!r} on {layer} sits on no rectangle")


def move_box(cell: db.Cell, layer: str, box: db.Box, dx: int, dy: int) -> str:
    """Move every shape on `layer` (and its pin purpose and label) that lies inside `box` by (dx, dy) dbu."""
    moved = 0
    for lname in (layer, f"{layer}_pin", f"{layer}_label"):
        if lname not in sky130.LAYERS:
            continue
        shapes = cell.shapes(_li(cell, lname))
        for s in list(shapes.each()):
            if s.bbox().inside(box) or s.bbox() == box:
                s.transform(db.Trans(dx, dy))
                moved += 1
    if not moved:
        raise ValueError(f"nothing on {layer} inside {box}")
    return f"moved {moved} shapes on {layer} by ({dx}, {dy}) dbu"


def add_bridge(cell: db.Cell, layer: str, a: db.Box, b: db.Box, width: int = 300) -> str:
    """Draw a straight vertical bridge on `layer` from the centre of `a` to the centre of `b` (a short)."""
    x = a.center().x
    y1, y2 = sorted((a.center().y, b.center().y))
    cell.shapes(_li(cell, layer)).insert(db.Box(x - width // 2, y1, x + width // 2, y2))
    return f"bridged {layer} at x={x} from y={y1} to y={y2}"


def cut_gap(cell: db.Cell, layer: str, box: db.Box, x: int, gap: int = 300) -> str:
    """Open a wire: remove a `gap`-wide vertical slice of `layer` across `box` at x (dbu)."""
    slot = db.Region(db.Box(x - gap // 2, box.bottom - 1, x + gap // 2, box.top + 1))
    for lname in (layer, f"{layer}_pin"):  # the pin purpose conducts in extraction too
        if lname not in sky130.LAYERS:
            continue
        li = _li(cell, lname)
        metal = db.Region(cell.shapes(li)) - slot
        cell.shapes(li).clear()
        cell.shapes(li).insert(metal)
    return f"cut {layer} at x={x}"


def delete_layer(cell: db.Cell, layer: str) -> str:
    n = cell.shapes(_li(cell, layer)).size()
    cell.shapes(_li(cell, layer)).clear()
    return f"deleted {n} shapes on {layer}"


# ---------------------------------------------------------------------------------------------------------
# Seeded mutations for the fault campaign (joltkit/verify/campaign.py). Each takes the flat cell and a
# random.Random, picks its target among the candidates the cell offers, checks that the intended defect is
# really in the geometry (a spacing/width below the rule, a net count that changed, ...) and returns a
# Mutation. A cell that offers no candidate raises NotApplicable.
# ---------------------------------------------------------------------------------------------------------
import random  # noqa: E402
from dataclasses import dataclass, field  # noqa: E402

METALS = ("li1", "met1", "met2", "met3")
CUT_LAYERS = ("licon", "mcon", "via", "via2", "via3")
POLY_RES_MARK = (66, 13)  # poly resistor body marker (res_xhigh_po): the body does not join its two heads


class NotApplicable(ValueError):
    """The cell has nothing this mutation can act on (e.g. no N-well to shrink)."""


@dataclass
class Mutation:
    kind: str
    variant: str
    description: str
    net_count: tuple[int, int] | None = None  # conductor nets before, after (mutate.net_count)
    facts: dict = field(default_factory=dict)  # computed facts used to judge an uncaught mutant


def _um(v: int) -> float:
    return round(v * sky130.DBU_UM, 4)


def _dbu(rule_um: float) -> int:
    return int(round(rule_um / sky130.DBU_UM))


def _half_rule(rule_um: float) -> int:
    """About half a rule, on the 5 nm grid, in dbu: a value that clearly violates it."""
    g = _dbu(sky130.GRID_UM)
    return max(g, (_dbu(rule_um) // 2) // g * g)


def _raw_region(cell: db.Cell, ld: tuple[int, int]) -> db.Region:
    li = cell.layout().find_layer(*ld)
    return db.Region(cell.begin_shapes_rec(li)) if li is not None else db.Region()


def _reg(cell: db.Cell, name: str) -> db.Region:
    return _raw_region(cell, sky130.layer(name))


def conductor(cell: db.Cell, name: str) -> db.Region:
    """A routing layer as it conducts: drawing plus pin purpose, merged."""
    r = _reg(cell, name)
    if f"{name}_pin" in sky130.LAYERS:
        r = r + _reg(cell, f"{name}_pin")
    return r.merged()


def _replace(cell: db.Cell, name: str, region: db.Region) -> None:
    li = _li(cell, name)
    cell.shapes(li).clear()
    cell.shapes(li).insert(region.merged())


def net_count(cell: db.Cell) -> int:
    """Number of connected conductor nets of a flat cell (see _netlister)."""
    l2n, _ = _netlister(cell)
    top = l2n.netlist().top_circuit()
    return sum(1 for _ in top.each_net()) if top is not None else 0


def _netlister(cell: db.Cell) -> tuple[db.LayoutToNetlist, dict[str, db.Region]]:
    """Conductor connectivity of a flat cell: poly (resistor bodies cut out), source/drain and tap
    diffusion (diff minus gates), li1, met1-met4, the MiM top plate, joined by licon/mcon/via/via2/via3.
    Wells and the substrate are left out, so two taps joined only through a well count as two nets (a
    conservative count: it never hides an open)."""
    ly = cell.layout()
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, cell, []))

    def mk(name: str) -> db.Region:
        li = ly.find_layer(*sky130.layer(name))
        if li is None:
            li = ly.layer(*sky130.layer(name))
        return l2n.make_layer(li, name)

    def mk_raw(ld: tuple[int, int], nm: str) -> db.Region:
        li = ly.find_layer(*ld)
        if li is None:
            li = ly.layer(*ld)
        return l2n.make_layer(li, nm)

    poly, diff, tap = mk("poly"), mk("diff"), mk("tap")
    resmark = mk_raw(POLY_RES_MARK, "polyres")
    poly_c = poly - resmark
    sd = (diff + tap) - poly
    capm = mk("capm")
    layers = {"poly": poly_c, "sd": sd, "capm": capm}
    for m in METALS + ("met4",):
        r = mk(m)
        if f"{m}_pin" in sky130.LAYERS:
            r = r + mk(f"{m}_pin")
        layers[m] = r
    cuts = {c: mk(c) for c in CUT_LAYERS}
    via3_on, via3_off = cuts["via3"] & capm, cuts["via3"] - capm
    for nm, r in list(layers.items()) + [("licon", cuts["licon"]), ("mcon", cuts["mcon"]), ("via", cuts["via"]),
                                         ("via2", cuts["via2"]), ("via3_on", via3_on), ("via3_off", via3_off)]:
        if l2n.layer_name(r) in (None, ""):  # derived layers need a name; drawn ones have one
            l2n.register(r, f"c_{nm}")
        l2n.connect(r)
    pairs = [("licon", "poly"), ("licon", "sd"), ("licon", "li1"), ("mcon", "li1"), ("mcon", "met1"),
             ("via", "met1"), ("via", "met2"), ("via2", "met2"), ("via2", "met3")]
    for c, m in pairs:
        l2n.connect(cuts[c], layers[m])
    l2n.connect(via3_off, layers["met3"])
    l2n.connect(via3_off, layers["met4"])
    l2n.connect(via3_on, capm)
    l2n.connect(via3_on, layers["met4"])
    l2n.extract_netlist()
    return l2n, layers


def _anchors(cell: db.Cell) -> list[tuple[str, db.Point]]:
    """Points that stand for what a circuit connects to: each poly piece (gates, resistor heads), each
    source/drain/tap piece, each MiM top plate and the met3 under it (bottom plate), each label."""
    ly = cell.layout()
    poly_c = _reg(cell, "poly") - _raw_region(cell, POLY_RES_MARK)
    sd = (_reg(cell, "diff") + _reg(cell, "tap")) - _reg(cell, "poly")
    capm = _reg(cell, "capm")
    out: list[tuple[str, db.Point]] = []
    for name, r in (("poly", poly_c), ("sd", sd), ("capm", capm), ("met3", conductor(cell, "met3") & capm)):
        out += [(name, _inner_point(p)[0]) for p in r.merged().each()]
    for m in METALS + ("met4",):
        li = ly.find_layer(*sky130.layer(f"{m}_label"))
        if li is not None:
            out += [(m, s.text.trans.disp.to_p()) for s in cell.shapes(li).each() if s.is_text()]
    return out


def terminal_partition(cell: db.Cell, anchors: list[tuple[str, db.Point]]) -> frozenset:
    """How the anchors (see _anchors) fall into conductor nets: a set of sets of anchor indices."""
    l2n, layers = _netlister(cell)
    groups: dict[object, set[int]] = {}
    for i, (layer, pt) in enumerate(anchors):
        net = l2n.probe_net(layers[layer], pt)
        groups.setdefault(net.cluster_id if net is not None else ("none", i), set()).add(i)
    return frozenset(frozenset(g) for g in groups.values())


def _shuffled(rng: random.Random, items) -> list:
    items = list(items)
    rng.shuffle(items)
    return items


def _gap_box(ep: db.EdgePair) -> tuple[db.Box, str, int, int] | None:
    """For two parallel axis-aligned facing edges: the box between them over their common span, the axis the
    gap runs along ('x' or 'y'), and the span's low/high coordinates. None for any other pair."""
    a, b = ep.first, ep.second
    if a.dy() == 0 and b.dy() == 0:
        lo = max(min(a.p1.x, a.p2.x), min(b.p1.x, b.p2.x))
        hi = min(max(a.p1.x, a.p2.x), max(b.p1.x, b.p2.x))
        if hi <= lo or a.p1.y == b.p1.y:
            return None
        y1, y2 = sorted((a.p1.y, b.p1.y))
        return db.Box(lo, y1, hi, y2), "y", lo, hi
    if a.dx() == 0 and b.dx() == 0:
        lo = max(min(a.p1.y, a.p2.y), min(b.p1.y, b.p2.y))
        hi = min(max(a.p1.y, a.p2.y), max(b.p1.y, b.p2.y))
        if hi <= lo or a.p1.x == b.p1.x:
            return None
        x1, x2 = sorted((a.p1.x, b.p1.x))
        return db.Box(x1, lo, x2, hi), "x", lo, hi
    return None


def _bump(gap: db.Box, axis: str, lo: int, hi: int, width: int, leave: int, rng: random.Random,
          from_low: bool) -> db.Box:
    """A box `width` wide inside the span [lo, hi], filling the gap but for `leave` dbu on the far side."""
    g = _dbu(sky130.GRID_UM)
    start = lo + (rng.randrange(0, (hi - lo - width) // g + 1) * g if hi - lo > width else 0)
    end = min(hi, start + width)
    if axis == "y":
        y1, y2 = (gap.bottom, gap.top - leave) if from_low else (gap.bottom + leave, gap.top)
        return db.Box(start, y1, end, y2)
    x1, x2 = (gap.left, gap.right - leave) if from_low else (gap.left + leave, gap.right)
    return db.Box(x1, start, x2, end)


def spacing_violation(cell: db.Cell, rng: random.Random) -> Mutation:
    """Move an edge of a metal shape towards its neighbour so that about half the minimum space is left."""
    for layer in _shuffled(rng, METALS):
        r = conductor(cell, layer)
        if r.is_empty():
            continue
        space, width = _dbu(sky130.RULES[f"{layer}.space"]), _dbu(sky130.RULES[f"{layer}.width"])
        before = r.space_check(space).count()
        pairs = list(r.space_check(3 * space, False, db.Metrics.Projection).each())
        for ep in _shuffled(rng, pairs)[:200]:
            g = _gap_box(ep)
            if g is None or g[3] - g[2] < width:
                continue
            gap, axis, lo, hi = g
            leave = _half_rule(sky130.RULES[f"{layer}.space"])
            if (gap.height() if axis == "y" else gap.width()) <= leave:
                continue
            bump = _bump(gap, axis, lo, hi, min(hi - lo, 2 * width), leave, rng, rng.random() < 0.5)
            if r.interacting(db.Region(bump)).count() != 1:
                continue  # the bump must grow one shape only, not join two
            after = (r + db.Region(bump)).merged()
            if after.space_check(space).count() <= before:
                continue
            cell.shapes(_li(cell, layer)).insert(bump)
            return Mutation("spacing", layer, f"{layer} edge moved to leave {_um(leave)} um "
                            f"(rule {sky130.RULES[f'{layer}.space']} um) at {bump.to_dtype(sky130.DBU_UM)}",
                            facts={"layer": layer, "space_um": _um(leave)})
    raise NotApplicable("no metal gap to close")


def narrow_wire(cell: db.Cell, rng: random.Random) -> Mutation:
    """Neck a metal wire down to about half the minimum width over a short length (no open, no cut touched)."""
    for layer in _shuffled(rng, METALS):
        li = _li(cell, layer)
        width = _dbu(sky130.RULES[f"{layer}.width"])
        t = _half_rule(sky130.RULES[f"{layer}.width"])
        r = conductor(cell, layer)
        cuts = db.Region()
        for c in CUT_LAYERS:
            cuts += _reg(cell, c)
        pins = _reg(cell, f"{layer}_pin") if f"{layer}_pin" in sky130.LAYERS else db.Region()
        boxes = [s.box for s in cell.shapes(li).each() if s.is_box()]
        cands = [b for b in boxes if min(b.width(), b.height()) >= width and max(b.width(), b.height()) >= 6 * width]
        before = r.width_check(width).count()
        for b in _shuffled(rng, cands)[:200]:
            horiz = b.width() >= b.height()
            length = 2 * width
            span = (b.width() if horiz else b.height()) - 2 * length
            g = _dbu(sky130.GRID_UM)
            pos = (b.left if horiz else b.bottom) + length + rng.randrange(0, max(1, span // g)) * g
            short_lo, short_hi = (b.bottom, b.top) if horiz else (b.left, b.right)
            mid = (short_lo + short_hi) // 2 // g * g
            if horiz:
                window, strip = db.Box(pos, short_lo, pos + length, short_hi), db.Box(pos, mid - t // 2, pos + length, mid - t // 2 + t)
            else:
                window, strip = db.Box(short_lo, pos, short_hi, pos + length), db.Box(mid - t // 2, pos, mid - t // 2 + t, pos + length)
            guard = db.Region(window.enlarged(width, width))
            if not cuts.interacting(guard).is_empty() or not pins.interacting(guard).is_empty():
                continue
            after = (r - (db.Region(window) - db.Region(strip))).merged()
            if after.count() != r.count() or after.width_check(width).count() <= before:
                continue  # the neck must not open the wire and must be below the rule
            _replace(cell, layer, (_reg(cell, layer) - (db.Region(window) - db.Region(strip))))
            return Mutation("narrow", layer, f"{layer} necked to {_um(t)} um (rule {sky130.RULES[f'{layer}.width']} "
                            f"um) over {_um(length)} um at {window.to_dtype(sky130.DBU_UM)}",
                            facts={"layer": layer, "width_um": _um(t)})
    raise NotApplicable("no wire long enough to neck")


def _below(cell: db.Cell, cut: str, at: db.Region) -> tuple[str, db.Region]:
    if cut == "licon":
        poly = _reg(cell, "poly") - _raw_region(cell, POLY_RES_MARK)
        if not poly.interacting(at).is_empty():
            return "poly", poly.merged()
        return "diff/tap", ((_reg(cell, "diff") + _reg(cell, "tap")) - _reg(cell, "poly")).merged()
    if cut == "via3" and not _reg(cell, "capm").interacting(at).is_empty():
        return "capm", _reg(cell, "capm").merged()
    lower = {"mcon": "li1", "via": "met1", "via2": "met2", "via3": "met3"}[cut]
    return lower, conductor(cell, lower)


def _cut_neighbours(cell: db.Cell, cut: str, box: db.Box) -> tuple[str, int]:
    """The conductor below a cut and how many other cuts of its layer join the same two conductor shapes."""
    above = {"licon": "li1", "mcon": "met1", "via": "met2", "via2": "met3", "via3": "met4"}[cut]
    at = db.Region(box)
    below_name, below = _below(cell, cut, at)
    lo, hi = below.interacting(at), conductor(cell, above).interacting(at)
    return below_name, (_reg(cell, cut) - at).interacting(lo).interacting(hi).count()


def delete_cut(cell: db.Cell, rng: random.Random) -> Mutation:
    """Delete one contact or via: half of the time any cut ('any'), otherwise one with no other cut of its
    layer joining the same two shapes ('lone', when the cell has one). Facts: the number of such redundant
    neighbours and the net count before and after."""
    layers = [c for c in CUT_LAYERS if cell.shapes(_li(cell, c)).size()]
    if not layers:
        raise NotApplicable("no contacts or vias")
    variant, victim = "any", None
    if rng.random() < 0.5:
        for cut in _shuffled(rng, layers):
            for s in _shuffled(rng, cell.shapes(_li(cell, cut)).each())[:30]:
                if _cut_neighbours(cell, cut, s.bbox())[1] == 0:
                    variant, victim = "lone", s
                    break
            if victim is not None:
                break
    if victim is None:
        cut = rng.choice(layers)
        victim = rng.choice(list(cell.shapes(_li(cell, cut)).each()))
    box = victim.bbox()
    above = {"licon": "li1", "mcon": "met1", "via": "met2", "via2": "met3", "via3": "met4"}[cut]
    below_name, others = _cut_neighbours(cell, cut, box)
    n0 = net_count(cell)
    anchors = _anchors(cell)
    part0 = terminal_partition(cell, anchors)
    cell.shapes(_li(cell, cut)).erase(victim)
    n1 = net_count(cell)
    same = terminal_partition(cell, anchors) == part0
    return Mutation("via_delete", f"{cut} {variant}", f"{cut} at {box.to_dtype(sky130.DBU_UM)} deleted "
                    f"({below_name} to {above}); {others} other {cut} join the same two shapes", (n0, n1),
                    facts={"cut": cut, "redundant_neighbours": others, "terminals": len(anchors),
                           "terminal_nets_unchanged": same})


def _facing_pairs(r: db.Region, dist: int) -> list[db.EdgePair]:
    return list(r.space_check(dist, False, db.Metrics.Projection).each())


def metal_bridge(cell: db.Cell, rng: random.Random) -> Mutation:
    """A DRC-sized metal strap across the gap between two shapes of different nets (a short)."""
    n0 = None
    for layer in _shuffled(rng, METALS):
        r = conductor(cell, layer)
        if r.count() < 2:
            continue
        width = _dbu(sky130.RULES[f"{layer}.width"])
        for ep in _shuffled(rng, _facing_pairs(r, 8 * _dbu(sky130.RULES[f"{layer}.space"])))[:30]:
            g = _gap_box(ep)
            if g is None or g[3] - g[2] < width:
                continue
            gap, axis, lo, hi = g
            strap = _bump(gap, axis, lo, hi, min(hi - lo, 2 * width), 0, rng, True)
            if r.interacting(db.Region(strap)).count() != 2:
                continue
            n0 = n0 if n0 is not None else net_count(cell)
            li = _li(cell, layer)
            inserted = cell.shapes(li).insert(strap)
            n1 = net_count(cell)
            if n1 < n0:
                return Mutation("bridge", layer, f"{layer} strap {strap.to_dtype(sky130.DBU_UM)} joins two nets",
                                (n0, n1), facts={"layer": layer})
            cell.shapes(li).erase(inserted)  # same net on both sides: not a short, try another gap
    raise NotApplicable("no two nets face each other on one metal layer")


def _mos_diff(cell: db.Cell) -> db.Region:
    return _reg(cell, "diff").merged().interacting(_reg(cell, "poly"))


def device_change(cell: db.Cell, rng: random.Random) -> Mutation:
    """Change a device: remove one MOS finger (its gate poly and gate contacts), trim a MOS diffusion (W
    smaller, contacts left outside removed) or trim a MiM top plate (W or L smaller)."""
    variants = []
    if not _mos_diff(cell).is_empty():
        variants += ["finger_removed", "mos_width"]
    if not _reg(cell, "capm").is_empty():
        variants.append("mim_size")
    if not variants:
        raise NotApplicable("no MOS or MiM device")
    variant = rng.choice(variants)
    n0 = net_count(cell)
    g = _dbu(sky130.GRID_UM)
    if variant == "finger_removed":
        diff = _reg(cell, "diff")
        polys = _reg(cell, "poly").merged().interacting(diff)
        p = rng.choice(list(polys.each()))
        pr = db.Region(p)
        licons = [s for s in cell.shapes(_li(cell, "licon")).each() if pr.interacting(db.Region(s.bbox())).count()]
        for s in licons:
            cell.shapes(_li(cell, "licon")).erase(s)
        _replace(cell, "poly", _reg(cell, "poly") - pr)
        desc = f"gate finger at {p.bbox().to_dtype(sky130.DBU_UM)} removed with its {len(licons)} poly contacts"
    elif variant == "mos_width":
        d = rng.choice(list(_mos_diff(cell).each()))
        gates = db.Region(d) & _reg(cell, "poly")
        gb = gates.bbox()
        vertical = gb.height() >= gb.width() if gates.count() == 1 else \
            all(p.bbox().height() >= p.bbox().width() for p in gates.each())
        bb = d.bbox()
        w = bb.height() if vertical else bb.width()
        trim = max(g, int(w * rng.choice((0.1, 0.2, 0.3))) // g * g)
        top = rng.random() < 0.5
        if vertical:
            cutbox = db.Box(bb.left - 1, bb.top - trim, bb.right + 1, bb.top + 1) if top else \
                db.Box(bb.left - 1, bb.bottom - 1, bb.right + 1, bb.bottom + trim)
        else:
            cutbox = db.Box(bb.right - trim, bb.bottom - 1, bb.right + 1, bb.top + 1) if top else \
                db.Box(bb.left - 1, bb.bottom - 1, bb.left + trim, bb.top + 1)
        new_d = db.Region(d) - db.Region(cutbox)
        keep = new_d.sized(-_dbu(sky130.RULES["licon.tap_enc"]))
        lost = [s for s in cell.shapes(_li(cell, "licon")).each()
                if db.Region(s.bbox()).interacting(db.Region(d)).count()
                and db.Region(s.bbox()).inside(keep).is_empty()]  # contacts no longer enclosed by the diffusion
        for s in lost:
            cell.shapes(_li(cell, "licon")).erase(s)
        _replace(cell, "diff", _reg(cell, "diff") - (db.Region(d) & db.Region(cutbox)))
        desc = f"MOS diffusion at {bb.to_dtype(sky130.DBU_UM)} trimmed by {_um(trim)} um of W={_um(w)} um " \
               f"({len(lost)} contacts removed with it)"
    else:
        c = rng.choice(list(_reg(cell, "capm").merged().each()))
        bb = c.bbox()
        horiz = rng.random() < 0.5
        size = bb.width() if horiz else bb.height()
        trim = max(g, int(size * rng.choice((0.1, 0.2))) // g * g)
        cutbox = db.Box(bb.right - trim, bb.bottom - 1, bb.right + 1, bb.top + 1) if horiz else \
            db.Box(bb.left - 1, bb.top - trim, bb.right + 1, bb.top + 1)
        new_c = db.Region(c) - db.Region(cutbox)
        enc = _dbu(sky130.CUTS["via3"].enc_below[1])
        lost = [s for s in cell.shapes(_li(cell, "via3")).each()
                if db.Region(c).interacting(db.Region(s.bbox())).count()
                and db.Region(s.bbox()).inside(new_c.sized(-enc)).is_empty()]
        for s in lost:
            cell.shapes(_li(cell, "via3")).erase(s)
        _replace(cell, "capm", _reg(cell, "capm") - (db.Region(c) & db.Region(cutbox)))
        desc = f"MiM top plate at {bb.to_dtype(sky130.DBU_UM)} trimmed by {_um(trim)} um in " \
               f"{'W' if horiz else 'L'} ({len(lost)} via3 removed with it)"
    return Mutation("device", variant, desc, (n0, net_count(cell)))


def tap_segment_delete(cell: db.Cell, rng: random.Random) -> Mutation:
    """Open a guard ring: remove a stretch of one side of a closed tap ring across its whole width, with the
    contacts on that stretch."""
    taps = _reg(cell, "tap").merged()
    rings = [p for p in taps.each() if p.holes() > 0]
    if not rings:
        raise NotApplicable("no closed tap ring")
    pitch = _dbu(sky130.RULES["licon.size"] + sky130.RULES["licon.space"])
    slot_len = 3 * pitch
    g = _dbu(sky130.GRID_UM)
    for ring in _shuffled(rng, rings):
        outer = ring.bbox()
        hole = db.Polygon(list(ring.each_point_hole(0))).bbox()
        for side in _shuffled(rng, ("bottom", "top", "left", "right")):
            horiz = side in ("bottom", "top")
            lo, hi = (hole.left, hole.right) if horiz else (hole.bottom, hole.top)
            if hi - lo < slot_len + 2 * pitch:
                continue
            pos = lo + pitch + rng.randrange(0, (hi - lo - slot_len - 2 * pitch) // g + 1) * g
            if side == "bottom":
                slot = db.Box(pos, outer.bottom - 1, pos + slot_len, hole.bottom + 1)
            elif side == "top":
                slot = db.Box(pos, hole.top - 1, pos + slot_len, outer.top + 1)
            elif side == "left":
                slot = db.Box(outer.left - 1, pos, hole.left + 1, pos + slot_len)
            else:
                slot = db.Box(hole.right - 1, pos, outer.right + 1, pos + slot_len)
            sr = db.Region(slot) & db.Region(ring)
            if sr.is_empty():
                continue
            lost = [s for s in cell.shapes(_li(cell, "licon")).each() if db.Region(s.bbox()).interacting(sr).count()]
            for s in lost:
                cell.shapes(_li(cell, "licon")).erase(s)
            _replace(cell, "tap", _reg(cell, "tap") - sr)
            after = (_reg(cell, "tap").merged() & db.Region(ring)).merged()
            return Mutation("tap_delete", side, f"{_um(slot_len)} um of the {side} side of tap ring "
                            f"{outer.to_dtype(sky130.DBU_UM)} removed with {len(lost)} contacts",
                            facts={"ring_closed_after": any(p.holes() for p in after.each())})
    raise NotApplicable("no tap ring side long enough to cut")


def _inner_point(poly: db.Polygon) -> tuple[db.Point, db.Box]:
    """A point inside `poly` and the largest box around it (from the polygon's trapezoid decomposition)."""
    traps = db.Region(poly).decompose_trapezoids_to_region()
    best = max((p.bbox() for p in traps.each()), key=lambda b: b.area())
    return best.center(), best


def pin_to_wrong_net(cell: db.Cell, rng: random.Random) -> Mutation:
    """Move a pin label (and its pin shape) onto a shape of another net on the same layer."""
    g = _dbu(sky130.GRID_UM)
    labels = []
    for m in METALS + ("met4",):
        if f"{m}_label" in sky130.LAYERS:
            labels += [(m, s) for s in cell.shapes(_li(cell, f"{m}_label")).each() if s.is_text()]
    if not labels:
        raise NotApplicable("no labels")
    n0 = net_count(cell)
    l2n, cond = _netlister(cell)

    def net_at(layer: str, pt: db.Point) -> int | None:
        net = l2n.probe_net(cond[layer], pt)
        return net.cluster_id if net is not None else None

    for layer, lab in _shuffled(rng, labels):
        r = conductor(cell, layer)
        p0 = lab.text.trans.disp
        home_net = net_at(layer, p0)
        home = r.interacting(db.Region(db.Box(p0.x - 1, p0.y - 1, p0.x + 1, p0.y + 1)))
        others = [p for p in (r - home).each()]
        for q in _shuffled(rng, others)[:40]:
            pt, room = _inner_point(q)
            pt = db.Point(pt.x // g * g, pt.y // g * g)
            if home_net is None or net_at(layer, pt) in (None, home_net):
                continue  # same net (joined below or above this layer): not a wrong net
            pins = _li(cell, f"{layer}_pin")
            pin = next((s for s in cell.shapes(pins).each() if s.bbox().contains(p0)), None)
            dx, dy = pt.x - p0.x, pt.y - p0.y
            if pin is not None:
                moved = pin.bbox().moved(dx, dy) & room
                if moved.empty() or moved.width() < _dbu(sky130.RULES[f"{layer}.width"]) or \
                        moved.height() < _dbu(sky130.RULES[f"{layer}.width"]):
                    continue
                cell.shapes(_li(cell, layer)).insert(pin.bbox())  # the old pin's metal stays
                cell.shapes(pins).erase(pin)
                cell.shapes(pins).insert(moved)
            name = lab.text.string
            lab.transform(db.Trans(dx, dy))
            return Mutation("pin_label", layer, f"label {name!r} on {layer} moved from {p0.to_dtype(sky130.DBU_UM)} "
                            f"to {pt.to_dtype(sky130.DBU_UM)} (another net)", (n0, net_count(cell)),
                            facts={"label": name})
    raise NotApplicable("no other shape to move a label to")


def well_shrink(cell: db.Cell, rng: random.Random) -> Mutation:
    """Pull one side of an N-well in until it encloses the nearest tap/diffusion by about half the rule."""
    wells = list(_reg(cell, "nwell").merged().each())
    if not wells:
        raise NotApplicable("no N-well")
    rule = sky130.RULES["nwell.enc_ntap_hv"]
    left = _half_rule(rule)
    active = (_reg(cell, "diff") + _reg(cell, "tap")).merged()
    for w in _shuffled(rng, wells):
        inside = active.interacting(db.Region(w))
        if inside.is_empty():
            continue
        wb, ab = w.bbox(), inside.bbox()
        side = rng.choice(("left", "right", "bottom", "top"))
        if side == "left":
            edge = ab.left - left
            cut = db.Box(wb.left - 1, wb.bottom - 1, edge, wb.top + 1)
        elif side == "right":
            edge = ab.right + left
            cut = db.Box(edge, wb.bottom - 1, wb.right + 1, wb.top + 1)
        elif side == "bottom":
            edge = ab.bottom - left
            cut = db.Box(wb.left - 1, wb.bottom - 1, wb.right + 1, edge)
        else:
            edge = ab.top + left
            cut = db.Box(wb.left - 1, edge, wb.right + 1, wb.top + 1)
        if cut.empty() or (db.Region(w) & db.Region(cut)).is_empty():
            continue
        _replace(cell, "nwell", _reg(cell, "nwell") - (db.Region(w) & db.Region(cut)))
        return Mutation("well_shrink", side, f"N-well {wb.to_dtype(sky130.DBU_UM)} {side} edge pulled in to "
                        f"{_um(left)} um from its tap/diffusion (rule {rule} um)", facts={"enclosure_um": _um(left)})
    raise NotApplicable("no N-well around a tap or diffusion")


LAYOUT_MUTATIONS = {
    "spacing": spacing_violation,
    "narrow": narrow_wire,
    "via_delete": delete_cut,
    "bridge": metal_bridge,
    "device": device_change,
    "tap_delete": tap_segment_delete,
    "pin_label": pin_to_wrong_net,
    "well_shrink": well_shrink,
}
