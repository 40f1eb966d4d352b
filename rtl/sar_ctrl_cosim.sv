// ----------------------------------------------------------------------------
// sar_ctrl_cosim.sv    sar_ctrl with flat vectors for d_cosim
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

// d_cosim maps the first pin of each list to the top bit of its vector.
module sar_ctrl_cosim (
    input  logic [3:0]  inputs,   // clk rst_n evt comp, first pin on bit 3
    output logic [20:0] outputs   // arm rsttop cmpen ofs dac[7:0] code[7:0] done
);

    logic       arm, rsttop, cmpen, ofs, done;
    logic [7:0] dac, code;

    sar_ctrl core (
        .clk    (inputs[3]),
        .rst_n  (inputs[2]),
        .evt    (inputs[1]),
        .comp   (inputs[0]),
        .arm    (arm),
        .rsttop (rsttop),
        .cmpen  (cmpen),
        .ofs    (ofs),
        .dac    (dac),
        .code   (code),
        .done   (done)
    );

    assign outputs = {arm, rsttop, cmpen, ofs, dac, code, done};

endmodule
