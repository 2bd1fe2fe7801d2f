// =============================================================================
// logic_bench.sv   Self-checking bench of the test logic on the model
// =============================================================================

`timescale 1ns / 1fs

module logic_bench;

    localparam int  GATE_CYCLES    = 256;
    localparam int  TIMEOUT_CYCLES = 512;
    localparam int  RETURN_CYCLES  = 3;         // two synchroniser flops and the compare
    localparam real GATE_NS        = 2560.0;
    localparam real TARGET_HZ      = 800.0e6;
    localparam real SEARCH_FMAX_HZ = 1113.0e6;  // above the highest clk_out of the search, fast corner
    localparam real ONE_GHZ        = 1.0e9;
    localparam real REF_OFFSET_NS  = 1.234567;  // keeps ref_clk edges off the model's grid
    localparam real GUARD_NS       = 1.0e7;

    // -------------------------------------------------------------------------
    // Model, clock gate and test logic
    // -------------------------------------------------------------------------

    real         inp_freq_hz     = 3.2e9;
    real         inp_amplitude_v = 0.0;
    logic [5:0]  trim            = 6'd32;
    logic        test            = 1'b1;
    logic        restart         = 1'b0;
    logic        clk_model;
    logic        clock_enable    = 1'b1;
    logic        clk_out;

    logic        ref_clk;
    logic        rst_n           = 1'b0;
    logic        start           = 1'b0;
    logic [11:0] count;
    logic        done;
    logic        timeout;

    klokvier_model model (
        .inp_freq_hz     (inp_freq_hz),
        .inp_amplitude_v (inp_amplitude_v),
        .trim            (trim),
        .test            (test),
        .restart         (restart),
        .clk_out         (clk_model)
    );

    // Stopped at a low level, with enable changed on the model's falling edge
    assign clk_out = clk_model & clock_enable;

    test_logic logic_under_test (
        .clk_out (clk_out),
        .ref_clk (ref_clk),
        .rst_n   (rst_n),
        .start   (start),
        .count   (count),
        .done    (done),
        .timeout (timeout)
    );

    initial begin
        ref_clk = 1'b0;
        #(REF_OFFSET_NS);
        forever #5.0 ref_clk = ~ref_clk;
    end

    `include "tester.svh"

    // -------------------------------------------------------------------------
    // Reference count and cycle counter
    // -------------------------------------------------------------------------

    // Counter-clock edges that saw the gate high, in runs that restart after
    // an edge that saw it low: the count that the counter must report
    int   gate_edges;
    logic gate_previous;

    initial begin
        gate_edges    = 0;
        gate_previous = 1'b0;
        forever begin
            @(posedge logic_under_test.clk_div);
            if (logic_under_test.u_counter.gate)
                gate_edges = gate_previous ? gate_edges + 1 : 1;
            gate_previous = logic_under_test.u_counter.gate;
        end
    end

    // Rising edges of ref_clk, and the edges that opened and closed the gate
    int   ref_cycles;
    int   gate_open_cycle;
    int   gate_close_cycle;
    logic gate_sampled;

    initial begin
        ref_cycles       = 0;
        gate_open_cycle  = -1;
        gate_close_cycle = -1;
        gate_sampled     = 1'b0;
        forever begin
            @(posedge ref_clk);
            ref_cycles++;
            @(negedge ref_clk);
            if (logic_under_test.u_counter.gate && !gate_sampled) gate_open_cycle  = ref_cycles;
            if (!logic_under_test.u_counter.gate && gate_sampled) gate_close_cycle = ref_cycles;
            gate_sampled = logic_under_test.u_counter.gate;
        end
    end

    // -------------------------------------------------------------------------
    // Checks
    // -------------------------------------------------------------------------

    int failures = 0;

    function automatic void fail(string message);
        $display("# FAIL: %s", message);
        failures++;
    endfunction

    function automatic real expected_count(logic [5:0] code);
        return model.f0_hz[code] * GATE_NS * 1.0e-9 / 4.0;
    endfunction

    int launch_cycle;
    int done_cycle;
    bit done_seen;

    // Called on a falling edge of ref_clk: start is low for one rising edge
    // and high from the next, and done must be low one edge after that
    task automatic launch(input string label, input logic [5:0] code);
        start = 1'b0;
        @(negedge ref_clk);
        trim  = code;
        start = 1'b1;
        @(negedge ref_clk);
        launch_cycle = ref_cycles;
        if (done)    fail($sformatf("%s: done still high one cycle after start", label));
        if (timeout) fail($sformatf("%s: timeout still high one cycle after start", label));
    endtask

    task automatic wait_done();
        int cycles;

        cycles = 0;
        while (!done && cycles < MEASURE_CYCLES) begin
            @(negedge ref_clk);
            cycles++;
        end
        done_seen  = done;
        done_cycle = ref_cycles;
        start      = 1'b0;
    endtask

    // A measurement that ran to its end had a gate of 256 ref_clk cycles,
    // and its done rose no earlier than the count could return
    task automatic check_gate(input string label);
        if (gate_open_cycle <= launch_cycle || gate_close_cycle <= gate_open_cycle)
            fail($sformatf("%s: no gate after start", label));
        else if (gate_close_cycle - gate_open_cycle != GATE_CYCLES)
            fail($sformatf("%s: gate open for %0d ref_clk cycles, %0d expected",
                           label, gate_close_cycle - gate_open_cycle, GATE_CYCLES));
    endtask

    // A window of 256 ref_clk periods holds floor(x) or floor(x) + 1 edges
    // of a clock that makes x edges in that time
    function automatic bit count_right(logic [5:0] code);
        int lowest;
        lowest = int'($floor(expected_count(code)));
        return int'(count) >= lowest && int'(count) <= lowest + 1;
    endfunction

    task automatic check_count(input string label, input logic [5:0] code);
        wait_done();
        if (!done_seen) begin
            fail($sformatf("%s: done did not rise within %0d cycles", label, MEASURE_CYCLES));
            return;
        end
        check_gate(label);
        if (timeout)
            fail($sformatf("%s: timeout at code %0d with the clock running", label, code));
        if (!count_right(code))
            fail($sformatf("%s: count %0d at code %0d, %.3f expected", label, count, code, expected_count(code)));
        if (int'(count) != gate_edges)
            fail($sformatf("%s: count %0d, the counter saw %0d edges in its gate", label, count, gate_edges));
        if (done_cycle - gate_close_cycle < RETURN_CYCLES)
            fail($sformatf("%s: done rose %0d cycles after the gate closed, before the count could return",
                           label, done_cycle - gate_close_cycle));
    endtask

    task automatic check_timeout(input string label);
        wait_done();
        if (!done_seen) begin
            fail($sformatf("%s: done did not rise within %0d cycles", label, MEASURE_CYCLES));
            return;
        end
        check_gate(label);
        if (!timeout)
            fail($sformatf("%s: stopped clock reported count %0d without timeout", label, count));
        else if (count != '0)
            fail($sformatf("%s: count %0d with timeout", label, count));
        if (done_cycle - gate_close_cycle != TIMEOUT_CYCLES)
            fail($sformatf("%s: done rose %0d cycles after the gate closed, %0d expected",
                           label, done_cycle - gate_close_cycle, TIMEOUT_CYCLES));
    endtask

    task automatic stop_clock();
        @(negedge clk_model) clock_enable = 1'b0;
    endtask

    task automatic run_clock();
        @(negedge clk_model) clock_enable = 1'b1;
    endtask

    // -------------------------------------------------------------------------
    // Cases
    // -------------------------------------------------------------------------

    // Whole search, against the table's code nearest 800 MHz
    task automatic search_case();
        int  code;
        int  nearest;
        real error_hz;
        bit  valid;

        reset_logic();
        trim_search(code, valid);
        if (!valid) begin
            fail("search: a measurement timed out with the clock running");
            return;
        end

        nearest = 0;
        for (int index = 1; index < 64; index++)
            if (abs_hz(model.f0_hz[index] - TARGET_HZ) < abs_hz(model.f0_hz[nearest] - TARGET_HZ))
                nearest = index;
        error_hz = abs_hz(model.f0_hz[code] - TARGET_HZ) - abs_hz(model.f0_hz[nearest] - TARGET_HZ);
        $display("search_code = %0d", code);
        $display("search_nearest_code = %0d", nearest);
        if (error_hz > TARGET_HZ / TARGET_COUNT)
            fail($sformatf("search: code %0d at %.3f MHz, code %0d at %.3f MHz is nearer 800 MHz",
                           code, model.f0_hz[code] / 1.0e6, nearest, model.f0_hz[nearest] / 1.0e6));
    endtask

    function automatic real abs_hz(real value);
        return value < 0.0 ? -value : value;
    endfunction

    // Counts over the trim range, at the search's highest clk_out and near
    // 1 GHz, each started as soon as the last is done
    task automatic count_case();
        logic [5:0] codes [14] = '{6'd0, 6'd7, 6'd14, 6'd21, 6'd28, 6'd35, 6'd44, 6'd52, 6'd58, 6'd63,
                                   6'd0, 6'd0, 6'd20, 6'd59};
        int         fastest;
        logic [5:0] nearest;

        fastest = -1;
        nearest = 6'd0;
        for (int index = 63; index >= 0; index--)
            if (model.f0_hz[index] >= SEARCH_FMAX_HZ) fastest = index;
        for (int index = 1; index < 64; index++)
            if (abs_hz(model.f0_hz[index] - ONE_GHZ) < abs_hz(model.f0_hz[nearest] - ONE_GHZ))
                nearest = 6'(index);
        if (fastest < 0) begin
            fail("count: the table has no code at or above the search's highest clk_out");
            fastest = 63;
        end
        codes[10] = 6'(fastest);
        codes[11] = nearest;

        foreach (codes[index]) begin
            launch($sformatf("count code %0d", codes[index]), codes[index]);
            check_count($sformatf("count code %0d", codes[index]), codes[index]);
        end
    endtask

    // A new start while a measurement runs, from the arm to the wait, at
    // offsets in ref_clk cycles from the first start
    task automatic restart_case();
        int    offsets [9] = '{2, 3, 4, 5, 6, 100, 260, 262, 264};
        string label;

        foreach (offsets[index]) begin
            label = $sformatf("restart %0d cycles after start", offsets[index]);
            launch(label, 6'd63);
            repeat (offsets[index] - 2) @(negedge ref_clk);
            launch(label, 6'(index * 2));
            check_count(label, 6'(index * 2));
        end
    endtask

    // Clock stopped in the arm and in the gate, then running again
    task automatic stopped_case();
        launch("stopped in the gate", 6'd21);
        repeat (100) @(negedge ref_clk);
        stop_clock();
        check_timeout("stopped in the gate");
        run_clock();
        launch("running after a stop in the gate", 6'd28);
        check_count("running after a stop in the gate", 6'd28);

        launch("stopped in the arm", 6'd35);
        stop_clock();
        check_timeout("stopped in the arm");
        run_clock();
        launch("running after a stop in the arm", 6'd14);
        check_count("running after a stop in the arm", 6'd14);

        // Every measurement on a dead ring must time out
        launch("dead ring, first", 6'd44);
        repeat (100) @(negedge ref_clk);
        stop_clock();
        check_timeout("dead ring, first");
        for (int index = 2; index <= 4; index++) begin
            launch($sformatf("dead ring, measurement %0d", index), 6'd44);
            check_timeout($sformatf("dead ring, measurement %0d", index));
        end
        run_clock();
        launch("running after a dead ring", 6'd7);
        check_count("running after a dead ring", 6'd7);

        // Stopped in one gate and running again within the next: that
        // measurement may only time out or be right, and the one after it
        // must be right
        launch("stopped in one gate", 6'd52);
        repeat (100) @(negedge ref_clk);
        stop_clock();
        check_timeout("stopped in one gate");
        launch("running again within the next gate", 6'd52);
        repeat (100) @(negedge ref_clk);
        run_clock();
        wait_done();
        if (!done_seen)
            fail("running again within the next gate: done did not rise");
        else if (!timeout && !(count_right(6'd52) && int'(count) == gate_edges))
            fail($sformatf("running again within the next gate: count %0d without timeout", count));
        launch("after a restart within a gate", 6'd0);
        check_count("after a restart within a gate", 6'd0);
    endtask

    // -------------------------------------------------------------------------
    // Run
    // -------------------------------------------------------------------------

    initial begin
        wait (model.parameters_read);
        search_case();
        count_case();
        restart_case();
        stopped_case();
        $display("failures = %0d", failures);
        $finish;
    end

    // A bench that does not reach its end has not run
    initial begin
        #(GUARD_NS);
        $fatal(1, "logic_bench: not finished after %.0f ns", GUARD_NS);
    end

endmodule
