"""Device multiplicity and MOS finger geometry, layout against reference: checks netgen's sky130 setup
does not make.

- netgen merges parallel fingers and compares the summed width, so a reference `W=2 nf=2 m=2` (four 1 um
  fingers) matches a layout of two 2 um fingers ("match uniquely", no property error), although the two
  differ in drain/source area and perimeter and so simulate differently.
- the kit's netgen setup deletes the `mult` property of every device before comparing, so a reference
  resistor `mult=2` (two units in parallel, half the resistance in ngspice) matches a single unit.

Per model and size the check counts units: a MOS contributes m*mult*nf fingers of W/nf (key: model, L,
finger W); any other device m*mult*nf units (key: model and its w/l as written). The counts of layout and
reference must be equal.
"""
from __future__ import annotations

import re
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

_KV = re.compile(r"\b([A-Za-z]+)=([0-9.eE+-]+)")


def _lines(text: str) -> list[str]:
    out: list[str] = []
    for ln in text.splitlines():
        if ln.startswith("+") and out:
            out[-1] += " " + ln[1:]
        elif ln.strip() and ln.strip()[0] not in "*.":
            out.append(ln.strip())
    return out


def device_units(spice_text: str) -> Counter:
    """Counter of (model, L um, W um) -> units over the device instances (X or M lines) of a netlist; for a
    MOS, W is the finger width and a unit is a finger. Missing sizes are None (e.g. the fixed PNP)."""
    c: Counter = Counter()
    for ln in _lines(spice_text):
        toks = ln.split()
        if toks[0][:1].upper() not in "XM":
            continue
        model = next((t for t in reversed(toks[1:]) if "=" not in t), None)
        if model is None or not model.startswith("sky130_"):
            continue  # a subcircuit of ours, not a kit device
        p = {k.lower(): float(v) for k, v in _KV.findall(ln)}
        nf = int(round(p.get("nf", 1)))
        units = int(round(p.get("m", 1))) * int(round(p.get("mult", 1))) * nf
        w, l = p.get("w"), p.get("l")
        if "fet" in model:
            if w is None or l is None:
                raise ValueError(f"MOS line without w/l: {ln}")
            w = w / nf
        c[(model, None if l is None else round(l, 4), None if w is None else round(w, 4))] += units
    return c


@dataclass
class FingerCheck:
    cell: str
    layout: dict = field(default_factory=dict)
    reference: dict = field(default_factory=dict)
    differences: list[str] = field(default_factory=list)

    @property
    def clean(self) -> bool:
        return not self.differences


def subckt_body(spice_text: str, cell: str) -> str:
    """The lines of `.subckt cell ... .ends` (continuations kept); ValueError if the netlist has none."""
    lines = spice_text.splitlines()
    try:
        a = next(i for i, ln in enumerate(lines) if re.match(rf"\.subckt\s+{re.escape(cell)}\s", ln + " ", re.I))
    except StopIteration:
        raise ValueError(f"no .subckt {cell} in the netlist") from None
    b = next((i for i in range(a + 1, len(lines)) if lines[i].lower().startswith(".ends")), len(lines))
    return "\n".join(lines[a:b + 1]) + "\n"


def check_fingers(layout_spice: Path, ref_spice: Path, cell: str, top_only: bool = False) -> FingerCheck:
    """Units per model and size, layout against reference. `top_only`: the devices drawn in `cell` itself
    (a block that keeps kit standard cells as subcircuits, which netgen compares with the kit's own
    netlists: their unit counts per definition say nothing about the instances)."""
    lt, rt = Path(layout_spice).read_text(), Path(ref_spice).read_text()
    if top_only:
        lt, rt = subckt_body(lt, cell), subckt_body(rt, cell)
    lay, ref = device_units(lt), device_units(rt)
    diffs = [f"{k[0]} L={k[1]} W={k[2]}: layout {lay.get(k, 0)} units, reference {ref.get(k, 0)}"
             for k in sorted(set(lay) | set(ref), key=str) if lay.get(k, 0) != ref.get(k, 0)]
    fmt = lambda c: {f"{k[0]} L={k[1]} W={k[2]}": n for k, n in sorted(c.items(), key=str)}  # noqa: E731
    return FingerCheck(cell, fmt(lay), fmt(ref), diffs)
