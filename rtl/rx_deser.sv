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
    // rck runs at 500 MHz, and at ss 1.60 V 100 C a register of the kit takes about 0.8 ns
    // from its clock to its output and 0.4 ns of setup, so the rck side holds no logic but one
    // 2:1 select in front of a register: rq is taken on the falling edge of rck, and each
    // nibble goes to the next of sixteen FIFO slots in turn, four slots to a word. A one-hot
    // ring of sixteen registers names the slot, and rq's register has four copies, so that
    // no register drives more than five inputs. The slip offset and the alignment of the
    // word are done on the core clock.
    //
    // Synthesis merges registers with the same input, so the four copies differ: two take
    // rq inverted, and two have no reset. The entries that the inverted copies fill are
    // inverted back when the core clock reads them.
    //
    // The core reset clears the rck registers directly. The synchronised release holds the
    // ring's first two slots through their inputs, so while it is low the ring and the write
    // pointer see their reset values at their inputs, the asynchronous release cannot upset
    // them, and the ring starts on an ordinary register path. Released by the synchroniser
    // itself, they met it on the same falling edge, where its clock-to-output equalled their
    // removal time at the slow corner.
    logic        rst_n_rck;
    logic [3:0]  nibble0, nibble1, nibble2, nibble3;
    logic [15:0] slot;
    logic [15:0] fifo [4];
    logic [1:0]  write_gray;
    logic        raw_r, raw_f;

    reset_sync #(.NEGEDGE(1'b1)) release_sync (.clk(rck), .rst_n(rst_n), .rst_n_out(rst_n_rck));

    // Four copies of the captured nibble, each feeding one word's four slots
    always_ff @(negedge rck or negedge rst_n)
        if (!rst_n) begin
            nibble0 <= '0;
            nibble1 <= '1;
        end else begin
            nibble0 <= rq;
            nibble1 <= ~rq;
        end

    always_ff @(negedge rck) begin
        nibble2 <= rq;
        nibble3 <= ~rq;
    end

    // Slot ring and Gray write pointer. A word is complete once its fourth slot is written,
    // and the pointer moves on at that same edge: set and cleared by the ring, one gate each.
    // Holding slots 0 and 1 holds the whole ring at one, and with it the pointer at zero.
    always_ff @(negedge rck or negedge rst_n)
        if (!rst_n) begin
            slot       <= 16'd1;
            write_gray <= '0;
            raw_r      <= 1'b0;
            raw_f      <= 1'b0;
        end else begin
            slot          <= {slot[14:1], slot[0] && rst_n_rck, slot[15] || !rst_n_rck};
            write_gray[0] <= slot[3] || (write_gray[0] && !slot[11]);
            write_gray[1] <= slot[7] || (write_gray[1] && !slot[15]);
            raw_r         <= rq[0];
            raw_f         <= rq[1];
        end

    // FIFO slots, bit 0 of a nibble first on the wire and the first nibble in bits 3:0;
    // entries 1 and 3 hold the nibbles inverted. They need no reset: the core clock reads
    // an entry only after the writer has filled it.
    always_ff @(negedge rck) begin
        for (int k = 0; k < 4; k++) if (slot[k])      fifo[0][k*4 +: 4] <= nibble0;
        for (int k = 0; k < 4; k++) if (slot[4 + k])  fifo[1][k*4 +: 4] <= nibble1;
        for (int k = 0; k < 4; k++) if (slot[8 + k])  fifo[2][k*4 +: 4] <= nibble2;
        for (int k = 0; k < 4; k++) if (slot[12 + k]) fifo[3][k*4 +: 4] <= nibble3;
    end

    // Cross into the core clock through the four-word FIFO with its Gray write pointer
    logic [1:0]  write_sync, read_bin, fill;
    logic        started, reading, raw_valid, raw_valid_prev, slip_seen;
    logic [15:0] raw, raw_prev;
    logic [3:0]  offset;
    logic [31:0] window;

    sync2 #(.WIDTH(2)) pointer_sync (.clk(clk), .rst_n(rst_n), .in(write_gray), .out(write_sync));
    sync2 #(.WIDTH(2)) slicer_sync (.clk(clk), .rst_n(rst_n), .in({raw_f, raw_r}), .out({slicer_f, slicer_r}));

    assign fill   = {write_sync[1], write_sync[1] ^ write_sync[0]} - read_bin;
    assign window = {raw, raw_prev};

    // Start reading two words behind the writer, then read one word every cycle.
    // The rates are equal, so the reader stays about two words behind and takes an
    // entry that the writer finished more than a cycle ago into a register. A restart
    // waits for a fill of exactly two, because a writer that lost strobe pulses can
    // leave three, and reading from there meets the entry being written.
    // The word is then taken offset bits into the last two entries read; a slip moves
    // the boundary one bit later, and from offset 15 to 0 a whole word, which the word
    // alignment cannot tell from no move.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            read_bin       <= '0;
            started        <= 1'b0;
            reading        <= 1'b0;
            raw_valid      <= 1'b0;
            raw_valid_prev <= 1'b0;
            raw            <= '0;
            raw_prev       <= '0;
            offset         <= '0;
            slip_seen      <= 1'b0;
            valid          <= 1'b0;
            word           <= '0;
        end else begin
            if (restart) begin
                started <= 1'b0;
                reading <= 1'b0;
            end else if (!started) begin
                started <= fill == 2'd2;
            end else begin
                reading  <= 1'b1;
                read_bin <= read_bin + 2'd1;
            end
            raw_valid      <= reading && !restart;
            raw_valid_prev <= raw_valid && !restart;
            if (reading) begin
                raw      <= fifo[read_bin - 2'd1] ^ {16{read_bin[0] == 1'b0}};
                raw_prev <= raw;
            end
            slip_seen <= slip;
            if (slip != slip_seen) offset <= offset + 4'd1;
            valid <= raw_valid && raw_valid_prev && !restart;
            word  <= window[offset +: 16];
        end
endmodule
