# ==============================================================================
# Makefile            build, benches and sign-off of portside-pulse
# ==============================================================================

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON   ?= python3
CONFIG   := signoff/pulsegen.toml

SCHEMATICS := $(wildcard cells/*.sch)
CELL_NETLISTS := $(patsubst cells/%.sch,build/xschem/%.spice,$(SCHEMATICS))

.PHONY: all xschem

all: xschem rtl

include mk/rtl.mk
-include mk/layout.mk
-include mk/logic.mk
-include mk/flow.mk
-include mk/model.mk

# ------------------------------------------------------------------------------
# Leaf cells
# ------------------------------------------------------------------------------

xschem: $(CELL_NETLISTS)

# xschem exits 1 with no netlist when HOME has no .xschem folder
build/xschem/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' \
	    --rcfile $(XSCHEMRC) -o $(abspath $(@D)) $<
	@test -s $@

# ------------------------------------------------------------------------------
# Trim search
# ------------------------------------------------------------------------------

.PHONY: vctrl crossings
vctrl: all
	$(PYTHON) tools/vctrl_search.py

# Outside CI: trim and block benches at the crossing corners
crossings: all
	@mkdir -p build/crossings
	$(PYTHON) tools/crossings.py

# ------------------------------------------------------------------------------
# Python packages
# ------------------------------------------------------------------------------

PYTHON_STAMP := build/python-packages.stamp

.PHONY: python-packages
python-packages: $(PYTHON_STAMP)

$(PYTHON_STAMP): requirements.txt
	@mkdir -p $(@D)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

# ------------------------------------------------------------------------------
# Main job: the pulse at the three corners
# ------------------------------------------------------------------------------

PULSE_CORNERS := tt ss_cold ff_hot

.PHONY: pulse
pulse: all $(PYTHON_STAMP)
	@rm -rf build/pulse
	@pids=""; for corner in $(PULSE_CORNERS); do \
	    signoff sim $(CONFIG) pulse --corner $$corner --samples 0 \
	        --out build/pulse/$$corner > build/pulse-$$corner.log 2>&1 & \
	    pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for corner in $(PULSE_CORNERS); do head -n 1 build/pulse-$$corner.log; done; \
	exit $$status
	$(PYTHON) tools/plot_pulse.py doc/pulse.png \
	    "pulse bench, extracted core (make pulse)" \
	    $(foreach corner,$(PULSE_CORNERS),$(corner)=build/pulse/$(corner)/spec/pulse/$(corner)/pulse.dat)

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: test unit signoff
# Every part runs even after an earlier one fails, so one run gives every verdict.
test:
	@status=0; \
	for part in unit rtl-smoke signoff; do \
	    $(MAKE) --no-print-directory $$part || status=1; \
	done; \
	exit $$status

unit: $(PYTHON_STAMP)
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# Each configuration leaves its log in build/, and every one runs; only PASS
# or OPEN on all of them passes.
signoff: all
	@mkdir -p build
	@status=0; \
	for config in $(SIGNOFF_CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    echo "signoff run $$config"; \
	    signoff run $$config > build/signoff-$$name.log 2>&1; \
	    tail -n 40 build/signoff-$$name.log; \
	    tail -n 1 build/signoff-$$name.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || status=1; \
	done; \
	exit $$status

# ------------------------------------------------------------------------------
# Datasheet
# ------------------------------------------------------------------------------

# The tables come from the last sign-off run, which RUN names in the text
.PHONY: datasheet
datasheet: $(PYTHON_STAMP)
	@test -n "$(RUN)" || { echo "name the sign-off run: make datasheet RUN='...'"; exit 1; }
	$(PYTHON) tools/datasheet_figures.py --run "$(RUN)"

# The density of random BPSK against the FCC mask, from the same run's records
.PHONY: fcc-plot
fcc-plot: $(PYTHON_STAMP)
	@test -n "$(RUN)" || { echo "name the sign-off run: make fcc-plot RUN='...'"; exit 1; }
	$(PYTHON) tools/plot_fcc.py doc/fcc_mask.png "pulse bench, extracted core, $(RUN)"

# The logic, its smoke bench and the flow print no ngspice time, so they are
# left out of the table by name.
.PHONY: cost
cost:
	$(PYTHON) tools/run_cost.py build/signoff/pulsegen --skip logic --skip logic_smoke --skip flow
	$(PYTHON) tools/run_cost.py build/signoff/core

# ------------------------------------------------------------------------------
# Datasheet curves
# ------------------------------------------------------------------------------

.PHONY: curves
# RUN names the tree in the plots' titles
curves: all $(PYTHON_STAMP)
	@test -n "$(RUN)" || { echo "name the run: make curves RUN='...'"; exit 1; }
	$(PYTHON) tools/curves.py --jobs 2 --run "$(RUN)"
