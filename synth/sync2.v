module sync2 (
  input  clk,
  input  din,
  output dout
);

  // dfflibmap maps each flop onto the QN-only cell with an inverter on its output. The second
  // stage and the output are written inverted, so opt cancels those inverters in pairs and QN of
  // the first cell drives D of the second directly. dout is still din delayed by two edges.
  reg stage1;
  reg stage2_n;

`ifdef CLOCK_FALLING
  always @(negedge clk) begin
`else
  always @(posedge clk) begin
`endif
    stage1   <= din;
    stage2_n <= ~stage1;
  end

  assign dout = ~stage2_n;

endmodule
