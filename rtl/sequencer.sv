`timescale 1ns / 1ps

module sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start_trim,
    input  logic        start_lock,
    input  logic [1:0]  ones_select,
    input  logic [10:0] ones,
    input  logic        ones_done,
    input  logic [3:0]  early_count,
    input  logic [3:0]  late_count,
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
    localparam logic signed [16:0] SETTLED = 17'sd40;

    state_t      state;
    logic [7:0]  cycle;
    logic [6:0]  accepted;
    logic [2:0]  bit_index;
    logic        final_count;
    logic        ones_high;
    logic [6:0]  keep;
    logic [6:0]  next_trial;
    logic [3:0]  transitions;
    logic [11:0] transition_total;
    logic [11:0] window_total;
    logic signed [12:0] imbalance_total;
    logic signed [12:0] window_imbalance;
    logic signed [12:0] negated;
    logic [11:0] imbalance;
    logic        balanced;
    logic        clean;
    logic        window_clean;
    logic        window_pass;
    logic        round_pass;
    logic        loop_pass;
    logic [15:0] freq_start;
    logic signed [16:0] drift;
    logic        settled;
    logic        trained_pass;
    logic        previous_pass;
    logic [15:0] windows_done;
    logic        trim_end;
    logic        window_end;
    logic        gap_end;

    assign busy = state != IDLE;
    assign trimming = (state == TRIM_SETTLE) || (state == TRIM_COUNT);
    assign locking = state == LOCK_COUNT;

    // offset search on u = code + 64, most significant bit first
    assign ones_high = ones > 11'd512;
    assign keep = ones_high ? (accepted | (7'd1 << bit_index)) : accepted;
    assign next_trial = (bit_index == 3'd0) ? keep : (keep | (7'd1 << (bit_index - 3'd1)));

    // every transition between successive data bits votes early or late
    assign transitions = early_count + late_count;

    assign window_total = transition_total + {8'b0, transitions};
    assign window_pass = (lock_window == TRAINED) ? (window_total >= 12'd512) : (window_total >= 12'd256);

    // early and late votes balanced within a quarter of the transitions
    assign window_imbalance = imbalance_total + $signed({1'b0, early_count}) - $signed({1'b0, late_count});
    assign negated = -window_imbalance;
    assign imbalance = window_imbalance[12] ? negated[11:0] : window_imbalance[11:0];
    assign balanced = {imbalance, 2'b00} <= {2'b00, window_total};

    // the checker must run, hold PRBS sync and count no error in any cycle of the trained window
    assign window_clean = clean && check_en && prbs_sync && !check_error;
    assign loop_pass = round_pass && window_pass && balanced;

    // net change of the integral since the trained window began
    assign drift = $signed({freq[15], freq}) - $signed({freq_start[15], freq_start});
    assign settled = (drift <= SETTLED) && (drift >= -SETTLED) && !freq_limited;

    // lock needs two trained windows in a row that pass
    assign trained_pass = loop_pass && settled && (window_clean || !check_en);

    // flags are raised on the edge that clears busy, so STATUS never shows an idle sequence without its result
    assign trim_end = (state == TRIM_COUNT) && ones_done && final_count;
    assign window_end = (state == LOCK_COUNT) && (lock_window != GAP) && (cycle == 8'd255);
    assign gap_end = (state == LOCK_COUNT) && (lock_window == GAP) && (cycle == GAP_LAST);
    assign set_rail = trim_end && ((accepted == 7'h7f && ones_high) || (accepted == 7'h00 && !ones_high));
    assign set_locked = window_end && (lock_window == TRAINED) && trained_pass && previous_pass && window_clean;
    assign set_tracking = window_end && (lock_window == TRAINED) && trained_pass && previous_pass && !check_en;
    assign set_timeout = window_end && !set_locked && !set_tracking && (windows_done + 16'd1 >= timeout);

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
            transition_total <= '0;
            imbalance_total <= '0;
            clean <= 1'b1;
            round_pass <= 1'b0;
            windows_done <= '0;
            freq_start <= '0;
            previous_pass <= 1'b0;
        end else begin
            trim_write <= 1'b0;
            ones_restart <= 1'b0;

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
                        transition_total <= '0;
                        imbalance_total <= '0;
                        clean <= 1'b1;
                        round_pass <= 1'b0;
                        windows_done <= '0;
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
                    cycle <= cycle + 8'd1;
                    if (lock_window != GAP) begin
                        transition_total <= window_total;
                        imbalance_total <= window_imbalance;
                        clean <= window_clean;
                    end
                    // the integral is held over the gap, so its value now starts the trained window
                    if (gap_end) begin
                        cycle <= '0;
                        lock_window <= TRAINED;
                        freq_start <= freq;
                    end
                    if (window_end) begin
                        transition_total <= '0;
                        imbalance_total <= '0;
                        clean <= 1'b1;
                        windows_done <= windows_done + 16'd1;
                        round_pass <= (lock_window == RAISED) ? window_pass : (round_pass && window_pass);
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
