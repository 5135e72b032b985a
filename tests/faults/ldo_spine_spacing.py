"""DELIBERATE TEST BUG: a planted fault for the tests, never part of the product. Nothing in joltkit imports it.

A spacing cut just past its rule: in a copy of the LDO's GDS, the VOUT met4 spine (the layout record's
wide["VOUT"], wider than 3 um) is moved toward the VIN spine until their gap is 0.395 um, one 5 nm grid
step under the 0.4 um spacing of met4 wider than 3 um (sky130A_mr.drc m4.5ab). The check that must catch
it: DRC, the KLayout full deck naming m4.5ab, and Magic's drc(full) with a nonzero count.

    python tests/faults/ldo_spine_spacing.py IN.gds OUT.gds INFO.json

If the record has no VOUT or VIN spine, or VIN is not to the right of VOUT, it raises FaultNotFound and
writes nothing (exit status 2).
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


GAP_UM = 0.395


def apply(path: Path, info: dict) -> str:
    """Damage the GDS at `path` in place; what was moved."""
    from joltkit.verify import mutate
    path = Path(path)
    ly, top = _open(path)
    a, b = _need(info, "wide", "VOUT"), _need(info, "wide", "VIN")
    gap = b[0] - a[2]
    if gap <= GAP_UM:
        raise FaultNotFound(f"{CELL}: the VIN spine is {gap:.3f} um right of VOUT, not more than {GAP_UM} um")
    what = mutate.move_box(top, "met4", _dbox(a), round((gap - GAP_UM) / sky130.DBU_UM), 0)
    write_gds(ly, top, path)
    return f"{CELL}: VOUT spine {what}: gap to VIN {gap:.3f} -> {GAP_UM} um"


def main(argv: list[str] | None = None) -> int:
    a = list(sys.argv[1:] if argv is None else argv)
    if len(a) != 3:
        print("usage: ldo_spine_spacing.py IN.gds OUT.gds INFO.json (the layout's record)", file=sys.stderr)
        return 1
    shutil.copyfile(a[0], a[1])
    try:
        print(apply(Path(a[1]), info=json.loads(Path(a[2]).read_text())))
    except FaultNotFound as err:
        Path(a[1]).unlink()
        print(f"ldo_spine_spacing.py: NOT APPLIED, nothing written: {err}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
