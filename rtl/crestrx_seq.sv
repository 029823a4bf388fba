// crestrx_seq: the training sequencer and the background rotation.
// Phases (each with its own time-out counted in word cycles; a time-out sets train_fail,
// records the phase in fail_phase and parks the lane in FAIL with the codes it had; in a
// rotation step it first hands the position back through R_BACK):
//   TRIM  foreground trim: spare_pos = 0, cal = 11111 (every position shorted at its own
//         summer's replica common mode), dlev held at 0; the five searches run together
//         until each has reversed REV times.                              time-out TMO_TRIM
//   CTLE  the CTLE code comes from the register port: wait until it has been written, then
//         SETTLE word cycles, then until the data show transitions at both the even and the
//         odd bits (a signal is there).                                   time-out TMO_CTLE
//   LMS   SS-LMS on tap 1, tap 2 and dlev (crestrx_sslms) until it is done. time-out TMO_LMS
//   rotation, per position p (1 D_e, 2 D_o, 3 E_e, 4 E_o; low power: 1 and 2 only):
//   R_POS  spare_pos = p: the spare takes p's summer, clock edge and threshold while the
//          selectors still take the regular latch; SETTLE cycles.          time-out none (fixed)
//   R_SAZ  cal[4] = 1: the spare is shorted at the replica common mode of p's summer and its
//          trim is searched there (mon[4]).                                 time-out TMO_AZ
//   R_SREL cal[4] = 0; SETTLE cycles.
//   R_TAKE cal[p-1] = 1: the spare carries position p (data_sel and tap_sel take it for p = 1,
//          2) and the freed slicer p-1 is auto-zeroed at its replica common mode (mon[p-1]).
//                                                                           time-out TMO_AZ
//   R_BACK cal[p-1] = 0: the regular slicer is back; SETTLE cycles; then the next p.
// The first complete round raises train_done; the rotation then goes on in the background.
// While an error slicer, or the spare standing in for one, is auto-zeroed (TRIM, and the
// rotation steps of p = 3, 4) dlev is driven 0, so the search finds the slicer's own offset
// and not its error threshold; SS-LMS does not run during the rotation, so nothing uses the
// error slicers then. Low-power mode (taken at the start of each rotation step) raises pd_tap2
// and pd_err during the rotation and rotates over p = 1, 2 only; the trained codes are kept.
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
    input  logic [63:0] word,
    input  logic [4:0]  s_done,       // the five searches
    input  logic        lms_done,
    output logic        init,         // load the start codes
    output logic [4:0]  s_run,
    output logic        lms_run,
    output logic [2:0]  spare_pos,
    output logic [4:0]  cal,
    output logic        dlev_zero,
    output logic        pd_tap2,
    output logic        pd_err,
    output logic        train_done,
    output logic        train_fail,
    output logic [3:0]  phase,
    output logic [3:0]  fail_phase
);
    typedef enum logic [3:0] {
        S_START = 4'd0, S_TRIM = 4'd1, S_CTLE = 4'd2, S_LMS = 4'd3,
        S_RPOS = 4'd4, S_RSAZ = 4'd5, S_RSREL = 4'd6, S_RTAKE = 4'd7, S_RBACK = 4'd8,
        S_FAIL = 4'd15
    } state_t;

    state_t     st;
    logic [13:0] tmo;     // word cycles in this phase
    logic [2:0]  p;       // rotation position 1..4
    logic        lp;      // low-power mode of this rotation step
    logic        failing; // a rotation step timed out: release the position, then FAIL
    logic        sig_e, sig_o;

    // a signal is there: both values seen at the even and at the odd bits of the word
    assign sig_e = (|{word[62], word[60], word[34], word[32], word[2], word[0]})
                && !(&{word[62], word[60], word[34], word[32], word[2], word[0]});
    assign sig_o = (|{word[63], word[61], word[35], word[33], word[3], word[1]})
                && !(&{word[63], word[61], word[35], word[33], word[3], word[1]});

    logic        rot;
    assign rot   = (st == S_RPOS) || (st == S_RSAZ) || (st == S_RSREL) || (st == S_RTAKE)
                || (st == S_RBACK);
    assign phase = st;

    // outputs decoded from the state
    always_comb begin
        init      = (st == S_START);
        s_run     = '0;
        lms_run   = (st == S_LMS);
        spare_pos = rot ? p : 3'd0;
        cal       = '0;
        dlev_zero = 1'b0;
        case (st)
            S_TRIM: begin
                s_run     = 5'b11111;
                cal       = 5'b11111;
                dlev_zero = 1'b1;
            end
            S_RSAZ: begin
                s_run[4]  = 1'b1;
                cal[4]    = 1'b1;
                dlev_zero = (p >= 3'd3);
            end
            S_RTAKE: begin
                s_run[p - 3'd1] = 1'b1;
                cal[p - 3'd1]   = 1'b1;
                dlev_zero       = (p >= 3'd3);
            end
            default: ;
        endcase
        pd_tap2 = rot && lp;
        pd_err  = rot && lp;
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
        if (!rst_n) begin
            st         <= S_START;
            tmo        <= '0;
            p          <= 3'd1;
            lp         <= 1'b0;
            train_done <= 1'b0;
            train_fail <= 1'b0;
            fail_phase <= 4'd0;
            failing    <= 1'b0;
        end else if (restart) begin
            st         <= S_START;
            tmo        <= '0;
            p          <= 3'd1;
            lp         <= 1'b0;
            train_done <= 1'b0;
            train_fail <= 1'b0;
            fail_phase <= 4'd0;
            failing    <= 1'b0;
        end else if (timeout) begin
            train_fail <= 1'b1;
            fail_phase <= st;
            tmo        <= '0;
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
                S_CTLE: if (ctle_valid && tmo >= 14'(SETTLE) && sig_e && sig_o) begin
                    st <= S_LMS; tmo <= '0;
                end
                S_LMS: if (lms_done) begin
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
                S_RBACK: if (tmo >= 14'(SETTLE) && failing) begin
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
