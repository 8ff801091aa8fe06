`timescale 1ns/1ps

// Two-flop synchroniser, active at once on hold and released on the second clock edge after hold falls
module dabtap_sync (
    input  logic clk,
    input  logic hold,
    output logic active
);
    logic [1:0] stage;

    always_ff @(posedge clk or posedge hold) begin
        if (hold) stage <= 2'b11;
        else      stage <= {stage[0], 1'b0};
    end

    assign active = stage[1];
endmodule
