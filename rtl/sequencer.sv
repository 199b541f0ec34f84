`timescale 1ns / 1ps

module sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start_trim,
    input  logic        start_lock,
    input  logic [1:0]  ones_select,
    input  logic [10:0] ones,
    input  logic        ones_done,
    input  logic [3:0]  early_low,
    input  logic [3:0]  early_high,
    input  logic [3:0]  changes_low,
    input  logic [3:0]  changes_high,
    input  logic        check_en,
    input  logic        prbs_sync,
    input  logic        check_error,
    input  logic [15:0] freq,
    input  logic        freq_limited,
    input  logic [15:0] timeout,
    output logic        busy,
    output logic        trimming,
    output logic        locking,
    output logic        ones_restart,
    output logic        trim_write,
    output logic [1:0]  trim_slicer,
    output logic [6:0]  trim_code,
    output logic [1:0]  lock_window,
    output logic        set_locked,
    output logic        set_tracking,
    output logic        set_timeout,
    output logic        set_rail
);

    typedef enum logic [1:0] {
        IDLE,
        TRIM_SETTLE,
        TRIM_COUNT,
        LOCK_COUNT
    } state_t;

    localparam logic [1:0] TRAINED = 2'd0;
    localparam logic [1:0] RAISED = 2'd1;
    localparam logic [1:0] LOWERED = 2'd2;
    localparam logic [1:0] GAP = 2'd3;
    localparam logic [7:0] GAP_LAST = 8'd15;

    // a trained window passes only if the integral moved by at most 40 over it (about 150 ppm, half
    // the range the loop must track) and does not sit at a limit, where it stops moving
    localparam logic signed [10:0] SETTLED = 11'sd40;

    state_t      state;
    logic [7:0]  cycle;
    logic [6:0]  accepted;
    logic [2:0]  bit_index;
    logic        final_count;
    logic        ones_high;
    logic [6:0]  keep;
    logic [6:0]  next_trial;
    logic [3:0]  seen_total;
    logic [3:0]  seen_early;
    logic        seen_clean;
    logic [9:0]  seen_freq;
    logic        seen_limited;
    logic [3:0]  count_total;
    logic signed [6:0] count_low;
    logic signed [6:0] count_high;
    logic        count_clean;
    logic [9:0]  count_freq;
    logic        count_limited;
    logic [5:0]  total_lsb;
    logic [5:0]  total_msb;
    logic        total_carry;
    logic [5:0]  low_lsb;
    logic signed [8:0] low_msb;
    logic signed [1:0] low_carry;
    logic [5:0]  high_lsb;
    logic signed [8:0] high_msb;
    logic signed [1:0] high_carry;
    logic [6:0]  total_sum;
    logic [6:0]  low_sum;
    logic [6:0]  high_sum;
    logic        low_negative;
    logic        high_negative;
    logic        compare_high_above;
    logic        compare_high_equal;
    logic        compare_low_reached;
    logic        clean;
    logic        judging;
    logic        deciding;
    logic        window_passed;
    logic        window_balanced;
    logic        window_pass;
    logic        balanced;
    logic        round_pass;
    logic        loop_pass;
    logic signed [10:0] settle_low;
    logic signed [10:0] settle_high;
    logic        above_low;
    logic        below_high;
    logic [15:0] windows_after;
    logic        settled;
    logic        limit_seen;
    logic        trained_pass;
    logic        previous_pass;
    logic [15:0] windows_done;
    logic [15:0] windows_next;
    logic        expired;
    logic        counting;
    logic        trim_end;
    logic        window_end;
    logic        gap_end;

    // the number of bits set in a tally
    function automatic logic [2:0] count(input logic [3:0] tally);
        count = {tally[3], tally[1] && !tally[3], (tally[0] && !tally[1]) || (tally[2] && !tally[3])};
    endfunction

    assign busy = state != IDLE;
    assign trimming = (state == TRIM_SETTLE) || (state == TRIM_COUNT);
    assign locking = state == LOCK_COUNT;

    // offset search on u = code + 64, most significant bit first
    assign ones_high = ones > 11'd512;
    assign keep = ones_high ? (accepted | (7'd1 << bit_index)) : accepted;
    assign next_trial = (bit_index == 3'd0) ? keep : (keep | (7'd1 << (bit_index - 3'd1)));

    // the window's figures pass two registers on their way in, which keeps the judgement out of the
    // detector's path; balance within a quarter of the transitions, 4 |early - late| <= total, is kept
    // as two sums that must both stay positive, total - 4 (early - late) and total + 4 (early - late);
    // every sum is a six-bit low part whose carry reaches the high part a cycle later
    assign total_sum = {1'b0, total_lsb} + {3'b0, count_total};
    assign low_sum = {1'b0, low_lsb} + {1'b0, count_low[5:0]};
    assign high_sum = {1'b0, high_lsb} + {1'b0, count_high[5:0]};

    // the low parts never go negative, so a sum's sign is that of its high part and pending carry
    assign low_negative = (low_msb[8] && !(low_msb == -9'sd1 && low_carry == 2'sd1))
                          || (low_msb == 9'sd0 && low_carry == -2'sd1);
    assign high_negative = (high_msb[8] && !(high_msb == -9'sd1 && high_carry == 2'sd1))
                           || (high_msb == 9'sd0 && high_carry == -2'sd1);
    assign counting = locking && (lock_window != GAP) && !judging && !deciding;

    // at least 512 transitions in a trained window and 256 in a moved one
    assign window_pass = (lock_window == TRAINED) ? (total_msb >= 6'd8 || (total_msb == 6'd7 && total_carry))
                                                  : (total_msb >= 6'd4 || (total_msb == 6'd3 && total_carry));
    assign balanced = !low_negative && !high_negative;
    assign loop_pass = round_pass && window_passed && window_balanced;

    // a trained window passes only if the integral's net change since it began is within the bound,
    // kept as a range fixed when the window begins, and the integral never reached a limit, where it
    // stops moving

    // lock needs two trained windows in a row that pass
    assign trained_pass = loop_pass && settled && !limit_seen && (clean || !check_en);

    // each window ends with a cycle that judges its registered totals and one that acts on the
    // judgement; flags are raised on the edge that clears busy, so STATUS never shows an idle sequence
    // without its result
    assign trim_end = (state == TRIM_COUNT) && ones_done && final_count;
    assign window_end = locking && deciding;
    assign gap_end = locking && (lock_window == GAP) && (cycle == GAP_LAST);
    assign set_rail = trim_end && ((accepted == 7'h7f && ones_high) || (accepted == 7'h00 && !ones_high));
    assign set_locked = window_end && (lock_window == TRAINED) && trained_pass && previous_pass && clean;
    assign set_tracking = window_end && (lock_window == TRAINED) && trained_pass && previous_pass && !check_en;
    assign set_timeout = window_end && !set_locked && !set_tracking && expired;

    // detector figures, two cycles late
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            seen_total <= '0;
            seen_early <= '0;
            seen_clean <= 1'b0;
            seen_freq <= '0;
            seen_limited <= 1'b0;
            count_total <= '0;
            count_low <= '0;
            count_high <= '0;
            count_clean <= 1'b0;
            count_freq <= '0;
            count_limited <= 1'b0;
        end else begin
            seen_total <= {1'b0, count(changes_low)} + {1'b0, count(changes_high)};
            seen_early <= {1'b0, count(early_low)} + {1'b0, count(early_high)};
            seen_clean <= check_en && prbs_sync && !check_error;
            seen_freq <= freq[9:0];
            seen_limited <= freq_limited;
            count_total <= seen_total;
            // total - 4 (early - late) is 5 total - 8 early, total + 4 (early - late) is 8 early - 3 total
            count_low <= $signed({1'b0, seen_total, 2'b0}) + $signed({3'b0, seen_total})
                         - $signed({seen_early, 3'b0});
            count_high <= $signed({seen_early, 3'b0}) - $signed({2'b0, seen_total, 1'b0})
                          - $signed({3'b0, seen_total});
            count_clean <= seen_clean;
            count_freq <= seen_freq;
            count_limited <= seen_limited;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            cycle <= '0;
            accepted <= '0;
            bit_index <= '0;
            final_count <= 1'b0;
            trim_slicer <= '0;
            trim_code <= '0;
            trim_write <= 1'b0;
            ones_restart <= 1'b0;
            lock_window <= '0;
            total_lsb <= '0;
            total_msb <= '0;
            total_carry <= 1'b0;
            low_lsb <= '0;
            low_msb <= '0;
            low_carry <= '0;
            high_lsb <= '0;
            high_msb <= '0;
            high_carry <= '0;
            clean <= 1'b1;
            limit_seen <= 1'b0;
            judging <= 1'b0;
            deciding <= 1'b0;
            window_passed <= 1'b0;
            window_balanced <= 1'b0;
            round_pass <= 1'b0;
            windows_done <= '0;
            windows_next <= 16'd1;
            expired <= 1'b0;
            compare_high_above <= 1'b0;
            compare_high_equal <= 1'b0;
            compare_low_reached <= 1'b0;
            settle_low <= -SETTLED;
            settle_high <= SETTLED;
            above_low <= 1'b0;
            below_high <= 1'b0;
            settled <= 1'b0;
            windows_after <= 16'd2;
            previous_pass <= 1'b0;
        end else begin
            trim_write <= 1'b0;
            ones_restart <= 1'b0;
            compare_high_above <= windows_next[15:8] > timeout[15:8];
            compare_high_equal <= windows_next[15:8] == timeout[15:8];
            compare_low_reached <= windows_next[7:0] >= timeout[7:0];
            expired <= compare_high_above || (compare_high_equal && compare_low_reached);
            above_low <= $signed({count_freq[9], count_freq}) >= settle_low;
            below_high <= $signed({count_freq[9], count_freq}) <= settle_high;
            settled <= above_low && below_high;
            windows_after <= windows_next + 16'd1;

            case (state)
                IDLE: begin
                    if (start_trim) begin
                        state <= TRIM_SETTLE;
                        cycle <= '0;
                        accepted <= '0;
                        bit_index <= 3'd6;
                        final_count <= 1'b0;
                        trim_slicer <= ones_select;
                        trim_code <= 7'h00;
                        trim_write <= 1'b1;
                    end else if (start_lock) begin
                        state <= LOCK_COUNT;
                        cycle <= '0;
                        lock_window <= RAISED;
                        total_lsb <= '0;
                        total_msb <= '0;
                        total_carry <= 1'b0;
                        low_lsb <= '0;
                        low_msb <= '0;
                        low_carry <= '0;
                        high_lsb <= '0;
                        high_msb <= '0;
                        high_carry <= '0;
                        clean <= 1'b1;
                        limit_seen <= 1'b0;
                        judging <= 1'b0;
                        deciding <= 1'b0;
                        round_pass <= 1'b0;
                        windows_done <= '0;
                        windows_next <= 16'd1;
                        previous_pass <= 1'b0;
                    end
                end

                // the counter restarts a cycle before the count state, so a window that the free-running
                // counter closed just then cannot be taken for this trial's
                TRIM_SETTLE: begin
                    cycle <= cycle + 8'd1;
                    if (cycle == 8'd30)
                        ones_restart <= 1'b1;
                    if (cycle == 8'd31)
                        state <= TRIM_COUNT;
                end

                // trim_code holds the trial u with its sign bit inverted, which is the two's complement code
                TRIM_COUNT: begin
                    if (ones_done) begin
                        cycle <= '0;
                        if (final_count) begin
                            state <= IDLE;
                        end else begin
                            state <= TRIM_SETTLE;
                            accepted <= keep;
                            trim_code <= next_trial ^ 7'h40;
                            trim_write <= 1'b1;
                            if (bit_index == 3'd0)
                                final_count <= 1'b1;
                            else
                                bit_index <= bit_index - 3'd1;
                        end
                    end
                end

                // rounds of a raised and a lowered window, a gap while the moved decisions leave
                // the pipeline, and a window at the trained thresholds that decides
                LOCK_COUNT: begin
                    if (!judging && !deciding)
                        cycle <= cycle + 8'd1;
                    if (judging) begin
                        judging <= 1'b0;
                        deciding <= 1'b1;
                        window_passed <= window_pass;
                        window_balanced <= balanced;
                    end
                    if (counting) begin
                        total_lsb <= total_sum[5:0];
                        total_carry <= total_sum[6];
                        total_msb <= total_msb + {5'b0, total_carry};
                        low_lsb <= low_sum[5:0];
                        low_carry <= {count_low[6] && !low_sum[6], count_low[6] ^ low_sum[6]};
                        low_msb <= low_msb + {{7{low_carry[1]}}, low_carry};
                        high_lsb <= high_sum[5:0];
                        high_carry <= {count_high[6] && !high_sum[6], count_high[6] ^ high_sum[6]};
                        high_msb <= high_msb + {{7{high_carry[1]}}, high_carry};
                        clean <= clean && count_clean;
                        limit_seen <= limit_seen || count_limited;
                        if (cycle == 8'd255)
                            judging <= 1'b1;
                    end
                    // the integral is held over the gap, so its value now starts the trained window
                    if (gap_end) begin
                        cycle <= '0;
                        lock_window <= TRAINED;
                        settle_low <= $signed({count_freq[9], count_freq}) - SETTLED;
                        settle_high <= $signed({count_freq[9], count_freq}) + SETTLED;
                    end
                    if (window_end) begin
                        deciding <= 1'b0;
                        total_lsb <= '0;
                        total_msb <= '0;
                        total_carry <= 1'b0;
                        low_lsb <= '0;
                        low_msb <= '0;
                        low_carry <= '0;
                        high_lsb <= '0;
                        high_msb <= '0;
                        high_carry <= '0;
                        clean <= 1'b1;
                        limit_seen <= 1'b0;
                        windows_done <= windows_next;
                        windows_next <= windows_after;
                        round_pass <= (lock_window == RAISED) ? window_passed : (round_pass && window_passed);
                        if (lock_window == TRAINED)
                            previous_pass <= trained_pass;
                        if (set_locked || set_tracking || set_timeout)
                            state <= IDLE;
                        else
                            lock_window <= (lock_window == TRAINED) ? RAISED : lock_window + 2'd1;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
