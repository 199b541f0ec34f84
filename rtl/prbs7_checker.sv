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
    logic [16:0] errors_sum;
    logic [32:0] bits_sum;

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
    assign error_count = $countones(bit_error);
    assign error = |bit_error;

    assign errors_sum = {1'b0, errors} + {13'b0, error_count};
    assign bits_sum = {1'b0, bits} + 33'd8;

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

    // counters
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            errors <= '0;
            bits <= '0;
        end else if (clear) begin
            errors <= '0;
            bits <= '0;
        end else if (enable) begin
            errors <= errors_sum[16] ? 16'hffff : errors_sum[15:0];
            bits <= bits_sum[32] ? 32'hffff_ffff : bits_sum[31:0];
        end
    end

endmodule
