// Receive release test
`timescale 1ps/1ps

module rx_release_test;
    logic clk = 1'b0, rck = 1'b1, rst_n = 1'b0;
    logic [3:0]  rq = 4'd0;
    logic [15:0] word;
    logic        valid, slicer_r, slicer_f;

    rx_deser dut (.clk(clk), .rst_n(rst_n), .rq(rq), .rck(rck), .slip(1'b0), .restart(1'b0),
                  .word(word), .valid(valid), .slicer_r(slicer_r), .slicer_f(slicer_f));

    // Core clock at 8 ns, rck at 2 ns
    always #4000 clk = !clk;
    always #1000 rck = !rck;

    int failures = 0;

    // Index of the ring's one hot slot, or -1
    function automatic int hot_slot(input logic [15:0] slot);
        int index = -1;
        for (int k = 0; k < 16; k++)
            if (slot[k] === 1'b1) index = (index == -1) ? k : -2;
            else if (slot[k] !== 1'b0) return -1;
        return index < 0 ? -1 : index;
    endfunction

    // Release at one phase of rck and follow the ring for 40 falling edges
    task automatic release_at(input int phase_ps);
        int index, started, edge_count, expected;
        rst_n = 1'b0;
        repeat (4) @(negedge rck);
        #(phase_ps) rst_n = 1'b1;
        started = 0;
        for (edge_count = 1; edge_count <= 40; edge_count++) begin
            @(negedge rck) #10;
            index = hot_slot(dut.slot);
            expected = edge_count < 3 ? 0 : (edge_count - 2) % 16;
            if (index != expected) begin
                failures++;
                $display("rx_release: phase %0d ps, falling edge %0d: slot %b, expected slot %0d",
                         phase_ps, edge_count, dut.slot, expected);
            end
            if (dut.write_gray !== {expected >= 8, expected >= 4 && expected < 12}) begin
                failures++;
                $display("rx_release: phase %0d ps, falling edge %0d: write pointer %b with slot %0d",
                         phase_ps, edge_count, dut.write_gray, expected);
            end
            if (started == 0 && index > 0) started = edge_count;
        end
        $display("rx_release: phase %0d ps, ring starts on falling edge %0d", phase_ps, started);
        if (started != 3) failures++;
    endtask

    // Sweep the release over one rck period, clear of the edges themselves
    initial begin
        for (int phase = 50; phase < 2000; phase += 100)
            release_at(phase);
        $display("failures = %0d", failures);
        $finish;
    end
endmodule
