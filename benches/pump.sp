pump core charge per pulse in normal and test mode
* ------------------------------------------------------------
* pump.sp    TOP step per UP pulse, drift, reset switch
* ------------------------------------------------------------

.include $ROOT/cells/cdac.spice
.include $ROOT/cells/comparator.spice

.param trim = 4 test_mode = 0

* slot timing
.param slot   = {test_mode ? 30n : 15n}
.param width1 = {test_mode ? 3.2n  : 0.25n}
.param width2 = {test_mode ? 7.5n  : 0.5n}
.param width3 = {test_mode ? 11.7n : 0.75n}
.param width4 = {test_mode ? 16n   : 1n}
.param slot1  = 12n
.param slot2  = {slot1 + slot}
.param slot3  = {slot2 + slot}
.param slot4  = {slot3 + slot}
.param slot5  = {slot4 + 49.5n + width4}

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
Itest   0        top     dc 0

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
Vtest   test_src   0    {test_mode * vdd}
Rtherm7 therm7_src therm7 1k
Rtherm6 therm6_src therm6 1k
Rtherm5 therm5_src therm5 1k
Rtherm4 therm4_src therm4 1k
Rtherm3 therm3_src therm3 1k
Rtherm2 therm2_src therm2 1k
Rtherm1 therm1_src therm1 1k
Rtest   test_src   test   1k
Vlow    low        0      0

* ------------------------------------------------------------
* RSTTOP, UP and the MSB plate
* ------------------------------------------------------------

* A 0.5 ns pulse at 9 ns brings the cascode sources from their rest level,
* which only the first pulse after a long rest sees. Each of the four
* measured slots releases TOP 1 ns before UP rises and reads it 3 ns after
* UP falls. The fourth holds TOP released for 38 ns after its pulse for the
* drift over the 35 ns after that reading. The fifth raises the MSB plate on
* a released TOP, which gives 128 LSB, and only the normal-mode run reaches
* it.

* The readings wait 3 ns because the hold switches park the cascode sources
* in the first 2 ns after UP falls, at ss_cold, and couple that step into
* TOP. In the converter the first plate moves at least two clock periods
* after UP falls, so the step is part of each conversion's charge.

Vrst_in rst_src 0 pwl(0 {vdd}
+ 8n {vdd} 8.1n 0 11.05n 0 11.15n {vdd}
+ {slot1+8n} {vdd} {slot1+8.1n} 0 {slot1+13.05n+width1} 0 {slot1+13.15n+width1} {vdd}
+ {slot2+8n} {vdd} {slot2+8.1n} 0 {slot2+13.05n+width2} 0 {slot2+13.15n+width2} {vdd}
+ {slot3+8n} {vdd} {slot3+8.1n} 0 {slot3+13.05n+width3} 0 {slot3+13.15n+width3} {vdd}
+ {slot4+8n} {vdd} {slot4+8.1n} 0 {slot4+48.7n+width4} 0 {slot4+48.8n+width4} {vdd}
+ {slot5+8n} {vdd} {slot5+8.1n} 0 {slot5+12n} 0 {slot5+12.1n} {vdd})

Vup_in  up_src  0 pwl(0 0
+ 9n 0 9.1n {vdd} 9.55n {vdd} 9.65n 0
+ {slot1+9n} 0 {slot1+9.1n} {vdd} {slot1+9n+width1} {vdd} {slot1+9.1n+width1} 0
+ {slot2+9n} 0 {slot2+9.1n} {vdd} {slot2+9n+width2} {vdd} {slot2+9.1n+width2} 0
+ {slot3+9n} 0 {slot3+9.1n} {vdd} {slot3+9n+width3} {vdd} {slot3+9.1n+width3} 0
+ {slot4+9n} 0 {slot4+9.1n} {vdd} {slot4+9n+width4} {vdd} {slot4+9.1n+width4} 0)

Vmsb_in msb_src 0 pwl(0 0 {slot5+10n} 0 {slot5+10.1n} {vdd})

Rrst_in rst_src rst_a   50
Rup_in  up_src  up_a    50
Rmsb_in msb_src msb_a   50
Xrstbuf rst_a 0 0 vdd vdd rsttop sky130_fd_sc_hd__buf_2
Xupbuf  up_a  0 0 vdd vdd up_b   sky130_fd_sc_hd__buf_2
Xmsbbuf msb_a 0 0 vdd vdd b7     sky130_fd_sc_hd__buf_2
Xlowbuf low   0 0 vdd vdd plate  sky130_fd_sc_hd__buf_2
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
Xdac  top plate b7 plate plate plate plate plate plate plate above
+     d7 d6 d5 d4 d3 d2 d1 d0 vrefdac vdd 0 cdac
Xcmp  top vrst clk plate above vdd 0 comparator

.save v(top) v(vrst) v(up) v(vdd) v(b7)
* The truncation error sets the time step at trtol 1, below a 50 ps cap. At tt
* the charge slope moved 0.01% and t_off 0.35 ps from a fixed 10 ps limit, in
* a third of the time.
.options klu trtol=1
.tran 50p 122n

.control
* reset switch, TOP held at VRST by RSTTOP at t = 0, with and without a
* current pushed into TOP
op
let offset = v(top) - v(vrst)
echo "reset_point 0 current_a 0 offset_v $&offset"
alter itest dc = 10u
op
let offset = v(top) - v(vrst)
echo "reset_point 1 current_a 10e-6 offset_v $&offset"
alter itest dc = 0

* One record a slot. Widths are taken at the UP pin at half VDD, as in the
* PFD bench, so the intercept holds the pump's own charge and no driver skew.
* A failed meas keeps its old value, so every reading starts at -1 and a
* missing one is reported, which makes tools/post.tcl refuse the run.
* ngspice drops vectors made by let with each new plot, so the run count is
* a variable
set test_run = 0
foreach mode normal test
  if $test_run
    alterparam test_mode = 1
    reset
    tran 50p 168n
  else
    tran 50p 122n
  end
  let half = v(vdd)[0] / 2
  let missing = 0
  let slot_index = 1
  while slot_index le 4
    let pulse = slot_index + 1
    let top_start = -1
    let top_end = -1
    let up_on = -1
    let up_off = -1
    meas tran up_on when v(up)=$&half rise=$&pulse
    meas tran up_off when v(up)=$&half fall=$&pulse
    let t_before = up_on - 0.2n
    let t_read = up_off + 3n
    meas tran top_start find v(top) at=$&t_before
    meas tran top_end find v(top) at=$&t_read
    if top_start < 0 | top_end < 0 | up_on < 0 | up_off < 0
      let missing = missing + 1
    end
    let width_ps = (up_off - up_on) * 1e12
    let drop_mv = (top_start - top_end) * 1e3
    echo "pulse_$mode $&slot_index width_ps $&width_ps drop_mv $&drop_mv"
    let slot_index = slot_index + 1
  end

  * drift over 35 ns after the charge reading of the last pulse
  let up_off = -1
  let top_early = -1
  let top_late = -1
  meas tran up_off when v(up)=$&half fall=5
  let t_early = up_off + 3n
  let t_late = up_off + 38n
  meas tran top_early find v(top) at=$&t_early
  meas tran top_late find v(top) at=$&t_late
  if top_early < 0 | top_late < 0 | up_off < 0
    let missing = missing + 1
  end
  let drift_mv = (top_late - top_early) * 1e3
  echo "drift_$mode 1 drift_mv $&drift_mv"

  * MSB plate step on a released TOP, normal mode only
  if $test_run = 0
    let msb_on = -1
    let top_low = -1
    let top_high = -1
    meas tran msb_on when v(b7)=$&half rise=1
    let t_low = msb_on - 0.2n
    let t_high = msb_on + 1.8n
    meas tran top_low find v(top) at=$&t_low
    meas tran top_high find v(top) at=$&t_high
    if top_low < 0 | top_high < 0 | msb_on < 0
      let missing = missing + 1
    end
    let step_mv = (top_high - top_low) * 1e3
    echo "msb_$mode 1 step_mv $&step_mv"
  end

  if missing > 0
    echo "$mode mode: $&missing readings missing"
  end
  set test_run = 1
end
.endc

.end
