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

where t_off is the PFD reset pulse plus the pump's turn-on charge in time, C_u the 2 x 2 um MIM unit and K = 6 the
units of the offset branch.

```
                 +-----+   UP    +---------+    TOP    +---------------------+
   REF --------->|     |-------->| cp_core |<--------->| cdac, K = 6 and     |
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

The figures come from run 27, `.ci/run` on a clean clone of commit 2613a37 with an empty HOME, which ended SIGNOFF OPEN
for signoff/bristdc.toml (only the comparator offset row failed, and it stands in signoff/pending) and SIGNOFF PASS for
signoff/cp_core.toml. The following table gives each row with its limit and its figure at each corner, the rows of the
specification first. The mismatch rows give the range over their ten fixed-seed samples at typical.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| function_tt (least code step, 16 gaps) | 1 or more | 13 | | | met |
| function (least code step, 16 gaps) | 1 or more | 13 | 11 | 15 | met |
| lsb | 4.0 to 6.5 ps | 5.02 | 5.91 | 4.23 | met |
| inl | 2 LSB or less | 0.83 | 1.67 | 0.68 | met |
| conversion_time (worst of 16 phases) | 40 ns or less | 37.60 | 37.61 | 37.61 | met |
| supply_ripple | -1 to 1 LSB | 0.4 | 0.6 | -0.3 | met |
| test_ratio | -3 to 3 % | -0.63 | -1.00 | -0.40 | met |
| test_ratio_mismatch (pump core with its TOP load) | -3 to 3 % | -1.22 to 0.30 | | | met |
| time_noise (estimate from .noise) | 2 ps rms or less | 1.51 | | | met |
| power (routed logic as kit cells) | 1.5 mW or less | 0.94 | | | met |
| model_agreement (largest code difference) | 1 LSB or less | 1 | 1 | 1 | met |
| logic_bench (failures) | 0 | 0 | | | met |
| logic_reset (unknown outputs) | 0 | 0 | | | met |
| flow_violations | 0 | 0 | | | met |
| flow_setup (worst of slow and fast) | 0 ns or more | 0.101 | | | met |
| flow_hold (worst of slow and fast) | 0 ns or more | 0.218 | | | met |
| supply_gain (stretch) | -3 to 3 % | 0.00 | | | met |
| lsb_trimmed (stretch, transistors) | 4.8 to 5.2 ps | 5.02 | 5.04 | 4.97 | met |
| zero_code | 1 or more | 13 | 14 | 11 | met |
| full_code | 254 or less | 213 | 185 | 248 | met |
| inl_trimmed (at the TRIM code that the procedure sets) | 2 LSB or less | 0.84 | 1.43 | 0.81 | met |
| zero_code_trimmed | 1 or more | 13 | 19 | 6 | met |
| full_code_trimmed | 254 or less | 213 | 219 | 207 | met |
| pfd_reset_pulse | 80 to 150 ps | 117.2 | 138.2 | 97.2 | met |
| pfd_slope | 0.99 to 1.01 | 1.006 | 1.007 | 1.006 | met |
| pump_ratio (pump core alone) | -1 to 1 % | -0.53 | -0.77 | -0.24 | met |
| pump_offset | -5 to 5 ps | 0.94 | -0.98 | -0.03 | met |
| pump_drift | -0.1 to 0.1 LSB | -0.014 | -0.011 | 0.076 | met |
| reset_switch | 250 ohm or less | 111 | 214 | 79 | met |
| dac_settling | 0.25 LSB or less | 0.000 | 0.031 | 0.000 | met |
| latch_margin | 0.1 ns or more | 0.627 | 0.148 | 0.823 | met |
| trial_clearance | 0.2 ns or more | 0.751 | 0.682 | 0.795 | met |
| comparator_errors | 0 | 0 | 0 | 0 | met |
| comparator_offset (mean +-3 sigma, ten samples) | -8 to 8 LSB | -17.4 to 18.3 | | | pending (section 1.7) |
| pump_ratio_extracted (signoff/cp_core.toml) | -1 to 1 % | -0.48 | -0.89 | -0.17 | met |

The supply bench's four codes at 1.71 V each read two above those at 1.89 V, so the gain change is 0.00% within the
quantization of four codes a supply. The planted faults were all caught in run 27: the reset-loop NMOS of the PFD drawn
as standard-Vt devices (pfd_reset_pulse, the model's t_rst), a delay-chain NMOS of the comparator at ten times its
length (latch_margin), the result registers of sar_ctrl clocked on the wrong edge (logic_bench), and unit 1's TOP
cascode gate on the wrong line in the layout (LVS of signoff/cp_core.toml).

The 16-gap sweep at default trim gave the following codes, transistors first and model second where they differ (run
27).

| Gap (ps) | 0 | 67 | 133 | 200 | 267 | 333 | 400 | 467 | 533 | 600 | 667 | 733 | 800 | 867 | 933 | 1000 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 13 | 27 | 41 | 54 | 67 | 80 | 94 | 107 | 120 | 133 | 146 | 160 | 173 | 186 | 200/199 | 213/212 |
| ss_cold | 14 | 27 | 39 | 50 | 61 | 72 | 84 | 95 | 106 | 117 | 128 | 140/139 | 151 | 162 | 173 | 185/184 |
| ff_hot | 11/10 | 27 | 43 | 58 | 74 | 89/90 | 105 | 121 | 137 | 153/152 | 168 | 184 | 200/199 | 216/215 | 232/231 | 248/247 |

At ss_cold the first step is 13 codes against 11.4 on average, because pulses shorter than about 300 ps deliver more
charge per picosecond than long ones. This sets the INL of 1.67 LSB there. Rows marked pending stand in signoff/pending
with their reason, and CI prints that list.

### 1.1 Decision path

A decision never enters a flip-flop of the logic within its cycle. The comparator raises ABOVE while its latch has
decided that TOP is above VRST (SET high and RESET low) and its own buffered clock is still low, and the latch in the
driver of the active bit (its trial line high, the next one still low) releases the plate. Both latch outputs of the
StrongARM dip by about 1 V before one of them recovers, so SET passes a high-threshold inverter and RESET a
low-threshold one on the way to ABOVE. The comparator bench drives the real DAC's bit 7 and checks the decision line
against its plate down to 1 nV (section 3 of the failure log has the cases that failed first).

| Figure (comparator bench, run 27) | tt | ss_cold | ff_hot |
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
largest code difference. Run 27 gave the following parameters.

| Parameter | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|
| t_rst (ps) | 117.2 | 138.3 | 96.0 | PFD in model_pump |
| t_evt (ps) | 357.7 | 445.0 | 299.0 | PFD in model_pump |
| I_CP at TRIM 100 (uA) | 911.7 | 940.7 | 882.6 | pump charge fit |
| t_pump (ps) | 15.04 | 15.96 | 13.65 | pump charge fit |
| q_short (fC) / tau_short (ps) | 124.0 / 44 | 174.0 / 58 | 56703 / 10 | pump charge fit |
| c_u / c_par (fF) | 9.23 / 453.9 | 11.22 / 460.7 | 7.50 / 446.3 | MSB step and TOP ramp |
| K (units) | 6 | 6 | 6 | OFS step |
| v_inj (mV) | 9.91 | 6.09 | 15.14 | TOP opening after reset |
| v_os (mV) | 1.81 | 1.32 | 2.43 | TOP ramp with the DAC |
| t_cmp (ps) | 840.1 | 1259.3 | 670.4 | TOP ramp |

The other TRIM codes' currents are I_CP scaled by 1.057 a step and test_ratio is the design 1/16 in this file, and the
logic's delays are those of the d_cosim view. At ff_hot the short-pulse fit stopped at the 10 ps end of its search, so
q_short stands for the zero-gap frame's deficit of a few fC and is not a physical value. The model agrees with the
transistors within one code at every gap and corner, with misses both ways, and a transistor code carries about one
code of numerical uncertainty at reltol 1e-3.

`make linearity CORNER=...` runs the model at 1,024 gaps from 0 to 1.28 ns. With the parameters of run 27 it gave the
following figures (run 28). The INL is taken against a least-squares line through the code transitions, and it grows at
ss_cold from the short-pulse charge, which the 16 gaps sample only at 67 ps intervals.

| Figure (model, run 28) | tt | ss_cold | ff_hot |
|---|---|---|---|
| t_LSB (ps) | 5.03 | 5.89 | 4.24 |
| codes reached | 13 to 255 | 14 to 231 | 10 to 255 |
| missing codes | 0 | 0 | 0 |
| DNL, largest (LSB) | 0.25 | 0.36 | 0.18 |
| INL, largest (LSB) | 1.42 | 2.22 | 0.74 |

### 1.4 Trim

The trim bench runs the tester's procedure on the transistors at each corner (tools/tester.tcl). It measures I_CP at
every TRIM code on the pump core with its real TOP load (benches/trim_icp.sp), applies five test-mode gate pulses from
3.2 to 16 ns at a 100 ns REF period to the whole converter (benches/trim_test.sp), chooses the code whose predicted t_LSB
lies nearest 5.0 ps, and runs the 16-gap sweep at that code (benches/trim_sweep.sp, two decks of eight conversions
whose clock phases are those of the transfer sweep). Each deck starts from an operating point with TEST or TRIM in
place, which stands for the tester's 1 us waits. The zero-gap code, the 1 ns code and INL of that sweep are rows of
the project's own, because every part ships at the code that the tester sets. Run 27 gave the following figures.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| t_LSB at default trim (transfer bench, ps) | 5.02 | 5.91 | 4.23 |
| test-mode t_LSB (ps) | 81.01 | 95.52 | 67.65 |
| TRIM chosen | 100 | 001 | 111 |
| t_LSB predicted for that code (ps) | 5.06 | 5.09 | 4.95 |
| t_LSB after trim (ps) | 5.02 | 5.04 | 4.97 |
| codes after trim at 0 and 1 ns | 13 and 213 | 19 and 219 | 6 and 207 |
| INL after trim (LSB) | 0.84 | 1.43 | 0.81 |

The sweep after trim gave the following codes (run 27).

| Gap (ps) | 0 | 67 | 133 | 200 | 267 | 333 | 400 | 467 | 533 | 600 | 667 | 733 | 800 | 867 | 933 | 1000 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, TRIM 100 | 13 | 27 | 41 | 54 | 67 | 80 | 94 | 107 | 120 | 133 | 147 | 160 | 173 | 186 | 200 | 213 |
| ss_cold, TRIM 001 | 19 | 33 | 48 | 61 | 74 | 87 | 100 | 113 | 126 | 139 | 153 | 166 | 179 | 192 | 206 | 219 |
| ff_hot, TRIM 111 | 6 | 19 | 32 | 45 | 59 | 72 | 85 | 99 | 112 | 126 | 139 | 153 | 166 | 180 | 193 | 207 |

At tt the trim bench's sweep runs at the default code, so it repeats the transfer sweep in two decks, and one code
(667 ps) differs by one from it, within the numerical uncertainty of a code.

`make trim-model CORNER=...` runs the same procedure on the real-number model with the pump currents of trim_icp, which
CI no longer does. `make trim CORNER=...` runs it on the transistors with the waits simulated, as two transients with
TEST and TRIM changed inside them (run 11, at tt and ff_hot on the working tree of commit 7317b38 with an offset branch
of 16 units: TRIM 100 and 111, t_LSB 5.04 and 4.98 ps after trim).

The pump's bias needs longer after power-up than after a change of TEST or TRIM. Run 26 was a transient of the extracted
pump core alone at each sign-off corner, written for this figure and not kept as a bench: VDD, IREF, VREFDAC and VRST
ramped together from zero in 5 ns, TRIM 100, TEST low, UP and RSTTOP held high, and I_CP taken as the current that VRST
delivers. I_CP reached 22% (ss_cold), 32% (tt) and 35% (ff_hot) of its final 897, 873 and 849 uA about 1.5 us after the
ramp began, and came within 0.2% of it 2.50 to 2.51 us after the ramp and within 0.02% by 3 us. The datasheet asks for 5
us after power-up before the tester's first step or the first conversion that counts.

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
These misses stand in signoff/pending under crossings. The offset branch now holds 6 units, so every code of that
table is ten higher: at default trim the zero-gap codes of ff, 1.89 V, -40 C and of tt with cap high come off 0, and
the 1 ns code clips at fs, 1.89 V, -40 C and at tt with cap low. That follows from the table and was not run.

The trim bench runs in the same configuration (`signoff sim corners/crossings.toml trim --corner ...`). At the four
crossings with cap low, where t_LSB is smallest and the tester sets TRIM 111, it gave the following figures with the
branch of 14 units (run 22, ff, 1.89 V, -40 C only) and of 6 units (run 23). No code clips after trim with 6 units. At
fs, 1.89 V, -40 C the trim range ends short of the stretch row's 4.8 ps. The crossings with cap high were not run after
trim. There trim raises I_CP, which lifts the zero-gap code from its 10 or more at default trim and puts the 1 ns code
about 200 codes above it, as at ss_cold.

| Crossing, TRIM 111 | Branch | t_LSB after trim (ps) | Codes at 0 and 1 ns | INL (LSB) |
|---|---|---|---|---|
| ff, 1.89 V, -40 C, cap low | 14 units | 5.05 | 0 and 195 | **3.84** |
| ff, 1.89 V, -40 C, cap low | 6 units | 5.02 | 5 and 203 | 1.62 |
| fs, 1.89 V, -40 C, cap low | 6 units | 4.71 | 10 and 223 | 0.49 |
| ff, 1.71 V, 85 C, cap low | 6 units | 4.97 | 7 and 208 | 0.47 |
| tt, cap low | 6 units | 4.82 | 12 and 220 | 0.69 |

### 1.7 Comparator offset and the window after trim

The comparator's input offset was measured over ten fixed-seed mismatch samples at tt by slowly ramping TOP across VRST
(run 27). Its mean is +0.5 LSB and its sigma 6.0 LSB, so mean +-3 sigma spans -17.4 to +18.3 LSB against the +-8 LSB
that the row allows. Four resizing attempts did not meet the row without losing the comparator's timing at ss_cold
(failure log, entry 3.5). The row stands in signoff/pending.

After trim 1 ns spans 200 or 201 codes at the sign-off corners, and the zero-gap code is 13, 19 and 6 at tt, ss_cold and
ff_hot without mismatch (section 1.4), so code 255 comes at 1.21, 1.18 and 1.24 ns. An offset at the low end of the
spread (-17.4 LSB) drives the codes of gaps up to about 22 ps at tt and 60 ps at ff_hot to 0, and one at the high end
(+18.3 LSB) brings code 255 to about 1.09 ns at ss_cold. With the offset spread of ten samples the window after trim is
therefore about 0.06 to 1.09 ns.

### 1.8 Range outside the sweep

ARM rises three clock periods after RSTTOP closes, about 42.6 to 45.7 ns after the later edge depending on the clock
phase (the sequence and the bridge delays of section 1.2), and an input edge before it is lost. The range bench (`make
range`, run 29 at tt) holds each gap for three frames at 20 MHz and gave the following codes, in the order of the
conversions that completed.

| Gap | Codes | Reading |
|---|---|---|
| -8 ns | 12, 255 | the next OSC edge comes before ARM rises and is lost, so the next REF edge is measured to the OSC edge after it |
| -7 ns | 12, 255 | as at -8 ns |
| +8 ns | 255, 12 | the next REF edge is lost, so OSC leads by 42 ns in the next conversion |
| +10 ns | 255, 12 | as at +8 ns |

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
transistors with its waits simulated, `make trim-model CORNER=...` the same procedure on the model, `make linearity
CORNER=...` the model's full sweep with the parameters that the transfer bench wrote, `make range` the gaps outside
the sweep, and `make crossings` the crossed corners. `make plots RUN=...` draws the datasheet's plots from a whole
sign-off run and the linearity sweep at tt; those in doc/ come from runs 27 and 28, and the layout picture from `make
layout-png`. It needs a Python with matplotlib
(`PLOT_PYTHON=...`), which CI does not install because it draws no plot. `signoff` judges every row of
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
| tools/ | the command benches (transfer, ripple, testmode, trim as tester.tcl, logic, flow, and the model's and the waited trim procedures) with their shared deck expansion and runner, the figures that the project computes itself, the synthesis to kit cells and the plot script |
| tests/ | tests of those figures on the logs in tests/cases, and the planted faults in tests/faults |
| signoff/ | the locked limits, the configurations of the converter and the pump core, and the pending list |
| corners/ | the configuration of the crossed corners, run by `make crossings` |
| doc/ | datasheet, design review log, failure log and the plots |

## 4 Run time

Run 27, the whole of `.ci/run` on a clean clone of commit 2613a37 with an empty HOME and nothing else on the machine,
took 18,041 CPU seconds (300.7 CPU minutes, the user and system time of the whole process tree from /usr/bin/time) and
47.3 minutes of wall time on 8 cores. That is over the plan's 200 CPU minutes, and a machine with 2 cores would need
about 150 minutes, past CI's 120. The item stands in signoff/pending under runtime with its attempts. The longest single
run was a ripple run of 26 minutes, inside signoff's 30 minutes for one run by little.

Two things set that figure. The trim bench on the transistors adds about 90 CPU minutes, for three procedures and three
16-gap sweeps of the whole converter. This machine is also slower than the one of the earlier runs: run 25, `.ci/run`
on a clean clone of commit 95b761e (run 16's commit but for the README) with other simulations beside it, took 286.8
CPU minutes and ended SIGNOFF FAIL because its three ripple runs passed 30 minutes, where run 16 had taken 175.0 CPU
minutes. Its pump decks, rerun with the pump bench's present time step, gave the comparison of failure log entry 7.6.
Against that, the block decks of the pump, DAC settling, PFD and comparator offset now let the truncation error set
their time step, which cut each to between a half and a sixth of its CPU time with the same figures, and the procedure
on the model no longer runs in CI.

The following table gives each bench's share in run 27, as the wall time of its runs added up (for the trim bench, its
decks' times from its log, two of which run at once). Between 8 and 10 single-thread ngspice processes were under way
on the 8 cores for most of the run, so these times exceed the CPU time by up to a fifth. The same trim sweep deck took
320 CPU seconds alone on the machine against 585 s of wall time in run 27.

| Bench | Runs | Seconds |
|---|---|---|
| trim (pump deck, test-mode pulses and two sweep decks a corner) | 12 | 5,887 |
| ripple | 3 | 4,659 |
| transfer (block decks and the transistor sweep) | 3 | 3,084 |
| testmode | 3 | 1,493 |
| pump (three corners and ten mismatch samples) | 13 | 997 |
| supply | 1 | 794 |
| power (routed logic as kit cells) | 1 | 716 |
| comparator, dac_settle, pfd, noise | 10 | 514 |
| comp_offset (ten mismatch samples) | 10 | 299 |
| faults of both configurations | | 271 |
| pump row of signoff/cp_core.toml | 3 | 249 |
| flow | 1 | 165 |

The stock flow also runs once in the build, for the power bench's netlist.

The runs named in this README and the datasheet after run 16 are the following, all on one machine of 8 cores. Runs
22 to 24 ran from the working tree, whose benches and circuits were then those of the commit named.

| Run | What was run |
|---|---|
| 22 | `signoff sim` of the trim bench at tt, ss_cold and ff_hot and, in corners/crossings.toml, at ff, 1.89 V, -40 C with cap low, with the offset branch of 14 units (commit 6237a08) |
| 23 | the same four with 6 units, and the crossings fs, 1.89 V, -40 C, ff, 1.71 V, 85 C and tt, each with cap low (commit 2613a37) |
| 24 | `signoff sim` of transfer at the three corners and of pump at the three corners and over its ten samples (commit 2613a37) |
| 25 | `.ci/run` on a clean clone of 95b761e with runs 22 and 23 beside it, and its pump decks at tt, ss_cold, ff_hot and one sample rerun by ngspice with the present time step |
| 26 | transients of the extracted pump core from a power-up ramp at the three corners (section 1.4), not kept as a bench |
| 27 | `.ci/run` on a clean clone of 2613a37, alone on the machine |
| 28 | `make linearity` at the three corners in run 27's clone, on its parameters |
| 29 | `make range` at tt in run 27's clone |
| 30 | run 27's transfer deck at tt rerun by ngspice with and without device bypass |

Every figure that the project computes itself (fits, INL, ratios, shifts, offsets, the noise integration, the block
decks' direct figures and the model's parameter fits) is computed in Tcl and tested on the logs in tests/cases. The decks
print readings only: times, levels, codes read from the pins, and differences of two readings such as a pulse width or
a TOP step.

## 5 Open items

The comparator offset row is not met (section 1.7), the crossed corners at default trim have misses from an earlier
revision and were not run again (section 1.6), and the whole sign-off takes more than the plan's 200 CPU minutes
(section 4). Each stands in signoff/pending, which CI prints.
