"""What the extracted wiring costs joltkit_cp2x at no load: the capacitors of a PEX netlist summed per pair of
nets, and the supply current each group of switched nets draws for them, C·V·f.

At no load every switched net is charged from VDD once per clock period and discharged into VSS: a
capacitance C from a switched net to a static one (VDD, VSS, VOUT) costs C·VDD·f; between two nets that move
together (a MiM's two plates, A–CA, GA–KA) nothing moves through it; between two nets in anti-phase its
voltage swings by 2·VDD, charged at both edges, 4·C·VDD·f, shared by the two nets' groups. The pump and
boost nodes swing by k·VDD (k 0.95–1.0): taking VDD makes the figure an upper estimate by at most 5 %. The
clock-path nets (and the hd cells' internal nets, `a_<x>_<y>#` in Magic's names) rise and fall once per
period at various times: every capacitor of theirs counts as if to a static net. CLK is driven by the
bench's source, so its own capacitance is not taken from VDD.

Pure: `pair_caps` parses netlist text, `budget` is arithmetic; blocks/cp2x/hand.py prints the table.
"""
from __future__ import annotations

import re
from dataclasses import dataclass

STATIC = ("VDD", "VSS", "VOUT")
EXTERNAL = ("CLK",)                 # driven from outside the block
PHASE_P = ("A", "CA", "GB", "KB")   # high together: A pumped while CB low and GB boosted (MN2 on)
PHASE_Q = ("B", "CB", "GA", "KA")
CLOCK = ("CLKB", "X1", "X2", "F1", "F2", "Y1", "Y2", "WA", "WB", "K1", "K2")
GROUPS = {
    "bottom plates": ("CA", "CB"),
    "pump nodes": ("A", "B"),
    "boost nodes": ("GA", "GB", "KA", "KB"),
    "clock path": CLOCK,            # and every internal net
}
_SCALE = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
_NODE = re.compile(r"\.(?:t|n)\d+$")   # Magic's resistor-network nodes of a net: VDD.t79, VDD.n3
_VALUE = re.compile(r"^([-+]?[0-9.]+(?:[eE][-+]?\d+)?)([afpnum]?)F?$")


def net_of(node: str) -> str:
    """The net a PEX node belongs to (a resistor network's node -> its net)."""
    return _NODE.sub("", node)


def value(text: str) -> float:
    """A SPICE capacitor value ('0.34494f', '1.2p', '3e-15', '2fF') in farads; ValueError naming it otherwise."""
    m = _VALUE.match(text.strip())
    if not m:
        raise ValueError(f"capacitor value {text!r} is not a number with an optional a/f/p/n/u/m scale")
    return float(m.group(1)) * _SCALE[m.group(2)]


def pair_caps(text: str) -> dict[tuple[str, str], float]:
    """Capacitance between each pair of nets (sorted pair) of a PEX netlist's C lines; a capacitor between
    two nodes of one net is left out. ValueError naming the line when a C line has fewer than 4 fields."""
    out: dict[tuple[str, str], float] = {}
    for n, line in enumerate(text.splitlines(), 1):
        if not line.startswith(("C", "c")):
            continue
        f = line.split()
        if len(f) < 4:
            raise ValueError(f"line {n}: capacitor line {line!r} has no value")
        a, b = net_of(f[1]), net_of(f[2])
        if a == b:
            continue
        key = (a, b) if a < b else (b, a)
        out[key] = out.get(key, 0.0) + value(f[3])
    return out


def group_of(net: str) -> str | None:
    """The switched group a net belongs to; None for static and external nets; unknown names (the hd cells'
    internal nets) belong to the clock path."""
    if net in STATIC or net in EXTERNAL:
        return None
    for g, nets in GROUPS.items():
        if net in nets:
            return g
    return "clock path"


def _phase(net: str) -> str | None:
    return "P" if net in PHASE_P else "Q" if net in PHASE_Q else None


@dataclass(frozen=True)
class Share:
    group: str
    c_static: float      # F: to static or external nets (and, for the clock path, to anything)
    c_anti: float        # F: half of each anti-phase coupling (the other half is the other net's group)
    current: float       # A: C·V·f with the weights of the module doc

    @property
    def c_equiv(self) -> float:
        """Capacitance charged from VDD once per period that draws the same current."""
        return self.c_static + 4 * self.c_anti


def budget(caps: dict[tuple[str, str], float], vdd: float, f: float) -> list[Share]:
    """The groups' shares of the no-load supply current (module doc), in GROUPS order."""
    if not (vdd > 0 and f > 0):
        raise ValueError(f"vdd={vdd!r}, f={f!r}: both must be positive")
    stat = {g: 0.0 for g in GROUPS}
    anti = {g: 0.0 for g in GROUPS}
    for (a, b), c in caps.items():
        ga, gb = group_of(a), group_of(b)
        if ga is None and gb is None:
            continue
        if ga is None or gb is None:
            stat[ga or gb] += c
            continue
        pa, pb = _phase(a), _phase(b)
        if pa and pb:
            if pa != pb:
                anti[ga] += c / 2
                anti[gb] += c / 2
            continue            # in phase: nothing moves
        # a clock-path net with anything switched: counted once, as if to a static net, on the clock side
        stat["clock path" if ga == "clock path" else gb] += c
    return [Share(g, stat[g], anti[g], (stat[g] + 4 * anti[g]) * vdd * f) for g in GROUPS]
