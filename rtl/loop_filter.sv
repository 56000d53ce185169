// Proportional-integral loop filter with sigma-delta dither of the fine trim.
module loop_filter (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        early,            // 1: divider edge early, ring fast
    input  logic        run,              // track the decisions
    input  logic        hold,             // output frozen, dither running
    input  logic [2:0]  kp_shift,         // Kp = 16 >> kp_shift
    input  logic [2:0]  ki_shift,         // Ki = (1/8) >> ki_shift
    input  logic        load,
    input  logic [7:0]  preset_int,
    input  logic [7:0]  preset_frac,      // top 8 of the 12 fractional bits
    output logic [19:0] integral,         // 8.12 fixed point
    output logic [7:0]  fine_code,
    output logic [14:0] fine_therm,
    output logic [3:0]  fine_bin,
    output logic        at_rail
);

    localparam logic [19:0] TOP = 20'hFF000;   // 255.0

    // GAINS
    // Both gains are whole powers of two in units of 1/4096 LSB, so every
    // gear is exact down to Kp 1/8 (512) and Ki 1/1024 (4). Ki/Kp is a right
    // shift by tracking_shift, 7 in every gear of the schedule.
    logic [19:0] ki_units;
    logic [20:0] kp_units;
    logic [3:0]  tracking_shift;

    assign ki_units       = 20'd512 >> ki_shift;
    assign kp_units       = 21'd65536 >> kp_shift;
    assign tracking_shift = 4'd7 + {1'b0, ki_shift} - {1'b0, kp_shift};

    // RANGE ENDS
    // Near a range end the output cannot take the whole proportional step,
    // so the integral moves by Ki/Kp of the part that fits (back-calculation,
    // tracking time Kp/Ki). Without it the integral winds toward the rail
    // while the phase holds, and the gear schedule cannot undo that. The move
    // rounds away from zero, so a rail that the loop asks for is still
    // reached. Kp is at most 16 LSB, so only the nearer end can cut a step.
    logic [19:0] to_top, edge_room, edge_move;

    assign to_top    = TOP - integral;
    assign edge_room = (to_top < integral) ? to_top : integral;
    assign edge_move = 20'(({1'b0, edge_room} + ((21'd1 << tracking_shift) - 21'd1)) >> tracking_shift);

    // FILTER STEP
    // Both outcomes are computed ahead and early only selects between them,
    // because early arrives half a cycle late from the sampler's retiming
    // flop on the falling reference edge. The output never exceeds 255.0, so
    // an integer of 255 has no fraction and the dither carry cannot overflow.
    typedef struct packed {
        logic [19:0] integral;
        logic [19:0] out;
        logic [11:0] dither;
        logic [7:0]  code;
    } step_t;

    function automatic step_t advance(input logic up, input logic [19:0] integral_now,
                                      input logic [11:0] dither_now,
                                      input logic [19:0] ki, input logic [20:0] kp,
                                      input logic [19:0] room, input logic [19:0] cut_move);
        step_t              next;
        logic [19:0]        move;
        logic signed [22:0] sum;
        logic [12:0]        dither_sum;

        move          = ({1'b0, room} < kp) ? cut_move : ki;
        next.integral = up ? integral_now + move : integral_now - move;

        if (up)
            sum = $signed({3'b000, next.integral}) + $signed({2'b00, kp});
        else
            sum = $signed({3'b000, next.integral}) - $signed({2'b00, kp});

        if (sum < 0)
            next.out = 20'd0;
        else if (sum > $signed({3'b000, TOP}))
            next.out = TOP;
        else
            next.out = sum[19:0];

        dither_sum  = {1'b0, dither_now} + {1'b0, next.out[11:0]};
        next.dither = dither_sum[11:0];
        next.code   = next.out[19:12] + {7'd0, dither_sum[12]};
        return next;
    endfunction

    logic [11:0] dither_acc;
    step_t       if_early, if_late, chosen;
    logic [19:0] integral_next, output_next;

    assign if_early = advance(1'b1, integral, dither_acc, ki_units, kp_units, to_top, edge_move);
    assign if_late  = advance(1'b0, integral, dither_acc, ki_units, kp_units, integral, edge_move);
    assign chosen   = early ? if_early : if_late;

    assign integral_next = chosen.integral;
    assign output_next   = chosen.out;

    // STATE
    // In hold the integral and the whole output are frozen and decisions are
    // ignored, while the dither keeps running on the frozen fraction, so a
    // dither run sees the same average code as the loop would. When not
    // tracking, the code is the integral's integer part with no dither, so a
    // preset shows at once.
    logic [19:0] preset_value;
    logic [12:0] hold_sum;
    logic [7:0]  code_d;

    assign preset_value = ({preset_int, preset_frac, 4'h0} > TOP) ? TOP
                                                                  : {preset_int, preset_frac, 4'h0};
    assign hold_sum     = {1'b0, dither_acc} + {1'b0, integral[11:0]};

    assign code_d = load           ? preset_value[19:12]
                  : !run           ? integral[19:12]
                  : hold           ? integral[19:12] + {7'd0, hold_sum[12]}
                  :                  chosen.code;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            integral   <= 20'h80000;
            dither_acc <= 12'd0;
        end else if (load) begin
            integral   <= preset_value;
            dither_acc <= 12'd0;
        end else if (run && hold) begin
            dither_acc <= hold_sum[11:0];
        end else if (run) begin
            integral   <= integral_next;
            dither_acc <= chosen.dither;
        end
    end

    // THERMOMETER DECODE
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            fine_code  <= 8'd128;
            fine_therm <= 15'h00FF;
            fine_bin   <= 4'd0;
        end else begin
            fine_code <= code_d;
            for (int i = 0; i < 15; i++)
                fine_therm[i] <= (i < code_d[7:4]);
            fine_bin <= code_d[3:0];
        end
    end

    assign at_rail = (integral == 20'd0) || (integral == TOP);

endmodule
