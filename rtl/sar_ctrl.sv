// ----------------------------------------------------------------------------
// sar_ctrl.sv    SAR sequencer of the bristdc converter
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module sar_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       evt,
    input  logic [7:0] decision,
    input  logic [2:0] trim,
    output logic       clk_cmp,
    output logic       arm,
    output logic       rsttop,
    output logic       cmpen,
    output logic       ofs,
    output logic [7:0] trial,
    output logic [7:1] therm,
    output logic [7:0] code,
    output logic       done
);

    // ------------------------------------------------------------------------
    // Comparator clock
    // ------------------------------------------------------------------------
    // The comparator takes its clock from a leaf of this block's clock tree,
    // so its evaluation window moves with the trial lines.
    assign clk_cmp = clk;

    // ------------------------------------------------------------------------
    // Trim decode
    // ------------------------------------------------------------------------
    // TRIM is static, so the thermometer lines come straight from the pins
    // with no register and hold their value through reset.
    always_comb
        for (int j = 1; j <= 7; j++)
            therm[j] = (trim >= 3'(j));

    // ------------------------------------------------------------------------
    // Reset synchroniser
    // ------------------------------------------------------------------------
    // RST_N asserts at once and releases on a clock edge, so no register
    // leaves reset in a different cycle from the others.
    logic [1:0] reset_sync;
    logic       ready;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign ready = reset_sync[1];

    // ------------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------------
    // The comparator's decisions never enter these registers. Each one
    // releases its plate through the bit latch in the DAC driver, and the
    // logic only raises one more trial line a cycle. The registers that start
    // a conversion load from the first synchroniser stage, so they are the
    // second stage of EVT's synchroniser themselves. Every next state is one
    // or two gates deep, because the slow corner leaves little of a period
    // after the clock tree and a flip-flop.
    logic       event_sync;
    logic       start;
    logic       final_trial;
    logic       reading;
    logic       rearm;
    logic [1:0] hold_count;

    assign start = arm && event_sync;
    assign rearm = rsttop && (hold_count == 2'd2);

    always_ff @(posedge clk or negedge ready) begin
        if (!ready) begin
            event_sync  <= 1'b0;
            arm         <= 1'b0;
            rsttop      <= 1'b1;
            hold_count  <= 2'd0;
            cmpen       <= 1'b0;
            ofs         <= 1'b0;
            trial       <= 8'h00;
            final_trial <= 1'b0;
            reading     <= 1'b0;
        end else begin
            event_sync  <= evt;

            // armed until an edge arrives, reset held three cycles
            arm         <= (arm || rearm) && !start;
            rsttop      <= (rsttop || reading) && !rearm;
            hold_count  <= (rsttop && !rearm) ? hold_count + 2'd1 : 2'd0;

            // one more trial line each cycle, bit 0 last
            trial[7]    <= (trial[7] || start) && !reading;
            trial[6:0]  <= trial[7:1] & {7{!reading}};
            ofs         <= (ofs || start) && !reading;
            cmpen       <= (cmpen || start) && !trial[0];

            // bit 0 on trial, then the cycle after its decision, at whose end
            // the plates and the reset switch move together
            final_trial <= trial[1] && !trial[0];
            reading     <= final_trial;
        end
    end

    // ------------------------------------------------------------------------
    // Result
    // ------------------------------------------------------------------------
    // CODE copies the bit latches on the falling edge after the last decision,
    // before the latches clear, and DONE rises one clock period later. Every
    // register here runs on the falling edge and takes its enable from
    // another one, because logic between the rising-edge registers and these
    // does not fit in half a period at the slow corner.
    logic       load, loaded;
    logic [1:0] done_count;

    always_ff @(negedge clk or negedge ready) begin
        if (!ready) begin
            load       <= 1'b0;
            loaded     <= 1'b0;
            code       <= 8'h00;
            done       <= 1'b0;
            done_count <= 2'd0;
        end else begin
            load   <= final_trial;
            loaded <= load;
            if (load)
                code <= decision;

            // DONE high for three periods, until half a period after ARM
            done       <= loaded || (done && done_count != 2'd2);
            done_count <= done ? done_count + 2'd1 : 2'd0;
        end
    end

endmodule
