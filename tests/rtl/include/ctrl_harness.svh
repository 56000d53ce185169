// Included inside a testbench module around riedge_ctrl.

    `include "checks.svh"

    logic        clk = 1'b0;
    logic        rst_n;
    logic        early, div_clk;
    logic        reg_sel = 1'b0;
    logic        reg_write = 1'b0;
    logic [3:0]  reg_addr = 4'd0;
    logic [7:0]  reg_wdata = 8'd0;
    logic [7:0]  reg_rdata;
    logic        bias_en, dco_en, div_rstb, lock;
    logic [4:0]  band;
    logic [14:0] fine_therm;
    logic [3:0]  fine_bin;
    logic [1:0]  ratio;
    logic        cal_fail, fine_gear, lock_lost;
    logic [3:0]  seq_state;
    logic [7:0]  hop_count;
    logic        hop_req, hop_busy;
    logic        hop_grant = 1'b0;

    localparam logic [3:0] RING    = 4'd2;
    localparam logic [3:0] REALIGN = 4'd6;
    localparam logic [3:0] COARSE  = 4'd7;
    localparam logic [3:0] TRACK   = 4'd8;
    localparam logic [3:0] FAIL    = 4'd9;
    localparam logic [3:0] REENTER = 4'd10;

    always #5 clk = ~clk;

    // A bench that stops making progress ends here instead of hanging.
    int watchdog_cycles = 1000000;

    initial begin
        repeat (watchdog_cycles) @(posedge clk);
        $fatal(1, "FAIL watchdog: %0d cycles", watchdog_cycles);
    end

    riedge_ctrl dut (
        .clk (clk), .rst_n (rst_n), .early (early), .div_clk (div_clk),
        .reg_sel (reg_sel), .reg_write (reg_write), .reg_addr (reg_addr),
        .reg_wdata (reg_wdata), .reg_rdata (reg_rdata),
        .bias_en (bias_en), .dco_en (dco_en), .band (band), .fine_therm (fine_therm),
        .fine_bin (fine_bin), .ratio (ratio), .div_rstb (div_rstb), .lock (lock),
        .cal_fail (cal_fail), .seq_state (seq_state), .fine_gear (fine_gear),
        .hop_count (hop_count), .lock_lost (lock_lost),
        .hop_req (hop_req), .hop_busy (hop_busy), .hop_grant (hop_grant)
    );

    task automatic write_reg(input logic [3:0] addr, input logic [7:0] data);
        @(negedge clk);
        reg_sel   = 1'b1;
        reg_write = 1'b1;
        reg_addr  = addr;
        reg_wdata = data;
        @(negedge clk);
        reg_sel   = 1'b0;
        reg_write = 1'b0;
    endtask

    // Read data is registered and valid one cycle after the select.
    task automatic read_reg(input logic [3:0] addr, output logic [7:0] data);
        @(negedge clk);
        reg_sel   = 1'b1;
        reg_write = 1'b0;
        reg_addr  = addr;
        @(negedge clk);
        reg_sel   = 1'b0;
        data      = reg_rdata;
    endtask
