// Transmit serialiser 16:8
`timescale 1ps/1ps

module tx_ser #(
    parameter int NDQ = 16
) (
    input  logic               ck250,
    input  logic               rst_n,
    input  logic [NDQ*16-1:0]  word,   // core clock, changes with each rising clk
    input  logic               frame,  // core clock, toggles with each new word
    output logic [NDQ*8-1:0]   d
);
    logic              rst_n_neg;
    logic              frame_seen;
    logic [NDQ*8-1:0]  upper;

    reset_sync #(.NEGEDGE(1'b1)) release_sync (.clk(ck250), .rst_n(rst_n), .rst_n_out(rst_n_neg));

    // Launch d on the falling edge so that it is settled around the rising edge ser8 captures on.
    // The core clock is ck250 divided by two, so word and frame are two nanoseconds old here.
    always_ff @(negedge ck250 or negedge rst_n_neg)
        if (!rst_n_neg) begin
            frame_seen <= 1'b0;
            upper      <= '0;
            d          <= '0;
        end else begin
            frame_seen <= frame;
            for (int i = 0; i < NDQ; i++) begin
                if (frame != frame_seen) begin
                    d[i*8 +: 8]     <= word[i*16 +: 8];
                    upper[i*8 +: 8] <= word[i*16 + 8 +: 8];
                end else begin
                    d[i*8 +: 8] <= upper[i*8 +: 8];
                end
            end
        end
endmodule
