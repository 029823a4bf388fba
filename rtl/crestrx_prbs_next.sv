// crestrx_prbs_next: the next 64-bit word of a PRBS recurrence, WORDS words ahead. For
// x^TB + x^TA + 1 each bit is b(n) = b(n-TA) xor b(n-TB): PRBS7 is TA = 6, TB = 7 (x^7 + x^6 + 1)
// and PRBS31 is TA = 28, TB = 31 (x^31 + x^28 + 1). Bit 0 is the earliest; prev holds the 64 bits
// before (prev[63] the latest). nxt is the word that follows prev (WORDS = 1) or the one after
// that (WORDS = 2): the generator's step, the checker's flywheel step and its flywheel load.
// The recurrence is linear, so each bit of nxt is the xor of a fixed set of bits of prev. The
// set is worked out here at elaboration (mask_of), and each bit is one xor of those bits of prev,
// which synthesis builds as a balanced tree: no chain of xors runs along the word.
module crestrx_prbs_next #(
    parameter int TA    = 6,
    parameter int TB    = 7,
    parameter int WORDS = 1
) (
    input  logic [63:0] prev,
    output logic [63:0] nxt
);
    // bit k of the sequence (k = 0..63 are prev's bits, 64 + j is bit j of the next word) as
    // the set of prev's bits whose xor it is
    function automatic logic [63:0] mask_of(int k);
        logic [63:0] m [64 * (WORDS + 1)];
        for (int i = 0; i < 64; i++) m[i] = 64'd1 << i;
        for (int i = 64; i < 64 * (WORDS + 1); i++) m[i] = m[i - TA] ^ m[i - TB];
        return m[k];
    endfunction

    for (genvar j = 0; j < 64; j++) begin : g_bit
        localparam logic [63:0] M = mask_of(64 * WORDS + j);
        assign nxt[j] = ^(prev & M);
    end
endmodule
