bristdc half of the 16-gap sweep at a set TRIM code
* ----------------------------------------------------------------------------
* trim_sweep.sp    eight conversions of the 16-gap sweep at a TRIM code
* ----------------------------------------------------------------------------
* Half 0 holds the first eight conversions of the transfer sweep's order
* (gaps k/15 ns for k = 0 15 1 14 2 13 3 12) and half 1 the last eight
* (4 11 5 10 6 9 7 8). Half 1 starts eight sixteenths of a clock period
* later, so each conversion meets CLK at the phase it has in the whole sweep.
* The run starts from an operating point at its TRIM code, which stands for
* the tester's wait of 1 us or more after setting it.

.include $ROOT/cells/bristdc.spice
.include $ROOT/cells/sar_ctrl_cosim.spice

.param sweep_half = 0
.param period     = {50n + 3.125n / 16}
.param start      = {24.375n + sweep_half * 8 * 3.125n / 16}
.param width      = 24.9n
.param step       = {1n / 15}
.param k0         = {sweep_half ? 4 : 0}
.param k1         = {sweep_half ? 11 : 15}
.param k2         = {sweep_half ? 5 : 1}
.param k3         = {sweep_half ? 10 : 14}
.param k4         = {sweep_half ? 6 : 2}
.param k5         = {sweep_half ? 9 : 13}
.param k6         = {sweep_half ? 7 : 3}
.param k7         = {sweep_half ? 8 : 12}

.include $ROOT/benches/fixture.spice
vquiet vdd_disturb 0 0
vtest  test_source 0 0
vref   ref_source  0 pulse(0 {vdd} {start} 100p 100p {width} {period})

* one OSC pulse a conversion, in series so that they add up to one train
vosc0  osc_s1     0      pulse(0 {vdd} {start + 0*period + k0*step} 100p 100p {width} 1)
vosc1  osc_s2     osc_s1 pulse(0 {vdd} {start + 1*period + k1*step} 100p 100p {width} 1)
vosc2  osc_s3     osc_s2 pulse(0 {vdd} {start + 2*period + k2*step} 100p 100p {width} 1)
vosc3  osc_s4     osc_s3 pulse(0 {vdd} {start + 3*period + k3*step} 100p 100p {width} 1)
vosc4  osc_s5     osc_s4 pulse(0 {vdd} {start + 4*period + k4*step} 100p 100p {width} 1)
vosc5  osc_s6     osc_s5 pulse(0 {vdd} {start + 5*period + k5*step} 100p 100p {width} 1)
vosc6  osc_s7     osc_s6 pulse(0 {vdd} {start + 6*period + k6*step} 100p 100p {width} 1)
vosc7  osc_source osc_s7 pulse(0 {vdd} {start + 7*period + k7*step} 100p 100p {width} 1)

.save v(ref) v(osc) v(done) v(vdd) v(code7) v(code6) v(code5) v(code4)
+ v(code3) v(code2) v(code1) v(code0)

.options klu
.tran 50p 420n

* ----------------------------------------------------------------------------
* Read-out
* ----------------------------------------------------------------------------
* Each conversion prints its gap at the pins, its code one nanosecond after
* DONE rises, and the time from the later edge to DONE.
.control
run
let half = 0.5 * v(vdd)[0]
let index = 1
while index le 8
  meas tran tref when v(ref)=$&half rise=$&index
  meas tran tosc when v(osc)=$&half rise=$&index
  meas tran tdone when v(done)=$&half rise=$&index
  let tlater = tref
  if tosc gt tref
    let tlater = tosc
  end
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
  let done_ns = (tdone - tlater) * 1e9
  echo "conversion $&index gap_ps $&gap_ps code $&code done_ns $&done_ns"
  let index = index + 1
end
.endc
.end
