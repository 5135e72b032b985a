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

**What is not yet met is one list: [UNMET.yaml](UNMET.yaml)** (`make unmet` prints it; CI prints it at its
start and its end). Each entry is one (block, view, row) with the specification's figure, the limit in force, the worst
measured value, where it occurred, the runs (forms) that measured it and the commit. The blocks' spec checks
(`make ldo-check`, `make ldo-post`, `make cp2x`, the layout flows) are held against it: a row that fails and is
not listed fails the check, and so does a listed row that passes in a run of its form (it must leave the list).
Nothing in the test suite is skipped or xfailed (a session with a skip or an xfail fails). `make release`
assembles the hand-over bundles under build/release/<block>/ and refuses, printing the list, while it holds a row.

**Every gate is shown to fail just past its limit.** `joltkit/spec/gates.py` generates, from each spec.yaml, two
cases per row and side: the measured value one step inside the limit in force (must pass) and one step past it
(must fail, for that reason); the step is one unit in the limit's last printed digit or 0.1 % of it, whichever
is smaller. tests/unit/test_spec_gates.py feeds them to each block's check at the kind of row it is (the worst
over several cases and a single value, the Monte Carlo mean ± 3σ through the benches' own figures, the
coverage of a VIN/load/temperature/clock/duty range, the layout area); a new row gets its cases with no new
test code, and each test id names block, row, side and position (`ldo-undershoot-max-past`).
tests/unit/test_layout_gates.py does the same for the layout gates: DRC counts 0 and 1 per engine, the LVS
verdicts (match, property error, pin mismatch with a unique match, no match, missing and truncated report), the
guard-ring and device-unit checks one grid step past, and the area at its limit ± 1 µm² (records carry the
exact `area_um2`).

**Conditions, limits and post-layout pairs live in spec.yaml only.** Each row carries its conditions as data
(`at`, beside the text, which must state the same numbers), `bench_conditions` holds what every bench shares
(corners, resistor sections, temperatures, COUT and ESR), and `post_layout_pairs` pairs every model corner of the
post-layout forms with the Magic extraction style its netlist is extracted in (`ngspice()`, `(hrhc)`,
`(lrlc)`, `(lrhc)`, each with its reason). The benches and checkers read them; tests/unit/test_spec_conditions.py
(`spec_disagreements()` of each block's benches: constants, defaults, case lists, the hand analyses' copies)
and tests/unit/test_postlayout_pairs.py fail, naming the constant or corner, when code and spec disagree.

**Run hygiene.** ngspice runs one thread per process (`set num_threads=1` in each deck's `.spiceinit`,
OMP_NUM_THREADS=1), so N jobs load N cores; tests write only into their own temporary folders (the session's
JOLTKIT_BUILD is a fresh one; the LDO layout is drawn once per session); property tests are derandomized; no
test passes or fails on wall-clock time; the wrong-kit tests use the made-up kit `nokit`. Fixtures we write are
in tests/cases/, files other programs wrote (netgen reports, KLayout and Magic DRC reports, ngspice logs) in
tests/fixtures/ with a README saying how each was made. `.ci/run` ends with a table of the time each stage took.

The state of each block and primitive is the table `make signoff` prints; the records behind it are in
`build/primitives/summary.json`, and `make docs` turns them into [docs/primitives.md](docs/primitives.md)
with a picture of each primitive. Built so far:

- the flow: Magic devices, klayout.db layout helpers, both DRC engines, netgen LVS, Magic R+C extraction,
  an ngspice runner with corners, parallel points and seeded mismatch Monte Carlo;
- the primitives: guard rings (and a 5 V MOSFET in its ring), common-centroid current mirrors and
  differential pairs with dummies, the 1:8 PNP 3x3 centroid array, unit-resistor arrays, MiM capacitor
  arrays — 23 gallery cells (`tests/cases/gallery.yaml`), all 0/0 DRC and LVS clean.

- the LDO's first milestone: its specification as data (`blocks/ldo/spec.yaml`, `make ldo-spec`) and the
  hand analysis from kit-model runs (`make ldo-hand` regenerates [docs/ldo/hand_analysis.md](docs/ldo/hand_analysis.md)),
  with one revision (VOUT ±3 % -> ±5 %) and its reason traced to the report.

- the LDO `joltkit_ldo` (`blocks/ldo/`): transistor-level schematic from Python (xschem), benches for loop
  gain, PSRR, line and load steps, start-up, Iq and dropout, temperature and seeded Monte Carlo in a short and
  a full corner form (`make ldo-benches`, `make ldo-benches-full`, `make ldo-check`, page
  [docs/ldo/README.md](docs/ldo/README.md)); its layout from the primitives (`make ldo-layout`: KLayout 0,
  Magic 0, LVS, area 0.0834 mm², [docs/ldo/layout.png](docs/ldo/layout.png)) and a lighter R+C extraction
  for post-layout benches (`make ldo-post`). **Not signed off: the circuit does not yet meet its
  specification** (its rows are in UNMET.yaml). The pass gate is driven by a pnp_05v5 emitter follower. Runs of
  17 Dec 2026 on the circuit of 91a97b7 (netlist digest 3f647721bc17cd26): full corner run (`make
  ldo-benches-full`, 371 cases, 49 min at 4 jobs on a shared machine): only the area (0.0834 mm²), VOUT TC
  (23.0 ppm/K) and mismatch (200 seeds, σ 11.5 mV) rows pass; failing: phase margin 35.5° (sf −40 °C 2.7 V
  1 µA), dropout 0.247 V (fs 125 °C), undershoot 378 mV (fs 125 °C), release overshoot 170 mV (ss 125 °C),
  start-up overshoot 241 mV (sf 125 °C) and time; VOUT, Iq (4.70 µA), PSRR (42.0 dB), line and load regulation,
  ground current in dropout and the VIN/IOUT/temperature range rows have passing values but unresolved points
  (non-physical op solutions at fs −40 °C, flagged). The short form (sf −40 °C, fs 125 °C, ll 125 °C beside tt
  27 °C) passes 12 of 18 rows (the same verdicts without `.option rshunt`, which the decks no longer carry:
  the largest move 0.42 mV in VOUT, 0.08° in PM); post-layout (`make ldo-post`, the short form on the R+C
  extraction, each corner in the extraction style spec.yaml pairs it with: sf and fs (hrhc), ll (lrlc), tt
  nominal) 5 of 18 (dropout 0.273 V at fs 125 °C, PM 33.3° at sf −40 °C, undershoot 316 mV; an unresolved op at
  sf −40 °C 5.5 V; on the nominal extraction alone it was 0.267 V and 34.1°). The layout's device-unit
  check (finger splits against the schematic) finds 5 nfet sizes drawn other than the schematic writes them
  (listed in UNMET.yaml, layout view). What was tried and what comes next is in `blocks/ldo/circuit.py` (OPEN).
  The benches simulate the kit's simulation form of the netlist (`mult=` beside `m=`, so an N-unit device
  gets N independent mismatch samples, as in silicon); the LVS netlist is unchanged.
- the charge pump `joltkit_cp2x` (`blocks/cp2x/`, `make cp2x`): schematic with a non-overlap clock of kit hd
  cells, benches over the full corner set, layout DRC 0/0 and LVS clean with the hd cells matched against the
  kit's netlists, R+C extraction. **Not signed off** (its rows are in UNMET.yaml): with the load step moved to
  3 µs so that both averaging windows are settled (each drift-checked), Rout is 3.540 kΩ on the schematic and
  3.594 kΩ post-layout (sf −40 °C 1.71 V, extraction style (hrhc)), against ≤ 3.5 kΩ (before, the 10 µA
  window ended at 1 µs while VOUT still rose, giving 3.26 / 2.94 kΩ); with each corner on the extraction style
  spec.yaml pairs it with, the no-load supply current fails post-layout: 42.2 µA at ff 125 °C 1.89 V on
  (lrhc) against ≤ 40 µA (37.1 µA on the nominal extraction: the parasitic capacitance sets it); and the
  layout's device-unit check finds MA1/MA2 drawn as two 1 µm fingers where the schematic has one 2 µm finger.
  Every other row passes in the full form (99 decks, with CLK duty 45 % and 55 % cases at both extreme points)
  and the post-layout short form (16 decks, with three hot decks at 125 °C: lowest efficiency 75.2 %); see
  [docs/cp2x/README.md](docs/cp2x/README.md) and [docs/cp2x/datasheet.md](docs/cp2x/datasheet.md).
- hand-over views (`make views`): LEF from the layout with KLayout and OpenROAD read-back, Verilog-A models
  compiled with openvaf, fitted to and compared against the transistor level.
  `make views` ends with the datasheets [docs/ldo/datasheet.md](docs/ldo/datasheet.md) (`make ldo-datasheet`
  alone: from build/ldo/*.json, spec rows with min/typ/max, FAIL where failing, the reference paper's Table I
  beside them from `blocks/ldo/paper_table1.yaml`) and [docs/cp2x/datasheet.md](docs/cp2x/datasheet.md).
- a seeded fault campaign (`make faults`, [docs/faults.md](docs/faults.md)): layout and netlist mutants of
  every gallery cell and of both blocks (cp2x, LDO: each drawn once, mutated copies run through the block
  sign-off's DRC and LVS), per-kind catch rates, each uncaught mutant either explained or a new check; property
  tests of every generator's bad input; byte-identical rebuilds.

`make signoff` runs every flow in order, stops at the first step that fails (naming it) and ends with one
table per block (DRC, LVS, device units, rings, area, every spec row in the schematic and post-layout
columns). A block is signed off only when every row of its spec.yaml is measured and passes in both columns,
its layout record carries every check (both DRC engines, LVS, the device-unit check, a guard-ring check), all
its records carry the same netlist digest (a stale record is refused, naming its file) and UNMET.yaml holds no
row of it; `make signoff` exits non-zero until then.

Run times seen on this machine: `make primitives` about 1.5 min with 2 jobs; `bash .ci/run` on a clean clone
of 48ad8f1 pinned to 2 cores (`taskset -c 0,1`, HOME an empty folder; venv install + `make test`: 992 passed,
nothing skipped or xfailed) took 48.8 min wall (pytest 48 min 3 s) on 17 Dec 2026 on an otherwise idle 8-core
machine, within the 60 min budget; its closing table gives each stage (largest: the cp2x short form 7.5 min,
fault campaign of the blocks 4.4 min, cp2x layout 4.1 min, LDO short form 3.8 min, Verilog-A fits 3.6 min,
LDO post-layout DC 3.5 min, LDO layout 3.4 min). An earlier session measured 23.4 min at 262440a (687 passed);
side by side on this machine today, tests/integration/test_cp2x_short.py took 7 min 29 s at f51d750 (before
this change) and 7 min 23 s at 48ad8f1, each pinned to 2 cores: the rise is the machine's speed today and the
new tests, not the one-thread ngspice. Earlier sessions: `make ldo-benches-full`
49 min at 4 jobs and `make ldo-post` 42 min at 3 jobs, both on a shared machine (18 and 13..17 min at 6 jobs when
idle); cp2x `--full` (99 decks) about 16.5 min at 3 jobs. With the post-layout pairs `make ldo-post` extracts
two more styles (81..93 s each on one core) and cp2x three more (about 4 s each).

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
