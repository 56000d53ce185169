`timescale 1ns/1ps

module tb_lock_rules;

    `include "checks.svh"

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        early = 1'b0;
    logic        window_done = 1'b0;
    logic [11:0] window_count = 12'd128;
    logic [11:0] edge_total = 12'd0;
    logic        rail_touched = 1'b0;
    logic        lock, loss, run_fail;
    logic [7:0]  run;
    logic signed [7:0] slip;
    int          losses = 0;

    always #5 clk = ~clk;

    lock_detect dut (
        .clk (clk), .rst_n (rst_n), .enable (1'b1), .fine_gear (1'b1), .coarse_gear (1'b0),
        .early (early), .window_done (window_done), .window_count (window_count),
        .edge_total (edge_total), .rail_touched (rail_touched), .hop_failed (1'b0),
        .lock (lock), .loss (loss), .run_fail (run_fail), .run (run), .slip (slip)
    );

    // Two edges a cycle keep the slip count still, so the window rules are
    // seen apart from slips. Decisions alternate.
    always @(posedge clk) begin
        edge_total <= edge_total + 12'd2;
        early      <= ~early;
        if (loss)
            losses++;
    end

    // One 64-cycle window that ends with the given count.
    task automatic window(input int count, input bit rail = 1'b0);
        repeat (63) @(negedge clk);
        window_count = 12'(count);
        rail_touched = rail;
        window_done  = 1'b1;
        @(negedge clk);
        window_done  = 1'b0;
        rail_touched = 1'b0;
    endtask

    initial begin
        repeat (2) @(negedge clk);
        rst_n = 1'b1;

        // NO LOCK WHILE THE COUNT IS WRONG
        // Good and bad windows in turn never give two good ones in a row.
        for (int n = 0; n < 6; n++)
            window(n % 2 == 0 ? 130 : 128);
        check(!lock, "no lock with every other window two off");
        window(126);
        window(125);
        check(!lock, "no lock with windows two and three short");

        // A GOOD WINDOW ON A RAIL
        window(128);
        window(129, 1'b1);
        check(!lock, "no lock when the integral reaches a rail");

        // LOCK ON TWO GOOD WINDOWS
        window(127);
        check(!lock, "one good window is not lock");
        window(129);
        check(lock, "two good windows within one give lock");

        // ONE BAD WINDOW, THEN TWO
        window(130);
        check(lock, "one window two off keeps lock");
        window(128);
        window(126);
        check(lock, "a bad window after a good one keeps lock");
        window(131);
        @(negedge clk);
        check(!lock && losses == 1, $sformatf("two bad windows in a row lose lock, losses %0d", losses));

        finish("tb_lock_rules");
    end

endmodule
