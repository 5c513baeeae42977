// Trim and training of the byte lane
`timescale 1ps/1ps

module lane_train #(
    parameter int NDQ         = 16,
    parameter int SETTLE      = 6,     // core cycles after a setting has reached every DQ
    parameter int LOCK_WORDS  = 1,     // words that seed the PRBS checkers, 16 bits for PRBS7
    parameter int CHECK_WORDS = 8,     // words per DQ that must be error-free, one PRBS7 period
    parameter int DLY_STEP    = 2,     // dly step of the tap sweeps; the last sweep takes every code
    parameter int TAP_FIRST   = 0,
    parameter int TAP_STEP    = 4,
    parameter int TAP_COUNT   = 3,
    parameter int TRIM_SETTLE = 16,
    parameter int ALIGN_WAIT  = 16,
    parameter int LIMIT       = 200000,  // core cycles before a loop gives up
    parameter int TAP_HALVES  = 11,      // vsel tap in half trim steps, 5.51 to 5.62 steps in the corner parameter files
    parameter bit [4:0]  VSEL_RESET  = 5'd20,
    parameter bit [15:0] ALIGN_WORD  = 16'h00ff
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              start_trim,
    input  logic              start_train,
    input  logic              start_align,
    // receive side
    input  logic [NDQ-1:0]    slicer_r,
    input  logic [NDQ-1:0]    slicer_f,
    input  logic [NDQ-1:0]    rx_valid,
    input  logic [NDQ-1:0]    rx_error,
    input  logic [NDQ*16-1:0] rx_word,
    input  logic [NDQ-1:0]    dly_settled,
    // controls
    output logic              busy,
    output logic              training,    // drive cal, oe and odt from here
    output logic              cal,
    output logic              oe,
    output logic              odt,
    output logic              align_pattern,
    output logic              lock,
    output logic              rrst,
    output logic              rx_restart,
    output logic [NDQ-1:0]    slip,
    output logic [1:0]        trim_status,  // 0 not run, 1 done, 2 timed out with safe codes
    output logic [1:0]        train_status,
    output logic [1:0]        align_status,
    // codes
    output logic [NDQ*4-1:0]  tap,
    output logic [NDQ*5-1:0]  vsel,
    output logic [NDQ*5-1:0]  trim0,
    output logic [NDQ*5-1:0]  trim1,
    output logic [NDQ*6-1:0]  dly_target,
    // register writes, taken while idle
    input  logic [3:0]        write_dq,
    input  logic [4:0]        write_which,  // one-hot tap, vsel, trim0, trim1, dly
    input  logic [5:0]        write_code
);
    typedef enum logic [4:0] {
        IDLE, TRIM_WAIT, TRIM_DECIDE, TRAIN_BEGIN, STEP, SETTLING, LOCKING, CHECKING,
        RECORD, SWEEP_END, CENTRE, ALIGN_BEGIN, ALIGN_WAITING, ALIGN_CHECK, ABORT
    } state_t;

    typedef enum logic [1:0] {SWEEP_TAP, SWEEP_VSEL, SWEEP_FINE, SWEEP_DLY} sweep_t;

    localparam int TIME_BITS = $clog2(LIMIT + 1);
    localparam int WAIT_BITS = $clog2(SETTLE + TRIM_SETTLE + ALIGN_WAIT + CHECK_WORDS + LOCK_WORDS + 4);

    state_t  state;
    sweep_t  sweep;
    logic [TIME_BITS-1:0] elapsed;
    logic [WAIT_BITS-1:0] wait_count;
    logic [2:0] bit_index;
    logic [4:0] trial_bit, next_bit;
    logic [5:0] index;
    logic [3:0] tap_now;
    logic [$clog2(TAP_COUNT+1)-1:0] tap_round;
    logic [4:0] round;
    logic       all_settled;
    logic [NDQ-1:0] fail, aligned, hit, hit_prev;
    logic       after_train, descending;
    logic signed [3:0] fine_offset;
    logic [NDQ*5-1:0]  trim0_base, trim1_base;
    logic [NDQ-1:0]    fine_alive, vsel_found;
    logic [5:0] step;

    // Window trackers, one per DQ
    logic [5:0] run_start  [NDQ];
    logic [6:0] run_length [NDQ];
    logic [5:0] best_start [NDQ];
    logic [6:0] best_length[NDQ];
    logic [3:0] keep_tap   [NDQ];
    logic [5:0] keep_start [NDQ];
    logic [6:0] keep_length[NDQ];
    logic [2:0] fine_high  [NDQ];
    logic [2:0] fine_low   [NDQ];
    logic signed [3:0] centre_trim [NDQ];

    // Shift both trims of every DQ by the fine offset and its trained centre, held at the ends of
    // the code. The codes leave from registers, one core cycle after their parts change, so the sum
    // and its limits are not in series with the read-back or the outputs.
    logic signed [4:0] trim_offset [NDQ];

    always_comb
        for (int i = 0; i < NDQ; i++) trim_offset[i] = fine_offset + centre_trim[i];

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            trim0 <= {NDQ{5'd16}};
            trim1 <= {NDQ{5'd16}};
        end else begin
            for (int i = 0; i < NDQ; i++) begin
                trim0[i*5 +: 5] <= shifted(trim0_base[i*5 +: 5], trim_offset[i]);
                trim1[i*5 +: 5] <= shifted(trim1_base[i*5 +: 5], trim_offset[i]);
            end
        end

    assign all_settled = &dly_settled;
    assign trial_bit   = 5'd1 << bit_index;
    assign next_bit    = trial_bit >> 1;
    assign busy        = state != IDLE;

    // The sweep's dly step, a register that follows sweep a cycle later, long before the next
    // RECORD, so that the run arithmetic does not start from the sweep decode
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) step <= 6'(DLY_STEP);
        else        step <= sweep == SWEEP_TAP ? 6'(DLY_STEP) : 6'd1;

    // Sums that RECORD and the end of the fine sweep take, registered every cycle (longer a
    // cycle after run_sum). Their parts hold still through SETTLING, LOCKING and CHECKING,
    // which always come before RECORD and last more than two cycles, so the registers hold
    // the same values as the sums would there, with the adders and the comparisons off the
    // paths through the state decode.
    logic              expired, sweep_done;
    logic [5:0]        index_move;
    logic [6:0]        run_sum     [NDQ];
    logic [NDQ-1:0]    longer;
    logic [4:0]        centre_vsel [NDQ];
    logic signed [3:0] centre_offset [NDQ];

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            expired    <= 1'b0;
            sweep_done <= 1'b0;
            index_move <= '0;
            longer     <= '0;
            for (int i = 0; i < NDQ; i++) begin
                run_sum[i]       <= '0;
                centre_vsel[i]   <= '0;
                centre_offset[i] <= '0;
            end
        end else begin
            // elapsed counts one a cycle outside IDLE, so this is elapsed == LIMIT a cycle on
            expired <= state != IDLE && elapsed == TIME_BITS'(LIMIT - 1);
            // The next code of a sweep, and whether the sweep has passed its end
            index_move <= descending ? index - step : index + step;
            sweep_done <= descending ? index < step : 7'(index) + 7'(step) > (sweep == SWEEP_VSEL ? 7'd31 : 7'd63);
            for (int i = 0; i < NDQ; i++) begin
                run_sum[i]       <= run_length[i] + 7'(step);
                longer[i]        <= run_sum[i] > best_length[i];
                // The tap nearest the window centre, and the trim steps from it to the centre
                centre_vsel[i]   <= 5'(best_start[i] + 6'((best_length[i] - 7'd1) >> 1)
                                       + 6'(!best_length[i][0] && fine_high[i] > fine_low[i]));
                centre_offset[i] <= centre_step(best_length[i][0], fine_high[i], fine_low[i]);
            end
        end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state         <= IDLE;
            sweep         <= SWEEP_TAP;
            elapsed       <= '0;
            wait_count    <= '0;
            bit_index     <= '0;
            index         <= '0;
            tap_now       <= '0;
            tap_round     <= '0;
            round         <= '0;
            fail          <= '0;
            aligned       <= '0;
            hit           <= '0;
            hit_prev      <= '0;
            after_train   <= 1'b0;
            fine_offset   <= '0;
            fine_alive    <= '0;
            vsel_found    <= '0;
            descending    <= 1'b0;
            training      <= 1'b0;
            cal           <= 1'b0;
            oe            <= 1'b0;
            odt           <= 1'b0;
            align_pattern <= 1'b0;
            lock          <= 1'b0;
            rrst          <= 1'b0;
            rx_restart    <= 1'b0;
            slip          <= '0;
            trim_status   <= 2'd0;
            train_status  <= 2'd0;
            align_status  <= 2'd0;
            tap           <= '0;
            vsel          <= {NDQ{VSEL_RESET}};
            trim0_base    <= {NDQ{5'd16}};
            trim1_base    <= {NDQ{5'd16}};
            dly_target    <= '0;
            for (int i = 0; i < NDQ; i++) begin
                run_start[i]   <= '0;
                run_length[i]  <= '0;
                best_start[i]  <= '0;
                best_length[i] <= '0;
                keep_tap[i]    <= '0;
                keep_start[i]  <= '0;
                keep_length[i] <= '0;
                fine_high[i]   <= '0;
                fine_low[i]    <= '0;
                centre_trim[i] <= '0;
            end
        end else begin
            rrst       <= 1'b0;
            rx_restart <= 1'b0;
            // Two registered matches in a row, so that the word compare is off the decision path
            hit        <= aligned_words();
            hit_prev   <= hit;
            if (state != IDLE) elapsed <= elapsed + 1'b1;

            if (state != IDLE && state != ABORT && expired) begin
                state <= ABORT;
            end else case (state)
                IDLE: begin
                    elapsed    <= '0;
                    wait_count <= '0;
                    training   <= 1'b0;
                    cal        <= 1'b0;
                    lock       <= 1'b0;
                    if (start_trim) begin
                        // Tie each slicer input to vref and find where its output flips
                        state       <= TRIM_WAIT;
                        training    <= 1'b1;
                        cal         <= 1'b1;
                        oe          <= 1'b0;
                        odt         <= 1'b1;
                        bit_index   <= 3'd4;
                        trim0_base  <= {NDQ{5'd16}};
                        trim1_base  <= {NDQ{5'd16}};
                        trim_status <= 2'd0;
                    end else if (start_train) begin
                        // The first words checked leave about four core words after oe rises (SETTLE
                        // after the FIFO restart, less the loop), past the word that the output stage
                        // loses while its retimers refill.
                        state        <= TRAIN_BEGIN;
                        training     <= 1'b1;
                        oe           <= 1'b1;
                        odt          <= 1'b1;
                        rrst         <= 1'b1;
                        sweep        <= SWEEP_TAP;
                        tap_now      <= TAP_FIRST[3:0];
                        tap_round    <= '0;
                        index        <= '0;
                        descending   <= 1'b0;
                        train_status <= 2'd0;
                        align_status <= 2'd0;
                        after_train  <= 1'b1;
                        for (int i = 0; i < NDQ; i++) begin
                            tap[i*4 +: 4]        <= TAP_FIRST[3:0];
                            dly_target[i*6 +: 6] <= '0;
                            keep_tap[i]          <= TAP_FIRST[3:0];
                            keep_length[i]       <= '0;
                            best_length[i]       <= '0;
                            run_length[i]        <= '0;
                            centre_trim[i]       <= '0;
                        end
                    end else if (start_align) begin
                        // Drive the pad even after a trim left oe low. ALIGN_WAIT covers the
                        // words that the output stage loses while its retimers refill.
                        state        <= ALIGN_BEGIN;
                        training     <= 1'b1;
                        oe           <= 1'b1;
                        odt          <= 1'b1;
                        align_status <= 2'd0;
                        after_train  <= 1'b0;
                    end else begin
                        for (int i = 0; i < NDQ; i++)
                            if (write_dq == i[3:0]) begin
                                if (write_which[0]) tap[i*4 +: 4]        <= write_code[3:0];
                                if (write_which[1]) vsel[i*5 +: 5]       <= write_code[4:0];
                                if (write_which[2]) trim0_base[i*5 +: 5] <= write_code[4:0];
                                if (write_which[3]) trim1_base[i*5 +: 5] <= write_code[4:0];
                                if (write_which[4]) dly_target[i*6 +: 6] <= write_code[5:0];
                            end
                    end
                end

                // Successive approximation on both trims of every DQ
                TRIM_WAIT:
                    if (wait_count == WAIT_BITS'(TRIM_SETTLE)) begin
                        wait_count <= '0;
                        state      <= TRIM_DECIDE;
                    end else begin
                        wait_count <= wait_count + 1'b1;
                    end

                TRIM_DECIDE: begin
                    // A high output means vref is still above the threshold, so keep the bit
                    for (int i = 0; i < NDQ; i++) begin
                        trim0_base[i*5 +: 5] <= trim0_base[i*5 +: 5] & ~trial_bit | (slicer_r[i] ? trial_bit : 5'd0)
                                                | next_bit;
                        trim1_base[i*5 +: 5] <= trim1_base[i*5 +: 5] & ~trial_bit | (slicer_f[i] ? trial_bit : 5'd0)
                                                | next_bit;
                    end
                    if (bit_index == 0) begin
                        state <= SWEEP_END;
                    end else begin
                        bit_index <= bit_index - 3'd1;
                        state     <= TRIM_WAIT;
                    end
                end

                // Restart the demux, then start the tap and dly sweep from dly 0
                TRAIN_BEGIN:
                    if (all_settled) begin
                        rx_restart <= 1'b1;
                        state      <= SETTLING;
                        for (int i = 0; i < NDQ; i++) run_length[i] <= '0;
                    end

                // Refill the receive FIFOs after every move. A dly step can swallow a strobe pulse,
                // which leaves a writer two bits behind its reader for good.
                STEP:
                    if (all_settled) begin
                        rx_restart <= 1'b1;
                        state      <= SETTLING;
                    end

                // Measure every DQ at the current setting
                SETTLING:
                    if (wait_count == WAIT_BITS'(SETTLE)) begin
                        if (&rx_valid) begin
                            wait_count <= '0;
                            lock       <= 1'b1;
                            state      <= LOCKING;
                        end
                    end else begin
                        wait_count <= wait_count + 1'b1;
                    end

                LOCKING:
                    if (wait_count == WAIT_BITS'(LOCK_WORDS - 1)) begin
                        wait_count <= '0;
                        lock       <= 1'b0;
                        fail       <= '0;
                        state      <= CHECKING;
                    end else begin
                        wait_count <= wait_count + 1'b1;
                    end

                CHECKING: begin
                    fail <= fail | rx_error | ~rx_valid;
                    if (wait_count == WAIT_BITS'(CHECK_WORDS)) begin
                        wait_count <= '0;
                        state      <= RECORD;
                    end else begin
                        wait_count <= wait_count + 1'b1;
                    end
                end

                // Track the longest passing run of each DQ by its lowest code
                RECORD: if (sweep == SWEEP_FINE) begin
                    // Count the trim steps that still pass, up the window from its top and down from its bottom
                    for (int i = 0; i < NDQ; i++)
                        if (fail[i]) fine_alive[i] <= 1'b0;
                        else if (fine_alive[i] && !descending) fine_high[i] <= fine_high[i] + 3'd1;
                        else if (fine_alive[i]) fine_low[i] <= fine_low[i] + 3'd1;
                    if (index != 6'd7) begin
                        index       <= index + 6'd1;
                        fine_offset <= descending ? -4'(signed'(index + 6'd1)) : 4'(index + 6'd1);
                        state       <= STEP;
                    end else if (!descending) begin
                        for (int i = 0; i < NDQ; i++)
                            if (best_length[i] != 0) vsel[i*5 +: 5] <= 5'(best_start[i]);
                        fine_alive  <= '1;
                        fine_offset <= -4'sd1;
                        index       <= 6'd1;
                        descending  <= 1'b1;
                        state       <= STEP;
                    end else begin
                        // Take the tap nearest the centre, which the fine margins settle when the window
                        // spans an even number of taps, and move the trims from it to the centre
                        for (int i = 0; i < NDQ; i++) begin
                            if (best_length[i] != 0) begin
                                vsel[i*5 +: 5] <= centre_vsel[i];
                                centre_trim[i] <= centre_offset[i];
                            end
                            best_length[i]       <= '0;
                            dly_target[i*6 +: 6] <= '0;
                        end
                        fine_offset <= '0;
                        descending  <= 1'b0;
                        index       <= '0;
                        sweep       <= SWEEP_DLY;
                        state       <= STEP;
                    end
                end else begin
                    for (int i = 0; i < NDQ; i++) begin
                        if (fail[i]) begin
                            run_length[i] <= '0;
                        end else begin
                            if (run_length[i] == 0 || descending) run_start[i] <= index;
                            run_length[i] <= run_sum[i];
                            if (longer[i]) begin
                                best_length[i] <= run_sum[i];
                                best_start[i]  <= run_length[i] == 0 || descending ? index : run_start[i];
                            end
                        end
                    end
                    if (sweep_done) begin
                        state <= SWEEP_END;
                    end else begin
                        // A vsel sweep always ascends, so index_move is index + step there
                        index <= index_move;
                        for (int i = 0; i < NDQ; i++) begin
                            if (sweep == SWEEP_VSEL) vsel[i*5 +: 5] <= 5'(index_move);
                            else dly_target[i*6 +: 6] <= index_move;
                        end
                        state <= STEP;
                    end
                end

                // Close a sweep and choose what comes next
                SWEEP_END: begin
                    for (int i = 0; i < NDQ; i++) run_length[i] <= '0;
                    if (cal) begin
                        // A trim at either end never saw its flip
                        for (int i = 0; i < NDQ; i++) begin
                            if (trim_end(trim0_base[i*5 +: 5]) || trim_end(trim1_base[i*5 +: 5])) begin
                                trim0_base[i*5 +: 5] <= 5'd16;
                                trim1_base[i*5 +: 5] <= 5'd16;
                            end
                        end
                        trim_status <= any_trim_end() ? 2'd2 : 2'd1;
                        state       <= IDLE;
                    end else if (sweep == SWEEP_TAP) begin
                        // Keep the tap with the widest dly window, the lower one on a tie.
                        // The next tap sweeps dly the other way to save the walk back.
                        for (int i = 0; i < NDQ; i++) begin
                            if (best_length[i] > keep_length[i]) begin
                                keep_length[i] <= best_length[i];
                                keep_start[i]  <= best_start[i];
                                keep_tap[i]    <= tap_now;
                            end
                            best_length[i] <= '0;
                        end
                        if (tap_round == TAP_COUNT - 1) begin
                            sweep      <= SWEEP_VSEL;
                            descending <= 1'b0;
                            index      <= '0;
                            state      <= CENTRE;
                        end else begin
                            tap_round  <= tap_round + 1'b1;
                            tap_now    <= tap_now + 4'(TAP_STEP);
                            descending <= !descending;
                            for (int i = 0; i < NDQ; i++) tap[i*4 +: 4] <= tap_now + 4'(TAP_STEP);
                            state <= STEP;
                        end
                    end else if (sweep == SWEEP_VSEL) begin
                        // Measure how far the thresholds can move past each end of the vsel window
                        for (int i = 0; i < NDQ; i++) begin
                            if (best_length[i] != 0) begin
                                vsel[i*5 +: 5] <= 5'(best_start[i] + 6'(best_length[i] - 7'd1));
                            end else begin
                                vsel[i*5 +: 5] <= VSEL_RESET;
                            end
                            vsel_found[i] <= best_length[i] != 0;
                            fine_high[i]  <= '0;
                            fine_low[i]   <= '0;
                        end
                        fine_alive  <= '1;
                        fine_offset <= 4'sd1;
                        index       <= 6'd1;
                        descending  <= 1'b0;
                        sweep       <= SWEEP_FINE;
                        state       <= STEP;
                    end else begin
                        // The dly window at the trained vsel decides, also for a DQ whose tap sweeps
                        // found none at the reset vsel (a DRAM read eye can lie wholly below it)
                        for (int i = 0; i < NDQ; i++) begin
                            keep_length[i] <= vsel_found[i] ? best_length[i] : 7'd0;
                            keep_start[i]  <= best_start[i];
                        end
                        sweep <= SWEEP_TAP;
                        state <= CENTRE;
                    end
                end

                // Walk dly to the middle of the window, one code at a time
                CENTRE: begin
                    for (int i = 0; i < NDQ; i++) begin
                        if (keep_length[i] != 0) begin
                            dly_target[i*6 +: 6] <= 6'(keep_start[i] + 6'((keep_length[i] - 7'd1) >> 1));
                            tap[i*4 +: 4]        <= keep_tap[i];
                        end else begin
                            dly_target[i*6 +: 6] <= 6'd32;
                            tap[i*4 +: 4]        <= '0;
                        end
                        if (sweep == SWEEP_VSEL) vsel[i*5 +: 5] <= '0;
                    end
                    if (sweep == SWEEP_VSEL) state <= STEP;
                    else state <= ALIGN_BEGIN;
                end

                // Find the word boundary once dly is final
                ALIGN_BEGIN:
                    if (all_settled) begin
                        rx_restart    <= 1'b1;
                        align_pattern <= 1'b1;
                        aligned       <= '0;
                        round         <= '0;
                        state         <= ALIGN_WAITING;
                    end

                ALIGN_WAITING:
                    if (wait_count == WAIT_BITS'(ALIGN_WAIT)) begin
                        wait_count <= '0;
                        state      <= ALIGN_CHECK;
                    end else begin
                        wait_count <= wait_count + 1'b1;
                    end

                ALIGN_CHECK: begin
                    for (int i = 0; i < NDQ; i++)
                        if (!aligned[i]) begin
                            if (hit_prev[i] && hit[i]) aligned[i] <= 1'b1;
                            else slip[i] <= !slip[i];
                        end
                    round <= round + 5'd1;
                    if (&(aligned | (hit_prev & hit)) || round == 5'd16) begin
                        align_pattern <= 1'b0;
                        align_status  <= &(aligned | (hit_prev & hit)) ? 2'd1 : 2'd2;
                        if (after_train) train_status <= keep_all() ? 2'd1 : 2'd2;
                        // Move the trained centre into the trim codes, so that TRIM0 and TRIM1 read back as written
                        for (int i = 0; i < NDQ; i++) begin
                            trim0_base[i*5 +: 5] <= trim0[i*5 +: 5];
                            trim1_base[i*5 +: 5] <= trim1[i*5 +: 5];
                            centre_trim[i]       <= '0;
                        end
                        state <= IDLE;
                    end else begin
                        state <= ALIGN_WAITING;
                    end
                end

                // Leave safe codes
                ABORT: begin
                    fine_offset   <= '0;
                    align_pattern <= 1'b0;
                    lock          <= 1'b0;
                    for (int i = 0; i < NDQ; i++) begin
                        centre_trim[i]       <= '0;
                        tap[i*4 +: 4]        <= '0;
                        dly_target[i*6 +: 6] <= 6'd32;
                        if (cal) begin
                            trim0_base[i*5 +: 5] <= 5'd16;
                            trim1_base[i*5 +: 5] <= 5'd16;
                        end else begin
                            vsel[i*5 +: 5] <= VSEL_RESET;
                        end
                    end
                    if (cal) trim_status <= 2'd2;
                    else if (align_pattern) align_status <= 2'd2;
                    if (after_train) train_status <= 2'd2;
                    state <= IDLE;
                end

                default: state <= IDLE;
            endcase
        end

    // Words that match the alignment pattern now
    function automatic logic [NDQ-1:0] aligned_words();
        for (int i = 0; i < NDQ; i++)
            aligned_words[i] = rx_valid[i] && rx_word[i*16 +: 16] == ALIGN_WORD;
    endfunction

    function automatic logic [4:0] shifted(input logic [4:0] code, input logic signed [4:0] offset);
        logic signed [6:0] sum;
        sum = $signed({2'b00, code}) + offset;
        return sum < 0 ? 5'd0 : sum > 31 ? 5'd31 : sum[4:0];
    endfunction

    // Trim steps from the chosen tap to the window centre, rounded, worked in quarter steps.
    // The centre lies (high - low) / 2 trim steps above the middle of the window, and in an
    // even window the chosen tap lies half a tap from that middle, above it when high wins.
    function automatic logic signed [3:0] centre_step(input logic odd, input logic [2:0] high, input logic [2:0] low);
        logic signed [6:0] quarters;
        quarters = 7'(2 * ($signed({1'b0, high}) - $signed({1'b0, low})));
        if (!odd) quarters = high > low ? quarters - 7'(TAP_HALVES) : quarters + 7'(TAP_HALVES);
        return 4'((quarters + 7'sd2) >>> 2);
    endfunction

    function automatic logic trim_end(input logic [4:0] code);
        return code == 5'd0 || code == 5'd31;
    endfunction

    function automatic logic any_trim_end();
        any_trim_end = 1'b0;
        for (int i = 0; i < NDQ; i++)
            if (trim_end(trim0_base[i*5 +: 5]) || trim_end(trim1_base[i*5 +: 5])) any_trim_end = 1'b1;
    endfunction

    function automatic logic keep_all();
        keep_all = 1'b1;
        for (int i = 0; i < NDQ; i++)
            if (keep_length[i] == 0) keep_all = 1'b0;
    endfunction
endmodule
