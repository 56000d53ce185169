`timescale 1ns/1ps

module tb_search;

    `include "ctrl_harness.svh"

    localparam real        REF_NS  = 10.0;

    behavioural_ring ring (
        .clk (clk), .dco_en (dco_en), .band (band), .fine_therm (fine_therm),
        .fine_bin (fine_bin), .ratio (ratio), .div_rstb (div_rstb),
        .div_clk (div_clk), .early (early)
    );

    // Places the target at a band and fine code, starts from reset and
    // runs the search to its end.
    task automatic search(input real lsb, input int target_band, input real target_fine,
                          output int cycles, output int found_band, output int found_fine);
        ring.lsb    = lsb;
        ring.t_zero = REF_NS / (8.0 * $pow(1.0 + lsb, ring.band_step * target_band + target_fine));
        rst_n = 1'b0;
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        write_reg(4'd0, 8'b0000_0101);
        cycles = 0;
        while (seq_state != REALIGN && seq_state != FAIL && cycles < 3000) begin
            @(negedge clk);
            cycles++;
        end
        found_band = band;
        found_fine = 16 * $countones(fine_therm) + fine_bin;
    endtask

    int   cycles, found_band, found_fine, worst_cycles;
    real  needed, error, worst_error, lsb, bound;
    real  lsbs [2] = '{0.0002, 0.0006};

    initial begin
        // TARGETS ACROSS A WHOLE BAND
        // At the smallest (0.02%) and largest (0.06%) LSB the target moves
        // over one band step in 17 places. The kept band must need a code
        // inside the middle 60% of the fine range, and the found code must be
        // within one count of a 140-cycle window (18 LSB at 0.02%) or 8 LSB,
        // whichever is larger, of the one needed.
        foreach (lsbs[k]) begin
            lsb          = lsbs[k];
            bound        = 1.0 / (280.0 * lsb) > 8.0 ? 1.0 / (280.0 * lsb) : 8.0;
            worst_error  = 0.0;
            worst_cycles = 0;
            for (int place = 0; place <= 16; place++) begin
                search(lsb, 11, 77.0 + place * 102.0 / 16.0, cycles, found_band, found_fine);
                needed = ring.needed_fine(found_band, 8, REF_NS);
                error  = found_fine - needed;
                if (error < 0.0)
                    error = -error;
                if (error > worst_error)
                    worst_error = error;
                if (cycles > worst_cycles)
                    worst_cycles = cycles;
                check(!cal_fail && seq_state == REALIGN,
                      $sformatf("LSB %.2f%%, target %.1f: search ends without failure", 100.0 * lsb, 77.0 + place * 6.375));
                check(needed >= 51.0 && needed <= 204.0,
                      $sformatf("LSB %.2f%%, target %.1f: band %0d needs fine %.1f, outside the middle 60%%",
                                100.0 * lsb, 77.0 + place * 6.375, found_band, needed));
                check(error <= bound,
                      $sformatf("LSB %.2f%%, target %.1f: band %0d fine %0d, %.1f LSB from the needed %.1f",
                                100.0 * lsb, 77.0 + place * 6.375, found_band, found_fine, error, needed));
            end
            $display("search: lsb_pct = %.2f worst_error_lsb = %.1f worst_cycles = %0d", 100.0 * lsb, worst_error, worst_cycles);
            check(worst_cycles <= 1100, $sformatf("search took %0d cycles, budget 1100", worst_cycles));
        end

        // EVERY BAND
        // A target at fine 128 of each band is found on that band.
        for (int target = 0; target < 32; target++) begin
            search(0.0002, target, 128.0, cycles, found_band, found_fine);
            check(found_band == target,
                  $sformatf("target at band %0d, fine 128: kept band %0d", target, found_band));
        end

        // TARGET BEYOND THE RANGE
        // Too fast for band 31 and too slow for band 0 at either LSB: the
        // search must stop with cal_fail instead of tracking.
        foreach (lsbs[k]) begin
            search(lsbs[k], 31, 400.0, cycles, found_band, found_fine);
            check(cal_fail && seq_state == FAIL,
                  $sformatf("LSB %.2f%%: a target 145 LSB beyond band 31 sets cal_fail, state %0d", 100.0 * lsbs[k], seq_state));
            search(lsbs[k], 0, -150.0, cycles, found_band, found_fine);
            check(cal_fail && seq_state == FAIL,
                  $sformatf("LSB %.2f%%: a target 150 LSB beyond band 0 sets cal_fail, state %0d", 100.0 * lsbs[k], seq_state));
            repeat (200) @(negedge clk);
            check(cal_fail && seq_state == FAIL, "the failure holds");
        end

        finish("tb_search");
    end

endmodule
