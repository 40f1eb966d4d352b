bristdc test-mode gain against normal gain
* ----------------------------------------------------------------------------
* testmode.sp    one mode of the test-mode ratio bench
* ----------------------------------------------------------------------------
* tools/testmode.tcl runs this deck twice, once a mode, each time from an
* operating point with TEST already in place, because the cascode lines take
* hundreds of nanoseconds to follow TEST. Normal mode takes four gaps from
* 0.25 to 1 ns at 20 MHz, test mode four gate pulses from 3.2 to 16 ns in
* frames of 70 ns. The tester runs REF at 100 ns or slower, but 70 ns still
* holds the longest pulse and its conversion and saves simulation time.

.include $ROOT/cells/bristdc.spice
.include $ROOT/cells/sar_ctrl_cosim.spice

.param test_mode = 0
.param start     = 24.375n
.param frame     = {test_mode ? 70n : 50n}
.param width     = {test_mode ? 35n : 24.9n}
.param gap1      = {test_mode ? 3.2n : 0.25n}
.param gap2      = {test_mode ? 7.5n : 0.5n}
.param gap3      = {test_mode ? 11.7n : 0.75n}
.param gap4      = {test_mode ? 16n : 1n}

.include $ROOT/benches/fixture.spice
vquiet vdd_disturb 0 0
vtest  test_source 0 {test_mode * vdd}
vref   ref_source  0 pulse(0 {vdd} {start} 100p 100p {width} {frame})

* one OSC pulse a conversion, in series so that they add up to one train
vosc0  osc_s1     0       pulse(0 {vdd} {start + 0*frame + gap1} 100p 100p {width} 1)
vosc1  osc_s2     osc_s1  pulse(0 {vdd} {start + 1*frame + gap2} 100p 100p {width} 1)
vosc2  osc_s3     osc_s2  pulse(0 {vdd} {start + 2*frame + gap3} 100p 100p {width} 1)
vosc3  osc_source osc_s3  pulse(0 {vdd} {start + 3*frame + gap4} 100p 100p {width} 1)

.save v(ref) v(osc) v(done) v(vdd) v(code7) v(code6) v(code5) v(code4)
+ v(code3) v(code2) v(code1) v(code0)

.options klu
.tran 50p 300n

* ----------------------------------------------------------------------------
* Read-out
* ----------------------------------------------------------------------------
.control
run
let half = 0.5 * v(vdd)[0]
let index = 1
while index le 4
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
  echo "conversion $&index gap_ps $&gap_ps code $&code"
  let index = index + 1
end
.endc
.end
