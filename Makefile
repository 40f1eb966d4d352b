# ----------------------------------------------------------------------------
# Makefile    build, tests and main runs of bristdc
# ----------------------------------------------------------------------------
SIGNOFF ?= signoff
CONFIG  := signoff/bristdc.toml
CORNER  ?= tt
BUILD   := build

RTL := rtl/sar_ctrl.sv rtl/sar_ctrl_cosim.sv

.PHONY: all rtl test transfer range crossings signoff ci clean

all: rtl layout

# ----------------------------------------------------------------------------
# Logic for d_cosim
# ----------------------------------------------------------------------------
rtl: $(BUILD)/rtl/sar_ctrl.vvp

$(BUILD)/rtl/sar_ctrl.vvp: $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ -s sar_ctrl_cosim $(RTL)

# ----------------------------------------------------------------------------
# Layout of the pump core
# ----------------------------------------------------------------------------
.PHONY: layout layout-png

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

# 16-gap sweep: figures, then the gap-to-code table of the run
transfer: rtl layout
	$(SIGNOFF) sim $(CONFIG) transfer --corner $(CORNER)
	@grep '^conversion' $(BUILD)/signoff/bristdc.sim.transfer/spec/transfer/$(CORNER)/run.log

# codes outside the sweep, for the datasheet window
range: rtl layout
	$(SIGNOFF) sim $(CONFIG) range --corner $(CORNER)
	@grep '^range_code' $(BUILD)/signoff/bristdc.sim.range/spec/range/$(CORNER)/run.log

# transfer and block benches at the crossed corners, outside CI
crossings: rtl layout
	$(SIGNOFF) run corners/crossings.toml

signoff: rtl layout
	$(SIGNOFF) run $(CONFIG)

# every configuration in signoff/, whole, after the tests; the open items last
ci: rtl layout
	tclsh tests/run_tests.tcl
	@status=0; \
	for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run $$config || status=1; \
	done; \
	echo "== signoff/pending"; \
	cat signoff/pending; \
	exit $$status

clean:
	rm -rf $(BUILD)
