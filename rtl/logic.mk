# =============================================================================
# logic.mk  Conversion logic: d_cosim model and Icarus tests
# =============================================================================

LOGIC_RTL      := rtl/sirca_ctrl.sv rtl/sirca_decode.sv rtl/sirca_logic.sv
LOGIC_BUILD    := build/logic
LOGIC_TESTS    := decode schedule enable reset core
LOGIC_HARNESS  := tests/logic/sirca_harness.svh
COSIM_BUILD    := build/cosim
COSIM_MODEL    := $(COSIM_BUILD)/sirca_cosim.vvp

IVERILOG       ?= iverilog
VVP            ?= vvp
NGSPICE        ?= ngspice
YOSYS          ?= yosys
IVERILOG_FLAGS := -g2012 -Wall

.PHONY: cosim test-logic

# -----------------------------------------------------------------------------
# d_cosim model
# -----------------------------------------------------------------------------
# ngspice lowers the case of sim_args, so this path stays lower case.
cosim: $(COSIM_MODEL)

$(COSIM_MODEL): $(LOGIC_RTL) rtl/sirca_cosim.sv
	@mkdir -p $(@D)
	$(IVERILOG) $(IVERILOG_FLAGS) -s sirca_cosim -o $@ $^

# -----------------------------------------------------------------------------
# Testbenches
# -----------------------------------------------------------------------------
$(LOGIC_BUILD)/decode_tb.vvp: rtl/sirca_decode.sv tests/logic/decode_tb.sv
	@mkdir -p $(@D)
	$(IVERILOG) $(IVERILOG_FLAGS) -s decode_tb -o $@ $^

$(LOGIC_BUILD)/%_tb.vvp: $(LOGIC_RTL) tests/logic/%_tb.sv $(LOGIC_HARNESS)
	@mkdir -p $(@D)
	$(IVERILOG) $(IVERILOG_FLAGS) -I tests/logic -s $*_tb -o $@ $(LOGIC_RTL) tests/logic/$*_tb.sv

# -----------------------------------------------------------------------------
# Test run
# -----------------------------------------------------------------------------
# Every test runs even after a failure. A test passes on exit status 0 with a
# last line of at least one pass and no failure. The synthesis check rejects
# latches, and the smoke deck runs the d_cosim model in ngspice.
test-logic: $(LOGIC_TESTS:%=$(LOGIC_BUILD)/%_tb.vvp) $(COSIM_MODEL)
	@status=0; passed=0; failed=0; \
	for test in $(LOGIC_TESTS); do \
	  $(VVP) -n $(LOGIC_BUILD)/$${test}_tb.vvp > $(LOGIC_BUILD)/$$test.log 2>&1; code=$$?; \
	  result=$$(tail -n 1 $(LOGIC_BUILD)/$$test.log); \
	  echo "$$test: $$result"; \
	  case "$$result" in \
	    [1-9]*" passed, 0 failed") [ $$code -eq 0 ] || status=1; passed=$$((passed + 1)) ;; \
	    *) status=1; failed=$$((failed + 1)) ;; \
	  esac; \
	done; \
	if $(YOSYS) -q -l $(LOGIC_BUILD)/synthesis.log \
	     -p "read_slang $(LOGIC_RTL); synth -top sirca_logic; check -assert; select -assert-none t:\$$_DLATCH* t:\$$dlatch*" \
	     > /dev/null 2>&1; then \
	  echo "synthesis: passed"; passed=$$((passed + 1)); \
	else \
	  echo "synthesis: failed, see $(LOGIC_BUILD)/synthesis.log"; status=1; failed=$$((failed + 1)); \
	fi; \
	$(NGSPICE) -b tests/logic/cosim_smoke.sp > $(COSIM_BUILD)/cosim_smoke.log 2>&1; \
	result=$$(grep -E '^[0-9]+ passed, [0-9]+ failed$$' $(COSIM_BUILD)/cosim_smoke.log | tail -n 1); \
	echo "cosim_smoke: $${result:-no result}"; \
	case "$$result" in \
	  [1-9]*" passed, 0 failed") passed=$$((passed + 1)) ;; \
	  *) status=1; failed=$$((failed + 1)) ;; \
	esac; \
	echo "logic: $$passed passed, $$failed failed"; \
	exit $$status
