"""DELIBERATE TEST BUG: a planted fault for the tests, never part of the product. Nothing in joltkit imports it.

The specification's first named fault: the LDO's pass device at one tenth of its width. In a copy of the
LDO's exported schematic netlist, the pass device XMP (VOUT pg VIN VIN, pfet_g5v0d10v5) gets a tenth of its
W and of its finger count (2600 um in 260 fingers -> 260 um in 26). The check that must catch it: the
specification check's dropout row, which the dropout bench at tt 27 °C must measure past its 200 mV limit
at a resolved point (the pass device cannot carry 20 mA at that drop with a tenth of its width).

    python tests/faults/ldo_pass_tenth.py IN.spice OUT.spice

If XMP's line, or its W= and nf=, is not there, it raises FaultNotFound naming what it looked for and writes
nothing (exit status 2).
"""
from __future__ import annotations

import re
import shutil
import sys
from pathlib import Path

DEVICE = "XMP"
HEAD = ["XMP", "VOUT", "pg", "VIN", "VIN"]


class FaultNotFound(RuntimeError):
    """The site this fault damages is not where the script looks for it: the netlist's code moved."""


def apply(path: Path) -> str:
    """Damage the netlist at `path` in place; what was changed."""
    path = Path(path)
    lines = path.read_text().splitlines(keepends=True)
    at = [i for i, ln in enumerate(lines) if ln.split()[:5] == HEAD]
    if len(at) != 1:
        raise FaultNotFound(f"{path.name}: {len(at)} lines '{' '.join(HEAD)} ...', expected one")
    ln = lines[at[0]]
    w = re.search(r"\bW=([0-9.eE+-]+)", ln)
    nf = re.search(r"\bnf=(\d+)", ln)
    if not (w and nf) or int(nf.group(1)) < 10:
        raise FaultNotFound(f"{path.name}: {DEVICE} has no W= and nf= (nf >= 10) on its line: {ln.strip()}")
    w_new, nf_new = float(w.group(1)) / 10, int(nf.group(1)) // 10
    ln = ln[:w.start(1)] + f"{w_new:g}" + ln[w.end(1):]
    ln = re.sub(r"\bnf=\d+", f"nf={nf_new}", ln)
    lines[at[0]] = ln
    path.write_text("".join(lines))
    return f"{DEVICE}: W {w.group(1)} -> {w_new:g}, nf {nf.group(1)} -> {nf_new}"


def main(argv: list[str] | None = None) -> int:
    a = list(sys.argv[1:] if argv is None else argv)
    if len(a) != 2:
        print("usage: ldo_pass_tenth.py IN.spice OUT.spice", file=sys.stderr)
        return 1
    shutil.copyfile(a[0], a[1])
    try:
        print(apply(Path(a[1])))
    except FaultNotFound as err:
        Path(a[1]).unlink()
        print(f"ldo_pass_tenth: NOT APPLIED, nothing written: {err}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
