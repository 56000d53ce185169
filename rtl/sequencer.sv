// Start-up sequencer from power-down through the search to tracking, band hops and restarts.
module sequencer #(
    parameter int REALIGN_CYCLES = 2,     // the divider needs four ring cycles in reset
    // Five integral time constants of the coarse gear (Kp/Ki = 128 cycles)
    // after a first hop, whose design step may be 10 LSB off. The search
    // leaves at most one coarse Kp, which three time constants reduce to
    // about 0.3 of fine Kp by the end of the schedule.
    parameter int HOP_COARSE_CYCLES = 640,
    parameter int COARSE_CYCLES     = 384,
    // Re-entry gear after a hop at a measured step. Two integral time
    // constants (Kp/Ki = 128 cycles) absorb a step error of a few tenths of
    // an LSB before the schedule goes on.
    parameter int REENTRY_CYCLES    = 256
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        track_presets,
    input  logic        restart,
    input  logic [3:0]  bias_wait,        // two reference cycles a step
    input  logic [3:0]  ring_wait,        // reference cycles
    input  logic [4:0]  band_preset,
    input  logic        band_write,
    input  logic [7:0]  fine_preset,
    input  logic [7:0]  frac_preset,

    // SEARCH WINDOWS
    output logic        window_start,
    output logic [7:0]  window_cycles,
    input  logic        window_done,
    input  logic [9:0]  window_count,

    // TRACKING EVENTS
    input  logic        loss,
    input  logic        lock,
    input  logic        run_fail,
    input  logic        hop_failed,
    input  logic        out_of_range,
    input  logic        hop,
    input  logic        hop_up,
    input  logic        hop_first,
    input  logic [15:0] hop_preset,
    input  logic [19:0] integral,

    output logic        bias_en,
    output logic        dco_en,
    output logic        div_rstb,
    output logic [4:0]  band,
    output logic        load,
    output logic [7:0]  load_int,
    output logic [7:0]  load_frac,
    output logic        track,
    output logic        hold_coarse,
    output logic        hold_reentry,
    output logic        search_begin,
    output logic        cal_fail,
    output logic [3:0]  state
);

    localparam logic [3:0] OFF     = 4'd0;
    localparam logic [3:0] BIAS    = 4'd1;
    localparam logic [3:0] RING    = 4'd2;
    localparam logic [3:0] SEARCH  = 4'd3;   // shown as 3, 4 or 5 by search phase
    localparam logic [3:0] REALIGN = 4'd6;
    localparam logic [3:0] COARSE  = 4'd7;
    localparam logic [3:0] TRACK   = 4'd8;
    localparam logic [3:0] FAIL    = 4'd9;
    localparam logic [3:0] REENTER = 4'd10;

    logic [3:0] current, current_next;
    logic [9:0] timer;
    logic       timer_clear;
    logic       long_hold;                // this coarse hold follows a first hop

    // START-UP WAITS
    // WAIT is taken while the sequencer is off and again whenever it returns
    // to the ring wait, so a write during a wait changes nothing until the
    // next enable or restart. A wait of 0 still spends one cycle in its state.
    logic [4:0] bias_cycles;
    logic [3:0] ring_cycles;
    logic       bias_over, ring_over, ring_again;

    assign bias_over  = 11'(timer) + 11'd1 >= 11'(bias_cycles);
    assign ring_over  = 11'(timer) + 11'd1 >= 11'(ring_cycles);
    assign ring_again = (current_next == RING) && (current != BIAS) && (current != RING || restart);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            bias_cycles <= '0;
            ring_cycles <= '0;
        end else if (current == OFF) begin
            bias_cycles <= {bias_wait, 1'b0};
            ring_cycles <= ring_wait;
        end else if (ring_again) begin
            ring_cycles <= ring_wait;
        end
    end

    // SEARCH
    logic [4:0] search_band;
    logic [7:0] search_fine;
    logic       search_change, search_done, search_fail;
    logic [1:0] search_phase;

    band_search u_band_search (
        .clk           (clk),
        .rst_n         (rst_n),
        .active        (current == SEARCH),
        .start         (search_begin),
        .window_start  (window_start),
        .window_cycles (window_cycles),
        .window_done   (window_done),
        .window_count  (window_count),
        .band          (search_band),
        .fine          (search_fine),
        .code_change   (search_change),
        .phase         (search_phase),
        .done          (search_done),
        .fail          (search_fail)
    );

    // A run beyond the coarse limit with the integral pinned at the end of
    // the last band means the target lies beyond the range. A target a few
    // tens of LSB beyond it at the smallest LSB passes the search's last
    // window and makes the loop slip with the integral near the rail but not
    // on it, so lock can rise for a moment. The first loss of lock there
    // searches again, and a second one in a row stops with cal_fail.
    logic pinned_at_end, near_end, strike;
    logic lost;

    assign pinned_at_end = (integral > 20'hFE000 && band == 5'd31)
                        || (integral[19:12] == 8'd0 && band == 5'd0);
    assign near_end      = (integral[19:12] > 8'd204 && band == 5'd31)
                        || (integral[19:12] < 8'd51 && band == 5'd0);
    assign lost          = loss || run_fail || hop_failed;

    // NEXT STATE
    // Restart and loss of lock go back to the search with the divider held
    // in reset. Bias and ring stay on, because dropping them would only
    // lengthen the next acquisition.
    always_comb begin
        current_next = current;
        timer_clear  = 1'b0;

        if (!enable) begin
            current_next = OFF;
        end else if (restart && current != OFF && current != BIAS) begin
            current_next = RING;
            timer_clear  = 1'b1;
        end else begin
            case (current)
                OFF:
                    current_next = BIAS;
                BIAS:
                    if (bias_over)
                        current_next = RING;
                RING:
                    if (ring_over)
                        current_next = track_presets ? COARSE : SEARCH;
                SEARCH:
                    if (search_fail)
                        current_next = FAIL;
                    else if (search_done)
                        current_next = REALIGN;
                REALIGN:
                    if (timer == 10'(REALIGN_CYCLES - 1))
                        current_next = COARSE;
                COARSE, REENTER, TRACK:
                    if (out_of_range || (run_fail && pinned_at_end) || (lost && near_end && strike))
                        current_next = FAIL;
                    else if (lost)
                        current_next = RING;
                    else if (hop)
                        current_next = hop_first ? COARSE : REENTER;
                    else if (current == COARSE && timer == (long_hold ? 10'(HOP_COARSE_CYCLES - 1) : 10'(COARSE_CYCLES - 1)))
                        current_next = TRACK;
                    else if (current == REENTER && timer == 10'(REENTRY_CYCLES - 1))
                        current_next = TRACK;
                FAIL: ;
                default:
                    current_next = OFF;
            endcase
        end

        if (current_next != current || hop)
            timer_clear = 1'b1;
    end

    // STATE AND OUTPUTS
    // Every output to the analog blocks comes from a flop. From presets the
    // divider leaves reset just after a rising reference edge, as the
    // transistor loop bench expects.
    logic release_rise, release_fall, presets_mode;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            current      <= OFF;
            timer        <= '0;
            bias_en      <= 1'b0;
            dco_en       <= 1'b0;
            release_rise <= 1'b0;
            presets_mode <= 1'b0;
            strike       <= 1'b0;
            cal_fail     <= 1'b0;
            long_hold    <= 1'b0;
        end else begin
            current <= current_next;
            if (timer_clear)
                long_hold <= hop && track;
            if (timer_clear)
                timer <= '0;
            else if (timer != 10'h3FF)
                timer <= timer + 10'd1;
            if (current == RING)
                presets_mode <= track_presets;
            if (!enable || restart || (current == TRACK && lock && timer == 10'h3FF))
                strike <= 1'b0;
            else if (track && lost && near_end)
                strike <= 1'b1;
            bias_en      <= (current_next != OFF);
            dco_en       <= (current_next != OFF) && (current_next != BIAS);
            release_rise <= (current_next == SEARCH) || (current_next == COARSE) || (current_next == REENTER)
                         || (current_next == TRACK) || (current_next == FAIL);
            cal_fail     <= (current_next == FAIL);
        end
    end

    // The divider gives its first rising edge three or four ring cycles
    // after its release, about half a reference period. After a search it is
    // therefore released on the falling reference edge, so that its first
    // edge lands near the next rising one and coarse tracking starts with
    // little phase error. The mode only changes while both flops hold the
    // divider in reset, so the select cannot glitch.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            release_fall <= 1'b0;
        else
            release_fall <= release_rise;
    end

    assign div_rstb = presets_mode ? release_rise : release_fall;

    assign search_begin = (current == RING) && (current_next == SEARCH);
    assign track        = (current == COARSE) || (current == REENTER) || (current == TRACK);
    assign hold_coarse  = (current == COARSE);
    assign hold_reentry = (current == REENTER);
    assign state        = (current == SEARCH) ? SEARCH + {2'd0, search_phase} : current;

    // BAND AND FILTER PRESETS
    // In the ring wait the filter holds the search's start (fine 128) or the
    // presets. A hop moves the band one step and the integral by the step.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            band <= 5'd16;
        else if (band_write)
            band <= band_preset;
        else if (current == RING)
            band <= track_presets ? band_preset : 5'd16;
        else if (current == SEARCH && search_change)
            band <= search_band;
        else if (track && hop && (current_next == COARSE || current_next == REENTER))
            band <= hop_up ? band + 5'd1 : band - 5'd1;
    end

    always_comb begin
        load      = 1'b0;
        load_int  = 8'd128;
        load_frac = 8'd0;

        if (current == RING) begin
            load = 1'b1;
            if (track_presets) begin
                load_int  = fine_preset;
                load_frac = frac_preset;
            end
        end else if (current == SEARCH && search_change) begin
            load     = 1'b1;
            load_int = search_fine;
        end else if (track && hop && (current_next == COARSE || current_next == REENTER)) begin
            load                 = 1'b1;
            {load_int, load_frac} = hop_preset;
        end
    end

endmodule
