"""DELIBERATE TEST BUG: a planted fault for the tests, never part of the product. Nothing in joltkit imports it.

The specification's second named fault: the bandgap's PNP ratio 8 made 1. In a copy of the LDO's exported
schematic netlist, seven of the eight PNP units on the ratioed emitter net (XQ2_1 ... XQ2_7, emitter yq)
are deleted, leaving XQ2_0 beside XQ1: ΔVBE = VT ln 1 = 0, so the cell loses its PTAT term and VOUT moves
far from 1.8 V. The check that must catch it: the specification check's vout row, which the dc bench at tt
27 °C, VIN 5.5 V must measure past its limit (outside 1.746 ... 1.854 V) at a resolved point. At VIN 2.7 V
the damaged circuit's operating point does not resolve (the simulator reports a node far beyond the
rails): that is an unresolved point, which never counts as a catch.

    python tests/faults/ldo_pnp_ratio_one.py IN.spice OUT.spice

If the eight XQ2_<k> units on one emitter net are not there, it raises FaultNotFound naming what it found
and writes nothing (exit status 2).
"""
from __future__ import annotations

import re
import shutil
import sys
from pathlib import Path

UNIT = re.compile(r"^XQ2_(\d+)\s")
RATIO = 8


class FaultNotFound(RuntimeError):
    """The site this fault damages is not where the script looks for it: the netlist's code moved."""


def apply(path: Path) -> str:
    """Damage the netlist at `path` in place; what was deleted."""
    path = Path(path)
    lines = path.read_text().splitlines(keepends=True)
    units = [(i, ln) for i, ln in enumerate(lines) if UNIT.match(ln)]
    emitters = {ln.split()[3] for _, ln in units}
    if len(units) != RATIO or len(emitters) != 1 or not all("pnp_05v5" in ln for _, ln in units):
        raise FaultNotFound(f"{path.name}: {len(units)} XQ2_<k> PNP units on emitter net(s) {sorted(emitters)}, "
                            f"expected {RATIO} on one")
    keep = min(units, key=lambda u: int(UNIT.match(u[1]).group(1)))
    drop = {i for i, _ in units if i != keep[0]}
    path.write_text("".join(ln for i, ln in enumerate(lines) if i not in drop))
    return f"PNP ratio {RATIO} -> 1: {len(drop)} units on {emitters.pop()} deleted, {keep[1].split()[0]} kept"


def main(argv: list[str] | None = None) -> int:
    a = list(sys.argv[1:] if argv is None else argv)
    if len(a) != 2:
        print("usage: ldo_pnp_ratio_one.py IN.spice OUT.spice", file=sys.stderr)
        return 1
    shutil.copyfile(a[0], a[1])
    try:
        print(apply(Path(a[1])))
    except FaultNotFound as err:
        Path(a[1]).unlink()
        print(f"ldo_pnp_ratio_one: NOT APPLIED, nothing written: {err}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
