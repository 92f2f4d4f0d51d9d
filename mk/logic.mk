# ==============================================================================
# logic.mk            self-checking logic bench and reset test
# ==============================================================================

# This fragment must not change the default goal of the Makefile that
# includes it, so the goal is saved here and put back at the end.
logic_saved_goal := $(.DEFAULT_GOAL)

IVERILOG ?= iverilog
VVP      ?= vvp

LOGIC_BUILD  := build/logic
LOGIC_RTL    := rtl/ringcount.sv rtl/sequencer.sv rtl/test_logic.sv
LOGIC_LINE   := tests/rtl/delay_line_model.sv
LOGIC_MODEL  := tests/rtl/test_logic_reference.sv
LOGIC_BENCH  := tests/rtl/test_logic_tb.sv
LOGIC_RESET  := tests/rtl/test_logic_reset_tb.sv

LOGIC_BENCH_VVP := $(LOGIC_BUILD)/test_logic_tb.vvp
LOGIC_RESET_VVP := $(LOGIC_BUILD)/test_logic_reset_tb.vvp

.PHONY: logic-bench

# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------

$(LOGIC_BENCH_VVP): $(LOGIC_RTL) $(LOGIC_LINE) $(LOGIC_MODEL) $(LOGIC_BENCH)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s test_logic_tb -o $@ $^

$(LOGIC_RESET_VVP): $(LOGIC_RTL) $(LOGIC_LINE) $(LOGIC_RESET)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s test_logic_reset_tb -o $@ $^

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

# logic_run BENCH FIGURE EXACT runs one bench and keeps its log. The target
# fails when the bench stops early, prints a line it should not, prints its
# figure other than exactly once, or when the figure disagrees with its FAIL
# lines: zero exactly when there are none, and equal to their number when
# EXACT is set. Only FAIL lines are echoed, so that the figure lines are the
# only "name = number" lines that the sign-off reads.
define logic_run
log=$(LOGIC_BUILD)/$(1).log; \
$(VVP) -n $(LOGIC_BUILD)/$(1).vvp > $$log 2>&1 || \
    { grep -v ' = ' $$log; echo "$(1) stopped before its end, log in $$log"; exit 1; }; \
other=$$(grep -Ecv '^(PASS|FAIL)  |^$(2) = [0-9]+$$|: .finish called at ' $$log); \
[ "$$other" = 0 ] || \
    { echo "$(1) printed $$other unexpected lines, log in $$log"; exit 1; }; \
[ "$$(grep -Ec '^$(2) = [0-9]+$$' $$log)" = 1 ] || \
    { echo "$(1) did not print its $(2) line once, log in $$log"; exit 1; }; \
value=$$(sed -n 's/^$(2) = \([0-9][0-9]*\)$$/\1/p' $$log); \
fails=$$(grep -c '^FAIL' $$log); \
grep '^FAIL' $$log; \
some_value=$$([ "$$value" = 0 ] && echo no || echo yes); \
some_fails=$$([ "$$fails" = 0 ] && echo no || echo yes); \
[ "$$some_value" = "$$some_fails" ] || \
    { echo "$(1) reports $$value against $$fails FAIL lines"; exit 1; }; \
[ -z "$(3)" ] || [ "$$value" = "$$fails" ] || \
    { echo "$(1) reports $$value against $$fails FAIL lines"; exit 1; }; \
echo "$(1): $$(grep -c '^PASS' $$log) checks passed, $$fails failed, log in $$log"
endef

logic-bench: $(LOGIC_BENCH_VVP) $(LOGIC_RESET_VVP)
	@$(call logic_run,test_logic_tb,failures,exact)
	@$(call logic_run,test_logic_reset_tb,unknown_outputs,)
	@grep -h -E '^(failures|unknown_outputs) = [0-9]+$$' \
	    $(LOGIC_BUILD)/test_logic_tb.log $(LOGIC_BUILD)/test_logic_reset_tb.log

.DEFAULT_GOAL := $(logic_saved_goal)
