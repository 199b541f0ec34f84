`timescale 1ns / 1ps

// a value plus and minus 2^k, with from[i] set for every bit i >= k, as two parallel-prefix trees
// kept whole through synthesis
module power_adder (
    input  logic [11:0] value,
    input  logic [11:0] from,
    output logic [11:0] raised,
    output logic [11:0] lowered
);

    logic [11:0] carry_pass [5];
    logic [11:0] borrow_pass [5];

    // bits below k pass any carry, so that the injected one reaches bit k
    assign carry_pass[0] = value | ~from;
    assign borrow_pass[0] = ~value | ~from;

    for (genvar level = 0; level < 4; level++) begin : tree
        for (genvar bit_index = 0; bit_index < 12; bit_index++) begin : span
            if (bit_index >= (1 << level)) begin : merge
                assign carry_pass[level + 1][bit_index] = carry_pass[level][bit_index]
                    & carry_pass[level][bit_index - (1 << level)];
                assign borrow_pass[level + 1][bit_index] = borrow_pass[level][bit_index]
                    & borrow_pass[level][bit_index - (1 << level)];
            end else begin : pass
                assign carry_pass[level + 1][bit_index] = carry_pass[level][bit_index];
                assign borrow_pass[level + 1][bit_index] = borrow_pass[level][bit_index];
            end
        end
    end

    assign raised = value ^ (from & {carry_pass[4][10:0], 1'b1});
    assign lowered = value ^ (from & {borrow_pass[4][10:0], 1'b1});

endmodule
