# ----------------------------------------------------------------------------
# Makefile    build, tests and main runs of bristdc
# ----------------------------------------------------------------------------
SIGNOFF ?= signoff
CONFIG  := signoff/bristdc.toml
CORNER  ?= tt
BUILD   := build

RTL := rtl/sar_ctrl.sv rtl/sar_ctrl_cosim.sv

.PHONY: all rtl test transfer range signoff ci clean

all: rtl

# ----------------------------------------------------------------------------
# Logic for d_cosim
# ----------------------------------------------------------------------------
rtl: $(BUILD)/rtl/sar_ctrl.vvp

$(BUILD)/rtl/sar_ctrl.vvp: $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ -s sar_ctrl_cosim $(RTL)

# ----------------------------------------------------------------------------
# Tests and runs
# ----------------------------------------------------------------------------
test: rtl
	tclsh tests/run_tests.tcl

# 16-gap sweep: figures, then the gap-to-code table of the run
transfer: rtl
	$(SIGNOFF) sim $(CONFIG) transfer --corner $(CORNER)
	@grep '^conversion' $(BUILD)/signoff/bristdc.sim.transfer/spec/transfer/$(CORNER)/run.log

# codes outside the sweep, for the datasheet window
range: rtl
	$(SIGNOFF) sim $(CONFIG) range --corner $(CORNER)
	@grep '^range_code' $(BUILD)/signoff/bristdc.sim.range/spec/range/$(CORNER)/run.log

signoff: rtl
	$(SIGNOFF) run $(CONFIG)

# every configuration in signoff/, whole, after the tests; the open items last
ci: rtl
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
