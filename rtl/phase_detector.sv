`timescale 1ns / 1ps

module phase_detector (
    input  logic [7:0] data,
    input  logic [7:0] edges,
    input  logic       data_last,
    output logic [7:0] early,
    output logic [7:0] late
);

    logic [7:0] previous;
    logic [7:0] change;

    assign previous = {data[6:0], data_last};

    // an edge sample equal to the new bit was taken after the crossing
    assign change = previous ^ data;
    assign early = change & ~(edges ^ previous);
    assign late = change & ~(edges ^ data);

endmodule
