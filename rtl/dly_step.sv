// Strobe delay stepper
`timescale 1ps/1ps

module dly_step (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       tick,    // one step at most per tick
    input  logic [5:0] target,
    output logic [5:0] dly,
    output logic       settled
);
    // Move one code at a time. A longer jump can shorten a strobe pulse below what the
    // buffers pass, and a lost edge pair flips the demux phase.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)                      dly <= '0;
        else if (tick && dly != target)  dly <= dly < target ? dly + 6'd1 : dly - 6'd1;

    assign settled = dly == target;
endmodule
