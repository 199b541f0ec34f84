`timescale 1ns / 1ps

module pi_stepper (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [5:0]  code,
    output logic [15:0] data_thermometer,
    output logic [1:0]  data_quadrant,
    output logic [15:0] edge_thermometer,
    output logic [1:0]  edge_quadrant
);

    logic [5:0] applied;
    logic [1:0] quarter;
    logic [5:0] difference;
    logic       up;
    logic       down;
    logic       boundary;
    logic       settled;
    logic       flip;
    logic [5:0] applied_next;
    logic [1:0] quarter_next;
    logic [15:0] data_next;
    logic [15:0] edge_next;
    logic [1:0]  data_quadrant_next;
    logic [1:0]  edge_quadrant_next;

    // the applied code follows the loop's code one step a cycle, the short way round
    assign difference = code - applied;
    assign down = difference[5];
    assign up = !down && (difference != 6'd0);

    // at codes 0, 16, 32 and 48 one pair is empty, and only then may its quadrant line change,
    // on an edge of its own, so that no unit ever flows through a pair whose polarity switches
    assign boundary = applied[3:0] == 4'd0;
    assign settled = quarter == applied[5:4];
    assign flip = boundary && (down ? settled : !settled);

    assign applied_next = flip ? applied : up ? applied + 6'd1 : down ? applied - 6'd1 : applied;
    assign quarter_next = !flip ? quarter : down ? applied[5:4] - 2'd1 : applied[5:4];

    pi_decoder data_decoder (
        .code(applied_next),
        .quarter(quarter_next),
        .thermometer(data_next),
        .quadrant(data_quadrant_next)
    );

    // edge clocks a quarter period after the data clocks
    pi_decoder edge_decoder (
        .code(applied_next + 6'd16),
        .quarter(quarter_next + 2'd1),
        .thermometer(edge_next),
        .quadrant(edge_quadrant_next)
    );

    // reset values decode codes 0 and 16
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            applied <= '0;
            quarter <= '0;
            data_thermometer <= '0;
            data_quadrant <= '0;
            edge_thermometer <= 16'hffff;
            edge_quadrant <= 2'b01;
        end else begin
            applied <= applied_next;
            quarter <= quarter_next;
            data_thermometer <= data_next;
            data_quadrant <= data_quadrant_next;
            edge_thermometer <= edge_next;
            edge_quadrant <= edge_quadrant_next;
        end
    end

endmodule
