// Counts divider edges against the reference for the search, the lock detector and FREQ.
module freq_counter (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        div_clk,

    input  logic        search_start,    // opens a search window
    input  logic [7:0]  search_cycles,   // its length in reference cycles
    output logic        search_done,     // one-cycle pulse at its end
    output logic [9:0]  search_count,    // both edges, held from search_done

    input  logic        window_restart,  // lock windows start again here
    output logic        window_done,     // last cycle of a 64-cycle window
    output logic [11:0] window_count,    // both edges, valid with window_done
    output logic [11:0] edge_total,      // both edges since reset, modulo 4096

    output logic        freq_done,
    output logic [15:0] freq_count       // rising edges in 1024 cycles
);

    // GRAY COUNTERS IN THE DIVIDER DOMAIN
    logic [11:0] rise_bin, fall_bin;
    logic [11:0] rise_gray, fall_gray;

    always_ff @(posedge div_clk or negedge rst_n) begin
        if (!rst_n) begin
            rise_bin  <= '0;
            rise_gray <= '0;
        end else begin
            rise_bin  <= rise_bin + 12'd1;
            rise_gray <= (rise_bin + 12'd1) ^ ((rise_bin + 12'd1) >> 1);
        end
    end

    always_ff @(negedge div_clk or negedge rst_n) begin
        if (!rst_n) begin
            fall_bin  <= '0;
            fall_gray <= '0;
        end else begin
            fall_bin  <= fall_bin + 12'd1;
            fall_gray <= (fall_bin + 12'd1) ^ ((fall_bin + 12'd1) >> 1);
        end
    end

    // SYNCHRONISERS
    // Only the Gray registers cross into the reference domain. A sample
    // taken while a bit changes resolves to one of two adjacent counts.
    logic [11:0] rise_meta, rise_sync;
    logic [11:0] fall_meta, fall_sync;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rise_meta <= '0;
            rise_sync <= '0;
            fall_meta <= '0;
            fall_sync <= '0;
        end else begin
            rise_meta <= rise_gray;
            rise_sync <= rise_meta;
            fall_meta <= fall_gray;
            fall_sync <= fall_meta;
        end
    end

    function automatic logic [11:0] gray_to_bin(input logic [11:0] gray);
        logic [11:0] bin;
        bin[11] = gray[11];
        for (int i = 10; i >= 0; i--)
            bin[i] = bin[i + 1] ^ gray[i];
        return bin;
    endfunction

    logic [11:0] rise_now, fall_now;

    assign rise_now   = gray_to_bin(rise_sync);
    assign fall_now   = gray_to_bin(fall_sync);
    assign edge_total = rise_now + fall_now;

    // LOCK AND MONITOR WINDOWS
    // The lock windows restart when fine-gear tracking begins, so that the
    // first of them is already whole and lock needs no partial window.
    logic [9:0]  cycle;
    logic [5:0]  window_cycle;
    logic [11:0] window_start;
    logic [11:0] rise_freq_start;

    assign window_done  = (window_cycle == 6'd63) && !window_restart;
    assign freq_done    = (cycle == 10'd1023);
    assign window_count = edge_total - window_start;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cycle           <= '0;
            window_cycle    <= '0;
            window_start    <= '0;
            rise_freq_start <= '0;
            freq_count      <= '0;
        end else begin
            cycle        <= cycle + 10'd1;
            window_cycle <= window_restart ? 6'd0 : window_cycle + 6'd1;

            if (window_done || window_restart)
                window_start <= edge_total;

            if (freq_done) begin
                rise_freq_start <= rise_now;
                freq_count      <= {4'd0, rise_now - rise_freq_start};
            end
        end
    end

    // SEARCH WINDOW
    // The count spans exactly search_cycles reference cycles, both ends
    // seen through the same synchroniser delay.
    logic [7:0]  search_left;
    logic [11:0] search_base;
    logic        search_open;
    logic [11:0] search_edges;

    assign search_edges = edge_total - search_base;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            search_open  <= 1'b0;
            search_left  <= '0;
            search_base  <= '0;
            search_done  <= 1'b0;
            search_count <= '0;
        end else begin
            search_done <= 1'b0;

            if (search_start) begin
                search_open <= 1'b1;
                search_left <= search_cycles;
                search_base <= edge_total;
            end else if (search_open) begin
                search_left <= search_left - 8'd1;
                if (search_left == 8'd1) begin
                    search_open  <= 1'b0;
                    search_done  <= 1'b1;
                    search_count <= (search_edges > 12'd1023) ? 10'd1023 : search_edges[9:0];
                end
            end
        end
    end

endmodule
