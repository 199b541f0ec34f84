`timescale 1ns / 1ps

module prbs7_gen (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       advance,
    input  logic       load,
    input  logic [6:0] seed,
    output logic [7:0] bits
);

    // state[0] is the oldest bit
    logic [6:0]  state;
    logic [14:0] sequence_bits;

    // x^7 + x^6 + 1: each bit is the xor of the bits 7 and 6 places before it
    assign sequence_bits[6:0] = state;
    for (genvar n = 7; n < 15; n++) begin : recurrence
        assign sequence_bits[n] = sequence_bits[n - 7] ^ sequence_bits[n - 6];
    end

    assign bits = sequence_bits[14:7];

    // a zero seed would lock the generator at zero, so it is replaced by all ones
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            state <= 7'h7f;
        else if (load)
            state <= (seed == 7'h00) ? 7'h7f : seed;
        else if (advance)
            state <= sequence_bits[14:8];
    end

endmodule
