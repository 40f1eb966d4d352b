// ----------------------------------------------------------------------------
// linearity_tb.sv    gap sweep of the model for DNL and INL
// ----------------------------------------------------------------------------
`timescale 1ns / 1fs

module linearity_tb;

    localparam real PERIOD = 3.125;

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

    int  points  = 1024;
    real step_ps = 1.25;

    // gaps in ascending order, each conversion alone and at its own CLK phase
    initial begin
        real gap, start, deadline;

        void'($value$plusargs("points=%d", points));
        void'($value$plusargs("step_ps=%f", step_ps));
        wait (dut.parameters_ready);
        #(10 * PERIOD) RST_N = 1'b1;

        for (int point = 0; point < points; point++) begin
            gap = point * step_ps * 1e-3;
            while (dut.arm_a !== 1'b1) #0.1;
            start = $realtime + 1.0 + PERIOD * (point % 7) / 7.0;
            #(start - $realtime) REF = 1'b1;
            #(gap) OSC = 1'b1;

            deadline = $realtime + 60.0;
            while (DONE !== 1'b1 && $realtime < deadline) #0.1;
            if (DONE !== 1'b1)
                $fatal(1, "linearity_tb: no DONE for gap %.5f ns", gap);
            #(1.0);
            $display("point %0d gap_ps %.4f code %0d", point, gap * 1e3, CODE);
            REF = 1'b0;
            OSC = 1'b0;
            while (DONE !== 1'b0) #0.1;
        end

        $display("points=%0d", points);
        $finish;
    end

endmodule
