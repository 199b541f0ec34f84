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
    logic [6:0] state;
    logic [6:0] state_next;
    logic [14:0] sequence_bits;

    // x^7 + x^6 + 1: each bit is the xor of the bits 7 and 6 places before it
    function automatic logic [14:0] extend(input logic [6:0] start);
        logic [14:0] extended;
        extended[6:0] = start;
        for (int n = 7; n < 15; n++)
            extended[n] = extended[n - 7] ^ extended[n - 6];
        return extended;
    endfunction

    // a zero seed would lock the generator at zero, so it is replaced by all ones
    assign sequence_bits = extend(state);
    assign state_next = load ? ((seed == 7'h00) ? 7'h7f : seed) : advance ? sequence_bits[14:8] : state;

    // the prediction is registered with the state it comes from, out of the comparison's path
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= 7'h7f;
            bits <= extend(7'h7f) >> 7;
        end else begin
            state <= state_next;
            bits <= extend(state_next) >> 7;
        end
    end

endmodule
