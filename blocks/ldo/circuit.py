"""The LDO `joltkit_ldo` (pins VIN VOUT VSS) at transistor level, kit devices only.

    .venv/bin/python -m blocks.ldo.circuit          # writes blocks/ldo/joltkit_ldo.sch and
                                                    # build/ldo/joltkit_ldo.spice (xschem LVS netlist)

Sub-blocks (device-name prefixes in the schematic):

* ``B``  self-biased bias generator: subthreshold nfet beta multiplier 1 : 8 with a res_xhigh_po source
  resistor, about 40 nA per branch; pfet mirror units of 40 nA (``pb``) feed the other blocks.
  ``S``  start-up: a MiM cap from VIN kicks node ``su`` on a VIN ramp; nfet MS1 then pulls ``pb`` down;
  MS2 (an nbias copy) holds ``su`` at VSS once the generator runs, so MS1 carries no current at DC.
  In the zero state the 1 : 8 subthreshold loop has a gain of 8, so device leakage also starts it (slow ramps).
* ``C``  bandgap-in-loop cell (hand analysis): FB -R2- X -Q1 (1 unit); FB -R2- Y -R1- Q8 (8 units); pnp
  bases and collectors at VSS (pnp_05v5's collector is the substrate).  Divider VOUT -Rt- FB -Rb- VSS.
* ``A``  error amplifier: pfet pair 256/4 (16 units of 16/4) on X (diode side) and Y (output side), nfet
  mirror load 20/20, tail 1 µA (25 bias units); node-1 lag network Rz + Cz to VSS. The hand analysis's
  18.2 MΩ + 5 pF assumed a driver gain below 1; the VIN-referred driver here has a gain of several (needed
  for the pass-gate swing at VIN = 2.7 V), so the loop gain is about 4 to 7 times the hand model's, and the
  network was re-chosen by the loop-gain bench (tt, 27 °C, 3.3 V): Rz 5 units ≈ 1.84 MΩ, Cz 4 units ≈ 6.8 pF.
* ``D``  gate driver referred to VIN: n1 drives the degenerated nfet MD1 (gain ≈ Rup/(Rs + 1/gm)), whose
  current flows from VIN through Rup, so node ``m`` = VIN − I·Rup follows VIN; the pfet source follower MD3
  (4/1, 1 µA from 25 bias units) copies ``m`` to the pass gate ``pg``. MD5 over the diode MD6 is meant to
  pull ``pg`` to VSS in dropout (n1 above its working range), where the follower alone stops about
  1.3 V below VIN. OPEN: the dropout bench shows it does not (n1 is capped by the pair's tail, about
  X + VSG); dropout at 20 mA is about 0.9 V against 200 mV. The driver needs a redesign (see the report).
* ``K``  loop start-up: with VOUT low, node k (a 40 nA unit from VIN) is high; MK1 steals the amplifier's
  diode-side current and MK2 pulls ``pg`` down, so the pass device turns on; MK3 (4 × 0.8/20 in series,
  gates at VOUT) pulls k to VSS above VOUT ≈ 1 V. Needed because the cell has a second balance X = Y = FB
  with both pnp nearly off (found at VOUT ≈ 0.62 V without it).
* ``H``  slew helper (load release): VOUT couples through a MiM cap onto the gate of detector nfet MH2,
  biased at a quarter of a 40 nA diode (MH1 ×4); its current, mirrored ×5 by pfets, pulls ``pg`` up.
  At DC it carries 10 nA in the detector and 50 nA into ``pg``; on a VOUT rise it grows exponentially.
* ``P``  pass device pfet_g5v0d10v5 W = 2080 µm, L = 0.5 µm, 208 fingers of 10 µm.

Resistors are strings of res_xhigh_po units of one fixed length per kind (UNIT_*), MiM caps are units of
at most 30 × 30 µm; MOS mirrors and pairs are single-finger units (W ≥ 0.8 µm) with `mult`.
"""
from __future__ import annotations

import argparse
from dataclasses import dataclass, field
from pathlib import Path

from joltkit.schematic import Schematic, export_netlist

HERE = Path(__file__).parent
NAME = "joltkit_ldo"
SCH = HERE / f"{NAME}.sch"

PFET = "sky130_fd_pr/pfet_g5v0d10v5.sym"
NFET = "sky130_fd_pr/nfet_g5v0d10v5.sym"
PNP = "sky130_fd_pr/pnp_05v5.sym"
MIM = "sky130_fd_pr/cap_mim_m3_1.sym"
RES = {1.41: "sky130_fd_pr/res_xhigh_po_1p41.sym", 0.35: "sky130_fd_pr/res_xhigh_po_0p35.sym"}

# Precision resistors (cell, divider): w = 1.41 µm units of 13.64 µm (≈ 20.18 kΩ, the hand analysis's
# R1 = 181.6 kΩ in 9 units). Counts from the hand values R2 1.128 MΩ, Rt 602.5 kΩ, Rb 1.315 MΩ
# (max rounding error 0.47 %); Rt/Rb then trimmed by whole units to centre VOUT in simulation.
UNIT_P = (1.41, 13.64)
# Bias and large resistors: w = 0.35 µm units of 50 µm (≈ 368 kΩ).
UNIT_B = (0.35, 50.0)


@dataclass
class Design:
    """Sizes and unit counts; defaults are the design point of this round."""

    n_r1: int = 9
    n_r2: int = 56
    n_rt: int = 30
    n_rb: int = 65
    n_q2: int = 8
    pass_w: float = 2080.0
    pass_l: float = 0.5
    pass_nf: int = 208
    n_rbias: int = 5          # bias-generator source resistor (0.35 units)
    n_rz: int = 5             # node-1 lag resistor, 5 × 368 kΩ ≈ 1.84 MΩ (hand: 18.2 MΩ, see module doc)
    n_cz: int = 4             # MiM 29 × 29 units, ≈ 1.70 pF each -> ≈ 6.8 pF (hand: 5 pF)
    n_tail: int = 25          # 40 nA units -> 1 µA tail
    n_follow: int = 25        # 40 nA units -> 1 µA follower
    n_rs: int = 1             # driver degeneration
    n_rup: int = 11           # driver VIN-side resistor
    md1: tuple = (8.0, 2.0)   # driver nfet W, L
    md5: tuple = (20.0, 1.0)  # dropout pull-down nfet and its source diode, W, L
    n_hbias: int = 4          # helper detector diode units (detector MH2 is one unit)
    n_hmirror: int = 5        # helper pfet mirror gain
    extra: dict = field(default_factory=dict)


def _mos(sym, d, g, s, b, w, l, mult=1, nf=1, model="") -> tuple:
    return (sym, {"D": d, "G": g, "S": s, "B": b},
            {"L": l, "W": w, "nf": nf, "mult": mult, "model": model, "spiceprefix": "X"})


class Builder:
    def __init__(self, name: str = NAME):
        self.s = Schematic(name)
        for p in ("VIN", "VOUT", "VSS"):
            self.s.port(p)
        self.count: dict[str, int] = {}

    def pfet(self, name, d, g, s, b, w, l, mult=1, nf=1):
        name = name.removeprefix("X")
        sym, nets, props = _mos(PFET, d, g, s, b, w, l, mult, nf, "pfet_g5v0d10v5")
        self.s.device(sym, name, nets, **props)

    def nfet(self, name, d, g, s, b, w, l, mult=1, nf=1):
        name = name.removeprefix("X")
        sym, nets, props = _mos(NFET, d, g, s, b, w, l, mult, nf, "nfet_g5v0d10v5")
        self.s.device(sym, name, nets, **props)

    def pnp(self, name, e):
        name = name.removeprefix("X")
        self.s.device(PNP, name, {"collector": "VSS", "base": "VSS", "emitter": e},
                      model="pnp_05v5_W3p40L3p40", m=1, spiceprefix="X")

    def res(self, name, a, b, n, unit):
        """n series units of `unit` = (w, l) from a to b (inner nets name_1 ...)."""
        w, l = unit
        name = name.removeprefix("X")
        nets = [a] + [f"{name.lower()}_{i}" for i in range(1, n)] + [b]
        for i in range(n):
            self.s.device(RES[w], f"{name}_{i}", {"P": nets[i], "M": nets[i + 1], "B": "VSS"},
                          L=l, model=f"res_xhigh_po_{str(w).replace('.', 'p')}", mult=1, spiceprefix="X")

    def mim(self, name, a, b, w, l, n=1):
        name = name.removeprefix("X")
        for i in range(n):
            self.s.device(MIM, f"{name}_{i}", {"c0": a, "c1": b}, model="cap_mim_m3_1", W=w, L=l, MF=1,
                          spiceprefix="X")


def build(d: Design | None = None) -> Schematic:
    d = d or Design()
    k = Builder()
    V, G = "VIN", "VSS"
    # --- bias generator (beta multiplier, subthreshold) and start-up
    k.nfet("XMB1", "nb", "nb", G, G, 2, 8)
    k.nfet("XMB2", "pb", "nb", "rsb", G, 2, 8, mult=8)
    k.res("XRB", "rsb", G, d.n_rbias, UNIT_B)
    k.pfet("XMB3", "nb", "pb", V, V, 2, 8)
    k.pfet("XMB4", "pb", "pb", V, V, 2, 8)
    k.nfet("XMS1", "pb", "su", G, G, 0.8, 2)
    k.nfet("XMS2", "su", "nb", G, G, 2, 8)
    k.mim("XCS", V, "su", 10, 10)
    # --- loop start-up: while VOUT is low, k is pulled to VIN by a 40 nA unit and MK1 steals the current of
    #     the amplifier's diode side, so n1 rises and the pass device turns on (the cell has a second,
    #     zero-current balance X = Y = FB near VOUT ≈ 0.6 V); MK2 pulls the pass gate down at the same time,
    #     since with X = Y = 0 the pair's tail is too low for n1 to drive the driver. MK3 (four 0.8/20 in series, gates at VOUT)
    #     pulls k to VSS once VOUT is above about 1 V; at DC MK1 is off.
    k.pfet("XMK0", "k", "pb", V, V, 2, 8)
    stack = ["k", "k_1", "k_2", "k_3", G]
    for i in range(4):
        k.nfet(f"XMK3_{i}", stack[i], "VOUT", stack[i + 1], G, 0.8, 20)
    k.nfet("XMK1", "da", "k", G, G, 0.8, 2)
    k.nfet("XMK2", "pg", "k", G, G, 0.8, 2)
    # --- bandgap-in-loop cell and divider
    k.res("XRT", "VOUT", "fb", d.n_rt, UNIT_P)
    k.res("XRBD", "fb", G, d.n_rb, UNIT_P)
    k.res("XR2A", "fb", "x", d.n_r2, UNIT_P)
    k.res("XR2B", "fb", "y", d.n_r2, UNIT_P)
    k.res("XR1", "y", "yq", d.n_r1, UNIT_P)
    k.pnp("XQ1", "x")
    for i in range(d.n_q2):
        k.pnp(f"XQ2_{i}", "yq")
    # --- error amplifier
    k.pfet("XMA0", "tail", "pb", V, V, 2, 8, mult=d.n_tail)
    k.pfet("XMA1", "da", "x", "tail", "tail", 16, 4, mult=16)
    k.pfet("XMA2", "n1", "y", "tail", "tail", 16, 4, mult=16)
    k.nfet("XMA3", "da", "da", G, G, 20, 20)
    k.nfet("XMA4", "n1", "da", G, G, 20, 20)
    k.res("XRZ", "n1", "nz", d.n_rz, UNIT_B)
    k.mim("XCZ", "nz", G, 29, 29, d.n_cz)
    # --- gate driver referred to VIN
    k.nfet("XMD1", "m", "n1", "ns", G, d.md1[0], d.md1[1])
    k.res("XRS", "ns", G, d.n_rs, UNIT_B)
    k.res("XRUP", V, "m", d.n_rup, UNIT_B)
    k.pfet("XMD3", G, "m", "pg", "pg", 4, 1)
    k.pfet("XMD4", "pg", "pb", V, V, 2, 8, mult=d.n_follow)
    # dropout pull-down: when the loop runs out of headroom n1 rises past its working range and MD5 (over
    # the diode MD6) pulls the pass gate towards VSS, below the follower's VSG
    k.nfet("XMD5", "pg", "n1", "dd", G, *d.md5)
    k.nfet("XMD6", "dd", "dd", G, G, *d.md5)
    # --- slew helper: pulls pg up when VOUT jumps up (load release)
    k.pfet("XMH0", "hb", "pb", V, V, 2, 8)
    k.nfet("XMH1", "hb", "hb", G, G, 2, 8, mult=d.n_hbias)
    k.res("XRH", "hb", "hg", 20, UNIT_B)
    k.mim("XCH", "VOUT", "hg", 22, 22)
    k.nfet("XMH2", "hd", "hg", G, G, 2, 8)
    k.pfet("XMH3", "hd", "hd", V, V, 2, 2)
    k.pfet("XMH4", "pg", "hd", V, V, 2, 2, mult=d.n_hmirror)
    # --- pass device
    k.pfet("XMP", "VOUT", "pg", V, V, d.pass_w, d.pass_l, nf=d.pass_nf)
    return k.s


def write(d: Design | None = None, sch: Path = SCH, outdir: Path | None = None) -> Path:
    """Write the schematic and export its LVS netlist; returns the netlist path."""
    from joltkit.pdk import sky130  # noqa: F401  (kit paths checked by export)
    s = build(d)
    s.write(sch)
    outdir = Path(outdir) if outdir else build_dir()
    return export_netlist(sch, outdir)


def build_dir() -> Path:
    import os
    root = Path(os.environ.get("JOLTKIT_BUILD", HERE.parent.parent / "build"))
    return root / "ldo"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", type=Path, default=None, help="netlist folder (default build/ldo)")
    a = ap.parse_args(argv)
    net = write(outdir=a.out)
    print(f"wrote {SCH} and {net}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
