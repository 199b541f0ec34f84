`timescale 1ns / 1ps

// a seven-bit choice by the applied code's own step, kept whole through synthesis so that the values
// are formed before it and the step meets one and-or level
module step_select (
    input  logic       rise,
    input  logic       fall,
    input  logic [6:0] risen,
    input  logic [6:0] fallen,
    input  logic [6:0] held,
    output logic [6:0] result
);

    assign result = ({7{rise}} & risen) | ({7{fall}} & fallen) | ({7{!rise && !fall}} & held);

endmodule
