<!-- datasheet.md    bristdc time-to-digital converter datasheet -->

# bristdc time-to-digital converter

## 1 Description

bristdc is a time-to-digital converter hard macro for SKY130, made as the phase detector of a digital fractional-N
PLL. It measures the gap between the rising edges of REF and OSC in steps of about 5 ps over 1.28 ns and returns an
8-bit code within 40 ns of the later edge, at 20 MS/s from a 1.71 to 1.89 V supply and -40 to 85 C.

A tri-state PFD turns the edge gap into a pulse on UP. A cascoded NMOS charge pump sinks I_CP from the top plate (TOP)
of a binary MIM DAC for the width of that pulse. The DAC then serves as the capacitor array of an 8-bit SAR ADC. A
StrongARM comparator holds TOP against VRST, and each decision releases its DAC plate through a latch in the bit's
driver, so no decision passes through the logic. The logic sequences the trial lines and reads the code back from
the eight bit latches. The code is

    code = (t_in + t_off) / t_LSB - K,    t_LSB = VREFDAC x C_u / I_CP

where t_in is the gap at the pins, t_off the PFD reset pulse plus the pump's turn-on charge in time, C_u the 2 x 2 um
MIM unit and K = 6 the units of the offset branch. TOP's parasitic capacitance cancels from t_LSB.

```
            +-----+  UP   +---------+   TOP    +---------------------+
  REF ----->|     |------>| cp_core |<-------->| cdac                |
  OSC ----->| pfd |       | 16 units|     |    | K = 6, 128 ... 1    |
            |     |       | trim    |     |    | bit latches         |
            +-----+       | reset   |     |    +---------------------+
             |  ^         +---------+     |      ^ TRIAL7..0   |   ^
         EVT |  | ARM         ^ RSTTOP    v      | OFS         |   | ABOVE
             |  |         +------------------+   |             |   |
             |  |         | comparator       |---|-------------|---+
             |  |         +------------------+   |             | D7..0
             v  |                  ^ CLK_CMP     |             v
            +--------------------------------------------------------+
  CLK ----->|                      sar_ctrl                          |--> CODE[7:0], DONE
            +--------------------------------------------------------+
  IREF, TEST -> cp_core     TRIM[2:0] -> sar_ctrl -> THERM7..1 -> cp_core     VREFDAC, VRST -> cdac, cp_core, comparator
```

## 2 Ports

The macro has the following ports.

| Port | Direction | Function | Condition in the benches |
|---|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V | through 0.1 ohm |
| REF | input | reference edge, 20 MHz | 100 ps edges, 50 ohm |
| OSC | input | oscillator edge, later than REF by t_in | 100 ps edges, 50 ohm |
| CLK | input | SAR clock, 320 MHz | 100 ps edges, 50 ohm |
| RST_N | input | asynchronous logic reset, active low | 1 kohm |
| TEST | input | pump at 1/16 of I_CP | 1 kohm |
| TRIM[2:0] | input | I_CP trim, default 100 | 1 kohm |
| IREF | input | 20 uA sourced into the pin | current source with 1 Mohm shunt |
| VREFDAC | input | DAC reference, 0.50 V, referred to VSS and decoupled to it | 50 ohm |
| VRST | input | TOP reset and comparator reference, 1.20 V, referred to VSS and decoupled to it | 50 ohm |
| CODE[7:0] | output | result, valid when DONE rises | one flip-flop input |
| DONE | output | rises when CODE is valid, high for three CLK periods | one flip-flop input |

## 3 Operating conditions

The characteristics below hold over the following conditions, which the sign-off corners span.

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDD | 1.71 | 1.80 | 1.89 | V |
| Temperature | -40 | 27 | 85 | C |
| CLK frequency | | 320 | | MHz |
| REF frequency | | 20 | | MHz |
| IREF | | 20 | | uA |
| VREFDAC | | 0.50 | | V |
| VRST | | 1.20 | | V |

## 4 Electrical characteristics

The following table gives each characteristic at the three sign-off corners: typical (tt, 1.80 V, 27 C), slow and cold
(ss_cold: ss, 1.71 V, -40 C, resistors and MIM high) and fast and hot (ff_hot: ff, 1.89 V, 85 C, resistors and MIM
low). Minimum and maximum are taken over these corners. Every figure comes from run 27 of the README (`.ci/run` on a
clean clone), at default trim, from the transistor circuit with the pump core extracted from its layout and the other
blocks as schematics, unless the table says otherwise. Mismatch figures are over ten fixed-seed samples at tt.

| Parameter | Min | tt | Max | Unit | Limit |
|---|---|---|---|---|---|
| LSB (t_LSB), best-fit line of 16 gaps | 4.23 | 5.02 | 5.91 | ps | 4.0 to 6.5 |
| Code at zero gap | 11 | 13 | 14 | | 1 or more |
| Code at 1 ns | 185 | 213 | 248 | | 254 or less |
| INL at 16 gaps from 0 to 1 ns | 0.68 | 0.83 | 1.67 | LSB | 2 or less |
| INL at 16 gaps after the tester's trim | 0.81 | 0.84 | 1.43 | LSB | 2 or less |
| Code at zero gap after the tester's trim | 6 | 13 | 19 | | 1 or more |
| Code at 1 ns after the tester's trim | 207 | 213 | 219 | | 254 or less |
| Least code step between neighbouring gaps (67 ps) | 11 | 13 | 15 | codes | 1 or more |
| Conversion time, later edge to DONE, worst of 16 clock phases | 37.60 | 37.60 | 37.61 | ns | 40 or less |
| Code shift under 50 mVpp, 93 MHz ripple on VDD | -0.3 | 0.4 | 0.6 | LSB | -1 to 1 |
| Gain change from 1.71 to 1.89 V (tt only, four codes a supply) | | 0.00 | | % | -3 to 3 |
| Input-referred time noise, estimate from .noise (tt only) | | 1.51 | | ps rms | 2 or less |
| 16 x test-mode gain against normal gain | -1.00 | -0.63 | -0.40 | % | -3 to 3 |
| 16 x test-mode gain against normal gain, pump core, mismatch | -1.22 | | 0.30 | % | -3 to 3 |
| Comparator input offset, mean +-3 sigma, mismatch | -17.4 | | 18.3 | LSB | -8 to 8 (not met) |
| PFD reset pulse | 97.2 | 117.2 | 138.2 | ps | 80 to 150 |
| Pump offset at zero UP width | -0.98 | 0.94 | 0.94 | ps | -5 to 5 |
| TOP reset switch | 79 | 111 | 214 | ohm | 250 or less |

The time noise is an estimate: ngspice has no periodic noise analysis, so the pump over a 1 ns window (0.53 ps), the
reset noise held on TOP (0.23 ps) and the comparator's input pair over its 31 ps integration window (1.39 ps) are each a
.noise run at a fixed bias.

![Transfer and INL at the three corners](transfer.png)

The real-number model (model/bristdc_model.sv) takes its parameters from block decks at each corner and agrees with the
transistors within one code at all 16 gaps at every corner. Over 1,024 gaps from 0 to 1.28 ns (run 28 of the README,
parameters of run 27) it gives the following full-scale figures. The model's INL grows at ss_cold from the extra charge
of pulses shorter than about 300 ps.

| Parameter (model) | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|
| DNL, largest | 0.25 | 0.36 | 0.18 | LSB |
| INL, largest, over every code | 1.42 | 2.22 | 0.74 | LSB |
| Missing codes | 0 | 0 | 0 | |

![DNL and INL of the model at tt](linearity_model_tt.png)

## 5 Conversion timing

A conversion starts at the later of the two input edges. The PFD sets EVT about 0.3 to 0.45 ns after it, the logic
synchronises EVT on the next rising CLK edge and raises TRIAL7 on the one after, and one more trial line rises on each
rising edge. The comparator decides each trial from its own delayed falling edge, and the bit latch releases a rejected
plate about half a nanosecond later. CODE is loaded from the bit latches on the falling edge after the eighth decision,
DONE rises one CLK period later and stays high for three periods, and CODE holds until the falling edge after the next
conversion's last decision. RSTTOP closes and every plate returns to VSS on the rising edge between the two, and the
converter re-arms three periods later.

| Step | Time | Unit |
|---|---|---|
| later edge to DONE, worst over the clock phase | 37.61 | ns |
| CODE valid before DONE rises | 3.1 | ns |
| DONE high | 9.4 | ns |
| later edge to the next input edge that is seen | 42.6 to 45.7 | ns |

Every delay of the logic in these figures is the routed design's at the slow corner (ss, -40 C, 1.60 V): 1.51 ns from
the CLK pin to the trial lines, 2.13 ns to RSTTOP and 0.56 ns to the comparator's clock.

## 6 Valid input window

Gaps from 0 to 1 ns stay on scale at every sign-off corner, both at default trim and at the TRIM code that the tester
sets. At default trim the zero-gap code is 11 to 14 and the 1 ns code 185 to 248. After trim the zero-gap code is 6 to
19 and 1 ns spans 200 to 201 codes, so code 255 is reached at 1.18 ns at ss_cold, 1.21 ns at tt and 1.24 ns at ff_hot,
and the window after trim runs from 0 to 1.18 ns at every sign-off corner with nominal devices (run 27 of the README).
Gaps below zero read the zero-gap code and gaps beyond full scale read 255.

Because the converter is armed again 42.6 to 45.7 ns after the later edge, the next frame's earlier edge must come after
that, which holds for gaps from about -4.3 to +4.3 ns at every clock phase of a 20 MHz REF and out to about -7 and +7 ns
at the most favourable phase. At -8, -7, +8 and +10 ns a 20 MHz frame loses every other edge at tt (run 29 of the
README).

The comparator's input offset moves every code alike. Its spread over ten mismatch samples (-17.4 to +18.3 LSB, which
misses its row) takes the zero-gap code after trim to 0 for gaps up to about 60 ps at ff_hot and 22 ps at tt, and
brings code 255 down to 1.09 ns at ss_cold. The window in which every part codes without clipping after trim is
therefore about 0.06 to 1.09 ns.

After trim no corner that was run clips. These are the three sign-off corners and the four crossed corners with cap
low, where t_LSB is smallest (ff and fs at 1.89 V and -40 C, ff at 1.71 V and 85 C, and tt). Their zero-gap codes
after trim are 5 to 19 and their 1 ns codes 203 to 223 (runs 23 and 27 of the README). The crossed corners with cap
high were not run after trim. An untrimmed part clips at the top at fs, 1.89 V, -40 C and at tt with cap low: the
crossed-corner run of the README, made with an offset branch of 16 units, read 1 ns codes of 255 and 253 there, and the
branch of 6 units raises every code by ten.

## 7 Test mode and trim

TEST high sends 15 of the pump's 16 units to a dump node, so TOP receives 1/16 of I_CP. TRIM[2:0] sets I_CP in equal
ratio steps of about 5.7%, from 0.80 of the default t_LSB at 000 through 1.0 at 100 to 1.18 at 111. A change of TEST
or TRIM needs 1 us to settle, and conversions in that time must be discarded.

After power-up the pump's bias takes longer. The tester's first step, and the first conversion that counts, must come 5
us or more after VDD, IREF, VREFDAC and VRST have reached their levels, and conversions before that read low. In a
transient of the extracted pump core from a 5 ns ramp of all four (run 26 of the README), I_CP reached only 22 to 35%
of its final value about 1.5 us after the ramp began, and came within 0.2% of it 2.5 us after the ramp at each
sign-off corner.

The tester's procedure is as follows:

1. With TRIM at 100, raise TEST and wait 1 us, or 5 us after power-up.
2. Apply five gate pulses from 3.2 to 16 ns at a REF period of 100 ns, and fit the code against the pulse width.
3. Divide the test-mode t_LSB by 16, and choose the TRIM code whose ratio brings it nearest 5.0 ps.
4. Lower TEST, set that TRIM code and wait 1 us before the first conversion that counts.

The following table gives the procedure on the transistors at each corner (run 27 of the README): the gate pulses on
the whole converter, the pump current at every code from the pump core with its TOP load, and the 16-gap sweep at the
TRIM code chosen. Each step starts from an operating point, which stands for the tester's waits.

| Figure | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|
| t_LSB at default trim | 5.02 | 5.91 | 4.23 | ps |
| test-mode t_LSB | 81.01 | 95.52 | 67.65 | ps |
| TRIM chosen | 100 | 001 | 111 | |
| t_LSB predicted for that code | 5.06 | 5.09 | 4.95 | ps |
| t_LSB after trim, best-fit line of 16 gaps | 5.02 | 5.04 | 4.97 | ps |
| code at zero gap after trim | 13 | 19 | 6 | |
| code at 1 ns after trim | 213 | 219 | 207 | |
| INL after trim, 16 gaps from 0 to 1 ns | 0.84 | 1.43 | 0.81 | LSB |

![Transfer after the tester's trim](trim.png)

## 8 Power

The power is the average over four 20 MS/s frames at a 500 ps gap, summed over VDD, VRST, VREFDAC and IREF, at tt, with
the logic as the kit cells of its routed netlist, clock tree included (run 27 of the README).

| Supply | Power | Unit |
|---|---|---|
| VDD, analog blocks and output buffers | 0.33 | mW |
| VDD, logic | 0.56 | mW |
| VRST | 0.019 | mW |
| VREFDAC | 0.016 | mW |
| IREF | 0.016 | mW |
| Total | 0.94 | mW |

## 9 Supply ripple

With a 50 mVpp square ripple of 93 MHz and 1 ns edges on VDD, the mean code of ten conversions of a 500 ps gap at each
of two ripple phases half a period apart moves from the quiet code by the following amounts (run 27 of the README).

| Ripple phase | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|
| a | 0.4 | 0.6 | 0.1 | LSB |
| b | 0.2 | 0.0 | -0.3 | LSB |

![Code shift under ripple](ripple.png)

These figures hold for ripple on VDD with VREFDAC and VRST referred to VSS. Both references must be generated against
VSS and decoupled to it. TOP sits on DAC plates that return to VSS and is compared with VRST, so a voltage between VSS
and the return of the references is not rejected: it moves TOP against VRST and shifts the code directly. References
taken from a block on another ground therefore need their return tied to VSS at the macro.

## 10 Layout

The pump core (cp_core) is drawn in Magic from the kit's device generators and measures 95.1 x 274.1 um. The sixteen unit
source devices form a common-centroid array of 4 x 4 with unit 1, which carries the test-mode gain, at a centre
position, inside a ring of dummies and a substrate guard ring. It is clean in Magic's and KLayout's DRC and matches its
schematic in netgen's LVS, and every converter figure above uses its extracted capacitance. The PFD, the DAC with its bit
latches, the comparator and the logic are not drawn yet.

![cp_core layout](cp_core_layout.png)
