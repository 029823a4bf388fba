// crestrx_prbs_chk: PRBS7 or PRBS31 checker on the 64-bit word, self-synchronising, pipelined.
// Hunt: each word is predicted from its own earlier bits and the word before (b(n) = b(n-TA)
// xor b(n-TB)); LOCK_WORDS words in a row predicted without a miss lock it (a word that misses
// in every bit is the inverted sequence: it locks too, with inv set). A word of all zeros or all
// ones (a stuck line: it fits the recurrence) never counts; neither PRBS has a run of 64. Locked,
// a flywheel reference loaded from the last hunted word runs on by itself, so one flipped bit
// counts one error, not the recurrence's three; errors counts the mismatched bits (saturating
// at 16'hffff). A word with UNLOCK_BITS or more mismatches drops the lock, is not counted, and
// the checker hunts again. A change of sel31 drops the lock and hunts on the new sequence.
// clear zeroes errors at once.
//
// Pipeline (one stage a clock; the word period is 6.4 ns, and the unpipelined checker's mismatch
// count and saturating add took about 7.3 ns at the slow corner):
//   S1  the word on `in`: its hunt flags against its own recurrence; its mismatch vector against
//       the flywheel (or, on the word right after the lock, against the locking word's successor)
//   S2  lock / inv / the hunt counter from S1's flags; the flywheel steps or is loaded; the
//       mismatches counted in four quarters of 16 bits
//   S3  the four quarters summed: the word's mismatch count
//   S4  the count added to errors (saturating), or the lock dropped at UNLOCK_BITS or more
// Latency: a word on `in` in clock cycle k reaches errors at the clock edge that ends cycle
// k + 3 (the unpipelined checker: the edge that ends cycle k), i.e. 3 word cycles more; lock
// rises at the edge that ends cycle k + 1 after the locking word (1 more than before), and a word
// that drops the lock drops it at the edge that ends cycle k + 3 (3 more). So that no word is
// counted twice or against a dead reference:
//   - the words still in S1 to S3 when the lock drops are not counted, and the hunt starts again
//     on the words after them (the first hunted word is the third after the dropping one; the
//     unpipelined checker hunted from the first);
//   - clear zeroes errors at once and the words still in S1 to S3 are not counted: the words on
//     `in` up to clear's own cycle are not counted (as before: clear's word was not counted), the
//     words after it are;
//   - the word right after the locking word is counted, as in the unpipelined checker.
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
    localparam int GW = $clog2(LOCK_WORDS + 1);

    // ---- S1: hunt flags and the mismatch vector of the word on `in` ----
    // each bit predicted from the received bits TA and TB before it ({in, prev_q} holds b(n - T)
    // of bit j at 64 + j - T)
    logic [63:0]  prev_q;           // the word before
    logic [127:0] hist;
    logic [63:0]  p7, p31, miss_hunt;
    assign hist      = {in, prev_q};
    assign p7        = hist[64 - 6 +: 64] ^ hist[64 - 7 +: 64];
    assign p31       = hist[64 - 28 +: 64] ^ hist[64 - 31 +: 64];
    assign miss_hunt = in ^ (sel31 ? p31 : p7);

    // the flywheel: exp_q is the true (not inverted) sequence's word expected on `in`
    logic [63:0] exp_q, e7, e31;
    crestrx_prbs_next #(.TA(6),  .TB(7))  u_e7  (.prev(exp_q), .nxt(e7));
    crestrx_prbs_next #(.TA(28), .TB(31)) u_e31 (.prev(exp_q), .nxt(e31));

    // the word right after the locking word (prev_q, its flags in S2 now): its successor, and
    // the one after that to load the flywheel with
    logic        f_none_q, f_all_q, f_stuck_q;     // S2: the flags of prev_q's word
    logic [63:0] base, f7, f31, g7, g31;
    assign base = prev_q ^ {64{f_all_q}};          // the locking word, the true sequence
    crestrx_prbs_next #(.TA(6),  .TB(7),  .WORDS(1)) u_f7  (.prev(base), .nxt(f7));
    crestrx_prbs_next #(.TA(28), .TB(31), .WORDS(1)) u_f31 (.prev(base), .nxt(f31));
    crestrx_prbs_next #(.TA(6),  .TB(7),  .WORDS(2)) u_g7  (.prev(base), .nxt(g7));
    crestrx_prbs_next #(.TA(28), .TB(31), .WORDS(2)) u_g31 (.prev(base), .nxt(g31));

    logic [63:0] miss_lock, miss_first;
    assign miss_lock  = in ^ exp_q ^ {64{inv}};
    assign miss_first = in ^ (sel31 ? f31 : f7) ^ {64{f_all_q}};

    // ---- S2: the hunt's decision on prev_q's word ----
    logic [GW-1:0] good;
    logic          good_inv, sel_q;
    logic          hunting, fit, restart_run, dec_lock;
    assign hunting     = !lock || (sel_q != sel31);
    assign fit         = (f_none_q || f_all_q) && !f_stuck_q;
    assign restart_run = (good != '0) && (good_inv != f_all_q);
    assign dec_lock    = hunting && fit && !restart_run && (good == GW'(LOCK_WORDS - 1))
                      && (sel_q == sel31);

    // ---- the count: S1 vector, S2 quarters, S3 word count, S4 errors ----
    logic [63:0] miss_q;   logic v1;
    logic [4:0]  quart [4]; logic [4:0] quart_q [4]; logic v2;
    logic [6:0]  nmiss, nmiss_q; logic v3;
    logic        drop, kill;
    logic [7:0]  sum_lo;            // errors[6:0] + the count, and its carry
    logic [9:0]  sum_hi;            // errors[15:7] + that carry, and the overflow
    logic [15:0] sum_sat;           // errors + the count, saturated at 16'hffff

    // number of ones in 16 bits, as a balanced tree of small adders
    function automatic logic [4:0] ones16(logic [15:0] x);
        logic [1:0] a [8];
        logic [2:0] b [4];
        logic [3:0] c [2];
        for (int k = 0; k < 8; k++) a[k] = {1'b0, x[2 * k]} + {1'b0, x[2 * k + 1]};
        for (int k = 0; k < 4; k++) b[k] = {1'b0, a[2 * k]} + {1'b0, a[2 * k + 1]};
        for (int k = 0; k < 2; k++) c[k] = {1'b0, b[2 * k]} + {1'b0, b[2 * k + 1]};
        return {1'b0, c[0]} + {1'b0, c[1]};
    endfunction

    always_comb begin
        for (int q = 0; q < 4; q++) quart[q] = ones16(miss_q[16 * q +: 16]);
    end
    assign nmiss = 7'({1'b0, quart_q[0]} + {1'b0, quart_q[1]})
                 + 7'({1'b0, quart_q[2]} + {1'b0, quart_q[3]});
    assign drop  = v3 && (nmiss_q >= 7'(UNLOCK_BITS));
    assign kill  = drop || clear;
    // errors + nmiss_q (below 128) as a 7-bit add and a 9-bit increment: the overflow is the
    // low add's carry into an all-ones upper part, which takes no carry chain along the word
    assign sum_lo  = {1'b0, errors[6:0]} + {1'b0, nmiss_q};
    assign sum_hi  = {1'b0, errors[15:7]} + 10'(sum_lo[7]);
    assign sum_sat = {sum_hi[8:0], sum_lo[6:0]} | {16{sum_hi[9]}};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            prev_q    <= '0;
            f_none_q  <= 1'b0;
            f_all_q   <= 1'b0;
            f_stuck_q <= 1'b0;
            miss_q    <= '0;
            v1        <= 1'b0;
            for (int q = 0; q < 4; q++) quart_q[q] <= '0;
            v2        <= 1'b0;
            nmiss_q   <= '0;
            v3        <= 1'b0;
            exp_q     <= '0;
            good      <= '0;
            good_inv  <= 1'b0;
            sel_q     <= 1'b0;
            lock      <= 1'b0;
            inv       <= 1'b0;
            errors    <= '0;
        end else begin
            // S1
            prev_q    <= in;
            f_none_q  <= (miss_hunt == '0);
            f_all_q   <= (miss_hunt == '1);
            f_stuck_q <= (in == '0) || (in == '1);
            miss_q    <= hunting ? miss_first : miss_lock;
            v1        <= !kill && (!hunting || dec_lock);
            // S2: the hunt, the flywheel, the quarters
            sel_q <= sel31;
            if (hunting) begin
                lock <= 1'b0;
                if (fit) begin
                    if (restart_run) begin
                        good <= GW'(1);
                    end else if (good == GW'(LOCK_WORDS - 1)) begin
                        lock  <= (sel_q == sel31);
                        good  <= '0;
                        inv   <= f_all_q;
                        exp_q <= sel31 ? g31 : g7;
                    end else begin
                        good <= good + 1'b1;
                    end
                    good_inv <= f_all_q;
                end else begin
                    good <= '0;
                end
            end else begin
                exp_q <= sel31 ? e31 : e7;
            end
            for (int q = 0; q < 4; q++) quart_q[q] <= quart[q];
            v2 <= v1 && !kill;
            // S3
            nmiss_q <= nmiss;
            v3      <= v2 && !kill;
            // S4
            if (clear) begin
                errors <= '0;
            end else if (v3 && !drop) begin
                errors <= sum_sat;
            end
            if (drop) begin
                lock <= 1'b0;
                good <= '0;
            end
        end
    end
endmodule
