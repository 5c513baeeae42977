// Reset test
`timescale 1ps/1ps

module reset_test;
    localparam int NDQ = 16;

    // Only the clocks and the reset are driven, every other input floats
    logic clk = 1'b0, ck250 = 1'b0, rst_n = 1'b0;
    wire [4:0]  reg_addr;
    wire [15:0] reg_wdata;
    wire        reg_we, reg_re, zcmp;
    wire [NDQ*16-1:0] tx_word;
    wire [NDQ*4-1:0]  rq;
    wire [NDQ-1:0]    rck;

    logic [15:0]       reg_rdata;
    logic [NDQ*16-1:0] rx_word;
    logic [NDQ-1:0]    rx_valid, cal, oe, odt;
    logic [3:0] zcu, zq_zcu;
    logic [4:0] zcd, zq_zcd;
    logic [5:0] zpu, zpd, zq_zpu, zq_zpd;
    logic zsel, zck, rrst;
    logic [NDQ*4-1:0] tap;
    logic [NDQ*5-1:0] vsel, trim0, trim1;
    logic [NDQ*6-1:0] dly;
    logic [NDQ*8-1:0] d;

    jdq_ctrl #(.NDQ(NDQ)) dut (.*);

    // Run ck250 at 4 ns and the core clock at half its rate
    always #2000 ck250 = !ck250;
    always @(posedge ck250) clk <= !clk;

    // Count output bits that are X or Z
    function automatic int unknown_bits(input logic [NDQ*16-1:0] value, input int width);
        int total = 0;
        for (int k = 0; k < width; k++)
            if (value[k] === 1'bx || value[k] === 1'bz) total++;
        return total;
    endfunction

    int unknown, checks;

    task automatic count_outputs(input string moment);
        int earlier = unknown;
        unknown += unknown_bits(reg_rdata, 16);
        unknown += unknown_bits(rx_word, NDQ*16);
        unknown += unknown_bits(rx_valid, NDQ) + unknown_bits(cal, NDQ) + unknown_bits(oe, NDQ)
                 + unknown_bits(odt, NDQ);
        unknown += unknown_bits(zcu, 4) + unknown_bits(zcd, 5) + unknown_bits(zpu, 6) + unknown_bits(zpd, 6);
        unknown += unknown_bits(zq_zcu, 4) + unknown_bits(zq_zcd, 5) + unknown_bits(zq_zpu, 6)
                 + unknown_bits(zq_zpd, 6);
        unknown += unknown_bits(zsel, 1) + unknown_bits(zck, 1) + unknown_bits(rrst, 1);
        unknown += unknown_bits(tap, NDQ*4) + unknown_bits(vsel, NDQ*5) + unknown_bits(trim0, NDQ*5)
                 + unknown_bits(trim1, NDQ*5) + unknown_bits(dly, NDQ*6) + unknown_bits(d, NDQ*8);
        checks++;
        $display("reset_test: %s, %0d unknown output bits", moment, unknown - earlier);
    endtask

    initial begin
        unknown = 0;
        checks = 0;

        // Hold reset for eight core cycles, then run
        repeat (8) @(posedge clk);
        #1000 count_outputs("in reset");
        rst_n = 1'b1;
        repeat (4) @(posedge clk);
        #1000 count_outputs("four cycles after release");
        repeat (64) @(posedge clk);
        #1000 count_outputs("64 cycles after release");

        // Sample on both edges of ck250 too, where d changes
        @(negedge ck250) #1000 count_outputs("after a falling ck250");
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end
endmodule
