// crestrx_search: sign-sign search of one slicer's trim code on its monitor bit.
// While run is high the position is shorted at its summer's replica common mode, so its
// decision is the sign of (offset - trim): mon = 1 asks for a higher trim code. Each step
// waits BLANK word cycles (the code's way through the lane and the monitor), then counts the
// ones among the 2*WIN monitor samples of WIN word cycles: more than half ones raises the code
// by one, fewer than half lowers it, exactly half counts as a reversal with no step. done is
// high once REV reversals were seen since run rose (the code dithers about the point where the
// slicer's offset is cancelled), or while the code is held by an override. A code that keeps
// running into its end (offset beyond the trim range, dead trim DAC) never reverses: the
// sequencer's time-out then reports the failure. The code is W bits, two's complement:
// -2^(W-1) .. 2^(W-1) - 1 (W = 7 on the lane: -64..+63).
module crestrx_search #(
    parameter int W     = 7,
    parameter int WIN   = 8,
    parameter int BLANK = 3,
    parameter int REV   = 3
) (
    input  logic                clk,
    input  logic                rst_n,
    input  logic                init,      // load the code with init_val (training start)
    input  logic signed [W-1:0] init_val,
    input  logic                run,
    input  logic [1:0]          m,         // this position's two monitor samples of the word
    input  logic                hold,      // override: the code follows hold_val
    input  logic signed [W-1:0] hold_val,
    output logic signed [W-1:0] code,
    output logic                done
);
    localparam int CW = $clog2(2 * WIN + 1);
    localparam int TW = $clog2(WIN + BLANK + 1);

    logic [CW-1:0] ones;
    logic [TW-1:0] t;
    logic [2:0]    rev;
    logic          last_up, last_valid;
    logic [CW-1:0] ones_n;
    logic          up, dn, at_top, at_bot;

    assign ones_n = ones + CW'(m[0]) + CW'(m[1]);
    assign up     = (ones_n > CW'(WIN));
    assign dn     = (ones_n < CW'(WIN));
    assign at_top = (code == W'((1 << (W - 1)) - 1));
    assign at_bot = (code == W'(1 << (W - 1)));
    assign done   = hold || (rev >= 3'(REV));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code       <= '0;
            ones       <= '0;
            t          <= '0;
            rev        <= '0;
            last_up    <= 1'b0;
            last_valid <= 1'b0;
        end else if (init) begin
            code       <= init_val;
            ones       <= '0;
            t          <= '0;
            rev        <= '0;
            last_valid <= 1'b0;
        end else begin
            if (hold) code <= hold_val;
            if (!run || hold) begin
                ones       <= '0;
                t          <= '0;
                rev        <= '0;
                last_valid <= 1'b0;
            end else if (t < TW'(BLANK)) begin
                t    <= t + 1'b1;
                ones <= '0;
            end else if (t < TW'(BLANK + WIN - 1)) begin
                t    <= t + 1'b1;
                ones <= ones_n;
            end else begin
                // end of the window: one sign-sign step
                t    <= '0;
                ones <= '0;
                if (up || dn) begin
                    if (last_valid && (last_up != up) && rev != 3'd7) rev <= rev + 1'b1;
                    last_up    <= up;
                    last_valid <= 1'b1;
                    if (up && !at_top) code <= code + W'(1);
                    if (dn && !at_bot) code <= code - W'(1);
                end else if (rev != 3'd7) begin
                    rev <= rev + 1'b1;
                end
            end
        end
    end
endmodule
