bristdc input-referred time noise estimate from .noise
* ----------------------------------------------------------------------------
* noise.sp    time noise of pump, reset sampling and comparator
* ----------------------------------------------------------------------------
* ngspice has no periodic noise analysis, so each part is a .noise run at the
* bias it holds while it adds noise to a conversion, and the three parts add
* as powers. The result is an estimate.
*
*   pump        current noise into TOP with UP high, weighted by the 1 ns
*               window of integration (T^2 sinc^2), divided by I_CP
*   reset       noise on TOP with the reset switch closed, integrated over
*               frequency, which TOP holds once the switch opens
*   comparator  input-referred noise of the input pair at its integration
*               bias, weighted by the window t_int (sinc^2) over which the
*               pair integrates before the latch regenerates; t_int is
*               measured by a transient
* Voltage on TOP turns into time through the slope I_CP / C_TOP, with C_TOP
* from a small-signal impedance at 10 MHz. The deck prints the spectra and
* bias readings, and tools/post.tcl weights, integrates and adds the parts.


vvdd   vdd 0 {vdd}
vhigh  high 0 {vdd}
vlow   low 0 0
iiref  0 iref 20u
riref  iref 0 1meg

* ----------------------------------------------------------------------------
* Reset sampling: switch closed, DAC plates at VSS, comparator idle
* ----------------------------------------------------------------------------
vvrst1 vrst1_source 0 dc 1.2 ac 1
rvrst1 vrst1_source vrst1 50
xpump1 iref low low low high high high high low low high top1 vrst1 vrefdac vdd 0 cp_core
xdac1  top1 low low low low low low low low low above1
+      dac1_d7 dac1_d6 dac1_d5 dac1_d4 dac1_d3 dac1_d2 dac1_d1 dac1_d0 vrefdac vdd 0 cdac
xcmp1  top1 vrst1 low low above1 vdd 0 comparator
vvrefdac vrefdac_source 0 0.5
rvrefdac vrefdac_source vrefdac 50

* ----------------------------------------------------------------------------
* Pump: UP held high, TOP held at 1.0 V, current sensed in vtop2
* ----------------------------------------------------------------------------
iiref2 0 iref2 20u
riref2 iref2 0 1meg
vvrst2 vrst2 0 1.2
vtop2  top2 0 dc 1.0 ac 1
xpump2 iref2 low low low high high high high low high low top2 vrst2 vrefdac vdd 0 cp_core
hsense sense2 0 vtop2 1

* ----------------------------------------------------------------------------
* Comparator: evaluating, drains of the input pair held mid-way
* ----------------------------------------------------------------------------
* During integration the input pair is saturated and its drains fall from
* VDD by about one PMOS threshold before regeneration starts. Sources hold
* both drains 0.2 V below VDD so that .noise sees that bias, and take the
* pair's noise current.
vvrst3 vrst3 0 1.2
vtop3  top3 0 dc 1.2 ac 1
vx1    x1_hold 0 {vdd - 0.2}
vx2    x2_hold 0 {vdd - 0.2}
rx1    x1_hold xcmp3.x1 0.001
rx2    x2_hold xcmp3.x2 0.001
xcmp3  top3 vrst3 low high above3 vdd 0 comparator
hdiff  diff3 0 poly(2) vx1 vx2 0 1 -1

* ----------------------------------------------------------------------------
* Comparator integration time: one evaluation from a falling CLK edge
* ----------------------------------------------------------------------------
vvrst4 vrst4 0 1.2
vtop4  top4 0 1.2004
vclk4  clk4 0 pulse({vdd} 0 1n 100p 100p 1.4625n 3.125n)
xcmp4  top4 vrst4 clk4 high above4 vdd 0 comparator

* ----------------------------------------------------------------------------
* Capacitance of TOP: pump idle, plates at VSS, comparator idle
* ----------------------------------------------------------------------------
vvrst5 vrst5 0 1.2
rbias5 vrst5 top5 1g
iac5   0 top5 dc 0 ac 1
xpump5 iref low low low high high high high low low low top5 vrst5 vrefdac vdd 0 cp_core
xdac5  top5 low low low low low low low low low above5
+      dac5_d7 dac5_d6 dac5_d5 dac5_d4 dac5_d3 dac5_d2 dac5_d1 dac5_d0 vrefdac vdd 0 cdac
xcmp5  top5 vrst5 low low above5 vdd 0 comparator

.control
* integration window: latch clock up to the first internal node 0.45 V down
tran 2p 3n
let half = 0.5 * v(vdd)[0]
let knee = v(vdd)[0] - 0.45
let t_clock = -1
let t_x1 = -1
let t_x2 = -1
meas tran t_clock when v(xcmp4.ck)=$&half rise=1
meas tran t_x1 when v(xcmp4.x1)=$&knee fall=1
meas tran t_x2 when v(xcmp4.x2)=$&knee fall=1
echo "window 0 clock_s $&t_clock x1_s $&t_x1 x2_s $&t_x2"

* pump current with UP high
op
let current = i(vtop2)
echo "pump_bias 0 vtop2_a $&current"

* impedance of TOP
ac lin 1 10meg 10meg
let frequency_hz = real(frequency)
let magnitude = mag(v(top5))
echo "top_impedance 0 frequency_hz $&frequency_hz magnitude_ohm $&magnitude"

* pump current noise into TOP
noise v(sense2) vtop2 dec 40 1k 100g
setplot noise1
let count = length(frequency)
let k = 0
while k < count
  let f = real(frequency[k])
  let d = onoise_spectrum[k]
  echo "pump_density $&k frequency_hz $&f density $&d"
  let k = k + 1
end

* reset noise held on TOP, the simulator's own total over the band
noise v(top1) vvrst1 dec 40 1k 100g
setplot noise4
let total = onoise_total
echo "reset_noise 0 total_v $&total"

* comparator input noise
noise v(diff3) vtop3 dec 40 1k 100g
setplot noise5
let count = length(frequency)
let k = 0
while k < count
  let f = real(frequency[k])
  let d = inoise_spectrum[k]
  echo "comparator_density $&k frequency_hz $&f density $&d"
  let k = k + 1
end
.endc
.end
