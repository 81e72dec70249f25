// ----------------------------------------------------------------------------
// sar_logic.sv   Conversion sequencer, SAR registers and touch status
// ----------------------------------------------------------------------------

`timescale 1ns / 1ns

module sar_logic #(
    // Touch status thresholds, in code space (design note 3.18)
    parameter logic [7:0] COMMON_LOW_THRESHOLD          = 8'd154,
    parameter logic [7:0] COMMON_HIGH_THRESHOLD         = 8'd218,
    parameter logic [6:0] DIFFERENTIAL_THRESHOLD_RANGE0 = 7'd21,
    parameter logic [6:0] DIFFERENTIAL_THRESHOLD_RANGE1 = 7'd10
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       range,
    input  logic       cm_en,
    input  logic       comp,
    output logic       en_rst,
    output logic       en_osa,
    output logic       en_sample,
    output logic       en_sar,
    output logic       en_cm,
    output logic       range_q,
    output logic       cm_en_q,
    output logic [6:0] swp,
    output logic [6:0] swn,
    output logic [7:0] code,
    output logic [7:0] cm_code,
    output logic [2:0] status,
    output logic       done
);

    // --------------------------------------------------------------------------
    // Cycle numbers
    // --------------------------------------------------------------------------
    localparam logic [5:0] CYCLE_OSA_FIRST    = 6'd1;
    localparam logic [5:0] CYCLE_SAMPLE       = 6'd32;
    localparam logic [5:0] CYCLE_SAR_FIRST    = 6'd33;
    localparam logic [5:0] CYCLE_SAR_LAST     = 6'd40;
    localparam logic [5:0] CYCLE_DONE         = 6'd41;
    localparam logic [5:0] CYCLE_CM_SAMPLE    = 6'd41;
    localparam logic [5:0] CYCLE_CM_SAR_FIRST = 6'd42;
    localparam logic [5:0] CYCLE_CM_SAR_LAST  = 6'd49;
    localparam logic [5:0] CYCLE_CM_DONE      = 6'd50;

    // Status codes
    localparam logic [2:0] STATUS_UNTOUCHED      = 3'd0;
    localparam logic [2:0] STATUS_FINGER         = 3'd1;
    localparam logic [2:0] STATUS_PARTLY_Y       = 3'd2;
    localparam logic [2:0] STATUS_PARTLY_X       = 3'd3;
    localparam logic [2:0] STATUS_PARTLY_X_AND_Y = 3'd4;

    // Every enable is a flip-flop loaded from the decode of the next cycle,
    // because a restart can jump between any two phases at once and a
    // decode of the phase register could then glitch an enable. In a
    // conversion each phase change moves one bit of the phase code, the
    // common-mode pass included (SAR, sample, SAR, reset).
    typedef enum logic [1:0] {
        PHASE_RESET  = 2'b00,
        PHASE_OSA    = 2'b01,
        PHASE_SAMPLE = 2'b11,
        PHASE_SAR    = 2'b10
    } phase_t;

    phase_t     phase_next;
    logic [5:0] cycle;
    logic [5:0] cycle_next;
    logic [5:0] cycle_done;
    logic [1:0] reset_sync;
    logic       reset_n;
    logic [2:0] start_sync;
    logic       start_edge;
    logic       common_pass;
    logic [2:0] bit_index;
    logic [7:0] cm_code_final;
    logic [2:0] status_final;

    // --------------------------------------------------------------------------
    // Reset synchroniser
    // --------------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // --------------------------------------------------------------------------
    // START synchroniser and edge detect
    // --------------------------------------------------------------------------
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            start_sync <= 3'b000;
        else
            start_sync <= {start_sync[1:0], start};
    end

    assign start_edge = start_sync[1] & ~start_sync[2];

    // --------------------------------------------------------------------------
    // Sequencer
    // --------------------------------------------------------------------------
    // The length of a conversion follows the copy of CM_EN taken at START,
    // never the pin. Read live, a fall of the pin in the common-mode pass
    // would end the count without DONE.
    assign cycle_done = cm_en_q ? CYCLE_CM_DONE : CYCLE_DONE;

    always_comb begin
        if (start_edge)
            cycle_next = '0;
        else if (cycle < cycle_done)
            cycle_next = cycle + 6'd1;
        else
            cycle_next = cycle_done;

        if (cycle_next == cycle_done || cycle_next < CYCLE_OSA_FIRST)
            phase_next = PHASE_RESET;
        else if (cycle_next == CYCLE_SAMPLE || cycle_next == CYCLE_CM_SAMPLE)
            phase_next = PHASE_SAMPLE;
        else if (cycle_next >= CYCLE_SAR_FIRST)
            phase_next = PHASE_SAR;
        else
            phase_next = PHASE_OSA;
    end

    assign common_pass = (cycle >= CYCLE_CM_SAR_FIRST);
    assign bit_index   = common_pass ? 3'(CYCLE_CM_SAR_LAST - cycle) : 3'(CYCLE_SAR_LAST - cycle);

    // --------------------------------------------------------------------------
    // Touch status
    // --------------------------------------------------------------------------
    // Decided at the edge that closes the last common-mode SAR cycle, so the
    // common-mode code still lacks the decision of that edge.
    function automatic logic [2:0] touch_status(input logic [7:0] differential,
                                                input logic [7:0] common,
                                                input logic       range_level);
        logic [7:0] threshold;
        logic       differential_high;

        threshold = {1'b0, range_level ? DIFFERENTIAL_THRESHOLD_RANGE1 : DIFFERENTIAL_THRESHOLD_RANGE0};
        differential_high = (differential >= 8'd128 + threshold) || (differential <= 8'd127 - threshold);

        if (common >= COMMON_HIGH_THRESHOLD)
            return STATUS_FINGER;
        else if (common >= COMMON_LOW_THRESHOLD)
            return differential_high ? STATUS_PARTLY_X_AND_Y : STATUS_PARTLY_Y;
        else
            return differential_high ? STATUS_PARTLY_X : STATUS_UNTOUCHED;
    endfunction

    assign cm_code_final = {cm_code[7:1], comp};
    assign status_final  = touch_status(code, cm_code_final, range_q);

    // --------------------------------------------------------------------------
    // SAR registers
    // --------------------------------------------------------------------------
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            cycle   <= CYCLE_DONE;
            range_q <= 1'b0;
            cm_en_q <= 1'b0;
            swp     <= '0;
            swn     <= '0;
            code    <= '0;
            cm_code <= '0;
            status  <= '0;
            done    <= 1'b0;
        end else if (start_edge) begin
            cycle   <= cycle_next;
            range_q <= range;
            cm_en_q <= cm_en;
            swp     <= '0;
            swn     <= '0;
            code    <= '0;
            cm_code <= '0;
            status  <= '0;
            done    <= 1'b0;
        end else if (cycle < cycle_done) begin
            cycle <= cycle_next;

            // Each SAR cycle's decision is read at the edge that ends it
            if (cycle >= CYCLE_SAR_FIRST && cycle != CYCLE_CM_SAMPLE) begin
                if (common_pass)
                    cm_code[bit_index] <= comp;
                else
                    code[bit_index] <= comp;

                if (bit_index != 3'd0) begin
                    if (comp)
                        swn[bit_index - 3'd1] <= 1'b1;
                    else
                        swp[bit_index - 3'd1] <= 1'b1;
                end else if (cm_en_q && !common_pass) begin
                    // The CDAC samples the common-mode outputs next
                    swp <= '0;
                    swn <= '0;
                end else begin
                    done <= 1'b1;
                    if (common_pass)
                        status <= status_final;
                end
            end
        end
    end

    // --------------------------------------------------------------------------
    // Enable registers
    // --------------------------------------------------------------------------
    // The CDAC also tracks the outputs in reset and while idle, when the OTA
    // holds them at VCM, so the top plates come to cycle 32 precharged and
    // sampling draws no common-mode step from the OTA. en_cm selects the
    // common-mode outputs from their sample cycle to the end of their SAR.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            en_rst    <= 1'b1;
            en_osa    <= 1'b0;
            en_sample <= 1'b1;
            en_sar    <= 1'b0;
            en_cm     <= 1'b0;
        end else begin
            en_rst    <= (phase_next == PHASE_RESET);
            en_osa    <= (phase_next == PHASE_OSA) || (phase_next == PHASE_SAMPLE);
            en_sample <= (phase_next == PHASE_SAMPLE) || (phase_next == PHASE_RESET);
            en_sar    <= (phase_next == PHASE_SAR);
            en_cm     <= cm_en_q && (cycle_next >= CYCLE_CM_SAMPLE) && (cycle_next <= CYCLE_CM_SAR_LAST);
        end
    end

endmodule
