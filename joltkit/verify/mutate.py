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
