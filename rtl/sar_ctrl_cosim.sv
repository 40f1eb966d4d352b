// ----------------------------------------------------------------------------
// sar_ctrl_cosim.sv    sar_ctrl with flat vectors for d_cosim
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

// d_cosim maps the first pin of each list to the top bit of its vector.
module sar_ctrl_cosim (
    input  logic [13:0] inputs,   // clk rst_n evt decision[7:0] trim[2:0], first pin on bit 13
    output logic [28:0] outputs   // clk_cmp arm rsttop cmpen ofs trial[7:0] therm[7:1] code[7:0] done
);

    logic       clk_cmp, arm, rsttop, cmpen, ofs, done;
    logic [7:0] trial, code;
    logic [7:1] therm;

    sar_ctrl core (
        .clk      (inputs[13]),
        .rst_n    (inputs[12]),
        .evt      (inputs[11]),
        .decision (inputs[10:3]),
        .trim     (inputs[2:0]),
        .clk_cmp  (clk_cmp),
        .arm      (arm),
        .rsttop   (rsttop),
        .cmpen    (cmpen),
        .ofs      (ofs),
        .trial    (trial),
        .therm    (therm),
        .code     (code),
        .done     (done)
    );

    assign outputs = {clk_cmp, arm, rsttop, cmpen, ofs, trial, therm, code, done};

endmodule
