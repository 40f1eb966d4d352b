# ----------------------------------------------------------------------------
# sar_ctrl.sdc    timing constraints of the SAR sequencer
# ----------------------------------------------------------------------------
# Bit latch lines after the rising CLK edge at the macro pin (ns). The latest
# is the comparator clock's latency at the slow corner (0.56, this flow) plus
# the 0.01 by which the decision line settles after the comparator's clock
# edge at 0.4 mV (comparator bench, ss_cold), rounded up. The earliest change
# is a trial line's clock-to-output at the fast corner (0.47, this flow) less
# a margin for the latch.
set DEC_MAX  0.60
set DEC_MIN  0.45

# Every line runs about 100 um to its block, as in the top-level wire
# estimates (10 fF).
set PERIOD   3.125
set IN_SLEW  0.10
set OUT_LOAD 0.010

current_design sar_ctrl

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------
create_clock -name clk -period $PERIOD [get_ports clk]
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# Once the tree exists every step after it times the real latencies.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------
set_input_transition $IN_SLEW [all_inputs]

# Bit latch lines, read by CODE on the falling edge. They settle DEC_MAX after
# the rising edge before the read and change no sooner than DEC_MIN after any
# rising edge, so the minimum is larger than the maximum.
set_input_delay -clock clk -max $DEC_MAX [get_ports {decision[*]}]
set_input_delay -clock clk -min $DEC_MIN [get_ports {decision[*]}]

# EVT enters the two-stage synchroniser at event_sync and RST_N the reset
# synchroniser, both at any time. TRIM is static while the macro runs.
set_input_delay -clock clk 0 [get_ports {evt rst_n trim[*]}]
set_false_path -from [get_ports evt]
set_false_path -from [get_ports rst_n]
set_false_path -from [get_ports {trim[*]}]

# ----------------------------------------------------------------------------
# Outputs
# ----------------------------------------------------------------------------
# The DAC and comparator lines have no capture register. Their delays are
# reported by the flow and carried by the d_cosim bridges into the transistor
# benches, so a zero output delay only bounds them by the period.
set_load $OUT_LOAD [all_outputs]
set_output_delay -clock clk 0 [get_ports {arm rsttop cmpen ofs trial[*] therm[*]}]

# CODE and DONE leave on falling edges, DONE one period after CODE. CODE must
# be at its pins by the falling edge that launches DONE, which is stricter
# than DONE at its pin by DONE's own clock-to-output, and DONE within the
# period that follows.
set_output_delay -clock clk -clock_fall 0 [get_ports {code[*] done}]

# CLK_CMP is a clock leaf and gets no output delay, so that repair never
# treats it as data and pads it for hold.
