# BEICOR: benches, tests and sign-off

VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PDK_ROOT ?= /opt/pdk
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: setup reference test pytest signoff resistors terms decoder layout layout-picture extract own-rules clean \
	model-runs model-codes model-temperature model-supply datasheet-runs datasheet-plots

setup: $(VENV)/done

$(VENV)/done: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

# whole reference at typical: vref in both ranges and the supply current
reference: setup extract
	signoff sim signoff/beicor.toml function --corner tt_27C_1v20

pytest: setup
	$(PYTHON) -m pytest -q tests

# pytest, then every configuration; OPEN passes, FAIL and ERROR do not
signoff: setup extract
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# our own rule decks (rules/) on the drawn core: LU.b and the spacing beside wide lines
own-rules: setup layout
	$(PYTHON) -m beicor.layout_rules build/layout/core.gds core

test: pytest own-rules signoff

resistors: setup
	$(PYTHON) spice/resistors.py

# outside CI: leakage into the core nodes at the three corners, one operating point each
# (several minutes a corner), and each block's shortest benches at the crossings
leakage: setup
	for corner in tt_27C_1v20 ss_m20C_1v14 ff_100C_1v32; do \
	  signoff sim benches/outside_ci.toml leakage --corner $$corner --out build/leakage/$$corner; done

crossings: setup
	signoff sim benches/outside_ci.toml function startup leakage --out build/crossings \
	  --corner ss_100C_1v14,ff_m20C_1v14,ff_100C_1v14,tt_27C_1v20_passives_wcs,tt_27C_1v20_passives_bcs

# outside CI: the terms of the output's temperature curve at one code and corner, for example
# make terms CODE=17 CORNER=tt_27C_1v20
CODE ?= 16
CORNER ?= tt_27C_1v20
terms: setup
	BEICOR_TERMS_CODE=$(CODE) signoff sim benches/outside_ci.toml terms --corner $(CORNER) --samples 0 \
	  --out build/terms/$(CORNER)_$(CODE)

# outside CI: records from the Verilog-A model at each corner, with the parameters that the model
# bench extracts there (build/model/runs/CORNER, run once by the first record that needs it or again
# by make model-runs). Each writes build/model/NAME.csv and its summary into doc/model.rst.
MODEL_CORNERS := tt_27C_1v20 ss_m20C_1v14 ff_100C_1v32
MODEL_RECORDS := $(PYTHON) benches/model_records.py

model-runs: setup extract
	$(MODEL_RECORDS) run $(MODEL_CORNERS)

model-codes model-temperature model-supply: setup build/extracted/core_sim.spice
	$(MODEL_RECORDS) $(@:model-%=%) $(MODEL_CORNERS)

build/extracted/core_sim.spice:
	$(MAKE) extract

decoder:
	python3 spice/decoder.py

# drawn core: build/layout/core.gds with its check files; layout-picture redraws doc/layout/core.png
layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/core.py

layout-picture:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -rd picture=1 -r layout/core.py

# outside CI: signoff run makes the trim bench's nominal run at tt only, so datasheet-runs adds
# the nominal runs at ss and ff for the datasheet's pictures (a few minutes)
datasheet-runs: setup extract
	signoff sim signoff/beicor.toml trim --corner ss_m20C_1v14,ff_100C_1v32 --samples 0 -j 1 --out build/datasheet

# datasheet pictures in doc/datasheet/ from the run folders of signoff run and signoff sim; with
# several folders in RUN, each bench and corner comes from the first that holds it, for example
# make datasheet-plots RUN=build/psrr CORNERS=tt_27C_1v20 PLOTS=psrr
RUN ?= build/signoff/beicor build/datasheet
CORNERS ?= tt_27C_1v20,ss_m20C_1v14,ff_100C_1v32
PLOTS ?= vref_temperature,vref_samples,trim_transfer,psrr,startup,noise
datasheet-plots: setup
	$(PYTHON) -m beicor.plots $(addprefix --run ,$(RUN)) --corners $(CORNERS) --only $(PLOTS)

# the drawn core's netlist for simulation: Magic's extraction, then reduced (beicor/reduce.py)
extract: setup layout
	signoff extract -D core_netlist= signoff/core.toml core
	$(PYTHON) -m beicor.reduce build/extracted/core.spice build/extracted/core_sim.spice

clean:
	rm -rf build
