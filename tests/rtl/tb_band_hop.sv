`timescale 1ns/1ps

module tb_band_hop;

    `include "ctrl_harness.svh"

    localparam real REF_NS = 10.0;
    localparam real LSB    = 0.0005;

    // Drift at 0.6 of the fine gear's reach, its Ki of 5/16384 LSB a cycle.
    localparam real DRIFT_RATE = 0.6 * 5.0 / 16384.0;

    behavioural_ring ring (
        .clk (clk), .dco_en (dco_en), .band (band), .fine_therm (fine_therm),
        .fine_bin (fine_bin), .ratio (ratio), .div_rstb (div_rstb),
        .div_clk (div_clk), .early (early)
    );

    // DRIFT AND WATCH
    // The ring speeds up by drift_rate fine LSB a cycle, so the loop needs an
    // ever higher fine code. Lock falls and the largest slip are recorded.
    real drift_rate = 0.0;
    bit  lock_fell  = 1'b0;
    int  worst_slip = 0;

    always @(posedge clk) begin
        ring.drift = ring.drift - drift_rate * LSB;
        if (lock && (dut.slip > worst_slip || -dut.slip > worst_slip))
            worst_slip = (dut.slip < 0) ? -dut.slip : dut.slip;
    end

    always @(negedge lock)
        lock_fell = 1'b1;

    // The integral just before and just after each hop, 8.8 fixed point.
    int at_hop, after_hop, step_used;

    always @(posedge clk)
        if (dut.hop) begin
            at_hop    = dut.integral[19:4];
            step_used = dut.hop_step;
            @(posedge clk);
            #1;
            after_hop = dut.integral[19:4];
        end

    // Starts from presets at start_band with the target at fine 200 and
    // waits for lock. The ring's carries take the design excess.
    task automatic start(input int start_band, input real band_step, output bit locked);
        ring.lsb       = LSB;
        ring.band_step = band_step;
        ring.carry3    = 8.0;
        ring.carry4    = 16.0;
        ring.drift     = 0.0;
        ring.t_zero    = REF_NS / (8.0 * $pow(1.0 + LSB, ring.band_position(start_band) + 200.0));
        drift_rate     = 0.0;
        rst_n = 1'b0;
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        write_reg(4'd2, 8'(start_band));
        write_reg(4'd3, 8'd200);
        write_reg(4'd4, 8'b0000_1100);
        write_reg(4'd0, 8'b0000_0101);
        locked = 1'b0;
        for (int n = 0; n < 1500 && !locked; n++) begin
            @(negedge clk);
            locked = lock;
        end
        lock_fell  = 1'b0;
        worst_slip = 0;
    endtask

    // Runs the drift until the next hop, then until fine gear is back and
    // two whole windows have been judged there.
    task automatic drift_to_hop(input int limit, output int cycles);
        logic [7:0] hops;
        hops       = hop_count;
        drift_rate = DRIFT_RATE;
        cycles = 0;
        while (hop_count == hops && cycles < limit) begin
            @(negedge clk);
            cycles++;
        end
        if (hop_count != hops) begin
            wait (seq_state == COARSE);
            wait (seq_state == TRACK && fine_gear);
            repeat (200) @(negedge clk);
        end
    endtask

    // Moves the ring so that the loop needs fine code `code` at the present
    // band and loads the filter there on the same edge, so that a test
    // reaches its next hop without a long drift.
    task automatic jump_to(input int code);
        real needed;
        needed = ring.needed_fine(band, 8, REF_NS);
        fork
            write_reg(4'd3, 8'(code));
        join_none
        wait (dut.fine_load);
        @(posedge clk);
        #1 ring.drift = (1.0 + ring.drift) * $pow(1.0 + LSB, needed - code) - 1.0;
        wait fork;
    endtask

    bit         locked;
    int         cycles;
    logic [7:0] value;
    int         fine_before;

    initial begin
        // HOP AT THE DESIGN STEP
        // The ring's band step equals the design step (72 LSB) and the hop
        // from band 10 crosses an ordinary boundary. The hop must move the
        // band up by one, keep lock with no slip, count once and measure the
        // step again.
        start(10, 72.0, locked);
        check(locked, "lock from presets at band 10, fine 200");
        read_reg(4'd12, value);
        check(value == 8'd72, $sformatf("HOPSTEP reads the design step 72 before a hop, read %0d", value));
        drift_to_hop(60000, cycles);
        check(hop_count == 8'd1 && band == 5'd11, $sformatf("one hop to band 11 after %0d cycles of drift, band %0d, hops %0d", cycles, band, hop_count));
        check(step_used == 72 * 256 && at_hop - after_hop >= step_used - 4 && at_hop - after_hop <= step_used + 4,
              $sformatf("first hop moves the integral by 72, %.2f to %.2f", at_hop / 256.0, after_hop / 256.0));
        check(!lock_fell && lock, "lock held through the hop");
        check(worst_slip <= 1, $sformatf("slip count moved by %0d through the hop", worst_slip));
        read_reg(4'd1, value);
        check(value[3] && value[6] && !value[5], $sformatf("STATUS flags a first hop, no longer busy, read %02h", value));
        read_reg(4'd11, value);
        check(value == 8'd1, $sformatf("HOPS reads 1, read %0d", value));
        read_reg(4'd12, value);
        check(value >= 8'd70 && value <= 8'd74, $sformatf("HOPSTEP measured near 72, read %0d", value));
        write_reg(4'd11, 8'd0);
        write_reg(4'd1, 8'b0100_1000);
        read_reg(4'd1, value);
        check(value[3] == 1'b0 && value[6] == 1'b0 && hop_count == 8'd0, $sformatf("hop flag and count clear, STATUS %02h, hops %0d", value, hop_count));
        $display("band_hop: design_step_hop_after_cycles = %0d worst_slip = %0d", cycles, worst_slip);

        // HOP WITH A SMALLER STEP
        // A ring step of 64 LSB leaves the first hop 8 LSB off. Lock must
        // hold and HOPSTEP must read the measured 64, stored for 10|11 alone.
        start(10, 64.0, locked);
        check(locked, "lock from presets with a 64 LSB band step");
        drift_to_hop(60000, cycles);
        check(hop_count == 8'd1 && band == 5'd11, $sformatf("one hop with a 64 LSB step, band %0d, hops %0d", band, hop_count));
        check(!lock_fell && lock, "lock held through a hop 8 LSB off");
        check(worst_slip <= 1, $sformatf("slip count moved by %0d through a hop 8 LSB off", worst_slip));
        read_reg(4'd12, value);
        check(value >= 8'd62 && value <= 8'd66, $sformatf("HOPSTEP measured near 64, read %0d", value));
        $display("band_hop: small_step_hop_after_cycles = %0d worst_slip = %0d hop_step = %0d", cycles, worst_slip, value);

        // HOP BACK AT THE MEASURED STEP
        // The ring moves so that band 11 needs fine 40, and the hop down
        // across 10|11 takes the measured 64 and the re-entry gear.
        write_reg(4'd1, 8'b1100_1000);
        jump_to(40);
        drift_rate = 0.0;
        wait (hop_count == 8'd2);
        repeat (3) @(negedge clk);
        check(band == 5'd10 && seq_state == REENTER, $sformatf("hop down to band 10 in re-entry, band %0d, state %0d", band, seq_state));
        check(hop_busy, "hop_busy from the hop");
        check(step_used >= 62 * 256 && step_used <= 66 * 256
              && after_hop - at_hop >= step_used - 4 && after_hop - at_hop <= step_used + 4,
              $sformatf("measured hop moves the integral by the measured step, %.2f to %.2f with step %.2f",
                        at_hop / 256.0, after_hop / 256.0, step_used / 256.0));
        repeat (2) @(negedge clk);
        check(dut.kp_shift == 4'd3 && dut.ki_shift == 4'd3, $sformatf("re-entry gear Kp 2, shifts %0d and %0d", dut.kp_shift, dut.ki_shift));
        cycles = 0;
        while (!fine_gear && cycles < 2000) begin
            @(negedge clk);
            check(hop_busy, "hop_busy holds until fine gear");
            cycles++;
        end
        check(cycles >= 256 + 4 * 64 - 4 && cycles <= 256 + 4 * 64 + 4,
              $sformatf("fine gear %0d cycles after the measured hop, expected 512", cycles));
        @(negedge clk);
        check(!hop_busy, "hop_busy clears with fine gear");
        read_reg(4'd1, value);
        check(value[3] && !value[6] && !value[5], $sformatf("STATUS: a hop, not a first hop, not busy, read %02h", value));
        repeat (200) @(negedge clk);
        check(!lock_fell && lock, "lock held through the measured hop");
        check(worst_slip <= 1, $sformatf("slip count moved by %0d through the measured hop", worst_slip));
        $display("band_hop: measured_hop_fine_after_cycles = %0d", cycles);

        // NO BORROWED STEP
        // Band 10 needs fine 215 now, so the next hop crosses 10|11 again
        // with the measured step. From band 11 the hop up across 11|12 is
        // a first hop at the design step, not the 64 measured below it.
        write_reg(4'd1, 8'b1100_1000);
        repeat (600) @(negedge clk);
        jump_to(215);
        wait (hop_count == 8'd3);
        repeat (3) @(negedge clk);
        check(band == 5'd11 && seq_state == REENTER, $sformatf("hop up across 10|11 at the measured step, band %0d, state %0d", band, seq_state));
        wait (seq_state == TRACK && fine_gear);
        repeat (300) @(negedge clk);
        jump_to(215);
        wait (hop_count == 8'd4);
        repeat (3) @(negedge clk);
        check(band == 5'd12 && seq_state == COARSE, $sformatf("hop across 11|12 is a first hop, band %0d, state %0d", band, seq_state));
        check(step_used == 72 * 256 && at_hop - after_hop >= step_used - 4 && at_hop - after_hop <= step_used + 4,
              $sformatf("first hop across 11|12 moves the integral by 72, %.2f to %.2f", at_hop / 256.0, after_hop / 256.0));
        read_reg(4'd1, value);
        check(value[6] && value[5], $sformatf("STATUS: first hop flagged and busy, read %02h", value));
        wait (seq_state == TRACK && fine_gear);
        repeat (200) @(negedge clk);
        check(!lock_fell && lock, "lock held through the hops");

        $display("band_hop: progress carries at %0t", $time);
        // FIRST HOPS ACROSS THE CARRIES
        // The design table gives 90 LSB at 15|16 and 88 at 7|8, against a
        // ring with 88 and 80.
        start(15, 72.0, locked);
        check(locked, "lock from presets at band 15");
        drift_to_hop(60000, cycles);
        check(hop_count == 8'd1 && band == 5'd16, $sformatf("one hop to band 16, band %0d, hops %0d", band, hop_count));
        check(at_hop - after_hop >= 90 * 256 - 4 && at_hop - after_hop <= 90 * 256 + 4,
              $sformatf("hop across 15|16 moves the integral by 90, %.2f to %.2f", at_hop / 256.0, after_hop / 256.0));
        check(!lock_fell && lock, "lock held through the hop across 15|16");
        check(worst_slip <= 1, $sformatf("slip count moved by %0d through the hop across 15|16", worst_slip));
        read_reg(4'd12, value);
        check(value >= 8'd86 && value <= 8'd90, $sformatf("HOPSTEP measured near 88, read %0d", value));

        start(7, 72.0, locked);
        check(locked, "lock from presets at band 7");
        drift_to_hop(60000, cycles);
        check(hop_count == 8'd1 && band == 5'd8, $sformatf("one hop to band 8, band %0d, hops %0d", band, hop_count));
        check(at_hop - after_hop >= 88 * 256 - 4 && at_hop - after_hop <= 88 * 256 + 4,
              $sformatf("hop across 7|8 moves the integral by 88, %.2f to %.2f", at_hop / 256.0, after_hop / 256.0));
        check(!lock_fell && lock, "lock held through the hop across 7|8");

        // WRITTEN STEP
        // A written HOPSTEP replaces the design step at an ordinary
        // boundary. Writing 0 gives the design step back.
        start(10, 80.0, locked);
        check(locked, "lock from presets with an 80 LSB band step");
        write_reg(4'd12, 8'd80);
        read_reg(4'd12, value);
        check(value == 8'd80, $sformatf("HOPSTEP reads the written 80, read %0d", value));
        drift_to_hop(60000, cycles);
        check(hop_count == 8'd1 && band == 5'd11, $sformatf("one hop to band 11, band %0d, hops %0d", band, hop_count));
        check(at_hop - after_hop >= 80 * 256 - 4 && at_hop - after_hop <= 80 * 256 + 4,
              $sformatf("hop moves the integral by the written 80, %.2f to %.2f", at_hop / 256.0, after_hop / 256.0));
        check(!lock_fell && lock, "lock held through the hop with a written step");
        write_reg(4'd12, 8'd0);
        read_reg(4'd12, value);
        check(value == 8'd72, $sformatf("HOPSTEP written 0 reads the design step 72, read %0d", value));

        $display("band_hop: progress request at %0t", $time);
        // REQUEST AND GRANT
        // In request mode a due hop raises hop_req and waits. A grant with
        // no request does nothing, and a grant on the port takes the hop.
        start(10, 72.0, locked);
        write_reg(4'd4, 8'b0010_1100);
        @(negedge clk);
        hop_grant = 1'b1;
        @(negedge clk);
        hop_grant = 1'b0;
        check(hop_count == 8'd0 && !hop_req, "a grant with no request does nothing");
        drift_rate = DRIFT_RATE;
        wait (hop_req);
        repeat (300) @(negedge clk);
        check(hop_req && hop_count == 8'd0 && band == 5'd10, "a due hop waits for its grant");
        read_reg(4'd1, value);
        check(value[4] && !value[5], $sformatf("STATUS shows the request, read %02h", value));
        @(negedge clk);
        hop_grant = 1'b1;
        @(negedge clk);
        hop_grant = 1'b0;
        drift_rate = 0.0;
        repeat (2) @(negedge clk);
        check(hop_count == 8'd1 && band == 5'd11 && !hop_req && hop_busy, "the grant takes the hop");
        wait (seq_state == TRACK && fine_gear);
        repeat (300) @(negedge clk);

        $display("band_hop: progress deadline at %0t", $time);
        // DEADLINE
        // No grant comes. The ring moves so that the integral must pass 230,
        // and the hop goes ahead at the deadline and is flagged.
        write_reg(4'd1, 8'b1100_1000);
        jump_to(229);
        wait (hop_req);
        drift_rate = DRIFT_RATE;
        cycles = 0;
        while (hop_count == 8'd1 && cycles < 100000) begin
            @(negedge clk);
            cycles++;
        end
        drift_rate = 0.0;
        repeat (3) @(negedge clk);
        // the hop pulse comes a cycle after the deadline, when one Ki step may have moved the integral back
        check(!lock_fell && hop_count == 8'd2 && band == 5'd12 && at_hop >= 230 * 256 - 1 && at_hop < 231 * 256,
              $sformatf("deadline hop at integral %.2f, band %0d, hops %0d, lock fell %0d", at_hop / 256.0, band,
                        hop_count, lock_fell));
        read_reg(4'd1, value);
        check(value[7], $sformatf("STATUS flags the deadline hop, read %02h", value));
        wait (seq_state == TRACK && fine_gear);
        repeat (300) @(negedge clk);

        // A RESTART CLEARS THE REQUEST
        jump_to(215);
        wait (hop_req);
        write_reg(4'd0, 8'b0000_1101);
        repeat (2) @(negedge clk);
        check(!hop_req && seq_state == RING, $sformatf("restart drops the request, state %0d", seq_state));
        write_reg(4'd4, 8'b0110_1100);
        check(!hop_req && hop_count == 8'd2, "a grant during the search does nothing");

        finish("tb_band_hop");
    end

endmodule
