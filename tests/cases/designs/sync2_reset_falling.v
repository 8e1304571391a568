module sync2_reset_falling (
  input      clk,
  input      rst,
  input      din,
  output reg dout
);

  reg meta;

  always @(negedge clk)
    if (rst) begin
      meta <= 1'b0;
      dout <= 1'b0;
    end else begin
      meta <= din;
      dout <= meta;
    end

endmodule
