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
