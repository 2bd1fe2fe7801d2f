// =============================================================================
// model_bench.sv   Trim search, lock width and timed runs on the model
// =============================================================================

`timescale 1ns / 1fs

module model_bench;

    localparam int  WINDOW_CYCLES      = 32;         // output cycles judged at the end of a run
    localparam int  LOCK_SETTLE_CYCLES = 2000;       // output cycles before the window, width mode
    localparam real TOLERANCE          = 5.0e-4;     // mean frequency against f_in/4
    localparam real PHASE_LIMIT_DEG    = 10.0;       // phase movement over the window
    localparam real COARSE_STEP        = 1.0e-3;     // outward step, fraction of f_in
    localparam real FINE_STEP          = 5.0e-5;     // bisection ends below this fraction of f_in
    localparam int  COARSE_LIMIT       = 1000;       // outward steps on each side
    localparam int  FINE_LIMIT         = 40;         // bisection steps on each side
    localparam int  RUN_EDGE_LIMIT     = 100000000;
    localparam real RESTART_NS         = 10.0;       // longer than any half-period of the model

    // -------------------------------------------------------------------------
    // Model and test logic
    // -------------------------------------------------------------------------

    real         inp_freq_hz     = 3.2e9;
    real         inp_amplitude_v = 0.0;
    logic [5:0]  trim            = 6'd32;
    logic        test            = 1'b1;
    logic        restart         = 1'b0;
    logic        clk_out;

    logic        ref_clk;
    logic        rst_n   = 1'b0;
    logic        start   = 1'b0;
    logic [11:0] count;
    logic        done;
    logic        timeout;

    klokvier_model model (
        .inp_freq_hz     (inp_freq_hz),
        .inp_amplitude_v (inp_amplitude_v),
        .trim            (trim),
        .test            (test),
        .restart         (restart),
        .clk_out         (clk_out)
    );

    test_logic logic_under_test (
        .clk_out (clk_out),
        .ref_clk (ref_clk),
        .rst_n   (rst_n),
        .start   (start),
        .count   (count),
        .done    (done),
        .timeout (timeout)
    );

    always begin
        ref_clk = 1'b0;
        #5.0;
        ref_clk = 1'b1;
        #5.0;
    end

    `include "tester.svh"

    // -------------------------------------------------------------------------
    // Locked runs
    // -------------------------------------------------------------------------

    real edge_ns [WINDOW_CYCLES + 1];
    int  recorded;

    // Restarts the model at freq_hz and records its rising edges, from the
    // restart, until settle_cycles + 32 cycles or until stop_ns when given
    task automatic run_model(input real freq_hz, input int settle_cycles, input real stop_ns);
        real origin_ns;
        real time_ns;

        restart = 1'b1;
        #(RESTART_NS);
        inp_freq_hz = freq_hz;
        restart     = 1'b0;
        origin_ns   = $realtime;
        recorded    = 0;

        while (recorded < RUN_EDGE_LIMIT) begin
            if (stop_ns <= 0.0 && recorded >= settle_cycles + WINDOW_CYCLES + 1) break;
            @(posedge clk_out);
            time_ns = $realtime - origin_ns;
            if (stop_ns > 0.0 && time_ns > stop_ns) break;
            edge_ns[recorded % (WINDOW_CYCLES + 1)] = time_ns;
            recorded++;
        end
        if (recorded >= RUN_EDGE_LIMIT) $fatal(1, "model_bench: run longer than %0d cycles", RUN_EDGE_LIMIT);
    endtask

    // Division by four over the last 32 recorded cycles: mean frequency at
    // f_in/4 and the phase of each rising edge against the input grid
    function automatic bit judge_lock(real freq_hz);
        real first_ns;
        real last_ns;
        real phase;
        real previous;
        real lowest;
        real highest;
        real mean_hz;

        if (recorded < WINDOW_CYCLES + 1) return 1'b0;

        first_ns = edge_ns[(recorded - WINDOW_CYCLES - 1) % (WINDOW_CYCLES + 1)];
        last_ns  = edge_ns[(recorded - 1) % (WINDOW_CYCLES + 1)];
        mean_hz  = WINDOW_CYCLES / ((last_ns - first_ns) * 1.0e-9);
        if (abs_real(mean_hz / (freq_hz / 4.0) - 1.0) > TOLERANCE) return 1'b0;

        previous = 0.0;
        lowest   = 0.0;
        highest  = 0.0;
        for (int index = 0; index <= WINDOW_CYCLES; index++) begin
            phase = freq_hz * edge_ns[(recorded - WINDOW_CYCLES - 1 + index) % (WINDOW_CYCLES + 1)] * 1.0e-9;
            phase = 360.0 * (phase - $floor(phase));
            if (index > 0) phase = phase + 360.0 * $floor((previous - phase) / 360.0 + 0.5);
            if (index == 0 || phase < lowest)  lowest  = phase;
            if (index == 0 || phase > highest) highest = phase;
            previous = phase;
        end
        return highest - lowest < PHASE_LIMIT_DEG;
    endfunction

    function automatic real abs_real(real value);
        return value < 0.0 ? -value : value;
    endfunction

    task automatic locked_at(input real freq_hz, output bit locked);
        run_model(freq_hz, LOCK_SETTLE_CYCLES, 0.0);
        locked = judge_lock(freq_hz);
    endtask

    // -------------------------------------------------------------------------
    // Band edge on one side of 4 f0
    // -------------------------------------------------------------------------

    task automatic find_edge(input real centre_hz, input real direction, output real edge_hz);
        real inside_hz;
        real outside_hz;
        real middle_hz;
        bit  found;
        bit  locked;

        inside_hz = centre_hz;
        found     = 1'b0;
        for (int step = 0; step < COARSE_LIMIT && !found; step++) begin
            outside_hz = inside_hz * (1.0 + direction * COARSE_STEP);
            locked_at(outside_hz, locked);
            if (locked) inside_hz = outside_hz;
            else        found     = 1'b1;
        end
        if (!found) $fatal(1, "model_bench: no band edge within %0d steps", COARSE_LIMIT);

        for (int step = 0; step < FINE_LIMIT; step++) begin
            if (abs_real(outside_hz - inside_hz) <= FINE_STEP * inside_hz) break;
            middle_hz = 0.5 * (inside_hz + outside_hz);
            locked_at(middle_hz, locked);
            if (locked) inside_hz  = middle_hz;
            else        outside_hz = middle_hz;
        end
        if (abs_real(outside_hz - inside_hz) > FINE_STEP * inside_hz)
            $fatal(1, "model_bench: bisection did not close within %0d steps", FINE_LIMIT);
        edge_hz = 0.5 * (inside_hz + outside_hz);
    endtask

    // -------------------------------------------------------------------------
    // Modes
    // -------------------------------------------------------------------------

    task automatic search_mode();
        int code;
        bit valid;

        test            = 1'b1;
        inp_amplitude_v = 0.0;
        reset_logic();
        trim_search(code, valid);
        if (!valid) $fatal(1, "model_bench: a measurement of the search timed out");
        $display("model_code = %0d", code);
    endtask

    task automatic width_mode(input logic [5:0] code, input real amplitude_v);
        real centre_hz;
        real halfwidth_hz;
        real low_hz;
        real high_hz;
        real width_pct;
        bit  locked;

        trim            = code;
        test            = 1'b0;
        inp_amplitude_v = amplitude_v;
        centre_hz       = 4.0 * model.f0_hz[code];
        halfwidth_hz    = 4.0 * model.ek_hz_per_v * amplitude_v;

        locked_at(centre_hz, locked);
        if (!locked) $fatal(1, "model_bench: no lock at 4 f0 of code %0d", code);
        find_edge(centre_hz, -1.0, low_hz);
        find_edge(centre_hz, +1.0, high_hz);
        width_pct = 100.0 * (high_hz - low_hz) / centre_hz;

        $display("model_edge_low_hz = %.1f", low_hz);
        $display("model_edge_high_hz = %.1f", high_hz);
        $display("model_width_pct = %.5f", width_pct);
        $display("model_halfwidth_pct = %.5f", 0.5 * width_pct);
        $display("analytic_edge_low_hz = %.1f", centre_hz - halfwidth_hz);
        $display("analytic_edge_high_hz = %.1f", centre_hz + halfwidth_hz);
        $display("edge_low_error_pct = %.5f", 100.0 * (low_hz / (centre_hz - halfwidth_hz) - 1.0));
        $display("edge_high_error_pct = %.5f", 100.0 * (high_hz / (centre_hz + halfwidth_hz) - 1.0));
    endtask

    task automatic run_mode(input logic [5:0] code, input real freq_hz, input real amplitude_v,
                            input real stop_ns, input int runs);
        bit locked;

        trim            = code;
        test            = 1'b0;
        inp_amplitude_v = amplitude_v;
        locked          = 1'b0;
        if (!(stop_ns > 0.0)) $fatal(1, "model_bench: +stop_ns must be positive");
        for (int run = 0; run < runs; run++) begin
            run_model(freq_hz, 0, stop_ns);
            locked = judge_lock(freq_hz);
        end
        $display("model_runs = %0d", runs);
        $display("model_run_cycles = %0d", recorded);
        $display("model_run_locked = %0d", locked);
    endtask

    // -------------------------------------------------------------------------
    // Plusargs
    // -------------------------------------------------------------------------

    function automatic logic [5:0] code_arg();
        int code;
        if (!$value$plusargs("code=%d", code)) $fatal(1, "model_bench: +code=N is needed");
        if (code < 0 || code > 63) $fatal(1, "model_bench: code %0d is outside 0 to 63", code);
        return 6'(code);
    endfunction

    function automatic real real_arg(string name);
        real value;
        if (!$value$plusargs({name, "=%g"}, value)) $fatal(1, "model_bench: +%s= is needed", name);
        return value;
    endfunction

    initial begin
        string mode;
        int    runs;

        wait (model.parameters_read);
        if (!$value$plusargs("mode=%s", mode)) $fatal(1, "model_bench: +mode= is needed");

        case (mode)
            "search": search_mode();
            "width":  width_mode(code_arg(), real_arg("amplitude"));
            "run": begin
                if (!$value$plusargs("repeat=%d", runs)) runs = 1;
                if (runs < 1) $fatal(1, "model_bench: +repeat=%0d is below 1", runs);
                run_mode(code_arg(), real_arg("freq"), real_arg("amplitude"), real_arg("stop_ns"), runs);
            end
            default: $fatal(1, "model_bench: unknown mode '%s'", mode);
        endcase
        $finish;
    end

endmodule
