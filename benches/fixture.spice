* ----------------------------------------------------------------------------
* fixture.spice    bench sources and loads around bristdc
* ----------------------------------------------------------------------------
* A bench that includes this defines ref_source, osc_source and test_source,
* and may put a disturbance between vdd_disturb and ground.

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------
vvdd     vdd_source vdd_disturb {vdd}
rvdd     vdd_source vdd 0.1
rvss     vss 0 0.1
iiref    0 iref 20u
riref    iref 0 1meg
vvrefdac vrefdac_source 0 0.5
rvrefdac vrefdac_source vrefdac 50
vvrst    vrst_source 0 1.2
rvrst    vrst_source vrst 50

* ----------------------------------------------------------------------------
* Static controls
* ----------------------------------------------------------------------------
rtest   test_source test 1k

* TRIM pins, 100 unless the bench sets another code
.param trim_code = 4
.param trim2     = {trim_code >= 4 ? 1 : 0}
.param trim1     = {trim_code - 4 * trim2 >= 2 ? 1 : 0}
.param trim0     = {trim_code - 4 * trim2 - 2 * trim1}
vtrim2  trim2_source 0 {trim2 * vdd}
vtrim1  trim1_source 0 {trim1 * vdd}
vtrim0  trim0_source 0 {trim0 * vdd}
rtrim2  trim2_source trim2 1k
rtrim1  trim1_source trim1 1k
rtrim0  trim0_source trim0 1k

* ARM first rises 15 ns after RST_N releases (20.2 ns at ss_cold). Benches
* place their first input edge at 24.375 ns or later and move it only by whole
* clock periods, because the DONE time depends on its phase against CLK.
vrst_n  rst_n_source 0 pwl(0 0 5n 0 5.1n {vdd})
rrst_n  rst_n_source rst_n 1k

* ----------------------------------------------------------------------------
* Clock and edges
* ----------------------------------------------------------------------------
vclk  clk_source 0 pulse(0 {vdd} 0.3n 100p 100p 1.4625n 3.125n)
rclk  clk_source clk 50
rref  ref_source ref 50
rosc  osc_source osc 50

* ----------------------------------------------------------------------------
* Converter and output loads
* ----------------------------------------------------------------------------
xtdc vdd vss ref osc clk rst_n test trim2 trim1 trim0 iref vrefdac vrst
+ code7 code6 code5 code4 code3 code2 code1 code0 done bristdc

* one flip-flop D input on each output
cl7 code7 0 2f
cl6 code6 0 2f
cl5 code5 0 2f
cl4 code4 0 2f
cl3 code3 0 2f
cl2 code2 0 2f
cl1 code1 0 2f
cl0 code0 0 2f
cld done  0 2f
