// Register block excerpt with a ring wait that does not fit its field.
module regs_waits;
    localparam logic [3:0] BIAS_WAIT_DEFAULT = 4'd8;    // 16 reference cycles
    localparam logic [3:0] RING_WAIT_DEFAULT = 4'd19;   // 19 reference cycles
endmodule
