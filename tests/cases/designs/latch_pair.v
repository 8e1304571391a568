module latch_pair (
  input  clk,
  input  rst,
  input  din,
  output dout
);

  // both stages are open while clk is high
  reg first;
  reg second;

  always_latch
    if (clk)
      first = din & ~rst;

  always_latch
    if (clk)
      second = first;

  assign dout = second;

endmodule
