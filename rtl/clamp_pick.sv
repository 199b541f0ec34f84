`timescale 1ns / 1ps

// the vote's choice of the step among six cases formed from registers, by a one-hot select in which
// the vote has already met the clamps and the enables; kept whole through synthesis so that the
// sums meet one and-or level and nothing else
module clamp_pick (
    input  logic [5:0]   select,
    input  logic [131:0] cases,
    output logic [21:0]  result
);

    always_comb begin
        result = '0;
        for (int i = 0; i < 6; i++) result |= {22{select[i]}} & cases[22 * i +: 22];
    end

endmodule
