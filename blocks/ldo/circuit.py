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
  mirror load 4 units of 20/20 per side, tail 520 nA (13 bias units). Node 1 (n1) carries the lag network
  Rzs (2 units ≈ 0.74 MΩ) in series with Cz (9 stacked MiM units ≈ 29 pF) and the triode nfets MZ1 (7 × 1/6) to VSS.
  MZ1's gate zg is a diode fed by a pass replica (MZR 0.5/16, gate pg), so the network's resistance follows
  the load: above a GΩ at 1 µA (Cz is out of the loop there; the loop is the output pole alone), tens of MΩ
  at 100 µA, about 1-2 MΩ at 2 mA and Rzs at 20 mA. One fixed network cannot hold every load (the crossover
  moves from a few hundred Hz at 1 µA to 20-35 kHz at 20 mA); the poles and zeros at each load are in the
  hand analysis of the circuit as built (blocks/ldo/poles.py).
* ``D``  gate driver referred to VIN: n1 drives the degenerated nfet MD1 (64/2, Rs 1 unit ≈ 368 kΩ; gain
  ≈ Rup/(Rs + 1/gm)), whose current flows from VIN through Rup (8 units ≈ 2.9 MΩ), so node ``m`` =
  VIN − I·Rup follows VIN; the emitter follower QF (9 pnp_05v5 in parallel, base m, collector the substrate,
  240 nA from 6 bias units, MD4) copies ``m`` to the pass gate ``pg`` one VEB higher (a pfet source
  follower's VSG on top of the pass VSG and m's floor needed more than the 2.7 V of the lowest VIN). Its cost
  is the base resistance seen at pg, R_m/(β+1) (β ≈ 5..15), the pg pole near the 20 mA crossover.
  Near dropout a second path takes over: the replica MD5 (16/2 over 4 units, a quarter of MD1 at four times
  its degeneration) puts ns5 = ns while MD1 is saturated; when m bottoms out MD1 enters triode, its current
  stops near VIN/Rup and ns5 climbs above ns. The ratioed pfet pair MC1 : MC2 (1 : 4 units, 80 nA tail) then
  steers its tail into the diode ME3, mirrored × 12 by ME4 onto ``pg``. The threshold compares MD1 with its
  own replica, so it holds over VIN, load and temperature. CE2 (2 stacked MiM units on e2) puts a pole on this
  path near 1 kHz: between the dropout point and 2.7 V both paths drive pg and the pull-down's gain (loop
  gain up to 4000) set a crossover near 27 kHz with 23-35° at sf and ff −40 °C; with the lag 38-48°.
  Dropout is a DC figure, so the lag does not move it; halving the pull-down's gain instead gave the same
  margin but dropout 208-258 mV at 125 °C.
* ``K``  loop start-up: with VOUT low, node k (a 40 nA unit from VIN) is high; MK1 steals the amplifier's
  diode-side current and MK2 pulls ``pg`` down, so the pass device turns on; MK3 (4 × 0.8/20 in series,
  gates at VOUT) pulls k to VSS above VOUT ≈ 1 V. Needed because the cell has a second balance X = Y = FB
  with both pnp nearly off (found at VOUT ≈ 0.62 V without it).
* ``H``  slew helper (load release): VOUT couples through a MiM cap onto the gate of detector nfet MH2,
  biased at a quarter of a 40 nA diode (MH1 ×4); its current, mirrored ×5 by pfets, pulls ``pg`` up.
  At DC it carries 10 nA in the detector and 50 nA into ``pg``; on a VOUT rise it grows exponentially.
* ``P``  pass device pfet_g5v0d10v5 W = 2600 µm, L = 0.5 µm, 260 fingers of 10 µm.

Resistors are strings of res_xhigh_po units of one fixed length per kind (UNIT_*), MiM caps are units of
at most 30 × 30 µm (Cz and CE2 stacked: a cap_mim_m3_2 on each cap_mim_m3_1); MOS mirrors and pairs are single-finger units (W ≥ 0.8 µm) with `mult`.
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
MIM2 = "sky130_fd_pr/cap_mim_m3_2.sym"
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
    n_r2: int = 52           # 56 -> 52, Rt 30 -> 31, Rb 65 -> 64: VOUT box TC 63 -> about 23 ppm/K, VOUT re-centred
    n_rt: int = 32
    n_rb: int = 66            # Rt/Rb 31/64 -> 32/66 with the pnp follower: 30-seed MC mean 1.792 -> 1.800 V (tt 27 °C 3.3 V), box TC 15 -> 23 ppm/K (31/63: both odd, the divider array allows one odd count)
    n_q2: int = 8
    pass_w: float = 2600.0    # 2080 -> 2600 µm: dropout at fs 125 °C 204 -> 172 mV with MD1 64/2 (current-sink load)
    pass_l: float = 0.5
    pass_nf: int = 260
    n_rbias: int = 5          # bias-generator source resistor (0.35 units)
    n_cz: int = 9             # node-1 lag capacitor Cz: stacked MiM 29 × 29 units, ≈ 3.3 pF each -> ≈ 29 pF
    n_rzs: int = 2            # Cz's fixed series resistor (0.35 units, ≈ 0.74 MΩ): the lag zero at heavy load
    n_ztri: int = 7           # triode nfets from nz to VSS (gate zg): the load-tracking part of the zero's resistance
    zdev: tuple = (1.0, 6.0)  # W, L of each triode nfet and of the replica's diode
    zrep: tuple = (0.5, 16.0)  # pass replica pfet (gate pg, source VIN) into the diode: its current follows the load
    n_tail: int = 13          # 40 nA units -> 520 nA tail (18 gave Iq 5.4 µA at ll 125 °C 5.5 V)
    n_follow: int = 6         # 40 nA units -> 240 nA follower (pfet follower: 10 units)
    n_pair: int = 16          # amplifier pair units of 16/4 per side
    ma_load: tuple = (20.0, 20.0)  # amplifier nfet mirror load unit W, L
    n_load: int = 4           # its units per side (1 unit: VOUT σ 13 mV from the load's offset; 4: 9 mV)
    md3: tuple = (40.0, 1.0)  # pass-gate follower W, L (4/1: VSG 1.20 V at ss -40 °C, 640 nA; 40/0.5: 0.99 V)
    follower: str = "pnp"     # pass-gate follower: "pnp" (QF, pnp_05v5 emitter follower) or "pfet" (MD3, the
    #                           previous circuit: its VSG left no room at VIN 2.7 V, sf -40 °C, 20 mA)
    n_qf: int = 9             # pnp follower units (9: the 3 x 3 array drawn with every emitter on pg)
    md3_nf: int = 4           # its fingers (at L = 0.5 µm the router found no access to the gate bar)
    n_rs: int = 1             # driver degeneration (0.35 units, ≈ 368 kΩ): ns ≈ 0.12 V, so MD1 stays saturated down to m ≈ 0.2 V
    n_rup: int = 8            # driver VIN-side resistor (≈ 2.9 MΩ; 13 with the pfet follower)
    md1: tuple = (64.0, 2.0)  # driver nfet W, L (64: less n1 needed, room for the dropout hand-over at fs 125 °C)
    md5: tuple = (16.0, 2.0)  # dropout detector: replica of MD1 (gate n1) at 1/4 width, W, L
    n_rs5: int = 4            # its degeneration (0.35 units): 4 × n_rs, so ns5 = ns while MD1 is saturated
    n_ctail: int = 2          # dropout comparator tail, 40 nA units
    n_csink: int = 0          # 40 nA units sunk at e2 before ME3 (1 with tail 3 / pull 16 oscillated at ss -40 °C 2.7 V)
    n_cratio: int = 4         # comparator pair ratio MC2 : MC1 (sets the threshold n·Ut·ln(ratio))
    n_ce2: int = 2            # stacked MiM units from e2 to VSS (≈ 6.5 pF): a lag on the pull-down's gate
    n_pull: int = 12          # pull-down mirror gain onto pg (2/2 units)
    n_hbias: int = 4          # helper detector diode units (detector MH2 is one unit)
    n_hmirror: int = 5        # helper pfet mirror gain
    extra: dict = field(default_factory=dict)  # free-form experiment parameters (not used by build_into)


def _mos(sym, d, g, s, b, w, l, mult=1, nf=1, model="") -> tuple:
    return (sym, {"D": d, "G": g, "S": s, "B": b},
            {"L": l, "W": w, "nf": nf, "mult": mult, "model": model, "spiceprefix": "X"})


class Builder:
    def __init__(self, name: str = NAME):
        self.s = Schematic(name)
        for p in ("VIN", "VOUT", "VSS"):
            self.s.port(p)
        self.count: dict[str, int] = {}
        self.strings: list[tuple[str, str, str, int]] = []
        self.nets: set[str] = set()

    def pfet(self, name, d, g, s, b, w, l, mult=1, nf=1):
        name = name.removeprefix("X")
        sym, nets, props = _mos(PFET, d, g, s, b, w, l, mult, nf, "pfet_g5v0d10v5")
        self.nets.update(nets.values())
        self.s.device(sym, name, nets, **props)

    def nfet(self, name, d, g, s, b, w, l, mult=1, nf=1):
        name = name.removeprefix("X")
        sym, nets, props = _mos(NFET, d, g, s, b, w, l, mult, nf, "nfet_g5v0d10v5")
        self.nets.update(nets.values())
        self.s.device(sym, name, nets, **props)

    def pnp(self, name, e):
        name = name.removeprefix("X")
        self.nets.add(e)
        self.s.device(PNP, name, {"collector": "VSS", "base": "VSS", "emitter": e},
                      model="pnp_05v5_W3p40L3p40", m=1, spiceprefix="X")

    def pnp_follower(self, name, base, emitter, n=1):
        """An emitter follower of n pnp_05v5 units in parallel (collector = substrate = VSS)."""
        name = name.removeprefix("X")
        self.nets.update((base, emitter))
        for i in range(n):
            self.s.device(PNP, f"{name}_{i}", {"collector": "VSS", "base": base, "emitter": emitter},
                          model="pnp_05v5_W3p40L3p40", m=1, spiceprefix="X")

    def res(self, name, a, b, n, unit):
        """n series units of `unit` = (w, l) from a to b (inner nets name_1 ...)."""
        w, l = unit
        name = name.removeprefix("X")
        self.strings.append((name, a, b, n))
        self.nets.update((a, b))
        nets = [a] + [f"{name.lower()}_{i}" for i in range(1, n)] + [b]
        for i in range(n):
            self.s.device(RES[w], f"{name}_{i}", {"P": nets[i], "M": nets[i + 1], "B": "VSS"},
                          L=l, model=f"res_xhigh_po_{str(w).replace('.', 'p')}", mult=1, spiceprefix="X")

    def mim(self, name, a, b, w, l, n=1, stacked=False):
        """n MiM units w x l from a (top plate, met4) to b (bottom plate, met3); `stacked`: each unit also
        carries a cap_mim_m3_2 (met5 plate on b, met4 plate on a) of the size joltkit.primitives.mim_array
        draws on it (its params' plate2), about 1.9 times the capacitance on the same area."""
        name = name.removeprefix("X")
        self.nets.update((a, b))
        w2 = l2 = None
        if stacked:
            from joltkit.primitives import mim_array
            w2, l2 = mim_array(w, l, [1], dummies=False, stacked=True).params["plate2"]
        for i in range(n):
            self.s.device(MIM, f"{name}_{i}", {"c0": a, "c1": b}, model="cap_mim_m3_1", W=w, L=l, MF=1,
                          spiceprefix="X")
            if stacked:
                self.s.device(MIM2, f"{name}S_{i}", {"c0": b, "c1": a}, model="cap_mim_m3_2", W=w2, L=l2, MF=1,
                              spiceprefix="X")


def build(d: Design | None = None) -> Schematic:
    k = Builder()
    build_into(k, d or Design())
    return k.s


def build_into(k: "Builder", d: Design) -> None:
    V, G = "VIN", "VSS"
    # --- bias generator (beta multiplier, subthreshold) and start-up
    k.nfet("XMB1", "nb", "nb", G, G, 2, 8)
    k.nfet("XMB2", "pb", "nb", "rsb", G, 2, 8, mult=8)
    k.res("XRB", "rsb", G, d.n_rbias, UNIT_B)
    k.pfet("XMB3", "nb", "pb", V, V, 2, 8)
    k.pfet("XMB4", "pb", "pb", V, V, 2, 8)
    k.nfet("XMS1", "pb", "su", G, G, 0.8, 2)
    # MS2 clamps su once the bias runs: a wide short device on the nb gate, so a fast VIN rise coupled through CS
    # (2.8 V in 1 µs: about 0.6 µA) cannot lift su and re-fire MS1 in a running regulator (with 2/8 it did,
    # and the line step turned the pass fully on); at su = 0 it carries no current, so it costs no Iq.
    k.nfet("XMS2", "su", "nb", G, G, 10, 1)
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
    k.pfet("XMA1", "da", "x", "tail", "tail", 16, 4, mult=d.n_pair)
    k.pfet("XMA2", "n1", "y", "tail", "tail", 16, 4, mult=d.n_pair)
    k.nfet("XMA3", "da", "da", G, G, *d.ma_load, mult=d.n_load)
    k.nfet("XMA4", "n1", "da", G, G, *d.ma_load, mult=d.n_load)
    # node-1 lag network with a load-tracking zero: Rzs from n1 to nr, Cz from nr to nz, nz to VSS through the
    #     triode nfets MZ1 (gate zg), in series (the resistor string between two driven nodes: with nz, which
    #     floats while MZ1 is off during a start, on a resistor end a start at sf 125 °C landed on a
    #     non-physical solution of the kit's res_xhigh_po model). zg is the diode MZ0 fed by MZR, a 0.5/20 pfet from VIN with its gate
    #     on the pass gate: a replica of the pass device at about 1/330 000 of its W/L, so its current (and the
    #     triode nfets' conductance) follows the load. The zero's resistance falls from GΩ at 1 µA (Cz out of
    #     the loop) to about Rzs at 20 mA (hand analysis: blocks/ldo/poles.py).
    k.res("XRZS", "n1", "nr", d.n_rzs, UNIT_B)
    k.mim("XCZ", "nr", "nz", 29, 29, d.n_cz, stacked=True)
    k.nfet("XMZ1", "nz", "zg", G, G, *d.zdev, mult=d.n_ztri)
    k.nfet("XMZ0", "zg", "zg", G, G, *d.zdev)
    k.pfet("XMZR", "zg", "pg", V, V, *d.zrep)
    # --- gate driver referred to VIN
    k.nfet("XMD1", "m", "n1", "ns", G, d.md1[0], d.md1[1])
    k.res("XRS", "ns", G, d.n_rs, UNIT_B)
    k.res("XRUP", V, "m", d.n_rup, UNIT_B)
    if d.follower == "pnp":
        k.pnp_follower("XQF", "m", "pg", d.n_qf)
    else:
        k.pfet("XMD3", G, "m", "pg", "pg", *d.md3, nf=d.md3_nf)
    k.pfet("XMD4", "pg", "pb", V, V, 2, 8, mult=d.n_follow)
    # dropout pull-down: the replica MD5 (gate n1, 1/k of MD1's width over k times its degeneration) copies
    #     MD1's source voltage ns onto ns5 while MD1 is saturated. Once the follower's floor is reached and m
    #     bottoms out, MD1 goes into triode (its current stops at about VIN/Rup) while n1 keeps rising: ns5
    #     climbs above ns. The ratioed pfet pair MC1 (1 unit, gate ns) : MC2 (n_cratio units, gate ns5) steers
    #     its tail (n_ctail × 40 nA) into the nfet diode ME3 once ns5 − ns exceeds about n·Ut·ln(n_cratio), and
    #     ME4 (× n_pull) pulls pg towards VSS. The threshold compares MD1 with its own replica, so it does not
    #     move with VIN, load or temperature (the previous fixed-current threshold did).
    k.nfet("XMD5", V, "n1", "ns5", G, *d.md5)
    k.res("XRS5", "ns5", G, d.n_rs5, UNIT_B)
    k.pfet("XMC0", "ct", "pb", V, V, 2, 8, mult=d.n_ctail)
    k.pfet("XMC1", "e2", "ns", "ct", "ct", 2, 8)
    k.pfet("XMC2", G, "ns5", "ct", "ct", 2, 8, mult=d.n_cratio)
    if d.n_csink:
        k.nfet("XMEB", "e2", "nb", G, G, 2, 8, mult=d.n_csink)
    k.nfet("XME3", "e2", "e2", G, G, 2, 2)
    if d.n_ce2:
        k.mim("XCE2", "e2", G, 29, 29, d.n_ce2, stacked=True)
    k.nfet("XME4", "pg", "e2", G, G, 2, 2, mult=d.n_pull)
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
