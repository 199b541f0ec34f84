`timescale 1ns / 1ps

module rx_logic (
    input  logic        clk_div4,
    input  logic        rst_n,
    input  logic [7:0]  d,
    input  logic [7:0]  e,
    input  logic [5:0]  addr,
    input  logic [15:0] wdata,
    input  logic        we,
    input  logic        re,
    output logic [15:0] rdata,
    output logic [3:0]  tap,
    output logic [2:0]  dly,
    output logic [6:0]  off_de,
    output logic [6:0]  off_do,
    output logic [6:0]  off_ee,
    output logic [6:0]  off_eo,
    output logic [15:0] pid_th,
    output logic [1:0]  pid_quad,
    output logic [15:0] pie_th,
    output logic [1:0]  pie_quad,
    output logic [15:0] word,
    output logic        word_valid
);

    logic        rst_sync_n;
    logic [7:0]  data;
    logic [7:0]  edges;
    logic        data_last;
    logic        up;
    logic        down;
    logic [3:0]  early_count;
    logic [3:0]  late_count;
    logic [15:0] phase;
    logic [15:0] freq;
    logic        freq_limited;
    logic [5:0]  data_code;
    logic        prbs_sync;
    logic        check_error;
    logic [15:0] errors;
    logic [31:0] bits;
    logic [10:0] ones;
    logic        ones_done;
    logic        loop_en;
    logic        int_en;
    logic        int_hold;
    logic        check_en;
    logic        pi_override;
    logic [5:0]  pi_code_set;
    logic        start_trim;
    logic        start_lock;
    logic        checker_clear;
    logic        host_ones_restart;
    logic        sequence_ones_restart;
    logic [1:0]  ones_select;
    logic [3:0]  kp;
    logic [3:0]  ki;
    logic [15:0] timeout;
    logic        busy;
    logic        trimming;
    logic        locking;
    logic [1:0]  lock_window;
    logic        trim_write;
    logic [1:0]  trim_slicer;
    logic [6:0]  trim_code;
    logic        set_locked;
    logic        set_tracking;
    logic        set_timeout;
    logic        set_rail;
    logic        word_phase;
    logic [7:0]  word_low;

    reset_sync reset (
        .clk(clk_div4),
        .rst_n(rst_n),
        .rst_sync_n(rst_sync_n)
    );

    // samples
    always_ff @(posedge clk_div4 or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            data <= '0;
            edges <= '0;
            data_last <= 1'b0;
        end else begin
            data <= d;
            edges <= e;
            data_last <= data[7];
        end
    end

    phase_detector detector (
        .data(data),
        .edges(edges),
        .data_last(data_last),
        .up(up),
        .down(down),
        .early_count(early_count),
        .late_count(late_count)
    );

    cdr_loop loop (
        .clk(clk_div4),
        .rst_n(rst_sync_n),
        .up(up),
        .down(down),
        .loop_en(loop_en),
        .int_en(int_en && !int_hold),
        .override(pi_override),
        .override_code(pi_code_set),
        .kp(kp),
        .ki(ki),
        .phase(phase),
        .freq(freq),
        .freq_limited(freq_limited)
    );

    assign data_code = phase[15:10];

    pi_stepper interpolators (
        .clk(clk_div4),
        .rst_n(rst_sync_n),
        .code(data_code),
        .data_thermometer(pid_th),
        .data_quadrant(pid_quad),
        .edge_thermometer(pie_th),
        .edge_quadrant(pie_quad)
    );

    prbs7_checker prbs_check (
        .clk(clk_div4),
        .rst_n(rst_sync_n),
        .data(data),
        .enable(check_en),
        .clear(checker_clear),
        .sync(prbs_sync),
        .error(check_error),
        .errors(errors),
        .bits(bits)
    );

    ones_counter counter (
        .clk(clk_div4),
        .rst_n(rst_sync_n),
        .data(data),
        .edges(edges),
        .select(trimming ? trim_slicer : ones_select),
        .restart(host_ones_restart || sequence_ones_restart),
        .ones(ones),
        .done(ones_done)
    );

    sequencer control (
        .clk(clk_div4),
        .rst_n(rst_sync_n),
        .start_trim(start_trim),
        .start_lock(start_lock),
        .ones_select(ones_select),
        .ones(ones),
        .ones_done(ones_done),
        .early_count(early_count),
        .late_count(late_count),
        .check_en(check_en),
        .prbs_sync(prbs_sync),
        .check_error(check_error),
        .freq(freq),
        .freq_limited(freq_limited),
        .timeout(timeout),
        .busy(busy),
        .trimming(trimming),
        .locking(locking),
        .ones_restart(sequence_ones_restart),
        .trim_write(trim_write),
        .trim_slicer(trim_slicer),
        .trim_code(trim_code),
        .lock_window(lock_window),
        .set_locked(set_locked),
        .set_tracking(set_tracking),
        .set_timeout(set_timeout),
        .set_rail(set_rail)
    );

    registers register_block (
        .clk(clk_div4),
        .rst_n(rst_sync_n),
        .addr(addr),
        .wdata(wdata),
        .we(we),
        .re(re),
        .rdata(rdata),
        .busy(busy),
        .trimming(trimming),
        .locking(locking),
        .lock_window(lock_window),
        .trim_write(trim_write),
        .trim_slicer(trim_slicer),
        .trim_code(trim_code),
        .set_locked(set_locked),
        .set_tracking(set_tracking),
        .set_timeout(set_timeout),
        .set_rail(set_rail),
        .prbs_sync(prbs_sync),
        .pi_code(data_code),
        .freq(freq),
        .errors(errors),
        .bits(bits),
        .ones(ones),
        .loop_en(loop_en),
        .int_en(int_en),
        .int_hold(int_hold),
        .check_en(check_en),
        .pi_override(pi_override),
        .pi_code_set(pi_code_set),
        .start_trim(start_trim),
        .start_lock(start_lock),
        .checker_clear(checker_clear),
        .ones_restart(host_ones_restart),
        .ones_select(ones_select),
        .kp(kp),
        .ki(ki),
        .timeout(timeout),
        .tap(tap),
        .dly(dly),
        .off_de(off_de),
        .off_do(off_do),
        .off_ee(off_ee),
        .off_eo(off_eo)
    );

    // words of two cycles, the earlier cycle in the low byte
    always_ff @(posedge clk_div4 or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            word_phase <= 1'b0;
            word_low <= '0;
            word <= '0;
            word_valid <= 1'b0;
        end else begin
            word_phase <= !word_phase;
            word_valid <= word_phase;
            if (word_phase)
                word <= {data, word_low};
            else
                word_low <= data;
        end
    end

endmodule
