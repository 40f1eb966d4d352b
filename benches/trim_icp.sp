pump core charge rate at each trim code
* ------------------------------------------------------------
* trim_icp.sp    I_CP at each TRIM code
* ------------------------------------------------------------

.include $ROOT/cells/cdac.spice
.include $ROOT/cells/comparator.spice

.param trim = 4
.param test = 0

* slot timing
.param slot1  = 12n
.param slot2  = 27n
.param slot3  = 42n
.param width1 = 0.5n
.param width2 = 1n

Vdd     vdd     0       {vdd}

* ------------------------------------------------------------
* Bias and references
* ------------------------------------------------------------

Iref    0        iref    20u
Rshunt  iref     0       1Meg
Vvrst   vrst_src 0       1.2
Rvrst   vrst_src vrst    50
Vref    vref_src 0       0.5
Rref    vref_src vrefdac 50
* 210 fC: 100 uA for 2 ns and half of each 0.1 ns edge
Ical    0        top     pulse(0 100u {slot3+9n} 100p 100p 2n 1)

* ------------------------------------------------------------
* Static controls
* ------------------------------------------------------------

Vtherm7 therm7_src 0    {trim >= 7 ? vdd : 0}
Vtherm6 therm6_src 0    {trim >= 6 ? vdd : 0}
Vtherm5 therm5_src 0    {trim >= 5 ? vdd : 0}
Vtherm4 therm4_src 0    {trim >= 4 ? vdd : 0}
Vtherm3 therm3_src 0    {trim >= 3 ? vdd : 0}
Vtherm2 therm2_src 0    {trim >= 2 ? vdd : 0}
Vtherm1 therm1_src 0    {trim >= 1 ? vdd : 0}
Rtherm7 therm7_src therm7 1k
Rtherm6 therm6_src therm6 1k
Rtherm5 therm5_src therm5 1k
Rtherm4 therm4_src therm4 1k
Rtherm3 therm3_src therm3 1k
Rtherm2 therm2_src therm2 1k
Rtherm1 therm1_src therm1 1k
Vlow    low        0      0
Vtest   test_src   0      {test * vdd}
Rtest   test_src   test   1k

* MSB trial after the calibration, in the default code's longer run only
Vmsb    msb_src    0      pwl(0 0 55n 0 55.1n {vdd})
Rmsb    msb_src    msb_a  50

* ------------------------------------------------------------
* RSTTOP and UP
* ------------------------------------------------------------

* The pulse at 9 ns brings the cascode sources from their rest level, as in
* the pump bench. Each later slot releases TOP 1 ns before UP rises and reads
* it 3 ns after UP falls, once the hold switches have parked the cascode
* sources. At the default code a third slot holds TOP released for the
* calibration charge, which gives the capacitance of TOP.

Vrst_in rst_src 0 pwl(0 {vdd}
+ 8n {vdd} 8.1n 0 11.05n 0 11.15n {vdd}
+ {slot1+8n} {vdd} {slot1+8.1n} 0 {slot1+13.05n+width1} 0 {slot1+13.15n+width1} {vdd}
+ {slot2+8n} {vdd} {slot2+8.1n} 0 {slot2+13.05n+width2} 0 {slot2+13.15n+width2} {vdd}
+ {slot3+8n} {vdd} {slot3+8.1n} 0)

Vup_in  up_src  0 pwl(0 0
+ 9n 0 9.1n {vdd} 9.55n {vdd} 9.65n 0
+ {slot1+9n} 0 {slot1+9.1n} {vdd} {slot1+9n+width1} {vdd} {slot1+9.1n+width1} 0
+ {slot2+9n} 0 {slot2+9.1n} {vdd} {slot2+9n+width2} {vdd} {slot2+9.1n+width2} 0)

Rrst_in rst_src rst_a   50
Rup_in  up_src  up_a    50
Xrstbuf rst_a 0 0 vdd vdd rsttop sky130_fd_sc_hd__buf_2
Xupbuf  up_a  0 0 vdd vdd up_b   sky130_fd_sc_hd__buf_2
Xlowbuf low   0 0 vdd vdd plate  sky130_fd_sc_hd__buf_2
Xmsbbuf msb_a 0 0 vdd vdd trial7 sky130_fd_sc_hd__buf_2
Xclkbuf low   0 0 vdd vdd clk    sky130_fd_sc_hd__buf_2

* UP driver, the last two stages of the PFD output chain
Xupd2n  up_c    up_b    0       0    sky130_fd_pr__nfet_01v8  w=5    l=0.15  ad=1.45  as=1.45  pd=10.58 ps=10.58
Xupd2p  up_c    up_b    vdd     vdd  sky130_fd_pr__pfet_01v8  w=13   l=0.15  ad=3.77  as=3.77  pd=26.58 ps=26.58
Xupd3n  up      up_c    0       0    sky130_fd_pr__nfet_01v8  w=3.1  l=0.15  ad=0.899 as=0.899 pd=6.78  ps=6.78  m=4
Xupd3p  up      up_c    vdd     vdd  sky130_fd_pr__pfet_01v8  w=10   l=0.15  ad=2.9   as=2.9   pd=20.58 ps=20.58 m=4

* ------------------------------------------------------------
* Pump core and its TOP load
* ------------------------------------------------------------

Xpump iref therm7 therm6 therm5 therm4 therm3 therm2 therm1 test up rsttop top vrst vrefdac vdd 0 cp_core
Xdac  top plate trial7 plate plate plate plate plate plate plate above
+     d7 d6 d5 d4 d3 d2 d1 d0 vrefdac vdd 0 cdac
Xcmp  top vrst clk plate above vdd 0 comparator

.save v(top) v(up) v(vdd)
.options klu

* ------------------------------------------------------------
* Read-out
* ------------------------------------------------------------
.control
* Each code starts from its own operating point, because a TRIM step takes
* about 1 us to settle on the IREF line. Readings start at -1, since a failed
* meas keeps its old value, and tools/post.tcl refuses them. The 50 ps step
* limit gave I_CP within 0.1% of a 10 ps limit at tt.
foreach code 0 1 2 3 4 5 6 7
  alterparam trim = $code
  reset
  if $code = 4
    tran 50p 58n
  else
    tran 50p 41n
  end
  let half = v(vdd)[0] / 2

  * charge of the two pulses
  let pulse = 2
  while pulse le 3
    let width = -1
    let up_on = -1
    let up_off = -1
    let top_before = -1
    let top_after = -1
    meas tran width trig v(up) val=$&half rise=$&pulse targ v(up) val=$&half fall=$&pulse
    meas tran up_on when v(up)=$&half rise=$&pulse
    meas tran up_off when v(up)=$&half fall=$&pulse
    let t_before = up_on - 0.2n
    let t_after = up_off + 3n
    meas tran top_before find v(top) at=$&t_before
    meas tran top_after find v(top) at=$&t_after
    echo "charge $&pulse code $code width_s $&width top_before_v $&top_before top_after_v $&top_after"
    let pulse = pulse + 1
  end

  * calibration charge on the released TOP, at the default code only
  if $code = 4
    let top_before = -1
    let top_after = -1
    meas tran top_before find v(top) at=50.8n
    meas tran top_after find v(top) at=54.4n
    echo "calibration 0 charge_c 2.1e-13 top_before_v $&top_before top_after_v $&top_after"
    let top_before = -1
    let top_after = -1
    meas tran top_before find v(top) at=54.9n
    meas tran top_after find v(top) at=57.9n
    echo "msb_step 0 top_before_v $&top_before top_after_v $&top_after"
  end
end

* test mode at the default code, from its own operating point with TEST high
alterparam trim = 4
alterparam test = 1
reset
tran 50p 41n
let half = v(vdd)[0] / 2
let pulse = 2
while pulse le 3
  let width = -1
  let up_on = -1
  let up_off = -1
  let top_before = -1
  let top_after = -1
  meas tran width trig v(up) val=$&half rise=$&pulse targ v(up) val=$&half fall=$&pulse
  meas tran up_on when v(up)=$&half rise=$&pulse
  meas tran up_off when v(up)=$&half fall=$&pulse
  let t_before = up_on - 0.2n
  let t_after = up_off + 3n
  meas tran top_before find v(top) at=$&t_before
  meas tran top_after find v(top) at=$&t_after
  echo "test_charge $&pulse width_s $&width top_before_v $&top_before top_after_v $&top_after"
  let pulse = pulse + 1
end
.endc

.end
