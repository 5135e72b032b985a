# joltkit_cp2x — cross-coupled 2× charge pump (issue 7)

1.8 V in, about 3.3 V out at 100 µA, output ripple ≤ 50 mV, all on chip. Schematic level so far (this
milestone: spec, hand analysis, schematic, benches); the layout, LVS and PEX come next.

- [datasheet.md](datasheet.md) — generated from the benches: every spec row with its worst case and where,
  every corner point, the devices.
- [hand_analysis.md](hand_analysis.md) — generated: device data from short ngspice runs, the sizing, every
  number the spec rows point to.
- `blocks/cp2x/spec.yaml` — the specification as data (the brief's three rows verbatim, eleven added rows
  each with its derivation; nothing revised).

## Pins

| pin | direction | |
|---|---|---|
| VDD | inout | supply, 1.8 V ± 5 % (the tolerance designed for); also VPWR/VPB of the hd cells |
| VOUT | inout | output, about 3.3 V at 100 µA; unregulated: 2·VDD − IOUT·Rout, Rout ≈ 2.6 kΩ; CO (29 pF) on chip |
| VSS | inout | ground and substrate; VGND/VNB of the hd cells |
| CLK | in | clock, 0/VDD square wave, 20 MHz ± 10 %, duty 45–55 % |

**The clock is an input pin, not an on-chip oscillator.** The pump's output resistance is mostly
1/(2 f C_fly) and its ripple scales with the period, so VOUT at 100 µA and the ripple follow the clock
frequency directly. An hd-cell ring oscillator would move with the process, temperature and VDD (its
logic stages slow down by up to 2× from the fast to the slow corner, see the delay table of the hand
analysis), and VOUT with it; a system clock is the better-controlled source, and the benches can set
it exactly. A ring can be put in front of CLK later without touching the pump.

## Topology

```
          VDD                          VDD                         VOUT
           |  MN1 (gate GA)             |  MA1 (gate GB)             |
           +---------- A ---||--- CA    +----- GA ---||--- KA        |
           |           |    C1          |            CG1             |
           |           +--- MP1 (gate B, body VOUT) -----------------+
           |  MN2 (gate GB)             |  MA2 (gate GA)             |
           +---------- B ---||--- CB    +----- GB ---||--- KB        |
                       |    C2                       CG2             |
                       +--- MP2 (gate A, body VOUT) -----------------+--- CO --- VSS
```

- Two flying capacitors C1, C2 (6 × 30×30 µm cap_mim_m3_1 each, 10.9 pF) in anti-phase; CO 16 units
  (29 pF). Top plates (capm/met4) on the 3.3 V side, bottom plates (met3) on the driven / ground side.
- Output switches MP1/MP2 (pfet_g5v0d10v5, W 20 µm, nf 2, L 0.5 µm), cross-coupled to the pump nodes,
  body at VOUT. Charge switches MN1/MN2 (nfet_g5v0d10v5, W 20 µm, nf 2, L 0.5 µm, body VSS), their gates
  on small boost nodes GA/GB (CG 2 × 15×15 µm, keepers MA1/MA2 W 2 µm) that swing VDD ↔ 2·VDD.
  5 V devices because the nodes reach 2·VDD ≈ 3.8 V against the substrate and the gates see 3.6 V.
- Clock path of 15 sky130_fd_sc_hd cells, instanced by their kit symbols (SPICE read from `$PDK_ROOT`
  at simulation time): `inv_1` (CLKB); the non-overlap latch `nor2b_1` × 2, fed back from the plates
  themselves through `dlygate4sd3_1`; `dlygate4sd3_1` × 2 delaying each phase; `nor2_1` (plate low while
  X or its delayed copy is high) and `and2_1` (gate window while both are); `buf_16` plate drivers and
  `buf_2` boost drivers.

Sequence after CLK rises: K1 falls (MN1 off) → one delay gate later CA rises (A up, MP2 off) → CA,
through the feedback delay gate, lets X2 rise → CB falls (B down, MP1 on) → one delay gate later K2 rises
(MN2 on). At each change-over both plates are **high** for the non-overlap time (0.5–0.8 ns simulated,
about 3× the plates' edge) with every switch off.

Why not the plain cross-coupled doubler (both pairs gated by the opposite pump node) with the usual
both-low dead time: while the delivering node falls its PMOS is still gated by the other node at VDD and
conducts VOUT back into it; a both-high dead time instead turns the falling node's NMOS on and dumps its
charge into VDD. The hand analysis simulates that topology with the same capacitors, switches and
drivers: 79.6 % efficient with the dead time, 86.6 % without it, 39 µA at no load; this block 87.1 % with
a real non-overlap and 12.6 µA at no load (tt, 27 °C, schematic). Removing this block's non-overlap (the
planted fault) puts about 2 pC per cycle through the switches at no load (tt), against 0.03 pC.

## Commands

```sh
.venv/bin/python -m blocks.cp2x                   # export build/cp2x/joltkit_cp2x.spice, short form -> build/cp2x/spec.json
.venv/bin/python -m blocks.cp2x --full            # the same with the full corner set (about 16 min on 2 cores)
.venv/bin/python -m blocks.cp2x.circuit --write-sch   # rewrite blocks/cp2x/joltkit_cp2x.sch from design.py
.venv/bin/python -m blocks.cp2x.hand --jobs 2     # docs/cp2x/hand_analysis.md (about 5 min cold, cached after)
.venv/bin/python -m blocks.cp2x.benches --form short|full [--fault no_nonoverlap|fly_tenth]
.venv/bin/python -m blocks.cp2x.check build/cp2x/bench_full.json   # re-check saved records
.venv/bin/python -m blocks.cp2x.datasheet         # docs/cp2x/datasheet.md from build/cp2x/bench_full.json
.venv/bin/python -m joltkit.spec.table blocks/cp2x/spec.yaml --report docs/cp2x/hand_analysis.md
.venv/bin/python -m pytest -q tests/unit/test_cp2x_*.py tests/integration/test_cp2x_*.py
```

The netlist is the xschem LVS export of `blocks/cp2x/joltkit_cp2x.sch` and simulates as it is with the
combined kit library and the kit's `sky130_fd_sc_hd.spice`:

```
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include build/cp2x/joltkit_cp2x.spice
XDUT VDD VOUT VSS CLK joltkit_cp2x
```

## Benches

Every deck ramps VDD from 0 V with the clock running (no forced initial conditions), so start-up is
exercised everywhere: `startup_100u` (100 µA from the start: start-up time, then VOUT, ripple,
efficiency and the non-overlap spans), `noload` (VOUT, supply current, charge through the switches per
cycle), `load_step` (10 → 100 µA: Rout, settling). Full form: tt ss ff sf fs × −40/27/125 °C × VDD
1.71/1.89 V plus the typical point, at 20 MHz; the short form (CI) is the typical point, sf −40 °C 1.71 V
(lowest VOUT, highest Rout, slowest start-up) and fs −40 °C 1.89 V (highest VOUT, largest ripple); both
forms add 18 MHz on the low extreme and 22 MHz on the high one.

## Known limits of the schematic-level numbers

- The LVS netlist carries no junction areas, and the MiM model has no bottom-plate parasitic; the hand
  analysis includes both (the met3 plate's capacitance from Magic's tech file), which is why it predicts
  about 24 µA at no load and 82 % efficiency at tt where the schematic benches give 12.6 µA and 87 %.
  The post-layout benches will carry them.
- The no-load VOUT row's upper limit is 2·VDD at 1.89 V (3.78 V), which an unloaded doubler cannot
  exceed; its margin is therefore small (about 10 mV) by construction.
- The area row uses the estimate from the primitives' own geometry (0.045 mm²) until the layout exists.
- For the layout: MiM arrays without dummy rings (matching is not needed here): C1 C2 CO as counts
  (6, 6, 16) of 30 µm units and CG1 CG2 as (2, 2) of 15 µm units; MP1/MP2 in an n ring tied to VOUT,
  MN1/MN2/MA1/MA2 in p rings tied to VSS.
