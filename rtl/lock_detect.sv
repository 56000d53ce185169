// Lock and loss of lock from the edge count, slips since lock and coarse-gear decision runs.
module lock_detect #(
    // The longest healthy run in coarse gear is the pull-in after the
    // divider's realignment, about 150 cycles for 2 ns of phase against a
    // search residual of 18 LSB and Kp of 16 at the smallest LSB (0.02%).
    // A search that missed by 40 LSB or more runs longer than the limit.
    parameter int RUN_LIMIT_COARSE = 240,
    parameter int EXPECTED_COUNT   = 128      // both edges of div in 64 cycles
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,               // loop tracking
    input  logic        fine_gear,
    input  logic        coarse_gear,
    input  logic        early,
    input  logic        window_done,
    input  logic [11:0] window_count,
    input  logic [11:0] edge_total,
    input  logic        rail_touched,         // from band_hop, with window_done
    input  logic        hop_failed,
    output logic        lock,
    output logic        loss,                 // one-cycle pulse
    output logic        run_fail,             // one-cycle pulse
    output logic [7:0]  run,
    output logic signed [7:0] slip            // div edges less twice the cycles since lock
);

    // COARSE RUNS
    // The decision is registered before use, because early arrives half a
    // cycle late from the sampler's retiming flop. Runs restart whenever the
    // loop enters coarse gear, because healthy fine-gear runs can be long.
    logic decision, decision_last;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            decision      <= 1'b0;
            decision_last <= 1'b0;
            run           <= 8'd0;
            run_fail      <= 1'b0;
        end else begin
            decision      <= early;
            decision_last <= decision;
            run_fail      <= 1'b0;

            if (!enable || !coarse_gear) begin
                decision_last <= early;
                run           <= 8'd0;
            end else if (decision != decision_last) begin
                run <= 8'd1;
            end else if (run == 8'(RUN_LIMIT_COARSE)) begin
                run      <= 8'd0;
                run_fail <= 1'b1;
            end else begin
                run <= run + 8'd1;
            end
        end
    end

    // SLIPS SINCE LOCK
    // In lock two edges arrive every reference cycle. The rising one sits on
    // the sampling edge and may be counted a cycle early or late, so the
    // difference wanders by one. A move of two is one slipped divider cycle.
    logic [11:0]       edge_last;
    logic [11:0]       edge_step;
    logic signed [8:0] slip_next;
    logic              slipped;

    assign edge_step = edge_total - edge_last;
    assign slip_next = 9'(slip) + $signed({1'b0, edge_step[7:0]}) - 9'sd2;
    assign slipped   = (slip >= 8'sd2) || (slip <= -8'sd2);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            edge_last <= '0;
            slip      <= '0;
        end else begin
            edge_last <= edge_total;
            if (!lock)
                slip <= '0;
            else if (slip_next > 9'sd64)
                slip <= 8'sd64;
            else if (slip_next < -9'sd64)
                slip <= -8'sd64;
            else
                slip <= slip_next[7:0];
        end
    end

    // WINDOW TESTS
    // Only windows spent wholly in fine gear are judged. The windows restart
    // when fine-gear tracking begins, so every window that ends in fine gear
    // was spent in it.
    logic [11:0] count_error;
    logic        count_good, count_bad;
    logic        good_last, bad_last;

    assign count_error = (window_count >= 12'(EXPECTED_COUNT)) ? window_count - 12'(EXPECTED_COUNT)
                                                               : 12'(EXPECTED_COUNT) - window_count;
    assign count_good  = (count_error <= 12'd1);
    assign count_bad   = (count_error >= 12'd2);

    // LOCK STATE
    // Lock holds through a band hop's coarse gear, where only slips and runs
    // judge it.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            good_last <= 1'b0;
            bad_last  <= 1'b0;
            lock      <= 1'b0;
            loss      <= 1'b0;
        end else begin
            loss <= 1'b0;

            if (!enable) begin
                good_last <= 1'b0;
                bad_last  <= 1'b0;
                lock      <= 1'b0;
            end else if (lock && (slipped || hop_failed || run_fail)) begin
                lock <= 1'b0;
                loss <= 1'b1;
            end else if (!fine_gear) begin
                good_last <= 1'b0;
                bad_last  <= 1'b0;
            end else if (window_done) begin
                good_last <= count_good && !rail_touched;
                bad_last  <= count_bad;

                if (lock && count_bad && bad_last) begin
                    lock <= 1'b0;
                    loss <= 1'b1;
                end else if (!lock && count_good && good_last && !rail_touched) begin
                    lock <= 1'b1;
                end
            end
        end
    end

endmodule
