comparator: input offset from a slow ramp of TOP across VRST
* ------------------------------------------------------------
* comp_offset.sp    comparator input offset against VRST
* ------------------------------------------------------------

* ------------------------------------------------------------
* supplies, enable held high
* ------------------------------------------------------------
Vdd   vdd   0 {vdd}
Vss   vss   0 0
Ven   cmpen 0 {vdd}

* ------------------------------------------------------------
* clock, 320 MHz, first rising edge at 1 ns
* ------------------------------------------------------------
Vclk  clksrc 0 pulse(0 {vdd} 0.95n 100p 100p 1.4625n 3.125n)
Rclk  clksrc clk 50

* ------------------------------------------------------------
* inputs
* ------------------------------------------------------------
* TOP holds 40 mV below VRST for eight cycles and then rises by 0.4 mV a
* cycle, so 200 decisions span -40 to +40 mV (25 LSB each way). The span
* is wide because mismatch samples reach 15 mV on either side.
Vcm   cm 0 1.2
Rrst  cm vrst 50

Vdiff topsrc cm pwl(0 -40m  25n -40m  650n 40m)
Rtop  topsrc top 1k
Ctop  top vss 2.9p
.ic v(top)=1.16

* ------------------------------------------------------------
* device under test and loads
* ------------------------------------------------------------
Xcmp  top vrst clk cmpen above vdd vss comparator
Cabove above vss 30f

* trtol 1 below a 50 ps cap gave the decisions of a fixed 10 ps step, but
* for one 0.4 mV step in two of the ten samples, in half the time.
.options klu trtol=1
.tran 10p 656n 0 50p
.save v(top) v(vrst) v(xcmp.set) v(vdd)

* ------------------------------------------------------------
* decisions
* ------------------------------------------------------------
.control
run
let supply = v(vdd)[0]
let half = supply / 2
let period = 3.125n

* LSB on TOP is VREFDAC C_u / C_TOP. C_u is the 2 x 2 um MIM unit at tt
* (bristdc architecture, section 5). C_TOP is the noise bench's figure at
* tt, from the impedance of TOP with the DAC, pump and comparator on it.
echo "lsb_basis 0 vrefdac_v 0.5 unit_ff 9.25 top_pf 2.88"

* Inputs are read at the falling CLK edge, before the latch fires, and the
* latch's SET output at the next rising edge, when that decision has settled
* and the latch has not yet been reset.
let k = 8
while k lt 208
  let t_in  = 2.5625n + k * period
  let t_out = t_in + period / 2
  meas tran top_v  find v(top)  at=$&t_in
  meas tran vrst_v find v(vrst) at=$&t_in
  meas tran set_v find v(xcmp.set) at=$&t_out
  let bit = set_v gt half
  echo "decision $&k top_v $&top_v vrst_v $&vrst_v comp $&bit"
  let k = k + 1
end
.endc

.end
