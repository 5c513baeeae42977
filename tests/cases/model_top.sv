// Model test top
`timescale 1ps/1fs

module model_top;
  localparam int NDQ = 16;

  logic [3:0] zcu = 6, zq_zcu = 6;
  logic [4:0] zcd = 5, zq_zcd = 5;
  logic [5:0] zpu = 30, zpd = 54, zq_zpu = 30, zq_zpd = 54;
  logic zsel = 0, zck = 0, rrst = 1;
  logic zcmp, ck250;
  logic [NDQ*4-1:0] tap, rq;
  logic [NDQ*5-1:0] vsel, trim0, trim1;
  logic [NDQ*6-1:0] dly;
  logic [NDQ-1:0] cal = '0, oe = '1, odt = '1, rck;
  logic [NDQ*8-1:0] d = '0;
  int code_tap = 0, code_vsel = 20, code_trim0 = 16, code_trim1 = 16, code_dly = 32, words = 0;
  int jump = -1, walk = -1, oe_gap = 0;
  realtime start;
  int fine;
  logic [6:0] lfsr = 7'h7F;
  string received = "";

  jdq_byte_model #(.NDQ(NDQ)) model (.*);

  // Take the codes from the command line, the same on every DQ
  initial begin
    void'($value$plusargs("tap=%d", code_tap));
    void'($value$plusargs("vsel=%d", code_vsel));
    void'($value$plusargs("trim0=%d", code_trim0));
    void'($value$plusargs("trim1=%d", code_trim1));
    void'($value$plusargs("dly=%d", code_dly));
    void'($value$plusargs("words=%d", words));
    void'($value$plusargs("jump=%d", jump));
    void'($value$plusargs("walk=%d", walk));
    if ($test$plusargs("cal")) cal = '1;
    tap = {NDQ{code_tap[3:0]}};
    vsel = {NDQ{code_vsel[4:0]}};
    trim0 = {NDQ{code_trim0[4:0]}};
    trim1 = {NDQ{code_trim1[4:0]}};
    dly = {NDQ{code_dly[5:0]}};
    if ($test$plusargs("unknown_tap")) tap[3:0] = 4'bx;

    // Hold dly unknown for a while, as a logic out of reset would
    if ($test$plusargs("late_dly")) begin
      dly = 'x;
      #25000 dly = {NDQ{code_dly[5:0]}};
    end
  end

  // Send PRBS7 words on every DQ, d[0] first, or ones with +ones
  always @(posedge ck250) begin
    logic [7:0] word;
    for (int j = 0; j < 8; j++) begin
      word[j] = lfsr[6] ^ lfsr[5];
      lfsr = {lfsr[5:0], word[j]};
    end
    d <= $test$plusargs("ones") ? '1 : {NDQ{word}};
  end

  // Take oe low for oe_gap words while the bits of DQ 0 are collected, changing it between the
  // model's captures on the rising ck250
  initial if ($value$plusargs("oe_gap=%d", oe_gap) && oe_gap > 0) begin
    #60000;
    @(negedge ck250) oe = '0;
    repeat (oe_gap) @(negedge ck250);
    oe = '1;
  end

  // Collect the bits of DQ 0 on the falling rck, rq[0] first
  always @(negedge rck[0])
    for (int j = 0; j < 4; j++) received = {received, rq[j] === 1'b1 ? "1" : rq[j] === 1'b0 ? "0" : "x"};

  // Clock the comparator once and print its decision at the present replica codes
  int pd_steps[3] = '{42, 47, 63};

  task automatic compare();
    #1000 zck = 1;
    #1000 zck = 0;
    $display("zq: zsel %0d zpu %0d zpd %0d zcmp %b", zsel, zq_zpu, zq_zpd, zcmp);
  endtask

  // Print the replica's pull-up leg as the comparator would take it now
  task automatic print_leg(input string moment);
    $display("leg: %s %.6f", moment, model.effective(model.up_old, model.up_new, model.up_change));
  endtask

  initial begin
    #20000 rrst = 0;

    // Step the comparator against rzq over the fine pull-up code, then pull-down against pull-up
    for (fine = 0; fine < 64; fine += 21) begin
      zq_zpu = fine;
      compare();
    end
    zq_zpu = 30;
    zsel = 1;
    foreach (pd_steps[k]) begin
      zq_zpd = pd_steps[k];
      compare();
    end
    zq_zpd = 54;
    zsel = 0;

    // Step the replica's pull-up from fine code 0 to 63 and back to 21 before it settles
    if ($test$plusargs("settle_probe")) begin
      zq_zpu = 0;
      #4000000 print_leg("settled");
      zq_zpu = 63;
      print_leg("at the step");
      #200000 print_leg("200 ns after the step");
      zq_zpu = 21;
      #100000 print_leg("100 ns after the second step");
    end

    if (words > 0) begin
      received = "";
      #(words * 4000);
      $display("received: %s", received);
    end

    // Move dly in one jump, or one code every four strobe cycles, and listen again from the
    // same moment in both cases
    if (jump >= 0 || walk >= 0) begin
      start = $realtime;
      if (jump >= 0) dly = {NDQ{jump[5:0]}};
      while (walk >= 0 && dly[5:0] != walk[5:0]) begin
        dly = {NDQ{dly[5:0] + (walk > dly[5:0] ? 6'd1 : -6'd1)}};
        #4000;
      end
      #(start + 80 * 4000 - $realtime);
      received = "";
      #(words * 4000);
      $display("after: %s", received);
      $display("swallowed: %0d", model.lane[0].swallowed);
    end
    model.report_eye(0);
    $finish;
  end
endmodule
