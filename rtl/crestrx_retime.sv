// crestrx_retime: the 312.5 MHz side of crestrx_ctrl.
// - makes the word clock clk156 = clk312 / 2 (div, a flip-flop that takes the value of its
//   inverse twin ph each cycle, so that div's Q drives clock pins only);
// - captures d[31:0] and mon[4:0] on the rising edge of clk312 (the lane's ck312 rises in the
//   middle of the 3.2 ns during which both are stable: cells/wordclk.sch);
// - delays mon by MON_LAG cycles of clk312 (or d by -MON_LAG when it is negative), so that
//   each mon bit lines up with the word of d that carries the same bit (mon runs MON_LAG
//   words ahead of d);
// - pairs two successive 32-bit words into word[63:0] (word[31:0] the earlier, word[0] the
//   earliest bit) and their two mon samples into mon2[9:0] (mon2[4:0] with word[31:0]).
// - synchronises the release of rst_n: two flip-flops on clk312 (rst312_n, this module's own
//   reset) and, cleared by it, two on clk156 (rst156_n, the word clock's reset).
// The pair is built on clk312 and loaded into pair_w / pair_m on the clk312 edge on which
// clk156 falls, so it is stable for a whole clk312 period on each side of the rising edge of
// clk156 that takes it into word / mon2: that crossing holds with any skew between the two
// clocks below 3.2 ns (the SDC states it: rtl/sta/crestrx_ctrl.sdc). word and mon2 are
// flip-flops on clk156, so every path from them into the word-clock logic has a whole word
// period.
module crestrx_retime #(
    parameter int MON_LAG = 0   // clk312 cycles (words) by which mon runs ahead of d
) (
    input  logic        clk312,
    input  logic        rst_n,     // asynchronous, unsynchronised
    input  logic [31:0] d,
    input  logic [4:0]  mon,
    output logic        clk156,
    output logic        rst156_n,  // rst_n's release synchronised to clk156
    output logic [63:0] word,
    output logic [9:0]  mon2
);
    logic [31:0] d_q, d_first;
    logic [4:0]  mon_q, mon_al, mon_first;
    logic        div;      // the word clock: its Q drives clock pins only
    logic        ph;       // always the inverse of div: the pairing's select and div's next
                           // value, so that no data path starts on the clock net
    logic [63:0] pair_w;
    logic [9:0]  pair_m;

    // reset synchronisers: clk312 first, then clk156 (clk156 runs only once rst312_n is high)
    logic [1:0] rs312, rs156;
    logic       rst312_n;
    always_ff @(posedge clk312 or negedge rst_n) begin
        if (!rst_n) rs312 <= 2'b00;
        else        rs312 <= {rs312[0], 1'b1};
    end
    assign rst312_n = rs312[1];
    always_ff @(posedge clk156 or negedge rst312_n) begin
        if (!rst312_n) rs156 <= 2'b00;
        else           rs156 <= {rs156[0], 1'b1};
    end
    assign rst156_n = rs156[1];

    // Lining up: mon is delayed by MON_LAG stages behind its capture flip-flop; a negative
    // MON_LAG (d ahead of mon) delays d by -MON_LAG stages instead.
    localparam int LM = (MON_LAG > 0) ? MON_LAG : 0;
    localparam int LD = (MON_LAG < 0) ? -MON_LAG : 0;
    logic [31:0] d_al;
    generate
        if (LM == 0) begin : g_mon_nolag
            assign mon_al = mon_q;
        end else begin : g_mon_lag
            logic [4:0] dl [LM];
            always_ff @(posedge clk312 or negedge rst312_n) begin
                if (!rst312_n) begin
                    for (int k = 0; k < LM; k++) dl[k] <= '0;
                end else begin
                    dl[0] <= mon_q;
                    for (int k = 1; k < LM; k++) dl[k] <= dl[k-1];
                end
            end
            assign mon_al = dl[LM-1];
        end
        if (LD == 0) begin : g_d_nolag
            assign d_al = d_q;
        end else begin : g_d_lag
            logic [31:0] dd [LD];
            always_ff @(posedge clk312 or negedge rst312_n) begin
                if (!rst312_n) begin
                    for (int k = 0; k < LD; k++) dd[k] <= '0;
                end else begin
                    dd[0] <= d_q;
                    for (int k = 1; k < LD; k++) dd[k] <= dd[k-1];
                end
            end
            assign d_al = dd[LD-1];
        end
    endgenerate

    always_ff @(posedge clk312 or negedge rst312_n) begin
        if (!rst312_n) begin
            d_q       <= '0;
            mon_q     <= '0;
            div       <= 1'b0;
            ph        <= 1'b1;
            d_first   <= '0;
            mon_first <= '0;
            pair_w    <= '0;
            pair_m    <= '0;
        end else begin
            d_q   <= d;
            mon_q <= mon;
            div   <= ph;
            ph    <= ~ph;
            if (ph) begin
                // clk156 rises at this edge: keep the earlier word of the pair
                d_first   <= d_al;
                mon_first <= mon_al;
            end else begin
                // clk156 falls at this edge: load the pair, stable around the next rise
                pair_w <= {d_al, d_first};
                pair_m <= {mon_al, mon_first};
            end
        end
    end

    // the pair onto the word clock
    always_ff @(posedge clk156 or negedge rst156_n) begin
        if (!rst156_n) begin
            word <= '0;
            mon2 <= '0;
        end else begin
            word <= pair_w;
            mon2 <= pair_m;
        end
    end

    assign clk156 = div;
endmodule
