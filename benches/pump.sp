pump core charge per pulse in normal and test mode
* ------------------------------------------------------------
* pump.sp    charge per UP pulse, both modes, reset switch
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
* slots follow from 12 ns: five of 12 ns for the normal widths, five of 30 ns
* for the test widths. Each slot holds TOP at VRST for 8 ns, releases it,
* starts UP 1 ns later and reads TOP 1.5 ns after the UP pulse ends.

Vrst_in rst_src 0 pwl(0 {vdd}
+ 8n {vdd} 8.1n 0 11.05n 0 11.15n {vdd}
+ 20n {vdd} 20.1n 0 23.05n 0 23.15n {vdd}
+ 32n {vdd} 32.1n 0 35.3n 0 35.4n {vdd}
+ 44n {vdd} 44.1n 0 47.6n 0 47.7n {vdd}
+ 56n {vdd} 56.1n 0 59.9n 0 60n {vdd}
+ 68n {vdd} 68.1n 0 72.2n 0 72.3n {vdd}
+ 80n {vdd} 80.1n 0 86n 0 86.1n {vdd}
+ 110n {vdd} 110.1n 0 119.2n 0 119.3n {vdd}
+ 140n {vdd} 140.1n 0 152.4n 0 152.5n {vdd}
+ 170n {vdd} 170.1n 0 185.6n 0 185.7n {vdd}
+ 200n {vdd} 200.1n 0 218.8n 0 218.9n {vdd})

Vup_in  up_src  0 pwl(0 0
+ 9n 0 9.1n {vdd} 9.55n {vdd} 9.65n 0
+ 21n 0 21.1n {vdd} 21.25n {vdd} 21.35n 0
+ 33n 0 33.1n {vdd} 33.5n {vdd} 33.6n 0
+ 45n 0 45.1n {vdd} 45.8n {vdd} 45.9n 0
+ 57n 0 57.1n {vdd} 58.1n {vdd} 58.2n 0
+ 69n 0 69.1n {vdd} 70.4n {vdd} 70.5n 0
+ 81n 0 81.1n {vdd} 84.2n {vdd} 84.3n 0
+ 111n 0 111.1n {vdd} 117.4n {vdd} 117.5n 0
+ 141n 0 141.1n {vdd} 150.6n {vdd} 150.7n 0
+ 171n 0 171.1n {vdd} 183.8n {vdd} 183.9n 0
+ 201n 0 201.1n {vdd} 217n {vdd} 217.1n 0)

Rrst_in rst_src rst_a   50
Rup_in  up_src  up_a    50
Xrstbuf rst_a 0 0 vdd vdd rsttop sky130_fd_sc_hd__buf_2
Xupbuf  up_a  0 0 vdd vdd up     sky130_fd_sc_hd__buf_16

* ------------------------------------------------------------
* Pump core
* ------------------------------------------------------------

Xpump iref trim2 trim1 trim0 test up rsttop top vrst vdd 0 cp_core

.save v(top) v(vrst)
.tran 10p 72n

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
run
let width = vector(5)
let charge = vector(5)
let k = 0
let missing = 0
foreach w $normal_widths
  let t_release = 12n + k * 12n + 8.9n
  let t_read = 12n + k * 12n + 10.5n + $w
  let vrst_rel = -1
  let top_end = -1
  meas tran vrst_rel find v(vrst) at=$&t_release
  meas tran top_end find v(top) at=$&t_read
  if vrst_rel < 0 | top_end < 0
    let missing = missing + 1
  end
  let width[k] = $w
  let charge[k] = 2.9p * (vrst_rel - top_end)
  let k = k + 1
end
let slope = (mean(width * charge) - mean(width) * mean(charge)) / (mean(width * width) - mean(width) ^ 2)
let intercept = mean(charge) - slope * mean(width)
let icp_ua = slope * 1e6
let toff_ps = intercept / slope * 1e12
* a failed meas keeps its old value, so a missing reading withholds the figures
if missing = 0
  echo "icp_ua = $&icp_ua"
  echo "toff_ps = $&toff_ps"
else
  echo "normal mode: $&missing readings missing"
end
set icp_normal = "$&slope"

* test mode, slots 6 to 10
alterparam test_mode = 1
reset
tran 10p 222n
let width = vector(5)
let charge = vector(5)
let k = 0
let missing = 0
foreach w $test_widths
  let t_release = 72n + k * 30n + 8.9n
  let t_read = 72n + k * 30n + 10.5n + $w
  let vrst_rel = -1
  let top_end = -1
  meas tran vrst_rel find v(vrst) at=$&t_release
  meas tran top_end find v(top) at=$&t_read
  if vrst_rel < 0 | top_end < 0
    let missing = missing + 1
  end
  let width[k] = $w
  let charge[k] = 2.9p * (vrst_rel - top_end)
  let k = k + 1
end
let slope = (mean(width * charge) - mean(width) * mean(charge)) / (mean(width * width) - mean(width) ^ 2)
let icp_test_ua = slope * 1e6
let ratio_error_pct = (16 * slope / $icp_normal - 1) * 100
if missing = 0
  echo "icp_test_ua = $&icp_test_ua"
  echo "ratio_error_pct = $&ratio_error_pct"
else
  echo "test mode: $&missing readings missing"
end
.endc

.end
