* ----------------------------------------------------------------------------
* sar_ctrl_cosim.spice    SAR logic view for ngspice through d_cosim
* ----------------------------------------------------------------------------
* The compiled RTL runs in Icarus with no delay of its own (d_cosim would add
* 1 ns by default), and the bridges carry the routed design's delays from the
* macro's CLK pin at the slow corner (ss, -40 C, 1.60 V), at every corner, so
* that the DAC never settles earlier in simulation than in silicon. Each
* delay is the larger of the rising and falling ones over its group of
* ports, read from the stock flow's corner report: the clock leaf that feeds
* the comparator, the trial lines with OFS and CMPEN, ARM, RSTTOP (a set
* flip-flop, the slowest), and the result lines, which leave flip-flops of
* the trial lines' kind. The output edges of 0.1 ns match a flip-flop's
* output transition into one buffer input.

.model sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sar_ctrl.vvp"] delay=1p

.subckt sar_ctrl CLK RST_N EVT D7 D6 D5 D4 D3 D2 D1 D0 TRIM2 TRIM1 TRIM0
+ CLK_CMP ARM RSTTOP CMPEN OFS
+ TRIAL7 TRIAL6 TRIAL5 TRIAL4 TRIAL3 TRIAL2 TRIAL1 TRIAL0
+ THERM7 THERM6 THERM5 THERM4 THERM3 THERM2 THERM1
+ CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 DONE VDD VSS

.model sar_in         adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model sar_clock_leaf d_buffer   rise_delay=0.56n fall_delay=0.56n
.model sar_trial_out  d_buffer   rise_delay=1.51n fall_delay=1.51n
.model sar_arm_out    d_buffer   rise_delay=1.61n fall_delay=1.61n
.model sar_reset_out  d_buffer   rise_delay=2.13n fall_delay=2.13n
.model sar_result_out d_buffer   rise_delay=1.51n fall_delay=1.51n
.model sar_out        dac_bridge out_low=0 out_high={vdd} t_rise=0.1n t_fall=0.1n

* inputs
ain [CLK RST_N EVT D7 D6 D5 D4 D3 D2 D1 D0 TRIM2 TRIM1 TRIM0]
+   [clk_d rst_n_d evt_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d trim2_d trim1_d trim0_d] sar_in

* logic
alogic [clk_d rst_n_d evt_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d trim2_d trim1_d trim0_d]
+ [clk_cmp_d arm_d rsttop_d cmpen_d ofs_d
+  trial7_d trial6_d trial5_d trial4_d trial3_d trial2_d trial1_d trial0_d
+  therm7_d therm6_d therm5_d therm4_d therm3_d therm2_d therm1_d
+  code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d done_d] sar_logic

* clock to output
adly_clk_cmp clk_cmp_d clk_cmp_t sar_clock_leaf
adly_arm    arm_d    arm_t    sar_arm_out
adly_rsttop rsttop_d rsttop_t sar_reset_out
adly_cmpen  cmpen_d  cmpen_t  sar_trial_out
adly_ofs    ofs_d    ofs_t    sar_trial_out
adly_trial7 trial7_d trial7_t sar_trial_out
adly_trial6 trial6_d trial6_t sar_trial_out
adly_trial5 trial5_d trial5_t sar_trial_out
adly_trial4 trial4_d trial4_t sar_trial_out
adly_trial3 trial3_d trial3_t sar_trial_out
adly_trial2 trial2_d trial2_t sar_trial_out
adly_trial1 trial1_d trial1_t sar_trial_out
adly_trial0 trial0_d trial0_t sar_trial_out
adly_therm7 therm7_d therm7_l sar_result_out
adly_therm6 therm6_d therm6_l sar_result_out
adly_therm5 therm5_d therm5_l sar_result_out
adly_therm4 therm4_d therm4_l sar_result_out
adly_therm3 therm3_d therm3_l sar_result_out
adly_therm2 therm2_d therm2_l sar_result_out
adly_therm1 therm1_d therm1_l sar_result_out
adly_code7  code7_d  code7_t  sar_result_out
adly_code6  code6_d  code6_t  sar_result_out
adly_code5  code5_d  code5_t  sar_result_out
adly_code4  code4_d  code4_t  sar_result_out
adly_code3  code3_d  code3_t  sar_result_out
adly_code2  code2_d  code2_t  sar_result_out
adly_code1  code1_d  code1_t  sar_result_out
adly_code0  code0_d  code0_t  sar_result_out
adly_done   done_d   done_t   sar_result_out

* thermometer lines at the operating point
* d_cosim holds every output low at the operating point and until its first
* input event, so the THERM lines would start at TRIM 000 and the IREF line
* would then take about 1 us to settle. While RST_N is low a look-up decode of
* the TRIM pins drives them, and the RTL lines take over when RST_N releases.
* The first input of a d_lut is the low bit of its table index.
.model sar_trim_ge7   d_lut table_values="00000001" rise_delay=1p fall_delay=1p
.model sar_trim_ge6   d_lut table_values="00000011" rise_delay=1p fall_delay=1p
.model sar_trim_ge5   d_lut table_values="00000111" rise_delay=1p fall_delay=1p
.model sar_trim_ge4   d_lut table_values="00001111" rise_delay=1p fall_delay=1p
.model sar_trim_ge3   d_lut table_values="00011111" rise_delay=1p fall_delay=1p
.model sar_trim_ge2   d_lut table_values="00111111" rise_delay=1p fall_delay=1p
.model sar_trim_ge1   d_lut table_values="01111111" rise_delay=1p fall_delay=1p
.model sar_therm_hold d_lut table_values="01010011" rise_delay=1p fall_delay=1p

adec_therm7  [trim0_d trim1_d trim2_d]      therm7_r sar_trim_ge7
adec_therm6  [trim0_d trim1_d trim2_d]      therm6_r sar_trim_ge6
adec_therm5  [trim0_d trim1_d trim2_d]      therm5_r sar_trim_ge5
adec_therm4  [trim0_d trim1_d trim2_d]      therm4_r sar_trim_ge4
adec_therm3  [trim0_d trim1_d trim2_d]      therm3_r sar_trim_ge3
adec_therm2  [trim0_d trim1_d trim2_d]      therm2_r sar_trim_ge2
adec_therm1  [trim0_d trim1_d trim2_d]      therm1_r sar_trim_ge1
ahold_therm7 [therm7_r therm7_l rst_n_d] therm7_t sar_therm_hold
ahold_therm6 [therm6_r therm6_l rst_n_d] therm6_t sar_therm_hold
ahold_therm5 [therm5_r therm5_l rst_n_d] therm5_t sar_therm_hold
ahold_therm4 [therm4_r therm4_l rst_n_d] therm4_t sar_therm_hold
ahold_therm3 [therm3_r therm3_l rst_n_d] therm3_t sar_therm_hold
ahold_therm2 [therm2_r therm2_l rst_n_d] therm2_t sar_therm_hold
ahold_therm1 [therm1_r therm1_l rst_n_d] therm1_t sar_therm_hold

* outputs
aout [clk_cmp_t arm_t rsttop_t cmpen_t ofs_t
+     trial7_t trial6_t trial5_t trial4_t trial3_t trial2_t trial1_t trial0_t
+     therm7_t therm6_t therm5_t therm4_t therm3_t therm2_t therm1_t
+     code7_t code6_t code5_t code4_t code3_t code2_t code1_t code0_t done_t]
+    [CLK_CMP ARM RSTTOP CMPEN OFS TRIAL7 TRIAL6 TRIAL5 TRIAL4 TRIAL3 TRIAL2 TRIAL1 TRIAL0
+     THERM7 THERM6 THERM5 THERM4 THERM3 THERM2 THERM1
+     CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 DONE] sar_out

* input pin loads of the kit cells (about 1.8 fF)
cin_clk   CLK   VSS 2f
cin_evt   EVT   VSS 2f
cin_d7    D7    VSS 2f
cin_d6    D6    VSS 2f
cin_d5    D5    VSS 2f
cin_d4    D4    VSS 2f
cin_d3    D3    VSS 2f
cin_d2    D2    VSS 2f
cin_d1    D1    VSS 2f
cin_d0    D0    VSS 2f
cin_trim2 TRIM2 VSS 2f
cin_trim1 TRIM1 VSS 2f
cin_trim0 TRIM0 VSS 2f
.ends sar_ctrl
