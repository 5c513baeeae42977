// Receive deserialiser 4:16
`timescale 1ps/1ps

module rx_deser (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [3:0]  rq,
    input  logic        rck,
    input  logic        slip,    // core clock, toggle to move the word boundary one bit later
    input  logic        restart, // core clock, wait for the FIFO to fill again
    output logic [15:0] word,
    output logic        valid,
    output logic        slicer_r,
    output logic        slicer_f
);
    logic        rst_n_rck;
    logic [3:0]  current, previous;
    logic [1:0]  offset, count;
    logic [15:0] fifo [4];
    logic [1:0]  write_gray, write_bin;
    logic [2:0]  slip_sync;
    logic        slip_event;
    logic [7:0]  window;
    logic [3:0]  nibble;
    logic        raw_r, raw_f;

    reset_sync #(.NEGEDGE(1'b1)) release_sync (.clk(rck), .rst_n(rst_n), .rst_n_out(rst_n_rck));

    // Capture rq on the falling edge of rck
    assign window     = {current, previous};
    assign nibble     = window[offset +: 4];
    assign slip_event = slip_sync[2] != slip_sync[1];

    always_ff @(negedge rck or negedge rst_n_rck)
        if (!rst_n_rck) begin
            current    <= '0;
            previous   <= '0;
            offset     <= '0;
            count      <= '0;
            slip_sync  <= '0;
            write_bin  <= '0;
            write_gray <= '0;
            raw_r      <= 1'b0;
            raw_f      <= 1'b0;
            for (int k = 0; k < 4; k++) fifo[k] <= '0;
        end else begin
            current   <= rq;
            previous  <= current;
            raw_r     <= rq[0];
            raw_f     <= rq[1];
            slip_sync <= {slip_sync[1:0], slip};

            // Slip one bit, and one nibble when the offset wraps
            if (slip_event) offset <= offset + 2'd1;
            if (!(slip_event && offset == 2'd3)) begin
                count <= count + 2'd1;
                fifo[write_bin][count*4 +: 4] <= nibble;
                if (count == 2'd3) begin
                    write_bin  <= write_bin + 2'd1;
                    write_gray <= (write_bin + 2'd1) ^ ((write_bin + 2'd1) >> 1);
                end
            end
        end

    // Cross into the core clock through a four-word FIFO with a Gray write pointer
    logic [1:0] write_sync, read_bin, fill;
    logic       started;

    sync2 #(.WIDTH(2)) pointer_sync (.clk(clk), .rst_n(rst_n), .in(write_gray), .out(write_sync));
    sync2 #(.WIDTH(2)) slicer_sync (.clk(clk), .rst_n(rst_n), .in({raw_f, raw_r}), .out({slicer_f, slicer_r}));

    assign fill = {write_sync[1], write_sync[1] ^ write_sync[0]} - read_bin;

    // Start reading two words behind the writer, then read one word every cycle.
    // The rates are equal, so the reader stays about two words behind and reads
    // an entry that the writer finished more than a cycle ago. A restart waits for
    // a fill of exactly two, because a writer that lost strobe pulses can leave
    // three, and reading from there meets the entry being written.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            read_bin <= '0;
            started  <= 1'b0;
            valid    <= 1'b0;
        end else if (restart) begin
            started <= 1'b0;
            valid   <= 1'b0;
        end else if (!started) begin
            started <= fill == 2'd2;
        end else begin
            valid    <= 1'b1;
            read_bin <= read_bin + 2'd1;
        end

    assign word = fifo[read_bin - 2'd1];
endmodule
