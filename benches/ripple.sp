bristdc supply ripple at a 500 ps input
* ----------------------------------------------------------------------------
* ripple.sp    code shift under a square ripple on VDD, one phase
* ----------------------------------------------------------------------------
* Conversions 1 and 2 run on a quiet supply, and 2 is the reference. A 50
* mVpp, 93 MHz square ripple with 1 ns edges, centred on the nominal supply,
* covers conversions 3 to 12. tools/ripple.tcl runs the deck once at each
* ripple phase, the second half a ripple period later against the frames.
* The first conversion after reset is not a reference, to keep any start-up
* effect out of the shift.

.include $ROOT/cells/bristdc.spice
.include $ROOT/cells/sar_ctrl_cosim.spice

.param period        = 50n
.param start         = 24.375n
.param width         = 24.9n
.param gap           = 500p
.param ripple_period = {1 / 93meg}
.param ripple_phase  = 0
.param ripple_start  = {119.375n + ripple_phase * ripple_period / 2}
.param cycles        = {46 + ripple_phase}

.include $ROOT/benches/fixture.spice
vtest  test_source 0 0
vref   ref_source  0 pulse(0 {vdd} {start} 100p 100p {width} {period})
vosc   osc_source  0 pulse(0 {vdd} {start + gap} 100p 100p {width} {period})

* ----------------------------------------------------------------------------
* Ripple
* ----------------------------------------------------------------------------
* a 0 to 50 mV square in series with a -25 mV step that lasts as long as the
* square
vsquare wave vdd_disturb pulse(0 50m {ripple_start} 1n 1n {ripple_period / 2 - 1n} {ripple_period} {cycles})
vstep   0 wave pwl(0 0 {ripple_start} 0 {ripple_start + 1n} -25m
+ {ripple_start + cycles * ripple_period} -25m {ripple_start + cycles * ripple_period + 1n} 0)

.save v(ref) v(osc) v(done) v(vdd) v(code7) v(code6) v(code5) v(code4)
+ v(code3) v(code2) v(code1) v(code0)

.options klu
.tran 50p 620n

* ----------------------------------------------------------------------------
* Read-out
* ----------------------------------------------------------------------------
.control
run
let half = 0.5 * v(vdd)[0]
let index = 1
while index le 12
  meas tran tdone when v(done)=$&half rise=$&index
  let tread = tdone + 1n
  let code = 0
  let weight = 1
  foreach bit code0 code1 code2 code3 code4 code5 code6 code7
    meas tran level find v($bit) at=$&tread
    if level gt half
      let code = code + weight
    end
    let weight = 2 * weight
  end
  if index ge 2
    echo "ripple $&index code $&code"
  end
  let index = index + 1
end
.endc
.end
