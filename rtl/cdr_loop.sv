`timescale 1ns / 1ps

module cdr_loop (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        up,
    input  logic        down,
    input  logic        hold,
    input  logic        loop_en,
    input  logic        loop_en_next,
    input  logic        override_next,
    input  logic        integrating_next,
    input  logic        override,
    input  logic [5:0]  override_code,
    input  logic [3:0]  kp,
    input  logic [3:0]  ki,
    output logic [15:0] phase,
    output logic [15:0] freq,
    output logic        freq_limited,
    output logic [9:0]  fraction_phase,
    output logic [9:0]  fraction_step,
    output logic [3:0]  carried_choice,
    output logic [3:0]  uncarried_choice
);

    // the integral lives in [-512, 511] and the step in [-1024, 1024], so the gains 2^kp and 2^ki
    // are added as increments at bit kp or ki, and only kp >= 10 or ki >= 10 can reach a limit
    logic signed [9:0]  level;
    logic [11:0] p_from;
    logic        p_wide;
    logic        p_ten;
    logic [11:0] level_from;
    logic        level_wide_gain;
    logic [11:0] level_wide;
    logic        up_clamp;
    logic        down_clamp;
    logic [11:0] step;
    logic [11:0] raised;
    logic [11:0] lowered;
    logic [11:0] step_raised;
    logic [11:0] step_lowered;
    logic [21:0] step_next;
    logic [21:0] level_next;
    logic [21:0] step_up_picked;
    logic [21:0] step_down_picked;
    logic [21:0] step_kept_picked;
    logic [13:0] step_up_held;
    logic [13:0] step_down_held;
    logic [13:0] step_kept_held;
    logic        stepping;
    logic [9:0]  level_up;
    logic [9:0]  level_down;
    logic        step_rise;
    logic        step_fall;
    logic        fraction_carry;
    logic        fraction_carry_n;
    logic [9:0]  fraction;
    logic [5:0]  code_up;
    logic [5:0]  code_down;
    logic [5:0]  code_carried;
    logic [5:0]  code_uncarried;
    logic [6:0]  code_next;

    // with the carry the code moves up unless the step is negative, without it as the flags say
    function automatic logic [7:0] choices(input logic jump, input logic rise, input logic fall);
        return {jump, !jump && !fall, 1'b0, !jump && fall,
                jump, !jump && rise, !jump && !rise && fall, !jump && !rise && !fall};
    endfunction

    assign freq = {{6{level[9]}}, level};
    assign freq_limited = (level == 10'sd511) || (level == -10'sd512);
    assign level_wide = {{2{level[9]}}, level};

    // candidates from registers alone, so that the late vote only selects
    power_adder step_candidates (
        .value(level_wide),
        .from(p_from),
        .raised(step_raised),
        .lowered(step_lowered)
    );

    assign up_clamp = p_wide || (p_ten && !level[9]);
    assign down_clamp = p_wide || (p_ten && level[9]);

    // a loop that does not integrate adds nothing, so its candidates are the level itself
    power_adder level_candidates (
        .value(level_wide),
        .from(level_from),
        .raised(raised),
        .lowered(lowered)
    );


    // the step moves the code by one at most, so the code takes one of three values chosen by the
    // fraction's carry, and the interpolator stepper is told that move rather than comparing codes
    // after the sum

    fraction_adder fraction_sum (
        .a(phase[9:0]),
        .b(step[9:0]),
        .sum(fraction),
        .carry(),
        .carry_n()
    );

    fraction_adder code_carry (
        .a(phase[9:0]),
        .b(step[9:0]),
        .sum(),
        .carry(fraction_carry),
        .carry_n(fraction_carry_n)
    );

    // the code's move, rise and fall, with and without the carry
    assign fraction_phase = phase[9:0];
    assign fraction_step = step[9:0];

    assign code_up = phase[15:10] + 6'd1;
    assign code_down = phase[15:10] - 6'd1;
    assign code_carried = override ? override_code : (loop_en && step_fall) ? phase[15:10] : code_up;
    assign code_uncarried = override ? override_code : !loop_en ? phase[15:10]
                          : step_rise ? code_up : step_fall ? code_down : phase[15:10];

    late_select code_pick (
        .select(fraction_carry),
        .select_n(fraction_carry_n),
        .chosen({1'b0, code_carried}),
        .otherwise({1'b0, code_uncarried}),
        .result(code_next)
    );

    // the vote picks the step and the integral from candidates made from registers alone. Each step
    // carries its own flags of a whole step up and of a negative step, and a step that the next edge's
    // hold or override would not add is zero, so the flags alone tell the code's move; each also
    // carries the interpolator stepper's choice of candidates, with and without the fraction's carry,
    // one of the override, a code up, a code down or none
    assign stepping = loop_en_next && !override_next;
    assign step_up_held = {stepping && (up_clamp || (step_raised[11:10] == 2'b01)),
                           stepping && !up_clamp && step_raised[11],
                           ({12{stepping && !up_clamp}} & step_raised) | {1'b0, stepping && up_clamp, 10'b0}};
    assign step_down_held = {stepping && !down_clamp && (step_lowered[11:10] == 2'b01),
                             stepping && (down_clamp || step_lowered[11]),
                             ({12{stepping && !down_clamp}} & step_lowered) | {{2{stepping && down_clamp}}, 10'b0}};
    assign step_kept_held = {1'b0, stepping && level[9], {12{stepping}} & level_wide};

    assign step_up_picked = {choices(override_next, step_up_held[13], step_up_held[12]), step_up_held};
    assign step_down_picked = {choices(override_next, step_down_held[13], step_down_held[12]), step_down_held};
    assign step_kept_picked = {choices(override_next, step_kept_held[13], step_kept_held[12]), step_kept_held};

    vote_pick step_pick (
        .up(up),
        .down(down),
        .hold(hold),
        .raised(step_up_picked),
        .lowered(step_down_picked),
        .kept(step_kept_picked),
        .result(step_next)
    );


    integral_limit level_limit (
        .level(level),
        .raised(raised[9:0]),
        .lowered(lowered[9:0]),
        .saturated(level_wide_gain),
        .level_up(level_up),
        .level_down(level_down)
    );

    vote_pick level_pick (
        .up(up),
        .down(down),
        .hold(hold),
        .raised({12'b0, level_up}),
        .lowered({12'b0, level_down}),
        .kept({12'b0, level}),
        .result(level_next)
    );

    // the step is registered in place of the vote, which keeps the loop latency and one adder a cycle
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            p_from <= '0;
            p_wide <= 1'b0;
            p_ten <= 1'b0;
            level_from <= '0;
            level_wide_gain <= 1'b0;
            step <= '0;
            step_rise <= 1'b0;
            step_fall <= 1'b0;
            carried_choice <= 4'b0100;
            uncarried_choice <= 4'b0001;
            phase <= '0;
            level <= '0;
        end else begin
            // the gains are decoded a cycle ahead, out of the loop path
            for (int i = 0; i < 12; i++)
                p_from[i] <= i >= kp;
            p_wide <= kp >= 4'd11;
            p_ten <= kp == 4'd10;
            // and a loop that will not integrate gets no integral gain at all
            for (int i = 0; i < 10; i++)
                level_from[i] <= integrating_next && (i >= ki);
            level_from[11:10] <= {2{integrating_next}};
            level_wide_gain <= integrating_next && (ki >= 4'd10);

            step <= step_next[11:0];
            step_rise <= step_next[13];
            step_fall <= step_next[12];
            carried_choice <= step_next[21:18];
            uncarried_choice <= step_next[17:14];
            phase <= {code_next[5:0], fraction & {10{!override}}};

            level <= level_next[9:0];
        end
    end

endmodule
