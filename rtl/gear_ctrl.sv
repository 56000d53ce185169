// Gear schedule from the coarse to the fine loop gains.
module gear_ctrl #(
    // Each step must let the integral close most of its error before Kp
    // halves again, or the error carried into fine gear exceeds fine Kp and
    // the phase runs off by nanoseconds. In 64 cycles, half of Kp/Ki, the
    // error grows against Kp by about 1.2 a step, against 1.6 in 32.
    parameter int STEP_CYCLES = 64,
    // Re-entry after a hop at a measured step starts three octaves down,
    // Kp 2 LSB at the default coarse Kp of 16. The measured steps were within
    // 0.3 LSB in the model's drift runs, and Kp 2 gave the lanes less
    // deviation there than Kp 4 or Kp 1.
    parameter logic [3:0] REENTRY_STEP = 4'd3
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       track,
    input  logic       hold_coarse,      // schedule held at its first step
    input  logic       hold_reentry,     // schedule held at the re-entry step
    input  logic [1:0] force_gear,       // 0 none, 1 coarse, 2 fine
    input  logic       shift_en,
    input  logic [2:0] kp_coarse,
    input  logic [3:0] kp_fine,
    input  logic [2:0] ki_coarse,
    input  logic [3:0] ki_fine,
    input  logic [1:0] fine_mantissa,    // fine Kp and Ki both times (4 + m)/4
    output logic [3:0] kp_shift,
    output logic [3:0] ki_shift,
    output logic [1:0] mantissa,
    output logic       fine_gear,
    output logic       coarse_gear,
    output logic [3:0] step
);

    localparam logic [1:0] FORCE_COARSE = 2'd1;
    localparam logic [1:0] FORCE_FINE   = 2'd2;

    // SCHEDULED SHIFTS
    // Kp and Ki move down by one octave on the same step, so Kp/Ki stays
    // constant through the shift. Each one stops at its own fine setting,
    // and the fine mantissa joins once both have arrived.
    logic [4:0] kp_sum, ki_sum;
    logic [3:0] kp_sched, ki_sched;
    logic       sched_done;

    assign kp_sum   = {2'b00, kp_coarse} + {1'b0, step};
    assign ki_sum   = {2'b00, ki_coarse} + {1'b0, step};
    assign kp_sched = (kp_sum >= {1'b0, kp_fine}) ? kp_fine : kp_sum[3:0];
    assign ki_sched = (ki_sum >= {1'b0, ki_fine}) ? ki_fine : ki_sum[3:0];

    assign sched_done = (kp_sched == kp_fine) && (ki_sched == ki_fine);

    // STEP TIMER
    logic [$clog2(STEP_CYCLES)-1:0] cycle;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cycle <= '0;
            step  <= 4'd0;
        end else if (!track || hold_coarse || !shift_en || force_gear != 2'd0) begin
            cycle <= '0;
            step  <= 4'd0;
        end else if (hold_reentry) begin
            cycle <= '0;
            step  <= REENTRY_STEP;
        end else if (!sched_done) begin
            if (cycle == STEP_CYCLES - 1) begin
                cycle <= '0;
                step  <= step + 4'd1;
            end else begin
                cycle <= cycle + 1'b1;
            end
        end
    end

    // GEAR SELECT
    always_comb begin
        if (force_gear == FORCE_FINE) begin
            kp_shift     = kp_fine;
            ki_shift     = ki_fine;
            mantissa     = fine_mantissa;
            fine_gear    = 1'b1;
        end else if (force_gear == FORCE_COARSE || !shift_en) begin
            kp_shift     = {1'b0, kp_coarse};
            ki_shift     = {1'b0, ki_coarse};
            mantissa     = 2'd0;
            fine_gear    = 1'b0;
        end else begin
            kp_shift     = kp_sched;
            ki_shift     = ki_sched;
            mantissa     = sched_done ? fine_mantissa : 2'd0;
            fine_gear    = sched_done && track;
        end
    end

    assign coarse_gear = !fine_gear && (mantissa == 2'd0)
                         && (kp_shift == {1'b0, kp_coarse}) && (ki_shift == {1'b0, ki_coarse});

endmodule
