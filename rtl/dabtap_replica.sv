`timescale 1ns/1ps

// Replica code selection. Before the first lock r follows the master (8 x code), and on lock a bracketing
// search with the monitor around the dither centre finds the highest r that reads "too short" while r+1
// reads "too long"; if r runs into the top or floor of its band, the search moves to the next band. The
// result is held only while the master stays inside the dither pair seen at the hold and the monitor at r
// keeps its reading, and a stepping check walks r back to the crossing as soon as either fails, every
// RETRIM updates, on a drift of the master's code and again after any hold that moved r. Every code
// change keeps the rep_retime protocol (rd at edge n, upd from n+1 to n+2, next change at n+3 or later) and
// moves at most SLEW element LSBs within a band. Most registers here change only while a search, check or
// code move runs, so each group sits on its own gated clock, enabled by the branches that assign it.
module dabtap_replica #(
    parameter logic [8:0] SLEW       = 9'd24,
    parameter logic [8:0] RESET_R    = 9'd0,
    parameter logic [1:0] RESET_BAND = 2'd0
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        run,
    input  logic        mon_q,
    input  logic        lock,
    input  logic        cal_fail,
    input  logic [1:0]  master_band,
    input  logic [5:0]  master_code,
    input  logic [5:0]  dither_a,
    input  logic [5:0]  dither_b,
    input  logic [1:0]  dither_band,
    input  logic [15:0] retrim_interval,
    input  logic        override_en,
    input  logic [8:0]  override_r,
    input  logic [1:0]  override_band,
    output logic [8:0]  r,
    output logic [1:0]  rb,
    output logic        upd,
    output logic        valid,
    output logic        search_failed,
    output logic        sign,
    output logic [2:0]  state
);
    localparam logic [2:0] R_FOLLOW = 3'd0;
    localparam logic [2:0] R_WAIT   = 3'd1;
    localparam logic [2:0] R_SEARCH = 3'd2;
    localparam logic [2:0] R_CHECK  = 3'd3;
    localparam logic [2:0] R_HELD   = 3'd4;

    localparam logic [1:0] C_FIRST = 2'd0;
    localparam logic [1:0] C_UP    = 2'd1;
    localparam logic [1:0] C_DOWN  = 2'd2;

    localparam logic [8:0] R_MAX = 9'd504;

    // code-word port
    logic [1:0] phase;
    logic [8:0] target_r;
    logic [1:0] target_band;
    logic       ready;
    logic       at_target;

    assign ready     = (phase == 2'd0);
    assign at_target = ready && (r == target_r) && (rb == target_band);

    // held result
    logic        have_result;
    logic [8:0]  held_r;
    logic [1:0]  held_band;
    logic [1:0]  home_band;
    logic        rising;
    logic [8:0]  crossing;
    logic [5:0]  held_a;
    logic [5:0]  held_b;
    logic [6:0]  held_centre;
    logic        in_pair;
    logic        retry_block;
    logic [15:0] timer;
    logic        timer_done;

    // held_band is the replica's band, home_band the master's band when r was held
    assign held_centre = {1'b0, held_a} + {1'b0, held_b};
    assign in_pair     = (master_code >= held_a) && (master_code <= held_b);

    // After a check that found the crossing higher, r is held one above it, on the "too long" side, so that
    // the monitor sees a period that goes on rising within the master's code. After a search or a check
    // that found it lower, r is the highest "too short" code, where the monitor sees a falling period.
    assign crossing = held_r - {8'd0, rising};

    // RETRIM 0 wraps to 65535 here, so a check still comes every 65536 updates
    assign timer_done = (timer >= retrim_interval - 16'd1);

    // A master code is eight replica steps, so a drift that stops between two codes would leave up to a
    // code of error. Every check that moves r therefore asks for another one FOLLOW_UP updates later, and
    // the chain ends at the first check that finds the crossing where it was.
    localparam logic [5:0] FOLLOW_UP = 6'd63;

    logic       follow_up;
    logic [5:0] follow_count;
    logic       follow_done;

    assign follow_done = follow_up && (follow_count == FOLLOW_UP);

    // a master band move or a code outside the held pair drops rep_valid on the same edge
    assign valid = (state == R_HELD) && at_target && lock && (master_band == home_band) && in_pair;

    // Window around the present dither values, ten master codes (80 element LSBs) beyond the pair. The
    // replica reads 36.3 ps sigma from the master on the IP's bias at ff (30 mismatch samples), 36.5 ps
    // with the monitor's offset, and ff has the smallest LSB (2.2 to 2.4 ps), so the window reaches 4.6
    // sigma beyond the samples' mean there from the worst placement in the pair, and more at tt and ss.
    localparam logic [5:0] WINDOW_CODES = 6'd10;
    logic [6:0] dither_centre;
    logic [8:0] dither_lo;
    logic [8:0] dither_hi;
    logic [6:0] centre_moved;
    logic       centre_kept;
    logic       held_home;
    logic [8:0] check_lo;
    logic [8:0] check_hi;

    assign dither_centre = {1'b0, dither_a} + {1'b0, dither_b};
    assign dither_lo     = (dither_a < WINDOW_CODES)           ? 9'd0  : {dither_a - WINDOW_CODES, 3'b000};
    assign dither_hi     = (dither_b > 6'd63 - WINDOW_CODES)   ? R_MAX : {dither_b + WINDOW_CODES, 3'b000};
    assign centre_moved  = (dither_centre > held_centre) ? dither_centre - held_centre
                                                         : held_centre - dither_centre;
    // the centre is kept as A+B, so two codes are 4
    assign centre_kept   = have_result && (home_band == dither_band) && (centre_moved <= 7'd4);

    // a replica held in another band than the master's is checked over its whole band
    assign held_home = (held_band == dither_band);
    assign check_lo  = held_home ? dither_lo : 9'd0;
    assign check_hi  = held_home ? dither_hi : R_MAX;

    // Drift of the held lock point. A and B alone wander by a code when the lock point sits on a code
    // (patterns 50,51 and 51,52 at the same period), so we compare sums of the master code over blocks of
    // 16 updates, taken after the hold, and call a change of 16 (one code on average) a drift.
    logic [3:0] block_count;
    logic [9:0] block_sum;
    logic [9:0] reference_sum;
    logic       have_reference;
    logic [9:0] block_total;
    logic [9:0] block_change;
    logic       block_end;
    logic       drift;

    assign block_total  = block_sum + {4'd0, master_code};
    assign block_end    = (state == R_HELD) && run && (block_count == 4'd15);
    assign block_change = (block_total > reference_sum) ? block_total - reference_sum
                                                        : reference_sum - block_total;
    assign drift        = block_end && have_reference && (block_change >= 10'd16);

    // search and check state
    logic [8:0] window_lo;
    logic [8:0] window_hi;
    logic [8:0] known_high;
    logic [8:0] known_low;
    logic       have_high;
    logic       have_low;
    logic       band_search;
    logic [1:0] check_phase;

    // bracket after reading the monitor at r
    logic       read_high;
    logic [8:0] next_high;
    logic [8:0] next_low;
    logic       next_have_high;
    logic       next_have_low;
    logic [8:0] gap;
    logic [8:0] middle;

    assign read_high      = mon_q;
    assign next_high      = read_high ? r : known_high;
    assign next_low       = read_high ? known_low : r;
    assign next_have_high = have_high || read_high;
    assign next_have_low  = have_low || !read_high;
    assign gap            = next_low - next_high;
    assign middle         = next_high + {1'b0, gap[8:1]};

    // After a band move the search bisects the whole band between ends it has not read, and holds only a
    // crossing that it has read on both sides.
    logic bracketed;
    logic at_top;
    logic at_floor;

    assign bracketed = (next_have_high && next_have_low) || band_search;
    assign at_top    = !band_search && next_have_high && (r == R_MAX) && (rb != 2'd3);
    assign at_floor  = !band_search && next_have_low && (r == 9'd0) && (rb != 2'd0);

    logic start;
    logic abort;

    assign start = run && lock && !cal_fail && !override_en && !retry_block;
    assign abort = !run || !lock || cal_fail || override_en;

    // Monitor votes on the present code. The decisions at n+2 and n+3 both see it, so a probe normally
    // costs no extra update. Only when they disagree does a third one at n+4 decide.
    logic [1:0] reads;
    logic       first_read;
    logic       reading;
    logic       decided;

    assign reading = run && (phase == 2'd2 || phase == 2'd0);
    assign decided = at_target && reading && ((reads == 2'd1 && mon_q == first_read) || reads == 2'd2);

    // The monitor watches the held r without end, so it asks for far more than the search's votes: eight
    // reads in a row on the other side of the crossing. A search can hold an r that reads "too long" half
    // the time, which is a good part, and four reads in a row fired there within about 30 updates.
    logic [2:0] watch_reads;
    logic       watch_moved;

    assign watch_moved = (state == R_HELD) && at_target && reading && (mon_q == rising) && (watch_reads == 3'd7);

    // Crossing found by a check, and its direction against the held one. A move of one LSB is often the
    // monitor's noise, so only a move of two or more sets the direction. Both readings are worked out
    // ahead and the monitor only picks one, because the monitor's sample leaves half a clock for the logic.
    logic       compare_ok;
    logic       rising_short;
    logic       rising_long;
    logic       moved_short;
    logic       moved_long;
    logic [8:0] hold_short;
    logic [8:0] hold_long;
    logic       found_rising;
    logic       found_moved;
    logic [8:0] found_hold;

    assign compare_ok   = have_result && (held_band == rb);
    // "too short" at r puts the crossing at r, "too long" at r - 1
    assign rising_short = compare_ok && (r != R_MAX) && (({1'b0, r} >= {1'b0, crossing} + 10'd2)
                          || (({1'b0, r} + 10'd2 > {1'b0, crossing}) && rising));
    assign rising_long  = compare_ok && (({1'b0, r} >= {1'b0, crossing} + 10'd3)
                          || (({1'b0, r} + 10'd1 > {1'b0, crossing}) && rising));
    assign moved_short  = (r != crossing);
    assign moved_long   = (r != crossing + 9'd1);
    assign hold_short   = r + {8'd0, rising_short};
    assign hold_long    = rising_long ? r : r - 9'd1;
    assign found_rising = read_high ? rising_short : rising_long;
    assign found_moved  = read_high ? moved_short : moved_long;
    assign found_hold   = read_high ? hold_short : hold_long;

    // next state
    logic [2:0]  state_n;
    logic [8:0]  target_r_n;
    logic [1:0]  target_band_n;
    logic        have_result_n;
    logic [8:0]  held_r_n;
    logic [1:0]  held_band_n;
    logic [1:0]  home_band_n;
    logic        rising_n;
    logic [5:0]  held_a_n;
    logic [5:0]  held_b_n;
    logic        retry_block_n;
    logic [15:0] timer_n;
    logic [8:0]  window_lo_n;
    logic [8:0]  window_hi_n;
    logic [8:0]  known_high_n;
    logic [8:0]  known_low_n;
    logic        have_high_n;
    logic        have_low_n;
    logic        band_search_n;
    logic [1:0]  check_phase_n;
    logic        search_failed_n;
    logic        sign_n;
    logic        follow_up_n;
    logic        watched;
    logic        watched_n;
    logic [5:0]  follow_count_n;

    // clock enables, raised by every branch that assigns the group
    logic        target_load;
    logic        window_load;
    logic        bracket_load;
    logic        result_load;
    logic        sequence_load;

    always_comb begin
        target_load     = 1'b0;
        window_load     = 1'b0;
        bracket_load    = 1'b0;
        result_load     = 1'b0;
        sequence_load   = 1'b0;
        state_n         = state;
        target_r_n      = target_r;
        target_band_n   = target_band;
        have_result_n   = have_result;
        held_r_n        = held_r;
        held_band_n     = held_band;
        home_band_n     = home_band;
        rising_n        = rising;
        held_a_n        = held_a;
        held_b_n        = held_b;
        retry_block_n   = retry_block;
        timer_n         = timer;
        window_lo_n     = window_lo;
        window_hi_n     = window_hi;
        known_high_n    = known_high;
        known_low_n     = known_low;
        have_high_n     = have_high;
        have_low_n      = have_low;
        band_search_n   = band_search;
        check_phase_n   = check_phase;
        search_failed_n = search_failed;
        sign_n          = sign;
        follow_up_n     = follow_up;
        watched_n       = watched;
        follow_count_n  = follow_count;

        if (!enable) begin
            target_load     = 1'b1;
            result_load     = 1'b1;
            sequence_load   = 1'b1;
            state_n         = R_FOLLOW;
            target_r_n      = {master_code, 3'b000};
            target_band_n   = master_band;
            have_result_n   = 1'b0;
            retry_block_n   = 1'b0;
            search_failed_n = 1'b0;
            timer_n         = 16'd0;
            follow_up_n     = 1'b0;
        end else if (override_en) begin
            target_load   = 1'b1;
            sequence_load = 1'b1;
            state_n       = R_WAIT;
            target_r_n    = (override_r > R_MAX) ? R_MAX : override_r;
            target_band_n = override_band;
        end else begin
            if (!lock) begin
                retry_block_n = 1'b0;
                sequence_load = retry_block;
            end

            case (state)
                R_FOLLOW, R_WAIT: begin
                    target_load = 1'b1;
                    if (state == R_FOLLOW) begin
                        target_r_n    = {master_code, 3'b000};
                        target_band_n = master_band;
                    end else begin
                        target_r_n    = r;
                        target_band_n = rb;
                    end

                    if (cal_fail) begin
                        sequence_load = 1'b1;
                        state_n       = R_WAIT;
                        target_r_n    = r;
                        target_band_n = rb;
                    end else if (start) begin
                        window_load   = 1'b1;
                        bracket_load  = 1'b1;
                        sequence_load = 1'b1;
                        band_search_n = 1'b0;
                        watched_n     = 1'b0;
                        if (centre_kept) begin
                            state_n       = R_CHECK;
                            check_phase_n = C_FIRST;
                            window_lo_n   = check_lo;
                            window_hi_n   = check_hi;
                            target_r_n    = held_r;
                            target_band_n = held_band;
                        end else begin
                            state_n       = R_SEARCH;
                            window_lo_n   = dither_lo;
                            window_hi_n   = dither_hi;
                            have_high_n   = 1'b0;
                            have_low_n    = 1'b0;
                            target_r_n    = {dither_centre, 2'b00};
                            target_band_n = dither_band;
                        end
                    end

                    // a failed search is retried after a relock or one re-trim interval
                    if (retry_block && lock && run) begin
                        sequence_load = 1'b1;
                        timer_n = timer + 16'd1;
                        if (timer_done) begin
                            retry_block_n = 1'b0;
                            timer_n       = 16'd0;
                        end
                    end
                end

                R_SEARCH: begin
                    if (abort || decided) begin
                        target_load   = 1'b1;
                        bracket_load  = 1'b1;
                        result_load   = 1'b1;
                        sequence_load = 1'b1;
                    end

                    if (abort) begin
                        state_n       = R_WAIT;
                        band_search_n = 1'b0;
                        target_r_n    = r;
                        target_band_n = rb;
                    end else if (decided) begin
                        known_high_n = next_high;
                        known_low_n  = next_low;
                        have_high_n  = next_have_high;
                        have_low_n   = next_have_low;

                        if (next_have_high && next_have_low && gap <= 9'd1) begin
                            // The highest "too short" code becomes the result, but a stepping check runs on
                            // it before rep_valid rises. A search can end while the period still moves,
                            // and the check then finds the crossing moved and the direction to hold on.
                            have_result_n   = 1'b1;
                            held_r_n        = next_high;
                            held_band_n     = rb;
                            home_band_n     = dither_band;
                            rising_n        = 1'b0;
                            held_a_n        = dither_a;
                            held_b_n        = dither_b;
                            search_failed_n = 1'b0;
                            target_r_n      = next_high;
                            state_n         = R_CHECK;
                            check_phase_n   = C_FIRST;
                        end else if (bracketed && gap > 9'd1) begin
                            target_r_n = middle;
                        end else if (at_top || at_floor) begin
                            // the crossing lies beyond this band, so bisect the next one
                            window_load   = 1'b1;
                            band_search_n = 1'b1;
                            window_lo_n   = 9'd0;
                            window_hi_n   = R_MAX;
                            known_high_n  = 9'd0;
                            known_low_n   = R_MAX;
                            have_high_n   = 1'b0;
                            have_low_n    = 1'b0;
                            target_r_n    = R_MAX >> 1;
                            target_band_n = at_top ? rb + 2'd1 : rb - 2'd1;
                        end else if (bracketed || (next_have_high ? (r >= window_hi) : (r <= window_lo))) begin
                            // no crossing inside the window, so r stays at its end
                            search_failed_n = 1'b1;
                            have_result_n   = 1'b0;
                            retry_block_n   = 1'b1;
                            timer_n         = 16'd0;
                            sign_n          = read_high;
                            state_n         = R_WAIT;
                        end else if (next_have_high) begin
                            target_r_n = (window_hi - r <= 9'd4) ? window_hi : r + 9'd4;
                        end else begin
                            target_r_n = (r - window_lo <= 9'd4) ? window_lo : r - 9'd4;
                        end
                    end
                end

                R_CHECK: begin
                    if (abort || decided) begin
                        target_load   = 1'b1;
                        result_load   = 1'b1;
                        sequence_load = 1'b1;
                    end

                    if (abort) begin
                        state_n       = R_WAIT;
                        target_r_n    = r;
                        target_band_n = rb;
                    end else if (decided) begin
                        if ((check_phase == C_DOWN && read_high) || (check_phase == C_UP && !read_high)) begin
                            // sign changed at the crossing
                            have_result_n   = 1'b1;
                            rising_n        = found_rising;
                            held_r_n        = found_hold;
                            held_band_n     = rb;
                            home_band_n     = dither_band;
                            held_a_n        = dither_a;
                            held_b_n        = dither_b;
                            sign_n          = 1'b1;
                            search_failed_n = 1'b0;
                            timer_n         = 16'd0;
                            // a move of one LSB after the watch needs no follow-up, since the watch goes on
                            follow_up_n     = !watched && (!compare_ok || found_moved);
                            follow_count_n  = 6'd0;
                            target_r_n      = found_hold;
                            state_n         = R_HELD;
                        end else if (read_high ? (r >= window_hi) : (r <= window_lo)) begin
                            // out of the window, so a full search follows
                            have_result_n = 1'b0;
                            state_n       = R_WAIT;
                        end else begin
                            check_phase_n = read_high ? C_UP : C_DOWN;
                            target_r_n    = read_high ? r + 9'd1 : r - 9'd1;
                        end
                    end
                end

                R_HELD: begin
                    if (cal_fail || !lock || !run || master_band != home_band) begin
                        sequence_load = 1'b1;
                        state_n = R_WAIT;
                    end else if (at_target) begin
                        sequence_load = 1'b1;
                        timer_n = timer + 16'd1;
                        if (follow_up) follow_count_n = follow_count + 6'd1;
                        if (watch_moved && (rising ? r >= check_hi : r <= check_lo)) begin
                            // the crossing left the window, so a full search follows
                            result_load   = 1'b1;
                            have_result_n = 1'b0;
                            state_n       = R_WAIT;
                        end else if (watch_moved || !in_pair || timer_done || drift || follow_done) begin
                            window_load   = 1'b1;
                            timer_n       = 16'd0;
                            follow_up_n   = 1'b0;
                            watched_n     = watch_moved;
                            state_n       = R_CHECK;
                            check_phase_n = C_FIRST;
                            window_lo_n   = check_lo;
                            window_hi_n   = check_hi;
                            // the watch has already read r, so the check starts one step beyond it
                            if (watch_moved) begin
                                target_load   = 1'b1;
                                check_phase_n = rising ? C_UP : C_DOWN;
                                target_r_n    = rising ? r + 9'd1 : r - 9'd1;
                            end
                        end
                    end
                end

                default: begin
                    sequence_load = 1'b1;
                    state_n       = R_WAIT;
                end
            endcase
        end
    end

    // gated clocks
    logic target_clk;
    logic window_clk;
    logic bracket_clk;
    logic result_clk;
    logic sequence_clk;
    logic block_clk;
    logic port_clk;

    dabtap_clock_gate target_gate   (.clk(clk), .enable(target_load),   .gated_clk(target_clk));
    dabtap_clock_gate window_gate   (.clk(clk), .enable(window_load),   .gated_clk(window_clk));
    dabtap_clock_gate bracket_gate  (.clk(clk), .enable(bracket_load),  .gated_clk(bracket_clk));
    dabtap_clock_gate result_gate   (.clk(clk), .enable(result_load),   .gated_clk(result_clk));
    dabtap_clock_gate sequence_gate (.clk(clk), .enable(sequence_load), .gated_clk(sequence_clk));

    // Block sums clear on every edge outside R_HELD, so they are already zero whenever their clock stops.
    dabtap_clock_gate block_gate (.clk(clk), .enable(state == R_HELD), .gated_clk(block_clk));

    // block sums while held
    always_ff @(posedge block_clk or negedge rst_n) begin
        if (!rst_n) begin
            block_count    <= 4'd0;
            block_sum      <= 10'd0;
            reference_sum  <= 10'd0;
            have_reference <= 1'b0;
        end else if (state != R_HELD || state_n != R_HELD) begin
            block_count    <= 4'd0;
            block_sum      <= 10'd0;
            have_reference <= 1'b0;
        end else if (run) begin
            block_count <= block_count + 4'd1;
            block_sum   <= block_end ? 10'd0 : block_total;
            if (block_end && !have_reference) begin
                reference_sum  <= block_total;
                have_reference <= 1'b1;
            end
        end
    end

    logic loading;

    assign loading = (phase == 2'd0) && (r != target_r_n || rb != target_band_n);

    // upd is low whenever phase is 0, so the port holds still until the next load
    dabtap_clock_gate port_gate (.clk(clk), .enable(loading || phase != 2'd0), .gated_clk(port_clk));

    // reads in a row across the crossing at the held r
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            watch_reads <= 3'd0;
        else if (state != R_HELD || !at_target || !reading || mon_q != rising)
            watch_reads <= 3'd0;
        else if (watch_reads != 3'd7)
            watch_reads <= watch_reads + 3'd1;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reads      <= 2'd0;
            first_read <= 1'b0;
        end else if (loading || state_n != state || !reading) begin
            reads <= 2'd0;
        end else if (reads == 2'd0) begin
            reads      <= 2'd1;
            first_read <= mon_q;
        end else if (reads == 2'd1 && mon_q != first_read) begin
            reads <= 2'd2;
        end
    end

    // The port steps toward the target chosen on this same edge, so a probe costs three updates
    // (code at n, upd at n+1, reading and next code at n+3).
    logic [8:0] step_r;

    always_comb begin
        if (rb != target_band_n)
            step_r = target_r_n;
        else if ({1'b0, target_r_n} > {1'b0, r} + {1'b0, SLEW})
            step_r = r + SLEW;
        else if ({1'b0, target_r_n} + {1'b0, SLEW} < {1'b0, r})
            step_r = r - SLEW;
        else
            step_r = target_r_n;
    end

    always_ff @(posedge port_clk or negedge rst_n) begin
        if (!rst_n) begin
            phase <= 2'd0;
            r     <= RESET_R;
            rb    <= RESET_BAND;
            upd   <= 1'b0;
        end else begin
            case (phase)
                2'd1:    begin upd <= 1'b1; phase <= 2'd2; end
                2'd2:    begin upd <= 1'b0; phase <= 2'd0; end
                default: begin
                    upd <= 1'b0;
                    if (loading) begin
                        r     <= step_r;
                        rb    <= target_band_n;
                        phase <= 2'd1;
                    end
                end
            endcase
        end
    end

    always_ff @(posedge target_clk or negedge rst_n) begin
        if (!rst_n) begin
            target_r    <= RESET_R;
            target_band <= RESET_BAND;
        end else begin
            target_r    <= target_r_n;
            target_band <= target_band_n;
        end
    end

    always_ff @(posedge window_clk or negedge rst_n) begin
        if (!rst_n) begin
            window_lo <= 9'd0;
            window_hi <= 9'd0;
        end else begin
            window_lo <= window_lo_n;
            window_hi <= window_hi_n;
        end
    end

    always_ff @(posedge bracket_clk or negedge rst_n) begin
        if (!rst_n) begin
            known_high  <= 9'd0;
            known_low   <= 9'd0;
            have_high   <= 1'b0;
            have_low    <= 1'b0;
            band_search <= 1'b0;
        end else begin
            known_high  <= known_high_n;
            known_low   <= known_low_n;
            have_high   <= have_high_n;
            have_low    <= have_low_n;
            band_search <= band_search_n;
        end
    end

    always_ff @(posedge result_clk or negedge rst_n) begin
        if (!rst_n) begin
            have_result   <= 1'b0;
            held_r        <= 9'd0;
            held_band     <= 2'd0;
            home_band     <= 2'd0;
            rising        <= 1'b0;
            held_a        <= 6'd0;
            held_b        <= 6'd0;
            search_failed <= 1'b0;
            sign          <= 1'b0;
        end else begin
            have_result   <= have_result_n;
            held_r        <= held_r_n;
            held_band     <= held_band_n;
            home_band     <= home_band_n;
            rising        <= rising_n;
            held_a        <= held_a_n;
            held_b        <= held_b_n;
            search_failed <= search_failed_n;
            sign          <= sign_n;
        end
    end

    always_ff @(posedge sequence_clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= R_FOLLOW;
            check_phase  <= C_FIRST;
            retry_block  <= 1'b0;
            timer        <= 16'd0;
            follow_up    <= 1'b0;
            watched      <= 1'b0;
            follow_count <= 6'd0;
        end else begin
            state        <= state_n;
            check_phase  <= check_phase_n;
            retry_block  <= retry_block_n;
            timer        <= timer_n;
            follow_up    <= follow_up_n;
            watched      <= watched_n;
            follow_count <= follow_count_n;
        end
    end
endmodule
