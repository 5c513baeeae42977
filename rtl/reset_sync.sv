// Reset synchroniser
`timescale 1ps/1ps

module reset_sync #(
    parameter bit NEGEDGE = 1'b0
) (
    input  logic clk,
    input  logic rst_n,
    output logic rst_n_out
);
    logic meta;

    // Assert at once, release on the second edge
    generate
        if (NEGEDGE) begin : falling
            always_ff @(negedge clk or negedge rst_n)
                if (!rst_n) {rst_n_out, meta} <= 2'b00;
                else        {rst_n_out, meta} <= {meta, 1'b1};
        end else begin : rising
            always_ff @(posedge clk or negedge rst_n)
                if (!rst_n) {rst_n_out, meta} <= 2'b00;
                else        {rst_n_out, meta} <= {meta, 1'b1};
        end
    endgenerate
endmodule
