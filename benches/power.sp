bristdc power at 20 MS/s with a 500 ps input
* ----------------------------------------------------------------------------
* power.sp    average power of every supply and reference pin
* ----------------------------------------------------------------------------
* Power is averaged over four whole frames after the first conversion. The
* logic view in d_cosim draws nothing from VDD, so the sum is printed as
* analog_mw (analog blocks and logic output buffers) and not as the macro's
* power_mw, which needs the logic as kit cells.

.include $ROOT/cells/bristdc.spice
.include $ROOT/cells/sar_ctrl_cosim.spice

.param period = 50n
.param start  = 24.375n
.param width  = 24.9n
.param gap    = 500p

.include $ROOT/benches/fixture.spice
vquiet vdd_disturb 0 0
vtest  test_source 0 0
vref   ref_source  0 pulse(0 {vdd} {start} 100p 100p {width} {period})
vosc   osc_source  0 pulse(0 {vdd} {start + gap} 100p 100p {width} {period})

.save v(vdd) v(vdd_source) v(iref) i(vvdd) i(vvrst) i(vvrefdac) v(done)

.options klu
.tran 50p 274.375n

.control
run
meas tran current_vdd     avg i(vvdd)     from=74.375n to=274.375n
meas tran current_vrst    avg i(vvrst)    from=74.375n to=274.375n
meas tran current_vrefdac avg i(vvrefdac) from=74.375n to=274.375n
meas tran voltage_iref    avg v(iref)     from=74.375n to=274.375n
meas tran voltage_vdd     avg v(vdd_source) from=74.375n to=274.375n
let half = 0.5 * voltage_vdd
meas tran conversions     when v(done)=$&half rise=5
let vdd_power     = -voltage_vdd * current_vdd
let vrst_power    = -1.2 * current_vrst
let vrefdac_power = -0.5 * current_vrefdac
let iref_power    = 20u * voltage_iref
let analog_mw  = (vdd_power + vrst_power + vrefdac_power + iref_power) * 1e3
let vdd_mw     = vdd_power * 1e3
let vrst_mw    = vrst_power * 1e3
let vrefdac_mw = vrefdac_power * 1e3
let iref_mw    = iref_power * 1e3
print vdd_mw vrst_mw vrefdac_mw iref_mw analog_mw
.endc
.end
