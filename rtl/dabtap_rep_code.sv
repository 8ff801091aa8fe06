`timescale 1ns/1ps

// Replica code word, where r = 8c + k gives c+1 to the first k elements of the order 1,5,3,7,2,6,4,8
module dabtap_rep_code (
    input  logic [8:0]  r,
    input  logic [1:0]  band,
    output logic [47:0] rd,
    output logic [15:0] rbd
);
    logic [8:0] r_clamped;
    logic [5:0] coarse;
    logic [2:0] extra;
    logic [7:0] first_ranks;

    assign r_clamped = (r > 9'd504) ? 9'd504 : r;
    assign coarse    = r_clamped[8:3];
    assign extra     = r_clamped[2:0];

    // bit j is set for ranks 0 .. extra-1, which take c+1
    assign first_ranks = ~(8'hFF << extra);

    // an element's rank in the order is the bit reversal of its index
    for (genvar e = 0; e < 8; e++) begin : element
        localparam logic [2:0] INDEX = 3'(e);
        localparam logic [2:0] RANK  = {INDEX[0], INDEX[1], INDEX[2]};

        assign rd[6*e +: 6]  = first_ranks[RANK] ? coarse + 6'd1 : coarse;
        assign rbd[2*e +: 2] = band;
    end
endmodule
