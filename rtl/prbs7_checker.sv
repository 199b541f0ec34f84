`timescale 1ns / 1ps

module prbs7_checker (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [7:0]  data,
    input  logic        enable,
    input  logic        clear,
    output logic        sync,
    output logic        error,
    output logic [15:0] errors,
    output logic [31:0] bits
);

    logic [6:0]  history;
    logic [14:0] window;
    logic [7:0]  predicted;
    logic [7:0]  mismatch;
    logic [7:0]  run_error;
    logic [7:0]  bit_error;
    logic [3:0]  mismatch_count;
    logic [3:0]  error_count;
    logic        hunt_load;
    logic [7:0]  pending_mask;
    logic        pending_enable;
    logic [3:0]  pending;
    logic        pending_bits;
    logic [16:0] errors_sum;
    logic [12:0] words_low;
    logic [15:0] words_high;
    logic        low_full;
    logic        high_full;
    logic        saturated;

    // history[0] is the oldest received bit
    assign window = {data, history};

    prbs7_gen generator (
        .clk(clk),
        .rst_n(rst_n),
        .advance(1'b1),
        .load(hunt_load),
        .seed(data[7:1]),
        .bits(predicted)
    );

    assign hunt_load = !sync && (data[7:1] != 7'h00);

    // a bit is a run error when it and the seven bits before it are equal
    for (genvar n = 0; n < 8; n++) begin : runs
        assign run_error[n] = (&window[n +: 8]) || !(|window[n +: 8]);
    end

    assign mismatch = sync ? (predicted ^ data) : 8'h00;
    assign bit_error = mismatch | run_error;
    assign mismatch_count = $countones(mismatch);
    assign error_count = $countones(pending_mask);
    assign error = |bit_error;

    assign errors_sum = {1'b0, errors} + {13'b0, pending};

    // the bit count moves eight at a time, as a count of words whose low part flags a full state a
    // cycle ahead, so that the carry into the high part never ripples through the low part
    assign bits = {words_high, words_low, {3{saturated}}};

    // history starts alternating so that no run error is counted before real bits arrive
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            history <= 7'b1010101;
            sync <= 1'b0;
        end else begin
            history <= data[7:1];
            if (hunt_load)
                sync <= 1'b1;
            else if (mismatch_count >= 4'd4)
                sync <= 1'b0;
        end
    end

    // counters, two cycles behind the comparison so that the mask, the count and the sum take a cycle each
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pending_mask <= '0;
            pending_enable <= 1'b0;
            pending <= '0;
            pending_bits <= 1'b0;
            errors <= '0;
            words_low <= '0;
            words_high <= '0;
            low_full <= 1'b0;
            high_full <= 1'b0;
            saturated <= 1'b0;
        end else begin
            pending_mask <= enable ? bit_error : 8'h00;
            pending_enable <= enable;
            pending <= error_count;
            pending_bits <= pending_enable;
            if (clear) begin
                errors <= '0;
                words_low <= '0;
                words_high <= '0;
                low_full <= 1'b0;
                high_full <= 1'b0;
                saturated <= 1'b0;
            end else if (pending_bits) begin
                errors <= errors_sum[16] ? 16'hffff : errors_sum[15:0];
                if (low_full && high_full) begin
                    saturated <= 1'b1;
                end else begin
                    words_low <= words_low + 13'd1;
                    low_full <= words_low == 13'h1ffe;
                    if (low_full) begin
                        words_high <= words_high + 16'd1;
                        high_full <= words_high == 16'hfffe;
                    end
                end
            end
        end
    end

endmodule
