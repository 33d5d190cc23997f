# ==============================================================================
# Makefile  build and test targets of the VASHI project
# ==============================================================================

ROOT     := $(abspath .)
COSIM    := build/cosim
RTL      := rtl/step_ctrl_cosim.sv rtl/step_ctrl.sv
PYTHON   ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
BLOCKS   := $(basename $(notdir $(filter-out layout/draw.py layout/png.py,$(wildcard layout/*.py))))
GDS      := $(addprefix build/gds/,$(addsuffix .gds,$(BLOCKS)))

.PHONY: all build cosim gds png deps test signoff crossings clean

all: build

build: cosim gds

# ------------------------------------------------------------------------------
# Drawn core
# ------------------------------------------------------------------------------

gds: $(GDS)

build/gds/%.gds: layout/%.py layout/draw.py
	mkdir -p build/gds
	$(KLAYOUT_PYTHON) layout/$*.py $@

# committed pictures of the drawn blocks
png: $(GDS)
	$(KLAYOUT_PYTHON) layout/png.py $(GDS)

# ------------------------------------------------------------------------------
# Controller library for d_cosim
# ------------------------------------------------------------------------------

cosim: $(COSIM)/step_ctrl_cosim.so

# vlnggen names its library after the first source ending in .v, so with .sv
# sources it writes a bare ".so", which is renamed here.
$(COSIM)/step_ctrl_cosim.so: $(RTL)
	rm -rf $(COSIM)/vlnggen
	mkdir -p $(COSIM)/vlnggen
	cd $(COSIM)/vlnggen && ngspice vlnggen -- --top-module step_ctrl_cosim \
	    $(addprefix $(ROOT)/,$(RTL)) > vlnggen.log 2>&1 || (cat vlnggen.log; false)
	test -f $(COSIM)/vlnggen/.so || (cat $(COSIM)/vlnggen/vlnggen.log; false)
	mv $(COSIM)/vlnggen/.so $@

# ------------------------------------------------------------------------------
# Controller through the stock flow
# ------------------------------------------------------------------------------

.PHONY: flow

# the flow bench outside sign-off, with its reports in build/flow
flow:
	mkdir -p build/flow
	SIGNOFF_DIR=$(ROOT)/build/flow flow/run.sh

# ------------------------------------------------------------------------------
# Python packages
# ------------------------------------------------------------------------------

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy pytest

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: deps cosim
	$(PYTHON) -m pytest -q tests

# The verdict is the last line of each run; only SIGNOFF PASS is signed off.
signoff: deps cosim
	cat signoff/pending
	status=0; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	    signoff run $$config || status=1; done; exit $$status

# block benches at the corners between the signed-off ones, outside CI
crossings: deps cosim gds
	signoff sim crossings/vashi_crossings.toml coupling offset phases pump enable \
	    --out build/signoff/crossings

clean:
	rm -rf $(COSIM) build/gds

# ------------------------------------------------------------------------------
# Real-number model
# ------------------------------------------------------------------------------

MODEL_PARAMS := model/params/tt/vashi_params.svh

.PHONY: model-params model-records

# typical parameters, fitted by the model bench in a tt run
model-params: deps gds
	signoff sim signoff/vashi.toml model --corner tt --out build/signoff/model_params
	cp build/signoff/model_params/spec/model/tt/vashi_params.svh $(MODEL_PARAMS)

# records too long for CI, run on the model with the typical parameters
model-records: deps
	$(PYTHON) model/records.py --params $(MODEL_PARAMS) --out doc/model-records.rst

# ------------------------------------------------------------------------------
# Datasheet
# ------------------------------------------------------------------------------

.PHONY: datasheet

# tables, curves and README results from the run folders in RUNS; MODEL_RUN
# names another run of the model, logic and flow benches
RUNS       ?= build/signoff
RUN_LABEL  ?= the sign-off run in $(RUNS)
datasheet:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) doc/datasheet.py $(RUNS) --label "$(RUN_LABEL)" \
	    $(if $(MODEL_RUN),--model $(MODEL_RUN) --model-label "$(or $(MODEL_LABEL),$(RUN_LABEL))")
