`timescale 1ns/1ps

// Reset test: no output of dabtap_ctrl may be X or Z after reset, whatever the inputs do
module reset_tb;
    localparam int RESET_CYCLES = 8;
    localparam int RUN_CYCLES   = 4000;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        pd_q, hc_q, mon_q, refloss;
    logic        reg_we;
    logic [3:0]  reg_addr;
    logic [15:0] reg_wdata;

    wire  [5:0]  cm;
    wire  [1:0]  bm;
    wire  [47:0] rd;
    wire  [15:0] rbd;
    wire         upd, lock, lol, rep_valid, cal_fail;
    wire  [15:0] reg_rdata;

    dabtap_ctrl dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .pd_q      (pd_q),
        .hc_q      (hc_q),
        .mon_q     (mon_q),
        .refloss   (refloss),
        .cm        (cm),
        .bm        (bm),
        .rd        (rd),
        .rbd       (rbd),
        .upd       (upd),
        .lock      (lock),
        .lol       (lol),
        .rep_valid (rep_valid),
        .cal_fail  (cal_fail),
        .reg_we    (reg_we),
        .reg_addr  (reg_addr),
        .reg_wdata (reg_wdata),
        .reg_rdata (reg_rdata)
    );

    always #10 clk = ~clk;

    // every output bit, so one vector shows any X or Z
    wire [95:0] outputs = {cm, bm, rd, rbd, upd, lock, lol, rep_valid, cal_fail, reg_rdata};

    int unsigned seed = 32'd20240601;
    int          unknown_bits;
    int          unknown_checks;

    // Icarus 13 crashes on an initialised local or a return inside a case here, so neither is used
    function automatic logic random_bit(input bit allow_unknown);
        int unsigned pick;
        pick = $urandom % (allow_unknown ? 4 : 2);
        case (pick)
            0:       random_bit = 1'b0;
            1:       random_bit = 1'b1;
            2:       random_bit = 1'bx;
            default: random_bit = 1'bz;
        endcase
    endfunction

    task automatic drive_inputs(input bit allow_unknown);
        pd_q    = random_bit(allow_unknown);
        hc_q    = random_bit(allow_unknown);
        mon_q   = random_bit(allow_unknown);
        reg_we  = random_bit(allow_unknown);
        // refloss pulses now and then, and the register port writes anywhere
        refloss = allow_unknown ? random_bit(1'b1) : (($urandom % 64) == 0);
        for (int i = 0; i < 4; i++)  reg_addr[i]  = random_bit(allow_unknown);
        for (int i = 0; i < 16; i++) reg_wdata[i] = random_bit(allow_unknown);
        if (!allow_unknown) reg_we = (($urandom % 8) == 0);
    endtask

    task automatic check_outputs(input string phase);
        int count;
        count = 0;
        for (int i = 0; i < 96; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) count++;
        if (count > 0) begin
            if (unknown_checks < 5)
                $display("unknown output bits (%0d) %s at %0t ns: %b", count, phase, $time, outputs);
            unknown_checks++;
            if (count > unknown_bits) unknown_bits = count;
        end
    endtask

    initial begin
        void'($urandom(seed));
        unknown_bits = 0;
        unknown_checks = 0;

        // reset asserted before the first clock edge, inputs anything including X and Z
        drive_inputs(1'b1);
        #2 rst_n = 1'b0;
        #1 check_outputs("in reset");
        repeat (RESET_CYCLES) begin
            @(negedge clk);
            drive_inputs(1'b1);
            #1 check_outputs("in reset");
        end

        // released, inputs random but known
        @(negedge clk);
        drive_inputs(1'b0);
        rst_n = 1'b1;
        repeat (RUN_CYCLES) begin
            @(negedge clk);
            check_outputs("after reset");
            drive_inputs(1'b0);
        end

        $display("unknown_outputs = %0d", unknown_bits);
        if (unknown_bits != 0) $fatal(1, "outputs unknown after reset");
        $finish;
    end
endmodule
