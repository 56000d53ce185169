// Band hops that keep the integral inside the middle of the fine range while drift moves the ring.
module band_hop #(
    parameter logic [7:0]  LOW  = 8'd51,      // middle 60% of 0..255
    parameter logic [7:0]  HIGH = 8'd204,
    // The design ratio puts a band step at 0.37 to 0.43 of the fine span.
    // The search's windows resolve it only to 14 to 36 LSB, so the first hop
    // takes 102 LSB (8.8 fixed point).
    parameter logic [15:0] DESIGN_STEP = 16'h6600
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,               // tracking, filter not held
    input  logic        hops_allowed,         // gear not forced
    input  logic        reset_step,           // back to the design step
    input  logic        fine_gear,
    input  logic        window_restart,
    input  logic        window_done,
    input  logic [19:0] integral,
    input  logic [4:0]  band,

    output logic        hop,                  // one-cycle request
    output logic        hop_up,               // band + 1, integral down
    output logic [15:0] hop_preset,           // integral after the hop, 8.8
    output logic [15:0] step,                 // 8.8
    output logic [7:0]  hop_count,            // saturating
    input  logic        hop_count_clear,
    output logic        rail_touched,         // the window ending now reached a rail
    output logic        hop_failed,           // rail after a hop did not bring it back
    output logic        out_of_range          // rail reached with no band left to hop to
);

    // WINDOW SUMMARY
    // Each flag holds while every cycle of the window so far agreed. A window
    // counts only when spent wholly in fine gear while tracking.
    logic [7:0] whole;
    logic       all_fine, all_low, all_high, all_inside, all_bottom, all_top;
    logic       any_bottom, any_top;
    logic       now_low, now_high, now_bottom, now_top;
    logic       fine_window, low_window, high_window, inside_window, rail_window;
    logic       top_touched, bottom_touched;

    assign whole      = integral[19:12];
    assign now_low    = (whole < LOW);
    assign now_high   = (whole > HIGH);
    // A loop pinned at a range end still takes an odd opposite decision, so
    // a rail is anywhere within one LSB of either end.
    assign now_bottom = (whole == 8'd0);
    assign now_top    = (integral > 20'hFE000);

    assign fine_window   = all_fine && enable && fine_gear;
    assign low_window    = fine_window && all_low && now_low;
    assign high_window   = fine_window && all_high && now_high;
    assign inside_window = fine_window && all_inside && !now_low && !now_high;
    assign rail_window   = fine_window && ((all_bottom && now_bottom) || (all_top && now_top));

    // In fine gear a locked integral moves far less than an LSB, so reaching
    // a rail at all means the loop asked for more than the range holds.
    assign top_touched    = fine_window && (any_top || now_top);
    assign bottom_touched = fine_window && (any_bottom || now_bottom);
    assign rail_touched   = top_touched || bottom_touched;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            all_fine   <= 1'b0;
            all_low    <= 1'b0;
            all_high   <= 1'b0;
            all_inside <= 1'b0;
            all_bottom <= 1'b0;
            all_top    <= 1'b0;
            any_bottom <= 1'b0;
            any_top    <= 1'b0;
        end else if (window_done || window_restart) begin
            all_fine   <= 1'b1;
            all_low    <= 1'b1;
            all_high   <= 1'b1;
            all_inside <= 1'b1;
            all_bottom <= 1'b1;
            all_top    <= 1'b1;
            any_bottom <= 1'b0;
            any_top    <= 1'b0;
        end else begin
            all_fine   <= all_fine && enable && fine_gear;
            all_low    <= all_low && now_low;
            all_high   <= all_high && now_high;
            all_inside <= all_inside && !now_low && !now_high;
            all_bottom <= all_bottom && now_bottom;
            all_top    <= all_top && now_top;
            any_bottom <= any_bottom || now_bottom;
            any_top    <= any_top || now_top;
        end
    end

    // HOP DECISION
    // A hop stays unresolved until a whole fine window finds the integral
    // back inside the middle. Until then no second hop is made, and a rail
    // window means the hop failed.
    logic        unresolved;
    logic [15:0] origin;                     // integral before the last hop
    logic [16:0] raised, lowered;
    logic [15:0] measured;

    assign raised   = {1'b0, integral[19:4]} + {1'b0, step};
    assign lowered  = {1'b0, integral[19:4]} - {1'b0, step};
    assign measured = (origin > integral[19:4]) ? origin - integral[19:4] : integral[19:4] - origin;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            hop          <= 1'b0;
            hop_up       <= 1'b0;
            hop_preset   <= '0;
            step         <= DESIGN_STEP;
            hop_count    <= '0;
            unresolved   <= 1'b0;
            origin       <= '0;
            hop_failed   <= 1'b0;
            out_of_range <= 1'b0;
        end else begin
            hop          <= 1'b0;
            hop_failed   <= 1'b0;
            out_of_range <= 1'b0;

            if (hop_count_clear)
                hop_count <= '0;

            if (reset_step) begin
                step       <= DESIGN_STEP;
                unresolved <= 1'b0;
            end else if (window_done && enable) begin
                if (inside_window && unresolved) begin
                    // A measured step far from the design ratio means the loop
                    // settled somewhere else, so it is not taken.
                    if (measured > (DESIGN_STEP >> 1) && measured < DESIGN_STEP + (DESIGN_STEP >> 1))
                        step <= measured;
                    unresolved <= 1'b0;
                end else if ((top_touched && band == 5'd31) || (bottom_touched && band == 5'd0)) begin
                    out_of_range <= 1'b1;
                end else if (high_window && hops_allowed && band != 5'd31 && !unresolved) begin
                    hop        <= 1'b1;
                    hop_up     <= 1'b1;
                    hop_preset <= lowered[16] ? 16'd0 : lowered[15:0];
                    origin     <= integral[19:4];
                    unresolved <= 1'b1;
                    if (hop_count != 8'hFF)
                        hop_count <= hop_count + 8'd1;
                end else if (low_window && hops_allowed && band != 5'd0 && !unresolved) begin
                    hop        <= 1'b1;
                    hop_up     <= 1'b0;
                    hop_preset <= (raised > 17'h0FF00) ? 16'hFF00 : raised[15:0];
                    origin     <= integral[19:4];
                    unresolved <= 1'b1;
                    if (hop_count != 8'hFF)
                        hop_count <= hop_count + 8'd1;
                end else if (rail_window) begin
                    hop_failed <= 1'b1;
                end
            end
        end
    end

endmodule
