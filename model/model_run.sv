// ----------------------------------------------------------------------------
// model_run.sv   Conversions of the channel model for scripts
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

// Each line of the cell list (cells.txt by default, +cells=FILE) holds
// RANGE C1 C2 CP1 CP2, in F, and gives one conversion, printed as one line
// "conversion RANGE C1 C2 CP1 CP2 CODE HELD STEPS". Model parameters are set
// with iverilog -P on this module. CM_EN stays low, so every conversion is
// the differential one of 42 cycles.
module model_run;

    parameter real VR       = 0.9;
    parameter real C_OSA    = 7.03e-12;
    parameter real C_H      = 1.76e-12;
    parameter real C_D      = 180.0e-15;
    parameter real C_X      = 180.0e-15;
    parameter real UNITS    = 5.0;
    parameter real A0       = 3000.0;
    parameter real V_OS     = 0.0;
    parameter real K_SETTLE = 200.0;
    parameter real K_CM     = 1.0;
    parameter real VREF     = 0.9;
    parameter real C_U      = 39.6e-15;
    parameter real C_TP     = 0.0;
    parameter real V_OS_CMP = 0.0;

    localparam real PERIOD = 5000.0;

    logic       clk   = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       range = 1'b0;
    logic       cm_en = 1'b0;
    real        c1, c2, cp1, cp2;
    logic [7:0] code;
    logic       done;
    logic       comp, en_rst, en_osa, en_sample, en_sar, en_cm, range_q, cm_en_q;
    logic [6:0] swp, swn;
    logic [7:0] cm_code;
    logic [2:0] status;
    real        held, cm_held, sampled, top;
    integer     steps;

    noocel_model #(
        .VR(VR), .C_OSA(C_OSA), .C_H(C_H), .C_D(C_D), .C_X(C_X), .UNITS(UNITS), .A0(A0),
        .V_OS(V_OS), .K_SETTLE(K_SETTLE), .K_CM(K_CM), .VREF(VREF), .C_U(C_U),
        .C_TP(C_TP), .V_OS_CMP(V_OS_CMP)
    ) channel (
        .clk(clk), .rst_n(rst_n), .start(start), .range(range), .cm_en(cm_en),
        .C1(c1), .C2(c2), .CP1(cp1), .CP2(cp2),
        .code(code), .done(done), .comp(comp),
        .en_rst(en_rst), .en_osa(en_osa), .en_sample(en_sample), .en_sar(en_sar),
        .en_cm(en_cm), .range_q(range_q), .cm_en_q(cm_en_q), .swp(swp), .swn(swn),
        .cm_code(cm_code), .status(status),
        .held(held), .cm_held(cm_held), .sampled(sampled), .top(top), .steps(steps)
    );

    always #(PERIOD / 2.0) clk = ~clk;

    // ------------------------------------------------------------------------
    // Conversions
    // ------------------------------------------------------------------------
    string  file_name;
    integer file;
    integer range_level;
    integer count;
    integer timeout;

    initial begin
        c1 = 0.0;
        c2 = 0.0;
        cp1 = 0.0;
        cp2 = 0.0;
        if (!$value$plusargs("cells=%s", file_name))
            file_name = "cells.txt";
        file = $fopen(file_name, "r");
        if (file == 0) begin
            $display("error: can't open %s", file_name);
            $fatal(1);
        end

        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        repeat (3) @(negedge clk);

        while (!$feof(file)) begin
            count = $fscanf(file, "%d %e %e %e %e\n", range_level, c1, c2, cp1, cp2);
            if (count != 5) begin
                if (!$feof(file) || count > 0) begin
                    $display("error: garbled cell line in %s", file_name);
                    $fatal(1);
                end
            end else begin
                range = range_level[0];
                start = 1'b1;
                @(negedge clk);
                start = 1'b0;
                timeout = 0;
                // done drops at the restart and rises after the last SAR cycle
                while (done && timeout < 10) begin
                    @(negedge clk);
                    timeout = timeout + 1;
                end
                while (!done && timeout < 100) begin
                    @(negedge clk);
                    timeout = timeout + 1;
                end
                if (!done) begin
                    $display("error: no DONE within 100 clock periods");
                    $fatal(1);
                end
                $display("conversion %0d %e %e %e %e %0d %e %0d",
                         range_level, c1, c2, cp1, cp2, code, -sampled, steps);
            end
        end
        $fclose(file);
        $finish;
    end

endmodule
