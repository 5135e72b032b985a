# joltkit — SKY130 analog layout primitives and blocks.  `make help` lists the targets.
# The first target that needs Python creates .venv and installs joltkit into it (packages from PyPI).
SHELL := /bin/bash
PYTHON ?= $(shell command -v python3.11 || command -v python3)
VENV   := .venv
PY     := $(VENV)/bin/python
STAMP  := $(VENV)/.joltkit-installed
JOBS   ?= 2
# pytest-xdist workers of `make test`: one per core this process may run on (nproc: 2 under `taskset -c 0,1`)
TEST_WORKERS ?= $(shell nproc)
# the fault campaign's seed (make faults SEED=N): its mutants are a random draw from it, a score and not a gate
SEED   ?= 1
# the open_pdks root that holds sky130A; every target sees /opt/pdk when it is unset
export PDK_ROOT ?= /opt/pdk

.PHONY: help setup check-tools unmet primitives docs ldo-hand ldo-spec ldo ldo-benches ldo-benches-full ldo-page ldo-recipe ldo-poles ldo-variants ldo-post ldo-check ldo-layout ldo-datasheet cp2x views publish faults fault-list signoff release test test-fast clean

# Files the targets read from build/. A target that needs one builds it when it is missing (a file present
# is used as it is: the step's own target, `make signoff` or `make clean` redoes it).
LDO          := build/ldo
CP           := build/cp2x
LDO_NET      := $(LDO)/joltkit_ldo.spice
LDO_LAYOUT   := $(LDO)/joltkit_ldo.gds $(LDO)/joltkit_ldo_pex.spice $(LDO)/layout/signoff.json
LDO_MEASURED := $(LDO)/measured.json
LDO_FULL     := $(LDO)/measured_full.json
LDO_POST     := $(LDO)/spec_post.json
CP_BUILT     := $(CP)/joltkit_cp2x.gds $(CP)/layout.json $(CP)/post/bench_short.json $(CP)/spec.json
CP_FULL      := $(CP)/bench_full.json

help:  ## list the targets
	@grep -E '^[a-z0-9-]+:.*## ' $(MAKEFILE_LIST) | sed -E 's/:.*## /\t/' | expand -t 16

$(STAMP): pyproject.toml
	@$(PYTHON) -c 'import sys; sys.exit(0 if sys.version_info >= (3, 11) else "joltkit needs Python >= 3.11, found " + sys.version.split()[0])'
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q --upgrade pip
	$(VENV)/bin/pip install -q -e '.[test]'
	@touch $@

setup: $(STAMP)  ## create .venv and install joltkit with its Python packages (from PyPI)

check-tools: $(STAMP)  ## check magic, netgen, klayout, ngspice, xschem, openvaf, openroad, setarch and $PDK_ROOT/sky130A
	@$(PY) -m joltkit.tools

unmet: $(STAMP)  ## print UNMET.yaml, the one list of specification figures not yet met, as a table
	@$(PY) -m joltkit.spec.unmet

primitives: check-tools  ## draw and check every gallery primitive -> build/primitives/summary.json
	$(PY) -m joltkit.gallery --jobs $(JOBS)

docs: primitives  ## regenerate docs/primitives.md and its PNGs from the built gallery
	$(PY) -m joltkit.docs

ldo-hand: check-tools  ## LDO hand analysis from kit-model runs -> docs/ldo/hand_analysis.md
	$(PY) -m blocks.ldo.hand --jobs $(JOBS)

ldo-spec: $(STAMP)  ## print the LDO specification table (blocks/ldo/spec.yaml), checked against the report
	$(PY) -m joltkit.spec.table blocks/ldo/spec.yaml --report docs/ldo/hand_analysis.md

ldo: check-tools  ## LDO schematic (blocks/ldo/joltkit_ldo.sch) and its LVS netlist -> build/ldo/joltkit_ldo.spice
	$(PY) -m blocks.ldo.circuit

ldo-benches: ldo  ## LDO benches, short form (tt and two extreme corners) -> build/ldo/measured.json
	$(PY) -m blocks.ldo.benches --jobs $(JOBS)

ldo-benches-full: ldo  ## LDO benches, full corner set and 200-seed Monte Carlo (hours on 2 cores) -> build/ldo/measured_full.json
	$(PY) -m blocks.ldo.benches --full --jobs $(JOBS) --out $(LDO_FULL)

ldo-page: $(LDO_MEASURED) $(LDO_FULL)  ## docs/ldo/README.md and its plots from the short and full bench runs (runs a missing one: the full form takes hours)
	$(PY) -m blocks.ldo.page --measured $(LDO_MEASURED) --full $(LDO_FULL)

ldo-recipe: ldo  ## the LDO page's operating-point recipe run as written at 126 points (an hour on 2 cores) -> docs/ldo/recipe.md
	$(PY) -m blocks.ldo.recipe --points all --jobs $(JOBS) --out-md docs/ldo/recipe.md --out-json docs/ldo/records/recipe.json

ldo-poles: ldo  ## hand analysis of the LDO's poles as built, beside the loop bench (tt 27 °C, 2.7/5.5 V, 4 loads) -> docs/ldo/poles.md
	$(PY) -m blocks.ldo.poles --jobs $(JOBS) --vin 2.7 5.5 --bench --out docs/ldo/poles.md

ldo-variants: ldo  ## the LDO variants the page quotes, and the dropout bench's ramp-time study -> build/ldo/variants/
	$(PY) -m blocks.ldo.variants --jobs $(JOBS)
	$(PY) -m blocks.ldo.variants --ramps --jobs $(JOBS)

ldo-post: $(LDO_LAYOUT)  ## LDO short benches on the PEX netlist beside the schematic -> build/ldo/spec_post.json (lays out first if no PEX netlist)
	$(PY) -m blocks.ldo.postlayout --jobs $(JOBS)

ldo-check: $(LDO_MEASURED) $(LDO_LAYOUT)  ## hold the LDO measurements against the spec and UNMET.yaml -> build/ldo/spec.json
	$(PY) -m blocks.ldo.check

ldo-layout: ldo  ## LDO layout: GDS, DRC (KLayout, Magic), LVS, R+C PEX -> build/ldo/joltkit_ldo.gds, joltkit_ldo_pex.spice
	$(PY) -m blocks.ldo.layout

ldo-datasheet: $(LDO_MEASURED) $(LDO_LAYOUT) $(LDO_POST)  ## build/ldo/datasheet.md from build/ldo/*.json (runs only the missing steps; also part of views and signoff)
	$(PY) -m blocks.ldo.datasheet

cp2x: check-tools  ## charge pump: netlist, layout + DRC/LVS/PEX, short benches on schematic and PEX -> build/cp2x/
	$(PY) -m blocks.cp2x --jobs $(JOBS)

views: check-tools $(LDO_LAYOUT) $(LDO_MEASURED) $(LDO_POST) $(CP_FULL) $(CP_BUILT)  ## hand-over views in build/: LEF (KLayout/OpenROAD read-back), Verilog-A models fitted to and checked against transistor level, datasheets build/<block>/datasheet.md (runs the missing block steps first; writes no tracked file)
	$(PY) -m joltkit.views --jobs $(JOBS)

publish: $(STAMP)  ## copy a finished run's records (after signoff and views) into docs/<block>/records and write docs/<block>/datasheet.md from them; then commit them
	$(PY) -m blocks.publish

faults: check-tools  ## fault campaign, a score and not a gate (CI runs the fixed fault list): 240 mutants over the gallery, 72 over cp2x and the LDO drawn from SEED (default 1); ends with the score line naming the seed -> build/faults/summary.json, docs/faults.md
	$(PY) -m joltkit.verify.campaign --seed $(SEED) --count 240 --block-count 72 --spec --jobs $(JOBS) --docs

fault-list: check-tools  ## the fixed fault list CI runs (tests/faults/list.yaml): each planted fault patched into a copy of its design, caught by the check named for it, for its reason
	$(PY) -m pytest -q tests/integration/test_fault_list.py

# Every step of every block runs (blocks/signoff.py STEPS); a verdict never stops the run, a step that could not
# run skips its block's later steps. Ends with the steps', the blocks' and UNMET.yaml's tables; exit 1 when a
# block is not signed off, a step could not run or a result disagrees with UNMET.yaml.
signoff: check-tools  ## every step of every block: primitives; each block's schematic, layout (DRC/LVS/PEX), benches, post-layout, datasheet (build/) -> the tables; exit 1 unless all signed off
	$(PY) -m blocks.signoff --run --jobs $(JOBS)

release: $(STAMP)  ## hand-over bundles build/release/<block>/ (gds, lef, netlists, xschem, verilog, docs); refused while UNMET.yaml holds a row, checked before anything is built
	@$(PY) -m joltkit.spec.unmet --require-empty
	@$(MAKE) --no-print-directory signoff
	@$(MAKE) --no-print-directory views
	$(PY) -m joltkit.release

# the block steps that write the files above, run when a target needs a file that is missing
$(LDO_NET): | check-tools
	$(PY) -m blocks.ldo.circuit

$(LDO_LAYOUT) &: | $(LDO_NET)
	$(PY) -m blocks.ldo.layout

$(LDO_MEASURED): | $(LDO_NET)
	$(PY) -m blocks.ldo.benches --jobs $(JOBS)

$(LDO_FULL): | $(LDO_NET)
	$(PY) -m blocks.ldo.benches --full --jobs $(JOBS) --out $(LDO_FULL)

$(LDO_POST): | $(LDO_LAYOUT)
	$(PY) -m blocks.ldo.postlayout --jobs $(JOBS)

$(CP_BUILT) &: | check-tools
	$(PY) -m blocks.cp2x --jobs $(JOBS)

# the full corner form (about 95 decks) for the datasheet; it also writes everything `make cp2x` writes
$(CP_FULL): | check-tools
	$(PY) -m blocks.cp2x --full --jobs $(JOBS)

test: check-tools  ## the test suite that CI runs (unit and tool tests, one worker per core); any skipped or xfailed test fails it
	$(PY) -m pytest -q -n $(TEST_WORKERS) --dist loadgroup

test-fast: $(STAMP)  ## unit tests only (no EDA tools run)
	$(PY) -m pytest -q -m "not tools"

clean:  ## remove build/ (all generated output)
	rm -rf build
