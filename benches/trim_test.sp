bristdc test-mode step of the trim procedure
* ----------------------------------------------------------------------------
* trim_test.sp    five gate pulses in test mode at default TRIM
* ----------------------------------------------------------------------------
* The run starts from an operating point with TEST already high, which stands
* for the tester's wait of 1 us or more after raising it. REF runs at the
* tester's 100 ns period, and the five pulses from 3.2 to 16 ns are read in
* the order the tester applies them.

.include $ROOT/cells/bristdc.spice
.include $ROOT/cells/sar_ctrl_cosim.spice

.param start = 24.375n
.param frame = 100n
.param width = 50n

.include $ROOT/benches/fixture.spice
vquiet vdd_disturb 0 0
vtest  test_source 0 {vdd}
vref   ref_source  0 pulse(0 {vdd} {start} 100p 100p {width} {frame})

* one OSC pulse a frame, in series so that they add up to one train
vosc0  osc_s1     0      pulse(0 {vdd} {start + 0*frame + 3.2n}  100p 100p {width} 1)
vosc1  osc_s2     osc_s1 pulse(0 {vdd} {start + 1*frame + 6.4n}  100p 100p {width} 1)
vosc2  osc_s3     osc_s2 pulse(0 {vdd} {start + 2*frame + 9.6n}  100p 100p {width} 1)
vosc3  osc_s4     osc_s3 pulse(0 {vdd} {start + 3*frame + 12.8n} 100p 100p {width} 1)
vosc4  osc_source osc_s4 pulse(0 {vdd} {start + 4*frame + 16n}   100p 100p {width} 1)

.save v(ref) v(osc) v(done) v(vdd) v(code7) v(code6) v(code5) v(code4)
+ v(code3) v(code2) v(code1) v(code0)

.options klu
.tran 50p 482n

* ----------------------------------------------------------------------------
* Read-out
* ----------------------------------------------------------------------------
* Each pulse prints its width at the pins and its code one nanosecond after
* DONE rises.
.control
run
let half = 0.5 * v(vdd)[0]
let index = 1
while index le 5
  meas tran tref when v(ref)=$&half rise=$&index
  meas tran tosc when v(osc)=$&half rise=$&index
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
  let gap_ps = (tosc - tref) * 1e12
  echo "pulse $&index gap_ps $&gap_ps code $&code"
  let index = index + 1
end
.endc
.end
