`timescale 1ns/1ps

module tb_gear_ctrl;

    `include "checks.svh"

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        track = 1'b0;
    logic        early = 1'b1;
    logic        load = 1'b0;
    logic [1:0]  force_gear = 2'd0;
    logic [2:0]  kp_shift, ki_shift, step;
    logic        fine_gear;
    logic [19:0] integral;
    logic [7:0]  fine_code;
    logic [14:0] fine_therm;
    logic [3:0]  fine_bin;
    logic        at_rail;

    always #5 clk = ~clk;

    gear_ctrl dut_gear (
        .clk (clk), .rst_n (rst_n), .track (track), .hold_coarse (1'b0), .force_gear (force_gear), .shift_en (1'b1),
        .kp_coarse (3'd0), .kp_fine (3'd7), .ki_coarse (3'd0), .ki_fine (3'd7),
        .kp_shift (kp_shift), .ki_shift (ki_shift), .fine_gear (fine_gear), .coarse_gear (), .step (step)
    );

    loop_filter dut_filter (
        .clk (clk), .rst_n (rst_n), .early (early), .run (track), .hold (1'b0),
        .kp_shift (kp_shift), .ki_shift (ki_shift), .load (load),
        .preset_int (8'd100), .preset_frac (8'd0),
        .integral (integral), .fine_code (fine_code), .fine_therm (fine_therm),
        .fine_bin (fine_bin), .at_rail (at_rail)
    );

    // Gains in units of 1/4096 LSB for step k of the schedule.
    function automatic int ki_units(input int k);
        return 512 >> k;
    endfunction

    function automatic int kp_units(input int k);
        return 65536 >> k;
    endfunction

    int          expected_step;
    logic [19:0] integral_before;
    int          proportional;

    initial begin
        repeat (3) @(posedge clk);
        rst_n = 1'b1;
        @(negedge clk);
        load = 1'b1;
        @(negedge clk);
        load = 1'b0;
        check(integral == {8'd100, 12'd0}, "preset loaded");

        // SCHEDULE
        // Edge n after tracking starts must use step n/32, and every edge
        // must move the integral by exactly that step's Ki.
        @(posedge clk);
        #1;
        for (int n = 0; n < 320; n++) begin
            track = 1'b1;
            expected_step = (n / 32 > 7) ? 7 : n / 32;
            early = (n % 3 != 0);
            @(negedge clk);
            check(kp_shift == 3'(expected_step) && ki_shift == 3'(expected_step),
                  $sformatf("edge %0d: shifts %0d/%0d, expected %0d", n, kp_shift, ki_shift, expected_step));
            check(fine_gear == (n >= 224),
                  $sformatf("edge %0d: fine_gear %0b", n, fine_gear));
            integral_before = integral;
            proportional = int'(dut_filter.output_next) - int'(dut_filter.integral_next);
            @(posedge clk);
            #1;
            if (early)
                check(integral - integral_before == ki_units(expected_step),
                      $sformatf("edge %0d: integral step %0d, expected %0d", n, integral - integral_before, ki_units(expected_step)));
            else
                check(integral_before - integral == ki_units(expected_step),
                      $sformatf("edge %0d: integral step %0d, expected -%0d", n, integral - integral_before, ki_units(expected_step)));
            check(proportional == (early ? kp_units(expected_step) : -kp_units(expected_step)),
                  $sformatf("edge %0d: proportional %0d units", n, proportional));
        end

        // FINE GEAR GAINS
        check(step == 3'd7, "schedule ends at step 7");
        check(dut_filter.ki_units == 20'd4, "fine Ki is 4/4096 (1/1024 LSB)");
        check(dut_filter.kp_units == 21'd512, "fine Kp is 512/4096 (1/8 LSB)");

        // FORCED GEARS
        force_gear = 2'd1;
        @(negedge clk);
        check(kp_shift == 3'd0 && ki_shift == 3'd0 && !fine_gear, "forced coarse gear");
        force_gear = 2'd2;
        @(negedge clk);
        check(kp_shift == 3'd7 && ki_shift == 3'd7 && fine_gear, "forced fine gear");

        finish("tb_gear_ctrl");
    end

endmodule
