// crestrx_ctrl: the logic of the crestrx lane.
// clk312 (the lane's ck312) is divided by 2 into the word clock clk156; d[31:0] and mon[4:0]
// are captured on clk312 and retimed 2:1 into word[63:0] (word[0] the earliest bit) with the
// monitor samples lined up (crestrx_retime). Everything else runs on clk156: the sequencer
// (crestrx_seq), five trim searches (crestrx_search), the monitor check (crestrx_moncheck),
// SS-LMS (crestrx_sslms), the PRBS7/PRBS31 generator and checker and the register port
// (crestrx_regs). Every line into the lane comes from a flip-flop on clk156. docs/logic.md describes the
// registers, the training sequence with its time-outs, the rotation and the low-power mode.
// rst_n is asynchronous; crestrx_retime synchronises its release to clk312 and then to clk156,
// and every flip-flop is cleared by the synchronised reset of its own clock, so every output is
// defined during and after reset.
module crestrx_ctrl #(
    parameter int MON_LAG  = 0,      // clk312 cycles by which mon runs ahead of d
    parameter int MON_BIT_E = 30,    // bit of d[31:0] an even position's mon carries (the lane's: 30)
    parameter int MON_BIT_O = 31,    // ... an odd position's (31; the model's mon_bit_e, mon_bit_o)
    parameter int SETTLE   = 8,      // word cycles after every change of spare_pos or cal
    parameter int TMO_TRIM = 1024,   // time-outs, word cycles of 6.4 ns
    parameter int TMO_CTLE = 1024,
    parameter int TMO_LMS  = 8192,
    parameter int TMO_AZ   = 512,
    parameter int K_TAP    = 16,     // SS-LMS votes per tap step
    parameter int K_LEV    = 16,     // SS-LMS votes per dlev step
    parameter int LMS_REV  = 3,      // SS-LMS steps in a row beyond a rail: pinned
    parameter int LMS_WIN  = 512,    // SS-LMS convergence window, word cycles
    parameter int LMS_BAND = 3,      // ... a converged code's excursion in it, codes
    parameter int MCHK_WIN = 256,    // monitor check: word cycles counted
    parameter int MCHK_MAX = 64      // ... disagreements allowed a position (of 2 * MCHK_WIN)
) (
    input  logic        clk312,
    input  logic [31:0] d,
    input  logic [4:0]  mon,
    input  logic        rst_n,
    output logic        clk156,
    output logic [63:0] word,
    output logic [3:0]  ctle,
    output logic [5:0]  tap1,
    output logic [5:0]  tap2,
    output logic [5:0]  dlev,
    output logic [6:0]  trim_de,
    output logic [6:0]  trim_do,
    output logic [6:0]  trim_ee,
    output logic [6:0]  trim_eo,
    output logic [6:0]  trim_s,
    output logic [2:0]  spare_pos,
    output logic [4:0]  cal,
    output logic        pd_tap2,
    output logic        pd_err,
    output logic        prbs_lock,
    output logic [15:0] prbs_errors,
    output logic        train_done,
    output logic        train_fail,
    input  logic [7:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_we,
    output logic [15:0] reg_rdata
);
    // search blanking: the code's way to the monitor (MON_LAG clk312 cycles, the retime's
    // pipeline and the registered enables) in word cycles, plus one
    localparam int BLANK = ((MON_LAG < 0 ? -MON_LAG : MON_LAG) + 1) / 2 + 4;

    // ---- clocks, reset synchronisers and the 2:1 retime (crestrx_retime) ----
    // rst_n is synchronised twice: to clk312 for the retime's own flip-flops, and from there
    // to clk156 (rst_s) for everything on the word clock, so that each reset release is timed
    // against its own clock. word and mon2 come from flip-flops on clk156.
    logic [9:0] mon2;
    logic       rst_s;
    crestrx_retime #(.MON_LAG(MON_LAG)) u_retime (
        .clk312(clk312), .rst_n(rst_n), .d(d), .mon(mon),
        .clk156(clk156), .rst156_n(rst_s), .word(word), .mon2(mon2));

    // ---- registers ----
    logic       mode_lp, prbs31, prbs_loop, prbs_inject, prbs_clear, restart, ctle_valid,
                ctle_wr;
    logic [7:0] ovr_en;
    logic [5:0] ovr_tap1, ovr_tap2, ovr_dlev;
    logic [6:0] ovr_de, ovr_do, ovr_ee, ovr_eo, ovr_s;   // trim codes: 7 bits, -64..+63
    logic       prbs_inv;
    logic [3:0] phase, fail_phase, fail_code;
    logic [4:0] mon_bad;

    // ---- sequencer ----
    logic       init, lms_run, lms_done, lms_fail_pin, lms_fail_cor, dlev_zero;
    logic       mchk_run, mchk_done;
    logic [4:0] s_run, s_done, mchk_bad;
    crestrx_seq #(.SETTLE(SETTLE), .TMO_TRIM(TMO_TRIM), .TMO_CTLE(TMO_CTLE),
                  .TMO_LMS(TMO_LMS), .TMO_AZ(TMO_AZ)) u_seq (
        .clk(clk156), .rst_n(rst_s), .restart(restart), .mode_lp(mode_lp),
        .ctle_valid(ctle_valid), .ctle_wr(ctle_wr), .word(word), .s_done(s_done),
        .lms_done(lms_done),
        .lms_fail_pin(lms_fail_pin), .lms_fail_cor(lms_fail_cor), .mchk_done(mchk_done),
        .mchk_bad(mchk_bad), .init(init), .s_run(s_run), .lms_run(lms_run),
        .mchk_run(mchk_run), .spare_pos(spare_pos), .cal(cal),
        .dlev_zero(dlev_zero), .pd_tap2(pd_tap2), .pd_err(pd_err),
        .train_done(train_done), .train_fail(train_fail), .phase(phase),
        .fail_phase(fail_phase), .fail_code(fail_code), .mon_bad(mon_bad));

    // ---- the monitor check before SS-LMS ----
    crestrx_moncheck #(.MON_BIT_E(MON_BIT_E), .MON_BIT_O(MON_BIT_O), .WIN(MCHK_WIN),
                       .MAX(MCHK_MAX)) u_mchk (
        .clk(clk156), .rst_n(rst_s), .run(mchk_run), .word(word), .mon2(mon2),
        .done(mchk_done), .bad(mchk_bad));

    // ---- trim searches, one per position: 0 D_e, 1 D_o, 2 E_e, 3 E_o, 4 S ----
    logic [6:0] trim_q [5];
    logic [6:0] ovr_trim [5];
    assign ovr_trim[0] = ovr_de;
    assign ovr_trim[1] = ovr_do;
    assign ovr_trim[2] = ovr_ee;
    assign ovr_trim[3] = ovr_eo;
    assign ovr_trim[4] = ovr_s;
    generate
        for (genvar i = 0; i < 5; i++) begin : g_search
            crestrx_search #(.W(7), .WIN(8), .BLANK(BLANK), .SAT(1), .REV(2)) u_search (
                .clk(clk156), .rst_n(rst_s), .init(init), .init_val(7'sd0),
                .run(s_run[i]), .m({mon2[5 + i], mon2[i]}),
                .hold(ovr_en[3 + i]), .hold_val(ovr_trim[i]),
                .code(trim_q[i]), .done(s_done[i]));
        end
    endgenerate
    assign trim_de = trim_q[0];
    assign trim_do = trim_q[1];
    assign trim_ee = trim_q[2];
    assign trim_eo = trim_q[3];
    assign trim_s  = trim_q[4];

    // ---- SS-LMS ----
    logic [5:0] dlev_q;
    logic [2:0] lms_pinned;
    crestrx_sslms #(.K_TAP(K_TAP), .K_LEV(K_LEV), .REV(LMS_REV), .WIN(LMS_WIN),
                    .BAND(LMS_BAND), .MON_BIT_E(MON_BIT_E), .MON_BIT_O(MON_BIT_O)) u_lms (
        .clk(clk156), .rst_n(rst_s), .init(init), .run(lms_run), .word(word), .mon2(mon2),
        .hold(ovr_en[2:0]), .hold_tap1(ovr_tap1), .hold_tap2(ovr_tap2), .hold_dlev(ovr_dlev),
        .tap1(tap1), .tap2(tap2), .dlev(dlev_q), .done(lms_done), .fail_pin(lms_fail_pin),
        .fail_cor(lms_fail_cor), .pinned(lms_pinned));
    // the level line into the lane: a flip-flop of its own, 0 while dlev_zero is high
    always_ff @(posedge clk156 or negedge rst_s) begin
        if (!rst_s) dlev <= '0;
        else        dlev <= dlev_zero ? 6'd0 : dlev_q;
    end

    // ---- PRBS ----
    logic [63:0] gen_word, chk_in;
    crestrx_prbs_gen u_gen (.clk(clk156), .rst_n(rst_s), .en(prbs_loop), .sel31(prbs31), .inject(prbs_inject),
                            .out(gen_word));
    assign chk_in = prbs_loop ? gen_word : word;
    crestrx_prbs_chk u_chk (.clk(clk156), .rst_n(rst_s), .sel31(prbs31), .clear(prbs_clear),
                            .in(chk_in), .lock(prbs_lock), .inv(prbs_inv),
                            .errors(prbs_errors));

    crestrx_regs u_regs (
        .clk(clk156), .rst_n(rst_s), .reg_addr(reg_addr), .reg_wdata(reg_wdata),
        .reg_we(reg_we), .reg_rdata(reg_rdata),
        .mode_lp(mode_lp), .prbs31(prbs31), .prbs_loop(prbs_loop), .prbs_inject(prbs_inject),
        .prbs_clear(prbs_clear), .restart(restart), .ctle(ctle), .ctle_valid(ctle_valid),
        .ctle_wr(ctle_wr),
        .ovr_en(ovr_en), .ovr_tap1(ovr_tap1), .ovr_tap2(ovr_tap2), .ovr_dlev(ovr_dlev),
        .ovr_de(ovr_de), .ovr_do(ovr_do), .ovr_ee(ovr_ee), .ovr_eo(ovr_eo), .ovr_s(ovr_s),
        .train_done(train_done), .train_fail(train_fail), .prbs_lock(prbs_lock),
        .prbs_inv(prbs_inv), .phase(phase), .fail_phase(fail_phase), .lms_pinned(lms_pinned),
        .fail_code(fail_code), .mon_bad(mon_bad),
        .prbs_errors(prbs_errors), .tap1(tap1), .tap2(tap2), .dlev(dlev),
        .trim_de(trim_de), .trim_do(trim_do), .trim_ee(trim_ee), .trim_eo(trim_eo),
        .trim_s(trim_s), .spare_pos(spare_pos), .cal(cal), .pd_tap2(pd_tap2),
        .pd_err(pd_err));
endmodule
