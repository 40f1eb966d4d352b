bristdc codes outside the 0 to 1 ns sweep
* ----------------------------------------------------------------------------
* range.sp    codes at gaps of -8, -7, +8 and +10 ns
* ----------------------------------------------------------------------------
* Each gap is held for three frames at 20 MHz, so that a lost edge shows as
* codes that alternate. ARM stays low for about 45 ns after the later edge,
* and an edge in that time is not seen.

.include $ROOT/cells/bristdc.spice
.include $ROOT/cells/sar_ctrl_cosim.spice

.param period = 50n
.param start  = 34.375n
.param width  = 24.9n

.include $ROOT/benches/fixture.spice
vquiet vdd_disturb 0 0
vtest  test_source 0 0
vref   ref_source  0 pulse(0 {vdd} {start} 100p 100p {width} {period})

* OSC leads by 8 and 7 ns, then lags by 8 and 10 ns, three frames each
vosc0  osc_s1     0       pulse(0 {vdd} {start - 8n}                100p 100p {width} {period} 3)
vosc1  osc_s2     osc_s1  pulse(0 {vdd} {start + 3*period - 7n}     100p 100p {width} {period} 3)
vosc2  osc_s3     osc_s2  pulse(0 {vdd} {start + 6*period + 8n}     100p 100p {width} {period} 3)
vosc3  osc_source osc_s3  pulse(0 {vdd} {start + 9*period + 10n}    100p 100p {width} {period} 3)

.save v(ref) v(osc) v(done) v(vdd) v(code7) v(code6) v(code5) v(code4)
+ v(code3) v(code2) v(code1) v(code0)

.options klu
.tran 50p 645n

* ----------------------------------------------------------------------------
* Read-out
* ----------------------------------------------------------------------------
* Every DONE is read, however many there are.
.control
run
let half = 0.5 * v(vdd)[0]
let index = 1
let finished = 0
while finished eq 0
  let tdone = -1
  meas tran tdone when v(done)=$&half rise=$&index
  if tdone lt 0
    let finished = 1
  else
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
    let done_ns = tdone * 1e9
    echo "range_code $&index done_ns $&done_ns code $&code"
    let index = index + 1
  end
end
.endc
.end
