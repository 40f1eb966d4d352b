* ----------------------------------------------------------------------------
* sar_ctrl_cosim.spice    SAR logic view for ngspice through d_cosim
* ----------------------------------------------------------------------------
* The compiled RTL runs in Icarus with no delay of its own (d_cosim would add
* 1 ns by default). Every output is held back by the clock-to-output
* of sky130_fd_sc_hd__dfrtp_1 at ss_n40C_1v60 (0.69 ns rising, 0.77 ns falling at
* 0.08 ns input slew and 4.2 fF), at every corner, so that the DAC never settles
* earlier in simulation than in silicon. The output edges of 0.1 ns match that
* cell's output transition into one buffer input.

.model sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sar_ctrl.vvp"] delay=1p

.subckt sar_ctrl CLK RST_N EVT COMP ARM RSTTOP CMPEN OFS
+ DAC7 DAC6 DAC5 DAC4 DAC3 DAC2 DAC1 DAC0
+ CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 DONE VDD VSS

.model sar_in        adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model sar_clk_to_q  d_buffer   rise_delay=0.69n fall_delay=0.77n
.model sar_out       dac_bridge out_low=0 out_high={vdd} t_rise=0.1n t_fall=0.1n

* inputs
ain [CLK RST_N EVT COMP] [clk_d rst_n_d evt_d comp_d] sar_in

* logic
alogic [clk_d rst_n_d evt_d comp_d]
+ [arm_d rsttop_d cmpen_d ofs_d dac7_d dac6_d dac5_d dac4_d dac3_d dac2_d dac1_d dac0_d
+  code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d done_d] sar_logic

* clock to output
adly_arm    arm_d    arm_t    sar_clk_to_q
adly_rsttop rsttop_d rsttop_t sar_clk_to_q
adly_cmpen  cmpen_d  cmpen_t  sar_clk_to_q
adly_ofs    ofs_d    ofs_t    sar_clk_to_q
adly_dac7   dac7_d   dac7_t   sar_clk_to_q
adly_dac6   dac6_d   dac6_t   sar_clk_to_q
adly_dac5   dac5_d   dac5_t   sar_clk_to_q
adly_dac4   dac4_d   dac4_t   sar_clk_to_q
adly_dac3   dac3_d   dac3_t   sar_clk_to_q
adly_dac2   dac2_d   dac2_t   sar_clk_to_q
adly_dac1   dac1_d   dac1_t   sar_clk_to_q
adly_dac0   dac0_d   dac0_t   sar_clk_to_q
adly_code7  code7_d  code7_t  sar_clk_to_q
adly_code6  code6_d  code6_t  sar_clk_to_q
adly_code5  code5_d  code5_t  sar_clk_to_q
adly_code4  code4_d  code4_t  sar_clk_to_q
adly_code3  code3_d  code3_t  sar_clk_to_q
adly_code2  code2_d  code2_t  sar_clk_to_q
adly_code1  code1_d  code1_t  sar_clk_to_q
adly_code0  code0_d  code0_t  sar_clk_to_q
adly_done   done_d   done_t   sar_clk_to_q

* outputs
aout [arm_t rsttop_t cmpen_t ofs_t dac7_t dac6_t dac5_t dac4_t dac3_t dac2_t dac1_t dac0_t
+     code7_t code6_t code5_t code4_t code3_t code2_t code1_t code0_t done_t]
+    [ARM RSTTOP CMPEN OFS DAC7 DAC6 DAC5 DAC4 DAC3 DAC2 DAC1 DAC0
+     CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 DONE] sar_out

* input pin loads of the kit flip-flops (about 1.8 fF)
cin_clk  CLK  VSS 2f
cin_evt  EVT  VSS 2f
cin_comp COMP VSS 2f
.ends sar_ctrl
