// crestrx_moncheck: the monitors checked against the word before SS-LMS trusts them.
// While run is high the sequencer holds every slicer on data (cal 0, spare_pos 0: the spare on
// summer e) with dlev driven 0, so each position decides the data bit its monitor carries:
// D_e, E_e and S bit MON_BIT_E of each 32-bit word, D_o and E_o bit MON_BIT_O (the pairing that
// crestrx_sslms uses). For WIN word cycles (2*WIN samples a position) it counts, per position,
// the samples where mon2 disagrees with that bit of word; at the end done rises and bad[i] is
// high where position i disagreed more than MAX times. A monitor at the wrong bit place or lag
// disagrees about half the time (the PRBS bits are uncorrelated), one that alternates, is stuck
// or is noise about half; a monitor that carries its bit disagrees only where the summer
// output sits inside a latch's dead band (docs/logic.md, Monitor check, gives the figures).
module crestrx_moncheck #(
    parameter int MON_BIT_E = 30,
    parameter int MON_BIT_O = 31,
    parameter int WIN = 256,        // word cycles counted
    parameter int MAX = 64          // disagreements allowed a position (of 2*WIN samples)
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        run,
    input  logic [63:0] word,
    input  logic [9:0]  mon2,
    output logic        done,
    output logic [4:0]  bad
);
    localparam int CW = $clog2(2 * WIN + 1);
    localparam int TW = $clog2(WIN + 1);

    logic [TW-1:0] t;
    logic [CW-1:0] cnt [5];
    logic [1:0]    mis [5];

    // position i's two samples against its bit of the earlier and the later 32-bit word
    always_comb begin
        for (int i = 0; i < 5; i++) begin
            mis[i][0] = mon2[i]     ^ word[(i % 2 == 0) ? MON_BIT_E : MON_BIT_O];
            mis[i][1] = mon2[5 + i] ^ word[32 + ((i % 2 == 0) ? MON_BIT_E : MON_BIT_O)];
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            t <= '0; done <= 1'b0; bad <= '0;
            for (int i = 0; i < 5; i++) cnt[i] <= '0;
        end else if (!run) begin
            t <= '0; done <= 1'b0; bad <= '0;
            for (int i = 0; i < 5; i++) cnt[i] <= '0;
        end else if (!done) begin
            if (t == TW'(WIN)) begin
                done <= 1'b1;
                for (int i = 0; i < 5; i++) bad[i] <= (cnt[i] > CW'(MAX));
            end else begin
                t <= t + 1'b1;
                for (int i = 0; i < 5; i++)
                    cnt[i] <= cnt[i] + CW'(mis[i][0]) + CW'(mis[i][1]);
            end
        end
    end
endmodule
