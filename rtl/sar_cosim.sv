// ----------------------------------------------------------------------------
// sar_cosim.sv   Vector wrapper of sar_logic for d_cosim
// ----------------------------------------------------------------------------

`timescale 1ns / 1ns

// d_cosim maps the first node of each bridge list onto the vector's MSB.
module sar_cosim (
    input  logic [4:0]  inputs,
    output logic [27:0] outputs
);

    logic       en_rst;
    logic       en_osa;
    logic       en_sample;
    logic       en_sar;
    logic       range_q;
    logic [6:0] swp;
    logic [6:0] swn;
    logic [7:0] code;
    logic       done;

    sar_logic logic_core (
        .clk       (inputs[4]),
        .rst_n     (inputs[3]),
        .start     (inputs[2]),
        .range     (inputs[1]),
        .comp      (inputs[0]),
        .en_rst    (en_rst),
        .en_osa    (en_osa),
        .en_sample (en_sample),
        .en_sar    (en_sar),
        .range_q   (range_q),
        .swp       (swp),
        .swn       (swn),
        .code      (code),
        .done      (done)
    );

    assign outputs = {en_rst, en_osa, en_sample, en_sar, range_q, swp, swn, code, done};

endmodule
