# joltkit_cp2x — cross-coupled 2× charge pump

1.8 V in, about 3.3 V out at 100 µA, output ripple ≤ 50 mV, all on chip. Spec, hand analysis, schematic,
benches over the LDO's corner set, layout from the primitives and the kit's hd cells, DRC (KLayout 0,
Magic 0), LVS (unique match, hd cells compared with the kit's own netlists), the device-unit and ring
checks (clean) and Magic R+C extraction are done, and **every spec row passes in both columns** (run X).
Not signed off: UNMET.yaml still lists two items of the charge pump that are not built (the post-layout
form in CI, a test that writes and reads back the block's LEF). Each figure on this page names the run it
comes from by a letter of the table "Runs named on this page" below (command, commit, netlist digest, date).

Run X (the circuit of f82975b: C1/C2 of three stacked 30 µm MiM units each — a cap_mim_m3_2 on every
cap_mim_m3_1 —, MP1/MP2 24 µm, CG1/CG2 one 15 µm unit each, MA1/MA2 in two fingers as drawn):

- No-load supply current, limit 40 µA: **37.75 µA** post-layout at ff, 125 °C, 1.89 V on ngspice(lrhc)
  (36.7 µA at ss, 125 °C on (hrhc); 30.7 µA at tt, 27 °C, 1.8 V on ngspice()); 14.76 µA worst on the schematic.
  Was 42.22 µA (run A) with six plain units per flying capacitor.
- Rout, limit 3.5 kΩ: **3.121 kΩ** on the schematic (full form, 99 decks) and **3.308 kΩ** post-layout (short
  form, 17 decks), both at ss, 125 °C, 1.71 V; 3.118 kΩ post-layout at sf, −40 °C, 1.71 V. Was 3.540 and
  3.594 kΩ (runs B and A).
- Efficiency 77.40 % post-layout at ss, 125 °C, 1.71 V (limit 75 %); non-overlap 1.464 ns there (limit
  1.5 ns); ripple 39.06 mV post-layout (fs, −40 °C, 1.89 V, 55 % duty; limit 50 mV); shoot-through 55.0 fC
  (limit 100 fC); area 0.0395 mm² (was 0.0513). Every other row passes in both columns, also at the CLK
  duty's ends and at 18 and 22 MHz; [datasheet.md](datasheet.md) is written from run X's records
  (docs/cp2x/records).
- The design's targets for this step — Rout ≤ 3.2 kΩ and no-load current ≤ 36 µA at the worst extracted
  pair, efficiency ≥ 77 % — are met for efficiency only: the two others cannot both be met even with stacked
  units, and the output switches' width leaves the two rows equal margins to their limits instead (5.5 %
  and 5.6 %; "Rout against the no-load current" below).

The sections further down keep the figures of the runs that measured them (A to H, T to W, before the
stacked units); they describe how the block got here.

## Runs named on this page

Runs made before the records carried their commit and date (joltkit.provenance) are named by the commit
that recorded their figures (`git log`), the netlist digest where a record of the time carried one, and the
date of that commit; the run's own date was not recorded. A command is given as far as it was recorded
(in a commit message or on this page at the time); where it was not, the table says so and names the command
that runs that form.

| run | what ran | command | commit | netlist sha256 | date |
|---|---|---|---|---|---|
| X | the stacked design: layout sign-off, schematic full form (99 decks, 371 s) and post-layout short form on the paired extractions (17 decks, 426 s), 6 jobs pinned to 6 cores; then the views and `make publish`'s step for this block; hand analysis run H3 | `python -m blocks.cp2x --full --jobs 6`; `python -m joltkit.views --blocks cp2x --jobs 6`; `python -m blocks.publish --blocks cp2x` | f82975b | e033bd8b50b704e3 | 2026-12-18 00:09 to 00:27 UTC |
| Y | three stacked variants (MP 24, 28, 32 µm), as run V | the script of run V (not committed) | f82975b's working changes (MP 28 µm in the design then) | one per variant | 2026-12-18 00:00 to 00:08 UTC |
| H3 | hand analysis of the stacked design, sections 10–12 from run X ([hand_analysis.md](hand_analysis.md)) | `python -m blocks.cp2x.hand --jobs 4` (its ngspice runs cached from `--jobs 2` at 00:10) | f82975b | — | 2026-12-18 00:27 UTC |
| T | layout sign-off, schematic full form (99 decks, 506 s) and post-layout short form on the paired extractions (17 decks, 651 s), 6 jobs pinned to 6 cores; then the views and `make publish`'s step for this block | `python -m blocks.cp2x --full --jobs 6`; `python -m joltkit.views --blocks cp2x --jobs 6`; `python -m blocks.publish --blocks cp2x` | 102d4b3 (layout, schematic); the post-layout record names 85d2d4a (a commit of the hand analysis only, made while the run went) | 9bd0b107332b51ed | 2026-12-17 22:27 to 22:49 UTC |
| U | no-load current with one group of extracted capacitors removed at a time (ff, 125 °C, 1.89 V, ngspice(lrhc) and ngspice(), 3 µs decks of `benches.deck`), and per-cell supply current on the schematic (a 0 V source in each hd cell's VPWR), on the layout and circuit of 2d5888d | scripts outside the repository (copies of the netlists with capacitor lines left out; not committed) | f565388 | 91b2c615478419f7 | 2026-12-17 21:45 to 21:55 UTC |
| V | ten design variants (table in "Rout against the no-load current"), each laid out and signed off (`layout.signoff`: both DRCs, LVS), extracted in ngspice(lrhc) and (hrhc), four decks each on those extractions (`benches.run_cases`, 3 µs) | a script outside the repository (`Design.variant`, `layout.signoff`, `postlayout.extract_style`, `benches.run_cases`; not committed) | f565388 with the working changes that became 102d4b3 (variants a–e with MA at one finger, f–i with two) | one per variant | 2026-12-17 21:50 to 22:25 UTC |
| W | run T's ngspice(lrhc) netlist with C1/C2's bottom-plate capacitors to VSS scaled by 0.745 and 0.5, `noload` at ff, 125 °C, 1.89 V (3 µs) | a script outside the repository (not committed) | e840ceb | 9bd0b107332b51ed | 2026-12-17 23:15 UTC |
| H2 | hand analysis with sections 10–12 ([hand_analysis.md](hand_analysis.md)) | `python -m blocks.cp2x.hand --jobs 4` (its ngspice runs cached from a run at 102d4b3, 22:27; the same page at 85d2d4a, 22:49) | 9e73aa3 | — | 2026-12-17 23:20 UTC |
| A | post-layout short form, each corner on its paired extraction (16 decks, 6200 s) | not recorded (the post-layout short form: `python -m blocks.cp2x`, or `--post-only`, runs it) | d2fe444 | 91b2c615478419f7 | not recorded; recorded by 48ad8f1, 2026-12-17 07:08 UTC |
| B | schematic, full form (99 decks, 1259 s) | not recorded (`python -m blocks.cp2x --full` runs this form) | 48ad8f1 | 91b2c615478419f7 | not recorded; recorded by 740b474, 2026-12-17 08:26 UTC |
| C | post-layout short form on the nominal extraction ngspice() (16 decks, 905 s); again on a new extraction at 3c0d5ea (`--post-only --full`, 1052 s: the same figures, start-up 807.4 ns) | `python -m blocks.cp2x --post-only --jobs 3` | 4155079 | 91b2c615478419f7 | not recorded; recorded by e893736, 2026-12-17 01:05 UTC (the repeat by 5210960, 01:57 UTC) |
| D | schematic short (16 decks) and full (99 decks) forms with settled Rout windows and the duty cases | not recorded (`python -m blocks.cp2x` and `--full` run these forms) | 00716b0 | 91b2c615478419f7 | not recorded; recorded by e893736, 2026-12-17 01:05 UTC |
| E | "Hot corners": schematic full form (95 decks) and post-layout short form (14 decks with the three hot decks), Rout on the unsettled 1 µs window | not recorded (`python -m blocks.cp2x --full` runs both) | not recorded; committed in 7eba0d8 | not recorded | not recorded; 7eba0d8, 2026-12-16 12:43 UTC |
| F | post-layout short form (11 decks) after the first layout's changes (5132f2f) | not recorded (`python -m blocks.cp2x` runs it) | not recorded; committed in 10cfe86 | not recorded | not recorded; 10cfe86, 2026-12-16 09:43 UTC |
| G | the first layout's post-layout short form, plate nets without resistor networks | not recorded (`python -m blocks.cp2x` runs it) | not recorded; committed in a248cef | not recorded | not recorded; a248cef, 2026-12-16 06:43 UTC |
| H | hand analysis ([hand_analysis.md](hand_analysis.md)) | `python -m blocks.cp2x.hand` (options not recorded) | not recorded; committed in 7eba0d8 | — | not recorded; 7eba0d8, 2026-12-16 12:43 UTC |
| M | one MiM unit and its plates extracted alone (`build/cp2x/mim_pex/result.json`) | `python -m blocks.cp2x.mim_pex` | not recorded; committed in a248cef | — | not recorded; a248cef, 2026-12-16 06:43 UTC |

Test and run times below name the commit that recorded them.

- [datasheet.md](datasheet.md) — generated from the benches: every spec row with its worst case and where
  (schematic and post-layout columns), the layout's sign-off, every corner point, plots, the devices; its
  head names the runs it read.
- [hand_analysis.md](hand_analysis.md) — generated: device data from short ngspice runs, the sizing, every
  number the spec rows point to, Rout at the slow points, the Rout / no-load trade, the extracted wiring's
  no-load budget and what the published run reached (run H3).
- `blocks/cp2x/spec.yaml` — the specification as data (the specification's three rows verbatim, twelve added rows
  each with its derivation, the CLK duty row added with the settled-Rout benches of d7241c2; nothing revised;
  every row has the `physical` range its quantity can take at all).

## Pins

| pin | direction | |
|---|---|---|
| VDD | inout | supply, 1.8 V ± 5 % (the tolerance designed for); also VPWR/VPB of the hd cells |
| VOUT | inout | output, about 3.3 V at 100 µA; unregulated: 2·VDD − IOUT·Rout, Rout 2.74 kΩ at tt, 27 °C, 1.8 V post-layout (3.12 kΩ at ss, 125 °C, 1.71 V on the schematic, 3.31 kΩ post-layout; run X); CO (29 pF) on chip |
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

- Two flying capacitors C1, C2 in anti-phase, each of three stacked 30×30 µm units (10.5 pF; six plain
  cap_mim_m3_1 units, 10.9 pF, until f82975b): a cap_mim_m3_1 (C1) and on it a cap_mim_m3_2 (C1S, 28.265 ×
  29.33 µm, met4 to met5) in parallel; CO 16 plain units (29 pF). Top plates (capm/met4) on the 3.3 V side,
  bottom plates (met3, and the met5 plate tied to it) on the driven / ground side.
- Output switches MP1/MP2 (pfet_g5v0d10v5, W 24 µm, nf 2, L 0.5 µm; 16 µm until 102d4b3, 28 µm until f82975b), cross-coupled to
  the pump nodes, body at VOUT. Charge switches MN1/MN2 (nfet_g5v0d10v5, W 16 µm, nf 2, L 0.5 µm, body
  VSS), their gates on small boost nodes GA/GB (CG one 15×15 µm unit each, two until 102d4b3; keepers
  MA1/MA2 W 2 µm in two fingers) that swing VDD ↔ 2·VDD.
  5 V devices because the nodes reach 2·VDD ≈ 3.8 V against the substrate and the gates see 3.6 V.
- Clock path of 15 sky130_fd_sc_hd cells, instanced by their kit symbols (SPICE read from `$PDK_ROOT`
  at simulation time): `inv_1` (CLKB); the non-overlap latch `nor2b_2` × 2, fed back from the plates
  themselves through `clkdlybuf4s25_1`; `clkdlybuf4s50_1` × 2 delaying each phase (the gate window; was
  `dlygate4sd3_1`, see "Hot corners"); `nor2_2` (plate low while
  X or its delayed copy is high) and `and2_1` (gate window while both are); `buf_12` plate drivers and
  `buf_2` boost drivers. (Until the first layout's post-layout changes, 5132f2f: `nor2b_1`, `dlygate4sd3_1`
  in the feedback, `nor2_1`, `buf_16`, switches 20 µm; see "Post-layout".)

Sequence after CLK rises: K1 falls (MN1 off) → one delay gate later CA rises (A up, MP2 off) → CA,
through the feedback delay gate, lets X2 rise → CB falls (B down, MP1 on) → one delay gate later K2 rises
(MN2 on). At each change-over both plates are **high** for the non-overlap time (at least 0.353 ns, at ff,
27 °C, 1.89 V on the schematic; at most 1.464 ns, at ss, 125 °C, 1.71 V on the extracted netlist; run X)
with every switch off.

Why not the plain cross-coupled doubler (both pairs gated by the opposite pump node) with the usual
both-low dead time: while the delivering node falls its PMOS is still gated by the other node at VDD and
conducts VOUT back into it; a both-high dead time instead turns the falling node's NMOS on and dumps its
charge into VDD. The hand analysis (run H) simulates that topology with the same capacitors, switches and
drivers: 84.1 % efficient with the dead time, 87.5 % without it, 22.30 µA at no load; this block 86.7 % with
a real non-overlap and 11.66 µA at no load (tt, 27 °C, 1.8 V, schematic). (Earlier versions of this page
gave 86.9 % and 11.4 µA: the hand analysis committed in 10cfe86, before the window cells changed in
"Hot corners".) Removing this block's non-overlap (the planted fault, now the patch
tests/faults/cp2x_no_nonoverlap.py) put about 2 pC per cycle through the switches at no load (tt), against
0.03 pC (the clock path as first drawn; recorded in 51230a5, 2026-12-16). The patch on the present netlist
(`noload`, tt, 27 °C, 1.8 V, 20 MHz; run when the patch was written, 2026-12-19): 1.66 pC per cycle against
0.034 pC unpatched.

## Commands

```sh
.venv/bin/python -m blocks.cp2x --jobs 2          # make cp2x: netlist, layout + DRC/LVS/PEX, short form on the schematic
                                                  # and on the PEX netlist -> build/cp2x/{joltkit_cp2x.spice,.gds,_pex.spice,spec.json}
.venv/bin/python -m blocks.cp2x --full            # the schematic benches over the full corner set (99 decks, 16.5 min
                                                  # with 3 jobs on a shared machine, run D), and the post-layout short form
.venv/bin/python -m blocks.cp2x --full --reuse-post   # ... taking the post-layout column from post/bench_short.json
                                                  # when it was simulated on this very extraction (see below)
.venv/bin/python -m blocks.cp2x --post-only [--full]  # rerun only the post-layout benches on the signed-off layout,
                                                  # with the saved schematic column (bench_short / bench_full.json)
.venv/bin/python -m blocks.cp2x.layout --signoff  # layout only: GDS, both DRCs, LVS, PEX -> build/cp2x/layout.json
.venv/bin/python -m blocks.cp2x.circuit --write-sch   # rewrite blocks/cp2x/joltkit_cp2x.sch from design.py
.venv/bin/python -m blocks.cp2x.hand --jobs 2     # docs/cp2x/hand_analysis.md (about 5 min cold, cached after; run H: 312 s)
.venv/bin/python -m blocks.cp2x.benches --form short|full [--netlist NETLIST]
.venv/bin/python -m blocks.cp2x.check build/cp2x/bench_full.json   # re-check saved records
.venv/bin/python -m blocks.cp2x.mim_pex          # one MiM unit, bare met3 / met4 plates, capm+met4, extracted alone
                                                  # (README "MiM plate parasitics") -> build/cp2x/mim_pex/result.json
.venv/bin/python -m blocks.cp2x.datasheet         # docs/cp2x/datasheet.md (+ PNGs) from build/cp2x/bench_full.json,
                                                  # post/bench_short.json and layout.json
.venv/bin/python -m joltkit.spec.table blocks/cp2x/spec.yaml --report docs/cp2x/hand_analysis.md
.venv/bin/python -m pytest -q tests/unit/test_cp2x_*.py tests/integration/test_cp2x_*.py
```

The netlist is the xschem LVS export of `blocks/cp2x/joltkit_cp2x.sch` and simulates as it is with the
combined kit library and the kit's `sky130_fd_sc_hd.spice`:

<!-- snippet: cp2x-include -->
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
cycle), `load_step` (10 µA until 3 µs, then 100 µA for 1 µs: Rout, settling). Full form: tt ss ff sf fs ×
−40/27/125 °C × VDD 1.71/1.89 V plus the typical point, at 20 MHz and 50 % duty; the short form (CI) is
the typical point, sf −40 °C 1.71 V (lowest VOUT, highest Rout, slowest start-up) and fs −40 °C 1.89 V
(highest VOUT, largest ripple); both forms add `startup_100u` at 18 MHz on the low extreme and 22 MHz on
the high one, and at the CLK duty's ends: the short form 45 % on the low extreme and 55 % on the high one,
the full form both on both (99 decks). The short form also runs four single hot decks
(`benches.SHORT_HOT`, 17 decks in all): `noload` at ff, 125 °C, 1.89 V (highest no-load supply
current post-layout), `noload` at ss, 125 °C, 1.89 V (where the clock path conducts through most; the old
window cells failed there), `startup_100u` at ss, 125 °C, 1.71 V (lowest efficiency post-layout) and,
since 102d4b3, `load_step` at ss, 125 °C, 1.71 V (the highest Rout after extraction in every variant of
run V, above sf, −40 °C); see "Hot corners" for the survey the first three were chosen from.

Steady state is checked, not assumed: `startup_100u` and `noload` average VOUT over the two halves of their
last 0.5 µs (whole clock periods each), `load_step` over the two halves of its 10 µA window (the 0.5 µs
before the step) and of its 100 µA window (the last 0.5 µs); when the halves of a window differ by more
than 5 mV (`check.DRIFT_MAX`) every row measured from that deck fails as "not settled" (a record without
the halves, from an older bench, fails the same way). Every row also fails, naming the case, on a
missing, NaN or infinite value and on a value outside the row's `physical` range in spec.yaml (a negative
Rout, ripple, time or current, an efficiency outside 0–100 %, a non-overlap or gate margin beyond a clock
phase): such a value is a sign, edge or formula error, not a measurement. The schematic's decks run to 2 µs (`benches.T_STOP`;
1.5 µs until the switches went from 20 to 16 µm: the slowest point, sf, −40 °C, 1.71 V, 18 MHz, then moved
8.8 mV between the halves at 1.5 µs; run F, recorded in 10cfe86). The extracted netlist starts up slower (at sf, −40 °C,
1.71 V it was still rising by about 30 mV per 0.25 µs at 1.5 µs; recorded in 8cd6c2b, 2026-12-16), so `python -m blocks.cp2x` runs its
post-layout `startup_100u` and `noload` decks to 3 µs (`POST_T_STOP`); its `load_step` steps at 3 µs as
the schematic's does (`benches.step_time`: T_STEP, or a longer deck's t_stop).

Every record the flow writes (`layout.json`, `bench_<form>.json`, `spec.json`) carries `netlist_sha256` of
`build/cp2x/joltkit_cp2x.spice`; the bench records also carry the digest of the netlist they simulated
(taken before the run and checked after it; blind to the order of Magic's R/C lines, which changes from
one extraction to the next). Magic's R+C extraction of the same GDS is not reproducible to the last digit
either: of three extractions of the same GDS (runs C and D, 2026-12-17, recorded in 5210960) one gave two
capacitors (VDD.t17 and VDD.t93 to VSS) 0.00796 fF instead of 0.00797 fF, so `--reuse-post` refused the post-layout records after a rebuild, as it should;
`--post-only` runs them again. The datasheet refuses records of another netlist. `python -m blocks.cp2x`
prints the reconciliation of its three checks with UNMET.yaml (schematic column in its form, post-layout
column in the short form, the layout checks as form `signoff`) and exits 1 when a failing row is not
listed there or a listed row passes in a run of its form; `python -m blocks.cp2x.check` and
`python -m blocks.cp2x.benches` do the same for their column.

With the settled-Rout benches of d7241c2 (16 short-form decks, the load steps 4 µs long; timed at be0c726,
2026-12-17) `pytest -q tests/unit/test_cp2x_*.py
tests/integration/test_cp2x_*.py` (107 tests, all passing) took 5 min 42 s wall pinned to 2 cores
(`taskset -c 0,1`), load average about 5 on the shared 8-core machine: the short form 195 s, the
post-layout typical deck 97 s, the layout build with both DRCs, LVS, units, rings and PEX 26 s, the two
planted-fault decks 18 s (an earlier run of 101 of them, under more load: 7 min 12 s, short form 230 s).
Earlier (1975fbc, 2026-12-16): CI (`pytest -q tests -k cp2x`, 56 tests) passed in 9 min 33 s with the three hot decks in the short form,
pinned to 2 cores (`taskset -c 0,1`) while the machine's load average was about 14 (other people's
simulations; not an idle 2-core figure: re-measure there). Before: 11 min 11 s after the first layout's post-layout changes (5132f2f), unpinned
on the same machine while the hand analysis (2 jobs) and another engineer's LDO tests ran; earlier it took
4 min 59 s pinned to 2 cores (`taskset -c 0,1`) on a shared,
loaded 8-core machine (earlier breakdown: the post-layout deck 153 s, the short form 103 s, the layout build
with both DRCs, LVS and PEX 24 s, the two planted-fault decks side by side 18 s; the MiM extraction test
added with `mim_pex` in 65fbd5e takes about 8 s).

## Rout against the no-load current (runs T to X)

Until run T, Rout failed in both columns (3.540 kΩ schematic, run B; 3.594 kΩ post-layout, run A, both at
sf, −40 °C, 1.71 V; limit 3.5 kΩ) and the no-load current failed post-layout (42.22 µA at ff, 125 °C,
1.89 V on ngspice(lrhc), run A; limit 40 µA). The design's targets for this step were Rout ≤ 3.2 kΩ and
no-load current ≤ 36 µA at the worst extracted pair, and efficiency ≥ 77 %. The hand analysis's sections 10
and 11 (run H2) give the mechanism of each; runs U and V measured them.

**What sets Rout at the slow points.** Rout = 1/(2 f C_fly) · (1 − ab)/((1 − a)(1 − b)) (hand analysis,
section 10). The capacitors' term is 2.29 kΩ (6 units, 10.9 pF, 20 MHz). With MP at 16 µm the switches'
factor was about 1.45: MP delivers with its gate at the other pump node (VDD) and its source falling from
2 VDD towards VOUT, so its VSG is about VDD less half the droop, 1.53 V at 1.71 V, just above the slow
pfet's threshold; its on-resistance and the plate driver's pull-up (1.48 kΩ + 0.42 kΩ at sf, −40 °C by the
Ron table) make R2·C_fly ≈ 21 ns against a 24 ns delivery phase. At ss, 125 °C the charge path adds (MN
0.66 kΩ + 0.19 kΩ, a ≈ 0.08). The dead time takes 2.5–3 % of the half period. So a wider MP lowers Rout
most per µA of no-load current; more C_fly lowers the first factor but raises b and charges a larger
bottom plate.

**What sets the extracted no-load current.** Run U removed one group of the extracted capacitors at a
time from the layout of 2d5888d (ff, 125 °C, 1.89 V, ngspice(lrhc), no load, 3 µs; 42.22 µA as extracted,
37.06 µA on ngspice(), 13.90 µA on the schematic):

| capacitors removed from the extracted netlist | no-load current | their share | hand (pex_budget, same extraction) |
|---|---|---|---|
| none | 42.22 µA | – | – |
| CA, CB to VSS (the C1/C2 bottom plates, 288 fF) | 31.32 µA | 10.90 µA | 11.48 µA |
| A, B to every net but their own plate | 37.30 µA | 4.92 µA | 5.16 µA |
| GA, GB, KA, KB to every net but their own CG plate | 37.73 µA | 4.49 µA | 4.47 µA |
| every capacitor of the clock-path nets and the hd cells' internal nets | 35.62 µA | 6.60 µA | 4.96 µA |

The bottom plates of C1 and C2 (met3 over the substrate, 12.37 aF/µm² and 40.99 aF/µm nominal, about 30 %
more in the high-capacitance style) draw a quarter of it; they are physical and grow with C_fly unit for
unit. The schematic's devices draw 13.9 µA of it (run T's full form: 15.2 µA with MP at 28 µm); of that the two
`buf_12` plate drivers draw 2.9 µA each and the `buf_2` boost drivers 1.2 µA each (run U, per-cell supply
sources on the schematic).

**The trade, measured (run V).** Each variant was drawn, signed off (KLayout and Magic DRC 0, LVS unique
match) and extracted in the paired styles; four decks each on the paired extractions:

| variant | MP W (µm) | CG units | plate drivers | non-overlap feedback | MN W (µm) | no-load, ff 125 °C 1.89 V (lrhc) | Rout sf −40 °C 1.71 V (hrhc) | Rout ss 125 °C 1.71 V (hrhc) | efficiency ss 125 °C 1.71 V (hrhc) | non-overlap there |
|---|---|---|---|---|---|---|---|---|---|---|
| as before (run A) | 16 | 2 | buf_12 | clkdlybuf4s25_1 | 16 | 42.22 µA | 3594 Ω | not run | 75.18 % | 1.494 ns |
| a | 32 | 2 | buf_8 | clkdlybuf4s25_1 | 16 | 43.36 µA | 3137 Ω | 3341 Ω | 75.66 % | **1.544 ns** |
| b | 32 | 1 | buf_8 | clkdlybuf4s25_1 | 16 | 42.33 µA | 3156 Ω | 3405 Ω | 75.78 % | **1.538 ns** |
| c | 24 | 1 | buf_12 | clkdlybuf4s25_1 | 16 | 42.52 µA | 3027 Ω | 3251 Ω | 76.16 % | 1.488 ns |
| d | 40 | 1 | buf_6 | clkdlybuf4s25_1 | 16 | 42.24 µA | 3405 Ω | **3649 Ω** | 75.18 % | **1.539 ns** |
| e | 32 | 1 | buf_12 | clkdlybuf4s25_1 | 16 | 43.86 µA | 2766 Ω | 3020 Ω | 76.32 % | 1.495 ns |
| f | 24 | 1 | buf_8 | clkdlybuf4s18_1 | 16 | 40.89 µA | 3435 Ω | **3646 Ω** | 75.58 % | 1.439 ns |
| **g (chosen)** | 28 | 1 | buf_12 | clkdlybuf4s25_1 | 16 | 43.17 µA | 2876 Ω | 3117 Ω | 76.30 % | 1.482 ns |
| h | 24 | 1 | buf_12 | clkdlybuf4s25_1 | 20 | 43.21 µA | 3017 Ω | 3161 Ω | 76.23 % | 1.491 ns |
| i | 32 | 1 | buf_8 | clkdlybuf4s18_1 | 16 | 42.29 µA | 3141 Ω | 3396 Ω | 75.81 % | 1.460 ns |

Every variant moves Rout and the no-load current against each other at roughly 4–5 µA per kΩ: a wider MP
(c, g, e) costs about 0.65 µA per 4 µm (its gate and junction on each pump node, and their wiring); a
smaller plate driver (f against c) saves 1.6 µA and costs 0.4 kΩ, and with the s25 feedback its slower edge
pushes the non-overlap past 1.5 ns (a, b, d); one CG unit instead of two saves 1.0 µA (b against a) for
about 60 Ω at ss, 125 °C; a wider MN (h against c) costs 0.7 µA for 90 Ω. Along this line the no-load
limit (40 µA) is reached only where Rout is about 3.8 kΩ; the lowest no-load current of any variant
(f, 40.89 µA) fails Rout by 4 %. **With one layer of cap_mim_m3_1 the two limits cannot both be met**,
nor the targets. Variant g (MP 28 µm, one CG unit) was committed first (102d4b3, run T): it met the Rout
target at every extracted point tried and kept efficiency above its limit, and left the no-load current
0.95 µA further over its limit.

**Stacked units (f82975b, runs Y and X).** What meets both limits is less bottom-plate charge per farad of
flying capacitance. A second MiM layer over the first (cap_mim_m3_2, met4 to met5, in parallel with
cap_mim_m3_1 over the same met3) nearly doubles the capacitance per area of met3. Magic's cap_mim_m3_1 unit
has its via3 contact over the whole capm, and the tech file's cap2m.8 keeps capm2 off via3, so
`joltkit.primitives.mim_array(stacked=True)` rewrites each unit: the via3 contact is kept in a 1.3 µm strip at
capm's left edge, capm2 covers the rest of the met4 plate (28.265 × 29.33 µm on a 30 µm unit), and met5 over it
is tied to the met3 bottom plate through via4 on the unit's contact strip, its met4 widened to hold them. It
is clean in both DRC engines and LVS-matched with both devices at 3 to 30 µm units and at the array's pitch
(tests/integration/test_res_mim_arrays.py). With three stacked units per flying capacitor (10.5 pF against
10.9 pF) the variants of run Y, on their own layouts and paired extractions (four decks each, as run V):

| variant | MP W (µm) | no-load, ff 125 °C 1.89 V (lrhc) | Rout sf −40 °C 1.71 V (hrhc) | Rout ss 125 °C 1.71 V (hrhc) | efficiency ss 125 °C 1.71 V (hrhc) | non-overlap there |
|---|---|---|---|---|---|---|
| **s24 (chosen)** | 24 | 37.75 µA | 3118 Ω | 3308 Ω | 77.40 % | 1.464 ns |
| s28 | 28 | 38.40 µA | 2966 Ω | 3175 Ω | 77.54 % | 1.459 ns |
| s32 | 32 | 39.12 µA | 2858 Ω | 3079 Ω | 77.58 % | 1.482 ns |

The stacked units take 4.8 µA off the no-load current at the same MP (s28 against g: 38.40 against 43.17 µA)
and adds 2–3 % to Rout (s28 against g: 3175 against 3117 Ω at ss, 125 °C; 4 % less flying capacitance). The trade along MP is
the same as before (0.65 µA per 4 µm, about 130 Ω): the no-load target, 36 µA, would need Rout near
3.7 kΩ, and the Rout target, 3.2 kΩ, a no-load current near 38.3 µA, so the two targets still cannot both be
met. MP at 24 µm leaves both rows the same margin to their limits (Rout 5.5 %, no-load current 5.6 %), where
28 µm would meet the Rout target and leave the no-load current 4.0 %; efficiency passes its 77 % target at all
three. A lesser step, cap_mim_m3_2 alone (met4 bottom plate,
8.42 aF/µm² and 36.68 aF/µm to the substrate in the tech file against met3's 12.37 and 40.99: about 25 %
less per unit). Run W estimates both on run T's ngspice(lrhc) netlist by scaling C1/C2's bottom-plate
capacitance to VSS (ff, 125 °C, 1.89 V, no load): 43.19 µA as extracted, **40.21 µA** at × 0.745 (one
cap_mim_m3_2 layer: still over 40 µA without a further trade) and **37.61 µA** at × 0.5 (stacked), Rout as
run T. The top plates' fringe, which a higher plate also lowers, is left as extracted in both.

**Margins reached by the stacked design (run X, f82975b = variant s24).** Rout 3.308 kΩ post-layout at ss,
125 °C, 1.71 V: 5.5 % under the 3.5 kΩ limit, 3.4 % over the 3.2 kΩ target (3.121 kΩ on the schematic). No-load
current 37.75 µA post-layout at ff, 125 °C, 1.89 V (lrhc): 5.6 % under the 40 µA limit, 4.9 % over the 36 µA
target (14.76 µA on the schematic). Efficiency 77.40 % post-layout at ss, 125 °C, 1.71 V: 2.4 points over the
limit and 0.4 over the 77 % target. Non-overlap 1.464 ns post-layout (36 ps under 1.5 ns), ripple 39.06 mV,
shoot-through 55.0 fC, no-load VOUT 3.769 V on the schematic (11 mV under 3.78 V). Run X gives variant s24's
figures of run Y to the digits shown.

**Margins reached by variant g (run T, 102d4b3).** Rout 3.117 kΩ post-layout at ss, 125 °C,
1.71 V: 2.6 % under the 3.2 kΩ target and 11 % under the 3.5 kΩ limit (2.938 kΩ on the schematic, 16 %).
No-load current 43.19 µA post-layout at ff, 125 °C, 1.89 V (lrhc): 8 % over the 40 µA limit (and the 36 µA
target); 15.21 µA on the schematic. Efficiency 76.30 % post-layout at ss, 125 °C, 1.71 V: 1.3 points over the
75 % limit, 0.7 under the 77 % target. The rows the change moved the other way still pass: non-overlap
1.482 ns post-layout (18 ps under its 1.5 ns limit; 1.494 ns before), ripple 40.04 mV post-layout (10 mV under
50 mV), shoot-through 70.0 fC post-layout (under 100 fC), no-load VOUT 3.768 V on the schematic (12 mV under
its 3.78 V limit, 2·VDD at 1.89 V). Variant g ran the same decks before the commit (run V) and gave the same
figures to within 0.02 µA and 1 Ω.

## Settled Rout, duty and the range rows (runs D and C)

**Rout.** Until d7241c2 `load_step` averaged VOUT at 10 µA over 0.5–1.0 µs, while start-up to 2 % takes
633 ns at sf, −40 °C, 1.71 V on the schematic (run D) and 807 ns extracted (run C) (`startup_100u`): the
10 µA average was taken while VOUT still rose, came out low, and so did Rout (3.26 kΩ schematic, 2.94 kΩ
extracted in run E, both "passing"). The step is now at 3 µs (`check.T_STEP`), the 100 µA window is the
last 0.5 µs of 4 µs, and both windows' halves are compared (`check.DRIFT_MAX`). Settled, the 10 µA window
moves by less than 0.01 mV between its halves at every point of the full form (run D); the 100 µA window by
at most 2.93 mV (sf, −40 °C, 1.71 V; 3.96 mV extracted, run C), inside the 5 mV check.

| column | run | Rout worst | where | VOUT at 10 µA / 100 µA | limit |
|---|---|---|---|---|---|
| schematic, full form (99 decks) | D (again in B: the same) | **3.540 kΩ** | sf, −40 °C, 1.71 V | 3.383 / 3.065 V | ≤ 3.5 kΩ |
| schematic, short form (16 decks) | D | **3.540 kΩ** | sf, −40 °C, 1.71 V | (the same deck) | |
| post-layout, short form (16 decks), nominal extraction | C | **3.628 kΩ** | sf, −40 °C, 1.71 V | 3.374 / 3.047 V | |
| post-layout, short form (16 decks), paired extractions | A | **3.594 kΩ** | sf, −40 °C, 1.71 V, ngspice(hrhc) | (not recorded here: [datasheet.md](datasheet.md)) | |

Next on the schematic (full form, runs D and B): ss, 125 °C, 1.71 V 3.500 kΩ (at the limit), sf, 27 °C, 1.71 V
3.437 kΩ, sf, 125 °C 3.432 kΩ, ss, 27 °C 3.388 kΩ; at tt, 27 °C, 1.8 V 2.94 kΩ (2.99 kΩ extracted, run C). A
cross-check of the number: the 100 µA window's VOUT still falls by a few mV; with VOUT at 100 µA from the
settled `startup_100u` deck of the same point instead (3.0627 V schematic, run D; 3.0442 V extracted, run C)
Rout is 3.56 and 3.66 kΩ, and the no-load and 100 µA columns of the datasheet give (3.413 − 3.063 V)/100 µA =
3.50 kΩ (run B). The row failed by 1–5 % in both columns (UNMET.yaml listed it for the schematic at
00716b0, run D, and post-layout at d2fe444, run A) until the output switches went to 28 µm in 102d4b3
(run T: 2.938 kΩ schematic, 3.117 kΩ post-layout; "Rout against the no-load current" above). Neither the
circuit nor the limit was changed in this section (the limit is hand `rout_max` + 15 %; Rout ≈ 1/(2 f C_fly) plus the
switches: a larger C_fly, wider switches — which cost no-load current, see "Hot corners" — or a faster
clock would lower it).

**Duty.** The CLK pin has been specified for 45–55 % duty since the block's first commit (efc6d9f) but was
simulated at 50 % only until d7241c2. The
`duty` row (added, limits 45 … 55 %) and the `startup_100u` cases at the ends (`Case.duty`; CLK's PULSE is
high for duty × period between the 50 % points of its edges; the falling-edge measures start at CLK's
falling edge) now check it. Schematic, 20 MHz (run D; run B gives the same to the digits shown in
[datasheet.md](datasheet.md)):

| point | duty | VOUT at 100 µA | ripple | efficiency | non-overlap | gate margin |
|---|---|---|---|---|---|---|
| sf, −40 °C, 1.71 V | 50 % | 3.0627 V | 17.3 mV | 85.11 % | 0.547 ns | 0.381 ns |
| | 45 % | 3.0615 V | 21.4 mV | 85.12 % | 0.547 ns | 0.381 ns |
| | 55 % | 3.0612 V | 21.7 mV | 85.03 % | 0.547 ns | 0.381 ns |
| fs, −40 °C, 1.89 V | 50 % | 3.5136 V | 23.0 mV | 87.76 % | 0.402 ns | 0.259 ns |
| | 45 % | 3.5128 V | 28.3 mV | 87.74 % | 0.394 ns | 0.259 ns |
| | 55 % | 3.5127 V | 28.6 mV | 87.72 % | 0.389 ns | 0.260 ns |

VOUT and efficiency hardly move; the ripple grows by a quarter (the longer phase sags longer), and the
ripple row's worst is now at 55 % duty (28.6 mV schematic, run D; 32.8 mV extracted, run C; 32.14 mV in
run A; limit 50 mV). The two ends
give nearly the same numbers: the pump is symmetric, and 45 and 55 % differ only in which flying
capacitor gets the shorter phase, so the short form runs one end on each extreme point. Not simulated:
a duty end together with a clock-frequency end (18 MHz at 55 %).

**Range rows.** `vin`, `fclk` and `duty` used to pass when the simulated values covered the range. Now a
range row is met only when `startup_100u` cases at both ends ran and in every one of them VOUT at 100 µA is
inside the `vout_100u` row and settled; otherwise it fails naming the missing or non-regulating end.

**Layout record.** `layout.signoff` now goes through `joltkit.verify.signoff.check_layout` (both DRC
engines, LVS, the device-unit check on the block's own devices, the MOS, PNP and tap ring checks with the
24 hd-cell instances — logic, fill and tap cells, tied by the row's tap cells — left out), and `clean`
comes from its findings (the layout record of runs C and D; UNMET.yaml names it at commit 00716b0). Rings: ok (6 taps found).
Device units: clean since 102d4b3 (run T). Until then MA1/MA2 were drawn as two fingers of 1 µm (see
"Layout": so that their gate pad clears the drain bar) where the schematic had one finger of 2 µm; netgen
matched them (same total W, no property error) and the unit check, which compares fingers and finger widths
per model, reported layout 4 × 1 µm against reference 2 × 2 µm (UNMET.yaml's `layout/device_units`, runs C
and D). The schematic now says what is drawn (`Design.nfa` = 2): a keeper needs only its total width, and
the second finger is what lets the gate pad clear the drain bar.

## Layout

`blocks/cp2x/layout.py` draws the whole block (216.9 × 182.14 µm = 0.0395 mm², layout record of run X;
281.4 × 182.14 µm = 0.05125 mm² in runs A and T, with six plain units per flying capacitor; [picture](cp2x_layout.png), drawn from run T's GDS; 0.0571 mm² before "Hot
corners"):

- top tier: C1 and C2 as two mim_arrays of their own (3 stacked units of 30 µm each, 3 × 1, no dummies, since
  f82975b; 6 plain units, 3 × 2, before; a flying
  capacitor needs no matching to the other, and one interleaved array coupled them, see "Post-layout") and
  CO (16 units), pins at their bottom edge; bottom tier, left to right: one row of sky130_fd_sc_hd cells
  under C1's pins (the plate and boost drivers near the arrays' pins, so the driven nets' tracks are short),
  the six 5 V switches each in its mos_in_ring (p rings on VSS, n rings of MP1/MP2 on VOUT), and CG1 and
  CG2 as two mim_arrays of their own (one unit of 15 µm each since 102d4b3, two before; mirrored, pins up);
- a channel between the tiers with one horizontal met3 track per net (VDD VSS VOUT A B CA CB 1.5 µm, the
  others 0.37 µm), ordered by phase (`TRACK_GROUPS`): A CA | VDD | B CB | VSS | GA KA | VOUT | GB KB |
  clock-path nets with the CLK pin's full-length track last, 1 µm between groups, so that a MiM's two plates (which move together) are neighbours
  and no two anti-phase pump nets are; every pin reaches its track with a vertical met2 stub and via2 cuts,
  each stub at its own x (checked while drawing);
- the hd cells are read from `$PDK_ROOT/.../sky130_fd_sc_hd.gds` at build time and placed under their kit
  names (Magic extracts them as subcircuits, netgen compares them with the kit's `.subckt`s, which
  `reference_netlist` copies from the kit's SPICE into build/ in front of the xschem export); the row has
  kit `tapvpwrvgnd_1` cells at most 10 µm apart and kit `fill_1` cells where a cell is pushed right so
  its pins' stubs keep the 0.46 µm pitch; a pin's pad is an mcon + via on its li1 shape, clear of the rails;
- MA1/MA2 are drawn as 2 fingers of 1 µm, as the schematic says (nf = 2 since 102d4b3), so that their gate
  pad clears the drain bar;
- the primitives are copied flat without their labels; internal nets get plain labels on their tracks
  (named nodes in LVS reports and in the PEX netlist: the benches probe `xdut.ca` etc. there too).

## Post-layout

Run C: the short form on `joltkit_cp2x_pex.spice` (Magic R+C, flattened, resistor networks on every named
net but the MiM plate nets — see "MiM plate parasitics" below; its `startup_100u` and `noload` decks run to
3 µs, its `load_step` steps at 3 µs, and every window settled), 16 decks with the three hot ones and the two
duty cases (`python -m blocks.cp2x --post-only --jobs 3`, 905 s at commit 4155079; again on a new
extraction with `--post-only --full` at 3c0d5ea, 1052 s, the same figures but start-up 807.4 ns), passes
every row but Rout. (On the paired extractions, run A, the no-load current fails too: see the top of this
page and [datasheet.md](datasheet.md).) Each column names its run:

| row | post-layout worst (run C) | limit | where | run E (14 decks, before the settled windows) | run F (11 decks, before "Hot corners") | first layout (run G) |
|---|---|---|---|---|---|---|
| VOUT at 100 µA | 3.021 V | 2.97 … 3.63 V | sf, −40 °C, 1.71 V, 18 MHz | 3.021 V | 3.022 V | 3.046 V |
| ripple | 32.8 mV | ≤ 50 mV | fs, −40 °C, 1.89 V, 20 MHz, duty 55 % | 27.7 mV (50 % duty only) | 27.5 mV | 35.2 mV |
| duty | 45 … 55 % | 45 … 55 % | regulating at both ends | (not simulated) | – | – |
| non-overlap | 1.353 ns | 0.3 … 1.5 ns | ss, 125 °C, 1.71 V, 20 MHz | 1.353 ns | 1.316 ns (sf, −40 °C) | **2.395 ns** |
| gate margin | 443 ps | ≥ 200 ps | fs, −40 °C, 1.89 V, 20 MHz (50 and 55 %) | 443 ps | 576 ps | 741 ps |
| efficiency | 76.70 % | ≥ 75 % | ss, 125 °C, 1.71 V, 20 MHz | 76.70 % | 76.56 % (sf, −40 °C; 75.36 % at ss, 125 °C from one-off decks) | **74.13 %** |
| no-load VOUT | 3.762 V | 3.35 … 3.78 V | fs, −40 °C, 1.89 V | 3.762 V | 3.762 V | – |
| Rout | **3.628 kΩ** | ≤ 3.5 kΩ | sf, −40 °C, 1.71 V | 2.94 kΩ (unsettled 10 µA window) | 2.93 kΩ | 2.76 kΩ |
| settling | 278 ns | ≤ 500 ns | sf, −40 °C, 1.71 V | 278 ns | 278 ns | 230 ns |
| start-up | 807 ns | ≤ 1 µs | sf, −40 °C, 1.71 V, 20 MHz | 807 ns | 807 ns | 712 ns |
| no-load supply current | 37.06 µA | ≤ 40 µA | ff, 125 °C, 1.89 V | 37.06 µA | 37.7 µA (fs, −40 °C; 41.8 µA at ss, 125 °C from one-off decks) | **49.3 µA** |
| shoot-through | 34.7 fC | ≤ 100 fC | fs, −40 °C, 1.89 V | 34.7 fC | 33.1 fC | **358.7 fC** |

At tt, 27 °C, 1.8 V (run E): VOUT 3.285 V at 100 µA, efficiency 78.4 %, no load 3.583 V and 33.7 µA (was
36.1 in run F), non-overlap 1.02 ns. Other points (run E): no load at fs, −40 °C, 1.89 V 35.3 µA (was 37.7,
run F), at sf, −40 °C, 1.71 V 31.4 µA; efficiency at sf, −40 °C, 1.71 V 77.25 % (was 76.56, run F). The
post-layout column covers the short form's points only; the full corner set runs on the schematic.

### Hot corners

The first post-layout short form (run F) held only the typical point and the two cold extremes, picked from
the schematic's full run. Four one-off decks at 125 °C on the same extracted netlist gave: no load at
ss 1.89 V **41.8 µA** (limit 40), ff 39.6, tt 38.9 µA; efficiency at ss 1.71 V 75.36 % (limit 75). (These
and the diagnostic figures below until "Hot survey" were recorded in 7eba0d8, 2026-12-16; the decks were
run one by one on run F's extraction, not by a flow command.)

**Where the current went** (diagnostic copies of the netlists with a 0 V source in the VDD lead of every
device, no load, 125 °C, 1.89 V, mean over the last 0.5 µs of 2 µs; scripts under build/, not part of the
flow):

- The gate-window delay cells `dlygate4sd3_1`: their inner stages are L = 0.5 µm inverters with slow edges
  that conduct through at ss, hot. Schematic, per cell: 2.22 µA at ss, 125 °C against 0.80 µA at ss,
  −40 °C and 0.53 µA at tt, 27 °C; on the extracted netlist the four inner pfets of the two cells drew
  4.1 µA at ss, 125 °C against 0.8 µA at ff or tt. That is the whole of ss's lead over tt (41.8 against
  38.9 µA).
- The plate drivers `buf_12`: 8.8 µA per side in their output pfets (≈ 233 fF moved from VDD every cycle:
  the C1/C2 bottom plate to substrate, 103 fF, is physical; the rest is the pump node's switch gates and
  junctions, the top plate's fringe and the tracks), 1.35 µA per side in their first stage.
- The boost drivers `buf_2`: 3.5 µA per side (≈ 93 fF per cycle) where the hand analysis expects
  40 fF: 14 fF of anti-phase couplings inside the interleaved CG1/CG2 array (KA–GB 6.5 fF, KA–KB 4.8 fF,
  GA–KB 1.4 fF, GA–GB 1.2 fF; an anti-phase coupling is charged twice per edge), and long tracks.
- Tracks: with the hd row at the right end of the bottom tier, the driven nets crossed most of the
  channel: CA 228 µm, KA 236 µm, CB 163 µm, KB 165 µm, GA 159 µm; met3 to substrate is about
  0.09–0.1 fF/µm (fringe dominates), all of it charged from VDD every cycle. The CLK pin's track ran the
  channel's length beside KB (6.1 fF).

The bottom plates are already on the strongly driven side (C1/C2's met3 on CA/CB, CG's on KA/KB):
charging a bottom-plate capacitance Cb costs Cb·VDD per cycle on either node, and on the pump node it
would also divide the pump swing (k_fly), so they stay there. The clock frequency was not lowered:
Rout ∝ 1/f with Rout already 3.26 kΩ of 3.5 kΩ on the schematic (sf, −40 °C, 1.71 V; measured then on an
unsettled window, settled it is 3.54 kΩ: "Settled Rout, duty and the range rows"), the ripple ∝ 1/f,
and the frequency row (18–22 MHz) would have to move. `buf_8` plate drivers saved 1.2–1.4 µA on the
schematic but cost 37 mV of VOUT and 0.75 points of efficiency at sf, −40 °C, 1.71 V (both rows tight
post-layout); `buf_1` boost drivers saved 0.25 µA and cost gate margin. Both were left out.

**What was changed**

| change | schematic (no load, 125 °C, 1.89 V) | extracted (no load, 125 °C, 1.89 V, 2 µs diagnostic decks) |
|---|---|---|
| before | ss 15.66, ff 13.43 µA | ss 41.81, ff 39.54, tt 38.94 µA |
| window cells `clkdlybuf4s50_1` for `dlygate4sd3_1`; CG1 and CG2 as two arrays; CLK track last | ss 12.74, ff 13.90 µA | ss 37.97, ff 38.96, tt 38.36 µA |
| hd row moved to the left of the bottom tier (CA 43 µm, CB 57, KA 97, GA 85 µm of track) | (same) | ss 36.15, ff 37.09, tt 36.49 µA |

- `clkdlybuf4s50_1` as the window delay: alone, driving the window's real load (`nor2_2` + `and2_1`
  inputs), it draws 0.8–1.05 µA at 20 MHz at every corner (`dlygate4sd3_1`: 2.47 µA at ss, 125 °C) and is
  as long or longer (ss, −40 °C, 1.89 V: 448/365 ps rise/fall against 272/279 ps; sf, −40 °C, 1.71 V:
  588/425 against 600/549 ps). The shorter cells (`dlygate4sd1_1`/`sd2_1`, `clkdlybuf4s18_1`/`s25_1`:
  about 200 ps at ss, −40 °C) would have taken the gate margin, 226 ps on the schematic, under its 200 ps
  row. Schematic gate margin now 241 ps (ff, −40 °C, 1.89 V). The non-overlap path does not pass through
  these cells.
- CG1 and CG2 as separate arrays: KA–KB 1.1 fF, GA–GB 0.4 fF, KA–GB < 0.2 fF.
- The layout's area fell to 0.0512 mm² (the two CG arrays sit in one row).

**Hot survey** on the extracted netlist of the signed-off layout (3 µs, every deck settled; decks run one by one on run
E's extraction, recorded in 7eba0d8): no load at
125 °C, 1.89 V: ff 37.06, fs 36.63, tt 36.52, sf 36.33, ss 36.15 µA; efficiency at 125 °C, 1.71 V:
ss 76.70, sf 77.05, tt 77.48, fs 77.64 %. From it the short form's hot decks (`benches.SHORT_HOT`): no load at
ff and ss, 125 °C, 1.89 V, and `startup_100u` at ss, 125 °C, 1.71 V. In `make cp2x` (run E) they gave
37.06 µA, 36.15 µA and 76.70 % (VOUT 3.036 V, non-overlap 1.353 ns, gate margin 650 ps); on the schematic
(full form, run E; the same in run B) the same points give 13.90 µA, 12.74 µA and 84.98 %. Margins
post-layout then: no-load current 2.9 µA (7 %), efficiency 1.7 points; on the paired extractions (run A)
the no-load current fails (42.22 µA) and efficiency passes by 0.18 points (75.18 %).

### What caused the four failures (first layout)

Found by simulating diagnostic copies of the extracted netlist of run G with one group of parasitics removed
at a time (tt, 27 °C, 1.8 V, no load, 1.2 µs, last 0.2 µs; copies in a temporary folder, never signed off;
recorded in 10cfe86, 2026-12-16):

| netlist | no-load IDD | switch charge / cycle | non-overlap |
|---|---|---|---|
| schematic | 12.6 µA | 25 fC | 0.67 ns |
| extracted, as signed off | 47.2 µA | 315 fC | 1.81 ns |
| without the capacitors on the pump nets A B CA CB GA GB KA KB (MiM devices kept) | 20.2 µA | 29 fC | 1.59 ns |
| without the capacitors of the clock-path nets and the hd cells' internal nets | 41.2 µA | 320 fC | 0.94 ns |
| supply resistor networks shorted (VDD, VSS) | 47.2 µA | 314 fC | 1.70 ns |
| hd transistors' junction areas zeroed | 46.4 µA | 316 fC | 1.74 ns |

- **Shoot-through and most of the excess current: couplings between anti-phase pump nets.** The
  extraction had B–CA 56.2 fF, CA–CB 36.6 fF, A–B 17.0 fF, A–CB 10.5 fF, KA–KB 20.7 fF, GA–GB and GB–KA
  9.0 fF. A top plate (A or B) is held by its switch to VOUT or VDD; a coupling C to a net of the other
  phase that swings 1.8 V pushes C·1.8 V through that switch at every edge (56 fF: 100 fC), and the
  charge is made up from VDD. Two edges per cycle over B–CA, A–B and A–CB give ≈ 300 fC per cycle,
  the 315 fC the bench saw; it is not two switches conducting together. Where they came from: the
  channel's track order (A B CA CB side by side, 1.5 µm met3 at 0.3 µm spacing, ≈ 0.17 fF/µm over about
  100–140 µm) and the C1/C2 common-centroid array, whose met2 buses and met4 stubs of one capacitor run
  beside the other's plates (the 6 + 6 array extracted alone: CA–B 44.8 fF, CA–CB 20.8 fF, A–CB 8.7 fF).
  The MiM bottom plates to substrate (≈ 115 fF on CA and on CB) are physical and stay.
- **Non-overlap: clock-path delay that grew with its extracted load, not an extraction artefact.** Stage
  delays CA→CB, schematic → extracted, tt (sf, −40 °C, 1.71 V): feedback `dlygate4sd3_1` 0.39 → 0.79 ns
  (0.47 → 1.03), `nor2b_1` B_N→Y rising 0.09 → 0.49 ns (0.14 → 0.79; two series hvt pfets into ≈ 20 fF of
  X net: the cells' own li1/poly and the stubs, plus ≈ 6 fF of inputs), `nor2_1` 0.08 → 0.25 ns,
  `buf_16` 0.11 → 0.28 ns. Removing the clock-path capacitances brings 1.81 ns to 0.94 ns; shorting the
  supply networks only to 1.70 ns. (The hd cells' VPWR reaches their pfet sources through a few hundred
  ohms of licon resistance in Magic's extraction, e.g. 321 Ω in one branch of the plate driver; it
  costs 0.1 ns here and was not investigated further.)
- **Efficiency** followed the supply current (≈ 34 µA over the schematic at 100 µA as at no load).

### What was changed

The figures of this list are those of the layout after the changes (run F; recorded in 10cfe86, 2026-12-16).

- Layout: C1 and C2 as two separate arrays; channel tracks grouped by phase with the static wide nets
  (VDD, VSS, VOUT) between groups and 1 µm between groups (`layout.TRACK_GROUPS`, `GROUP_SPACE`). Now:
  A–B 2.7 fF, CA–CB 1.9 fF, A–CB 1.3 fF, B–CA 1.0 fF, KA–KB 4.8 fF, GB–KA 6.5 fF.
  Area 0.0546 → 0.0571 mm² (limit 0.06).
- Clock path: feedback `clkdlybuf4s25_1` for `dlygate4sd3_1`, `nor2b_2` for `nor2b_1`, `nor2_2` for
  `nor2_1`. The window is set by both columns: the schematic's fastest point must stay above 0.3 ns
  and the extracted slowest under 1.5 ns. Tried on the schematic (no load, ff, −40 °C, 1.89 V, with
  nor2b_2 / nor2_2): feedback `dlygate4sd2_1` 0.31 ns, `clkdlybuf4s18_1` 0.31 ns, `clkdlybuf4s25_1`
  0.35 ns, `dlygate4sd3_1` 0.47 ns; extracted (second layout, sf, −40 °C, 1.71 V): `clkdlybuf4s18_1`
  1.26 ns, `clkdlybuf4s25_1` 1.38 ns, against 2.43 ns for the first cut. Signed off: 0.341 ns
  (schematic, ff, −40 °C, 1.89 V) and 1.316 ns (extracted, sf, −40 °C, 1.71 V).
- A side effect to watch: with `buf_12` the slowest plate edge in the hand analysis is 335 ps (269 ps
  with `buf_16`), above the non-overlap row's 0.3 ns lower limit, which was derived from that edge
  (`edge_max`); the schematic's shortest non-overlap, 341 ps (ff, −40 °C, 1.89 V), is still longer than
  the edge, but only just (the hand's `gap_min` is 1.8× `edge_max`, was 3×). The limit is unchanged.
- Plate drivers `buf_12` for `buf_16` (schematic, tt, no load: 12.1 against 13.5 µA, same non-overlap;
  `buf_8` saved more but its slower plate edge raised the switch charge by about three quarters),
  switches MN/MP 16 µm for 20 µm (their gates are pump and boost nodes that swing every cycle; 14 µm saved
  1.3 µA on the schematic, 16 µm was kept for Rout).
  The cost is Rout: 3.26 kΩ worst on the schematic (2.90 before; limit 3.5), 2.93 kΩ extracted (both from
  the unsettled 1 µs window of that time; settled: 3.54 and 3.63 kΩ, which fail the row).
- The layout diagnosis after the layout change (same method, tt, clkdlybuf4s18_1 variant): 39.1 µA at no
  load, of which 18.4 µA goes with the pump nets' remaining capacitance (the MiM bottom plates, the
  switches, the tracks to static neighbours) and 5.7 µA with the clock path's; the last two changes
  took it to 36.1 µA.

## MiM plate parasitics

The "82 fF from each plate of every 30 × 30 µm unit to the substrate" of the first post-layout run is an
**extraction artefact**, not physics, and not the tech file's: it is Magic's resistance extraction
(`extresist`) adding every coupling capacitor of a net it builds a resistor network for to that net's
capacitance to the substrate as well, while `ext2spice` keeps the coupling capacitor too.

What the kit says:

- `sky130A.tech` (extract style ngspice): `mimcap`/`capm` lies on its own plane `cap1` and has **no**
  `areacap`, `perimc` or `overlap` rule of its own; met3 has `defaultareacap allm3 metal3 12.37`
  (aF/µm²) and `defaultperimeter allm3 metal3 40.99` (aF/µm) to the substrate, met4 8.42 / 36.68, and
  `defaultoverlap allm4 metal4 allm3 metal3 84.03` for met4 over met3. The device is
  `device csubcircuit sky130_fd_pr__cap_mim_m3_1 *mimcap *m3 w=w l=l`: capm + its met3 give the
  two-terminal device, nothing else.
- The SPICE model (`libs.tech/combined/continuous/models_capacitors.spice`) is one capacitor `c0`–`c1`
  of `sw_cap_mim_ca·(w+dw)·(l+dw)`: **no bottom-plate parasitic**. So the extraction must carry the
  met3 plate's capacitance to the substrate (it is physical: 17 fF per unit), and there is nothing for it
  to double-count from the model.

Measured (run M: `python -m blocks.cp2x.mim_pex`, each cell alone through `joltkit.verify.magic.extract`,
Magic 8.3.629; substrate capacitance summed over the net and its resistor-network nodes):

| cell | net | C to substrate | other C | tech file (area·12.37 + perimeter·40.99 aF) |
|---|---|---|---|---|
| bare met3 plate, unit's bottom-plate size (968.5 µm², 124.5 µm) | BOT | 17.09 fF | – | 17.08 fF |
| bare met4 plate, unit's top-plate size (876.8 µm², 118.4 µm) | TOP | 11.73 fF | – | 11.73 fF (8.42 / 36.68) |
| capm + via3 + met4, no met3 | TOP | 12.45 fF | 1.65 fF | – |
| one 30 × 30 unit, pex as signed off before (R networks everywhere) | TOP | **82.11 fF** | 78.99 fF to BOT | – |
| | BOT | **97.23 fF** | 78.99 fF to TOP | – |
| the same unit, no resistor network on its nets | TOP | 3.12 fF | 78.99 fF to BOT | – |
| | BOT | 18.24 fF | 78.99 fF to TOP | – |

With the networks, each plate gets its plate-to-plate coupling (79.0 fF: the tech file's met4-over-met3
overlap, 84.03 aF/µm² over the met4 plate, and fringe) once more to the substrate: 82.11 − 3.12 = 78.99 fF
and 97.23 − 18.24 = 78.99 fF. The `.res.ext` file shows it directly: the rnodes of TOP carry 10.73 +
68.26 = 78.99 fF and those of BOT 22.74 + 56.26 = 78.99 fF, on top of the node capacitances of the `.ext`
(3.12 and 18.24 fF). This is Magic's `ResReadCapacitor()` (resis/ResReadExt.c: "coupling capacitors are
added twice, moving the capacitance to the substrate"), reported as
[RTimothyEdwards/magic#550](https://github.com/RTimothyEdwards/magic/issues/550) (open). Without the
networks the bottom plate carries 18.24 fF — the bare met3 plate's 17.09 fF and 1.2 fF more (met4 fringe beyond it) —
and the top plate 3.12 fF (its fringe beyond the met3 plate: it is shielded), as the tech file says.
The artefact is not MiM-specific (any coupling capacitor of a net with a network is doubled), but it is
large on the plates because every unit couples its plates by 79 fF; on the block it was 596/629 fF
(A/B) and 718/701 fF (CA/CB) to the substrate against 36/24 and 103/118 fF without it (the first layout's
extraction with and without the networks, recorded in a248cef, 2026-12-16).

(The 79 fF met4-over-met3 coupling itself is probably also too much — capm lies between the two and
shields most of it — but it is in parallel with the 10.9 pF flying capacitor, +4.7 %, which is harmless
to every row; it is left as extracted.)

**What the sign-off does about it** (`blocks/cp2x/layout.py`, `PLATE_NETS` / `resistance_nets`): the PEX
builds resistor networks for every named net except the MiM plate nets (A B CA CB GA GB KA KB VOUT), via
the existing `pex_env(nets=...)` option of `joltkit.verify.magic` (Magic's `extresist include`). The
plates' own resistance is milliohms (0.025 Ω per unit extracted) so nothing physical is lost; their
capacitance is then exactly the tech file's. Still affected: the coupling capacitance of the named
clock-path and supply nets that keep networks (a few fF each; the doubled part on VDD/VSS sits on nodes
tied to ideal sources in the benches), and the unnamed hd-cell internal nets get no network (their
`a_x_y#` names cannot be passed to `extresist include`). No netlist is edited and no row is waived. A
proper fix is in Magic; a flow-wide option (for example extracting C without `extresist` and R with it,
then merging) would belong in `joltkit/verify/magic*.py`, which this work did not touch.

## Known limits of the schematic-level numbers

- The LVS netlist carries no junction areas, and the MiM model has no bottom-plate parasitic; the hand
  analysis includes both (the met3 plate's capacitance from Magic's tech file), which is why it predicts
  22.92 µA at no load and 82.2 % efficiency at tt, 27 °C, 1.8 V (run H) where the schematic benches give
  11.7 µA and 86.7 % (run B). The post-layout benches carry them.
- The no-load VOUT row's upper limit is 2·VDD at 1.89 V (3.78 V), which an unloaded doubler cannot
  exceed; its margin is therefore small by construction (7.9 mV in run B: 3.772 V at ss, −40 °C, 1.89 V).
- The area row takes the layout's bounding box when the layout has been built (`python -m blocks.cp2x`),
  the primitives' estimate (0.0451 mm², run H) otherwise.
