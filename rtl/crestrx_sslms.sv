// crestrx_sslms: sign-sign LMS of tap 1, tap 2 and dlev on the error slicers' signs.
// Each word pair gives four error samples: E_e and E_o of the earlier and of the later 32-bit
// word (mon2 bits 2, 3 and 7, 8, lined up with word by crestrx_retime), each on the bit of the
// word its monitor carries (MON_BIT_E, MON_BIT_O). A sample counts only
// when the data bit it belongs to is 1 (the error slicers' threshold is +dlev). For that bit
// b(k) with the data decisions b(k-1), b(k-2) before it and the error sign e (1: the sample is
// above dlev):
//   dlev += e ? +1 : -1                  (dlev settles at the bit's mean level)
//   tap1 += (e == b(k-1)) ? +1 : -1      (a positive code cancels positive post-cursor ISI)
//   tap2 += (e == b(k-2)) ? +1 : -1
// Each code integrates its votes in an accumulator and steps by one when it reaches +-K_TAP
// (taps) or +-K_LEV (dlev).
// Ends (docs/logic.md, SS-LMS, gives each limit's reason). Time runs in windows of WIN word
// cycles from run's rise.
//   done      at the end of a window in which every code that is not held dithered: it
//             stepped both up and down and stayed within BAND codes (max - min <= BAND). A
//             code that walks, or stands still, is not converged.
//   fail_pin  a code sits at the end of its range with REV steps in a row asking beyond it
//             (pinned reports which, {dlev, tap2, tap1}).
//   fail_cor  the error sign does not follow the data: in a window, more than 1/8 of the
//             samples whose data bit is 0 (where the error slicer, at +dlev above a data 0,
//             must say 0) read 1; a monitor that alternates, is stuck at 1 or is noise does.
// A held code (override) follows its value and counts as converged. The sequencer's time-out
// (TMO_LMS) ends a walk that neither converges nor fails.
// Bit places: the monitors of the even positions carry bit MON_BIT_E of each 32-bit word of d,
// those of the odd positions bit MON_BIT_O (the lane's capture fixes them: the model's
// mon_bit_e and mon_bit_o, which the logic bench and the model's pipeline pass in; the
// sequencer's monitor check, crestrx_moncheck, fails training before SS-LMS when a monitor does
// not carry its bit). b(k-1) and b(k-2) are the bits before it in time: for bit 0 or 1 of the
// earlier word they are the previous pair's bits 63 and 62.
module crestrx_sslms #(
    parameter int K_TAP = 16,
    parameter int K_LEV = 16,
    parameter int REV   = 3,      // steps in a row beyond a rail: pinned
    parameter int WIN   = 512,    // convergence window, word cycles
    parameter int BAND  = 3,      // a converged code's excursion in a window, codes
    parameter int MON_BIT_E = 30,  // even bit of d[31:0] that mon of an even position carries
    parameter int MON_BIT_O = 31   // odd bit ... of an odd position
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              init,       // load the start codes (training start)
    input  logic              run,
    input  logic [63:0]       word,
    input  logic [9:0]        mon2,
    input  logic [2:0]        hold,       // {dlev, tap2, tap1} held by an override
    input  logic signed [5:0] hold_tap1,
    input  logic signed [5:0] hold_tap2,
    input  logic [5:0]        hold_dlev,
    output logic signed [5:0] tap1,
    output logic signed [5:0] tap2,
    output logic [5:0]        dlev,
    output logic              done,
    output logic              fail_pin,   // a code pinned at a rail
    output logic              fail_cor,   // the error sign does not follow the data
    output logic [2:0]        pinned      // {dlev, tap2, tap1} ended at a rail, pushing on
);
    localparam logic [5:0] DLEV_START = 6'd32;
    localparam int AW = $clog2((K_TAP > K_LEV ? K_TAP : K_LEV) + 8) + 1;

    // an even MON_BIT_E and an odd MON_BIT_O in 0..31, or elaboration stops here
    if (MON_BIT_E < 0 || MON_BIT_E > 30 || MON_BIT_E % 2 != 0
        || MON_BIT_O < 1 || MON_BIT_O > 31 || MON_BIT_O % 2 != 1) begin : g_bad_mon_bit
        crestrx_sslms_mon_bit_out_of_range bad ();
    end

    logic [1:0]  prev;         // bits 63:62 of the previous word pair
    logic [65:0] ext;          // {word, prev}: ext[k + 2] = word[k], ext[1:0] = prev
    logic [3:0]  bk, b1, b2, e;  // the four samples of this pair
    assign ext = {word, prev};

    // earlier word, even position (bit MON_BIT_E)
    assign bk[0] = ext[MON_BIT_E + 2];  assign b1[0] = ext[MON_BIT_E + 1];
    assign b2[0] = ext[MON_BIT_E];      assign e[0]  = mon2[2];
    // earlier word, odd position (bit MON_BIT_O)
    assign bk[1] = ext[MON_BIT_O + 2];  assign b1[1] = ext[MON_BIT_O + 1];
    assign b2[1] = ext[MON_BIT_O];      assign e[1]  = mon2[3];
    // later word, even position (bit 32 + MON_BIT_E)
    assign bk[2] = ext[MON_BIT_E + 34]; assign b1[2] = ext[MON_BIT_E + 33];
    assign b2[2] = ext[MON_BIT_E + 32]; assign e[2]  = mon2[7];
    // later word, odd position (bit 32 + MON_BIT_O)
    assign bk[3] = ext[MON_BIT_O + 34]; assign b1[3] = ext[MON_BIT_O + 33];
    assign b2[3] = ext[MON_BIT_O + 32]; assign e[3]  = mon2[8];

    // votes of this pair, each in -4..4
    logic signed [3:0] v_lev, v_t1, v_t2;
    logic [2:0]        z0, z01;   // this pair's samples with data bit 0; of them, e = 1
    always_comb begin
        v_lev = '0; v_t1 = '0; v_t2 = '0;
        for (int s = 0; s < 4; s++) begin
            if (bk[s]) begin
                v_lev = v_lev + (e[s] ? 4'sd1 : -4'sd1);
                v_t1  = v_t1 + ((e[s] == b1[s]) ? 4'sd1 : -4'sd1);
                v_t2  = v_t2 + ((e[s] == b2[s]) ? 4'sd1 : -4'sd1);
            end
        end
    end

    logic signed [AW-1:0] a_lev, a_t1, a_t2;
    logic signed [AW-1:0] n_lev, n_t1, n_t2;
    // the votes and the correlation counts are registered (one word cycle of latency) before
    // they are integrated, so that the vote logic and the accumulators each have a word period
    logic signed [3:0] v_lev_q, v_t1_q, v_t2_q;
    logic [2:0]        z0_q, z01_q;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            v_lev_q <= '0; v_t1_q <= '0; v_t2_q <= '0; z0_q <= '0; z01_q <= '0;
        end else begin
            v_lev_q <= v_lev; v_t1_q <= v_t1; v_t2_q <= v_t2; z0_q <= z0; z01_q <= z01;
        end
    end
    assign n_lev = a_lev + AW'(v_lev_q);
    assign n_t1  = a_t1 + AW'(v_t1_q);
    assign n_t2  = a_t2 + AW'(v_t2_q);

    logic [2:0] pn_lev, pn_t1, pn_t2;  // steps in a row asking beyond the end of the range
    logic       st_lev, st_t1, st_t2;  // the code steps now
    assign st_t1  = !hold[0] && (n_t1 >= AW'(K_TAP) || n_t1 <= -AW'(K_TAP));
    assign st_t2  = !hold[1] && (n_t2 >= AW'(K_TAP) || n_t2 <= -AW'(K_TAP));
    assign st_lev = !hold[2] && (n_lev >= AW'(K_LEV) || n_lev <= -AW'(K_LEV));
    assign pinned = {pn_lev >= 3'(REV), pn_t2 >= 3'(REV), pn_t1 >= 3'(REV)};

    // ---- convergence and correlation, per window of WIN word cycles ----
    localparam int WW = $clog2(WIN);
    localparam int NW = $clog2(4 * WIN + 1);
    logic [WW-1:0] wc;                          // word cycles into the window
    logic          w_end;
    logic [5:0]    mn_t1, mx_t1, mn_t2, mx_t2;  // the window's extremes (offset binary)
    logic [5:0]    mn_lev, mx_lev;
    logic [2:0]    up_seen, dn_seen;            // {dlev, tap2, tap1} stepped up / down
    logic [NW-1:0] n0, n01;                     // samples with data bit 0; of them, e = 1
    logic [2:0]    conv;
    logic [5:0]    o_t1, o_t2;                  // offset binary of the taps
    assign o_t1  = {~tap1[5], tap1[4:0]};
    assign o_t2  = {~tap2[5], tap2[4:0]};
    assign w_end = (wc == WW'(WIN - 1));
    always_comb begin
        z0 = '0; z01 = '0;
        for (int s = 0; s < 4; s++) begin
            if (!bk[s]) begin
                z0  = z0 + 3'd1;
                z01 = z01 + 3'(e[s]);
            end
        end
    end
    // a code converged in this window: held, or stepped both ways within BAND
    assign conv[0] = hold[0] || (up_seen[0] && dn_seen[0] && (mx_t1 - mn_t1) <= 6'(BAND));
    assign conv[1] = hold[1] || (up_seen[1] && dn_seen[1] && (mx_t2 - mn_t2) <= 6'(BAND));
    assign conv[2] = hold[2] || (up_seen[2] && dn_seen[2] && (mx_lev - mn_lev) <= 6'(BAND));

    // Each window is the WIN cycles whose samples and steps its registers took; it is judged on
    // the cycle after its last (judge), from those registers, while that cycle's samples, code
    // and step start the next window.
    logic judge;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            wc <= '0; judge <= 1'b0; up_seen <= '0; dn_seen <= '0; n0 <= '0; n01 <= '0;
            mn_t1 <= '0; mx_t1 <= '0; mn_t2 <= '0; mx_t2 <= '0; mn_lev <= '0; mx_lev <= '0;
            done <= 1'b0; fail_pin <= 1'b0; fail_cor <= 1'b0;
        end else if (init || !run) begin
            wc <= '0; judge <= 1'b0; up_seen <= '0; dn_seen <= '0; n0 <= '0; n01 <= '0;
            mn_t1 <= o_t1; mx_t1 <= o_t1; mn_t2 <= o_t2; mx_t2 <= o_t2;
            mn_lev <= dlev; mx_lev <= dlev;
            done <= 1'b0; fail_pin <= 1'b0; fail_cor <= 1'b0;
        end else if (!done && !fail_pin && !fail_cor) begin
            if (|pinned) fail_pin <= 1'b1;
            if (judge) begin
                if (n01 > (n0 >> 3)) fail_cor <= 1'b1;
                else if (&conv) done <= 1'b1;
            end
            judge <= w_end;
            wc    <= w_end ? '0 : wc + 1'b1;
            // this cycle into the window (a fresh one on a judge cycle)
            n0  <= (judge ? '0 : n0) + NW'(z0_q);
            n01 <= (judge ? '0 : n01) + NW'(z01_q);
            mn_t1  <= (judge || o_t1 < mn_t1)  ? o_t1 : mn_t1;
            mx_t1  <= (judge || o_t1 > mx_t1)  ? o_t1 : mx_t1;
            mn_t2  <= (judge || o_t2 < mn_t2)  ? o_t2 : mn_t2;
            mx_t2  <= (judge || o_t2 > mx_t2)  ? o_t2 : mx_t2;
            mn_lev <= (judge || dlev < mn_lev) ? dlev : mn_lev;
            mx_lev <= (judge || dlev > mx_lev) ? dlev : mx_lev;
            up_seen <= (judge ? 3'b000 : up_seen)
                     | {st_lev && (n_lev > 0), st_t2 && (n_t2 > 0), st_t1 && (n_t1 > 0)};
            dn_seen <= (judge ? 3'b000 : dn_seen)
                     | {st_lev && (n_lev < 0), st_t2 && (n_t2 < 0), st_t1 && (n_t1 < 0)};
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            prev <= '0;
        end else begin
            prev <= word[63:62];
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            tap1 <= '0; tap2 <= '0; dlev <= DLEV_START;
            a_lev <= '0; a_t1 <= '0; a_t2 <= '0;
            pn_lev <= '0; pn_t1 <= '0; pn_t2 <= '0;
        end else if (init) begin
            tap1 <= '0; tap2 <= '0; dlev <= DLEV_START;
            a_lev <= '0; a_t1 <= '0; a_t2 <= '0;
            pn_lev <= '0; pn_t1 <= '0; pn_t2 <= '0;
        end else if (!run) begin
            a_lev <= '0; a_t1 <= '0; a_t2 <= '0;
            // pn_* stay: pinned reports how the last SS-LMS run ended
            if (hold[0]) tap1 <= hold_tap1;
            if (hold[1]) tap2 <= hold_tap2;
            if (hold[2]) dlev <= hold_dlev;
        end else begin
            // tap 1
            if (hold[0]) begin
                tap1 <= hold_tap1; a_t1 <= '0;
            end else if (n_t1 >= AW'(K_TAP) || n_t1 <= -AW'(K_TAP)) begin
                a_t1 <= '0;
                if (n_t1 > 0 && tap1 != 6'sd31)  tap1 <= tap1 + 6'sd1;
                if (n_t1 < 0 && tap1 != -6'sd32) tap1 <= tap1 - 6'sd1;
                if ((n_t1 > 0 && tap1 == 6'sd31) || (n_t1 < 0 && tap1 == -6'sd32)) begin
                    if (pn_t1 != 3'd7) pn_t1 <= pn_t1 + 1'b1;
                end else begin
                    pn_t1 <= '0;
                end
            end else begin
                a_t1 <= n_t1;
            end
            // tap 2
            if (hold[1]) begin
                tap2 <= hold_tap2; a_t2 <= '0;
            end else if (n_t2 >= AW'(K_TAP) || n_t2 <= -AW'(K_TAP)) begin
                a_t2 <= '0;
                if (n_t2 > 0 && tap2 != 6'sd31)  tap2 <= tap2 + 6'sd1;
                if (n_t2 < 0 && tap2 != -6'sd32) tap2 <= tap2 - 6'sd1;
                if ((n_t2 > 0 && tap2 == 6'sd31) || (n_t2 < 0 && tap2 == -6'sd32)) begin
                    if (pn_t2 != 3'd7) pn_t2 <= pn_t2 + 1'b1;
                end else begin
                    pn_t2 <= '0;
                end
            end else begin
                a_t2 <= n_t2;
            end
            // dlev (unsigned)
            if (hold[2]) begin
                dlev <= hold_dlev; a_lev <= '0;
            end else if (n_lev >= AW'(K_LEV) || n_lev <= -AW'(K_LEV)) begin
                a_lev <= '0;
                if (n_lev > 0 && dlev != 6'd63) dlev <= dlev + 6'd1;
                if (n_lev < 0 && dlev != 6'd0)  dlev <= dlev - 6'd1;
                if ((n_lev > 0 && dlev == 6'd63) || (n_lev < 0 && dlev == 6'd0)) begin
                    if (pn_lev != 3'd7) pn_lev <= pn_lev + 1'b1;
                end else begin
                    pn_lev <= '0;
                end
            end else begin
                a_lev <= n_lev;
            end
        end
    end
endmodule
