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
    logic [55:0] candidates;
    logic [6:0] difference_carried;
    logic [6:0] difference_uncarried;
    logic       still;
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
    logic [6:0] difference_next;
    logic       code_carry;
    logic       code_carry_n;
    logic       moving;
    logic [6:0] jump_minus_two;
    logic [6:0] jump_minus_one;
    logic [6:0] jump_plus_one;
    logic [6:0] jump_plus_two;
    logic       up;
    logic       down;
    logic       interior;
    logic       unsettled;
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
    assign up = !down && moving;

    // at codes 0, 16, 32 and 48 one pair is empty, and only then may its quadrant line change,
    // on an edge of its own, so that no unit ever flows through a pair whose polarity switches
    assign flip = !interior && (down ^ unsettled);

    assign quarter_next = !flip ? quarter : down ? applied[5:4] - 2'd1 : applied[5:4];
    assign applied_up = applied + 6'd1;
    assign applied_down = applied - 6'd1;
    assign applied_next = rise ? applied_up : fall ? applied_down : applied;

    // the thermometers always hold the applied code, so a step adds or removes one unit: the lines
    // fill on even quadrants and empty on odd ones, judged by the quadrant that the step leaves from
    // when it rises and by the one it enters when it falls
    assign data_grows_rise = !applied[4];
    assign data_grows_fall = applied[4] ^ !interior;
    assign edge_grows_rise = applied[4];
    assign edge_grows_fall = applied[4] ^ interior;

    assign rise = !flip && up;
    assign fall = !flip && down;

    // the loop's code moves by one at most, or jumps to the override code, which is compared with
    // the applied code ahead of the step
    // each candidate carries a flag of a difference other than zero, found by comparing its register
    // with a constant rather than after the sum, so that the next step's decision is registered
    function automatic logic [6:0] offset_by(input logic [5:0] value, input logic [5:0] amount);
        return {value != -amount, value + amount};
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

    // the next difference is one of eight candidates formed from registers. Which one the carried and
    // the uncarried choice take is decided from the loop's choices and the applied code's own step
    // while the candidates are summed, each choice meets the candidates in a single one-hot level,
    // and the carry, which comes last, picks between the two
    assign still = !(rise || fall);

    // the candidates in order: less two, less one, held, one more, two more, and the jump code less
    // the applied code after a rise, after no step and after a fall
    function automatic logic [7:0] takes(input logic [3:0] choice, input logic rise_now,
                                         input logic fall_now, input logic still_now);
        return {choice[3] && fall_now, choice[3] && still_now, choice[3] && rise_now,
                choice[2] && fall_now,
                (choice[0] && fall_now) || (choice[2] && still_now),
                (choice[0] && still_now) || (choice[1] && fall_now) || (choice[2] && rise_now),
                (choice[0] && rise_now) || (choice[1] && still_now),
                choice[1] && rise_now};
    endfunction

    assign candidates = {jump_up, jump_offset, jump_down, difference_up_two, difference_up, difference_held,
                         difference_down, difference_down_two};

    candidate_select carried_pick (
        .select(takes(carried_choice, rise, fall, still)),
        .candidates(candidates),
        .result(difference_carried)
    );

    candidate_select uncarried_pick (
        .select(takes(uncarried_choice, rise, fall, still)),
        .candidates(candidates),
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

    // reset values decode codes 0 and 16; the flags on the step's path are kept in the sense that
    // resets them to zero, since a flip-flop with a set input is the slower at the slow corner
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            applied <= '0;
            interior <= 1'b0;
            unsettled <= 1'b0;
            difference <= '0;
            moving <= 1'b0;
            jump_ahead <= '0;
            stepped <= '0;
            jump_offset <= 7'h00;
            jump_down <= 7'h7f;
            jump_up <= 7'h41;
            quarter <= '0;
            data_thermometer <= '0;
            data_quadrant <= '0;
            edge_thermometer <= 16'hffff;
            edge_quadrant <= 2'b01;
        end else begin
            applied <= applied_next;
            // whether the applied code lies inside a quadrant rather than on its boundary, and whether
            // the quadrant line has yet to follow it, are registered with it
            interior <= applied_next[3:0] != 4'd0;
            unsettled <= quarter_next != applied_next[5:4];
            difference <= difference_next[5:0];
            moving <= difference_next[6];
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
