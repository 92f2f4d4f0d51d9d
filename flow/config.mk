# ==============================================================================
# config.mk           stock-flow design settings of the test logic
# ==============================================================================

FLOW_SOURCE  := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_ROOT := $(patsubst %/,%,$(dir $(FLOW_SOURCE)))
SC_HD_LIB    := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

export DESIGN_NAME        = test_logic
export DESIGN_NICKNAME    = test_logic
export PLATFORM           = sky130hd
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/ringcount.sv \
                            $(PROJECT_ROOT)/rtl/sequencer.sv \
                            $(PROJECT_ROOT)/rtl/test_logic.sv
export SDC_FILE           = $(FLOW_SOURCE)/test_logic.sdc

# The platform's half-adder map gives a ripple chain too slow for the
# 15-bit quarters counter at the slow corner, so ABC maps the adders.
export ADDER_MAP_FILE :=

# SDC_FILE is unset by the clock tree step, so the hook reads this name
export TEST_LOGIC_SDC     = $(SDC_FILE)

# ------------------------------------------------------------------------------
# Timing corners
# ------------------------------------------------------------------------------

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# The ring clock binds at the slow corner alone, so synthesis maps against
# the slow Liberty in place of the platform's typical one. The platform sets
# LIB_FILES after this file is read, hence the override.
override export LIB_FILES = $(SLOW_LIB_FILES)

# Set flip-flops take 1.2 ns from clock to output at the slow corner, against
# 0.7 ns for reset flip-flops, so registers that preset to 1 are mapped as
# reset flip-flops with inverters.
export DONT_USE_CELLS += sky130_fd_sc_hd__dfstp_1 sky130_fd_sc_hd__dfstp_2 \
                         sky130_fd_sc_hd__dfstp_4 sky130_fd_sc_hd__dfsbp_1 \
                         sky130_fd_sc_hd__dfsbp_2 sky130_fd_sc_hd__dfbbp_1 \
                         sky130_fd_sc_hd__dfbbn_1 sky130_fd_sc_hd__dfbbn_2

export HOLD_SLACK_MARGIN      = 0.05
export SETUP_SLACK_MARGIN     = 0.02
export SKIP_CTS_REPAIR_TIMING = 1
export PRE_FLOORPLAN_TCL      = $(FLOW_SOURCE)/quarter_clock.tcl
export POST_CTS_TCL           = $(FLOW_SOURCE)/post_cts.tcl

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60
