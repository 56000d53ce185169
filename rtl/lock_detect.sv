// Lock and loss-of-lock detection from decision runs and the edge count.
module lock_detect #(
    parameter int RUN_LIMIT_COARSE = 16,
    parameter int RUN_LIMIT_FINE   = 48,
    parameter int EXPECTED_COUNT   = 128     // both edges of div in 64 cycles
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        fine_gear,
    input  logic        early,
    input  logic        at_rail,
    input  logic        window_done,
    input  logic [11:0] window_count,
    output logic        lock,
    output logic        loss,                // one-cycle pulse
    output logic [7:0]  longest_run
);

    // RUN LENGTH
    // The decision is registered before use, because early arrives half a
    // cycle late from the sampler's retiming flop. One cycle of lag does not
    // matter to a 64-cycle window.
    logic       decision, decision_last;
    logic [7:0] run;
    logic [7:0] run_next;
    logic [7:0] longest_next;

    assign run_next     = (decision != decision_last) ? 8'd1
                        : (run == 8'hFF)              ? run
                        :                               run + 8'd1;
    assign longest_next = (run_next > longest_run) ? run_next : longest_run;

    // Runs count only while the loop tracks, because the sampler gives a steady
    // decision before the divider runs.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            decision      <= 1'b0;
            decision_last <= 1'b0;
            run           <= 8'd0;
            longest_run   <= 8'd0;
        end else if (!enable) begin
            decision      <= early;
            decision_last <= early;
            run           <= 8'd0;
            longest_run   <= 8'd0;
        end else begin
            decision      <= early;
            decision_last <= decision;
            run           <= run_next;
            longest_run   <= window_done ? 8'd0 : longest_next;
        end
    end

    // WINDOW TESTS
    // The limit follows the gear in use at the end of the window. Lock is
    // only judged on a window spent wholly in fine gear while tracking.
    logic [7:0]  run_limit;
    logic [11:0] count_error;
    logic        count_good, count_bad;
    logic        runs_short, runs_long;
    logic        rail_whole, rail_all;
    logic        armed;

    assign run_limit   = fine_gear ? 8'(RUN_LIMIT_FINE) : 8'(RUN_LIMIT_COARSE);
    assign count_error = (window_count >= 12'(EXPECTED_COUNT)) ? window_count - 12'(EXPECTED_COUNT)
                                                               : 12'(EXPECTED_COUNT) - window_count;
    assign count_good  = (count_error <= 12'd1);
    assign count_bad   = (count_error >= 12'd2);
    assign runs_short  = (longest_next < run_limit);
    assign runs_long   = (longest_next > run_limit);
    assign rail_whole  = rail_all && at_rail;

    // LOCK STATE
    logic count_bad_last, runs_long_last;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            armed          <= 1'b0;
            rail_all       <= 1'b1;
            count_bad_last <= 1'b0;
            runs_long_last <= 1'b0;
            lock           <= 1'b0;
            loss           <= 1'b0;
        end else begin
            loss <= 1'b0;

            if (window_done)
                rail_all <= 1'b1;
            else
                rail_all <= rail_all && at_rail;

            if (!enable || !fine_gear) begin
                armed          <= 1'b0;
                count_bad_last <= 1'b0;
                runs_long_last <= 1'b0;
                lock           <= 1'b0;
            end else if (window_done) begin
                armed <= 1'b1;

                if (armed) begin
                    count_bad_last <= count_bad;
                    runs_long_last <= runs_long;

                    if (lock) begin
                        if ((count_bad && count_bad_last) || (runs_long && runs_long_last) || rail_whole) begin
                            lock <= 1'b0;
                            loss <= 1'b1;
                        end
                    end else if (count_good && runs_short && !rail_whole) begin
                        lock <= 1'b1;
                    end
                end
            end
        end
    end

endmodule
