// Byte lane control
`timescale 1ps/1ps

module jdq_ctrl #(
    parameter int NDQ         = 16,
    parameter int SETTLE      = 6,
    parameter int LOCK_WORDS  = 1,
    parameter int CHECK_WORDS = 8,
    parameter int DLY_STEP    = 2,
    parameter int DLY_GAP     = 2,
    parameter int TAP_FIRST   = 0,
    parameter int TAP_STEP    = 4,
    parameter int TAP_COUNT   = 3,
    parameter int TRIM_SETTLE = 16,
    parameter int ALIGN_WAIT  = 16,
    parameter int ZQ_SETTLE   = 160,     // 1.28 us, five time constants of the replica's DAC line (237 ns at ss_cold)
    parameter int TRAIN_LIMIT = 200000,
    // Worst case is 32 coarse and 4 x 6 fine decisions on each half, ZQ_SETTLE + 7 cycles each
    // (18,704 cycles at 160), so the limit leaves 75% on top of that
    parameter int ZQ_LIMIT    = 2 * (32 + 6 * 4) * (ZQ_SETTLE + 7) * 7 / 4,
    parameter int RELOCK_WORDS = 16      // core cycles a relock holds the checkers, more than the loop back to them
) (
    input  logic              clk,       // core clock, ck250 divided by two
    input  logic              ck250,
    input  logic              rst_n,
    // register bus
    input  logic [4:0]        reg_addr,
    input  logic [15:0]       reg_wdata,
    input  logic              reg_we,
    input  logic              reg_re,
    output logic [15:0]       reg_rdata,
    // data words, bit 0 first on the wire
    input  logic [NDQ*16-1:0] tx_word,
    output logic [NDQ*16-1:0] rx_word,
    output logic [NDQ-1:0]    rx_valid,
    // byte lane
    output logic [3:0]        zcu,
    output logic [4:0]        zcd,
    output logic [5:0]        zpu,
    output logic [5:0]        zpd,
    // replica's own DAC and zqrep
    output logic [3:0]        zq_zcu,
    output logic [4:0]        zq_zcd,
    output logic [5:0]        zq_zpu,
    output logic [5:0]        zq_zpd,
    output logic              zsel,
    output logic              zck,
    input  logic              zcmp,
    output logic              rrst,
    // per DQ
    output logic [NDQ*4-1:0]  tap,
    output logic [NDQ*5-1:0]  vsel,
    output logic [NDQ*5-1:0]  trim0,
    output logic [NDQ*5-1:0]  trim1,
    output logic [NDQ*6-1:0]  dly,
    output logic [NDQ-1:0]    cal,
    output logic [NDQ-1:0]    oe,
    output logic [NDQ-1:0]    odt,
    output logic [NDQ*8-1:0]  d,
    input  logic [NDQ*4-1:0]  rq,
    input  logic [NDQ-1:0]    rck
);
    localparam bit [15:0] ALIGN_WORD = 16'h00ff;

    // Register addresses
    localparam bit [4:0] CONTROL  = 5'h00;
    localparam bit [4:0] MODE     = 5'h01;
    localparam bit [4:0] STATUS   = 5'h02;
    localparam bit [4:0] ZUP      = 5'h03;
    localparam bit [4:0] ZDOWN    = 5'h04;
    localparam bit [4:0] DQSEL    = 5'h05;
    localparam bit [4:0] TAP      = 5'h06;
    localparam bit [4:0] VSEL     = 5'h07;
    localparam bit [4:0] TRIM0    = 5'h08;
    localparam bit [4:0] TRIM1    = 5'h09;
    localparam bit [4:0] DLY      = 5'h0a;
    localparam bit [4:0] ERRORS   = 5'h0b;
    localparam bit [4:0] ERRCOUNT = 5'h0c;

    logic rst_n_core;

    reset_sync core_release (.clk(clk), .rst_n(rst_n), .rst_n_out(rst_n_core));

    // Registers
    logic [1:0]  order;
    logic        user_traffic, oe_normal, odt_normal, refused;
    logic [3:0]  dq_select;
    logic [15:0] error_count;
    logic [NDQ-1:0] error_flags;
    logic        start_zcal, start_trim, start_train, start_align, relock, rrst_request;

    logic        zcal_busy, train_busy, training, train_cal, train_oe, train_odt;
    logic        align_pattern, train_lock, train_rrst, rx_restart;
    logic [1:0]  zcal_status, trim_status, train_status, align_status;
    logic [NDQ-1:0]    slip, slicer_r, slicer_f, rx_error, dly_settled;
    logic [NDQ*6-1:0]  dly_target;
    logic [15:0] prbs_word;
    logic        frame;

    logic        relocking;
    logic [$clog2(RELOCK_WORDS+1)-1:0] relock_left;
    logic        busy, write_ok, accept;
    logic [4:0]  code_which;
    logic [15:0] read_value;

    assign busy = zcal_busy || train_busy;

    // Refuse a write to a missing or read-only register, a value wider than its field,
    // or a code while a loop runs
    always_comb begin
        write_ok   = 1'b0;
        code_which = '0;
        case (reg_addr)
            CONTROL:  write_ok = reg_wdata[15:6] == 0 && !busy && $countones(reg_wdata[3:0]) <= 1;
            MODE:     write_ok = reg_wdata[15:6] == 0 && !reg_wdata[2] && reg_wdata[1:0] != 2'd3 && !busy;
            STATUS:   write_ok = reg_wdata == 16'h0200;
            ZUP:      write_ok = reg_wdata[15:10] == 0 && !busy;
            ZDOWN:    write_ok = reg_wdata[15:11] == 0 && !busy;
            DQSEL:    write_ok = reg_wdata < NDQ;
            TAP:      begin write_ok = reg_wdata[15:4] == 0 && !busy; code_which = 5'b00001; end
            VSEL:     begin write_ok = reg_wdata[15:5] == 0 && !busy; code_which = 5'b00010; end
            TRIM0:    begin write_ok = reg_wdata[15:5] == 0 && !busy; code_which = 5'b00100; end
            TRIM1:    begin write_ok = reg_wdata[15:5] == 0 && !busy; code_which = 5'b01000; end
            DLY:      begin write_ok = reg_wdata[15:6] == 0 && !busy; code_which = 5'b10000; end
            default:  write_ok = 1'b0;
        endcase
    end

    assign accept = reg_we && write_ok;

    always_ff @(posedge clk or negedge rst_n_core)
        if (!rst_n_core) begin
            order        <= '0;
            user_traffic <= 1'b0;
            oe_normal    <= 1'b0;
            odt_normal   <= 1'b0;
            refused      <= 1'b0;
            dq_select    <= '0;
            start_zcal   <= 1'b0;
            start_trim   <= 1'b0;
            start_train  <= 1'b0;
            start_align  <= 1'b0;
            relock       <= 1'b0;
            rrst_request <= 1'b0;
            reg_rdata    <= '0;
        end else begin
            {rrst_request, relock, start_align, start_train, start_trim, start_zcal} <= '0;
            if (reg_we && !write_ok) refused <= 1'b1;
            if (accept)
                case (reg_addr)
                    CONTROL: {rrst_request, relock, start_align, start_train, start_trim, start_zcal} <= reg_wdata[5:0];
                    MODE:    {odt_normal, oe_normal, user_traffic, order} <= {reg_wdata[5:3], reg_wdata[1:0]};
                    STATUS:  refused <= 1'b0;
                    DQSEL:   dq_select <= reg_wdata[3:0];
                    default: ;
                endcase
            if (reg_re) reg_rdata <= read_value;
        end

    // Read back
    always_comb begin
        read_value = '0;
        case (reg_addr)
            MODE:     read_value = {10'd0, odt_normal, oe_normal, user_traffic, 1'b0, order};
            STATUS:   read_value = {6'd0, refused, busy, align_status, train_status, trim_status, zcal_status};
            ZUP:      read_value = {6'd0, zcu, zpu};
            ZDOWN:    read_value = {5'd0, zcd, zpd};
            DQSEL:    read_value = {12'd0, dq_select};
            TAP:      read_value = {12'd0, tap[dq_select*4 +: 4]};
            VSEL:     read_value = {11'd0, vsel[dq_select*5 +: 5]};
            TRIM0:    read_value = {11'd0, trim0[dq_select*5 +: 5]};
            TRIM1:    read_value = {11'd0, trim1[dq_select*5 +: 5]};
            DLY:      read_value = {10'd0, dly[dq_select*6 +: 6]};
            ERRORS:   read_value = 16'(error_flags);
            ERRCOUNT: read_value = error_count;
            default:  read_value = '0;
        endcase
    end

    // Impedance calibration
    zcal #(.SETTLE(ZQ_SETTLE), .LIMIT(ZQ_LIMIT)) impedance (
        .clk(clk), .rst_n(rst_n_core), .start(start_zcal), .zcmp(zcmp),
        .zq_zcu(zq_zcu), .zq_zpu(zq_zpu), .zq_zcd(zq_zcd), .zq_zpd(zq_zpd),
        .zcu(zcu), .zpu(zpu), .zcd(zcd), .zpd(zpd), .zsel(zsel), .zck(zck),
        .busy(zcal_busy), .status(zcal_status),
        .write_up(accept && reg_addr == ZUP), .write_down(accept && reg_addr == ZDOWN),
        .write_code(reg_wdata[10:0])
    );

    // Trim, training and alignment
    lane_train #(
        .NDQ(NDQ), .SETTLE(SETTLE), .LOCK_WORDS(LOCK_WORDS), .CHECK_WORDS(CHECK_WORDS),
        .DLY_STEP(DLY_STEP), .TAP_FIRST(TAP_FIRST), .TAP_STEP(TAP_STEP), .TAP_COUNT(TAP_COUNT),
        .TRIM_SETTLE(TRIM_SETTLE), .ALIGN_WAIT(ALIGN_WAIT), .LIMIT(TRAIN_LIMIT), .ALIGN_WORD(ALIGN_WORD)
    ) train (
        .clk(clk), .rst_n(rst_n_core),
        .start_trim(start_trim), .start_train(start_train), .start_align(start_align),
        .slicer_r(slicer_r), .slicer_f(slicer_f), .rx_valid(rx_valid), .rx_error(rx_error),
        .rx_word(rx_word), .dly_settled(dly_settled),
        .busy(train_busy), .training(training), .cal(train_cal), .oe(train_oe), .odt(train_odt),
        .align_pattern(align_pattern), .lock(train_lock), .rrst(train_rrst), .rx_restart(rx_restart),
        .slip(slip), .trim_status(trim_status), .train_status(train_status), .align_status(align_status),
        .tap(tap), .vsel(vsel), .trim0(trim0), .trim1(trim1), .dly_target(dly_target),
        .write_dq(dq_select), .write_which(accept ? code_which : 5'd0), .write_code(reg_wdata[5:0])
    );

    // A relock holds the PRBS checkers in lock and their errors clear for RELOCK_WORDS core
    // cycles, longer than the path from the word mux through the lane back to a checker, so
    // that after a change of pattern they seed on the new one and not on words still on the way
    always_ff @(posedge clk or negedge rst_n_core)
        if (!rst_n_core)            relock_left <= '0;
        else if (relock)            relock_left <= ($bits(relock_left))'(RELOCK_WORDS);
        else if (relock_left != 0)  relock_left <= relock_left - 1'b1;

    assign relocking = relock || relock_left != 0;

    // Drive the pads from training while it runs
    always_ff @(posedge clk or negedge rst_n_core)
        if (!rst_n_core) begin
            cal  <= '0;
            oe   <= '0;
            odt  <= '0;
            rrst <= 1'b1;
        end else begin
            cal  <= {NDQ{training && train_cal}};
            oe   <= {NDQ{training ? train_oe : oe_normal}};
            odt  <= {NDQ{training ? train_odt : odt_normal}};
            rrst <= train_rrst || rrst_request;
        end

    // Transmit words
    prbs_gen generator (.clk(clk), .rst_n(rst_n_core), .order(training ? 2'd0 : order), .word(prbs_word));

    always_ff @(posedge clk or negedge rst_n_core)
        if (!rst_n_core) frame <= 1'b0;
        else             frame <= !frame;

    logic [NDQ*16-1:0] send;

    always_comb
        for (int i = 0; i < NDQ; i++)
            send[i*16 +: 16] = align_pattern ? ALIGN_WORD : user_traffic && !training ? tx_word[i*16 +: 16] : prbs_word;

    tx_ser #(.NDQ(NDQ)) serialiser (.ck250(ck250), .rst_n(rst_n_core), .word(send), .frame(frame), .d(d));

    // Space dly steps by DLY_GAP core cycles, two strobe cycles each
    logic [$clog2(DLY_GAP)-1:0] gap_count;
    logic step_tick;

    assign step_tick = gap_count == 0;

    always_ff @(posedge clk or negedge rst_n_core)
        if (!rst_n_core)    gap_count <= '0;
        else if (step_tick) gap_count <= ($clog2(DLY_GAP))'(DLY_GAP - 1);
        else                gap_count <= gap_count - 1'b1;

    // Receive path per DQ
    logic [NDQ-1:0] error_any;

    generate
        for (genvar i = 0; i < NDQ; i++) begin : lane
            rx_deser deserialiser (
                .clk(clk), .rst_n(rst_n_core), .rq(rq[i*4 +: 4]), .rck(rck[i]),
                .slip(slip[i]), .restart(rx_restart),
                .word(rx_word[i*16 +: 16]), .valid(rx_valid[i]),
                .slicer_r(slicer_r[i]), .slicer_f(slicer_f[i])
            );

            // Training runs on PRBS7, so each DQ gets a PRBS7 checker of its own
            prbs_check pattern_check (
                .clk(clk), .rst_n(rst_n_core), .order(2'd0), .lock(train_lock || relocking || !rx_valid[i]),
                .word(rx_word[i*16 +: 16]), .error(rx_error[i])
            );

            dly_step stepper (
                .clk(clk), .rst_n(rst_n_core), .tick(step_tick), .target(dly_target[i*6 +: 6]),
                .dly(dly[i*6 +: 6]), .settled(dly_settled[i])
            );
        end
    endgenerate

    // Check the selected DQ against the selected polynomial. Its word and lock pass a register
    // first, so that the 16:1 select and the checker's prediction are a core cycle apart; the
    // counter's clear is delayed with them.
    logic        selected_error, selected_lock, clear_late;
    logic [15:0] selected_word;

    always_ff @(posedge clk or negedge rst_n_core)
        if (!rst_n_core) begin
            selected_word <= '0;
            selected_lock <= 1'b1;
            clear_late    <= 1'b0;
        end else begin
            selected_word <= rx_word[dq_select*16 +: 16];
            selected_lock <= relocking || train_lock || !rx_valid[dq_select];
            clear_late    <= relocking || train_lock;
        end

    prbs_check selected_check (
        .clk(clk), .rst_n(rst_n_core), .order(order), .lock(selected_lock),
        .word(selected_word), .error(selected_error)
    );

    // Count error words over the lane
    always_ff @(posedge clk or negedge rst_n_core)
        if (!rst_n_core) begin
            error_flags <= '0;
            error_count <= '0;
        end else if (relocking || train_lock || clear_late) begin
            error_flags <= '0;
            error_count <= '0;
        end else begin
            error_flags <= error_flags | rx_error;
            if (selected_error && error_count != 16'hffff) error_count <= error_count + 16'd1;
        end
endmodule
