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
    logic              rst_n_ck;
    logic              frame_taken, load;
    logic [NDQ*8-1:0]  upper;

    reset_sync release_sync (.clk(ck250), .rst_n(rst_n), .rst_n_out(rst_n_ck));

    // ser8 captures d on the rising ck250 at its pins, and d leaves here on the rising ck250
    // a period earlier: ck250's tree and a register's clock-to-output (about 2.2 ns at
    // ss 1.60 V 100 C) leave most of the period for setup and keep hold.
    //
    // The core clock is ck250 divided by two and rises with it, but its tree is about 2 ns
    // longer than ck250's, so a word settles about 4 to 5 ns after its core clock edge. It is
    // therefore taken at the next core clock edge, on the rising ck250 that coincides with it
    // (a two-period multicycle path in the flow's constraints), and its upper byte a ck250
    // period later. frame toggles with each word; the rising ck250 in the middle of a core
    // period sees the new frame, and sets load for the edge after it.
    always_ff @(posedge ck250 or negedge rst_n_ck)
        if (!rst_n_ck) begin
            frame_taken <= 1'b0;
            load        <= 1'b0;
            upper       <= '0;
            d           <= '0;
        end else begin
            frame_taken <= frame;
            load        <= frame != frame_taken;
            for (int i = 0; i < NDQ; i++) begin
                if (load) begin
                    d[i*8 +: 8]     <= word[i*16 +: 8];
                    upper[i*8 +: 8] <= word[i*16 + 8 +: 8];
                end else begin
                    d[i*8 +: 8] <= upper[i*8 +: 8];
                end
            end
        end
endmodule
