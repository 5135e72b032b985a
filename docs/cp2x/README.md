# joltkit_cp2x — cross-coupled 2× charge pump (issue 7)

1.8 V in, about 3.3 V out at 100 µA, output ripple ≤ 50 mV, all on chip. Spec, hand analysis, schematic,
benches over the LDO's corner set, layout from the primitives and the kit's hd cells, DRC (KLayout 0,
Magic 0), LVS (unique match, hd cells compared with the kit's own netlists) and Magic R+C extraction are
done. **Every row passes at schematic level (full form, 95 decks); post-layout, on the extracted netlist,
six rows fail** (efficiency, non-overlap, no-load current, shoot-through, and at the low corner VOUT with
and without load): see "Post-layout" below.

- [datasheet.md](datasheet.md) — generated from the benches: every spec row with its worst case and where
  (schematic and post-layout columns), the layout's sign-off, every corner point, plots, the devices.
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
.venv/bin/python -m blocks.cp2x --jobs 2          # make cp2x: netlist, layout + DRC/LVS/PEX, short form on the schematic
                                                  # and on the PEX netlist -> build/cp2x/{joltkit_cp2x.spice,.gds,_pex.spice,spec.json}
.venv/bin/python -m blocks.cp2x --full            # the schematic benches over the full corner set (9 min with 5 jobs)
.venv/bin/python -m blocks.cp2x --post-only       # rerun only the post-layout benches on the signed-off layout
.venv/bin/python -m blocks.cp2x.layout --signoff  # layout only: GDS, both DRCs, LVS, PEX -> build/cp2x/layout.json
.venv/bin/python -m blocks.cp2x.circuit --write-sch   # rewrite blocks/cp2x/joltkit_cp2x.sch from design.py
.venv/bin/python -m blocks.cp2x.hand --jobs 2     # docs/cp2x/hand_analysis.md (about 5 min cold, cached after)
.venv/bin/python -m blocks.cp2x.benches --form short|full [--fault no_nonoverlap|fly_tenth]
.venv/bin/python -m blocks.cp2x.check build/cp2x/bench_full.json   # re-check saved records
.venv/bin/python -m blocks.cp2x.datasheet         # docs/cp2x/datasheet.md (+ PNGs) from build/cp2x/bench_full.json,
                                                  # post/bench_short.json and layout.json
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

Steady state is checked, not assumed: `startup_100u` and `noload` average VOUT over the two halves of their
last 0.5 µs (whole clock periods each); when the halves differ by more than 5 mV (`check.DRIFT_MAX`) every
row measured from that deck fails as "not settled". The schematic's slowest point (sf, −40 °C, 1.71 V,
18 MHz) moves 3.6 mV between the halves at 1.5 µs. The extracted netlist starts up slower (at sf, −40 °C,
1.71 V it was still rising by about 30 mV per 0.25 µs at 1.5 µs), so `python -m blocks.cp2x` runs its
post-layout `startup_100u` and `noload` decks to 3 µs (`POST_T_STOP`).

CI (`pytest tests/unit/test_cp2x_*.py tests/integration/test_cp2x_*.py`, 46 tests) took 5 min 3 s pinned
to 2 cores (`taskset -c 0,1`) on a shared, loaded 8-core machine: the post-layout deck 153 s, the short form
103 s, the layout build with both DRCs, LVS and PEX 24 s, the two planted-fault decks side by side 18 s.

## Layout

`blocks/cp2x/layout.py` draws the whole block (275.8 × 198.0 µm = 0.0546 mm², [picture](cp2x_layout.png)):

- top tier: C1/C2 as one mim_array (6 + 6 units of 30 µm, common centroid, no dummies) and CO (16 units),
  pins at their bottom edge; bottom tier: CG1/CG2 (mirrored, pins up), the six 5 V switches each in its
  mos_in_ring (p rings on VSS, n rings of MP1/MP2 on VOUT) and one row of sky130_fd_sc_hd cells;
- a channel between the tiers with one horizontal met3 track per net (VDD VSS VOUT A B CA CB 1.5 µm, the
  others 0.37 µm); every pin reaches its track with a vertical met2 stub and via2 cuts, each stub at its
  own x (checked while drawing);
- the hd cells are read from `$PDK_ROOT/.../sky130_fd_sc_hd.gds` at build time and placed under their kit
  names (Magic extracts them as subcircuits, netgen compares them with the kit's `.subckt`s, which
  `reference_netlist` copies from the kit's SPICE into build/ in front of the xschem export); the row has
  kit `tapvpwrvgnd_1` cells at most 10 µm apart and kit `fill_1` cells where a cell is pushed right so
  its pins' stubs keep the 0.46 µm pitch; a pin's pad is an mcon + via on its li1 shape, clear of the rails;
- MA1/MA2 are drawn as 2 fingers of 1 µm (W = 2 µm as in the schematic's single finger; LVS matches the
  total width without property errors) so that their gate pad clears the drain bar;
- the primitives are copied flat without their labels; internal nets get plain labels on their tracks
  (named nodes in LVS reports and in the PEX netlist: the benches probe `xdut.ca` etc. there too).

## Post-layout

The short form on `joltkit_cp2x_pex.spice` (Magic R+C, flattened; its `startup_100u` and `noload` decks run
to 3 µs and every one of them settled) passes 8 of the 14 rows and fails 6 that the schematic passes:
VOUT at 100 µA at the low extreme (2.874 V at sf, −40 °C, 1.71 V, 18 MHz; limit 2.97 V), non-overlap
(2.36 ns; limit 1.5 ns), efficiency (52.0 %; limit 75 %), no-load VOUT (3.308 V at sf; limit 3.35 V),
no-load supply current (147 µA; limit 40 µA) and shoot-through (405 fC per cycle; limit 100 fC). Ripple
(30 mV), Rout, settling, start-up (937 ns against 1 µs) and the gate margin pass. At tt, 27 °C, 1.8 V:
VOUT 3.173 V (3.325 V schematic), ripple 24.9 mV, efficiency 52.8 % (87.0 %), no-load VOUT 3.482 V
(3.590 V). The cause is capacitance, not wiring resistance (tt, 1.5 µs decks, PEX netlist edited for the
diagnosis only):

| PEX netlist | VOUT | efficiency | non-overlap |
|---|---|---|---|
| as extracted | 3.172 V | 52.7 % | 2.03 ns |
| every R set to 1 mΩ | 3.212 V | 53.6 % | 1.76 ns |
| C from MiM plate nodes to VSS removed | 3.269 V | 72.9 % | 1.70 ns |
| both | 3.300 V | 73.6 % | 1.58 ns |

Magic (8.3.629, the kit's sky130A.tech) puts about 82 fF from **each** plate of every 30 × 30 µm MiM unit to
the substrate (0.6 pF on A, 0.72 pF on CA per flying capacitor). A bare met3 plate of the unit's bottom-plate
size extracts as 17.1 fF with the same flow — the figure the hand analysis uses (`c_bot_fly`, 102 fF per
6 units) — and the top plate lies over its own bottom plate. So the extraction gives the bottom plate
about 4.8× the met3 plate's capacitance and the top plate a substrate capacitance it should not have; it
looks like the extraction problem reported for another kit's MiM layer (the cap layer on a metal plane,
substrate parasitics under it given to the top plate). Not settled here; the sign-off column uses the
extraction as it is. Even without those capacitors the efficiency (73.6 %) is under the 75 % row and the
non-overlap over its 1.5 ns limit: the other parasitics (switch junctions, wiring, the plates' coupling)
slow the plate edges that the non-overlap latch waits on. What would close it is a design step (stronger
plate drivers or a shorter feedback delay, then the hand analysis again), not a layout change.

## Known limits of the schematic-level numbers

- The LVS netlist carries no junction areas, and the MiM model has no bottom-plate parasitic; the hand
  analysis includes both (the met3 plate's capacitance from Magic's tech file), which is why it predicts
  about 24 µA at no load and 82 % efficiency at tt where the schematic benches give 12.6 µA and 87 %.
  The post-layout benches will carry them.
- The no-load VOUT row's upper limit is 2·VDD at 1.89 V (3.78 V), which an unloaded doubler cannot
  exceed; its margin is therefore small (about 10 mV) by construction.
- The area row takes the layout's bounding box when the layout has been built (`python -m blocks.cp2x`),
  the primitives' estimate (0.045 mm²) otherwise.
