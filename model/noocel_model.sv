// ----------------------------------------------------------------------------
// noocel_model.sv   Real-number model of the Noocel channel
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

// Capacitances are in F and voltages in V. The cell (C1, C2, CP1, CP2) comes
// in on real ports, so a bench can change it between conversions; the
// parameters are the channel's own, fitted from block runs at one corner.
module noocel_model #(
    // Front end
    parameter real VR        = 0.9,        // excitation
    parameter real C_OSA     = 7.03e-12,   // sense node to OTA input
    parameter real C_H       = 1.76e-12,   // hold, output to OTA input
    parameter real C_D       = 180.0e-15,  // one C_D unit at the corner
    parameter real C_X       = 180.0e-15,  // one C_X unit, as it returns charge
    parameter real UNITS     = 5.0,        // units in each C_D and C_X array
    parameter real A0        = 3000.0,     // OTA DC gain
    parameter real V_OS      = 0.0,        // OTA offset, at OUTP - OUTN in hold
    parameter real K_SETTLE  = 200.0,      // ph2 time x OTA gm over its load
    parameter real K_CM      = 1.0,        // share of the common-mode charge on the sense nodes
    parameter real C_CM      = 500.0e-15,  // common-mode feedback, both halves
    // CDAC and comparator
    parameter real VREF      = 0.9,        // VREFP - VREFN
    parameter real C_U       = 39.6e-15,   // CDAC unit
    parameter real C_TP      = 0.0,        // top-plate parasitic a side
    parameter real V_OS_CMP  = 0.0         // comparator offset, at its input
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       range,
    input  logic       cm_en,
    input  real        C1,
    input  real        C2,
    input  real        CP1,
    input  real        CP2,
    output logic [7:0] code,
    output logic       done,
    output logic       comp,
    output logic       en_rst,
    output logic       en_osa,
    output logic       en_sample,
    output logic       en_sar,
    output logic       range_q,
    output logic       en_cm,
    output logic       cm_en_q,
    output logic [6:0] swp,
    output logic [6:0] swn,
    output logic [7:0] cm_code,
    output logic [2:0] status,
    output real        held,
    output real        cm_held,
    output real        sampled,
    output real        top,
    output integer     steps
);

    // ------------------------------------------------------------------------
    // Sequencer and SAR register
    // ------------------------------------------------------------------------
    sar_logic sar (
        .clk       (clk),
        .rst_n     (rst_n),
        .start     (start),
        .range     (range),
        .cm_en     (cm_en),
        .comp      (comp),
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

    // ------------------------------------------------------------------------
    // Front-end state
    // ------------------------------------------------------------------------
    // Outputs are held against VCM: differential (held) and common mode.
    real common;
    real sense_cm;

    function automatic real c_d_array(input logic range_level);
        return range_level ? UNITS * C_D : C_D;
    endfunction

    function automatic real c_x_array(input logic range_level);
        return range_level ? UNITS * C_X : C_X;
    endfunction

    // Fraction of the remaining error that one transfer removes: the finite
    // loop gain A0 / sigma and the partial settling of the ph2 loop. The
    // closed loop's time constant is the OTA's own pole over 1 + A0 / sigma,
    // so the exponent keeps a 1 / A0 term that dominates once sigma passes A0.
    function automatic real settling(input real sigma);
        real loop_gain;
        loop_gain = A0 / sigma;
        return (1.0 - $exp(-K_SETTLE * (1.0 / sigma + 1.0 / A0))) * loop_gain / (1.0 + loop_gain);
    endfunction

    // ------------------------------------------------------------------------
    // OSA step
    // ------------------------------------------------------------------------
    // One transfer (ph2) and hold (ph1). The common-mode excitation charge
    // is not absorbed by C_D: the CMFB holds the outputs, so it raises both
    // sense nodes by sense_cm instead. C_X returns the charge that C_D stored
    // in the previous hold, so the settled transfer output is the same in
    // every step, and only the unsettled part carries over.
    task automatic osa_step;
        real c_d, c_x, sum_p, sum_n, sum_mean, sigma;
        real common_free, jump_p, jump_n, transfer, ratio;

        // Units left out by RANGE are parked at VCM, so every unit loads the
        // sense node whatever the range.
        c_d      = c_d_array(range_q);
        c_x      = c_x_array(range_q);
        sum_p    = C1 + CP1 + UNITS * (C_X + C_D);
        sum_n    = C2 + CP2 + UNITS * (C_X + C_D);
        sum_mean = 0.5 * (sum_p + sum_n);
        sigma    = sum_mean / c_d;

        // common mode
        common_free = common + (c_x * common - 0.5 * (C1 + C2) * VR) / c_d;
        sense_cm    = -K_CM * c_d * common_free / sum_mean;

        // charge balance of each sense node, C_X from the opposite output
        jump_p   = (c_x * (common - 0.5 * held) - C1 * VR + sense_cm * sum_p) / c_d;
        jump_n   = (c_x * (common + 0.5 * held) - C2 * VR + sense_cm * sum_n) / c_d;
        transfer = held + settling(sigma) * (jump_p - jump_n);
        common   = (1.0 - K_CM) * common_free;

        // hold, which passes the OTA offset at unity
        ratio = C_OSA / C_H;
        held  = (transfer + V_OS + ratio * held / A0) / (1.0 + (1.0 + ratio) / A0);
        steps = steps + 1;
    endtask

    // ------------------------------------------------------------------------
    // Common-mode output
    // ------------------------------------------------------------------------
    // Held after each OSA step as V_CM = VR (C1 + C2) / C_CM, against VCM,
    // and at VCM while the common-mode channel is off.
    function automatic real common_output();
        return cm_en_q ? VR * (C1 + C2) / C_CM : 0.0;
    endfunction

    // ------------------------------------------------------------------------
    // Front end on the enables
    // ------------------------------------------------------------------------
    // The enables are read at the CLK edge that ends their cycle. The CDAC
    // tracks the outputs while en_sample is high and keeps the last value,
    // and en_cm switches it from the differential to the common-mode outputs.
    initial begin
        held     = 0.0;
        cm_held  = 0.0;
        common   = 0.0;
        sense_cm = 0.0;
        sampled  = 0.0;
        steps    = 0;
    end

    always @(posedge clk) begin
        if (en_rst) begin
            held     = V_OS * A0 / (1.0 + A0);
            common   = 0.0;
            sense_cm = 0.0;
            cm_held  = 0.0;
            steps    = 0;
        end else if (en_osa) begin
            osa_step();
            cm_held = common_output();
        end
        if (en_sample)
            sampled = en_cm ? cm_held : -held;
    end

    // ------------------------------------------------------------------------
    // CDAC and comparator
    // ------------------------------------------------------------------------
    // The stage inverts, so the CDAC takes OUTN on its positive side. Each
    // switched group moves its top plate by its share of the array, shrunk
    // by the top-plate parasitic.
    function automatic real switched(input logic [6:0] bits);
        real units;
        units = 0.0;
        for (int index = 0; index < 7; index++)
            if (bits[index])
                units = units + (1 << index);
        return units;
    endfunction

    real attenuation;
    assign attenuation = 128.0 * C_U / (128.0 * C_U + C_TP);

    always @* begin
        top  = sampled + attenuation * VREF * (switched(swp) - switched(swn)) / 128.0;
        comp = (top + V_OS_CMP) > 0.0;
    end

endmodule
