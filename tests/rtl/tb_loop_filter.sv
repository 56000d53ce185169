`timescale 1ns/1ps

module tb_loop_filter;

    `include "checks.svh"

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        early = 1'b0;
    logic        run = 1'b0;
    logic        hold = 1'b0;
    logic [2:0]  kp_shift = 3'd0;
    logic [2:0]  ki_shift = 3'd0;
    logic        load = 1'b0;
    logic [7:0]  preset_int = 8'd128;
    logic [7:0]  preset_frac = 8'd0;
    logic [19:0] integral;
    logic [7:0]  fine_code;
    logic [14:0] fine_therm;
    logic [3:0]  fine_bin;
    logic        at_rail;

    always #5 clk = ~clk;

    loop_filter dut (
        .clk (clk), .rst_n (rst_n), .early (early), .run (run), .hold (hold),
        .kp_shift (kp_shift), .ki_shift (ki_shift), .load (load),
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
        early = 1'b1;
        repeat (2200) @(negedge clk);
        check(integral == 20'hFF000 && fine_code == 8'd255 && at_rail, "integral and code stop at 255");
        check(fine_therm == 15'h7FFF && fine_bin == 4'd15, "decode at 255");
        early = 1'b0;
        @(negedge clk);
        check(fine_code >= 8'd238 && fine_code <= 8'd239 && !at_rail, "leaves the top rail by Kp");
        repeat (2200) @(negedge clk);
        check(integral == 20'd0 && fine_code == 8'd0 && at_rail, "integral and code stop at 0");
        check(fine_therm == 15'h0000 && fine_bin == 4'd0, "decode at 0");
        early = 1'b1;
        repeat (3) @(negedge clk);
        check(integral == 20'h00600 && !at_rail, "leaves the bottom rail by Ki");

        // SIGMA-DELTA AVERAGE
        // Alternating decisions in fine gear move the output between
        // I - 4/4096 - 1/8 and I + 1/8, whose mean is I - 2/4096.
        kp_shift = 3'd7;
        ki_shift = 3'd7;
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

        finish("tb_loop_filter");
    end

endmodule
