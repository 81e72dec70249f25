// ----------------------------------------------------------------------------
// sar_cosim.sv   Vector wrapper of sar_logic for d_cosim
// ----------------------------------------------------------------------------

`timescale 1ns / 1ns

// d_cosim maps the first node of each bridge list onto the MSB of the first
// vector and runs on through the next vector in port order. The Icarus shim
// keeps each port in one 32-bit word, so no vector may be wider than 32 bits
// and the outputs are split in two.
module sar_cosim (
    input  logic [5:0]  inputs,
    output logic [20:0] controls,
    output logic [19:0] results
);

    logic       en_rst;
    logic       en_osa;
    logic       en_sample;
    logic       en_sar;
    logic       en_cm;
    logic       range_q;
    logic       cm_en_q;
    logic [6:0] swp;
    logic [6:0] swn;
    logic [7:0] code;
    logic       done;
    logic [7:0] cm_code;
    logic [2:0] status;

    sar_logic logic_core (
        .clk       (inputs[5]),
        .rst_n     (inputs[4]),
        .start     (inputs[3]),
        .range     (inputs[2]),
        .cm_en     (inputs[1]),
        .comp      (inputs[0]),
        .en_rst    (en_rst),
        .en_osa    (en_osa),
        .en_sample (en_sample),
        .en_sar    (en_sar),
        .en_cm     (en_cm),
        .range_q   (range_q),
        .cm_en_q   (cm_en_q),
        .swp       (swp),
        .swn       (swn),
        .code      (code),
        .cm_code   (cm_code),
        .status    (status),
        .done      (done)
    );

    assign controls = {en_rst, en_osa, en_sample, en_sar, en_cm, range_q, cm_en_q, swp, swn};
    assign results  = {code, done, cm_code, status};

endmodule
