"""Verilog-A models as ngspice devices: compile with openvaf to OSDI, wrap as the block's subckt, run benches.

A model view replaces the block in the *same* bench templates as the transistor-level netlist: the wrapper
netlist defines `.subckt <block> <pins>` around one OSDI instance, so a template that includes a netlist
and instantiates the block works unchanged. `with_osdi` prepends `pre_osdi` to a template's control block
(ngspice loads OSDI libraries there before it parses the circuit).
"""
from __future__ import annotations

import hashlib
import math
import re
from pathlib import Path
from typing import Callable, Mapping, Sequence

from joltkit import tools
from joltkit.sim import ngspice as ng


def compile_va(va: Path, out_dir: Path) -> Path:
    """`openvaf va -o out_dir/<stem>.osdi`; skipped when the .osdi is newer than the source. ToolError on
    a missing openvaf or a compile error (log beside the .osdi)."""
    va = Path(va).resolve()
    if not va.is_file():
        raise ValueError(f"Verilog-A source {va} does not exist")
    out_dir = Path(out_dir).resolve()
    out_dir.mkdir(parents=True, exist_ok=True)
    osdi = out_dir / f"{va.stem}.osdi"
    if osdi.is_file() and osdi.stat().st_mtime >= va.stat().st_mtime:
        return osdi
    tools.run("openvaf", [str(va), "-o", str(osdi)], out_dir / f"{va.stem}.openvaf.log")
    if not osdi.is_file():
        raise tools.ToolError("openvaf", f"no {osdi.name} written", out_dir / f"{va.stem}.openvaf.log")
    return osdi


def _fmt(v: float) -> str:
    if not math.isfinite(v):
        raise ValueError(f"model parameter value {v} is not finite")
    return f"{v:.10g}"


def wrapper_netlist(out: Path, block: str, pins: Sequence[str], module: str, ports: Sequence[str],
                    params: Mapping[str, float]) -> Path:
    """Write `.subckt block pins` holding `N1 ports model` with `.model` card carrying `params`.

    `ports` are net names inside the subckt (the pins and any internal nodes, e.g. a state node)."""
    if not re.match(r"^[A-Za-z_][A-Za-z0-9_]*$", block):
        raise ValueError(f"block name {block!r} must be an identifier")
    card = " ".join(f"{k}={_fmt(float(v))}" for k, v in params.items())
    text = "\n".join([f"* {block}: Verilog-A view ({module}), parameters from the model fit",
                      f".subckt {block} {' '.join(pins)}",
                      f"N1 {' '.join(ports)} {block}_model",
                      f".model {block}_model {module} {card}",
                      f".ends {block}", ""])
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out


def with_osdi(template: Callable[[ng.Point], ng.Deck], osdi: Path) -> Callable[[ng.Point], ng.Deck]:
    """The same template with `pre_osdi <osdi>` first in its control block."""
    def t(pt: ng.Point) -> ng.Deck:
        d = template(pt)
        return ng.Deck(d.body, f"pre_osdi {Path(osdi).resolve()}\n{d.control}", d.measures, d.supplies)
    return t


def run_light(deck: ng.Deck, folder: Path, osdi: Path, temp: float = 27.0, timeout: float = 120) -> ng.SimResult:
    """Run a model-only deck without the kit library (no kit device in it): for the fit's many short runs.
    The benches proper (`with_osdi` + run_points) load the library as the transistor-level runs do."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["* model-only deck", f".temp {temp:g}", deck.body.strip(), ".control", "set numdgt=12",
             f"pre_osdi {Path(osdi).resolve()}", deck.control.strip()]
    if deck.measures:
        lines.append(ng.measure_lines(deck.measures))
    lines += [".endc", ".end", ""]
    path = folder / "deck.spice"
    path.write_text("\n".join(lines))
    return ng.run(path, timeout, expect=list(deck.measures))


def file_digest(*paths: Path) -> str:
    """sha256 over the files' bytes (a cache key: a transistor-level result belongs to one netlist)."""
    h = hashlib.sha256()
    for p in paths:
        h.update(Path(p).read_bytes())
    return h.hexdigest()[:16]


def text_digest(text: str) -> str:
    return hashlib.sha256(text.encode()).hexdigest()[:8]
