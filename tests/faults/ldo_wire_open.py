"""DELIBERATE TEST BUG: a planted fault for the tests, never part of the product. Nothing in joltkit imports it.

A net opened in the layout: in a copy of the LDO's GDS, the routed wire of a two-terminal net is cut in the
middle of a straight run (a 0.8 um slice across the 0.4 um wire, joltkit.verify.mutate.cut_gap;
neighbouring tracks 0.7 um away stay whole). The net is the first of the layout record's two-terminal nets
(terminals == 2, in the record's order) whose routed path has a point with straight neighbours on both
sides. A VSS cut would not do: the substrate joins every P+ ring in the extraction. The check that must
catch it: LVS (Magic extraction + netgen), which finds no unique match (or a pin mismatch).

    python tests/faults/ldo_wire_open.py IN.gds OUT.gds INFO.json

If the record names no such net, it raises FaultNotFound and writes nothing (exit status 2).
"""
from __future__ import annotations

import json
import shutil
import sys
from pathlib import Path

import klayout.db as db

from joltkit.layout import write_gds
from joltkit.pdk import sky130

CELL = "joltkit_ldo"


class FaultNotFound(RuntimeError):
    """The site this fault damages is not where the script looks for it: the layout's code moved."""


def _open(path: Path) -> tuple[db.Layout, db.Cell]:
    ly = db.Layout()
    ly.read(str(path))
    top = ly.cell(CELL)
    if top is None:
        raise FaultNotFound(f"{path}: no cell {CELL}")
    return ly, top


def _dbox(b) -> db.Box:
    return db.Box(*(round(v / sky130.DBU_UM) for v in b))


def _need(info: dict, *keys):
    d = info
    for k in keys:
        if not isinstance(d, dict) or k not in d:
            raise FaultNotFound(f"the layout's record has no {'/'.join(keys)}")
        d = d[k]
    return d


def apply(path: Path, info: dict) -> str:
    """Damage the GDS at `path` in place; what was cut."""
    from joltkit.verify import mutate
    path = Path(path)
    ly, top = _open(path)
    two = [n for n, k in _need(info, "terminals").items() if k == 2]
    paths = _need(info, "paths")
    for n in two:
        for p in paths.get(n, []):
            same = [i for i in range(1, len(p) - 1) if p[i - 1][0] == p[i][0] == p[i + 1][0]]
            if same:
                run = p[same[len(same) // 2]]
                layer = ("met3", "met4")[run[0]]
                x, y = run[1], run[2]
                mutate.cut_gap(top, layer, _dbox((x - 0.2, y - 0.2, x + 0.2, y + 0.2)), round(x / sky130.DBU_UM),
                               gap=800)
                write_gds(ly, top, path)
                return f"{CELL}: net {n} cut on {layer} at ({x}, {y}) um"
    raise FaultNotFound(f"{CELL}: no straight routed run on the two-terminal nets {two}")


def main(argv: list[str] | None = None) -> int:
    a = list(sys.argv[1:] if argv is None else argv)
    if len(a) != 3:
        print("usage: ldo_wire_open.py IN.gds OUT.gds INFO.json (the layout's record)", file=sys.stderr)
        return 1
    shutil.copyfile(a[0], a[1])
    try:
        print(apply(Path(a[1]), info=json.loads(Path(a[2]).read_text())))
    except FaultNotFound as err:
        Path(a[1]).unlink()
        print(f"ldo_wire_open.py: NOT APPLIED, nothing written: {err}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
