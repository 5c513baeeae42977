// Impedance calibration
`timescale 1ps/1ps

module zcal #(
    parameter int UP_BITS          = 4,      // pull-up coarse code
    parameter int DOWN_BITS        = 5,      // pull-down coarse code
    parameter int SETTLE           = 160,    // core cycles from a code change to the zck edge
    parameter int LIMIT            = 32768,  // core cycles before the loop gives up
    parameter int RETRIES          = 3,      // coarse moves after a fine result outside the window
    parameter int TEST_FINE        = 52,     // fine code of the coarse search
    parameter int FINE_LOW         = 8,
    parameter int FINE_HIGH        = 55,
    parameter int SAFE_UP_COARSE   = 5,
    parameter int SAFE_UP_FINE     = 32,
    parameter int SAFE_DOWN_COARSE = 8,
    parameter int SAFE_DOWN_FINE   = 32
) (
    input  logic                   clk,
    input  logic                   rst_n,
    input  logic                   start,
    input  logic                   zcmp,
    // replica's own DAC and zqrep
    output logic [UP_BITS-1:0]     zq_zcu,
    output logic [5:0]             zq_zpu,
    output logic [DOWN_BITS-1:0]   zq_zcd,
    output logic [5:0]             zq_zpd,
    // byte lane
    output logic [UP_BITS-1:0]     zcu,
    output logic [5:0]             zpu,
    output logic [DOWN_BITS-1:0]   zcd,
    output logic [5:0]             zpd,
    output logic                   zsel,
    output logic                   zck,
    output logic                   busy,
    output logic [1:0]             status,  // 0 not run, 1 done, 2 timed out with safe codes
    input  logic                   write_up,    // register writes, taken while idle
    input  logic                   write_down,
    input  logic [DOWN_BITS+5:0]   write_code
);
    typedef enum logic [2:0] {IDLE, SETTLING, LATCH, COARSE, FINE, DECIDE} state_t;

    localparam int COARSE_BITS = DOWN_BITS > UP_BITS ? DOWN_BITS : UP_BITS;
    localparam int UP_CODE     = UP_BITS + 6;
    localparam int DOWN_CODE   = DOWN_BITS + 6;
    localparam int WAIT_BITS   = $clog2(SETTLE + 8);
    localparam int TIME_BITS   = $clog2(LIMIT + 1);
    localparam int TRY_BITS    = $clog2(RETRIES + 2);

    localparam bit [COARSE_BITS-1:0] UP_TOP   = COARSE_BITS'((1 << UP_BITS) - 1);
    localparam bit [COARSE_BITS-1:0] DOWN_TOP = COARSE_BITS'((1 << DOWN_BITS) - 1);
    localparam bit [5:0]             TEST     = 6'(TEST_FINE);
    localparam bit [UP_CODE-1:0]     SAFE_UP   = {UP_BITS'(SAFE_UP_COARSE), 6'(SAFE_UP_FINE)};
    localparam bit [DOWN_CODE-1:0]   SAFE_DOWN = {DOWN_BITS'(SAFE_DOWN_COARSE), 6'(SAFE_DOWN_FINE)};

    state_t               state, after;
    logic [COARSE_BITS-1:0] coarse, top;
    logic [2:0]           bit_index;
    logic [5:0]           fine, trial, next_trial;
    logic [TRY_BITS-1:0]  retries;
    logic [WAIT_BITS-1:0] wait_count;
    logic [TIME_BITS-1:0] elapsed;
    logic [UP_CODE-1:0]   result_up, lane_up;
    logic [DOWN_CODE-1:0] lane_down;
    logic                 zcmp_sync, stronger, give_up, below, above, movable, rail;

    sync2 compare_sync (.clk(clk), .rst_n(rst_n), .in(zcmp), .out(zcmp_sync));

    // zcmp high means the pull-up beats rzq (zsel low) or the pull-down loses to the pull-up (zsel high)
    assign stronger   = zsel ? !zcmp_sync : zcmp_sync;
    assign next_trial = (stronger ? fine : trial) | (6'd1 << (bit_index - 3'd1));
    assign give_up    = elapsed == LIMIT[TIME_BITS-1:0];

    // Place the fine result against its window
    assign top     = zsel ? DOWN_TOP : UP_TOP;
    assign below   = fine < 6'(FINE_LOW);
    assign above   = fine > 6'(FINE_HIGH);
    assign rail    = fine == 6'd0 || fine == 6'd63;
    assign movable = below ? coarse != '0 : coarse != top;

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
            result_up  <= SAFE_UP;
            lane_up    <= SAFE_UP;
            lane_down  <= SAFE_DOWN;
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
                trial      <= TEST;
                retries    <= '0;
                wait_count <= '0;
                elapsed    <= '0;
                status     <= 2'd0;
            end else if (write_up) begin
                lane_up <= write_code[UP_CODE-1:0];
            end else if (write_down) begin
                lane_down <= write_code;
            end
        end else if (give_up) begin
            // Leave the safe codes on both halves
            state     <= IDLE;
            lane_up   <= SAFE_UP;
            lane_down <= SAFE_DOWN;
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

                // Raise the coarse code until the replica at TEST_FINE is the stronger
                // The top coarse code goes on to the fine search even while it is the weaker,
                // because its upper fine codes can still reach the target.
                COARSE:
                    if (stronger || coarse == top) begin
                        bit_index <= 3'd5;
                        trial     <= 6'd32;
                        fine      <= '0;
                        state     <= SETTLING;
                        after     <= FINE;
                    end else begin
                        coarse <= coarse + 1'b1;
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

                // Move the coarse code one step and search again, give up at a rail, or accept
                DECIDE:
                    if ((below || above) && movable && retries != TRY_BITS'(RETRIES)) begin
                        retries   <= retries + 1'b1;
                        coarse    <= below ? coarse - 1'b1 : coarse + 1'b1;
                        bit_index <= 3'd5;
                        trial     <= 6'd32;
                        fine      <= '0;
                        state     <= SETTLING;
                        after     <= FINE;
                    end else if (rail) begin
                        elapsed <= LIMIT[TIME_BITS-1:0];
                    end else if (!zsel) begin
                        // Pull-down next, against the calibrated pull-up
                        result_up <= {coarse[UP_BITS-1:0], fine};
                        zsel      <= 1'b1;
                        coarse    <= '0;
                        trial     <= TEST;
                        retries   <= '0;
                        state     <= SETTLING;
                        after     <= COARSE;
                    end else begin
                        lane_up   <= result_up;
                        lane_down <= {coarse[DOWN_BITS-1:0], fine};
                        zsel      <= 1'b0;
                        status    <= 2'd1;
                        state     <= IDLE;
                    end

                default: state <= IDLE;
            endcase
        end

    // The lane keeps its codes until a calibration ends, and the replica runs on the search codes
    assign busy             = state != IDLE;
    assign {zcu, zpu}       = lane_up;
    assign {zcd, zpd}       = lane_down;
    assign {zq_zcu, zq_zpu} = !busy ? lane_up : zsel ? result_up : {coarse[UP_BITS-1:0], trial};
    assign {zq_zcd, zq_zpd} = busy && zsel ? {coarse[DOWN_BITS-1:0], trial} : lane_down;
endmodule
