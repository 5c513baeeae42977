// Two-flop synchroniser
`timescale 1ps/1ps

module sync2 #(
    parameter int WIDTH = 1
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [WIDTH-1:0] in,
    output logic [WIDTH-1:0] out
);
    logic [WIDTH-1:0] meta;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            meta <= '0;
            out  <= '0;
        end else begin
            meta <= in;
            out  <= meta;
        end
endmodule
