// ----------------------------------------------------------------------------
// trim_tb.sv    tester's trim steps on the model
// ----------------------------------------------------------------------------
`timescale 1ns / 1fs

// +mode=test: TEST raised after reset at the default TRIM, 1 us wait, gate
// pulses of 3.2 to 16 ns at a 100 ns REF period. +mode=normal +trim=N: TRIM
// set to N after reset, 1 us wait, gaps of 0.2 to 1 ns at a 50 ns period.
// Each conversion prints "point INDEX gap_ps GAP code CODE".
module trim_tb;

    localparam real PERIOD     = 3.125;
    localparam real RESET_END  = 5.05;
    localparam real WAIT       = 1000.0;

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
        #(0.35);
        forever begin
            CLK = 1'b1;
            #(PERIOD / 2);
            CLK = 1'b0;
            #(PERIOD / 2);
        end
    end

    // ------------------------------------------------------------------------
    // Procedure
    // ------------------------------------------------------------------------
    real gaps [5];
    real frame;
    string mode;
    int trim_code;

    // REF and OSC each stay high for just under half a frame
    task automatic convert(int index, real gap);
        real start = $realtime;
        real width = frame / 2.0 - 0.1;
        fork
            begin
                REF = 1'b1;
                #(width) REF = 1'b0;
            end
            begin
                #(gap) OSC = 1'b1;
                #(width) OSC = 1'b0;
            end
        join_none
        fork
            begin
                @(posedge DONE);
                #(1.0);
                $display("point %0d gap_ps %.3f code %0d", index, gap * 1e3, CODE);
            end
            begin
                #(frame - 1.0);
                $fatal(1, "trim_tb: no DONE for the gap of %.3f ns", gap);
            end
        join_any
        disable fork;
        REF = 1'b0;
        OSC = 1'b0;
        #(start + frame - $realtime);
    endtask

    initial begin
        if (!$value$plusargs("mode=%s", mode))
            $fatal(1, "trim_tb: give +mode=test or +mode=normal");

        if (mode == "test") begin
            frame = 100.0;
            gaps = '{3.2, 6.4, 9.6, 12.8, 16.0};
        end else if (mode == "normal") begin
            if (!$value$plusargs("trim=%d", trim_code) || trim_code < 0 || trim_code > 7)
                $fatal(1, "trim_tb: give +trim=N with N from 0 to 7");
            frame = 50.0;
            gaps = '{0.2, 0.4, 0.6, 0.8, 1.0};
        end else begin
            $fatal(1, "trim_tb: unknown mode '%s'", mode);
        end

        #(RESET_END) RST_N = 1'b1;
        #(10.0);
        if (mode == "test")
            TEST = 1'b1;
        else
            TRIM = trim_code[2:0];
        #(WAIT);

        foreach (gaps[index])
            convert(index, gaps[index]);
        $display("points=%0d", $size(gaps));
        $finish;
    end

endmodule
