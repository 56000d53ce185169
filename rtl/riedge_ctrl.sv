// Riedge loop controller, clocked by the buffered reference.
module riedge_ctrl #(
    parameter int RUN_LIMIT_COARSE = 240
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        early,            // 1: divider edge early, ring fast
    input  logic        div_clk,

    input  logic        reg_sel,
    input  logic        reg_write,
    input  logic [3:0]  reg_addr,
    input  logic [7:0]  reg_wdata,
    output logic [7:0]  reg_rdata,

    output logic        bias_en,
    output logic        dco_en,
    output logic [4:0]  band,
    output logic [14:0] fine_therm,
    output logic [3:0]  fine_bin,
    output logic [1:0]  ratio,            // 00: 6, 01: 7, 10: 8
    output logic        div_rstb,
    output logic        lock,

    output logic        cal_fail,         // held until restart
    output logic [3:0]  seq_state,        // as STATE
    output logic        fine_gear,
    output logic [7:0]  hop_count,        // saturating, cleared by a write to HOPS
    output logic        lock_lost,        // sticky, as STATUS[1]

    // HOPS
    output logic        hop_req,          // a hop is due and waits for a grant
    output logic        hop_busy,         // from a hop until fine gear returns
    input  logic        hop_grant
);

    logic        enable, restart, monitor_en;
    logic [3:0]  bias_wait, ring_wait;
    logic [4:0]  band_preset;
    logic        band_write;
    logic [7:0]  fine_int, fine_frac;
    logic        fine_load;
    logic [1:0]  force_gear;
    logic        shift_en, track_presets, hold;
    logic        request_mode, grant_write;
    logic [2:0]  kp_coarse, ki_coarse;
    logic [3:0]  kp_fine, ki_fine, kp_shift, ki_shift, gear_step;
    logic [1:0]  fine_mantissa, mantissa;
    logic        coarse_gear;
    logic        track, hold_coarse, hold_reentry, search_begin;
    logic        seq_load;
    logic [7:0]  seq_load_int, seq_load_frac;
    logic        loss, run_fail;
    logic [19:0] integral;
    logic [7:0]  fine_code, run;
    logic signed [7:0] slip;
    logic        at_rail;
    logic        window_done, freq_done;
    logic [11:0] window_count, edge_total;
    logic [15:0] freq_count;
    logic        search_start, search_done;
    logic [7:0]  search_cycles;
    logic [9:0]  search_count;
    logic        hop, hop_up, hop_first, hop_deadline, hop_count_clear;
    logic [15:0] hop_preset, hop_step;
    logic [7:0]  hop_step_set;
    logic        hop_step_write;
    logic        rail_touched, hop_failed, out_of_range;

    // REGISTERS
    regs u_regs (
        .clk             (clk),
        .rst_n           (rst_n),
        .reg_sel         (reg_sel),
        .reg_write       (reg_write),
        .reg_addr        (reg_addr),
        .reg_wdata       (reg_wdata),
        .reg_rdata       (reg_rdata),
        .enable          (enable),
        .ratio_code      (ratio),
        .restart         (restart),
        .monitor_en      (monitor_en),
        .band_preset     (band_preset),
        .band_write      (band_write),
        .fine_int        (fine_int),
        .fine_frac       (fine_frac),
        .fine_load       (fine_load),
        .force_gear      (force_gear),
        .shift_en        (shift_en),
        .track_presets   (track_presets),
        .hold            (hold),
        .request_mode    (request_mode),
        .grant           (grant_write),
        .kp_coarse       (kp_coarse),
        .kp_fine         (kp_fine),
        .fine_mantissa   (fine_mantissa),
        .ki_coarse       (ki_coarse),
        .ki_fine         (ki_fine),
        .bias_wait       (bias_wait),
        .ring_wait       (ring_wait),
        .lock            (lock),
        .loss            (loss),
        .cal_fail        (cal_fail),
        .seq_state       (seq_state),
        .band            (band),
        .integral        (integral),
        .freq_count      (freq_count),
        .hop             (hop),
        .hop_first       (hop_first),
        .hop_deadline    (hop_deadline),
        .hop_req         (hop_req),
        .hop_busy        (hop_busy),
        .hop_count       (hop_count),
        .hop_step        (hop_step),
        .hop_count_clear (hop_count_clear),
        .hop_step_set    (hop_step_set),
        .hop_step_write  (hop_step_write),
        .loss_sticky     (lock_lost)
    );

    // SEQUENCER AND SEARCH
    sequencer u_sequencer (
        .clk           (clk),
        .rst_n         (rst_n),
        .enable        (enable),
        .track_presets (track_presets),
        .restart       (restart),
        .bias_wait     (bias_wait),
        .ring_wait     (ring_wait),
        .band_preset   (band_preset),
        .band_write    (band_write),
        .fine_preset   (fine_int),
        .frac_preset   (fine_frac),
        .window_start  (search_start),
        .window_cycles (search_cycles),
        .window_done   (search_done),
        .window_count  (search_count),
        .loss          (loss),
        .lock          (lock),
        .run_fail      (run_fail),
        .hop_failed    (hop_failed),
        .out_of_range  (out_of_range),
        .hop           (hop),
        .hop_up        (hop_up),
        .hop_first     (hop_first),
        .hop_preset    (hop_preset),
        .integral      (integral),
        .bias_en       (bias_en),
        .dco_en        (dco_en),
        .div_rstb      (div_rstb),
        .band          (band),
        .load          (seq_load),
        .load_int      (seq_load_int),
        .load_frac     (seq_load_frac),
        .track         (track),
        .hold_coarse   (hold_coarse),
        .hold_reentry  (hold_reentry),
        .search_begin  (search_begin),
        .cal_fail      (cal_fail),
        .state         (seq_state)
    );

    // GEARS AND FILTER
    gear_ctrl u_gear_ctrl (
        .clk           (clk),
        .rst_n         (rst_n),
        .track         (track),
        .hold_coarse   (hold_coarse),
        .hold_reentry  (hold_reentry),
        .force_gear    (force_gear),
        .shift_en      (shift_en),
        .kp_coarse     (kp_coarse),
        .kp_fine       (kp_fine),
        .ki_coarse     (ki_coarse),
        .ki_fine       (ki_fine),
        .fine_mantissa (fine_mantissa),
        .kp_shift      (kp_shift),
        .ki_shift      (ki_shift),
        .mantissa      (mantissa),
        .fine_gear     (fine_gear),
        .coarse_gear   (coarse_gear),
        .step          (gear_step)
    );

    loop_filter u_loop_filter (
        .clk          (clk),
        .rst_n        (rst_n),
        .early        (early),
        .run          (track),
        .hold         (hold),
        .kp_shift     (kp_shift),
        .ki_shift     (ki_shift),
        .mantissa     (mantissa),
        .load         (seq_load || fine_load),
        .preset_int   (seq_load ? seq_load_int  : fine_int),
        .preset_frac  (seq_load ? seq_load_frac : fine_frac),
        .integral     (integral),
        .fine_code    (fine_code),
        .fine_therm   (fine_therm),
        .fine_bin     (fine_bin),
        .at_rail      (at_rail)
    );

    // COUNTS, LOCK AND HOPS
    // Lock windows restart when fine-gear tracking begins. The step table
    // starts afresh whenever tracking does, after a search or from presets.
    logic fine_tracking, fine_tracking_last, window_restart;
    logic track_last, track_begin, fine_settled;

    assign fine_tracking  = track && fine_gear;
    assign window_restart = fine_tracking && !fine_tracking_last;
    assign track_begin    = track && !track_last;
    assign fine_settled   = fine_tracking && !hold_coarse && !hold_reentry;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            fine_tracking_last <= 1'b0;
            track_last         <= 1'b0;
        end else begin
            fine_tracking_last <= fine_tracking;
            track_last         <= track;
        end
    end

    freq_counter u_freq_counter (
        .clk            (clk),
        .rst_n          (rst_n),
        .div_clk        (div_clk),
        .search_start   (search_start),
        .search_cycles  (search_cycles),
        .search_done    (search_done),
        .search_count   (search_count),
        .window_restart (window_restart),
        .window_done    (window_done),
        .window_count   (window_count),
        .edge_total     (edge_total),
        .freq_done      (freq_done),
        .freq_count     (freq_count)
    );

    lock_detect #(
        .RUN_LIMIT_COARSE (RUN_LIMIT_COARSE)
    ) u_lock_detect (
        .clk          (clk),
        .rst_n        (rst_n),
        .enable       (track),
        .fine_gear    (fine_gear),
        .coarse_gear  (coarse_gear),
        .early        (early),
        .window_done  (window_done),
        .window_count (window_count),
        .edge_total   (edge_total),
        .rail_touched (rail_touched),
        .hop_failed   (hop_failed || out_of_range),
        .lock         (lock),
        .loss         (loss),
        .run_fail     (run_fail),
        .run          (run),
        .slip         (slip)
    );

    band_hop u_band_hop (
        .clk             (clk),
        .rst_n           (rst_n),
        .step_set        (hop_step_set),
        .step_write      (hop_step_write),
        .enable          (track && !hold),
        .hops_allowed    (force_gear == 2'd0),
        .reset_step      (track_begin),
        .cancel          (restart || loss || search_begin),
        .request_mode    (request_mode),
        .grant           (grant_write || hop_grant),
        .fine_settled    (fine_settled),
        .fine_gear       (fine_gear),
        .window_restart  (window_restart),
        .window_done     (window_done),
        .integral        (integral),
        .band            (band),
        .hop             (hop),
        .hop_up          (hop_up),
        .hop_first       (hop_first),
        .hop_deadline    (hop_deadline),
        .hop_req         (hop_req),
        .hop_busy        (hop_busy),
        .hop_preset      (hop_preset),
        .step            (hop_step),
        .hop_count       (hop_count),
        .hop_count_clear (hop_count_clear),
        .rail_touched    (rail_touched),
        .hop_failed      (hop_failed),
        .out_of_range    (out_of_range)
    );

endmodule
