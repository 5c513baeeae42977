// PRBS generator and checker test
`timescale 1ps/1ps

module prbs_test;
    logic clk = 1'b0, rst_n = 1'b0, lock = 1'b1;
    logic [1:0] order;
    logic [15:0] word, received;
    logic error;
    int order_code, words, flip_word, errors;

    prbs_gen generator (.clk(clk), .rst_n(rst_n), .order(order), .word(word));
    prbs_check checker_under_test (.clk(clk), .rst_n(rst_n), .order(order), .lock(lock), .word(received), .error(error));

    always #4000 clk = !clk;

    // Flip bit 5 of one word when asked
    assign received = word ^ ((words == flip_word) ? 16'h0020 : 16'h0000);

    initial begin
        if (!$value$plusargs("order=%d", order_code)) $fatal(1, "prbs_test: +order=0|1|2 is required");
        if (!$value$plusargs("flip=%d", flip_word)) flip_word = -1;
        order = order_code[1:0];
        words = -1;
        errors = 0;
        repeat (2) @(negedge clk);
        rst_n = 1'b1;

        // Let the generator take the polynomial, which seeds it again
        while (generator.order_seen !== order) begin
            @(posedge clk);
            #1;
        end

        // Print words from the first, then lock the checker on three and count
        for (int k = 0; k < 40; k++) begin
            @(posedge clk);
            #1;
            words = k;
            $display("word %0d = %0d", k, word);
            if (k == 3) lock = 1'b0;
            @(negedge clk);
            if (error) errors++;
        end
        $display("errors = %0d", errors);
        $finish;
    end
endmodule
