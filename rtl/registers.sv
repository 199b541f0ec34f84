`timescale 1ns / 1ps

module registers (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [5:0]  addr,
    input  logic [15:0] wdata,
    input  logic        we,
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
    output logic        int_en,
    output logic        int_hold,
    output logic        check_en,
    output logic        pi_override,
    output logic [5:0]  pi_code_set,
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
    logic        locked;
    logic        tracking;
    logic        timed_out;
    logic        trim_rail;
    logic [6:0]  offset [4];
    logic [6:0]  margin;
    logic [5:0]  lock_margin;
    logic [15:0] bits_high_hold;
    logic        ctrl_write;
    logic        start;
    logic [7:0]  move;
    logic [7:0]  do_sum;
    logic [7:0]  de_sum;

    assign ctrl_write = we && (addr == CTRL);
    assign start = ctrl_write && wdata[3] && !busy;
    assign start_trim = start && (wdata[5:4] == 2'd1);
    assign start_lock = start && (wdata[5:4] == 2'd2);
    assign checker_clear = we && (addr == ERRORS);
    assign ones_restart = we && (addr == ONES_SEL);

    // writes
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            loop_en <= 1'b0;
            int_en <= 1'b0;
            check_en <= 1'b0;
            sequence_select <= '0;
            pi_override <= 1'b0;
            pi_code_set <= '0;
            tap <= '0;
            dly <= '0;
            for (int slicer = 0; slicer < 4; slicer++)
                offset[slicer] <= '0;
            kp <= 4'h7;
            ki <= 4'h1;
            timeout <= 16'h0040;
            ones_select <= '0;
            margin <= '0;
            lock_margin <= 6'h0c;
        end else begin
            if (we) begin
                case (addr)
                    CTRL: begin
                        loop_en <= wdata[0] || start_lock;
                        int_en <= wdata[1] || start_lock;
                        check_en <= wdata[2];
                        sequence_select <= wdata[5:4];
                        pi_override <= wdata[6];
                    end
                    PI_CODE: pi_code_set <= wdata[5:0];
                    FFE: begin
                        tap <= wdata[3:0];
                        dly <= wdata[6:4];
                    end
                    OFFSET_DE: offset[0] <= wdata[6:0];
                    OFFSET_DO: offset[1] <= wdata[6:0];
                    OFFSET_EE: offset[2] <= wdata[6:0];
                    OFFSET_EO: offset[3] <= wdata[6:0];
                    LOOP_GAIN: begin
                        kp <= wdata[3:0];
                        ki <= wdata[7:4];
                    end
                    TIMEOUT: timeout <= wdata;
                    ONES_SEL: ones_select <= wdata[1:0];
                    MARGIN: margin <= wdata[6:0];
                    LOCK_MARGIN: lock_margin <= wdata[5:0];
                    default: ;
                endcase
            end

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
    assign int_hold = locking ? (lock_window != 2'd0) : (!trimming && (margin != 7'd0));

    assign de_sum = {offset[0][6], offset[0]} + move;
    assign do_sum = {offset[1][6], offset[1]} + move;

    function automatic logic [6:0] saturate(input logic [7:0] value);
        if (value[7] != value[6])
            return value[7] ? 7'h40 : 7'h3f;
        return value[6:0];
    endfunction

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            off_de <= '0;
            off_do <= '0;
            off_ee <= '0;
            off_eo <= '0;
        end else begin
            off_de <= saturate(de_sum);
            off_do <= saturate(do_sum);
            off_ee <= offset[2];
            off_eo <= offset[3];
        end
    end

    // read port
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rdata <= '0;
            bits_high_hold <= '0;
        end else if (re) begin
            case (addr)
                CTRL: rdata <= {9'b0, pi_override, sequence_select, 1'b0, check_en, int_en, loop_en};
                STATUS: rdata <= {10'b0, tracking, trim_rail, busy, prbs_sync, timed_out, locked};
                PI_CODE: rdata <= {10'b0, pi_code};
                FFE: rdata <= {9'b0, dly, tap};
                OFFSET_DE: rdata <= {{9{offset[0][6]}}, offset[0]};
                OFFSET_DO: rdata <= {{9{offset[1][6]}}, offset[1]};
                OFFSET_EE: rdata <= {{9{offset[2][6]}}, offset[2]};
                OFFSET_EO: rdata <= {{9{offset[3][6]}}, offset[3]};
                LOOP_GAIN: rdata <= {8'b0, ki, kp};
                TIMEOUT: rdata <= timeout;
                ERRORS: rdata <= errors;
                BITS_LO: begin
                    rdata <= bits[15:0];
                    bits_high_hold <= bits[31:16];
                end
                BITS_HI: rdata <= bits_high_hold;
                ONES: rdata <= {5'b0, ones};
                ONES_SEL: rdata <= {14'b0, ones_select};
                FREQ: rdata <= freq;
                MARGIN: rdata <= {{9{margin[6]}}, margin};
                LOCK_MARGIN: rdata <= {10'b0, lock_margin};
                default: rdata <= '0;
            endcase
        end
    end

endmodule
