bristdc trim procedure on the transistors
* ----------------------------------------------------------------------------
* trim.sp    one step of the tester's trim procedure
* ----------------------------------------------------------------------------

.include $ROOT/cells/bristdc.spice
.include $ROOT/cells/sar_ctrl_cosim.spice

* tools/trim.tcl sets these three lines for each run
.param test_step = 1
.param trim_code = 4
.tran 50p 1520n

* TEST or TRIM moves at 10 ns, from an operating point at TEST low and TRIM
* 100. The conversion in the first frame only brings the converter out of
* its rest, and the five after it are read, 1 us or more after the change.
.param change = 10n
.param start  = {24.375n + 300 * 3.125n}
.param frame  = {test_step ? 100n : 50n}
.param width  = {test_step ? 50n : 24.9n}
.param gap0   = {test_step ? 3.2n : 0.25n}
.param gap1   = {test_step ? 3.2n : 0.2n}
.param gap2   = {test_step ? 6.4n : 0.4n}
.param gap3   = {test_step ? 9.6n : 0.6n}
.param gap4   = {test_step ? 12.8n : 0.8n}
.param gap5   = {test_step ? 16n : 1n}
.param trim2  = {trim_code >= 4 ? 1 : 0}
.param trim1  = {trim_code - 4 * trim2 >= 2 ? 1 : 0}
.param trim0  = {trim_code - 4 * trim2 - 2 * trim1}

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------
vvdd     vdd_source 0 {vdd}
rvdd     vdd_source vdd 0.1
rvss     vss 0 0.1
iiref    0 iref 20u
riref    iref 0 1meg
vvrefdac vrefdac_source 0 0.5
rvrefdac vrefdac_source vrefdac 50
vvrst    vrst_source 0 1.2
rvrst    vrst_source vrst 50

* ----------------------------------------------------------------------------
* TEST, TRIM and reset
* ----------------------------------------------------------------------------
vtest   test_source  0 pwl(0 0 {change} 0 {change + 0.1n} {test_step * vdd})
vtrim2  trim2_source 0 pwl(0 {vdd} {change} {vdd} {change + 0.1n} {trim2 * vdd})
vtrim1  trim1_source 0 pwl(0 0 {change} 0 {change + 0.1n} {trim1 * vdd})
vtrim0  trim0_source 0 pwl(0 0 {change} 0 {change + 0.1n} {trim0 * vdd})
rtest   test_source  test  1k
rtrim2  trim2_source trim2 1k
rtrim1  trim1_source trim1 1k
rtrim0  trim0_source trim0 1k
vrst_n  rst_n_source 0 pwl(0 0 5n 0 5.1n {vdd})
rrst_n  rst_n_source rst_n 1k

* ----------------------------------------------------------------------------
* Clock and edges
* ----------------------------------------------------------------------------
vclk  clk_source 0 pulse(0 {vdd} 0.3n 100p 100p 1.4625n 3.125n)
rclk  clk_source clk 50
vref  ref_source 0 pulse(0 {vdd} {start} 100p 100p {width} {frame})
rref  ref_source ref 50

* one OSC pulse a frame, in series so that they add up to one train
vosc0 osc_s1     0      pulse(0 {vdd} {start + 0*frame + gap0} 100p 100p {width} 1)
vosc1 osc_s2     osc_s1 pulse(0 {vdd} {start + 1*frame + gap1} 100p 100p {width} 1)
vosc2 osc_s3     osc_s2 pulse(0 {vdd} {start + 2*frame + gap2} 100p 100p {width} 1)
vosc3 osc_s4     osc_s3 pulse(0 {vdd} {start + 3*frame + gap3} 100p 100p {width} 1)
vosc4 osc_s5     osc_s4 pulse(0 {vdd} {start + 4*frame + gap4} 100p 100p {width} 1)
vosc5 osc_source osc_s5 pulse(0 {vdd} {start + 5*frame + gap5} 100p 100p {width} 1)
rosc  osc_source osc 50

* ----------------------------------------------------------------------------
* Converter and output loads
* ----------------------------------------------------------------------------
xtdc vdd vss ref osc clk rst_n test trim2 trim1 trim0 iref vrefdac vrst
+ code7 code6 code5 code4 code3 code2 code1 code0 done bristdc

cl7 code7 0 2f
cl6 code6 0 2f
cl5 code5 0 2f
cl4 code4 0 2f
cl3 code3 0 2f
cl2 code2 0 2f
cl1 code1 0 2f
cl0 code0 0 2f
cld done  0 2f

.save v(ref) v(osc) v(done) v(vdd) v(code7) v(code6) v(code5) v(code4)
+ v(code3) v(code2) v(code1) v(code0)

.options klu

* ----------------------------------------------------------------------------
* Read-out
* ----------------------------------------------------------------------------
.control
run
let half = 0.5 * v(vdd)[0]
let index = 2
while index le 6
  let gap = -1
  let delay = -1
  let tdone = -1
  meas tran gap trig v(ref) val=$&half rise=$&index targ v(osc) val=$&half rise=$&index
  meas tran delay trig v(osc) val=$&half rise=$&index targ v(done) val=$&half rise=$&index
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
  echo "conversion $&index gap_s $&gap done_s $&delay code $&code"
  let index = index + 1
end
.endc
.end
