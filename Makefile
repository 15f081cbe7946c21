# =============================================================================
# Makefile  Builds and tests the Sirca ADC macro
# =============================================================================

SIGNOFF ?= signoff
CONFIG  := signoff/sirca.toml
BLOCKS  := $(filter-out $(CONFIG) %.limits.toml,$(wildcard signoff/*.toml))
CORNER  ?= tt
JOBS    ?= $(shell nproc)

.PHONY: all test test-measure signoff convert sim crossings layout clean

all: cosim

include rtl/logic.mk
include model/model.mk

# -----------------------------------------------------------------------------
# Layout
# -----------------------------------------------------------------------------

MAGIC   ?= magic
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

DRAWN_CELLS := sirca_cdac sirca_comparator

layout: $(DRAWN_CELLS:%=build/layout/%.gds)

# Magic runs each script in a folder of its own under build/layout, where
# it writes the .mag files, and the GDS is copied up beside the others.
build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout/$*
	rm -f build/layout/$*/*.mag build/layout/$*/$*.gds $@
	cd build/layout/$* && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) \
	    ../../../layout/$*.tcl </dev/null >magic.log 2>&1 \
	    || { cat magic.log; exit 1; }
	@test -s build/layout/$*/$*.gds || { cat build/layout/$*/magic.log; echo "no $@ written"; exit 1; }
	cp build/layout/$*/$*.gds $@

# -----------------------------------------------------------------------------
# Tests
# -----------------------------------------------------------------------------

test: test-logic test-measure test-model test-rules test-figures

test-measure:
	tclsh tests/measure/measure.test
	tclsh tests/measure/area.test
	tclsh tests/measure/blocks.test
	tclsh tests/measure/substrate.test
	tclsh tests/measure/operating_point.test

# Readers of the flow's reports and of the logic bench's output
.PHONY: test-figures
test-figures:
	tclsh tests/flow/flow.test
	tclsh tests/logic/logic_bench.test

# The layout rule script runs on the klayout module of Python
PYTHON_EXE ?= python3

.PHONY: test-rules
test-rules:
	$(PYTHON_EXE) tests/rules/rules_test.py

# -----------------------------------------------------------------------------
# Simulation and sign-off
# -----------------------------------------------------------------------------

# One conversion bench at one corner, the main job while designing
convert: all layout
	$(SIGNOFF) sim $(CONFIG) conversion --corner $(CORNER)

# Any bench, as make sim BENCH=settling CORNER=ss_cold
sim: all layout
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Shortest block benches at the crossing corners, outside CI
crossings: all layout
	tclsh scripts/crossings.tcl

# The macro, then each drawn block's own configuration
signoff: all layout
	$(SIGNOFF) run $(CONFIG) -j $(JOBS)
	for config in $(BLOCKS); do $(SIGNOFF) run $$config -j $(JOBS) || exit 1; done

clean:
	rm -rf build

# -----------------------------------------------------------------------------
# Datasheet figures
# -----------------------------------------------------------------------------

ANALOG_CELLS := sampler drivers comparator bias refcap cdac
PLOT_RUN     ?= sign-off run of 24 December 2026

.PHONY: area plots results

# Area estimate of each block from its devices, for the datasheet
area:
	tclsh scripts/area.tcl $(ANALOG_CELLS:%=cells/sirca_%.spice)

# Plots from the last sign-off run in build/signoff/sirca and the drawn array
plots: layout
	python3 scripts/plots/transfer.py build/signoff/sirca "$(PLOT_RUN)" doc/plots/transfer.png
	$(PYTHON_EXE) scripts/plots/array_picture.py build/layout/sirca_cdac.gds doc/plots/array.png
	python3 scripts/plots/model_records.py build/signoff/sirca/spec/model/tt/model \
	    "model bench at tt in the $(PLOT_RUN)" doc/plots/spectrum.png doc/plots/linearity.png

# Characteristics table of the datasheet from the last sign-off runs
RESULTS_RUN ?= sign-off runs of 24 December 2026
results:
	tclsh scripts/results.tcl "$(RESULTS_RUN)"
