`timescale 1ns/1ps

module tb_wait;

    `include "ctrl_harness.svh"

    initial {rst_n, early, div_clk} = 3'b000;

    localparam logic [3:0] CTRL = 4'd0;
    localparam logic [3:0] GEAR = 4'd4;
    localparam logic [3:0] WAIT = 4'd13;
    localparam logic [7:0] ENABLE  = 8'b0000_0101;   // divide by 8
    localparam logic [7:0] RESTART = 8'b0000_1101;
    localparam logic [7:0] SEARCH  = 8'b0000_0100;   // GEAR at reset
    localparam logic [7:0] PRESETS = 8'b0001_1010;   // forced fine, track from presets, hold
    localparam real        CYCLE_NS = 10.0;

    // EDGE TIMES
    realtime bias_on, ring_on, divider_on, divider_off;
    int      ring_starts, releases;

    always @(posedge bias_en)  bias_on = $realtime;
    always @(negedge div_rstb) divider_off = $realtime;

    always @(posedge dco_en) begin
        ring_on = $realtime;
        ring_starts++;
    end

    always @(posedge div_rstb) begin
        divider_on = $realtime;
        releases++;
    end

    // Empty when the second edge follows the first by the expected number of
    // reference cycles, otherwise what was seen.
    function automatic string delay_error(input string what, input realtime from, input realtime to,
                                          input real cycles);
        realtime expected = cycles * CYCLE_NS;

        if (to < from || to - from > expected + 0.5 || to - from < expected - 0.5)
            return $sformatf("%s %.1f ns after, expected %.1f ns", what, to - from, expected);
        return "";
    endfunction

    task automatic expect_delay(input string what, input realtime from, input realtime to, input real cycles);
        string error = delay_error(what, from, to, cycles);
        check(error == "", error);
    endtask

    // START
    // Enables and runs until the divider is released, 80 cycles at most.
    task automatic enable_until_release();
        {ring_starts, releases} = '0;
        write_reg(CTRL, ENABLE);
        for (int cycle = 0; cycle < 80 && !div_rstb; cycle++)
            @(negedge clk);
    endtask

    // From off, with WAIT and GEAR written before the enable.
    task automatic start(input logic [7:0] wait_value, input logic [7:0] gear);
        write_reg(CTRL, 8'd0);
        repeat (3) @(negedge clk);
        write_reg(WAIT, wait_value);
        write_reg(GEAR, gear);
        enable_until_release();
    endtask

    // One start: bias to ring, ring to divider release, and one edge each.
    task automatic expect_start(input string label, input real bias_cycles, input real release_cycles);
        check(div_rstb && ring_starts == 1 && releases == 1,
              $sformatf("%s: ring enabled %0d times, divider released %0d times", label, ring_starts, releases));
        expect_delay({label, ": dco_en after bias_en"}, bias_on, ring_on, bias_cycles);
        expect_delay({label, ": div_rstb after dco_en"}, ring_on, divider_on, release_cycles);
    endtask

    // Waits for the divider to enter reset and leave it again, 40 cycles at most.
    task automatic wait_reset_and_release();
        for (int cycle = 0; cycle < 40 && div_rstb; cycle++)
            @(negedge clk);
        for (int cycle = 0; cycle < 40 && !div_rstb; cycle++)
            @(negedge clk);
    endtask

    logic [7:0] value;

    initial begin
        repeat (3) @(posedge clk);
        rst_n = 1'b1;

        // RESET VALUE
        read_reg(WAIT, value);
        check(value == 8'h48, $sformatf("WAIT resets to 48, read %02h", value));

        // DEFAULTS
        // 16 cycles of bias and 4 of ring from the reset value. After a search
        // start the divider leaves reset on the falling edge, half a cycle later.
        enable_until_release();
        expect_start("defaults, search", 16, 4.5);
        start(8'h48, PRESETS);
        expect_start("defaults, presets", 16, 4);

        // CHECKER REJECTS
        // The same edges against expectations one cycle off, and against an
        // edge from before the start, must be reported.
        check(delay_error("late", bias_on, ring_on, 17) != "", "a bias wait of 17 cycles is not flagged");
        check(delay_error("early", bias_on, ring_on, 15) != "", "a bias wait of 15 cycles is not flagged");
        check(delay_error("late", ring_on, divider_on, 5) != "", "a ring wait of 5 cycles is not flagged");
        check(delay_error("early", ring_on, divider_on, 3) != "", "a ring wait of 3 cycles is not flagged");
        check(delay_error("stale", divider_on, bias_on, 0) != "", "an edge before the start is not flagged");

        // WRITTEN WAITS
        start(8'h12, PRESETS);
        read_reg(WAIT, value);
        check(value == 8'h12, $sformatf("WAIT reads back 12, read %02h", value));
        expect_start("bias 2, ring 1, presets", 4, 1);
        start(8'h12, SEARCH);
        expect_start("bias 2, ring 1, search", 4, 1.5);
        start(8'hFF, PRESETS);
        expect_start("bias 15, ring 15", 30, 15);

        // ZERO WAITS
        // Both states still last one cycle.
        start(8'h00, PRESETS);
        expect_start("bias 0, ring 0, presets", 1, 1);
        start(8'h30, SEARCH);
        expect_start("bias 0, ring 3, search", 1, 3.5);

        // WRITE DURING A WAIT
        // A write in the bias wait leaves this start alone, and the next
        // restart takes the new ring wait.
        write_reg(CTRL, 8'd0);
        write_reg(WAIT, 8'h48);
        write_reg(GEAR, PRESETS);
        fork
            enable_until_release();
            begin
                wait (bias_en);
                repeat (2) @(negedge clk);
                check(bias_en && !dco_en, "write lands in the bias wait");
                write_reg(WAIT, 8'h21);
            end
        join
        expect_start("written during the bias wait", 16, 4);

        repeat (10) @(negedge clk);
        check(seq_state == COARSE, $sformatf("coarse hold before the restart, state %0d", seq_state));
        write_reg(CTRL, RESTART);
        wait_reset_and_release();
        check(releases == 2 && ring_starts == 1, $sformatf("restart: divider released %0d times, ring enabled %0d times",
                                                           releases, ring_starts));
        expect_delay("restart: divider held in reset", divider_off, divider_on, 2);

        // A write in the ring wait after a restart waits for the next one.
        repeat (10) @(negedge clk);
        write_reg(CTRL, RESTART);
        write_reg(WAIT, 8'h68);
        check(seq_state == RING && !div_rstb, $sformatf("write lands in the ring wait, state %0d", seq_state));
        wait_reset_and_release();
        expect_delay("written during the ring wait", divider_off, divider_on, 2);
        repeat (10) @(negedge clk);
        write_reg(CTRL, RESTART);
        wait_reset_and_release();
        expect_delay("restart after the write", divider_off, divider_on, 6);
        check(ring_starts == 1 && releases == 4 && bias_en && dco_en,
              $sformatf("restarts keep bias and ring on: ring enabled %0d times, divider released %0d times",
                        ring_starts, releases));

        finish("tb_wait");
    end

endmodule
