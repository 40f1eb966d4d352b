// ----------------------------------------------------------------------------
// logic_tb.sv    self-checking bench of sar_ctrl inside the model
// ----------------------------------------------------------------------------
`timescale 1ns / 1fs

module logic_tb;

    localparam real PERIOD      = 3.125;
    localparam real FRAME       = 50.0;
    localparam real DONE_LIMIT  = 40.0;
    localparam real CODE_SETUP  = 1.0;
    localparam real ROUNDING    = 1e-3;
    localparam real SETTLE_WAIT = 1000.0;

    logic       REF   = 1'b0;
    logic       OSC   = 1'b0;
    logic       CLK   = 1'b0;
    logic       RST_N = 1'b0;
    logic       TEST  = 1'b0;
    logic [2:0] TRIM  = 3'b100;
    logic [7:0] CODE;
    logic       DONE;

    bristdc_model dut (
        .REF   (REF),
        .OSC   (OSC),
        .CLK   (CLK),
        .RST_N (RST_N),
        .TEST  (TEST),
        .TRIM  (TRIM),
        .CODE  (CODE),
        .DONE  (DONE)
    );

    always #(PERIOD / 2) CLK = ~CLK;

    // ------------------------------------------------------------------------
    // Bookkeeping
    // ------------------------------------------------------------------------
    integer seed            = 20261;
    int     failures        = 0;
    int     unknown_outputs = 0;
    int     conversions     = 0;
    real    memory          = 0.0;

    task automatic miss(string case_name, string detail);
        failures++;
        $display("miss %s: %s", case_name, detail);
    endtask

    function automatic real uniform(real low, real high);
        return low + (high - low) * ($unsigned($random(seed)) % 1000000) / 1000000.0;
    endfunction

    // ------------------------------------------------------------------------
    // Expected code
    // ------------------------------------------------------------------------
    // The closed form of the conversion. With TOP starting at
    // VRST + V_inj + memory and charge Q removed, the search keeps every
    // code n for which K + n units stay at or below VRST + V_os, so the code
    // is floor(u) clamped to 0..255. Floating point and the 1 fs time step
    // can put u a hair on the other side of an integer, so within ROUNDING
    // of an integer n the codes n - 1 and n are both accepted.
    function automatic real pulse_charge(real gap, bit test_mode, int trim_code);
        real width   = ((gap > 0.0) ? gap : 0.0) + dut.t_rst;
        real current = dut.i_cp_trim[trim_code] * (test_mode ? dut.test_ratio : 1.0);
        return current * (width + dut.t_pump)
             - dut.q_short * current / dut.i_cp_trim[4] * $exp(-width / dut.tau_short);
    endfunction

    function automatic real code_position(real charge, real start_memory);
        return (charge + dut.c_top * (dut.v_os - dut.v_inj - start_memory)) / (dut.vrefdac * dut.c_u)
             - dut.k_offset;
    endfunction

    function automatic int clamp_code(real value);
        if (value < 0.0)   return 0;
        if (value > 255.0) return 255;
        return $rtoi(value);
    endfunction

    function automatic bit code_matches(int code, real position);
        int nearest = $rtoi($floor(position + 0.5));
        if (code == clamp_code($floor(position))) return 1'b1;
        if ($abs(position - nearest) < ROUNDING)
            return code == clamp_code(nearest) || code == clamp_code(nearest - 1);
        return 1'b0;
    endfunction

    // the reset switch leaves a share of TOP's step, which is the pulse's
    // charge and the old start level, because the plates cancel as they fall
    function automatic real next_memory(real charge, real start_memory);
        return dut.reset_memory * (dut.v_inj + start_memory - charge / dut.c_top);
    endfunction

    // ------------------------------------------------------------------------
    // Output monitors
    // ------------------------------------------------------------------------
    // CODE changes once a conversion, on the falling edge half a period
    // before DONE rises, and holds from then until the next conversion's
    // read. So every DONE rise must find CODE known and unchanged for
    // CODE_SETUP or more, with one update (bits within 0.2 ns) since the
    // last DONE rise or release of RST_N. DONE stays high for three
    // periods, as long as RSTTOP.
    real done_rise_time   = -1.0;
    int  done_rise_count  = 0;
    real code_change_time = -1.0;
    int  code_updates     = 0;
    bit  reset_in_pulse   = 1'b0;

    always @(CODE) begin
        if ($realtime - code_change_time > 0.2) code_updates++;
        code_change_time = $realtime;
    end

    always @(posedge RST_N) code_updates = 0;

    always @(negedge RST_N) reset_in_pulse = (DONE === 1'b1);

    always @(posedge DONE) begin
        done_rise_time = $realtime;
        done_rise_count++;
        if ($isunknown(CODE))
            miss("code_known", $sformatf("CODE is %b as DONE rises at %.3f ns", CODE, $realtime));
        if ($realtime - code_change_time < CODE_SETUP)
            miss("code_setup", $sformatf("CODE changed %.3f ns before DONE rose at %.3f ns",
                                         $realtime - code_change_time, $realtime));
        if (code_updates > 1)
            miss("code_updates", $sformatf("%0d CODE updates before DONE rose at %.3f ns",
                                           code_updates, $realtime));
        code_updates = 0;
    end

    always @(negedge DONE) begin : done_fall
        real width;
        width = $realtime - done_rise_time;
        if (done_rise_time >= 0.0 && !reset_in_pulse && RST_N === 1'b1
                && (width < 3 * PERIOD - 0.1 || width > 3 * PERIOD + 0.2))
            miss("done_width", $sformatf("DONE high for %.3f ns at %.3f ns", width, $realtime));
        reset_in_pulse = 1'b0;
    end

    always @(CODE)
        if (DONE === 1'b1 && RST_N === 1'b1)
            miss("code_hold", $sformatf("CODE changed to %b while DONE was high at %.3f ns",
                                        CODE, $realtime));

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------
    task automatic pulse_ref(real at);
        #(at - $realtime) REF = 1'b1;
        #(FRAME / 2) REF = 1'b0;
    endtask

    task automatic pulse_osc(real at);
        #(at - $realtime) OSC = 1'b1;
        #(FRAME / 2) OSC = 1'b0;
    endtask

    // rising edges of REF and OSC, gap = OSC - REF, starting at or after start
    task automatic launch(real start, real gap, output real later_edge);
        real ref_time = (gap >= 0.0) ? start : start - gap;
        real osc_time = ref_time + gap;
        later_edge = (ref_time > osc_time) ? ref_time : osc_time;
        fork
            pulse_ref(ref_time);
            pulse_osc(osc_time);
        join_none
    endtask

    // ARM up at the PFD and both inputs low again
    task automatic wait_armed();
        real deadline = $realtime + 200.0;
        while ((dut.arm_a !== 1'b1 || REF !== 1'b0 || OSC !== 1'b0) && $realtime < deadline) #0.1;
        if (dut.arm_a !== 1'b1)
            miss("armed", $sformatf("ARM still low at %.3f ns", $realtime));
    endtask

    // wait for DONE after the later edge and judge code and latency
    task automatic judge(string case_name, real gap, real later_edge, int count_before,
                         bit test_mode, int trim_code);
        real charge, position, latency, earliest, latest;
        real deadline = later_edge + 60.0;

        charge   = pulse_charge(gap, test_mode, trim_code);
        position = code_position(charge, memory);
        memory   = next_memory(charge, memory);
        conversions++;

        while (done_rise_count == count_before && $realtime < deadline) #0.1;
        if (done_rise_count == count_before) begin
            miss(case_name, $sformatf("gap %.4f ns: no DONE within 60 ns", gap));
            return;
        end
        if (done_rise_count != count_before + 1)
            miss(case_name, $sformatf("gap %.4f ns: %0d DONE pulses", gap,
                                      done_rise_count - count_before));

        // EVT, one synchroniser edge somewhere in the next period, ten and a
        // half periods to the falling edge that raises DONE, bridge
        latency  = done_rise_time - later_edge;
        earliest = dut.t_evt + 10.5 * PERIOD + dut.t_bridge_rise;
        latest   = earliest + PERIOD;
        if (latency > DONE_LIMIT)
            miss(case_name, $sformatf("gap %.4f ns: DONE %.3f ns after the later edge", gap, latency));
        if (latency < earliest - 0.01 || latency > latest + 0.01)
            miss(case_name, $sformatf("gap %.4f ns: DONE %.3f ns after the later edge, %.3f to %.3f expected",
                                      gap, latency, earliest, latest));

        #(CODE_SETUP);
        if ($test$plusargs("trace"))
            $display("conversion %0d %s gap_ns %.4f code %0d equation %.4f done_ns %.3f",
                     conversions, case_name, gap, CODE, position, latency);
        if (!code_matches(CODE, position))
            miss(case_name, $sformatf("gap %.4f ns: code %0d, equation %.4f", gap, CODE, position));
    endtask

    // one conversion on its own, at a random phase of CLK
    task automatic convert(string case_name, real gap);
        real later_edge;
        int  count_before;
        wait_armed();
        count_before = done_rise_count;
        launch($realtime + 1.0 + uniform(0.0, PERIOD), gap, later_edge);
        judge(case_name, gap, later_edge, count_before, TEST, TRIM);
    endtask

    // conversions in REF frames of 50 ns, as in a PLL
    task automatic frames(string case_name, real gap, int count);
        real start, later_edge;
        int  count_before;
        wait_armed();
        start = $realtime + 1.0 + uniform(0.0, PERIOD);
        for (int frame = 0; frame < count; frame++) begin
            count_before = done_rise_count;
            while ($realtime < start + frame * FRAME - 1.0) #0.1;
            launch(start + frame * FRAME, gap, later_edge);
            judge(case_name, gap, later_edge, count_before, TEST, TRIM);
        end
    endtask

    // count logic outputs and pins that are X or Z; check the reset state
    task automatic check_reset_state(string case_name, bit released);
        logic [28:0] logic_outputs = dut.logic_out;
        logic [28:0] analog_outputs = dut.analog_in;
        int unknown = 0;
        for (int i = 0; i < 29; i++) begin
            if ($isunknown(logic_outputs[i])) unknown++;
            if ($isunknown(analog_outputs[i])) unknown++;
        end
        unknown_outputs += unknown;
        if (unknown > 0)
            miss(case_name, $sformatf("%0d outputs unknown (logic %b, pins %b)",
                                      unknown, logic_outputs, analog_outputs));
        if (!released) begin
            if (dut.arm_a !== 1'b0 || dut.rsttop_a !== 1'b1 || dut.cmpen_a !== 1'b0
                    || dut.ofs_a !== 1'b0 || dut.trial_a !== 8'h00 || CODE !== 8'h00 || DONE !== 1'b0)
                miss(case_name, $sformatf("not in the reset state: ARM %b RSTTOP %b CMPEN %b OFS %b TRIAL %b CODE %b DONE %b",
                                          dut.arm_a, dut.rsttop_a, dut.cmpen_a, dut.ofs_a,
                                          dut.trial_a, CODE, DONE));
        end
    endtask

    // RST_N asserted a random time after the later edge of a conversion
    task automatic reset_during(string case_name, real gap);
        real later_edge, hold;
        int  count_before;
        wait_armed();
        count_before = done_rise_count;
        launch($realtime + 1.0 + uniform(0.0, PERIOD), gap, later_edge);
        memory = next_memory(pulse_charge(gap, TEST, TRIM), memory);

        hold = uniform(4.0, 30.0);
        #(later_edge + hold - $realtime) RST_N = 1'b0;

        // the reset state must have crossed the output bridges
        #(0.5 + (dut.t_bridge_rise > dut.t_bridge_fall ? dut.t_bridge_rise : dut.t_bridge_fall));
        check_reset_state(case_name, 1'b0);
        #(uniform(2.0, 20.0)) RST_N = 1'b1;
        wait_armed();
        if (done_rise_count != count_before)
            miss(case_name, $sformatf("DONE rose for a conversion reset %.2f ns after its later edge", hold));
        if (CODE !== 8'h00)
            miss(case_name, $sformatf("CODE %b after reset, 0 expected", CODE));
    endtask

    task automatic change_mode(bit test_mode, logic [2:0] trim_code);
        wait_armed();
        TEST = test_mode;
        TRIM = trim_code;
        #(SETTLE_WAIT);
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------
    initial begin
        wait (dut.parameters_ready);

        // reset from time 0 with the clock running
        #(20 * PERIOD);
        check_reset_state("reset_held", 1'b0);
        RST_N = 1'b1;
        #(10 * PERIOD);
        check_reset_state("reset_released", 1'b1);

        // random gaps across the range at the default trim
        for (int i = 0; i < 200; i++)
            convert("random_gap", uniform(0.0, 1.28));

        // ends of the range and just outside it
        convert("zero_gap", 0.0);
        convert("full_gap", 1.28);
        convert("below_zero", -0.05);
        convert("below_zero", -0.4);
        convert("above_range", 1.35);
        convert("above_range", 1.6);

        // datasheet window, edges inside it in 20 MHz frames and on their own
        frames("window_frames", -5.0, 3);
        frames("window_frames", 5.0, 3);
        frames("range_frames", 0.6, 5);
        convert("window_single", -7.0);
        convert("window_single", 8.0);

        // RST_N in mid-conversion, then a normal conversion
        for (int i = 0; i < 10; i++) begin
            reset_during("reset_mid", uniform(0.0, 1.28));
            convert("after_reset", uniform(0.0, 1.28));
        end

        // TRIM steps, each followed by the settling wait
        for (int trim_code = 0; trim_code < 8; trim_code++) begin
            change_mode(1'b0, trim_code[2:0]);
            for (int i = 0; i < 12; i++)
                convert($sformatf("trim_%0d", trim_code), uniform(-0.05, 1.3));
        end

        // test mode, where a 16 times wider gap spans the codes
        change_mode(1'b1, 3'b100);
        for (int i = 0; i < 20; i++)
            convert("test_mode", uniform(0.0, 20.0));
        change_mode(1'b1, 3'b010);
        for (int i = 0; i < 8; i++)
            convert("test_mode_trim_2", uniform(0.0, 20.0));
        change_mode(1'b0, 3'b100);
        for (int i = 0; i < 20; i++)
            convert("back_to_normal", uniform(0.0, 1.28));

        #(100.0);
        $display("conversions=%0d", conversions);
        $display("failures=%0d", failures);
        $display("unknown_outputs=%0d", unknown_outputs);
        $finish;
    end

    // a bench that hangs must not look finished
    initial begin
        #(2e6);
        $display("bench timed out at %.1f ns", $realtime);
        $fatal(1, "logic_tb: time-out");
    end

endmodule
