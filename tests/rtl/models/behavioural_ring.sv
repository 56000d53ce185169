`timescale 1ns/1ps

// Ring, divider and sampler for the logic tests. Every fine LSB lowers the
// ring's frequency by the same fraction lsb, and a band by band_step LSB:
//   T = t_zero * (1 + lsb) ** (band_step * band + fine) * (1 + drift) The divider gives both edges of
// div_clk from whole ring cycles and restarts low on div_rstb. The sampler
// reports early = 1 when the last rising divider edge came before the
// reference edge, and hands it over on the falling edge. The boundaries
// where band bit 3 or bit 4 turns over can take an excess of their own.
module behavioural_ring (
    input  logic        clk,
    input  logic        dco_en,
    input  logic [4:0]  band,
    input  logic [14:0] fine_therm,
    input  logic [3:0]  fine_bin,
    input  logic [1:0]  ratio,
    input  logic        div_rstb,
    output logic        div_clk,
    output logic        early
);

    real t_zero     = 1.0;        // ns, at band 0 and fine 0
    real lsb        = 0.0005;     // relative period change per fine LSB
    real band_step  = 102.0;      // fine LSB per band
    real carry3     = 0.0;        // excess at 7|8 and 23|24, fine LSB
    real carry4     = 0.0;        // excess at 15|16, fine LSB
    real drift      = 0.0;        // relative period change, moved by the test
    real jitter_ns  = 0.0;        // uniform jitter on each divider edge
    int  seed       = 1;

    function automatic int fine_code();
        int units = 0;
        for (int i = 0; i < 15; i++)
            units += fine_therm[i];
        return 16 * units + fine_bin;
    endfunction

    function automatic real band_position(input int at_band);
        return band_step * at_band + carry3 * ((at_band >= 8) + (at_band >= 24)) + carry4 * (at_band >= 16);
    endfunction

    function automatic real ring_period();
        return t_zero * $pow(1.0 + lsb, band_position(band) + fine_code()) * (1.0 + drift);
    endfunction

    function automatic int divide();
        return (ratio == 2'd0) ? 6 : (ratio == 2'd1) ? 7 : 8;
    endfunction

    // Codes that would give exactly the reference period at a ratio.
    function automatic real needed_fine(input int at_band, input int at_divide, input real ref_ns);
        return $ln(ref_ns / (at_divide * t_zero * (1.0 + drift))) / $ln(1.0 + lsb) - band_position(at_band);
    endfunction

    // DIVIDER
    // High for the first half of the ring cycles of a divider period,
    // rounded up as in the TSPC counter.
    realtime last_rise = -1.0;

    initial begin
        int high_cycles;
        div_clk = 1'b0;
        forever begin
            wait (dco_en && div_rstb);
            #(3.0 * ring_period());
            while (dco_en && div_rstb) begin
                high_cycles = (divide() + 1) / 2;
                div_clk   = 1'b1;
                last_rise = $realtime;
                #(high_cycles * ring_period() + jitter_ns * ($dist_uniform(seed, -1000, 1000) / 1000.0));
                div_clk = 1'b0;
                #((divide() - high_cycles) * ring_period());
            end
            div_clk = 1'b0;
        end
    end

    // SAMPLER
    logic decision = 1'b0;

    always @(posedge clk)
        decision <= (last_rise >= 0.0) && ($realtime - last_rise < divide() * ring_period() / 2.0);

    always @(negedge clk)
        early <= decision;

    initial early = 1'b0;

endmodule
