// =============================================================================
// test_logic.sv   Prescaler and frequency counter for the trim search
// =============================================================================

module test_logic (
    input  logic        clk_out,
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        start,
    output logic [11:0] count,
    output logic        done,
    output logic        timeout
);

    logic out_rst_n;
    logic div_rst_n;
    logic ref_rst_n;
    logic clk_johnson;
    logic clk_div;

    // Resets, released in each clock's own domain
    reset_sync u_ref_reset (.clk(ref_clk), .rst_n(rst_n),     .rst_sync_n(ref_rst_n));
    reset_sync u_out_reset (.clk(clk_out), .rst_n(rst_n),     .rst_sync_n(out_rst_n));
    reset_sync u_div_reset (.clk(clk_div), .rst_n(rst_n),     .rst_sync_n(div_rst_n));

    // Divide by 4
    prescaler    u_prescaler  (.clk_out(clk_out), .rst_n(out_rst_n), .clk_div(clk_johnson));
    clock_buffer u_div_buffer (.clk_in(clk_johnson), .clk_buffered(clk_div));

    // Gated count
    freq_counter u_counter (
        .ref_clk   (ref_clk),
        .ref_rst_n (ref_rst_n),
        .clk_div   (clk_div),
        .div_rst_n (div_rst_n),
        .start     (start),
        .count     (count),
        .done      (done),
        .timeout   (timeout)
    );

endmodule
