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
    logic [21:0] up_free;
    logic [21:0] down_free;
    logic [21:0] up_clamped;
    logic [21:0] down_clamped;
    logic [21:0] step_kept;
    logic [21:0] step_none;
    logic [5:0]  step_cases;
    logic        stepping;
    logic [9:0]  level_up;
    logic [9:0]  level_down;
    logic        step_rise;
    logic        step_fall;
    logic        fraction_carry;
    logic        fraction_carry_n;
    logic [9:0]  fraction;
    logic        resetting;
    logic        overridden;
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
    assign overridden = override || resetting;
    assign code_carried = overridden ? override_code : (loop_en && step_fall) ? phase[15:10] : code_up;
    assign code_uncarried = overridden ? override_code : !loop_en ? phase[15:10]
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
    // one of the override, a code up, a code down or none. The step takes one of six cases: the free
    // sum or the clamped value each way, the level held, or no step when the loop does not step. The
    // clamps and the enables are registers, so they join the vote in its selects and never meet the
    // sums
    assign stepping = loop_en_next && !override_next;
    assign up_free = {choices(1'b0, step_raised[11:10] == 2'b01, step_raised[11]),
                      step_raised[11:10] == 2'b01, step_raised[11], step_raised};
    assign down_free = {choices(1'b0, step_lowered[11:10] == 2'b01, step_lowered[11]),
                        step_lowered[11:10] == 2'b01, step_lowered[11], step_lowered};
    assign up_clamped = {choices(1'b0, 1'b1, 1'b0), 2'b10, 12'h400};
    assign down_clamped = {choices(1'b0, 1'b0, 1'b1), 2'b01, 12'hc00};
    assign step_kept = {choices(1'b0, 1'b0, level[9]), 1'b0, level[9], level_wide};
    assign step_none = {choices(override_next, 1'b0, 1'b0), 14'h0000};
    assign step_cases = {stepping && up && !up_clamp, stepping && up && up_clamp,
                         stepping && down && !down_clamp, stepping && down && down_clamp,
                         stepping && hold, !stepping};

    clamp_pick step_pick (
        .select(step_cases),
        .cases({up_free, up_clamped, down_free, down_clamped, step_kept, step_none}),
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
            level <= '0;
            resetting <= 1'b1;
        end else begin
            resetting <= 1'b0;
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

            level <= level_next[9:0];
        end
    end

    // the step and the phase have no reset of their own, since a flip-flop with one takes longer
    // from its clock: in reset the loop neither steps nor integrates, so the step takes its reset
    // value at the first clock edge, and the phase, held at the override code while reset lasts and
    // one cycle after, takes zero
    always_ff @(posedge clk) begin
        step <= step_next[11:0];
        step_rise <= step_next[13];
        step_fall <= step_next[12];
        carried_choice <= step_next[21:18];
        uncarried_choice <= step_next[17:14];
        phase <= {code_next[5:0], fraction & {10{!overridden}}};
    end

endmodule
