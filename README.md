# bristdc

bristdc is a time-to-digital converter hard macro for SKY130. It is the phase detector of a digital fractional-N PLL:
it resolves the gap between the rising edges of REF and OSC in steps of about 5 ps and returns an 8-bit code within
40 ns of the later edge, at 20 MS/s from a 1.71 to 1.89 V supply over -40 to 85 C.

A tri-state PFD turns the edge gap into a pulse on UP. A cascoded NMOS charge pump sinks I_CP (16 units of about 55 uA)
from the top plate TOP of a binary MIM DAC for the width of that pulse. The DAC then works as the capacitor array of an
8-bit SAR ADC, whose StrongARM comparator holds TOP against VRST. The code is

    code = (t_in + t_off) / t_LSB - K,    t_LSB = VREFDAC x C_u / I_CP

where t_off is the PFD reset pulse plus the pump's turn-on charge in time, C_u the 2 x 2 um MIM unit and K = 18 the
units of the offset branch.

```
                 +-----+   UP    +---------+    TOP    +------------+
   REF --------->|     |-------->| cp_core |<--------->|    cdac    |
   OSC --------->| pfd |         | 16 units|     |     | K=18 and   |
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
   IREF, TRIM[2:0], TEST -> cp_core    VREFDAC -> cdac    VRST -> cp_core, comparator
```

## 1 Results

Every figure below comes from the schematic netlists with estimated wire loads, through `signoff run
signoff/bristdc.toml` on commit b542dcb (run 1, which ended SIGNOFF FAIL before the pending list existed, with every
built row met). The CI run of commit 143fa4d (run 2, `.ci/run` on a clean clone with an empty HOME) gave the same
figures and ended SIGNOFF OPEN. The logic runs in d_cosim behind bridges
with the ss_cold clock-to-output of the kit flip-flop. No block is drawn yet, so no figure is from an extracted layout.
The table lists the rows of the specification first, then the rows of the project's own.

The following table gives each row with its limit and its figure at each corner. The mismatch row gives the range over
its ten fixed-seed samples at typical.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| function_tt (least code step, 16 gaps) | 1 or more | 13 | | | met |
| function (least code step, 16 gaps) | 1 or more | 13 | 11 | 16 | met |
| lsb | 4.0 to 6.5 ps | 5.01 | 6.03 | 4.15 | met |
| inl | 2 LSB or less | 1.03 | 0.59 | 1.33 | met |
| conversion_time | 40 ns or less | 37.08 | 37.20 | 37.05 | met |
| supply_ripple | -1 to 1 LSB | -0.3 | 0.6 | 0.3 | met |
| test_ratio | -3 to 3 % | -0.06 | -0.25 | 0.15 | met |
| test_ratio_mismatch | -3 to 3 % | -1.09 to 1.77 | | | met |
| time_noise (estimate from .noise) | 2 ps rms or less | 1.52 | | | met |
| power | 1.5 mW or less | not measured | | | pending: the logic in d_cosim draws nothing (analog part 0.34 mW) |
| model_agreement | 1 LSB or less | no bench | | | pending: no model yet |
| logic_bench, logic_reset | 0 | no bench | | | pending: no model yet |
| flow_violations, flow_setup, flow_hold | 0, 0 ns, 0 ns | no bench | | | pending: no flow script yet |
| supply_gain (stretch) | -3 to 3 % | 1.42 | | | met |
| lsb_trimmed (stretch) | 4.8 to 5.2 ps | no bench | | | not built |
| pfd_reset_pulse | 80 to 150 ps | 117.1 | 137.8 | 97.1 | met |
| pfd_slope | 0.99 to 1.01 | 1.006 | 1.007 | 1.007 | met |
| pump_ratio (pump alone) | -1 to 1 % | -0.16 | -0.29 | 0.08 | met |
| reset_switch | 250 ohm or less | 113 | 220 | 80 | met |
| dac_settling | 0.25 LSB or less | 0.006 | 0.078 | 0.001 | met |
| comparator_margin | 0.3 ns or more | 0.71 | 0.39 | 0.88 | met |
| comparator_errors | 0 | 0 | 0 | 0 | met |

The time-noise estimate of run 1 has three parts at typical: the pump over a 1 ns window (0.54 ps), the reset noise
held on TOP (0.24 ps) and the comparator's input pair (0.43 mV rms) over its 31 ps integration window (1.41 ps), with
I_CP of 0.885 mA and 2.88 pF on TOP. ngspice has no periodic noise analysis, so each part is a .noise run at a fixed
bias, and the figure is an estimate.

The 16-gap sweep at typical gave the following codes (run 1). The zero-gap code is 1 at ss_cold and the 1 ns code 254
at ff_hot, so the offset branch leaves little margin at the ends of the range.

| Gap (ps) | 0 | 67 | 133 | 200 | 267 | 333 | 400 | 467 | 533 | 600 | 667 | 733 | 800 | 867 | 933 | 1000 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Code | 6 | 20 | 34 | 48 | 61 | 74 | 87 | 100 | 113 | 127 | 140 | 153 | 166 | 180 | 194 | 207 |

Rows marked pending stand in signoff/pending with their reason, and CI prints that list.

### 1.1 Range outside the sweep

ARM stays low for about 43 ns after the later edge, and an input edge in that time is lost. The range bench (`make
range`, run at tt only) holds each gap for three frames at 20 MHz and gave the following codes, in the order of the
conversions that completed.

| Gap | Codes | Reading |
|---|---|---|
| -8 ns | 5, 255 | the next OSC edge comes before ARM rises and is lost, so the next REF edge is measured to the OSC edge after it |
| -7 ns | 5, 5, 5 | zero-gap code, as for any negative gap |
| +8 ns | 255, 5 | the next REF edge is lost, so OSC leads by 42 ns in the next conversion |
| +10 ns | 255, 5 | as at +8 ns |

Codes therefore hold their meaning for gaps from about -7 to +7 ns at typical. Gaps below zero read as the zero-gap code
and gaps beyond the range read 255. The other corners were not run.

## 2 Use

The set-up needs the machine image of this project: ngspice 45 with d_cosim and Icarus co-simulation, Icarus
Verilog, Tcl 8.6, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off command. The main job is the
16-gap sweep at typical, which prints the figures and the gap-to-code table:

    make transfer

The tests of the project's measurement code and the whole sign-off, as CI runs them, are:

    make ci

`make test` runs only the measurement tests, and `make signoff` only the sign-off. `signoff` judges every row of
signoff/bristdc.toml and ends with its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed stands in signoff/pending.

## 3 Files

The design is organised as follows.

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block (pfd, cp_core, cdac, comparator), the top level bristdc.spice and the d_cosim view of the logic |
| rtl/ | sar_ctrl.sv, the SAR sequencer, and its flat-vector wrapper for d_cosim |
| benches/ | plain ngspice decks, one a figure group, and the shared fixture of sources and loads |
| tools/ | the figures that the project computes itself (fits, INL, ratios, shifts) and the test-mode command bench |
| tests/ | tests of those figures on the logs in tests/cases |
| signoff/ | the locked limits, the configuration and the pending list |
| doc/ | design review log and failure log |

## 4 Run time

The transfer deck at typical took about 11.5 minutes of CPU time (686 s for its one ngspice process in `signoff sim
signoff/bristdc.toml transfer --corner tt`), against a budget of 6 minutes. The whole `signoff run` took 30 to 31
minutes of wall time on 8 cores (1852 s in run 1, and 1819 s for the whole of `.ci/run` in run 2), against a CI budget
of 30 minutes. The CI run of commit a11cfee took 1580 s on an otherwise idle machine (run 3). The transfer deck is
over its budget, and the whole run is at the edge of its own. Most of the time goes into the 16 conversions of the
transfer deck at each corner, the 22 conversions of the ripple deck and the ten mismatch samples of the test-mode
bench. The benches use KLU and a 50 ps step limit with ngspice's own time-step control of 1 for XSPICE parts, because
a looser control resolved the comparator's race wrongly (failure log, section 2).

The fits, INL, ratios, shifts and the noise sum are computed in Tcl and tested. The integration of the noise spectra
over frequency is done in the noise deck's own control block and has no test of its own.

## 5 Not built yet

The drawn pump core with its extraction, the real-number model, the logic's self-checking bench and flow, the trim
procedure, the planted faults and the datasheet are not built, and the figures computed inside the block decks have
no tests of their own. Each stands in signoff/pending.
