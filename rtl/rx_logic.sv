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
    logic [7:0]  early;
    logic [7:0]  late;
    logic        up;
    logic        down;
    logic        hold;
    logic [3:0]  early_low;
    logic [3:0]  early_high;
    logic [8:0]  lead_low;
    logic [8:0]  lead_high;
    logic [3:0]  changes_low;
    logic [3:0]  changes_high;
    logic [17:0] host_write;
    logic [17:0] host_read;
    logic [15:0] host_wdata;
    logic        host_re;
    logic [2:0]  host_start;
    logic [15:0] phase;
    logic [15:0] freq;
    logic        freq_limited;
    logic [9:0]  fraction_phase;
    logic [9:0]  fraction_step;
    logic [3:0]  carried_choice;
    logic [3:0]  uncarried_choice;
    logic [5:0]  data_code;
    logic        prbs_sync;
    logic        check_error;
    logic [15:0] errors;
    logic [31:0] bits;
    logic [10:0] ones;
    logic        ones_done;
    logic        loop_en;
    logic        loop_en_next;
    logic        int_en_next;
    logic        pi_override_next;
    logic        int_en;
    logic        int_hold;
    logic        check_en;
    logic        pi_override;
    logic [5:0]  pi_code_set;
    logic [5:0]  pi_code_ahead;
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
    logic [1:0]  ones_source;
    logic        word_phase;
    logic [7:0]  word_low;

    reset_sync reset (
        .clk(clk_div4),
        .rst_n(rst_n),
        .rst_sync_n(rst_sync_n)
    );

    // host port, decoded and registered before it reaches the register block
    always_ff @(posedge clk_div4 or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            host_write <= '0;
            host_read <= '0;
            host_wdata <= '0;
            host_re <= 1'b0;
            host_start <= '0;
        end else begin
            for (int index = 0; index < 18; index++) begin
                host_write[index] <= we && (addr == index);
                host_read[index] <= re && (addr == index);
            end
            host_wdata <= wdata;
            host_re <= re;
            // a start written to the control register, as any start, a trim and a lock, decoded here
            // so that only the sequencer's busy flag meets it after the register
            host_start[0] <= we && (addr == 6'h00) && wdata[3];
            host_start[1] <= we && (addr == 6'h00) && wdata[3] && (wdata[5:4] == 2'd1);
            host_start[2] <= we && (addr == 6'h00) && wdata[3] && (wdata[5:4] == 2'd2);
        end
    end

    // bit k set when at least k + 1 of the four bits are, in two levels of logic
    function automatic logic [3:0] tally(input logic [3:0] bits);
        tally[0] = |bits;
        tally[1] = (bits[0] & bits[1]) | (bits[0] & bits[2]) | (bits[0] & bits[3]) | (bits[1] & bits[2])
                 | (bits[1] & bits[3]) | (bits[2] & bits[3]);
        tally[2] = (bits[0] & bits[1] & bits[2]) | (bits[0] & bits[1] & bits[3]) | (bits[0] & bits[2] & bits[3])
                 | (bits[1] & bits[2] & bits[3]);
        tally[3] = &bits;
    endfunction

    // bit k + 4 set when early votes outnumber late ones by k or more, from the two tallies
    function automatic logic [8:0] lead(input logic [3:0] early, input logic [3:0] late);
        logic [5:0] early_at;
        logic [5:0] late_below;
        early_at = {2'b00, early, 1'b1};
        late_below = {1'b1, ~late, 1'b1};
        for (int k = -4; k <= 4; k++) begin
            lead[k + 4] = 1'b0;
            for (int j = 0; j <= 4; j++)
                if (j + k >= 0 && j + k <= 4)
                    lead[k + 4] = lead[k + 4] | (early_at[j + k] & late_below[j + 1]);
        end
    endfunction

    // the detector works on the samples as they arrive, half a cycle after their falling-edge launch,
    // and each half word's lead of early over late votes is registered, so that the vote only compares
    phase_detector detector (
        .data(d),
        .edges(e),
        .data_last(data[7]),
        .early(early),
        .late(late)
    );

    // samples
    always_ff @(posedge clk_div4 or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            data <= '0;
            edges <= '0;
            early_low <= '0;
            early_high <= '0;
            lead_low <= 9'h01f;
            lead_high <= 9'h01f;
            changes_low <= '0;
            changes_high <= '0;
            ones_source <= '0;
        end else begin
            ones_source <= trimming ? trim_slicer : ones_select;
            data <= d;
            edges <= e;
            early_low <= tally(early[3:0]);
            early_high <= tally(early[7:4]);
            lead_low <= lead(tally(early[3:0]), tally(late[3:0]));
            lead_high <= lead(tally(early[7:4]), tally(late[7:4]));
            changes_low <= tally(early[3:0] | late[3:0]);
            changes_high <= tally(early[7:4] | late[7:4]);
        end
    end

    vote loop_vote (
        .lead_low(lead_low),
        .lead_high(lead_high),
        .up(up),
        .down(down),
        .hold(hold)
    );

    cdr_loop loop (
        .clk(clk_div4),
        .rst_n(rst_sync_n),
        .up(up),
        .down(down),
        .hold(hold),
        .loop_en(loop_en),
        .loop_en_next(loop_en_next),
        .override_next(pi_override_next),
        // the integral's hold is registered with the rest, so it follows the sequence a cycle late
        .integrating_next(loop_en_next && int_en_next && !int_hold && !pi_override_next),
        .override(pi_override),
        .override_code(pi_code_set),
        .kp(kp),
        .ki(ki),
        .phase(phase),
        .freq(freq),
        .freq_limited(freq_limited),
        .fraction_phase(fraction_phase),
        .fraction_step(fraction_step),
        .carried_choice(carried_choice),
        .uncarried_choice(uncarried_choice)
    );

    assign data_code = phase[15:10];

    pi_stepper interpolators (
        .clk(clk_div4),
        .rst_n(rst_sync_n),
        .jump_code_ahead(pi_code_ahead),
        .fraction_phase(fraction_phase),
        .fraction_step(fraction_step),
        .carried_choice(carried_choice),
        .uncarried_choice(uncarried_choice),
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
        .select(ones_source),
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
        .early_low(early_low),
        .early_high(early_high),
        .changes_low(changes_low),
        .changes_high(changes_high),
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
        .write_strobe(host_write),
        .start_write(host_start),
        .read_strobe(host_read),
        .wdata(host_wdata),
        .re(host_re),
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
        .loop_en_next(loop_en_next),
        .int_en_next(int_en_next),
        .pi_override_next(pi_override_next),
        .int_en(int_en),
        .int_hold(int_hold),
        .check_en(check_en),
        .pi_override(pi_override),
        .pi_code_set(pi_code_set),
        .pi_code_ahead(pi_code_ahead),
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
