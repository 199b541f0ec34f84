`timescale 1ns / 1ps

module rx_logic_tb (
    input  logic        clk_div4,
    input  logic        rst_n,
    input  logic [15:0] samples,
    input  logic [5:0]  addr,
    input  logic [15:0] wdata,
    input  logic        we,
    input  logic        re,
    output logic [15:0] rdata,
    output logic [70:0] codes,
    output logic [15:0] word,
    output logic        word_valid
);

    logic [3:0]  tap;
    logic [2:0]  dly;
    logic [6:0]  off_de;
    logic [6:0]  off_do;
    logic [6:0]  off_ee;
    logic [6:0]  off_eo;
    logic [15:0] pid_th;
    logic [1:0]  pid_quad;
    logic [15:0] pie_th;
    logic [1:0]  pie_quad;

    // one vector each way keeps the bench at one read and one write a cycle
    assign codes = {off_eo, off_ee, off_do, off_de, dly, tap, pie_quad, pie_th, pid_quad, pid_th};

    rx_logic dut (
        .clk_div4(clk_div4),
        .rst_n(rst_n),
        .d(samples[7:0]),
        .e(samples[15:8]),
        .addr(addr),
        .wdata(wdata),
        .we(we),
        .re(re),
        .rdata(rdata),
        .tap(tap),
        .dly(dly),
        .off_de(off_de),
        .off_do(off_do),
        .off_ee(off_ee),
        .off_eo(off_eo),
        .pid_th(pid_th),
        .pid_quad(pid_quad),
        .pie_th(pie_th),
        .pie_quad(pie_quad),
        .word(word),
        .word_valid(word_valid)
    );

endmodule
