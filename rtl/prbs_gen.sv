// PRBS word generator
`timescale 1ps/1ps

module prbs_gen #(
    parameter int WIDTH = 16
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [1:0]       order,  // 0 PRBS7, 1 PRBS15, 2 PRBS31
    output logic [WIDTH-1:0] word
);
    logic [30:0] state, next_state;
    logic [WIDTH-1:0] next_word;
    logic [1:0]       order_seen;

    // Feedback bit of the selected polynomial
    function automatic logic prbs_bit(input logic [1:0] order, input logic [30:0] state);
        case (order)
            2'd1:    return state[14] ^ state[13];
            2'd2:    return state[30] ^ state[27];
            default: return state[6] ^ state[5];
        endcase
    endfunction

    // Step the Fibonacci LFSR once per bit, bit 0 first
    always_comb begin
        next_state = state;
        for (int j = 0; j < WIDTH; j++) begin
            next_word[j] = prbs_bit(order, next_state);
            next_state   = {next_state[29:0], next_word[j]};
        end
    end

    // Seed with all ones, which is 0x7F for PRBS7. Seed again when the polynomial changes,
    // because the low bits of a longer sequence can be all zeros, where a shorter one stops.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state      <= '1;
            word       <= '0;
            order_seen <= '0;
        end else if (order != order_seen) begin
            state      <= '1;
            order_seen <= order;
        end else begin
            state <= next_state;
            word  <= next_word;
        end
endmodule
