# ----------------------------------------------------------------------------
# Makefile    build, tests and main runs of bristdc
# ----------------------------------------------------------------------------
SIGNOFF ?= signoff
CONFIG  := signoff/bristdc.toml
CORNER  ?= tt
BUILD   := build

RTL := rtl/sar_ctrl.sv rtl/sar_ctrl_cosim.sv

.PHONY: all rtl cells layout layout-png test logic flow linearity trim trim-model
.PHONY: transfer range crossings plots signoff ci clean

all: rtl cells layout

# ----------------------------------------------------------------------------
# Logic for d_cosim
# ----------------------------------------------------------------------------
rtl: $(BUILD)/rtl/sar_ctrl.vvp

$(BUILD)/rtl/sar_ctrl.vvp: $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ -s sar_ctrl_cosim $(RTL)

# ----------------------------------------------------------------------------
# Logic as kit cells for the power bench
# ----------------------------------------------------------------------------
# The stock flow places and routes sar_ctrl, and its netlist, clock tree and
# port buffers included, becomes a SPICE subcircuit of kit cells.
cells: $(BUILD)/rtl/sar_ctrl_cells.spice

$(BUILD)/rtl/sar_ctrl_cells.spice: rtl/sar_ctrl.sv tools/synth.tcl tools/flow.tcl flow/config.mk flow/sar_ctrl.sdc flow/post_cts.tcl
	tclsh tools/flow.tcl $(BUILD)/flow
	tclsh tools/synth.tcl $(BUILD)/rtl $(BUILD)/flow/results/sky130hd/sar_ctrl/base/6_final.v

# ----------------------------------------------------------------------------
# Layout of the pump core
# ----------------------------------------------------------------------------

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# always redrawn, the script takes seconds
layout:
	mkdir -p $(BUILD)/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/cp_core.tcl

layout-png: layout
	$(PYTHON_EXE) layout/plot_layout.py $(BUILD)/layout/cp_core.gds doc/cp_core_layout.png

# ----------------------------------------------------------------------------
# Tests and runs
# ----------------------------------------------------------------------------
test: rtl
	tclsh tests/run_tests.tcl

# self-checking logic bench around the model, and the stock flow alone
logic: rtl
	tclsh tools/logic.tcl

flow:
	tclsh tools/flow.tcl $(BUILD)/flow

# every code of the model, 1,024 gaps, with the parameters that the transfer
# bench wrote for the corner
linearity:
	tclsh tools/linearity.tcl $(CORNER)

# 16-gap sweep: figures, then the gap-to-code table of the run
transfer: rtl cells layout
	$(SIGNOFF) sim $(CONFIG) transfer --corner $(CORNER)
	@cat $(BUILD)/signoff/bristdc.sim.transfer/spec/transfer/$(CORNER)/transfer_codes.txt

# codes outside the sweep, for the datasheet window
range: rtl cells layout
	$(SIGNOFF) sim $(CONFIG) range --corner $(CORNER)
	@grep '^range_code' $(BUILD)/signoff/bristdc.sim.range/spec/range/$(CORNER)/run.log

# tester's trim procedure on the model at one corner, outside CI
trim-model: rtl layout
	$(SIGNOFF) sim $(CONFIG) trim_model --corner $(CORNER)

# tester's trim procedure on the transistors at one corner with its waits,
# outside CI
trim: rtl layout
	$(SIGNOFF) sim $(CONFIG) trim_transistors --corner $(CORNER) --out $(BUILD)/trim/run_$(CORNER)
	cp $(BUILD)/trim/run_$(CORNER)/spec/trim_transistors/$(CORNER)/trim.txt $(BUILD)/trim/$(CORNER).txt
	@cat $(BUILD)/trim/$(CORNER).txt

# transfer and block benches at the crossed corners, outside CI
crossings: rtl cells layout
	$(SIGNOFF) run corners/crossings.toml

signoff: rtl cells layout
	$(SIGNOFF) run $(CONFIG)

# The ripple and trim benches run two decks at once, so signoff hands out
# two cores fewer than the machine has, to keep each run well inside its
# 30 minutes.
CORES := $(shell nproc)
JOBS  ?= $(shell if [ $(CORES) -gt 3 ]; then echo $$(($(CORES) - 2)); else echo 1; fi)

# every configuration in signoff/, whole, after the tests; the open items last
ci: rtl cells layout
	tclsh tests/run_tests.tcl
	@status=0; \
	for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
		echo "== signoff run -j $(JOBS) $$config"; \
		$(SIGNOFF) run -j $(JOBS) $$config || status=1; \
	done; \
	echo "== signoff/pending"; \
	cat signoff/pending; \
	exit $$status

# datasheet plots from a whole sign-off run and the model's sweep at tt; the
# plotting Python needs matplotlib, which CI does not install
PLOT_PYTHON ?= python3
RUN         ?= $(BUILD)/signoff/bristdc

plots:
	$(PLOT_PYTHON) tools/plots.py $(RUN) $(BUILD)/model doc

clean:
	rm -rf $(BUILD)
