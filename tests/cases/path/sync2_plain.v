module sync2 (input clk, input din, output dout);
  reg r1, r2;
  always @(posedge clk) begin
    r1 <= din;
    r2 <= r1;
  end
  assign dout = r2;
endmodule
