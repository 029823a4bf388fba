// crestrx_search: search of one slicer's trim code on its monitor bit, by bracketing.
// While run is high the position is shorted at its summer's replica common mode, so its
// decision is the sign of (offset - trim): mon = 1 asks for a higher trim code. Each step
// waits BLANK word cycles (the code's way through the lane and the monitor), then counts the
// ones among the 2*WIN monitor samples of WIN word cycles. A window is decisive only when it is
// saturated: at least 2*WIN - SAT ones ("raise") or at most SAT ("lower"). Anything between
// decides nothing: it is no reversal and sets no direction (a monitor that alternates from
// word to word, or is noise, never saturates). The code sweeps by one each window in its
// direction (up until a window has been decisive) and turns on a decisive window of the other
// sign (a reversal). It keeps the highest code that read "raise" (lo) and the lowest that read
// "lower" (hi). Outside the latch's dead band the two are ordered, lo < hi; inside it the
// decisions carry no sign and may still saturate, since the monitor sees one decision in 16 of
// its slicer and a latch that alternates from decision to decision looks constant there, of
// either sign; then lo and hi overlap by the dead band. Either way the offset is cancelled near
// their middle: after REV reversals the code is set to (lo + hi + 1) >> 1, a code between
// codes the sweep went through, and done rises; the code then stays until run falls. A monitor
// that never saturates sweeps to a rail and stays there, as does an offset beyond the trim
// range or a dead trim DAC: done never rises and the sequencer's time-out reports the failure.
// When run falls before done, the code goes back to the one it had when run rose (an abandoned
// auto-zero leaves the slicer as it was). The code is W bits, two's complement:
// -2^(W-1) .. 2^(W-1) - 1 (W = 7 on the lane: -64..+63). docs/logic.md, Trim search, gives the
// limits' reasons.
module crestrx_search #(
    parameter int W     = 7,
    parameter int WIN   = 8,
    parameter int BLANK = 4,
    parameter int SAT   = 1,
    parameter int REV   = 2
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

    logic [CW-1:0] ones, ones_n;
    logic [TW-1:0] t;
    logic [2:0]    rev;
    logic          dir_up, dir_set;        // sweep direction; set by a decisive window
    logic          have_lo, have_hi;
    logic signed [W-1:0] lo, hi, start;
    logic          fin;                    // bracket found: code at its middle
    logic          running;                // run was high last cycle
    logic          sat_up, sat_dn, at_top, at_bot;
    logic signed [W:0] mid;

    assign ones_n = ones + CW'(m[0]) + CW'(m[1]);
    assign sat_up = (ones_n >= CW'(2 * WIN - SAT));
    assign sat_dn = (ones_n <= CW'(SAT));
    assign at_top = (code == W'((1 << (W - 1)) - 1));
    assign at_bot = (code == W'(1 << (W - 1)));
    assign mid    = ({lo[W-1], lo} + {hi[W-1], hi} + (W+1)'(1)) >>> 1;
    assign done   = hold || fin;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code <= '0; ones <= '0; t <= '0; rev <= '0;
            dir_up <= 1'b1; dir_set <= 1'b0; have_lo <= 1'b0; have_hi <= 1'b0;
            lo <= '0; hi <= '0; start <= '0; fin <= 1'b0; running <= 1'b0;
        end else if (init) begin
            code <= init_val; ones <= '0; t <= '0; rev <= '0;
            dir_up <= 1'b1; dir_set <= 1'b0; have_lo <= 1'b0; have_hi <= 1'b0;
            lo <= '0; hi <= '0; start <= init_val; fin <= 1'b0; running <= 1'b0;
        end else begin
            running <= run && !hold;
            if (hold) begin
                code <= hold_val;
            end else if (!run && running && !fin) begin
                code <= start;                 // abandoned before done: back to where it began
            end
            if (!run || hold) begin
                ones <= '0; t <= '0; rev <= '0;
                dir_up <= 1'b1; dir_set <= 1'b0; have_lo <= 1'b0; have_hi <= 1'b0;
                fin <= 1'b0;
                if (!running || hold) start <= hold ? hold_val : code;
            end else if (fin) begin
                ;                              // bracket found: hold the code until run falls
            end else if (t < TW'(BLANK)) begin
                t    <= t + 1'b1;
                ones <= '0;
            end else if (t < TW'(BLANK + WIN - 1)) begin
                t    <= t + 1'b1;
                ones <= ones_n;
            end else begin
                // end of the window: note a decisive one, then one step of the sweep
                t    <= '0;
                ones <= '0;
                if (sat_up) begin
                    if (!have_lo || code > lo) lo <= code;
                    have_lo <= 1'b1;
                    if (dir_set && !dir_up && rev != 3'd7) rev <= rev + 1'b1;
                    dir_up <= 1'b1; dir_set <= 1'b1;
                end else if (sat_dn) begin
                    if (!have_hi || code < hi) hi <= code;
                    have_hi <= 1'b1;
                    if (dir_set && dir_up && rev != 3'd7) rev <= rev + 1'b1;
                    dir_up <= 1'b0; dir_set <= 1'b1;
                end
                if (rev >= 3'(REV) && have_lo && have_hi) begin
                    fin  <= 1'b1;
                    code <= mid[W-1:0];
                end else if ((sat_up || (!sat_dn && dir_up)) && !at_top) begin
                    code <= code + W'(1);
                end else if ((sat_dn || (!sat_up && !dir_up)) && !at_bot) begin
                    code <= code - W'(1);
                end
            end
        end
    end
endmodule
