"""Every node of an ngspice solution: read from a `wrnodev` file, screened against the rails, and written back
as `.nodeset` lines.

ngspice-45's control command `wrnodev FILE` writes the solution it holds (after `op`, the operating point;
after `tran`, the last time point) as one line `.ic v(NODE) = VALUE` per circuit node, inner nodes of
resistor strings and of the kit's subcircuit models included, after three comment lines. Nodes whose name
holds `#` (device-internal nodes such as a bipolar's inner base) are not written by ngspice.

    nodes = read(path)                      # {node: volts}; StateError on a missing, empty or garbled file
    s = summary(nodes)                      # {"nodes": N, "max": [node, v], "min": [node, v], "vout": v}
    why = off_rails(s, vin)                 # None, or a text naming the node furthest beyond the rails
    text = nodeset_text(nodes)              # `.nodeset v(NODE)=VALUE` lines (driven nodes left out)

A physical operating point of a block between VSS (0 V) and VIN keeps every node within the rails, give or
take a diode drop; a solution of the kit's res_xhigh_po model past its zero of resistance puts a node
kilovolts outside them (TOOLCHAIN.md, third round). MARGIN is how far beyond a rail a node may sit.
"""
from __future__ import annotations

import math
import re
from pathlib import Path

MARGIN = 1.0   # V: a node below −MARGIN or above VIN + MARGIN is beyond the rails
_LINE = re.compile(r"^\.ic v\((?P<node>[^()\s]+)\) = (?P<v>\S+)$")


class StateError(ValueError):
    """A wrnodev file that cannot be read as one solution: missing, empty, or a line that does not parse."""


def read(path: Path | str) -> dict[str, float]:
    """{node: volts} from a `wrnodev` file. Every line must be a comment (`*`) or `.ic v(NODE) = VALUE` with
    a finite VALUE; StateError names the file and the first line that is not, a missing file, or a file
    with no node."""
    p = Path(path)
    if not p.is_file():
        raise StateError(f"{p}: no such file (ngspice did not write the solution: `wrnodev` did not run)")
    nodes: dict[str, float] = {}
    for i, ln in enumerate(p.read_text().splitlines(), 1):
        s = ln.strip()
        if not s or s.startswith("*"):
            continue
        m = _LINE.match(s)
        if not m:
            raise StateError(f"{p}:{i}: not a `.ic v(NODE) = VALUE` line: {s[:80]!r}")
        try:
            v = float(m["v"])
        except ValueError:
            raise StateError(f"{p}:{i}: value {m['v']!r} of node {m['node']} is not a number") from None
        if not math.isfinite(v):
            raise StateError(f"{p}:{i}: node {m['node']} at {m['v']} (not finite)")
        if m["node"] in nodes:
            raise StateError(f"{p}:{i}: node {m['node']} written twice")
        nodes[m["node"]] = v
    if not nodes:
        raise StateError(f"{p}: no node in the file")
    return nodes


def summary(nodes: dict[str, float], out: str = "vout") -> dict:
    """The screen's inputs from `nodes` (read()): how many, the highest and the lowest node (name and volts),
    and the output node `out` (None when the solution has no such node)."""
    if not nodes:
        raise StateError("no node to summarise")
    hi = max(nodes.items(), key=lambda kv: kv[1])
    lo = min(nodes.items(), key=lambda kv: kv[1])
    return {"nodes": len(nodes), "max": [hi[0], hi[1]], "min": [lo[0], lo[1]], "vout": nodes.get(out)}


def off_rails(s: dict | None, vin: float, margin: float = MARGIN) -> str | None:
    """None when every node of the summary `s` lies within −margin … vin + margin; otherwise a text naming
    the node furthest beyond (either side) and its voltage. A missing or incomplete summary is never a pass:
    it returns a text saying the screen could not run."""
    if not s or not isinstance(s, dict) or not s.get("nodes") or "max" not in s or "min" not in s:
        return "op screen could not run: no node voltages of the solution recorded"
    lo_lim, hi_lim = -margin, vin + margin
    (hn, hv), (ln_, lv) = s["max"], s["min"]
    over, under = hv - hi_lim, lo_lim - lv
    if over <= 0 and under <= 0:
        return None
    node, v = (hn, hv) if over >= under else (ln_, lv)
    return (f"non-physical op: node {node} at {v:.6g} V, beyond the rails ({lo_lim:g} … {hi_lim:g} V; "
            f"highest {hn} {hv:.4g} V, lowest {ln_} {lv:.4g} V, of {s['nodes']} nodes)")


_WIRE = re.compile(r"[nt]\d+")


def wire_node(name: str) -> bool:
    """True for a node of an extracted net's resistor network: `<...>.<net>.n<k>` or `<...>.<net>.t<k>` as Magic's
    extraction names them (x1.vin.n123, x1.vout.t36); a kit model's internal node `<...>.x0.t1` is not one."""
    parts = name.lower().split(".")
    return len(parts) >= 3 and bool(_WIRE.fullmatch(parts[-1])) and parts[-2] != "x0"


def nodeset_text(nodes: dict[str, float], skip=("0", "vin", "vss")) -> str:
    """`.nodeset` lines, one per node of `nodes` except the names in `skip` (nodes a source drives) and the
    wire nodes of extracted nets (wire_node): each follows its net through a few ohms, and the 23 000 of
    them in the LDO's R+C extraction made its op take 4.3 min instead of 12 s (the screen still reads them)."""
    keep = [(n, v) for n, v in nodes.items() if n.lower() not in skip and not wire_node(n)]
    if not keep:
        raise StateError("no node left to write as .nodeset")
    return "\n".join(f".nodeset v({n})={v:.9g}" for n, v in keep) + "\n"
