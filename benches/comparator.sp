comparator: decision timing and polarity around VRST
* ------------------------------------------------------------
* comparator.sp    comparator timing, polarity, hold and power
* ------------------------------------------------------------

* ------------------------------------------------------------
* supplies
* ------------------------------------------------------------
* The kit buffer has its own supply so that the power figures are the
* comparator alone.
Vdd   vdd   0 {vdd}
Vss   vss   0 0
Vdrv  vdrv  0 {vdd}

* ------------------------------------------------------------
* clock, 320 MHz, first rising edge at 1 ns
* ------------------------------------------------------------
Vclk  clksrc 0 pulse(0 {vdd} 0.95n 100p 100p 1.4625n 3.125n)
Rclk  clksrc clk 50

* ------------------------------------------------------------
* inputs
* ------------------------------------------------------------
* Each case holds for ten cycles so that TOP settles behind its 1 kohm
* source (2.9 ns) before the one evaluation at the end of the case. VRST
* sits at 1.20 V through 50 ohm, and TOP is VRST plus the difference. Small
* differences occur only with TOP near VRST, and the large ones reach the
* ends of the TOP range (0.76 and 1.45 V).
Vcm   cm 0 1.2
Rrst  cm vrst 50

Vdiff topsrc cm pwl(
+ 0 0  1.200n 0m
+ 1.250n 250m  32.450n 250m
+ 32.500n -0.4m  63.700n -0.4m
+ 63.750n 0.4m  94.950n 0.4m
+ 95.000n -2m  126.200n -2m
+ 126.250n 2m  157.450n 2m
+ 157.500n -440m  188.700n -440m
+ 188.750n 0.4m  219.950n 0.4m
+ 220.000n -0.4m  251.200n -0.4m
+ 251.250n 2m  282.450n 2m
+ 282.500n -2m  313.700n -2m
+ 313.750n 250m  344.950n 250m
+ 345.000n -0.4m  376.200n -0.4m
+ 376.250n 0.4m  407.450n 0.4m
+ 407.500n -2m  438.700n -2m
+ 438.750n 2m)
Rtop  topsrc top 1k
Ctop  top vss 2.9p
.ic v(top)=0.9

* ------------------------------------------------------------
* enable, 0.7 ns after the rising edge of every tenth cycle
* ------------------------------------------------------------
Ven   enin 0 pwl(
+ 0 0  29.800n 0  29.850n {vdd}  32.925n {vdd}
+ 32.975n 0  61.050n 0  61.100n {vdd}  64.175n {vdd}
+ 64.225n 0  92.300n 0  92.350n {vdd}  95.425n {vdd}
+ 95.475n 0  123.550n 0  123.600n {vdd}  126.675n {vdd}
+ 126.725n 0  154.800n 0  154.850n {vdd}  157.925n {vdd}
+ 157.975n 0  186.050n 0  186.100n {vdd}  189.175n {vdd}
+ 189.225n 0  217.300n 0  217.350n {vdd}  220.425n {vdd}
+ 220.475n 0  248.550n 0  248.600n {vdd}  251.675n {vdd}
+ 251.725n 0  279.800n 0  279.850n {vdd}  282.925n {vdd}
+ 282.975n 0  311.050n 0  311.100n {vdd}  314.175n {vdd}
+ 314.225n 0  342.300n 0  342.350n {vdd}  345.425n {vdd}
+ 345.475n 0  373.550n 0  373.600n {vdd}  376.675n {vdd}
+ 376.725n 0  404.800n 0  404.850n {vdd}  407.925n {vdd}
+ 407.975n 0  436.050n 0  436.100n {vdd}  439.175n {vdd}
+ 439.225n 0  467.300n 0  467.350n {vdd}  470.425n {vdd}
+ 470.475n 0)
Xen   enin vss vss vdrv vdrv cmpen sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------
* device under test and loads
* ------------------------------------------------------------
Xcmp  top vrst clk cmpen comp clko vdd vss comparator
Cclko clko vss 10f
Ccomp comp vss 5f

.tran 1p 471n 0 10p
.save v(clk) v(comp) v(xcmp.ck) v(vdd) i(vdd)

* ------------------------------------------------------------
* measurements
* ------------------------------------------------------------
.control
run
let supply = v(vdd)[0]
let half = supply / 2
let high = 0.9 * supply
let low  = 0.1 * supply
let period = 3.125n

* cases: 250, -0.4, 0.4, -2 and 2 mV, then -440 mV and the small ones
* negated, then the first five again
compose expect values 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1
compose small  values 0 1 1 0 0 0 1 1 0 0 0 1 1 0 0

let errors = 0
let decide = 0
let fire = 1
let k = 0
while k lt 15
  let cycle = 10 * k + 9
  let nf = cycle + 1
  let nr = cycle + 2
  meas tran t_fall when v(clk)=$&half fall=$&nf
  meas tran t_next when v(clk)=$&half rise=$&nr
  let t_own = t_next - period
  meas tran v_end  find v(comp) at=$&t_next
  meas tran v_held find v(comp) at=$&t_own
  meas tran t_ck when v(xcmp.ck)=$&half rise=1 td=$&t_fall
  let f = t_ck - t_fall
  if f lt fire
    let fire = f
  end

  * COMP must still hold the last result when this case is evaluated
  if k gt 0
    if expect[k-1] eq 1
      if v_held lt high
        let errors = errors + 1
      end
    else
      if v_held gt low
        let errors = errors + 1
      end
    end
  end

  * last instant before the next rising edge at which COMP was short of its level
  let window = (time gt t_fall) * (time lt t_next)
  if expect[k] eq 1
    let wrong = v(comp) lt high
    if v_end lt high
      let errors = errors + 1
    end
  else
    let wrong = v(comp) gt low
    if v_end gt low
      let errors = errors + 1
    end
  end
  let t_settle = vecmax(time * window * wrong)
  if small[k] eq 1
    let d = t_settle - t_fall
    if d gt decide
      let decide = d
    end
  end
  let k = k + 1
end

let fire_ns   = fire * 1e9
let decide_ns = decide * 1e9
let margin_ns = 1.5625 - decide_ns

* Power: idle cycles 12 to 17, and the evaluation of cycle 19 whose reset
* is drawn in cycle 20. One conversion frame enables 8 of its 16 cycles.
meas tran i_off  avg i(vdd) from=38.5n to=57.25n
meas tran i_eval avg i(vdd) from=60.375n to=66.625n
let power_off_uw = -i_off * supply * 1e6
let power_on_uw  = (-2 * i_eval * supply * 1e6) - power_off_uw
let power_uw = (power_on_uw + power_off_uw) / 2

echo "fire_ns = $&fire_ns"
echo "decide_ns = $&decide_ns"
echo "margin_ns = $&margin_ns"
echo "errors = $&errors"
echo "power_on_uw = $&power_on_uw"
echo "power_off_uw = $&power_off_uw"
echo "power_uw = $&power_uw"
.endc

.end
