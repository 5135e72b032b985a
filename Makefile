# joltkit — SKY130 analog layout primitives and blocks.  `make help` lists the targets.
# The first target that needs Python creates .venv and installs joltkit into it (packages from PyPI).
SHELL := /bin/bash
PYTHON ?= $(shell command -v python3.11 || command -v python3)
VENV   := .venv
PY     := $(VENV)/bin/python
STAMP  := $(VENV)/.joltkit-installed
JOBS   ?= 2

.PHONY: help setup check-tools primitives docs ldo-hand ldo-spec ldo ldo-benches ldo-benches-full ldo-page ldo-post ldo-check ldo-layout ldo-datasheet cp2x views faults signoff test test-fast clean

help:  ## list the targets
	@grep -E '^[a-z-]+:.*## ' $(MAKEFILE_LIST) | sed -E 's/:.*## /\t/' | expand -t 16

$(STAMP): pyproject.toml
	@$(PYTHON) -c 'import sys; sys.exit(0 if sys.version_info >= (3, 11) else "joltkit needs Python >= 3.11, found " + sys.version.split()[0])'
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q --upgrade pip
	$(VENV)/bin/pip install -q -e '.[test]'
	@touch $@

setup: $(STAMP)  ## create .venv and install joltkit with its Python packages (from PyPI)

check-tools: $(STAMP)  ## check magic, netgen, klayout, ngspice, xschem and $PDK_ROOT/sky130A
	@$(PY) -m joltkit.tools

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
	$(PY) -m blocks.ldo.benches --full --jobs $(JOBS) --out build/ldo/measured_full.json

ldo-page: $(STAMP)  ## docs/ldo/README.md and its plots from the LDO bench runs
	$(PY) -m blocks.ldo.page --measured build/ldo/measured.json --full build/ldo/measured_full.json

ldo-post: $(STAMP)  ## LDO short benches on the PEX netlist beside the schematic -> build/ldo/spec_post.json
	$(PY) -m blocks.ldo.postlayout --jobs $(JOBS)

ldo-check: $(STAMP)  ## hold the LDO measurements against the spec -> build/ldo/spec.json (fails on any row)
	$(PY) -m blocks.ldo.check

ldo-layout: ldo  ## LDO layout: GDS, DRC (KLayout, Magic), LVS, R+C PEX -> build/ldo/joltkit_ldo.gds, joltkit_ldo_pex.spice
	$(PY) -m blocks.ldo.layout

ldo-datasheet: $(STAMP)  ## docs/ldo/datasheet.md from build/ldo/*.json (no simulation; also part of views and signoff)
	$(PY) -m blocks.ldo.datasheet

cp2x: check-tools  ## charge pump: netlist, layout + DRC/LVS/PEX, short benches on schematic and PEX -> build/cp2x/
	$(PY) -m blocks.cp2x --jobs $(JOBS)

views: check-tools  ## hand-over views: LEF (KLayout/OpenROAD read-back), Verilog-A models fitted to and checked against transistor level, datasheets docs/<block>/datasheet.md
	$(PY) -m joltkit.views --jobs $(JOBS)

faults: check-tools  ## seeded fault campaign (240 mutants over the gallery, 72 over cp2x and the LDO) -> build/faults/summary.json, docs/faults.md
	$(PY) -m joltkit.verify.campaign --seed 1 --count 240 --block-count 72 --spec --jobs $(JOBS) --docs

signoff: check-tools  ## everything: primitives, LDO and charge pump (layout, DRC/LVS/PEX, benches, spec) -> one table
	@st=0; \
	$(PY) -m joltkit.signoff --jobs $(JOBS) || st=1; \
	$(PY) -m blocks.ldo.circuit || st=1; \
	$(PY) -m blocks.ldo.layout || st=1; \
	$(PY) -m blocks.ldo.benches --jobs $(JOBS) || st=1; \
	$(PY) -m blocks.ldo.check || st=1; \
	$(PY) -m blocks.ldo.postlayout --jobs $(JOBS) || st=1; \
	$(PY) -m blocks.ldo.datasheet || st=1; \
	$(PY) -m blocks.cp2x --jobs $(JOBS) || st=1; \
	$(PY) -m blocks.signoff || st=1; \
	exit $$st

test: check-tools  ## the test suite that CI runs (unit and tool tests)
	$(PY) -m pytest -q

test-fast: $(STAMP)  ## unit tests only (no EDA tools run)
	$(PY) -m pytest -q -m "not tools"

clean:  ## remove build/ (all generated output)
	rm -rf build
