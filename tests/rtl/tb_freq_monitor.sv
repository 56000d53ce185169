`timescale 1ns/1ps

module tb_freq_monitor;

    `include "ctrl_harness.svh"

    initial {rst_n, early} = 2'b00;

    // DIVIDER SOURCE
    real div_period = 10.0;

    initial begin
        div_clk = 1'b0;
        #3;
        forever begin
            div_clk = 1'b1;
            #(div_period / 2.0);
            div_clk = 1'b0;
            #(div_period / 2.0);
        end
    end

    task automatic next_count(input int windows);
        repeat (windows) @(posedge dut.u_freq_counter.freq_done);
        @(negedge clk);
        @(negedge clk);
    endtask

    logic [7:0] low, high;

    initial begin
        repeat (3) @(posedge clk);
        rst_n = 1'b1;

        // COUNT IN LOCK
        // The divider at the reference rate gives 1024 rising edges.
        next_count(2);
        read_reg(4'd7, low);
        read_reg(4'd8, high);
        check({high, low} == 16'd1024, $sformatf("FREQ reads %0d at the reference rate", {high, low}));

        // HIGH BYTE LATCHED BY THE LOW READ
        // At 1023 edges the low byte is FF and the high byte 03. The count then
        // moves to 1024 (high byte 04) before the high byte is read, which must
        // still give 03.
        div_period = 10.0 * 1024.0 / 1023.0;
        next_count(2);
        check(dut.u_freq_counter.freq_count == 16'd1023, $sformatf("count 1023, got %0d", dut.u_freq_counter.freq_count));
        read_reg(4'd7, low);
        div_period = 10.0;
        next_count(2);
        check(dut.u_freq_counter.freq_count == 16'd1024, $sformatf("count 1024, got %0d", dut.u_freq_counter.freq_count));
        read_reg(4'd8, high);
        check(low == 8'hFF && high == 8'h03, $sformatf("latched pair reads %02h%02h, expected 03FF", high, low));
        read_reg(4'd7, low);
        read_reg(4'd8, high);
        check({high, low} == 16'd1024, $sformatf("a new pair reads %0d", {high, low}));

        // A SLOW DIVIDER
        div_period = 12.5;
        next_count(2);
        read_reg(4'd7, low);
        read_reg(4'd8, high);
        check({high, low} >= 16'd818 && {high, low} <= 16'd820, $sformatf("FREQ reads %0d with the divider 20%% slow, expected 819", {high, low}));

        finish("tb_freq_monitor");
    end

endmodule
