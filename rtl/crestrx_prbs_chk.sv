// crestrx_prbs_chk: PRBS7 or PRBS31 checker on the 64-bit word, self-synchronising.
// Hunt: each word is predicted from its own earlier bits and the word before (b(n) = b(n-TA)
// xor b(n-TB)); LOCK_WORDS words in a row predicted without a miss lock it (a word that misses
// in every bit is the inverted sequence: it locks too, with inv set). A word of all zeros or
// all ones (a stuck line: it fits the recurrence) never counts; neither PRBS has a run of 64. Locked, a flywheel
// reference loaded from the received word runs on by itself, so one flipped bit counts one
// error, not the recurrence's three; errors counts the mismatched bits (saturating). A word
// with UNLOCK_BITS or more mismatches drops the lock and the checker hunts again.
module crestrx_prbs_chk #(
    parameter int LOCK_WORDS  = 4,
    parameter int UNLOCK_BITS = 16
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        sel31,
    input  logic        clear,       // clears errors
    input  logic [63:0] in,
    output logic        lock,
    output logic        inv,
    output logic [15:0] errors
);
    logic [63:0] prev, ref_q;
    logic [63:0] n7, n31, p7, p31;
    logic [127:0] hist;
    logic [2:0]  good;
    logic        good_inv;
    logic        sel_q;

    // hunt: each bit predicted from the received bits TA and TB before it ({in, prev} holds
    // b(n - T) of bit j at 64 + j - T)
    assign hist = {in, prev};
    assign p7   = hist[64 - 6 +: 64] ^ hist[64 - 7 +: 64];
    assign p31  = hist[64 - 28 +: 64] ^ hist[64 - 31 +: 64];
    // locked: the flywheel reference's next word
    crestrx_prbs_next #(.TA(6),  .TB(7))  u_f7  (.prev(ref_q), .nxt(n7));
    crestrx_prbs_next #(.TA(28), .TB(31)) u_f31 (.prev(ref_q), .nxt(n31));

    logic [63:0] miss_hunt, expect_w, miss_lock;
    logic [6:0]  nmiss;
    assign miss_hunt = in ^ (sel31 ? p31 : p7);
    assign expect_w  = (sel31 ? n31 : n7) ^ {64{inv}};
    assign miss_lock = in ^ expect_w;

    assign nmiss = 7'($countones(miss_lock));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            prev     <= '0;
            ref_q    <= '0;
            good     <= '0;
            good_inv <= 1'b0;
            lock     <= 1'b0;
            inv      <= 1'b0;
            errors   <= '0;
            sel_q    <= 1'b0;
        end else begin
            prev  <= in;
            sel_q <= sel31;
            if (clear) errors <= '0;
            if (!lock || sel_q != sel31) begin
                // hunt
                lock <= 1'b0;
                // a stuck word (all 0 or all 1) fits every recurrence: it never counts
                if ((miss_hunt == '0 || miss_hunt == '1) && in != '0 && in != '1) begin
                    if (good != 3'd0 && good_inv != (miss_hunt == '1)) begin
                        good <= 3'd1;
                    end else if (good == 3'(LOCK_WORDS - 1)) begin
                        lock  <= (sel_q == sel31);
                        good  <= '0;
                        inv   <= (miss_hunt == '1);
                        ref_q <= in ^ {64{miss_hunt == '1}};
                    end else begin
                        good <= good + 1'b1;
                    end
                    good_inv <= (miss_hunt == '1);
                end else begin
                    good <= '0;
                end
            end else begin
                ref_q <= sel31 ? n31 : n7;
                if (nmiss >= 7'(UNLOCK_BITS)) begin
                    lock <= 1'b0;
                    good <= '0;
                end else if (!clear) begin
                    errors <= (errors > 16'hffff - 16'(nmiss)) ? 16'hffff : errors + 16'(nmiss);
                end
            end
        end
    end
endmodule
