"""DELIBERATE TEST BUG: a planted fault for the tests, never part of the product. Nothing in joltkit imports it.

It removes the charge pump's non-overlap: in a copy of joltkit_cp2x's exported schematic netlist
(blocks.cp2x.circuit.export(), e.g. build/cp2x/joltkit_cp2x.spice) the B_N inputs of the non-overlap latch's
two nor2b cells (xPH1, xPH2) are tied to VDD, where they took F2 and F1, and the two feedback delay cells
that made F1 and F2 from the plates CA and CB (xFB1, xFB2) are deleted. With B_N high each nor2b is a plain
inverter of its clock phase (X1 = !CLK, X2 = !CLKB), so the two plate drivers switch at the same clock edge
with no dead time between them: at each change-over a flying capacitor's NMOS and the other side's PMOS
conduct together and charge flows from VDD and VOUT through the switches while no load draws it.

The check that must catch it: the specification check (blocks.cp2x.check) on the `noload` deck at the
typical point (tt, 27 °C, VDD 1.8 V, 20 MHz): row shoot_through (the charge through the four switches per
cycle with no load) must fail, its worst a measured number beyond the row's limit, not a missing value.
With the non-overlap removed the charge per cycle is many times the limit: when this script was written the
deck measured 1.66 pC per cycle against the row's 0.1 pC (0.034 pC on the unpatched netlist), the deck
settled, so the row fails on its value.

    python tests/faults/cp2x_no_nonoverlap.py IN.spice OUT.spice   # copies IN to OUT, damages OUT

The sites are found by instance name in the netlist's `.subckt joltkit_cp2x`: the lines of xPH1, xPH2 (an
sky130_fd_sc_hd__nor2b_* cell, B_N its second pin, as xschem writes the kit's pin order A B_N VGND VNB VPB
VPWR Y), xFB1 and xFB2. If one of them is not there, is not the cell expected, or B_N is not F2 / F1 (the
netlist moved), the script raises FaultNotFound naming what it looked for and writes nothing (exit status 2).
"""
from __future__ import annotations

import argparse
import re
import shutil
import sys
from pathlib import Path

SUBCKT = "joltkit_cp2x"
PHASE = {"xPH1": "F2", "xPH2": "F1"}   # nor2b instance -> the feedback net its B_N takes
FEEDBACK = ("xFB1", "xFB2")            # the feedback delay cells (A = CA / CB, X = F1 / F2)
TIE = "VDD"


class FaultNotFound(RuntimeError):
    """The instances this fault changes are not in the netlist as the script expects: the netlist moved."""


def _body(lines: list[str], path: Path) -> tuple[int, int]:
    """Line indices (start, end) of `.subckt joltkit_cp2x` ... `.ends`."""
    start = next((i for i, ln in enumerate(lines) if re.match(rf"\s*\.subckt\s+{SUBCKT}\b", ln, re.I)), None)
    if start is None:
        raise FaultNotFound(f"{path}: no .subckt {SUBCKT}")
    end = next((i for i in range(start + 1, len(lines)) if re.match(r"\s*\.ends\b", lines[i], re.I)), None)
    if end is None:
        raise FaultNotFound(f"{path}: .subckt {SUBCKT} has no .ends")
    return start, end


def _instance(lines: list[str], start: int, end: int, name: str, path: Path) -> int:
    hits = [i for i in range(start + 1, end) if lines[i].split()[:1] == [name]]
    if len(hits) != 1:
        raise FaultNotFound(f"{path}: instance {name} found {len(hits)} times in .subckt {SUBCKT}, expected once")
    if lines[hits[0]].rstrip().endswith("\\") or (hits[0] + 1 < end and lines[hits[0] + 1].startswith("+")):
        raise FaultNotFound(f"{path}: instance {name} is continued over several lines; expected one line")
    return hits[0]


def apply(path: Path, **args) -> str:
    """Damage the netlist at `path` in place (a copy in the caller's run folder); one line on what changed."""
    if args:
        raise TypeError(f"cp2x_no_nonoverlap takes no arguments, got {', '.join(args)}")
    path = Path(path)
    if not path.is_file():
        raise FaultNotFound(f"{path}: no netlist")
    text = path.read_text()
    lines = text.splitlines()
    start, end = _body(lines, path)
    edits: dict[int, str | None] = {}
    for name, net in PHASE.items():
        i = _instance(lines, start, end, name, path)
        f = lines[i].split()
        if len(f) != 9 or not re.fullmatch(r"sky130_fd_sc_hd__nor2b_\d+", f[-1]):
            raise FaultNotFound(f"{path}: {name} is `{lines[i].strip()}`, expected a sky130_fd_sc_hd__nor2b_* "
                                f"line with pins A B_N VGND VNB VPB VPWR Y")
        if f[2] != net:
            raise FaultNotFound(f"{path}: {name}'s B_N (second pin) is {f[2]}, expected {net}")
        f[2] = TIE
        edits[i] = " ".join(f)
    for name in FEEDBACK:
        edits[_instance(lines, start, end, name, path)] = None
    out = [ln if i not in edits else edits[i] for i, ln in enumerate(lines) if not (i in edits and edits[i] is None)]
    path.write_text("\n".join(out) + ("\n" if text.endswith("\n") else ""))
    return (f"{path.name}: xPH1.B_N F2 -> {TIE}, xPH2.B_N F1 -> {TIE}, xFB1 and xFB2 deleted "
            f"(the non-overlap latch's feedback removed)")


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("in_spice", type=Path)
    ap.add_argument("out_spice", type=Path)
    a = ap.parse_args(argv)
    if a.in_spice.resolve() == a.out_spice.resolve():
        ap.error("OUT must differ from IN")
    a.out_spice.parent.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(a.in_spice, a.out_spice)
    try:
        print(f"cp2x_no_nonoverlap: {apply(a.out_spice)}; wrote {a.out_spice}")
    except FaultNotFound as err:
        a.out_spice.unlink()
        print(f"cp2x_no_nonoverlap: NOT APPLIED, nothing written: {err}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
