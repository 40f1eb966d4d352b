dac_settle: cdac settling at the comparator sampling instant
* ------------------------------------------------------------
* dac_settle.sp    DAC settling after SAR moves
* ------------------------------------------------------------

* ------------------------------------------------------------
* supplies and references
* ------------------------------------------------------------
Vdd     vdd     0 {vdd}
Vss     vss     0 0
Vrefdac vrefsrc 0 0.5
Rrefdac vrefsrc vrefdac 50

* ------------------------------------------------------------
* control sources and kit buffers
* ------------------------------------------------------------
* B7 rises at 2 ns and falls at 15 ns with B6 rising, B0 rises at 28 ns
Va7  a7  0 pwl(0 0  2n 0  2.1n {vdd}  15n {vdd}  15.1n 0)
Va6  a6  0 pwl(0 0 15n 0 15.1n {vdd})
Va0  a0  0 pwl(0 0 28n 0 28.1n {vdd})
Vlow alow 0 0

Xb7   a7   vss vss vdd vdd b7   sky130_fd_sc_hd__buf_2
Xb6   a6   vss vss vdd vdd b6   sky130_fd_sc_hd__buf_2
Xb5   alow vss vss vdd vdd b5   sky130_fd_sc_hd__buf_2
Xb4   alow vss vss vdd vdd b4   sky130_fd_sc_hd__buf_2
Xb3   alow vss vss vdd vdd b3   sky130_fd_sc_hd__buf_2
Xb2   alow vss vss vdd vdd b2   sky130_fd_sc_hd__buf_2
Xb1   alow vss vss vdd vdd b1   sky130_fd_sc_hd__buf_2
Xb0   a0   vss vss vdd vdd b0   sky130_fd_sc_hd__buf_2
Xbofs alow vss vss vdd vdd ofs  sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------
* device under test and TOP load
* ------------------------------------------------------------
Xdac top ofs b7 b6 b5 b4 b3 b2 b1 b0 vrefdac vdd vss cdac
Cpump top vss 0.35p
.ic v(top)=1.0

.tran 2p 40n
.save v(top) v(b7) v(b6) v(b0) v(vdd)

* ------------------------------------------------------------
* measurements
* ------------------------------------------------------------
.control
run
let half = v(vdd)[0] / 2

meas tran t_msb  when v(b7)=$&half rise=1
meas tran t_b7dn when v(b7)=$&half fall=1
meas tran t_b6up when v(b6)=$&half rise=1
meas tran t_lsb  when v(b0)=$&half rise=1

* the two-bit move is timed from the earlier of its two edges
let t_move = t_b7dn
if t_b6up < t_b7dn
  let t_move = t_b6up
end

* B0 step, from just before its edge to the end of the run
meas tran v_before  find v(top) at=27.5n
meas tran v_lsb_end find v(top) at=39.5n
let vlsb = v_lsb_end - v_before

* TOP 1 ns after each edge against 10 ns later
let ts1 = t_msb + 1n
let tf1 = t_msb + 11n
let ts2 = t_move + 1n
let tf2 = t_move + 11n
let ts3 = t_lsb + 1n
meas tran v1s find v(top) at=$&ts1
meas tran v1f find v(top) at=$&tf1
meas tran v2s find v(top) at=$&ts2
meas tran v2f find v(top) at=$&tf2
meas tran v3s find v(top) at=$&ts3

let e1 = abs(v1s - v1f) / vlsb
let e2 = abs(v2s - v2f) / vlsb
let e3 = abs(v3s - v_lsb_end) / vlsb
let settle = e1
if e2 > settle
  let settle = e2
end
if e3 > settle
  let settle = e3
end
let vlsb_mv = vlsb * 1000
let msb_step_mv = (v1f - 1.0) * 1000

echo "msb_step_mv = $&msb_step_mv"
echo "msb_err_lsb = $&e1"
echo "move_err_lsb = $&e2"
echo "small_err_lsb = $&e3"
echo "settle_lsb = $&settle"
echo "vlsb_mv = $&vlsb_mv"
.endc

.end
