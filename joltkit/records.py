"""Records that flows write and sign-off reads: which netlist a record belongs to.

Every record a block flow writes (layout sign-off, bench results, spec tables) carries `netlist_sha256`, the
digest of the block's LVS netlist it was made from. Sign-off reads several records; `stale_records` names
those that belong to another netlist than the block's current one, so results of two circuits never meet in
one table.
"""
from __future__ import annotations

import hashlib
from pathlib import Path
from typing import Mapping

KEY = "netlist_sha256"


def netlist_sha256(path: Path | str) -> str:
    """First 16 hex digits of the sha256 of the netlist's content: its lines without comments ('*' lines,
    e.g. xschem's `** sch_path:` naming the folder it was exported in) and trailing blanks, so the same
    circuit exported in two folders has one digest."""
    lines = [ln.rstrip() for ln in Path(path).read_text().splitlines()]
    body = "\n".join(ln for ln in lines if ln and not ln.lstrip().startswith("*"))
    return hashlib.sha256(body.encode()).hexdigest()[:16]


def stale_records(records: Mapping[str, Mapping | None], current: str | None) -> list[str]:
    """One message per record (file name -> loaded JSON) whose netlist digest is missing or differs from
    `current` (the digest of the block's netlist now; None: the records must agree with each other)."""
    out = []
    seen = {name: (rec or {}).get(KEY) for name, rec in records.items() if rec is not None}
    ref = current if current is not None else next((h for h in seen.values() if h), None)
    for name, h in seen.items():
        if not h:
            out.append(f"{name}: carries no {KEY} (written by an older flow): refused, run its command again")
        elif h != ref:
            out.append(f"{name}: made from netlist {h}, the block's netlist is {ref}: stale, refused")
    return out
