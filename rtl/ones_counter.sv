`timescale 1ns / 1ps

module ones_counter (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [7:0]  data,
    input  logic [7:0]  edges,
    input  logic [1:0]  select,
    input  logic        restart,
    output logic [10:0] ones,
    output logic        done
);

    logic [3:0]  chosen;
    logic [2:0]  count;
    logic [2:0]  counted;
    logic [10:0] total;
    logic [7:0]  cycle;

    // de and ee sit on the odd bits, do and eo on the even bits
    assign chosen = (select == 2'd0) ? {data[7], data[5], data[3], data[1]}
                  : (select == 2'd1) ? {data[6], data[4], data[2], data[0]}
                  : (select == 2'd2) ? {edges[6], edges[4], edges[2], edges[0]}
                  : {edges[7], edges[5], edges[3], edges[1]};
    assign count = $countones(chosen);

    // the count is registered before it is added, so the window takes the samples a cycle earlier

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            total <= '0;
            cycle <= '0;
            ones <= '0;
            done <= 1'b0;
            counted <= '0;
        end else if (restart) begin
            counted <= count;
            total <= '0;
            cycle <= '0;
            done <= 1'b0;
        end else begin
            counted <= count;
            cycle <= cycle + 8'd1;
            done <= cycle == 8'd255;
            if (cycle == 8'd255) begin
                ones <= total + {8'b0, counted};
                total <= '0;
            end else begin
                total <= total + {8'b0, counted};
            end
        end
    end

endmodule
