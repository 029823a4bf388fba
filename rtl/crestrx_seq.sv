// crestrx_seq: the training sequencer and the background rotation.
// Phases (each with its own time-out counted in word cycles; a failure sets train_fail,
// records the phase in fail_phase and its cause in fail_code, and parks the lane in FAIL with
// the codes it had; in a rotation step it first hands the position back through R_BACK):
//   TRIM  foreground trim: spare_pos = 0, cal = 11111 (every position shorted at its own
//         summer's replica common mode), dlev driven 0; the five searches run together
//         until each has bracketed its code (crestrx_search).      time-out TMO_TRIM: F_TRIM_TMO
//   CTLE  the CTLE code comes from the register port: wait until it has been written and
//         SETTLE word cycles have passed since the phase began and since the last write of
//         the code, then until the data show transitions at both the even and the odd bits
//         (a signal is there).                                     time-out TMO_CTLE: F_CTLE_TMO
//   MCHK  the monitors checked (crestrx_moncheck): every slicer on data (cal 0, spare_pos 0),
//         dlev driven 0, SETTLE cycles, then a window in which each monitor must agree with
//         the bit of the word it is paired with; a monitor that does not: F_MON (which ones:
//         mon_bad).                                                 fixed length, no time-out
//   LMS   SS-LMS on tap 1, tap 2 and dlev (crestrx_sslms) until it has converged; a pinned
//         code ends it in F_LMS_PIN, an error sign that does not follow the data in
//         F_LMS_COR.                                                time-out TMO_LMS: F_LMS_TMO
//   rotation, per position p (1 D_e, 2 D_o, 3 E_e, 4 E_o; low power: 1 and 2 only):
//   R_POS  spare_pos = p: the spare takes p's summer, clock edge and threshold while the
//          selectors still take the regular latch; SETTLE cycles.          time-out none (fixed)
//   R_SAZ  cal[4] = 1: the spare is shorted at the replica common mode of p's summer and its
//          trim is searched there (mon[4]).                       time-out TMO_AZ: F_AZ_TMO
//   R_SREL cal[4] = 0; SETTLE cycles.
//   R_TAKE cal[p-1] = 1: the spare carries position p (data_sel and tap_sel take it for p = 1,
//          2) and the freed slicer p-1 is auto-zeroed at its replica common mode (mon[p-1]).
//                                                                 time-out TMO_AZ: F_AZ_TMO
//   R_BACK cal[p-1] = 0: the regular slicer is back; SETTLE cycles; then the next p.
// An auto-zero that times out leaves its code where it began (crestrx_search). A restart goes
// to START at once, except while a position is handed over (R_TAKE, R_BACK): it is handed back
// through R_BACK first, so the make-before-break order holds on a restart too.
// The first complete round raises train_done; the rotation then goes on in the background.
// While an error slicer, or the spare standing in for one, is auto-zeroed (TRIM, and the
// rotation steps of p = 3, 4) dlev is driven 0, so the search finds the slicer's own offset
// and not its error threshold; SS-LMS does not run during the rotation, so nothing uses the
// error slicers then. Low-power mode (taken at the start of each rotation step) raises pd_tap2
// and pd_err during the rotation and rotates over p = 1, 2 only; the trained codes are kept.
// Every output is a flip-flop: the lines into the lane (spare_pos, cal, pd_tap2, pd_err and
// dlev_zero, which crestrx_ctrl registers into dlev) and the enables of the searches, SS-LMS
// and the monitor check are decoded from the state and registered, so they change on the
// rising edge of clk one cycle after the state, all together and without a glitch.
module crestrx_seq #(
    parameter int SETTLE   = 8,
    parameter int TMO_TRIM = 1024,
    parameter int TMO_CTLE = 1024,
    parameter int TMO_LMS  = 8192,
    parameter int TMO_AZ   = 512
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        restart,      // register command: start training again
    input  logic        mode_lp,      // low-power mode
    input  logic        ctle_valid,   // the CTLE code has been written
    input  logic        ctle_wr,      // ... just now (a one-cycle pulse a write)
    input  logic [63:0] word,
    input  logic [4:0]  s_done,       // the five searches
    input  logic        lms_done,
    input  logic        lms_fail_pin, // SS-LMS: a code pinned at a rail
    input  logic        lms_fail_cor, // SS-LMS: the error sign does not follow the data
    input  logic        mchk_done,    // the monitor check's window is over
    input  logic [4:0]  mchk_bad,     // ... and the monitors that disagreed
    output logic        init,         // load the start codes
    output logic [4:0]  s_run,
    output logic        lms_run,
    output logic        mchk_run,
    output logic [2:0]  spare_pos,
    output logic [4:0]  cal,
    output logic        dlev_zero,
    output logic        pd_tap2,
    output logic        pd_err,
    output logic        train_done,
    output logic        train_fail,
    output logic [3:0]  phase,
    output logic [3:0]  fail_phase,
    output logic [3:0]  fail_code,
    output logic [4:0]  mon_bad       // the monitors that failed the check
);
    typedef enum logic [3:0] {
        S_START = 4'd0, S_TRIM = 4'd1, S_CTLE = 4'd2, S_LMS = 4'd3,
        S_RPOS = 4'd4, S_RSAZ = 4'd5, S_RSREL = 4'd6, S_RTAKE = 4'd7, S_RBACK = 4'd8,
        S_MCHK = 4'd9, S_FAIL = 4'd15
    } state_t;
    // fail_code (docs/logic.md, Failures)
    localparam logic [3:0] F_NONE = 4'd0, F_TRIM_TMO = 4'd1, F_CTLE_TMO = 4'd2, F_MON = 4'd3,
                           F_LMS_TMO = 4'd4, F_LMS_PIN = 4'd5, F_LMS_COR = 4'd6,
                           F_AZ_TMO = 4'd7;

    state_t     st;
    logic [13:0] tmo;     // word cycles in this phase
    logic [2:0]  p;       // rotation position 1..4
    logic        lp;      // low-power mode of this rotation step
    logic        failing; // a rotation step timed out: release the position, then FAIL
    logic        restarting; // a restart came while a position was handed over: release it first
    logic        sig_e, sig_o;
    localparam int SW = $clog2(SETTLE + 1);
    logic [SW-1:0] c_set;  // word cycles since the last write of the CTLE code (saturating)

    // a signal is there: both values seen at the even and at the odd bits of the word
    assign sig_e = (|{word[62], word[60], word[34], word[32], word[2], word[0]})
                && !(&{word[62], word[60], word[34], word[32], word[2], word[0]});
    assign sig_o = (|{word[63], word[61], word[35], word[33], word[3], word[1]})
                && !(&{word[63], word[61], word[35], word[33], word[3], word[1]});

    logic        rot;
    assign rot   = (st == S_RPOS) || (st == S_RSAZ) || (st == S_RSREL) || (st == S_RTAKE)
                || (st == S_RBACK);
    assign phase = st;

    // outputs decoded from the state, then registered
    logic       init_c, lms_run_c, mchk_run_c, dlev_zero_c, pd_c;
    logic [4:0] s_run_c, cal_c;
    logic [2:0] spare_pos_c;
    always_comb begin
        init_c      = (st == S_START);
        s_run_c     = '0;
        lms_run_c   = (st == S_LMS);
        mchk_run_c  = (st == S_MCHK) && (tmo >= 14'(SETTLE));
        spare_pos_c = rot ? p : 3'd0;
        cal_c       = '0;
        dlev_zero_c = (st == S_MCHK);
        case (st)
            S_TRIM: begin
                s_run_c     = 5'b11111;
                cal_c       = 5'b11111;
                dlev_zero_c = 1'b1;
            end
            S_RSAZ: begin
                s_run_c[4]  = 1'b1;
                cal_c[4]    = 1'b1;
                dlev_zero_c = (p >= 3'd3);
            end
            S_RTAKE: begin
                s_run_c[p - 3'd1] = 1'b1;
                cal_c[p - 3'd1]   = 1'b1;
                dlev_zero_c       = (p >= 3'd3);
            end
            default: ;
        endcase
        pd_c = rot && lp;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            init <= 1'b0; s_run <= '0; lms_run <= 1'b0; mchk_run <= 1'b0;
            spare_pos <= '0; cal <= '0; dlev_zero <= 1'b0; pd_tap2 <= 1'b0; pd_err <= 1'b0;
        end else begin
            init <= init_c; s_run <= s_run_c; lms_run <= lms_run_c; mchk_run <= mchk_run_c;
            spare_pos <= spare_pos_c; cal <= cal_c; dlev_zero <= dlev_zero_c;
            pd_tap2 <= pd_c; pd_err <= pd_c;
        end
    end

    logic timeout;
    always_comb begin
        case (st)
            S_TRIM:  timeout = (tmo >= 14'(TMO_TRIM));
            S_CTLE:  timeout = (tmo >= 14'(TMO_CTLE));
            S_LMS:   timeout = (tmo >= 14'(TMO_LMS));
            S_RSAZ,
            S_RTAKE: timeout = (tmo >= 14'(TMO_AZ));
            default: timeout = 1'b0;
        endcase
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)       c_set <= '0;
        else if (ctle_wr) c_set <= '0;
        else if (c_set != SW'(SETTLE)) c_set <= c_set + 1'b1;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            st         <= S_START;
            tmo        <= '0;
            p          <= 3'd1;
            lp         <= 1'b0;
            train_done <= 1'b0;
            train_fail <= 1'b0;
            fail_phase <= 4'd0;
            fail_code  <= F_NONE;
            mon_bad    <= '0;
            failing    <= 1'b0;
            restarting <= 1'b0;
        end else if (restart) begin
            // a position handed over (R_TAKE, or R_BACK's first cycles) is handed back first
            if (st == S_RTAKE || st == S_RBACK) begin
                st         <= S_RBACK;       // spare_pos stays at p while cal drops
                restarting <= 1'b1;
            end else begin
                st         <= S_START;
                restarting <= 1'b0;
                p          <= 3'd1;
            end
            tmo        <= '0;
            lp         <= 1'b0;
            train_done <= 1'b0;
            train_fail <= 1'b0;
            fail_phase <= 4'd0;
            fail_code  <= F_NONE;
            mon_bad    <= '0;
            failing    <= 1'b0;
        end else if (timeout) begin
            train_fail <= 1'b1;
            fail_phase <= st;
            tmo        <= '0;
            case (st)
                S_TRIM:  fail_code <= F_TRIM_TMO;
                S_CTLE:  fail_code <= F_CTLE_TMO;
                S_LMS:   fail_code <= F_LMS_TMO;
                default: fail_code <= F_AZ_TMO;
            endcase
            // a rotation step hands the position back (cal low, spare_pos held) first
            if (rot) begin
                st      <= S_RBACK;
                failing <= 1'b1;
            end else begin
                st <= S_FAIL;
            end
        end else begin
            tmo <= (tmo == 14'h3fff) ? tmo : tmo + 1'b1;
            case (st)
                S_START: begin
                    st <= S_TRIM; tmo <= '0;
                end
                S_TRIM: if (&s_done && tmo >= 14'(SETTLE)) begin
                    st <= S_CTLE; tmo <= '0;
                end
                S_CTLE: if (ctle_valid && !ctle_wr && tmo >= 14'(SETTLE) && c_set == SW'(SETTLE)
                            && sig_e && sig_o) begin
                    st <= S_MCHK; tmo <= '0;
                end
                S_MCHK: if (mchk_done && mchk_run) begin
                    tmo <= '0;
                    if (|mchk_bad) begin
                        st <= S_FAIL; train_fail <= 1'b1; fail_phase <= S_MCHK;
                        fail_code <= F_MON; mon_bad <= mchk_bad;
                    end else begin
                        st <= S_LMS;
                    end
                end
                S_LMS: if (lms_fail_pin || lms_fail_cor) begin
                    st <= S_FAIL; tmo <= '0; train_fail <= 1'b1; fail_phase <= S_LMS;
                    fail_code <= lms_fail_pin ? F_LMS_PIN : F_LMS_COR;
                end else if (lms_done && lms_run) begin
                    st <= S_RPOS; tmo <= '0; p <= 3'd1; lp <= mode_lp;
                end
                S_RPOS: if (tmo >= 14'(SETTLE)) begin
                    st <= S_RSAZ; tmo <= '0;
                end
                S_RSAZ: if (s_done[4] && tmo >= 14'(SETTLE)) begin
                    st <= S_RSREL; tmo <= '0;
                end
                S_RSREL: if (tmo >= 14'(SETTLE)) begin
                    st <= S_RTAKE; tmo <= '0;
                end
                S_RTAKE: if (s_done[p - 3'd1] && tmo >= 14'(SETTLE)) begin
                    st <= S_RBACK; tmo <= '0;
                end
                S_RBACK: if (tmo >= 14'(SETTLE) && restarting) begin
                    st <= S_START; tmo <= '0; restarting <= 1'b0; p <= 3'd1;
                end else if (tmo >= 14'(SETTLE) && failing) begin
                    st <= S_FAIL; tmo <= '0;
                end else if (tmo >= 14'(SETTLE)) begin
                    st <= S_RPOS; tmo <= '0;
                    lp <= mode_lp;
                    // the next position follows the mode of the next step
                    if ((mode_lp && p >= 3'd2) || p == 3'd4) begin
                        train_done <= 1'b1;          // a whole round is done
                        p <= 3'd1;
                    end else begin
                        p <= p + 3'd1;
                    end
                end
                default: ;   // S_FAIL: hold until restart or reset
            endcase
        end
    end
endmodule
