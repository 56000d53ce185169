// Register block excerpt with the ring wait in hexadecimal.
module regs_waits;
    localparam logic [3:0] BIAS_WAIT_DEFAULT = 4'd8;    // 16 reference cycles
    localparam logic [3:0] RING_WAIT_DEFAULT = 4'hA;    // 10 reference cycles
endmodule
