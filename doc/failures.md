<!-- failures.md    design failures met on the way, with cause and fix -->

# Design failures

Each entry names the block, what failed, its cause and the fix now in the design.

## 1 SAR logic view

1.1 **Logic outputs in the wrong order.** The first co-simulation left RSTTOP low after reset. d_cosim puts the first pin of
each list on the top bit of the Verilog vector, not on bit 0. The wrapper now maps its vectors that way round.

1.2 **Logic reacting a nanosecond late.** d_cosim adds an output delay of 1 ns unless told otherwise, so the trials moved
on the falling clock edge and the comparator judged a half-settled DAC. The model now sets `delay=1p`, and the
ss_cold clock-to-output sits in explicit d_buffer delays.

1.3 **DONE too close to 40 ns.** With DONE a full clock after CODE, the later-edge-to-DONE time reached 39.4 ns at one
clock phase (tt). DONE now rises on the falling edge after CODE changes (half a cycle of set-up for a register clocked by
DONE), which gives 37.1 ns worst over the sweep at tt.

## 2 Simulation settings

2.1 **Wrong comparator decisions with a relaxed time step.** Forcing trtol to 7 for the XSPICE parts with a 50 ps step
limit halved the run time, but the StrongARM race was then resolved wrongly: TOP 46 mV above VRST read low, and the
zero-gap code came out 85 instead of 36. The benches keep ngspice's trtol of 1 with XSPICE, use KLU and a 50 ps step
limit, which agrees with a 10 ps step limit.

## 3 Comparator

3.1 **Test cases at the wrong common mode.** The first block bench put small differences at 0.8 and 1.4 V common mode
and failed at ss_cold. Small differences only occur with TOP near VRST (1.2 V), so the bench now holds VRST at 1.2 V and
puts its large cases at the ends of the TOP range.

3.2 **SR latch hysteresis.** NAND set and reset gates loaded the latch outputs differently with the held state, so 2 mV
of either sign gave the same answer. Inverters now isolate the latch outputs ahead of a NOR latch.

3.3 **Kickback offset.** The input pair draws charge from both inputs when the tail turns on, TOP holds it and VRST
recovers through its 50 ohm, so the inputs differed by millivolts. A 3.2 pF MIM capacitor on VRST inside the comparator
brought this below the 0.4 mV cases.

3.4 **Power above its share (open).** The comparator with its clock buffer and delay line takes about 113 uW at tt,
against a share of 100 uW. The clock buffer and the six-stage delay line alone take 49 to 63 uW. No fix is in yet.

## 4 DAC

4.1 **Slow settling at ss_cold (0.39 LSB).** The break-before-make driver took 0.46 ns and the VREFDAC switch had little
overdrive with its source at 0.5 V. That switch is now LVT and the B7 and B6 drivers are larger (0.08 LSB).

## 5 PFD

5.1 **Reset loop too slow.** A five-gate reset path gave 250 ps of reset pulse at tt. A three-gate loop with an LVT pair
in the reset gate gives 117 ps.

5.2 **Short pulses lost width.** Driving UP from Q produced a runt pulse at zero gap, because of a Miller step from the
reset gate. UP is now driven from the slave's storage node through a larger first stage.

5.3 **Power above its share (open).** The PFD takes 58 uW at tt against a share of 50 uW. Most of it is the charge of
the UP and DN drivers into their two 150 fF loads with 60 ps edges. No fix is in yet.

## 6 Charge pump

6.1 **Gate line left floating.** The unit gate line was a separate node and sat at 0 V. The IREF pin is now the gate line.

6.2 **Cascode gate line collapsing.** The cascode gate line fell from 1.17 to 0.78 V during pulses, fed through a minimum
gate switch. The cascodes are now 5/0.3 um with 5 pF on each cascode line and wider gate switches.

6.3 **Test-mode capacitance on TOP.** Static drain steering switches would have left the drains of 15 units on TOP in
normal mode only, biasing the 1:16 ratio by about 4%. TEST now steers by cascode gates, so TOP sees the same devices in
both modes.

6.4 **Reset switch too weak.** 373 ohm at tt with a 24 um PMOS. It is now an 80 um PMOS with a stronger driver (220 ohm
at ss_cold).

6.5 **Range lost to the zero-gap offset.** The zero-gap charge corresponded to about 285 ps at every corner, and the
pump's part of it (152 ps at tt) grew from ss_cold to ff_hot while t_LSB shrank. With K = 22 the 1 ns code clipped at
ff_hot, and no K held the 0 to 1 ns sweep inside 8 bits at both ss_cold and ff_hot. The cause was the node between
each unit's switch and its cascode, which floated while UP was low and was charged from TOP through the cascode, and
which had to be refilled from TOP at every UP edge. A minimum PMOS now holds that node at VRST while UP is low, which took
the pump's part to -40, -5 and +17 ps at ss_cold, tt and ff_hot and the drift of TOP after a pulse from -10 mV to under
2 mV. The diode was widened by 3% to centre t_LSB, and K is 18. The margin is still thin: the zero-gap code is 1 at
ss_cold and the 1 ns code 254 at ff_hot, because the remaining offset moves by about 11 LSB between those corners.

## 7 Benches

7.1 **d_cosim cannot be reset.** A second transient after `reset` (alterparam for the supply or the ripple phase) found
the co-simulator with no ports. The ripple and supply benches now hold both of their cases in one transient.

7.2 **TEST needs hundreds of nanoseconds.** Switching TEST shares charge between the cascode lines, whose 5 pF recover
through the 20 uA bias, so the first test-mode pulse after TEST rose read 255. The test-mode bench is now a command bench
that runs one deck a mode, each from an operating point with TEST in place, with the same mismatch sample.

7.3 **Test-mode pulse clipped at 0.** With K = 44 the 3.2 ns test-mode pulse read 0, and the fit through it missed the
ratio by 4%. K = 18 keeps it on scale.

7.4 **Node names read as records.** The operating-point listing of a node named like a record tag (test, ripple_a) was
taken for a garbled record and stopped the figures. Record tags now differ from every node name.

7.5 **First conversion as a reference.** The ripple bench first compared against the first conversion after reset,
which read 2 codes above the settled ones and gave a shift of -2.2 LSB. The references are now settled quiet
conversions.
