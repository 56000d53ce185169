// Register block excerpt with waits other than the design's.
module regs_waits;
    // The ring wait was RING_WAIT_DEFAULT = 4'd2 in an older block.
    localparam logic [3:0] BIAS_WAIT_DEFAULT = 4'd3;    // 6 reference cycles
    localparam logic [3:0] RING_WAIT_DEFAULT = 4'd6;    // 6 reference cycles
endmodule
