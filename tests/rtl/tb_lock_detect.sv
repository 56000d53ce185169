`timescale 1ns/1ps

module tb_lock_detect;

    `include "ctrl_harness.svh"

    initial {rst_n, early, div_clk} = 3'b000;

    localparam logic [7:0] GEAR_SCHEDULE = 8'b0000_1100;   // shift, track presets
    localparam logic [7:0] GEAR_COARSE   = 8'b0000_1101;
    localparam logic [7:0] GEAR_FINE     = 8'b0000_1110;

    // DIVIDER SOURCE
    // The divider runs at the reference rate, 3 ns behind it. Its period can
    // be stretched, and each edge can be jittered by up to jitter_ns, which
    // with offset 0 puts every rising edge on the sampling edge.
    real div_period = 10.0;
    real div_offset = 3.0;
    real jitter_ns  = 0.0;
    int  seed       = 7;

    initial begin
        realtime base, shift;
        base = 0.0;
        forever begin
            shift = div_offset + jitter_ns * ($dist_uniform(seed, -1000, 1000) / 1000.0);
            if (base + shift > $realtime)
                #(base + shift - $realtime);
            div_clk = 1'b1;
            #(div_period / 2.0);
            div_clk = 1'b0;
            base = base + div_period;
        end
    end

    // COARSE GEAR MONITOR
    // Lock may only rise in fine gear.
    logic lock_last = 1'b0, fine_last = 1'b0;

    always @(posedge clk) begin
        if (lock && !lock_last && !fine_last)
            check(1'b0, $sformatf("lock rose outside fine gear at %0t", $realtime));
        lock_last <= lock;
        fine_last <= fine_gear;
    end

    // Alternating decisions keep every run at 1, otherwise early holds
    // the steady value. A pattern of N ones and a zero drives the integral
    // up with runs of N.
    bit alternate = 1'b1;
    bit steady    = 1'b0;
    int pattern   = 0;
    int position  = 0;

    always @(negedge clk) begin
        position = (pattern > 0) ? (position + 1) % (pattern + 1) : 0;
        if (pattern > 0)
            early <= (position != 0);
        else
            early <= alternate ? ~early : steady;
    end

    task automatic wait_lock(input int cycles, output bit seen);
        seen = 1'b0;
        for (int n = 0; n < cycles && !seen; n++) begin
            @(negedge clk);
            seen = lock;
        end
    endtask

    task automatic wait_unlock(input int cycles, output int taken);
        taken = 0;
        while (lock && taken < cycles) begin
            @(negedge clk);
            taken++;
        end
    endtask

    task automatic restart_from_presets(input logic [7:0] gear);
        write_reg(4'd4, gear);
        write_reg(4'd0, 8'b0000_1101);
        wait (seq_state == RING);
        wait (seq_state == COARSE);
    endtask

    logic [7:0] value;
    bit         seen;
    int         cycles;

    initial begin
        repeat (3) @(posedge clk);
        rst_n = 1'b1;

        // SCHEDULE THEN LOCK
        // Lock needs the 448-cycle schedule (seven steps of 64 cycles) and two
        // good windows, which start with fine gear.
        write_reg(4'd4, GEAR_SCHEDULE);
        write_reg(4'd0, 8'b0000_0101);
        wait (seq_state == TRACK);
        cycles = 0;
        while (!lock && cycles < 1000) begin
            @(negedge clk);
            cycles++;
        end
        check(lock, "lock after the gear shift");
        check(cycles >= 448 + 128 && cycles <= 448 + 128 + 4,
              $sformatf("lock after %0d cycles of the schedule, expected 576 to 580", cycles));
        read_reg(4'd1, value);
        check(value[0] == 1'b1, $sformatf("STATUS shows lock, read %02h", value));
        read_reg(4'd14, value);
        check(value == 8'(TRACK), $sformatf("STATE shows tracking, read %02h", value));

        // NO LOCK IN COARSE GEAR
        restart_from_presets(GEAR_COARSE);
        check(!lock, "lock drops on restart");
        wait_lock(2000, seen);
        check(!seen, "no lock over 2000 cycles of forced coarse gear with a good count");

        // FORCED FINE
        write_reg(4'd4, GEAR_FINE);
        wait_lock(2 * 64 - 4, seen);
        check(!seen, "no lock before two whole windows of forced fine gear");
        wait_lock(8, seen);
        check(seen, "lock after two windows of forced fine gear");

        // LONG RUNS IN FINE GEAR
        // Healthy ring noise gives runs as long as a window in fine gear.
        alternate = 1'b0;
        steady    = 1'b1;
        repeat (150) begin
            @(negedge clk);
            check(lock, "runs of 150 in fine gear keep lock");
        end
        alternate = 1'b1;

        // RISING EDGES ON THE SAMPLING EDGE
        // Each count may then be one off, which must never read as a slip.
        div_offset = 0.0;
        jitter_ns  = 0.3;
        repeat (3000) begin
            @(negedge clk);
            check(lock, "a jittered divider on the sampling edge keeps lock");
        end
        jitter_ns  = 0.0;
        div_offset = 3.0;

        // SLOW SLIP
        // A divider 0.2% slow loses one cycle in 500 and every window still
        // counts 128 within one, so only the slip count can see it. Edges
        // are half a period apart, so two have crossed the sampling edge
        // after half to one lost cycle.
        check(lock, "locked before the slow slip");
        div_period = 10.02;
        wait_unlock(1000, cycles);
        check(!lock, "a slow slip of one divider cycle loses lock");
        check(cycles >= 240 && cycles <= 520, $sformatf("slip caught after %0d cycles, expected 240 to 520", cycles));
        read_reg(4'd1, value);
        check(value[1] == 1'b1 && lock_lost, $sformatf("loss of lock is sticky, STATUS %02h", value));
        write_reg(4'd1, 8'b0000_0010);
        read_reg(4'd1, value);
        check(value[1] == 1'b0 && !lock_lost, $sformatf("loss of lock clears on write 1, STATUS %02h", value));

        // A LOST DIVIDER CYCLE
        div_period = 10.0;
        restart_from_presets(GEAR_FINE);
        wait_lock(2 * 64 + 4, seen);
        check(seen, "relock after the slip");
        @(posedge dut.u_freq_counter.window_done);
        #20;
        div_period = 20.0;
        #20;
        div_period = 10.0;
        wait_unlock(40, cycles);
        check(!lock, $sformatf("one missing divider cycle loses lock within a few cycles, took %0d", cycles));

        // NO LOCK WHILE THE COUNT IS WRONG
        // A divider 2% slow gives about 125 edges a window, 1.6% fast about
        // 130. Both are two or more off.
        div_period = 10.2;
        restart_from_presets(GEAR_FINE);
        wait_lock(1000, seen);
        check(!seen, "no lock with the divider 2% slow");
        div_period = 10.0 / 1.016;
        restart_from_presets(GEAR_FINE);
        wait_lock(1000, seen);
        check(!seen, "no lock with the divider 1.6% fast");
        div_period = 10.0 / 1.005;
        restart_from_presets(GEAR_FINE);
        wait_lock(2 * 64 + 4, seen);
        check(seen, "lock with the divider 0.5% fast, within one count a window");
        div_period = 10.0;

        // COARSE RUN LIMIT
        // Steady decisions before tracking are not a run. In coarse gear a
        // run beyond 240 restarts the search.
        alternate = 1'b0;
        steady    = 1'b0;
        write_reg(4'd4, GEAR_COARSE);
        write_reg(4'd0, 8'b0000_1101);
        wait (seq_state == RING);
        wait (seq_state == COARSE);
        repeat (3) @(negedge clk);
        check(dut.u_lock_detect.run <= 8'd3,
              $sformatf("runs start with tracking, run %0d three cycles in", dut.u_lock_detect.run));
        alternate = 1'b1;
        repeat (10) @(negedge clk);
        alternate = 1'b0;
        steady    = 1'b1;
        cycles = 0;
        while (seq_state == COARSE && cycles < 400) begin
            @(negedge clk);
            cycles++;
        end
        check(cycles > 240 && cycles <= 246, $sformatf("a coarse run restarts after %0d cycles, expected 241 to 246", cycles));
        alternate = 1'b1;

        // A HOP THAT DOES NOT BRING THE INTEGRAL BACK
        // With both Ki at 1/8 (fine Kp 1/8 too, so that Ki is not cut to it,
        // and a schedule of seven steps) and early three times in four at 1 the integral
        // climbs 1/16 LSB a cycle. It reaches the top by fine gear, hops from
        // band 20 to 21 down to 182 at the first fine window, climbs back
        // through the next coarse hold and schedule without a whole fine
        // window inside the middle, and rests at the top for a whole window.
        // That must restart the search.
        wait (seq_state == COARSE);
        write_reg(4'd5, 8'h70);
        write_reg(4'd6, 8'h00);
        write_reg(4'd2, 8'd20);
        write_reg(4'd3, 8'd200);
        write_reg(4'd11, 8'd0);
        pattern = 3;
        restart_from_presets(GEAR_SCHEDULE);
        wait (hop_count == 8'd1);
        repeat (2) @(negedge clk);
        check(band == 5'd21 && dut.integral[19:12] >= 8'd181 && dut.integral[19:12] <= 8'd183,
              $sformatf("hop from band 20 to %0d, integral %0d, expected 182", band, dut.integral[19:12]));
        cycles = 0;
        while (seq_state != RING && cycles < 3000) begin
            @(negedge clk);
            cycles++;
        end
        check(seq_state == RING && hop_count == 8'd1,
              $sformatf("rail after the hop restarts after %0d cycles, state %0d, hops %0d", cycles, seq_state, hop_count));
        check(cycles >= 640 + 7 * 64 + 64,
              $sformatf("restart %0d cycles after the hop, expected after the hold, the schedule and a window", cycles));
        $display("lock_detect: failed_hop_restart_cycles = %0d", cycles);
        write_reg(4'd5, 8'h94);
        write_reg(4'd6, 8'h90);
        pattern = 0;

        // INTEGRAL PINNED AT THE LAST BAND
        // Early three times in four at 1 pins the integral at the top of the
        // fine range in fine gear with short runs. On band 31 a window that
        // reaches the top means the target lies beyond the range.
        write_reg(4'd5, 8'h70);
        write_reg(4'd6, 8'h00);
        write_reg(4'd2, 8'd31);
        write_reg(4'd3, 8'd240);
        pattern = 3;
        restart_from_presets(GEAR_SCHEDULE);
        cycles = 0;
        while (!cal_fail && cycles < 2000) begin
            @(negedge clk);
            cycles++;
        end
        check(cal_fail && seq_state == FAIL, $sformatf("cal_fail after %0d cycles pinned on band 31", cycles));
        check(cycles >= 384 + 7 * 64 + 64 && cycles <= 384 + 7 * 64 + 2 * 64 + 4,
              $sformatf("cal_fail %0d cycles after tracking began, expected at the first or second fine window", cycles));
        repeat (100) @(negedge clk);
        check(cal_fail && seq_state == FAIL && !lock, "calibration failure holds");
        read_reg(4'd1, value);
        check(value[2] == 1'b1, $sformatf("STATUS shows cal_fail, read %02h", value));
        read_reg(4'd14, value);
        check(value == 8'(FAIL), $sformatf("STATE shows the failure, read %02h", value));
        write_reg(4'd5, 8'h94);
        write_reg(4'd6, 8'h90);
        pattern = 0;

        finish("tb_lock_detect");
    end

endmodule
