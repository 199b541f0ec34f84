`timescale 1ns / 1ps

// the integral's next values, held inside [-512, 511], kept whole through synthesis so that its
// limits are judged in two levels after the sums
module integral_limit (
    input  logic [9:0] level,
    input  logic [9:0] raised,
    input  logic [9:0] lowered,
    input  logic       saturated,
    output logic [9:0] level_up,
    output logic [9:0] level_down
);

    logic over;
    logic under;

    // a sum past a limit shows as a sign that differs from the level's in the one direction it can
    assign over = saturated || (!level[9] && raised[9]);
    assign under = saturated || (level[9] && !lowered[9]);
    assign level_up = over ? 10'h1ff : raised;
    assign level_down = under ? 10'h200 : lowered;

endmodule
