// Training top
`timescale 1ps/1ps

// Logic and model with the register bus
module lane_harness #(
    parameter int NDQ         = 16,
    parameter int CHECK_WORDS = 8,
    parameter int TAP_STEP    = 4,
    parameter int TAP_COUNT   = 3,
    parameter int DLY_STEP    = 2
);
    localparam bit [4:0] CONTROL = 5'h00, MODE = 5'h01, STATUS = 5'h02, ZUP = 5'h03, ZDOWN = 5'h04,
                         DQSEL = 5'h05, TAP = 5'h06, VSEL = 5'h07, TRIM0 = 5'h08, TRIM1 = 5'h09,
                         DLY = 5'h0a, ERRORS = 5'h0b, ERRCOUNT = 5'h0c;

    // Polls of 64 core cycles that outlast the calibration's own limit
    localparam int ZCAL_POLLS = 640;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic [4:0]  reg_addr = '0;
    logic [15:0] reg_wdata = '0;
    logic        reg_we = 1'b0, reg_re = 1'b0;
    logic [15:0] reg_rdata;
    logic [NDQ*16-1:0] tx_word = '0, rx_word;
    logic [NDQ-1:0]    rx_valid;

    logic [3:0] zcu, zq_zcu;
    logic [4:0] zcd, zq_zcd;
    logic [5:0] zpu, zpd, zq_zpu, zq_zpd;
    logic zsel, zck, zcmp, ck250, rrst;
    logic [NDQ*4-1:0] tap, rq;
    logic [NDQ*5-1:0] vsel, trim0, trim1;
    logic [NDQ*6-1:0] dly;
    logic [NDQ-1:0] cal, oe, odt, rck;
    logic [NDQ*8-1:0] d;

    // Divide ck250 for the core clock
    always @(posedge ck250) clk <= !clk;

    jdq_ctrl #(
        .NDQ(NDQ), .CHECK_WORDS(CHECK_WORDS), .TAP_STEP(TAP_STEP), .TAP_COUNT(TAP_COUNT), .DLY_STEP(DLY_STEP)
    ) logic_top (.*);

    jdq_byte_model #(.NDQ(NDQ)) model (.*);

    // Bus cycles, launched on the falling clk
    task automatic write(input logic [4:0] addr, input logic [15:0] data);
        @(negedge clk);
        reg_addr  = addr;
        reg_wdata = data;
        reg_we    = 1'b1;
        @(negedge clk);
        reg_we    = 1'b0;
    endtask

    task automatic read(input logic [4:0] addr, output logic [15:0] data);
        @(negedge clk);
        reg_addr = addr;
        reg_re   = 1'b1;
        @(negedge clk);
        reg_re   = 1'b0;
        data     = reg_rdata;
    endtask

    task automatic cycles(input int count);
        repeat (count) @(negedge clk);
    endtask

    // Reset with the demux held
    task automatic reset();
        rst_n = 1'b0;
        cycles(8);
        rst_n = 1'b1;
        cycles(8);
    endtask

    // Start a loop and wait for busy to fall, a bounded number of polls
    task automatic run(input logic [15:0] start, input int polls, output bit finished);
        logic [15:0] status;
        write(CONTROL, start);
        cycles(4);
        finished = 1'b0;
        for (int poll = 0; poll < polls && !finished; poll++) begin
            read(STATUS, status);
            if (!status[8]) finished = 1'b1;
            else cycles(62);
            if (poll % 20 == 19) begin
                $display("%m: %0.1f us, training state %0d, dly of DQ 0 %0d", $realtime / 1e6,
                         logic_top.train.state, dly[5:0]);
                $fflush;
            end
        end
    endtask

    task automatic code(input int dq, input logic [4:0] addr, output int value);
        logic [15:0] data;
        write(DQSEL, 16'(dq));
        read(addr, data);
        value = data;
    endtask

    // Codes and status of one DQ
    task automatic print_codes(input int dq);
        logic [15:0] data;
        int value;
        read(ZUP, data);
        $display("code.zcu = %0d", data[9:6]);
        $display("code.zpu = %0d", data[5:0]);
        read(ZDOWN, data);
        $display("code.zcd = %0d", data[10:6]);
        $display("code.zpd = %0d", data[5:0]);
        code(dq, TAP, value);   $display("code.tap = %0d", value);
        code(dq, VSEL, value);  $display("code.vsel = %0d", value);
        code(dq, TRIM0, value); $display("code.trim0 = %0d", value);
        code(dq, TRIM1, value); $display("code.trim1 = %0d", value);
        code(dq, DLY, value);   $display("code.dly = %0d", value);
    endtask

    task automatic print_status();
        logic [15:0] data;
        read(STATUS, data);
        $display("status.zcal = %0d", data[1:0]);
        $display("status.trim = %0d", data[3:2]);
        $display("status.train = %0d", data[5:4]);
        $display("status.align = %0d", data[7:6]);
        $display("status.refused = %0d", data[9]);
    endtask
endmodule

module train;
    lane_harness #(.NDQ(16)) lane ();

    string steps;
    bit finished;

    initial begin
        if (!$value$plusargs("steps=%s", steps)) steps = "all";
        if (steps != "all" && steps != "cal") $fatal(1, "train: +steps=%s is neither all nor cal", steps);

        lane.reset();
        $display("train: impedance calibration");
        lane.run(16'h0001, lane.ZCAL_POLLS, finished);
        if (!finished) $fatal(1, "train: impedance calibration did not finish");

        if (steps == "all") begin
            lane.write(lane.MODE, 16'h0030);
            $display("train: slicer offset trim");
            lane.run(16'h0002, 64, finished);
            if (!finished) $fatal(1, "train: offset trim did not finish");
            $display("train: vsel, dly and tap training");
            lane.run(16'h0004, 100000, finished);
            if (!finished) $fatal(1, "train: training did not finish");
        end

        lane.print_codes(0);
        lane.print_status();
        if (steps == "all") lane.model.report_eye(0);
        $finish;
    end
endmodule
