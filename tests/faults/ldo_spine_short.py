"""DELIBERATE TEST BUG: a planted fault for the tests, never part of the product. Nothing in joltkit imports it.

A net shorted in the layout: in a copy of the LDO's GDS, the VOUT and VIN met4 spines (the layout record's
wide["VOUT"] and wide["VIN"]) are bridged by a 1 um met4 bar at the middle of the VOUT spine's height. The
check that must catch it: LVS (Magic extraction + netgen): two pins on one net give no unique match or a pin
mismatch.

    python tests/faults/ldo_spine_short.py IN.gds OUT.gds INFO.json

If the record has no VOUT or VIN spine, it raises FaultNotFound and writes nothing (exit status 2).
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
    """Damage the GDS at `path` in place; what was drawn."""
    path = Path(path)
    ly, top = _open(path)
    a, b = _need(info, "wide", "VOUT"), _need(info, "wide", "VIN")
    y = (a[1] + a[3]) / 2
    bar = _dbox((min(a[0], b[0]), y, max(a[2], b[2]), y + 1.0))
    top.shapes(ly.layer(*sky130.layer("met4"))).insert(bar)
    write_gds(ly, top, path)
    return f"{CELL}: met4 bar {bar.to_dtype(0.001)} um across the VOUT and VIN spines"


def main(argv: list[str] | None = None) -> int:
    a = list(sys.argv[1:] if argv is None else argv)
    if len(a) != 3:
        print("usage: ldo_spine_short.py IN.gds OUT.gds INFO.json (the layout's record)", file=sys.stderr)
        return 1
    shutil.copyfile(a[0], a[1])
    try:
        print(apply(Path(a[1]), info=json.loads(Path(a[2]).read_text())))
    except FaultNotFound as err:
        Path(a[1]).unlink()
        print(f"ldo_spine_short.py: NOT APPLIED, nothing written: {err}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
