`timescale 1ps/1ps

// Co-simulation wrapper for ngspice d_cosim with a register host on plusargs.
//
// d_cosim takes the first node of each bracket as the vector's MSB.
//
//   cosim_in    signal        cosim_out    signal
//   [3]         clk           [29]         bias_en
//   [2]         rst_n         [28]         dco_en
//   [1]         early         [27:23]      band[4:0]
//   [0]         div_clk       [22:8]       fine_therm[14:0]
//                             [7:4]        fine_bin[3:0]
//                             [3:2]        ratio[1:0]
//                             [1]          div_rstb
//                             [0]          lock
//
// Plusargs, all decimal: +band= +fine= +frac= (the FINE fractional byte)
// +gear= (the GEAR byte) +ratio= (6, 7 or 8) and optionally +kp= +ki= +wait= (the WAIT byte).
// With +writes the host also looks, at every reference edge, for the next
// file of later writes in the run folder, logic_writes_1.txt, then _2 and so
// on. Each line of one is "cycle address data", in decimal, with cycles in
// rising order. The loop bench writes such a file while ngspice is paused,
// so a run can hold one code while the ring settles and then track from
// another that was measured in the same run. A write for a cycle that has
// passed ends the simulation.
// +trace writes logic_trace.txt in the run folder, one line a reference cycle: cycle, integral integer part,
// integral fraction (of 4096), early, lock, fine gear, fine code, and the filter's whole integral and
// dither accumulator (raw), all as they stand just before that edge.
module cosim_top (
    input  logic [3:0]  cosim_in,
    output logic [29:0] cosim_out
);

    logic        clk, rst_n, early, div_clk;
    logic        reg_sel, reg_write;
    logic [3:0]  reg_addr;
    logic [7:0]  reg_wdata, reg_rdata;
    logic        bias_en, dco_en, div_rstb, lock;
    logic [4:0]  band;
    logic [14:0] fine_therm;
    logic [3:0]  fine_bin;
    logic [1:0]  ratio;

    assign {clk, rst_n, early, div_clk} = cosim_in;
    assign cosim_out = {bias_en, dco_en, band, fine_therm, fine_bin, ratio, div_rstb, lock};

    riedge_ctrl dut (
        .clk        (clk),
        .rst_n      (rst_n),
        .early      (early),
        .div_clk    (div_clk),
        .reg_sel    (reg_sel),
        .reg_write  (reg_write),
        .reg_addr   (reg_addr),
        .reg_wdata  (reg_wdata),
        .reg_rdata  (reg_rdata),
        .bias_en    (bias_en),
        .dco_en     (dco_en),
        .band       (band),
        .fine_therm (fine_therm),
        .fine_bin   (fine_bin),
        .ratio      (ratio),
        .div_rstb   (div_rstb),
        .lock       (lock),
        .hop_grant  (1'b0)
    );

    // WRITE LIST
    int         band_code  = 16;
    int         fine_code  = 128;
    int         frac_code  = 0;
    int         gear_code  = 8'b0000_1010;   // forced fine, track from presets
    int         divide     = 8;
    int         kp_code, ki_code, wait_code;
    logic [11:0] writes [0:7];                // {addr, data}
    int          write_count;
    int          cycle = 0;                   // reference edges since the start
    bit          poll_writes;
    int          file_number = 1;
    int          later_cycle [$];
    logic [11:0] later [$];

    initial begin
        void'($value$plusargs("band=%d", band_code));
        void'($value$plusargs("fine=%d", fine_code));
        void'($value$plusargs("frac=%d", frac_code));
        void'($value$plusargs("gear=%d", gear_code));
        void'($value$plusargs("ratio=%d", divide));

        // WAIT, when given, goes before CTRL, because the sequencer takes it while off.
        // CTRL goes next, so the sequencer's bias wait covers the other presets, which it
        // reads only when it enables the ring.
        write_count = 0;
        if ($value$plusargs("wait=%d", wait_code))
            writes[write_count++] = {4'd13, 8'(wait_code)};
        writes[write_count++] = {4'd0, 3'd0, 1'b0, 1'b0, 2'(divide - 6), 1'b1};
        if ($value$plusargs("kp=%d", kp_code))
            writes[write_count++] = {4'd5, 8'(kp_code)};
        if ($value$plusargs("ki=%d", ki_code))
            writes[write_count++] = {4'd6, 8'(ki_code)};
        writes[write_count++] = {4'd2, 8'(band_code)};
        writes[write_count++] = {4'd10, 8'(frac_code)};
        writes[write_count++] = {4'd3, 8'(fine_code)};
        writes[write_count++] = {4'd4, 8'(gear_code)};

        poll_writes = $test$plusargs("writes");
    end

    // REGISTER HOST
    // One write a reference cycle after reset, then the bus stays idle.
    int index;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            index     <= 0;
            reg_sel   <= 1'b0;
            reg_write <= 1'b0;
            reg_addr  <= 4'd0;
            reg_wdata <= 8'd0;
        end else if (index < write_count) begin
            reg_sel   <= 1'b1;
            reg_write <= 1'b1;
            {reg_addr, reg_wdata} <= writes[index];
            index     <= index + 1;
        end else if (later_cycle.size() > 0 && later_cycle[0] == cycle) begin
            reg_sel   <= 1'b1;
            reg_write <= 1'b1;
            {reg_addr, reg_wdata} <= later.pop_front();
            void'(later_cycle.pop_front());
        end else begin
            reg_sel   <= 1'b0;
            reg_write <= 1'b0;
        end
    end

    // LATER WRITES
    // Read at every edge. A listed cycle must lie after this edge, because this block
    // and the host may run in either order at one edge; then each write lands on its cycle.
    string name;
    int    writes_file, at, address, data, fields;

    always @(posedge clk) begin
        if (poll_writes) begin
            name = $sformatf("logic_writes_%0d.txt", file_number);
            writes_file = $fopen(name, "r");
            if (writes_file != 0) begin
                file_number++;
                while (!$feof(writes_file)) begin
                    fields = $fscanf(writes_file, "%d %d %d\n", at, address, data);
                    if (fields == 3) begin
                        if (at <= cycle || (later_cycle.size() > 0 && at <= later_cycle[$])) begin
                            $display("cosim_top: %s lists cycle %0d at cycle %0d, out of order", name, at, cycle);
                            $finish;
                        end
                        later_cycle.push_back(at);
                        later.push_back({4'(address), 8'(data)});
                    end else if (fields != -1) begin
                        $display("cosim_top: %s has a line that is not three numbers", name);
                        $finish;
                    end
                end
                $fclose(writes_file);
            end
        end
    end

    // CYCLE TRACE
    // ngspice reads a text value after '=' in sim_args as an expression, so the
    // trace takes a fixed file name.
    int trace_file = 0;

    initial begin
        if ($test$plusargs("trace"))
            trace_file = $fopen("logic_trace.txt", "w");
    end

    always @(posedge clk) begin
        cycle <= cycle + 1;
        if (trace_file != 0)
            $fwrite(trace_file, "%0d %0d %0d %0d %0d %0d %0d %0d %0d\n", cycle,
                    dut.u_loop_filter.integral[19:12], dut.u_loop_filter.integral[11:0],
                    early, lock, dut.u_gear_ctrl.fine_gear, dut.u_loop_filter.fine_code,
                    dut.u_loop_filter.integral_full, dut.u_loop_filter.dither_acc);
        if (trace_file != 0)
            $fflush(trace_file);
    end

endmodule
