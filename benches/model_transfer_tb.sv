// ----------------------------------------------------------------------------
// model_transfer_tb.sv    model at the 16 gaps of the transfer deck
// ----------------------------------------------------------------------------
`timescale 1ns / 1fs

module model_transfer_tb;

    // ------------------------------------------------------------------------
    // Timing of benches/transfer.sp
    // ------------------------------------------------------------------------
    // Edges are placed at the half-supply points of the deck's sources, whose
    // edges take 100 ps: CLK rises at 0.35 ns, RST_N at 5.05 ns and the first
    // REF edge at 24.425 ns.
    localparam real PERIOD     = 3.125;
    localparam real CLK_RISE   = 0.35;
    localparam real RESET_END  = 5.05;
    localparam real FIRST_EDGE = 24.425;
    localparam real FRAME      = 50.0 + PERIOD / 16.0;
    localparam real STEP       = 1.0 / 15.0;
    localparam real EDGE_WIDTH = 24.9;
    localparam real DONE_LIMIT = 48.0;

    // gaps in units of STEP, in the deck's order
    localparam logic [63:0] GAP_ORDER = 64'h0F1E2D3C4B5A6978;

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

    initial begin
        #(CLK_RISE);
        forever begin
            CLK = 1'b1;
            #(PERIOD / 2);
            CLK = 1'b0;
            #(PERIOD / 2);
        end
    end

    initial #(RESET_END) RST_N = 1'b1;

    // ------------------------------------------------------------------------
    // Input edges
    // ------------------------------------------------------------------------
    real ref_time [16];
    real osc_time [16];

    initial begin
        for (int index = 0; index < 16; index++) begin
            ref_time[index] = FIRST_EDGE + index * FRAME;
            osc_time[index] = ref_time[index] + GAP_ORDER[63 - 4 * index -: 4] * STEP;
        end
    end

    initial begin
        #(FIRST_EDGE);
        for (int index = 0; index < 16; index++) begin
            REF = 1'b1;
            #(EDGE_WIDTH) REF = 1'b0;
            #(FRAME - EDGE_WIDTH);
        end
    end

    initial begin
        for (int index = 0; index < 16; index++) begin
            #(osc_time[index] - $realtime) OSC = 1'b1;
            #(EDGE_WIDTH) OSC = 1'b0;
        end
    end

    // ------------------------------------------------------------------------
    // Read-out
    // ------------------------------------------------------------------------
    // One line a conversion in the deck's own format, with the code read
    // 1 ns after DONE rises.
    initial begin : readout
        real later, deadline, done_time;

        for (int index = 0; index < 16; index++) begin
            later = (osc_time[index] > ref_time[index]) ? osc_time[index] : ref_time[index];
            #(later - $realtime);
            deadline = later + DONE_LIMIT;
            while (DONE !== 1'b1 && $realtime < deadline) #0.01;
            if (DONE !== 1'b1)
                $fatal(1, "model_transfer_tb: no DONE within %.1f ns of conversion %0d", DONE_LIMIT, index + 1);
            done_time = $realtime;
            #(1.0);
            if ($isunknown(CODE))
                $fatal(1, "model_transfer_tb: CODE is unknown at conversion %0d", index + 1);
            $display("conversion %0d gap_ps %.3f code %0d done_ns %.3f", index + 1,
                     (osc_time[index] - ref_time[index]) * 1e3, CODE, done_time - later);
            while (DONE !== 1'b0) #0.01;
        end
        $display("conversions=16");
        $finish;
    end

endmodule
