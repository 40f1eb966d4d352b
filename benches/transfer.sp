bristdc transfer over 16 gaps from 0 to 1 ns at 20 MS/s
* ----------------------------------------------------------------------------
* transfer.sp    whole-converter sweep of 16 edge gaps
* ----------------------------------------------------------------------------
* The gaps k/15 ns run in the order 0 15 1 14 ... 7 8, so every large code
* follows a small one and memory of the last code shows. The frame is a
* sixteenth of a clock period longer than 16 periods, so the input edges
* take every phase against CLK once over the sweep.

.include $ROOT/cells/bristdc.spice
.include $ROOT/cells/sar_ctrl_cosim.spice

.param period = {50n + 3.125n / 16}
.param start  = 24.375n
.param width  = 24.9n
.param step   = {1n / 15}

* ----------------------------------------------------------------------------
* Edges
* ----------------------------------------------------------------------------
.include $ROOT/benches/fixture.spice
vquiet vdd_disturb 0 0
vtest  test_source 0 0
vref   ref_source  0 pulse(0 {vdd} {start} 100p 100p {width} {period})

* one OSC pulse a conversion, in series so that they add up to one train
vosc0  osc_s1  0       pulse(0 {vdd} {start +  0*period +  0*step} 100p 100p {width} 1)
vosc1  osc_s2  osc_s1  pulse(0 {vdd} {start +  1*period + 15*step} 100p 100p {width} 1)
vosc2  osc_s3  osc_s2  pulse(0 {vdd} {start +  2*period +  1*step} 100p 100p {width} 1)
vosc3  osc_s4  osc_s3  pulse(0 {vdd} {start +  3*period + 14*step} 100p 100p {width} 1)
vosc4  osc_s5  osc_s4  pulse(0 {vdd} {start +  4*period +  2*step} 100p 100p {width} 1)
vosc5  osc_s6  osc_s5  pulse(0 {vdd} {start +  5*period + 13*step} 100p 100p {width} 1)
vosc6  osc_s7  osc_s6  pulse(0 {vdd} {start +  6*period +  3*step} 100p 100p {width} 1)
vosc7  osc_s8  osc_s7  pulse(0 {vdd} {start +  7*period + 12*step} 100p 100p {width} 1)
vosc8  osc_s9  osc_s8  pulse(0 {vdd} {start +  8*period +  4*step} 100p 100p {width} 1)
vosc9  osc_s10 osc_s9  pulse(0 {vdd} {start +  9*period + 11*step} 100p 100p {width} 1)
vosc10 osc_s11 osc_s10 pulse(0 {vdd} {start + 10*period +  5*step} 100p 100p {width} 1)
vosc11 osc_s12 osc_s11 pulse(0 {vdd} {start + 11*period + 10*step} 100p 100p {width} 1)
vosc12 osc_s13 osc_s12 pulse(0 {vdd} {start + 12*period +  6*step} 100p 100p {width} 1)
vosc13 osc_s14 osc_s13 pulse(0 {vdd} {start + 13*period +  9*step} 100p 100p {width} 1)
vosc14 osc_s15 osc_s14 pulse(0 {vdd} {start + 14*period +  7*step} 100p 100p {width} 1)
vosc15 osc_source osc_s15 pulse(0 {vdd} {start + 15*period +  8*step} 100p 100p {width} 1)

.save v(ref) v(osc) v(done) v(vdd) v(code7) v(code6) v(code5) v(code4)
+ v(code3) v(code2) v(code1) v(code0) v(xtdc.top)

.options klu
.tran 50p 820n

* ----------------------------------------------------------------------------
* Read-out
* ----------------------------------------------------------------------------
* Each conversion prints one line: its gap at the pins, its code one
* nanosecond after DONE rises, and the time from the later edge to DONE.
.control
run
let half = 0.5 * v(vdd)[0]
let index = 1
while index le 16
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
