comparator: decisions into the DAC bit latch around VRST
* ----------------------------------------------------------------------------
* comparator.sp    comparator decisions through the bit latch
* ----------------------------------------------------------------------------
* ABOVE drives the bit latches of the real DAC, and bit 7 is the active trial
* in every case. Each case lasts five clock cycles: the previous decision is
* read just after the next trial line (TRIAL6) rises, bit 7's latch is cleared
* and its trial set again, TOP settles to VRST plus the case's difference
* behind 250 ohm (15 time constants), and one evaluation ends the case.
*
* The large differences reach the ends of the TOP range (0.76 and 1.45 V),
* and the last four cases go down to 1 nV, where either decision is right but
* the plate and the decision line must agree.
*
* TOP is a 2.9 pF capacitor here, not the DAC's top plate. Most of the DAC's
* capacitance sits behind its switches, so the latch's kickback moves the real
* TOP about 2 mV further than VRST and shifts the threshold by that much (the
* transfer bench includes it). This bench resolves the comparator itself at
* 0.4 mV, and the plate steps of a latched comparator are exercised in every
* conversion of the transfer bench.

.param period = 3.125n
.param case   = {5 * period}
.param first  = 1n
.param logic  = 0.95n

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------
vvdd     vdd     0 {vdd}
vvss     vss     0 0
vvrst    vrst_source 0 1.2
rvrst    vrst_source vrst 50
vvrefdac vrefdac_source 0 0.5
rvrefdac vrefdac_source vrefdac 50

* ----------------------------------------------------------------------------
* Clock, trial lines and enable
* ----------------------------------------------------------------------------
* The comparator's clock leaves a kit buffer as from the logic's clock tree,
* and the trial lines and enable follow each of its rising edges by the
* routed logic's output delay less the clock leaf's latency (1.51 - 0.56 ns at
* the slow corner, as in the logic's d_cosim view), also through kit buffers.
vclk  clk_source 0 pulse(0 {vdd} {first - 50p} 100p 100p {period/2 - 100p} {period})
rclk  clk_source clk_in 50
xbclk clk_in vss vss vdd vdd clk sky130_fd_sc_hd__buf_2

vtrial7 trial7_in 0 pulse({vdd} 0 {first + period + logic} 100p 100p {period - 100p} {case})
vtrial6 trial6_in 0 pulse({vdd} 0 {first + 3*period + logic} 100p 100p {2*period - 100p} {case})
venable cmpen_in  0 pulse(0 {vdd} {first + 4*period + logic} 100p 100p {period - 100p} {case})
vlow    low 0 0

xb7   trial7_in vss vss vdd vdd trial7 sky130_fd_sc_hd__buf_2
xb6   trial6_in vss vss vdd vdd trial6 sky130_fd_sc_hd__buf_2
xb5   low       vss vss vdd vdd trial5 sky130_fd_sc_hd__buf_2
xb4   low       vss vss vdd vdd trial4 sky130_fd_sc_hd__buf_2
xb3   low       vss vss vdd vdd trial3 sky130_fd_sc_hd__buf_2
xb2   low       vss vss vdd vdd trial2 sky130_fd_sc_hd__buf_2
xb1   low       vss vss vdd vdd trial1 sky130_fd_sc_hd__buf_2
xb0   low       vss vss vdd vdd trial0 sky130_fd_sc_hd__buf_2
xbofs low       vss vss vdd vdd ofs    sky130_fd_sc_hd__buf_2
xben  cmpen_in  vss vss vdd vdd cmpen  sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* TOP
* ----------------------------------------------------------------------------
* Each difference is set one cycle into its case, after the last read.
.param c1 = {first + 1*case + period + 0.1n}
.param c2 = {first + 2*case + period + 0.1n}
.param c3 = {first + 3*case + period + 0.1n}
.param c4 = {first + 4*case + period + 0.1n}
.param c5 = {first + 5*case + period + 0.1n}
.param c6 = {first + 6*case + period + 0.1n}
.param c7 = {first + 7*case + period + 0.1n}
.param c8 = {first + 8*case + period + 0.1n}
.param c9 = {first + 9*case + period + 0.1n}
.param c10 = {first + 10*case + period + 0.1n}
.param c11 = {first + 11*case + period + 0.1n}
.param edge = 50p

vdiff top_source vrst_source pwl(0 250m
+ {c1} 250m {c1 + edge} -0.4m
+ {c2} -0.4m {c2 + edge} 0.4m
+ {c3} 0.4m {c3 + edge} -2m
+ {c4} -2m {c4 + edge} 2m
+ {c5} 2m {c5 + edge} -440m
+ {c6} -440m {c6 + edge} 0.4m
+ {c7} 0.4m {c7 + edge} -0.4m
+ {c8} -0.4m {c8 + edge} 1n
+ {c9} 1n {c9 + edge} -1n
+ {c10} -1n {c10 + edge} 1u
+ {c11} 1u {c11 + edge} -1u)
rtop top_source top 250
ctop top vss 2.9p

* ----------------------------------------------------------------------------
* Devices under test and loads
* ----------------------------------------------------------------------------
xcmp top vrst clk cmpen above vdd vss comparator
xdac dactop ofs trial7 trial6 trial5 trial4 trial3 trial2 trial1 trial0 above
+    d7 d6 d5 d4 d3 d2 d1 d0 vrefdac vdd vss cdac
cwabove above vss 10f
rdactop dactop vrst 1meg
cld7 d7 vss 12f
cld6 d6 vss 12f
cld5 d5 vss 12f
cld4 d4 vss 12f
cld3 d3 vss 12f
cld2 d2 vss 12f
cld1 d1 vss 12f
cld0 d0 vss 12f

.tran 2p {first + 12*case + period + 0.5n} 0 20p
.save v(clk) v(trial6) v(above) v(d7) v(xdac.p7) v(xdac.xl7.rej) v(xcmp.clkb)
+ v(xcmp.ck) v(vdd)

* ----------------------------------------------------------------------------
* Read-out
* ----------------------------------------------------------------------------
* One record a case, read in the first cycle of the next case. Times are
* printed only for the edges that occurred.
.control
run
let half = v(vdd)[0] / 2
let period = 3.125n
let case = 5 * period
let first = 1n
* magnitudes and signs apart, because compose reads '250m -0.4m' as a difference
compose magnitudes values 250m 0.4m 0.4m 2m 2m 440m 0.4m 0.4m 1n 1n 1u 1u
compose positive   values 1    0    1    0  1  0    1    0    1  0  1  0
let k = 0
while k lt 12
  let diff_mv = magnitudes[k] * (2 * positive[k] - 1) * 1000
  let t_edge = first + (k + 1) * case
  let t_fall = t_edge - period / 2
  let t_open = t_fall - 0.1n
  let t_read = t_edge + period - 0.2n
  let t_late = t_edge + period / 2
  meas tran t_close when v(xcmp.clkb)=$&half fall=1 td=$&t_fall
  meas tran t_clock when v(clk)=$&half rise=1 td=$&t_fall
  meas tran t_next  when v(trial6)=$&half rise=1 td=$&t_fall
  meas tran t_fire  when v(xcmp.ck)=$&half rise=1 td=$&t_fall
  meas tran d7_level    find v(d7) at=$&t_read
  meas tran plate_level find v(xdac.p7) at=$&t_read
  meas tran above_max max v(above) from=$&t_open to=$&t_late
  meas tran rej_max   max v(xdac.xl7.rej) from=$&t_open to=$&t_late
  let t_set = 0
  let t_drop = 0
  let t_line = 0
  if rej_max gt half
    meas tran t_rej when v(xdac.xl7.rej)=$&half rise=1 td=$&t_open
    meas tran t_d7 when v(d7)=$&half fall=1 td=$&t_open
    let t_set = t_rej
    let t_line = t_d7
  end
  if above_max gt half
    meas tran t_above when v(above)=$&half fall=1 td=$&t_close
    let t_drop = t_above
  end
  let supply = v(vdd)[0]
  echo "decision $&k diff_mv $&diff_mv supply $&supply d7 $&d7_level plate $&plate_level above_max $&above_max t_fall $&t_fall t_fire $&t_fire t_set $&t_set t_close $&t_close t_drop $&t_drop t_next $&t_next t_clock $&t_clock t_line $&t_line"
  let k = k + 1
end
.endc
.end
