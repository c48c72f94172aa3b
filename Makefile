# ==============================================================================
# Makefile    Build, test and sign off vetra-mdac
# ==============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
JOBS    ?= $(shell nproc)
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)

include mk/logic.mk
include mk/model.mk

.PHONY: all setup arrays layout model sim test unit couplings signoff crossings memory range-carries plots clean

all: rtl

# ------------------------------------------------------------------------------
# Tools
# ------------------------------------------------------------------------------
setup:
	@for tool in ngspice iverilog vvp $(SIGNOFF) patch; do \
	    command -v $$tool > /dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; done
	@$(PYTHON) -c "import pytest" 2> /dev/null || $(PYTHON) -m pip install --quiet pytest
	@$(PYTHON) -c "import numpy" 2> /dev/null || $(PYTHON) -m pip install --quiet numpy

# ------------------------------------------------------------------------------
# Generated netlists
# ------------------------------------------------------------------------------
arrays:
	$(PYTHON) tools/mdac_arrays.py

# ------------------------------------------------------------------------------
# Stage-1 layout
# ------------------------------------------------------------------------------
# The Python that carries the klayout module draws it from the kit's PCells.
layout: build/gds/mdac1_core.gds

build/gds/mdac1_core.gds: layout/mdac1_core.py
	$(KLAYOUT_PYTHON) layout/mdac1_core.py

# ------------------------------------------------------------------------------
# Converter at the typical corner
# ------------------------------------------------------------------------------
sim: setup rtl layout model
	$(PYTHON) tools/sim.py

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------
unit: setup
	$(PYTHON) -m pytest -q tests/python

test: setup rtl unit logic-test couplings signoff

# Bank and summing-node couplings of the drawn stage-1 cell's extraction
couplings: layout
	$(SIGNOFF) extract signoff/mdac1.toml mdac1_core
	$(PYTHON) tools/bank_coupling.py build/extracted/mdac1_core.spice
	$(PYTHON) tools/sum_coupling.py build/extracted/mdac1_core.spice

signoff: rtl layout model
	@for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    $(SIGNOFF) run $$config -j $(JOBS) || exit 1; done

# ------------------------------------------------------------------------------
# Each block's shortest bench at the range crossings, a record outside CI
# ------------------------------------------------------------------------------
crossings: rtl layout
	-$(SIGNOFF) run records/crossings.toml -j $(JOBS)
	@cat build/signoff/crossings/spec/table.md
	$(PYTHON) tools/crossings_table.py build/signoff/crossings/spec/values.csv

# ------------------------------------------------------------------------------
# Stage-1 trim records outside CI
# ------------------------------------------------------------------------------
# The memory of the previous residue and trim word at every corner, and the
# trim range at every binary carry over the 50 seeds of design review R1.
CARRY_CODES ?= 0 7 8 15 16 23 24 31
RANGE_SEEDS ?= 50

memory: rtl layout
	$(SIGNOFF) sim signoff/adc.toml mdac1_memory -j $(JOBS) --out build/memory
	@for log in build/memory/spec/mdac1_memory/*/command.log; do echo "$$log"; cat "$$log"; done

range-carries: rtl layout
	RANGE_CODES="$(CARRY_CODES)" $(SIGNOFF) sim signoff/adc.toml mdac1_range --corner tt \
	    --samples $(RANGE_SEEDS) -j $(JOBS) --out build/range_carries
	$(PYTHON) tools/range_table.py build/range_carries/spec/mdac1_range $(RANGE_SEEDS)

# ------------------------------------------------------------------------------
# Datasheet plots from the last sign-off run
# ------------------------------------------------------------------------------
plots:
	@$(PYTHON) -c "import matplotlib" 2> /dev/null || $(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) tools/datasheet_plots.py build/signoff/adc/spec
	$(PYTHON) tools/results_rst.py build/signoff/adc/spec/table.md > build/results.rst

clean:
	rm -rf build
