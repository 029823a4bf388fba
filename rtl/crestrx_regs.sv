// crestrx_regs: the register port of crestrx_ctrl, on the word clock. A write takes effect
// at the rising edge of clk156 with reg_we high; reg_rdata is a flip-flop: at each rising edge
// of clk156 it takes the register that reg_addr names (so a read's data are there one edge
// after its address, and show the register as it was before that edge).
// Address map (docs/logic.md):
//   0x00 CTRL      rw  [0] mode: 1 low power  [1] PRBS31 (0 PRBS7)  [2] PRBS loopback
//                      [3] inject one error (write 1, self-clearing)
//                      [4] clear prbs_errors (write 1, self-clearing)
//                      [5] clear STATUS[15] (write 1, self-clearing)
//                      [8] restart training (write 1, self-clearing)
//   0x01 STATUS    ro  [0] train_done [1] train_fail [2] prbs_lock [3] PRBS inverted
//                      [7:4] phase [11:8] phase that failed
//                      [14:12] SS-LMS ended pinned at a rail: {dlev, tap2, tap1}
//                      [15] a write was refused (sticky until CTRL[5] or reset)
//   0x02 CTLE      rw  [3:0] CTLE code; a write marks it valid ([15] reads the valid flag)
//   0x03 OVR_EN    rw  overrides held: [0] tap1 [1] tap2 [2] dlev [3] trim_de [4] trim_do
//                      [5] trim_ee [6] trim_eo [7] trim_s
//   0x04..0x0B     rw  override values: tap1, tap2, dlev, trim_de, trim_do, trim_ee, trim_eo,
//                      trim_s (tap1, tap2 [5:0] signed, dlev [5:0], trims [6:0] signed: -64..+63);
//                      a write to one also sets its OVR_EN bit (the code is then held
//                      against its loop until that bit is cleared)
//   0x10..0x18     ro  codes in use: ctle, tap1, tap2, dlev, trim_de, trim_do, trim_ee,
//                      trim_eo, trim_s (signed codes sign-extended)
//   0x19           ro  [2:0] spare_pos [7:3] cal [8] pd_tap2 [9] pd_err
//   0x1A FAIL      ro  [3:0] fail code [8:4] monitors that failed the monitor check
//   0x20           ro  prbs_errors
// Any other address reads 0. A write is refused (nothing changes, STATUS[15] is set) when its
// address is not a writable one, when a value lies outside its field's range (CTLE 0..15,
// OVR_EN 0..255, tap overrides -32..31 and trim overrides -64..63 as 16-bit two's complement,
// dlev 0..63), or when CTRL has a reserved bit ([7:6], [15:9]) set. A restart (CTRL[8]) during
// training starts it again from the trim.
module crestrx_regs (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [7:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_we,
    output logic [15:0] reg_rdata,
    // control
    output logic        mode_lp,
    output logic        prbs31,
    output logic        prbs_loop,
    output logic        prbs_inject,
    output logic        prbs_clear,
    output logic        restart,
    output logic [3:0]  ctle,
    output logic        ctle_valid,
    output logic        ctle_wr,     // one cycle after each accepted write of the CTLE code
    output logic [7:0]  ovr_en,
    output logic [5:0]  ovr_tap1, ovr_tap2, ovr_dlev,
    output logic [6:0]  ovr_de, ovr_do, ovr_ee, ovr_eo, ovr_s,
    // status
    input  logic        train_done,
    input  logic        train_fail,
    input  logic        prbs_lock,
    input  logic        prbs_inv,
    input  logic [3:0]  phase,
    input  logic [3:0]  fail_phase,
    input  logic [2:0]  lms_pinned,
    input  logic [3:0]  fail_code,
    input  logic [4:0]  mon_bad,
    input  logic [15:0] prbs_errors,
    input  logic [5:0]  tap1, tap2, dlev,
    input  logic [6:0]  trim_de, trim_do, trim_ee, trim_eo, trim_s,
    input  logic [2:0]  spare_pos,
    input  logic [4:0]  cal,
    input  logic        pd_tap2,
    input  logic        pd_err
);
    // sign extension of the signed codes for reading (taps 6 bits, trims 7 bits)
    logic [15:0] x_tap1, x_tap2, x_de, x_do, x_ee, x_eo, x_s;
    logic [15:0] x_otap1, x_otap2, x_ode, x_odo, x_oee, x_oeo, x_os;
    assign x_tap1  = {{10{tap1[5]}}, tap1};
    assign x_tap2  = {{10{tap2[5]}}, tap2};
    assign x_de    = {{9{trim_de[6]}}, trim_de};
    assign x_do    = {{9{trim_do[6]}}, trim_do};
    assign x_ee    = {{9{trim_ee[6]}}, trim_ee};
    assign x_eo    = {{9{trim_eo[6]}}, trim_eo};
    assign x_s     = {{9{trim_s[6]}}, trim_s};
    assign x_otap1 = {{10{ovr_tap1[5]}}, ovr_tap1};
    assign x_otap2 = {{10{ovr_tap2[5]}}, ovr_tap2};
    assign x_ode   = {{9{ovr_de[6]}}, ovr_de};
    assign x_odo   = {{9{ovr_do[6]}}, ovr_do};
    assign x_oee   = {{9{ovr_ee[6]}}, ovr_ee};
    assign x_oeo   = {{9{ovr_eo[6]}}, ovr_eo};
    assign x_os    = {{9{ovr_s[6]}}, ovr_s};

    // a write's value within its field's range (16-bit two's complement for signed fields)
    logic ok6s, ok7s, ok6u, ok4u, ok8u, okctrl, wr_ok;
    assign ok6s   = (reg_wdata[15:5] == '0) || (reg_wdata[15:5] == '1);
    assign ok7s   = (reg_wdata[15:6] == '0) || (reg_wdata[15:6] == '1);
    assign ok6u   = (reg_wdata[15:6] == '0);
    assign ok4u   = (reg_wdata[15:4] == '0);
    assign ok8u   = (reg_wdata[15:8] == '0);
    assign okctrl = (reg_wdata[7:6] == '0) && (reg_wdata[15:9] == '0);
    always_comb begin
        case (reg_addr)
            8'h00:               wr_ok = okctrl;
            8'h02:               wr_ok = ok4u;
            8'h03:               wr_ok = ok8u;
            8'h04, 8'h05:        wr_ok = ok6s;
            8'h06:               wr_ok = ok6u;
            8'h07, 8'h08, 8'h09,
            8'h0A, 8'h0B:        wr_ok = ok7s;
            default:             wr_ok = 1'b0;    // unknown or read-only
        endcase
    end
    logic reg_err;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            mode_lp <= 1'b0; prbs31 <= 1'b0; prbs_loop <= 1'b0;
            prbs_inject <= 1'b0; prbs_clear <= 1'b0; restart <= 1'b0;
            ctle <= '0; ctle_valid <= 1'b0; ctle_wr <= 1'b0; ovr_en <= '0;
            ovr_tap1 <= '0; ovr_tap2 <= '0; ovr_dlev <= '0;
            ovr_de <= '0; ovr_do <= '0; ovr_ee <= '0; ovr_eo <= '0; ovr_s <= '0;
            reg_err <= 1'b0;
        end else begin
            prbs_inject <= 1'b0;
            prbs_clear  <= 1'b0;
            restart     <= 1'b0;
            ctle_wr     <= 1'b0;
            if (reg_we && !wr_ok) reg_err <= 1'b1;
            if (reg_we && wr_ok && reg_addr == 8'h00 && reg_wdata[5]) reg_err <= 1'b0;
            if (reg_we && wr_ok) begin
                case (reg_addr)
                    8'h00: begin
                        mode_lp     <= reg_wdata[0];
                        prbs31      <= reg_wdata[1];
                        prbs_loop   <= reg_wdata[2];
                        prbs_inject <= reg_wdata[3];
                        prbs_clear  <= reg_wdata[4];
                        restart     <= reg_wdata[8];
                    end
                    8'h02: begin ctle <= reg_wdata[3:0]; ctle_valid <= 1'b1; ctle_wr <= 1'b1; end
                    8'h03: ovr_en <= reg_wdata[7:0];
                    8'h04: begin ovr_tap1 <= reg_wdata[5:0]; ovr_en[0] <= 1'b1; end
                    8'h05: begin ovr_tap2 <= reg_wdata[5:0]; ovr_en[1] <= 1'b1; end
                    8'h06: begin ovr_dlev <= reg_wdata[5:0]; ovr_en[2] <= 1'b1; end
                    8'h07: begin ovr_de   <= reg_wdata[6:0]; ovr_en[3] <= 1'b1; end
                    8'h08: begin ovr_do   <= reg_wdata[6:0]; ovr_en[4] <= 1'b1; end
                    8'h09: begin ovr_ee   <= reg_wdata[6:0]; ovr_en[5] <= 1'b1; end
                    8'h0A: begin ovr_eo   <= reg_wdata[6:0]; ovr_en[6] <= 1'b1; end
                    8'h0B: begin ovr_s    <= reg_wdata[6:0]; ovr_en[7] <= 1'b1; end
                    default: ;
                endcase
            end
        end
    end

    logic [15:0] rdata_c;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reg_rdata <= '0;
        else        reg_rdata <= rdata_c;
    end

    always_comb begin
        case (reg_addr)
            8'h00: rdata_c = {7'd0, 1'b0, 3'd0, 1'b0, 1'b0, prbs_loop, prbs31, mode_lp};
            8'h01: rdata_c = {reg_err, lms_pinned, fail_phase, phase, prbs_inv, prbs_lock,
                                train_fail, train_done};
            8'h02: rdata_c = {ctle_valid, 11'd0, ctle};
            8'h03: rdata_c = {8'd0, ovr_en};
            8'h04: rdata_c = x_otap1;
            8'h05: rdata_c = x_otap2;
            8'h06: rdata_c = {10'd0, ovr_dlev};
            8'h07: rdata_c = x_ode;
            8'h08: rdata_c = x_odo;
            8'h09: rdata_c = x_oee;
            8'h0A: rdata_c = x_oeo;
            8'h0B: rdata_c = x_os;
            8'h10: rdata_c = {12'd0, ctle};
            8'h11: rdata_c = x_tap1;
            8'h12: rdata_c = x_tap2;
            8'h13: rdata_c = {10'd0, dlev};
            8'h14: rdata_c = x_de;
            8'h15: rdata_c = x_do;
            8'h16: rdata_c = x_ee;
            8'h17: rdata_c = x_eo;
            8'h18: rdata_c = x_s;
            8'h19: rdata_c = {6'd0, pd_err, pd_tap2, cal, spare_pos};
            8'h1A: rdata_c = {7'd0, mon_bad, fail_code};
            8'h20: rdata_c = prbs_errors;
            default: rdata_c = '0;
        endcase
    end
endmodule
