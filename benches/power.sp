bristdc power at 20 MS/s with a 500 ps input
* ----------------------------------------------------------------------------
* power.sp    average power of every supply and reference pin
* ----------------------------------------------------------------------------
* The logic runs as kit cells from build/rtl/sar_ctrl_cells.spice (make the
* netlist with tools/synth.tcl first). Power is averaged over four whole
* frames after the first conversion.

.include $ROOT/cells/bristdc.spice
.include $ROOT/build/rtl/sar_ctrl_cells.spice

* ----------------------------------------------------------------------------
* Logic with its own ammeter
* ----------------------------------------------------------------------------
* The ammeter sits in this wrapper so that the product netlist carries none.
.subckt sar_ctrl CLK RST_N EVT D7 D6 D5 D4 D3 D2 D1 D0 TRIM2 TRIM1 TRIM0
+ CLK_CMP ARM RSTTOP CMPEN OFS
+ TRIAL7 TRIAL6 TRIAL5 TRIAL4 TRIAL3 TRIAL2 TRIAL1 TRIAL0
+ THERM7 THERM6 THERM5 THERM4 THERM3 THERM2 THERM1
+ CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 DONE VDD VSS
vlogic VDD vdd_logic 0
xcells CLK RST_N EVT D7 D6 D5 D4 D3 D2 D1 D0 TRIM2 TRIM1 TRIM0
+ CLK_CMP ARM RSTTOP CMPEN OFS
+ TRIAL7 TRIAL6 TRIAL5 TRIAL4 TRIAL3 TRIAL2 TRIAL1 TRIAL0
+ THERM7 THERM6 THERM5 THERM4 THERM3 THERM2 THERM1
+ CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 DONE vdd_logic VSS sar_ctrl_cells
.ends sar_ctrl

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
.param period = 50n
.param start  = 24.375n
.param width  = 24.9n
.param gap    = 500p

.include $ROOT/benches/fixture.spice
vquiet vdd_disturb 0 0
vtest  test_source 0 0
vref   ref_source  0 pulse(0 {vdd} {start} 100p 100p {width} {period})
vosc   osc_source  0 pulse(0 {vdd} {start + gap} 100p 100p {width} {period})

.save v(vdd) v(vdd_source) v(iref) v(done) i(vvdd) i(vvrst) i(vvrefdac) i(v.xtdc.xlogic.vlogic)

.options klu
.tran 50p 274.375n

* ----------------------------------------------------------------------------
* Power
* ----------------------------------------------------------------------------
* The window holds four frames, and the fifth DONE must come inside the run,
* so a run with a lost conversion fails on its measure.
.control
run
meas tran current_vdd     avg i(vvdd)     from=74.375n to=274.375n
meas tran current_vrst    avg i(vvrst)    from=74.375n to=274.375n
meas tran current_vrefdac avg i(vvrefdac) from=74.375n to=274.375n
meas tran current_logic   avg i(v.xtdc.xlogic.vlogic) from=74.375n to=274.375n
meas tran voltage_iref    avg v(iref)     from=74.375n to=274.375n
meas tran voltage_vdd     avg v(vdd_source) from=74.375n to=274.375n
meas tran voltage_macro   avg v(vdd)      from=74.375n to=274.375n
let half = 0.5 * voltage_vdd
meas tran done_fifth      when v(done)=$&half rise=5

let vdd_power     = -voltage_vdd * current_vdd
let vrst_power    = -1.2 * current_vrst
let vrefdac_power = -0.5 * current_vrefdac
let iref_power    = 20u * voltage_iref

let vdd_mw        = vdd_power * 1e3
let vrst_mw       = vrst_power * 1e3
let vrefdac_mw    = vrefdac_power * 1e3
let iref_mw       = iref_power * 1e3
let logic_mw      = voltage_macro * current_logic * 1e3
let power_mw      = (vdd_power + vrst_power + vrefdac_power + iref_power) * 1e3
let done_fifth_ns = done_fifth * 1e9
print vdd_mw vrst_mw vrefdac_mw iref_mw logic_mw power_mw done_fifth_ns
.endc
.end
