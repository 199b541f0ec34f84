`timescale 1ns / 1ps

module pi_stepper (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [5:0]  jump_code_ahead,
    input  logic [9:0]  fraction_phase,
    input  logic [9:0]  fraction_step,
    input  logic [3:0]  carried_choice,
    input  logic [3:0]  uncarried_choice,
    output logic [15:0] data_thermometer,
    output logic [1:0]  data_quadrant,
    output logic [15:0] edge_thermometer,
    output logic [1:0]  edge_quadrant
);

    logic [5:0] applied;
    logic [1:0] quarter;
    logic [5:0] difference;
    logic [6:0] jump_down;
    logic [6:0] jump_up;
    logic [6:0] carried_rise;
    logic [6:0] carried_fall;
    logic [6:0] carried_hold;
    logic [6:0] uncarried_rise;
    logic [6:0] uncarried_fall;
    logic [6:0] uncarried_hold;
    logic [5:0] jump_ahead;
    logic [1:0] stepped;
    logic [6:0] jump_minus_three;
    logic [6:0] jump_plus_three;
    logic [6:0] stepped_down_two;
    logic [6:0] stepped_down;
    logic [6:0] stepped_held;
    logic [6:0] stepped_up;
    logic [6:0] stepped_up_two;
    logic [6:0] jump_offset_next;
    logic [6:0] jump_down_next;
    logic [6:0] jump_up_next;
    logic [6:0] jump_offset;
    logic [6:0] jump_held;
    logic [6:0] difference_held;
    logic [6:0] difference_up;
    logic [6:0] difference_up_two;
    logic [6:0] difference_down;
    logic [6:0] difference_down_two;
    logic [6:0] difference_carried;
    logic [6:0] difference_uncarried;
    logic [6:0] difference_next;
    logic       code_carry;
    logic       code_carry_n;
    logic       level_difference;
    logic [6:0] jump_minus_two;
    logic [6:0] jump_minus_one;
    logic [6:0] jump_plus_one;
    logic [6:0] jump_plus_two;
    logic       up;
    logic       down;
    logic       boundary;
    logic       settled;
    logic [5:0] applied_up;
    logic [5:0] applied_down;
    logic [5:0] applied_next;
    logic       flip;
    logic [1:0] quarter_next;
    logic [15:0] data_next;
    logic [15:0] edge_next;
    logic [1:0]  data_quadrant_next;
    logic [1:0]  edge_quadrant_next;
    logic        rise;
    logic        fall;
    logic        data_grows_rise;
    logic        data_grows_fall;
    logic        edge_grows_rise;
    logic        edge_grows_fall;
    logic [1:0]  edge_quarter;

    // the applied code follows the loop's code one step a cycle, the short way round; the difference
    // between them is a register that follows both moves, so no subtraction lies in the step's path
    assign down = difference[5];
    assign up = !down && !level_difference;

    // at codes 0, 16, 32 and 48 one pair is empty, and only then may its quadrant line change,
    // on an edge of its own, so that no unit ever flows through a pair whose polarity switches
    assign flip = boundary && (down ? settled : !settled);

    assign quarter_next = !flip ? quarter : down ? applied[5:4] - 2'd1 : applied[5:4];
    assign applied_up = applied + 6'd1;
    assign applied_down = applied - 6'd1;
    assign applied_next = rise ? applied_up : fall ? applied_down : applied;

    // the thermometers always hold the applied code, so a step adds or removes one unit: the lines
    // fill on even quadrants and empty on odd ones, judged by the quadrant that the step leaves from
    // when it rises and by the one it enters when it falls
    assign data_grows_rise = !applied[4];
    assign data_grows_fall = applied[4] ^ boundary;
    assign edge_grows_rise = applied[4];
    assign edge_grows_fall = !applied[4] ^ boundary;

    assign rise = !flip && up;
    assign fall = !flip && down;

    // the loop's code moves by one at most, or jumps to the override code, which is compared with
    // the applied code ahead of the step
    // each candidate carries a flag of a zero difference, found by comparing its register with a
    // constant rather than after the sum, so that the next step's decision is registered
    function automatic logic [6:0] offset_by(input logic [5:0] value, input logic [5:0] amount);
        return {value == -amount, value + amount};
    endfunction

    function automatic logic [6:0] choose(input logic [3:0] select, input logic [6:0] first,
                                          input logic [6:0] second, input logic [6:0] third,
                                          input logic [6:0] fourth);
        return ({7{select[0]}} & first) | ({7{select[1]}} & second) | ({7{select[2]}} & third)
             | ({7{select[3]}} & fourth);
    endfunction

    assign difference_up = offset_by(difference, 6'd1);
    assign difference_up_two = offset_by(difference, 6'd2);
    assign difference_down = offset_by(difference, -6'd1);
    assign difference_down_two = offset_by(difference, -6'd2);
    assign difference_held = offset_by(difference, 6'd0);

    // the override code less the applied code, and one either side, are registers of their own. They
    // come from a register of the override code two edges ahead less the applied code of the last
    // cycle, corrected by the applied code's last step and by this one
    assign jump_minus_three = offset_by(jump_ahead, -6'd3);
    assign jump_minus_two = offset_by(jump_ahead, -6'd2);
    assign jump_minus_one = offset_by(jump_ahead, -6'd1);
    assign jump_held = offset_by(jump_ahead, 6'd0);
    assign jump_plus_one = offset_by(jump_ahead, 6'd1);
    assign jump_plus_two = offset_by(jump_ahead, 6'd2);
    assign jump_plus_three = offset_by(jump_ahead, 6'd3);
    assign stepped_down_two = stepped[1] ? jump_minus_three : stepped[0] ? jump_minus_one : jump_minus_two;
    assign stepped_down = stepped[1] ? jump_minus_two : stepped[0] ? jump_held : jump_minus_one;
    assign stepped_held = stepped[1] ? jump_minus_one : stepped[0] ? jump_plus_one : jump_held;
    assign stepped_up = stepped[1] ? jump_held : stepped[0] ? jump_plus_two : jump_plus_one;
    assign stepped_up_two = stepped[1] ? jump_plus_one : stepped[0] ? jump_plus_three : jump_plus_two;
    assign jump_offset_next = rise ? stepped_down : fall ? stepped_up : stepped_held;
    assign jump_down_next = rise ? stepped_down_two : fall ? stepped_held : stepped_down;
    assign jump_up_next = rise ? stepped_held : fall ? stepped_up_two : stepped_up;

    // every choice from registers comes first, as one of four, the applied code's own step next,
    // the carry last
    assign carried_rise = choose(carried_choice, difference_down, difference_down_two, difference_held, jump_down);
    assign carried_fall = choose(carried_choice, difference_up, difference_held, difference_up_two, jump_up);
    assign carried_hold = choose(carried_choice, difference_held, difference_down, difference_up, jump_offset);
    assign uncarried_rise = choose(uncarried_choice, difference_down, difference_down_two, difference_held,
                                   jump_down);
    assign uncarried_fall = choose(uncarried_choice, difference_up, difference_held, difference_up_two, jump_up);
    assign uncarried_hold = choose(uncarried_choice, difference_held, difference_down, difference_up,
                                   jump_offset);

    step_select carried_pick (
        .rise(rise),
        .fall(fall),
        .risen(carried_rise),
        .fallen(carried_fall),
        .held(carried_hold),
        .result(difference_carried)
    );

    step_select uncarried_pick (
        .rise(rise),
        .fall(fall),
        .risen(uncarried_rise),
        .fallen(uncarried_fall),
        .held(uncarried_hold),
        .result(difference_uncarried)
    );

    fraction_adder move_carry (
        .a(fraction_phase),
        .b(fraction_step),
        .sum(),
        .carry(code_carry),
        .carry_n(code_carry_n)
    );

    late_select difference_pick (
        .select(code_carry),
        .select_n(code_carry_n),
        .chosen(difference_carried),
        .otherwise(difference_uncarried),
        .result(difference_next)
    );
    assign data_next = !(rise || fall) ? data_thermometer
                     : (rise ? data_grows_rise : data_grows_fall) ? {data_thermometer[14:0], 1'b1}
                     : {1'b0, data_thermometer[15:1]};
    assign edge_next = !(rise || fall) ? edge_thermometer
                     : (rise ? edge_grows_rise : edge_grows_fall) ? {edge_thermometer[14:0], 1'b1}
                     : {1'b0, edge_thermometer[15:1]};

    // edge clocks a quarter period after the data clocks
    assign edge_quarter = quarter_next + 2'd1;
    assign data_quadrant_next = quarter_next ^ {1'b0, quarter_next[1]};
    assign edge_quadrant_next = edge_quarter ^ {1'b0, edge_quarter[1]};

    // reset values decode codes 0 and 16
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            applied <= '0;
            boundary <= 1'b1;
            settled <= 1'b1;
            difference <= '0;
            level_difference <= 1'b1;
            jump_ahead <= '0;
            stepped <= '0;
            jump_offset <= 7'h40;
            jump_down <= 7'h3f;
            jump_up <= 7'h01;
            quarter <= '0;
            data_thermometer <= '0;
            data_quadrant <= '0;
            edge_thermometer <= 16'hffff;
            edge_quadrant <= 2'b01;
        end else begin
            applied <= applied_next;
            // whether the applied code sits on a quadrant boundary, and whether the quadrant line has
            // followed it there, are registered with it
            boundary <= applied_next[3:0] == 4'd0;
            settled <= quarter_next == applied_next[5:4];
            difference <= difference_next[5:0];
            level_difference <= difference_next[6];
            jump_ahead <= jump_code_ahead - applied;
            stepped <= {rise, fall};
            jump_offset <= jump_offset_next;
            jump_down <= jump_down_next;
            jump_up <= jump_up_next;
            quarter <= quarter_next;
            data_thermometer <= data_next;
            data_quadrant <= data_quadrant_next;
            edge_thermometer <= edge_next;
            edge_quadrant <= edge_quadrant_next;
        end
    end

endmodule
