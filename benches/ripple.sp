bristdc supply ripple at a 500 ps input
* ----------------------------------------------------------------------------
* ripple.sp    code shift under a square ripple on VDD
* ----------------------------------------------------------------------------
* The first conversion runs on a quiet supply. The 50 mVpp, 93 MHz square
* ripple with 1 ns edges then starts, centred on the nominal supply, for ten
* more. The deck runs twice, the second time with the ripple half a period
* later, and prints every code under its phase.

.include $ROOT/cells/bristdc.spice
.include $ROOT/cells/sar_ctrl_cosim.spice

.param period        = 50n
.param start         = 40n
.param width         = 24.9n
.param gap           = 500p
.param ripple_period = {1 / 93meg}
.param ripple_start  = 85n
.param ripple_delay  = 0

.include $ROOT/benches/fixture.spice
vtest  test_source 0 0
vref   ref_source  0 pulse(0 {vdd} {start} 100p 100p {width} {period})
vosc   osc_source  0 pulse(0 {vdd} {start + gap} 100p 100p {width} {period})

* ----------------------------------------------------------------------------
* Ripple
* ----------------------------------------------------------------------------
* a 0 to 50 mV square in series with a -25 mV step that starts with it
vsquare ripple_step vdd_disturb pulse(0 50m {ripple_start + ripple_delay} 1n 1n
+ {ripple_period / 2 - 1n} {ripple_period})
vstep   ripple_step 0 pwl(0 0 {ripple_start + ripple_delay} 0 {ripple_start + ripple_delay + 1n} -25m)

.save v(ref) v(osc) v(done) v(vdd) v(code7) v(code6) v(code5) v(code4)
+ v(code3) v(code2) v(code1) v(code0)

.options klu
.tran 50p 595n

* ----------------------------------------------------------------------------
* Read-out
* ----------------------------------------------------------------------------
.control
foreach phase a b
  if $phase eq b
    alterparam ripple_delay = 5.37634n
    reset
  end
  run
  let half = 0.5 * v(vdd)[0]
  let index = 1
  while index le 11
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
    echo "ripple_$phase $&index code $&code"
    let index = index + 1
  end
end
.endc
.end
