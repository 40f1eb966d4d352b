model parameters of the comparator on the DAC
* ----------------------------------------------------------------------------
* model_comp.sp    comparator threshold and delay with the DAC on TOP
* ----------------------------------------------------------------------------
* The blocks come from the header and netlist that tools/transfer.tcl puts
* after the title line.

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------
vvdd     vdd_source 0 {vdd}
rvdd     vdd_source vdd 0.1
iiref    0 iref 20u
riref    iref 0 1meg
vvrefdac vrefdac_source 0 0.5
rvrefdac vrefdac_source vrefdac 50
vvrst    vrst_source 0 1.2
rvrst    vrst_source vrst 50

vhigh  high 0 {vdd}
vlow   low  0 0
rt7    low  therm7 1k
rt6    low  therm6 1k
rt5    low  therm5 1k
rt4    high therm4 1k
rt3    high therm3 1k
rt2    high therm2 1k
rt1    high therm1 1k
rtest  low  test   1k

* ----------------------------------------------------------------------------
* Controls
* ----------------------------------------------------------------------------
* OFS and TRIAL7 rise while RSTTOP still holds TOP, so TOP starts near VRST
* with the plates of the MSB trial. CMPEN rises at 11 ns.
vclk    clk_source    0 pulse(0 {vdd} 0.3n 100p 100p 1.4625n 3.125n)
vrst_in rsttop_source 0 pwl(0 {vdd} 8n {vdd} 8.1n 0)
vofs_in ofs_source    0 pwl(0 0 3n 0 3.1n {vdd})
vmsb_in msb_source    0 pwl(0 0 3n 0 3.1n {vdd})
ven_in  cmpen_source  0 pwl(0 0 11n 0 11.1n {vdd})

rclk    clk_source    clk      50
rrst_in rsttop_source rsttop_a 50
rofs_in ofs_source    ofs_a    50
rmsb_in msb_source    msb_a    50
ren_in  cmpen_source  cmpen_a  50

xbuf_clkcmp clk      0 0 vdd vdd clkcmp sky130_fd_sc_hd__buf_2
xbuf_rsttop rsttop_a 0 0 vdd vdd rsttop sky130_fd_sc_hd__buf_2
xbuf_ofs    ofs_a    0 0 vdd vdd ofs    sky130_fd_sc_hd__buf_2
xbuf_trial7 msb_a    0 0 vdd vdd trial7 sky130_fd_sc_hd__buf_2
xbuf_cmpen  cmpen_a  0 0 vdd vdd cmpen  sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* TOP ramp
* ----------------------------------------------------------------------------
* An ideal current keeps TOP at its own impedance. About 20 mV is drawn off
* in 2 ns after RSTTOP opens, then TOP rises by about 0.5 mV a clock period
* on 2.9 pF, so the first decision above VRST is resolved to that step.
* The rise of TOP under the known ramp current also gives its capacitance.
iramp ramp_drive 0 pwl(0 0 8.5n 0 8.6n 29u 10.5n 29u 10.6n -0.464u)
vramp top ramp_drive 0

* ----------------------------------------------------------------------------
* Blocks as in the converter
* ----------------------------------------------------------------------------
xpump iref therm7 therm6 therm5 therm4 therm3 therm2 therm1 test low rsttop top vrst vrefdac vdd 0 cp_core
xdac  top ofs trial7 low low low low low low low above
+     d7 d6 d5 d4 d3 d2 d1 d0 vrefdac vdd 0 cdac
xcmp  top vrst clkcmp cmpen above vdd 0 comparator

cw_rsttop rsttop 0 10f
cw_ofs    ofs    0 10f
cw_trial7 trial7 0 10f
cw_d7     d7     0 10f
cw_above  above  0 10f
cw_clkcmp clkcmp 0 10f
cw_top    top    0 50f

.save v(vdd) v(top) v(vrst) v(clkcmp) v(above) i(vramp)
* At the default reltol of 1e-3 the TOP readings wander by up to 0.8 LSB,
* most of the model's allowance, so this deck runs at 1e-4.
.options klu reltol=1e-4
.tran 20p 170n

* ----------------------------------------------------------------------------
* Read-out
* ----------------------------------------------------------------------------
* The run stops at the first ABOVE, which also releases the MSB plate. The
* decision before it was below, so the threshold lies between the two
* samples of TOP - VRST, each taken as CLK falls at the source.
.control
stop when v(above) > 0.9
run
let half = 0.5 * v(vdd)[0]
let period = 3.125n
let first_fall = 1.9125n
let tabove = -1
let tclk = -1
meas tran tabove when v(above)=$&half rise=1
let cycle = floor((tabove - first_fall) / period)
let t_fall = first_fall + cycle * period
let t_below = t_fall - period
let t_from = t_fall - 0.5n
meas tran tclk when v(clkcmp)=$&half fall=1 td=$&t_from
meas tran top_above find v(top) at=$&t_fall
meas tran vrst_above find v(vrst) at=$&t_fall
meas tran top_below find v(top) at=$&t_below
meas tran vrst_below find v(vrst) at=$&t_below
let above_ps = tabove * 1e12
let cmp_ps = (tabove - tclk) * 1e12
let below_uv = (top_below - vrst_below) * 1e6
let above_uv = (top_above - vrst_above) * 1e6
echo "threshold 1 above_ps $&above_ps cmp_ps $&cmp_ps below_uv $&below_uv above_uv $&above_uv"

* ramp from 14.4 ns, after the pull-down, to the last decision below
let t_ramp = first_fall + 4 * period
meas tran top_ramp find v(top) at=$&t_ramp
meas tran ramp_current avg i(vramp) from=$&t_ramp to=$&t_below
let span_ps = (t_below - t_ramp) * 1e12
let rise_uv = (top_below - top_ramp) * 1e6
let current_na = -ramp_current * 1e9
echo "charge_ramp 1 span_ps $&span_ps rise_uv $&rise_uv current_na $&current_na"
.endc
.end
