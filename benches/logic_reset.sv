// =============================================================================
// logic_reset.sv   Unknown outputs of the test logic around reset
// =============================================================================

`timescale 1ns / 1ps

module logic_reset;

    localparam int  OUTPUTS        = 14;
    localparam real CLK_OUT_HALF   = 0.625;   // 800 MHz
    localparam real REF_HALF       = 5.0;     // 100 MHz
    localparam int  RESET_CYCLES   = 10;      // ref_clk cycles in reset with the clocks running
    localparam int  IDLE_CYCLES    = 200;     // ref_clk cycles after the release, start low
    localparam int  MEASURE_LIMIT  = 1000;    // ref_clk cycles for the measurement that follows

    logic        clk_out;
    logic        ref_clk;
    logic        rst_n;
    logic        start;
    logic [11:0] count;
    logic        done;
    logic        timeout;
    logic        clocks_running;

    test_logic logic_under_test (
        .clk_out (clk_out),
        .ref_clk (ref_clk),
        .rst_n   (rst_n),
        .start   (start),
        .count   (count),
        .done    (done),
        .timeout (timeout)
    );

    // -------------------------------------------------------------------------
    // Clocks, unknown until started
    // -------------------------------------------------------------------------

    initial begin
        clocks_running = 1'b0;
        clk_out        = 1'bx;
        ref_clk        = 1'bx;
        wait (clocks_running);
        clk_out = 1'b0;
        forever #(CLK_OUT_HALF) clk_out = ~clk_out;
    end

    initial begin
        wait (clocks_running);
        ref_clk = 1'b0;
        forever #(REF_HALF) ref_clk = ~ref_clk;
    end

    // -------------------------------------------------------------------------
    // Unknown output bits
    // -------------------------------------------------------------------------

    wire [OUTPUTS-1:0] outputs = {timeout, done, count};

    logic [OUTPUTS-1:0] unknown_seen;
    logic               reset_released;

    function automatic string output_name(int index);
        if (index < 12)  return $sformatf("count[%0d]", index);
        if (index == 12) return "done";
        return "timeout";
    endfunction

    task automatic record_unknown(input string phase);
        for (int index = 0; index < OUTPUTS; index++)
            if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) begin
                if (!unknown_seen[index] || reset_released)
                    $display("# unknown %s: %s at %0.3f ns", phase, output_name(index), $realtime);
                unknown_seen[index] = 1'b1;
            end
    endtask

    always @(outputs)
        if (reset_released) record_unknown("after release");

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------

    initial begin
        int unknown;
        int cycles;

        unknown_seen   = '0;
        reset_released = 1'b0;
        rst_n          = 1'bx;
        start          = 1'bx;
        #20;

        // Reset with every other input unknown
        rst_n = 1'b0;
        #20;
        record_unknown("in reset");

        // Clocks running, start low, then release
        start          = 1'b0;
        clocks_running = 1'b1;
        repeat (RESET_CYCLES) @(negedge ref_clk);
        record_unknown("in reset with clocks");
        rst_n          = 1'b1;
        reset_released = 1'b1;
        repeat (IDLE_CYCLES) @(negedge ref_clk);
        record_unknown("after release");

        // One measurement, so that the count path is driven too
        start = 1'b1;
        @(negedge ref_clk);
        cycles = 0;
        while (done !== 1'b1 && cycles < MEASURE_LIMIT) begin
            @(negedge ref_clk);
            cycles++;
        end
        start = 1'b0;
        if (done !== 1'b1) $display("# measurement after release did not end");
        repeat (4) @(negedge ref_clk);
        record_unknown("after the measurement");

        unknown = 0;
        for (int index = 0; index < OUTPUTS; index++) unknown += unknown_seen[index];
        $display("measurement_count = %0d", count);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
