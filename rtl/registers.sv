`timescale 1ns / 1ps

module registers (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [17:0] write_strobe,
    input  logic [2:0]  start_write,
    input  logic [17:0] read_strobe,
    input  logic [15:0] wdata,
    input  logic        re,
    output logic [15:0] rdata,

    input  logic        busy,
    input  logic        trimming,
    input  logic        locking,
    input  logic [1:0]  lock_window,
    input  logic        trim_write,
    input  logic [1:0]  trim_slicer,
    input  logic [6:0]  trim_code,
    input  logic        set_locked,
    input  logic        set_tracking,
    input  logic        set_timeout,
    input  logic        set_rail,
    input  logic        prbs_sync,
    input  logic [5:0]  pi_code,
    input  logic [15:0] freq,
    input  logic [15:0] errors,
    input  logic [31:0] bits,
    input  logic [10:0] ones,

    output logic        loop_en,
    output logic        loop_en_next,
    output logic        int_en_next,
    output logic        pi_override_next,
    output logic        int_en,
    output logic        int_hold,
    output logic        check_en,
    output logic        pi_override,
    output logic [5:0]  pi_code_set,
    output logic [5:0]  pi_code_ahead,
    output logic        start_trim,
    output logic        start_lock,
    output logic        checker_clear,
    output logic        ones_restart,
    output logic [1:0]  ones_select,
    output logic [3:0]  kp,
    output logic [3:0]  ki,
    output logic [15:0] timeout,
    output logic [3:0]  tap,
    output logic [2:0]  dly,
    output logic [6:0]  off_de,
    output logic [6:0]  off_do,
    output logic [6:0]  off_ee,
    output logic [6:0]  off_eo
);

    localparam logic [5:0] CTRL = 6'h00;
    localparam logic [5:0] STATUS = 6'h01;
    localparam logic [5:0] PI_CODE = 6'h02;
    localparam logic [5:0] FFE = 6'h03;
    localparam logic [5:0] OFFSET_DE = 6'h04;
    localparam logic [5:0] OFFSET_DO = 6'h05;
    localparam logic [5:0] OFFSET_EE = 6'h06;
    localparam logic [5:0] OFFSET_EO = 6'h07;
    localparam logic [5:0] LOOP_GAIN = 6'h08;
    localparam logic [5:0] TIMEOUT = 6'h09;
    localparam logic [5:0] ERRORS = 6'h0a;
    localparam logic [5:0] BITS_LO = 6'h0b;
    localparam logic [5:0] BITS_HI = 6'h0c;
    localparam logic [5:0] ONES = 6'h0d;
    localparam logic [5:0] ONES_SEL = 6'h0e;
    localparam logic [5:0] FREQ = 6'h0f;
    localparam logic [5:0] MARGIN = 6'h10;
    localparam logic [5:0] LOCK_MARGIN = 6'h11;

    logic [1:0]  sequence_select;
    logic [5:0]  pi_code_next;
    logic        locked;
    logic        tracking;
    logic        timed_out;
    logic        trim_rail;
    logic [6:0]  offset [4];
    logic [6:0]  margin;
    logic        margin_set;
    logic [5:0]  lock_margin;
    logic [15:0] bits_high_hold;
    logic        start;
    logic [7:0]  move;
    logic [7:0]  moved;
    logic [7:0]  do_sum;
    logic [7:0]  de_sum;
    logic [7:0]  de_held;
    logic [7:0]  do_held;
    logic [6:0]  ee_held;
    logic [6:0]  eo_held;

    // the port decodes a start, a trim start and a lock start as it registers the write
    assign start = start_write[0] && !busy;
    assign start_trim = start_write[1] && !busy;
    assign start_lock = start_write[2] && !busy;
    assign checker_clear = write_strobe[ERRORS];
    assign pi_override_next = write_strobe[CTRL] ? wdata[6] : pi_override;
    // the loop and integral enables wait a cycle in loop_en_next and int_en_next, so that the loop
    // sees them a cycle ahead
    // a written code waits two cycles, in pi_code_ahead and pi_code_next, so that the interpolator
    // stepper sees it ahead of the loop

    assign ones_restart = write_strobe[ONES_SEL];

    // writes
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            loop_en <= 1'b0;
            loop_en_next <= 1'b0;
            int_en <= 1'b0;
            int_en_next <= 1'b0;
            check_en <= 1'b0;
            sequence_select <= '0;
            pi_override <= 1'b0;
            pi_code_set <= '0;
            pi_code_next <= '0;
            pi_code_ahead <= '0;
            tap <= '0;
            dly <= '0;
            for (int slicer = 0; slicer < 4; slicer++)
                offset[slicer] <= '0;
            kp <= 4'h7;
            ki <= 4'h1;
            timeout <= 16'h0040;
            ones_select <= '0;
            margin <= '0;
            margin_set <= 1'b0;
            lock_margin <= 6'h0c;
        end else begin
            loop_en <= loop_en_next;
            int_en <= int_en_next;
            if (write_strobe[CTRL]) begin
                loop_en_next <= wdata[0] || start_lock;
                int_en_next <= wdata[1] || start_lock;
                check_en <= wdata[2];
                sequence_select <= wdata[5:4];
                pi_override <= wdata[6];
            end
            pi_code_set <= pi_code_next;
            pi_code_next <= pi_code_ahead;
            if (write_strobe[PI_CODE])
                pi_code_ahead <= wdata[5:0];
            if (write_strobe[FFE]) begin
                tap <= wdata[3:0];
                dly <= wdata[6:4];
            end
            for (int slicer = 0; slicer < 4; slicer++)
                if (write_strobe[OFFSET_DE + slicer])
                    offset[slicer] <= wdata[6:0];
            if (write_strobe[LOOP_GAIN]) begin
                kp <= wdata[3:0];
                ki <= wdata[7:4];
            end
            if (write_strobe[TIMEOUT])
                timeout <= wdata;
            if (write_strobe[ONES_SEL])
                ones_select <= wdata[1:0];
            // a set margin is flagged with the write, out of the integral's hold path
            if (write_strobe[MARGIN]) begin
                margin <= wdata[6:0];
                margin_set <= wdata[6:0] != 7'd0;
            end
            if (write_strobe[LOCK_MARGIN])
                lock_margin <= wdata[5:0];

            // the trim search owns its offset register while it runs
            if (trim_write)
                offset[trim_slicer] <= trim_code;
        end
    end

    // status flags
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            locked <= 1'b0;
            tracking <= 1'b0;
            timed_out <= 1'b0;
            trim_rail <= 1'b0;
        end else if (start) begin
            locked <= 1'b0;
            tracking <= 1'b0;
            timed_out <= 1'b0;
            trim_rail <= 1'b0;
        end else begin
            locked <= locked || set_locked;
            tracking <= tracking || set_tracking;
            timed_out <= timed_out || set_timeout;
            trim_rail <= trim_rail || set_rail;
        end
    end

    // threshold move of the data slicers
    assign move = locking ? ((lock_window == 2'd1) ? {2'b00, lock_margin}
                           : (lock_window == 2'd2) ? -{2'b00, lock_margin}
                           : 8'h00)
                : trimming ? 8'h00
                : {margin[6], margin};

    // the integral holds while the data thresholds are moved and over the gap that follows
    assign int_hold = locking ? (lock_window != 2'd0) : (!trimming && margin_set);

    // the move and the sums are each registered, so the thresholds follow the sequence two cycles late
    assign de_sum = {offset[0][6], offset[0]} + moved;
    assign do_sum = {offset[1][6], offset[1]} + moved;

    function automatic logic [6:0] saturate(input logic [7:0] value);
        if (value[7] != value[6])
            return value[7] ? 7'h40 : 7'h3f;
        return value[6:0];
    endfunction

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            moved <= '0;
            de_held <= '0;
            do_held <= '0;
            ee_held <= '0;
            eo_held <= '0;
            off_de <= '0;
            off_do <= '0;
            off_ee <= '0;
            off_eo <= '0;
        end else begin
            moved <= move;
            de_held <= de_sum;
            do_held <= do_sum;
            ee_held <= offset[2];
            eo_held <= offset[3];
            off_de <= saturate(de_held);
            off_do <= saturate(do_held);
            off_ee <= ee_held;
            off_eo <= eo_held;
        end
    end

    // read port
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rdata <= '0;
            bits_high_hold <= '0;
        end else if (re) begin
            rdata <= ({16{read_strobe[CTRL]}} & {9'b0, pi_override, sequence_select, 1'b0, check_en, int_en, loop_en})
                   | ({16{read_strobe[STATUS]}} & {10'b0, tracking, trim_rail, busy, prbs_sync, timed_out, locked})
                   | ({16{read_strobe[PI_CODE]}} & {10'b0, pi_code})
                   | ({16{read_strobe[FFE]}} & {9'b0, dly, tap})
                   | ({16{read_strobe[OFFSET_DE]}} & {{9{offset[0][6]}}, offset[0]})
                   | ({16{read_strobe[OFFSET_DO]}} & {{9{offset[1][6]}}, offset[1]})
                   | ({16{read_strobe[OFFSET_EE]}} & {{9{offset[2][6]}}, offset[2]})
                   | ({16{read_strobe[OFFSET_EO]}} & {{9{offset[3][6]}}, offset[3]})
                   | ({16{read_strobe[LOOP_GAIN]}} & {8'b0, ki, kp})
                   | ({16{read_strobe[TIMEOUT]}} & timeout)
                   | ({16{read_strobe[ERRORS]}} & errors)
                   | ({16{read_strobe[BITS_LO]}} & bits[15:0])
                   | ({16{read_strobe[BITS_HI]}} & bits_high_hold)
                   | ({16{read_strobe[ONES]}} & {5'b0, ones})
                   | ({16{read_strobe[ONES_SEL]}} & {14'b0, ones_select})
                   | ({16{read_strobe[FREQ]}} & freq)
                   | ({16{read_strobe[MARGIN]}} & {{9{margin[6]}}, margin})
                   | ({16{read_strobe[LOCK_MARGIN]}} & {10'b0, lock_margin});
            if (read_strobe[BITS_LO])
                bits_high_hold <= bits[31:16];
        end
    end

endmodule
