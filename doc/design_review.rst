.. ---------------------------------------------------------------------------
.. design_review.rst    findings against the plan and their cover
.. ---------------------------------------------------------------------------

=========================
bristdc design review log
=========================

1 Findings on the first plan
============================

The plan was read against the specification by reviewers who had no part in
it, and each finding below came with a failing case. The table gives the case,
its severity, the fix that the design carries, and the bench or run that
covers it. A cover marked pending is listed in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Each unit source leaves triode at every UP edge and dumps 6 to 10 fC onto
       the gate line. With 10 pF and only the units in use switching, 16 x test
       gain misses normal gain by 8 to 12% and t_LSB at ff_hot falls to 3.8 ps.
     - high
     - All 16 units switch from UP in both modes and TEST only steers units 2
       to 16 to the VDD dump. The gate line carries 20 pF or more.
     - pump bench (charge per pulse in both modes, row pump_ratio), testmode
       bench (rows test_ratio, test_ratio_mismatch)
   * - 2
     - Plates released to VSS after the reset switch opens pull the floating
       TOP down by (K + code) LSB, so successive 500 ps conversions read 105,
       232 and 255.
     - high
     - RSTTOP closes and every bottom plate returns to VSS on the same clock
       edge; RST_N gives the same state.
     - transfer bench in interleaved order, ripple bench (repeated 500 ps)
   * - 3
     - Two reset cycles through 300 ohm and 50 ohm into 3.45 pF leave 0.57% of
       the last step at ss_cold, about 1 LSB after a code of 160.
     - medium
     - RSTTOP stays closed for three cycles and the switch is 250 ohm or less
       at ss_cold.
     - pump bench (row reset_switch at ss_cold), transfer bench at ss_cold
   * - 4
     - At ff_hot with t_LSB of 4.15 ps, a zero-gap code of 12 and I_CP 2% high,
       the 1 ns code reaches 258 and clips at 255.
     - medium
     - K is chosen so that the zero-gap code stays at 1 or above and the 1 ns
       code at 254 or below at the three corners, at default trim and after
       the tester's trim (K = 6, entry 21). The zero-gap offset does not
       follow t_LSB over corners and trim codes (see the failure log).
     - transfer bench at ss_cold and ff_hot (rows lsb, inl, function,
       zero_code, full_code) and trim bench (rows zero_code_trimmed,
       full_code_trimmed), run 27
   * - 5
     - At ss_cold the DAC switches move about 1.3 ns after the clock edge, so
       a comparator at T/2 + 0.2 ns leaves 0.45 ns to settle. d_cosim has no
       clock-to-output and would hide this.
     - medium
     - The d_cosim view delays every logic output by the ss_cold
       clock-to-output of the kit flip-flop at every corner, and the comparator
       fires from a delayed falling edge so that the DAC has 0.8 ns.
     - dac_settle bench at ss_cold (row dac_settling), transfer bench at
       ss_cold
   * - 6
     - The logic in d_cosim draws no power, so the power bench would read about
       0.3 mW for a macro that draws about 0.8 mW.
     - medium
     - The power bench runs the routed logic as kit cells, clock tree
       included, and sums power over VDD, VRST, VREFDAC and IREF.
     - power bench (row power, logic share printed apart), run 27
   * - 7
     - The supply-ripple allowances added to 1.16 LSB at ff_hot, not 0.9, and
       seven of ten frames can see one ripple level.
     - medium
     - Allowances of 1 ps of t_off, 0.1% of I_CP, 0.3 mV of offset and 0.05 LSB
       of coupling counted twice; two ripple phases half a period apart.
     - ripple bench at both phases (row supply_ripple)
   * - 8
     - The 1 Mohm shunt of the IREF source takes 4% of the current, which puts
       t_LSB at ss_cold 0.6% from 6.5 ps.
     - medium
     - I_CP is set from the current that reaches the diode, and t_LSB is
       centred on the ss_cold and ff_hot values.
     - transfer bench at ss_cold and ff_hot (row lsb)
   * - 9
     - ARM is low for about 45 ns after the later edge, so a gap held at +10 ns
       reads 255 and the zero-gap code in turn.
     - medium
     - The datasheet states the window in which codes hold their meaning.
       With the decision path of entries 18 to 20 the converter re-arms 42.6
       to 45.7 ns after the later edge, so the window is about -4.3 to +4.3
       ns at every clock phase and about -7 to +7 ns at the best one.
     - range bench (make range, run 29), at tt only, and the logic bench's
       cases outside the window (run 27)
   * - 10
     - Binary legs on the diode cannot give both a 0.80 to 1.25 span and steps
       of 6.5% or less.
     - low
     - TRIM moves the diode width in equal ratio steps of 5.7%, 0.80 at 000
       to 1.18 at 111, through a thermometer decode.
     - trim bench on the transistors (stretch row lsb_trimmed), run 27, and
       `make trim` with its waits, run 11

2 Findings of the second reading
================================

Two more cases came from a second reading of the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - The comparator decides at ss_cold shortly before the next rising edge,
       and the flip-flops that take its result need setup time and the
       decision logic. d_cosim has no setup time and OpenSTA sees this path
       only through an input delay that nothing ties to the comparator.
     - medium
     - Replaced by the decision path of entries 18 to 20: no comparator
       decision enters a flip-flop within its cycle. The bit latch lines are
       read on the falling edge, and the flow constrains them with their
       latest settled time from the comparator bench and the clock leaf's
       latency from the flow.
     - comparator bench (rows latch_margin, comparator_errors), flow bench
       (row flow_setup), run 27
   * - 12
     - CODE and DONE changed on the same clock edge, so a register clocked by
       DONE could store an old or mixed code.
     - medium
     - With the decision path of entries 18 to 20, CODE changes on the falling
       edge after the last decision and DONE rises on the next falling edge, a
       whole period (3.125 ns) later, and stays high for three periods. CODE
       holds until the falling edge after the next conversion's last
       decision.
     - transfer bench (row conversion_time), logic bench (CODE and DONE
       timing, row logic_bench), run 27

3 Findings on the second plan
=============================

The plan was revised after the first transistor circuit had been run at the
crossed corners, and read again by a reviewer who had no part in it. The
table gives its five cases in the same form. Entries 14 and 15 are covered in
part by the next revision of the logic, as marked.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - Holding each cascode source at its operating level of about 0.45 V
       with the cascode gate line near 1.2 V biases every TOP cascode on, so
       TOP loses up to 0.9 mA between pulses and every code reads 255.
     - high
     - The cascode sources are parked at VRST between pulses, where every
       cascode is cut off, and NX, their level during a pulse, comes from a
       ratio of poly resistors off VREFDAC through a replica cascode, so the
       charge shared at each UP edge no longer follows temperature. Parking
       them at a replica of the cut-off level was not built, because the
       margin above cut-off that holds the drift to 0.1 LSB puts that level
       above the lowest TOP voltage, where the cascodes conduct the other way
       (failure log, pump entries).
     - pump bench (rows pump_offset and pump_drift at the three corners), the
       crossings make target
   * - 14
     - The routed logic moves each DAC switch 0.5 to 0.7 ns later than the
       d_cosim bridges do, while the comparator fires from its own delayed
       CLK edge, so the DAC settles for 0.1 to 0.3 ns instead of 0.8 ns at
       ss_cold.
     - high
     - The bridges carry the routed design's slow delays from the CLK pin
       (1.51 ns for the trial lines, 2.13 ns for RSTTOP, 0.56 ns for the
       comparator's clock leaf), the DAC ports are left unbuffered, and the
       comparator takes its clock from the logic's tree.
     - flow bench (rows flow_setup, flow_hold), dac_settle and comparator
       benches with those delays, transfer bench at ss_cold, run 27
   * - 15
     - The plan's conversions cost about 213 CPU minutes before block
       benches, extraction and faults, over CI's 120 minutes on 2 cores.
     - high
     - The mismatch samples of the test ratio run on the pump core with the
       DAC and comparator as its load, test-mode frames are 70 ns, the
       benches start sooner after reset, and CODE drives its pins without
       kit buffers.
     - CPU sum of each bench from a whole run, in the README (run 27, 300.7
       CPU minutes, pending under runtime)
   * - 16
     - With the pump's offset within 10 ps but t_LSB where it was, no K keeps
       both end codes of the sweep off the clips at every crossing.
     - medium
     - The pump's offset spread over the crossings fell from 104 to 30 ps,
       t_LSB is centred 1.5% higher (3% would put the slowest crossing over
       6.5 ps), and K is chosen from the crossings.
     - transfer bench (rows zero_code and full_code at the three corners),
       the crossings make target
   * - 17
     - Raising TEST or stepping TRIM needs about 1 us to settle, and benches
       that start each mode from an operating point cannot show it.
     - medium
     - The tester's procedure waits 1 us after each change and discards
       the conversions meanwhile.
     - `make trim` on the transistors, one transient with TEST raised and one
       with the TRIM step, each with its wait (run 11), and the logic bench's
       TEST and TRIM cases (row logic_bench, run 27)

4 Findings on the decision path
===============================

A static timing check of the logic on the slow Liberty failed set-up on COMP by
0.95 ns, so the plan moved each decision into a latch in its DAC bit driver
and made the logic a sequencer of trial lines. One reviewer who had no part in
it read that revision with the circuit files. Its three cases follow.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - CODE read on the falling edge after the eighth trial and DONE half a
       cycle later put DONE 40.3 ns after the later edge at ss_cold, before
       the routed clock tree adds 0.5 to 0.7 ns.
     - high
     - The registers that start a conversion load from the first
       synchroniser stage, so the first trial starts one cycle earlier. The
       transfer bench walks the input phase over a whole clock period.
     - transfer bench (row conversion_time, worst phase of 16), run 27
   * - 19
     - A decision that settles after the bit latch's window but before the
       logic samples COMP reaches CODE and not the plate, an error of up to
       128 LSB near mid-scale.
     - high
     - CODE is read from the eight bit latches, and ABOVE needs SET high and
       RESET low behind thresholds that a common-mode dip cannot pass.
     - comparator bench (row comparator_errors, decision line against plate
       down to 1 nV), run 27
   * - 20
     - Behind the logic's clock tree the comparator's edge comes 0.5 to 0.7
       ns after the port CLK, so a window that closes with the port CLK shuts
       before most decisions arrive.
     - high
     - The comparator takes its clock from the logic's clock tree (CLK_CMP),
       and ABOVE closes with the comparator's own buffered clock, ahead of
       its latch reset.
     - comparator bench (rows latch_margin and trial_clearance at the three
       corners), run 27

5 Findings on the trimmed part
==============================

One case came from the tester's procedure run on the transistors.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 21
     - The tester sets TRIM 111 at ff_hot, t_LSB rises 18%, and the zero-gap
       code falls six codes to 0: INL 2.35 LSB.
     - high
     - Offset branch of 6 units.
     - trim bench on the transistors (rows inl_trimmed, zero_code_trimmed,
       full_code_trimmed), run 27
