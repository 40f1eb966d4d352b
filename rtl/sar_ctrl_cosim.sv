// ----------------------------------------------------------------------------
// sar_ctrl_cosim.sv    sar_ctrl with flat vectors for d_cosim
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

// d_cosim maps the first pin of each list to the top bit of its vector.
module sar_ctrl_cosim (
    input  logic [6:0]  inputs,   // clk rst_n evt comp trim[2:0], first pin on bit 6
    output logic [27:0] outputs   // arm rsttop cmpen ofs dac[7:0] therm[7:1] code[7:0] done
);

    logic       arm, rsttop, cmpen, ofs, done;
    logic [7:0] dac, code;
    logic [7:1] therm;

    sar_ctrl core (
        .clk    (inputs[6]),
        .rst_n  (inputs[5]),
        .evt    (inputs[4]),
        .comp   (inputs[3]),
        .trim   (inputs[2:0]),
        .arm    (arm),
        .rsttop (rsttop),
        .cmpen  (cmpen),
        .ofs    (ofs),
        .dac    (dac),
        .therm  (therm),
        .code   (code),
        .done   (done)
    );

    assign outputs = {arm, rsttop, cmpen, ofs, dac, therm, code, done};

endmodule
