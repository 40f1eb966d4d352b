bristdc gain at both ends of the supply range
* ----------------------------------------------------------------------------
* supply.sp    converter gain at 1.71 and 1.89 V
* ----------------------------------------------------------------------------
* Four gaps from 0.25 to 1 ns run at 1.71 V, then again at 1.89 V.

.include $ROOT/cells/bristdc.spice
.include $ROOT/cells/sar_ctrl_cosim.spice

.param period = 50n
.param start  = 40n
.param width  = 24.9n

.include $ROOT/benches/fixture.spice
vquiet vdd_disturb 0 0
vtest  test_source 0 0
vref   ref_source  0 pulse(0 {vdd} {start} 100p 100p {width} {period})

vosc0  osc_s1     0       pulse(0 {vdd} {start + 0*period + 0.25n} 100p 100p {width} 1)
vosc1  osc_s2     osc_s1  pulse(0 {vdd} {start + 1*period + 1.00n} 100p 100p {width} 1)
vosc2  osc_s3     osc_s2  pulse(0 {vdd} {start + 2*period + 0.50n} 100p 100p {width} 1)
vosc3  osc_source osc_s3  pulse(0 {vdd} {start + 3*period + 0.75n} 100p 100p {width} 1)

.save v(ref) v(osc) v(done) v(vdd) v(code7) v(code6) v(code5) v(code4)
+ v(code3) v(code2) v(code1) v(code0)

.options klu
.tran 50p 240n

* ----------------------------------------------------------------------------
* Read-out
* ----------------------------------------------------------------------------
.control
foreach supply low high
  if $supply eq low
    alterparam vdd = 1.71
  else
    alterparam vdd = 1.89
  end
  reset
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
    echo "supply_$supply $&index gap_ps $&gap_ps code $&code"
    let index = index + 1
  end
end
.endc
.end
