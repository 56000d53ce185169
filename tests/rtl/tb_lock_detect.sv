`timescale 1ns/1ps

module tb_lock_detect;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        early = 1'b0;
    logic        div_clk = 1'b0;
    logic        reg_sel = 1'b0;
    logic        reg_write = 1'b0;
    logic [3:0]  reg_addr = 4'd0;
    logic [7:0]  reg_wdata = 8'd0;
    logic [7:0]  reg_rdata;
    logic        bias_en, dco_en, div_rstb, lock;
    logic [4:0]  band;
    logic [14:0] fine_therm;
    logic [3:0]  fine_bin;
    logic [1:0]  ratio;
    int          failures = 0;
    realtime     div_half = 5.0;
    bit          div_pause = 1'b0;

    localparam logic [7:0] GEAR_SCHEDULE = 8'b0000_1100;   // shift, track presets
    localparam logic [7:0] GEAR_COARSE   = 8'b0000_1101;
    localparam logic [7:0] GEAR_FINE     = 8'b0000_1110;

    always #5 clk = ~clk;

    // In lock the divider runs at the reference rate, here 3 ns behind it.
    initial begin
        #3;
        forever begin
            #(div_half);
            if (!div_pause)
                div_clk = ~div_clk;
        end
    end

    riedge_ctrl dut (
        .clk (clk), .rst_n (rst_n), .early (early), .div_clk (div_clk),
        .reg_sel (reg_sel), .reg_write (reg_write), .reg_addr (reg_addr),
        .reg_wdata (reg_wdata), .reg_rdata (reg_rdata),
        .bias_en (bias_en), .dco_en (dco_en), .band (band), .fine_therm (fine_therm),
        .fine_bin (fine_bin), .ratio (ratio), .div_rstb (div_rstb), .lock (lock)
    );

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            $display("FAIL %s", what);
            failures++;
        end
    endtask

    task automatic write_reg(input logic [3:0] addr, input logic [7:0] data);
        @(negedge clk);
        reg_sel   = 1'b1;
        reg_write = 1'b1;
        reg_addr  = addr;
        reg_wdata = data;
        @(negedge clk);
        reg_sel   = 1'b0;
        reg_write = 1'b0;
    endtask

    task automatic read_reg(input logic [3:0] addr, output logic [7:0] data);
        @(negedge clk);
        reg_sel   = 1'b1;
        reg_write = 1'b0;
        reg_addr  = addr;
        @(negedge clk);
        reg_sel   = 1'b0;
        data      = reg_rdata;
    endtask

    // COARSE GEAR MONITOR
    // Lock may only rise in fine gear, and must be gone one cycle after
    // the gear leaves fine.
    logic lock_last = 1'b0, fine_last = 1'b0;

    always @(posedge clk) begin
        if (lock && !lock_last && !fine_last)
            check(1'b0, $sformatf("lock rose in coarse gear at %0t", $realtime));
        lock_last <= lock;
        fine_last <= dut.fine_gear;
    end

    always @(negedge clk)
        if (lock && !dut.fine_gear && !fine_last)
            check(1'b0, $sformatf("lock held in coarse gear at %0t", $realtime));

    // Alternating decisions keep every run at 1.
    bit alternate = 1'b1;

    always @(negedge clk)
        if (alternate)
            early <= ~early;

    task automatic wait_lock(input int cycles, output bit seen);
        seen = 1'b0;
        for (int n = 0; n < cycles && !seen; n++) begin
            @(negedge clk);
            seen = lock;
        end
    endtask

    logic [7:0] value;
    bit         seen;
    int         lock_cycles;

    initial begin
        repeat (3) @(posedge clk);
        rst_n = 1'b1;

        // SCHEDULE THEN LOCK
        write_reg(4'd4, GEAR_SCHEDULE);
        write_reg(4'd0, 8'b0000_0101);
        wait (dut.track);
        lock_cycles = 0;
        while (!lock && lock_cycles < 1000) begin
            @(negedge clk);
            lock_cycles++;
        end
        check(lock, "lock after the gear shift");
        check(lock_cycles >= 224 + 64, $sformatf("lock after %0d cycles of tracking, not before the shift and one window", lock_cycles));
        read_reg(4'd1, value);
        check(value[0] == 1'b1 && value[6:4] == 3'd3, $sformatf("STATUS shows lock in tracking, read %02h", value));

        // FORCED COARSE
        write_reg(4'd4, GEAR_COARSE);
        repeat (2) @(negedge clk);
        check(!lock, "lock drops in forced coarse gear");
        wait_lock(2000, seen);
        check(!seen, "no lock over 2000 cycles of forced coarse gear");

        // FORCED FINE
        write_reg(4'd4, GEAR_FINE);
        wait_lock(200, seen);
        check(seen, "lock within three windows of forced fine gear");

        // ONE WINDOW OF LONG RUNS
        @(posedge dut.window_done);
        @(negedge clk);
        alternate = 1'b0;
        early     = 1'b1;
        repeat (56) @(negedge clk);
        alternate = 1'b1;
        repeat (200) begin
            @(negedge clk);
            check(lock, "one window of long runs keeps lock");
        end

        // TWO WINDOWS OF LONG RUNS
        alternate = 1'b0;
        early     = 1'b1;
        wait_lock(1, seen);
        for (int n = 0; n < 200 && lock; n++)
            @(negedge clk);
        check(!lock, "two windows of long runs lose lock");
        alternate = 1'b1;
        read_reg(4'd1, value);
        check(value[1] == 1'b1, $sformatf("loss of lock is sticky, STATUS %02h", value));
        write_reg(4'd1, 8'b0000_0010);
        read_reg(4'd1, value);
        check(value[1] == 1'b0, $sformatf("loss of lock clears on write 1, STATUS %02h", value));

        // RELOCK AFTER RESTART
        wait_lock(400, seen);
        check(seen, "relock after the restart from loss of lock");

        // INTEGRAL AT A RANGE END
        // Hold keeps the integral pinned at 255 while the decisions stay
        // short, so only the rail test can see it.
        write_reg(4'd4, GEAR_FINE | 8'b0001_0000);
        write_reg(4'd3, 8'd255);
        for (int n = 0; n < 200 && lock; n++)
            @(negedge clk);
        check(!lock, "a window at the top of the range loses lock");
        wait_lock(400, seen);
        check(!seen, "no lock while the integral sits at the top");
        write_reg(4'd4, GEAR_FINE);
        write_reg(4'd3, 8'd128);
        wait_lock(400, seen);
        check(seen, "relock once the integral leaves the top");

        // ONE WINDOW WITH A COUNT ERROR
        // A divider pause of one period drops two edges from one window.
        @(posedge dut.window_done);
        #20;
        div_pause = 1'b1;
        #10;
        div_pause = 1'b0;
        repeat (300) begin
            @(negedge clk);
            check(lock, "one window with a count error keeps lock");
        end

        // FREQUENCY ERROR
        // A divider 2% slow gives 125 or 126 edges a window.
        div_half = 5.1;
        for (int n = 0; n < 250 && lock; n++)
            @(negedge clk);
        check(!lock, "two windows with a count error of 2 or more lose lock");
        wait_lock(1000, seen);
        check(!seen, "no lock with a 2% frequency error");

        // STEADY DECISIONS BEFORE TRACKING
        // The sampler gives a steady decision while the divider is held, which
        // must not count as a run once tracking starts.
        div_half  = 5.0;
        alternate = 1'b0;
        early     = 1'b0;
        write_reg(4'd4, GEAR_FINE);
        write_reg(4'd0, 8'b0000_1101);
        wait (!dut.track);
        repeat (2) @(negedge clk);
        while (!dut.track) begin
            if (dut.u_lock_detect.longest_run != 8'd0)
                check(1'b0, $sformatf("no run is counted before tracking, longest %0d at %0t",
                                      dut.u_lock_detect.longest_run, $realtime));
            @(negedge clk);
        end
        repeat (3) @(negedge clk);
        check(dut.u_lock_detect.longest_run <= 8'd3,
              $sformatf("runs start with tracking, longest %0d three cycles in", dut.u_lock_detect.longest_run));
        alternate = 1'b1;
        wait_lock(200, seen);
        check(seen, "lock within three windows of tracking after steady decisions before it");

        if (failures == 0) begin
            $display("PASS tb_lock_detect");
            $finish;
        end else begin
            $fatal(1, "FAIL tb_lock_detect: %0d failures", failures);
        end
    end

endmodule
