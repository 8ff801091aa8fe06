`timescale 1ns/1ps

// Clock gate: the enable is latched while clk is low and ANDed with clk, so gated_clk never glitches
module dabtap_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);
    logic enable_latched;

    always_latch begin
        if (!clk) enable_latched = enable;
    end

    assign gated_clk = clk & enable_latched;
endmodule
