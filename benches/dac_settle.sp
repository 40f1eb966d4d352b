dac_settle: cdac settling at the comparator sampling instant
* ----------------------------------------------------------------------------
* dac_settle.sp    DAC settling after trial and release edges
* ----------------------------------------------------------------------------
* TRIAL7 rises at 2 ns, a 0.8 ns ABOVE pulse releases bit 7 at 14 ns as a
* decision does, TRIAL6 rises at 27 ns and TRIAL0 at 40 ns. TOP floats on its
* pump and switch load as in a conversion.

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------
vvdd     vdd     0 {vdd}
vvss     vss     0 0
vvrefdac vrefdac_source 0 0.5
rvrefdac vrefdac_source vrefdac 50

* ----------------------------------------------------------------------------
* Trial lines and decision through kit buffers
* ----------------------------------------------------------------------------
vtrial7 trial7_in 0 pwl(0 0  2n 0  2.1n {vdd})
vtrial6 trial6_in 0 pwl(0 0 27n 0 27.1n {vdd})
vtrial0 trial0_in 0 pwl(0 0 40n 0 40.1n {vdd})
vabove  above_in  0 pwl(0 0 14n 0 14.1n {vdd} 14.9n {vdd} 15n 0)
vlow    low 0 0

xb7    trial7_in vss vss vdd vdd trial7 sky130_fd_sc_hd__buf_2
xb6    trial6_in vss vss vdd vdd trial6 sky130_fd_sc_hd__buf_2
xb5    low       vss vss vdd vdd trial5 sky130_fd_sc_hd__buf_2
xb4    low       vss vss vdd vdd trial4 sky130_fd_sc_hd__buf_2
xb3    low       vss vss vdd vdd trial3 sky130_fd_sc_hd__buf_2
xb2    low       vss vss vdd vdd trial2 sky130_fd_sc_hd__buf_2
xb1    low       vss vss vdd vdd trial1 sky130_fd_sc_hd__buf_2
xb0    trial0_in vss vss vdd vdd trial0 sky130_fd_sc_hd__buf_2
xbofs  low       vss vss vdd vdd ofs    sky130_fd_sc_hd__buf_2
xbabv  above_in  vss vss vdd vdd above  sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Device under test and TOP load
* ----------------------------------------------------------------------------
xdac top ofs trial7 trial6 trial5 trial4 trial3 trial2 trial1 trial0 above
+    d7 d6 d5 d4 d3 d2 d1 d0 vrefdac vdd vss cdac
cpump top vss 0.35p
.ic v(top)=1.0

* trtol 1 below a 20 ps cap gives the figures of a fixed 2 ps step within
* 0.01 LSB in a fifth of the time. A 50 ps cap moved ss_cold by 0.013 LSB.
.options klu trtol=1
.tran 2p 52n 0 20p
.save v(top) v(trial7) v(trial6) v(trial0) v(xdac.p7) v(vdd)

* ----------------------------------------------------------------------------
* Read-out
* ----------------------------------------------------------------------------
* TOP is read 1 ns after each edge and again 10 ns later (at the end of the
* run for the last edge). The MSB edge is its plate's own crossing, so the
* latch and driver delays count against the settling time.
.control
run
let half = v(vdd)[0] / 2
let plate_half = 0.25

meas tran t_trial7  when v(trial7)=$&half rise=1
meas tran t_release when v(xdac.p7)=$&plate_half fall=1
meas tran t_trial6  when v(trial6)=$&half rise=1
meas tran t_trial0  when v(trial0)=$&half rise=1

meas tran v_start find v(top) at=1.5n
meas tran v_lsb_before find v(top) at=39.5n
meas tran v_end find v(top) at=51.5n
echo "settle_basis 1 v_start $&v_start v_lsb_before $&v_lsb_before v_end $&v_end"

let t_soon  = t_trial7 + 1n
let t_final = t_trial7 + 11n
if t_final gt 51.5n
  let t_final = 51.5n
end
meas tran v_soon  find v(top) at=$&t_soon
meas tran v_final find v(top) at=$&t_final
echo "settle_edge t_trial7 time $&t_trial7 v_soon $&v_soon v_final $&v_final"

let t_soon  = t_release + 1n
let t_final = t_release + 11n
if t_final gt 51.5n
  let t_final = 51.5n
end
meas tran v_soon  find v(top) at=$&t_soon
meas tran v_final find v(top) at=$&t_final
echo "settle_edge t_release time $&t_release v_soon $&v_soon v_final $&v_final"

let t_soon  = t_trial6 + 1n
let t_final = t_trial6 + 11n
if t_final gt 51.5n
  let t_final = 51.5n
end
meas tran v_soon  find v(top) at=$&t_soon
meas tran v_final find v(top) at=$&t_final
echo "settle_edge t_trial6 time $&t_trial6 v_soon $&v_soon v_final $&v_final"

let t_soon  = t_trial0 + 1n
let t_final = t_trial0 + 11n
if t_final gt 51.5n
  let t_final = 51.5n
end
meas tran v_soon  find v(top) at=$&t_soon
meas tran v_final find v(top) at=$&t_final
echo "settle_edge t_trial0 time $&t_trial0 v_soon $&v_soon v_final $&v_final"
.endc

.end
