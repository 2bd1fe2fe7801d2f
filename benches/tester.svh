// =============================================================================
// tester.svh   Tester's six-step trim search through the counter
// =============================================================================

// Included inside a bench module, which declares ref_clk, rst_n, start, trim,
// test, count, done and timeout with the test logic's meaning.

localparam int TARGET_COUNT   = 512;      // 800 MHz over the 256-cycle gate
localparam int MEASURE_CYCLES = 1000;     // ref_clk cycles, longer than arm, gate and timeout
localparam int SETTLE_CYCLES  = 8;        // ref_clk cycles after reset before the first start

// -----------------------------------------------------------------------------
// Reset
// -----------------------------------------------------------------------------

task automatic reset_logic();
    start = 1'b0;
    rst_n = 1'b0;
    repeat (SETTLE_CYCLES) @(negedge ref_clk);
    rst_n = 1'b1;
    repeat (SETTLE_CYCLES) @(negedge ref_clk);
endtask

// -----------------------------------------------------------------------------
// One measurement
// -----------------------------------------------------------------------------

// Start rises on a falling edge of ref_clk, so the logic sees it on the next
// rising edge, and every output is sampled on falling edges.
task automatic measure(input logic [5:0] code, output int result, output bit valid);
    int cycles;

    trim = code;
    @(negedge ref_clk) start = 1'b1;
    @(negedge ref_clk);

    cycles = 0;
    while (!done && cycles < MEASURE_CYCLES) begin
        @(negedge ref_clk);
        cycles++;
    end

    result = int'(count);
    valid  = done && !timeout;
    start  = 1'b0;
endtask

// -----------------------------------------------------------------------------
// Six-step search
// -----------------------------------------------------------------------------

// Each bit is set from the MSB down and cleared when the count is above
// 512. The bracket's ends are then adjacent codes, and only code 0 can be
// left unmeasured, when every step was above. It is measured once more, and
// the nearer of the two ends by count is kept.
int search_steps;

task automatic trim_search(output int code, output bit valid);
    int counts [64];
    int trial;
    int lower;
    int upper;

    foreach (counts[index]) counts[index] = -1;
    test  = 1'b1;
    code         = 0;
    search_steps = 0;
    valid        = 1'b1;

    // Binary steps
    for (int position = 5; position >= 0; position--) begin
        trial = code | (1 << position);
        search_step(trial, counts, valid);
        if (!valid) return;
        if (counts[trial] <= TARGET_COUNT) code = trial;
    end

    // Bracket ends
    lower = code;
    upper = code < 63 ? code + 1 : code;
    if (counts[lower] < 0) search_step(lower, counts, valid);
    if (valid && counts[upper] < 0) search_step(upper, counts, valid);
    if (!valid) return;

    // Nearer end by count
    if (abs_count(counts[upper] - TARGET_COUNT) < abs_count(counts[lower] - TARGET_COUNT))
        code = upper;
endtask

task automatic search_step(input int code, inout int counts [64], output bit valid);
    int result;

    measure(6'(code), result, valid);
    search_steps++;
    $display("search_step_%0d_code = %0d", search_steps, code);
    $display("search_step_%0d_count = %0d", search_steps, result);
    if (valid) counts[code] = result;
endtask

function automatic int abs_count(int value);
    return value < 0 ? -value : value;
endfunction
