`timescale 1ns / 1ps

// the vote's choice among three values formed from registers, kept whole through synthesis so that
// the vote meets one multiplexer level and nothing else
module vote_pick (
    input  logic        up,
    input  logic        down,
    input  logic        hold,
    input  logic [21:0] raised,
    input  logic [21:0] lowered,
    input  logic [21:0] kept,
    output logic [21:0] result
);

    assign result = ({22{up}} & raised) | ({22{down}} & lowered) | ({22{hold}} & kept);

endmodule
