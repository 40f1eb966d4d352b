bristdc gain at both ends of the supply range
* ----------------------------------------------------------------------------
* supply.sp    converter gain at 1.71 and 1.89 V
* ----------------------------------------------------------------------------
* Four gaps from 0.25 to 1 ns run at 1.71 V. VDD then moves to 1.89 V, one
* conversion lets the bias settle, and the four gaps run again. REF, OSC and
* CLK keep the levels of the corner's supply, as from an outside driver. One
* transient holds both supplies because the co-simulated logic cannot be
* restarted by a reset.

.include $ROOT/cells/bristdc.spice
.include $ROOT/cells/sar_ctrl_cosim.spice

.param period = 50n
.param start  = 24.375n
.param width  = 24.9n

.include $ROOT/benches/fixture.spice
vstep  vdd_disturb 0 pwl(0 {1.71 - vdd} 216.375n {1.71 - vdd} 220.375n {1.89 - vdd})
vtest  test_source 0 0
vref   ref_source  0 pulse(0 {vdd} {start} 100p 100p {width} {period})

vosc0  osc_s1     0       pulse(0 {vdd} {start + 0*period + 0.25n} 100p 100p {width} 1)
vosc1  osc_s2     osc_s1  pulse(0 {vdd} {start + 1*period + 1.00n} 100p 100p {width} 1)
vosc2  osc_s3     osc_s2  pulse(0 {vdd} {start + 2*period + 0.50n} 100p 100p {width} 1)
vosc3  osc_s4     osc_s3  pulse(0 {vdd} {start + 3*period + 0.75n} 100p 100p {width} 1)
vosc4  osc_s5     osc_s4  pulse(0 {vdd} {start + 4*period + 0.50n} 100p 100p {width} 1)
vosc5  osc_s6     osc_s5  pulse(0 {vdd} {start + 5*period + 0.25n} 100p 100p {width} 1)
vosc6  osc_s7     osc_s6  pulse(0 {vdd} {start + 6*period + 1.00n} 100p 100p {width} 1)
vosc7  osc_s8     osc_s7  pulse(0 {vdd} {start + 7*period + 0.50n} 100p 100p {width} 1)
vosc8  osc_source osc_s8  pulse(0 {vdd} {start + 8*period + 0.75n} 100p 100p {width} 1)

.save v(ref) v(osc) v(done) v(vdd) v(code7) v(code6) v(code5) v(code4)
+ v(code3) v(code2) v(code1) v(code0)

.options klu
.tran 50p 470n

* ----------------------------------------------------------------------------
* Read-out
* ----------------------------------------------------------------------------
* Conversion 5 runs while VDD moves and is not used.
.control
run
let half = 0.5 * vecmax(v(ref))
let index = 1
while index le 9
  meas tran tref when v(ref)=$&half rise=$&index
  meas tran tosc when v(osc)=$&half rise=$&index
  meas tran tdone when v(done)=0.855 rise=$&index
  let tread = tdone + 1n
  let code = 0
  let weight = 1
  foreach bit code0 code1 code2 code3 code4 code5 code6 code7
    meas tran level find v($bit) at=$&tread
    if level gt 0.855
      let code = code + weight
    end
    let weight = 2 * weight
  end
  let gap_ps = (tosc - tref) * 1e12
  if index le 4
    echo "supply_low $&index gap_ps $&gap_ps code $&code"
  end
  if index ge 6
    echo "supply_high $&index gap_ps $&gap_ps code $&code"
  end
  let index = index + 1
end
.endc
.end
