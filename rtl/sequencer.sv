// Start-up sequencer from power-down to tracking.
module sequencer #(
    parameter int BIAS_CYCLES = 16,   // bias starts within 82 ns at every corner
    parameter int RING_CYCLES = 4     // ring starts within 6 ns at every corner
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       track_presets,
    input  logic       restart,
    input  logic       loss,
    output logic       bias_en,
    output logic       dco_en,
    output logic       div_rstb,
    output logic       load_presets,
    output logic       track,
    output logic       cal_fail,
    output logic [2:0] state
);

    localparam logic [2:0] OFF       = 3'd0;
    localparam logic [2:0] BIAS      = 3'd1;
    localparam logic [2:0] RING      = 3'd2;
    localparam logic [2:0] TRACK     = 3'd3;
    localparam logic [2:0] NO_SEARCH = 3'd4;   // band search not built, presets held

    localparam int TIMER_BITS = $clog2((BIAS_CYCLES > RING_CYCLES ? BIAS_CYCLES : RING_CYCLES) + 1);

    logic [2:0]            state_next;
    logic [TIMER_BITS-1:0] timer;
    logic                  timer_clear;

    // NEXT STATE
    // Restart and loss of lock go back to the preset step with the divider
    // held in reset. Bias and ring stay on, because dropping them would
    // only lengthen the next acquisition.
    always_comb begin
        state_next  = state;
        timer_clear = 1'b0;

        if (!enable) begin
            state_next = OFF;
        end else begin
            case (state)
                OFF:
                    state_next = BIAS;
                BIAS:
                    if (timer == TIMER_BITS'(BIAS_CYCLES - 1))
                        state_next = RING;
                RING:
                    if (restart)
                        timer_clear = 1'b1;
                    else if (timer == TIMER_BITS'(RING_CYCLES - 1))
                        state_next = track_presets ? TRACK : NO_SEARCH;
                TRACK, NO_SEARCH:
                    if (restart || loss)
                        state_next = RING;
                default:
                    state_next = OFF;
            endcase
        end

        if (state_next != state)
            timer_clear = 1'b1;
    end

    // STATE AND OUTPUTS
    // Every output is a flop, so the divider leaves reset just after a
    // rising reference edge.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state    <= OFF;
            timer    <= '0;
            bias_en  <= 1'b0;
            dco_en   <= 1'b0;
            div_rstb <= 1'b0;
        end else begin
            state    <= state_next;
            if (timer_clear)
                timer <= '0;
            else if (state == BIAS || state == RING)
                timer <= timer + 1'b1;
            bias_en  <= (state_next != OFF);
            dco_en   <= (state_next == RING) || (state_next == TRACK) || (state_next == NO_SEARCH);
            div_rstb <= (state_next == TRACK) || (state_next == NO_SEARCH);
        end
    end

    assign load_presets = (state == RING);
    assign track        = (state == TRACK);
    assign cal_fail     = 1'b0;

endmodule
