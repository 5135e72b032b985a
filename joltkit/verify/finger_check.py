"""MOS finger geometry, layout against reference: a check netgen's sky130 setup does not make.

netgen merges parallel fingers and compares the summed width, so a reference `W=2 nf=2 m=2` (four 1 um
fingers) matches a layout of two 2 um fingers ("match uniquely", no property error), although the two
differ in drain/source area and perimeter and so simulate differently. This check compares, per MOS model
and gate length, the multiset of finger widths: reference fingers are m*nf of W/nf each; each extracted
device line is w/nf wide, m*nf times.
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


def mos_fingers(spice_text: str) -> Counter:
    """Counter of (model, L um, finger W um) -> finger count over the MOS instances of a netlist."""
    c: Counter = Counter()
    for ln in _lines(spice_text):
        toks = ln.split()
        model = next((t for t in toks[1:] if "fet" in t and "=" not in t), None)
        if toks[0][:1].upper() not in "XM" or model is None:
            continue
        p = {k.lower(): float(v) for k, v in _KV.findall(ln)}
        if "w" not in p or "l" not in p:
            raise ValueError(f"MOS line without w/l: {ln}")
        nf = int(round(p.get("nf", 1)))
        m = int(round(p.get("m", p.get("mult", 1))))
        c[(model, round(p["l"], 4), round(p["w"] / nf, 4))] += m * nf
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


def check_fingers(layout_spice: Path, ref_spice: Path, cell: str) -> FingerCheck:
    lay, ref = mos_fingers(Path(layout_spice).read_text()), mos_fingers(Path(ref_spice).read_text())
    diffs = [f"{k[0]} L={k[1]} finger W={k[2]}: layout {lay.get(k, 0)}, reference {ref.get(k, 0)}"
             for k in sorted(set(lay) | set(ref)) if lay.get(k, 0) != ref.get(k, 0)]
    fmt = lambda c: {f"{k[0]} L={k[1]} W={k[2]}": n for k, n in sorted(c.items())}  # noqa: E731
    return FingerCheck(cell, fmt(lay), fmt(ref), diffs)
