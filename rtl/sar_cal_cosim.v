// ---------------------------------------------------------------------------
// sar_cal_cosim.v  d_cosim wrapper for sar_cal
// ---------------------------------------------------------------------------

// One vector each way, because vlnggen reorders separate ports. d_cosim maps
// its first listed pin to the most significant bit, so an instance lists
// [clk rst_n en cmp] and [done cmp_clk code4 code3 code2 code1 code0].
module sar_cal_cosim (
    input  wire [3:0] din,   // {clk, rst_n, en, cmp}
    output wire [6:0] dout   // {done, cmp_clk, code[4:0]}
);

  sar_cal core (
      .clk     (din[3]),
      .rst_n   (din[2]),
      .en      (din[1]),
      .cmp     (din[0]),
      .cmp_clk (dout[5]),
      .code    (dout[4:0]),
      .done    (dout[6])
  );

endmodule
