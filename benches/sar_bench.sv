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
    localparam real CP_MAIN      = 100e-12;
    localparam real TOLERANCE    = 2.0;            // LSB, against the ideal referred to C_D

    // START seen first at edge 1 loads cycle 0 at edge 3, after two
    // synchroniser flops, and DONE rises 41 edges later, at the end of
    // the reset cycle, 32 OSA cycles and 8 SAR cycles.
    localparam int  CONVERSION   = 41;
    localparam int  LATENCY      = 3 + CONVERSION;
    localparam int  CYCLES_LIMIT = 60;
    localparam int  CYCLES_TOTAL = 20000;

    // Enable patterns {en_rst, en_osa, en_sample, en_sar}
    localparam logic [3:0] E_RESET  = 4'b1010;
    localparam logic [3:0] E_OSA    = 4'b0100;
    localparam logic [3:0] E_SAMPLE = 4'b0110;
    localparam logic [3:0] E_SAR    = 4'b0001;

    // --------------------------------------------------------------------------
    // Channel
    // --------------------------------------------------------------------------
    logic       clk   = 1'b0;
    logic       rst_n = 1'b1;
    logic       start = 1'b0;
    logic       range = 1'b0;
    real        c1    = C_UNTOUCHED;
    real        c2    = C_UNTOUCHED;
    real        cp    = CP_MAIN;

    logic [7:0] code;
    logic       done;
    logic       en_rst;
    logic       en_osa;
    logic       en_sample;
    logic       en_sar;
    logic       range_q;
    logic       comp;
    logic [6:0] swp;
    logic [6:0] swn;

    noocel_model dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .start     (start),
        .range     (range),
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
        .range_q   (range_q),
        .swp       (swp),
        .swn       (swn)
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
    wire  [29:0] outputs = {code, done, en_rst, en_osa, en_sample, en_sar, range_q, comp, swp, swn};
    logic [29:0] unknown_mask = '0;
    bit          reset_seen   = 1'b0;

    always @(negedge rst_n) begin
        reset_seen = 1'b1;
        #1;
        for (int i = 0; i < 30; i++)
            if ($isunknown(outputs[i])) unknown_mask[i] = 1'b1;
    end

    always @(negedge clk)
        if (reset_seen)
            for (int i = 0; i < 30; i++)
                if ($isunknown(outputs[i])) unknown_mask[i] = 1'b1;

    // --------------------------------------------------------------------------
    // Enable monitor
    // --------------------------------------------------------------------------
    // Every enable is a flip-flop, so it may change only at a rising CLK edge
    // or when RST_N falls, once at most, and the pattern must move along the
    // phase table. Two changes of one enable in one time step are a glitch.
    wire  [3:0] enables = {en_rst, en_osa, en_sample, en_sar};
    logic [3:0] enables_before = E_RESET;
    realtime    edge_time      = -1.0;
    realtime    reset_time     = -1.0;
    realtime    change_time [4];
    int         enable_glitches  = 0;
    int         enable_off_edge  = 0;
    int         enable_bad_steps = 0;
    int         enable_bad_state = 0;

    initial foreach (change_time[i]) change_time[i] = -1.0;

    always @(posedge clk)  edge_time  = $realtime;
    always @(negedge rst_n) reset_time = $realtime;

    for (genvar k = 0; k < 4; k++) begin : enable_watch
        always @(enables[k]) if (reset_seen) begin
            if ($realtime == change_time[k])
                enable_glitches++;
            if ($realtime != edge_time && $realtime != reset_time)
                enable_off_edge++;
            change_time[k] = $realtime;
        end
    end

    function automatic bit phase_step_allowed(input logic [3:0] from, input logic [3:0] to);
        if (from == to)                          return 1'b1;
        if (from == E_RESET  && to == E_OSA)     return 1'b1;
        if (from == E_OSA    && to == E_SAMPLE)  return 1'b1;
        if (from == E_SAMPLE && to == E_SAR)     return 1'b1;
        // end of a conversion, a restart or a reset
        if (to == E_RESET)                       return 1'b1;
        return 1'b0;
    endfunction

    always @(negedge clk) if (reset_seen && rst_n) begin
        if (enables !== E_RESET && enables !== E_OSA && enables !== E_SAMPLE && enables !== E_SAR)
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
    // Ideal code
    // --------------------------------------------------------------------------
    // RANGE = 1 switches in five C_D units
    function automatic real ideal_code(input logic rng, input real c_a, input real c_b);
        real c_d;
        c_d = rng ? 5.0 * dut.C_D : dut.C_D;
        return 127.5 + VR * (c_a - c_b) / (c_d * LSB);
    endfunction

    function automatic bit within_tolerance(input int result, input real ideal);
        real error;
        if (ideal > 255.0) ideal = 255.0;
        if (ideal < 0.0)   ideal = 0.0;
        error = real'(result) - ideal;
        return result >= 0 && result <= 255 && error >= -TOLERANCE && error <= TOLERANCE;
    endfunction

    // --------------------------------------------------------------------------
    // Conversion
    // --------------------------------------------------------------------------
    function automatic logic [3:0] phase_of_cycle(input int cycle);
        if (cycle == 0)  return E_RESET;
        if (cycle < 32)  return E_OSA;
        if (cycle == 32) return E_SAMPLE;
        if (cycle < 41)  return E_SAR;
        return E_RESET;
    endfunction

    // START rises half a period before edge 1 and falls after edge
    // hold_cycles. Cycle n - 3 follows edge n, and each comparator decision
    // at the edge that closes a SAR cycle must land in the code and in the
    // switch registers. The result is the code, or -1 without DONE.
    task automatic convert(input logic rng, input real c_a, input real c_b,
                           input int hold_cycles, input string label, output int result);
        int         edges;
        int         done_edge;
        int         cycle;
        logic [7:0] decisions;
        bit         phases_ok;

        @(negedge clk);
        range = rng;
        c1    = c_a;
        c2    = c_b;
        start = 1'b1;

        edges     = 0;
        done_edge = -1;
        phases_ok = 1'b1;
        decisions = 'x;
        while (edges < CYCLES_LIMIT && done_edge < 0) begin
            @(negedge clk);
            edges++;
            cycle = edges - 4;
            if (cycle >= 33 && cycle <= 40)
                decisions[40 - cycle] = comp_at_edge;
            if (edges >= 3 && enables !== phase_of_cycle(edges - 3))
                phases_ok = 1'b0;
            if (edges == hold_cycles)
                start = 1'b0;
            // DONE of the previous conversion falls at edge 3
            if (edges >= 3 && done === 1'b1)
                done_edge = edges;
            else if (edges >= 3 && done !== 1'b0)
                phases_ok = 1'b0;
        end

        check(done_edge == LATENCY,
              $sformatf("%s: DONE after %0d edges, expected %0d", label, done_edge, LATENCY));
        check(phases_ok, $sformatf("%s: enables left the phase table, or DONE unknown", label));
        check(range_q === rng, $sformatf("%s: RANGE latched as %b", label, range_q));
        if (done_edge > 0) begin
            check(code === decisions,
                  $sformatf("%s: code %b against decisions %b", label, code, decisions));
            check(swn === decisions[7:1] && swp === ~decisions[7:1],
                  $sformatf("%s: switches %b %b against decisions %b", label, swp, swn, decisions));
        end
        result = (done_edge > 0 && !$isunknown(code)) ? int'(code) : -1;
    endtask

    // Past either end of the range the code must sit exactly at that end.
    task automatic code_case(input logic rng, input real dc, input real cp_value, input string label,
                             output int result);
        real c_a;
        real c_b;
        real ideal;

        c_a = dc >= 0.0 ? C_UNTOUCHED + dc : C_UNTOUCHED;
        c_b = dc >= 0.0 ? C_UNTOUCHED : C_UNTOUCHED - dc;
        cp  = cp_value;
        convert(rng, c_a, c_b, 1, label, result);
        ideal = ideal_code(rng, c_a, c_b);

        if (ideal > 255.0 + TOLERANCE)
            check(result == 255, $sformatf("%s: code %0d, expected 255", label, result));
        else if (ideal < -TOLERANCE)
            check(result == 0, $sformatf("%s: code %0d, expected 0", label, result));
        else
            check(within_tolerance(result, ideal),
                  $sformatf("%s: code %0d, ideal %.2f", label, result, ideal));
        $display("code  %-22s range %0d  dC %8.1f fF  CP %5.1f pF  code %4d  ideal %7.2f",
                 label, rng, dc * 1e15, cp_value * 1e12, result, ideal);
    endtask

    // --------------------------------------------------------------------------
    // Restart, RANGE change and reset
    // --------------------------------------------------------------------------
    // A second START is seen in the given cycle of the first conversion, so
    // the enables go straight to reset at the edge that closes that cycle.
    task automatic restart_at(input int cycle, output int result);
        int edges;
        bit done_known;

        cp = CP_MAIN;
        @(negedge clk);
        range = 1'b0;
        c1    = C_UNTOUCHED + 40e-15;
        c2    = C_UNTOUCHED;
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;

        repeat (cycle) @(negedge clk);
        start = 1'b1;
        repeat (2) @(posedge clk);
        #1;
        check(enables === phase_of_cycle(cycle),
              $sformatf("restart in cycle %0d: enables %b before the restart", cycle, enables));
        @(posedge clk);
        #1;
        check(enables === E_RESET && done === 1'b0,
              $sformatf("restart in cycle %0d: enables %b, DONE %b after the restart",
                        cycle, enables, done));
        @(negedge clk);
        start = 1'b0;

        done_known = 1'b1;
        result     = -1;
        for (edges = 0; edges < CYCLES_LIMIT && result < 0; edges++) begin
            @(negedge clk);
            if (done === 1'b1)
                result = int'(code);
            else if (done !== 1'b0)
                done_known = 1'b0;
        end
        check(edges == CONVERSION,
              $sformatf("restart in cycle %0d: DONE %0d cycles after the restart", cycle, edges));
        check(done_known, $sformatf("restart in cycle %0d: DONE unknown", cycle));
        $display("restart in cycle %0d: code %0d", cycle, result);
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
    task automatic reset_at(input int cycle);
        int result;
        bit idle;

        cp = CP_MAIN;
        @(negedge clk);
        range = 1'b1;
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
              && swn === 7'd0 && range_q === 1'b0,
              $sformatf("reset in cycle %0d: outputs not cleared at once", cycle));
        repeat (2) @(negedge clk);
        rst_n = 1'b1;

        idle = 1'b1;
        repeat (CYCLES_LIMIT) begin
            @(negedge clk);
            if (enables !== E_RESET || done !== 1'b0) idle = 1'b0;
        end
        check(idle, $sformatf("reset in cycle %0d: a conversion ran without START", cycle));

        code_case(1'b0, 40e-15, CP_MAIN, $sformatf("after_reset_%0d", cycle), result);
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
        int previous;
        int reference;
        bit stayed;

        // Power-up with no reset, so every register starts unknown
        repeat (3) @(posedge clk);

        // Reset from the unknown state
        @(negedge clk);
        rst_n = 1'b0;
        repeat (3) @(negedge clk);
        check(enables === E_RESET && done === 1'b0 && code === 8'd0,
              "reset: outputs not cleared while RST_N is low");
        rst_n = 1'b1;
        repeat (5) @(negedge clk);
        check(enables === E_RESET && done === 1'b0,
              "reset: the channel left reset without START");

        // Codes on both ranges at CP = 100 pF, rising dC
        previous = -1;
        foreach (range0_steps[i]) begin
            code_case(1'b0, range0_steps[i], CP_MAIN, $sformatf("range0_%0d", i), result);
            check(result >= previous,
                  $sformatf("range 0: code %0d after %0d, not monotonic", result, previous));
            previous = result;
        end
        previous = -1;
        foreach (range1_steps[i]) begin
            code_case(1'b1, range1_steps[i], CP_MAIN, $sformatf("range1_%0d", i), result);
            check(result >= previous,
                  $sformatf("range 1: code %0d after %0d, not monotonic", result, previous));
            previous = result;
        end

        // The specification's two cells at 1 mV/fF, and 10 pF of parasitic
        code_case(1'b1, 213.1e-15 - C_UNTOUCHED, CP_MAIN, "range1_cell_a", result);
        code_case(1'b1, 144.8e-15 - C_UNTOUCHED, CP_MAIN, "range1_cell_b", result);
        code_case(1'b0, 40e-15, 10e-12, "range0_cp10p", result);

        // Overload on each side of both ranges
        code_case(1'b0,  300e-15,  CP_MAIN, "overload_range0_high", result);
        code_case(1'b0, -300e-15,  CP_MAIN, "overload_range0_low",  result);
        code_case(1'b1,  1500e-15, CP_MAIN, "overload_range1_high", result);
        code_case(1'b1, -1500e-15, CP_MAIN, "overload_range1_low",  result);

        // Restart in an OSA cycle, the sample cycle, a SAR cycle and after DONE
        code_case(1'b0, 40e-15, CP_MAIN, "restart_reference", reference);
        foreach (restart_cycles[i]) begin
            restart_at(restart_cycles[i], result);
            check(result == reference,
                  $sformatf("restart in cycle %0d: code %0d, expected %0d",
                            restart_cycles[i], result, reference));
        end

        // RANGE changed while a conversion runs, both ways
        range_change(1'b0, 5);
        range_change(1'b1, 20);

        // START held high for three conversion times gives one conversion
        cp = CP_MAIN;
        convert(1'b0, C_UNTOUCHED + 40e-15, C_UNTOUCHED, 4 * CYCLES_LIMIT, "start_held", result);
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

        // RST_N in an OSA cycle and in a SAR cycle
        reset_at(20);
        reset_at(37);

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
