// ----------------------------------------------------------------------------
// sar_logic.sv   Conversion sequencer and SAR register
// ----------------------------------------------------------------------------

`timescale 1ns / 1ns

module sar_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       range,
    input  logic       comp,
    output logic       en_rst,
    output logic       en_osa,
    output logic       en_sample,
    output logic       en_sar,
    output logic       range_q,
    output logic [6:0] swp,
    output logic [6:0] swn,
    output logic [7:0] code,
    output logic       done
);

    // --------------------------------------------------------------------------
    // Cycle numbers
    // --------------------------------------------------------------------------
    localparam logic [5:0] CYCLE_OSA_FIRST = 6'd1;
    localparam logic [5:0] CYCLE_SAMPLE    = 6'd32;
    localparam logic [5:0] CYCLE_SAR_FIRST = 6'd33;
    localparam logic [5:0] CYCLE_SAR_LAST  = 6'd40;
    localparam logic [5:0] CYCLE_DONE      = 6'd41;

    // Every enable is a flip-flop loaded from the decode of the next cycle,
    // because a restart can jump between any two phases at once and a
    // decode of the phase register could then glitch an enable.
    typedef enum logic [1:0] {
        PHASE_RESET  = 2'b00,
        PHASE_OSA    = 2'b01,
        PHASE_SAMPLE = 2'b11,
        PHASE_SAR    = 2'b10
    } phase_t;

    phase_t     phase_next;
    logic [5:0] cycle;
    logic [5:0] cycle_next;
    logic [1:0] reset_sync;
    logic       reset_n;
    logic [2:0] start_sync;
    logic       start_edge;
    logic [2:0] bit_index;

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
    always_comb begin
        if (start_edge)
            cycle_next = '0;
        else if (cycle < CYCLE_DONE)
            cycle_next = cycle + 6'd1;
        else
            cycle_next = cycle;

        if (cycle_next == CYCLE_DONE || cycle_next < CYCLE_OSA_FIRST)
            phase_next = PHASE_RESET;
        else if (cycle_next >= CYCLE_SAR_FIRST)
            phase_next = PHASE_SAR;
        else if (cycle_next == CYCLE_SAMPLE)
            phase_next = PHASE_SAMPLE;
        else
            phase_next = PHASE_OSA;
    end

    assign bit_index = 3'(CYCLE_SAR_LAST - cycle);

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            cycle   <= CYCLE_DONE;
            range_q <= 1'b0;
            swp     <= '0;
            swn     <= '0;
            code    <= '0;
            done    <= 1'b0;
        end else if (start_edge) begin
            cycle   <= cycle_next;
            range_q <= range;
            swp     <= '0;
            swn     <= '0;
            code    <= '0;
            done    <= 1'b0;
        end else if (cycle < CYCLE_DONE) begin
            cycle <= cycle_next;

            // Each SAR cycle's decision is read at the edge that ends it
            if (cycle >= CYCLE_SAR_FIRST) begin
                code[bit_index] <= comp;
                if (bit_index != 3'd0) begin
                    if (comp)
                        swn[bit_index - 3'd1] <= 1'b1;
                    else
                        swp[bit_index - 3'd1] <= 1'b1;
                end else begin
                    done <= 1'b1;
                end
            end
        end
    end

    // --------------------------------------------------------------------------
    // Enable registers
    // --------------------------------------------------------------------------
    // The CDAC also tracks the outputs in reset and while idle, when the OTA
    // holds them at VCM, so the top plates come to cycle 32 precharged and
    // sampling draws no common-mode step from the OTA.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            en_rst    <= 1'b1;
            en_osa    <= 1'b0;
            en_sample <= 1'b1;
            en_sar    <= 1'b0;
        end else begin
            en_rst    <= (phase_next == PHASE_RESET);
            en_osa    <= (phase_next == PHASE_OSA) || (phase_next == PHASE_SAMPLE);
            en_sample <= (phase_next == PHASE_SAMPLE) || (phase_next == PHASE_RESET);
            en_sar    <= (phase_next == PHASE_SAR);
        end
    end

endmodule
