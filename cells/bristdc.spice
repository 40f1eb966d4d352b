* ----------------------------------------------------------------------------
* bristdc.spice    top level of the bristdc converter
* ----------------------------------------------------------------------------
* The logic view sar_ctrl comes from the bench: the d_cosim view for function
* runs, the kit-cell netlist for the power run.

.subckt bristdc VDD VSS REF OSC CLK RST_N TEST TRIM2 TRIM1 TRIM0 IREF VREFDAC VRST
+ CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 DONE

* ----------------------------------------------------------------------------
* Analog blocks
* ----------------------------------------------------------------------------
xpfd  REF OSC arm UP DN EVT VDD VSS pfd
xpump IREF therm7 therm6 therm5 therm4 therm3 therm2 therm1 TEST UP rsttop TOP VRST VREFDAC VDD VSS cp_core
xdac  TOP ofs trial7 trial6 trial5 trial4 trial3 trial2 trial1 trial0 ABOVE
+     D7 D6 D5 D4 D3 D2 D1 D0 VREFDAC VDD VSS cdac
xcmp  TOP VRST clkcmp cmpen ABOVE VDD VSS comparator

* ----------------------------------------------------------------------------
* SAR logic
* ----------------------------------------------------------------------------
xlogic CLK RST_N EVT D7 D6 D5 D4 D3 D2 D1 D0 TRIM2 TRIM1 TRIM0
+ clkcmp_q arm_q rsttop_q cmpen_q ofs_q
+ trial7_q trial6_q trial5_q trial4_q trial3_q trial2_q trial1_q trial0_q
+ therm7_q therm6_q therm5_q therm4_q therm3_q therm2_q therm1_q
+ CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0
+ done_q VDD VSS sar_ctrl

* ----------------------------------------------------------------------------
* Logic output buffers
* ----------------------------------------------------------------------------
* CODE feeds no analog block, so the logic's bridges drive its pins directly
* to save simulation time. The power run carries the output drivers.
xbuf_clkcmp clkcmp_q VSS VSS VDD VDD clkcmp sky130_fd_sc_hd__buf_2
xbuf_arm    arm_q    VSS VSS VDD VDD arm    sky130_fd_sc_hd__buf_2
xbuf_rsttop rsttop_q VSS VSS VDD VDD rsttop sky130_fd_sc_hd__buf_2
xbuf_cmpen  cmpen_q  VSS VSS VDD VDD cmpen  sky130_fd_sc_hd__buf_2
xbuf_ofs    ofs_q    VSS VSS VDD VDD ofs    sky130_fd_sc_hd__buf_2
xbuf_trial7 trial7_q VSS VSS VDD VDD trial7 sky130_fd_sc_hd__buf_2
xbuf_trial6 trial6_q VSS VSS VDD VDD trial6 sky130_fd_sc_hd__buf_2
xbuf_trial5 trial5_q VSS VSS VDD VDD trial5 sky130_fd_sc_hd__buf_2
xbuf_trial4 trial4_q VSS VSS VDD VDD trial4 sky130_fd_sc_hd__buf_2
xbuf_trial3 trial3_q VSS VSS VDD VDD trial3 sky130_fd_sc_hd__buf_2
xbuf_trial2 trial2_q VSS VSS VDD VDD trial2 sky130_fd_sc_hd__buf_2
xbuf_trial1 trial1_q VSS VSS VDD VDD trial1 sky130_fd_sc_hd__buf_2
xbuf_trial0 trial0_q VSS VSS VDD VDD trial0 sky130_fd_sc_hd__buf_2
xbuf_therm7 therm7_q VSS VSS VDD VDD therm7 sky130_fd_sc_hd__buf_2
xbuf_therm6 therm6_q VSS VSS VDD VDD therm6 sky130_fd_sc_hd__buf_2
xbuf_therm5 therm5_q VSS VSS VDD VDD therm5 sky130_fd_sc_hd__buf_2
xbuf_therm4 therm4_q VSS VSS VDD VDD therm4 sky130_fd_sc_hd__buf_2
xbuf_therm3 therm3_q VSS VSS VDD VDD therm3 sky130_fd_sc_hd__buf_2
xbuf_therm2 therm2_q VSS VSS VDD VDD therm2 sky130_fd_sc_hd__buf_2
xbuf_therm1 therm1_q VSS VSS VDD VDD therm1 sky130_fd_sc_hd__buf_2
xbuf_done   done_q   VSS VSS VDD VDD DONE   sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Wire estimates
* ----------------------------------------------------------------------------
* control lines run about 100 um from the logic to the blocks
cw_arm    arm    VSS 10f
cw_rsttop rsttop VSS 10f
cw_cmpen  cmpen  VSS 10f
cw_ofs    ofs    VSS 10f
cw_trial7 trial7 VSS 10f
cw_d7     D7     VSS 10f
cw_trial6 trial6 VSS 10f
cw_d6     D6     VSS 10f
cw_trial5 trial5 VSS 10f
cw_d5     D5     VSS 10f
cw_trial4 trial4 VSS 10f
cw_d4     D4     VSS 10f
cw_trial3 trial3 VSS 10f
cw_d3     D3     VSS 10f
cw_trial2 trial2 VSS 10f
cw_d2     D2     VSS 10f
cw_trial1 trial1 VSS 10f
cw_d1     D1     VSS 10f
cw_trial0 trial0 VSS 10f
cw_d0     D0     VSS 10f
cw_therm7 therm7 VSS 10f
cw_therm6 therm6 VSS 10f
cw_therm5 therm5 VSS 10f
cw_therm4 therm4 VSS 10f
cw_therm3 therm3 VSS 10f
cw_therm2 therm2 VSS 10f
cw_therm1 therm1 VSS 10f
cw_evt    EVT    VSS 5f
cw_above  ABOVE  VSS 10f
cw_clkcmp clkcmp VSS 10f
cw_clk    CLK    VSS 10f
cw_up     UP     VSS 15f
cw_top    TOP    VSS 50f
.ends bristdc
