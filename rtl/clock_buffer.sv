// =============================================================================
// clock_buffer.sv   Root of the divided clock
// =============================================================================

// The divided clock is defined on this buffer's output, never on the
// prescaler's flop, so that the clock tree can be built from it. The flow
// defines SKY130HD to get a kit clock buffer, because a plain assign leaves no
// cell to hold the clock. Every other tool sees the assign.
module clock_buffer (
    input  logic clk_in,
    output logic clk_buffered
);

`ifdef SKY130HD
    sky130_fd_sc_hd__clkbuf_2 root (.A(clk_in), .X(clk_buffered));
`else
    assign clk_buffered = clk_in;
`endif

endmodule
