`timescale 1ns/1ps

// Master code accumulator: +-1 per update, saturating at 0 and 63, with a load for band moves
module dabtap_acc #(
    parameter logic [5:0] RESET_CODE = 6'd0
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       load,
    input  logic [5:0] load_code,
    input  logic       up,
    input  logic       down,
    output logic [5:0] code
);
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)                      code <= RESET_CODE;
        else if (load)                   code <= load_code;
        else if (up && code != 6'd63)    code <= code + 6'd1;
        else if (down && code != 6'd0)   code <= code - 6'd1;
    end
endmodule
