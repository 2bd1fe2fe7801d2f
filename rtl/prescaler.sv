// =============================================================================
// prescaler.sv   Two-flop Johnson divide-by-4 on clk_out
// =============================================================================

module prescaler (
    input  logic clk_out,
    input  logic rst_n,
    output logic clk_div
);

    // Johnson sequence 00, 01, 11, 10: each flop toggles every second edge.
    // Reset flops are too slow for this loop at 1 GHz on the slow corner, so
    // the reset is synchronous and shares the inverting step's gate. Every
    // state of a two-flop Johnson counter lies on its cycle, so the release
    // only fixes the phase. The divided clock is taken from the flop that
    // launches the step without a gate, so that its load and the gate never
    // slow the same step.
    logic johnson_0;
    logic johnson_1;

    always_ff @(posedge clk_out) begin
        johnson_0 <= ~johnson_1 & rst_n;
        johnson_1 <= johnson_0;
    end

    assign clk_div = johnson_0;

endmodule
