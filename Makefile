# ==============================================================================
# Makefile    Build, test and sign off vetra-mdac
# ==============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
JOBS    ?= $(shell nproc)

include mk/logic.mk

.PHONY: all setup arrays sim test unit signoff crossings clean

all: rtl

# ------------------------------------------------------------------------------
# Tools
# ------------------------------------------------------------------------------
setup:
	@for tool in ngspice iverilog vvp $(SIGNOFF) patch; do \
	    command -v $$tool > /dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; done
	@$(PYTHON) -c "import pytest" 2> /dev/null || $(PYTHON) -m pip install --quiet pytest

# ------------------------------------------------------------------------------
# Generated netlists
# ------------------------------------------------------------------------------
arrays:
	$(PYTHON) tools/mdac_arrays.py

# ------------------------------------------------------------------------------
# Converter at the typical corner
# ------------------------------------------------------------------------------
sim: setup rtl
	$(SIGNOFF) sim signoff/adc.toml adc_ramp --corner tt -j 4
	@cat build/signoff/adc.sim.adc_ramp/spec/adc_ramp/tt/command.log

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------
unit: setup
	$(PYTHON) -m pytest -q tests/python

test: setup rtl unit logic-test signoff

signoff: rtl
	@for config in signoff/*.toml; do \
	    case $$config in *.limits.toml|*/crossings.toml) continue ;; esac; \
	    $(SIGNOFF) run $$config -j $(JOBS) || exit 1; done

# ------------------------------------------------------------------------------
# Stage-1 benches at the crossings of the ranges, a record outside CI
# ------------------------------------------------------------------------------
crossings: rtl
	$(SIGNOFF) run signoff/crossings.toml -j 2

clean:
	rm -rf build
