// Register block excerpt that states the ring wait twice.
module regs_waits;
    localparam logic [3:0] BIAS_WAIT_DEFAULT = 4'd8;    // 16 reference cycles
    localparam logic [3:0] RING_WAIT_DEFAULT = 4'd4;    // 4 reference cycles
    localparam logic [3:0] RING_WAIT_DEFAULT = 4'd7;    // 7 reference cycles
endmodule
