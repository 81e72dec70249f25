// ----------------------------------------------------------------------------
// sar_bench.sv   Self-checking bench of the SAR logic in the model
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module sar_bench;

    // --------------------------------------------------------------------------
    // Constants
    // --------------------------------------------------------------------------
    localparam real PERIOD       = 5000.0;         // ns, 200 kHz
    localparam real VR           = 0.9;
    localparam real LSB          = 1.8 / 256.0;
    localparam real C_UNTOUCHED  = 24.4e-15;
    localparam real C_WATER      = 144.8e-15;
    localparam real C_FINGER     = 213.1e-15;
    localparam real CP_MAIN      = 100e-12;
    localparam real TOLERANCE    = 2.0;            // LSB, against the ideal referred to C_D or C_CM

    // START seen first at edge 1 loads cycle 0 at edge 3, after two
    // synchroniser flops, and DONE rises 41 edges later, at the end of
    // the reset cycle, 32 OSA cycles and 8 SAR cycles, or 50 edges later
    // with the common-mode sample cycle and its 8 SAR cycles.
    localparam int  CONVERSION    = 41;
    localparam int  CONVERSION_CM = 50;
    localparam int  CYCLES_LIMIT  = 60;
    localparam int  CYCLES_TOTAL  = 40000;

    // Enable patterns {en_rst, en_osa, en_sample, en_sar, en_cm}
    localparam logic [4:0] E_RESET     = 5'b10100;
    localparam logic [4:0] E_OSA       = 5'b01000;
    localparam logic [4:0] E_SAMPLE    = 5'b01100;
    localparam logic [4:0] E_SAR       = 5'b00010;
    localparam logic [4:0] E_CM_SAMPLE = 5'b01101;
    localparam logic [4:0] E_CM_SAR    = 5'b00011;

    // Touch status of the status table
    localparam int STATUS_A = 0;   // not touched
    localparam int STATUS_B = 1;   // fully touched by finger
    localparam int STATUS_C = 2;   // partly touched (Y)
    localparam int STATUS_D = 3;   // partly touched (X)
    localparam int STATUS_E = 4;   // partly touched (X and Y)

    // --------------------------------------------------------------------------
    // Channel
    // --------------------------------------------------------------------------
    logic       clk   = 1'b0;
    logic       rst_n = 1'b1;
    logic       start = 1'b0;
    logic       range = 1'b0;
    logic       cm_en = 1'bx;
    real        c1    = C_UNTOUCHED;
    real        c2    = C_UNTOUCHED;
    real        cp    = CP_MAIN;

    logic [7:0] code;
    logic [7:0] cm_code;
    logic [2:0] status;
    logic       done;
    logic       en_rst;
    logic       en_osa;
    logic       en_sample;
    logic       en_sar;
    logic       en_cm;
    logic       range_q;
    logic       cm_en_q;
    logic       comp;
    logic [6:0] swp;
    logic [6:0] swn;

    noocel_model dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .start     (start),
        .range     (range),
        .cm_en     (cm_en),
        .C1        (c1),
        .C2        (c2),
        .CP1       (cp),
        .CP2       (cp),
        .code      (code),
        .done      (done),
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
        .cm_code   (cm_code),
        .status    (status)
    );

    always #(PERIOD / 2.0) clk = ~clk;

    // --------------------------------------------------------------------------
    // Check bookkeeping
    // --------------------------------------------------------------------------
    int checks   = 0;
    int failures = 0;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL at %0.1f us: %s", $realtime / 1000.0, what);
        end
    endtask

    // --------------------------------------------------------------------------
    // Unknown outputs after reset
    // --------------------------------------------------------------------------
    localparam int OUTPUT_BITS = 43;

    wire  [OUTPUT_BITS-1:0] outputs = {code, cm_code, status, done, en_rst, en_osa, en_sample, en_sar,
                                       en_cm, range_q, cm_en_q, comp, swp, swn};
    logic [OUTPUT_BITS-1:0] unknown_mask = '0;
    bit                     reset_seen   = 1'b0;

    always @(negedge rst_n) begin
        reset_seen = 1'b1;
        #1;
        for (int i = 0; i < OUTPUT_BITS; i++)
            if ($isunknown(outputs[i])) unknown_mask[i] = 1'b1;
    end

    always @(negedge clk)
        if (reset_seen)
            for (int i = 0; i < OUTPUT_BITS; i++)
                if ($isunknown(outputs[i])) unknown_mask[i] = 1'b1;

    // --------------------------------------------------------------------------
    // Enable monitor
    // --------------------------------------------------------------------------
    // Every enable is a flip-flop, so it may change only at a rising CLK edge
    // or when RST_N falls, once at most, and the pattern must move along the
    // phase table. Two changes of one enable in one time step are a glitch.
    wire  [4:0] enables = {en_rst, en_osa, en_sample, en_sar, en_cm};
    logic [4:0] enables_before = E_RESET;
    realtime    edge_time      = -1.0;
    realtime    reset_time     = -1.0;
    realtime    change_time [5];
    int         enable_glitches  = 0;
    int         enable_off_edge  = 0;
    int         enable_bad_steps = 0;
    int         enable_bad_state = 0;

    initial foreach (change_time[i]) change_time[i] = -1.0;

    always @(posedge clk)  edge_time  = $realtime;
    always @(negedge rst_n) reset_time = $realtime;

    for (genvar k = 0; k < 5; k++) begin : enable_watch
        always @(enables[k]) if (reset_seen) begin
            if ($realtime == change_time[k])
                enable_glitches++;
            if ($realtime != edge_time && $realtime != reset_time)
                enable_off_edge++;
            change_time[k] = $realtime;
        end
    end

    function automatic bit phase_step_allowed(input logic [4:0] from, input logic [4:0] to);
        if (from == to)                             return 1'b1;
        if (from == E_RESET     && to == E_OSA)       return 1'b1;
        if (from == E_OSA       && to == E_SAMPLE)    return 1'b1;
        if (from == E_SAMPLE    && to == E_SAR)       return 1'b1;
        if (from == E_SAR       && to == E_CM_SAMPLE) return 1'b1;
        if (from == E_CM_SAMPLE && to == E_CM_SAR)    return 1'b1;
        // end of a conversion, a restart or a reset
        if (to == E_RESET)                          return 1'b1;
        return 1'b0;
    endfunction

    function automatic bit known_pattern(input logic [4:0] pattern);
        return pattern === E_RESET || pattern === E_OSA || pattern === E_SAMPLE || pattern === E_SAR
            || pattern === E_CM_SAMPLE || pattern === E_CM_SAR;
    endfunction

    always @(negedge clk) if (reset_seen && rst_n) begin
        if (!known_pattern(enables))
            enable_bad_state++;
        else if (!phase_step_allowed(enables_before, enables))
            enable_bad_steps++;
        enables_before = enables;
    end

    // --------------------------------------------------------------------------
    // Comparator decision at each rising edge
    // --------------------------------------------------------------------------
    logic comp_at_edge;

    always @(posedge clk) comp_at_edge = comp;

    // --------------------------------------------------------------------------
    // Ideal codes and status
    // --------------------------------------------------------------------------
    // RANGE = 1 switches in five C_D units
    function automatic real ideal_code(input logic rng, input real c_a, input real c_b);
        real c_d;
        c_d = rng ? 5.0 * dut.C_D : dut.C_D;
        return 127.5 + VR * (c_a - c_b) / (c_d * LSB);
    endfunction

    function automatic real ideal_cm_code(input real c_a, input real c_b);
        return 127.5 + VR * (c_a + c_b) / (dut.C_CM * LSB);
    endfunction

    function automatic bit within_tolerance(input int result, input real ideal);
        real error;
        if (ideal > 255.0) ideal = 255.0;
        if (ideal < 0.0)   ideal = 0.0;
        error = real'(result) - ideal;
        return result >= 0 && result <= 255 && error >= -TOLERANCE && error <= TOLERANCE;
    endfunction

    // The status table on the two codes, with the thresholds of the logic
    function automatic int status_of_codes(input int differential, input int common, input logic rng);
        int threshold;
        bit differential_high;

        threshold = rng ? int'(dut.sar.DIFFERENTIAL_THRESHOLD_RANGE1)
                        : int'(dut.sar.DIFFERENTIAL_THRESHOLD_RANGE0);
        differential_high = differential >= 128 + threshold || differential <= 127 - threshold;
        if (common >= int'(dut.sar.COMMON_HIGH_THRESHOLD))
            return STATUS_B;
        if (common >= int'(dut.sar.COMMON_LOW_THRESHOLD))
            return differential_high ? STATUS_E : STATUS_C;
        return differential_high ? STATUS_D : STATUS_A;
    endfunction

    // --------------------------------------------------------------------------
    // Conversion
    // --------------------------------------------------------------------------
    function automatic int conversion_cycles(input logic cm);
        return cm ? CONVERSION_CM : CONVERSION;
    endfunction

    function automatic logic [4:0] phase_of_cycle(input int cycle, input logic cm);
        if (cycle == 0)  return E_RESET;
        if (cycle < 32)  return E_OSA;
        if (cycle == 32) return E_SAMPLE;
        if (cycle < 41)  return E_SAR;
        if (!cm)         return E_RESET;
        if (cycle == 41) return E_CM_SAMPLE;
        if (cycle < 50)  return E_CM_SAR;
        return E_RESET;
    endfunction

    // START and CM_EN are set half a period before edge 1, and START falls
    // after edge hold_cycles. Cycle n - 3 follows edge n, and each
    // comparator decision at the edge that closes a SAR cycle must land in
    // its code and in the switch registers. With toggle set, CM_EN flips at
    // every falling edge from cycle 0 to DONE, and the conversion must still
    // follow the level it had at the edge that loads cycle 0. The results
    // are the codes and the status, or -1 without DONE.
    task automatic convert(input logic rng, input logic cm, input real c_a, input real c_b,
                           input int hold_cycles, input bit toggle, input string label,
                           output int result, output int cm_result, output int status_result);
        int         edges;
        int         done_edge;
        int         cycle;
        int         latency;
        logic [7:0] decisions;
        logic [7:0] cm_decisions;
        bit         phases_ok;
        bit         latched_ok;
        bit         early_ok;
        bit         cleared_ok;
        int         expected_status;

        latency = 3 + conversion_cycles(cm);

        @(negedge clk);
        range = rng;
        cm_en = cm;
        c1    = c_a;
        c2    = c_b;
        start = 1'b1;

        edges        = 0;
        done_edge    = -1;
        phases_ok    = 1'b1;
        latched_ok   = 1'b1;
        early_ok     = 1'b1;
        cleared_ok   = 1'b1;
        decisions    = 'x;
        cm_decisions = 'x;
        while (edges < CYCLES_LIMIT && done_edge < 0) begin
            @(negedge clk);
            edges++;
            cycle = edges - 4;
            if (cycle >= 33 && cycle <= 40)
                decisions[40 - cycle] = comp_at_edge;
            if (cycle >= 42 && cycle <= 49)
                cm_decisions[49 - cycle] = comp_at_edge;
            if (edges >= 3 && enables !== phase_of_cycle(edges - 3, cm))
                phases_ok = 1'b0;
            if (edges >= 3 && (range_q !== rng || cm_en_q !== cm))
                latched_ok = 1'b0;
            if (edges == 3 + 41 && cm && (swp !== 7'd0 || swn !== 7'd0))
                cleared_ok = 1'b0;
            if (edges == hold_cycles)
                start = 1'b0;
            // DONE of the previous conversion falls at edge 3
            if (edges >= 3 && done === 1'b1)
                done_edge = edges;
            else if (edges >= 3 && done !== 1'b0)
                phases_ok = 1'b0;
            // the first common-mode decision lands at the edge that closes cycle 42
            if (edges >= 3 && ((edges <= 3 + 42 && cm_code !== 8'd0) || (done !== 1'b1 && status !== 3'd0)))
                early_ok = 1'b0;
            if (toggle && edges >= 3 && done !== 1'b1)
                cm_en = ~cm_en;
        end

        check(done_edge == latency,
              $sformatf("%s: DONE after %0d edges, expected %0d", label, done_edge, latency));
        check(phases_ok, $sformatf("%s: enables left the phase table, or DONE unknown", label));
        check(latched_ok, $sformatf("%s: RANGE or CM_EN latched as %b %b", label, range_q, cm_en_q));
        check(cleared_ok, $sformatf("%s: switches %b %b in the common-mode sample cycle", label, swp, swn));
        check(early_ok, $sformatf("%s: common-mode code before its SAR pass, or status before DONE", label));
        if (done_edge > 0) begin
            check(code === decisions,
                  $sformatf("%s: code %b against decisions %b", label, code, decisions));
            if (cm) begin
                check(cm_code === cm_decisions,
                      $sformatf("%s: common-mode code %b against decisions %b", label, cm_code, cm_decisions));
                check(swn === cm_decisions[7:1] && swp === ~cm_decisions[7:1],
                      $sformatf("%s: switches %b %b against decisions %b", label, swp, swn, cm_decisions));
                expected_status = status_of_codes(code, cm_code, rng);
                check(status === 3'(expected_status),
                      $sformatf("%s: status %0d from codes %0d and %0d", label, status, code, cm_code));
            end else begin
                check(cm_code === 8'd0 && status === 3'd0,
                      $sformatf("%s: common-mode code %b and status %b with CM_EN low", label, cm_code, status));
                check(swn === decisions[7:1] && swp === ~decisions[7:1],
                      $sformatf("%s: switches %b %b against decisions %b", label, swp, swn, decisions));
            end
        end
        result        = (done_edge > 0 && !$isunknown(code)) ? int'(code) : -1;
        cm_result     = (done_edge > 0 && !$isunknown(cm_code)) ? int'(cm_code) : -1;
        status_result = (done_edge > 0 && !$isunknown(status)) ? int'(status) : -1;
    endtask

    // Past either end of the range a code must sit exactly at that end.
    task automatic expect_code(input int result, input real ideal, input string what);
        if (ideal > 255.0 + TOLERANCE)
            check(result == 255, $sformatf("%s %0d, expected 255", what, result));
        else if (ideal < -TOLERANCE)
            check(result == 0, $sformatf("%s %0d, expected 0", what, result));
        else
            check(within_tolerance(result, ideal), $sformatf("%s %0d, ideal %.2f", what, result, ideal));
    endtask

    task automatic cell_case(input logic rng, input logic cm, input real c_a, input real c_b,
                             input string label, output int result, output int cm_result,
                             output int status_result);
        real ideal;
        real cm_ideal;

        convert(rng, cm, c_a, c_b, 1, 1'b0, label, result, cm_result, status_result);
        ideal    = ideal_code(rng, c_a, c_b);
        cm_ideal = ideal_cm_code(c_a, c_b);
        expect_code(result, ideal, {label, ": code"});
        if (cm)
            expect_code(cm_result, cm_ideal, {label, ": common-mode code"});
        $display("code  %-26s range %0d  cm_en %0d  C1 %7.1f fF  C2 %7.1f fF  CP %5.1f pF  code %4d  ideal %7.2f  cm_code %4d  ideal %7.2f  status %0d",
                 label, rng, cm, c_a * 1e15, c_b * 1e15, cp * 1e12, result, ideal, cm_result,
                 cm ? cm_ideal : 0.0, status_result);
    endtask

    task automatic code_case(input logic rng, input logic cm, input real dc, input real cp_value,
                             input string label, output int result);
        int cm_result;
        int status_result;

        cp = cp_value;
        cell_case(rng, cm, dc >= 0.0 ? C_UNTOUCHED + dc : C_UNTOUCHED,
                  dc >= 0.0 ? C_UNTOUCHED : C_UNTOUCHED - dc, label, result, cm_result, status_result);
    endtask

    // A cell given by its common-mode capacitance and dC, with the status
    // the table gives it
    task automatic status_case(input logic rng, input real c_common, input real dc, input int expected,
                               input string label);
        int result;
        int cm_result;
        int status_result;

        cp = CP_MAIN;
        cell_case(rng, 1'b1, c_common + dc / 2.0, c_common - dc / 2.0, label, result, cm_result,
                  status_result);
        check(status_result == expected,
              $sformatf("%s: status %0d, expected %0d", label, status_result, expected));
    endtask

    // --------------------------------------------------------------------------
    // Status at the thresholds
    // --------------------------------------------------------------------------
    // The SAR reads the ideal code rounded, so a cell whose ideal is a whole
    // code sits in the middle of that code. The status on either side of a
    // threshold must be that of the table.
    function automatic real common_for_code(input int target);
        return (real'(target) - 127.5) * LSB * dut.C_CM / (2.0 * VR);
    endfunction

    function automatic real dc_for_code(input logic rng, input int target);
        return (real'(target) - 127.5) * LSB * (rng ? 5.0 * dut.C_D : dut.C_D) / VR;
    endfunction

    task automatic threshold_case(input logic rng, input int common_target, input int differential_target,
                                  input int expected, input string label);
        real c_common;
        real dc;
        int  result;
        int  cm_result;
        int  status_result;

        c_common = common_for_code(common_target);
        dc       = dc_for_code(rng, differential_target);
        cp       = CP_MAIN;
        cell_case(rng, 1'b1, c_common + dc / 2.0, c_common - dc / 2.0, label, result, cm_result,
                  status_result);
        check(result == differential_target && cm_result == common_target,
              $sformatf("%s: codes %0d and %0d, aimed at %0d and %0d", label, result, cm_result,
                        differential_target, common_target));
        check(status_result == expected,
              $sformatf("%s: status %0d, expected %0d", label, status_result, expected));
    endtask

    task automatic thresholds(input logic rng);
        int common_low;
        int common_high;
        int common_mid;
        int differential;
        int above;
        int below;
        int mid;

        common_low   = int'(dut.sar.COMMON_LOW_THRESHOLD);
        common_high  = int'(dut.sar.COMMON_HIGH_THRESHOLD);
        common_mid   = (common_low + common_high) / 2;
        differential = rng ? int'(dut.sar.DIFFERENTIAL_THRESHOLD_RANGE1)
                           : int'(dut.sar.DIFFERENTIAL_THRESHOLD_RANGE0);
        above        = 128 + differential;
        below        = 127 - differential;
        mid          = 128;

        // common-mode thresholds, small and large dC
        threshold_case(rng, common_low - 1,  mid,   STATUS_A, $sformatf("range%0d_low_below", rng));
        threshold_case(rng, common_low,      mid,   STATUS_C, $sformatf("range%0d_low_at", rng));
        threshold_case(rng, common_low - 1,  above, STATUS_D, $sformatf("range%0d_low_below_dc", rng));
        threshold_case(rng, common_low,      above, STATUS_E, $sformatf("range%0d_low_at_dc", rng));
        threshold_case(rng, common_high - 1, mid,   STATUS_C, $sformatf("range%0d_high_below", rng));
        threshold_case(rng, common_high,     mid,   STATUS_B, $sformatf("range%0d_high_at", rng));
        threshold_case(rng, common_high - 1, below, STATUS_E, $sformatf("range%0d_high_below_dc", rng));
        threshold_case(rng, common_high,     below, STATUS_B, $sformatf("range%0d_high_at_dc", rng));

        // differential threshold on both sides of mid-scale
        threshold_case(rng, common_low - 1, above - 1, STATUS_A, $sformatf("range%0d_dc_pos_below", rng));
        threshold_case(rng, common_low - 1, above,     STATUS_D, $sformatf("range%0d_dc_pos_at", rng));
        threshold_case(rng, common_low - 1, below + 1, STATUS_A, $sformatf("range%0d_dc_neg_below", rng));
        threshold_case(rng, common_low - 1, below,     STATUS_D, $sformatf("range%0d_dc_neg_at", rng));
        threshold_case(rng, common_mid,     above - 1, STATUS_C, $sformatf("range%0d_dc_pos_below_mid", rng));
        threshold_case(rng, common_mid,     above,     STATUS_E, $sformatf("range%0d_dc_pos_at_mid", rng));
    endtask

    // --------------------------------------------------------------------------
    // Restart, RANGE and CM_EN changes, and reset
    // --------------------------------------------------------------------------
    // A second START is seen in the given cycle of the first conversion, so
    // the enables go straight to reset at the edge that closes that cycle.
    // CM_EN moves to its second level with the second START.
    task automatic restart_at(input int cycle, input logic cm_first, input logic cm_second,
                              output int result, output int cm_result);
        int edges;
        bit done_known;

        cp = CP_MAIN;
        @(negedge clk);
        range = 1'b0;
        cm_en = cm_first;
        c1    = C_UNTOUCHED + 40e-15;
        c2    = C_UNTOUCHED;
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;

        repeat (cycle) @(negedge clk);
        start = 1'b1;
        cm_en = cm_second;
        repeat (2) @(posedge clk);
        #1;
        check(enables === phase_of_cycle(cycle, cm_first) && cm_en_q === cm_first,
              $sformatf("restart in cycle %0d: enables %b, CM_EN %b before the restart", cycle, enables, cm_en_q));
        @(posedge clk);
        #1;
        check(enables === E_RESET && done === 1'b0 && cm_code === 8'd0 && status === 3'd0
              && cm_en_q === cm_second,
              $sformatf("restart in cycle %0d: enables %b, DONE %b, common-mode code %0d, status %0d, CM_EN %b after the restart",
                        cycle, enables, done, cm_code, status, cm_en_q));
        @(negedge clk);
        start = 1'b0;

        done_known = 1'b1;
        result     = -1;
        cm_result  = -1;
        for (edges = 0; edges < CYCLES_LIMIT && result < 0; edges++) begin
            @(negedge clk);
            if (done === 1'b1) begin
                result    = int'(code);
                cm_result = int'(cm_code);
            end else if (done !== 1'b0) begin
                done_known = 1'b0;
            end
        end
        check(edges == conversion_cycles(cm_second),
              $sformatf("restart in cycle %0d: DONE %0d cycles after the restart, expected %0d",
                        cycle, edges, conversion_cycles(cm_second)));
        check(done_known, $sformatf("restart in cycle %0d: DONE unknown", cycle));
        $display("restart in cycle %0d, CM_EN %0d then %0d: code %0d, common-mode code %0d",
                 cycle, cm_first, cm_second, result, cm_result);
    endtask

    task automatic range_change(input logic rng, input int cycle);
        real c_a;
        real c_b;
        real ideal;
        int  result;
        int  edges;
        bit  latched;

        c_a = C_UNTOUCHED + (rng ? 300e-15 : 60e-15);
        c_b = C_UNTOUCHED;
        cp  = CP_MAIN;
        @(negedge clk);
        range = rng;
        cm_en = 1'b0;
        c1    = c_a;
        c2    = c_b;
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;

        latched = 1'b1;
        result  = -1;
        for (edges = 2; edges < CYCLES_LIMIT && result < 0; edges++) begin
            @(negedge clk);
            if (edges == cycle + 3)
                range = ~rng;
            if (edges >= 3 && range_q !== rng)
                latched = 1'b0;
            if (edges >= 3 && done === 1'b1)
                result = int'(code);
        end
        ideal = ideal_code(rng, c_a, c_b);
        check(latched, $sformatf("range change in cycle %0d: range_q followed RANGE", cycle));
        check(within_tolerance(result, ideal),
              $sformatf("range change in cycle %0d: code %0d, ideal %.2f", cycle, result, ideal));
        $display("range change in cycle %0d: code %0d, ideal %.2f", cycle, result, ideal);
        range = rng;
    endtask

    // RST_N low for two cycles in the middle of a conversion clears every
    // output at once, and the channel then waits for START.
    task automatic reset_at(input int cycle, input logic cm);
        int result;
        bit idle;

        cp = CP_MAIN;
        @(negedge clk);
        range = 1'b1;
        cm_en = cm;
        c1    = C_UNTOUCHED + 300e-15;
        c2    = C_UNTOUCHED;
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        repeat (cycle + 2) @(negedge clk);

        #(PERIOD / 4.0);
        rst_n = 1'b0;
        #1;
        check(enables === E_RESET && done === 1'b0 && code === 8'd0 && swp === 7'd0
              && swn === 7'd0 && range_q === 1'b0 && cm_en_q === 1'b0 && cm_code === 8'd0
              && status === 3'd0,
              $sformatf("reset in cycle %0d: outputs not cleared at once", cycle));
        repeat (2) @(negedge clk);
        rst_n = 1'b1;

        idle = 1'b1;
        repeat (CYCLES_LIMIT) begin
            @(negedge clk);
            if (enables !== E_RESET || done !== 1'b0) idle = 1'b0;
        end
        check(idle, $sformatf("reset in cycle %0d: a conversion ran without START", cycle));

        code_case(1'b0, cm, 40e-15, CP_MAIN, $sformatf("after_reset_%0d", cycle), result);
    endtask

    // --------------------------------------------------------------------------
    // Cases
    // --------------------------------------------------------------------------
    real range0_steps [11] = '{-170e-15, -120e-15, -80e-15, -40e-15, -10e-15, 0.0,
                                10e-15, 40e-15, 80e-15, 120e-15, 170e-15};
    real range1_steps [9]  = '{-850e-15, -500e-15, -200e-15, -50e-15, 0.0,
                                50e-15, 200e-15, 500e-15, 850e-15};
    int  restart_cycles [4] = '{10, 32, 36, 45};

    initial begin : cases
        int result;
        int cm_result;
        int status_result;
        int previous;
        int reference;
        int reference_cm;
        int reference_cm_code;
        bit stayed;

        // Power-up with no reset, so every register starts unknown
        repeat (3) @(posedge clk);

        // Reset from the unknown state, CM_EN still unknown
        @(negedge clk);
        rst_n = 1'b0;
        repeat (3) @(negedge clk);
        check(enables === E_RESET && done === 1'b0 && code === 8'd0 && cm_code === 8'd0
              && status === 3'd0 && cm_en_q === 1'b0,
              "reset: outputs not cleared while RST_N is low");
        rst_n = 1'b1;
        repeat (5) @(negedge clk);
        check(enables === E_RESET && done === 1'b0,
              "reset: the channel left reset without START");

        // Codes on both ranges at CP = 100 pF, rising dC, both channels
        previous = -1;
        foreach (range0_steps[i]) begin
            code_case(1'b0, 1'b1, range0_steps[i], CP_MAIN, $sformatf("range0_%0d", i), result);
            check(result >= previous,
                  $sformatf("range 0: code %0d after %0d, not monotonic", result, previous));
            previous = result;
        end
        previous = -1;
        foreach (range1_steps[i]) begin
            code_case(1'b1, 1'b1, range1_steps[i], CP_MAIN, $sformatf("range1_%0d", i), result);
            check(result >= previous,
                  $sformatf("range 1: code %0d after %0d, not monotonic", result, previous));
            previous = result;
        end

        // The specification's two cells at 1 mV/fF, and 10 pF of parasitic
        code_case(1'b1, 1'b0, C_FINGER - C_UNTOUCHED, CP_MAIN, "range1_cell_a", result);
        code_case(1'b1, 1'b0, C_WATER - C_UNTOUCHED, CP_MAIN, "range1_cell_b", result);
        code_case(1'b0, 1'b0, 40e-15, 10e-12, "range0_cp10p", result);

        // Overload of the differential channel on each side of both ranges
        code_case(1'b0, 1'b0,  300e-15,  CP_MAIN, "overload_range0_high", result);
        code_case(1'b0, 1'b0, -300e-15,  CP_MAIN, "overload_range0_low",  result);
        code_case(1'b1, 1'b0,  1500e-15, CP_MAIN, "overload_range1_high", result);
        code_case(1'b1, 1'b0, -1500e-15, CP_MAIN, "overload_range1_low",  result);

        // Overload of each channel while the other stays in range. A common
        // mode below zero stands for a baseline pair larger than the cell.
        cp = CP_MAIN;
        cell_case(1'b0, 1'b1, 324.4e-15, 24.4e-15, "overload_differential_high", result, cm_result,
                  status_result);
        cell_case(1'b0, 1'b1, 24.4e-15, 324.4e-15, "overload_differential_low", result, cm_result,
                  status_result);
        cell_case(1'b0, 1'b1, 400e-15, 400e-15, "overload_common_high", result, cm_result, status_result);
        cell_case(1'b1, 1'b1, 400e-15, 400e-15, "overload_common_high_range1", result, cm_result,
                  status_result);
        cell_case(1'b0, 1'b1, -300e-15, -300e-15, "overload_common_low", result, cm_result, status_result);
        cell_case(1'b1, 1'b1, -300e-15, -300e-15, "overload_common_low_range1", result, cm_result,
                  status_result);

        // Every status of the table on both ranges: the untouched, water and
        // finger cells, finger and water on one plate, and cells partly
        // touched along X alone
        for (int rng = 0; rng < 2; rng++) begin
            status_case(rng[0], C_UNTOUCHED, 0.0, STATUS_A, $sformatf("range%0d_untouched", rng));
            status_case(rng[0], C_WATER, 0.0, STATUS_C, $sformatf("range%0d_water", rng));
            status_case(rng[0], C_FINGER, 0.0, STATUS_B, $sformatf("range%0d_finger", rng));
            status_case(rng[0], (C_FINGER + C_UNTOUCHED) / 2.0, C_FINGER - C_UNTOUCHED, STATUS_E,
                        $sformatf("range%0d_finger_one_plate", rng));
            status_case(rng[0], (C_FINGER + C_UNTOUCHED) / 2.0, C_UNTOUCHED - C_FINGER, STATUS_E,
                        $sformatf("range%0d_finger_other_plate", rng));
            status_case(rng[0], (C_WATER + C_UNTOUCHED) / 2.0, C_WATER - C_UNTOUCHED, STATUS_E,
                        $sformatf("range%0d_water_one_plate", rng));
        end
        status_case(1'b0, 44.4e-15, 40e-15, STATUS_D, "range0_edge_one_plate");
        status_case(1'b0, 44.4e-15, -40e-15, STATUS_D, "range0_edge_other_plate");
        status_case(1'b1, 49.0e-15, 98e-15, STATUS_D, "range1_edge_one_plate");
        status_case(1'b1, 49.0e-15, -98e-15, STATUS_D, "range1_edge_other_plate");

        // Status on either side of each threshold
        thresholds(1'b0);
        thresholds(1'b1);

        // CM_EN flipped in every cycle of a conversion: each conversion
        // follows the level at its START, and so does the next one
        cp = CP_MAIN;
        convert(1'b0, 1'b1, C_UNTOUCHED + 40e-15, C_UNTOUCHED, 1, 1'b0, "cm_reference",
                reference_cm, reference_cm_code, status_result);
        convert(1'b0, 1'b0, C_UNTOUCHED + 40e-15, C_UNTOUCHED, 1, 1'b0, "restart_reference",
                reference, cm_result, status_result);
        check(reference == reference_cm,
              $sformatf("code %0d with CM_EN high, %0d with CM_EN low", reference_cm, reference));
        for (int i = 0; i < 4; i++) begin
            convert(1'b0, i[0] ^ 1'b1, C_UNTOUCHED + 40e-15, C_UNTOUCHED, 1, 1'b1,
                    $sformatf("cm_en_toggled_%0d", i), result, cm_result, status_result);
            check(result == reference && cm_result == (i[0] ? 0 : reference_cm_code),
                  $sformatf("CM_EN toggled, conversion %0d: codes %0d and %0d", i, result, cm_result));
        end

        // Restart with CM_EN low in an OSA cycle, the sample cycle, a SAR
        // cycle and after DONE, with CM_EN high in every cycle from the first
        // to two after DONE, and with CM_EN changed at the restart. The
        // second START can't act at the edge that closes cycle 0, as the
        // synchroniser needs START low for a whole cycle between two edges.
        foreach (restart_cycles[i]) begin
            restart_at(restart_cycles[i], 1'b0, 1'b0, result, cm_result);
            check(result == reference && cm_result == 0,
                  $sformatf("restart in cycle %0d: codes %0d and %0d, expected %0d and 0",
                            restart_cycles[i], result, cm_result, reference));
        end
        for (int cycle = 1; cycle <= CONVERSION_CM + 2; cycle++) begin
            restart_at(cycle, 1'b1, 1'b1, result, cm_result);
            check(result == reference && cm_result == reference_cm_code,
                  $sformatf("restart in cycle %0d: codes %0d and %0d, expected %0d and %0d",
                            cycle, result, cm_result, reference, reference_cm_code));
        end
        restart_at(45, 1'b1, 1'b0, result, cm_result);
        check(result == reference && cm_result == 0,
              $sformatf("restart in cycle 45 to CM_EN low: codes %0d and %0d", result, cm_result));
        restart_at(41, 1'b1, 1'b0, result, cm_result);
        check(result == reference && cm_result == 0,
              $sformatf("restart in cycle 41 to CM_EN low: codes %0d and %0d", result, cm_result));
        restart_at(36, 1'b0, 1'b1, result, cm_result);
        check(result == reference && cm_result == reference_cm_code,
              $sformatf("restart in cycle 36 to CM_EN high: codes %0d and %0d", result, cm_result));

        // RANGE changed while a conversion runs, both ways
        range_change(1'b0, 5);
        range_change(1'b1, 20);

        // START held high for three conversion times gives one conversion
        for (int cm = 0; cm < 2; cm++) begin
            cp = CP_MAIN;
            convert(1'b0, cm[0], C_UNTOUCHED + 40e-15, C_UNTOUCHED, 4 * CYCLES_LIMIT, 1'b0,
                    $sformatf("start_held_%0d", cm), result, cm_result, status_result);
            check(result == reference,
                  $sformatf("start held: code %0d, expected %0d", result, reference));
            stayed = 1'b1;
            repeat (2 * CYCLES_LIMIT) begin
                @(negedge clk);
                if (done !== 1'b1 || code !== 8'(reference) || enables !== E_RESET)
                    stayed = 1'b0;
            end
            start = 1'b0;
            repeat (CYCLES_LIMIT) begin
                @(negedge clk);
                if (done !== 1'b1 || code !== 8'(reference) || enables !== E_RESET)
                    stayed = 1'b0;
            end
            check(stayed, "start held: DONE, the code or the enables moved after the conversion");
        end

        // RST_N in an OSA cycle and in each SAR pass
        reset_at(20, 1'b0);
        reset_at(37, 1'b0);
        reset_at(46, 1'b1);

        // Enable monitor
        check(enable_glitches == 0 && enable_off_edge == 0,
              "enables changed twice in one step or away from a clock edge");
        check(enable_bad_steps == 0 && enable_bad_state == 0,
              "enables moved outside the phase table");

        $display("enable_glitches = %0d", enable_glitches);
        $display("enable_off_edge = %0d", enable_off_edge);
        $display("enable_bad_steps = %0d", enable_bad_steps);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", $countones(unknown_mask));
        $display("sar_bench finished");
        $finish;
    end

    // --------------------------------------------------------------------------
    // Watchdog
    // --------------------------------------------------------------------------
    initial begin
        repeat (CYCLES_TOTAL) @(posedge clk);
        $display("FAIL: bench stopped after %0d cycles", CYCLES_TOTAL);
        $finish;
    end

endmodule
