`timescale 1ps/1ps

// The loop bench's co-simulation wrapper reads later register writes from
// files that the bench leaves while ngspice is paused. Here the bench's part
// is played by this testbench, which writes the files between clock edges.
module tb_cosim_host;

    `include "checks.svh"

    logic        clk = 1'b0, rst_n = 1'b0, early = 1'b0, div_clk = 1'b0;
    logic [29:0] cosim_out;
    int          file, ends;

    always #5000 clk = ~clk;

    cosim_top host (.cosim_in({clk, rst_n, early, div_clk}), .cosim_out(cosim_out));

    // the code on the wrapper's outputs: thermometer count times 16 plus the binary part
    function automatic int code();
        return 16 * $countones(cosim_out[22:8]) + cosim_out[7:4];
    endfunction

    initial begin
        #1 host.poll_writes = 1'b1;     // as +writes would set it
        repeat (3) @(posedge clk);
        rst_n = 1'b1;
        repeat (20) @(posedge clk);
        check(host.dut.u_regs.fine_int == 8'd128, "FINE still at its reset value before any file");

        // Written in the low half of cycle 22 and read at edge 23: the host puts the writes
        // on the bus at edges 26, 27 and 28, and the registers take each one an edge later.
        @(negedge clk);
        file = $fopen("logic_writes_1.txt", "w");
        $fwrite(file, "26 10 77\n27 3 131\n28 4 26\n");
        $fclose(file);
        repeat (4) @(posedge clk);
        #1 check(host.dut.u_regs.fine_int == 8'd128 && host.dut.u_regs.frac_staged == 8'd0,
                 "nothing written before edge 27");
        @(posedge clk);
        #1 check(host.dut.u_regs.frac_staged == 8'd77 && host.dut.u_regs.fine_int == 8'd128,
                 "fraction staged alone at edge 27");
        @(posedge clk);
        #1 check(host.dut.u_regs.fine_int == 8'd131 && host.dut.u_regs.fine_frac == 8'd77,
                 $sformatf("FINE 131 and fraction 77 at edge 28, read %0d and %0d",
                           host.dut.u_regs.fine_int, host.dut.u_regs.fine_frac));
        check(!host.dut.u_regs.hold, "GEAR (hold) not yet written at edge 28");
        @(posedge clk);
        #1 check(host.dut.u_regs.track_presets && host.dut.u_regs.hold, "GEAR (track and hold) written at edge 29");
        repeat (3) @(posedge clk);
        #1 check(code() == 131 || code() == 132,
                 $sformatf("code held at 131 + 77/256 on the outputs, read %0d", code()));

        // The second file is read after the first, which is not read twice.
        @(negedge clk);
        file = $fopen("logic_writes_2.txt", "w");
        $fwrite(file, "40 3 90\n");
        $fclose(file);
        repeat (10) @(posedge clk);
        #1 check(host.dut.u_regs.fine_int == 8'd90, "second file applied on cycle 40");
        check(host.later_cycle.size() == 0, "no writes left queued");

        // A file that lists a cycle already passed ends the simulation.
        @(negedge clk);
        file = $fopen("logic_writes_3.txt", "w");
        $fwrite(file, "3 3 100\n");
        $fclose(file);
        ends = 1;
        @(posedge clk);
        #1 $display("FAIL a write for a passed cycle did not end the simulation");
        $fatal(1, "FAIL tb_cosim_host");
    end

    // cosim_top calls $finish on a bad file; the verdict is given here then.
    final begin
        if (ends == 1 && failures == 0)
            $display("PASS tb_cosim_host");
    end

endmodule
