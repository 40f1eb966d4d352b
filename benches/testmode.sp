bristdc test-mode gain against normal gain
* ----------------------------------------------------------------------------
* testmode.sp    16 x test gain against normal gain, before trim
* ----------------------------------------------------------------------------
* REF runs at 10 MHz as on the tester. Five normal gaps from 0.2 to 1 ns come
* first, then TEST rises and five gate pulses from 3.2 to 16 ns follow.

.include $ROOT/cells/bristdc.spice
.include $ROOT/cells/sar_ctrl_cosim.spice

.param period = 100n
.param start  = 40n
.param width  = 45n

.include $ROOT/benches/fixture.spice
vquiet vdd_disturb 0 0
vtest  test_source 0 pwl(0 0 {start + 4*period + 60n} 0 {start + 4*period + 60.1n} {vdd})
vref   ref_source  0 pulse(0 {vdd} {start} 100p 100p {width} {period})

* one OSC pulse a conversion, in series so that they add up to one train
vosc0  osc_s1     0       pulse(0 {vdd} {start + 0*period + 0.2n} 100p 100p {width} 1)
vosc1  osc_s2     osc_s1  pulse(0 {vdd} {start + 1*period + 0.4n} 100p 100p {width} 1)
vosc2  osc_s3     osc_s2  pulse(0 {vdd} {start + 2*period + 0.6n} 100p 100p {width} 1)
vosc3  osc_s4     osc_s3  pulse(0 {vdd} {start + 3*period + 0.8n} 100p 100p {width} 1)
vosc4  osc_s5     osc_s4  pulse(0 {vdd} {start + 4*period + 1.0n} 100p 100p {width} 1)
vosc5  osc_s6     osc_s5  pulse(0 {vdd} {start + 5*period + 3.2n} 100p 100p {width} 1)
vosc6  osc_s7     osc_s6  pulse(0 {vdd} {start + 6*period + 6.4n} 100p 100p {width} 1)
vosc7  osc_s8     osc_s7  pulse(0 {vdd} {start + 7*period + 9.6n} 100p 100p {width} 1)
vosc8  osc_s9     osc_s8  pulse(0 {vdd} {start + 8*period + 12.8n} 100p 100p {width} 1)
vosc9  osc_source osc_s9  pulse(0 {vdd} {start + 9*period + 16n} 100p 100p {width} 1)

.save v(ref) v(osc) v(done) v(vdd) v(code7) v(code6) v(code5) v(code4)
+ v(code3) v(code2) v(code1) v(code0)

.options klu
.tran 50p 1.04u

* ----------------------------------------------------------------------------
* Read-out
* ----------------------------------------------------------------------------
.control
run
let half = 0.5 * v(vdd)[0]
let index = 1
while index le 10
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
  if index le 5
    echo "normal $&index gap_ps $&gap_ps code $&code"
  else
    echo "test $&index gap_ps $&gap_ps code $&code"
  end
  let index = index + 1
end
.endc
.end
