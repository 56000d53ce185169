`timescale 1ns/1ps

module tb_gear_ctrl;

    `include "checks.svh"

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        track = 1'b0;
    logic        early = 1'b1;
    logic        load = 1'b0;
    logic [1:0]  force_gear = 2'd0;
    logic [3:0]  kp_shift, ki_shift, step;
    logic [1:0]  mantissa;
    logic        fine_gear;
    logic [19:0] integral;
    logic [7:0]  fine_code;
    logic [14:0] fine_therm;
    logic [3:0]  fine_bin;
    logic        at_rail;

    always #5 clk = ~clk;

    // Fine shifts of 9 with a mantissa of 5/4, so that the mantissa's step is seen.
    gear_ctrl dut_gear (
        .clk (clk), .rst_n (rst_n), .track (track), .hold_coarse (1'b0), .force_gear (force_gear), .shift_en (1'b1),
        .kp_coarse (3'd0), .kp_fine (4'd9), .ki_coarse (3'd0), .ki_fine (4'd9), .fine_mantissa (2'd1),
        .kp_shift (kp_shift), .ki_shift (ki_shift), .mantissa (mantissa), .fine_gear (fine_gear),
        .coarse_gear (), .step (step)
    );

    loop_filter dut_filter (
        .clk (clk), .rst_n (rst_n), .early (early), .run (track), .hold (1'b0),
        .kp_shift (kp_shift), .ki_shift (ki_shift), .mantissa (mantissa), .load (load),
        .preset_int (8'd100), .preset_frac (8'd0),
        .integral (integral), .fine_code (fine_code), .fine_therm (fine_therm),
        .fine_bin (fine_bin), .at_rail (at_rail)
    );

    localparam int STEPS = 9;
    localparam int STEP_CYCLES = 64;

    // Gains in units of 2^-20 LSB for step k of the schedule, 5/4 of a power
    // of two at the last.
    function automatic int ki_units(input int k);
        return (k == STEPS) ? (163840 >> k) : (131072 >> k);
    endfunction

    function automatic int kp_units(input int k);
        return (k == STEPS) ? (20971520 >> k) : (16777216 >> k);
    endfunction

    int          expected_step;
    logic [27:0] integral_before;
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
        // Edge n after tracking starts must use step n/64, and every edge
        // must move the integral by exactly that step's Ki.
        @(posedge clk);
        #1;
        for (int n = 0; n < STEPS * STEP_CYCLES + 96; n++) begin
            track = 1'b1;
            expected_step = (n / STEP_CYCLES > STEPS) ? STEPS : n / STEP_CYCLES;
            early = (n % 3 != 0);
            @(negedge clk);
            check(kp_shift == 4'(expected_step) && ki_shift == 4'(expected_step)
                  && mantissa == ((expected_step == STEPS) ? 2'd1 : 2'd0),
                  $sformatf("edge %0d: shifts %0d/%0d, mantissa %0d, expected %0d", n, kp_shift, ki_shift,
                            mantissa, expected_step));
            check(fine_gear == (n >= STEPS * STEP_CYCLES),
                  $sformatf("edge %0d: fine_gear %0b", n, fine_gear));
            integral_before = dut_filter.integral_full;
            proportional = int'(dut_filter.output_next) - int'(dut_filter.integral_next);
            @(posedge clk);
            #1;
            if (early)
                check(int'(dut_filter.integral_full - integral_before) == ki_units(expected_step),
                      $sformatf("edge %0d: integral step %0d, expected %0d", n,
                                int'(dut_filter.integral_full) - int'(integral_before), ki_units(expected_step)));
            else
                check(int'(integral_before - dut_filter.integral_full) == ki_units(expected_step),
                      $sformatf("edge %0d: integral step %0d, expected -%0d", n,
                                int'(dut_filter.integral_full) - int'(integral_before), ki_units(expected_step)));
            check(proportional == (early ? kp_units(expected_step) : -kp_units(expected_step)),
                  $sformatf("edge %0d: proportional %0d units", n, proportional));
        end

        // FINE GEAR GAINS
        // Kp 5/128 and Ki 5/16384 LSB, exact in 2^-20 units. A lost or wrong
        // mantissa gives 32768 and 256, or anything but these two.
        check(step == 4'd9, "schedule ends at step 9");
        check(dut_filter.ki_units == 28'd320, $sformatf("fine Ki is %0d units, expected 320 (5/16384 LSB)", dut_filter.ki_units));
        check(dut_filter.kp_units == 25'd40960, $sformatf("fine Kp is %0d units, expected 40960 (5/128 LSB)", dut_filter.kp_units));
        check(dut_filter.tracking_shift == 5'd7, "Kp/Ki stays 128 with the mantissa");

        // FORCED GEARS
        force_gear = 2'd1;
        @(negedge clk);
        check(kp_shift == 4'd0 && ki_shift == 4'd0 && mantissa == 2'd0 && !fine_gear, "forced coarse gear");
        force_gear = 2'd2;
        @(negedge clk);
        check(kp_shift == 4'd9 && ki_shift == 4'd9 && mantissa == 2'd1 && fine_gear, "forced fine gear");

        finish("tb_gear_ctrl");
    end

endmodule
