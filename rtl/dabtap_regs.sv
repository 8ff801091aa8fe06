`timescale 1ns/1ps

// Register block on the synchronous port, mapped as in the logic's register table. The settings change
// only on a host write, so they sit on a clock gated by reg_we and draw no clock power in between.
module dabtap_regs #(
    parameter logic        ENABLE      = 1'b1,
    parameter logic        HYST_EN     = 1'b1,
    parameter logic        WARM_START  = 1'b0,
    parameter logic [2:0]  HYST_LIMIT  = 3'd3,
    parameter logic [1:0]  PRESET_BAND = 2'd0,
    parameter logic [5:0]  PRESET_CODE = 6'd0,
    parameter logic [15:0] RETRIM      = 16'd256
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        reg_we,
    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata,

    output logic        enable,
    output logic        hyst_en,
    output logic        warm_start,
    output logic [2:0]  hyst_limit,
    output logic [1:0]  preset_band,
    output logic [5:0]  preset_code,
    output logic        override_en,
    output logic [8:0]  override_r,
    output logic [1:0]  override_band,
    output logic [15:0] retrim_interval,

    input  logic        lock,
    input  logic        rep_valid,
    input  logic        lol,
    input  logic        refloss_seen,
    input  logic        cal_fail,
    input  logic        search_failed,
    input  logic [1:0]  band,
    input  logic [5:0]  code,
    input  logic [1:0]  seq_state,
    input  logic [8:0]  rep_r,
    input  logic [1:0]  rep_band,
    input  logic [2:0]  rep_state,
    input  logic        rep_sign,
    input  logic [5:0]  dither_a,
    input  logic [5:0]  dither_b,
    input  logic [1:0]  dither_band,
    output logic        status_read
);
    localparam logic [3:0] A_CONTROL  = 4'h0;
    localparam logic [3:0] A_HYST     = 4'h1;
    localparam logic [3:0] A_PRESET   = 4'h2;
    localparam logic [3:0] A_OVERRIDE = 4'h3;
    localparam logic [3:0] A_RETRIM   = 4'h4;
    localparam logic [3:0] A_STATUS   = 4'h8;
    localparam logic [3:0] A_REPLICA  = 4'h9;
    localparam logic [3:0] A_DITHER   = 4'hA;

    logic [15:0] read_value;

    // Any edge with the status address and no write counts as a read, which clears lol and refloss seen.
    assign status_read = !reg_we && (reg_addr == A_STATUS);

    always_comb begin
        case (reg_addr)
            A_CONTROL:  read_value = {13'd0, warm_start, hyst_en, enable};
            A_HYST:     read_value = {13'd0, hyst_limit};
            A_PRESET:   read_value = {6'd0, preset_band, 2'd0, preset_code};
            A_OVERRIDE: read_value = {override_en, 1'b0, override_band, 3'd0, override_r};
            A_RETRIM:   read_value = retrim_interval;
            A_STATUS:   read_value = {seq_state, code, band, search_failed, cal_fail,
                                      refloss_seen, lol, rep_valid, lock};
            A_REPLICA:  read_value = {1'b0, rep_sign, rep_state, rep_band, rep_r};
            A_DITHER:   read_value = {2'd0, dither_band, dither_b, dither_a};
            default:    read_value = 16'd0;
        endcase
    end

    // read data follows the address by one clock
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reg_rdata <= 16'd0;
        else        reg_rdata <= read_value;
    end

    // settings
    logic write_clk;

    dabtap_clock_gate write_gate (.clk(clk), .enable(reg_we), .gated_clk(write_clk));

    always_ff @(posedge write_clk or negedge rst_n) begin
        if (!rst_n) begin
            enable          <= ENABLE;
            hyst_en         <= HYST_EN;
            warm_start      <= WARM_START;
            hyst_limit      <= HYST_LIMIT;
            preset_band     <= PRESET_BAND;
            preset_code     <= PRESET_CODE;
            override_en     <= 1'b0;
            override_r      <= 9'd0;
            override_band   <= 2'd0;
            retrim_interval <= RETRIM;
        end else begin
            case (reg_addr)
                A_CONTROL: begin
                    enable     <= reg_wdata[0];
                    hyst_en    <= reg_wdata[1];
                    warm_start <= reg_wdata[2];
                end
                A_HYST:   hyst_limit <= reg_wdata[2:0];
                A_PRESET: begin
                    preset_code <= reg_wdata[5:0];
                    preset_band <= reg_wdata[9:8];
                end
                A_OVERRIDE: begin
                    override_r    <= reg_wdata[8:0];
                    override_band <= reg_wdata[13:12];
                    override_en   <= reg_wdata[15];
                end
                A_RETRIM: retrim_interval <= reg_wdata;
                default: ;
            endcase
        end
    end
endmodule
