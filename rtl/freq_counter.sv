// =============================================================================
// freq_counter.sv   Gated count of the divided clock against ref_clk
// =============================================================================

module freq_counter #(
    parameter int GATE_CYCLES    = 256,
    parameter int TIMEOUT_CYCLES = 512,
    parameter int ARM_CYCLES     = 8
) (
    input  logic        ref_clk,
    input  logic        ref_rst_n,
    input  logic        clk_div,
    input  logic        div_rst_n,
    input  logic        start,
    output logic [11:0] count,
    output logic        done,
    output logic        timeout
);

    // -------------------------------------------------------------------------
    // Reference domain
    // -------------------------------------------------------------------------

    typedef enum logic [1:0] {IDLE, ARM, GATE, WAIT} state_t;

    state_t      state;
    logic [9:0]  cycles;
    logic        start_last;
    logic        clear;
    logic        gate;
    logic [1:0]  ack_sync;

    logic        div_ack;
    logic [11:0] div_count;

    localparam logic [9:0] ARM_LAST     = 10'(ARM_CYCLES - 1);
    localparam logic [9:0] GATE_LAST    = 10'(GATE_CYCLES - 1);
    localparam logic [9:0] TIMEOUT_LAST = 10'(TIMEOUT_CYCLES - 1);

    wire launch   = start && !start_last;
    wire returned = ack_sync[1];

    // Every start clears the counter domain for one cycle, and the counter
    // is out of reset and has seen the gate low before the gate opens, down
    // to clk_div at 100 MHz (clk_out at 400 MHz).
    always_ff @(posedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n) begin
            state      <= IDLE;
            cycles     <= '0;
            start_last <= 1'b0;
            clear      <= 1'b0;
            gate       <= 1'b0;
            ack_sync   <= 2'b00;
            count      <= '0;
            done       <= 1'b0;
            timeout    <= 1'b0;
        end else begin
            start_last <= start;
            clear      <= launch;
            ack_sync   <= {ack_sync[0], div_ack};

            if (launch) begin
                state    <= ARM;
                cycles   <= '0;
                ack_sync <= 2'b00;
                gate     <= 1'b0;
                done     <= 1'b0;
                timeout  <= 1'b0;
            end else begin
                case (state)
                    ARM:
                        if (cycles == ARM_LAST) begin
                            state  <= GATE;
                            cycles <= '0;
                            gate   <= 1'b1;
                        end else
                            cycles <= cycles + 1'b1;

                    GATE:
                        if (cycles == GATE_LAST) begin
                            state  <= WAIT;
                            cycles <= '0;
                            gate   <= 1'b0;
                        end else
                            cycles <= cycles + 1'b1;

                    // The count is still while the returned flag crosses
                    // back, so it is taken as held data
                    WAIT:
                        if (returned) begin
                            state <= IDLE;
                            count <= div_count;
                            done  <= 1'b1;
                        end else if (cycles == TIMEOUT_LAST) begin
                            state   <= IDLE;
                            count   <= '0;
                            done    <= 1'b1;
                            timeout <= 1'b1;
                        end else
                            cycles <= cycles + 1'b1;

                    default: ;
                endcase
            end
        end

    // -------------------------------------------------------------------------
    // Counter domain
    // -------------------------------------------------------------------------

    logic [1:0] gate_sync;
    logic       gate_last;
    logic       counting;
    logic       count_rst_n;

    wire opening = gate_sync[1] && !gate_last;
    wire closing = !gate_sync[1] && gate_last;

    reset_sync u_count_reset (.clk(clk_div), .rst_n(div_rst_n && !clear), .rst_sync_n(count_rst_n));

    // The gate leaves reset as if high, so a gate that is already open when
    // the clock comes back is never counted, and its close returns nothing.
    always_ff @(posedge clk_div or negedge count_rst_n)
        if (!count_rst_n) begin
            gate_sync <= 2'b11;
            gate_last <= 1'b1;
            counting  <= 1'b0;
            div_ack   <= 1'b0;
            div_count <= '0;
        end else begin
            gate_sync <= {gate_sync[0], gate};
            gate_last <= gate_sync[1];

            if (opening) begin
                counting  <= 1'b1;
                div_count <= 12'd1;
            end else if (counting && gate_sync[1] && div_count != '1)
                div_count <= div_count + 1'b1;

            if (closing && counting) begin
                counting <= 1'b0;
                div_ack  <= 1'b1;
            end
        end

endmodule
