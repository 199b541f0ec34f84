`timescale 1ns / 1ps

// the phase fraction's sum and its carry into the code, with the carry's complement, as a
// parallel-prefix tree kept whole through synthesis; the loop's code and the interpolator stepper
// each take the carry from an instance of their own, so that neither waits on the other's load
module fraction_adder (
    input  logic [9:0] a,
    input  logic [9:0] b,
    output logic [9:0] sum,
    output logic       carry,
    output logic       carry_n
);

    logic [9:0] generate_bits [5];
    logic [9:0] propagate_bits [5];

    assign generate_bits[0] = a & b;
    assign propagate_bits[0] = a ^ b;

    for (genvar level = 0; level < 4; level++) begin : tree
        for (genvar bit_index = 0; bit_index < 10; bit_index++) begin : span
            if (bit_index >= (1 << level)) begin : merge
                assign generate_bits[level + 1][bit_index] = generate_bits[level][bit_index]
                    | (propagate_bits[level][bit_index] & generate_bits[level][bit_index - (1 << level)]);
                assign propagate_bits[level + 1][bit_index] = propagate_bits[level][bit_index]
                    & propagate_bits[level][bit_index - (1 << level)];
            end else begin : pass
                assign generate_bits[level + 1][bit_index] = generate_bits[level][bit_index];
                assign propagate_bits[level + 1][bit_index] = propagate_bits[level][bit_index];
            end
        end
    end

    assign sum = propagate_bits[0] ^ {generate_bits[4][8:0], 1'b0};
    assign carry = generate_bits[4][9];
    assign carry_n = !generate_bits[4][9];

endmodule
