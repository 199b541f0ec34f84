`timescale 1ns / 1ps

module cdr_loop (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        up,
    input  logic        down,
    input  logic        loop_en,
    input  logic        int_en,
    input  logic        override,
    input  logic [5:0]  override_code,
    input  logic [3:0]  kp,
    input  logic [3:0]  ki,
    output logic [15:0] phase,
    output logic [15:0] freq,
    output logic        freq_limited
);

    logic signed [17:0] freq_wide;
    logic signed [17:0] proportional;
    logic signed [17:0] integral;
    logic signed [17:0] step_up;
    logic signed [17:0] step_down;
    logic signed [17:0] freq_up;
    logic signed [17:0] freq_down;
    logic signed [11:0] step;

    // range checks on the bits, so that no comparator follows the adders
    function automatic logic signed [11:0] clamp_step(input logic signed [17:0] value);
        if (!value[17] && (|value[16:11] || (value[10] && |value[9:0])))
            return 12'sd1024;
        if (value[17] && !(&value[16:10]))
            return -12'sd1024;
        return value[11:0];
    endfunction

    // the integral stops at half a step a cycle, well inside the step clamp, so it cannot wind up
    // past the clamp and spin the code while a moved threshold feeds the detector false votes
    function automatic logic [15:0] saturate(input logic signed [17:0] value);
        if (!value[17] && |value[16:9])
            return 16'h01ff;
        if (value[17] && !(&value[16:9]))
            return 16'hfe00;
        return value[15:0];
    endfunction

    assign freq_wide = {{2{freq[15]}}, freq};
    assign freq_limited = (freq == 16'h01ff) || (freq == 16'hfe00);

    // every candidate is formed from registers, so the vote only selects among them
    assign step_up = freq_wide + proportional;
    assign step_down = freq_wide - proportional;
    assign freq_up = freq_wide + integral;
    assign freq_down = freq_wide - integral;

    // the step is registered in place of the vote, which keeps the loop latency and one adder a cycle
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            proportional <= '0;
            integral <= '0;
            step <= '0;
            phase <= '0;
            freq <= '0;
        end else begin
            // the gains are decoded a cycle ahead, out of the loop path
            proportional <= 18'sd1 <<< kp;
            integral <= 18'sd1 <<< ki;

            step <= up ? clamp_step(step_up) : down ? clamp_step(step_down) : clamp_step(freq_wide);

            if (override)
                phase <= {override_code, 10'b0};
            else if (loop_en)
                phase <= phase + {{4{step[11]}}, step};

            if (loop_en && int_en && !override)
                freq <= up ? saturate(freq_up) : down ? saturate(freq_down) : freq;
        end
    end

endmodule
