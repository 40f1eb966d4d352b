model parameters of the PFD, the pump and the reset switch
* ----------------------------------------------------------------------------
* model_pump.sp    PFD, pump charge, TOP reset and DAC step
* ----------------------------------------------------------------------------
* The blocks come from the header and netlist that tools/transfer.tcl puts
* after the title line.

* ----------------------------------------------------------------------------
* Frame timing
* ----------------------------------------------------------------------------
* Each frame opens RSTTOP and raises ARM at its start, gives REF at 3 ns and
* OSC a gap later, and closes RSTTOP again at 8 ns for 9.5 ns, about the
* three clock periods that the logic holds it. Frame 0 warms the pump up and
* is not fitted. The gaps take the interleaved order of the transfer deck.
.param frame = 17.5n
.param first = 8n
.param open0 = {first}
.param open1 = {first + 1*frame}
.param open2 = {first + 2*frame}
.param open3 = {first + 3*frame}
.param open4 = {first + 4*frame}
.param open5 = {first + 5*frame}
.param open6 = {first + 6*frame}
.param open7 = {first + 7*frame}
.param open8 = {first + 8*frame}
.param gap0 = 500p
.param gap1 = 0
.param gap2 = 1000p
.param gap3 = 66.667p
.param gap4 = 600p
.param gap5 = 133.333p
.param gap6 = 333.333p
.param gap7 = 200p

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------
vvdd     vdd_source 0 {vdd}
rvdd     vdd_source vdd 0.1
iiref    0 iref 20u
riref    iref 0 1meg
vvrefdac vrefdac_source 0 0.5
rvrefdac vrefdac_source vrefdac 50
vvrst    vrst_source 0 1.2
rvrst    vrst_source vrst 50

* trim code 4, normal mode
vhigh  high 0 {vdd}
vlow   low  0 0
rt7    low  therm7 1k
rt6    low  therm6 1k
rt5    low  therm5 1k
rt4    high therm4 1k
rt3    high therm3 1k
rt2    high therm2 1k
rt1    high therm1 1k
rtest  low  test   1k

* ----------------------------------------------------------------------------
* Edges and controls
* ----------------------------------------------------------------------------
vref ref_source 0 pwl(0 0
+ {open0+2.95n} 0 {open0+3.05n} {vdd} {open0+12n} {vdd} {open0+12.1n} 0
+ {open1+2.95n} 0 {open1+3.05n} {vdd} {open1+12n} {vdd} {open1+12.1n} 0
+ {open2+2.95n} 0 {open2+3.05n} {vdd} {open2+12n} {vdd} {open2+12.1n} 0
+ {open3+2.95n} 0 {open3+3.05n} {vdd} {open3+12n} {vdd} {open3+12.1n} 0
+ {open4+2.95n} 0 {open4+3.05n} {vdd} {open4+12n} {vdd} {open4+12.1n} 0
+ {open5+2.95n} 0 {open5+3.05n} {vdd} {open5+12n} {vdd} {open5+12.1n} 0
+ {open6+2.95n} 0 {open6+3.05n} {vdd} {open6+12n} {vdd} {open6+12.1n} 0
+ {open7+2.95n} 0 {open7+3.05n} {vdd} {open7+12n} {vdd} {open7+12.1n} 0)

vosc osc_source 0 pwl(0 0
+ {open0+2.95n+gap0} 0 {open0+3.05n+gap0} {vdd} {open0+12n+gap0} {vdd} {open0+12.1n+gap0} 0
+ {open1+2.95n+gap1} 0 {open1+3.05n+gap1} {vdd} {open1+12n+gap1} {vdd} {open1+12.1n+gap1} 0
+ {open2+2.95n+gap2} 0 {open2+3.05n+gap2} {vdd} {open2+12n+gap2} {vdd} {open2+12.1n+gap2} 0
+ {open3+2.95n+gap3} 0 {open3+3.05n+gap3} {vdd} {open3+12n+gap3} {vdd} {open3+12.1n+gap3} 0
+ {open4+2.95n+gap4} 0 {open4+3.05n+gap4} {vdd} {open4+12n+gap4} {vdd} {open4+12.1n+gap4} 0
+ {open5+2.95n+gap5} 0 {open5+3.05n+gap5} {vdd} {open5+12n+gap5} {vdd} {open5+12.1n+gap5} 0
+ {open6+2.95n+gap6} 0 {open6+3.05n+gap6} {vdd} {open6+12n+gap6} {vdd} {open6+12.1n+gap6} 0
+ {open7+2.95n+gap7} 0 {open7+3.05n+gap7} {vdd} {open7+12n+gap7} {vdd} {open7+12.1n+gap7} 0)

vrst_in rsttop_source 0 pwl(0 {vdd}
+ {open0} {vdd} {open0+0.1n} 0 {open0+8n} 0 {open0+8.1n} {vdd}
+ {open1} {vdd} {open1+0.1n} 0 {open1+8n} 0 {open1+8.1n} {vdd}
+ {open2} {vdd} {open2+0.1n} 0 {open2+8n} 0 {open2+8.1n} {vdd}
+ {open3} {vdd} {open3+0.1n} 0 {open3+8n} 0 {open3+8.1n} {vdd}
+ {open4} {vdd} {open4+0.1n} 0 {open4+8n} 0 {open4+8.1n} {vdd}
+ {open5} {vdd} {open5+0.1n} 0 {open5+8n} 0 {open5+8.1n} {vdd}
+ {open6} {vdd} {open6+0.1n} 0 {open6+8n} 0 {open6+8.1n} {vdd}
+ {open7} {vdd} {open7+0.1n} 0 {open7+8n} 0 {open7+8.1n} {vdd}
+ {open8} {vdd} {open8+0.1n} 0)

varm_in arm_source 0 pwl(0 0
+ {open0} 0 {open0+0.1n} {vdd} {open0+7.9n} {vdd} {open0+8n} 0
+ {open1} 0 {open1+0.1n} {vdd} {open1+7.9n} {vdd} {open1+8n} 0
+ {open2} 0 {open2+0.1n} {vdd} {open2+7.9n} {vdd} {open2+8n} 0
+ {open3} 0 {open3+0.1n} {vdd} {open3+7.9n} {vdd} {open3+8n} 0
+ {open4} 0 {open4+0.1n} {vdd} {open4+7.9n} {vdd} {open4+8n} 0
+ {open5} 0 {open5+0.1n} {vdd} {open5+7.9n} {vdd} {open5+8n} 0
+ {open6} 0 {open6+0.1n} {vdd} {open6+7.9n} {vdd} {open6+8n} 0
+ {open7} 0 {open7+0.1n} {vdd} {open7+7.9n} {vdd} {open7+8n} 0)

* last frame: OFS at 3 ns and TRIAL7 at 6 ns on a released TOP
vofs_in ofs_source 0 pwl(0 0 {open8+3n} 0 {open8+3.1n} {vdd})
vmsb_in msb_source 0 pwl(0 0 {open8+6n} 0 {open8+6.1n} {vdd})

rref    ref_source    ref      50
rosc    osc_source    osc      50
rrst_in rsttop_source rsttop_a 50
rarm_in arm_source    arm_a    50
rofs_in ofs_source    ofs_a    50
rmsb_in msb_source    msb_a    50

* the logic's output buffers
xbuf_rsttop rsttop_a 0 0 vdd vdd rsttop sky130_fd_sc_hd__buf_2
xbuf_arm    arm_a    0 0 vdd vdd arm    sky130_fd_sc_hd__buf_2
xbuf_ofs    ofs_a    0 0 vdd vdd ofs    sky130_fd_sc_hd__buf_2
xbuf_trial7 msb_a    0 0 vdd vdd trial7 sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Blocks as in the converter
* ----------------------------------------------------------------------------
xpfd  ref osc arm up dn evt vdd 0 pfd
xpump iref therm7 therm6 therm5 therm4 therm3 therm2 therm1 test up rsttop top vrst vrefdac vdd 0 cp_core
xdac  top ofs trial7 low low low low low low low above
+     d7 d6 d5 d4 d3 d2 d1 d0 vrefdac vdd 0 cdac
xcmp  top vrst low low above vdd 0 comparator

cw_arm    arm    0 10f
cw_rsttop rsttop 0 10f
cw_ofs    ofs    0 10f
cw_trial7 trial7 0 10f
cw_d7     d7     0 10f
cw_evt    evt    0 5f
cw_above  above  0 10f
cw_up     up     0 15f
cw_top    top    0 50f

.save v(vdd) v(ref) v(osc) v(up) v(evt) v(top) v(vrst) v(ofs) v(trial7)
* At the default reltol of 1e-3 the TOP readings wander by up to 0.8 LSB,
* most of the model's allowance, so this deck runs at 1e-4.
.options klu reltol=1e-4
.tran 20p {open8+9n}

* ----------------------------------------------------------------------------
* Read-out
* ----------------------------------------------------------------------------
* One record a frame. TOP is read 0.2 ns before UP rises and 3 ns after it
* falls, when the hold switches have parked the cascode sources, and again
* just before RSTTOP closes. Times start at -1 because a failed meas keeps
* its old value, so a missing edge gives a negative width or delay, which
* tools/transfer.tcl refuses.
.control
run
let half = 0.5 * v(vdd)[0]
let frame_length = 17.5n
let index = 1
while index le 8
  let frame_start = 8n + (index - 1) * frame_length
  let tref = -1
  let tosc = -1
  let tup_on = -1
  let tup_off = -1
  let tevt = -1
  meas tran tref when v(ref)=$&half rise=$&index
  meas tran tosc when v(osc)=$&half rise=$&index
  meas tran tup_on when v(up)=$&half rise=$&index
  meas tran tup_off when v(up)=$&half fall=$&index
  meas tran tevt when v(evt)=$&half rise=$&index
  let tlater = tref
  if tosc gt tref
    let tlater = tosc
  end

  let t_before = tup_on - 0.2n
  let t_after = tup_off + 3n
  let t_close = frame_start + 8n
  meas tran top_before find v(top) at=$&t_before
  meas tran vrst_before find v(vrst) at=$&t_before
  meas tran top_after find v(top) at=$&t_after
  meas tran top_close find v(top) at=$&t_close
  meas tran vrst_close find v(vrst) at=$&t_close

  let frame_number = index - 1
  let gap_ps = (tosc - tref) * 1e12
  let up_ps = (tup_off - tup_on) * 1e12
  let evt_ps = (tevt - tlater) * 1e12
  let drop_v = top_before - top_after
  let open_v = top_before - vrst_before
  let close_v = top_close - vrst_close
  let after_ps = (t_close - t_after) * 1e12
  echo "frame $&frame_number gap_ps $&gap_ps up_ps $&up_ps evt_ps $&evt_ps drop_v $&drop_v open_v $&open_v close_v $&close_v margin_ps $&after_ps"
  let index = index + 1
end

* OFS and MSB steps, each read 0.2 ns before and 1.8 ns after its line rises
let tofs = -1
let tmsb = -1
meas tran tofs when v(ofs)=$&half rise=1
meas tran tmsb when v(trial7)=$&half rise=1
let t_ofs_low = tofs - 0.2n
let t_msb_low = tmsb - 0.2n
let t_msb_high = tmsb + 1.8n
meas tran top_ofs_low find v(top) at=$&t_ofs_low
meas tran top_msb_low find v(top) at=$&t_msb_low
meas tran top_msb_high find v(top) at=$&t_msb_high
let ofs_v = top_msb_low - top_ofs_low
let msb_v = top_msb_high - top_msb_low
let ofs_ps = tofs * 1e12
let msb_ps = tmsb * 1e12
echo "steps 1 ofs_ps $&ofs_ps msb_ps $&msb_ps ofs_v $&ofs_v msb_v $&msb_v"
.endc
.end
