// ----------------------------------------------------------------------------
// sar_ctrl.sv    SAR sequencer of the bristdc converter
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module sar_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       evt,
    input  logic       comp,
    input  logic [2:0] trim,
    output logic       arm,
    output logic       rsttop,
    output logic       cmpen,
    output logic       ofs,
    output logic [7:0] dac,
    output logic [7:1] therm,
    output logic [7:0] code,
    output logic       done
);

    typedef enum logic [1:0] {
        RESET = 2'd0,
        ARMED = 2'd1,
        TRIAL = 2'd2
    } state_t;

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
    logic [1:0] event_sync;
    state_t     state;
    logic [2:0] bit_index;
    logic [1:0] hold_count;
    logic       result_ready;
    logic [7:0] trial_bit;
    logic [7:0] decided;

    assign trial_bit = 8'd1 << bit_index;

    // remove the trial when TOP ended above VRST
    assign decided = comp ? (dac & ~trial_bit) : dac;

    always_ff @(posedge clk or negedge ready) begin
        if (!ready) begin
            event_sync   <= 2'b00;
            state        <= RESET;
            bit_index    <= 3'd7;
            hold_count   <= 2'd0;
            result_ready <= 1'b0;
            arm          <= 1'b0;
            rsttop       <= 1'b1;
            cmpen        <= 1'b0;
            ofs          <= 1'b0;
            dac          <= 8'd0;
            code         <= 8'd0;
        end else begin
            event_sync   <= {event_sync[0], evt};
            result_ready <= 1'b0;

            case (state)
                RESET: begin
                    hold_count <= hold_count + 2'd1;
                    if (hold_count == 2'd2) begin
                        state      <= ARMED;
                        hold_count <= 2'd0;
                        arm        <= 1'b1;
                        rsttop     <= 1'b0;
                    end
                end

                ARMED: begin
                    if (event_sync[1]) begin
                        state     <= TRIAL;
                        bit_index <= 3'd7;
                        arm       <= 1'b0;
                        cmpen     <= 1'b1;
                        ofs       <= 1'b1;
                        dac       <= 8'h80;
                    end
                end

                TRIAL: begin
                    if (bit_index == 3'd0) begin
                        // plates and reset switch move on the same edge
                        code         <= decided;
                        result_ready <= 1'b1;
                        state        <= RESET;
                        hold_count   <= 2'd0;
                        rsttop       <= 1'b1;
                        cmpen        <= 1'b0;
                        ofs          <= 1'b0;
                        dac          <= 8'd0;
                    end else begin
                        bit_index <= bit_index - 3'd1;
                        dac       <= decided | (trial_bit >> 1);
                    end
                end

                default: state <= RESET;
            endcase
        end
    end

    // ------------------------------------------------------------------------
    // DONE
    // ------------------------------------------------------------------------
    // DONE rises on the falling edge after CODE changes, so a register clocked
    // by DONE sees CODE settled for half a clock period. A whole cycle put DONE
    // 39.4 ns after the later edge at one clock phase, with no room left.
    always_ff @(negedge clk or negedge ready) begin
        if (!ready)            done <= 1'b0;
        else if (result_ready) done <= 1'b1;
        else if (arm)          done <= 1'b0;
    end

endmodule
