`timescale 1ns / 1ps

// a seven-bit choice made by a late carry and its complement, kept whole through synthesis so that
// the carry meets one and-or level and nothing else
module late_select (
    input  logic       select,
    input  logic       select_n,
    input  logic [6:0] chosen,
    input  logic [6:0] otherwise,
    output logic [6:0] result
);

    assign result = ({7{select}} & chosen) | ({7{select_n}} & otherwise);

endmodule
