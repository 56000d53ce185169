// Replays a stimulus file through the loop filter and writes its outputs after every edge.
`timescale 1ns/1ps
module tb_filter_replay;

    logic        clk = 1'b0, rst_n = 1'b1;
    logic        early = 1'b0, run = 1'b0, hold = 1'b0, load = 1'b0;
    logic [3:0]  kp_shift = 4'd0, ki_shift = 4'd0;
    logic [1:0]  mantissa = 2'd0;
    logic [7:0]  preset_int = 8'd0, preset_frac = 8'd0;
    logic [19:0] integral;
    logic [7:0]  fine_code;
    logic [14:0] fine_therm;
    logic [3:0]  fine_bin;
    logic        at_rail;

    loop_filter dut (.*);

    string  stimulus, result;
    integer fin, fout, count;
    integer e, r, h, kp, ki, m, l, pi, pf;

    initial begin
        if (!$value$plusargs("stimulus=%s", stimulus) || !$value$plusargs("result=%s", result))
            $fatal(1, "stimulus and result files needed");
        fin  = $fopen(stimulus, "r");
        fout = $fopen(result, "w");
        if (fin == 0 || fout == 0)
            $fatal(1, "cannot open the stimulus or result file");
        // a falling edge of rst_n, because an initial low is no event
        #1 rst_n = 1'b0;
        #4 rst_n = 1'b1;
        while ($fscanf(fin, "%d %d %d %d %d %d %d %d %d\n", e, r, h, kp, ki, m, l, pi, pf) == 9) begin
            {early, run, hold, load} = {e[0], r[0], h[0], l[0]};
            {kp_shift, ki_shift}     = {kp[3:0], ki[3:0]};
            mantissa                 = m[1:0];
            {preset_int, preset_frac} = {pi[7:0], pf[7:0]};
            #5 clk = 1'b1;
            #1 $fdisplay(fout, "%0d %0d %0d %0d %0d %0d", dut.integral_full, integral, fine_code, fine_therm, fine_bin,
                         at_rail);
            #4 clk = 1'b0;
        end
        $fclose(fout);
        $finish;
    end

endmodule
