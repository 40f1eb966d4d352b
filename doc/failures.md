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

1.4 **Trim lines low at the operating point.** With the TRIM decode moved into the logic, the THERM lines started at
code 000, because d_cosim holds every output low until its first input event. The IREF line then drifted towards the
TRIM 100 level over hundreds of nanoseconds, and the early conversions would have read wrong codes. While RST_N is low the
logic view now drives THERM7..1 from a look-up of the TRIM pins, and the RTL decode takes over when RST_N releases, so a
wrong decode in the RTL still shows after reset. Every bench holds RST_N low at its operating point.

1.5 **COMP too late for the logic.** A static timing check of the first logic on the slow Liberty found the
comparator's decision 0.95 ns short of a flip-flop's set-up, which d_cosim had hidden. Each decision now releases its
plate through a latch in the DAC driver, and the logic only sequences trial lines (architecture, section 10.1).

1.6 **Half-cycle paths in the sequencer.** The first sequencer missed set-up at the slow corner by 0.77 ns, from its
state register through a decoded enable to CODE, a half-cycle path from a rising to a falling edge. A second version
missed by 0.20 ns through an OR3 on the trial lines, and by 0.32 ns from the bit latch lines through an input buffer and
a multiplexer to CODE. The state register became flags one or two gates deep, CODE and DONE take their enables from
falling-edge registers, DONE counts its own three periods, the comparator's clock leaf was moved one stage up the tree
(0.82 to 0.56 ns), and the decision line was taken one stage from the latch. Set-up then closed with 0.10 ns at the slow
corner under the same constraints.

1.7 **Reset check faster than the bridges.** The logic bench looked at the outputs 1 ns after RST_N fell, which the
0.69 ns bridges allowed, and reported ten misses once the bridges carried the routed 1.51 ns. It now waits for the
slower bridge.

## 2 Simulation settings

2.1 **Wrong comparator decisions with a relaxed time step.** Forcing trtol to 7 for the XSPICE parts with a 50 ps step
limit halved the run time, but the StrongARM race was then resolved wrongly: TOP 46 mV above VRST read low, and the
zero-gap code came out 85 instead of 36. The benches keep ngspice's trtol of 1 with XSPICE, use KLU and a 50 ps step
limit, which agrees with a 10 ps step limit.

2.2 **Device bypass moved codes.** With the trim bench on the transistors the whole sign-off took 300.7 CPU minutes
(README run 27). Device bypass in the transfer deck at tt cut its CPU time by 18%, but codes of the sweep moved by up to
three (146 read 143 at 667 ps, run 30), so the whole-converter decks keep bypass off.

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

3.5 **Input offset over mismatch (open).** Ten fixed-seed samples at tt gave an offset sigma of 9.5 mV (5.9 LSB), so
mean +-3 sigma spans -17.4 to +18.0 LSB against the +-8 LSB that trim leaves room for. The LVT input pair of 2 x 4/0.15
um a side carries about 78% of the variance and the latch NMOS the rest. Attempts, all at tt unless named:
(A) standard-Vt input pair of 4/0.4 and a 4/0.25 latch NMOS, and (B) input pair and tail doubled with a standard-Vt latch:
both raised the kickback offset to 0.5 mV and lost the +-0.4 mV decisions at ss_cold; (C) as B with 2 x 10 um inputs,
a larger latch and 4 fF from the latch clock to each input to cancel the kickback: 3 sigma 10.7 LSB, but COMP settled
only 0.278 ns before the next edge at ss_cold (limit 0.3 ns); (D) C with the 4 fF as MIM and a stronger latch driver:
0.178 ns at ss_cold. The comparator stays as it was. Closing the row needs about twice C's input area, which in turn
needs about 0.1 ns taken from the evaluation delay, or a preamplifier or offset trim.

3.6 **Common-mode dip raised ABOVE.** Both latch outputs fall by about 1 V before one regenerates, and with plain
inverters SET and RESET both reached 0.43 V at tt on a 0.4 mV decision. An AND of SET and RESETN could then pulse ABOVE
on a decision below VRST. SET now passes a high-threshold inverter (about 1 V) and RESET a low-threshold one (about
0.6 V) before the gate, behind equal first inverters.

3.7 **Skewed first inverters gave offset.** Skewing the inverters on OUTN and OUTP themselves (equal gate area, unequal
PMOS and NMOS) decided +0.4 and +2 mV below VRST at tt. The skew moved to the second stage.

3.8 **Kickback through the DAC switches.** With the real DAC on TOP the tail's kickback moved TOP 4.1 mV and VRST 1.7 mV
at tt, because most of TOP's capacitance sits behind the DAC switches and the VREFDAC source while VRST's 3.2 pF MIM is
direct. The comparator then decided +2 mV below VRST. The comparator bench keeps a 2.9 pF capacitor on TOP to resolve
the comparator itself, and the shift reaches the codes as part of the converter's offset, which the transfer bench and
the model's v_os include. Putting VRST's MIM behind a matching resistance was not tried.

3.9 **Coarse time step broke decisions.** With a 50 ps step limit the comparator bench lost eight decisions at ss_cold
and read a negative latch margin, against none at 20 ps. The bench keeps 20 ps. Its ss_cold latch margin of 0.148 ns is
not settled in the time step, and steps of 2 to 5 ps read 0.184 to 0.185 ns, so the row is judged on the lower figure.

## 4 DAC

4.1 **Slow settling at ss_cold (0.39 LSB).** The break-before-make driver took 0.46 ns and the VREFDAC switch had little
overdrive with its source at 0.5 V. That switch is now LVT and the B7 and B6 drivers are larger (0.08 LSB).

4.2 **Bit latch in the plate path (1.68 LSB).** The first bit latch formed the plate control as a NOR of TRIALN and REJ,
two minimum stages with a series PMOS in front of the switch driver, and the MSB error 1 ns after its trial edge was
1.68 LSB at ss_cold. The control is now a NAND of TRIAL and REJB with a strong inverter, whose output pair replaces the
switch driver's input inverter, so the plate path has the stage count of a bare driver (0.045 LSB at ss_cold).

4.3 **Trimmed fast part clipped at zero.** The offset branch of 14 units was chosen at default trim, where it left a
zero-gap code of 2 at ff_hot. The production tester sets TRIM 111 there, which raises t_LSB by 18%. The PFD reset pulse
and the pump's turn-on charge are times, so they shrink in codes by the same factor, while the branch and the reset step
stay fixed in codes, and the zero-gap code fell by about six. The tester's procedure on the transistors (README run 22)
read 0, 11, 24 ... 199 at ff_hot after trim (INL 2.35 LSB) and 0, 9, 22 ... 195 at ff, 1.89 V, -40 C with cap low (INL
3.84 LSB). The branch is now 6 units, which raises every code by eight. After trim the zero-gap code is 6 at ff_hot and 5
at ff, 1.89 V, -40 C (INL 0.81 and 1.62 LSB, run 23), and at default trim the 1 ns code at ff_hot is 248 (run 24). The
branch's switch is that of the 8-unit bit. The cost is range at default trim, where the fast crossings now clip the
1 ns code (section 6.9).

## 5 PFD

5.1 **Reset loop too slow.** A five-gate reset path gave 250 ps of reset pulse at tt. A three-gate loop with an LVT pair
in the reset gate gives 117 ps.

5.2 **Short pulses lost width.** Driving UP from Q produced a runt pulse at zero gap, because of a Miller step from the
reset gate. UP is now driven from the slave's storage node through a larger first stage.

5.3 **Power above its share (open).** The PFD takes 58 uW at tt against a share of 50 uW. Most of it is the charge of
the UP and DN drivers into their two 150 fF loads with 60 ps edges. No fix is in yet.

5.4 **Reset pulse at ss, 1.71 V, 85 C (open).** The crossed-corner run gave a PFD reset pulse of 153.8 ps there, over the
150 ps of the block's row, because slow devices at low supply and high temperature slow the three-gate reset loop. It
also adds about 2 codes to the zero-gap code at that corner. No change has been tried yet.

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

6.6 **Pump offset moving with temperature.** The crossed corners clipped the zero-gap code at -40 C and the 1 ns code at
85 C. The pump bench, which takes the offset from TOP just before UP rises, gave -19, +26 and +65 ps at ss_cold, tt and
ff_hot and -34 to +70 ps over the crossings. The cascode sources ran at 0.30 V at ss_cold and 0.41 V at ff_hot, set by a
long diode in strong inversion against a short cascode near its zero-temperature point, and the charge that the
collapsed unit nodes take from TOP at each UP edge followed that level. NX, the cascode source level during a pulse, now
comes from a ratio of two poly resistors off VREFDAC through a replica cascode at the unit current density. The offset is
now +0.6, -1.8 and -0.3 ps at the three corners and -17.6 to +11.2 ps over the crossings (extracted core, nominal
devices, README runs 4 and 6).
Attempts on the way: (1) the replica's source on VREFDAC itself put the cascode sources at 0.49 V at every corner, but the
cascode gate line rose to 1.4 V and every cascode then conducted from its parked source into TOP whenever TOP was below
about 1 V, with a drift of 70 LSB at ff_hot and an offset of +65 to +123 ps; (2) parking the cascode sources at the gate
line instead of VRST gave -18 to +52 ps; (3) the divider of today with the minimum hold switch gave +1.7, -0.7 and
+0.2 ps, but -0.25 LSB of drift at ss_cold, see 6.7.

6.7 **Slow hold switch at ss_cold.** The minimum PMOS that parks each cascode source at VRST took over a nanosecond to
lift it above cut-off at -40 C, and the cascodes drew 0.4 mV from TOP meanwhile (-0.25 LSB over 35 ns). The hold switches
are now 1 um wide (drift -0.014 LSB), which moved the offset by -13 ps at every corner. NX was raised by 20 mV to
bring it back. The drawn core then added about 6 fF to each cascode source and 8 fF to each drain node, which took
another 30 ps, so the divider was set again on the extracted core. Its last 0.3 mV of settling at ss_cold, the step
that the parked sources couple into TOP, ends about 2 ns after UP falls, so the pump bench reads TOP 3 ns after UP falls.

6.8 **Centring against the crossed corners.** Raising t_LSB by the planned 3% put it at 6.53 ps at sf, 1.71 V, 85 C
with cap high, over the 6.5 ps limit, because a low cascode source level leaves the slow NMOS source devices short of
headroom when hot. The diode is 1.5% wider instead of 3%, which gives 4.08 ps at the fastest crossing and 6.46 ps at the
slowest in the pump bench.

6.9 **Range at the crossed corners (open).** No offset branch keeps both ends of the 0 to 1 ns sweep off the clips at
every crossed corner with nominal devices and default trim. With K = 16 on the extracted core (run 6) the zero-gap code
is 0 at ff, 1.89 V, -40 C with cap low and at tt with cap high, and the 1 ns code reaches 255 at fs, 1.89 V, -40 C with
cap low, where 1 ns spans 250 codes. The PFD reset pulse (94 to 154 ps) is part of every code, and counted in LSB it moves
by about +-5 codes with the MIM corner alone, so the zero-gap code spans 0 to 7 codes over the crossings while 1 ns spans
161 to 250. Attempts: (1) the first circuit with K = 18 clipped the zero-gap code at ff and fs, 1.89 V, -40 C with cap
low and the 1 ns code at ff, 1.71 V, 85 C with cap low; (2) the mended pump with K = 18 clipped the zero-gap code at ff,
1.89 V, -40 C and at ff, 1.71 V, 85 C, both with cap low, and at ff_hot, and the 1 ns code at fs, 1.89 V, -40 C with cap
low; (3) K = 16 as above. A shorter reset pulse, or an offset branch that follows the reset pulse in LSB, would be needed,
and after trim the spread of t_LSB shrinks to 4.8 to 5.2 ps. With the branch of 6 units that the trimmed part needs
(entry 4.3) no end code clips after trim at the four crossings with cap low (README run 23), while at default trim the
1 ns code clips at fs, 1.89 V, -40 C and at tt with cap low.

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

7.6 **Time step in the pump bench.** With the DAC and comparator as TOP's load and a 20 ps step limit, the test-mode run
stopped with a time step too small at an RSTTOP edge, and at 15 ps it ran. The bench now lets the truncation error set
the step at trtol 1 below a 50 ps cap. That ran at the three corners and over the ten mismatch samples (README run 24),
and on the same netlists it moved t_off by 0.5 ps or less and the ratio by 0.03% or less against the fixed 10 ps limit,
in about a third of the time (run 25).

7.7 **Zero-gap code at 0 at ff_hot.** With the decision path of the bit latches and the routed bridge delays, the
zero-gap code at ff_hot fell from 1 to 0 and the zero_code row failed. The offset branch went from 16 to 14 units, which
puts the zero-gap code at 2 and the 1 ns code at 240 there.

7.8 **Trim judged by its gain alone.** The zero_code and inl rows were judged at default trim only, and the trim bench
ran the tester's procedure on the model with its offsets at zero, so it reported t_LSB and nothing of the end codes
after trim. The fault of entry 4.3 passed every row. The trim bench now runs the procedure on the transistors at each
corner and the 16-gap sweep at the TRIM code that it sets, with rows on that sweep's INL and both end codes.

7.9 **Ripple run past signoff's limit.** The ripple bench held both ripple phases in one transient of 23 conversions.
With the trim bench's two decks at a time beside it, each ripple run took 26 minutes in README run 27 and passed
signoff's 30 minutes for one run in run 31 on the same machine, so that sign-off failed. Each phase is now a deck of its
own, with a start-up conversion, a quiet reference and ten rippled conversions, and the two run at once, so phase b is
compared with its own quiet conversion instead of the one after phase a.

## 8 Layout

8.1 **Cascode sources coupled to TOP.** In the first drawing of the pump core, TOP's metal2 ran along the channel of
each TOP cascode, which put 1.7 fF between TOP and every cascode source and about 8 fF of wiring on each source. The
step of the parked sources after each pulse then reached TOP, and the test ratio on the extracted core moved by about
-1% against the schematic. Each unit's devices are now ordered so that the cascode sources face each other and TOP sits at
the outer end, reaching its metal4 strip through one short via stack. That left 0.96 fF to TOP and 6.3 fF in all on each
source, most of the rest inside the cascode device itself.
