`timescale 1ns / 1ps

module sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start_trim,
    input  logic        start_lock,
    input  logic [1:0]  ones_select,
    input  logic [10:0] ones,
    input  logic        ones_done,
    input  logic [7:0]  data,
    input  logic        data_last,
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
    output logic        set_timeout,
    output logic        set_rail
);

    typedef enum logic [1:0] {
        IDLE,
        TRIM_SETTLE,
        TRIM_COUNT,
        LOCK_COUNT
    } state_t;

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
    logic        window_pass;
    logic        round_pass;
    logic [15:0] windows_done;
    logic        trim_end;
    logic        window_end;

    assign busy = state != IDLE;
    assign trimming = (state == TRIM_SETTLE) || (state == TRIM_COUNT);
    assign locking = state == LOCK_COUNT;

    // offset search on u = code + 64, most significant bit first
    assign ones_high = ones > 11'd512;
    assign keep = ones_high ? (accepted | (7'd1 << bit_index)) : accepted;
    assign next_trial = (bit_index == 3'd0) ? keep : (keep | (7'd1 << (bit_index - 3'd1)));

    // transitions between successive data bits
    assign transitions = $countones(data ^ {data[6:0], data_last});

    assign window_total = transition_total + {8'b0, transitions};
    assign window_pass = (lock_window == 2'd0) ? (window_total >= 12'd512) : (window_total >= 12'd256);

    // flags are raised on the edge that clears busy, so STATUS never shows an idle sequence without its result
    assign trim_end = (state == TRIM_COUNT) && ones_done && final_count;
    assign window_end = (state == LOCK_COUNT) && (cycle == 8'd255);
    assign set_rail = trim_end && ((accepted == 7'h7f && ones_high) || (accepted == 7'h00 && !ones_high));
    assign set_locked = window_end && (lock_window == 2'd2) && round_pass && window_pass;
    assign set_timeout = window_end && !set_locked && (windows_done + 16'd1 >= timeout);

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
            round_pass <= 1'b0;
            windows_done <= '0;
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
                        lock_window <= '0;
                        transition_total <= '0;
                        round_pass <= 1'b0;
                        windows_done <= '0;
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

                LOCK_COUNT: begin
                    cycle <= cycle + 8'd1;
                    transition_total <= window_total;
                    if (window_end) begin
                        transition_total <= '0;
                        windows_done <= windows_done + 16'd1;
                        round_pass <= (lock_window == 2'd0) ? window_pass : (round_pass && window_pass);
                        if (set_locked || set_timeout) begin
                            state <= IDLE;
                        end else begin
                            lock_window <= (lock_window == 2'd2) ? 2'd0 : lock_window + 2'd1;
                        end
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
