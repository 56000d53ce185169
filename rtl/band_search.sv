// Successive-approximation search of the band and the upper fine bits by counting divider edges.
module band_search #(
    // A count above the expected one proves the ring fast and one below
    // proves it slow, so a decision can only be wrong by never being made: a
    // window that reads exactly the expected count puts the ring within one
    // count of the target and ends that part of the search on the code it
    // measured.
    //
    // Band decisions: 20 cycles give 40 counts, one count 2.5% of frequency,
    // about 1.2 band steps at the smallest LSB (102 LSB at 0.02%) and 0.4 at
    // the largest. A search ended by an exact count is then at most one band
    // off, which the neighbour comparison corrects. Five of them fill the 100
    // cycles of the acquisition budget.
    parameter int BAND_CYCLES  = 20,
    // Neighbour and fine windows: 140 cycles give 280 counts, 0.36% a count,
    // 18 LSB at the smallest LSB (ff_cold, 600 MHz) and 6 LSB at the largest.
    // Three of each fill the budget's two lines of 420 cycles.
    parameter int WIDE_CYCLES  = 140,
    // Off band plates settle through about 1 MOhm (tau near 10 ns), and the
    // count reaches the reference domain two cycles late.
    parameter int SETTLE_CYCLES = 4,
    // A correct search leaves at most 16 LSB at its last window, 1% at the
    // largest LSB or about 4 counts with the count's own step.
    parameter int FAIL_COUNTS  = 6
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       active,            // low aborts and idles
    input  logic       start,             // one-cycle pulse, before active

    output logic       window_start,
    output logic [7:0] window_cycles,
    input  logic       window_done,
    input  logic [9:0] window_count,

    output logic [4:0] band,
    output logic [7:0] fine,
    output logic       code_change,       // pulse with each new code
    output logic [1:0] phase,             // 0 band, 1 neighbours, 2 fine
    output logic       done,              // pulse, codes final
    output logic       fail               // pulse, last window still off
);

    localparam logic [1:0] BAND      = 2'd0;
    localparam logic [1:0] NEIGHBOUR = 2'd1;
    localparam logic [1:0] FINE      = 2'd2;

    localparam logic [9:0] BAND_EXPECTED = 10'(2 * BAND_CYCLES);
    localparam logic [9:0] WIDE_EXPECTED = 10'(2 * WIDE_CYCLES);

    // WINDOW RESULT
    // A count above the expected one means the ring runs fast. Higher band
    // and fine codes lower its frequency.
    logic [9:0] expected, error;
    logic       fast, exact;

    assign expected = (phase == BAND) ? BAND_EXPECTED : WIDE_EXPECTED;
    assign fast     = (window_count > expected);
    assign error    = fast ? window_count - expected : expected - window_count;
    assign exact    = (window_count == expected);

    // SEQUENCE
    logic       running, measuring;
    logic [3:0] settle;
    logic [2:0] bit_index;
    logic [4:0] band_kept, centre, best_band;
    logic [9:0] best_error;
    logic       best_fast;
    logic [1:0] neighbour;               // 0 centre, 1 lower, 2 upper
    logic [7:0] fine_step;
    logic [4:0] trial_next;

    logic       nearer, chosen_exact, chosen_fast;

    assign trial_next   = (fast ? band : band_kept) | (5'd1 << (bit_index - 3'd1));
    assign nearer       = (neighbour == 2'd0) || (error < best_error);
    assign chosen_exact = nearer ? exact : (best_error == 10'd0);
    assign chosen_fast  = nearer ? fast : best_fast;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            running      <= 1'b0;
            measuring    <= 1'b0;
            settle       <= '0;
            phase        <= BAND;
            bit_index    <= '0;
            band         <= 5'd16;
            fine         <= 8'd128;
            band_kept    <= '0;
            centre       <= '0;
            best_band    <= '0;
            best_error   <= '0;
            best_fast    <= 1'b0;
            neighbour    <= '0;
            fine_step    <= '0;
            code_change  <= 1'b0;
            window_start <= 1'b0;
            done         <= 1'b0;
            fail         <= 1'b0;
        end else begin
            code_change  <= 1'b0;
            window_start <= 1'b0;
            done         <= 1'b0;
            fail         <= 1'b0;

            if (start) begin
                running     <= 1'b1;
                measuring   <= 1'b0;
                settle      <= 4'(SETTLE_CYCLES);
                phase       <= BAND;
                bit_index   <= 3'd4;
                band        <= 5'd16;
                fine        <= 8'd128;
                band_kept   <= '0;
                code_change <= 1'b1;
            end else if (!active) begin
                running   <= 1'b0;
                measuring <= 1'b0;
            end else if (running && !measuring) begin
                if (settle != 4'd0) begin
                    settle <= settle - 4'd1;
                end else begin
                    window_start <= 1'b1;
                    measuring    <= 1'b1;
                end
            end else if (running && window_done) begin
                measuring   <= 1'b0;
                settle      <= 4'(SETTLE_CYCLES);
                code_change <= 1'b1;

                case (phase)
                    // A fast ring keeps the trial bit, so the search ends on
                    // the highest band still faster than the target.
                    BAND:
                        if (bit_index == 3'd0 || exact) begin
                            centre    <= (exact || fast) ? band : band_kept;
                            band      <= (exact || fast) ? band : band_kept;
                            neighbour <= 2'd0;
                            phase     <= NEIGHBOUR;
                        end else begin
                            band_kept <= fast ? band : band_kept;
                            band      <= trial_next;
                            bit_index <= bit_index - 3'd1;
                        end

                    // The centre is measured first and a neighbour replaces
                    // it only when strictly nearer.
                    NEIGHBOUR: begin
                        if (nearer) begin
                            best_band  <= band;
                            best_error <= error;
                            best_fast  <= fast;
                        end

                        if (neighbour == 2'd0 && centre != 5'd0) begin
                            neighbour <= 2'd1;
                            band      <= centre - 5'd1;
                        end else if (neighbour != 2'd2 && centre != 5'd31) begin
                            neighbour <= 2'd2;
                            band      <= centre + 5'd1;
                        end else begin
                            // The chosen band's window at fine 128 is the
                            // first fine decision.
                            if (!nearer)
                                band <= best_band;
                            if (chosen_exact) begin
                                running <= 1'b0;
                                done    <= 1'b1;
                            end else begin
                                fine      <= chosen_fast ? 8'd192 : 8'd64;
                                fine_step <= 8'd32;
                                phase     <= FINE;
                            end
                        end
                    end

                    default: begin
                        if (!exact)
                            fine <= fast ? fine + fine_step : fine - fine_step;
                        if (fine_step == 8'd8 || exact) begin
                            running <= 1'b0;
                            if (error >= 10'(FAIL_COUNTS))
                                fail <= 1'b1;
                            else
                                done <= 1'b1;
                        end else begin
                            fine_step <= fine_step >> 1;
                        end
                    end
                endcase
            end
        end
    end

    assign window_cycles = (phase == BAND) ? 8'(BAND_CYCLES) : 8'(WIDE_CYCLES);

endmodule
