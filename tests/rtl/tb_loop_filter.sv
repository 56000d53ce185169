`timescale 1ns/1ps

module tb_loop_filter;

    `include "checks.svh"

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        early = 1'b0;
    logic        run = 1'b0;
    logic        hold = 1'b0;
    logic [3:0]  kp_shift = 4'd0;
    logic [3:0]  ki_shift = 4'd0;
    logic [1:0]  mantissa = 2'd0;
    logic        load = 1'b0;
    logic [7:0]  preset_int = 8'd128;
    logic [7:0]  preset_frac = 8'd0;
    logic [19:0] integral;
    logic [7:0]  fine_code;
    logic [14:0] fine_therm;
    logic [3:0]  fine_bin;
    logic        at_rail;
    logic        scheduled = 1'b0;
    logic        hold_coarse = 1'b0;
    logic [3:0]  sched_kp, sched_ki, step;
    logic [1:0]  sched_mantissa;
    logic        fine_gear;

    always #5 clk = ~clk;

    // The closed-loop cases take their gains from the gear schedule, with the
    // register defaults.
    gear_ctrl u_gear (
        .clk (clk), .rst_n (rst_n), .track (run && scheduled), .hold_coarse (hold_coarse), .force_gear (2'd0),
        .shift_en (1'b1), .kp_coarse (3'd0), .kp_fine (4'd9), .ki_coarse (3'd0), .ki_fine (4'd9),
        .fine_mantissa (2'd1), .kp_shift (sched_kp), .ki_shift (sched_ki), .mantissa (sched_mantissa),
        .fine_gear (fine_gear), .coarse_gear (), .step (step)
    );

    loop_filter dut (
        .clk (clk), .rst_n (rst_n), .early (early), .run (run), .hold (hold),
        .kp_shift (scheduled ? sched_kp : kp_shift), .ki_shift (scheduled ? sched_ki : ki_shift),
        .mantissa (scheduled ? sched_mantissa : mantissa), .load (load),
        .preset_int (preset_int), .preset_frac (preset_frac),
        .integral (integral), .fine_code (fine_code), .fine_therm (fine_therm),
        .fine_bin (fine_bin), .at_rail (at_rail)
    );

    task automatic preset(input logic [7:0] int_part, input logic [7:0] frac_part);
        @(negedge clk);
        preset_int  = int_part;
        preset_frac = frac_part;
        load        = 1'b1;
        @(negedge clk);
        load        = 1'b0;
    endtask

    localparam int UNITS = 4096;              // units of the integral port a fine LSB
    localparam int FULL  = 1048576;           // units of the whole integral, 2^20

    // One decision at the gains given, returning the integral's move in 2^-20
    // LSB.
    task automatic one_step(input bit decision, input int kp, input int ki, input int m, output int moved);
        int start;
        kp_shift     = 4'(kp);
        ki_shift     = 4'(ki);
        mantissa     = 2'(m);
        start        = int'(dut.integral_full);
        early        = decision;
        run          = 1'b1;
        @(negedge clk);
        run          = 1'b0;
        moved        = int'(dut.integral_full) - start;
    endtask

    task automatic step_from(input int int_part, input int frac_part, input bit decision,
                             input int kp, input int ki, input int m, input int expected, input string what);
        int moved;
        run = 1'b0;
        preset(8'(int_part), 8'(frac_part));
        one_step(decision, kp, ki, m, moved);
        check(moved == expected, $sformatf("%s: step %0d units, expected %0d", what, moved, expected));
    endtask

    // The ring's phase lead grows by the code's distance below the lock code
    // (LSB-cycles), and the decision of each cycle sees the code of the one
    // before. The loop holds coarse gear for 640 cycles, shifts gears on the
    // schedule and runs 1600 cycles in fine gear.
    real lead, coarse_mean, fine_start, worst_fine;

    task automatic close_loop(input real lock_code);
        real total;
        int  schedule;
        schedule    = 9 * u_gear.STEP_CYCLES;
        run = 1'b0;
        preset(8'($rtoi(lock_code)), 8'd0);
        scheduled   = 1'b1;
        hold_coarse = 1'b1;
        lead        = 0.0;
        total       = 0.0;
        worst_fine  = 0.0;
        fine_start  = -1.0;
        early       = 1'b0;
        run         = 1'b1;
        for (int n = 0; n < 640 + schedule + 1600; n++) begin
            if (n == 640)
                hold_coarse = 1'b0;
            @(posedge clk);
            #1;
            lead  = lead + (lock_code - real'(fine_code));
            early = (lead > 0.0);
            if (n >= 640 - 256 && n < 640)
                total += real'(integral) / UNITS;
            if (fine_gear && fine_start < 0.0)
                fine_start = real'(integral) / UNITS;
            if (fine_gear && n >= 640 + schedule + 200 && (lead > worst_fine || -lead > worst_fine))
                worst_fine = (lead > 0.0) ? lead : -lead;
        end
        run         = 1'b0;
        scheduled   = 1'b0;
        hold_coarse = 1'b0;
        coarse_mean = total / 256.0;
        $display("lock code %.2f: coarse integral %.3f, at fine gear %.3f, worst fine lead %.2f LSB-cycles",
                 lock_code, coarse_mean, fine_start, worst_fine);
    endtask

    // Model of the decode: ft[i] = 1 for i < code/16, fb = code % 16.
    function automatic logic [14:0] therm_of(input int code);
        logic [14:0] value;
        for (int i = 0; i < 15; i++)
            value[i] = (i < code / 16);
        return value;
    endfunction

    real  mean, expected;
    int   total;
    int   fractions [4] = '{1, 90, 128, 255};
    int   moved;
    real  targets [3] = '{128.3, 250.3, 4.7};

    initial begin
        repeat (3) @(posedge clk);
        rst_n = 1'b1;

        // THERMOMETER DECODE
        for (int code = 0; code < 256; code++) begin
            preset(8'(code), 8'd0);
            check(fine_code == 8'(code) && fine_therm == therm_of(code) && fine_bin == 4'(code % 16),
                  $sformatf("decode of %0d: therm %015b bin %0d", code, fine_therm, fine_bin));
        end

        // SIGN
        // One early decision in coarse gear must raise the code by about Kp.
        preset(8'd128, 8'd0);
        run   = 1'b1;
        early = 1'b1;
        @(negedge clk);
        check(fine_code >= 8'd144 && fine_code <= 8'd145, $sformatf("early raises the code: %0d", fine_code));
        check(integral == 20'h80200, "early raises the integral by Ki");
        early = 1'b0;
        @(negedge clk);
        check(fine_code >= 8'd111 && fine_code <= 8'd112, $sformatf("late lowers the code: %0d", fine_code));
        check(integral == 20'h80000, "late lowers the integral by Ki");

        // SATURATION
        // The last 16 LSB to a rail close with a time constant of Kp/Ki, 128
        // cycles, because the output no longer takes the whole of Kp there.
        early = 1'b1;
        repeat (3000) @(negedge clk);
        check(integral == 20'hFF000 && fine_code == 8'd255 && at_rail, "integral and code stop at 255");
        check(fine_therm == 15'h7FFF && fine_bin == 4'd15, "decode at 255");
        early = 1'b0;
        @(negedge clk);
        check(fine_code >= 8'd238 && fine_code <= 8'd239 && !at_rail, "leaves the top rail by Kp");
        repeat (4000) @(negedge clk);
        check(integral == 20'd0 && fine_code == 8'd0 && at_rail, "integral and code stop at 0");
        check(fine_therm == 15'h0000 && fine_bin == 4'd0, "decode at 0");
        early = 1'b1;
        repeat (3) @(negedge clk);
        check(integral == 20'h00600 && !at_rail, "leaves the bottom rail by Ki");

        // SIGMA-DELTA AVERAGE
        // Alternating decisions in fine gear move the output between
        // I - 4/4096 - 1/8 and I + 1/8, whose mean is I - 2/4096.
        kp_shift = 4'd7;
        ki_shift = 4'd7;
        foreach (fractions[k]) begin
            run = 1'b0;
            preset(8'd100, 8'(fractions[k]));
            run   = 1'b1;
            total = 0;
            for (int n = 0; n < 16384; n++) begin
                early = n[0];
                @(negedge clk);
                total += fine_code;
            end
            mean     = real'(total) / 16384.0;
            expected = 100.0 + (fractions[k] * 16.0 - 2.0) / 4096.0;
            check(mean > expected - 2.0e-4 && mean < expected + 2.0e-4,
                  $sformatf("dither mean %.6f, expected %.6f", mean, expected));
        end

        // HOLD
        // A frozen output of 77 + 1/2 dithers between 77 and 78 whatever the
        // decisions, and the integral does not move.
        run = 1'b0;
        preset(8'd77, 8'd128);
        run   = 1'b1;
        hold  = 1'b1;
        total = 0;
        for (int n = 0; n < 64; n++) begin
            early = n[1];
            @(negedge clk);
            total += fine_code;
            check(fine_code >= 8'd77 && fine_code <= 8'd78 && integral == {8'd77, 8'd128, 4'd0},
                  $sformatf("hold keeps the output at 77.5, read code %0d", fine_code));
        end
        check(total == 64 * 77 + 32, $sformatf("hold dithers to a mean of 77.5, sum %0d", total));

        // STEPS AWAY FROM THE ENDS
        // Exactly Ki, including gains whose ratio is not 128.
        hold = 1'b0;
        step_from(128, 0, 1'b1, 0, 0, 0, 131072, "coarse early at 128");
        step_from(128, 0, 1'b0, 7, 7, 0, -1024, "Kp 1/8, Ki 1/1024, late at 128");
        step_from(128, 0, 1'b1, 1, 3, 0, 16384, "Kp 8, Ki 1/64, early at 128");
        step_from(128, 0, 1'b0, 4, 1, 0, -65536, "Kp 1, Ki 1/16, late at 128");

        // MANTISSA
        // Kp 5/128 and Ki 5/16384: 320 units of Ki and an
        // output 40960 units above the integral. A mantissa of 1 gives 256
        // and 32768, one of 3/2 gives 384 and 49152.
        step_from(128, 0, 1'b1, 9, 9, 1, 320, "Kp 5/128, Ki 5/16384, early at 128");
        check(int'(dut.output_next) - int'(dut.integral_next) == 40960,
              $sformatf("Kp 5/128: output %0d units above the integral, expected 40960",
                        int'(dut.output_next) - int'(dut.integral_next)));
        step_from(128, 0, 1'b0, 9, 9, 1, -320, "Kp 5/128, Ki 5/16384, late at 128");
        step_from(128, 0, 1'b1, 9, 9, 0, 256, "fine shifts with a mantissa of 1 early at 128");
        step_from(128, 0, 1'b1, 9, 9, 2, 384, "Kp 3/64, Ki 3/8192, early at 128");
        step_from(128, 0, 1'b1, 10, 10, 3, 224, "Kp 7/256, Ki 7/32768, early at 128");
        preset(8'd128, 8'd0);
        for (int n = 0; n < 16384; n++)
            one_step(1'b1, 9, 9, 1, moved);
        check(dut.integral_full == 28'(133) * 28'(FULL),
              $sformatf("16384 steps of 5/16384 add exactly 5 LSB, integral %0d", dut.integral_full));
        step_from(128, 0, 1'b0, 15, 0, 0, -512, "Ki 1/8 above Kp 1/2048 is cut to Kp");

        // STEPS NEAR THE ENDS
        // From 250.0 only 5 of coarse Kp's 16 LSB fit, so the integral takes
        // 5/128 LSB (40960 units) toward the top and the whole Ki away from
        // it. With a mantissa of 7/4 Kp is 28 LSB and the same 5 LSB fit.
        step_from(250, 0, 1'b1, 0, 0, 0, 40960, "coarse early at 250");
        check(fine_code == 8'd255, $sformatf("early code at 250 is %0d", fine_code));
        step_from(250, 0, 1'b0, 0, 0, 0, -131072, "coarse late at 250");
        check(fine_code == 8'd233 || fine_code == 8'd234, $sformatf("late code at 250 is %0d", fine_code));
        step_from(250, 0, 1'b1, 1, 3, 0, 10240, "Kp 8, Ki 1/64, early at 250");
        step_from(250, 0, 1'b1, 0, 0, 3, 40960, "Kp 28, Ki 7/32, early at 250");
        step_from(250, 0, 1'b0, 0, 0, 3, -229376, "Kp 28, Ki 7/32, late at 250");
        step_from(3, 0, 1'b0, 0, 0, 0, -24576, "coarse late at 3");
        step_from(3, 0, 1'b1, 0, 0, 0, 131072, "coarse early at 3");

        // ROUNDING AT THE RAILS
        // 4096 units from either end, Kp 1/8 does not fit and the step is
        // 4096/128 = 32 units. Each step rounds away from zero, so the rail
        // is still reached, the last steps being one unit.
        step_from(254, 255, 1'b1, 7, 7, 0, 32, "fine early 4096 units below the top");
        for (int n = 0; n < 700; n++)
            one_step(1'b1, 7, 7, 0, moved);
        check(integral == 20'hFF000 && at_rail, $sformatf("top reached, integral %05h", integral));
        one_step(1'b1, 0, 0, 0, moved);
        check(moved == 0 && integral == 20'hFF000, "the top holds");
        step_from(0, 1, 1'b0, 7, 7, 0, -32, "fine late 4096 units above the bottom");
        for (int n = 0; n < 700; n++)
            one_step(1'b0, 7, 7, 0, moved);
        check(integral == 20'd0 && at_rail, $sformatf("bottom reached, integral %05h", integral));

        // LOCK CODES AT BOTH ENDS AND IN THE MIDDLE
        // The integral must settle on the lock code in coarse gear, so that
        // fine gear starts without a slewing phase.
        foreach (targets[k]) begin
            close_loop(targets[k]);
            check(coarse_mean > targets[k] - 0.25 && coarse_mean < targets[k] + 0.25,
                  $sformatf("lock code %.2f: coarse gear integral %.3f", targets[k], coarse_mean));
            check(fine_start > targets[k] - 0.25 && fine_start < targets[k] + 0.25,
                  $sformatf("lock code %.2f: integral %.3f at fine gear", targets[k], fine_start));
            check(worst_fine < 4.0,
                  $sformatf("lock code %.2f: fine gear phase reached %.2f LSB-cycles", targets[k], worst_fine));
        end

        finish("tb_loop_filter");
    end

endmodule
