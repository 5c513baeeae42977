// Impedance calibration
`timescale 1ps/1ps

module zcal #(
    parameter int SETTLE  = 16,    // core cycles from a code change to the zck edge
    parameter int LIMIT   = 4096,  // core cycles before the loop gives up
    parameter int RETRIES = 3,     // coarse moves after a fine search ends at a rail
    parameter bit [3:0] SAFE_COARSE = 4'd6,
    parameter bit [5:0] SAFE_FINE   = 6'd32
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       zcmp,
    output logic [3:0] zcu,
    output logic [5:0] zpu,
    output logic [3:0] zcd,
    output logic [5:0] zpd,
    output logic       zsel,
    output logic       zck,
    output logic       busy,
    output logic [1:0] status,  // 0 not run, 1 done, 2 timed out with safe codes
    input  logic       write_up,    // register writes, taken while idle
    input  logic       write_down,
    input  logic [9:0] write_code
);
    typedef enum logic [2:0] {IDLE, SETTLING, LATCH, COARSE, FINE, DECIDE} state_t;

    localparam int WAIT_BITS = $clog2(SETTLE + 8);
    localparam int TIME_BITS = $clog2(LIMIT + 1);

    state_t         state, after;
    logic [3:0]     coarse;
    logic [2:0]     bit_index;
    logic [5:0]     fine, trial, next_trial;
    logic [1:0]     retries;
    logic [WAIT_BITS-1:0] wait_count;
    logic [TIME_BITS-1:0] elapsed;
    logic [9:0]     up_code, down_code;
    logic           zcmp_sync, stronger, give_up;

    sync2 compare_sync (.clk(clk), .rst_n(rst_n), .in(zcmp), .out(zcmp_sync));

    // zcmp high means the pull-up beats rzq (zsel low) or the pull-down loses to the pull-up (zsel high)
    assign stronger   = zsel ? !zcmp_sync : zcmp_sync;
    assign next_trial = (stronger ? fine : trial) | (6'd1 << (bit_index - 3'd1));
    assign give_up    = elapsed == LIMIT[TIME_BITS-1:0];

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state      <= IDLE;
            after      <= IDLE;
            coarse     <= '0;
            fine       <= '0;
            trial      <= '0;
            bit_index  <= '0;
            retries    <= '0;
            wait_count <= '0;
            elapsed    <= '0;
            up_code    <= {SAFE_COARSE, SAFE_FINE};
            down_code  <= {SAFE_COARSE, SAFE_FINE};
            zsel       <= 1'b0;
            zck        <= 1'b0;
            status     <= 2'd0;
        end else if (state == IDLE) begin
            zck <= 1'b0;
            if (start) begin
                state      <= SETTLING;
                after      <= COARSE;
                zsel       <= 1'b0;
                coarse     <= '0;
                trial      <= 6'd32;
                retries    <= '0;
                wait_count <= '0;
                elapsed    <= '0;
                status     <= 2'd0;
            end else if (write_up) begin
                up_code <= write_code;
            end else if (write_down) begin
                down_code <= write_code;
            end
        end else if (give_up) begin
            // Leave the safe codes on both halves
            state     <= IDLE;
            up_code   <= {SAFE_COARSE, SAFE_FINE};
            down_code <= {SAFE_COARSE, SAFE_FINE};
            zsel      <= 1'b0;
            zck       <= 1'b0;
            status    <= 2'd2;
        end else begin
            elapsed <= elapsed + 1'b1;
            case (state)
                // Let the replica settle, then latch the comparator
                SETTLING:
                    if (wait_count == SETTLE[WAIT_BITS-1:0]) begin
                        wait_count <= '0;
                        zck        <= 1'b1;
                        state      <= LATCH;
                    end else begin
                        wait_count <= wait_count + 1'b1;
                    end

                LATCH:
                    if (wait_count == WAIT_BITS'(4)) begin
                        wait_count <= '0;
                        zck        <= 1'b0;
                        state      <= after;
                    end else begin
                        wait_count <= wait_count + 1'b1;
                    end

                // Raise the coarse code until the replica at mid fine code is the stronger
                // The top coarse code goes on to the fine search even while it is the weaker
                // at mid code, because its upper fine codes can still reach the target.
                COARSE:
                    if (stronger || coarse == 4'd15) begin
                        bit_index <= 3'd5;
                        trial     <= 6'd32;
                        fine      <= '0;
                        state     <= SETTLING;
                        after     <= FINE;
                    end else begin
                        coarse <= coarse + 4'd1;
                        state  <= SETTLING;
                    end

                // Keep the strongest fine code that is still the weaker, one bit at a time
                FINE: begin
                    if (!stronger) fine <= trial;
                    if (bit_index == 3'd0) begin
                        state <= DECIDE;
                    end else begin
                        bit_index <= bit_index - 3'd1;
                        trial     <= next_trial;
                        state     <= SETTLING;
                    end
                end

                // Accept, move the coarse code one step, or give up
                DECIDE:
                    if (fine == 6'd63 || fine == 6'd0) begin
                        if (retries == RETRIES[1:0] || (fine == 6'd63 && coarse == 4'd15)
                                || (fine == 6'd0 && coarse == 4'd0)) begin
                            elapsed <= LIMIT[TIME_BITS-1:0];
                        end else begin
                            retries   <= retries + 2'd1;
                            coarse    <= fine == 6'd0 ? coarse - 4'd1 : coarse + 4'd1;
                            bit_index <= 3'd5;
                            trial     <= 6'd32;
                            fine      <= '0;
                            state     <= SETTLING;
                            after     <= FINE;
                        end
                    end else if (!zsel) begin
                        // Pull-down next, against the calibrated pull-up
                        up_code <= {coarse, fine};
                        zsel    <= 1'b1;
                        coarse  <= '0;
                        trial   <= 6'd32;
                        retries <= '0;
                        state   <= SETTLING;
                        after   <= COARSE;
                    end else begin
                        down_code <= {coarse, fine};
                        zsel      <= 1'b0;
                        status    <= 2'd1;
                        state     <= IDLE;
                    end

                default: state <= IDLE;
            endcase
        end

    // Drive the half under search from the search registers
    assign busy       = state != IDLE;
    assign {zcu, zpu} = busy && !zsel ? {coarse, trial} : up_code;
    assign {zcd, zpd} = busy && zsel ? {coarse, trial} : down_code;
endmodule
