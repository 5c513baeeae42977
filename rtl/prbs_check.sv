// PRBS word checker
`timescale 1ps/1ps

module prbs_check #(
    parameter int WIDTH = 16
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [1:0]       order,
    input  logic             lock,   // load the expected state from the received bits
    input  logic [WIDTH-1:0] word,
    output logic             error   // some bit of this word differs from the prediction
);
    logic [30:0] state, next_state;
    logic [WIDTH-1:0] miss;
    logic             stuck;

    // Feedback bit of the selected polynomial
    function automatic logic prbs_bit(input logic [1:0] order, input logic [30:0] state);
        case (order)
            2'd1:    return state[14] ^ state[13];
            2'd2:    return state[30] ^ state[27];
            default: return state[6] ^ state[5];
        endcase
    endfunction

    // Predict each bit from the expected history, or take the received one while locking
    always_comb begin
        next_state = state;
        for (int j = 0; j < WIDTH; j++) begin
            miss[j]    = word[j] ^ prbs_bit(order, next_state);
            next_state = {next_state[29:0], lock ? word[j] : prbs_bit(order, next_state)};
        end
    end

    // An all-zero history never occurs in a PRBS, and a locked zero state would pass a dead line
    assign stuck = order == 2'd0 ? state[6:0] == 0 : order == 2'd1 ? state[14:0] == 0 : state == 0;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state <= '0;
            error <= 1'b0;
        end else begin
            state <= next_state;
            error <= !lock && (|miss || stuck);
        end
endmodule
