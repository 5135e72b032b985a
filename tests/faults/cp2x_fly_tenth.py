"""DELIBERATE TEST BUG: a planted fault for the tests, never part of the product. Nothing in joltkit imports it.

It shrinks the charge pump's flying capacitor C1 to a tenth of its value: in a copy of joltkit_cp2x's
exported schematic netlist (blocks.cp2x.circuit.export(), e.g. build/cp2x/joltkit_cp2x.spice) the W and L of
XC1 (its cap_mim_m3_1 units) and of XC1S (the cap_mim_m3_2 stacked on them) are each multiplied by
sqrt(0.1), so every unit's area, and C1's capacitance, is a tenth; XC1's sides are rounded to 2 decimals and
XC1S's to 3 (W=30 L=30 -> 9.49; W=28.265 L=29.33 -> 8.938, 9.275), the rounding of the Design switch this
fault replaces. C2 is left as it is, so one half period in two delivers a tenth of the charge.

The check that must catch it: the specification check (blocks.cp2x.check) on the `startup_100u` deck at the
typical point (tt, 27 °C, VDD 1.8 V, 20 MHz, 100 uA): row ripple must fail, its worst a measured number
beyond the row's limit, not a missing value. C1 at a tenth barely tops VOUT up in its half period, so VOUT
droops under the 100 uA load for a whole half period and rises in the next: when this script was written the
deck (settled) measured a ripple of 81 mV against the row's 50 mV (23 mV on the unpatched netlist), while
VOUT (vout_100u) still passed there at 3.046 V (3.319 V unpatched).

    python tests/faults/cp2x_fly_tenth.py IN.spice OUT.spice   # copies IN to OUT, damages OUT

The sites are found by instance name in the netlist's `.subckt joltkit_cp2x`: XC1 (sky130_fd_pr__cap_mim_m3_1)
and XC1S (sky130_fd_pr__cap_mim_m3_2), one line each with W= and L=. If either is not there, is another
device or lacks W/L (the netlist moved), the script raises FaultNotFound naming what it looked for and
writes nothing (exit status 2).
"""
from __future__ import annotations

import argparse
import re
import shutil
import sys
from pathlib import Path

SUBCKT = "joltkit_cp2x"
SCALE = 0.1                      # C1's area (and capacitance) after the fault, relative
SITES = {"XC1": ("sky130_fd_pr__cap_mim_m3_1", 2), "XC1S": ("sky130_fd_pr__cap_mim_m3_2", 3)}  # model, decimals


class FaultNotFound(RuntimeError):
    """The instances this fault changes are not in the netlist as the script expects: the netlist moved."""


def _scaled(value: str, decimals: int) -> str:
    return f"{round(float(value) * SCALE ** 0.5, decimals):g}"


def apply(path: Path, **args) -> str:
    """Damage the netlist at `path` in place (a copy in the caller's run folder); one line on what changed."""
    if args:
        raise TypeError(f"cp2x_fly_tenth takes no arguments, got {', '.join(args)}")
    path = Path(path)
    if not path.is_file():
        raise FaultNotFound(f"{path}: no netlist")
    text = path.read_text()
    lines = text.splitlines()
    start = next((i for i, ln in enumerate(lines) if re.match(rf"\s*\.subckt\s+{SUBCKT}\b", ln, re.I)), None)
    if start is None:
        raise FaultNotFound(f"{path}: no .subckt {SUBCKT}")
    end = next((i for i in range(start + 1, len(lines)) if re.match(r"\s*\.ends\b", lines[i], re.I)), None)
    if end is None:
        raise FaultNotFound(f"{path}: .subckt {SUBCKT} has no .ends")
    done = []
    new = list(lines)
    for name, (model, decimals) in SITES.items():
        hits = [i for i in range(start + 1, end) if lines[i].split()[:1] == [name]]
        if len(hits) != 1:
            raise FaultNotFound(f"{path}: instance {name} found {len(hits)} times in .subckt {SUBCKT}, expected once")
        i = hits[0]
        f = lines[i].split()
        if len(f) < 4 or f[3] != model:
            raise FaultNotFound(f"{path}: {name} is `{lines[i].strip()}`, expected a {model} line")
        if i + 1 < end and lines[i + 1].startswith("+"):
            raise FaultNotFound(f"{path}: {name} is continued over several lines; expected one line")
        was, now = {}, {}
        for k, tok in enumerate(f[4:], start=4):
            m = re.fullmatch(r"([WL])=([0-9.eE+-]+)", tok)
            if m:
                was[m.group(1)], now[m.group(1)] = m.group(2), _scaled(m.group(2), decimals)
                f[k] = f"{m.group(1)}={now[m.group(1)]}"
        if set(was) != {"W", "L"}:
            raise FaultNotFound(f"{path}: {name} has no numeric W= and L= ({lines[i].strip()})")
        new[i] = " ".join(f)
        done.append(f"{name} W={was['W']} L={was['L']} -> W={now['W']} L={now['L']}")
    path.write_text("\n".join(new) + ("\n" if text.endswith("\n") else ""))
    return f"{path.name}: C1 at a tenth of its area: {'; '.join(done)} (sides x sqrt({SCALE:g}))"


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
        print(f"cp2x_fly_tenth: {apply(a.out_spice)}; wrote {a.out_spice}")
    except FaultNotFound as err:
        a.out_spice.unlink()
        print(f"cp2x_fly_tenth: NOT APPLIED, nothing written: {err}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
