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
    logic        three_halves;
    logic        fine_gear;
    logic [19:0] integral;
    logic [7:0]  fine_code;
    logic [14:0] fine_therm;
    logic [3:0]  fine_bin;
    logic        at_rail;

    always #5 clk = ~clk;

    // The register defaults: fine shifts of 9 with three halves.
    gear_ctrl dut_gear (
        .clk (clk), .rst_n (rst_n), .track (track), .hold_coarse (1'b0), .force_gear (force_gear), .shift_en (1'b1),
        .kp_coarse (3'd0), .kp_fine (4'd9), .ki_coarse (3'd0), .ki_fine (4'd9), .fine_mantissa (1'b1),
        .kp_shift (kp_shift), .ki_shift (ki_shift), .three_halves (three_halves), .fine_gear (fine_gear),
        .coarse_gear (), .step (step)
    );

    loop_filter dut_filter (
        .clk (clk), .rst_n (rst_n), .early (early), .run (track), .hold (1'b0),
        .kp_shift (kp_shift), .ki_shift (ki_shift), .three_halves (three_halves), .load (load),
        .preset_int (8'd100), .preset_frac (8'd0),
        .integral (integral), .fine_code (fine_code), .fine_therm (fine_therm),
        .fine_bin (fine_bin), .at_rail (at_rail)
    );

    localparam int STEPS = 9;
    localparam int STEP_CYCLES = 64;

    // Gains in units of 2^-19 LSB for step k of the schedule, three halves
    // at the last.
    function automatic int ki_units(input int k);
        return (k == STEPS) ? (98304 >> k) : (65536 >> k);
    endfunction

    function automatic int kp_units(input int k);
        return (k == STEPS) ? (12582912 >> k) : (8388608 >> k);
    endfunction

    int          expected_step;
    logic [26:0] integral_before;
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
                  && three_halves == (expected_step == STEPS),
                  $sformatf("edge %0d: shifts %0d/%0d, three halves %0b, expected %0d", n, kp_shift, ki_shift,
                            three_halves, expected_step));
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
        // Kp 3/64 and Ki 3/8192 LSB, exact in 2^-19 units. A lost or wrong
        // mantissa gives 16384 and 128, or anything but these two.
        check(step == 4'd9, "schedule ends at step 9");
        check(dut_filter.ki_units == 27'd192, $sformatf("fine Ki is %0d units, expected 192 (3/8192 LSB)", dut_filter.ki_units));
        check(dut_filter.kp_units == 25'd24576, $sformatf("fine Kp is %0d units, expected 24576 (3/64 LSB)", dut_filter.kp_units));
        check(dut_filter.tracking_shift == 5'd7, "Kp/Ki stays 128 with three halves");

        // FORCED GEARS
        force_gear = 2'd1;
        @(negedge clk);
        check(kp_shift == 4'd0 && ki_shift == 4'd0 && !three_halves && !fine_gear, "forced coarse gear");
        force_gear = 2'd2;
        @(negedge clk);
        check(kp_shift == 4'd9 && ki_shift == 4'd9 && three_halves && fine_gear, "forced fine gear");

        finish("tb_gear_ctrl");
    end

endmodule
