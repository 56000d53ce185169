// Band hops that keep the integral inside the middle of the fine range while drift moves the ring.
module band_hop #(
    parameter logic [7:0]  LOW  = 8'd51,      // middle 60% of 0..255
    parameter logic [7:0]  HIGH = 8'd204,
    // The search's windows resolve the band step only to 14 to 36 LSB, so the
    // first hop across a boundary takes a design step (8.8 fixed point). The
    // binary bank's step is larger where band bit 3 or bit 4 turns over, at
    // every corner, so those boundaries add their own excess. The fits of the
    // model bench at 740226e give 56 to 87 LSB at ordinary boundaries, 77 to
    // 98 where bit 3 turns over and 90 to 91 where bit 4 does.
    parameter logic [15:0] DESIGN_STEP = 16'h4800,   // 72 LSB
    parameter logic [15:0] EXTRA_BIT3  = 16'h1000,   // 7|8 and 23|24, 88 LSB
    parameter logic [15:0] EXTRA_BIT4  = 16'h1200,   // 15|16, 90 LSB
    parameter logic [7:0]  DEADLINE_LOW  = 8'd25,    // 90% of the range toward either end
    parameter logic [7:0]  DEADLINE_HIGH = 8'd230
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [7:0]  step_set,             // HOPSTEP as written, 0 for the design step
    input  logic        step_write,
    input  logic        enable,               // tracking, filter not held
    input  logic        hops_allowed,         // gear not forced
    input  logic        reset_step,           // tracking begins: forget every measured step
    input  logic        cancel,               // restart, ratio change or loss of lock
    input  logic        request_mode,         // hops wait for a grant
    input  logic        grant,
    input  logic        fine_settled,         // fine gear back after the schedule
    input  logic        fine_gear,
    input  logic        window_restart,
    input  logic        window_done,
    input  logic [19:0] integral,
    input  logic [4:0]  band,

    output logic        hop,                  // one-cycle request
    output logic        hop_up,               // band + 1, integral down
    output logic        hop_first,            // with hop: design step, so the long coarse hold
    output logic        hop_deadline,         // with hop: taken without a grant
    output logic        hop_req,
    output logic        hop_busy,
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

    // STEP TABLE
    // One measured step for each of the four boundaries around the band
    // where tracking began, never borrowed across boundaries, because the
    // steps of one kind differ by up to 19 LSB. A written HOPSTEP replaces
    // the design step and empties the table.
    localparam int ENTRIES = 4;

    logic [4:0]  base;                        // band when tracking began
    logic [15:0] table_step [ENTRIES];
    logic [ENTRIES-1:0] table_valid;
    logic [15:0] first_step;
    logic [16:0] first_up, first_down;
    logic [5:0]  slot_up, slot_down;          // table index of the boundary above and below
    logic        known_up, known_down;
    logic [16:0] step_up, step_down;

    function automatic logic [16:0] with_carry(input logic [15:0] base_step, input logic [4:0] lower);
        if (lower[2:0] != 3'b111)
            return {1'b0, base_step};
        return {1'b0, base_step} + {1'b0, lower[3] ? EXTRA_BIT4 : EXTRA_BIT3};
    endfunction

    function automatic logic [5:0] slot_of(input logic [4:0] lower, input logic [4:0] origin_band);
        return 6'({1'b0, lower}) + 6'd2 - 6'({1'b0, origin_band});
    endfunction

    assign first_step = (step_set != 8'd0) ? {step_set, 8'd0} : DESIGN_STEP;
    assign first_up   = with_carry(first_step, band);
    assign first_down = with_carry(first_step, band - 5'd1);
    assign slot_up    = slot_of(band, base);
    assign slot_down  = slot_of(band - 5'd1, base);
    assign known_up   = (slot_up < 6'(ENTRIES)) && table_valid[slot_up[1:0]];
    assign known_down = (slot_down < 6'(ENTRIES)) && table_valid[slot_down[1:0]] && band != 5'd0;
    assign step_up    = known_up ? {1'b0, table_step[slot_up[1:0]]} : first_up;
    assign step_down  = known_down ? {1'b0, table_step[slot_down[1:0]]} : first_down;

    // HOP DECISION
    // A hop stays unresolved until a whole fine window finds the integral
    // back inside the middle. Until then no second hop is made, and a rail
    // window means the hop failed. In request mode a due hop waits for a
    // grant, or for the integral to pass the deadline.
    logic        unresolved;
    logic [15:0] origin;                      // integral before the last hop
    logic [5:0]  origin_slot;                 // table index of the boundary crossed
    logic [16:0] expected;                    // design step at the boundary crossed
    logic [17:0] raised, lowered;
    logic [15:0] measured;
    logic        plausible;
    logic        due_up, due_down, wait_up;
    logic        past_deadline, go, go_up;

    assign raised   = {2'b0, integral[19:4]} + {1'b0, step_down};
    assign lowered  = {2'b0, integral[19:4]} - {1'b0, step_up};
    assign measured = (origin > integral[19:4]) ? origin - integral[19:4] : integral[19:4] - origin;

    // A measured step far from the design step means the loop settled
    // somewhere else, so it is not taken.
    assign plausible = ({1'b0, measured} > (expected >> 1))
                    && ({2'b0, measured} < {1'b0, expected} + {2'b0, expected[16:1]});

    assign due_up   = window_done && enable && high_window && hops_allowed && band != 5'd31 && !unresolved;
    assign due_down = window_done && enable && low_window && hops_allowed && band != 5'd0 && !unresolved;

    // A request is dropped when the integral has come back inside by the
    // grant, since hopping then would push it out the other side.
    assign past_deadline = hop_req && (wait_up ? whole >= DEADLINE_HIGH : whole <= DEADLINE_LOW);
    assign go    = !cancel && enable && hops_allowed
                && (((due_up || due_down) && !request_mode)
                    || (hop_req && (past_deadline || !request_mode || (grant && (wait_up ? now_high : now_low)))));
    assign go_up = hop_req ? wait_up : due_up;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            hop          <= 1'b0;
            hop_up       <= 1'b0;
            hop_first    <= 1'b0;
            hop_deadline <= 1'b0;
            hop_preset   <= '0;
            hop_req      <= 1'b0;
            wait_up      <= 1'b0;
            hop_busy     <= 1'b0;
            base         <= 5'd16;
            table_valid  <= '0;
            for (int i = 0; i < ENTRIES; i++)
                table_step[i] <= '0;
            hop_count    <= '0;
            unresolved   <= 1'b0;
            origin       <= '0;
            origin_slot  <= '0;
            expected     <= '0;
            hop_failed   <= 1'b0;
            out_of_range <= 1'b0;
        end else begin
            hop          <= 1'b0;
            hop_first    <= 1'b0;
            hop_deadline <= 1'b0;
            hop_failed   <= 1'b0;
            out_of_range <= 1'b0;

            if (hop_count_clear)
                hop_count <= '0;

            if (go) begin
                hop          <= 1'b1;
                hop_up       <= go_up;
                hop_first    <= go_up ? !known_up : !known_down;
                hop_deadline <= hop_req && past_deadline && request_mode;
                hop_preset   <= go_up ? (lowered[17] ? 16'd0 : lowered[15:0])
                                      : ((raised > 18'h0FF00) ? 16'hFF00 : raised[15:0]);
                origin       <= integral[19:4];
                origin_slot  <= go_up ? slot_up : slot_down;
                expected     <= go_up ? first_up : first_down;
                unresolved   <= 1'b1;
                hop_req      <= 1'b0;
                hop_busy     <= 1'b1;
                if (hop_count != 8'hFF)
                    hop_count <= hop_count + 8'd1;
            end else if (cancel || !enable) begin
                hop_req <= 1'b0;
            end else if ((due_up || due_down) && request_mode) begin
                hop_req <= 1'b1;
                wait_up <= due_up;
            end else if (hop_req && grant) begin
                hop_req <= 1'b0;
            end

            // busy until the schedule has brought fine gear back, or tracking
            // ends; the sequencer leaves fine gear only the cycle after hop
            if (!go && !hop && (fine_settled || !enable || cancel))
                hop_busy <= 1'b0;

            if (reset_step) begin
                base        <= band;
                table_valid <= '0;
                unresolved  <= 1'b0;
            end else if (window_done && enable) begin
                if (inside_window && unresolved) begin
                    if (plausible && origin_slot < 6'(ENTRIES)) begin
                        table_step[origin_slot[1:0]]  <= measured;
                        table_valid[origin_slot[1:0]] <= 1'b1;
                    end
                    unresolved <= 1'b0;
                end else if ((top_touched && band == 5'd31) || (bottom_touched && band == 5'd0)) begin
                    out_of_range <= 1'b1;
                end else if (rail_window && !go) begin
                    hop_failed <= 1'b1;
                end
            end

            // a written step is used from the next hop
            if (step_write)
                table_valid <= '0;
        end
    end

    // HOPSTEP shows the step last stored, or the design step before any
    assign step = (table_valid[origin_slot[1:0]] && origin_slot < 6'(ENTRIES)) ? table_step[origin_slot[1:0]] : first_step;

endmodule
