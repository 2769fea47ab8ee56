# iftrip-amp: the main job and the tests.
#   make          build, simulate, lay out, sign off, extract, re-simulate, write the report
#   make test     the tests (runs the main job first where its outputs are missing)
#   make help     every target with its one-line description
#
# Override: JOBS (parallel ngspice runs, default 2), PY (Python with the
# project's packages; default .venv/bin/python, made from requirements.txt on
# first use).

SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c
.DELETE_ON_ERROR:

VENV    := .venv
PY      ?= $(VENV)/bin/python
JOBS    ?= 2
export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk
export PYTHON_EXE ?= /opt/eda/bin/python3
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

CELL    := iftrip_amp
PINS    := INP,INN,OUTP,OUTN,VDD,VSS
B       := build
NET     := $(B)/netlist/$(CELL).spice
CDL     := $(B)/netlist/$(CELL).cdl
OSDI    := $(B)/models/psp103_lim.osdi
GDS     := $(B)/layout/$(CELL).gds
PEXNET  := $(B)/signoff/pex/magic/$(CELL)_pex.spice
SPEC    := spec/amplifier.yaml
DESIGN  := design/params.yaml design/templates/amp.spice.j2
BENCH   := benches/settings.yaml benches/templates/step.sp.j2 benches/templates/trip.sp.j2 \
           iftrip/bench.py iftrip/measure.py

# the project's Python: made on first use from the pinned requirements
$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@
venv: $(VENV)/.installed ## make the Python venv (.venv) from requirements.txt

.PHONY: all help venv netlist models sim layout drc lvs pex postsim area guardring results report \
        unmet check test mc300 clean

all: report ## main job: netlist, sim, layout, drc, lvs, pex, postsim, area, report

help: ## list the targets
	@grep -E '^[a-z0-9]+:.*## ' $(MAKEFILE_LIST) | sed -E 's/:.*## /\t/' | expand -t 12
	@echo "variables: JOBS=$(JOBS) PY=$(PY) PDK_ROOT=$(PDK_ROOT)"

netlist: $(NET) $(CDL) ## render the transistor netlist (ngspice and CDL forms)
$(NET): $(DESIGN) iftrip/netlist.py | $(VENV)/.installed
	$(PY) -m iftrip.netlist --mode sim --out $@
$(CDL): $(DESIGN) iftrip/netlist.py | $(VENV)/.installed
	$(PY) -m iftrip.netlist --mode cdl --out $@

models: $(OSDI) ## build the voltage-limited PSP 103 model (numerical aid, see iftrip/models.py)
$(OSDI): models/psp103_limit.patch iftrip/models.py | $(VENV)/.installed
	$(PY) -m iftrip.models

sim: $(B)/sim/schematic.json ## short-form step bench on the schematic at the CI corners
$(B)/sim/schematic.json: $(NET) $(OSDI) $(SPEC) $(BENCH) | $(VENV)/.installed
	$(PY) -m iftrip.bench --netlist $(NET) --source schematic --out $@ --jobs $(JOBS)

layout: $(GDS) ## draw the whole block (klayout.db with the kit's PCells)
$(GDS): $(CDL) layout/gen_layout.py
	@mkdir -p $(dir $@)
	$(PYTHON_EXE) layout/gen_layout.py --netlist $(CDL) --cell $(CELL) --out $@

drc: $(B)/signoff/drc.json ## kit DRC, default rules plus antenna (density is chip-level, not run)
$(B)/signoff/drc.json: $(GDS) | $(VENV)/.installed
	@mkdir -p $(dir $@)
	rm -rf $(B)/signoff/drc
	$(PY) -m iftrip.signoff.drc $(GDS) $(B)/signoff/drc > $@.part
	mv $@.part $@

lvs: $(B)/signoff/lvs.json ## kit LVS plus device count and port order
$(B)/signoff/lvs.json: $(GDS) $(CDL) | $(VENV)/.installed
	@mkdir -p $(dir $@)
	rm -rf $(B)/signoff/lvs
	$(PY) -m iftrip.signoff.lvs $(GDS) $(CDL) $(B)/signoff/lvs --pins $(PINS) > $@.part
	mv $@.part $@

guardring: $(B)/signoff/guardring.txt ## layout rule script: closed p+ guard ring on VSS
$(B)/signoff/guardring.txt: $(GDS) layout/check_guard_ring.py
	@mkdir -p $(dir $@)
	$(PYTHON_EXE) layout/check_guard_ring.py $(GDS) --net VSS > $@.part
	mv $@.part $@

pex: $(B)/signoff/pex.json ## Magic extraction (parasitic C) loaded by ngspice
$(B)/signoff/pex.json: $(GDS) $(CDL) | $(VENV)/.installed
	@mkdir -p $(dir $@)
	rm -rf $(B)/signoff/pex
	$(PY) -m iftrip.signoff.pex $(GDS) $(B)/signoff/pex --cdl $(CDL) --pins $(PINS) --v VDD=0.5 > $@.part
	mv $@.part $@

postsim: $(B)/sim/extracted.json ## the same step bench on the extracted netlist, same corners
$(B)/sim/extracted.json: $(B)/signoff/pex.json $(B)/signoff/lvs.json $(OSDI) $(SPEC) $(BENCH) | $(VENV)/.installed
	$(PY) -m iftrip.bench --netlist $(PEXNET) --source extracted --out $@ --jobs $(JOBS)

area: $(B)/signoff/area.json ## extracted layout area against the specification
$(B)/signoff/area.json: $(GDS) $(SPEC) | $(VENV)/.installed
	@mkdir -p $(dir $@)
	$(PY) -m iftrip.signoff.area $(GDS) --limit-mm2 $$($(PY) -c "from iftrip.spec import load_spec; print(load_spec('$(SPEC)').row('area').limit)") > $@.part
	mv $@.part $@

results: $(B)/results.json ## collect the figures into one results file
$(B)/results.json: $(B)/sim/schematic.json $(B)/sim/extracted.json $(B)/signoff/area.json \
                   $(B)/signoff/drc.json $(B)/signoff/lvs.json $(B)/signoff/pex.json \
                   $(B)/signoff/guardring.txt iftrip/results.py | $(VENV)/.installed
	$(PY) -m iftrip.results --out $@

report: $(B)/report.md ## write the report (figures, sources, corners, commands, sign-off, not run)
$(B)/report.md: $(B)/results.json iftrip/report.py | $(VENV)/.installed
	$(PY) -m iftrip.report --results $(B)/results.json --out $@
	@echo "report: $@"

check: $(B)/results.json | $(VENV)/.installed ## fail if a binding row in the results misses its limit
	$(PY) -m iftrip.unmet --spec $(SPEC) --results $(B)/results.json --check

unmet: | $(VENV)/.installed ## print the unmet list
	$(PY) -m iftrip.unmet --spec $(SPEC) --results $(B)/results.json

test: all ## the tests: pytest, then the row check on the main job's results
	$(PY) -m pytest -q -ra tests
	$(PY) -m iftrip.unmet --spec $(SPEC) --results $(B)/results.json --check

mc300: ## the 300-run Monte Carlo (not built yet: fails)
	@echo "mc300: the 300-run Monte Carlo is not built yet (it needs trim and auto-zero); see make unmet" >&2
	@exit 1

clean: ## remove build/
	rm -rf $(B)
