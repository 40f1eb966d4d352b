pfd block bench
* ------------------------------------------------------------
* pfd.sp    PFD reset pulse, gap transfer and event latch
* ------------------------------------------------------------

* ------------------------------------------------------------
* supply and inputs
* ------------------------------------------------------------
Vdd      vdd       0         {vdd}
Vsupply  vdd       vdd_pfd   0

Vref     ref_src   0   pulse(0 {vdd} 25n 100p 100p 35n 50n)
Rref     ref_src   ref       50

* OSC edges at gaps of -0.5, 0, 0.25, 0.5, 1.0 and 1.28 ns after REF
Vosc     osc_src   0   pwl(
+  24.50n 0  24.60n {vdd}  59.60n {vdd}  59.70n 0
+  75.00n 0  75.10n {vdd} 110.10n {vdd} 110.20n 0
+ 125.25n 0 125.35n {vdd} 160.35n {vdd} 160.45n 0
+ 175.50n 0 175.60n {vdd} 210.60n {vdd} 210.70n 0
+ 226.00n 0 226.10n {vdd} 261.10n {vdd} 261.20n 0
+ 276.28n 0 276.38n {vdd} 311.38n {vdd} 311.48n 0 )
Rosc     osc_src   osc       50

* ARM falls 10 ns after each event and rises 20 ns later, while REF and OSC are still high
Varm     arm_src   0   pulse(0 {vdd} 5n 100p 100p 30n 50n)
Xarm     arm_src   0   0   vdd   vdd   arm   sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------
* block and loads
* ------------------------------------------------------------
Xpfd     ref  osc  arm  up  dn  evt  vdd_pfd  0  pfd
Cup      up        0         150f
Cevt     evt       0         5f

* trtol 1 below a 50 ps cap moved the reset pulse by 0.3 ps at most from a
* 5 ps cap, in a sixth of the time.
.options klu trtol=1
.tran 2p 325n 0 50p

.control
save v(vdd) v(ref) v(osc) v(up) v(evt) i(vsupply)
run

let supply   = v(vdd)[0]
let half     = supply/2
let first    = 25n
let period   = 50n
compose gap values -0.5 0 0.25 0.5 1.0 1.28

* Every reading starts at a value that fails its check in tools/post.tcl,
* because a failed meas keeps the value it had.
let k = 0
while k < 6
  let start = first + k*period - 5n
  let later = first + k*period + 0.1n/2
  if gap[k] > 0
    let later = later + gap[k]*1n
  end

  * UP width
  let w = -1
  meas tran w trig v(up) val=$&half rise=1 td=$&start targ v(up) val=$&half fall=1 td=$&start
  let gap_ps = gap[k] * 1000
  let up_ps = w * 1e12
  echo "pulse $&k gap_ps $&gap_ps up_ps $&up_ps"

  * EVT delay from the later edge
  let d = -1
  let from = later - 1n
  meas tran d trig at=$&later targ v(evt) val=$&half rise=1 td=$&from
  let delay_ps = d * 1e12

  * EVT held until ARM falls
  let hold_from = later + 1n
  let hold_to = first + k*period + 9.5n
  let h = -1
  meas tran h min v(evt) from=$&hold_from to=$&hold_to

  * EVT cleared by ARM
  let check = first + k*period + 48n
  let e = supply
  meas tran e find v(evt) at=$&check

  * UP quiet while ARM is low and both inputs are high
  let quiet_from = first + k*period + 25n
  let quiet_to = first + k*period + 48n
  let u = supply
  meas tran u max v(up) from=$&quiet_from to=$&quiet_to
  echo "event $&k delay_ps $&delay_ps hold_v $&h clear_v $&e quiet_v $&u"

  let k = k + 1
end

* UP edges (10 to 90%) at the 1.0 ns event, supply current over six 50 ns frames
let low  = supply/10
let high = 0.9*supply
let r = -1
let f = -1
meas tran r trig v(up) val=$&low rise=1 td=220n targ v(up) val=$&high rise=1 td=220n
meas tran f trig v(up) val=$&high fall=1 td=220n targ v(up) val=$&low fall=1 td=220n
let rise_ps = r*1e12
let fall_ps = f*1e12
echo "up_edges 0 rise_ps $&rise_ps fall_ps $&fall_ps"
let i_avg = 0
meas tran i_avg avg i(vsupply) from=20n to=320n
echo "supply 0 vdd_v $&supply current_a $&i_avg"
.endc
.end
