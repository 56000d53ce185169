`timescale 1ns/1ps

module tb_cold_start;

    `include "ctrl_harness.svh"

    localparam real        REF_NS = 10.0;

    behavioural_ring ring (
        .clk (clk), .dco_en (dco_en), .band (band), .fine_therm (fine_therm),
        .fine_bin (fine_bin), .ratio (ratio), .div_rstb (div_rstb),
        .div_clk (div_clk), .early (early)
    );

    // Places the 800 MHz target at a band and fine code.
    task automatic place(input real lsb, input int target_band, input real target_fine);
        ring.lsb    = lsb;
        ring.t_zero = REF_NS / (8.0 * $pow(1.0 + lsb, ring.band_step * target_band + target_fine));
    endtask

    task automatic power_up(input int divide);
        rst_n = 1'b0;
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        write_reg(4'd0, {5'd0, 2'(divide - 6), 1'b1});
    endtask

    task automatic wait_for(input int limit, output int cycles);
        cycles = 0;
        while (!lock && !cal_fail && cycles < limit) begin
            @(negedge clk);
            cycles++;
        end
    endtask

    // FIRST EDGE AFTER THE REALIGNMENT
    // The behavioural divider gives its first edge three ring cycles after
    // release. Released on the falling reference edge, that edge must land
    // within 2 ns of a rising one (at 5 ns and every 10 ns after) at every
    // ratio.
    real worst_realign_ns = 0.0;

    always @(posedge div_rstb)
        if (seq_state == COARSE) begin
            realtime error;
            @(posedge div_clk);
            error = $realtime - 5.0 - REF_NS * $floor(($realtime - 5.0) / REF_NS + 0.5);
            if (error < 0.0)
                error = -error;
            if (error > worst_realign_ns)
                worst_realign_ns = error;
        end

    task automatic wait_fail(input int limit, output int cycles);
        cycles = 0;
        while (!cal_fail && cycles < limit) begin
            @(negedge clk);
            cycles++;
        end
    endtask

    // Two reads of FREQ, low byte first.
    task automatic read_freq(output int count);
        logic [7:0] low, high;
        read_reg(4'd7, low);
        read_reg(4'd8, high);
        count = {high, low};
    endtask

    int   cycles, worst_cycles, count, held;
    logic [7:0] value;
    real  lsbs [2] = '{0.0002, 0.0006};
    int   divides [3] = '{8, 7, 6};

    initial begin
        // LOCK FROM POWER-UP
        // Every ratio at the smallest and largest LSB, the target at three
        // places of a band, with ring jitter of 2.5 ps rms a reference cycle.
        // Lock must come within 2500 cycles (25 us) and hold for 3000 more,
        // and FREQ must read 1024.
        ring.jitter_ns = 0.0043;
        worst_cycles   = 0;
        foreach (lsbs[k])
            foreach (divides[d])
                for (int p = 0; p < 3; p++) begin
                    place(lsbs[k], 9 + 3 * d, 85.0 + 43.0 * p);
                    ring.t_zero = ring.t_zero * 8.0 / divides[d];
                    power_up(divides[d]);
                    wait_for(4000, cycles);
                    check(lock && !cal_fail,
                          $sformatf("LSB %.2f%%, divide %0d, place %0d: lock after %0d cycles, state %0d",
                                    100.0 * lsbs[k], divides[d], p, cycles, seq_state));
                    check(cycles <= 2500,
                          $sformatf("LSB %.2f%%, divide %0d, place %0d: lock took %0d cycles, limit 2500",
                                    100.0 * lsbs[k], divides[d], p, cycles));
                    if (cycles > worst_cycles)
                        worst_cycles = cycles;

                    held = 0;
                    while (lock && held < 3000) begin
                        @(negedge clk);
                        held++;
                    end
                    check(held == 3000 && !lock_lost,
                          $sformatf("LSB %.2f%%, divide %0d, place %0d: lock held %0d cycles",
                                    100.0 * lsbs[k], divides[d], p, held));
                    read_freq(count);
                    check(count >= 1023 && count <= 1025,
                          $sformatf("LSB %.2f%%, divide %0d, place %0d: FREQ reads %0d in lock",
                                    100.0 * lsbs[k], divides[d], p, count));
                end
        $display("cold_start: worst_lock_cycles = %0d", worst_cycles);
        $display("cold_start: worst_realign_phase_ns = %.2f", worst_realign_ns);
        check(worst_realign_ns > 0.0 && worst_realign_ns <= 2.0,
              $sformatf("first divider edge after the realignment %.2f ns from the reference edge, limit 2 ns", worst_realign_ns));

        // RATIO CHANGE
        // A new ratio restarts from the search and locks at the new rate.
        place(0.0005, 10, 128.0);
        power_up(8);
        wait_for(4000, cycles);
        check(lock, "locked at divide 8 before the ratio change");
        write_reg(4'd0, {5'd0, 2'd1, 1'b1});
        repeat (2) @(negedge clk);
        check(seq_state == RING && !lock, $sformatf("a ratio change restarts, state %0d", seq_state));
        wait_for(4000, cycles);
        check(lock && ratio == 2'd1, $sformatf("relock at divide 7 after %0d cycles", cycles));
        check(band > 10, $sformatf("divide 7 needs a higher band than divide 8, band %0d", band));
        repeat (2100) @(negedge clk);
        read_freq(count);
        check(count >= 1023 && count <= 1025, $sformatf("FREQ reads %0d at divide 7", count));

        // RESTART
        write_reg(4'd0, 8'b0000_1011);
        repeat (2) @(negedge clk);
        check(seq_state == RING && !lock, $sformatf("restart goes back to the search, state %0d", seq_state));
        wait_for(4000, cycles);
        check(lock, $sformatf("relock after restart, %0d cycles", cycles));

        // TARGET JUST BEYOND THE RANGE
        // 10 and 30 LSB beyond either end at the smallest LSB. The search's
        // last window may not see it, so tracking must end in cal_fail with
        // no endless restarts. Lock may rise for a moment while the loop
        // slips.
        ring.jitter_ns = 0.0;
        for (int beyond = 10; beyond <= 30; beyond += 20) begin
            place(0.0002, 31, 255.0 + beyond);
            power_up(8);
            wait_fail(8000, cycles);
            check(cal_fail && seq_state == FAIL && !lock,
                  $sformatf("%0d LSB beyond band 31: cal_fail after %0d cycles, state %0d, lock %0d", beyond, cycles, seq_state, lock));
            $display("cold_start: beyond_band_31_lsb = %0d cal_fail_cycles = %0d", beyond, cycles);
            place(0.0002, 0, -beyond);
            power_up(8);
            wait_fail(8000, cycles);
            check(cal_fail && seq_state == FAIL && !lock,
                  $sformatf("%0d LSB beyond band 0: cal_fail after %0d cycles, state %0d, lock %0d", beyond, cycles, seq_state, lock));
            $display("cold_start: beyond_band_0_lsb = %0d cal_fail_cycles = %0d", beyond, cycles);
        end
        read_reg(4'd1, value);
        check(value[2], $sformatf("STATUS shows cal_fail, read %02h", value));
        read_reg(4'd14, value);
        check(value == 8'(FAIL), $sformatf("STATE shows the failure, read %02h", value));

        finish("tb_cold_start");
    end

endmodule
