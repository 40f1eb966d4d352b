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
xdac  TOP ofs dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 VREFDAC VDD VSS cdac
xcmp  TOP VRST CLK cmpen COMP CLKI VDD VSS comparator

* ----------------------------------------------------------------------------
* SAR logic
* ----------------------------------------------------------------------------
xlogic CLKI RST_N EVT COMP TRIM2 TRIM1 TRIM0
+ arm_q rsttop_q cmpen_q ofs_q
+ dac7_q dac6_q dac5_q dac4_q dac3_q dac2_q dac1_q dac0_q
+ therm7_q therm6_q therm5_q therm4_q therm3_q therm2_q therm1_q
+ CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0
+ done_q VDD VSS sar_ctrl

* ----------------------------------------------------------------------------
* Logic output buffers
* ----------------------------------------------------------------------------
* CODE feeds no analog block, so the logic's bridges drive its pins directly
* to save simulation time. The power run carries the output drivers.
xbuf_arm    arm_q    VSS VSS VDD VDD arm    sky130_fd_sc_hd__buf_2
xbuf_rsttop rsttop_q VSS VSS VDD VDD rsttop sky130_fd_sc_hd__buf_2
xbuf_cmpen  cmpen_q  VSS VSS VDD VDD cmpen  sky130_fd_sc_hd__buf_2
xbuf_ofs    ofs_q    VSS VSS VDD VDD ofs    sky130_fd_sc_hd__buf_2
xbuf_dac7   dac7_q   VSS VSS VDD VDD dac7   sky130_fd_sc_hd__buf_2
xbuf_dac6   dac6_q   VSS VSS VDD VDD dac6   sky130_fd_sc_hd__buf_2
xbuf_dac5   dac5_q   VSS VSS VDD VDD dac5   sky130_fd_sc_hd__buf_2
xbuf_dac4   dac4_q   VSS VSS VDD VDD dac4   sky130_fd_sc_hd__buf_2
xbuf_dac3   dac3_q   VSS VSS VDD VDD dac3   sky130_fd_sc_hd__buf_2
xbuf_dac2   dac2_q   VSS VSS VDD VDD dac2   sky130_fd_sc_hd__buf_2
xbuf_dac1   dac1_q   VSS VSS VDD VDD dac1   sky130_fd_sc_hd__buf_2
xbuf_dac0   dac0_q   VSS VSS VDD VDD dac0   sky130_fd_sc_hd__buf_2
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
cw_dac7   dac7   VSS 10f
cw_dac6   dac6   VSS 10f
cw_dac5   dac5   VSS 10f
cw_dac4   dac4   VSS 10f
cw_dac3   dac3   VSS 10f
cw_dac2   dac2   VSS 10f
cw_dac1   dac1   VSS 10f
cw_dac0   dac0   VSS 10f
cw_therm7 therm7 VSS 10f
cw_therm6 therm6 VSS 10f
cw_therm5 therm5 VSS 10f
cw_therm4 therm4 VSS 10f
cw_therm3 therm3 VSS 10f
cw_therm2 therm2 VSS 10f
cw_therm1 therm1 VSS 10f
cw_evt    EVT    VSS 5f
cw_comp   COMP   VSS 5f
cw_clki   CLKI   VSS 10f
cw_up     UP     VSS 15f
cw_top    TOP    VSS 50f
.ends bristdc
