// Proportional-integral loop filter with sigma-delta dither of the fine trim.
module loop_filter (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        early,            // 1: divider edge early, ring fast
    input  logic        run,              // track the decisions
    input  logic        hold,             // output frozen, dither running
    input  logic [3:0]  kp_shift,         // Kp = 16 >> kp_shift
    input  logic [3:0]  ki_shift,         // Ki = (1/8) >> ki_shift
    input  logic [1:0]  mantissa,         // both gains times (4 + mantissa)/4
    input  logic        load,
    input  logic [7:0]  preset_int,
    input  logic [7:0]  preset_frac,      // top 8 of the 20 fractional bits
    output logic [19:0] integral,         // top 8.12 of the integral
    output logic [7:0]  fine_code,
    output logic [14:0] fine_therm,
    output logic [3:0]  fine_bin,
    output logic        at_rail
);

    localparam int          FRACTION = 20;
    localparam logic [27:0] TOP      = 28'(255) << FRACTION;

    logic [27:0] integral_full;           // 8.20 fixed point

    assign integral = integral_full[27:8];

    // GAINS
    // Both gains are 1, 5/4, 3/2 or 7/4 times a power of two in units of
    // 2^-20 LSB, so every setting is exact down to Kp 1/2048 and Ki 7/2^20.
    // Ki/Kp is a right shift by tracking_shift, 7 in every gear of the
    // schedule. A Ki above Kp is cut to Kp, so the integral can never step
    // past a rail.
    logic [2:0]  scale;
    logic [24:0] kp_base, kp_units;
    logic [17:0] ki_base, ki_shifted;
    logic [27:0] ki_units;
    logic [5:0]  tracking_sum;
    logic [4:0]  tracking_shift;

    assign scale          = 3'd4 + {1'b0, mantissa};
    assign kp_base        = {scale, 22'd0};
    assign ki_base        = {scale, 15'd0};
    assign kp_units       = kp_base >> kp_shift;
    assign ki_shifted     = ki_base >> ki_shift;
    assign ki_units       = ({7'd0, ki_shifted} > kp_units) ? {3'b000, kp_units} : {10'd0, ki_shifted};
    assign tracking_sum   = 6'd7 + {2'b00, ki_shift} - {2'b00, kp_shift};
    assign tracking_shift = tracking_sum[5] ? 5'd0 : tracking_sum[4:0];

    // RANGE ENDS
    // Near a range end the output cannot take the whole proportional step,
    // so the integral moves by Ki/Kp of the part that fits (back-calculation,
    // tracking time Kp/Ki). Without it the integral winds toward the rail
    // while the phase holds, and the gear schedule cannot undo that. The move
    // rounds away from zero, so a rail that the loop asks for is still
    // reached. Kp is at most 28 LSB, so only the nearer end can cut a step.
    logic [27:0] to_top, edge_room, edge_move;

    assign to_top    = TOP - integral_full;
    assign edge_room = (to_top < integral_full) ? to_top : integral_full;
    assign edge_move = 28'(({1'b0, edge_room} + ((29'd1 << tracking_shift) - 29'd1)) >> tracking_shift);

    // FILTER STEP
    // Both outcomes are computed ahead and early only selects between them,
    // because early arrives half a cycle late from the sampler's retiming
    // flop on the falling reference edge. The output never exceeds 255.0, so
    // an integer of 255 has no fraction and the dither carry cannot overflow.
    typedef struct packed {
        logic [27:0] integral;
        logic [27:0] out;
        logic [19:0] dither;
        logic [7:0]  code;
    } step_t;

    function automatic step_t advance(input logic up, input logic [27:0] integral_now,
                                      input logic [19:0] dither_now,
                                      input logic [27:0] ki, input logic [24:0] kp,
                                      input logic [27:0] room, input logic [27:0] cut_move);
        step_t              next;
        logic [27:0]        move;
        logic signed [29:0] sum;
        logic [20:0]        dither_sum;

        move          = (room < {3'b000, kp}) ? cut_move : ki;
        next.integral = up ? integral_now + move : integral_now - move;

        if (up)
            sum = $signed({2'b00, next.integral}) + $signed({5'b00000, kp});
        else
            sum = $signed({2'b00, next.integral}) - $signed({5'b00000, kp});

        if (sum < 0)
            next.out = 28'd0;
        else if (sum > $signed({2'b00, TOP}))
            next.out = TOP;
        else
            next.out = sum[27:0];

        dither_sum  = {1'b0, dither_now} + {1'b0, next.out[19:0]};
        next.dither = dither_sum[19:0];
        next.code   = next.out[27:20] + {7'd0, dither_sum[20]};
        return next;
    endfunction

    logic [19:0] dither_acc;
    step_t       if_early, if_late, chosen;
    logic [27:0] integral_next, output_next;

    assign if_early = advance(1'b1, integral_full, dither_acc, ki_units, kp_units, to_top, edge_move);
    assign if_late  = advance(1'b0, integral_full, dither_acc, ki_units, kp_units, integral_full, edge_move);
    assign chosen   = early ? if_early : if_late;

    assign integral_next = chosen.integral;
    assign output_next   = chosen.out;

    // STATE
    // In hold the integral and the whole output are frozen and decisions are
    // ignored, while the dither keeps running on the frozen fraction, so a
    // dither run sees the same average code as the loop would. When not
    // tracking, the code is the integral's integer part with no dither, so a
    // preset shows at once.
    logic [27:0] preset_full, preset_value;
    logic [20:0] hold_sum;
    logic [7:0]  code_d;

    assign preset_full  = {preset_int, preset_frac, 12'd0};
    assign preset_value = (preset_full > TOP) ? TOP : preset_full;
    assign hold_sum     = {1'b0, dither_acc} + {1'b0, integral_full[19:0]};

    assign code_d = load           ? preset_value[27:20]
                  : !run           ? integral_full[27:20]
                  : hold           ? integral_full[27:20] + {7'd0, hold_sum[20]}
                  :                  chosen.code;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            integral_full <= 28'(128) << FRACTION;
            dither_acc    <= 20'd0;
        end else if (load) begin
            integral_full <= preset_value;
            dither_acc    <= 20'd0;
        end else if (run && hold) begin
            dither_acc    <= hold_sum[19:0];
        end else if (run) begin
            integral_full <= integral_next;
            dither_acc    <= chosen.dither;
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

    assign at_rail = (integral_full == 28'd0) || (integral_full == TOP);

endmodule
