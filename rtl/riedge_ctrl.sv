// Riedge loop controller, clocked by the buffered reference.
module riedge_ctrl #(
    parameter int RUN_LIMIT_COARSE = 16,
    parameter int RUN_LIMIT_FINE   = 48
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        early,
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
    output logic        lock
);

    logic        enable, restart, monitor_en;
    logic [7:0]  fine_int, fine_frac;
    logic        fine_load;
    logic [1:0]  force_gear;
    logic        shift_en, track_presets, hold;
    logic [2:0]  kp_coarse, kp_fine, ki_coarse, ki_fine;
    logic [2:0]  kp_shift, ki_shift, gear_step;
    logic        fine_gear;
    logic        load_presets, track, cal_fail, loss;
    logic [2:0]  seq_state;
    logic [19:0] integral;
    logic [7:0]  fine_code, longest_run;
    logic        at_rail;
    logic        window_done, freq_done;
    logic [11:0] window_count;
    logic [15:0] freq_count;

    // REGISTERS
    regs u_regs (
        .clk           (clk),
        .rst_n         (rst_n),
        .reg_sel       (reg_sel),
        .reg_write     (reg_write),
        .reg_addr      (reg_addr),
        .reg_wdata     (reg_wdata),
        .reg_rdata     (reg_rdata),
        .enable        (enable),
        .ratio_code    (ratio),
        .restart       (restart),
        .monitor_en    (monitor_en),
        .band          (band),
        .fine_int      (fine_int),
        .fine_frac     (fine_frac),
        .fine_load     (fine_load),
        .force_gear    (force_gear),
        .shift_en      (shift_en),
        .track_presets (track_presets),
        .hold          (hold),
        .kp_coarse     (kp_coarse),
        .kp_fine       (kp_fine),
        .ki_coarse     (ki_coarse),
        .ki_fine       (ki_fine),
        .lock          (lock),
        .loss          (loss),
        .cal_fail      (cal_fail),
        .seq_state     (seq_state),
        .integral      (integral),
        .freq_count    (freq_count)
    );

    // SEQUENCER
    sequencer u_sequencer (
        .clk           (clk),
        .rst_n         (rst_n),
        .enable        (enable),
        .track_presets (track_presets),
        .restart       (restart),
        .loss          (loss),
        .bias_en       (bias_en),
        .dco_en        (dco_en),
        .div_rstb      (div_rstb),
        .load_presets  (load_presets),
        .track         (track),
        .cal_fail      (cal_fail),
        .state         (seq_state)
    );

    // GEARS AND FILTER
    gear_ctrl u_gear_ctrl (
        .clk        (clk),
        .rst_n      (rst_n),
        .track      (track),
        .force_gear (force_gear),
        .shift_en   (shift_en),
        .kp_coarse  (kp_coarse),
        .kp_fine    (kp_fine),
        .ki_coarse  (ki_coarse),
        .ki_fine    (ki_fine),
        .kp_shift   (kp_shift),
        .ki_shift   (ki_shift),
        .fine_gear  (fine_gear),
        .step       (gear_step)
    );

    loop_filter u_loop_filter (
        .clk         (clk),
        .rst_n       (rst_n),
        .early       (early),
        .run         (track),
        .hold        (hold),
        .kp_shift    (kp_shift),
        .ki_shift    (ki_shift),
        .load        (load_presets || fine_load),
        .preset_int  (fine_int),
        .preset_frac (fine_frac),
        .integral    (integral),
        .fine_code   (fine_code),
        .fine_therm  (fine_therm),
        .fine_bin    (fine_bin),
        .at_rail     (at_rail)
    );

    // COUNTS AND LOCK
    freq_counter u_freq_counter (
        .clk          (clk),
        .rst_n        (rst_n),
        .div_clk      (div_clk),
        .window_done  (window_done),
        .window_count (window_count),
        .freq_done    (freq_done),
        .freq_count   (freq_count)
    );

    lock_detect #(
        .RUN_LIMIT_COARSE (RUN_LIMIT_COARSE),
        .RUN_LIMIT_FINE   (RUN_LIMIT_FINE)
    ) u_lock_detect (
        .clk          (clk),
        .rst_n        (rst_n),
        .enable       (track),
        .fine_gear    (fine_gear),
        .early        (early),
        .at_rail      (at_rail),
        .window_done  (window_done),
        .window_count (window_count),
        .lock         (lock),
        .loss         (loss),
        .longest_run  (longest_run)
    );

endmodule
