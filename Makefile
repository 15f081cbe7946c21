# =============================================================================
# Makefile  Builds and tests the Sirca ADC macro
# =============================================================================

SIGNOFF ?= signoff
CONFIG  := signoff/sirca.toml
CORNER  ?= tt
JOBS    ?= $(shell nproc)

.PHONY: all test test-measure signoff convert sim crossings clean

all: cosim

include rtl/logic.mk

# -----------------------------------------------------------------------------
# Tests
# -----------------------------------------------------------------------------

test: test-logic test-measure test-rules

test-measure:
	tclsh tests/measure/measure.test

# The layout rule script runs on the klayout module of Python
PYTHON_EXE ?= python3

.PHONY: test-rules
test-rules:
	$(PYTHON_EXE) tests/rules/rules_test.py

# -----------------------------------------------------------------------------
# Simulation and sign-off
# -----------------------------------------------------------------------------

# One conversion bench at one corner, the main job while designing
convert: all
	$(SIGNOFF) sim $(CONFIG) conversion --corner $(CORNER)

# Any bench, as make sim BENCH=settling CORNER=ss_cold
sim: all
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Shortest block benches at the crossing corners, outside CI
crossings: all
	tclsh scripts/crossings.tcl

signoff: all
	$(SIGNOFF) run $(CONFIG) -j $(JOBS)

clean:
	rm -rf build
