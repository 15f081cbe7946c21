# =============================================================================
# model.mk  Core model: tone and ramp runs and their tests
# =============================================================================

MODEL_TESTS    := params ideal weights tiers codes kick
MODEL_BUILD    := build/model
MODEL_SOURCES  := $(LOGIC_RTL) model/sirca_core_model.sv model/model_tb.sv
MODEL_HARNESS  := model/model_harness.svh
MODEL_PROGRAM  := $(MODEL_BUILD)/model_tb.vvp

.PHONY: model test-model

# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------
# scripts/model_run.tcl compiles its own copy into each run folder.
model: $(MODEL_PROGRAM)

$(MODEL_PROGRAM): $(MODEL_SOURCES) $(MODEL_HARNESS)
	@mkdir -p $(@D)
	$(IVERILOG) $(IVERILOG_FLAGS) -I model -s model_tb -o $@ $(MODEL_SOURCES)

# -----------------------------------------------------------------------------
# Test run
# -----------------------------------------------------------------------------
# Every test runs even after a failure. A test passes on exit status 0 with a
# last line of at least one pass and no failure.
test-model: $(MODEL_PROGRAM)
	@status=0; passed=0; failed=0; \
	for test in $(MODEL_TESTS); do \
	  tclsh tests/model/model_$$test.test > $(MODEL_BUILD)/$$test.log 2>&1; code=$$?; \
	  result=$$(tail -n 1 $(MODEL_BUILD)/$$test.log); \
	  echo "$$test: $$result"; \
	  case "$$result" in \
	    [1-9]*" passed, 0 failed") [ $$code -eq 0 ] || status=1; passed=$$((passed + 1)) ;; \
	    *) status=1; failed=$$((failed + 1)) ;; \
	  esac; \
	done; \
	echo "model: $$passed passed, $$failed failed"; \
	exit $$status
