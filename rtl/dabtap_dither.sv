`timescale 1ns/1ps

// Dither detection and lock. The present (band, code) is D1, and D2..D4 hold the earlier updates. A
// verification is D1 == D3 with D2 different and no band move in the window, which a two-value pattern
// passes at every update and a three-value pattern at every other one. HYST_LIMIT verifications in a row
// set lock, and HYST_LIMIT + 1 updates in a row without the pattern set lol and drop lock, because a
// three-value pattern always leaves one update without it.
module dabtap_dither (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       clear,
    input  logic       step,
    input  logic       tracking,
    input  logic       hyst_en,
    input  logic [2:0] hyst_limit,
    input  logic [1:0] band,
    input  logic [5:0] code,
    input  logic       lol_clear,
    output logic       lock,
    output logic       lol,
    output logic [5:0] dither_a,
    output logic [5:0] dither_b,
    output logic [1:0] dither_band
);
    logic [1:0] band2, band3, band4;
    logic [5:0] code2, code3, code4;
    logic [1:0] fill;
    logic [3:0] miss;
    logic [2:0] count;

    logic [2:0] limit;
    logic       verify;
    logic       band_moved;
    logic       three_value;
    logic [3:0] miss_next;
    logic [2:0] count_next;
    logic       lose;

    assign limit = (!hyst_en || hyst_limit == 3'd0) ? 3'd1 : hyst_limit;

    assign band_moved = (fill != 2'd0) && (band != band2);
    assign verify     = (fill >= 2'd2) && !band_moved && (band2 == band3)
                        && (code == code3) && (code != code2);

    // a gap since the last verification marks A,X,B,X, whose ends are D2 and D4
    assign three_value = verify && (miss != 4'd0) && (fill == 2'd3)
                         && (band4 == band) && (code4 != code2);

    assign miss_next  = verify ? 4'd0 : ((miss == 4'd15) ? 4'd15 : miss + 4'd1);
    assign count_next = verify ? ((count == 3'd7) ? 3'd7 : count + 3'd1)
                               : ((miss_next >= 4'd2) ? 3'd0 : count);
    assign lose       = band_moved || (miss_next > {1'b0, limit});

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            band2 <= 2'd0; band3 <= 2'd0; band4 <= 2'd0;
            code2 <= 6'd0; code3 <= 6'd0; code4 <= 6'd0;
            fill        <= 2'd0;
            miss        <= 4'd15;
            count       <= 3'd0;
            lock        <= 1'b0;
            lol         <= 1'b0;
            dither_a    <= 6'd0;
            dither_b    <= 6'd0;
            dither_band <= 2'd0;
        end else begin
            if (lol_clear) lol <= 1'b0;

            if (clear) begin
                fill  <= 2'd0;
                miss  <= 4'd15;
                count <= 3'd0;
                lock  <= 1'b0;
            end else if (!tracking) begin
                if (lock) lol <= 1'b1;
                lock  <= 1'b0;
                count <= 3'd0;
            end

            if (!clear && step) begin
                band2 <= band;  code2 <= code;
                band3 <= band2; code3 <= code2;
                band4 <= band3; code4 <= code3;
                fill  <= (fill == 2'd3) ? 2'd3 : fill + 2'd1;
                miss  <= miss_next;
                count <= tracking ? count_next : 3'd0;

                if (verify) begin
                    dither_band <= band;
                    if (three_value) begin
                        dither_a <= (code2 < code4) ? code2 : code4;
                        dither_b <= (code2 < code4) ? code4 : code2;
                    end else begin
                        dither_a <= (code < code2) ? code : code2;
                        dither_b <= (code < code2) ? code2 : code;
                    end
                end

                if (tracking) begin
                    if (lock && lose) begin
                        lock <= 1'b0;
                        lol  <= 1'b1;
                    end else if (!lock && !band_moved && count_next >= limit) begin
                        lock <= 1'b1;
                    end
                    if (band_moved) count <= 3'd0;
                end
            end
        end
    end
endmodule
