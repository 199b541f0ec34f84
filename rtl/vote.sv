`timescale 1ns / 1ps

// the loop's vote from the leads of each half word, kept whole through synthesis so that it stays
// a few levels of and-or logic
module vote (
    input  logic [8:0] lead_low,
    input  logic [8:0] lead_high,
    output logic       up,
    output logic       down,
    output logic       hold
);

    // early wins when the two leads add to one or more, late when they add to minus one or less
    function automatic logic wins(input logic [8:0] first, input logic [8:0] second);
        wins = 1'b0;
        for (int k = -3; k <= 4; k++)
            wins = wins | (first[k + 4] & second[1 - k + 4]);
    endfunction

    function automatic logic loses(input logic [8:0] first, input logic [8:0] second);
        loses = 1'b0;
        for (int k = -4; k <= 3; k++)
            loses = loses | (!first[k + 1 + 4] & !second[-k + 4]);
    endfunction

    assign up = wins(lead_low, lead_high);
    assign down = loses(lead_low, lead_high);
    assign hold = !up && !down;

endmodule
