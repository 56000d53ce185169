// Register block excerpt that names the ring wait only in a comment.
module regs_waits;
    // RING_WAIT_DEFAULT moved to the sequencer.
    localparam logic [3:0] BIAS_WAIT_DEFAULT = 4'd8;    // 16 reference cycles
endmodule
