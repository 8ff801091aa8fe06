`timescale 1fs/1fs

// Settling run: dabtap_ctrl around behavioural lines, detectors, divider and rep_retime fitted at a corner
module settle_tb #(
    parameter int PRESET_BAND = 0,
    parameter int PRESET_CODE = 0
);
    localparam int RESET_UPDATES = 4;
    localparam int HELD_UPDATES  = 4;

    // run settings
    longint period;
    longint ref_buf_delay;
    longint tap_buf_delay;
    longint divider_delay;
    longint clk_to_q;
    longint offset_pd;
    longint offset_mon;
    longint latch_delay;
    longint max_updates;
    string  table_path;
    string  trace_path;

    logic [31:0] line_table [0:255];

    function automatic longint setting(string name);
        longint value;
        if (!$value$plusargs({name, "=%d"}, value))
            $fatal(1, "settle_tb: plusarg +%s is missing", name);
        return value;
    endfunction

    function automatic real element_delay(logic [1:0] band, logic [5:0] code);
        return real'(line_table[{band, code}]) / 8.0;
    endfunction

    initial begin : settings
        int handle;

        period        = setting("period_fs");
        ref_buf_delay = setting("ref_buf_fs");
        tap_buf_delay = setting("tap_buf_fs");
        divider_delay = setting("divider_fs");
        clk_to_q      = setting("clk_to_q_fs");
        offset_pd     = setting("off_pd_fs");
        offset_mon    = setting("off_mon_fs");
        latch_delay   = setting("latch_fs");
        max_updates   = setting("max_updates");
        if (!$value$plusargs("table=%s", table_path)) $fatal(1, "settle_tb: plusarg +table is missing");
        if (!$value$plusargs("trace=%s", trace_path)) $fatal(1, "settle_tb: plusarg +trace is missing");
        if (period < 1000 || ref_buf_delay < 0 || tap_buf_delay < 0 || divider_delay < 0 || clk_to_q < 0
            || latch_delay < 0 || max_updates < 1)
            $fatal(1, "settle_tb: a period, delay or count is out of range");

        handle = $fopen(table_path, "r");
        if (handle == 0) $fatal(1, "settle_tb: cannot open the line table %s", table_path);
        $fclose(handle);
        for (int index = 0; index < 256; index++) line_table[index] = 'x;
        $readmemh(table_path, line_table);
        for (int index = 0; index < 256; index++)
            if ($isunknown(line_table[index]) || line_table[index] == 0)
                $fatal(1, "settle_tb: line table %s has no valid entry for band %0d code %0d",
                       table_path, index / 64, index % 64);
    end

    // reference and ref_buf
    logic reference = 1'b0;
    logic buffered  = 1'b0;

    initial begin
        #1;
        forever begin
            #(period / 2) reference = 1'b1;
            #(period - period / 2) reference = 1'b0;
        end
    end

    always @(reference) buffered <= #(ref_buf_delay) reference;

    // logic
    logic        clk_div8 = 1'b0;
    logic        rst_n;
    logic        pd_q;
    logic        hc_q;
    logic        mon_q;
    logic [5:0]  cm;
    logic [1:0]  bm;
    logic [47:0] rd;
    logic [15:0] rbd;
    logic        upd;
    logic        lock;
    logic        lol;
    logic        rep_valid;
    logic        cal_fail;
    logic [15:0] unused_rdata;

    dabtap_ctrl #(
        .WARM_START  (1'b1),
        .PRESET_BAND (2'(PRESET_BAND)),
        .PRESET_CODE (6'(PRESET_CODE))
    ) ctrl (
        .clk       (clk_div8),
        .rst_n     (rst_n),
        .pd_q      (pd_q),
        .hc_q      (hc_q),
        .mon_q     (mon_q),
        .refloss   (1'b0),
        .cm        (cm),
        .bm        (bm),
        .rd        (rd),
        .rbd       (rbd),
        .upd       (upd),
        .lock      (lock),
        .lol       (lol),
        .rep_valid (rep_valid),
        .cal_fail  (cal_fail),
        .reg_we    (1'b0),
        .reg_addr  (4'd0),
        .reg_wdata (16'd0),
        .reg_rdata (unused_rdata)
    );

    // lines, node 0 is the line input
    logic [8:0] master_node  = '0;
    logic [8:0] master_tap   = '0;
    logic [8:0] replica_node = '0;
    logic [8:0] replica_tap  = '0;

    // replica codes as rep_retime applies them, element e at index e-1
    logic [5:0] replica_code [0:7];
    logic [1:0] replica_band [0:7];
    logic [7:0] window_sync = '0;
    int         window_violations = 0;

    always @(buffered) begin
        master_node[0]  = buffered;
        replica_node[0] = buffered;
    end

    for (genvar e = 1; e <= 8; e++) begin : element
        int inputs  = 0;
        int outputs = 0;

        always @(master_node[e-1]) master_node[e] <= #(element_delay(bm, cm)) master_node[e-1];

        always @(replica_node[e-1]) begin
            inputs++;
            replica_node[e] <= #(element_delay(replica_band[e-1], replica_code[e-1])) replica_node[e-1];
        end
        always @(replica_node[e]) outputs++;

        // rep_retime: upd is taken on the tap's falling edge and the latches load after the next rising
        // edge. In reset the latches stay open, so the element follows rd and rbd at once.
        always @(negedge replica_tap[e] or negedge rst_n)
            if (!rst_n) window_sync[e-1] <= 1'b0;
            else        window_sync[e-1] <= upd;

        always @(rst_n or rd or rbd)
            if (!rst_n) begin
                replica_code[e-1] = rd[6*(e-1) +: 6];
                replica_band[e-1] = rbd[2*(e-1) +: 2];
            end

        always @(posedge replica_tap[e])
            if (rst_n && window_sync[e-1]) begin
                replica_code[e-1] <= #(latch_delay) rd[6*(e-1) +: 6];
                replica_band[e-1] <= #(latch_delay) rbd[2*(e-1) +: 2];
            end

        // a code that moves while an edge is inside the element would cut or stretch a replica pulse
        always @(replica_code[e-1] or replica_band[e-1])
            if (rst_n && inputs != outputs) window_violations++;
    end

    for (genvar k = 0; k <= 8; k++) begin : tap
        always @(master_node[k])  master_tap[k]  <= #(tap_buf_delay) master_node[k];
        always @(replica_node[k]) replica_tap[k] <= #(tap_buf_delay) replica_node[k];
    end

    // detectors, each clocked by tap0 of its line
    settle_sampler pd  (.clock(master_tap[0]),  .data(master_tap[8]),  .offset(offset_pd),  .clk_to_q(clk_to_q), .q(pd_q));
    settle_sampler hc  (.clock(master_tap[0]),  .data(master_tap[3]),  .offset(offset_pd),  .clk_to_q(clk_to_q), .q(hc_q));
    settle_sampler mon (.clock(replica_tap[0]), .data(replica_tap[8]), .offset(offset_mon), .clk_to_q(clk_to_q), .q(mon_q));

    // tspc_div8 on the buffered reference's falling edge
    int divider_count = 0;

    always @(negedge buffered) begin
        divider_count = (divider_count + 1) % 8;
        if (divider_count == 0)      clk_div8 <= #(divider_delay) 1'b1;
        else if (divider_count == 4) clk_div8 <= #(divider_delay) 1'b0;
    end

    // per-update trace, sampled just after each clk_div8 rising edge
    int     trace;
    int     updates = 0;
    int     released = 0;
    int     held = 0;
    int     last_r = -1;

    function automatic int replica_sum(logic [47:0] word);
        int sum;
        sum = 0;
        for (int e = 0; e < 8; e++) sum += word[6*e +: 6];
        return sum;
    endfunction

    function automatic int applied_sum();
        int sum;
        sum = 0;
        for (int e = 0; e < 8; e++) sum += replica_code[e];
        return sum;
    endfunction

    initial begin
        #2;
        trace = $fopen(trace_path, "w");
        if (trace == 0) $fatal(1, "settle_tb: cannot write the trace %s", trace_path);
        $fdisplay(trace, "update,time_fs,rst_n,code,band,r,replica_band,upd,lock,rep_valid,cal_fail,applied_r,applied_band");
    end

    always @(posedge clk_div8) begin : sample
        int r;
        #1000;
        // Icarus 13 reads $isunknown as 1 on a concatenation of port nets that are all known, so we
        // reduce with XOR instead.
        if ((^{cm, bm, rd, rbd, upd, lock, rep_valid, cal_fail}) === 1'bx)
            $fatal(1, "settle_tb: unknown logic output at update %0d", updates);
        if (rbd != {8{rbd[1:0]}})
            $fatal(1, "settle_tb: replica elements carry different bands (%h) at update %0d", rbd, updates);
        r = replica_sum(rd);
        $fdisplay(trace, "%0d,%0d,%0d,%0d,%0d,%0d,%0d,%0d,%0d,%0d,%0d,%0d,%0d", updates, $time, rst_n, cm, bm, r,
                  rbd[1:0], upd, lock, rep_valid, cal_fail, applied_sum(), replica_band[0]);
        updates++;

        if (rst_n) begin
            released++;
            held  = (lock && rep_valid) ? ((r == last_r) ? held + 1 : 1) : 0;
            last_r = r;
            if (held >= HELD_UPDATES || released >= max_updates) begin
                $fdisplay(trace, "# end %s updates %0d retime_violations %0d",
                          held >= HELD_UPDATES ? "held" : "limit", released, window_violations);
                $fclose(trace);
                $finish;
            end
        end
    end

    // reset, released on a falling clk_div8 edge
    initial begin
        // set at time zero rather than in the declaration, so the logic sees the edge
        rst_n = 1'b0;
        repeat (RESET_UPDATES) @(posedge clk_div8);
        @(negedge clk_div8);
        rst_n = 1'b1;
    end
endmodule

// Phase detector: q takes the data's level at (clock edge - offset), clock-to-q after the edge. A negative
// offset looks ahead of the edge, so that decision waits -offset and comes out no earlier than that.
module settle_sampler (
    input  logic   clock,
    input  logic   data,
    input  longint offset,
    input  longint clk_to_q,
    output logic   q
);
    longint changed [0:3];
    logic   level   [0:3];

    initial begin
        q = 1'b0;
        for (int index = 0; index < 4; index++) begin
            changed[index] = -1;
            level[index]   = 1'b0;
        end
    end

    always @(data) begin
        for (int index = 3; index > 0; index--) begin
            changed[index] = changed[index-1];
            level[index]   = level[index-1];
        end
        changed[0] = $time;
        level[0]   = data;
    end

    function automatic logic level_at(longint moment);
        for (int index = 0; index < 4; index++)
            if (changed[index] <= moment) return level[index];
        return 1'b0;
    endfunction

    always @(posedge clock) begin : decide
        longint moment;
        longint pause;
        moment = $time - offset;
        pause  = (offset < 0) ? -offset : 0;
        // #0 lets a data edge at this same instant be recorded first
        if (pause > 0) #(pause);
        else           #0;
        q <= #((clk_to_q > pause) ? clk_to_q - pause : 0) level_at(moment);
    end
endmodule
