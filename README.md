# joltkit

Reusable SKY130 layout primitives, and the analog blocks built from them (a micropower LDO, a 2x charge
pump), each signed off in two DRC engines, netgen LVS and post-layout simulation.

On a fresh machine these two commands are the whole set-up:

```sh
make signoff   # build and sign off every block and primitive: DRC (KLayout + Magic), LVS, PEX, spec table
make test      # the test suite CI runs (unit tests and tests that run the real tools)
```

The first target that needs Python creates `.venv` (Python >= 3.11) and installs joltkit and the Python
packages it imports (klayout, numpy, scipy, pytest, pyyaml, matplotlib) **from PyPI**. `make help` lists
every target. Everything generated goes to `build/` (git-ignored).

## What the machine must provide

These are not installed by the project; `make check-tools` checks them and names whatever is missing:

| what | used for |
|---|---|
| `magic` (8.3) | device generators, Magic DRC `drc(full)`, extraction for LVS and PEX |
| `netgen` (1.5) | LVS with the kit's `sky130A_setup.tcl` |
| `klayout` (0.30) | DRC with the kit's `sky130A_mr.drc` (feol, beol, offgrid, floating_met on) |
| `ngspice` (45) | simulation with `libs.tech/combined/sky130.lib.spice` |
| `xschem` | schematics and their netlists |
| `openvaf` | Verilog-A models compiled to OSDI for ngspice (views) |
| `openroad` | LEF read-back check (views) |
| `$PDK_ROOT/sky130A` | the open_pdks sky130A kit; its files are read where they lie, never copied here |

## Status

Neither block is signed off. **What is not yet met is one list: [UNMET.yaml](UNMET.yaml)** (`make unmet` prints
it within 120 columns; CI prints it at its start and its end). It holds two kinds of entry: every failing figure
(block, view, row, the specification's figure, the row's limit, the worst measured value, where, the runs that
measured it and the commit) and every item of the specification not yet built (the walk below). It is empty only
when every item is built and every figure is met; `make release` refuses while it holds an entry. The blocks'
spec checks (`make ldo-check`, `make ldo-post`, `make cp2x`, the layout flows) are held against it: a row that
fails and is not listed fails the check, and so does a listed row that passes in a run of its form.

### The runs behind the figures on this page

Each figure below names its run. Runs made before the records carried their commit and date are named by the
commit that recorded their figures and that commit's date.

| run | command | commit (netlist sha256) | date (UTC) | what it measured |
|---|---|---|---|---|
| L1 | `python -m blocks.ldo.benches --jobs 1` | ede29e4 (3f647721bc17cd26) | 2026-12-17 12:45, 611 s | LDO schematic, short form (29 cases) |
| L2 | `python -m blocks.ldo.benches --full --jobs 4 --out build/ldo/measured_full.json` | ede29e4 (3f647721bc17cd26) | 2026-12-17 12:45, 2961 s | LDO schematic, full form (371 cases, 200 Monte Carlo seeds) |
| L3 | `python -m blocks.ldo.layout` | ede29e4 (3f647721bc17cd26) | 2026-12-17 12:45, 245 s | LDO layout: DRC both engines, LVS, device units, rings, area, R+C extraction |
| L4 | `python -m blocks.ldo.postlayout --jobs 3`, then `--rejudge build/ldo/postlayout` at 3647be3 | ede29e4 (3f647721bc17cd26) | 2026-12-17 12:49 (judged again 13:38) | LDO short form on the schematic and on the extraction each corner is paired with |
| L5 | `python -m blocks.ldo.hand --jobs 3` | 860a198 | 2026-12-17, 272 s | LDO hand analysis ([docs/ldo/hand_analysis.md](docs/ldo/hand_analysis.md); the same figures to the byte as its first run at 824b96d with the sources of a2cd4c1) |
| C1 | `python -m blocks.cp2x --full` | 48ad8f1 (91b2c615478419f7) | recorded by 740b474, 2026-12-17 08:26 | charge pump schematic, full form (99 decks, 1259 s at 4 jobs) |
| C2 | the cp2x post-layout short form on the paired extractions (`python -m blocks.cp2x`) | d2fe444 (91b2c615478419f7) | recorded by 48ad8f1, 2026-12-17 07:08 | charge pump post-layout (16 decks) |
| C3 | `python -m blocks.cp2x` (layout sign-off) | 00716b0 (91b2c615478419f7) | recorded by 00716b0, 2026-12-17 00:12 | charge pump layout checks |
| C4 | `python -m blocks.cp2x --jobs 6` | 2044f66 (91b2c615478419f7) | 2026-12-17 15:16, about 25 min | charge pump again: layout sign-off, schematic short form (16 decks), post-layout short form on the paired extractions (16 decks, 1030 s); the figures of C1 (short form), C2 and C3 to the printed digit |
| CI | `bash .ci/run` on a clean clone pinned to 2 cores (`taskset -c 0,1`), HOME an empty folder, CI=true | 796e7d1 | 2026-12-17 15:41 | the test suite (`make test`): 1135 passed, nothing skipped, 35.5 min (at a3fba38, 14:32: 1134 passed, 34.9 min) |

L1, L2, L3 and L4 ran side by side on this 8-core machine; L2 and L4 also shared it with the L5 run and the unit
tests. Their figures were judged against today's spec.yaml by `python -m blocks.ldo.check` (L1, L2: the stored
figures, recomputed from the runs' case folders at 3647be3) and `--rejudge` (L4).

**The LDO `joltkit_ldo`** (`blocks/ldo/`, page [docs/ldo/README.md](docs/ldo/README.md), datasheet
[docs/ldo/datasheet.md](docs/ldo/datasheet.md)): transistor-level schematic from Python (xschem), benches for loop
gain, PSRR, line and load steps, start-up, Iq against VIN, VREF and VOUT over temperature and seeded Monte Carlo
in a short and a full corner form, a layout from the primitives and a light R+C extraction. With VOUT held to
the specification's ±3 % (1.746 … 1.854 V) it fails: the short form (L1) passes 7 of 18 rows, the full form (L2)
1 of 18 (the area, 0.0834 mm², L3), post-layout (L4) 7 of 18. Worst figures: VOUT 1.7428 V (L2, fs 125 °C 2.7 V
20 mA −3σ; 1.7449 V in L1, 1.7412 V post-layout in L4), phase margin 35.46° (L1 and L2, sf −40 °C 2.7 V 1 µA;
33.36° in L4), dropout 0.247 V (L2, fs 125 °C; 0.273 V in L4), undershoot 378 mV (L2, fs 125 °C), release
overshoot 170 mV (L2, ss 125 °C), start-up overshoot 240 mV (L2, sf 125 °C) and start-up time over 1.2 ms; the
added rows re-derived from ±3 % (docs/ldo/hand_analysis.md, section 7) fail too: line regulation 8.25 mV
against 6.3 mV, load regulation 28.1 mV against 24.9 mV, VOUT TC 23.26 ppm/K against 8 ppm/K, Monte Carlo mean
+ 3σ 1.8389 V against 1.818 V (L2, 200 seeds: mean 1.8043 V, σ 11.5 mV). Iq 4.70 µA (L2, ll 125 °C 5.5 V 20 mA)
and PSRR 41.97 dB (L2, sf −40 °C) are within their limits but the full form leaves points unresolved: six cases
of L2 ended in a singular matrix at −40 °C (dc hh 2.7 V and ss 5.5 V, dropout hh, iqvin fs 5.5 V, loop and
psrr ss 5.5 V 1 µA), so the rows they feed fail as unresolved. The hand analysis's final design point reaches a
worst-case 6.91 % against the 3 % (L5). The layout (L3) is KLayout 0, Magic 0 and LVS-clean; its device-unit
check finds 5 nfet sizes drawn other than the schematic writes them.

**The charge pump `joltkit_cp2x`** (`blocks/cp2x/`, [docs/cp2x/README.md](docs/cp2x/README.md),
[docs/cp2x/datasheet.md](docs/cp2x/datasheet.md)): schematic with a non-overlap clock of kit hd cells, benches
over the full corner set, layout DRC 0/0 and LVS-clean with the hd cells matched against the kit's netlists (C3),
R+C extraction. The specification's three figures pass (VOUT at 100 µA, ripple; C1, C2 and C4). Two added rows
fail: Rout 3.540 kΩ on the schematic (C1 and C4, sf −40 °C 1.71 V) and 3.594 kΩ post-layout (C2 and C4,
extraction (hrhc)) against ≤ 3.5 kΩ; the no-load supply current 42.22 µA post-layout (C2 and C4, ff 125 °C 1.89 V on
(lrhc)) against ≤ 40 µA; the layout's device-unit check finds MA1/MA2 drawn as two 1 µm fingers where the
schematic has one 2 µm finger (C3 and C4).

**The primitives**: guard rings (and a 5 V MOSFET in its ring), common-centroid current mirrors and differential
pairs with dummies, the 1:8 PNP 3x3 centroid array, unit-resistor arrays and MiM capacitor arrays: 23 gallery
cells (`tests/cases/gallery.yaml`), each drawn, checked in both DRC engines (0/0) and LVS-clean in every CI run
(run CI); `make docs` writes [docs/primitives.md](docs/primitives.md) from the gallery's records.

**Also built**: hand-over views (`make views`: LEF from the layout with KLayout and OpenROAD read-back, Verilog-A
models compiled with openvaf, fitted to and compared against the transistor level, and the datasheets); a seeded
fault campaign (`make faults`, [docs/faults.md](docs/faults.md): layout and netlist mutants of every gallery cell
and of both blocks, per-kind catch rates); property tests of every generator's bad input; byte-identical
rebuilds.

### The specification, item by item

Walked at a2cd4c1 against the code and the tests; each item is built (the code, and the test that shows it) or
an entry of UNMET.yaml (a failing figure: `view/row`; an item not built: `not built: view/row`).

| item | built: code; test | UNMET.yaml |
|---|---|---|
| LDO VIN 2.7-5.5 V, load 0-20 mA, −40 to 125 °C | benches `cases()`, check `evaluate` (range rows); tests/integration/test_ldo_short.py, tests/unit/test_ldo_regulation_window.py | schematic/vin, iout, temp (unresolved points, L2) |
| LDO VOUT 1.8 V ±3 % over line, load, temperature, corners, 3σ mismatch | benches `figures` (each op ± 3σ); test_ldo_short.py, tests/unit/test_ldo_check.py | schematic/vout, post-layout/vout |
| dropout ≤ 200 mV at 20 mA | decks `dropout`, check `dropout_voltage`; test_ldo_short.py | schematic/dropout, post-layout/dropout |
| Iq ≤ 5 µA | decks `dc`, `iq_vin`; test_ldo_short.py | schematic/iq (unresolved points, L2) |
| Iq flat over load | — | not built: bench/iq_flat_over_load |
| phase margin ≥ 55° at 1 µA and 20 mA | decks `loop` (probe), check `phase_margin`; test_ldo_short.py, test_ldo_check.py | schematic/pm, post-layout/pm |
| undershoot ≤ 100 mV with 1 µF | decks `load_step`, check `step_extremes`; test_ldo_short.py | schematic/undershoot, post-layout/undershoot |
| PSRR ≥ 40 dB at 1 kHz | decks `psrr`, check `psrr_at`; test_ldo_short.py | schematic/psrr (unresolved points, L2) |
| area ≤ 0.12 mm² | blocks/ldo/layout.py `area_check`; tests/integration/test_ldo_layout.py::test_drc_lvs_area | — (0.0834 mm², L3) |
| bandgap inside the loop | circuit.py block C; test_ldo_faults.py::test_pnp_ratio_one_fails_vout, test_ldo_schematic.py | — |
| transresistance error amplifier | — | not built: circuit/error_amp_transresistance |
| 40 nA per bias branch | — (generator and mirror units only) | not built: circuit/bias_branch_40na |
| slew help pulling the pass gate up on load release | circuit.py block H; test_ldo_short.py (release_overshoot row) | schematic/release_overshoot, post-layout/release_overshoot |
| hand: ΔVBE = VT ln 8, R2/R1 for zero TC | formulas.py, hand.py; tests/unit/test_ldo_hand.py, tests/integration/test_ldo_hand_extract.py | — |
| hand: pole placement at minimum and maximum load | hand.py `analyse_design_loop` (the hand's final point); test_ldo_hand.py | not built: hand/pole_placement_as_built |
| hand: α = 17.2 compared only | hand.py `PAPER_ALPHA` (report column, no gate) | — |
| added rows' shares of ±3 % | final.py `allocate`; tests/unit/test_ldo_allocation.py | schematic and post-layout line_reg, load_reg, vout_tc, vout_mismatch |
| benches: loop gain by probe, PSRR, line and load steps, start-up, Iq against VIN, VREF over temperature, Monte Carlo | blocks/ldo/benches; test_ldo_short.py | schematic/startup_time, startup_overshoot |
| fault: pass device at W/10 fails dropout | tests/integration/test_ldo_faults.py::test_pass_device_at_a_tenth_fails_dropout | — |
| fault: PNP ratio 8 made 1 fails VOUT | test_ldo_faults.py::test_pnp_ratio_one_fails_vout | — |
| fault: guard ring removed fails the layout check | test_ldo_layout.py::test_fault_guard_ring_removed | — |
| charge pump: cross-coupled 2x from the primitives, 1.8 V to about 3.3 V at 100 µA, ripple ≤ 50 mV | blocks/cp2x; tests/integration/test_cp2x_short.py, test_cp2x_layout.py | schematic/rout, post-layout/rout, idd_noload (added rows) |
| charge pump: non-overlap clock from sky130_fd_sc_hd cells | blocks/cp2x/circuit.py; test_cp2x_short.py::test_planted_fault_no_nonoverlap_fails_shoot_through, test_cp2x_layout.py::test_lvs_clean_with_kit_hd_cells | — |
| primitives, each DRC and LVS clean | joltkit/primitives; tests/integration/test_mos_arrays.py, test_pnp_array.py, test_res_mim_arrays.py, test_guard_rings.py | — |
| views: LEF | joltkit/views/lef.py (`make views`); test_views_lef.py (primitives only) | not built: views/lef_test (both blocks) |
| views: Verilog-A model | blocks/*/joltkit_*.va; tests/integration/test_views_models.py | — |
| views: datasheet | blocks/*/datasheet.py; tests/unit/test_ldo_datasheet.py, test_cp2x_datasheet.py | — |
| CI: short form of every bench at typical and two extreme corners | LDO: dc, dropout, loop at the extremes; cp2x: every bench | not built: ci/short_form_extremes (LDO) |
| CI: fixed-seed Monte Carlo | LDO short form, 30 seeds; test_ldo_short.py | — |
| CI: full DRC deck, LVS with pins and sizes | joltkit/verify; test_ldo_layout.py, test_cp2x_layout.py | layout/device_units (both); not built: layout/lvs_against_exported_schematic (LDO) |
| CI: figures met after extraction | LDO DC at tt, cp2x one deck at tt | not built: ci/postlayout_in_ci (both) |
| CI: planted faults (mis-sized device, short, open, spacing cut) | test_ldo_layout.py faults, test_fault_campaign_blocks.py (cp2x, every kind), test_cp2x_short.py | — |
| CI within 60 minutes | .ci/run, tests/timing.py | — (run CI: 35.5 min on 2 cores) |

### How the gates are shown

**Every gate is shown to fail just past its limit.** `joltkit/spec/gates.py` generates, from each spec.yaml, two
cases per row and side: the measured value one step inside the limit (must pass) and one step past it (must
fail, for that reason); the step is one unit in the limit's last printed digit or 0.1 % of it, whichever is
smaller. tests/unit/test_spec_gates.py feeds them to each block's check at the kind of row it is (the worst over
several cases and a single value, the Monte Carlo mean ± 3σ through the benches' own figures, the coverage of a
VIN/load/temperature/clock/duty range, the layout area); each test id names block, row, side and position
(`ldo-undershoot-max-past`). tests/unit/test_layout_gates.py does the same for the layout gates: DRC counts 0 and
1 per engine, the LVS verdicts (match, property error, pin mismatch with a unique match, no match, missing and
truncated report), the guard-ring and device-unit checks one grid step past, and the area at its limit ± 1 µm².

**The specification's limits never change.** spec.yaml's `required` list holds the specification's figures
verbatim; the loader (`joltkit/spec/table.py`) reads each figure (`figure_limits`: ≤, ≥, ±, a range, about) and
refuses a required row whose limits are looser than its figure, and any row that carries a `revisions` entry.
tests/unit/test_spec_required.py moves every required row of both blocks one step past its figure (refused,
naming the row) and one step inside (accepted). The added rows take their limits from the hand analysis's
allocation of the ±3 % (a worst-case linear sum, the way the vout row is judged).

**Conditions, limits and post-layout pairs live in spec.yaml only.** Each row carries its conditions as data
(`at`), `bench_conditions` holds what every bench shares, and `post_layout_pairs` pairs every model corner of
the post-layout forms with the Magic extraction style its netlist is extracted in, each with its reason.
tests/unit/test_spec_conditions.py and tests/unit/test_postlayout_pairs.py fail, naming the constant or
corner, when code and spec disagree.

**Words.** Project files speak the project's terms; tests/unit/test_project_words.py (joltkit/project_words.py)
holds every tracked file to them: the specification's own words, references cited by title and section, no
tracker numbers, no machine paths. Each generated page names the command, commit and date of the runs it read
(joltkit/provenance.py).

**Run hygiene.** ngspice runs one thread per process (`set num_threads=1` in each deck's `.spiceinit`), so N
jobs load N cores; tests write only into their own temporary folders; property tests are derandomized; no test
passes or fails on wall-clock time; the wrong-kit tests use the made-up kit `nokit`. Fixtures we write are in
tests/cases/, files other programs wrote in tests/fixtures/ with a README saying how each was made. `.ci/run`
ends with a table of the time each stage took.

`make signoff` runs every flow in order, stops at the first step that fails (naming it) and ends with one table
per block. A block is signed off only when every row of its spec.yaml is measured and passes in both columns,
its layout record carries every check, all its records carry the same netlist digest and UNMET.yaml holds no
entry of it.

Run times: the CI run at a3fba38 took 34.9 min wall on 2 cores (pytest 34 min 21 s; at 796e7d1 35.5 min); its closing table gives each
stage (largest: the cp2x short form 5.1 min, LDO short form 3.7 min, cp2x layout 3.6 min, the block fault
campaign 2.8 min, Verilog-A fits 2.6 min, LDO layout 2.2 min, LDO post-layout DC 2.1 min). The suite at 48ad8f1
(992 tests) took 48.8 min on 17 Dec 2026 (recorded by 599b7f5); the two were not run side by side, so the
difference is not attributed to any change. L1
took 611 s at 1 job, L2 2961 s at 4 jobs and L4 about 47 min at 3 jobs, side by side on one 8-core machine (run
table above).

## Layout of the repository

```
joltkit/pdk/         layers, design rules, kit paths (one table)
joltkit/devices/     Magic generator driver (gencell.tcl); device GDS cached in build/devices/
joltkit/layout/      shapes, via stacks, routes, pins, placement, repeatable GDS output
joltkit/primitives/  guard_ring, mirror, diffpair (on mos_array), pnp_array, res_array, mim_array:
                     each returns the layout cell and its reference netlist
joltkit/verify/      KLayout DRC, Magic DRC, Magic extraction, netgen LVS, guard-ring and device-unit checks
                     (signoff.check_layout: the one layout check path of primitives and blocks), mutations
joltkit/sim/         ngspice decks, corners, parallel points, seeded Monte Carlo, SI formatting
joltkit/spec/        spec tables as data (table.py), their conditions held against code (conditions.py), the
                     post-layout corner/extraction pairs (pairs.py), the just-past-limit gate cases (gates.py),
                     UNMET.yaml and the reconciliation of a check with it (unmet.py)
joltkit/records.py   netlist digests that every block record carries (sign-off refuses stale records)
joltkit/provenance.py the command, commit and date every record and generated page names
joltkit/project_words.py the project's words held over every tracked file (tests/unit/test_project_words.py)
joltkit/release.py   hand-over bundles build/release/<block>/ (make release; refused while UNMET.yaml holds a row)
joltkit/gallery.py   the primitive gallery (make primitives)
joltkit/signoff.py   the sign-off table (make signoff)
joltkit/docs.py      docs/primitives.md and its PNGs (make docs)
tests/unit/          no tools; tests/integration/ runs the tools (pytest -m tools); tests/cases/ our inputs;
                     tests/fixtures/ files other programs wrote; tests/timing.py the CI's time-per-stage table
```

## Using a primitive

```python
from joltkit.primitives import mos_in_ring
p = mos_in_ring("pfet", w=5.0, l=1.0, nf=2)   # layout cell + reference netlist from the same values
gds, spice = p.write("build/mine")              # <cell>.gds and <cell>.spice (.subckt <cell> D G S B)
```

Bad values raise `ValueError` naming the value and the allowed range; a missing tool or PDK raises
`joltkit.tools.ToolError` naming it (and the log, when a tool ran and failed).
