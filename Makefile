# iftrip-amp: the main job and the tests.
#   make          build, simulate, lay out, sign off, extract, re-simulate, write the report
#   make test     the tests (runs the main job first where its outputs are missing)
#   make help     every target with its one-line description
#
# Override: JOBS (parallel ngspice runs, default 2), PY (Python with the
# project's packages; default .venv/bin/python, made from requirements.txt on
# first use), SPEC (the specification file; every step that reads limits,
# corners, supply, load or pins reads this one path), PDK_ROOT and PYTHON_EXE
# (defaults below, printed when used).

SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c
.DELETE_ON_ERROR:

# Machine defaults of the kit folder and of the Python that has the klayout
# module (the kit's run_drc.py and run_lvs.py need it). .ci/run and the tests
# read them from here (`make -s print-env`); where a default is used, it is said.
ifeq ($(origin PDK_ROOT),undefined)
PDK_ROOT := /opt/pdk
$(info make: PDK_ROOT is not set; using the default PDK_ROOT=$(PDK_ROOT))
endif
ifeq ($(origin PYTHON_EXE),undefined)
PYTHON_EXE := /opt/eda/bin/python3
$(info make: PYTHON_EXE is not set; using the default PYTHON_EXE=$(PYTHON_EXE))
endif
export PDK_ROOT PYTHON_EXE
export PDK := ihp-sg13g2
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

VENV    := .venv
PY      ?= $(VENV)/bin/python
JOBS    ?= 2
SPEC    ?= spec/amplifier.yaml
# the venv is a prerequisite only where PY is the venv's own Python
VENV_DEP := $(if $(filter $(VENV)/bin/python,$(PY)),$(VENV)/.installed)

# the first target is make's goal: `make` runs the main job
all: report ## main job: netlist, sim, layout, drc, lvs, pex, postsim, area, lowfreq, acnet, drift, report

CELL    := iftrip_amp
B       := build
NET     := $(B)/netlist/$(CELL).spice
CDL     := $(B)/netlist/$(CELL).cdl
OSDI    := $(B)/models/psp103_lim.osdi
GDS     := $(B)/layout/$(CELL).gds
PEXNET  := $(B)/signoff/pex/magic/$(CELL)_pex.spice
# The code of each step is a prerequisite of what the step makes: the module run with
# `python -m` and every module of the project it imports, at any depth (iftrip.provenance.code_files
# reads the imports; tests/test_code_prereqs.py checks these lists against it and runs make's -W
# on them, tests/test_results.py checks them against iftrip/results.py's staleness table), so a
# result goes out of date when the code that made or judged it changes.
PKG_PY     := iftrip/__init__.py
SPEC_PY    := iftrip/spec.py $(PKG_PY)
NETLIST_PY := iftrip/netlist.py iftrip/kit.py $(SPEC_PY)
MODELS_PY  := iftrip/models.py iftrip/kit.py $(PKG_PY)
BENCH_PY   := iftrip/bench.py iftrip/measure.py iftrip/runfiles.py iftrip/prchain.py iftrip/provenance.py \
              $(MODELS_PY) $(NETLIST_PY)
SIGNOFF_PY := iftrip/signoff/__init__.py iftrip/signoff/_common.py $(PKG_PY)
DRC_PY     := iftrip/signoff/drc.py $(SIGNOFF_PY)
LVS_PY     := iftrip/signoff/lvs.py iftrip/signoff/netlist.py iftrip/signoff/drc.py $(SIGNOFF_PY)
PEX_PY     := iftrip/signoff/pex.py iftrip/signoff/netlist.py iftrip/signoff/drc.py $(SIGNOFF_PY)
AREA_PY    := iftrip/signoff/area.py $(SIGNOFF_PY)
RESULTS_PY := iftrip/results.py iftrip/provenance.py $(NETLIST_PY)
REPORT_PY  := iftrip/report.py iftrip/unmet.py iftrip/provenance.py $(SPEC_PY)
DESIGN  := design/params.yaml design/templates/amp.spice.j2
BENCH   := benches/settings.yaml benches/templates/step.sp.j2 benches/templates/trip.sp.j2 $(BENCH_PY)
LOWFREQ := benches/lowfreq.yaml benches/templates/lowfreq_dc.sp.j2 benches/templates/lowfreq_prdev.sp.j2 \
           benches/templates/lowfreq_op.sp.j2 benches/templates/lowfreq_devop.sp.j2 iftrip/lowfreq.py $(BENCH_PY)
ACNET   := benches/acnet.yaml benches/templates/acnet.sp.j2 iftrip/acnet.py $(BENCH_PY)
DRIFT   := benches/drift.yaml iftrip/drift.py $(BENCH_PY)
# values of the specification, read from $(SPEC) when a recipe runs
SPECGET  = $(PY) -m iftrip.spec $(SPEC)

.PHONY: all help venv netlist models sim layout drc lvs pex postsim area guardring results report \
        unmet check test mc300 clean print-env lowfreq acnet drift drift-full lowfreq-long cases

# a rule's description follows '## ' on its rule line; continuation lines are joined first, so a
# description after a rule's long prerequisite list is read too
help: ## list the targets
	@awk '/\\$$/ { sub(/\\$$/, ""); buf = buf $$0; next } { print buf $$0; buf = "" }' $(MAKEFILE_LIST) \
	    | grep -E '^[a-z0-9-]+:.*## ' | sed -E 's/:.*## /\t/' | expand -t 12
	@echo "variables: JOBS=$(JOBS) PY=$(PY) SPEC=$(SPEC) PDK_ROOT=$(PDK_ROOT) PYTHON_EXE=$(PYTHON_EXE)"

print-env: ## print PDK_ROOT and PYTHON_EXE as this Makefile resolves them
	@echo "PDK_ROOT=$(PDK_ROOT)"
	@echo "PYTHON_EXE=$(PYTHON_EXE)"

# the project's Python: made on first use from the pinned requirements
$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@
venv: $(VENV)/.installed ## make the Python venv (.venv) from requirements.txt

# Every step removes its own earlier result before it runs, so that a failed
# run leaves no earlier pass behind (the .part file keeps the failed output).

netlist: $(NET) $(CDL) ## render the transistor netlist (ngspice and CDL forms)
$(NET): $(DESIGN) $(SPEC) $(NETLIST_PY) | $(VENV_DEP)
	rm -f $@
	$(PY) -m iftrip.netlist --spec $(SPEC) --mode sim --out $@
$(CDL): $(DESIGN) $(SPEC) $(NETLIST_PY) | $(VENV_DEP)
	rm -f $@
	$(PY) -m iftrip.netlist --spec $(SPEC) --mode cdl --out $@

models: $(OSDI) ## build the voltage-limited PSP 103 model (numerical aid, see iftrip/models.py)
$(OSDI): models/psp103_limit.patch $(MODELS_PY) | $(VENV_DEP)
	rm -f $@
	$(PY) -m iftrip.models

sim: $(B)/sim/schematic.json ## short-form step bench on the schematic at the CI corners
$(B)/sim/schematic.json: $(NET) $(OSDI) $(SPEC) $(BENCH) $(B)/sim/drift_schematic.json | $(VENV_DEP)
	$(PY) -m iftrip.bench --spec $(SPEC) --netlist $(NET) --source schematic --out $@ --jobs $(JOBS) \
	    --slow-state $(B)/sim/drift_schematic.json

layout: $(GDS) ## draw the whole block (klayout.db with the kit's PCells)
# no antenna diode on the OTA inputs: their DC level is set by femtoamperes, which a diode's
# picoamperes would swamp, and neither LVS nor the extraction sees it (the generator fails instead)
NO_JUNCTION_NETS := XP,XN
$(GDS): $(CDL) layout/gen_layout.py
	@mkdir -p $(dir $@)
	rm -f $@
	$(PYTHON_EXE) layout/gen_layout.py --netlist $(CDL) --cell $(CELL) --out $@ --no-junction-nets $(NO_JUNCTION_NETS)

drc: $(B)/signoff/drc.json ## kit DRC: main, antenna and maximal rule tables (density is chip-level, not run)
$(B)/signoff/drc.json: $(GDS) $(DRC_PY) | $(VENV_DEP)
	@mkdir -p $(dir $@)
	rm -rf $@ $@.part $(B)/signoff/drc
	$(PY) -m iftrip.signoff.drc $(GDS) $(B)/signoff/drc > $@.part
	mv $@.part $@

lvs: $(B)/signoff/lvs.json ## kit LVS plus device count and port order
$(B)/signoff/lvs.json: $(GDS) $(CDL) $(SPEC) $(LVS_PY) $(SPEC_PY) | $(VENV_DEP)
	@mkdir -p $(dir $@)
	rm -rf $@ $@.part $(B)/signoff/lvs
	pins=$$($(SPECGET) pins); \
	$(PY) -m iftrip.signoff.lvs $(GDS) $(CDL) $(B)/signoff/lvs --pins $$pins > $@.part
	mv $@.part $@

guardring: $(B)/signoff/guardring.txt ## layout rule script: closed p+ guard ring on VSS
$(B)/signoff/guardring.txt: $(GDS) layout/check_guard_ring.py
	@mkdir -p $(dir $@)
	rm -f $@ $@.part
	$(PYTHON_EXE) layout/check_guard_ring.py $(GDS) --net VSS > $@.part
	mv $@.part $@

pex: $(B)/signoff/pex.json ## Magic extraction (parasitic C) loaded by ngspice
$(B)/signoff/pex.json: $(GDS) $(CDL) $(SPEC) $(PEX_PY) $(SPEC_PY) | $(VENV_DEP)
	@mkdir -p $(dir $@)
	rm -rf $@ $@.part $(B)/signoff/pex
	pins=$$($(SPECGET) pins); vdd=$$($(SPECGET) supply_v); \
	$(PY) -m iftrip.signoff.pex $(GDS) $(B)/signoff/pex --cdl $(CDL) --pins $$pins --v VDD=$$vdd > $@.part
	mv $@.part $@

postsim: $(B)/sim/extracted.json ## the same step bench on the extracted netlist, same corners
$(B)/sim/extracted.json: $(B)/signoff/pex.json $(B)/signoff/lvs.json $(OSDI) $(SPEC) $(BENCH) \
                         $(B)/sim/drift_extracted.json | $(VENV_DEP)
	$(PY) -m iftrip.bench --spec $(SPEC) --netlist $(PEXNET) --source extracted --out $@ --jobs $(JOBS) \
	    --slow-state $(B)/sim/drift_extracted.json

lowfreq: $(B)/lowfreq/lowfreq.json ## low-frequency analysis of the OTA inputs at every MOS corner, 0/27/70 C (DC and AC runs)
$(B)/lowfreq/lowfreq.json: $(NET) $(OSDI) $(GDS) $(SPEC) $(LOWFREQ) $(BENCH) | $(VENV_DEP)
	$(PY) -m iftrip.lowfreq --spec $(SPEC) --netlist $(NET) --layout-json $(GDS).json --out $@ --jobs $(JOBS)

acnet: $(B)/lowfreq/acnet.json ## AC bench of the feedback network alone (ideal amplifier), against the analysis
$(B)/lowfreq/acnet.json: $(B)/lowfreq/lowfreq.json $(SPEC) $(ACNET) | $(VENV_DEP)
	$(PY) -m iftrip.acnet --spec $(SPEC) --lowfreq $(B)/lowfreq/lowfreq.json --out $@ --jobs $(JOBS)

drift: $(B)/sim/drift_schematic.json $(B)/sim/drift_extracted.json ## drift bench (short form) at the CI corners, schematic and extracted
$(B)/sim/drift_schematic.json: $(NET) $(OSDI) $(SPEC) $(B)/lowfreq/lowfreq.json $(BENCH) $(DRIFT) | $(VENV_DEP)
	$(PY) -m iftrip.drift --spec $(SPEC) --netlist $(NET) --source schematic --out $@ --form short \
	    --lowfreq $(B)/lowfreq/lowfreq.json --jobs $(JOBS)
$(B)/sim/drift_extracted.json: $(B)/signoff/pex.json $(B)/signoff/lvs.json $(OSDI) $(SPEC) $(B)/lowfreq/lowfreq.json \
                               $(BENCH) $(DRIFT) | $(VENV_DEP)
	$(PY) -m iftrip.drift --spec $(SPEC) --netlist $(PEXNET) --source extracted --out $@ --form short \
	    --lowfreq $(B)/lowfreq/lowfreq.json --jobs $(JOBS)

# review time, not in CI (its runs' wall times are in reports/slow_state.md, which it writes): the
# full form (200 periods, the default-gmin run, the short form against the full), the search
# for the slow steady state and the step bench from it; writes the committed summary
# reports/slow_state.md, which the main job's report quotes with its commit and date
drift-full: $(B)/lowfreq/lowfreq.json $(B)/signoff/pex.json $(B)/signoff/lvs.json $(OSDI) \
            $(B)/sim/schematic.json $(B)/sim/extracted.json | $(VENV_DEP) ## drift bench, full form, slow steady state and the step from it (review time, not in CI)
	$(PY) -m iftrip.drift --spec $(SPEC) --netlist $(NET) --source schematic --out $(B)/sim/drift_schematic_full.json \
	    --form full --slow-step --lowfreq $(B)/lowfreq/lowfreq.json --jobs $(JOBS)
	$(PY) -m iftrip.drift --spec $(SPEC) --netlist $(PEXNET) --source extracted --out $(B)/sim/drift_extracted_full.json \
	    --form full --slow-step --lowfreq $(B)/lowfreq/lowfreq.json --jobs $(JOBS)
	$(PY) -m iftrip.report --spec $(SPEC) --slow-state $(B)/sim/drift_schematic_full.json $(B)/sim/drift_extracted_full.json \
	    --sim $(B)/sim/schematic.json $(B)/sim/extracted.json --out reports/slow_state.md

# review time, not in CI: a 5 Hz sine at the THD row's output level at the CI corner with the longest
# oscillation period, from the slow steady state (A), a moved start (B) and tighter settings (C); three
# ngspice runs at a time; prints each run's projected wall time before it starts (benches/longsine.yaml);
# writes build/sim/longsine.json and the committed summary reports/longsine.md
lowfreq-long: $(NET) $(OSDI) $(B)/lowfreq/lowfreq.json $(B)/sim/schematic.json $(B)/sim/drift_schematic.json | $(VENV_DEP) ## 5 Hz sine at the THD row's level from the slow steady state: gain, THD, settings and start errors (review time, not in CI)
	$(PY) -m iftrip.longsine --spec $(SPEC) --netlist $(NET) --lowfreq $(B)/lowfreq/lowfreq.json \
	    --sim $(B)/sim/schematic.json --slow-state $(B)/sim/drift_schematic.json \
	    --out $(B)/sim/longsine.json --report reports/longsine.md

area: $(B)/signoff/area.json ## layout area (bounding box of every drawn shape) against the specification
$(B)/signoff/area.json: $(GDS) $(SPEC) $(AREA_PY) $(SPEC_PY) | $(VENV_DEP)
	@mkdir -p $(dir $@)
	rm -f $@ $@.part
	limit=$$($(SPECGET) area_limit_mm2); \
	$(PY) -m iftrip.signoff.area $(GDS) --limit-mm2 $$limit > $@.part
	mv $@.part $@

results: $(B)/results.json ## collect the figures into one results file
$(B)/results.json: $(B)/sim/schematic.json $(B)/sim/extracted.json $(B)/signoff/area.json \
                   $(B)/signoff/drc.json $(B)/signoff/lvs.json $(B)/signoff/pex.json \
                   $(B)/signoff/guardring.txt $(B)/lowfreq/lowfreq.json $(B)/lowfreq/acnet.json \
                   $(B)/sim/drift_schematic.json $(B)/sim/drift_extracted.json $(SPEC) $(RESULTS_PY) | $(VENV_DEP)
	rm -f $@
	$(PY) -m iftrip.results --spec $(SPEC) --build $(B) --out $@

report: $(B)/report.md ## write the report (figures, sources, corners, commands, sign-off, not run)
$(B)/report.md: $(B)/results.json $(SPEC) $(REPORT_PY) | $(VENV_DEP)
	rm -f $@
	$(PY) -m iftrip.report --spec $(SPEC) --results $(B)/results.json --out $@
	@echo "report: $@"

check: $(B)/results.json | $(VENV_DEP) ## fail if a binding row in the results misses its limit
	$(PY) -m iftrip.unmet --spec $(SPEC) --results $(B)/results.json --check

unmet: | $(VENV_DEP) ## print the unmet list
	$(PY) -m iftrip.unmet --spec $(SPEC) --results $(B)/results.json

test: all ## the tests: pytest, the handed-over cases, then the row check on the main job's results
	$(PY) -m pytest -q -ra --durations=25 tests
	$(MAKE) --no-print-directory cases
	$(PY) -m iftrip.unmet --spec $(SPEC) --results $(B)/results.json --check

# Cases handed over in the shared folder beside the repository
# (IFTRIP_SHARED overrides it). Each run.sh is run from the project's root after the main
# job and exits 0 only when its expectation holds; a missing case fails. The list is fixed.
SHARED  ?= $(if $(IFTRIP_SHARED),$(IFTRIP_SHARED),../shared)
CASES   := c-drc-empty c-lowfreq-undecided c-antenna-diode-inputs c-signoff-fresh c-pex-known-cap
cases: all ## run the handed-over cases of ../shared/cases (the list CASES); fails if one is missing or fails
	@fail=0; for c in $(CASES); do \
	    f=$(SHARED)/cases/$$c/run.sh; \
	    if [ ! -f "$$f" ]; then echo "cases: $$c: FAIL: $$f is missing"; fail=1; continue; fi; \
	    echo "cases: start $$c"; t0=$$(date +%s); \
	    if PYTHON=$(PY) bash "$$f"; then echo "cases: end $$c: pass after $$(( $$(date +%s) - t0 )) s"; \
	    else echo "cases: end $$c: FAIL after $$(( $$(date +%s) - t0 )) s"; fail=1; fi; \
	done; exit $$fail

mc300: ## the 300-run Monte Carlo (not built yet: fails)
	@echo "mc300: the 300-run Monte Carlo is not built yet (it needs trim and auto-zero); see make unmet" >&2
	@exit 1

clean: ## remove build/
	rm -rf $(B)
