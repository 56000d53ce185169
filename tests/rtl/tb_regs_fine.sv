`timescale 1ns/1ps

module tb_regs_fine;

    `include "ctrl_harness.svh"

    initial {rst_n, early, div_clk} = 3'b000;

    logic [7:0] value;

    initial begin
        repeat (3) @(posedge clk);
        rst_n = 1'b1;

        // STAGED FRACTION
        read_reg(4'd3, value);
        check(value == 8'd128, $sformatf("FINE resets to 128, read %0d", value));
        write_reg(4'd10, 8'hA5);
        repeat (2) @(negedge clk);
        check(dut.integral == {8'd128, 12'h000}, "staged fraction is not applied alone");
        write_reg(4'd3, 8'd100);
        @(negedge clk);
        check(dut.integral == {8'd100, 8'hA5, 4'h0}, $sformatf("integer and fraction applied together, integral %05h", dut.integral));
        check(fine_therm == 15'h003F && fine_bin == 4'd4, "code 100 reaches the outputs");

        // READ LATCH
        // The fraction read at address 10 is the one present when FINE was
        // read, even after a new preset lands in between.
        read_reg(4'd3, value);
        check(value == 8'd100, $sformatf("FINE reads 100, read %0d", value));
        write_reg(4'd10, 8'h11);
        write_reg(4'd3, 8'd70);
        read_reg(4'd10, value);
        check(value == 8'hA5, $sformatf("latched fraction A5, read %02h", value));
        read_reg(4'd3, value);
        check(value == 8'd70, $sformatf("FINE reads 70, read %0d", value));
        read_reg(4'd10, value);
        check(value == 8'h11, $sformatf("latched fraction 11, read %02h", value));

        // RESTAGING
        write_reg(4'd3, 8'd71);
        @(negedge clk);
        check(dut.integral == {8'd71, 8'h11, 4'h0}, "staged fraction is kept for the next integer write");

        // OTHER REGISTERS
        // Fine shifts of 7 with no mantissa: Kp 1/8, Ki 1/1024.
        read_reg(4'd5, value);
        check(value == 8'h70, $sformatf("KP default 70, read %02h", value));
        read_reg(4'd6, value);
        check(value == 8'h70, $sformatf("KI default 70, read %02h", value));
        check(dut.kp_fine == 4'd7 && dut.ki_fine == 4'd7 && dut.fine_mantissa == 2'd0,
              $sformatf("fine shifts %0d/%0d, mantissa %0d", dut.kp_fine, dut.ki_fine, dut.fine_mantissa));
        write_reg(4'd5, 8'hAB);
        write_reg(4'd6, 8'hBA);
        read_reg(4'd5, value);
        check(value == 8'hAB && dut.kp_fine == 4'd10 && dut.fine_mantissa == 2'd2 && dut.kp_coarse == 3'd3,
              $sformatf("KP AB reads %02h: fine shift 10, mantissa 2, coarse 3", value));
        read_reg(4'd6, value);
        check(value == 8'hB2 && dut.ki_fine == 4'd11 && dut.ki_coarse == 3'd2,
              $sformatf("KI BA reads %02h: fine shift 11, coarse 2, bit 3 reads 0", value));
        write_reg(4'd5, 8'h70);
        check(dut.kp_fine == 4'd7 && dut.fine_mantissa == 2'd0 && dut.kp_coarse == 3'd0,
              "KP 70 gives fine Kp 1/8 with no mantissa, as before the mantissa");
        write_reg(4'd5, 8'h94);
        write_reg(4'd6, 8'h90);
        read_reg(4'd9, value);
        check(value == 8'h00, "DCM reads 0");
        read_reg(4'd11, value);
        check(value == 8'd0, $sformatf("HOPS resets to 0, read %0d", value));
        read_reg(4'd12, value);
        check(value == 8'd72, $sformatf("HOPSTEP starts at the design step 72, read %0d", value));
        write_reg(4'd12, 8'd90);
        read_reg(4'd12, value);
        check(value == 8'd90 && dut.u_band_hop.step == 16'h5A00, $sformatf("HOPSTEP takes a written 90, read %0d", value));
        write_reg(4'd12, 8'd0);
        read_reg(4'd12, value);
        check(value == 8'd72, $sformatf("HOPSTEP written 0 reads the design step again, read %0d", value));
        write_reg(4'd2, 8'd21);
        @(negedge clk);
        check(band == 5'd21, "BAND drives the band outputs");
        read_reg(4'd2, value);
        check(value == 8'd21, $sformatf("BAND reads the band in use, read %0d", value));
        write_reg(4'd0, 8'b0000_0010);
        check(ratio == 2'b01, "CTRL ratio code 1 gives divide by 7");

        // START FROM PRESETS
        // With track_presets, forced fine gear and hold the sequencer skips
        // the search and the outputs show the presets.
        write_reg(4'd10, 8'h00);
        write_reg(4'd3, 8'd100);
        write_reg(4'd4, 8'b0001_1010);
        write_reg(4'd0, 8'b0000_0011);
        wait (bias_en);
        check(!dco_en && !div_rstb, "bias comes up first");
        wait (dco_en);
        check(!div_rstb, "ring starts before the divider leaves reset");
        repeat (40) @(negedge clk);
        read_reg(4'd14, value);
        check(value == 8'(COARSE) && dut.track, $sformatf("coarse hold without a search, STATE %02h", value));
        check(div_rstb && fine_therm == 15'h003F && fine_bin == 4'd4 && band == 5'd21,
              "presets held on the outputs");

        finish("tb_regs_fine");
    end

endmodule
