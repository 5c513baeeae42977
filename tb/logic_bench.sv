// Logic bench on the model
`timescale 1ps/1ps

module logic_bench;
    localparam int NDQ = 16;

    lane_harness #(.NDQ(NDQ)) lane ();

    localparam bit [9:0]  SAFE_UP   = {4'd5, 6'd32};
    localparam bit [10:0] SAFE_DOWN = {5'd8, 6'd32};
    localparam int FINE_LOW = 8, FINE_HIGH = 55;

    string scenario;
    int failures = 0, checks = 0;

    task automatic check(input string name, input bit pass, input string detail);
        checks++;
        if (!pass) failures++;
        $display("check %s: %s (%s)", name, pass ? "pass" : "FAIL", detail);
    endtask

    // Start a loop and check how it ends, where an expected status of -1 takes any end
    task automatic run_loop(input string name, input logic [15:0] start, input int polls, input int field,
                            input int expected);
        bit finished;
        logic [15:0] status;
        $display("logic_bench: %s", name);
        lane.run(start, polls, finished);
        lane.read(lane.STATUS, status);
        check({name, "_finished"}, finished, $sformatf("within %0d polls", polls));
        if (expected < 0)
            check({name, "_status"}, status[field*2 +: 2] != 0, $sformatf("status %0d", status[field*2 +: 2]));
        else
            check({name, "_status"}, status[field*2 +: 2] == expected,
                  $sformatf("status %0d, %0d expected", status[field*2 +: 2], expected));
    endtask

    // The lane's codes must hold while a calibration runs, and the replica's follow them after it
    logic [20:0] lane_codes;
    int          lane_moves = 0;

    always @(negedge lane.clk)
        if (!lane.logic_top.zcal_busy) lane_codes = {lane.zcu, lane.zpu, lane.zcd, lane.zpd};
        else if ({lane.zcu, lane.zpu, lane.zcd, lane.zpd} !== lane_codes) lane_moves++;

    task automatic run_zcal(input string name, input int expected, output logic [9:0] up, output logic [10:0] down);
        logic [15:0] data;
        lane_moves = 0;
        run_loop(name, 16'h0001, lane.ZCAL_POLLS, 0, expected);
        lane.read(lane.ZUP, data);
        up = data[9:0];
        lane.read(lane.ZDOWN, data);
        down = data[10:0];
        $display("logic_bench: %s codes zcu %0d zpu %0d zcd %0d zpd %0d", name, up[9:6], up[5:0], down[10:6], down[5:0]);
        check({name, "_lane_held"}, lane_moves == 0, $sformatf("%0d core cycles with the lane's codes moved", lane_moves));
        check({name, "_replica_follows"}, {lane.zq_zcu, lane.zq_zpu, lane.zq_zcd, lane.zq_zpd} === {up, down},
              $sformatf("replica zcu %0d zpu %0d zcd %0d zpd %0d", lane.zq_zcu, lane.zq_zpu, lane.zq_zcd, lane.zq_zpd));
    endtask

    // Both fine codes inside the window that leaves room for drift
    task automatic check_fine_window(input string name, input logic [9:0] up, input logic [10:0] down);
        check({name, "_zpu_window"}, up[5:0] >= FINE_LOW && up[5:0] <= FINE_HIGH,
              $sformatf("zcu %0d zpu %0d", up[9:6], up[5:0]));
        check({name, "_zpd_window"}, down[5:0] >= FINE_LOW && down[5:0] <= FINE_HIGH,
              $sformatf("zcd %0d zpd %0d", down[10:6], down[5:0]));
    endtask

    task automatic calibrate(input logic [15:0] mode);
        logic [9:0]  up;
        logic [10:0] down;
        run_zcal("zcal", 1, up, down);
        check_fine_window("zcal", up, down);
        lane.write(lane.MODE, mode);
        run_loop("trim", 16'h0002, 64, 1, 1);
    endtask

    task automatic train_all(input logic [15:0] mode);
        calibrate(mode);
        check("oe_before_train", lane.oe == {NDQ{mode[4]}}, $sformatf("oe %h", lane.oe));
        run_loop("train", 16'h0004, 100000, 2, 1);
        check_align_status();
    endtask

    task automatic check_align_status();
        logic [15:0] status;
        lane.read(lane.STATUS, status);
        check("align_status", status[7:6] == 2'd1, $sformatf("status %0d", status[7:6]));
    endtask

    // Every code of every DQ off the ends of its range
    task automatic check_codes();
        int value;
        bit clear;
        clear = 1'b1;
        for (int dq = 0; dq < NDQ; dq++) begin
            lane.code(dq, lane.TRIM0, value); if (value == 0 || value == 31) clear = 1'b0;
            lane.code(dq, lane.TRIM1, value); if (value == 0 || value == 31) clear = 1'b0;
            lane.code(dq, lane.VSEL, value);  if (value == 0 || value == 31) clear = 1'b0;
            lane.code(dq, lane.DLY, value);   if (value == 0 || value == 63) clear = 1'b0;
        end
        check("codes_inside", clear, "trim0, trim1, vsel and dly of every DQ off their end codes");
    endtask

    // PRBS7 on every DQ, counted by the per-DQ checkers and the full checker on DQ 0
    task automatic check_traffic(input string name, input int words);
        logic [15:0] flags, count;
        lane.write(lane.MODE, 16'h0030);
        lane.write(lane.DQSEL, 16'd0);
        lane.write(lane.CONTROL, 16'h0010);
        lane.cycles(words);
        lane.read(lane.ERRORS, flags);
        lane.read(lane.ERRCOUNT, count);
        check({name, "_error_free"}, flags == 0 && count == 0 && &lane.rx_valid,
              $sformatf("%0d words a DQ, error flags %h, error words on DQ 0 %0d", words, flags, count));
    endtask

    // A dead line must show up as errors, so the checkers are not blind
    task automatic check_detection();
        logic [15:0] flags;
        lane.tx_word = '0;
        lane.write(lane.MODE, 16'h0038);
        lane.cycles(8);
        lane.write(lane.CONTROL, 16'h0010);
        lane.cycles(32);
        lane.read(lane.ERRORS, flags);
        check("errors_seen", &flags, $sformatf("error flags %h with zeros sent", flags));
        lane.write(lane.MODE, 16'h0030);
    endtask

    // Watch the rck of DQ 0 for a swallowed strobe edge
    bit  watching = 1'b0;
    real last_rise = 0.0, worst_period = 0.0, shortest_period = 1e9;

    always @(posedge lane.rck[0]) begin
        if (watching && last_rise > 0) begin
            if ($realtime - last_rise > worst_period) worst_period = $realtime - last_rise;
            if ($realtime - last_rise < shortest_period) shortest_period = $realtime - last_rise;
        end
        last_rise = $realtime;
    end

    task automatic wait_dly(input int dq, input int target);
        int value = -1;
        for (int poll = 0; poll < 200 && value != target; poll++) lane.code(dq, lane.DLY, value);
    endtask

    // Move dly of DQ 0 while traffic runs, 30 codes down one way, so that a jump would swallow a strobe pulse
    task automatic check_dly_move();
        int centre, away, value;
        logic [15:0] flags;

        // Small moves inside the window under PRBS
        $display("logic_bench: dly moves under PRBS traffic");
        lane.code(0, lane.DLY, centre);
        lane.write(lane.MODE, 16'h0030);
        lane.write(lane.CONTROL, 16'h0010);
        lane.cycles(8);
        lane.write(lane.DLY, 16'(centre + 2));
        wait_dly(0, centre + 2);
        lane.write(lane.DLY, 16'(centre - 2));
        wait_dly(0, centre - 2);
        lane.write(lane.DLY, 16'(centre));
        wait_dly(0, centre);
        lane.cycles(32);
        lane.read(lane.ERRORS, flags);
        check("dly_move_error_free", flags[0] == 1'b0, $sformatf("dly %0d to %0d and %0d and back", centre, centre + 2, centre - 2));

        // A long move out and back under the alignment word
        $display("logic_bench: long dly move under the alignment word");
        lane.tx_word = {NDQ{16'h00ff}};
        lane.write(lane.MODE, 16'h0038);
        lane.cycles(32);
        check("aligned_before_move", lane.rx_word[15:0] == 16'h00ff, $sformatf("DQ 0 word %h", lane.rx_word[15:0]));
        away = centre >= 32 ? centre - 30 : centre + 30;
        watching = 1'b1;
        lane.write(lane.DLY, 16'(away));
        wait_dly(0, away);
        lane.cycles(16);
        lane.write(lane.DLY, 16'(centre));
        wait_dly(0, centre);
        lane.cycles(32);
        watching = 1'b0;
        lane.code(0, lane.DLY, value);
        check("dly_back", value == centre, $sformatf("dly %0d, %0d expected", value, centre));
        check("no_swallowed_edge", worst_period < 2200.0 && shortest_period > 1800.0,
              $sformatf("rck periods %.0f to %.0f ps while dly went from %0d to %0d and back", shortest_period,
                        worst_period, centre, away));
        check("no_slipped_word", lane.rx_word[15:0] == 16'h00ff, $sformatf("DQ 0 word %h after the move", lane.rx_word[15:0]));
        lane.write(lane.MODE, 16'h0030);
    endtask

    // A value wider than its field, a DQ beyond the lane or a reserved mode is refused and flagged
    task automatic check_refusals();
        logic [15:0] status, data;
        int value;
        logic [4:0]  addresses [7] = '{lane.TAP, lane.VSEL, lane.DLY, lane.ZUP, lane.ZDOWN, lane.MODE, lane.DQSEL};
        logic [15:0] values [7] = '{16'd16, 16'd32, 16'd64, 16'h0400, 16'h0800, 16'h0003, 16'(NDQ)};
        string       names [7] = '{"tap 16", "vsel 32", "dly 64", "zup 0x400", "zdown 0x800", "polynomial 3",
                                   "DQ beyond the lane"};
        lane.write(lane.DQSEL, 16'd1);
        lane.write(lane.TAP, 16'd5);
        lane.read(lane.STATUS, status);
        check("write_taken", !status[9], "tap 5 on DQ 1");
        lane.read(lane.ZUP, data);
        check("zup_reset", data == 16'(SAFE_UP), $sformatf("zup %h", data));
        lane.read(lane.ZDOWN, data);
        check("zdown_reset", data == 16'(SAFE_DOWN), $sformatf("zdown %h", data));
        for (int k = 0; k < 7; k++) begin
            lane.write(addresses[k], values[k]);
            lane.read(lane.STATUS, status);
            lane.write(lane.STATUS, 16'h0200);
            check("refused", status[9], names[k]);
        end
        lane.code(1, lane.TAP, value);
        lane.read(lane.ZUP, data);
        check("refused_unwritten", value == 5 && data == 16'(SAFE_UP), $sformatf("tap %0d, zup %h", value, data));
        lane.read(lane.MODE, data);
        check("mode_unwritten", data == 16'd0, $sformatf("mode %h", data));

        // Full-width codes written by register reach the lane and the replica
        lane.write(lane.ZUP, {6'd0, 4'd15, 6'd41});
        lane.write(lane.ZDOWN, {5'd0, 5'd29, 6'd43});
        lane.read(lane.STATUS, status);
        lane.read(lane.ZDOWN, data);
        check("zdown_written", !status[9] && data == {5'd0, 5'd29, 6'd43} && lane.zcd == 5'd29 && lane.zpd == 6'd43,
              $sformatf("zdown %h, zcd %0d zpd %0d", data, lane.zcd, lane.zpd));
        check("replica_written", {lane.zq_zcu, lane.zq_zpu, lane.zq_zcd, lane.zq_zpd} === {4'd15, 6'd41, 5'd29, 6'd43},
              $sformatf("replica zcu %0d zpu %0d zcd %0d zpd %0d", lane.zq_zcu, lane.zq_zpu, lane.zq_zcd, lane.zq_zpd));
    endtask

    // Eye of DQ 0 at the model's tallest phase
    real eye_low, eye_high;

    task automatic measure_eye();
        int best;
        lane.model.report_eye(0);
        best = 0;
        for (int s = 1; s < 2 * 128; s++)
            if (lane.model.eye_high[s] - lane.model.eye_low[s] > lane.model.eye_high[best] - lane.model.eye_low[best])
                best = s;
        eye_low  = lane.model.eye_low[best];
        eye_high = lane.model.eye_high[best];
    endtask

    // Decision level of one slicer, vref moved by its trim and its own offset
    function automatic real level(input int dq, input bit slicer);
        return slicer ? lane.model.threshold_f[dq] + lane.model.offset_f[dq]
                      : lane.model.threshold_r[dq] + lane.model.offset_r[dq];
    endfunction

    // Scale the data pulse until the eye of DQ 0 is 80 mV
    task automatic set_eye(input real target);
        real scale, height, slope;
        scale = 1.0;
        for (int step = 0; step < 4; step++) begin
            lane.model.eye_scale = scale;
            for (int dq = 0; dq < NDQ; dq++) lane.model.update_codes(dq);
            measure_eye();
            height = eye_high - eye_low;
            $display("logic_bench: eye_scale %.4f gives %.1f mV", scale, height * 1e3);
            // The crosstalk does not scale, so correct the slope from the height each time
            slope = (height + 0.02) / scale;
            scale = scale + (target - height) / slope;
        end
    endtask

    initial begin
        int vsel_code, dly_code;
        if (!$value$plusargs("case=%s", scenario)) $fatal(1, "logic_bench: +case=NAME is required");
        $display("logic_bench: case %s", scenario);
        lane.reset();

        // Training in loopback, traffic and a dly move during traffic. MODE leaves oe low until
        // the traffic, so that training and word alignment run on the oe that they raise
        // themselves, and the model drops the first word after each rise.
        if (scenario == "loopback") begin
            train_all(16'h0020);
            check_codes();
            check_traffic("loopback", 256);
            check_detection();
            check_dly_move();
            check_traffic("after_move", 64);
            lane.write(lane.MODE, 16'h0020);
            run_loop("align", 16'h0008, 64, 3, 1);
            check_traffic("after_align", 64);
        end

        // Calibration against an open or a shorted rzq must time out to the safe codes
        else if (scenario == "registers") check_refusals();

        else if (scenario == "rzq_open" || scenario == "rzq_short") begin
            logic [9:0]  up;
            logic [10:0] down;
            run_zcal("zcal", 2, up, down);
            check("safe_codes", up == SAFE_UP && down == SAFE_DOWN,
                  $sformatf("zcu %0d zpu %0d zcd %0d zpd %0d", up[9:6], up[5:0], down[10:6], down[5:0]));
        end

        // Calibration alone, which on a fine DAC of about 1.2 coarse steps would end below the
        // window if it searched the coarse code at mid fine code
        else if (scenario == "zcal") begin
            logic [9:0]  up;
            logic [10:0] down;
            run_zcal("zcal", 1, up, down);
            check_fine_window("zcal", up, down);
        end

        // A replica line far slower than the settling wait must still let calibration end. The
        // slow run starts from reset, and a second run at the file's time constant gives the
        // codes that it is compared with.
        else if (scenario == "slow_replica") begin
            logic [9:0]  up, slow_up;
            logic [10:0] down, slow_down;
            real slow;
            slow = lane.model.zq_settle;
            $display("logic_bench: replica line settling at %.3g s", slow);
            run_zcal("slow_zcal", -1, slow_up, slow_down);
            lane.model.zq_settle = lane.model.p(lane.model.K_ZQSETTLE, 0);
            $display("logic_bench: replica line settling at %.3g s", lane.model.zq_settle);
            run_zcal("zcal", 1, up, down);
            check_fine_window("zcal", up, down);
            $display("logic_bench: slow_replica pull-up %+.2f%%, pull-down %+.2f%% from the settled codes",
                     100 * (lane.model.r_unit_pu(slow_up[9:6], slow_up[5:0]) / lane.model.r_unit_pu(up[9:6], up[5:0]) - 1),
                     100 * (lane.model.r_unit_pd(slow_down[10:6], slow_down[5:0])
                            / lane.model.r_unit_pd(down[10:6], down[5:0]) - 1));
        end

        // Vref against the DRAM far end
        else if (scenario == "dram") begin
            train_all(16'h0030);
            check_traffic("dram", 256);
            measure_eye();
            check("vref_in_dram_eye", level(0, 0) > eye_low && level(0, 0) < eye_high
                                      && level(0, 1) > eye_low && level(0, 1) < eye_high,
                  $sformatf("slicer levels %.1f and %.1f mV, eye %.1f to %.1f mV", level(0, 0) * 1e3,
                            level(0, 1) * 1e3, eye_low * 1e3, eye_high * 1e3));
            $display("logic_bench: dram slicer levels %.1f and %.1f mV", level(0, 0) * 1e3, level(0, 1) * 1e3);
        end

        // Vref on an 80 mV eye with the driver and termination apart
        else if (scenario == "small_eye") begin
            real centre, error_r, error_f;
            calibrate(16'h0030);
            set_eye(0.080);
            run_loop("train", 16'h0004, 100000, 2, 1);
            check_align_status();
            measure_eye();
            $display("logic_bench: trained eye %.1f mV", (eye_high - eye_low) * 1e3);
            centre  = (eye_low + eye_high) / 2;
            error_r = level(0, 0) - centre;
            error_f = level(0, 1) - centre;
            $display("logic_bench: small_eye slicer levels %.2f and %.2f mV from the eye centre, vsel %0d, trims %0d and %0d",
                     error_r * 1e3, error_f * 1e3, lane.vsel[4:0], lane.trim0[4:0], lane.trim1[4:0]);
            check("vref_at_centre", error_r < 0.007 && error_r > -0.007 && error_f < 0.007 && error_f > -0.007,
                  $sformatf("slicer levels %.1f and %.1f mV, eye %.1f to %.1f mV", level(0, 0) * 1e3,
                            level(0, 1) * 1e3, eye_low * 1e3, eye_high * 1e3));
            check_traffic("small_eye", 256);
        end

        // Slicer levels against codes written by register, for the level measurement's own test
        else if (scenario == "levels") begin
            int codes [3][3];
            codes = '{'{10, 16, 16}, '{10, 20, 16}, '{11, 20, 12}};
            lane.write(lane.DQSEL, 16'd0);
            foreach (codes[k]) begin
                lane.write(lane.VSEL, 16'(codes[k][0]));
                lane.write(lane.TRIM0, 16'(codes[k][1]));
                lane.write(lane.TRIM1, 16'(codes[k][2]));
                lane.cycles(2);
                $display("logic_bench: levels vsel %0d trims %0d %0d r %.6f f %.6f mV", lane.vsel[4:0],
                         lane.trim0[4:0], lane.trim1[4:0], level(0, 0) * 1e3, level(0, 1) * 1e3);
            end
        end

        // Codes for the lane and for DRAM runs, kept apart
        else if (scenario == "codes") begin
            train_all(16'h0030);
            check_traffic("codes", 256);
            lane.code(0, lane.VSEL, vsel_code);
            lane.code(0, lane.DLY, dly_code);
            $display("logic_bench: vsel %0d dly %0d", vsel_code, dly_code);
        end

        else $fatal(1, "logic_bench: unknown case %s", scenario);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end
endmodule
