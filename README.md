# bristdc

bristdc is a time-to-digital converter hard macro for SKY130. It is the phase detector of a digital fractional-N PLL:
it resolves the gap between the rising edges of REF and OSC in steps of about 5 ps and returns an 8-bit code within
40 ns of the later edge, at 20 MS/s from a 1.71 to 1.89 V supply over -40 to 85 C. The datasheet is doc/datasheet.md.

A tri-state PFD turns the edge gap into a pulse on UP. A cascoded NMOS charge pump sinks I_CP (16 units of about 57 uA)
from the top plate TOP of a binary MIM DAC for the width of that pulse. Its cascode sources run at a level taken from a
divider on VREFDAC, so the charge that each pulse shares between TOP and the unit nodes is the same at every corner.
The DAC then works as the capacitor array of an 8-bit SAR ADC, whose StrongARM comparator holds TOP against VRST. Each
decision acts at the DAC without passing through the logic: the comparator raises ABOVE, and the latch in the active
bit's driver releases that plate. The logic, sar_ctrl, only sequences the trial lines and reads the code back from the
eight bit latches. The code is

    code = (t_in + t_off) / t_LSB - K,    t_LSB = VREFDAC x C_u / I_CP

where t_off is the PFD reset pulse plus the pump's turn-on charge in time, C_u the 2 x 2 um MIM unit and K = 14 the
units of the offset branch.

```
                 +-----+   UP    +---------+    TOP    +---------------------+
   REF --------->|     |-------->| cp_core |<--------->| cdac, K = 14 and    |
   OSC --------->| pfd |         | 16 units|     |     | 128 ... 1, a latch  |
                 |     |         | trim    |     |     | in each bit driver  |
                 +-----+         | reset   |     |     +---------------------+
                  |  ^           +---------+     |       ^ OFS,     |    ^
              EVT |  | ARM           ^ RSTTOP    v       | TRIAL7..0|    | ABOVE
                  |  |           +-------------------+   |          |    |
                  |  |           | comparator        |---|----------|----+
                  |  |           | StrongARM, gate   |   |          | D7..0
                  |  |           +-------------------+   |          v
                  v  |                     ^ CLK_CMP     |
                 +----------------------------------------------------------+
   CLK --------->|                        sar_ctrl                          |--> CODE[7:0], DONE
                 +----------------------------------------------------------+
   IREF, TEST -> cp_core   TRIM[2:0] -> sar_ctrl -> cp_core   VREFDAC -> cdac, cp_core   VRST -> cp_core, comparator
```

## 1 Results

The pump core is drawn (section 1.5), and every bench of the converter simulates its extracted netlist, with
capacitance only, beside the schematics of the PFD, the DAC and the comparator. signoff labels such a row "on the
schematic", because not every block is drawn. The logic runs in d_cosim behind bridges that carry the routed logic's
delays at the slow corner (section 1.2), except in the power bench, which runs the routed logic as kit cells.

The figures come from run 14, `.ci/run` on a clean clone of commit 9c112cd with an empty HOME, which ended SIGNOFF OPEN
for signoff/bristdc.toml (only the comparator offset row failed, and it stands in signoff/pending) and SIGNOFF PASS for
signoff/cp_core.toml. Run 10, the same on commit cd2d3cf before the comparator and trim benches were shortened, gave the
same figures except those of these two benches. The following table gives each row with its limit and its figure at
each corner, the rows of the specification first. The mismatch rows give the range over their ten fixed-seed samples
at typical.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| function_tt (least code step, 16 gaps) | 1 or more | 13 | | | met |
| function (least code step, 16 gaps) | 1 or more | 13 | 11 | 15 | met |
| lsb | 4.0 to 6.5 ps | 5.02 | 5.90 | 4.22 | met |
| inl | 2 LSB or less | 0.83 | 1.37 | 0.82 | met |
| conversion_time (worst of 16 phases) | 40 ns or less | 37.60 | 37.62 | 37.58 | met |
| supply_ripple | -1 to 1 LSB | 0.4 | 0.6 | -0.3 | met |
| test_ratio | -3 to 3 % | -0.62 | -1.00 | -0.40 | met |
| test_ratio_mismatch (pump core with its TOP load) | -3 to 3 % | -1.22 to 0.27 | | | met |
| time_noise (estimate from .noise) | 2 ps rms or less | 1.54 | | | met |
| power (routed logic as kit cells) | 1.5 mW or less | 0.92 | | | met |
| model_agreement (largest code difference) | 1 LSB or less | 1 | 1 | 1 | met |
| logic_bench (failures) | 0 | 0 | | | met |
| logic_reset (unknown outputs) | 0 | 0 | | | met |
| flow_violations | 0 | 0 | | | met |
| flow_setup (worst of slow and fast) | 0 ns or more | 0.101 | | | met |
| flow_hold (worst of slow and fast) | 0 ns or more | 0.218 | | | met |
| supply_gain (stretch) | -3 to 3 % | 0.20 | | | met |
| lsb_trimmed (stretch, model) | 4.8 to 5.2 ps | 5.04 | 5.09 | 4.98 | met |
| zero_code | 1 or more | 5 | 6 | 2 | met |
| full_code | 254 or less | 205 | 177 | 240 | met |
| pfd_reset_pulse | 80 to 150 ps | 117.1 | 137.8 | 97.1 | met |
| pfd_slope | 0.99 to 1.01 | 1.006 | 1.007 | 1.007 | met |
| pump_ratio (pump core alone) | -1 to 1 % | -0.51 | -0.80 | -0.14 | met |
| pump_offset | -5 to 5 ps | 0.55 | -1.78 | -0.32 | met |
| pump_drift | -0.1 to 0.1 LSB | -0.014 | -0.011 | 0.058 | met |
| reset_switch | 250 ohm or less | 111 | 214 | 79 | met |
| dac_settling | 0.25 LSB or less | 0.007 | 0.038 | 0.000 | met |
| latch_margin | 0.1 ns or more | 0.627 | 0.148 | 0.823 | met |
| trial_clearance | 0.2 ns or more | 0.751 | 0.682 | 0.795 | met |
| comparator_errors | 0 | 0 | 0 | 0 | met |
| comparator_offset (mean +-3 sigma, ten samples) | -8 to 8 LSB | -17.4 to 18.3 | | | pending (section 1.7) |
| pump_ratio_extracted (signoff/cp_core.toml) | -1 to 1 % | -0.50 | -0.84 | -0.15 | met |

The planted faults were all caught in run 14: the reset-loop NMOS of the PFD drawn as standard-Vt devices
(pfd_reset_pulse, the model's t_rst), a delay-chain NMOS of the comparator at ten times its length (latch_margin), the
result registers of sar_ctrl clocked on the wrong edge (logic_bench), and unit 1's TOP cascode gate on the wrong line
in the layout (LVS of signoff/cp_core.toml).

The 16-gap sweep gave the following codes, transistors first and model second where they differ (run 14).

| Gap (ps) | 0 | 67 | 133 | 200 | 267 | 333 | 400 | 467 | 533 | 600 | 667 | 733 | 800 | 867 | 933 | 1000 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 5 | 19 | 33 | 46 | 59 | 72 | 86 | 99 | 112 | 125 | 139/138 | 152 | 165 | 178 | 192/191 | 205/204 |
| ss_cold | 6 | 18/19 | 31 | 42 | 53 | 64/65 | 75/76 | 87 | 98 | 109 | 120 | 132 | 143 | 154 | 165 | 177/176 |
| ff_hot | 2 | 19 | 35 | 50 | 66 | 81/82 | 97 | 113 | 129 | 145/144 | 160 | 176 | 192/191 | 208/207 | 224/223 | 240/239 |

At ss_cold the first step is 12 codes against 11.4 on average, because pulses shorter than about 300 ps deliver more
charge per picosecond than long ones. This sets the INL of 1.37 LSB there. Rows marked pending stand in signoff/pending
with their reason, and CI prints that list.

### 1.1 Decision path

A decision never enters a flip-flop of the logic within its cycle. The comparator raises ABOVE while its latch has
decided that TOP is above VRST (SET high and RESET low) and its own buffered clock is still low, and the latch in the
driver of the active bit (its trial line high, the next one still low) releases the plate. Both latch outputs of the
StrongARM dip by about 1 V before one of them recovers, so SET passes a high-threshold inverter and RESET a
low-threshold one on the way to ABOVE. The comparator bench drives the real DAC's bit 7 and checks the decision line
against its plate down to 1 nV (section 3 of the failure log has the cases that failed first).

| Figure (comparator bench, run 14) | tt | ss_cold | ff_hot |
|---|---|---|---|
| latch set before the window closes at 0.4 mV (ns) | 0.627 | 0.148 | 0.823 |
| ABOVE fallen before the next trial line (ns) | 0.751 | 0.682 | 0.795 |
| decision line settled after the comparator's clock edge at 0.4 mV (ns) | -0.507 | -0.002 | -0.723 |
| wrong decisions, line against plate, ABOVE below VRST | 0 | 0 | 0 |

The comparator bench holds a 2.9 pF capacitor on TOP. With the DAC's top plate instead, the tail's kickback moves TOP
about 2 mV further than VRST, because most of TOP's capacitance sits behind the DAC switches. That shift is part of the
converter's offset and of the model's v_os (about 1.5 to 2.4 mV).

### 1.2 Logic and flow

sar_ctrl is a sequencer of one-or-two-gate flags: the registers that start a conversion load from the first
synchroniser stage, one more trial line rises each cycle, CODE copies the bit latches on the falling edge after the last
decision, and DONE rises one period later and stays high for three. `tools/flow.tcl` runs the kit's stock OpenROAD flow
on it (sky130hd, 320 MHz, CORNERS = slow fast with the ss_n40C_1v60 and ff_100C_1v95 Liberty, 5% derate, port buffers
on the inputs only). The comparator's clock leaves the tree through a copy of the leaf buffer nearest its pin, and the
bit latch lines are constrained with their latest settled time, 0.60 ns after the CLK pin (the leaf's 0.56 ns plus the
0.01 ns that the comparator bench gave at ss_cold in run 10, rounded up). Run 14 gave the following figures.

| Figure | Value |
|---|---|
| routing violations | 0 |
| set-up slack, slow / fast | 0.101 / 0.821 ns |
| hold slack, slow / fast | 0.695 / 0.218 ns |
| comparator clock leaf latency at slow | 0.51 to 0.56 ns |
| DAC and comparator port delays from the CLK pin at slow | 1.27 to 2.13 ns |
| cells (without fill and taps) | 96 |

The d_cosim bridges carry these slow delays at every corner: 0.56 ns for the comparator's clock, 1.51 ns for the trial
lines, OFS, CMPEN, CODE and DONE, 1.61 ns for ARM and 2.13 ns for RSTTOP (a set flip-flop). The self-checking logic bench
runs 373 conversions of the model around the real RTL with a fixed seed (random gaps, RST_N in mid-conversion, TEST and
TRIM changes with their 1 us wait, gaps outside the window) and counted no failure and no unknown output after reset.

### 1.3 Model

model/bristdc_model.sv is a real-number view of the macro around the real sar_ctrl, written as the equations of the
code above. The transfer bench runs two block decks for its parameters at each corner (benches/model_pump.sp: the PFD,
the extracted pump, the DAC and comparator through eight frames; benches/model_comp.sp: a slow ramp of TOP with the
MSB trial's plates up), writes them to build/model/params_CORNER.txt, runs the model at its own 16 gaps and prints the
largest code difference. Run 14 gave the following parameters.

| Parameter | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|
| t_rst (ps) | 117.2 | 138.3 | 96.0 | PFD in model_pump |
| t_evt (ps) | 357.7 | 445.0 | 299.0 | PFD in model_pump |
| I_CP at TRIM 100 (uA) | 911.8 | 940.8 | 883.1 | pump charge fit |
| t_pump (ps) | 14.95 | 15.94 | 13.58 | pump charge fit |
| q_short (fC) / tau_short (ps) | 131.2 / 43 | 173.8 / 58 | 56094 / 10 | pump charge fit |
| c_u / c_par (fF) | 9.23 / 454.1 | 11.22 / 460.9 | 7.50 / 446.6 | MSB step and TOP ramp |
| K (units) | 14 | 14 | 14 | OFS step |
| v_inj (mV) | 9.66 | 5.94 | 14.79 | TOP opening after reset |
| v_os (mV) | 1.77 | 1.50 | 2.38 | TOP ramp with the DAC |
| t_cmp (ps) | 840.6 | 1192.2 | 670.9 | TOP ramp |

The other TRIM codes' currents are I_CP scaled by 1.057 a step and test_ratio is the design 1/16 in this file, and the
logic's delays are those of the d_cosim view. At ff_hot the short-pulse fit stopped at the 10 ps end of its search, so
q_short stands for the zero-gap frame's deficit of about 4 fC and is not a physical value. The model agrees with the
transistors within one code at every gap and corner, with misses both ways, and a transistor code carries about one
code of numerical uncertainty at reltol 1e-3.

`make linearity CORNER=...` runs the model at 1,024 gaps from 0 to 1.28 ns. With the parameters of run 10, the same as
run 14's, (run 13) it
gave the following figures. The INL is taken against a least-squares line through the code transitions, and it grows at
ss_cold from the short-pulse charge, which the 16 gaps sample only at 67 ps intervals.

| Figure (model, run 13) | tt | ss_cold | ff_hot |
|---|---|---|---|
| t_LSB (ps) | 5.03 | 5.89 | 4.24 |
| codes reached | 5 to 255 | 6 to 223 | 2 to 255 |
| missing codes | 0 | 0 | 0 |
| DNL, largest (LSB) | 0.25 | 0.15 | 0.18 |
| INL, largest (LSB) | 1.43 | 2.11 | 0.72 |

### 1.4 Trim

The trim bench runs the tester's procedure on the model at each corner: TEST raised, 1 us wait, five gate pulses from
3.2 to 16 ns at a 100 ns REF period, the slope fit, the TRIM code that brings the predicted t_LSB nearest 5.0 ps, then
TRIM set, 1 us wait and five normal conversions. The model takes the pump current at every TRIM code and in test mode,
TOP's capacitance and the LSB on TOP from benches/trim_icp.sp (the pump core with its real TOP load) at that corner. The
procedure uses slopes only, so the model's offsets are left at zero in this bench. `make trim CORNER=...` runs the same
procedure on the transistors as two transients with TEST and TRIM changed inside them (run 11, at tt and ff_hot on the
working tree of commit 7317b38 with an offset branch of 16 units, which moves every code by 2 and no slope).

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| t_LSB at default trim, transistors (run 14) | 5.02 | 5.90 | 4.22 |
| test-mode t_LSB, model (run 14) | 80.60 | 95.52 | 67.65 |
| TRIM chosen, model | 100 | 001 | 111 |
| t_LSB after trim, model (run 14) | 5.04 | 5.09 | 4.98 |
| TRIM chosen, transistors (run 11) | 100 | not run | 111 |
| t_LSB after trim, transistors (run 11) | 5.04 | not run | 4.98 |

### 1.5 Drawn pump core

layout/cp_core.tcl draws cp_core in Magic from the kit's device generators and explicit wires. The sixteen unit source
devices form a common-centroid array of 4 x 4 with unit 1 at a centre position, inside a ring of dummies and a substrate
guard ring. Each unit's switch, cascodes and hold switch sit in matched rows beside the array, TOP runs on metal4 over it,
and the diode with its seven legs, the bias, the TEST steering, the reset switch and the decoupling sit beside it. The
core is 95.1 x 274.1 um (26,140 um2). In run 4 it was clean in Magic's and KLayout's DRC and in netgen's LVS, its
extraction held 1.51 pF of wiring, and the planted layout fault (unit 1's TOP cascode gate on the wrong line) failed LVS.

![cp_core layout](doc/cp_core_layout.png)

### 1.6 Crossed corners

`make crossings` runs the transfer deck and the block benches at the combinations of process, supply, temperature and
passives that the sign-off corners leave out. It was not run again for the decision path of this revision, so the table
below describes the previous comparator, logic and offset branch (16 units), and its comparator_margin row belongs to a
bench that has since been replaced. The following table comes from run 6 (`signoff run corners/crossings.toml
-j 2` on commit 06bf38c, extracted pump core, nominal devices, default trim, 118.5 CPU minutes), with the misses in bold.

| Row | Limit | ff, 1.89 V, -40 C, cap low | fs, 1.89 V, -40 C, cap low | ff, 1.71 V, 85 C, cap low | ss, 1.71 V, 85 C, cap high | sf, 1.71 V, 85 C, cap high | tt, cap low | tt, cap high |
|---|---|---|---|---|---|---|---|---|
| function (least step) | 1 or more | 15 | 14 | 15 | 10 | 10 | 16 | 10 |
| lsb | 4.0 to 6.5 ps | 4.20 | 4.00 | 4.23 | 5.97 | 6.28 | 4.08 | 6.09 |
| inl | 2 LSB or less | 1.43 | 1.33 | 0.83 | 1.45 | 0.78 | 0.83 | 0.69 |
| conversion_time | 40 ns or less | 36.98 | 37.06 | 37.07 | 37.27 | 37.16 | 37.08 | 37.09 |
| zero_code | 1 or more | **0** | 6 | 2 | 7 | 1 | 7 | **0** |
| full_code | 254 or less | 238 | **255** | 239 | 176 | 161 | 253 | 165 |
| pfd_reset_pulse | 80 to 150 ps | 93.8 | 104.1 | 111.8 | **153.8** | 130.5 | 117.1 | 117.1 |
| pump_ratio | -1 to 1 % | -0.73 | -0.78 | -0.22 | -0.49 | -0.26 | -0.48 | -0.53 |
| pump_offset | -5 to 5 ps | **-17.6** | -0.9 | **-6.0** | **11.2** | 2.0 | -1.5 | 2.5 |
| pump_drift | -0.1 to 0.1 LSB | -0.016 | -0.015 | 0.044 | 0.013 | -0.013 | 0.022 | -0.012 |
| reset_switch | 250 ohm or less | 124 | 116 | 77 | 110 | 110 | 111 | 111 |
| dac_settling | 0.25 LSB or less | 0.000 | 0.000 | 0.001 | 0.221 | 0.050 | 0.001 | 0.023 |
| comparator_margin | 0.3 ns or more | 0.91 | 0.78 | 0.78 | 0.42 | 0.65 | 0.71 | 0.71 |
| comparator_errors | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |

The pump's offset now spans -17.6 to +11.2 ps over the crossings, against -34 to +70 ps with the first pump, and the
end codes no longer clip at ff, 1.71 V, 85 C. Three end codes still clip. The PFD reset pulse is part of every code, and
counted in LSB it moves by about +-5 codes with the MIM corner alone, so no offset branch keeps both ends of the sweep
off the clips at every crossing (failure log, entry 6.9). The PFD reset pulse exceeds its 150 ps at ss, 1.71 V, 85 C.
These misses stand in signoff/pending under crossings.

### 1.7 Comparator offset and the window after trim

The comparator's input offset was measured over ten fixed-seed mismatch samples at tt by slowly ramping TOP across VRST
(run 14). Its mean is +0.5 LSB and its sigma 6.0 LSB, so mean +-3 sigma spans -17.4 to +18.3 LSB against the +-8 LSB
that the row allows. Four resizing attempts did not meet the row without losing the comparator's timing at ss_cold
(failure log, entry 3.5). The row stands in signoff/pending.

After trim t_LSB is 4.8 to 5.2 ps, so 1 ns spans 192 to 208 codes, and the zero-gap code at tt is 5 without mismatch.
An offset at the low end of the spread (-17.4 LSB) drives the codes of gaps up to about 60 ps to 0, and one at the high
end (+18.3 LSB) moves the 1 ns code to about 223, with 255 reached near 1.15 ns. With the offset spread of ten samples
the window after trim is therefore about 0.06 to 1.0 ns at tt.

### 1.8 Range outside the sweep

ARM rises three clock periods after RSTTOP closes, about 42.6 to 45.7 ns after the later edge depending on the clock
phase (the sequence and the bridge delays of section 1.2), and an input edge before it is lost. The range bench (`make
range`, run 12 at tt on the working tree of commit cd2d3cf) holds each gap for three frames at 20 MHz and gave the
following codes, in the order of the conversions that completed.

| Gap | Codes | Reading |
|---|---|---|
| -8 ns | 4, 255 | the next OSC edge comes before ARM rises and is lost, so the next REF edge is measured to the OSC edge after it |
| -7 ns | 4, 255 | as at -8 ns |
| +8 ns | 255, 4 | the next REF edge is lost, so OSC leads by 42 ns in the next conversion |
| +10 ns | 255, 4 | as at +8 ns |

An edge of the next frame must come after ARM, so codes hold their meaning for gaps from about -4.3 to +4.3 ns at every
clock phase, and out to about -7 and +7 ns at the most favourable phase. Gaps below zero read the zero-gap code and gaps
beyond the range read 255. The logic bench's cases in 20 MHz frames at +-5 ns and its isolated conversions at -7 and
+8 ns pass on the model at the clock phases that its seed draws.

## 2 Use

The set-up needs the machine image of this project: ngspice 45 with d_cosim and Icarus co-simulation, Icarus Verilog,
Yosys, OpenROAD with its flow scripts under `$FLOW_HOME`, Magic, netgen, KLayout, Tcl 8.6 with tcllib, the SKY130 PDK
under `$PDK_ROOT`, and `signoff`, the project's sign-off command. The main job is the 16-gap sweep at typical, which
prints the figures, the model's parameters and the gap-to-code table of transistors and model:

    make transfer

The tests of the project's measurement code and the whole sign-off, as CI runs them, are:

    make ci

`make test` runs only the measurement tests, `make logic` the logic bench, `make flow` the stock flow of sar_ctrl,
`make cells` the flow and the kit-cell netlist of the power bench, `make layout` draws the pump core into build/layout,
and `make signoff` runs only the converter's sign-off. Outside CI, `make trim CORNER=...` runs the trim procedure on the
transistors, `make linearity CORNER=...` the model's full sweep with the parameters that the transfer bench wrote,
`make range` the gaps outside the sweep, and `make crossings` the crossed corners. `make plots RUN=...` draws the
datasheet's plots from a whole sign-off run, the linearity sweep at tt and the trim runs; those in doc/ come from runs
14, 13 and 11. It needs a Python with
matplotlib (`PLOT_PYTHON=...`), which CI does not install because it draws no plot. `signoff` judges every row of
signoff/bristdc.toml and signoff/cp_core.toml and ends with its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed stands in signoff/pending.

## 3 Files

The design is organised as follows.

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block (pfd, cp_core, cdac with its bit latches, comparator), the top level bristdc.spice and the d_cosim view of the logic |
| rtl/ | sar_ctrl.sv, the SAR sequencer with the TRIM decode, and its flat-vector wrapper for d_cosim |
| model/ | the real-number model of the macro and the logic bench's parameters |
| flow/ | the stock flow's configuration, constraints and clock-leaf hook for sar_ctrl |
| layout/ | the Magic script of the pump core and the script that draws its picture |
| benches/ | plain ngspice decks, one a figure group, the model's block decks, the shared fixture, and the SystemVerilog benches of the model |
| tools/ | the command benches (transfer, testmode, logic, flow, trim) and their shared deck expansion, the figures that the project computes itself, the synthesis to kit cells and the plot script |
| tests/ | tests of those figures on the logs in tests/cases, and the planted faults in tests/faults |
| signoff/ | the locked limits, the configurations of the converter and the pump core, and the pending list |
| corners/ | the configuration of the crossed corners, run by `make crossings` |
| doc/ | datasheet, design review log, failure log and the plots |

## 4 Run time

Run 14, the whole of `.ci/run` on a clean clone of commit 9c112cd with an empty HOME and nothing else on the machine,
took 11,512.5 CPU seconds (191.9 CPU minutes) and 29.8 minutes of wall time on 8 cores. That is within the plan's 200
CPU minutes, so a machine with 2 cores needs about 100 minutes of CI's 120. Run 15, the same on commit d5416a8, whose
changes from 9c112cd are the documents and signoff/pending, gave the same figures and verdicts (SIGNOFF OPEN for
signoff/bristdc.toml, SIGNOFF PASS for signoff/cp_core.toml) in 9,820.5 CPU seconds (163.7 CPU minutes) and 25.0
minutes. Run 16, the last whole run, the same on commit 9a39cc6, which gives the command benches one shared deck
expansion (tools/deck.tcl), gave the same figures and verdicts in 10,502.4 CPU seconds (175.0 CPU minutes) and 27.8
minutes. Run 10, on the commit before the comparator
bench went to five cycles a case and the trim bench to the pump deck alone, took 259.4 CPU minutes and 40.4 minutes
with a range run beside it; the two benches account for about 15 CPU minutes of the difference, and the rest was not
traced. The following table gives each bench's share in run 14, as the wall time of its runs added up. Each run is one
single-thread ngspice process, and no more runs than cores were under way, so these are close to CPU time.

| Bench | Runs | Seconds |
|---|---|---|
| ripple | 3 | 3,175 |
| transfer (block decks and the transistor sweep) | 3 | 2,314 |
| pump (three corners and ten mismatch samples) | 13 | 1,963 |
| testmode | 3 | 1,201 |
| faults of both configurations | | 653 |
| power (routed logic as kit cells) | 1 | 422 |
| pump row of signoff/cp_core.toml | 3 | 421 |
| supply | 1 | 375 |
| comparator, dac_settle, pfd, noise | 10 | 565 |
| comp_offset (ten mismatch samples) | 10 | 288 |
| trim (pump deck and the model) | 3 | 274 |
| flow | 1 | 90 |

The stock flow also runs once in the build, for the power bench's netlist (about 120 CPU seconds). Against run 8 of the
last revision (180.1 CPU minutes) the decision path added to every whole-converter deck (the eight bit latches hold
about 200 transistors), and the model's block decks, the trim bench, the gate-level power run, the flow and the two new
faults added the rest.

Every figure that the project computes itself (fits, INL, ratios, shifts, offsets, the noise integration, the block
decks' direct figures and the model's parameter fits) is computed in Tcl and tested on the logs in tests/cases. The decks
print readings only: times, levels, codes read from the pins, and differences of two readings such as a pulse width or
a TOP step.

## 5 Open items

The comparator offset row is not met (section 1.7), and the crossed corners of the previous revision have misses and
were not run again (section 1.6). Each stands in signoff/pending, which CI prints.
