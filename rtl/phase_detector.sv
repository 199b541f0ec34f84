`timescale 1ns / 1ps

module phase_detector (
    input  logic [7:0] data,
    input  logic [7:0] edges,
    input  logic       data_last,
    output logic       up,
    output logic       down,
    output logic [3:0] early_count,
    output logic [3:0] late_count
);

    logic [7:0] previous;
    logic [7:0] change;
    logic [7:0] early;
    logic [7:0] late;

    assign previous = {data[6:0], data_last};

    // an edge sample equal to the new bit was taken after the crossing
    assign change = previous ^ data;
    assign early = change & ~(edges ^ previous);
    assign late = change & ~(edges ^ data);
    assign early_count = $countones(early);
    assign late_count = $countones(late);

    assign up = early_count > late_count;
    assign down = late_count > early_count;

endmodule
