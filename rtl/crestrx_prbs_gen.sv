// crestrx_prbs_gen: PRBS7 or PRBS31 generator, 64 bits a word clock (bit 0 the earliest).
// It feeds the checker in loopback (the logic's self-test; the lane has no transmitter of its
// own). inject flips bit 0 of one output word and leaves the sequence's state alone, so a
// locked checker counts exactly one error for it.
module crestrx_prbs_gen (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        en,        // runs only while the checker takes it (loopback)
    input  logic        sel31,     // 0 PRBS7, 1 PRBS31
    input  logic        inject,    // one-cycle pulse
    output logic [63:0] out
);
    logic [63:0] st, n7, n31;

    crestrx_prbs_next #(.TA(6),  .TB(7))  u_p7  (.prev(st), .nxt(n7));
    crestrx_prbs_next #(.TA(28), .TB(31)) u_p31 (.prev(st), .nxt(n31));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            st  <= '1;
            out <= '0;
        end else if (en) begin
            st  <= sel31 ? n31 : n7;
            out <= st ^ {63'd0, inject};
        end
    end
endmodule
