`timescale 1ns/1ps

// Master sequencer. A cold start sweeps up from band 0 code 0 and ignores "too long" until the first
// "too short" puts the line between T/2 and T, and TRACK then moves the code by one per decision. Band
// moves keep the code within 2..61 wherever a neighbouring band exists, and a move up goes back to SWEEP
// because the line is then below T. cal_fail freezes the codes until reset once the range runs out or HC
// sees a long line in SWEEP more than HC_RESTARTS times since reset.
module dabtap_seq #(
    parameter logic [1:0] RESET_BAND = 2'd0,
    parameter logic [5:0] RESET_CODE = 6'd0
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       run,
    input  logic       warm_start,
    input  logic [1:0] preset_band,
    input  logic [5:0] preset_code,
    input  logic       pd_q,
    input  logic       hc_q,
    input  logic       locked,
    output logic [1:0] band,
    output logic [5:0] code,
    output logic [1:0] state,
    output logic       step,
    output logic       cal_fail
);
    localparam logic [1:0] S_IDLE  = 2'd0;
    localparam logic [1:0] S_SWEEP = 2'd1;
    localparam logic [1:0] S_TRACK = 2'd2;
    localparam logic [1:0] S_FAIL  = 2'd3;

    // A bias still settling after reset leaves the line slow for the first updates, and HC reads high
    // while it passes 4T/3, so HC in SWEEP restarts the sweep up to seven times before cal_fail. In the
    // model a line 9 times slow takes one restart when it settles in 60 ns and four in 160 ns. A line that
    // is really too long fails after eight climbs in place of one.
    localparam logic [2:0] HC_RESTARTS = 3'd7;

    logic       fresh;
    logic [1:0] long_run;
    logic [2:0] restarts;

    logic [1:0] state_next;
    logic [1:0] band_next;
    logic       fresh_next;
    logic [1:0] long_run_next;
    logic [2:0] restarts_next;
    logic       load;
    logic [5:0] load_code;
    logic       up;
    logic       down;

    logic [5:0] ceiling;
    logic [5:0] floor;
    logic [1:0] start_band;
    logic [5:0] start_code;

    assign ceiling    = (band == 2'd3) ? 6'd63 : 6'd61;
    assign floor      = (band == 2'd0) ? 6'd0  : 6'd2;
    assign start_band = warm_start ? preset_band : 2'd0;
    assign start_code = warm_start ? preset_code : 6'd0;
    assign step       = enable && run && (state == S_SWEEP || state == S_TRACK);
    assign cal_fail   = (state == S_FAIL);

    always_comb begin
        state_next    = state;
        band_next     = band;
        fresh_next    = fresh;
        long_run_next = long_run;
        restarts_next = restarts;
        load          = 1'b0;
        load_code     = code;
        up            = 1'b0;
        down          = 1'b0;

        if (state == S_FAIL) begin
            // cal_fail holds until reset, whatever enable does
            state_next = S_FAIL;
        end else if (!enable) begin
            state_next    = S_IDLE;
            band_next     = start_band;
            load          = 1'b1;
            load_code     = start_code;
            fresh_next    = 1'b0;
            long_run_next = 2'd0;
        end else if (run) begin
            case (state)
                S_IDLE: begin
                    state_next = warm_start ? S_TRACK : S_SWEEP;
                    band_next  = start_band;
                    load       = 1'b1;
                    load_code  = start_code;
                end

                S_SWEEP: begin
                    if (hc_q && restarts == HC_RESTARTS) begin
                        state_next = S_FAIL;
                    end else if (hc_q) begin
                        restarts_next = restarts + 3'd1;
                        band_next     = 2'd0;
                        load          = 1'b1;
                        load_code     = 6'd0;
                    end else if (code >= ceiling) begin
                        if (band == 2'd3) begin
                            state_next = S_FAIL;
                        end else begin
                            band_next = band + 2'd1;
                            load      = 1'b1;
                            load_code = 6'd2;
                        end
                    end else begin
                        up = 1'b1;
                        if (pd_q) begin
                            state_next    = S_TRACK;
                            fresh_next    = 1'b1;
                            long_run_next = 2'd0;
                        end
                    end
                end

                S_TRACK: begin
                    // A TRACK entered from SWEEP stays fresh until lock, not just until one D1 == D3,
                    // because noise near T/2 can make a single verification.
                    if (locked) fresh_next = 1'b0;

                    if (hc_q) begin
                        // a harmonic, so start over from the shortest line
                        state_next = S_SWEEP;
                        band_next  = 2'd0;
                        load       = 1'b1;
                        load_code  = 6'd0;
                        fresh_next = 1'b0;
                    end else if (pd_q) begin
                        long_run_next = 2'd0;
                        if (code >= ceiling) begin
                            if (band == 2'd3) begin
                                state_next = S_FAIL;
                            end else begin
                                state_next = S_SWEEP;
                                band_next  = band + 2'd1;
                                load       = 1'b1;
                                load_code  = 6'd2;
                                fresh_next = 1'b0;
                            end
                        end else begin
                            up = 1'b1;
                        end
                    end else begin
                        long_run_next = (long_run == 2'd3) ? 2'd3 : long_run + 2'd1;
                        if (fresh && !locked && (long_run == 2'd2 || code <= floor)) begin
                            // Either the "too short" that ended the sweep was noise near T/2, or the
                            // reference moved up before the first lock. Sweeping on from here would climb
                            // into HC in the second case, so we start over from the shortest line.
                            state_next = S_SWEEP;
                            band_next  = 2'd0;
                            load       = 1'b1;
                            load_code  = 6'd0;
                            fresh_next = 1'b0;
                        end else if (code <= floor) begin
                            if (band == 2'd0) begin
                                state_next = S_FAIL;
                            end else begin
                                band_next = band - 2'd1;
                                load      = 1'b1;
                                load_code = 6'd61;
                            end
                        end else begin
                            down = 1'b1;
                        end
                    end
                end

                default: begin
                    state_next = S_FAIL;
                end
            endcase
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state    <= S_IDLE;
            band     <= RESET_BAND;
            fresh    <= 1'b0;
            long_run <= 2'd0;
            restarts <= 3'd0;
        end else begin
            state    <= state_next;
            band     <= band_next;
            fresh    <= fresh_next;
            long_run <= long_run_next;
            restarts <= restarts_next;
        end
    end

    dabtap_acc #(.RESET_CODE(RESET_CODE)) acc (
        .clk       (clk),
        .rst_n     (rst_n),
        .load      (load),
        .load_code (load_code),
        .up        (up),
        .down      (down),
        .code      (code)
    );
endmodule
