"""DELIBERATE TEST BUG: a planted fault for the tests, never part of the product. Nothing in joltkit imports it.

A key device mis-sized: in a copy of a reference (schematic) netlist, one instance's parameter is set to
another value (`param` = `value`, e.g. W 2 -> 2.5), or its model is swapped for another size of the same
device (`model`, e.g. the 3.40 um PNP for the 0.68 um one). The layout stays as drawn. The check that must
catch it: LVS (Magic extraction + netgen) comparing the layout with that netlist: a property error on the
device when only a value differs, no unique match when the device's model differs.

The site: the instance line whose first word is `device` (exactly one; continuation lines are not read).

    python tests/faults/netlist_resize.py IN.spice OUT.spice DEVICE PARAM=VALUE | model=NAME

If the instance, or the parameter on its line, is not there, it raises FaultNotFound naming what it looked
for and writes nothing (exit status 2).
"""
from __future__ import annotations

import re
import shutil
import sys
from pathlib import Path


class FaultNotFound(RuntimeError):
    """The site this fault damages is not where the script looks for it: the netlist's code moved."""


def apply(path: Path, device: str, param: str | None = None, value: float | None = None,
          model: str | None = None) -> str:
    """Damage the netlist at `path` in place; what was changed."""
    if (param is None) == (model is None) or (param is not None and value is None):
        raise ValueError("give param and value, or model")
    path = Path(path)
    lines = path.read_text().splitlines(keepends=True)
    at = [i for i, ln in enumerate(lines) if ln.split()[:1] == [device]]
    if len(at) != 1:
        raise FaultNotFound(f"{path.name}: {len(at)} instance lines {device!r}, expected one")
    i = at[0]
    ln = lines[i]
    if model is not None:
        words = ln.split()
        models = [w for w in words[1:] if w.startswith("sky130_fd_pr__")]
        if len(models) != 1 or models[0] == model:
            raise FaultNotFound(f"{path.name}: {device}'s model {models} is not one other than {model!r}")
        lines[i] = ln.replace(models[0], model, 1)
        what = f"{device}: model {models[0]} -> {model}"
    else:
        m = list(re.finditer(rf"\b{re.escape(param)}=([0-9.eE+-]+)", ln))
        if len(m) != 1:
            raise FaultNotFound(f"{path.name}: {device} has {len(m)} {param}= on its line, expected one")
        old = m[0].group(1)
        if float(old) == float(value):
            raise FaultNotFound(f"{path.name}: {device} has {param}={old} already")
        lines[i] = ln[:m[0].start(1)] + f"{value:g}" + ln[m[0].end(1):]
        what = f"{device}: {param} {old} -> {value:g}"
    path.write_text("".join(lines))
    return what


def main(argv: list[str] | None = None) -> int:
    a = list(sys.argv[1:] if argv is None else argv)
    if len(a) != 4 or "=" not in a[3]:
        print("usage: netlist_resize.py IN.spice OUT.spice DEVICE PARAM=VALUE|model=NAME", file=sys.stderr)
        return 1
    key, val = a[3].split("=", 1)
    shutil.copyfile(a[0], a[1])
    try:
        kw = {"model": val} if key == "model" else {"param": key, "value": float(val)}
        print(apply(Path(a[1]), a[2], **kw))
    except FaultNotFound as err:
        Path(a[1]).unlink()
        print(f"netlist_resize: NOT APPLIED, nothing written: {err}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
