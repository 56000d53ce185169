`timescale 1ns/1ps

module tb_reset;

    logic        clk = 1'b0;
    logic        clock_on = 1'b0;
    logic        rst_n = 1'b1;
    logic        early = 1'b0;
    logic        div_clk = 1'b0;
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

    // CLOCKS
    // The reference starts only after reset is asserted, so the first check
    // sees the asynchronous reset alone. The divider runs throughout.
    always #5 if (clock_on) clk = ~clk;

    initial begin
        #3;
        forever #5 div_clk = ~div_clk;
    end

    // UNKNOWN BITS
    // Every output, read data included, is checked bit by bit.
    localparam int WIDTH = 55;

    logic [WIDTH-1:0] outputs;
    int               unknown = 0;

    assign outputs = {reg_rdata, bias_en, dco_en, band, fine_therm, fine_bin, ratio,
                      div_rstb, lock, cal_fail, seq_state, fine_gear, hop_count, lock_lost,
                      hop_req, hop_busy};

    task automatic count_unknown(input string when);
        int bits = 0;
        for (int i = 0; i < WIDTH; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                bits++;
        if (bits != 0)
            $display("unknown: %0d output bits %s, outputs %b", bits, when, outputs);
        unknown += bits;
    endtask

    initial begin
        // RESET WITHOUT A CLOCK
        #1 rst_n = 1'b0;
        #1 count_unknown("after reset is asserted, before any clock");

        // RESET WITH THE CLOCK RUNNING
        clock_on = 1'b1;
        repeat (4) @(posedge clk);
        @(negedge clk);
        count_unknown("with reset held over four clocks");

        // RELEASE
        rst_n = 1'b1;
        repeat (8) @(negedge clk);
        count_unknown("eight clocks after release");

        // READ-BACK OF EVERY ADDRESS
        for (int address = 0; address < 16; address++) begin
            @(negedge clk);
            reg_sel  = 1'b1;
            reg_addr = 4'(address);
            @(negedge clk);
            reg_sel = 1'b0;
            count_unknown($sformatf("reading address %0d", address));
        end

        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
