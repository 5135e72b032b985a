"""The sizes and operating figures of joltkit_cp2x, in one place.

`Design` holds every value the schematic is drawn from (device sizes, capacitor unit counts, the hd cells
of the clock path) and the operating figures the benches and the hand analysis share (supply, clock,
load). The hand analysis (blocks/cp2x/hand.py) shows where each size comes from and checks it; the
schematic (circuit.py) and the benches (benches.py) read the same object, so a size is changed here only.
The operating figures are the spec's (blocks/cp2x/spec.yaml): VDD the vin row (typical, and the tolerance
its ends make), the clock the fclk row, the load the vout_100u row's `at`.

Pure: no tools; the one file read is spec.yaml.
"""
from __future__ import annotations

from dataclasses import dataclass, replace
from pathlib import Path

from joltkit.spec import table as spec_table

_SPEC = spec_table.load(Path(__file__).resolve().parent / "spec.yaml")
_VDD = _SPEC.row("vin").limits     # V: 1.71 / 1.8 / 1.89
_FCLK = _SPEC.row("fclk").limits   # Hz: 18 / 20 / 22 MHz

# MiM unit sizes the mim_array primitive draws (um); cap_mim_m3_1 is about 2 fF/um^2 (simulated in the
# hand analysis, key mim_density).
MIM_UNIT_MAIN = 30.0
MIM_UNIT_AUX = 15.0


@dataclass(frozen=True)
class Design:
    """Choices of the design. Units: V, A, Hz, um, unit counts."""

    # --- operating figures
    vdd: float = _VDD["typ"]          # specification (spec.yaml vin)
    # design tolerance on VDD (+-5 %): half the vin row's span over its typical
    vdd_tol: float = round((_VDD["max"] - _VDD["min"]) / (2 * _VDD["typ"]), 6)
    i_load: float = _SPEC.row("vout_100u").cond("iout")   # specification (100 uA)
    f_clk: float = _FCLK["typ"]       # CLK input frequency (spec.yaml fclk)
    # CLK input frequency tolerance (+-10 %): half the fclk row's span over its typical
    f_tol: float = round((_FCLK["max"] - _FCLK["min"]) / (2 * _FCLK["typ"]), 6)
    # --- switches (5 V class, L = 0.5 um minimum of g5v0d10v5)
    # Each switch's gate is a pump or boost node that swings 1.8 V every cycle, so its gate and junction
    # capacitance is drawn from VDD at 20 MHz. MP sets Rout at the slow corners (its VSG is about VDD, just
    # above the 5 V pfet's threshold); each 4 um of MP trades about 130 Ohm of Rout for 0.65 uA at no load
    # after extraction. 24 um leaves Rout and the no-load current equal margins to their limits, the two
    # targets (3.2 kOhm, 36 uA) not being reachable together (hand analysis section 10, docs/cp2x/README.md
    # "Rout against the no-load current"); MN sets little of it (its gate is boosted to 2 VDD).
    wn: float = 16.0                  # charge switches MN1/MN2 (VDD -> pump node), total width
    nfn: int = 2
    wp: float = 24.0                  # output switches MP1/MP2 (pump node -> VOUT), total width
    nfp: int = 2
    wa: float = 2.0                   # gate-pump keepers MA1/MA2 (VDD -> gate node)
    # two fingers of 1 um: in the layout's mos_in_ring the second finger lets the gate pad clear the drain
    # bar; a keeper needs only its total width
    nfa: int = 2
    l: float = 0.5
    # --- capacitors: cap_mim_m3_1 units (w = l = unit size)
    # Each flying capacitor's met3 bottom plate is charged from VDD every period, the largest share of the
    # extracted no-load current; a stacked unit (a cap_mim_m3_2 on each cap_mim_m3_1, in parallel:
    # joltkit.primitives.mim_array(stacked=True)) has 1.92 times the capacitance on the same bottom plate.
    fly_units: int = 3                # each flying capacitor, stacked 30 x 30 um units
    fly_stacked: bool = True
    # the cap_mim_m3_2 plate of a stacked 30 um unit as mim_array draws it (W x L um); the layout holds the
    # drawn unit to these numbers
    fly2_w: float = 28.265
    fly2_l: float = 29.33
    out_units: int = 16               # output capacitor, 30 x 30 um units
    # one unit: k_gate 0.9 instead of 0.95 costs MN's VGS 0.1 V (Rout +2 % at ss, 125 °C) and saves each
    # boost side a unit's bottom plate and wiring (1 uA at no load after extraction for both)
    aux_units: int = 1                # each gate-boost capacitor, 15 x 15 um units
    unit_main: float = MIM_UNIT_MAIN
    unit_aux: float = MIM_UNIT_AUX
    # --- clock path (sky130_fd_sc_hd cells)
    cell_clkb: str = "inv_1"          # CLK -> CLKB
    # The non-overlap is CA -> feedback -> nor2b -> nor2 -> plate driver -> CB. Post-layout the first cut
    # (dlygate4sd3_1, nor2b_1, nor2_1) gave 2.4 ns against 0.8 ns on the schematic: the delay gate doubled
    # and nor2b_1's rising output (two series hvt pfets into ~20 fF of extracted X-net) went from 0.09 to
    # 0.49 ns. A shorter delay buffer and the x2 drive strengths keep the schematic's fastest point above
    # 0.3 ns and the extracted slowest under 1.5 ns (docs/cp2x/README.md "Post-layout").
    cell_phase: str = "nor2b_2"       # X1 = !(CLK | !F2), X2 = !(CLKB | !F1): the non-overlap latch
    cell_feedback: str = "clkdlybuf4s25_1"  # F1 = delayed CA, F2 = delayed CB (bottom-plate feedback)
    # Y = delayed X: nests the gate window inside the phase. clkdlybuf4s50_1 (was dlygate4sd3_1): the
    # dlygate's slow L = 0.5 um inner stages conduct through at ss, 125 °C (2.2 uA per cell at no load on
    # the schematic against 0.5 uA at tt, 27 °C); clkdlybuf4s50_1 is as long or longer at every corner
    # (gate margin) and draws 0.8..1.0 uA (docs/cp2x/README.md "Hot corners")
    cell_window: str = "clkdlybuf4s50_1"
    cell_plate_logic: str = "nor2_2"  # WA = !(X1 | Y1): bottom plate low while X1 or Y1
    cell_gate_logic: str = "and2_1"   # K1 = X1 & Y1: charge-switch gate window
    cell_plate_drv: str = "buf_12"    # WA -> CA (flying-capacitor bottom plate); buf_16 cost 1.4 uA more
                                      # at no load (schematic, tt) for the same non-overlap
    cell_gate_drv: str = "buf_2"      # K1 -> KA (gate-boost capacitor bottom plate)

    @property
    def vdd_min(self) -> float:
        return round(self.vdd * (1 - self.vdd_tol), 4)

    @property
    def vdd_max(self) -> float:
        return round(self.vdd * (1 + self.vdd_tol), 4)

    @property
    def f_min(self) -> float:
        return self.f_clk * (1 - self.f_tol)

    @property
    def f_max(self) -> float:
        return self.f_clk * (1 + self.f_tol)

    def variant(self, **changes) -> "Design":
        return replace(self, **changes)


DESIGN = Design()
