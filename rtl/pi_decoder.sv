`timescale 1ns / 1ps

module pi_decoder (
    input  logic [5:0]  code,
    input  logic [1:0]  quarter,
    output logic [15:0] thermometer,
    output logic [1:0]  quadrant
);

    logic [3:0] step;
    logic [4:0] ones;

    assign step = code[3:0];

    // odd quadrants count down so that every step moves one unit
    assign ones = code[4] ? 5'd16 - {1'b0, step} : {1'b0, step};

    for (genvar unit = 0; unit < 16; unit++) begin : units
        assign thermometer[unit] = unit < ones;
    end

    assign quadrant = quarter ^ (quarter >> 1);

endmodule
