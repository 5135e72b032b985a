"""joltkit_cp2x at transistor level: a cross-coupled 2x charge pump with a four-phase clock of hd cells.

Pins (subckt order): VDD (1.8 V supply, also the hd cells' VPWR/VPB), VOUT (about 3.3 V at 100 uA),
VSS (ground, substrate), CLK (clock input, 0/VDD square wave, 20 MHz +-10 %, duty 45-55 %).

The clock is an input pin, not an on-chip oscillator: the pump's output resistance 1/(2 f C) and its ripple
scale with the clock period, and an hd-cell ring oscillator would move with the corners (its period
roughly doubles from ff to ss at -40 C), so VOUT and the ripple would follow the process; the
system clock is the better-controlled source, and the benches can set it exactly. A ring can be put in
front of CLK later without touching the pump.

Topology (all devices are kit devices; no ideal element)::

          VDD                         VDD                      VOUT
           |  MN1 (gate GA)            |  MA1 (gate GB)          |
           +--------- A ---||--- CA    +---- GA ---||--- KA      |
           |          |    C1          |          CG1            |
           |          +--- MP1 (gate B, body VOUT) --------------+
           |  MN2 (gate GB)            |  MA2 (gate GA)          |
           +--------- B ---||--- CB    +---- GB ---||--- KB      |
                      |    C2                     CG2            |
                      +--- MP2 (gate A, body VOUT) --------------+--- CO --- VSS

* C1, C2 (flying) and CO (output): cap_mim_m3_1, top plate (c0, capm/met4) on the 3.3 V side, bottom
  plate (c1, met3) on the driven / ground side. C1 and C2 are stacked units: C1S/C2S, cap_mim_m3_2 on the
  same met4 plate (c1) with their met5 plate (c0) tied to the bottom plate, in parallel with C1/C2.
* MP1/MP2: output switches, cross-coupled to the pump nodes (gate of MP1 is B), body at VOUT.
* MN1/MN2: charge switches from VDD, gates driven by the gate-boost nodes GA/GB (swing VDD <-> 2 VDD),
  which are kept at VDD by the small cross-coupled keepers MA1/MA2 through CG1/CG2.
* Clock path (sky130_fd_sc_hd, VPWR = VPB = VDD, VGND = VNB = VSS):
  CLKB = inv(CLK); X1 = nor2b(CLK, B_N = F2), X2 = nor2b(CLKB, B_N = F1) with F1/F2 the bottom plates
  CA/CB through a delay gate (the non-overlap latch, fed back from the plates themselves);
  Y = delay(X); CA = buf16(nor2(X1, Y1)) is low while X1 or Y1 is high; KA = buf2(and2(X1, Y1)) is high
  only while both are: the charge switch's gate window sits inside the plate's low phase with one delay
  gate of margin at each end. The two plates are never low together: at each change-over both are high
  for the non-overlap time (all four switches off), then the delivering node falls.

`devices(design)` is the pure description; `schematic(design)` places it with the kit's xschem symbols
(the hd cells by their kit symbols, their SPICE read from the kit at simulation time).

    .venv/bin/python -m blocks.cp2x.circuit            # export build/cp2x/joltkit_cp2x.spice from the .sch
    .venv/bin/python -m blocks.cp2x.circuit --write-sch # rewrite blocks/cp2x/joltkit_cp2x.sch from Design
"""
from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from blocks.cp2x.design import DESIGN, Design

NAME = "joltkit_cp2x"
PINS: list[tuple[str, str]] = [("VDD", "inout"), ("VOUT", "inout"), ("VSS", "inout"), ("CLK", "in")]
HERE = Path(__file__).resolve().parent
SCH = HERE / f"{NAME}.sch"
HD_PREFIX = "sky130_fd_sc_hd__"
HD_POWER = {"VGND": "VSS", "VNB": "VSS", "VPB": "VDD", "VPWR": "VDD"}

# instance names the benches read device currents from (netlist name = "X" + name for kit devices)
SWITCHES = {"MN1": "nfet", "MN2": "nfet", "MP1": "pfet", "MP2": "pfet"}


@dataclass(frozen=True)
class Dev:
    """One schematic instance: kit symbol, instance name, pin -> net, properties."""

    symbol: str
    name: str
    nets: dict
    props: dict

    @property
    def kind(self) -> str:
        return "hd" if self.symbol.startswith("sky130_stdcells/") else "pr"

    @property
    def cell(self) -> str:
        """Model / subckt name as it appears in the netlist."""
        if self.kind == "hd":
            return HD_PREFIX + Path(self.symbol).stem
        return "sky130_fd_pr__" + self.props["model"]


def _hd(cell: str, name: str, **nets: str) -> Dev:
    return Dev(f"sky130_stdcells/{cell}.sym", name, nets, {**HD_POWER, "prefix": HD_PREFIX})


def _mos(kind: str, name: str, d: str, g: str, s: str, b: str, w: float, nf: int, l: float) -> Dev:
    model = f"{kind}_g5v0d10v5"
    return Dev(f"sky130_fd_pr/{model}.sym", name, {"D": d, "G": g, "S": s, "B": b},
               {"L": f"{l:g}", "W": f"{w:g}", "nf": nf, "mult": 1, "model": model, "spiceprefix": "X"})


def _mim(name: str, top: str, bot: str, side: float, units: int) -> Dev:
    return Dev("sky130_fd_pr/cap_mim_m3_1.sym", name, {"c0": top, "c1": bot},
               {"model": "cap_mim_m3_1", "W": f"{side:g}", "L": f"{side:g}", "MF": units, "spiceprefix": "X"})


def _mim2(name: str, top: str, bot: str, w: float, l: float, units: int) -> Dev:
    """The cap_mim_m3_2 of stacked units: its met5 plate (c0) tied to the bottom net, its met4 plate (c1) the
    m3_1's top plate (joltkit.primitives.mim_array, stacked=True)."""
    return Dev("sky130_fd_pr/cap_mim_m3_2.sym", name, {"c0": bot, "c1": top},
               {"model": "cap_mim_m3_2", "W": f"{w:g}", "L": f"{l:g}", "MF": units, "spiceprefix": "X"})


def devices(d: Design = DESIGN) -> list[Dev]:
    """Every instance of the block, in schematic order (pure)."""
    return [
        _hd(d.cell_clkb, "xCKB", A="CLK", Y="CLKB"),
        _hd(d.cell_phase, "xPH1", A="CLK", B_N="F2", Y="X1"),
        _hd(d.cell_phase, "xPH2", A="CLKB", B_N="F1", Y="X2"),
        _hd(d.cell_feedback, "xFB1", A="CA", X="F1"), _hd(d.cell_feedback, "xFB2", A="CB", X="F2"),
        _hd(d.cell_window, "xDY1", A="X1", X="Y1"), _hd(d.cell_window, "xDY2", A="X2", X="Y2"),
        _hd(d.cell_plate_logic, "xWA", A="X1", B="Y1", Y="WA"), _hd(d.cell_plate_logic, "xWB", A="X2", B="Y2", Y="WB"),
        _hd(d.cell_gate_logic, "xKA", A="X1", B="Y1", X="K1"), _hd(d.cell_gate_logic, "xKB", A="X2", B="Y2", X="K2"),
        _hd(d.cell_plate_drv, "xDCA", A="WA", X="CA"), _hd(d.cell_plate_drv, "xDCB", A="WB", X="CB"),
        _hd(d.cell_gate_drv, "xDKA", A="K1", X="KA"), _hd(d.cell_gate_drv, "xDKB", A="K2", X="KB"),
        _mim("C1", "A", "CA", d.unit_main, d.fly_units),
        _mim("C2", "B", "CB", d.unit_main, d.fly_units),
        *([_mim2("C1S", "A", "CA", d.fly2_w, d.fly2_l, d.fly_units),
           _mim2("C2S", "B", "CB", d.fly2_w, d.fly2_l, d.fly_units)] if d.fly_stacked else []),
        _mim("CG1", "GA", "KA", d.unit_aux, d.aux_units),
        _mim("CG2", "GB", "KB", d.unit_aux, d.aux_units),
        _mim("CO", "VOUT", "VSS", d.unit_main, d.out_units),
        _mos("nfet", "MN1", "VDD", "GA", "A", "VSS", d.wn, d.nfn, d.l),
        _mos("nfet", "MN2", "VDD", "GB", "B", "VSS", d.wn, d.nfn, d.l),
        _mos("nfet", "MA1", "VDD", "GB", "GA", "VSS", d.wa, d.nfa, d.l),
        _mos("nfet", "MA2", "VDD", "GA", "GB", "VSS", d.wa, d.nfa, d.l),
        _mos("pfet", "MP1", "VOUT", "B", "A", "VOUT", d.wp, d.nfp, d.l),
        _mos("pfet", "MP2", "VOUT", "A", "B", "VOUT", d.wp, d.nfp, d.l),
    ]


def hd_cells(d: Design = DESIGN) -> dict[str, int]:
    """hd cell name -> instance count."""
    counts: dict[str, int] = {}
    for dev in devices(d):
        if dev.kind == "hd":
            counts[dev.cell] = counts.get(dev.cell, 0) + 1
    return counts


def nets(d: Design = DESIGN) -> dict[str, int]:
    """Net -> number of device pins on it (ports count once more), power pins of hd cells included."""
    count: dict[str, int] = {p: 1 for p, _ in PINS}
    for dev in devices(d):
        conns = list(dev.nets.values()) + ([v for k, v in dev.props.items() if k in HD_POWER] if dev.kind == "hd" else [])
        for n in conns:
            count[n] = count.get(n, 0) + 1
    return count


def instance_line(dev: Dev, hd_pins: list[str] | None = None) -> str:
    """The SPICE line xschem's LVS netlist gives `dev` (hd cells need their subckt pin order)."""
    if dev.kind == "hd":
        if hd_pins is None:
            raise ValueError(f"{dev.name}: the hd cell's pin order is needed")
        conn = {**dev.nets, **{k: v for k, v in dev.props.items() if k in HD_POWER}}
        return f"{dev.name} {' '.join(conn[p] for p in hd_pins)} {dev.cell}"
    p = dev.props
    if dev.symbol.endswith(("cap_mim_m3_1.sym", "cap_mim_m3_2.sym")):
        return f"X{dev.name} {dev.nets['c0']} {dev.nets['c1']} {dev.cell} W={p['W']} L={p['L']} m={p['MF']}"
    n = dev.nets
    return f"X{dev.name} {n['D']} {n['G']} {n['S']} {n['B']} {dev.cell} L={p['L']} W={p['W']} nf={p['nf']} m={p['mult']}"


def reference_subckt(d: Design, hd_pin_order) -> str:
    """The block as a `.subckt` built straight from `devices` (no xschem): the comparison netlist for the
    exported one, and the hand analysis's own copy. `hd_pin_order(cell)` gives an hd cell's pins."""
    lines = [f".subckt {NAME} {' '.join(p for p, _ in PINS)}"]
    for dev in devices(d):
        lines.append(instance_line(dev, hd_pin_order(dev.cell) if dev.kind == "hd" else None))
    return "\n".join(lines + [".ends", ""])


def schematic(d: Design = DESIGN):
    from joltkit.schematic import Schematic
    s = Schematic(NAME)
    for net, direction in PINS:
        s.port(net, direction)
    for dev in devices(d):
        s.device(dev.symbol, dev.name, dict(dev.nets), **dev.props)
    return s


def write_schematic(path: Path = SCH, d: Design = DESIGN) -> Path:
    return schematic(d).write(path)


def build_dir() -> Path:
    from joltkit import tools
    return tools.build_dir() / "cp2x"


def export(sch: Path = SCH, outdir: Path | None = None) -> Path:
    """The LVS `.subckt` netlist of `sch` (xschem batch), outdir/<sch stem>.spice."""
    from joltkit.schematic import export_netlist
    return export_netlist(Path(sch), Path(outdir or build_dir()))


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m blocks.cp2x.circuit", description=__doc__.splitlines()[0])
    ap.add_argument("--write-sch", action="store_true", help=f"rewrite {SCH.name} from Design first")
    args = ap.parse_args(argv)
    if args.write_sch:
        print(write_schematic())
    if not SCH.is_file():
        print(f"{SCH} is missing: run with --write-sch", file=sys.stderr)
        return 1
    print(export())
    return 0


if __name__ == "__main__":
    sys.exit(main())
