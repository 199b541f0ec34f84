`timescale 1ns / 1ps

// a seven-bit choice among eight candidates by a one-hot select, kept whole through synthesis so that
// the candidates, summed from registers, meet one and-or level and nothing else
module candidate_select (
    input  logic [7:0]  select,
    input  logic [55:0] candidates,
    output logic [6:0]  result
);

    always_comb begin
        result = '0;
        for (int i = 0; i < 8; i++) result |= {7{select[i]}} & candidates[7 * i +: 7];
    end

endmodule
