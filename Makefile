# =============================================================================
# Makefile  Builds and tests the Sirca ADC macro
# =============================================================================

SIGNOFF ?= signoff
CONFIG  := signoff/sirca.toml
BLOCKS  := $(filter-out $(CONFIG) %.limits.toml,$(wildcard signoff/*.toml))
CORNER  ?= tt
JOBS    ?= $(shell nproc)

# The layout rule script runs on the klayout module of Python, also when
# signoff starts it from the configuration's rules bench.
PYTHON_EXE ?= python3
export PYTHON_EXE

.PHONY: all test test-measure signoff convert sim crossings converged offset-seeds fresh-seeds layout clean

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

# Every file runs even after a failure, and the recipe fails at the end.
MEASURE_TESTS := measure area blocks substrate operating_point offset_seeds
FIGURE_TESTS  := tests/flow/flow.test tests/logic/logic_bench.test

test-measure:
	@status=0; \
	for test in $(MEASURE_TESTS:%=tests/measure/%.test); do \
	  tclsh $$test || { echo "FAILED: $$test"; status=1; }; \
	done; \
	exit $$status

# Readers of the flow's reports and of the logic bench's output
.PHONY: test-figures
test-figures:
	@status=0; \
	for test in $(FIGURE_TESTS); do \
	  tclsh $$test || { echo "FAILED: $$test"; status=1; }; \
	done; \
	exit $$status


.PHONY: test-rules
test-rules:
	$(PYTHON_EXE) tests/rules/rules_test.py
	$(PYTHON_EXE) tests/rules/wells_test.py

# -----------------------------------------------------------------------------
# Simulation and sign-off
# -----------------------------------------------------------------------------

# One conversion bench at one corner, the main job while designing
convert: all layout
	$(SIGNOFF) sim $(CONFIG) conversion --corner $(CORNER)

# Any bench, as make sim BENCH=settling CORNER=ss_cold
sim: all layout
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Shortest benches at the crossing corners, outside CI, every set or those
# named, as make crossings SETS=skew
crossings: all layout
	tclsh scripts/crossings.tcl $(SETS)

# Conversion codes with the time-step control halved, outside CI, as make
# converged CORNERS=ff_hot
converged: all layout
	tclsh scripts/converged.tcl $(CORNERS)

# Comparator offset sigma on the sign-off's samples 1 to 330 at every
# corner, outside CI, failing where a corner misses the specification's
# 5 mV. OFFSET_BENCH=offset_extracted runs the drawn comparator.
OFFSET_BENCH   ?= offset
OFFSET_SAMPLES ?= 330
offset-seeds: all layout
	tclsh scripts/offset_seeds.tcl 0 $(OFFSET_SAMPLES) $(JOBS) $(OFFSET_BENCH)

# The same on many samples of a seed no design step used, outside CI, as
# make fresh-seeds SEED=20261225 SAMPLES=200
SAMPLES ?= 200
fresh-seeds: all layout
	@test -n "$(SEED)" || { echo "give SEED, a seed that no design step used"; exit 1; }
	tclsh scripts/offset_seeds.tcl $(SEED) $(SAMPLES) $(JOBS) $(OFFSET_BENCH)

# The macro, then each drawn block's own configuration, then the substrate
# of every drawn block's extraction as its sign-off simulated it
signoff: all layout
	$(SIGNOFF) run $(CONFIG) -j $(JOBS)
	for config in $(BLOCKS); do $(SIGNOFF) run $$config -j $(JOBS) || exit 1; done
	tclsh scripts/substrate_check.tcl \
	    $(foreach config,$(BLOCKS),build/signoff/$(basename $(notdir $(config)))/netlists/$(basename $(notdir $(config))).spice)

clean:
	rm -rf build

# -----------------------------------------------------------------------------
# Datasheet figures
# -----------------------------------------------------------------------------

ANALOG_CELLS := sampler drivers comparator bias refcap cdac

# The run that made the figures has no default: a plot or table labelled
# with a run that did not make it would misname its source.
define need_run
	@test -n "$($(1))" || { echo "give $(1), the run that made the figures, for example $(1)='sign-off run of 25 December 2026'"; exit 1; }
endef

.PHONY: area plots results

# Area estimate of each block from its devices, for the datasheet
area:
	tclsh scripts/area.tcl $(ANALOG_CELLS:%=cells/sirca_%.spice)

# Plots from the last sign-off run in build/signoff/sirca and the drawn array
plots: layout
	$(call need_run,PLOT_RUN)
	python3 scripts/plots/transfer.py build/signoff/sirca "$(PLOT_RUN)" doc/plots/transfer.png
	$(PYTHON_EXE) scripts/plots/array_picture.py build/layout/sirca_cdac.gds doc/plots/array.png
	python3 scripts/plots/model_records.py build/signoff/sirca/spec/model/tt/model \
	    "model bench at tt in the $(PLOT_RUN)" doc/plots/spectrum.png doc/plots/linearity.png

# Characteristics table of the datasheet from the last sign-off runs
results:
	$(call need_run,RESULTS_RUN)
	tclsh scripts/results.tcl "$(RESULTS_RUN)"
