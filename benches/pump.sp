pump core charge per pulse in normal and test mode
* ------------------------------------------------------------
* pump.sp    charge per UP pulse, TOP drift, both modes, reset switch
* ------------------------------------------------------------

.param trim2=1 trim1=0 trim0=0 test_mode=0

Vdd     vdd     0       {vdd}

* ------------------------------------------------------------
* Bias, reset level and DAC stand-in
* ------------------------------------------------------------

Iref    0       iref    20u
Rshunt  iref    0       1Meg

Vvrst   vrst_src 0      1.2
Rvrst   vrst_src vrst   50

Ctop    top     0       2.9p
Itest   0       top     dc 0

* ------------------------------------------------------------
* Static controls
* ------------------------------------------------------------

Vtrim2  trim2_src 0     {trim2*vdd}
Vtrim1  trim1_src 0     {trim1*vdd}
Vtrim0  trim0_src 0     {trim0*vdd}
Vtest   test_src  0     {test_mode*vdd}
Rtrim2  trim2_src trim2 1k
Rtrim1  trim1_src trim1 1k
Rtrim0  trim0_src trim0 1k
Rtest   test_src  test  1k

* ------------------------------------------------------------
* RSTTOP and UP
* ------------------------------------------------------------

* A 0.5 ns pulse at 9 ns first brings the cascode sources down from their
* idle level, which only the first pulse after a long rest sees. Ten measured
* slots follow from 12 ns: five of 12 ns for the normal widths, one of 20 ns
* for the drift after a 0.25 ns pulse, and five of 30 ns for the test widths.
* Each slot holds TOP at VRST for 8 ns, releases it, starts UP 1 ns later and
* reads TOP 1.5 ns after the UP pulse ends. The drift slot reads TOP 0.5 ns
* and 8.5 ns after its pulse.

Vrst_in rst_src 0 pwl(0 {vdd}
+ 8n {vdd} 8.1n 0 11.05n 0 11.15n {vdd}
+ 20n {vdd} 20.1n 0 23.05n 0 23.15n {vdd}
+ 32n {vdd} 32.1n 0 35.3n 0 35.4n {vdd}
+ 44n {vdd} 44.1n 0 47.6n 0 47.7n {vdd}
+ 56n {vdd} 56.1n 0 59.9n 0 60n {vdd}
+ 68n {vdd} 68.1n 0 72.2n 0 72.3n {vdd}
+ 80n {vdd} 80.1n 0 90n 0 90.1n {vdd}
+ 100n {vdd} 100.1n 0 106n 0 106.1n {vdd}
+ 130n {vdd} 130.1n 0 139.2n 0 139.3n {vdd}
+ 160n {vdd} 160.1n 0 172.4n 0 172.5n {vdd}
+ 190n {vdd} 190.1n 0 205.6n 0 205.7n {vdd}
+ 220n {vdd} 220.1n 0 238.8n 0 238.9n {vdd})

Vup_in  up_src  0 pwl(0 0
+ 9n 0 9.1n {vdd} 9.55n {vdd} 9.65n 0
+ 21n 0 21.1n {vdd} 21.25n {vdd} 21.35n 0
+ 33n 0 33.1n {vdd} 33.5n {vdd} 33.6n 0
+ 45n 0 45.1n {vdd} 45.8n {vdd} 45.9n 0
+ 57n 0 57.1n {vdd} 58.1n {vdd} 58.2n 0
+ 69n 0 69.1n {vdd} 70.4n {vdd} 70.5n 0
+ 81n 0 81.1n {vdd} 81.25n {vdd} 81.35n 0
+ 101n 0 101.1n {vdd} 104.2n {vdd} 104.3n 0
+ 131n 0 131.1n {vdd} 137.4n {vdd} 137.5n 0
+ 161n 0 161.1n {vdd} 170.6n {vdd} 170.7n 0
+ 191n 0 191.1n {vdd} 203.8n {vdd} 203.9n 0
+ 221n 0 221.1n {vdd} 237n {vdd} 237.1n 0)

Rrst_in rst_src rst_a   50
Rup_in  up_src  up_a    50
Xrstbuf rst_a 0 0 vdd vdd rsttop sky130_fd_sc_hd__buf_2
Xupbuf  up_a  0 0 vdd vdd up_b   sky130_fd_sc_hd__buf_2

* UP driver, the last two stages of the PFD output chain
Xupd2n  up_c    up_b    0       0    sky130_fd_pr__nfet_01v8  w=5    l=0.15  ad=1.45  as=1.45  pd=10.58 ps=10.58
Xupd2p  up_c    up_b    vdd     vdd  sky130_fd_pr__pfet_01v8  w=13   l=0.15  ad=3.77  as=3.77  pd=26.58 ps=26.58
Xupd3n  up      up_c    0       0    sky130_fd_pr__nfet_01v8  w=3.1  l=0.15  ad=0.899 as=0.899 pd=6.78  ps=6.78  m=4
Xupd3p  up      up_c    vdd     vdd  sky130_fd_pr__pfet_01v8  w=10   l=0.15  ad=2.9   as=2.9   pd=20.58 ps=20.58 m=4

* ------------------------------------------------------------
* Pump core
* ------------------------------------------------------------

Xpump iref trim2 trim1 trim0 test up rsttop top vrst vdd 0 cp_core

.save v(top) v(vrst) v(up) v(vdd)
.tran 10p 92n

.control
set normal_widths = ( 0.25n 0.5n 0.8n 1.1n 1.4n )
set test_widths = ( 3.2n 6.4n 9.6n 12.8n 16n )

* reset switch resistance, TOP held at VRST by RSTTOP at t = 0
op
let offset0 = v(top) - v(vrst)
set offset0 = "$&offset0"
alter itest dc = 10u
op
let offset1 = v(top) - v(vrst)
let reset_ohm = (offset1 - $offset0) / 10e-6
echo "reset_ohm = $&reset_ohm"
alter itest dc = 0

* normal mode, slots 1 to 5
* Widths are taken at the UP pin, at half VDD as in the PFD bench, so that
* toff_ps holds the pump's own charge and no driver skew.
run
let half = v(vdd)[0] / 2
let k = 0
let missing = 0
foreach w $normal_widths
  let t_release = 12n + k * 12n + 8.9n
  let t_read = 12n + k * 12n + 10.5n + $w
  let pulse = k + 2
  let vrst_rel = -1
  let top_end = -1
  let up_on = -1
  let up_off = -1
  meas tran vrst_rel find v(vrst) at=$&t_release
  meas tran top_end find v(top) at=$&t_read
  meas tran up_on when v(up)=$&half rise=$&pulse
  meas tran up_off when v(up)=$&half fall=$&pulse
  if vrst_rel < 0 | top_end < 0 | up_on < 0 | up_off < 0
    let missing = missing + 1
  end
  let width_ps = (up_off - up_on) * 1e12
  let charge_fc = 2.9p * (vrst_rel - top_end) * 1e15
  echo "pulse_normal $&pulse width_ps $&width_ps charge_fc $&charge_fc"
  let k = k + 1
end
* a failed meas keeps its old value, so a missing reading is reported and
* tools/post.tcl refuses the run
if missing > 0
  echo "normal mode: $&missing readings missing"
end

* UP edges (10 to 90%) on the 1.4 ns pulse
let edge_low = v(vdd)[0] / 10
let edge_high = v(vdd)[0] * 0.9
let up_rise = -1
let up_fall = -1
meas tran up_rise trig v(up) val=$&edge_low rise=6 targ v(up) val=$&edge_high rise=6
meas tran up_fall trig v(up) val=$&edge_high fall=6 targ v(up) val=$&edge_low fall=6
let up_rise_ps = up_rise * 1e12
let up_fall_ps = up_fall * 1e12
if up_rise > 0 & up_fall > 0
  echo "up_rise_ps = $&up_rise_ps"
  echo "up_fall_ps = $&up_fall_ps"
end

* drift after a short pulse, slot 6
let top_early = -1
let top_late = -1
meas tran top_early find v(top) at=81.85n
meas tran top_late find v(top) at=89.85n
let drift_mv = (top_late - top_early) * 1000
if top_early > 0 & top_late > 0
  echo "drift_mv = $&drift_mv"
else
  echo "drift: readings missing"
end

* test mode, slots 7 to 11
alterparam test_mode = 1
reset
tran 10p 242n
let half = v(vdd)[0] / 2
let k = 0
let missing = 0
foreach w $test_widths
  let t_release = 92n + k * 30n + 8.9n
  let t_read = 92n + k * 30n + 10.5n + $w
  let pulse = k + 8
  let vrst_rel = -1
  let top_end = -1
  let up_on = -1
  let up_off = -1
  meas tran vrst_rel find v(vrst) at=$&t_release
  meas tran top_end find v(top) at=$&t_read
  meas tran up_on when v(up)=$&half rise=$&pulse
  meas tran up_off when v(up)=$&half fall=$&pulse
  if vrst_rel < 0 | top_end < 0 | up_on < 0 | up_off < 0
    let missing = missing + 1
  end
  let width_ps = (up_off - up_on) * 1e12
  let charge_fc = 2.9p * (vrst_rel - top_end) * 1e15
  echo "pulse_test $&pulse width_ps $&width_ps charge_fc $&charge_fc"
  let k = k + 1
end
if missing > 0
  echo "test mode: $&missing readings missing"
end
.endc

.end
