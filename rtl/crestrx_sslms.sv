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
// (taps) or +-K_LEV (dlev). done is high once every code that is not held has reversed its
// step direction REV times since run rose, or sits at the end of its range with REV steps
// in a row asking to go beyond it (pinned: the level DAC, for one, can be too short for a
// large eye), or has not stepped for QUIET word cycles (its votes cancel: with dlev pinned
// below the bit's level the error sign is nearly always 1 and the tap votes follow the data,
// which balance). A held code (override) follows its value.
// Bit places: the monitors of the even positions carry bit MON_BIT_E of each 32-bit word of d,
// those of the odd positions bit MON_BIT_O (the lane's capture fixes them: the model's
// mon_bit_e and mon_bit_o, which the logic bench and the model's pipeline pass in). b(k-1) and
// b(k-2) are the bits before it in time: for bit 0 or 1 of the earlier word they are the
// previous pair's bits 63 and 62.
module crestrx_sslms #(
    parameter int K_TAP = 16,
    parameter int K_LEV = 16,
    parameter int REV   = 3,
    parameter int QUIET = 1024,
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
    assign n_lev = a_lev + AW'(v_lev);
    assign n_t1  = a_t1 + AW'(v_t1);
    assign n_t2  = a_t2 + AW'(v_t2);

    logic [2:0] rv_lev, rv_t1, rv_t2;
    logic       d_lev, d_t1, d_t2;     // last step direction: 1 up
    logic       s_lev, s_t1, s_t2;     // a step was seen
    logic [2:0] pn_lev, pn_t1, pn_t2;  // steps in a row asking beyond the end of the range
    localparam int QW = $clog2(QUIET + 1);
    logic [QW-1:0] qt_lev, qt_t1, qt_t2;   // word cycles since the code's last step
    logic       st_lev, st_t1, st_t2;      // the code steps now
    assign st_t1  = !hold[0] && (n_t1 >= AW'(K_TAP) || n_t1 <= -AW'(K_TAP));
    assign st_t2  = !hold[1] && (n_t2 >= AW'(K_TAP) || n_t2 <= -AW'(K_TAP));
    assign st_lev = !hold[2] && (n_lev >= AW'(K_LEV) || n_lev <= -AW'(K_LEV));

    assign pinned = {pn_lev >= 3'(REV), pn_t2 >= 3'(REV), pn_t1 >= 3'(REV)};
    assign done = (hold[0] || rv_t1 >= 3'(REV) || pn_t1 >= 3'(REV) || qt_t1 >= QW'(QUIET))
               && (hold[1] || rv_t2 >= 3'(REV) || pn_t2 >= 3'(REV) || qt_t2 >= QW'(QUIET))
               && (hold[2] || rv_lev >= 3'(REV) || pn_lev >= 3'(REV) || qt_lev >= QW'(QUIET));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            qt_lev <= '0; qt_t1 <= '0; qt_t2 <= '0;
        end else if (init || !run) begin
            qt_lev <= '0; qt_t1 <= '0; qt_t2 <= '0;
        end else begin
            qt_t1  <= st_t1  ? '0 : (qt_t1  == QW'(QUIET) ? qt_t1  : qt_t1  + 1'b1);
            qt_t2  <= st_t2  ? '0 : (qt_t2  == QW'(QUIET) ? qt_t2  : qt_t2  + 1'b1);
            qt_lev <= st_lev ? '0 : (qt_lev == QW'(QUIET) ? qt_lev : qt_lev + 1'b1);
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
            rv_lev <= '0; rv_t1 <= '0; rv_t2 <= '0;
            d_lev <= 1'b0; d_t1 <= 1'b0; d_t2 <= 1'b0;
            s_lev <= 1'b0; s_t1 <= 1'b0; s_t2 <= 1'b0;
            pn_lev <= '0; pn_t1 <= '0; pn_t2 <= '0;
        end else if (init) begin
            tap1 <= '0; tap2 <= '0; dlev <= DLEV_START;
            a_lev <= '0; a_t1 <= '0; a_t2 <= '0;
            rv_lev <= '0; rv_t1 <= '0; rv_t2 <= '0;
            s_lev <= 1'b0; s_t1 <= 1'b0; s_t2 <= 1'b0;
            pn_lev <= '0; pn_t1 <= '0; pn_t2 <= '0;
        end else if (!run) begin
            a_lev <= '0; a_t1 <= '0; a_t2 <= '0;
            rv_lev <= '0; rv_t1 <= '0; rv_t2 <= '0;
            s_lev <= 1'b0; s_t1 <= 1'b0; s_t2 <= 1'b0;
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
                if (s_t1 && (d_t1 != (n_t1 > 0)) && rv_t1 != 3'd7) rv_t1 <= rv_t1 + 1'b1;
                s_t1 <= 1'b1;
                d_t1 <= (n_t1 > 0);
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
                if (s_t2 && (d_t2 != (n_t2 > 0)) && rv_t2 != 3'd7) rv_t2 <= rv_t2 + 1'b1;
                s_t2 <= 1'b1;
                d_t2 <= (n_t2 > 0);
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
                if (s_lev && (d_lev != (n_lev > 0)) && rv_lev != 3'd7) rv_lev <= rv_lev + 1'b1;
                s_lev <= 1'b1;
                d_lev <= (n_lev > 0);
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
