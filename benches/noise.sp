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
* from a small-signal impedance at 10 MHz. tools/post.tcl adds the parts.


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
xdac1  top1 low low low low low low low low low vrefdac vdd 0 cdac
xcmp1  top1 vrst1 low low comp1 clko1 vdd 0 comparator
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
xcmp3  top3 vrst3 low high comp3 clko3 vdd 0 comparator
hdiff  diff3 0 poly(2) vx1 vx2 0 1 -1

* ----------------------------------------------------------------------------
* Comparator integration time: one evaluation from a falling CLK edge
* ----------------------------------------------------------------------------
vvrst4 vrst4 0 1.2
vtop4  top4 0 1.2004
vclk4  clk4 0 pulse({vdd} 0 1n 100p 100p 1.4625n 3.125n)
xcmp4  top4 vrst4 clk4 high comp4 clko4 vdd 0 comparator

* ----------------------------------------------------------------------------
* Capacitance of TOP: pump idle, plates at VSS, comparator idle
* ----------------------------------------------------------------------------
vvrst5 vrst5 0 1.2
rbias5 vrst5 top5 1g
iac5   0 top5 dc 0 ac 1
xpump5 iref low low low high high high high low low low top5 vrst5 vrefdac vdd 0 cp_core
xdac5  top5 low low low low low low low low low vrefdac vdd 0 cdac
xcmp5  top5 vrst5 low low comp5 clko5 vdd 0 comparator

.control
* integration time: latch clock up to the first internal node 0.45 V down
tran 2p 3n
let half = 0.5 * v(vdd)[0]
let knee = v(vdd)[0] - 0.45
meas tran t_clock when v(xcmp4.ck)=$&half rise=1
meas tran t_x1 when v(xcmp4.x1)=$&knee fall=1
meas tran t_x2 when v(xcmp4.x2)=$&knee fall=1
let t_int = t_x1
if t_x2 lt t_x1
  let t_int = t_x2
end
let t_int = t_int - t_clock

* pump current with UP high
op
let icp = -i(vtop2)

* capacitance of TOP
ac lin 1 10meg 10meg
let ctop = 1 / (2 * pi * 10meg * mag(v(top5)))

* pump charge noise in a 1 ns window
noise v(sense2) vtop2 dec 40 1k 100g
setplot noise1
let x = pi * frequency * 1n
let weight = (1n * sin(x) / x)^2
let charge_variance = integ(onoise_spectrum^2 * weight)
let pump_charge = sqrt(charge_variance[length(charge_variance) - 1])

* reset noise held on TOP
noise v(top1) vvrst1 dec 40 1k 100g
setplot noise4
let top_volts = onoise_total

* comparator input noise, weighted by its integration window
noise v(diff3) vtop3 dec 40 1k 100g
setplot noise5
let x = pi * frequency * tran1.t_int
let weight = (sin(x) / x)^2
let input_variance = integ(inoise_spectrum^2 * weight)
let comparator_volts = sqrt(input_variance[length(input_variance) - 1])

* time noise
let pump_ps       = noise1.pump_charge / op1.icp * 1e12
let reset_ps      = noise4.top_volts * ac1.ctop / op1.icp * 1e12
let comparator_ps = comparator_volts * ac1.ctop / op1.icp * 1e12
let comparator_mv = comparator_volts * 1e3
let t_int_ps      = tran1.t_int * 1e12
let ctop_pf       = ac1.ctop * 1e12
let icp_ma        = op1.icp * 1e3
print icp_ma ctop_pf t_int_ps comparator_mv
print pump_ps reset_ps comparator_ps
.endc
.end
