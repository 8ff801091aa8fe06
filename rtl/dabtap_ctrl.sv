`timescale 1ns/1ps

// dabtap's logic at f_ref/8, with the master sequencer, dither detection, replica code selection and the
// register block. The reset is released two clocks after rst_n rises. refloss raises a flag at once, since
// the clock stops with the reference, and the flag gates lock and rep_valid at the outputs. The flag is
// released through a synchroniser of the same kind, so the first two updates after a return are discarded.
// The detectors are sampled on the clock's falling edge, half an update before the logic acts on them.
module dabtap_ctrl #(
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
    input  logic        pd_q,
    input  logic        hc_q,
    input  logic        mon_q,
    input  logic        refloss,

    output logic [5:0]  cm,
    output logic [1:0]  bm,
    output logic [47:0] rd,
    output logic [15:0] rbd,
    output logic        upd,
    output logic        lock,
    output logic        lol,
    output logic        rep_valid,
    output logic        cal_fail,

    input  logic        reg_we,
    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata
);
    // reset and reference-loss synchronisers
    logic reset_active;
    logic core_rst_n;
    logic lost;
    logic run;

    dabtap_sync reset_sync (.clk(clk), .hold(!rst_n), .active(reset_active));
    assign core_rst_n = !reset_active;

    dabtap_sync loss_sync (.clk(clk), .hold(refloss || !rst_n), .active(lost));
    assign run = !lost;

    // detector samples
    // pd_q, hc_q and mon_q settle only about half a reference period before clk_div8 rises, which leaves
    // no time for the logic behind them, so they are sampled on the falling edge. That edge comes four
    // reference periods after the codes change, long enough for a decision on the new code.
    logic pd_sample;
    logic hc_sample;
    logic mon_sample;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pd_sample  <= 1'b0;
            hc_sample  <= 1'b0;
            mon_sample <= 1'b0;
        end else begin
            pd_sample  <= pd_q;
            hc_sample  <= hc_q;
            mon_sample <= mon_q;
        end
    end

    // registers
    logic        enable;
    logic        hyst_en;
    logic        warm_start;
    logic [2:0]  hyst_limit;
    logic [1:0]  preset_band;
    logic [5:0]  preset_code;
    logic        override_en;
    logic [8:0]  override_r;
    logic [1:0]  override_band;
    logic [15:0] retrim_interval;
    logic        status_read;

    // internal status
    logic        locked;
    logic        holding;
    logic        rep_ready;
    logic [1:0]  seq_state;
    logic        seq_step;
    logic [5:0]  dither_a;
    logic [5:0]  dither_b;
    logic [1:0]  dither_band;
    logic [8:0]  rep_r;
    logic [1:0]  rep_band;
    logic [2:0]  rep_state;
    logic        rep_sign;
    logic        search_failed;
    logic        refloss_seen;
    logic        booted;

    dabtap_regs #(
        .ENABLE      (ENABLE),
        .HYST_EN     (HYST_EN),
        .WARM_START  (WARM_START),
        .HYST_LIMIT  (HYST_LIMIT),
        .PRESET_BAND (PRESET_BAND),
        .PRESET_CODE (PRESET_CODE),
        .RETRIM      (RETRIM)
    ) regs (
        .clk             (clk),
        .rst_n           (core_rst_n),
        .reg_we          (reg_we),
        .reg_addr        (reg_addr),
        .reg_wdata       (reg_wdata),
        .reg_rdata       (reg_rdata),
        .enable          (enable),
        .hyst_en         (hyst_en),
        .warm_start      (warm_start),
        .hyst_limit      (hyst_limit),
        .preset_band     (preset_band),
        .preset_code     (preset_code),
        .override_en     (override_en),
        .override_r      (override_r),
        .override_band   (override_band),
        .retrim_interval (retrim_interval),
        .lock            (lock),
        .rep_valid       (rep_valid),
        .lol             (lol),
        .refloss_seen    (refloss_seen),
        .cal_fail        (cal_fail),
        .search_failed   (search_failed),
        .band            (bm),
        .code            (cm),
        .seq_state       (seq_state),
        .rep_r           (rep_r),
        .rep_band        (rep_band),
        .rep_state       (rep_state),
        .rep_sign        (rep_sign),
        .dither_a        (dither_a),
        .dither_b        (dither_b),
        .dither_band     (dither_band),
        .status_read     (status_read)
    );

    // master loop
    dabtap_seq #(
        .RESET_BAND (WARM_START ? PRESET_BAND : 2'd0),
        .RESET_CODE (WARM_START ? PRESET_CODE : 6'd0)
    ) seq (
        .clk         (clk),
        .rst_n       (core_rst_n),
        .enable      (enable),
        .run         (run),
        .warm_start  (warm_start),
        .preset_band (preset_band),
        .preset_code (preset_code),
        .pd_q        (pd_sample),
        .hc_q        (hc_sample),
        .locked      (locked),
        .band        (bm),
        .code        (cm),
        .state       (seq_state),
        .step        (seq_step),
        .cal_fail    (cal_fail)
    );

    dabtap_dither dither (
        .clk         (clk),
        .rst_n       (core_rst_n),
        .clear       (!enable || !run),
        .step        (seq_step),
        .tracking    (seq_state == 2'd2),
        .hyst_en     (hyst_en),
        .hyst_limit  (hyst_limit),
        .band        (bm),
        .code        (cm),
        .lol_clear   (status_read || !enable),
        .lock        (locked),
        .lol         (lol),
        .dither_a    (dither_a),
        .dither_b    (dither_b),
        .dither_band (dither_band)
    );

    // The dither block drops its lock one update after a restart or a band move, so we gate it with the
    // sequencer's own state to drop lock on the update that makes the move.
    assign holding = locked && (seq_state == 2'd2) && (bm == dither_band);

    // replica, leaving reset at the master's start code so that rep_retime does too
    dabtap_replica #(
        .RESET_R    (WARM_START ? {PRESET_CODE, 3'b000} : 9'd0),
        .RESET_BAND (WARM_START ? PRESET_BAND : 2'd0)
    ) replica (
        .clk             (clk),
        .rst_n           (core_rst_n),
        .enable          (enable),
        .run             (run),
        .mon_q           (mon_sample),
        .lock            (holding),
        .cal_fail        (cal_fail),
        .master_band     (bm),
        .master_code     (cm),
        .dither_a        (dither_a),
        .dither_b        (dither_b),
        .dither_band     (dither_band),
        .retrim_interval (retrim_interval),
        .override_en     (override_en),
        .override_r      (override_r),
        .override_band   (override_band),
        .r               (rep_r),
        .rb              (rep_band),
        .upd             (upd),
        .valid           (rep_ready),
        .search_failed   (search_failed),
        .sign            (rep_sign),
        .state           (rep_state)
    );

    dabtap_rep_code rep_code (
        .r    (rep_r),
        .band (rep_band),
        .rd   (rd),
        .rbd  (rbd)
    );

    // refloss seen, ignoring the two clocks after reset when the flag is also up
    always_ff @(posedge clk or negedge core_rst_n) begin
        if (!core_rst_n) begin
            booted       <= 1'b0;
            refloss_seen <= 1'b0;
        end else begin
            if (!lost) booted <= 1'b1;
            if (lost && booted)   refloss_seen <= 1'b1;
            else if (status_read) refloss_seen <= 1'b0;
        end
    end

    assign lock      = holding && !lost;
    assign rep_valid = rep_ready && lock;
endmodule
