# ==============================================================================
# rtl.mk              test logic, smoke run and co-simulation
# ==============================================================================

# This fragment must not change the default goal of the Makefile that
# includes it, so the goal is saved here and put back at the end.
rtl_saved_goal := $(.DEFAULT_GOAL)
RTL_MAKEFILE   := $(lastword $(MAKEFILE_LIST))

IVERILOG ?= iverilog
VVP      ?= vvp
NGSPICE  ?= ngspice

RTL_BUILD    := build/rtl
RTL_SOURCES  := rtl/ringcount.sv rtl/sequencer.sv rtl/test_logic.sv
RTL_SMOKE_TB := tests/rtl/ringcount_smoke_tb.sv
RTL_COSIM_SP := tests/cases/test_logic_cosim.sp

RTL_VVP       := $(RTL_BUILD)/test_logic.vvp
RTL_MODEL_INC := $(RTL_BUILD)/test_logic_cosim_model.inc
RTL_SMOKE_VVP := $(RTL_BUILD)/ringcount_smoke_tb.vvp

.PHONY: rtl rtl-smoke rtl-cosim

# ------------------------------------------------------------------------------
# Co-simulation build
# ------------------------------------------------------------------------------

rtl: $(RTL_VVP) $(RTL_MODEL_INC)

# A d_cosim instance whose design file is missing hangs ngspice instead of
# failing, so the model card is removed before every compile and written
# again only after a successful one. A bench then stops on the missing include.
$(RTL_VVP): $(RTL_SOURCES)
	@mkdir -p $(@D)
	@rm -f $(RTL_MODEL_INC)
	$(IVERILOG) -g2012 -Wall -s test_logic -o $@ $^

# d_cosim opens sim_args relative to the run folder, so the model card
# carries the absolute path of the compiled design.
$(RTL_MODEL_INC): $(RTL_VVP) $(RTL_MAKEFILE)
	@mkdir -p $(@D)
	@printf '%s\n' \
	    '* written by make rtl' \
	    '.model test_logic_model d_cosim simulation="ivlng" delay=5p' \
	    '+ sim_args=["$(abspath $(RTL_VVP))"]' > $@

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

rtl-smoke: $(RTL_SMOKE_VVP)
	$(VVP) -n $<

$(RTL_SMOKE_VVP): $(RTL_SOURCES) $(RTL_SMOKE_TB)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s ringcount_smoke_tb -o $@ rtl/ringcount.sv $(RTL_SMOKE_TB)

# The deck quits with a non-zero status when valid never rises or the
# count is wrong, and it runs outside the source tree on purpose.
rtl-cosim: rtl
	@mkdir -p $(RTL_BUILD)/cosim
	cd $(RTL_BUILD)/cosim && $(NGSPICE) -b $(abspath $(RTL_COSIM_SP)) \
	    > test_logic_cosim.log 2>&1 || { cat test_logic_cosim.log; exit 1; }
	@grep -E '^(count|valid_time_ns) = |Total analysis time' \
	    $(RTL_BUILD)/cosim/test_logic_cosim.log

.DEFAULT_GOAL := $(rtl_saved_goal)
