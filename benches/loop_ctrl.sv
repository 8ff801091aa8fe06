`timescale 1ns/1ps

// The logic as the loop bench's d_cosim instance sees it. ngspice's Verilator bridge orders ports by
// name and passed a 64-bit output wrongly, so the inputs are one vector and the outputs are main
// (master code, band, upd and flags) and the replica code word in four 16-bit pieces. The warm start
// comes in through dabtap_ctrl's reset-value parameters. The register port is idle, so the logic's own
// search with the monitor on transistors chooses the replica code.
module loop_ctrl #(
    parameter int WARM_START  = 1,
    parameter int PRESET_BAND = 0,
    parameter int PRESET_CODE = 0
) (
    input  logic [5:0]  in,
    output logic [12:0] main,
    output logic [15:0] word0,
    output logic [15:0] word1,
    output logic [15:0] word2,
    output logic [15:0] word3
);
    logic [15:0] unused_rdata;

    dabtap_ctrl #(
        .WARM_START (1'(WARM_START)),
        .PRESET_BAND(2'(PRESET_BAND)),
        .PRESET_CODE(6'(PRESET_CODE))
    ) ctrl (
        .clk(in[5]), .rst_n(in[4]), .pd_q(in[3]), .hc_q(in[2]), .mon_q(in[1]), .refloss(in[0]),
        .cm(main[12:7]), .bm(main[6:5]), .upd(main[4]),
        .lock(main[3]), .lol(main[2]), .rep_valid(main[1]), .cal_fail(main[0]),
        .rd({word0, word1, word2}), .rbd(word3),
        .reg_we(1'b0), .reg_addr(4'h0), .reg_wdata(16'd0), .reg_rdata(unused_rdata)
    );
endmodule
