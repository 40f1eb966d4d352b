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
MIM unit and K = 14 the units of the offset branch. TOP's parasitic capacitance cancels from t_LSB.

```
            +-----+  UP   +---------+   TOP    +---------------------+
  REF ----->|     |------>| cp_core |<-------->| cdac                |
  OSC ----->| pfd |       | 16 units|     |    | K = 14, 128 ... 1   |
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
| VREFDAC | input | DAC reference, 0.50 V | 50 ohm |
| VRST | input | TOP reset and comparator reference, 1.20 V | 50 ohm |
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

XX_SECTIONS
