// crestrx_prbs_next: 64 bits of a PRBS recurrence at once. For x^TB + x^TA + 1 each bit is
// b(n) = b(n-TA) xor b(n-TB): PRBS7 is TA = 6, TB = 7 (x^7 + x^6 + 1) and PRBS31 is TA = 28,
// TB = 31 (x^31 + x^28 + 1). Bit 0 is the earliest; prev holds the 64 bits before (prev[63]
// the latest). nxt is the next 64 bits of the sequence: the generator's and the checker's
// flywheel reference's step.
module crestrx_prbs_next #(
    parameter int TA = 6,
    parameter int TB = 7
) (
    input  logic [63:0] prev,
    output logic [63:0] nxt
);
    // The recurrence is run TA bits at a time over the 128-bit history h = {nxt, prev}
    // (bit 64 + j is bit j of the new word): each block of TA new bits needs only bits at
    // least TA back, all known by then.
    logic [127:0] h;
    always_comb begin
        h = {64'd0, prev};
        for (int k = 0; k < 64; k += TA) begin
            h = h | (((h << TA) ^ (h << TB)) & ((128'd1 << (64 + k + TA)) - (128'd1 << (64 + k))));
        end
    end
    assign nxt = h[127:64];
endmodule
