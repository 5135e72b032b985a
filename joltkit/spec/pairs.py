"""Post-layout pairs: each model corner a block's post-layout benches simulate, with the Magic extraction style
of the netlist it is simulated on (spec.yaml's `post_layout_pairs` section, at the end of the file)::

    post_layout_pairs:
      - {corner: tt, style: ngspice(), reason: "typical corner, typical R and C"}
      - {corner: sf, style: ngspice(hrhc), reason: "in the short form for the worst phase margin: ..."}

A corner is a section of the kit's combined library (joltkit.sim.ngspice: tt ss ff sf fs, ll hh hl lh); a style
is one of joltkit.verify.magic.STYLES. Every pair says why (`reason`). A post-layout plan is a list of
(corner, style) pairs, one per case; `compare` holds it against the spec's pairs and names every corner that
is not paired or runs with another style; `style_for` refuses a corner without a pair, naming it.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path
from typing import Any, Iterable, Mapping

import yaml

from joltkit.sim.ngspice import MOS_CORNERS, RC_CORNERS
from joltkit.spec.table import SpecError
from joltkit.verify.magic import STYLES

KEY = "post_layout_pairs"
CORNERS = MOS_CORNERS + RC_CORNERS


@dataclass(frozen=True)
class Pair:
    corner: str
    style: str
    reason: str


def parse(data: Any, where: str = "spec") -> dict[str, Pair]:
    """The pairs of a loaded spec file (corner -> Pair); SpecError naming the entry on a bad one."""
    if not isinstance(data, Mapping) or KEY not in data:
        raise SpecError(f"{where}: no {KEY!r} section (each post-layout corner with its extraction style)")
    entries = data[KEY]
    if not isinstance(entries, list) or not entries:
        raise SpecError(f"{where}: {KEY!r} must be a non-empty list of {{corner, style, reason}}")
    out: dict[str, Pair] = {}
    for i, e in enumerate(entries):
        if not isinstance(e, Mapping) or set(e) != {"corner", "style", "reason"}:
            raise SpecError(f"{where}: {KEY} entry {i + 1} must have exactly corner, style and reason: {e!r}")
        corner, style, reason = str(e["corner"]), str(e["style"]), str(e["reason"] or "").strip()
        if corner not in CORNERS:
            raise SpecError(f"{where}: {KEY} corner {corner!r} is not a library corner ({', '.join(CORNERS)})")
        if style not in STYLES:
            raise SpecError(f"{where}: {KEY} corner {corner!r}: style {style!r} not one of {', '.join(STYLES)}")
        if not reason:
            raise SpecError(f"{where}: {KEY} corner {corner!r}: no reason given for style {style}")
        if corner in out:
            raise SpecError(f"{where}: {KEY} pairs corner {corner!r} twice")
        out[corner] = Pair(corner, style, reason)
    return out


def load(path: str | Path) -> dict[str, Pair]:
    """The post-layout pairs of a spec file (corner -> Pair)."""
    path = Path(path)
    return parse(yaml.safe_load(path.read_text(encoding="utf-8")), where=str(path))


def style_for(pairs: Mapping[str, Pair], corner: str) -> str:
    """The style `corner` is paired with; SpecError naming the corner when it has no pair."""
    if corner not in pairs:
        raise SpecError(f"post-layout corner {corner!r} has no pair in spec.yaml's {KEY} "
                        f"(paired: {', '.join(sorted(pairs)) or 'none'})")
    return pairs[corner].style


def compare(plan: Iterable[tuple[str, str]], pairs: Mapping[str, Pair]) -> list[str]:
    """Every way the (corner, style) pairs a post-layout plan runs differ from the spec's pairs, one message
    per corner naming it (empty: the plan runs exactly the spec's pairs for its corners)."""
    used: dict[str, set[str]] = {}
    for corner, style in plan:
        used.setdefault(corner, set()).add(style)
    out = []
    for corner in sorted(used):
        styles = sorted(used[corner])
        if corner not in pairs:
            out.append(f"corner {corner}: run with {', '.join(styles)}, but spec.yaml's {KEY} has no pair for it")
        elif styles != [pairs[corner].style]:
            out.append(f"corner {corner}: run with {', '.join(styles)}, spec.yaml pairs it with {pairs[corner].style}")
    return out


def check_plan(plan: Iterable[tuple[str, str]], pairs: Mapping[str, Pair], what: str = "post-layout plan") -> None:
    """SpecError listing compare()'s findings, if any."""
    bad = compare(plan, pairs)
    if bad:
        raise SpecError(f"{what} differs from spec.yaml's {KEY}: " + "; ".join(bad))
