# bristdc

bristdc is a time-to-digital converter hard macro for SKY130. It is the phase detector of a digital fractional-N PLL:
it resolves the gap between the rising edges of REF and OSC in steps of about 5 ps and returns an 8-bit code within
40 ns of the later edge, at 20 MS/s from a 1.71 to 1.89 V supply over -40 to 85 C.

A tri-state PFD turns the edge gap into a pulse on UP. A cascoded NMOS charge pump sinks I_CP (16 units of about 57 uA)
from the top plate TOP of a binary MIM DAC for the width of that pulse. Its cascode sources run at a level taken from a
divider on VREFDAC, so the charge that each pulse shares between TOP and the unit nodes is the same at every corner. The DAC then works as the capacitor array of an
8-bit SAR ADC, whose StrongARM comparator holds TOP against VRST. The code is

    code = (t_in + t_off) / t_LSB - K,    t_LSB = VREFDAC x C_u / I_CP

where t_off is the PFD reset pulse plus the pump's turn-on charge in time, C_u the 2 x 2 um MIM unit and K = 16 the
units of the offset branch.

```
                 +-----+   UP    +---------+    TOP    +------------+
   REF --------->|     |-------->| cp_core |<--------->|    cdac    |
   OSC --------->| pfd |         | 16 units|     |     | K=16 and   |
                 |     |         | trim    |     |     | 128 ... 1  |
                 +-----+         | reset   |     |     +------------+
                  |  ^           +---------+     |           ^
              EVT |  | ARM           ^ RSTTOP    v           | OFS, DAC[7:0]
                  |  |           +-------------------+       |
   CLK -----------|--|---------->| comparator        |       |
                  |  |           | StrongARM, gate   |       |
                  |  |           +-------------------+       |
                  |  |              | COMP   | CLKI          |
                  v  |              v        v               |
                 +-------------------------------------------------+
                 |                     sar_ctrl                    |--> CODE[7:0], DONE
                 +-------------------------------------------------+
   IREF, TEST -> cp_core   TRIM[2:0] -> sar_ctrl -> cp_core   VREFDAC -> cdac, cp_core   VRST -> cp_core, comparator
```

## 1 Results

The pump core is drawn (section 1.2), and every bench of the converter simulates its extracted netlist, with
capacitance only, beside the schematics of the PFD, the DAC and the comparator. signoff labels such a row "on the
schematic", because not every block is drawn. The logic runs in d_cosim behind bridges with the ss_cold
clock-to-output of the kit flip-flop.

The figures come from run 4, `.ci/run` on a clean clone of commit 06bf38c with an empty HOME, which ended SIGNOFF OPEN
for signoff/bristdc.toml and SIGNOFF PASS for signoff/cp_core.toml. Run 8, the same on commit bff2fd9, gave the same
figures and verdicts. The following table gives each row with its limit
and its figure at each corner, the rows of the specification first. The mismatch rows give the range over their ten
fixed-seed samples at typical.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| function_tt (least code step, 16 gaps) | 1 or more | 12 | | | met |
| function (least code step, 16 gaps) | 1 or more | 12 | 10 | 15 | met |
| lsb | 4.0 to 6.5 ps | 5.02 | 5.91 | 4.23 | met |
| inl | 2 LSB or less | 0.84 | 1.79 | 0.60 | met |
| conversion_time | 40 ns or less | 37.08 | 37.20 | 37.05 | met |
| supply_ripple | -1 to 1 LSB | -0.5 | 0.5 | -0.3 | met |
| test_ratio | -3 to 3 % | -0.42 | -0.29 | -0.40 | met |
| test_ratio_mismatch (pump core with its TOP load) | -3 to 3 % | -1.22 to 0.27 | | | met |
| time_noise (estimate from .noise) | 2 ps rms or less | 1.55 | | | met |
| power | 1.5 mW or less | not measured | | | pending: the logic in d_cosim draws nothing (analog part 0.33 mW) |
| model_agreement | 1 LSB or less | no model | | | pending |
| logic_bench, logic_reset | 0 | no bench | | | pending |
| flow_violations, flow_setup, flow_hold | 0, 0 ns, 0 ns | no bench | | | pending |
| supply_gain (stretch) | -3 to 3 % | 0.60 | | | met |
| lsb_trimmed (stretch) | 4.8 to 5.2 ps | no bench | | | not built |
| zero_code | 1 or more | 3 | 4 | 1 | met |
| full_code | 254 or less | 203 | 175 | 238 | met |
| pfd_reset_pulse | 80 to 150 ps | 117.1 | 137.8 | 97.1 | met |
| pfd_slope | 0.99 to 1.01 | 1.006 | 1.007 | 1.007 | met |
| pump_ratio (pump core alone) | -1 to 1 % | -0.51 | -0.80 | -0.15 | met |
| pump_offset | -5 to 5 ps | 0.55 | -1.79 | -0.34 | met |
| pump_drift | -0.1 to 0.1 LSB | -0.014 | -0.011 | 0.054 | met |
| reset_switch | 250 ohm or less | 111 | 214 | 79 | met |
| dac_settling | 0.25 LSB or less | 0.006 | 0.076 | 0.001 | met |
| comparator_margin | 0.3 ns or more | 0.71 | 0.39 | 0.88 | met |
| comparator_errors | 0 | 0 | 0 | 0 | met |
| comparator_offset (mean +-3 sigma, ten samples) | -8 to 8 LSB | -17.4 to 18.0 | | | pending (section 1.4) |
| pump_ratio_extracted (signoff/cp_core.toml) | -1 to 1 % | -0.50 | -0.84 | -0.15 | met |

The pump bench gave t_LSB of 5.05, 5.94 and 4.25 ps at the three corners from its own slopes. The time-noise estimate
has three parts at typical: the pump over a 1 ns window (0.53 ps), the reset noise held on TOP (0.24 ps) and the
comparator's input pair over its 31 ps integration window (1.44 ps). ngspice has no periodic noise analysis, so each
part is a .noise run at a fixed bias, and the figure is an estimate.

The 16-gap sweep gave the following codes (run 4). The zero-gap code at ff_hot is 1, the least that the row allows.

| Gap (ps) | 0 | 67 | 133 | 200 | 267 | 333 | 400 | 467 | 533 | 600 | 667 | 733 | 800 | 867 | 933 | 1000 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 3 | 17 | 31 | 44 | 57 | 71 | 83 | 97 | 110 | 123 | 136 | 150 | 163 | 176 | 190 | 203 |
| ss_cold | 4 | 17 | 30 | 40 | 51 | 62 | 74 | 85 | 96 | 107 | 119 | 130 | 141 | 152 | 164 | 175 |
| ff_hot | 1 | 17 | 33 | 48 | 64 | 80 | 95 | 111 | 127 | 143 | 158 | 174 | 190 | 206 | 222 | 238 |

At ss_cold the first two steps are 13 codes against 11.3 on average, because pulses shorter than about 300 ps deliver
more charge per picosecond than long ones. This sets the INL of 1.79 LSB there.

Rows marked pending stand in signoff/pending with their reason, and CI prints that list.

### 1.1 Schematic against extracted core

The converter's rows that the pump sets were also run on the bare schematic of the pump core, without wire loads (run 5,
`signoff sim signoff/bristdc.toml transfer pump testmode --schematic --samples 0` on commit 06bf38c). The following table
gives both, schematic first and extracted core (run 4) second, at tt, ss_cold and ff_hot.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| lsb | 4.0 to 6.5 ps | 5.08 / 5.02 | 5.98 / 5.91 | 4.26 / 4.23 |
| inl | 2 LSB or less | 1.09 / 0.84 | 1.04 / 1.79 | 1.42 / 0.60 |
| function (least step) | 1 or more | 13 / 12 | 11 / 10 | 15 / 15 |
| conversion_time | 40 ns or less | 37.08 / 37.08 | 37.21 / 37.20 | 37.04 / 37.05 |
| zero_code | 1 or more | 9 / 3 | 10 / 4 | 7 / 1 |
| full_code | 254 or less | 207 / 203 | 178 / 175 | 243 / 238 |
| test_ratio | -3 to 3 % | 0.22 / -0.42 | 0.67 / -0.29 | 0.31 / -0.40 |
| pump_ratio | -1 to 1 % | -0.19 / -0.51 | -0.47 / -0.80 | 0.24 / -0.15 |
| pump_offset | -5 to 5 ps | 31.2 / 0.6 | 26.8 / -1.8 | 34.6 / -0.3 |
| pump_drift | -0.1 to 0.1 LSB | -0.015 / -0.014 | -0.013 / -0.011 | 0.107 / 0.054 |

The wiring of the drawn core adds about 6 fF to each cascode source and 8 fF to each drain node below the switch, which
takes about 30 ps from the pump's offset. The divider that sets the cascode source level was chosen on the extracted
core, so the schematic alone misses pump_offset, and pump_drift at ff_hot.

### 1.2 Drawn pump core

layout/cp_core.tcl draws cp_core in Magic from the kit's device generators and explicit wires. The sixteen unit source
devices form a common-centroid array of 4 x 4 with unit 1 at a centre position, inside a ring of dummies and a substrate
guard ring. Each unit's switch, cascodes and hold switch sit in matched rows beside the array, TOP runs on metal4 over it,
and the diode with its seven legs, the bias, the TEST steering, the reset switch and the decoupling sit beside it. The
core is 95.1 x 274.1 um (26,140 um2). In run 4 it was clean in Magic's and KLayout's DRC and in netgen's LVS, its
extraction held 1.51 pF of wiring, and the planted layout fault (unit 1's TOP cascode gate on the wrong line) failed LVS.

![cp_core layout](doc/cp_core_layout.png)

### 1.3 Crossed corners

`make crossings` runs the transfer deck and the block benches at the combinations of process, supply, temperature and
passives that the sign-off corners leave out. The following table comes from run 6 (`signoff run corners/crossings.toml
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

### 1.4 Comparator offset and the window after trim

The comparator's input offset was measured over ten fixed-seed mismatch samples at tt by slowly ramping TOP across VRST
(run 4). Its mean is +0.3 LSB and its sigma 5.9 LSB (9.5 mV), so mean +-3 sigma spans -17.4 to +18.0 LSB against the
+-8 LSB that the row allows. Four resizing attempts did not meet the row without losing the comparator's timing at
ss_cold (failure log, entry 3.5). The row stands in signoff/pending.

After trim t_LSB is 4.8 to 5.2 ps, so 1 ns spans 192 to 208 codes, and the zero-gap code at tt is about 3 without
mismatch. An offset at the low end of the spread (-17.4 LSB) drives the codes of gaps up to about 70 ps to 0, and one at
the high end (+18.0 LSB) moves the 1 ns code to about 220, inside the range, with 255 reached near 1.17 ns. With the
offset spread of ten samples the window after trim is therefore about 0.07 to 1.0 ns at tt. The other corners add the
spread of the PFD reset pulse in LSB (section 1.3).

### 1.5 Range outside the sweep

ARM stays low for about 43 ns after the later edge, and an input edge in that time is lost. The range bench (`make
range`, run at tt only, run 7 on commit 06bf38c) holds each gap for three frames at 20 MHz and gave the following codes,
in the order of the conversions that completed.

| Gap | Codes | Reading |
|---|---|---|
| -8 ns | 2, 255 | the next OSC edge comes before ARM rises and is lost, so the next REF edge is measured to the OSC edge after it |
| -7 ns | 2, 2, 2 | zero-gap code, as for any negative gap |
| +8 ns | 255, 2 | the next REF edge is lost, so OSC leads by 42 ns in the next conversion |
| +10 ns | 255, 2 | as at +8 ns |

Codes therefore hold their meaning for gaps from about -7 to +7 ns at typical. Gaps below zero read as the zero-gap code
and gaps beyond the range read 255. The other corners were not run.

## 2 Use

The set-up needs the machine image of this project: ngspice 45 with d_cosim and Icarus co-simulation, Icarus
Verilog, Magic, netgen, KLayout, Tcl 8.6, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off
command. The main job is the 16-gap sweep at typical, which prints the figures and the gap-to-code table:

    make transfer

The tests of the project's measurement code and the whole sign-off, as CI runs them, are:

    make ci

`make test` runs only the measurement tests, `make layout` draws the pump core into build/layout, and `make signoff`
runs only the converter's sign-off. `make crossings` runs the transfer and block benches at the crossed corners, outside
CI. `signoff` judges every row of signoff/bristdc.toml and signoff/cp_core.toml and ends with its verdict. Only SIGNOFF
PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.

## 3 Files

The design is organised as follows.

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block (pfd, cp_core, cdac, comparator), the top level bristdc.spice and the d_cosim view of the logic |
| rtl/ | sar_ctrl.sv, the SAR sequencer with the TRIM decode, and its flat-vector wrapper for d_cosim |
| layout/ | the Magic script of the pump core and the script that draws its picture |
| benches/ | plain ngspice decks, one a figure group, and the shared fixture of sources and loads |
| tools/ | the figures that the project computes itself (fits, INL, ratios, shifts, offsets) and the test-mode command bench |
| tests/ | tests of those figures on the logs in tests/cases, and the planted faults in tests/faults |
| signoff/ | the locked limits, the configurations of the converter and the pump core, and the pending list |
| corners/ | the configuration of the crossed corners, run by `make crossings` |
| doc/ | design review log, failure log and the layout picture |

## 4 Run time

Run 8, the whole of `.ci/run` on a clean clone of commit bff2fd9 with an empty HOME and nothing else on the machine,
took 10,808 CPU seconds (180.1 CPU minutes) and 26.5 minutes of wall time on 8 cores, and gave the figures of run 4. Run
4 took 189.8 CPU minutes and 33.6 minutes while a crossed-corner run used two more cores beside it. Run 9, the same on
commit 51758ea, whose change from bff2fd9 is this file alone, took 10,632 CPU seconds (177.2 CPU minutes) and 26.8
minutes with the same figures and verdicts. That is within the
plan's 200 CPU minutes, so a machine with 2 cores needs about 90 minutes of CI's 120, but over the 160 CPU minutes aimed
at for this revision. The following table gives each bench's share in run 8, as the wall time of its runs added up. Each
run is one single-thread ngspice process, and no more runs than cores were under way, so these are close to CPU time.

| Bench | Runs | Seconds |
|---|---|---|
| ripple | 3 | 3,013 |
| pump (three corners and ten mismatch samples) | 13 | 2,412 |
| transfer | 3 | 2,116 |
| testmode | 3 | 1,107 |
| comp_offset (ten mismatch samples) | 10 | 492 |
| supply | 1 | 367 |
| power | 1 | 231 |
| pfd, comparator, dac_settle, noise | 10 | 478 |
| cp_core DRC, LVS, extraction and its pump row | | 213 |
| faults of both configurations | | 49 |

The miss against 160 minutes has three causes. The pump bench now loads TOP with the real DAC and comparator and runs on
the extracted core, so its thirteen runs take about a quarter of the whole. The ripple bench still simulates 69
conversions. The comparator offset adds ten samples. The bench cuts of this revision (earlier first conversion, 70 ns
test-mode frames, no kit buffers on CODE) took 13% from the transfer deck and 42% from the test-mode bench at tt.

The fits, INL, ratios, shifts, offsets and the noise sum are computed in Tcl and tested. The integration of the noise
spectra over frequency and the direct figures of the block decks are computed in the decks' own control blocks and have
no tests of their own.

## 5 Not built yet

The real-number model, the logic's self-checking bench and flow, the logic as kit cells for the power row, the trim
procedure, the circuit fault that moves a model figure, the logic fault and the datasheet are not built, and the
figures computed inside the block decks have no tests of their own. The comparator offset row is not met. Each stands in
signoff/pending.
