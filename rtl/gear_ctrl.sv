// Gear schedule from the coarse to the fine loop gains.
module gear_ctrl #(
    parameter int STEP_CYCLES = 32
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       track,
    input  logic       hold_coarse,      // schedule held at its first step
    input  logic [1:0] force_gear,       // 0 none, 1 coarse, 2 fine
    input  logic       shift_en,
    input  logic [2:0] kp_coarse,
    input  logic [2:0] kp_fine,
    input  logic [2:0] ki_coarse,
    input  logic [2:0] ki_fine,
    output logic [2:0] kp_shift,
    output logic [2:0] ki_shift,
    output logic       fine_gear,
    output logic       coarse_gear,
    output logic [2:0] step
);

    localparam logic [1:0] FORCE_COARSE = 2'd1;
    localparam logic [1:0] FORCE_FINE   = 2'd2;

    // SCHEDULED SHIFTS
    // Kp and Ki move down by one octave on the same step, so Kp/Ki stays
    // constant through the shift. Each one stops at its own fine setting.
    logic [3:0] kp_sum, ki_sum;
    logic [2:0] kp_sched, ki_sched;
    logic       sched_done;

    assign kp_sum   = {1'b0, kp_coarse} + {1'b0, step};
    assign ki_sum   = {1'b0, ki_coarse} + {1'b0, step};
    assign kp_sched = (kp_sum >= {1'b0, kp_fine}) ? kp_fine : kp_sum[2:0];
    assign ki_sched = (ki_sum >= {1'b0, ki_fine}) ? ki_fine : ki_sum[2:0];

    assign sched_done = (kp_sched == kp_fine) && (ki_sched == ki_fine);

    // STEP TIMER
    logic [$clog2(STEP_CYCLES)-1:0] cycle;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cycle <= '0;
            step  <= 3'd0;
        end else if (!track || hold_coarse || !shift_en || force_gear != 2'd0) begin
            cycle <= '0;
            step  <= 3'd0;
        end else if (!sched_done) begin
            cycle <= cycle + 1'b1;
            if (cycle == STEP_CYCLES - 1)
                step <= step + 3'd1;
        end
    end

    // GEAR SELECT
    always_comb begin
        if (force_gear == FORCE_FINE) begin
            kp_shift  = kp_fine;
            ki_shift  = ki_fine;
            fine_gear = 1'b1;
        end else if (force_gear == FORCE_COARSE || !shift_en) begin
            kp_shift  = kp_coarse;
            ki_shift  = ki_coarse;
            fine_gear = 1'b0;
        end else begin
            kp_shift  = kp_sched;
            ki_shift  = ki_sched;
            fine_gear = sched_done && track;
        end
    end

    assign coarse_gear = !fine_gear && (kp_shift == kp_coarse) && (ki_shift == ki_coarse);

endmodule
